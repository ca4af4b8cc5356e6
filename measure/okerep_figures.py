#!/usr/bin/env python3
"""Figures of the whole-circuit benches, from the waveforms that a deck writes with wrdata."""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

# Sample points as fractions of the clock period, from the rising edge
CLEAN_SAMPLE = 0.996      # end of fine settling (24.9 ns at 40 MS/s)
DIRTY_SAMPLE = 0.694      # end of the dirty window, just before the switch to clean
PEAK_MARGIN = 100e-9      # a start-up peak must lie this far before the end of the run
RISE_MARGIN = 2e-3        # a later peak must exceed the earlier ones by this much to count as a rise
ZERO_CODE = 16            # trim code with no threshold shift
TRIM_STEP = 2.85e-3       # nominal trim step, trim bench 2.79 to 2.90 mV over the corners
SEARCH_START = 445e-9     # just ahead of the null bench's first search decision at 455 ns
RESOLUTION = 0.2e-3       # widest bracket that counts as a found residual
TIE = 0.02e-3             # widest crossing of below and above that still counts as a tie at the trip

SLICES = ("vrefp_dirty", "vrefp_clean", "vrefn_dirty", "vrefn_clean", "vrefcm")
COMPARATOR_TYPES = {"nmos": (0, 1, 4), "pmos": (2, 3)}


class BadData(Exception):
    pass


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise BadData(f"{path} does not exist")
        lines = path.read_text().split("\n")
        header = lines[0].split()
        if not header or header[0].lower() != "time":
            raise BadData(f"{path}: the first line must name the columns, starting with time")
        self.names = [name.lower() for name in header]
        rows = []
        for number, line in enumerate(lines[1:], 2):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != len(header):
                raise BadData(f"{path}:{number}: {len(words)} values for {len(header)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise BadData(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
            if not all(map(math.isfinite, values)):
                raise BadData(f"{path}:{number}: a value is not finite")
            rows.append(values)
        if len(rows) < 2:
            raise BadData(f"{path} holds fewer than two time points")
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(self.names)}
        self.time = self.columns["time"]
        if any(later < earlier for earlier, later in zip(self.time, self.time[1:])):
            raise BadData(f"{path}: time runs backwards")

    def __getitem__(self, name):
        if name.lower() not in self.columns:
            raise BadData(f"no column {name}; the file has {', '.join(self.names[1:])}")
        return self.columns[name.lower()]

    def at(self, name, time):
        """The column's value at time, linearly interpolated."""
        values, times = self[name], self.time
        if not times[0] <= time <= times[-1]:
            raise BadData(f"{name} is wanted at {time:.4g} s, outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
        right = bisect.bisect_left(times, time)
        if times[right] == time or right == 0:
            return values[right]
        left = right - 1
        share = (time - times[left]) / (times[right] - times[left])
        return values[left] + share * (values[right] - values[left])

    def matching(self, prefix):
        found = [name for name in self.names if name.startswith(prefix)]
        if not found:
            raise BadData(f"no column starts with {prefix}")
        return found


def sample_times(start, period, first, count, fraction):
    return [start + (first + index) * period + fraction * period for index in range(count)]


def rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def beyond_rails(waves, vdd, names, after=None):
    """Furthest excursion of the named nodes below ground or above vdd, in volts; 0 when they stay inside."""
    worst = 0.0
    for name in names:
        values = waves[name]
        if after is not None:
            values = [value for time, value in zip(waves.time, values) if time >= after]
        worst = max(worst, -min(values), max(values) - vdd)
    return worst


def falling_edge(waves, name, threshold, after=0.0):
    """First time after `after` at which the column falls through threshold."""
    values, times = waves[name], waves.time
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] >= threshold > values[index]:
            share = (values[index - 1] - threshold) / (values[index - 1] - values[index])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BadData(f"{name} never falls through {threshold:.3g} V after {after:.4g} s")


def rising_crossing(waves, name, level, after):
    values, times = waves[name], waves.time
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BadData(f"{name} never rises through {level:.4g} V after {after:.4g} s")


def time_below(waves, name, threshold, after):
    """Total time after `after` during which the column sits below threshold."""
    values, times, total = waves[name], waves.time, 0.0
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        begin = max(times[index - 1], after)
        if values[index - 1] < threshold and values[index] < threshold:
            total += times[index] - begin
        elif (values[index - 1] < threshold) != (values[index] < threshold):
            total += (times[index] - begin) / 2
    return total


