#!/usr/bin/env python3
"""Held-sample THD of the sampling core through the DAC, and its Ron sweep."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import read_raw

PERIOD = 1 / 2.4e6
CYCLES = 12
FIRST_EDGE = 11e-9          # clock pin crosses VDD/2 here
LOGIC_DELAY = 0.5e-9        # clock pin to logic output
SAMPLES = 64
SINE_CYCLES = 31
STEP_CODES = 8
READ_AFTER = 180e-9         # before the comparator clock rises
RON_LEVELS = [0.0, 0.3, 0.6, 0.9, 1.2]
BITS = ["bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "botd"]
UNIT = 10.1e-15
WEIGHTS = [128, 64, 32, 16, 8, 4, 2, 1, 1]
# test current per unit capacitor, so every segment drops about the same
RON_CURRENT_PER_UNIT = 50e-9
MAX_STEP = 20e-9
LOADS = ["lsar_analog", "lsar_dac", "lsar_reset", "lsar_vcm", "lsar_comp"]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def harmonic_bins(points, bin_index, count=7):
    """Folded FFT bins of harmonics 2..count of a coherent tone."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * bin_index) % points
        bins.append(min(folded, points - folded))
    return bins


def thd_db(samples, bin_index, count=7):
    """THD in dBc of a coherently sampled tone."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise ValueError("samples must be a finite one-dimensional record")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    if np.argmax(power) != bin_index:
        raise ValueError(f"the largest tone is in bin {np.argmax(power)}, not {bin_index}")
    spread = power[bin_index - 1] + power[bin_index + 1]
    if spread > 1e-6 * power[bin_index]:
        raise ValueError("the tone is not coherent with the record")
    harmonics = sum(power[b] for b in harmonic_bins(len(values), bin_index, count))
    return 10 * np.log10(harmonics / power[bin_index])


def held_values(codes, differences, references, gains):
    """Held inputs from the codes, TOP - REFN at each code and the DAC gain k."""
    gain = float(np.mean(gains))
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"DAC gain {gain} is not a positive number")
    return gain, [code * reference / 256 - difference / gain for code, reference, difference in
                  zip(codes, references, differences)]


def edge(index):
    return FIRST_EDGE + index * PERIOD + LOGIC_DELAY


class Wave:
    """A PWL logic waveform built from level changes at given times."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points.append((time, self.points[-1][1]))
            self.points.append((time + 100e-12, level))

    def spice(self, vdd):
        return " ".join(f"{t:.6e} {vdd * v:g}" for t, v in self.points)


def frame_waves(codes, vdd, start_edge=3):
    """Logic outputs for one frame per code, as lsar_ctrl sequences them."""
    waves = {"sample": Wave(0), "cmp_en": Wave(0), "pda": Wave(1), "split": Wave(1)}
    bits = [Wave(1 if bit == 7 else 0) for bit in range(8)]

    def put(word, time):
        for bit in range(8):
            bits[bit].set(time, (word >> bit) & 1)

    waves["pda"].set(edge(1), 0)
    reads = []
    for frame, (code, stepped) in enumerate(codes):
        base = start_edge + frame * CYCLES
        waves["split"].set(edge(base), 0)
        waves["sample"].set(edge(base), 1)
        waves["sample"].set(edge(base + 3), 0)
        put(code, edge(base + 3))
        put(stepped, edge(base + 4))
        waves["split"].set(edge(base + 11), 1)
        put(128, edge(base + 11))
        reads.append((edge(base + 3) + READ_AFTER, edge(base + 4) + READ_AFTER))
    end = edge(start_edge + len(codes) * CYCLES + 1)
    sources = []
    for name, wave in waves.items():
        sources.append(f"v{name} {name}_d 0 pwl({wave.spice(vdd)})")
    for bit in range(8):
        sources.append(f"vd{bit} d{bit}_d 0 pwl({bits[bit].spice(vdd)})")
    return sources, reads, end


def deck(netlist_lines, sources, vin_source, extra, saves, stop, options, output):
    return "\n".join([
        "* sampler bench",
        *netlist_lines,
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 100",
        vin_source,
        "rvin vin_src vin 1k",
        # The clock pin is held low and CMP_EN never rises, so the comparator
        # stays in reset as it does at the sampling instant. The held value is
        # read before it would fire, and the run is several times faster.
        "vclk clk_src 0 0",
        "rclk clk_src clk 50",
        "vpdpin pd 0 0",
        "vstartpin start 0 0",
        *sources,
        "xana vin vref clk pd start clk_d pd_d start_d cmp_d sample_d cmp_en_d split_d pda_d",
        "+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d avdd dvdd 0 lsar_analog",
        *extra,
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran 10n {stop:.6e} 0 {MAX_STEP:g}",
        f"write {output}",
        ".endc",
        ".end",
    ]) + "\n"


