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
                    unit=10e-15, plate_lag=2e-9, leakage=(-15e-9, 2e-9)):
    """A made-up raw record with known segment drops, ramp lags, input currents, DAC step and droop.

    The test currents' drops are there only in their own window, and each frame's input current
    drops across the source all through the frame, so neither may enter a lag.
    """
    frames = tracking.sweep_frames([(0.2, 3), (1.0, 7)])
    times = np.linspace(0, frames[-1]["hold_end"] + 1e-6, 400001)
    columns = {name: np.zeros_like(times) for name in
               ["v(vin)", "v(vin_src)", "v(vref)", "v(xana.top)", "v(xana.refn)", "v(xana.vcm)",
                "i(vunitsense)", "i(vvin)"] + [f"v(xana.{bit})" for bit in tracking.BITS]}
    columns["v(vref)"][:] = 1.2
    columns["i(vunitsense)"][:] = unit * tracking.UNIT_RAMP
    for frame, current in zip(frames, leakage):
        whole = (times > frame["ramped"] - tracking.RAMP_TIME - 10e-9) & (times < frame["hold_end"])
        columns["i(vvin)"][whole] = -current
        columns["v(vin_src)"][whole] += tracking.SOURCE_RESISTANCE * current
        ramp = (times > frame["ramped"] + 0.5e-9 - tracking.RAMP_TIME) & (times <= frame["ramped"] + 1e-9)
        columns["v(vin_src)"][ramp] += tau_source * frame["slope"]
        columns["v(xana.top)"][ramp] += tau_top * frame["slope"]
        for bit in tracking.BITS:
            columns[f"v(xana.{bit})"][ramp] -= plate_lag * frame["slope"]
        window = (times > frame["ron_on"] + tracking.RON_EDGE) & (times < frame["ron"] + 1e-9)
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
    assert [row["leakage"] for row in rows] == pytest.approx([-15e-9, 2e-9], rel=1e-6)
    for row in rows:
        assert row["resistances"] == pytest.approx([200.0] * 9, rel=1e-3)
        assert row["tau_source"] == pytest.approx(3e-9, rel=1e-3)
        assert row["tau_top"] == pytest.approx(1e-9, rel=1e-3)
        assert row["plate_lags"] == pytest.approx([2e-9] * 9, rel=1e-3)
        assert row["gain"] == pytest.approx(0.96, rel=1e-3)
        assert row["bit_step"] == pytest.approx(0.96 * 2 ** row["bit"] / 256, rel=1e-3)
        assert row["droop"] == pytest.approx(-50.0, rel=1e-2)


def test_sweep_figures_sign_of_droop():
    names, data, frames = synthetic_sweep(droop=80.0)
    _unit, rows = tracking.sweep_figures(names, data, frames)
    assert rows[0]["droop"] == pytest.approx(80.0, rel=1e-2)


def test_sweep_figures_sign_of_leakage():
    names, data, frames = synthetic_sweep(leakage=(4e-9, -30e-9))
    _unit, rows = tracking.sweep_figures(names, data, frames)
    assert [row["leakage"] for row in rows] == pytest.approx([4e-9, -30e-9], rel=1e-6)
    assert [row["tau_source"] for row in rows] == pytest.approx([3e-9, 3e-9], rel=1e-3)


def test_sweep_figures_without_the_input_current_fails():
    names, data, frames = synthetic_sweep()
    names = [name if name != "i(vvin)" else "i(vother)" for name in names]
    with pytest.raises(KeyError):
        tracking.sweep_figures(names, data, frames)


def test_sweep_figures_garbled_input_current_fails():
    names, data, frames = synthetic_sweep()
    data = data.copy()
    data[:, names.index("i(vvin)")] = np.nan
    with pytest.raises(ValueError):
        tracking.sweep_figures(names, data, frames)


