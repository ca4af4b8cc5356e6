"""Known-answer tests of measure/okerep_figures.py."""

import contextlib
import io
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import okerep_figures as figures  # noqa: E402

START, PERIOD, VDD = 5e-9, 25e-9, 1.8
TARGETS = {"vrefp_dirty": 1.25, "vrefp_clean": 1.25, "vrefn_dirty": 0.55, "vrefn_clean": 0.55, "vrefcm": 0.9}


def write(path, columns, times):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    for index, time in enumerate(times):
        lines.append(" ".join([f"{time:.12e}", *(f"{columns[name](time, index):.9e}" for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return figures.Waves(path)


def grid(cycles, per_cycle=100):
    return [index * PERIOD / per_cycle for index in range(cycles * per_cycle + 1)]


def cycle_of(time):
    return int(math.floor((time - START) / PERIOD))


def steady(level):
    return lambda time, index: level


def dither(level, step):
    """+step in even cycles, -step in odd ones, so the rms about the mean is exactly step. Like a packet,
    the step lands early in the cycle, 10 ns after the clock edge."""
    return lambda time, index: level + (step if cycle_of(time - 10e-9) % 2 == 0 else -step)


def regulation_waves(tmp_path, **overrides):
    columns = {"vpc": steady(1.25), "vnc": steady(0.55), "vcm": steady(0.9), "dacp": steady(1.25), "dacn": steady(0.55),
               "pk0": steady(0.5), "reset": steady(0.0), "nulling": steady(0.0), "pre0": steady(VDD)}
    for index in range(5):
        for bit in range(5):
            columns[f"trim{index}_{bit}"] = steady(VDD if bit == 4 else 0.0)
    columns.update(overrides)
    return write(tmp_path / "regulation.data", columns, grid(60))


def run_regulation(waves, codes=None, first=10, count=40):
    return figures.regulation(waves, START, PERIOD, first, count, TARGETS, VDD, codes or [1] * 60)


def test_ripple_and_errors_have_known_values(tmp_path):
    waves = regulation_waves(tmp_path, vpc=dither(1.251, 100e-6), vnc=steady(0.5495))
    result = run_regulation(waves)
    assert result["clean_ripple_uv"] == pytest.approx(100, rel=1e-3)
    assert result["clean_mean_error_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["clean_error_mv"] == pytest.approx(1.1, rel=1e-3)
    assert result["vrefn_clean_mean_error_mv"] == pytest.approx(-0.5, rel=1e-3)


def test_mean_error_keeps_its_sign_and_scale(tmp_path):
    low = run_regulation(regulation_waves(tmp_path, vcm=steady(0.898)))
    assert low["vrefcm_mean_error_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert low["clean_mean_error_mv"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("worse", ["vpc", "vcm"])
def test_worst_replica_is_found_in_either_order(tmp_path, worse):
    levels = {"vpc": (1.25, 0.003), "vcm": (0.9, 0.003)}
    other = "vcm" if worse == "vpc" else "vpc"
    overrides = {worse: steady(levels[worse][0] + 0.003), other: steady(levels[other][0] - 0.001)}
    result = run_regulation(regulation_waves(tmp_path, **overrides))
    assert result["clean_error_mv"] == pytest.approx(3.0, rel=1e-3)


def test_clean_sample_sits_at_the_end_of_fine_settling(tmp_path):
    # VREFP clean is 5 mV high only from 24.5 ns into each cycle, so a sample taken early or at the
    # falling edge would miss it.
    late = lambda time, index: 1.255 if (time - START) % PERIOD >= 24.5e-9 else 1.25
    result = run_regulation(regulation_waves(tmp_path, vpc=late))
    assert result["clean_error_mv"] == pytest.approx(5.0, rel=1e-3)


def test_dirty_error_follows_the_code_of_each_side(tmp_path):
    # Code +1 puts VREFP dirty on the p side and VREFN dirty on the n side; code -1 swaps them.
    codes = [1 if cycle % 2 == 0 else -1 for cycle in range(60)]
    dacp = lambda time, index: 1.246 if cycle_of(time) % 2 == 0 else 0.55
    dacn = lambda time, index: 0.55 if cycle_of(time) % 2 == 0 else 1.238
    result = run_regulation(regulation_waves(tmp_path, dacp=dacp, dacn=dacn), codes=codes)
    assert result["dirty_error_mv"] == pytest.approx(12.0, rel=1e-3)
    swapped = run_regulation(regulation_waves(tmp_path, dacp=dacp, dacn=dacn), codes=[-code for code in codes])
    assert swapped["dirty_error_mv"] > 600


def test_dirty_error_skips_cycles_on_vrefcm(tmp_path):
    codes = [0] * 60
    with pytest.raises(figures.BadData):
        run_regulation(regulation_waves(tmp_path), codes=codes)


@pytest.mark.parametrize("level, expected", [(-0.2, 200.0), (VDD + 0.1, 100.0), (0.9, 0.0)])
def test_packet_node_excursion(tmp_path, level, expected):
    spike = lambda time, index: level if 300e-9 < time < 301e-9 else 0.9
    result = run_regulation(regulation_waves(tmp_path, pk0=spike, pk1=steady(0.0)))
    assert result["packet_node_beyond_mv"] == pytest.approx(expected, abs=1e-6)


def startup_waves(tmp_path, slopes, overshoot=0.05):
    """Reservoirs rise from 0 at the given slopes (V/s) after 200 ns, then hold target + overshoot."""
    def ramp(index):
        target = TARGETS[figures.SLICES[index]]
        return lambda time, row: min(max(0.0, (time - 200e-9) * slopes[index]), target + overshoot * (index == 2))
    columns = {f"res{index}": ramp(index) for index in range(5)}
    columns |= {"reset": lambda time, row: VDD if time < 10e-9 else 0.0,
                "nulling": lambda time, row: VDD if time < 150e-9 else 0.0,
                "refp": lambda time, row: 1.25 - (0.004 if 50e-9 < time < 60e-9 else 0.0),
                "refn": steady(0.55), "refcm": steady(0.9), "pk0": steady(0.2)}
    return write(tmp_path / "startup.data", columns, [index * 1e-9 for index in range(4001)])


def test_startup_crossing_overshoot_and_droop(tmp_path):
    slopes = [1.25e6, 1.25e6, 0.55e6, 0.25e6, 0.9e6]          # VREFN clean crosses last, 2.2 us after 200 ns
    result = figures.startup(startup_waves(tmp_path, slopes), TARGETS, VDD, {"refp": 1.25, "refn": 0.55, "refcm": 0.9})
    assert result["null_end_us"] == pytest.approx(0.15, rel=1e-2)
    assert result["crossing_us"] == pytest.approx(2.2 + 0.2 - 0.15, rel=1e-2)
    assert result["overshoot_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["ref_droop_mv"] == pytest.approx(4.0, rel=1e-3)


def test_startup_fails_when_a_reservoir_never_crosses(tmp_path):
    slopes = [1.25e6, 1.25e6, 0.55e6, 0.01e6, 0.9e6]
    with pytest.raises(figures.BadData):
        figures.startup(startup_waves(tmp_path, slopes), TARGETS, VDD, {"refp": 1.25, "refn": 0.55, "refcm": 0.9})


def test_startup_fails_when_a_reservoir_still_rises_at_the_end(tmp_path):
    slopes = [1.25e6, 1.25e6, 0.55e6, 0.25e6, 0.9e6]
    waves = startup_waves(tmp_path, slopes, overshoot=0.05)
    # VREFN clean reaches its target at 2.4 us and holds; the run is cut 50 ns later
    cut = tmp_path / "cut.data"
    lines = (tmp_path / "startup.data").read_text().split("\n")
    cut.write_text("\n".join(lines[:1 + 2451]) + "\n")
    with pytest.raises(figures.BadData):
        figures.startup(figures.Waves(cut), TARGETS, VDD, {"refp": 1.25, "refn": 0.55, "refcm": 0.9})


def sawtooth_after_crossing(last_tooth):
    """VREFP dirty crosses at 1.2 us and then regulates with 3 mV teeth of 100 ns; the tooth that
    ends the run reaches last_tooth above the target."""
    def level(time, row):
        if time < 1.2e-6:
            return max(0.0, (time - 200e-9) * 1.25e6)
        if time > 3.9e-6:
            return 1.25 + last_tooth * (time - 3.9e-6) / 0.1e-6
        return 1.25 + 0.003 * ((time - 1.2e-6) % 100e-9) / 100e-9
    return level


def startup_with_sawtooth(tmp_path, last_tooth):
    slopes = [1.25e6, 1.25e6, 0.55e6, 0.25e6, 0.9e6]
    waves = startup_waves(tmp_path, slopes)
    names = ("res1", "res2", "res3", "res4", "reset", "nulling", "refp", "refn", "refcm", "pk0")
    columns = {name: waves[name] for name in names}
    times = list(waves.time)
    columns["res0"] = [sawtooth_after_crossing(last_tooth)(time, None) for time in times]
    readers = {name: (lambda values: lambda time, row: values[row])(values) for name, values in columns.items()}
    return write(tmp_path / "sawtooth.data", readers, times)


def test_startup_sawtooth_at_the_end_is_not_a_rise(tmp_path):
    result = figures.startup(startup_with_sawtooth(tmp_path, 0.004), TARGETS, VDD,
                             {"refp": 1.25, "refn": 0.55, "refcm": 0.9})
    assert result["vrefp_dirty_overshoot_mv"] == pytest.approx(4.0, abs=0.05)


def test_startup_rise_above_the_sawtooth_at_the_end_fails(tmp_path):
    with pytest.raises(figures.BadData):
        figures.startup(startup_with_sawtooth(tmp_path, 0.010), TARGETS, VDD,
                        {"refp": 1.25, "refn": 0.55, "refcm": 0.9})


def test_precharge_on_time(tmp_path):
    # Switch gate low for 40 ns after the null, and low during the null too, which does not count.
    gate = lambda time, row: 0.0 if (20e-9 < time < 100e-9 or 300e-9 <= time < 340e-9) else VDD
    columns = {"reset": lambda time, row: VDD if time < 10e-9 else 0.0, "nulling": lambda time, row: VDD if time < 150e-9 else 0.0,
               "pre0": gate, "pre1": steady(VDD)}
    waves = write(tmp_path / "regulation.data", columns, [index * 1e-9 for index in range(1001)])
    assert figures.precharge_time(waves, VDD) == pytest.approx(40e-9, rel=0.03)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for name, value in (("vrefp", "1.25"), ("vrefn", "0.55"), ("vrefcm", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    assert figures.main(["regulation", "--folder", str(tmp_path / "absent")]) == 1
    for name, text in (("garbled", "time vpc vnc\n0 1.25 0.55\n1e-9 1.25 oops\n"),
                       ("short", "time vpc vnc\n0 1.25 0.55\n1e-9 1.25\n"),
                       ("headless", "0 1.25 0.55\n1e-9 1.25 0.55\n"),
                       ("infinite", "time vpc vnc\n0 1.25 0.55\n1e-9 1.25 inf\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "regulation.data").write_text(text)
        assert figures.main(["regulation", "--folder", str(tmp_path / name)]) == 1
    monkeypatch.delenv("SIGNOFF_VREFN")
    regulation_waves(tmp_path)
    assert figures.main(["regulation", "--folder", str(tmp_path)]) == 1


def test_missing_column_and_short_run_fail(tmp_path):
    waves = write(tmp_path / "regulation.data", {"vpc": steady(1.25), "vnc": steady(0.55)}, grid(60))
    with pytest.raises(figures.BadData):
        run_regulation(waves)
    short = regulation_waves(tmp_path)
    with pytest.raises(figures.BadData):
        run_regulation(short, first=50, count=40)


def test_code_table_must_be_complete(tmp_path):
    table = tmp_path / "codes.txt"
    table.write_text("# header\n0 0.1 0\n2 0.3 1\n")
    with pytest.raises(figures.BadData):
        figures.read_codes(table)
    table.write_text("0 0.1 0\n1 0.3 2\n")
    with pytest.raises(figures.BadData):
        figures.read_codes(table)


def search_waves(tmp_path, name, offsets, codes=(16,) * 5, cycles=8, first=1.558e-3, radix=1.6,
                 swapped=(), reversed_at=None, trim_change=None, null_end=380e-9):
    """Five comparators under the null bench's search: a rising clock edge every 25 ns from 455 ns,
    comparator i decides whether its input exceeds offsets[i] at the edge and shows the decision from
    4 ns later, and its input steps against that decision by first / radix**n at 11 ns. A comparator
    listed in swapped decides the wrong way round, and reversed_at = (comparator, cycle) turns one
    decision over. trim_change = (comparator, time) flips trim bit 0 of that comparator at that time."""
    period, start = 25e-9, 455e-9
    levels = []
    for index in range(5):
        inputs, decisions, level = [], [], 0.0
        for cycle in range(cycles):
            above = (level > offsets[index]) ^ (index in swapped) ^ (reversed_at == (index, cycle))
            inputs.append(level)
            decisions.append(above)
            level += -first / radix ** cycle if above else first / radix ** cycle
        levels.append((inputs, decisions))

    def cycle_at(time, delay):
        return math.floor((time - start - delay) / period)

    def diff(index):
        def value(time, row):
            cycle = cycle_at(time, 11e-9) + 1
            return levels[index][0][min(max(cycle, 0), cycles - 1)]
        return value

    def above(index):
        def value(time, row):
            cycle = cycle_at(time, 4e-9)
            return VDD if cycle >= 0 and levels[index][1][min(cycle, cycles - 1)] else 0.0
        return value

    def trim(index, bit):
        level = (codes[index] >> bit) & 1
        if trim_change and trim_change[0] == index and bit == 0:
            return lambda time, row: VDD * (level if time < trim_change[1] else 1 - level)
        return lambda time, row: VDD * level

    columns = {"clk": lambda time, row: VDD if ((time - 5e-9) % period) < period / 2 else 0.0,
               "nulling": lambda time, row: VDD if time < null_end else 0.0}
    for index in range(5):
        columns[f"diff{index}"] = diff(index)
        columns[f"above{index}"] = above(index)
        for bit in range(5):
            columns[f"trim{index}_{bit}"] = trim(index, bit)
    stop = start + (cycles - 0.5) * period + 2e-9
    times = [index * 0.25e-9 for index in range(int(stop / 0.25e-9) + 1)]
    return write(tmp_path / name, columns, times)


def test_search_finds_known_residuals(tmp_path):
    offsets = [0.0012, -0.0031, 0.0, 0.0024, -0.00071]
    result = figures.null_figures(search_waves(tmp_path, "a.data", offsets), VDD)
    for name, offset in zip(figures.SLICES, offsets):
        assert result[f"{name}_after_null_mv"] == pytest.approx(offset * 1e3, abs=0.05)
        assert 0 < result[f"{name}_bracket_mv"] <= 0.1
        assert result[f"{name}_outside_after"] == 0
    assert result["search_decisions"] == 8
    assert result["unbracketed"] == 0
    assert result["offset_after_null_mv"] == pytest.approx(3.1, abs=0.05)
    assert result["bracket_mv"] <= 0.1


def test_decisions_are_read_after_their_edge(tmp_path):
    # Each decision shows 4 ns after its edge, so one read at the edge itself would be the one before.
    waves = search_waves(tmp_path, "a.data", [0.0012, -0.0031, 0.0, 0.0024, -0.00071])
    edges, table = figures.search_decisions(waves, VDD, figures.SEARCH_START)
    assert len(edges) == 8
    assert [above for _, above in table[0][:4]] == [False, True, False, False]
    assert [value for value, _ in table[0][:4]] == pytest.approx([0.0, 1.558e-3, 0.584e-3, 1.193e-3], abs=1e-6)
    assert edges[0][1] - edges[0][0] == pytest.approx(12.5e-9, abs=0.3e-9)


def test_null_figures_pick_the_largest_magnitude_in_either_order(tmp_path):
    codes = (3, 16, 17, 31, 0)
    for offsets, expected in (([0.0015, -0.0004, 0.0, 0.0, 0.0], 1.5), ([0.0004, -0.0019, 0.0, 0.0, 0.0], 1.9)):
        result = figures.null_figures(search_waves(tmp_path, "nulled.data", offsets, codes=codes), VDD)
        assert result["offset_after_null_mv"] == pytest.approx(expected, abs=0.05)
        assert [result[f"{name}_code"] for name in figures.SLICES] == list(codes)


def test_raw_offset_follows_code_and_residual(tmp_path):
    # Code 3 takes 13 steps off the threshold, code 17 adds one, and a residual adds on top.
    codes = (3, 16, 17, 20, 9)
    offsets = [0.0010, -0.0004, 0.0, 0.0012, -0.0008]
    result = figures.null_figures(search_waves(tmp_path, "n.data", offsets, codes=codes), VDD, step=2.8e-3)
    expected = [offset - (code - 16) * 2.8e-3 for offset, code in zip(offsets, codes)]
    for name, value in zip(figures.SLICES, expected):
        assert result[f"{name}_before_null_mv"] == pytest.approx(value * 1e3, abs=0.05)
    assert result["offset_before_null_mv"] == pytest.approx(37.4, abs=0.05)
    assert result["vrefp_dirty_before_null_mv"] > 0 > result["vrefn_dirty_before_null_mv"]
    assert not any(result[f"{name}_outside_before"] for name in figures.SLICES)


def test_raw_offset_at_the_end_of_the_code_is_flagged(tmp_path):
    for codes, index in (((0, 16, 16, 16, 16), 0), ((16, 16, 16, 31, 16), 3)):
        result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0001] * 5, codes=codes), VDD)
        flagged = [name for name in figures.SLICES if result[f"{name}_outside_before"]]
        assert flagged == [figures.SLICES[index]]
        assert result["code_at_end"] == 1
        assert "offset_before_null_mv" not in result and result["offset_after_null_mv"] < 0.2


@pytest.mark.parametrize("offset, sign", [(0.020, 1), (-0.008, -1)])
def test_residual_beyond_the_search_is_flagged_with_a_bound(tmp_path, offset, sign):
    # The search reaches 4 mV either way, so a comparator at +20 mV never reads above and one at
    # -8 mV always does.
    offsets = [0.0, 0.0001, 0.0, 0.0, -0.0004]
    offsets[1] = offset
    result = figures.null_figures(search_waves(tmp_path, "n.data", offsets), VDD)
    assert result["vrefp_clean_outside_after"] == 1
    assert result["unbracketed"] == 1
    assert sum(result[f"{name}_outside_after"] for name in figures.SLICES) == 1
    assert math.copysign(1, result["vrefp_clean_after_null_mv"]) == sign
    assert abs(result["vrefp_clean_after_null_mv"]) >= 3.9
    assert "vrefp_clean_bracket_mv" not in result
    assert "offset_after_null_mv" not in result and "offset_before_null_mv" not in result


def test_swapped_decisions_are_flagged(tmp_path):
    # A comparator of the wrong sign drives its input away from the trip, so every decision is the same.
    for index in (0, 4):
        result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0005, 0.0001, 0.0, 0.0, -0.0003], swapped=(index,)), VDD)
        flagged = [name for name in figures.SLICES if result[f"{name}_outside_after"]]
        assert flagged == [figures.SLICES[index]]
        assert abs(result[f"{figures.SLICES[index]}_after_null_mv"]) >= 3.9
        assert result["unbracketed"] == 1 and "offset_after_null_mv" not in result


def test_reversed_decision_is_flagged(tmp_path):
    # The search recovers from a reversal in its fourth cycle, but the pairs no longer agree.
    result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0005, 0.0001, 0.0, 0.0, 0.0], reversed_at=(0, 3)), VDD)
    assert result["vrefp_dirty_outside_after"] == 1
    assert result["vrefp_dirty_bracket_mv"] < 0
    assert result["unbracketed"] == 1 and "offset_after_null_mv" not in result


def test_narrow_crossing_is_a_tie():
    # A below 10 uV above an above puts the trip between them; 50 uV is a wrong decision.
    residual, width, found = figures.bracket([(0.0001, False), (0.00009, True), (0.0003, True), (-0.0002, False)])
    assert found and width == pytest.approx(-0.00001) and residual == pytest.approx(0.000095)
    residual, width, found = figures.bracket([(0.0001, False), (0.00005, True), (0.0003, True), (-0.0002, False)])
    assert not found and width == pytest.approx(-0.00005)
    residual, width, found = figures.bracket([(0.00005, True), (0.0001, False)])
    assert not found


def test_short_search_is_flagged(tmp_path):
    # Four decisions leave a bracket of about 0.4 mV, wider than the 0.2 mV resolution.
    result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0007, 0.0, 0.0, 0.0, 0.0], cycles=4), VDD)
    assert result["vrefp_dirty_outside_after"] == 1
    assert result["vrefp_dirty_bracket_mv"] > 0.2
    assert "offset_after_null_mv" not in result


