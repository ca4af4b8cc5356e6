#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a signoff run (needs matplotlib).

Usage: python3 doc/make_plots.py RUN_FOLDER [--startup STARTUP_FOLDER]
where RUN_FOLDER holds regulation.data from `signoff sim signoff/okerep.toml regulation`.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import okerep_figures as figures  # noqa: E402

TARGETS = {"vpc": 1.25, "vnc": 0.55, "vcm": 0.9}
LABELS = {"vpc": "VREFP clean", "vnc": "VREFN clean", "vcm": "VREFcm"}


def finish(figure, axes, xlabel, ylabel, title, out):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def regulation_plot(data, out, start=5e-9, period=25e-9, first=34, count=96):
    waves = figures.Waves(data)
    times = figures.sample_times(start, period, first, count, figures.CLEAN_SAMPLE)
    cycles = list(range(first, first + count))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for column, target in TARGETS.items():
        errors = [(waves.at(column, time) - target) * 1e3 for time in times]
        axes.plot(cycles, errors, marker=".", linewidth=0.8, label=LABELS[column])
    finish(figure, axes, "cycle (40 MS/s)", "error at 24.9 ns (mV)", "Clean replicas under live MDAC load", out)


def startup_plot(data, out):
    waves = figures.Waves(data)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    names = ("VREFP dirty", "VREFP clean", "VREFN dirty", "VREFN clean", "VREFcm")
    for index, name in enumerate(names):
        axes.plot([time * 1e6 for time in waves.time], waves[f"res{index}"], linewidth=0.8, label=name)
    finish(figure, axes, "time (us)", "reservoir (V)", "Start-up from 0 V", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run")
    parser.add_argument("--startup")
    arguments = parser.parse_args()
    here = Path(__file__).parent
    regulation_plot(Path(arguments.run) / "regulation.data", here / "regulation_tt.png")
    if arguments.startup:
        startup_plot(Path(arguments.startup) / "startup.data", here / "startup_tt.png")


if __name__ == "__main__":
    main()