def read_codes(path):
    codes = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or int(words[0]) != len(codes) or words[2] not in ("-1", "0", "1"):
            raise BadData(f"{path}:{number}: expected 'cycle vd code' for cycle {len(codes)}")
        codes.append(int(words[2]))
    return codes


def regulation(waves, start, period, first, count, targets, vdd, codes):
    clean_times = sample_times(start, period, first, count, CLEAN_SAMPLE)
    figures, errors, means = {}, [], []
    clean = {"vrefp_clean": "vpc", "vrefn_clean": "vnc", "vrefcm": "vcm"}
    samples = {}
    for replica, column in clean.items():
        samples[replica] = [waves.at(column, time) for time in clean_times]
        target = targets[replica]
        errors.append(max(abs(value - target) for value in samples[replica]))
        mean = sum(samples[replica]) / count
        means.append(abs(mean - target))
        figures[f"{replica}_mean_error_mv"] = (mean - target) * 1e3
        figures[f"{replica}_ripple_uv"] = rms_about_mean(samples[replica]) * 1e6
    difference = [p - n for p, n in zip(samples["vrefp_clean"], samples["vrefn_clean"])]
    figures["clean_error_mv"] = max(errors) * 1e3
    figures["clean_mean_error_mv"] = max(means) * 1e3
    figures["clean_ripple_uv"] = rms_about_mean(difference) * 1e6

    # Dirty error on the sub-DAC node of each side that a dirty replica drives
    worst, used = 0.0, 0
    for index, time in enumerate(sample_times(start, period, first, count, DIRTY_SAMPLE)):
        code = codes[first + index]
        for column, sign in (("dacp", 1), ("dacn", -1)):
            if code == 0:
                continue
            target = targets["vrefp_dirty"] if code * sign > 0 else targets["vrefn_dirty"]
            worst = max(worst, abs(waves.at(column, time) - target))
            used += 1
    if not used:
        raise BadData("no measured cycle has a dirty code")
    figures["dirty_error_mv"] = worst * 1e3
    figures["packet_node_beyond_mv"] = beyond_rails(waves, vdd, waves.matching("pk")) * 1e3
    return figures


def startup(waves, targets, vdd, reference_inputs):
    release = falling_edge(waves, "reset", vdd / 2)
    null_end = falling_edge(waves, "nulling", vdd / 2, after=release)
    figures = {"null_end_us": null_end * 1e6}
    crossings, overshoots = [], []
    for index, replica in enumerate(SLICES):
        column, target = f"res{index}", targets[replica]
        crossing = rising_crossing(waves, column, target, after=null_end)
        peak_time, peak = max(((time, value) for time, value in zip(waves.time, waves[column]) if time >= crossing),
                              key=lambda point: point[1])
        # The deck ends soon after the last crossing, so a reservoir still rising at the end has no
        # peak yet and its overshoot would read low. A dirty reservoir that already regulates
        # carries a sawtooth of a few mV, whose highest tooth may come last; that is not a rise.
        if peak_time > waves.time[-1] - PEAK_MARGIN:
            earlier = [value for time, value in zip(waves.time, waves[column])
                       if crossing <= time <= waves.time[-1] - PEAK_MARGIN]
            if not earlier or peak - max(earlier) > RISE_MARGIN:
                raise BadData(f"{column} still rises within {PEAK_MARGIN * 1e9:.0f} ns of the end of the run")
        crossings.append(crossing - null_end)
        overshoots.append(peak - target)
        figures[f"{replica}_crossing_us"] = (crossing - null_end) * 1e6
        figures[f"{replica}_overshoot_mv"] = (peak - target) * 1e3
    figures["crossing_us"] = max(crossings) * 1e6
    figures["overshoot_mv"] = max(0.0, max(overshoots)) * 1e3
    figures["packet_node_beyond_mv"] = beyond_rails(waves, vdd, waves.matching("pk")) * 1e3
    droop = 0.0
    for column, nominal in reference_inputs.items():
        during = [value for time, value in zip(waves.time, waves[column]) if release <= time <= null_end]
        if not during:
            raise BadData("no time point lies within the null")
        droop = max(droop, nominal - min(during))
    figures["ref_droop_mv"] = droop * 1e3
    return figures


