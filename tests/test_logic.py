import os
import subprocess
import sys

import pytest

import logic

LOG = """compiling
FAIL    12.000 ns idle: got vcm_split 0
FAIL    15.000 ns idle: got vcm_split 0
FAIL    19.000 ns idle: got vcm_split 0
CHECKS 120
FAILURES 3
tb/lsar_ctrl_tb.sv:302: $finish called
"""


def test_summary_count_read():
    assert logic.summary_count(LOG, "FAILURES") == 3
    assert logic.summary_count(LOG, "CHECKS") == 120


def test_summary_zero_read():
    assert logic.summary_count("UNKNOWNS 0\n", "UNKNOWNS") == 0


def test_missing_summary_fails():
    with pytest.raises(ValueError):
        logic.summary_count("CHECKS 120\n", "FAILURES")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        logic.summary_count("", "FAILURES")


@pytest.mark.parametrize("line", ["FAILURES", "FAILURES x3", "FAILURES -1", "FAILURES 3 of 5", "FAILURES 2.0"])
def test_garbled_count_fails(line):
    with pytest.raises(ValueError):
        logic.summary_count(f"CHECKS 10\n{line}\n", "FAILURES")


def test_other_words_are_no_summary():
    with pytest.raises(ValueError):
        logic.summary_count("FAILURES: 0\nXFAILURES 0\n# FAILURES 0\n", "FAILURES")


def test_two_summaries_fail():
    with pytest.raises(ValueError):
        logic.summary_count("FAILURES 0\nFAILURES 0\n", "FAILURES")


def test_results_match_flagged_lines():
    assert logic.results(LOG, "FAILURES", "FAIL ") == (3, 120)


@pytest.mark.parametrize("count", [0, 2, 4])
def test_count_against_flagged_lines_fails(count):
    with pytest.raises(ValueError):
        logic.results(LOG.replace("FAILURES 3", f"FAILURES {count}"), "FAILURES", "FAIL ")


def test_no_checks_fails():
    with pytest.raises(ValueError):
        logic.results("CHECKS 0\nFAILURES 0\n", "FAILURES", "FAIL ")


def test_missing_checks_fails():
    with pytest.raises(ValueError):
        logic.results("FAILURES 0\n", "FAILURES", "FAIL ")


@pytest.mark.parametrize("first, second", [(120, 119), (119, 120)])
def test_unequal_checks_fail(first, second):
    with pytest.raises(ValueError):
        logic.same_checks(first, second)


def test_equal_checks_pass():
    assert logic.same_checks(120, 120) == 120


def test_missing_tool_found():
    assert logic.missing_tools([sys.executable, "lsar-absent-tool"]) == ["lsar-absent-tool"]


def test_failing_tool_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.run([sys.executable, "-c", "print('FAILURES 0'); raise SystemExit(3)"], tmp_path / "tool.log")


def test_tool_log_returned(tmp_path):
    text = logic.run([sys.executable, "-c", "print('FAILURES 0')"], tmp_path / "tool.log")
    assert logic.summary_count(text, "FAILURES") == 0


def test_bench_without_tools_exits_nonzero(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    finished = subprocess.run([sys.executable, logic.__file__], env=environment, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "iverilog" in finished.stderr
    assert "icarus_failures" not in finished.stdout