def test_currents_only_around_the_ron_reading():
    frames = tracking.sweep_frames([(0.2, 3), (1.0, 7)])
    lines = tracking.ron_current_sources(frames)
    assert len(lines) == 10
    found = {}
    for line in lines:
        name, plus, minus, wave = line.split(maxsplit=3)
        values = [float(value) for value in wave.removeprefix("pwl(").rstrip(")").split()]
        times, currents = np.array(values[0::2]), np.array(values[1::2])
        assert np.all(np.diff(times) > 0)
        for frame in frames:
            for reading in ("ramped", "static", "before_step", "after_step", "hold_end"):
                assert np.interp(frame[reading], times, currents) == 0.0
        found[(plus, minus)] = np.interp(frames[1]["ron"], times, currents)
    # out of each plate by its weight, and the sum into VIN
    assert found[("xana.bot7", "0")] == pytest.approx(128 * 50e-9)
    assert found[("xana.botd", "0")] == pytest.approx(50e-9)
    assert found[("0", "vin")] == pytest.approx(256 * 50e-9)
    for frame in frames:
        assert frame["ramped"] < frame["ron_on"] < frame["ron"] < frame["static"] < frame["before_step"]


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
    # the MSB plate alone lags 2 ns at 1.2 V, so the plates add 2 ns x 128 / 256
    rows = [{"level": 1.2, "plate_lags": [2e-9] + [0.0] * 8, "tau_source": 2e-9, "tau_top": 0.5e-9},
            {"level": 0.0, "plate_lags": [0.0] * 9, "tau_source": 3e-9, "tau_top": 1e-9}]
    levels, taus = tracking.tau_table(rows)
    assert list(levels) == [0.0, 1.2]
    assert taus[0] == pytest.approx(4e-9)
    assert taus[1] == pytest.approx(2.5e-9 + 1e-9)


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


def test_dac_weights_average_a_bit_read_twice():
    rows = bit_rows() + [{"bit": 0, "bit_step": 0.96 * 1.1 / 256}]
    for ordered in (rows, rows[::-1]):
        weights, gain = tracking.dac_weights(ordered)
        assert gain == pytest.approx(0.96 * 256.1 / 256)
        assert weights[-1] == pytest.approx(1.05 * 256 / 256.1)
        assert weights[0] == pytest.approx(128 * 256 / 256.1)


def test_leakage_table_known_answer():
    rows = [{"level": 1.2, "leakage": 1.9e-9}, {"level": 0.0, "leakage": -15.7e-9},
            {"level": 0.05, "leakage": -8e-9}]
    levels, currents = tracking.leakage_table(rows)
    assert list(levels) == [0.0, 0.05, 1.2]
    assert list(currents) == pytest.approx([-15.7e-9, -8e-9, 1.9e-9])


@pytest.mark.parametrize("rows", [
    [{"level": 0.6, "leakage": 1e-9}, {"level": 0.6, "leakage": 2e-9}],
    [{"level": 0.0, "leakage": 1e-9}, {"level": 0.6, "leakage": np.nan}],
])
def test_leakage_table_garbled_fails(rows):
    with pytest.raises(ValueError):
        tracking.leakage_table(rows)


def test_level_names_stay_apart():
    names = [tracking.level_name(level) for level, _bit in tracking.SWEEP]
    assert len(set(names)) == len(names)
    assert tracking.level_name(0.05) == "50mv"
    assert tracking.level_name(1.2) == "1200mv"


def test_tau_table_repeated_level_fails():
    row = {"level": 0.6, "plate_lags": [0.0] * 9, "tau_source": 3e-9, "tau_top": 1e-9}
    with pytest.raises(ValueError):
        tracking.tau_table([row, dict(row)])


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


# PLATE LAGS
UNIT = 10e-15
RON_C = 1e-9                    # every segment's Ron x C_i alone


def rc_ramp_record(extra=None, static_drop=0.02):
    """VIN ramps into each level as in the sweep; each plate follows through Ron_i onto C_i plus
    extra[bit] to ground, so lag_i = Ron_i (C_i + C_extra). Ron_i = RON_C / C_i. Every plate also
    carries a steady drop that grows with VIN, static_drop (1 + VIN), as from a leakage current,
    which the lag must leave out. Read against the level the ramp starts from, that drop would add
    static_drop x 0.05 V / 1.25 V/us = 0.8 ns to every lag."""
    extra = extra or {}
    frames = tracking.sweep_frames([(0.2, 3), (1.0, 7)])
    times = np.linspace(0, frames[-1]["static"] + 100e-9, 400001)
    vin = np.full_like(times, tracking.ramp_start_level(frames[0]["level"]))
    plates = {bit: np.zeros_like(times) for bit in tracking.BITS}
    lags = {}
    for bit, weight in zip(tracking.BITS, tracking.WEIGHTS):
        lags[bit] = RON_C / (weight * UNIT) * (weight * UNIT + extra.get(bit, 0.0))
    previous = 0.0
    for frame in frames:
        start = frame["ramped"] + 0.5e-9 - tracking.RAMP_TIME
        begin = tracking.ramp_start_level(frame["level"])
        slope = frame["slope"]
        ahead = times >= previous
        vin[ahead] = begin
        inside = ahead & (times >= start)
        clipped = np.minimum(times[inside] - start, tracking.RAMP_TIME)
        vin[inside] = begin + slope * clipped
        for bit in tracking.BITS:
            tau = lags[bit]
            plates[bit][ahead] = vin[ahead] - static_drop * (1 + vin[ahead])
            # first-order response to a ramp: the plate falls behind by slope tau (1 - exp(-t / tau))
            behind = slope * tau * (1 - np.exp(-clipped / tau))
            after = times[inside] - start > tracking.RAMP_TIME
            behind[after] *= np.exp(-(times[inside][after] - start - tracking.RAMP_TIME) / tau)
            plates[bit][inside] -= behind
        previous = frame["static"] + 100e-9
    names = ["time", "v(vin)"] + [f"v(xana.{bit})" for bit in tracking.BITS]
    data = np.column_stack([times, vin] + [plates[bit] for bit in tracking.BITS])
    return names, data, frames, lags