def precharge_time(waves, vdd, after_column="nulling"):
    """Precharge on-time after the null, from each cell's switch gate (on while low)."""
    release = falling_edge(waves, "reset", vdd / 2)
    null_end = falling_edge(waves, after_column, vdd / 2, after=release)
    return sum(time_below(waves, name, vdd / 2, null_end) for name in waves.matching("pre"))


def rising_edges(waves, column, threshold):
    values, times, edges = waves[column], waves.time, []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(waves, column, threshold):
    values, times, edges = waves[column], waves.time, []
    for index in range(1, len(times)):
        if values[index - 1] >= threshold > values[index]:
            share = (values[index - 1] - threshold) / (values[index - 1] - values[index])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def search_decisions(waves, vdd, start, comparators=5):
    """(input at the rising clock edge, above read at the following falling edge) for each rising edge
    from start on, for each comparator. The last rising edge is dropped when the run ends before it falls."""
    rises = [time for time in rising_edges(waves, "clk", vdd / 2) if time >= start]
    falls = falling_edges(waves, "clk", vdd / 2)
    edges = []
    for index, rise in enumerate(rises):
        later = [fall for fall in falls if fall > rise]
        if not later:
            if index != len(rises) - 1:
                raise BadData(f"clk does not fall after its edge at {rise:.4g} s")
            break
        if index + 1 < len(rises) and later[0] > rises[index + 1]:
            raise BadData(f"clk rises twice without falling, at {rise:.4g} and {rises[index + 1]:.4g} s")
        edges.append((rise, later[0]))
    if len(edges) < 3:
        raise BadData(f"fewer than three decisions after {start:.4g} s")
    table = []
    for index in range(comparators):
        table.append([(waves.at(f"diff{index}", rise), waves.at(f"above{index}", fall) > vdd / 2) for rise, fall in edges])
    return edges, table


def bracket(decisions):
    """Residual of one comparator from its (input, above) pairs, as (residual, width, found).

    The trip lies between the highest input decided below and the lowest decided above, and the
    residual is their midpoint. With every decision on one side, the residual is the input
    nearest the trip, which bounds its size, and the width is infinite. Decisions that disagree
    (a below at or above an above) give a width of zero or less. A crossing no wider than TIE is a
    tie at the trip, which the search met within the simulator's accuracy, and counts as found,
    as does a width up to RESOLUTION. A wider crossing is a wrong decision.
    """
    below = [value for value, above in decisions if not above]
    above = [value for value, above in decisions if above]
    if not above:
        return max(below), math.inf, False
    if not below:
        return min(above), math.inf, False
    width = min(above) - max(below)
    return (min(above) + max(below)) / 2, width, -TIE <= width <= RESOLUTION


def reversals(decisions, tie=TIE):
    """Pairs of decisions that contradict each other: a below at an input more than tie above an
    input decided above."""
    below = [value for value, above in decisions if not above]
    above = [value for value, above in decisions if above]
    return sum(1 for low in below for high in above if low - high > tie)


def trim_codes(waves, vdd, time, comparators=5):
    codes = []
    for index in range(comparators):
        bits = [waves.at(f"trim{index}_{bit}", time) > vdd / 2 for bit in range(5)]
        codes.append(sum(1 << bit for bit, value in enumerate(bits) if value))
    return codes


def check_held(waves, vdd, start, end, comparators=5):
    """Fail unless null is low and every trim bit stays on one side of vdd / 2 from start to end."""
    window = [index for index, time in enumerate(waves.time) if start <= time <= end]
    if not window:
        raise BadData(f"no time point lies between {start:.4g} and {end:.4g} s")
    if any(waves["nulling"][index] >= vdd / 2 for index in window):
        raise BadData(f"null is still high after {start:.4g} s")
    for index in range(comparators):
        for bit in range(5):
            levels = {waves[f"trim{index}_{bit}"][row] > vdd / 2 for row in window}
            if len(levels) > 1:
                raise BadData(f"trim{index}_{bit} changes during the search")


