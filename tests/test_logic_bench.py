"""Known-answer tests of measure/logic_bench.py, on its parsers and on broken copies of the RTL."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import logic_bench  # noqa: E402

RTL = ROOT / "rtl" / "okerep_control.sv"


def bench_log(failed=0, checks=500, skip=(), twice=()):
    lines = []
    for name in logic_bench.TESTS:
        if name in skip:
            continue
        repeats = 2 if name in twice else 1
        lines += [f"PASS {name} (50 checks)"] * repeats
    lines.append(f"okerep_control_tb: {checks} checks, {failed} failed")
    return "\n".join(lines) + "\n"


def reset_log(first, second, bits=33):
    return (f"reset test: {first} of {bits} output bits unknown 10 ns into reset (ready x)\n"
            f"reset test: {second} of {bits} output bits unknown 1 us into reset (ready 0)\n")


# Parsers

def test_bench_counts_failed_checks():
    assert logic_bench.parse_bench(bench_log(failed=7)) == (7, [])


def test_bench_counts_a_missing_or_repeated_test():
    failures, missing = logic_bench.parse_bench(bench_log(failed=2, skip=("vote_noise",), twice=("cold_start",)))
    assert failures == 4
    assert missing == ["vote_noise", "cold_start"]


@pytest.mark.parametrize("log", [
    "",
    "PASS search_codes (5 checks)\n",
    bench_log().replace("checks,", "checks;"),
    bench_log(checks=0),
    bench_log(failed=9, checks=3),
    bench_log() + bench_log(),
])
def test_bench_without_a_clean_summary_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(log)


def test_reset_takes_the_worst_report_in_either_order():
    assert logic_bench.parse_reset(reset_log(3, 1)) == 3
    assert logic_bench.parse_reset(reset_log(1, 3)) == 3
    assert logic_bench.parse_reset(reset_log(0, 0)) == 0


@pytest.mark.parametrize("log", [
    "",
    reset_log(0, 0).splitlines()[0] + "\n",
    reset_log(0, 0, bits=32),
    reset_log(0, 0).replace("unknown", "known"),
])
def test_reset_without_both_reports_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(log)


# Whole runs on copies of the controller

def run(tmp_path, rtl):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "logic_bench.py"), "--rtl", str(rtl),
                           "--work", str(tmp_path / "work")], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = int(value)
    return found


def broken_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "okerep_control.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_clean_controller_passes(tmp_path):
    result = run(tmp_path, RTL)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("dropped, unknown", [("      ready       <= 1'b0;\n", 1), ("      arm         <= 5'd0;\n", 5),
                                              ("      trim        <= {5{ZERO_CODE}};\n", 25)])
def test_output_left_out_of_reset_is_counted(tmp_path, dropped, unknown):
    result = run(tmp_path, broken_copy(tmp_path, dropped, ""))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == unknown
    assert found["failures"] > 0


def test_swapped_arm_sense_fails_the_bench(tmp_path):
    result = run(tmp_path, broken_copy(tmp_path, "arm        <= ~above;", "arm        <= above;"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_missing_controller_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_garbled_controller_fails(tmp_path):
    result = run(tmp_path, broken_copy(tmp_path, "endmodule", "endmodul"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
