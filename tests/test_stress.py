import pathlib

import numpy as np
import pytest

import stress

CASES = pathlib.Path(__file__).parent / "cases"

def test_thin_devices_flattened():
    subckts, top = stress.parse_netlist((CASES / "stress_netlist.spice").read_text())
    devices = stress.thin_devices(subckts, top)
    assert [(path, nets) for path, _model, nets in devices] == [
        ("xtop.x1.xn1", ["xtop.mid", "n1", "0", "0"]),
        ("xtop.x1.xp1", ["xtop.mid", "n1", "avdd", "avdd"]),
    ]


def test_unbalanced_subckt_fails():
    with pytest.raises(ValueError):
        stress.parse_netlist(".subckt open a b\nXm1 a b 0 0 sky130_fd_pr__nfet_01v8\n")


def test_port_count_mismatch_fails():
    subckts, top = stress.parse_netlist(".subckt c a b\n.ends\nx1 n1 c\n")
    with pytest.raises(ValueError):
        stress.thin_devices(subckts, top)


def stress_case(first, second):
    names = ["time", "v(g1)", "v(d1)", "v(g2)", "v(d2)"]
    time = np.linspace(0, 1, 5)
    data = np.column_stack([time, first * time, np.zeros(5), second * time[::-1], np.zeros(5)])
    devices = [("m1", "nfet", ["d1", "g1", "0", "0"]), ("m2", "nfet", ["d2", "g2", "0", "0"])]
    return names, data, devices


@pytest.mark.parametrize("first, second, expected", [(2.0, 1.0, (2.0, "m1", 1.0)), (1.0, 2.0, (2.0, "m2", 0.0))])
def test_worst_picks_larger_in_both_orders(first, second, expected):
    assert stress.worst_stress(*stress_case(first, second)) == pytest.approx(expected)


def test_worst_counts_negative_terminal():
    names = ["time", "v(g)", "v(d)"]
    data = np.array([[0, 0.0, 0.0], [1, 1.9, -0.3]])
    worst, _, time = stress.worst_stress(names, data, [("m", "nfet", ["d", "g", "0", "0"])])
    assert (worst, time) == pytest.approx((2.2, 1.0))


def test_missing_net_fails():
    names, data, devices = stress_case(1.0, 1.0)
    devices.append(("m3", "nfet", ["absent", "g1", "0", "0"]))
    with pytest.raises(KeyError):
        stress.worst_stress(names, data, devices)


def test_no_device_fails():
    names, data, _ = stress_case(1.0, 1.0)
    with pytest.raises(ValueError):
        stress.worst_stress(names, data, [])
