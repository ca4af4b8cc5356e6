#!/usr/bin/env python3
"""Writes doc/offsets.md, the offset of every comparator before and after the null, from the null
bench's sample folders of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

REPLICAS = ("vrefp_dirty", "vrefp_clean", "vrefn_dirty", "vrefn_clean", "vrefcm")
FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def read_sample(path):
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value)
    wanted = [f"{replica}_{what}" for replica in REPLICAS
              for what in ("code", "before_null_mv", "after_null_mv", "outside_after", "outside_before")]
    if missing := [name for name in wanted if name not in values]:
        raise ValueError(f"{path} lacks {', '.join(missing[:3])}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the run's folder, such as build/signoff/okerep")
    parser.add_argument("--run", required=True, help="words that name the run, such as its commit and date")
    arguments = parser.parse_args()
    samples = []
    for folder in sorted(Path(arguments.out, "spec", "null").glob("*_sample_*")):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        samples.append((match["corner"], int(match["sample"]), read_sample(folder / "post.log")))
    if not samples:
        print(f"make_offsets: no null samples under {arguments.out}/spec/null", file=sys.stderr)
        return 1
    samples.sort(key=lambda entry: (entry[0], entry[1]))
    lines = [f"<!-- written by doc/make_offsets.py from {arguments.run}; do not edit -->",
             "# Comparator offsets before and after the null", "",
             f"Each row is one fixed-seed mismatch sample of the null bench ({arguments.run}), on the schematic. For each comparator the table gives the raw offset at code 16 "
             "(mV), the code that the null chose and the residual offset after the null "
             "(mV, the middle of the bracket that the search after the null found); the raw offset is the "
             "residual less (code - 16) nominal steps of 2.85 mV. A residual marked * was not found: it lies "
             "beyond the search (the value is then a bound), its decisions disagree, or its bracket is wider "
             "than 0.2 mV. A raw offset marked * has no found residual or has its code at the end of the "
             "range.", "",
             "| Corner | Sample | " + " | ".join(REPLICAS) + " |",
             "|---|---|" + "---|" * len(REPLICAS)]
    for corner, sample, values in samples:
        def mark(replica, which):
            return "*" if values[f"{replica}_outside_{which}"] or (which == "before" and values[f"{replica}_outside_after"]) else ""
        cells = [f"{values[f'{replica}_before_null_mv']:+.1f}{mark(replica, 'before')} / {values[f'{replica}_code']:.0f} / "
                 f"{values[f'{replica}_after_null_mv']:+.2f}{mark(replica, 'after')}" for replica in REPLICAS]
        lines.append(f"| {corner} | {sample} | " + " | ".join(cells) + " |")
    Path(__file__).with_name("offsets.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
