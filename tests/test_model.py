import importlib.util
import json
import pathlib
import shutil
import sys

import numpy as np
import pytest
from scipy.stats import norm

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import kit  # noqa: E402

CASES = ROOT / "tests" / "cases"
VREF = 1.2
STEP = VREF / 256
POINTS, CYCLES = 4096, 1987
AMPLITUDE = VREF / 2 - VREF / 512
OMEGA = 2 * np.pi * CYCLES / POINTS * 200e3
UNIT_WEIGHTS = np.array(model.WEIGHTS, dtype=float)


def base(**changes):
    params = {
        "sigma_unit": 0.0,
        "tau_vin": [0.0, 0.3, 0.6, 0.9, 1.2],
        "tau_s": [0.0] * 5,
        "comparator_sigma": 0.0,
        "comparator_offset": 0.0,
        "droop_vin": [0.0, 1.2],
        "droop_rate": [0.0, 0.0],
        "leakage_vin": [0.0, 1.2],
        "leakage_a": [0.0, 0.0],
        "source_resistance": 1e3,
    }
    params.update(changes)
    return params


def still(levels):
    levels = np.asarray(levels, dtype=float)
    return levels, np.zeros(levels.size)


def centres(codes):
    return (np.asarray(codes) + 0.5) * STEP


def tone(record):
    return np.fft.rfft(record) / len(record) * 2