def null_figures(waves, vdd, start=SEARCH_START, step=TRIM_STEP):
    """Offsets after and before the null, from the search that follows it from start on.

    The codes are read at the first search edge and must hold, with null low, until the last
    decision is read. The raw offset at code 16 is the residual less the threshold that the
    searched code k adds, -(k - 16) steps, taken with the nominal step. A residual that is not
    found (see bracket) is flagged with REPLICA_outside_after = 1, and a code at either end of
    the DAC with REPLICA_outside_before = 1, since the raw offset may then lie beyond the trim
    range. The worst-case figures are withheld when any comparator is flagged, so the row cannot
    pass on that sample.

    For each comparator type the mean square of the raw offsets (mV^2) is an unbiased estimate of
    its offset variance about the nominal trip, and is withheld when one of them is flagged. The
    reversals count pairs of decisions that contradict each other by more than TIE.
    """
    edges, table = search_decisions(waves, vdd, start)
    check_held(waves, vdd, edges[0][0], edges[-1][1])
    codes = trim_codes(waves, vdd, edges[0][0])
    found = [bracket(decisions) for decisions in table]
    after = [residual for residual, _, _ in found]
    widths = [width for _, width, _ in found]
    missed = [index for index, (_, _, ok) in enumerate(found) if not ok]
    before = [residual - (code - ZERO_CODE) * step for residual, code in zip(after, codes)]
    ends = [index for index, code in enumerate(codes) if code in (0, 2 * ZERO_CODE - 1)]
    figures = {"search_decisions": len(edges), "unbracketed": len(missed), "code_at_end": len(ends)}
    if not missed:
        figures["offset_after_null_mv"] = max(map(abs, after)) * 1e3
        figures["bracket_mv"] = max(widths) * 1e3
        if not ends:
            figures["offset_before_null_mv"] = max(map(abs, before)) * 1e3
    for kind, members in COMPARATOR_TYPES.items():
        figures[f"search_reversals_{kind}"] = sum(reversals(table[index]) for index in members)
        if not any(index in missed or index in ends for index in members):
            figures[f"offset_ms_{kind}_mv2"] = sum((before[index] * 1e3) ** 2 for index in members) / len(members)
    for index, replica in enumerate(SLICES):
        figures[f"{replica}_code"] = codes[index]
        figures[f"{replica}_after_null_mv"] = after[index] * 1e3
        figures[f"{replica}_before_null_mv"] = before[index] * 1e3
        if math.isfinite(widths[index]):
            figures[f"{replica}_bracket_mv"] = widths[index] * 1e3
        figures[f"{replica}_outside_after"] = int(index in missed)
        figures[f"{replica}_outside_before"] = int(index in ends)
    return figures


def environment_number(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise BadData(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("regulation", "startup", "null"))
    parser.add_argument("--folder", help="where the deck wrote its data (default: $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=5e-9)
    parser.add_argument("--period", type=float, default=25e-9)
    parser.add_argument("--first", type=int, default=34)
    parser.add_argument("--count", type=int, default=96)
    parser.add_argument("--codes", default="tests/cases/mdac_stimulus.txt")
    parser.add_argument("--search-start", type=float, default=SEARCH_START,
                        help="the residual search uses every rising clock edge from this time on (s)")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
        vdd = environment_number("vdd")
        references = {name: environment_number(name) for name in ("vrefp", "vrefn", "vrefcm")}
        targets = {"vrefp_dirty": references["vrefp"], "vrefp_clean": references["vrefp"], "vrefn_dirty": references["vrefn"],
                   "vrefn_clean": references["vrefn"], "vrefcm": references["vrefcm"]}
        if arguments.bench == "null":
            figures = null_figures(Waves(folder / "null.data"), vdd, arguments.search_start)
        elif arguments.bench == "regulation":
            waves = Waves(folder / "regulation.data")
            figures = regulation(waves, arguments.start, arguments.period, arguments.first, arguments.count, targets, vdd,
                                 read_codes(arguments.codes))
            figures["precharge_on_ns"] = precharge_time(waves, vdd) * 1e9
            for replica, code in zip(SLICES, trim_codes(waves, vdd, waves.time[-1])):
                figures[f"{replica}_code"] = code
        else:
            inputs = {"refp": references["vrefp"], "refn": references["vrefn"], "refcm": references["vrefcm"]}
            figures = startup(Waves(folder / "startup.data"), targets, vdd, inputs)
    except (BadData, OSError, ValueError) as error:
        print(f"okerep_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
