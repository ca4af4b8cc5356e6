#!/usr/bin/env python3
"""Controller sign-off in Icarus: failed checks of the testbench and unknown outputs after reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "okerep_control.sv"
LOGIC = ROOT / "tests" / "logic"

TESTS = (
    "reset_before_clock",
    "search_codes",
    "majority_vote1_wrong",
    "majority_vote2_wrong",
    "majority_vote3_wrong",
    "vote_noise",
    "cold_start",
    "warm_restart",
    "reset_while_regulating",
    "ready_holdback",
)
OUTPUT_BITS = 33
RESET_REPORTS = 2

SUMMARY = re.compile(r"^okerep_control_tb: (\d+) checks, (\d+) failed$")
VERDICT = re.compile(r"^(PASS|FAIL) (\w+) \(")
RESET = re.compile(r"^reset test: (\d+) of (\d+) output bits unknown\b")


class BenchError(Exception):
    pass


def parse_bench(log):
    """Failed checks, with each test of TESTS that never reported counted as one more."""
    summaries = [SUMMARY.match(line) for line in log.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise BenchError(f"the testbench printed {len(summaries)} summary lines, expected 1")
    checks, failed = int(summaries[0][1]), int(summaries[0][2])
    if checks == 0:
        raise BenchError("the testbench made no checks")
    if failed > checks:
        raise BenchError(f"the testbench reports {failed} failures in {checks} checks")

    reported = {}
    for line in log.splitlines():
        match = VERDICT.match(line)
        if match:
            reported[match[2]] = reported.get(match[2], 0) + 1
    missing = [name for name in TESTS if reported.get(name, 0) != 1]
    return failed + len(missing), missing


def parse_reset(log):
    """Most output bits unknown at any of the reset test's reports."""
    counts = []
    for line in log.splitlines():
        match = RESET.match(line)
        if match:
            if int(match[2]) != OUTPUT_BITS:
                raise BenchError(f"the reset test looked at {match[2]} output bits, expected {OUTPUT_BITS}")
            counts.append(int(match[1]))
    if len(counts) != RESET_REPORTS:
        raise BenchError(f"the reset test printed {len(counts)} reports, expected {RESET_REPORTS}")
    return max(counts)


def simulate(top, sources, work):
    """Compile with Icarus and run; the log, whatever the exit code of vvp."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} does not exist")
    image = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = ran.stdout + ran.stderr
    (work / f"{top}.log").write_text(log)
    print(log, end="")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller RTL")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic_bench")
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)

    status = 0
    try:
        log = simulate("okerep_control_tb", [args.rtl, LOGIC / "okerep_slices.sv", LOGIC / "okerep_control_tb.sv"],
                       args.work)
        failures, missing = parse_bench(log)
        for name in missing:
            print(f"logic_bench: test {name} did not report exactly once", file=sys.stderr)
        print(f"failures = {failures}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        status = 1

    try:
        log = simulate("okerep_reset_tb", [args.rtl, LOGIC / "okerep_reset_tb.sv"], args.work)
        print(f"unknown_outputs = {parse_reset(log)}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
