"""The XSPICE gate netlist of okerep_control against the RTL, cycle by cycle."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "build" / "okerep_control_gates.sp"
DECK = ROOT / "tests" / "cases" / "control_gates.sp"
RTL = [ROOT / "rtl" / "okerep_control.sv", ROOT / "tests" / "logic" / "okerep_control_trace_tb.sv"]
RUN = ROOT / "build" / "control_gates"

# Same sampling as okerep_control_trace_tb: 10 ns after each falling edge, in ps
SAMPLES = 56
FIRST_SAMPLE_PS = 22_500
PERIOD_PS = 25_000

SIGNALS = (
    ["d_null"]
    + [f"d_trim{slice}_{bit}" for slice in range(5) for bit in range(4, -1, -1)]
    + [f"d_arm{slice}" for slice in range(4, -1, -1)]
    + ["d_run", "d_ready"]
)
WIDTHS = [1, 5, 5, 5, 5, 5, 5, 1, 1]
FIELDS = ["null", "trim0", "trim1", "trim2", "trim3", "trim4", "arm", "run", "ready"]


class TraceError(Exception):
    pass


# Trace files

def parse_trace(text):
    """Lines 'sample null trim0..trim4 arm run ready' to a list of field tuples, every bit known."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 1 + len(WIDTHS):
            raise TraceError(f"line {number}: {len(words)} fields in {line!r}")
        if words[0] != str(len(rows)):
            raise TraceError(f"line {number}: sample {words[0]!r}, expected {len(rows)}")
        for word, width in zip(words[1:], WIDTHS):
            if len(word) != width or set(word) - {"0", "1"}:
                raise TraceError(f"line {number}: {word!r} is not {width} known bits")
        rows.append(tuple(words[1:]))
    if len(rows) != SAMPLES:
        raise TraceError(f"{len(rows)} samples, expected {SAMPLES}")
    return rows


def read_trace(path):
    if not Path(path).is_file():
        raise TraceError(f"no trace {path}")
    return parse_trace(Path(path).read_text())


def parse_vcd(text):
    """Scalar VCD to {name: [(time_ps, value), ...]}."""
    words = text.split()
    if "$timescale" not in words:
        raise TraceError("VCD without a timescale")
    scale = words[words.index("$timescale") + 1: words.index("$timescale") + 3]
    if "".join(scale) not in ("1ps", "1 ps"):
        raise TraceError(f"VCD timescale {' '.join(scale)}, expected 1 ps")
    names = {}
    changes = {}
    time = None
    position = 0
    while position < len(words):
        word = words[position]
        if word == "$var":
            end = words.index("$end", position)
            if end - position != 5 or words[position + 2] != "1":
                raise TraceError(f"VCD variable {' '.join(words[position:end])} is not a scalar")
            names[words[position + 3]] = words[position + 4]
            changes[words[position + 4]] = []
            position = end + 1
            continue
        if word in ("$date", "$version", "$timescale", "$comment", "$scope", "$upscope"):
            position = words.index("$end", position) + 1
            continue
        if word in ("$enddefinitions", "$end", "$dumpvars"):
            position += 1
            continue
        if word.startswith("#"):
            time = int(word[1:])
        elif word[0] in "01xzXZ" and word[1:] in names:
            if time is None:
                time = 0
            changes[names[word[1:]]].append((time, word[0].lower()))
        else:
            raise TraceError(f"VCD word {word!r} not understood")
        position += 1
    return changes


def sample_vcd(changes):
    """The gate outputs at the trace sampling times, in parse_trace's row form."""
    missing = [name for name in SIGNALS if not changes.get(name)]
    if missing:
        raise TraceError(f"VCD lacks {', '.join(missing)}")
    lines = []
    for sample in range(SAMPLES):
        time = FIRST_SAMPLE_PS + sample * PERIOD_PS
        bits = []
        for name in SIGNALS:
            values = [value for at, value in changes[name] if at <= time]
            bits.append(values[-1] if values else "x")
        text = "".join(bits)
        words = []
        start = 0
        for width in WIDTHS:
            words.append(text[start:start + width])
            start += width
        lines.append(" ".join([str(sample)] + words))
    return parse_trace("\n".join(lines))


def differences(expected, actual):
    found = []
    for sample, (want, got) in enumerate(zip(expected, actual)):
        for field, left, right in zip(FIELDS, want, got):
            if left != right:
                found.append(f"sample {sample}: {field} {right}, RTL {left}")
    if len(expected) != len(actual):
        found.append(f"{len(actual)} samples, RTL {len(expected)}")
    return found


