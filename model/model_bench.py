#!/usr/bin/env python3
"""Command benches model and agreement: block runs at the corner, the model's parameters and its runs."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import okerep_figures  # noqa: E402
import make_stimulus  # noqa: E402

SLICES = ("vrefp_dirty", "vrefp_clean", "vrefn_dirty", "vrefn_clean", "vrefcm")
REFERENCE = {"vrefp_dirty": "vrefp", "vrefp_clean": "vrefp", "vrefn_dirty": "vrefn", "vrefn_clean": "vrefn",
             "vrefcm": "vrefcm"}
COMPARATOR = {"vrefp_dirty": "nmos", "vrefp_clean": "nmos", "vrefn_dirty": "pmos", "vrefn_clean": "pmos",
              "vrefcm": "nmos"}
# Block-run case of each slice's delivery cell, from benches/model_packets.sp
PACKET_CASE = {"vrefp_dirty": "source", "vrefp_clean": "cell_p", "vrefn_dirty": "sink", "vrefn_clean": "cell_n",
               "vrefcm": "cell_cm"}
NOISE_CASE = {"vrefp_dirty": "nmos_vrefp", "vrefp_clean": "nmos_vrefp", "vrefn_dirty": "pmos_vrefn",
              "vrefn_clean": "pmos_vrefn", "vrefcm": "nmos_vrefcm"}

MODEL_SOURCES = ("model/okerep_model.sv", "model/okerep_model_tb.sv", "rtl/okerep_control.sv")
STIMULUS = ROOT / "tests" / "cases" / "mdac_stimulus.txt"
START = make_stimulus.START
SAMPLE = okerep_figures.CLEAN_SAMPLE

SETTLE_AFTER = 40e-6      # settling is judged this long after the null ends
MEAN_CYCLES = 32          # cycles in each mean, longer than the dirty sawtooth
STARTUP_RUN = 120e-6      # model start-up run after the null; the last 32 cycles are the final values
NOISY_CYCLES = 100000
NOISY_WARMUP = 200
NOISE_SEED = 20261219

# Load block run: one cycle of tracking, then cycles of the regulation stimulus from its first
# cycle with load, and the offset of the dirty sources from the clean ones in benches/model_load.sp
LOAD_CYCLES = [(0.0, 0)] + make_stimulus.codes()[18:18 + 32]
LOAD_DIRTY_OFFSET = {"vrefp": 5e-3, "vrefn": -5e-3}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.levels = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vrefp", "vrefn", "vrefcm")}
            self.period = 1.0 / float(os.environ["SIGNOFF_FS"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
        except ValueError as error:
            raise BenchError(f"a corner setting is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")


# ngspice

def deck_text(body, corner):
    """A deck from a body whose first line is its title: header, cells, then the body."""
    lines = body.split("\n")
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", *lines[1:]])
    return text.replace("$ROOT", str(ROOT)).replace("$RUN", str(corner.folder))


def ngspice(name, text, corner, wanted):
    """Run one deck in the corner's folder and return the wanted figures it prints as name = value."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=output,
                                stderr=subprocess.STDOUT, env=os.environ | {"ROOT": str(ROOT)}, check=False)
    printed = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {deck}; see {log}")
    check_log(printed, deck)
    return read_figures(printed, wanted, str(log))


def check_log(printed, deck):
    for line in printed.split("\n"):
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{deck}: {line.strip()}")


def read_figures(text, wanted, where):
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in wanted:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: {match.group(1)} is not a number ({match.group(2)})") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{where} does not print {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} is not finite")
    return found


# Block runs

def packet_run(corner):
    cases = [f"{case}_{decision}" for case in PACKET_CASE.values() for decision in ("below", "above")]
    wanted = [f"packet_{case}_fc" for case in cases] + ["packet_ns"]
    body = (ROOT / "benches" / "model_packets.sp").read_text()
    return ngspice("packets", deck_text(body, corner), corner, wanted)


def precharge_run(corner):
    wanted = [f"{figure}_{name}" for name in SLICES for figure in ("precharge_zero_ua", "precharge_target_ua", "reservoir_pf")]
    body = (ROOT / "benches" / "model_precharge.sp").read_text()
    return ngspice("precharge", deck_text(body, corner), corner, wanted)


def comparator_run(corner):
    wanted = [f"{figure}_{kind}_{unit}" for kind in ("nmos", "pmos")
              for figure, unit in (("decision", "ns"), ("step", "mv"), ("integration", "ns"))]
    body = (ROOT / "benches" / "model_comparator.sp").read_text()
    return ngspice("comparator", deck_text(body, corner), corner, wanted)


