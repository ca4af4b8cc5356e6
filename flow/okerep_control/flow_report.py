#!/usr/bin/env python3
"""Figures of the okerep_control flow: routing and antenna violations, and the worst slack at each corner."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "okerep_control" / "base"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
ANTENNA = re.compile(r"Found (\d+) net violations")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 ", re.MULTILINE)
CELL_USAGE = re.compile(r"^\s*(Fill cell|Tap cell|Total)\s+(\d+)\s+\d+(?:\.\d+)?\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def parse_timing(text):
    """Worst slack of the max (setup, recovery) and the min (hold, removal) paths, in ns."""
    worst = {}
    path_type = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            path_type = match[1]
            continue
        match = SLACK.match(line)
        if match:
            if path_type is None:
                raise ReportError("a slack line comes before any path type")
            slack = float(match[1])
            if (slack < 0) != (match[2] == "VIOLATED"):
                raise ReportError(f"slack {slack} is marked {match[2]}")
            worst[path_type] = min(slack, worst.get(path_type, slack))
            path_type = None
    for path_type in ("max", "min"):
        if path_type not in worst:
            raise ReportError(f"no {path_type} path with a slack")
    return worst["max"], worst["min"]


def parse_route(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
        return int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no routing DRC count in the route metrics ({error})") from None


def parse_antennas(text):
    """Nets that break the antenna rule, from the log of check_antennas."""
    counts = ANTENNA.findall(text)
    if len(counts) != 1:
        raise ReportError(f"the antenna check reported {len(counts)} net counts, expected 1")
    return int(counts[0])


def parse_size(text):
    """Standard cells other than fill and taps, and the design area in um2, from report_cell_usage and
    report_design_area."""
    rows = {}
    for kind, count in CELL_USAGE.findall(text):
        if kind in rows:
            raise ReportError(f"two '{kind}' rows in the cell usage report")
        rows[kind] = int(count)
    area = AREA.findall(text)
    if "Total" not in rows or len(area) != 1:
        raise ReportError("no single cell usage total and design area in the slow corner's log")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0), float(area[0])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    return path.read_text()


def main(work):
    work = Path(work)
    violations = parse_route(read(work / "logs" / DESIGN / "5_2_route.json"))
    violations += parse_antennas(read(work / "sta_slow.log"))
    cells, area = parse_size(read(work / "sta_slow.log"))
    slacks = {}
    for corner in CORNERS:
        setup, hold = parse_timing(read(work / f"timing_{corner}.rpt"))
        slacks[corner] = min(setup, hold)
        print(f"flow: {corner} corner, setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"flow: {cells} cells, {area:.0f} um2")
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"worst_slack_{corner}_ns = {slacks[corner]:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: flow_report.py WORK_FOLDER")
    try:
        main(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
