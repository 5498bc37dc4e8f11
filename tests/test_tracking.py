import numpy as np
import pytest

import tracking


def test_frames_follow_the_conversion_sequence():
    sources, reads, stop = tracking.frame_waves([(100, 108)], 1.8)
    text = {line.split()[0]: line for line in sources}
    sample = [float(x) for x in text["vsample"].split("pwl(")[1].rstrip(")").split()]
    times, levels = sample[0::2], sample[1::2]
    rise = times[levels.index(1.8)]
    fall = times[len(levels) - 1 - levels[::-1].index(1.8) + 1]
    assert rise == pytest.approx(tracking.edge(3), abs=0.2e-9)
    assert fall == pytest.approx(tracking.edge(6), abs=0.2e-9)
    assert reads == [pytest.approx((tracking.edge(6) + 180e-9, tracking.edge(7) + 180e-9))]
    assert stop > tracking.edge(3 + 12)


def test_segment_tau_known_answer():
    # equal resistances: tau = R u sum(w^2) / 256, and sum(w^2) = 21846
    assert tracking.segment_tau([100.0] * 9, 10e-15) == pytest.approx(100 * 10e-15 * 21846 / 256)


def test_segment_tau_weights_the_msb():
    msb_only = [1000.0] + [0.0] * 8
    lsb_only = [0.0] * 7 + [1000.0, 0.0]
    assert tracking.segment_tau(msb_only, 10e-15) == pytest.approx(1000 * 10e-15 * 128 * 128 / 256)
    assert tracking.segment_tau(lsb_only, 10e-15) == pytest.approx(1000 * 10e-15 / 256)


def test_ramps_stay_inside_the_input_range():
    for level, _bit in tracking.SWEEP:
        assert 0 <= tracking.ramp_start_level(level) <= 1.2


def synthetic_sweep(resistance=200.0, tau_source=3e-9, tau_top=1e-9, gain=0.96, droop=-50.0,
                    unit=10e-15):
    """A made-up raw record with known segment drops, ramp lags, DAC step and droop."""
    frames = tracking.sweep_frames([(0.2, 3), (1.0, 7)])
    times = np.linspace(0, frames[-1]["hold_end"] + 1e-6, 400001)
    columns = {name: np.zeros_like(times) for name in
               ["v(vin)", "v(vin_src)", "v(vref)", "v(xana.top)", "v(xana.refn)", "v(xana.vcm)",
                "i(vunitsense)"] + [f"v(xana.{bit})" for bit in tracking.BITS]}
    columns["v(vref)"][:] = 1.2
    columns["i(vunitsense)"][:] = unit * tracking.UNIT_RAMP
    for frame in frames:
        ramp = (times > frame["static"] + 1e-9) & (times <= frame["ramped"] + 1e-9)
        columns["v(vin_src)"][ramp] += tau_source * frame["slope"]
        columns["v(xana.top)"][ramp] += tau_top * frame["slope"]
        window = (times > frame["ramped"] + 2e-9) & (times < frame["before_step"] - 10e-9)
        for bit, weight in zip(tracking.BITS, tracking.WEIGHTS):
            columns[f"v(xana.{bit})"][window] -= resistance * tracking.RON_CURRENT_PER_UNIT * weight
        hold = times >= frame["after_step"] - 50e-9
        later = times > frame["after_step"]
        change = (128 ^ (1 << frame["bit"])) - 128
        columns["v(xana.top)"][hold] += gain * change * 1.2 / 256
        columns["v(xana.top)"][later] += -droop * gain * (times[later] - frame["after_step"])
        columns["v(xana.top)"][times > frame["hold_end"] + 50e-9] = 0.0
    names = ["time"] + list(columns)
    data = np.column_stack([times] + [columns[name] for name in columns])
    return names, data, frames


