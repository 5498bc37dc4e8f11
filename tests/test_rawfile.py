import shutil
import subprocess

import pytest

import rawfile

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
    names, data = rawfile.read_raw(raw_file)
    assert names[0] == "time"
    assert rawfile.node_range(names, data, "a") == pytest.approx((0.0, 1.5))
    assert rawfile.node_range(names, data, "b") == pytest.approx((-0.25, -0.25))
    # the divider inside the subcircuit halves the pulse
    assert rawfile.node_range(names, data, "c")[1] == pytest.approx(0.75)


def test_raw_truncated_fails(raw_file, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw_file.read_bytes()[:-16])
    with pytest.raises(ValueError):
        rawfile.read_raw(cut)


def test_raw_without_binary_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        rawfile.read_raw(text)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read_raw(tmp_path / "absent.raw")
