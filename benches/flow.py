#!/usr/bin/env python3
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

CONFIG = pathlib.Path("flow/config.mk")
SDC = pathlib.Path("flow/constraint.sdc")
TIMING_SCRIPT = pathlib.Path("flow/timing.tcl")
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# Slow timing takes the high RC rules and fast timing the low ones, as the
# specification's slow_cold and fast_hot corners do.
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
LARGEST_SLACK_NS = 1e6      # beyond this no path was timed


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def make_variables(text, names):
    """Values from the lines that `make print-NAME` writes."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            found[name.strip()] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ValueError(f"the flow did not print {', '.join(missing)}")
    return found


def route_violations(log_text, report_text):
    """Violations left by detailed routing, from its log and its DRC report."""
    counts = re.findall(r"Number of violations = (\S+)", log_text)
    if not counts:
        raise ValueError("the routing log has no violation count")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise ValueError(f"unreadable violation count {counts[-1]!r}")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if int(last) != listed:
        raise ValueError(f"the routing log counts {last} violations and the DRC report lists {listed}")
    return listed


def read_route(log_path, report_path):
    return route_violations(pathlib.Path(log_path).read_text(), pathlib.Path(report_path).read_text())


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    slacks = {}
    for line in text.splitlines():
        match = re.match(r"worst slack (max|min)\s+(\S+)\s*$", line.strip())
        if not match:
            continue
        side, value = match.groups()
        if side in slacks:
            raise ValueError(f"two worst {side} slacks in one report")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"unreadable worst {side} slack {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise ValueError(f"worst {side} slack {value} means no path was timed")
        slacks[side] = slack
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"the report has no worst {side} slack")
    return slacks["max"], slacks["min"]


def worst_slack(text):
    return min(worst_slacks(text))


def constraint_problems(text):
    """check_setup findings, SDC warnings and errors in a timing log."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count("CHECK SETUP") != 1 or lines.count("END CHECK SETUP") != 1:
        raise ValueError("the timing log has no single check_setup section")
    start, end = lines.index("CHECK SETUP"), lines.index("END CHECK SETUP")
    if end < start:
        raise ValueError("the check_setup section ends before it starts")
    problems = [line for line in lines[start + 1:end] if line]
    problems += [line for line in lines if line.startswith(("[ERROR", "[WARNING STA-"))]
    return problems


def standard_cells(text):
    counts = re.findall(r"^standard cells (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the timing log has no single cell count")
    return int(counts[0])


# FLOW
def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}")


def required_path(variable):
    value = os.environ.get(variable)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"{variable} does not name a folder")
    return pathlib.Path(value)


def main():
    flow_home = required_path("FLOW_HOME")
    pdk_root = required_path("PDK_ROOT")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    work = folder / "work"

    # The flow's make is incremental, so stale results would pass for new ones.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work}"]

    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in FLOW_VARIABLES],
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError(f"make could not print the flow's folders: {printed.stderr.strip()}")
    paths = make_variables(printed.stdout, FLOW_VARIABLES)

    run(make, folder / "flow.log")

    # ROUTING
    violations = read_route(pathlib.Path(paths["LOG_DIR"]) / "5_2_route.log",
                            pathlib.Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt")

    # TIMING
    final = pathlib.Path(paths["RESULTS_DIR"]) / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"the flow left no {final}")
    figures = {"route_violations": violations}
    for corner, (libraries, rules) in CORNERS.items():
        liberty = paths[libraries].split()
        if len(liberty) != 1:
            raise FlowError(f"{libraries} should name one Liberty file, not {len(liberty)}")
        environment = dict(os.environ,
                           TIMING_LIBERTY=liberty[0],
                           TIMING_ODB=str(final),
                           TIMING_SDC=str(SDC.resolve()),
                           TIMING_RC_RULES=str(pdk_root / RC_RULES.format(rules)),
                           TIMING_SPEF=str(folder / f"{corner}.spef"))
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING_SCRIPT.resolve())],
            log, env=environment, cwd=folder)
        text = log.read_text()
        problems = constraint_problems(text)
        if problems:
            raise FlowError(f"{corner} timing has {len(problems)} constraint problems, first {problems[0]!r}, see {log}")
        figures.setdefault("cells", standard_cells(text))
        figures[f"{corner}_setup_slack_ns"], figures[f"{corner}_hold_slack_ns"] = worst_slacks(text)
        figures[f"{corner}_slack_ns"] = worst_slack(text)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
