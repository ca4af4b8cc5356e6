#!/usr/bin/env python3
"""Copies the results table of a signoff run into doc/results.md, naming the run."""

import argparse
import json
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the run's folder, such as build/signoff/okerep")
    parser.add_argument("--run", required=True, help="words that name the run, such as its commit and date")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    table = (folder / "spec" / "table.md").read_text()
    verdict = json.loads((folder / "report.json").read_text()).get("verdict", "unknown")
    text = [f"<!-- written by doc/make_table.py from the signoff run of {arguments.run}; do not edit -->",
            "# Sign-off results", "",
            f"These figures come from `signoff run signoff/okerep.toml` ({arguments.run}), "
            f"whose verdict was {verdict}. Every figure is from the schematic with estimated wire loads, "
            "since no block is drawn yet. The two rows on packet-cell nodes below ground or above VDD are "
            "taken on the capacitor plates alone, the only packet-cell nodes that the regulation and start-up "
            "benches save.", "", table]
    Path(__file__).with_name("results.md").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