def test_codes_must_hold_through_the_search(tmp_path):
    waves = search_waves(tmp_path, "n.data", [0.0] * 5, trim_change=(2, 540e-9))
    with pytest.raises(figures.BadData):
        figures.null_figures(waves, VDD)
    late = search_waves(tmp_path, "m.data", [0.0] * 5, null_end=520e-9)
    with pytest.raises(figures.BadData):
        figures.null_figures(late, VDD)


def test_null_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    for name, value in (("vdd", "1.8"), ("vrefp", "1.25"), ("vrefn", "0.55"), ("vrefcm", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    assert figures.main(["null", "--folder", str(tmp_path / "absent")]) == 1
    search_waves(tmp_path, "null.data", [0.0] * 5)
    assert figures.main(["null", "--folder", str(tmp_path)]) == 0
    text = (tmp_path / "null.data").read_text().split("\n")
    header = text[0].split()
    without = [" ".join(word for column, word in zip(header, line.split()) if column != "above3") for line in text]
    (tmp_path / "null.data").write_text("\n".join(without))
    assert figures.main(["null", "--folder", str(tmp_path)]) == 1
    garbled = text[:500] + [text[500].replace("e", "x", 1)] + text[501:]
    (tmp_path / "null.data").write_text("\n".join(garbled))
    assert figures.main(["null", "--folder", str(tmp_path)]) == 1
    # cut off in the first search cycle, before any decision can be read
    (tmp_path / "null.data").write_text("\n".join(text[:int(460e-9 / 0.25e-9)]))
    assert figures.main(["null", "--folder", str(tmp_path)]) == 1


def test_mean_square_of_raw_offsets_per_type(tmp_path):
    # comparator_nmos on slices 0, 1 and 4, comparator_pmos on 2 and 3
    codes = (13, 16, 18, 16, 20)
    offsets = [0.0010, -0.0004, 0.0002, 0.0012, -0.0008]
    result = figures.null_figures(search_waves(tmp_path, "n.data", offsets, codes=codes), VDD, step=2.8e-3)
    raw = [(offset - (code - 16) * 2.8e-3) * 1e3 for offset, code in zip(offsets, codes)]
    assert result["offset_ms_nmos_mv2"] == pytest.approx((raw[0] ** 2 + raw[1] ** 2 + raw[4] ** 2) / 3, rel=0.02)
    assert result["offset_ms_pmos_mv2"] == pytest.approx((raw[2] ** 2 + raw[3] ** 2) / 2, rel=0.02)
    assert result["offset_ms_nmos_mv2"] == pytest.approx(77.5, abs=0.5)
    assert result["offset_ms_pmos_mv2"] == pytest.approx(15.3, abs=0.5)
    assert result["search_reversals_nmos"] == 0 and result["search_reversals_pmos"] == 0


def test_mean_square_follows_each_type_in_either_order(tmp_path):
    for codes, larger in (((4, 16, 16, 16, 16), "nmos"), ((16, 16, 16, 4, 16), "pmos")):
        result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0] * 5, codes=codes), VDD, step=2.8e-3)
        smaller = "pmos" if larger == "nmos" else "nmos"
        assert result[f"offset_ms_{larger}_mv2"] > 300 and result[f"offset_ms_{smaller}_mv2"] < 0.1