def linearity_script():
    spec = importlib.util.spec_from_file_location("linearity", ROOT / "scripts" / "linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SPECTRUM
def test_ideal_quantiser_gives_eight_bits():
    vin, _ = model.coherent_sine(POINTS, CYCLES)
    codes = np.clip(np.floor(vin / VREF * 256), 0, 255)
    assert model.sndr_db(codes, CYCLES) == pytest.approx(49.9, abs=0.2)
    seven_bits = np.clip(np.floor(vin / VREF * 128), 0, 127)
    assert model.sndr_db(seven_bits, CYCLES) == pytest.approx(43.9, abs=0.3)


def test_ideal_converter_gives_eight_bits():
    vin, slope = model.coherent_sine(POINTS, CYCLES)
    codes = model.convert(vin, slope, base(), effects=())
    assert model.sndr_db(codes, CYCLES) == pytest.approx(49.9, abs=0.2)
    assert model.enob(model.sndr_db(codes, CYCLES)) == pytest.approx(8.0, abs=0.05)


def test_sndr_sfdr_thd_of_known_spurs():
    n = np.arange(POINTS)
    phase = 2 * np.pi * CYCLES * n / POINTS
    for second, third in ((0.01, 0.003), (0.003, 0.01)):
        record = 0.3 + np.sin(phase) + second * np.sin(2 * phase + 0.2) + third * np.sin(3 * phase)
        assert model.sndr_db(record, CYCLES) == pytest.approx(-10 * np.log10(0.01 ** 2 + 0.003 ** 2),
                                                              abs=0.01)
        assert model.thd_db(record, CYCLES) == pytest.approx(10 * np.log10(0.01 ** 2 + 0.003 ** 2),
                                                             abs=0.01)
        assert model.sfdr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_error_rms_leaves_out_dc_and_signal():
    n = np.arange(POINTS)
    record = 5.0 + np.sin(2 * np.pi * CYCLES * n / POINTS) + 0.02 * np.sin(2 * np.pi * 100 * n / POINTS)
    assert model.error_rms(record, CYCLES) == pytest.approx(0.02 / np.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("record, signal_bin", [
    (np.sin(2 * np.pi * 31 * np.arange(256) / 256), 29),
    (np.sin(2 * np.pi * 31.4 * np.arange(256) / 256), 31),
    (np.full(256, np.nan), 31),
    (np.zeros((16, 16)), 31),
    (np.ones(8), 1),
    (np.sin(2 * np.pi * 31 * np.arange(256) / 256), 200),
])
def test_spectrum_rejects_garbled_records(record, signal_bin):
    with pytest.raises(ValueError):
        model.sndr_db(record, signal_bin)


def test_coherent_sine_rejects_shared_factors():
    with pytest.raises(ValueError):
        model.coherent_sine(4096, 1986)


# SAMPLER
def test_linear_tau_gives_its_second_harmonic():
    offset, slope_per_volt = 1e-9, 2e-9
    levels = np.linspace(0, VREF, 5)
    vin, slope = model.coherent_sine(POINTS, CYCLES)
    held = model.sampled_values(vin, slope, levels, offset + slope_per_volt * levels)
    expected = slope_per_volt * AMPLITUDE ** 2 * OMEGA / 2
    second_bin = model.harmonic_bins(POINTS, CYCLES, 2)[0]
    assert abs(tone(held)[second_bin]) == pytest.approx(expected, rel=0.01)
    assert model.thd_db(held, CYCLES) == pytest.approx(20 * np.log10(expected / AMPLITUDE), abs=0.05)
    doubled = model.sampled_values(vin, slope, levels, offset + 2 * slope_per_volt * levels)
    assert model.thd_db(doubled, CYCLES) - model.thd_db(held, CYCLES) == pytest.approx(6.02, abs=0.05)


def test_constant_tau_delays_the_tone():
    delay = 5e-9
    vin, slope = model.coherent_sine(POINTS, CYCLES)
    held = model.sampled_values(vin, slope, np.array([0.0, VREF]), np.array([delay, delay]))
    lag = np.angle(tone(vin)[CYCLES]) - np.angle(tone(held)[CYCLES])
    assert lag == pytest.approx(OMEGA * delay, rel=0.01)


def test_budget_sampler_term_is_the_harmonic():
    slope_per_volt = 2e-9
    levels = [0.0, 0.3, 0.6, 0.9, 1.2]
    budget = model.error_budget(base(tau_s=[1e-9 + slope_per_volt * level for level in levels]))
    expected = slope_per_volt * AMPLITUDE ** 2 * OMEGA / 2 / np.sqrt(2)
    assert budget["sampler"]["rms_v"] == pytest.approx(expected, rel=0.01)


# INPUT LEAKAGE
# A current of 20 nA/V x |VIN - VREF/2| through 1 kohm: the drop is 20 uV/V x A |sin|, whose second
# harmonic is 4 / (3 pi) of its peak and whose rms without DC is sqrt(1/2 - 4 / pi^2) of it.
VEE = {"leakage_vin": [0.0, 0.6, 1.2], "leakage_a": [12e-9, 0.0, 12e-9]}


def test_leakage_drop_known_values():
    drop = model.leakage_drop([0.0, 0.3, 0.6, 0.9, 1.2], VEE["leakage_vin"], VEE["leakage_a"], 1e3)
    assert drop == pytest.approx([12e-6, 6e-6, 0.0, 6e-6, 12e-6], abs=1e-15)
    assert model.leakage_drop([0.5], [0.0, 1.2], [-3e-9, -3e-9], 4.7e3) == pytest.approx([-14.1e-6])


@pytest.mark.parametrize("current, shift", [(2 * STEP / 1e3, -2), (-3 * STEP / 1e3, 3)])
def test_leakage_current_shifts_codes(current, shift):
    # current into VIN lowers the held value: s = VIN - R_s I_in
    codes = np.array([10, 100, 129, 240])
    params = base(leakage_a=[current, current])
    found = model.convert(*still(centres(codes)), params, effects=("leakage",))
    np.testing.assert_array_equal(found, codes + shift)
    unchanged = model.convert(*still(centres(codes)), params, effects=())
    np.testing.assert_array_equal(unchanged, codes)


def test_leakage_second_harmonic_known_answer():
    vin, slope = model.coherent_sine(POINTS, CYCLES)
    held = vin - model.leakage_drop(vin, VEE["leakage_vin"], VEE["leakage_a"], 1e3)
    second_bin = model.harmonic_bins(POINTS, CYCLES, 2)[0]
    expected = 20e-6 * AMPLITUDE * 4 / (3 * np.pi)
    # the held value gains +expected cos(2 theta): the drop is largest at both ends of the swing
    assert tone(held)[second_bin].real == pytest.approx(expected, rel=0.01)
    assert abs(tone(held)[second_bin].imag) < 0.01 * expected
    harmonics = model.harmonic_bins(POINTS, CYCLES, 2)
    power = model.power_spectrum(held, CYCLES)
    assert 10 * np.log10(power[harmonics[0]] / power[CYCLES]) == pytest.approx(
        20 * np.log10(20e-6 * 4 / (3 * np.pi)), abs=0.05)
    doubled = vin - model.leakage_drop(vin, VEE["leakage_vin"], VEE["leakage_a"], 2e3)
    assert model.thd_db(doubled, CYCLES, 2) - model.thd_db(held, CYCLES, 2) == pytest.approx(6.02, abs=0.05)


def test_budget_leakage_term():
    budget = model.error_budget(base(**VEE))
    assert budget["leakage"]["rms_v"] == pytest.approx(20e-6 * AMPLITUDE * np.sqrt(0.5 - 4 / np.pi ** 2),
                                                       rel=0.01)
    assert budget["sampler"]["rms_v"] < 1e-12


@pytest.mark.parametrize("changes", [
    {"leakage_a": [1e-9, np.nan]},
    {"leakage_a": [1e-9, 1e-9, 1e-9]},
    {"leakage_a": "12 nA"},
    {"leakage_vin": [0.0, 1.0]},
    {"leakage_vin": [1.2, 0.0]},
    {"source_resistance": -1e3},
    {"source_resistance": float("nan")},
    {"source_resistance": "1k"},
])
def test_garbled_leakage_fails(changes):
    with pytest.raises(ValueError):
        model.parameters(base(**changes))
    with pytest.raises(ValueError):
        model.convert([0.5], [0.0], base(**changes), effects=("leakage",))


@pytest.mark.parametrize("key", ["leakage_vin", "leakage_a", "source_resistance"])
def test_missing_leakage_fails(key):
    params = base()
    del params[key]
    with pytest.raises(ValueError):
        model.parameters(params)


@pytest.mark.parametrize("points, currents, resistance", [
    ([0.0, 1.2], [1e-9, np.nan], 1e3),
    ([0.0, 1.2], [1e-9], 1e3),
    ([0.6, 0.0], [1e-9, 1e-9], 1e3),
    ([0.0, 1.2], [1e-9, 1e-9], None),
])
def test_leakage_drop_garbled_table_fails(points, currents, resistance):
    with pytest.raises(ValueError):
        model.leakage_drop([0.5], points, currents, resistance)


def test_parameter_set_without_leakage_fails():
    # written before the input leakage entered the model
    with pytest.raises(ValueError):
        linearity_script().load_parameters(CASES / "model_parameters.json")


# KT/C
def test_ktc_sigma_known_answer():
    assert model.ktc_sigma(1e-12, 27) == pytest.approx(np.sqrt(1.380649e-23 * 300.15 / 1e-12))
    assert model.ktc_sigma(1e-12, 27) == pytest.approx(64.37e-6, rel=1e-3)
    assert model.ktc_sigma(4e-12, 27) == pytest.approx(model.ktc_sigma(1e-12, 27) / 2)
    assert model.ktc_sigma(1e-12, -40) ** 2 == pytest.approx(model.ktc_sigma(1e-12, 27) ** 2 * 233.15 / 300.15)


def test_ktc_draws_have_their_sigma():
    draws = model.ktc_noise(40000, 2.6e-12, 105, np.random.default_rng(3))
    assert np.std(draws) == pytest.approx(np.sqrt(1.380649e-23 * 378.15 / 2.6e-12), rel=0.02)
    assert abs(np.mean(draws)) < 1e-6


def test_budget_ktc_term():
    budget = model.error_budget(base(temperature_c=-40), seed=5)
    capacitance = 256 * 10.1e-15
    assert budget["ktc"]["rms_v"] == pytest.approx(np.sqrt(1.380649e-23 * 233.15 / capacitance), rel=0.05)
    assert budget["quantisation"]["rms_v"] == pytest.approx(STEP / np.sqrt(12), rel=0.05)


# COMPARATOR
def test_offset_shifts_codes():
    codes = np.array([3, 60, 127, 128, 200, 250])
    for offset, shift in ((2 * STEP, 2), (-3 * STEP, -3)):
        found = model.convert(*still(centres(codes)), base(comparator_offset=offset), effects=("offset",))
        np.testing.assert_array_equal(found, codes + shift)
    unchanged = model.convert(*still(centres(codes)), base(comparator_offset=2 * STEP), effects=())
    np.testing.assert_array_equal(unchanged, codes)


@pytest.mark.parametrize("scale, expected", [(1, norm.cdf(-1)), (2, norm.cdf(-0.5))])
def test_comparator_noise_flips_the_last_decision(scale, expected):
    sigma = 0.05 * STEP
    vin = np.full(20000, 101 * STEP + sigma)
    codes = model.convert(*still(vin), base(comparator_sigma=scale * sigma), seed=7, effects=("comparator",))
    assert set(np.unique(codes)) <= {100, 101}
    assert np.mean(codes == 100) == pytest.approx(expected, abs=0.015)


def test_comparator_noise_follows_its_seed():
    vin = np.full(2000, 101 * STEP + 0.02 * STEP)
    params = base(comparator_sigma=0.05 * STEP)
    first = model.convert(*still(vin), params, seed=1, effects=("comparator",))
    np.testing.assert_array_equal(first, model.convert(*still(vin), params, seed=1, effects=("comparator",)))
    assert np.any(first != model.convert(*still(vin), params, seed=2, effects=("comparator",)))


def test_budget_comparator_term():
    budget = model.error_budget(base(comparator_sigma=0.7e-3))
    assert budget["comparator_noise"]["rms_v"] == pytest.approx(0.7e-3)
    assert budget["comparator_noise"]["sndr_db"] == pytest.approx(
        10 * np.log10(AMPLITUDE ** 2 / 2 / 0.7e-3 ** 2))


# DROOP
@pytest.mark.parametrize("sign", [1, -1])
def test_droop_of_a_known_rate_shifts_codes(sign):
    time = 4e-6
    rate = sign * 2 * STEP / time
    params = base(droop_rate=[rate, rate], decision_times=[time] * 8)
    codes = np.array([10, 100, 129, 240])
    found = model.convert(*still(centres(codes)), params, effects=("droop",))
    np.testing.assert_array_equal(found, codes + 2 * sign)


def test_droop_moves_each_transition_by_its_decision_time():
    rate = 300.0
    params = base(droop_rate=[rate, rate])
    levels = model.transition_levels(params, effects=("droop",))
    times = model.default_decision_times(2.4e6)
    codes = np.arange(1, 256)
    lowest_bit = np.array([(int(code) & -int(code)).bit_length() - 1 for code in codes])
    np.testing.assert_allclose(levels, codes * STEP - rate * times[7 - lowest_bit], atol=1e-12)
    assert times[0] == pytest.approx(1.5 / 2.4e6)
    assert times[7] == pytest.approx(8.5 / 2.4e6)


def test_budget_droop_leaves_out_a_pure_offset():
    rate = 300.0
    equal = model.error_budget(base(droop_rate=[rate, rate], decision_times=[3e-6] * 8))
    spread = model.error_budget(base(droop_rate=[rate, rate]))
    assert equal["droop"]["rms_v"] < 1e-9
    assert spread["droop"]["rms_v"] > 10e-6


# CAPACITOR ARRAY
def test_ideal_transitions_sit_on_the_dac_steps():
    np.testing.assert_allclose(model.transition_levels(base(), effects=()), np.arange(1, 256) * STEP,
                               atol=1e-12)


def test_mismatch_sigma_scales_with_root_of_units():
    rng = np.random.default_rng(11)
    draws = np.array([model.mismatched_capacitances(model.WEIGHTS, 1.0, 0.02, rng) for _ in range(4000)])
    relative = np.std(draws / UNIT_WEIGHTS - 1, axis=0)
    assert relative[0] == pytest.approx(0.02 / np.sqrt(128), rel=0.05)
    assert relative[7] == pytest.approx(0.02, rel=0.05)
    assert relative[8] == pytest.approx(0.02, rel=0.05)


def test_mismatch_follows_its_seed():
    params = base(sigma_unit=0.05)
    first = model.transition_levels(params, seed=4, effects=("mismatch",))
    np.testing.assert_array_equal(first, model.transition_levels(params, seed=4, effects=("mismatch",)))
    assert np.any(first != model.transition_levels(params, seed=5, effects=("mismatch",)))
    with_noise = model.transition_levels(dict(params, comparator_sigma=1e-3), seed=4)
    np.testing.assert_array_equal(first, with_noise)


@pytest.mark.parametrize("msb, expected", [(127, -1.0), (129, 2 * 254 / 255 - 1)])
def test_mismatched_msb_gives_its_midscale_dnl(msb, expected):
    capacitances = np.array([msb, 64, 32, 16, 8, 4, 2, 1, 1]) * 10.1e-15
    levels = model.ramp(256)
    codes = model.convert(*still(levels), base(), effects=(), capacitances=capacitances)
    found, dnl, inl = model.linearity(codes)
    assert found[126] == 127
    assert dnl[126] == pytest.approx(expected, abs=0.01)
    assert model.max_abs(np.delete(dnl, 126)) < 0.02
    assert model.max_abs(inl) == pytest.approx(abs(expected) / 2, abs=0.02)


def test_ideal_ramp_is_linear():
    codes = model.convert(*still(model.ramp(64)), base(), effects=())
    _, dnl, inl = model.linearity(codes)
    assert model.max_abs(dnl) < 0.02
    assert model.max_abs(inl) < 0.02


def test_budget_mismatch_term_against_the_whole_model():
    params = base(sigma_unit=0.03)
    vin, slope = model.coherent_sine(POINTS, CYCLES)
    predicted, found = [], []
    for seed in range(6):
        budget = model.error_budget(params, seed)
        predicted.append(budget["sum"]["rms_v"])
        found.append(model.error_rms(model.convert(vin, slope, params, seed, ("mismatch",)) * STEP, CYCLES))
    assert np.mean(found) == pytest.approx(np.mean(predicted), rel=0.05)


# WORST PICKS
@pytest.mark.parametrize("values", [[0.3, -0.6], [-0.6, 0.3], [0.6, -0.3], [-0.3, 0.6]])
def test_max_abs_in_both_orders(values):
    assert model.max_abs(values) == pytest.approx(0.6)


@pytest.mark.parametrize("seeds, values, expected", [
    ([1, 2, 3], [0.2, 0.5, 0.4], 2),
    ([3, 2, 1], [0.4, 0.5, 0.2], 2),
    ([1, 2, 3], [0.5, 0.2, 0.4], 1),
    ([1, 2, 3], [0.4, 0.2, 0.5], 3),
])
def test_worst_seed_in_both_orders(seeds, values, expected):
    assert linearity_script().worst_seed(seeds, values) == expected


def test_worst_seed_rejects_garbled_values():
    script = linearity_script()
    with pytest.raises(ValueError):
        script.worst_seed([1, 2], [0.1, np.nan])
    with pytest.raises(ValueError):
        script.worst_seed([1, 2, 3], [0.1, 0.2])


def test_linearity_script_on_the_case(tmp_path, capsys):
    script = linearity_script()
    params = json.loads((CASES / "model_parameters_leakage.json").read_text())
    assert script.main(["--out", str(tmp_path), "--seeds", "3", "--points", "4096", "--cycles", "1987",
                        "--points-per-code", "16"], parameters=params) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["seeds"] == "3"
    assert float(lines["long_sndr_db"]) == pytest.approx(float(lines["budget_all_sndr_db"]), abs=0.01)
    assert (tmp_path / "linearity_worst_seed.png").stat().st_size > 1000
    assert (tmp_path / "spectrum_long.png").stat().st_size > 1000


# GARBLED INPUTS
@pytest.mark.parametrize("changes", [
    {"tau_vin": [0.0, 0.6, 0.3, 0.9, 1.2]},
    {"tau_vin": [0.1, 0.3, 0.6, 0.9, 1.2]},
    {"tau_s": [1e-9, -1e-9, 1e-9, 1e-9, 1e-9]},
    {"tau_s": [1e-9, 1e-9, 1e-9]},
    {"tau_s": [1e-9, np.nan, 1e-9, 1e-9, 1e-9]},
    {"droop_vin": [0.0, 1.0]},
    {"droop_rate": [[0.0, 0.0]]},
    {"comparator_sigma": -1e-3},
    {"comparator_sigma": float("nan")},
    {"comparator_offset": "2 mV"},
    {"sigma_unit": None},
    {"unit_capacitance": -10e-15},
    {"sample_capacitance": 0.0},
    {"weights": [128, 64, 32, 16, 8, 4, 2, 1]},
    {"weights": [128, 64, 32, 16, 8, 4, 2, 1, -1]},
    {"decision_times": [1e-6] * 7},
    {"decision_times": [2e-6, 1e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]},
    {"temperature_c": -300},
    {"tau_ns": [1.0]},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        model.parameters(base(**changes))


def test_missing_parameter_fails():
    params = base()
    del params["comparator_sigma"]
    with pytest.raises(ValueError):
        model.parameters(params)


@pytest.mark.parametrize("vin, slope, capacitances", [
    ([0.1, np.nan], [0.0, 0.0], None),
    ([0.1, 0.2], [0.0], None),
    ([[0.1, 0.2]], [[0.0, 0.0]], None),
    ([0.1, 0.2], [0.0, 0.0], [10e-15] * 8),
    ([0.1, 0.2], [0.0, 0.0], [1e-12, 5e-13, -1e-15, 1e-13, 8e-14, 4e-14, 2e-14, 1e-14, 1e-14]),
])
def test_garbled_conversion_inputs_fail(vin, slope, capacitances):
    with pytest.raises(ValueError):
        model.convert(vin, slope, base(), capacitances=capacitances)


@pytest.mark.parametrize("effects, seed", [(("kTC",), 1), (("droop",), -1), (("droop",), 1.5)])
def test_unknown_effect_or_seed_fails(effects, seed):
    with pytest.raises(ValueError):
        model.convert([0.5], [0.0], base(), seed=seed, effects=effects)


@pytest.mark.parametrize("codes", [
    np.r_[0, np.arange(256), 256],
    np.r_[-1, np.arange(256)],
    np.r_[np.arange(256), 3.5],
    np.r_[np.arange(256), np.nan],
    np.arange(1, 256),
    np.arange(255),
    np.arange(256).reshape(16, 16),
    [],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        model.linearity(codes)


def test_parameter_file_must_be_json(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text("{\"vref\": 1.2,")
    with pytest.raises(ValueError):
        linearity_script().load_parameters(broken)


# KIT MISMATCH
def test_mim_sigma_from_the_excerpt():
    root = CASES / "model_kit"
    coefficient, bias = model.mim_mismatch_coefficient(root)
    assert coefficient == pytest.approx(0.04)
    assert bias == pytest.approx(-0.05)
    assert model.mim_mismatch_sigma(2.05, 2.05, root) == pytest.approx(0.02)
    assert model.mim_mismatch_sigma(4.05, 1.05, root) == pytest.approx(0.02)
    assert model.mim_mismatch_sigma(8.05, 8.05, root) == pytest.approx(0.005)


def test_mim_sigma_without_a_mismatch_term_fails():
    with pytest.raises(ValueError):
        model.mim_mismatch_sigma(2.1, 2.1, CASES / "model_kit_garbled")


def test_mim_sigma_without_the_kit_files_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.mim_mismatch_sigma(2.1, 2.1, tmp_path / "nokit")
    shutil.copytree(CASES / "model_kit", tmp_path / "kit")
    (tmp_path / "kit" / kit.METAL_MODEL).unlink()
    with pytest.raises(FileNotFoundError):
        model.mim_mismatch_sigma(2.1, 2.1, tmp_path / "kit")


def test_mim_sigma_of_no_area_fails():
    with pytest.raises(ValueError):
        model.mim_mismatch_sigma(0.04, 2.1, CASES / "model_kit")
