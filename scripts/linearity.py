#!/usr/bin/env python3
import argparse
import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402

SEEDS = 200
POINTS_PER_CODE = 256
LONG_POINTS = 65536
LONG_CYCLES = 31793                 # 97.02 kHz at 200 kS/s, odd so every code is visited


def load_parameters(source):
    """A parameter set from a dict or a JSON file, checked."""
    if isinstance(source, dict):
        raw = source
    else:
        path = pathlib.Path(source)
        try:
            raw = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    model.parameters(raw)
    return raw


# RAMP LINEARITY OVER SEEDS
def seed_linearity(params, seed, points_per_code=POINTS_PER_CODE):
    checked = model.parameters(params)
    levels = model.ramp(points_per_code, checked["vref"], checked["weights"])
    codes = model.convert(levels, np.zeros(levels.size), params, seed)
    return model.linearity(codes)


def mismatch_seeds(params, seeds, points_per_code=POINTS_PER_CODE):
    """max |INL|, max |DNL| and missing codes of each seed's ramp, with every curve."""
    inl_max, dnl_max, missing, curves = [], [], [], []
    for seed in seeds:
        codes, dnl, inl = seed_linearity(params, seed, points_per_code)
        inl_max.append(model.max_abs(inl))
        dnl_max.append(model.max_abs(dnl))
        missing.append(int(np.sum(dnl <= -1)))
        curves.append((codes, dnl, inl))
    return np.array(inl_max), np.array(dnl_max), np.array(missing), curves


def worst_seed(seeds, values):
    """The seed with the largest value, the first one on a tie."""
    seeds = list(seeds)
    values = model.converter.finite_array(values, "values", length=len(seeds))
    return seeds[int(np.argmax(values))]


def distribution(values):
    """Median and 99th percentile."""
    values = model.converter.finite_array(values, "values")
    return float(np.median(values)), float(np.percentile(values, 99))


# LONG SPECTRUM
def long_spectrum(params, seed, points=LONG_POINTS, cycles=LONG_CYCLES):
    checked = model.parameters(params)
    vin, slope = model.coherent_sine(points, cycles, checked["vref"], checked["clock_hz"])
    codes = model.convert(vin, slope, params, seed)
    sndr = model.sndr_db(codes, cycles)
    figures = {"sndr_db": sndr, "sfdr_db": model.sfdr_db(codes, cycles),
               "thd_db": model.thd_db(codes, cycles), "enob": model.enob(sndr)}
    power = model.power_spectrum(codes, cycles)
    frequency = np.arange(power.size) * checked["clock_hz"] / model.CYCLES / points
    return figures, frequency, power / power[cycles]


# FIGURES
def plot_linearity(codes, dnl, inl, seed, path, label=""):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(codes, dnl, where="mid", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Slow ramp, capacitor seed {seed} {label}".strip())
    bottom.plot(codes, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(frequency, relative, figures, path, label=""):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    floor = np.maximum(relative[1:], 1e-16)
    axis.plot(frequency[1:] / 1e3, 10 * np.log10(floor), linewidth=0.4)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"{len(frequency) * 2 - 2} points, SNDR {figures['sndr_db']:.2f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB {label}".strip())
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None, parameters=None):
    parser = argparse.ArgumentParser(description="Ramp linearity over capacitor seeds and a long spectrum.")
    if parameters is None:
        parser.add_argument("parameters", help="parameter set, JSON")
    parser.add_argument("--out", required=True, help="folder for the figures")
    parser.add_argument("--seed", type=int, default=1, help="first seed")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--points-per-code", type=int, default=POINTS_PER_CODE)
    parser.add_argument("--points", type=int, default=LONG_POINTS)
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    parser.add_argument("--label", default="", help="added to the plot titles")
    arguments = parser.parse_args(argv)
    params = load_parameters(parameters if parameters is not None else arguments.parameters)
    if arguments.seeds < 1 or arguments.points_per_code < 1:
        parser.error("--seeds and --points-per-code must be at least 1")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # RAMP OVER SEEDS
    seeds = list(range(arguments.seed, arguments.seed + arguments.seeds))
    inl_max, dnl_max, missing, curves = mismatch_seeds(params, seeds, arguments.points_per_code)
    worst = worst_seed(seeds, inl_max)
    print(f"seeds = {len(seeds)}")
    for name, values in (("inl", inl_max), ("dnl", dnl_max)):
        median, p99 = distribution(values)
        print(f"{name}_max_lsb_median = {median:.4f}")
        print(f"{name}_max_lsb_p99 = {p99:.4f}")
        print(f"{name}_max_lsb_worst = {values.max():.4f}")
        print(f"{name}_worst_seed = {worst_seed(seeds, values)}")
    print(f"missing_codes_max = {missing.max()}")
    plot_linearity(*curves[seeds.index(worst)], worst, out / "linearity_worst_seed.png", arguments.label)

    # LONG SPECTRUM
    figures, frequency, relative = long_spectrum(params, arguments.seed, arguments.points, arguments.cycles)
    print(f"long_points = {arguments.points}")
    for name, value in figures.items():
        print(f"long_{name} = {value:.3f}")
    plot_spectrum(frequency, relative, figures, out / "spectrum_long.png", arguments.label)

    # ERROR BUDGET
    for term, entry in model.error_budget(params, arguments.seed).items():
        print(f"budget_{term}_rms_uv = {entry['rms_v'] * 1e6:.2f}")
        print(f"budget_{term}_sndr_db = {entry['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
