#!/usr/bin/env python3
"""Writes doc/cpu.md, the minutes that each bench's runs took in a signoff run, from the run folders."""

import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    """Minutes from the first file that signoff writes into a run folder (the deck or the command's
    script) to the last one written (the log or the post-processing log)."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in ("run.sp", "cells.spice", "run.log.cmd")]
    if not starts:
        raise ValueError(f"{folder}: no deck or command file to time the run from")
    end = max(path.stat().st_mtime for path in files)
    return (end - min(starts)) / 60


def bench_table(spec):
    """{bench: [minutes of each run]} for every bench folder under a signoff run's spec folder."""
    table = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no run folder")
        table[bench.name] = runs
    if not table:
        raise ValueError(f"{spec}: no bench folder")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the run's folder, such as build/signoff/okerep")
    parser.add_argument("--run", required=True, help="words that name the run, such as its commit")
    parser.add_argument("--write", default=str(Path(__file__).with_name("cpu.md")))
    arguments = parser.parse_args(argv)
    try:
        table = bench_table(Path(arguments.out) / "spec")
    except (OSError, ValueError) as error:
        print(f"make_cpu_table: {error}", file=sys.stderr)
        return 1
    lines = [f"<!-- written by doc/make_cpu_table.py from the signoff run of {arguments.run}; do not edit -->",
             "# Run time of each bench", "",
             f"Minutes of each run of `signoff run signoff/okerep.toml` in {arguments.run}, from the times at "
             "which signoff wrote the first and the last file of its run folder. Each ngspice run has one "
             "thread, so the minutes of a run are its CPU minutes while no more runs than cores share the "
             "machine.", "",
             "| Bench | Runs | Minutes a run, least | Minutes a run, most | Minutes in all |",
             "|---|---|---|---|---|"]
    for bench, runs in table.items():
        lines.append(f"| {bench} | {len(runs)} | {min(runs):.1f} | {max(runs):.1f} | {sum(runs):.1f} |")
    total = sum(sum(runs) for runs in table.values())
    lines += [f"| all | {sum(len(runs) for runs in table.values())} | | | {total:.1f} |", ""]
    Path(arguments.write).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