def test_mean_square_is_withheld_for_a_flagged_type(tmp_path):
    result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0] * 5, codes=(16, 16, 31, 16, 16)), VDD)
    assert "offset_ms_pmos_mv2" not in result and "offset_ms_nmos_mv2" in result
    result = figures.null_figures(search_waves(tmp_path, "m.data", [0.0, 0.0, 0.0, 0.0, 0.020]), VDD)
    assert "offset_ms_nmos_mv2" not in result and "offset_ms_pmos_mv2" in result


def test_reversals_count_contradicting_pairs(tmp_path):
    result = figures.null_figures(search_waves(tmp_path, "n.data", [0.0005, 0.0001, 0.0, 0.0, 0.0], reversed_at=(0, 3)), VDD)
    assert result["search_reversals_nmos"] >= 1 and result["search_reversals_pmos"] == 0
    result = figures.null_figures(search_waves(tmp_path, "m.data", [0.0, 0.0, 0.0005, 0.0, 0.0], reversed_at=(2, 3)), VDD)
    assert result["search_reversals_pmos"] >= 1 and result["search_reversals_nmos"] == 0
    assert figures.reversals([(0.0001, False), (0.00009, True)]) == 0
    assert figures.reversals([(0.0001, False), (0.00005, True), (0.00004, True)]) == 2


def test_regulation_prints_the_held_codes(tmp_path, monkeypatch):
    for name, value in (("vdd", "1.8"), ("vrefp", "1.25"), ("vrefn", "0.55"), ("vrefcm", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    # vrefp_clean at code 13 (01101) and vrefcm at code 20 (10100), the others at 16
    overrides = {f"trim1_{bit}": steady(VDD * ((13 >> bit) & 1)) for bit in range(5)}
    overrides.update({f"trim4_{bit}": steady(VDD * ((20 >> bit) & 1)) for bit in range(5)})
    overrides["reset"] = lambda time, row: VDD if time < 5e-9 else 0.0
    overrides["nulling"] = lambda time, row: VDD if time < 20e-9 else 0.0
    regulation_waves(tmp_path, **overrides)
    codes = tmp_path / "codes.txt"
    codes.write_text("".join(f"{index} 0.1 1\n" for index in range(200)))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert figures.main(["regulation", "--folder", str(tmp_path), "--codes", str(codes), "--first", "10", "--count", "40"]) == 0
    printed = dict(line.split(" = ") for line in out.getvalue().splitlines())
    assert [int(printed[f"{name}_code"]) for name in figures.SLICES] == [16, 13, 16, 16, 20]