def run(text, folder, name):
    path = folder / f"{name}.cir"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=folder)
    raw = folder / f"{name}.raw"
    if done.returncode != 0 or not raw.exists():
        sys.exit(f"sampler: ngspice failed on {name}, see {log}")
    names, data = read_raw(raw)
    raw.unlink()
    return names, data


def at(names, data, net, time):
    column = names.index(f"v({net})")
    return float(np.interp(time, data[:, 0], data[:, column]))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    root = pathlib.Path.cwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    # The sampling core comes from the sign-off netlist. The blocks that load it
    # and the kit's buffers are read as schematics.
    netlist = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
               *(f".include {root}/analog/{block}.spice" for block in LOADS),
               f".include {os.environ['PDK_ROOT']}/{STANDARD_CELLS}"]

    # RON SWEEP
    ron_codes = [(128, 128)] * len(RON_LEVELS)
    sources, _reads, stop = frame_waves(ron_codes, vdd)
    level_points = ["0 0"]
    ends = []
    for frame, level in enumerate(RON_LEVELS):
        base = 3 + frame * CYCLES
        level_points.append(f"{edge(base - 1):.6e} {level}")
        ends.append(edge(base + 3) - 5e-9)
        if frame + 1 < len(RON_LEVELS):
            level_points.append(f"{edge(base + 5):.6e} {level}")
    vin_source = f"vvin vin_src 0 pwl({' '.join(level_points)})"
    extra = [f"iron{k} xana.{bit} 0 {RON_CURRENT_PER_UNIT * weight:g}" for k, (bit, weight) in
             enumerate(zip(BITS, WEIGHTS))]
    saves = ["v(vin)"] + [f"v(xana.{bit})" for bit in BITS]
    names, data = run(deck(netlist, sources, vin_source, extra, saves, stop, "method=gear", "ron.raw"),
                      folder, "ron")
    worst_tau = 0.0
    for level, time in zip(RON_LEVELS, ends):
        for bit, weight in zip(BITS, WEIGHTS):
            drop = at(names, data, "vin", time) - at(names, data, f"xana.{bit}", time)
            resistance = drop / (RON_CURRENT_PER_UNIT * weight)
            tau = resistance * weight * UNIT
            print(f"ron_{bit}_{int(level * 10)} = {resistance:.1f}")
            worst_tau = max(worst_tau, tau)
    print(f"ron_c_max_ns = {worst_tau * 1e9:.3f}")

    # HELD SAMPLES OF A COHERENT SINE
    frequency = SINE_CYCLES / (SAMPLES * CYCLES * PERIOD)
    amplitude = 0.5 * vref - 0.5 * vref / 256
    first_sample = edge(3 + 3) - LOGIC_DELAY
    phase = -2 * np.pi * frequency * first_sample
    instants = [edge(3 + n * CYCLES + 3) for n in range(SAMPLES)]
    ideal = 0.5 * vref + amplitude * np.sin(2 * np.pi * frequency * np.array(instants) + phase)
    codes = []
    for value in ideal:
        code = int(np.clip(np.round(value / vref * 256), 0, 255))
        codes.append((code, code + STEP_CODES if code + STEP_CODES <= 255 else code - STEP_CODES))
    sources, reads, stop = frame_waves(codes, vdd)
    vin_source = f"vvin vin_src 0 sin({0.5 * vref} {amplitude} {frequency} 0 0 {np.degrees(phase)})"
    saves = ["v(xana.top)", "v(xana.refn)", "v(vref)"]
    options = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17"
    names, data = run(deck(netlist, sources, vin_source, [], saves, stop, options, "sine.raw"),
                      folder, "sine")
    differences, gains, references = [], [], []
    for (code, stepped), (first, second) in zip(codes, reads):
        before = at(names, data, "xana.top", first) - at(names, data, "xana.refn", first)
        after = at(names, data, "xana.top", second) - at(names, data, "xana.refn", second)
        reference = at(names, data, "vref", first)
        differences.append(before)
        references.append(reference)
        gains.append((after - before) / ((stepped - code) * reference / 256))
    gain, held = held_values([code for code, _ in codes], differences, references, gains)
    print(f"top_gain = {gain:.4f}")
    print(f"thd_dbc = {thd_db(held, SINE_CYCLES):.2f}")


if __name__ == "__main__":
    main()
