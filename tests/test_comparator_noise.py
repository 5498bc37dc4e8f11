import pathlib

import numpy as np
import pytest

import comparator_noise as cn

CASES = pathlib.Path(__file__).parent / "cases"


def test_crossing_rising_and_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert cn.crossing(times, values, 0.5, 0.0, True) == pytest.approx(0.5)
    assert cn.crossing(times, values, 0.5, 0.0, False) == pytest.approx(1.5)
    assert cn.crossing(times, values, 0.5, 1.0, True) == pytest.approx(2.5)


def test_crossing_missing_fails():
    with pytest.raises(ValueError):
        cn.crossing([0.0, 1.0], [0.0, 0.2], 0.5, 0.0, True)
    with pytest.raises(ValueError):
        cn.crossing([0.0, 1.0], [0.0], 0.5, 0.0, True)


def test_noise_estimate_known_answer():
    # 1e-16 V^2/Hz through a 5 ns boxcar: sqrt(1e-16 / 1e-8) = 0.1 mV
    assert cn.noise_estimate(1e-16, 5e-9) == pytest.approx(1e-4)
    assert cn.noise_estimate(1e-16, 10e-9) == pytest.approx(1e-4 / np.sqrt(2))


@pytest.mark.parametrize("density, integration", [(0.0, 5e-9), (1e-16, 0.0), (np.nan, 5e-9)])
def test_noise_estimate_bad_inputs_fail(density, integration):
    with pytest.raises(ValueError):
        cn.noise_estimate(density, integration)


def test_band_density_reads_the_flat_part():
    frequencies, density = cn.read_wrdata(CASES / "noise_spectrum.txt")
    assert cn.band_density(frequencies, density) == pytest.approx(1e-16)


def test_band_density_garbled_fails():
    with pytest.raises(ValueError):
        cn.band_density([1e7, 2e7], [1e-8, np.nan])
    with pytest.raises(ValueError):
        cn.band_density([1e3, 2e3], [1e-8, 1e-8])


def test_read_wrdata_garbled_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1e7 1e-8 3\n")
    with pytest.raises(ValueError):
        cn.read_wrdata(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        cn.read_wrdata(empty)


def test_integration_time_known_answer():
    vdd = 1.8
    times = np.linspace(0, 100e-9, 10001)
    ckc = np.where(times > 10e-9, vdd, 0.0)
    rst = np.where(times > 15e-9, vdd, 0.0)
    # drains fall 0.1 V/ns from the release, so 3.5 ns to fall 0.35 V
    drains = np.where(times > 15e-9, vdd - 0.1e9 * (times - 15e-9), vdd)
    names = ["time", "v(ckc)", "v(xcomp.rst)", "v(xcomp.fp)", "v(xcomp.fn)"]
    data = np.column_stack([times, ckc, rst, drains + 0.05, drains - 0.05])
    assert cn.integration_time(names, data, vdd) == pytest.approx(3.5e-9, abs=0.05e-9)
