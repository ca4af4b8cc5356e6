"""Known-answer tests of the real-number model (model/okerep_model.sv) and of model/model_bench.py."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

VDD = 1.8
TARGETS = {"vrefp_dirty": 1.25, "vrefp_clean": 1.25, "vrefn_dirty": 0.55, "vrefn_clean": 0.55, "vrefcm": 0.9}
RESERVOIRS = {"vrefp_dirty": 50.0, "vrefp_clean": 200.0, "vrefn_dirty": 50.0, "vrefn_clean": 200.0, "vrefcm": 100.0}


def known_parameters(**changes):
    values = {"vdd": VDD, "period_ns": 25.0, "packet_ns": 3.5, "load_ff": 500.0, "load_dirty_p_fc": 0.0,
              "load_clean_p_fc": 0.0, "load_dirty_n_fc": 0.0, "load_clean_n_fc": 0.0, "load_dirty_cm_fc": 0.0,
              "load_clean_cm_fc": 0.0, "load_track_residue": 0.0}
    packets = {"vrefp_dirty": (230.0, 0.0), "vrefp_clean": (23.5, -40.0), "vrefn_dirty": (0.0, -230.0),
               "vrefn_clean": (36.0, -30.0), "vrefcm": (30.0, -36.0)}
    for name in bench.SLICES:
        values |= {f"target_v_{name}": TARGETS[name], f"reservoir_pf_{name}": RESERVOIRS[name],
                   f"packet_below_fc_{name}": packets[name][0], f"packet_above_fc_{name}": packets[name][1],
                   f"precharge_zero_ua_{name}": 100.0, f"precharge_target_ua_{name}": 40.0,
                   f"decision_ns_{name}": 2.5, f"step_mv_{name}": 2.85, f"noise_uv_{name}": 0.0,
                   f"offset_mv_{name}": 0.0}
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    target = tmp_path_factory.mktemp("harness") / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_harness_tb", "-o", str(target),
                    str(ROOT / "model" / "okerep_model.sv"), str(ROOT / "tests" / "model" / "model_harness_tb.sv")],
                   check=True)
    return target


def run_harness(harness, tmp_path, values, *arguments, text=None):
    path = tmp_path / "okerep_model.params"
    if text is None:
        bench.write_parameters(path, values, "test")
    else:
        path.write_text(text)
    result = subprocess.run(["vvp", "-n", str(harness), f"+parameters={path}", *arguments],
                            capture_output=True, text=True, check=False)
    rows = []
    for line in result.stdout.split("\n"):
        words = line.split()
        if words and words[0] == "cycle":
            rows.append(dict(zip(bench.SLICES, map(float, words[2:7]))) | {"above": words[7]})
    return result, rows


# Packets

def test_packet_from_empty_reservoir_follows_the_pump_law(harness, tmp_path):
    result, rows = run_harness(harness, tmp_path, known_parameters(), "+run", "+cycles=1")
    assert result.returncode == 0, result.stdout + result.stderr
    # Every reservoir at 0 V reads below; q = C_P (2 VDD - V) with C_P from the charge at the target
    expected = 23.5e-15 / (2 * VDD - 1.25) * (2 * VDD) / 200e-12
    assert rows[0]["vrefp_clean"] == pytest.approx(expected, abs=2e-9)
    assert rows[0]["vrefp_dirty"] == pytest.approx(230e-15 / (2 * VDD - 1.25) * (2 * VDD) / 50e-12, abs=2e-9)
    assert rows[0]["vrefn_dirty"] == pytest.approx(0.0, abs=1e-12)


def test_packet_sign_comes_from_the_block_charge(harness, tmp_path):
    # A below decision whose block charge is negative pumps out: q = -C_M (VDD + V)
    values = known_parameters(packet_below_fc_vrefp_clean=-40.0)
    _, rows = run_harness(harness, tmp_path, values, "+run", "+cycles=1")
    assert rows[0]["vrefp_clean"] == pytest.approx(-40e-15 / (VDD + 1.25) * VDD / 200e-12, abs=2e-9)


def test_packet_at_target_is_the_block_charge(harness, tmp_path):
    # An offset of +10 mV makes every comparator read above at its target
    values = known_parameters(**{f"offset_mv_{name}": 10.0 for name in bench.SLICES})
    _, rows = run_harness(harness, tmp_path, values, "+run", "+at_target", "+cycles=1")
    assert rows[0]["above"] == "11111"
    assert rows[0]["vrefp_clean"] - 1.25 == pytest.approx(-40e-15 / 200e-12, abs=2e-9)
    assert rows[0]["vrefn_dirty"] - 0.55 == pytest.approx(-230e-15 / 50e-12, abs=2e-9)
    assert rows[0]["vrefp_dirty"] - 1.25 == pytest.approx(0.0, abs=1e-12)


def test_no_packet_without_run(harness, tmp_path):
    _, rows = run_harness(harness, tmp_path, known_parameters(), "+at_target", "+cycles=2")
    assert all(rows[-1][name] == pytest.approx(TARGETS[name], abs=1e-12) for name in bench.SLICES)


# MDAC load

def shared(plate, level, reservoir, load=500e-15, extra=0.0):
    """Reservoir level after a plate at `plate` joins it, and the plate's new level."""
    series = load * reservoir / (load + reservoir)
    after = level - (series * (level - plate) + extra) / reservoir
    return after, after


