#!/usr/bin/env python3
"""Self-checking bench of lsar_ctrl in Icarus and Verilator, and its reset test."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = "rtl/lsar_ctrl.sv"
BENCH = "tb/lsar_ctrl_tb.sv"
RESET_BENCH = "tb/lsar_ctrl_reset_tb.sv"
TOOLS = ["iverilog", "vvp", "verilator"]
SHOWN_LINES = 10


def summary_count(text, keyword):
    """The count on the one line 'KEYWORD n' of a simulation log."""
    counts = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != 2 or not re.fullmatch(r"[0-9]+", words[1]):
            raise ValueError(f"garbled summary line {line.strip()!r}")
        counts.append(int(words[1]))
    if not counts:
        raise ValueError(f"no {keyword} line")
    if len(counts) > 1:
        raise ValueError(f"{len(counts)} {keyword} lines")
    return counts[0]


def results(text, keyword, prefix):
    """(count, checks) of a log, whose count must match its lines flagged by prefix."""
    count = summary_count(text, keyword)
    checks = summary_count(text, "CHECKS")
    if checks == 0:
        raise ValueError("the testbench made no checks")
    lines = len(flagged(text, prefix))
    if lines != count:
        raise ValueError(f"{keyword} {count} but {lines} lines start with {prefix.strip()}")
    return count, checks


def flagged(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def same_checks(icarus_checks, verilator_checks):
    """The check count, which both simulators must reach because they run one sequence."""
    if icarus_checks != verilator_checks:
        raise ValueError(f"Icarus made {icarus_checks} checks and Verilator {verilator_checks}")
    return icarus_checks


def missing_tools(tools):
    return [tool for tool in tools if shutil.which(tool) is None]


def run(command, log):
    """Runs a tool from the project root into its log, and returns the log."""
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = pathlib.Path(log).read_text()
    if status != 0:
        raise RuntimeError(f"{command[0]} exited with status {status}, see {log}")
    return text


def icarus(folder, bench, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), bench, RTL],
        folder / f"{name}_build.log")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log")


def verilator(folder):
    build = folder / "verilator"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", "--binary", "--timing", "-j", "1", "--Mdir", str(build),
         "--top-module", "lsar_ctrl_tb", "-o", "lsar_ctrl_tb", BENCH, RTL],
        folder / "verilator_build.log")
    return run([str(build / "lsar_ctrl_tb")], folder / "verilator.log")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = missing_tools(TOOLS)
    if missing:
        raise RuntimeError(f"not found: {', '.join(missing)}")

    logs = {
        "icarus": icarus(folder, BENCH, "icarus"),
        "verilator": verilator(folder),
        "reset": icarus(folder, RESET_BENCH, "reset"),
    }
    icarus_failures, icarus_checks = results(logs["icarus"], "FAILURES", "FAIL ")
    verilator_failures, verilator_checks = results(logs["verilator"], "FAILURES", "FAIL ")
    reset_unknowns, reset_checks = results(logs["reset"], "UNKNOWNS", "UNKNOWN ")

    same_checks(icarus_checks, verilator_checks)

    for name, prefix in (("icarus", "FAIL "), ("verilator", "FAIL "), ("reset", "UNKNOWN ")):
        lines = flagged(logs[name], prefix)
        for line in lines[:SHOWN_LINES]:
            print(f"# {name}: {line}")
        if len(lines) > SHOWN_LINES:
            print(f"# {name}: {len(lines) - SHOWN_LINES} more in {name}.log")

    print(f"icarus_checks = {icarus_checks}")
    print(f"verilator_checks = {verilator_checks}")
    print(f"reset_checks = {reset_checks}")
    print(f"icarus_failures = {icarus_failures}")
    print(f"verilator_failures = {verilator_failures}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"logic: {error}")
