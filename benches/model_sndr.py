#!/usr/bin/env python3
"""The converter's model with its parameters from block simulations at the corner."""
import os
import pathlib
import sys

import numpy as np

import tracking
from comparator_noise import comparator

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import converter  # noqa: E402
from model.kit import mim_mismatch_sigma  # noqa: E402

SEED = 1
UNIT_SIDE = 2.1             # um, the array's unit MIM


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # TRACKING, DAC STEPS AND HOLD
    unit, rows = tracking.sweep(folder, ROOT, vdd)
    levels, taus = tracking.tau_table(rows)
    leakage_levels, currents = tracking.leakage_table(rows)
    weights, gain = tracking.dac_weights(rows)
    ordered = sorted(rows, key=lambda row: row["level"])
    droops = np.array([row["droop"] for row in ordered])
    print(f"unit_ff = {unit * 1e15:.3f}")
    print(f"gain = {gain:.4f}")
    for bit, weight in zip(range(7, -1, -1), weights):
        print(f"weight_{bit} = {weight:.4f}")
    for level, tau, droop, current in zip(levels, taus, droops, currents):
        name = tracking.level_name(level)
        print(f"tau_{name}_ns = {tau * 1e9:.4f}")
        print(f"droop_{name}_v_per_s = {droop:.4g}")
        print(f"iin_{name}_na = {current * 1e9:.4f}")

    # COMPARATOR
    offset, integration, noise = comparator(folder, ROOT, vdd, vref, 0.75 * vref)
    print(f"comparator_offset_mv = {offset * 1e3:.3f}")
    print(f"comparator_integration_ns = {integration * 1e9:.3f}")
    print(f"comparator_noise_estimate_mv = {noise * 1e3:.4f}")

    # MODEL
    # Comparator figures at TOP are referred to the input through the gain k.
    sigma_unit = mim_mismatch_sigma(UNIT_SIDE, UNIT_SIDE, pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A")
    parameters = {
        "vref": vref,
        "unit_capacitance": unit,
        "weights": [*weights, weights[-1]],
        "temperature_c": temperature,
        "sigma_unit": sigma_unit,
        "tau_vin": levels,
        "tau_s": taus,
        "droop_vin": levels,
        "droop_rate": droops,
        "leakage_vin": leakage_levels,
        "leakage_a": currents,
        "source_resistance": tracking.SOURCE_RESISTANCE,
        "comparator_offset": offset / gain,
        "comparator_sigma": noise / gain,
    }
    budget = converter.error_budget(parameters, seed=SEED)
    print(f"mim_sigma_unit_pct = {sigma_unit * 100:.4f}")
    for term in converter.BUDGET_TERMS:
        label = "comparator_noise_estimate" if term == "comparator_noise" else term
        print(f"{label}_uv = {budget[term]['rms_v'] * 1e6:.2f}")
    print(f"sndr_sum_db = {budget['sum']['sndr_db']:.2f}")
    print(f"sndr_db = {budget['all']['sndr_db']:.2f}")

    # for the datasheet's spectrum plot (make plots)
    vin, slope = converter.coherent_sine(vref=vref)
    np.savetxt(folder / "codes.csv", converter.convert(vin, slope, parameters, SEED), fmt="%d",
               header="code")

    # LONG RECORDS (make linearity)
    if "--long" in sys.argv[1:]:
        import linearity
        label = f"(model, {os.environ['SIGNOFF_CORNER']}, make linearity)"
        linearity.main(["--out", str(folder), "--label", label], parameters=parameters)


if __name__ == "__main__":
    main()