def test_load_code_plus_one_takes_its_charge(harness, tmp_path):
    values = known_parameters(load_dirty_p_fc=10.0)
    _, rows = run_harness(harness, tmp_path, values, "+at_target", "+load=1", "+vd=0.5", "+code=1", "+cycles=1")
    dirty_p, plate_p = shared(0.9 + 0.25, 1.25, 50e-12, extra=10e-15)
    clean_p, _ = shared(plate_p, 1.25, 200e-12)
    dirty_n, plate_n = shared(0.9 - 0.25, 0.55, 50e-12)
    clean_n, _ = shared(plate_n, 0.55, 200e-12)
    assert rows[0]["vrefp_dirty"] == pytest.approx(dirty_p, abs=1e-9)
    assert rows[0]["vrefp_clean"] == pytest.approx(clean_p, abs=1e-9)
    assert rows[0]["vrefn_dirty"] == pytest.approx(dirty_n, abs=1e-9)
    assert rows[0]["vrefn_clean"] == pytest.approx(clean_n, abs=1e-9)
    assert rows[0]["vrefcm"] == pytest.approx(0.9, abs=1e-12)
    # About 50 fC leaves VREFP dirty and enters VREFN dirty
    assert (1.25 - dirty_p) * 50e-12 == pytest.approx(59.5e-15, rel=0.01)
    assert (dirty_n - 0.55) * 50e-12 == pytest.approx(49.5e-15, rel=0.01)


def test_load_code_minus_one_swaps_the_sides(harness, tmp_path):
    _, rows = run_harness(harness, tmp_path, known_parameters(), "+at_target", "+load=1", "+vd=-0.3", "+code=-1",
                          "+cycles=1")
    dirty_p, _ = shared(0.9 + 0.15, 1.25, 50e-12)
    dirty_n, _ = shared(0.9 - 0.15, 0.55, 50e-12)
    assert rows[0]["vrefp_dirty"] == pytest.approx(dirty_p, abs=1e-9)
    assert rows[0]["vrefn_dirty"] == pytest.approx(dirty_n, abs=1e-9)


def test_tracking_residue_keeps_part_of_the_last_level(harness, tmp_path):
    values = known_parameters(load_track_residue=0.25)
    _, rows = run_harness(harness, tmp_path, values, "+at_target", "+load=1", "+vd=0.5", "+code=1", "+alternate",
                          "+cycles=2")
    # Cycle 1 swaps the sides: side n left VREFN clean at the end of cycle 0 and tracks toward 1.15 V
    dirty_p0, plate_p = shared(1.15, 1.25, 50e-12)
    clean_p0, plate_p = shared(plate_p, 1.25, 200e-12)
    dirty_n0, plate_n = shared(0.65, 0.55, 50e-12)
    clean_n0, plate_n = shared(plate_n, 0.55, 200e-12)
    dirty_p1, _ = shared(1.15 + 0.25 * (plate_n - 1.15), dirty_p0, 50e-12)
    dirty_n1, _ = shared(0.65 + 0.25 * (plate_p - 0.65), dirty_n0, 50e-12)
    assert rows[0]["vrefp_dirty"] == pytest.approx(dirty_p0, abs=2e-9)
    assert rows[1]["vrefp_dirty"] == pytest.approx(dirty_p1, abs=2e-9)
    assert rows[1]["vrefn_dirty"] == pytest.approx(dirty_n1, abs=2e-9)
    # The residue adds about 0.25 x 0.6 V x 0.5 pF = 75 fC to VREFP dirty
    assert (dirty_p0 - dirty_p1) * 50e-12 - (1.25 - dirty_p0) * 50e-12 == pytest.approx(74e-15, rel=0.05)


