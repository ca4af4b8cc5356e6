"""Known-answer tests of benches/kick_codes.inc and kick_total.inc on set vectors."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CODES = [16, 8, 12, 20, 24]
CASES = ["phi", "plo", "chi", "clo", "nhi", "nlo"]


def deck(path, figures, missing=None):
    """figures maps a code to (ok, nmos, pmos, gate); each case's difference is the
    worst of its type, so only the worst over codes is under test. Every code gets a
    plot of its own, as each transient of the bench does."""
    lines = ["Known figures for kick_codes.inc", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
             "set failed = 0", "set worst = 0", "set worst_nmos = 0", "set worst_pmos = 0",
             "set worst_gate = 0", "foreach code " + " ".join(str(code) for code in CODES)]
    for code in CODES:
        ok, nmos, pmos, gate = figures[code]
        lines.append(f"if $code = {code}")
        lines.append("  setplot new")
        values = {"ok": int(ok), "kick_difference_nmos_mv": nmos, "kick_difference_pmos_mv": pmos,
                  "kick_difference_mv": max(nmos, pmos), "kick_gate_mv": gate}
        values.update({f"kick_difference_{case}_mv": nmos if case[0] in "pc" else pmos for case in CASES})
        for name, value in values.items():
            if (code, name) != missing:
                lines.append(f"  let {name} = {value}")
        lines.append("end")
    lines += [f".include {ROOT}/benches/kick_codes.inc", "end",
              f".include {ROOT}/benches/kick_total.inc", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, figures, missing=None):
    deck(tmp_path / "codes.sp", figures, missing)
    result = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, env=dict(os.environ, ROOT=str(ROOT)),
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    (tmp_path / "codes.log").write_text(log)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", log, re.MULTILINE)}
    return found, log


KNOWN = {16: (True, 0.05, 0.01, 0.3), 8: (True, 0.06, 0.02, 22.0), 12: (True, 0.04, 0.09, 11.0),
         20: (True, 0.12, 0.03, 11.5), 24: (True, 0.07, 0.08, 23.0)}


def test_worst_over_codes_has_known_values(tmp_path):
    found, _ = run(tmp_path, KNOWN)
    assert found["kick_difference_nmos_mv"] == pytest.approx(0.12)
    assert found["kick_difference_pmos_mv"] == pytest.approx(0.09)
    assert found["kick_difference_mv"] == pytest.approx(0.12)
    assert found["kick_difference_nmos_mv_c20"] == pytest.approx(0.12)
    assert found["kick_difference_pmos_mv_c12"] == pytest.approx(0.09)


def test_gate_figure_is_taken_at_code_16(tmp_path):
    found, _ = run(tmp_path, KNOWN)
    assert found["kick_gate_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("first", [True, False])
def test_worst_is_found_in_either_order(tmp_path, first):
    figures = dict(KNOWN)
    big, small = (0.15, 0.02)
    figures[16] = (True, big if first else small, 0.01, 0.3)
    figures[24] = (True, small if first else big, 0.01, 23.0)
    found, _ = run(tmp_path, figures)
    assert found["kick_difference_mv"] == pytest.approx(max(0.15, 0.12))
    assert found["kick_difference_nmos_mv"] == pytest.approx(0.15)


def test_a_failed_code_withholds_every_figure(tmp_path):
    figures = dict(KNOWN)
    figures[12] = (False, 0.04, 0.09, 11.0)
    found, log = run(tmp_path, figures)
    assert "kick_difference_mv" not in found
    assert "at code 12 a measure failed" in log


def test_a_missing_figure_withholds_every_figure(tmp_path):
    found, _ = run(tmp_path, KNOWN, missing=(20, "kick_difference_nmos_mv"))
    assert "kick_difference_mv" not in found
