import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import stress

CASES = pathlib.Path(__file__).parent / "cases"

PULSE_DECK = """raw known answer
v1 a 0 pulse(0 1.5 1u 1n 1n 1u 3u)
v2 b 0 -0.25
xs a c half
.subckt half p q
r1 p q 1k
r2 q 0 1k
.ends
.control
set filetype=binary
tran 10n 5u
write {path}
.endc
.end
"""


@pytest.fixture
def raw_file(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the known-answer raw file")
    path = tmp_path / "known.raw"
    deck = tmp_path / "known.cir"
    deck.write_text(PULSE_DECK.format(path=path))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    return path


def test_raw_values(raw_file):
    names, data = stress.read_raw(raw_file)
    assert names[0] == "time"
    assert stress.node_range(names, data, "a") == pytest.approx((0.0, 1.5))
    assert stress.node_range(names, data, "b") == pytest.approx((-0.25, -0.25))
    # the divider inside the subcircuit halves the pulse
    assert stress.node_range(names, data, "c")[1] == pytest.approx(0.75)


def test_raw_truncated_fails(raw_file, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw_file.read_bytes()[:-16])
    with pytest.raises(ValueError):
        stress.read_raw(cut)


def test_raw_without_binary_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        stress.read_raw(text)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_raw(tmp_path / "absent.raw")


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


def test_window_drops_the_start():
    names = ["time", "v(g)", "v(d)"]
    data = np.array([[0.0, 2.5, 0.0], [20e-9, 1.8, 0.0], [30e-9, 0.0, 1.9]])
    kept = stress.window(data, 10e-9)
    worst, _, time = stress.worst_stress(names, kept, [("m", "nfet", ["d", "g", "0", "0"])])
    assert (worst, time) == pytest.approx((1.9, 30e-9))


def test_window_past_the_end_fails():
    with pytest.raises(ValueError):
        stress.window(np.array([[0.0, 1.0]]), 10e-9)
