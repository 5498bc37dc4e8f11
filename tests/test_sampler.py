import numpy as np
import pytest

import sampler


def tone(points=64, cycles=31, harmonics=()):
    n = np.arange(points)
    signal = 0.6 + 0.5 * np.sin(2 * np.pi * cycles * n / points + 0.3)
    for order, amplitude in harmonics:
        signal += amplitude * np.sin(2 * np.pi * order * cycles * n / points + 0.7 * order)
    return signal


def test_harmonic_bins_fold():
    assert sampler.harmonic_bins(64, 31) == [2, 29, 4, 27, 6, 25]


@pytest.mark.parametrize("harmonics, expected", [
    ([(2, 0.5e-3)], -60.0),
    ([(2, 1.0e-3)], -53.98),
    ([(3, 0.5e-3 * np.sqrt(10))], -50.0),
    ([(2, 0.5e-3), (3, 0.5e-3)], -56.99),
])
def test_thd_known_answers(harmonics, expected):
    assert sampler.thd_db(tone(harmonics=harmonics), 31) == pytest.approx(expected, abs=0.01)


def test_thd_wrong_bin_fails():
    with pytest.raises(ValueError):
        sampler.thd_db(tone(cycles=29), 31)


def test_thd_incoherent_fails():
    with pytest.raises(ValueError):
        sampler.thd_db(tone(cycles=31.4), 31)


@pytest.mark.parametrize("record", [[], [0.1, 0.2], np.full(64, np.nan), np.zeros((8, 8))])
def test_thd_garbled_fails(record):
    with pytest.raises(ValueError):
        sampler.thd_db(record, 31)


def test_held_values_known_answer():
    gain = 0.95
    codes = [100, 101]
    held = [100 * 1.2 / 256 + 2e-3, 101 * 1.2 / 256 - 1e-3]
    differences = [gain * (c * 1.2 / 256 - h) for c, h in zip(codes, held)]
    found_gain, found = sampler.held_values(codes, differences, [1.2, 1.2], [gain, gain])
    assert found_gain == pytest.approx(gain)
    assert found == pytest.approx(held, abs=1e-12)


def test_held_values_bad_gain_fails():
    with pytest.raises(ValueError):
        sampler.held_values([1], [0.0], [1.2], [-0.9])


# MODEL RECORD
# 20 nA/V x |VIN - 0.6 V| through the bench's 1 kohm: the held value gains 20 uV/V x A |sin|, whose
# second harmonic is 4 / (3 pi) of its peak.
def test_model_held_leakage_known_answer():
    phase = 2 * np.pi * 31 * np.arange(64) / 64 + 0.3
    source = 0.6 + 0.5 * np.sin(phase)
    flat = ([0.0, 1.2], [0.0, 0.0])
    vee = ([0.0, 0.6, 1.2], [12e-9, 0.0, 12e-9])
    held = sampler.model_held(source, np.zeros(64), *flat, *vee)
    assert held - source == pytest.approx(-1e3 * 20e-9 * np.abs(source - 0.6), abs=1e-15)
    assert sampler.hd2_dbc(held, 31) == pytest.approx(20 * np.log10(20e-6 * 4 / (3 * np.pi)), abs=0.05)


def test_model_held_sign_of_leakage_and_lag():
    source = np.array([0.0, 0.6, 1.2])
    slope = np.array([1e6, 0.0, -1e6])
    held = sampler.model_held(source, slope, [0.0, 1.2], [2e-9, 2e-9], [0.0, 1.2], [-15e-9, 2e-9])
    # current out of VIN raises the held value, current into it lowers it; a rising input is held low
    assert held == pytest.approx([0.0 - 2e-3 + 15e-6, 0.6 - 1e3 * (-15e-9 + 17e-9 / 2), 1.2 + 2e-3 - 2e-6],
                                 abs=1e-12)


@pytest.mark.parametrize("currents", [[1e-9, np.nan], [1e-9], "garbled"])
def test_model_held_garbled_leakage_fails(currents):
    with pytest.raises(ValueError):
        sampler.model_held(np.array([0.3]), np.array([0.0]), [0.0, 1.2], [0.0, 0.0], [0.0, 1.2], currents)
