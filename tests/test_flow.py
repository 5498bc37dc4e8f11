import pathlib

import pytest

import flow

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
TIMING_LOG = (CASES / "flow_timing.log").read_text()


def slack_lines(setup, hold, hold_first=False):
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    return "\n".join(reversed(lines) if hold_first else lines) + "\n"


# ROUTING
def test_violations_from_last_iteration():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_log_and_report_disagree_fails():
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE_LOG, "")


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", DRC_REPORT)


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE_LOG.replace("= 2.", "= 2x."), DRC_REPORT)


def test_missing_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG)
    with pytest.raises(FileNotFoundError):
        flow.read_route(tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt")


# TIMING
def test_slacks_from_report():
    assert flow.worst_slacks(TIMING_LOG) == pytest.approx((4.2589, 0.2284))
    assert flow.worst_slack(TIMING_LOG) == pytest.approx(0.2284)


@pytest.mark.parametrize("hold_first", [False, True])
@pytest.mark.parametrize("setup, hold, worst", [(4.2589, 0.2284, 0.2284), (-0.5, 0.3, -0.5)])
def test_worst_of_setup_and_hold(setup, hold, worst, hold_first):
    text = slack_lines(setup, hold, hold_first)
    assert flow.worst_slacks(text) == pytest.approx((setup, hold))
    assert flow.worst_slack(text) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "worst slack max 4.2589\n",
    slack_lines("4.2x", 0.2284),
    slack_lines("INF", 0.2284),
    slack_lines(4.2589, "1e+30"),
    slack_lines(4.2589, 0.2284) + "worst slack min 0.1\n",
    "",
])
def test_bad_slack_report_fails(text):
    with pytest.raises(ValueError):
        flow.worst_slacks(text)


def test_clean_constraints():
    assert flow.constraint_problems(TIMING_LOG) == []


@pytest.mark.parametrize("line, where", [
    ("Warning: There is 1 output port missing set_output_delay.", "END CHECK SETUP"),
    ("[WARNING STA-0366] port 'cmpx' not found.", "standard cells"),
    ("[ERROR ORD-0001] something failed", "worst slack max"),
])
def test_constraint_problem_found(line, where):
    text = TIMING_LOG.replace(where, f"{line}\n{where}", 1)
    assert flow.constraint_problems(text) == [line]


def test_missing_check_setup_fails():
    with pytest.raises(ValueError):
        flow.constraint_problems(TIMING_LOG.replace("CHECK SETUP\n", "", 1))


def test_cell_count():
    assert flow.standard_cells(TIMING_LOG) == 164
    with pytest.raises(ValueError):
        flow.standard_cells(TIMING_LOG.replace("standard cells 164", "standard cells"))


# FLOW VARIABLES
def test_make_variables():
    text = "RESULTS_DIR: /w/results/base\nLOG_DIR: /w/logs/base\n"
    assert flow.make_variables(text, ["RESULTS_DIR", "LOG_DIR"]) == {
        "RESULTS_DIR": "/w/results/base", "LOG_DIR": "/w/logs/base"}
    with pytest.raises(ValueError):
        flow.make_variables(text, ["RESULTS_DIR", "REPORTS_DIR"])
