#!/usr/bin/env python3
"""Held-sample THD of the sampling core through the DAC, and its Ron sweep."""
import os
import pathlib
import sys

import numpy as np

from tracking import (BITS, CYCLES, LOGIC_DELAY, PERIOD, SOURCE_RESISTANCE, at, deck, edge, frame_waves,
                      leakage_table, level_name, netlist_lines, plate_tau, run, sweep, tau_table,
                      worst_ron_c)

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from model.converter import leakage_drop, sampled_values  # noqa: E402

SAMPLES = 64
SINE_CYCLES = 31
STEP_CODES = 8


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


def hd2_dbc(samples, bin_index):
    """HD2 in dBc = 10 log10(P(folded bin 2 k) / P(k)): thd_db with the second harmonic alone."""
    return thd_db(samples, bin_index, count=2)


def model_held(source, slope, tau_levels, taus, leakage_levels, currents):
    """The model's held values: s = VIN - tau(VIN) dVIN/dt - R_s I_in(VIN), VIN at the source."""
    return (sampled_values(source, slope, tau_levels, taus)
            - leakage_drop(source, leakage_levels, currents, SOURCE_RESISTANCE))


def held_values(codes, differences, references, gains):
    """Held inputs from the codes, TOP - REFN at each code and the DAC gain k."""
    gain = float(np.mean(gains))
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"DAC gain {gain} is not a positive number")
    return gain, [code * reference / 256 - difference / gain for code, reference, difference in
                  zip(codes, references, differences)]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    # The sampling core comes from the sign-off netlist. The blocks that load it
    # and the kit's buffers are read as schematics.
    netlist = netlist_lines(ROOT)

    # RON SWEEP
    unit, rows = sweep(folder, ROOT, vdd)
    for row in rows:
        for bit, resistance in zip(BITS, row["resistances"]):
            print(f"ron_{bit}_{level_name(row['level'])} = {resistance:.1f}")
    for row in rows:
        for bit, lag in zip(BITS, row["plate_lags"]):
            print(f"lag_{bit}_{level_name(row['level'])}_ns = {lag * 1e9:.4f}")
    print(f"ron_c_max_ns = {worst_ron_c(rows, unit) * 1e9:.3f}")
    levels, taus = tau_table(rows)
    leakage_levels, currents = leakage_table(rows)
    for row in sorted(rows, key=lambda row: row["level"]):
        name = level_name(row["level"])
        print(f"tau_seg_{name}_ns = {plate_tau(row['plate_lags']) * 1e9:.4f}")
        print(f"iin_{name}_na = {row['leakage'] * 1e9:.4f}")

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
    thd = thd_db(held, SINE_CYCLES)
    print(f"thd_dbc = {thd:.2f}")

    # MODEL OF THE SAME RECORD
    # tau(VIN) and I_in(VIN) from this run's sweep: the source, the plates' lags and the top-plate
    # reset gate, and the input's own current through the 1 kohm source.
    angle = 2 * np.pi * frequency * np.array(instants) + phase
    source = 0.5 * vref + amplitude * np.sin(angle)
    slope = 2 * np.pi * frequency * amplitude * np.cos(angle)
    model = model_held(source, slope, levels, taus, leakage_levels, currents)
    model_thd = thd_db(model, SINE_CYCLES)
    print(f"model_thd_dbc = {model_thd:.2f}")
    print(f"model_gap_db = {abs(model_thd - thd):.2f}")
    print(f"model_gap_signed_db = {model_thd - thd:.2f}")
    print(f"hd2_dbc = {hd2_dbc(held, SINE_CYCLES):.2f}")
    print(f"model_hd2_dbc = {hd2_dbc(model, SINE_CYCLES):.2f}")
    tau_alone = sampled_values(source, slope, levels, taus)
    leakage_alone = source - leakage_drop(source, leakage_levels, currents, SOURCE_RESISTANCE)
    print(f"model_hd2_tau_alone_dbc = {hd2_dbc(tau_alone, SINE_CYCLES):.2f}")
    print(f"model_hd2_leakage_alone_dbc = {hd2_dbc(leakage_alone, SINE_CYCLES):.2f}")
    # for the datasheet's spectrum plot (make plots)
    np.savetxt(folder / "held.csv", np.column_stack([held, model]), delimiter=",",
               header="held_v,model_v")


if __name__ == "__main__":
    main()