def test_load_code_zero_uses_vrefcm_in_both_windows(harness, tmp_path):
    values = known_parameters(load_dirty_cm_fc=5.0, load_clean_cm_fc=-2.0)
    _, rows = run_harness(harness, tmp_path, values, "+at_target", "+load=1", "+vd=0.1", "+code=0", "+cycles=1")
    level, plate_p = shared(0.95, 0.9, 100e-12, extra=5e-15)
    level, plate_n = shared(0.85, level, 100e-12, extra=5e-15)
    level, _ = shared(plate_p, level, 100e-12, extra=-2e-15)
    level, _ = shared(plate_n, level, 100e-12, extra=-2e-15)
    assert rows[0]["vrefcm"] == pytest.approx(level, abs=1e-9)
    assert rows[0]["vrefp_dirty"] == pytest.approx(1.25, abs=1e-12)


# Parameter file

def test_parameter_file_round_trip_runs(harness, tmp_path):
    result, rows = run_harness(harness, tmp_path, known_parameters(), "+cycles=1")
    assert result.returncode == 0 and len(rows) == 1


@pytest.mark.parametrize("damage", ["garbled", "missing", "unknown", "twice", "empty", "negative"])
def test_bad_parameter_file_stops_the_model(harness, tmp_path, damage):
    text = "".join(f"{name} {value}\n" for name, value in known_parameters().items())
    if damage == "garbled":
        text = text.replace("reservoir_pf_vrefcm 100.0", "reservoir_pf_vrefcm 1O0")
    elif damage == "missing":
        text = text.replace("step_mv_vrefn_clean 2.85\n", "")
    elif damage == "unknown":
        text += "reservoir_nf_vrefcm 0.1\n"
    elif damage == "twice":
        text += "load_ff 500\n"
    elif damage == "empty":
        text = ""
    else:
        text = text.replace("reservoir_pf_vrefp_clean 200.0", "reservoir_pf_vrefp_clean -200.0")
    result, rows = run_harness(harness, tmp_path, None, "+cycles=1", text=text)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not rows


