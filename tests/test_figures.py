"""Known-answer tests of measure/okerep_figures.py."""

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
               "pk0": steady(0.5)}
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


def ramp_waves(tmp_path, name, offsets, slope=0.1e-3, start=100e-9, codes=(16,) * 5, base=-5e-3):
    """Five comparators on a rising ramp (slope volts a cycle from base at start); comparator i
    decides at each rising edge whether the ramp exceeds offsets[i], and holds that until the next
    decision. The trims read back as codes."""
    period = 25e-9

    def ramp(time):
        return base + slope * max(0.0, time - start) / period

    def clk(time, row):
        return VDD if (time % period) < period / 2 else 0.0

    def above(index):
        def level(time, row):
            decision = math.floor(time / period) * period
            return VDD if ramp(decision) > offsets[index] else 0.0
        return level

    columns = {"clk": clk}
    for index in range(5):
        columns[f"diff{index}"] = lambda time, row: ramp(time)
        columns[f"above{index}"] = above(index)
        for bit in range(5):
            columns[f"trim{index}_{bit}"] = (lambda value: lambda time, row: VDD * value)((codes[index] >> bit) & 1)
    times = [index * 0.5e-9 for index in range(int(4e-6 / 0.5e-9))]
    return write(tmp_path / name, columns, times)


def test_trip_points_have_known_values(tmp_path):
    offsets = [0.0012, -0.0031, 0.0, 0.0024, -0.0007]
    waves = ramp_waves(tmp_path, "a.data", offsets)
    trips = figures.trip_points(waves, VDD, 100e-9)
    for trip, offset in zip(trips, offsets):
        assert trip == pytest.approx(offset, abs=0.06e-3)


def test_null_figures_pick_the_largest_magnitude_in_either_order(tmp_path):
    codes = (3, 16, 17, 31, 0)
    for offsets, expected in (([0.0015, -0.0004, 0.0, 0.0, 0.0], 1.5), ([0.0004, -0.0019, 0.0, 0.0, 0.0], 1.9)):
        nulled = ramp_waves(tmp_path, "nulled.data", offsets, codes=codes)
        result = figures.null_figures(nulled, VDD, (100e-9, None))
        assert result["offset_after_null_mv"] == pytest.approx(expected, abs=0.06)
        assert [result[f"{name}_code"] for name in figures.SLICES] == list(codes)


def test_raw_offset_follows_code_and_residual(tmp_path):
    # Code 3 takes 13 steps off the threshold, code 17 adds one, and a residual adds on top.
    codes = (3, 16, 17, 20, 9)
    offsets = [0.0010, -0.0004, 0.0, 0.0012, -0.0008]
    result = figures.null_figures(ramp_waves(tmp_path, "n.data", offsets, codes=codes), VDD, (100e-9, None), step=2.8e-3)
    expected = [offset - (code - 16) * 2.8e-3 for offset, code in zip(offsets, codes)]
    for name, value in zip(figures.SLICES, expected):
        assert result[f"{name}_before_null_mv"] == pytest.approx(value * 1e3, abs=0.06)
    assert result["offset_before_null_mv"] == pytest.approx(37.4, abs=0.06)
    assert result["vrefp_dirty_before_null_mv"] > 0 > result["vrefn_dirty_before_null_mv"]
    assert not any(result[f"{name}_outside_before"] for name in figures.SLICES)


def test_raw_offset_at_the_end_of_the_code_is_flagged(tmp_path):
    for codes, index in (((0, 16, 16, 16, 16), 0), ((16, 16, 16, 31, 16), 3)):
        result = figures.null_figures(ramp_waves(tmp_path, "n.data", [0.0] * 5, codes=codes), VDD, (100e-9, None))
        flagged = [name for name in figures.SLICES if result[f"{name}_outside_before"]]
        assert flagged == [figures.SLICES[index]]
        assert result["code_at_end"] == 1
        assert "offset_before_null_mv" not in result and result["offset_after_null_mv"] < 0.2


def test_trip_fails_when_a_comparator_never_turns(tmp_path):
    waves = ramp_waves(tmp_path, "a.data", [0.0, 0.0, 0.020, 0.0, 0.0])
    with pytest.raises(figures.BadData):
        figures.trip_points(waves, VDD, 100e-9)
    early = ramp_waves(tmp_path, "b.data", [0.0, -0.010, 0.0, 0.0, 0.0])
    with pytest.raises(figures.BadData):
        figures.trip_points(early, VDD, 100e-9)


def test_null_figures_bound_an_offset_beyond_the_ramp(tmp_path):
    # The nulled ramp runs from -5 mV at 0.1 mV a cycle for about 110 cycles, so a residual of
    # +20 mV is never reached and one of -8 mV reads above from the start.
    for offsets, index, sign in (([0.0, 0.020, 0.0, 0.0, -0.0004], 1, 1), ([-0.008, 0.0, 0.0003, 0.0, 0.0], 0, -1)):
        nulled = ramp_waves(tmp_path, "nulled.data", offsets)
        result = figures.null_figures(nulled, VDD, (100e-9, 100e-9 + 110 * 25e-9))
        replica = figures.SLICES[index]
        assert result[f"{replica}_outside_after"] == 1
        assert result["outside_ramp"] == 1
        assert sum(result[f"{name}_outside_after"] for name in figures.SLICES) == 1
        assert math.copysign(1, result[f"{replica}_after_null_mv"]) == sign
        assert abs(result[f"{replica}_after_null_mv"]) >= 4.9
        assert "offset_after_null_mv" not in result and "offset_before_null_mv" not in result


def test_trip_is_only_sought_within_its_ramp(tmp_path):
    # comparator 2 turns at +1.5 mV, which the ramp from -5 mV reaches 65 cycles after its start
    waves = ramp_waves(tmp_path, "a.data", [0.0, 0.0, 0.0015, 0.0, 0.0])
    assert figures.trip_points(waves, VDD, 100e-9, 100e-9 + 70 * 25e-9)[2] == pytest.approx(0.0015, abs=0.06e-3)
    with pytest.raises(figures.BadData):
        figures.trip_points(waves, VDD, 100e-9, 100e-9 + 60 * 25e-9)