def test_sweep_figures_known_answers():
    names, data, frames = synthetic_sweep()
    unit, rows = tracking.sweep_figures(names, data, frames)
    assert unit == pytest.approx(10e-15)
    for row in rows:
        assert row["resistances"] == pytest.approx([200.0] * 9, rel=1e-3)
        assert row["tau_source"] == pytest.approx(3e-9, rel=1e-3)
        assert row["tau_top"] == pytest.approx(1e-9, rel=1e-3)
        assert row["gain"] == pytest.approx(0.96, rel=1e-3)
        assert row["bit_step"] == pytest.approx(0.96 * 2 ** row["bit"] / 256, rel=1e-3)
        assert row["droop"] == pytest.approx(-50.0, rel=1e-2)


def test_sweep_figures_sign_of_droop():
    names, data, frames = synthetic_sweep(droop=80.0)
    _unit, rows = tracking.sweep_figures(names, data, frames)
    assert rows[0]["droop"] == pytest.approx(80.0, rel=1e-2)


def test_sweep_figures_missing_net_fails():
    names, data, frames = synthetic_sweep()
    names = [name if name != "v(xana.vcm)" else "v(other)" for name in names]
    with pytest.raises(KeyError):
        tracking.sweep_figures(names, data, frames)


def test_sweep_figures_dead_unit_capacitor_fails():
    names, data, frames = synthetic_sweep()
    data[:, names.index("i(vunitsense)")] = 0.0
    with pytest.raises(ValueError):
        tracking.sweep_figures(names, data, frames)


def test_tau_table_adds_the_three_terms():
    rows = [{"level": 1.2, "resistances": [100.0] * 9, "tau_source": 2e-9, "tau_top": 0.5e-9},
            {"level": 0.0, "resistances": [0.0] * 9, "tau_source": 3e-9, "tau_top": 1e-9}]
    levels, taus = tracking.tau_table(10e-15, rows)
    assert list(levels) == [0.0, 1.2]
    assert taus[0] == pytest.approx(4e-9)
    assert taus[1] == pytest.approx(2.5e-9 + 100 * 10e-15 * 21846 / 256)


def bit_rows(gain=0.96, weights=(128, 64, 32, 16, 8, 4, 2, 1)):
    return [{"bit": 7 - index, "bit_step": gain * weight / 256} for index, weight in enumerate(weights)]


def test_dac_weights_known_answer():
    weights, gain = tracking.dac_weights(bit_rows())
    assert gain == pytest.approx(0.96)
    assert weights == pytest.approx([128, 64, 32, 16, 8, 4, 2, 1])


def test_dac_weights_show_a_short_bit():
    # bit 6 of 32 units: the total is 224 units, and the weights are scaled to 256
    weights, gain = tracking.dac_weights(bit_rows(weights=(128, 32, 32, 16, 8, 4, 2, 1)))
    assert gain == pytest.approx(0.96 * 224 / 256)
    assert weights[1] == pytest.approx(32 * 256 / 224)


def test_dac_weights_missing_bit_fails():
    with pytest.raises(ValueError):
        tracking.dac_weights(bit_rows()[:-1])
    rows = bit_rows()
    rows[2]["bit_step"] = -rows[2]["bit_step"]
    with pytest.raises(ValueError):
        tracking.dac_weights(rows)


def test_tau_table_repeated_level_fails():
    row = {"level": 0.6, "resistances": [0.0] * 9, "tau_source": 3e-9, "tau_top": 1e-9}
    with pytest.raises(ValueError):
        tracking.tau_table(10e-15, [row, dict(row)])


def test_worst_ron_c_in_both_orders():
    slow_msb = {"resistances": [200.0] + [100.0] * 8}
    slow_lsb = {"resistances": [10.0] * 7 + [90000.0, 10.0]}
    # 200 ohm x 128 units against 90 kohm x 1 unit, with 10 fF units
    for rows in ([slow_msb, slow_lsb], [slow_lsb, slow_msb]):
        assert tracking.worst_ron_c(rows, 10e-15) == pytest.approx(90000 * 10e-15)


def test_worst_ron_c_garbled_fails():
    with pytest.raises(ValueError):
        tracking.worst_ron_c([], 10e-15)
    with pytest.raises(ValueError):
        tracking.worst_ron_c([{"resistances": [np.nan] * 9}], 10e-15)
