import pathlib
import re

import numpy as np

MIM_MODEL = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
METAL_MODEL = "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"

NUMBER = r"[0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}

MISMATCH_TERM = re.compile(
    r"czero\s*=\s*'\s*carea\s*\+\s*cperim\s*\+\s*mc_mm_switch\s*\*\s*agauss\(\s*0\s*,\s*"
    rf"({NUMBER})\s*,\s*({NUMBER})\s*\)\s*\*\s*({NUMBER}(?:\s*\*\s*{NUMBER})*)\s*\*\s*"
    r"\(\s*carea\s*\+\s*cperim\s*\)\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mf\s*\)\s*'",
    re.IGNORECASE)
DRAWN_SIZE = {side: re.compile(rf"\.param\s+{side}c\s*=\s*'{side}\s*\+\s*m3_dw\s*\*\s*1e6\s*"
                               r"\+\s*tol_m3\s*\*\s*1e6\s*'", re.IGNORECASE) for side in "wl"}
METAL_BIAS = re.compile(rf"^\s*\+?\s*m3_dw\s*=\s*(-?{NUMBER})\s*([a-z]*)\s*$", re.IGNORECASE | re.MULTILINE)


def spice_number(number, suffix):
    suffix = suffix.lower()
    if suffix and suffix not in SCALES:
        raise ValueError(f"unknown SPICE scale suffix {suffix!r}")
    return float(number) * SCALES.get(suffix, 1.0)


def read_kit_file(kit_root, relative):
    path = pathlib.Path(kit_root) / relative
    if not path.is_file():
        raise FileNotFoundError(f"{path} is not in the kit")
    return path, path.read_text(errors="replace")


def mim_cell_text(kit_root):
    path, text = read_kit_file(kit_root, MIM_MODEL)
    match = re.search(rf"^\s*\.subckt\s+{MIM_CELL}\b(.*?)^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"{path} does not define {MIM_CELL}")
    return path, match.group(1)


def mim_mismatch_coefficient(kit_root):
    """(A_C, dW) from czero = C + AGAUSS(0, a, n) A (C / sqrt(wc lc mf)), wc = w + dW.

    A_C = A a / n is the relative sigma of a 1 um^2 plate. dW is the kit's m3_dw in um.
    The corner shift tol_m3 is left out, being zero at nominal.
    """
    path, cell = mim_cell_text(kit_root)
    term = MISMATCH_TERM.search(cell)
    if term is None:
        raise ValueError(f"{path}: no Pelgrom mismatch term in the czero of {MIM_CELL}")
    for side, pattern in DRAWN_SIZE.items():
        if pattern.search(cell) is None:
            raise ValueError(f"{path}: the drawn {side} of {MIM_CELL} is not {side} + m3_dw + tol_m3")
    variation, sigmas = float(term.group(1)), float(term.group(2))
    if sigmas <= 0:
        raise ValueError(f"{path}: AGAUSS with {sigmas} sigmas")
    coefficient = float(np.prod([float(factor) for factor in term.group(3).split("*")]))

    path, text = read_kit_file(kit_root, METAL_MODEL)
    biases = {spice_number(*found) for found in METAL_BIAS.findall(text)}
    if len(biases) != 1:
        raise ValueError(f"{path}: expected one m3_dw, found {sorted(biases)}")
    return coefficient * variation / sigmas, biases.pop() * 1e6


def mim_mismatch_sigma(w_um, l_um, kit_root):
    """Relative sigma of one w x l um MIM: A_C / sqrt((w + dW) (l + dW))."""
    coefficient, bias = mim_mismatch_coefficient(kit_root)
    width, length = float(w_um) + bias, float(l_um) + bias
    if not (np.isfinite(width) and np.isfinite(length)) or width <= 0 or length <= 0:
        raise ValueError(f"a {w_um} x {l_um} um MIM has no area")
    return coefficient / np.sqrt(width * length)