def test_plate_lags_of_equal_rc_plates():
    names, data, frames, _lags = rc_ramp_record()
    for frame in frames:
        assert tracking.plate_lags(names, data, frame) == pytest.approx([RON_C] * 9, rel=0.02)


@pytest.mark.parametrize("heavy, light, extra", [
    ("bot3", "bot0", {"bot3": 135e-15, "bot0": 10e-15}),     # 2.69 ns against 2 ns
    ("bot0", "bot3", {"bot0": 30e-15, "bot3": 40e-15}),      # 4 ns against 1.5 ns
])
def test_plate_lags_find_the_extra_capacitor(heavy, light, extra):
    names, data, frames, lags = rc_ramp_record(extra)
    for frame in frames:
        found = dict(zip(tracking.BITS, tracking.plate_lags(names, data, frame)))
        assert found[heavy] == pytest.approx(lags[heavy], rel=0.03)
        assert found[light] == pytest.approx(lags[light], rel=0.03)
        assert max(found, key=found.get) == heavy
        others = [found[bit] for bit in tracking.BITS if bit not in (heavy, light)]
        assert others == pytest.approx([RON_C] * 7, rel=0.02)


def test_plate_lag_known_values():
    # bot3: 1 ns x (80 + 135) / 80 = 2.6875 ns; bot0: 1 ns x (10 + 30) / 10 = 4 ns
    names, data, frames, _lags = rc_ramp_record({"bot3": 135e-15, "bot0": 30e-15})
    found = dict(zip(tracking.BITS, tracking.plate_lags(names, data, frames[1])))
    assert found["bot3"] == pytest.approx(2.6875e-9, rel=0.03)
    assert found["bot0"] == pytest.approx(4e-9, rel=0.03)


def test_plate_lags_missing_plate_fails():
    names, data, frames, _lags = rc_ramp_record()
    names = [name if name != "v(xana.bot3)" else "v(xana.other)" for name in names]
    with pytest.raises(KeyError):
        tracking.plate_lags(names, data, frames[0])


def test_plate_lags_garbled_plate_fails():
    names, data, frames, _lags = rc_ramp_record()
    data = data.copy()
    data[:, names.index("v(xana.bot5)")] = np.nan
    with pytest.raises(ValueError):
        tracking.plate_lags(names, data, frames[0])


def test_plate_lags_flat_ramp_fails():
    names, data, frames, _lags = rc_ramp_record()
    with pytest.raises(ValueError):
        tracking.plate_lags(names, data, {**frames[0], "slope": 0.0})


def test_plate_tau_known_answers():
    # equal lags give that lag; the MSB alone counts 128/256, the dummy alone 1/256
    assert tracking.plate_tau([3e-9] * 9) == pytest.approx(3e-9)
    assert tracking.plate_tau([2e-9] + [0.0] * 8) == pytest.approx(1e-9)
    assert tracking.plate_tau([0.0] * 8 + [2.56e-9]) == pytest.approx(0.01e-9)


def test_plate_tau_of_an_extra_capacitor():
    # 135 fF more on bot3 (80 fF) raises its lag from 1 ns to 2.6875 ns, and tau by 8/256 of the rise
    base = tracking.plate_tau([RON_C] * 9)
    heavier = tracking.plate_tau([RON_C] * 4 + [2.6875e-9] + [RON_C] * 4)
    assert heavier - base == pytest.approx(1.6875e-9 * 8 / 256)


@pytest.mark.parametrize("lags", [[1e-9] * 8, [1e-9] * 8 + [np.nan], "garbled"])
def test_plate_tau_garbled_fails(lags):
    with pytest.raises(ValueError):
        tracking.plate_tau(lags)


def test_plate_loads_known_answer():
    # lag = Ron (C_i + C_b) with Ron 1 kohm and C_b 30 fF on every plate
    row = {"resistances": [1e3] * 9,
           "plate_lags": [1e3 * (weight * UNIT + 30e-15) for weight in tracking.WEIGHTS]}
    assert tracking.plate_loads(row, UNIT) == pytest.approx([30e-15] * 9)
