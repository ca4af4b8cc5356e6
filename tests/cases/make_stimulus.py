#!/usr/bin/env python3
"""MDAC stimulus and bench timing for the Okerep benches and the model."""

import argparse
import random
from pathlib import Path

SEED = 20261219
CYCLES = 4096
SPAN = 0.7            # differential input, uniform over +/- SPAN (V)
THRESHOLD = 0.175     # 1.5-bit decision levels (V)
VCM = 0.9
EDGE = 100e-12
START = 5e-9          # first rising clock edge

# Window edges as fractions of the period. The bench drives the MDAC's
# track switch, the dirty window (amp) and the clean window (fine); they
# never overlap, and the 24.9 ns ripple sample sits inside fine.
TRACK = (0.012, 0.496)
AMP = (0.504, 0.696)
FINE = (0.704, 0.9968)

PROFILES = {
    # name: list of (cycles, period), first cycle with live load, reset release
    "regulation": ([(130, 25e-9)], 18, 12e-9),
    "startup": ([(100, 25e-9)], 18, 12e-9),
    "rates": ([(66, 25e-9), (4, 250e-9)], 18, 12e-9),
    "null": ([(26, 25e-9)], 10**9, 12e-9),
}


def codes(seed=SEED, count=CYCLES):
    """(vd, code) per cycle, vd uniform over +/-SPAN, code in -1, 0, +1."""
    draw = random.Random(seed)
    table = []
    for _ in range(count):
        vd = round(draw.uniform(-SPAN, SPAN), 6)
        code = 1 if vd > THRESHOLD else -1 if vd < -THRESHOLD else 0
        table.append((vd, code))
    return table


def cycle_starts(segments):
    starts, time = [], START
    for count, period in segments:
        for _ in range(count):
            starts.append((time, period))
            time += period
    return starts, time


def pulse_train(starts, window, active, low=0.0, high="vdd"):
    """PWL points of a signal that is high over window (fractions of each period) in the active cycles."""
    points = [(0.0, low)]
    for index, (start, period) in enumerate(starts):
        if not active(index):
            continue
        rise, fall = start + window[0] * period, start + window[1] * period
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return points


def level_train(starts, values, at=0.0):
    """PWL points that step to values[k] shortly after the start of cycle k."""
    points = [(0.0, values[0])]
    for index, (start, period) in enumerate(starts[1:], 1):
        if values[index] != values[index - 1]:
            edge = start + at * period
            points += [(edge, values[index - 1]), (edge + EDGE, values[index])]
    return points


def pwl(name, node, points):
    words = []
    for time, value in points:
        level = f"{{{value}}}" if isinstance(value, str) else f"{value:.6g}"
        words.append(f"{time * 1e9:.4f}n {level}")
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def deck(profile, table):
    segments, first_load, release = PROFILES[profile]
    starts, stop = cycle_starts(segments)
    live = lambda index: index >= first_load
    vd = [table[index][0] for index in range(len(starts))]
    code = [table[index][1] for index in range(len(starts))]
    # Track is held through the cycles without load, so the sub-DAC stays on the input.
    track = [(0.0, "vdd")]
    if first_load < len(starts):
        start, period = starts[first_load]
        held_until = start + TRACK[1] * period
        later = pulse_train(starts, TRACK, lambda index: index > first_load)[1:]
        track += [(held_until, "vdd"), (held_until + EDGE, 0.0)] + later
    lines = [
        f"* {profile} timing and MDAC stimulus, written by tests/cases/make_stimulus.py (seed {SEED}); do not edit",
        f".param stim_start={START:.6g} stim_stop={stop:.6g} stim_first_load={first_load} stim_cycles={len(starts)}",
        pwl("vclk_src", "clk_src", pulse_train(starts, (0.0, 0.5), lambda index: True)),
        pwl("vtrack_src", "track_src", track),
        pwl("vamp_src", "amp_src", pulse_train(starts, AMP, live)),
        pwl("vfine_src", "fine_src", pulse_train(starts, FINE, live)),
        pwl("vreset_src", "reset_src", [(0.0, "vdd"), (release, "vdd"), (release + EDGE, 0.0)]),
        pwl("vin_p", "vin_p_src", level_train(starts, [round(VCM + value / 2, 6) for value in vd])),
        pwl("vin_n", "vin_n_src", level_train(starts, [round(VCM - value / 2, 6) for value in vd])),
        pwl("vup_p", "up_p_src", level_train(starts, ["vdd" if value > 0 else 0.0 for value in code])),
        pwl("vdown_p", "down_p_src", level_train(starts, ["vdd" if value < 0 else 0.0 for value in code])),
        pwl("vup_n", "up_n_src", level_train(starts, ["vdd" if value < 0 else 0.0 for value in code])),
        pwl("vdown_n", "down_n_src", level_train(starts, ["vdd" if value > 0 else 0.0 for value in code])),
    ]
    # The null bench has no MDAC, and each unused PWL corner would still be a breakpoint.
    if profile == "null":
        lines = [line for line in lines if not line.startswith(("vtrack", "vamp", "vfine", "vin_", "vup", "vdown"))]
    return "\n".join(lines) + "\n"


def table_text(table):
    lines = [f"# MDAC stimulus, written by tests/cases/make_stimulus.py (seed {SEED}); do not edit",
             "# cycle vd_v code"]
    lines += [f"{index} {vd:.6f} {code:d}" for index, (vd, code) in enumerate(table)]
    return "\n".join(lines) + "\n"


def outputs():
    table = codes()
    files = {"mdac_stimulus.txt": table_text(table)}
    files |= {f"stimulus_{name}.sp": deck(name, table) for name in PROFILES}
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).parent))
    parser.add_argument("--check", action="store_true", help="fail if a committed file differs")
    arguments = parser.parse_args()
    stale = []
    for name, text in outputs().items():
        path = Path(arguments.out, name)
        if arguments.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        raise SystemExit(f"out of date: {', '.join(stale)}; run make stimulus")


if __name__ == "__main__":
    main()
