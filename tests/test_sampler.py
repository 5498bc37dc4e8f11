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
