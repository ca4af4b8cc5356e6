"""Checks of the generated MDAC stimulus in tests/cases."""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_stimulus as stimulus  # noqa: E402


def test_committed_files_are_current():
    subprocess.run([sys.executable, str(CASES / "make_stimulus.py"), "--check"], check=True)


def test_codes_follow_the_decision_levels():
    table = stimulus.codes()
    assert len(table) == stimulus.CYCLES
    for vd, code in table:
        assert abs(vd) <= stimulus.SPAN
        assert code == (1 if vd > 0.175 else -1 if vd < -0.175 else 0)
    share = [sum(code == value for _, code in table) / len(table) for value in (-1, 0, 1)]
    # uniform input over +/-0.7 V: 3/8, 1/4, 3/8
    assert abs(share[0] - 0.375) < 0.03 and abs(share[1] - 0.25) < 0.03 and abs(share[2] - 0.375) < 0.03


def test_windows_never_overlap():
    assert stimulus.TRACK[1] < stimulus.AMP[0] < stimulus.AMP[1] < stimulus.FINE[0] < stimulus.FINE[1] < 1.0
    assert stimulus.TRACK[0] > 0.0


def test_table_matches_the_deck_inputs():
    table = stimulus.codes()
    text = (CASES / "mdac_stimulus.txt").read_text().split("\n")
    rows = [line.split() for line in text if line and not line.startswith("#")]
    assert [(float(vd), int(code)) for _, vd, code in rows] == [(round(vd, 6), code) for vd, code in table]
