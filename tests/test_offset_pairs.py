"""Known-answer tests of benches/offset_pairs.inc on PWL pins and decisions."""

import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD, EDGES, VDD = 25e-9, 14, 1.8
CASES = [f"n{i}" for i in range(1, 9)] + [f"p{i}" for i in range(1, 9)]

# Offsets from the trip, in mV, at edges 2 to 13. The nearest below is -0.1
# and the nearest above +0.1, so the bracket's middle is the trip itself.
WALK = [-20.0, 12.0, -6.0, 3.0, -1.5, 0.8, -0.4, 0.2, -0.1, 0.15, 0.1, -0.12]


def consistent(trip):
    return [(trip + offset, offset > 0) for offset in WALK]


def edge(k):
    return 2e-9 + k * PERIOD


def pwl(points):
    return " ".join(f"{time:.6e} {value:.9e}" for time, value in points)


def deck(path, copies, omit=None):
    """copies maps a case to its pairs (pin difference in mV, above) for edges 2 up.
    The pin difference holds from 8 ns before to 8 ns after its edge, and above
    changes 5 ns after the edge, so only the decision of the same edge is read
    22 ns after it."""
    lines = ["Known pairs for offset_pairs.inc", "vref ref 0 0.9"]
    for case in CASES:
        pairs = [(0.0, False), (0.0, False)] + copies[case]
        pins, decisions = [(0.0, 0.9)], [(0.0, 0.0)]
        for k, (pin_mv, above) in enumerate(pairs):
            level = 0.9 + pin_mv * 1e-3
            pins += [(edge(k) - 8e-9, level), (edge(k) + 8e-9, level)] if k else [(edge(k) + 8e-9, level)]
            high = VDD if above else 0.0
            decisions += [(edge(k) + 5e-9, decisions[-1][1]), (edge(k) + 5.1e-9, high)]
        lines.append(f"vs_{case} s_{case} 0 pwl({pwl(pins)})")
        lines.append(f"va_{case} a_{case} 0 pwl({pwl(decisions)})")
    lines += [".control", "set cases = ( " + " ".join(CASES) + " )",
              f"let period = {PERIOD}", f"let edges = {EDGES}",
              f"tran 0.1n {edge(EDGES - 1) + 23e-9}", f"let mid = {VDD / 2}"]
    for case in CASES:
        lines.append(f"let diff_{case} = v(s_{case}) - v(ref)")
        if case != omit:
            lines.append(f"let above_{case} = v(a_{case})")
    lines += [f".include {ROOT}/benches/offset_pairs.inc", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, copies, omit=None):
    deck(tmp_path / "pairs.sp", copies, omit)
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (tmp_path / "pairs.log").write_text(log)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+(\S+)$", log, re.MULTILINE)}
    return figures, log


TRIPS = {"n1": 3.0, "n2": -8.0, "n3": 1.0, "n4": 0.5, "n5": -2.0, "n6": 4.0, "n7": 0.0, "n8": 6.0,
         "p1": -1.0, "p2": 2.5, "p3": 9.0, "p4": -3.0, "p5": 0.25, "p6": 1.5, "p7": -4.0, "p8": 2.0}


def known():
    return {case: consistent(trip) for case, trip in TRIPS.items()}


def test_trips_and_statistics_have_known_values(tmp_path):
    figures, log = run(tmp_path, known())
    for case, trip in TRIPS.items():
        assert figures[f"trip_{case}"] == pytest.approx(trip, abs=1e-4), case
    for kind, prefix in (("nmos", "n"), ("pmos", "p")):
        trips = [TRIPS[f"{prefix}{i}"] for i in range(1, 9)]
        assert figures[f"offset_mean_{kind}_mv"] == pytest.approx(statistics.mean(trips), abs=1e-4)
        assert figures[f"offset_sigma_{kind}_mv"] == pytest.approx(statistics.stdev(trips), abs=1e-4)
        assert figures[f"offset_worst_{kind}_mv"] == pytest.approx(max(map(abs, trips)), abs=1e-4)
        assert figures[f"search_reversals_mc_{kind}"] == 0


@pytest.mark.parametrize("swap", [False, True])
def test_worst_is_found_in_either_order(tmp_path, swap):
    copies = known()
    first, second = (-9.5, 7.0) if swap else (7.0, -9.5)
    copies["p1"], copies["p2"] = consistent(first), consistent(second)
    figures, _ = run(tmp_path, copies)
    assert figures["offset_worst_pmos_mv"] == pytest.approx(9.5, abs=1e-4)


def with_last(case, offset, above):
    """The known copies, with the last decision of case replaced by (trip + offset, above)."""
    copies = known()
    pairs = consistent(TRIPS[case])
    pairs[-1] = (TRIPS[case] + offset, above)
    copies[case] = pairs
    return copies


def test_a_late_below_counts_with_every_above_it_contradicts(tmp_path):
    # below at +0.3 mV after aboves at +0.2, +0.15 and +0.1 mV
    figures, _ = run(tmp_path, with_last("n3", 0.3, False))
    assert figures["search_reversals_mc_nmos"] == 4
    assert figures["search_reversals_mc_pmos"] == 0


@pytest.mark.parametrize("last", [(0.12, False), (-0.12, True)])
def test_a_contradiction_of_20_uv_counts_on_either_side(tmp_path, last):
    figures, _ = run(tmp_path, with_last("p5", *last))
    assert figures["search_reversals_mc_pmos"] == 2


def test_a_contradiction_within_the_tolerance_is_not_counted(tmp_path):
    figures, _ = run(tmp_path, with_last("p4", 0.103, False))
    assert figures["search_reversals_mc_pmos"] == 0


def test_inverted_decisions_withhold_their_type(tmp_path):
    copies = known()
    copies["p6"] = [(pin, not above) for pin, above in consistent(TRIPS["p6"])]
    figures, log = run(tmp_path, copies)
    assert "offset_sigma_pmos_mv" not in figures
    assert "search_reversals_mc_pmos" not in figures
    assert "offset_sigma_nmos_mv" in figures
    assert "comparator_pmos copy was not bracketed" in log


def test_a_copy_that_never_decides_above_withholds_its_type(tmp_path):
    copies = known()
    copies["n8"] = [(pin, False) for pin, _ in consistent(TRIPS["n8"])]
    figures, _ = run(tmp_path, copies)
    assert "offset_sigma_nmos_mv" not in figures
    assert "offset_sigma_pmos_mv" in figures


def test_a_missing_decision_withholds_every_figure(tmp_path):
    figures, log = run(tmp_path, known(), omit="p2")
    for name in ("offset_sigma_nmos_mv", "offset_sigma_pmos_mv",
                 "search_reversals_mc_nmos", "search_reversals_mc_pmos"):
        assert name not in figures