def test_missing_parameter_file_stops_the_model(harness, tmp_path):
    result = subprocess.run(["vvp", "-n", str(harness), f"+parameters={tmp_path / 'none.params'}"],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0


# Bench measurements

def rows_with(levels, cycles, changes=()):
    rows = [[levels[name] for name in bench.SLICES] for _ in range(cycles)]
    for first, last, index, shift in changes:
        for row in rows[first:last]:
            row[index] += shift
    return rows


PERIOD = 25e-9


def test_settle_error_takes_the_worst_slice_in_either_order(tmp_path):
    null_end = 400e-9
    first = next(c for c in range(5000) if bench.sample_time(c, PERIOD) >= null_end + bench.SETTLE_AFTER)
    window = (first, first + bench.MEAN_CYCLES)
    rows = rows_with(TARGETS, 4000, [(*window, 1, 2e-3), (*window, 3, -3e-3)])
    assert bench.settle_error(rows, null_end, PERIOD) == pytest.approx(3e-3, rel=1e-9)
    rows = rows_with(TARGETS, 4000, [(*window, 1, -3e-3), (*window, 3, 2e-3)])
    assert bench.settle_error(rows, null_end, PERIOD) == pytest.approx(3e-3, rel=1e-9)
    # A shift of the final values counts as well, and half a window halves the mean
    rows = rows_with(TARGETS, 4000, [(3968, 4000, 0, 1e-3), (first, first + 16, 4, 4e-3)])
    assert bench.settle_error(rows, null_end, PERIOD) == pytest.approx(2e-3, rel=1e-9)


def test_settle_error_needs_a_long_enough_run():
    with pytest.raises(bench.BenchError):
        bench.settle_error(rows_with(TARGETS, 1650), 400e-9, PERIOD)


def test_clean_ripple_is_the_differential_rms():
    rows = rows_with(TARGETS, 100)
    for index, row in enumerate(rows):
        row[1] += 100e-6 if index % 2 else -100e-6
        row[3] += 1e-3
    assert bench.clean_ripple(rows, 10, 80) == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.clean_ripple(rows, 50, 80)


def test_integrated_noise_of_white_noise_is_density_over_root_two_t():
    points = [(10 ** (3 + index / 50), 10e-9) for index in range(50 * 10 + 1)]
    assert bench.integrated_noise(points, 1e-9) == pytest.approx(10e-9 / math.sqrt(2e-9), rel=0.01)
    assert bench.integrated_noise(points, 0.25e-9) == pytest.approx(10e-9 / math.sqrt(0.5e-9), rel=0.01)


def test_load_fit_recovers_a_known_load():
    load, residue, levels = 600e-15, 0.2, {"vrefp": 1.25, "vrefn": 0.55, "vrefcm": 0.9}
    switch = {"ipd": 30e-15, "ind": -12e-15, "ipc": 14e-15, "inc": -8e-15, "icm_dirty": 11e-15, "icm_clean": -1e-15}
    dirty = {"vrefp": 1.255, "vrefn": 0.545}
    history = bench.plate_history(bench.LOAD_CYCLES, levels, 0.9)
    empty = {f"{column}_{window}": 0.0 for column in ("ipd", "ipc", "ind", "inc", "icm") for window in ("dirty", "clean")}
    charges = [dict(empty)]
    for cycle in history:
        charge = dict(empty)
        for vin, before, target in cycle.values():
            start = vin + residue * (before - vin)
            if target == "vrefcm":
                charge["icm_dirty"] += load * (0.9 - start) + switch["icm_dirty"]
                charge["icm_clean"] += switch["icm_clean"]
                continue
            column, clean = ("ipd", "ipc") if target == "vrefp" else ("ind", "inc")
            charge[f"{column}_dirty"] = load * (dirty[target] - start) + switch[column]
            charge[f"{clean}_clean"] = load * (levels[target] - dirty[target]) + switch[clean]
        charges.append(charge)
    fit = bench.load_fit(charges, bench.LOAD_CYCLES, levels)
    assert fit["load_ff"] == pytest.approx(600, rel=1e-6)
    assert fit["load_track_residue"] == pytest.approx(0.2, rel=1e-6)
    assert fit["load_misfit_fc"] == pytest.approx(0, abs=1e-6)
    assert fit["load_dirty_p_fc"] == pytest.approx(30, rel=1e-6)
    assert fit["load_dirty_n_fc"] == pytest.approx(-12, rel=1e-6)
    assert fit["load_clean_p_fc"] == pytest.approx(14, rel=1e-6)
    assert fit["load_clean_n_fc"] == pytest.approx(-8, rel=1e-6)
    assert fit["load_dirty_cm_fc"] == pytest.approx(11, rel=1e-6)
    assert fit["load_clean_cm_fc"] == pytest.approx(-1, rel=1e-6)
    # Charge that falls as the plate is further from the reference is no load
    for charge in charges:
        charge["ipd_dirty"], charge["ind_dirty"] = -charge["ipd_dirty"], -charge["ind_dirty"]
    with pytest.raises(bench.BenchError):
        bench.load_fit(charges, bench.LOAD_CYCLES, levels)


def test_read_figures_fails_on_a_missing_or_garbled_figure():
    assert bench.read_figures("a = 1.5\nb = -2e-3\n", ["a", "b"], "log") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(bench.BenchError):
        bench.read_figures("a = 1.5\n", ["a", "b"], "log")
    with pytest.raises(bench.BenchError):
        bench.read_figures("a = 1.5x\nb = 1\n", ["a", "b"], "log")
    with pytest.raises(bench.BenchError):
        bench.read_figures("a = nan\nb = 1\n", ["a", "b"], "log")


def test_first_stage_comes_from_the_netlist():
    netlist = "\n".join([".subckt comparator_nmos a b", "xtail src eval vss vss n w=2 $ tail", "xins di_s gate_s src vss n",
                         "xinr di_r gate_r src vss n", "xpres di_s eval vdd vdd p", "xprer di_r eval vdd vdd p",
                         "xother a b vss vss n", ".ends"])
    lines = bench.first_stage(netlist, "comparator_nmos")
    assert lines[0] == "xtail src eval vss vss n w=2"
    assert len(lines) == 5
    with pytest.raises(bench.BenchError):
        bench.first_stage(netlist.replace("xprer", "xother2"), "comparator_nmos")
    with pytest.raises(bench.BenchError):
        bench.first_stage(netlist, "comparator_pmos")


def test_read_samples_fails_on_garbled_rows(tmp_path):
    path = tmp_path / "run.samples"
    path.write_text("# header\n0 1.25 1.25 0.55 0.55 0.9 0 0\n1 1.25 1.25 0.55 0.55 0.9 0 0\n")
    assert len(bench.read_samples(path)) == 2
    path.write_text("0 1.25 1.25 0.55 0.55 0.9 0 0\n2 1.25 1.25 0.55 0.55 0.9 0 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_samples(path)
    path.write_text("0 1.25 1.25 0.55 x 0.9 0 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_samples(path)
    path.write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_samples(path)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_integrated_noise_needs_a_spectrum(tmp_path):
    path = tmp_path / "noise.data"
    path.write_text(" 1e3 1e-8\n 1e4 x\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
    path.write_text("".join(f" {10 ** (3 + index / 10):.6e} 1e-8\n" for index in range(5)))
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