def load_stimulus(corner):
    # One more cycle, so the last clean window ends inside the run
    table = LOAD_CYCLES + [(0.0, 0)]
    make_stimulus.PROFILES["model_load"] = ([(len(table), corner.period)], 1, 12e-9)
    return make_stimulus.deck("model_load", table)


def load_charges(waves, period, table, start=START):
    """Charge from each reference in the dirty (amp) and clean (fine) window of every cycle, in C."""
    windows = {"dirty": (0.5, 0.7), "clean": (0.7, 1.005)}
    charges = []
    for index in range(len(table)):
        cycle = {}
        for window, (begin, end) in windows.items():
            low, high = start + (index + begin) * period, start + (index + end) * period
            for column in ("ipd", "ipc", "ind", "inc", "icm"):
                cycle[f"{column}_{window}"] = integral(waves, column, low, high)
        charges.append(cycle)
    return charges


def integral(waves, column, low, high):
    times, values = waves.time, waves[column]
    if low < times[0] or high > times[-1]:
        raise BenchError(f"{column} is wanted from {low:.4g} to {high:.4g} s, outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], low), min(times[index], high)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (value_left + value_right) / 2 * (right - left)
    return total


def plate_history(table, levels, common):
    """For every cycle after the first: the input and the previous level of each side's plate,
    and the reference that the code connects it to (vrefp, vrefn or vrefcm)."""
    cycles, previous = [], None
    for vd, code in table[1:]:
        inputs = {"p": common + vd / 2, "n": common - vd / 2}
        if code == 0:
            targets = {"p": "vrefcm", "n": "vrefcm"}
        else:
            targets = {"p": "vrefp", "n": "vrefn"} if code > 0 else {"p": "vrefn", "n": "vrefp"}
        # Track is held until the first cycle with load, so that plate starts on its input.
        before = previous or dict(inputs)
        cycles.append({side: (inputs[side], before[side], targets[side]) for side in inputs})
        previous = {side: levels[targets[side]] for side in inputs}
    return cycles


def least_squares(rows, values):
    """Solution of the normal equations of rows x = values, by Gaussian elimination."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] +
              [sum(row[i] * value for row, value in zip(rows, values))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise BenchError("the load run does not determine the load")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for index in range(size):
            if index != column:
                share = matrix[index][column] / matrix[column][column]
                matrix[index] = [a - share * b for a, b in zip(matrix[index], matrix[column])]
    return [matrix[index][size] / matrix[index][index] for index in range(size)]


def load_fit(charges, table, levels, common=make_stimulus.VCM):
    """Load capacitance, tracking residue and switch charges from the load block run.

    A plate that tracks vin from its previous level p starts at vin + a (p - vin), and going to a
    dirty reference V it takes C (V - vin) - C a (p - vin) + q over the cycle, where q is the
    switch charge of that reference. C, C a and the two q come from one least-squares fit. The
    clean window then takes C (V_clean - V_dirty) + q_clean, and VREFcm takes C (V - start) + q
    for each side in each window.
    """
    dirty = {"vrefp": levels["vrefp"] + LOAD_DIRTY_OFFSET["vrefp"],
             "vrefn": levels["vrefn"] + LOAD_DIRTY_OFFSET["vrefn"], "vrefcm": levels["vrefcm"]}
    history = plate_history(table, dirty | {"vrefp": levels["vrefp"], "vrefn": levels["vrefn"]}, common)
    rows, values = [], []
    for cycle, charge in zip(history, charges[1:]):
        for vin, before, target in cycle.values():
            if target == "vrefcm":
                continue
            column = "ipd" if target == "vrefp" else "ind"
            rows.append([dirty[target] - vin, -(before - vin), float(target == "vrefp"), float(target == "vrefn")])
            values.append(charge[f"{column}_dirty"] + charge[f"{column}_clean"])
    if len(rows) < 6 or not any(row[2] for row in rows) or not any(row[3] for row in rows):
        raise BenchError("the load run needs three cycles of each sign")
    solution = least_squares(rows, values)
    capacitance, residue_charge, switch_p, switch_n = solution
    misfit = math.sqrt(sum((sum(a * b for a, b in zip(row, solution)) - value) ** 2
                           for row, value in zip(rows, values)) / len(rows))
    if capacitance <= 0:
        raise BenchError(f"the load run gives a load of {capacitance * 1e15:.4g} fF")
    residue = residue_charge / capacitance
    if not -0.1 < residue < 0.9:
        raise BenchError(f"the load run gives a tracking residue of {residue:.3g}")

    clean = {"vrefp": [], "vrefn": []}
    common_charge = {"dirty": [], "clean": []}
    for cycle, charge in zip(history, charges[1:]):
        sides = list(cycle.values())
        if sides[0][2] == "vrefcm":
            starts = [vin + residue * (before - vin) for vin, before, _ in sides]
            pulled = sum(capacitance * (levels["vrefcm"] - start) for start in starts)
            common_charge["dirty"].append((charge["icm_dirty"] - pulled) / 2)
            common_charge["clean"].append(charge["icm_clean"] / 2)
            continue
        clean["vrefp"].append(charge["ipc_clean"] + capacitance * LOAD_DIRTY_OFFSET["vrefp"])
        clean["vrefn"].append(charge["inc_clean"] + capacitance * LOAD_DIRTY_OFFSET["vrefn"])
    if not common_charge["dirty"]:
        raise BenchError("the load run needs a cycle of code 0")
    mean = lambda numbers: sum(numbers) / len(numbers)
    return {
        "load_ff": capacitance * 1e15,
        "load_track_residue": residue,
        "load_misfit_fc": misfit * 1e15,
        "load_dirty_p_fc": switch_p * 1e15,
        "load_dirty_n_fc": switch_n * 1e15,
        "load_clean_p_fc": mean(clean["vrefp"]) * 1e15,
        "load_clean_n_fc": mean(clean["vrefn"]) * 1e15,
        "load_dirty_cm_fc": mean(common_charge["dirty"]) * 1e15,
        "load_clean_cm_fc": mean(common_charge["clean"]) * 1e15,
    }


def load_run(corner):
    (corner.folder / "load_stimulus.sp").write_text(load_stimulus(corner))
    body = (ROOT / "benches" / "model_load.sp").read_text()
    ngspice("load", deck_text(body, corner), corner, [])
    try:
        waves = okerep_figures.Waves(corner.folder / "load.data")
    except okerep_figures.BadData as error:
        raise BenchError(str(error)) from None
    return load_fit(load_charges(waves, corner.period, LOAD_CYCLES), LOAD_CYCLES, corner.levels)


# Comparator noise

FIRST_STAGE = ("xtail", "xins", "xinr", "xpres", "xprer")


def first_stage(netlist_text, cell):
    """The input pair, tail and di resets of a comparator, taken from the netlist that signoff wrote."""
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist holds no {cell}")
    devices = {}
    for line in match.group(0).split("\n"):
        words = line.split()
        if words and words[0].lower() in FIRST_STAGE:
            devices[words[0].lower()] = line.split("$")[0].split(";")[0].strip()
    missing = [name for name in FIRST_STAGE if name not in devices]
    if missing:
        raise BenchError(f"{cell} has no {', '.join(missing)}")
    return [devices[name] for name in FIRST_STAGE]


def noise_deck(corner):
    netlist_text = corner.netlist.read_text()
    vdd = corner.vdd
    lines = ["Input-referred noise of the comparators' first stage",
             f".include {corner.header}",
             "* KLU breaks .noise, so this deck alone runs the sparse solver.",
             ".option sparse"]
    for kind in ("nmos", "pmos"):
        lines += [f".subckt first_stage_{kind} gate_s gate_r di_s di_r eval evalb vdd vss",
                  *first_stage(netlist_text, f"comparator_{kind}"), f".ends first_stage_{kind}"]
    lines += ["vdd vdd 0 {vdd}", "veval eval 0 {vdd}", "vevalb evalb 0 0"]
    # The tail is on and the first-stage outputs are held halfway through their swing, where the
    # pair integrates; the output is the difference of the two drain currents.
    cases = {"nmos_vrefp": ("nmos", "vrefp", 0.75), "nmos_vrefcm": ("nmos", "vrefcm", 0.75),
             "pmos_vrefn": ("pmos", "vrefn", 0.25)}
    for case, (kind, level, share) in cases.items():
        lines += [f"vin_{case} gs_{case} 0 dc {{{level}}} ac 1",
                  f"vref_{case} gr_{case} 0 {{{level}}}",
                  f"vds_{case} ds_{case} 0 {share * vdd:.6g}",
                  f"vdr_{case} dr_{case} 0 {share * vdd:.6g}",
                  f"x_{case} gs_{case} gr_{case} ds_{case} dr_{case} eval evalb vdd 0 first_stage_{kind}",
                  f"hs_{case} out_{case} mid_{case} vds_{case} 1",
                  f"hr_{case} mid_{case} 0 vdr_{case} -1"]
    # Each noise analysis leaves a spectrum plot and then a plot of its totals.
    lines += [".control"]
    for index, case in enumerate(cases):
        lines += [f"noise v(out_{case}) vin_{case} dec 20 1e3 1e11",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{case}.data inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.6g}").replace("{vrefp}", f"{corner.levels['vrefp']:.6g}") \
        .replace("{vrefn}", f"{corner.levels['vrefn']:.6g}").replace("{vrefcm}", f"{corner.levels['vrefcm']:.6g}"), cases


def read_spectrum(path):
    points = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: expected 'frequency density'") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise BenchError(f"{path}:{number}: not a usable point")
        points.append((frequency, density))
    if len(points) < 10:
        raise BenchError(f"{path} holds {len(points)} points")
    return points


def integrated_noise(points, integration):
    """rms of the input-referred noise after a first stage that integrates for `integration` seconds,
    sigma^2 = integral of S(f) sinc^2(pi f T) df."""
    def weighted(frequency, density):
        x = math.pi * frequency * integration
        sinc = math.sin(x) / x if x else 1.0
        return density ** 2 * sinc ** 2
    total = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        total += (weighted(f0, d0) + weighted(f1, d1)) / 2 * (f1 - f0)
    return math.sqrt(total)


def noise_run(corner, comparator):
    text, cases = noise_deck(corner)
    ngspice("noise", text, corner, [])
    printed = (corner.folder / "noise.log").read_text(errors="replace").lower()
    if "using sparse" not in printed:
        raise BenchError(f"{corner.folder / 'noise.sp'} did not run the sparse solver")
    figures = {}
    for case, (kind, _, _) in cases.items():
        integration = comparator[f"integration_{kind}_ns"] * 1e-9
        if integration <= 0:
            raise BenchError(f"the {kind} integration time is {integration:.3g} s")
        figures[f"noise_{case}_uv"] = integrated_noise(read_spectrum(corner.folder / f"noise_{case}.data"), integration) * 1e6
    return figures


# Parameter file

def parameters(corner, packets, precharge, comparator, load, noise):
    load = {name: value for name, value in load.items() if name != "load_misfit_fc"}
    values = {"vdd": corner.vdd, "period_ns": corner.period * 1e9, "packet_ns": packets["packet_ns"], **load}
    for name in SLICES:
        case, kind = PACKET_CASE[name], COMPARATOR[name]
        values |= {
            f"target_v_{name}": corner.levels[REFERENCE[name]],
            f"reservoir_pf_{name}": precharge[f"reservoir_pf_{name}"],
            f"packet_below_fc_{name}": packets[f"packet_{case}_below_fc"],
            f"packet_above_fc_{name}": packets[f"packet_{case}_above_fc"],
            f"precharge_zero_ua_{name}": precharge[f"precharge_zero_ua_{name}"],
            f"precharge_target_ua_{name}": precharge[f"precharge_target_ua_{name}"],
            f"decision_ns_{name}": comparator[f"decision_{kind}_ns"],
            f"step_mv_{name}": comparator[f"step_{kind}_mv"],
            f"noise_uv_{name}": noise[f"noise_{NOISE_CASE[name]}_uv"],
            f"offset_mv_{name}": 0.0,
        }
    return values


def write_parameters(path, values, corner_name):
    lines = [f"# Okerep model parameters at {corner_name}, from the block runs of model/model_bench.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def block_runs(corner):
    comparator = comparator_run(corner)
    noise = noise_run(corner, comparator)
    load = load_run(corner)
    values = parameters(corner, packet_run(corner), precharge_run(corner), comparator, load, noise)
    path = corner.folder / "okerep_model.params"
    write_parameters(path, values, os.environ.get("SIGNOFF_CORNER", "?"))
    return path, noise | {"load_misfit_fc": load["load_misfit_fc"]}


# Model runs

def compile_model(folder):
    target = Path(folder) / "okerep_model.vvp"
    command = ["iverilog", "-g2012", "-s", "okerep_model_tb", "-o", str(target), *(str(ROOT / name) for name in MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def run_model(vvp, parameter_file, samples, cycles, extra=(), stimulus=STIMULUS):
    command = ["vvp", "-n", str(vvp), f"+parameters={parameter_file}", f"+stimulus={stimulus}", f"+samples={samples}",
               f"+cycles={cycles}", *extra]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"the model run failed: {text.strip()[-400:]}")
    return read_figures(text, ["null_end_ns", "ready_ns"], "the model run")


def read_samples(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 8 or int(words[0]) != len(rows):
            raise BenchError(f"{path}:{number}: expected 'cycle' and seven values for cycle {len(rows)}")
        try:
            values = [float(word) for word in words[1:6]]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} holds no cycle")
    return rows


def sample_time(cycle, period, start=START):
    return start + (cycle + SAMPLE) * period


def settle_error(rows, null_end, period, after=SETTLE_AFTER, count=MEAN_CYCLES, start=START):
    """Largest distance, in V, of a replica's mean over `count` cycles from `after` past the null's end to its
    mean over the last `count` cycles of the run."""
    first = next((cycle for cycle in range(len(rows)) if sample_time(cycle, period, start) >= null_end + after), None)
    if first is None or first + count > len(rows) - count:
        raise BenchError(f"the run ends before {after * 1e6:.0f} us after the null plus two means of {count} cycles")
    worst = 0.0
    for index in range(len(SLICES)):
        settled = sum(row[index] for row in rows[first:first + count]) / count
        final = sum(row[index] for row in rows[-count:]) / count
        worst = max(worst, abs(settled - final))
    return worst


def clean_ripple(rows, first, count):
    """rms about its mean of VREFP clean minus VREFN clean over `count` cycles from `first`, in V."""
    if first < 0 or count < 2 or first + count > len(rows):
        raise BenchError(f"cycles {first} to {first + count - 1} are not all in the run of {len(rows)}")
    return okerep_figures.rms_about_mean([row[1] - row[3] for row in rows[first:first + count]])


def model_bench(corner):
    parameter_file, extra = block_runs(corner)
    vvp = compile_model(corner.folder)
    figures = {}

    # start-up from 0 V
    cycles = math.ceil((1e-6 + STARTUP_RUN) / corner.period)
    samples = corner.folder / "startup.samples"
    events = run_model(vvp, parameter_file, samples, cycles)
    if events["null_end_ns"] <= 0:
        raise BenchError("the null never ended in the model")
    null_end = events["null_end_ns"] * 1e-9
    figures["settle_error_mv"] = settle_error(read_samples(samples), null_end, corner.period) * 1e3
    if events["ready_ns"] > 0:
        figures["ready_us"] = (events["ready_ns"] * 1e-9 - null_end) * 1e6
    else:
        print("model_bench: ready never rose in the model's start-up", file=sys.stderr)

    # noisy regulation
    samples = corner.folder / "noisy.samples"
    run_model(vvp, parameter_file, samples, NOISY_WARMUP + NOISY_CYCLES, ["+at_target", "+noise", f"+seed={NOISE_SEED}"])
    figures["noisy_ripple_uv"] = clean_ripple(read_samples(samples), NOISY_WARMUP, NOISY_CYCLES) * 1e6
    for case in sorted(set(NOISE_CASE.values())):
        figures[f"noise_{case}_uv"] = extra[f"noise_{case}_uv"]
    figures["load_misfit_fc"] = extra["load_misfit_fc"]
    return figures


def agreement_bench(corner, first=34, count=96):
    parameter_file, _ = block_runs(corner)
    vvp = compile_model(corner.folder)
    samples = corner.folder / "agreement.samples"
    stimulus_cycles = make_stimulus.PROFILES["regulation"][0][0][0]
    run_model(vvp, parameter_file, samples, stimulus_cycles, ["+at_target"])
    model = clean_ripple(read_samples(samples), first, count)

    body = (ROOT / "benches" / "regulation.sp").read_text()
    ngspice("regulation", deck_text(body, corner), corner, [])
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "okerep_figures.py"), "regulation",
                             "--folder", str(corner.folder), "--first", str(first), "--count", str(count)],
                            capture_output=True, text=True, cwd=ROOT, check=False)
    if result.returncode != 0:
        raise BenchError(f"okerep_figures.py failed: {result.stderr.strip()}")
    transistor = read_figures(result.stdout, ["clean_ripple_uv"], "okerep_figures.py")["clean_ripple_uv"] * 1e-6
    if transistor <= 0:
        raise BenchError("the transistor ripple is zero")
    return {"model_ripple_uv": model * 1e6, "transistor_ripple_uv": transistor * 1e6,
            "ripple_error_pct": abs(model - transistor) / transistor * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "agreement"))
    arguments = parser.parse_args(argv)
    try:
        corner = Corner()
        figures = model_bench(corner) if arguments.bench == "model" else agreement_bench(corner)
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