# Runs

@pytest.fixture(scope="module")
def traces():
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing (make gates)")
    RUN.mkdir(parents=True, exist_ok=True)
    for stale in ("rtl.txt", "gates.vcd"):
        (RUN / stale).unlink(missing_ok=True)

    image = RUN / "trace_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "okerep_control_trace_tb", "-o", str(image)]
                   + [str(path) for path in RTL], check=True)
    subprocess.run(["vvp", "-n", str(image), f"+trace={RUN / 'rtl.txt'}"], check=True,
                   stdout=subprocess.DEVNULL)

    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN, env=environment,
                            capture_output=True, text=True)
    (RUN / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}"
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "warning" in line.lower()]
    assert not errors, "\n".join(errors[:10])

    vcd = RUN / "gates.vcd"
    if not vcd.is_file():
        pytest.fail("ngspice wrote no gates.vcd")
    return read_trace(RUN / "rtl.txt"), sample_vcd(parse_vcd(vcd.read_text()))


def test_gates_match_rtl(traces):
    rtl, gates = traces
    found = differences(rtl, gates)
    assert not found, "\n".join(found[:20])


def test_trace_covers_the_sequence(traces):
    rtl, _ = traces

    # Reset with no clock yet, then both searches' codes and the arms
    assert rtl[0] == ("1", "10000", "10000", "10000", "10000", "10000", "00000", "0", "0")
    assert [int(code, 2) for code in rtl[20][1:6]] == [30, 2, 31, 12, 17]
    assert rtl[19][6] == "00101"
    assert [row[8] for row in rtl].index("1") == 29
    assert [int(code, 2) for code in rtl[55][1:6]] == [30, 2, 31, 12, 17]
    assert rtl[33][0] == "0" and rtl[34][0] == "1"


# Known answers of the comparison itself

def test_one_flipped_bit_is_caught(traces):
    rtl, _ = traces
    altered = list(rtl)
    row = list(altered[25])
    row[3] = row[3][:2] + ("1" if row[3][2] == "0" else "0") + row[3][3:]
    altered[25] = tuple(row)
    assert differences(rtl, altered) == [f"sample 25: trim2 {row[3]}, RTL {rtl[25][3]}"]


def test_swapped_slices_are_caught(traces):
    rtl, _ = traces
    swapped = [row[:1] + (row[2], row[1]) + row[3:] for row in rtl]
    assert differences(rtl, swapped)
    assert not differences(rtl, list(rtl))


def test_bad_traces_fail(tmp_path):
    good = "\n".join(f"{sample} 1 10000 10000 10000 10000 10000 00000 0 0" for sample in range(SAMPLES))
    assert len(parse_trace(good)) == SAMPLES
    with pytest.raises(TraceError):
        read_trace(tmp_path / "absent.txt")
    with pytest.raises(TraceError):
        parse_trace(good.replace("0 1 10000 10000", "0 1 1000x 10000", 1))
    with pytest.raises(TraceError):
        parse_trace(good.replace("10000 00000 0 0", "10000 00000 0", 1))
    with pytest.raises(TraceError):
        parse_trace("\n".join(good.splitlines()[:-1]))
    with pytest.raises(TraceError):
        parse_trace(good.replace("\n1 1", "\n2 1", 1))


def test_vcd_sampling_known_answer():
    header = "$timescale 1 ps $end\n" + "".join(
        f"$var wire 1 s{index} {name} $end\n" for index, name in enumerate(SIGNALS))
    start = "$enddefinitions $end\n$dumpvars\n" + "".join(
        f"{'1' if name == 'd_null' else '0'}s{index}\n" for index, name in enumerate(SIGNALS))
    # null falls just before sample 3, ready rises just after sample 4
    text = header + start + f"#{FIRST_SAMPLE_PS + 3 * PERIOD_PS - 1}\n0s0\n" \
        + f"#{FIRST_SAMPLE_PS + 4 * PERIOD_PS + 1}\n1s{len(SIGNALS) - 1}\n"
    rows = sample_vcd(parse_vcd(text))
    assert [row[0] for row in rows[:4]] == ["1", "1", "1", "0"]
    assert [row[8] for row in rows[3:6]] == ["0", "0", "1"]
    with pytest.raises(TraceError):
        parse_vcd(text.replace("1 ps", "1 ns"))
    with pytest.raises(TraceError):
        sample_vcd(parse_vcd(text.replace(" d_ready ", " d_other ")))
    with pytest.raises(TraceError):
        parse_vcd(text + "?garbage\n")
