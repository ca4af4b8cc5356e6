# Okerep

Okerep is a fully dynamic split-reference buffer for the 40 MS/s pipelined ADC of a radio
receiver, on SKY130. It holds VREFP at 1.25 V, VREFN at 0.55 V and VREFcm at 0.9 V for the
MDAC sub-DAC. Each of VREFP and VREFN has a dirty replica that slews the sub-DAC at the start
of amplification and a clean replica that settles it at the end, and VREFcm has a single clean
replica. Every replica is a discrete-time loop: once a cycle a double-tail comparator samples
the replica's reservoir against the input reference, and a charge-pump cell moves at most one
packet in or out. Nothing draws static current, so the power follows the clock. A small
controller nulls the five comparators' offsets at start-up and then releases the loops.

```
 vref*_in ──┬──────────────────────────────┐            clk ─► phase_generator ─► prepare, connect, kick
            │                              ▼                          ▲
            │   reservoir ◄── packet cell ◄── comparator + trim DAC ──┘ ready, above
            │       ▲  ▲                              ▲ trim, null
            │       │  └── precharge (res_high_po) ◄──┤ arm
            │       ▼                                 │
 amp, fine, up, down ─► load_select ─► dac_p, dac_n   okerep_control (SystemVerilog)
```

| Slice | Target | Comparator | Packet cell | Reservoir |
|---|---|---|---|---|
| vrefp_dirty | 1.25 V | comparator_nmos | packet_source (100 fF) | 50 pF |
| vrefp_clean | 1.25 V | comparator_nmos | packet_cell (10 fF / 12.5 fF) | 200 pF |
| vrefn_dirty | 0.55 V | comparator_pmos | packet_sink (100 fF) | 50 pF |
| vrefn_clean | 0.55 V | comparator_pmos | packet_cell | 200 pF |
| vrefcm | 0.90 V | comparator_nmos | packet_cell | 100 pF |

## Results

These figures come from one run of `.ci/run` on a clean clone of commit b726428 (2026-12-20,
80 minutes for `signoff run signoff/okerep.toml` on eight cores), on the schematic with
estimated wire loads. Every whole-circuit run ended without an ngspice error.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Clean error, worst of VREFP, VREFN clean and VREFcm (mV) | 0.57 | 0.38 | 0.69 | 0.68 | 3 |
| Clean differential ripple (uV rms) | 175 | 144 | 146 | 156 | 300 |
| Mean error of the clean replicas (mV) | 0.22 | 0.18 | 0.29 | 0.17 | 2 |
| Dirty error at the switch to clean (mV) | 3.7 | 5.4 | 3.7 | 3.5 | 40 |
| Packet-cell nodes beyond the rails, regulation (mV) | 128 | **798** | 125 | 249 | 300 |
| Start-up crossing after the null (us) | 1.00 | 1.52 | 1.60 | 0.64 | 3 |
| Start-up overshoot (mV) | 11 | 12 | 11 | 30 | 150 |
| Packet-cell nodes beyond the rails, start-up (mV) | 129 | 131 | 125 | 241 | 300 |
| Power at 40 MS/s (uW) | 362 | | | | 600 |
| Comparator resolve, 1 mV (ns) | | 3.35 | 3.58 | | 8 |

In that run the start-up figure script rejected the tt run, because VREFP dirty, which now also
feeds the trim DAC's coarse rail, regulates with a sawtooth of a few mV whose highest tooth came
in the last 100 ns. The script now tells such a tooth from a reservoir that still rises, and the
tt start-up figures above are its output on that run's waveforms. `signoff sim
signoff/okerep.toml startup --corner tt` on commit ec44b2f gives the same figures, and its three
start-up rows are met. The power ratio between 40 and
4 MS/s is 9.5 (stretch row, at least 8). The full table is in [doc/results.md](doc/results.md),
every comparator's offset before and after the null in [doc/offsets.md](doc/offsets.md), and
[doc/datasheet.md](doc/datasheet.md) describes the design.

The comparator rows of that run: offset sigma 5.1 and 7.6 mV for comparator_nmos and 6.1 and
6.2 mV for comparator_pmos at tt and ss_cold (mean of four samples of eight copies, limit 8 mV),
trim steps of 2.89 to 2.95 mV with at least 43.6 mV of range at every corner, a code-16 trip of
at most 0.10 mV, a move of 0.05 mV between 1.62 and 1.98 V at tt, and no decision reversal on
the nominal ramp.

What is open, with its figures, is in `signoff/pending`:

- At ss_cold a near-metastable comparator_pmos decision came 9.5 ns after the edge, and above
  flipped during the packet that ready had started, which drove a floating plate to -0.80 V.
  ready must follow the hold latch instead of racing it.
- After the null, 23 of the 48 mismatch samples hold every comparator within 2 mV. In 19 samples
  a comparator lies beyond the 2.2 mV residual ramp (20 of 23 times comparator_nmos at VREFP),
  with a negative bias from the kick difference (0.33 to 0.68 mV) that the null cannot see
  (`offset_after_null`).
- Some comparator_nmos mismatch copies reverse a decision after their first above in 4 of the 8
  offset samples (`ramp_reversals_mc_nmos`).
- The trim DAC now takes its plate charge from the dirty reservoirs, which brings the draw on the
  input references from 13 to 17 uA down to 0.38 to 0.79 uA, but 1.09 uA at ff_cold
  (`reference_current`).
- The real-number model, the controller's bench and flow, the drawn slice and the planted faults
  are not built yet.

CPU: that run took 615 CPU minutes for `signoff/okerep.toml` and 619 in all, over the budget of
400 (the goal is 200). The coarse-rail DAC made every comparator 81 transistors larger, and the
whole-circuit runs (about 35 CPU minutes for regulation and 30 for start-up) and the null
samples (about 4.5 each) grew by about 70%. The held-input trim search cut the four trim runs
from about 100 to about 30 CPU minutes (doc/design_notes.md, "Simulation cost").

## Use

The main regulation bench at the typical corner:

    make regulation

The project's tests (figure measurements, stimulus, controller gates against the RTL, controller
logic):

    make test

The comparator offsets with mismatch, 16 fixed-seed samples at one corner, as CI runs them at
tt, ss_cold and ss_hot:

    make null CORNER=ss_cold

The block benches at the crossed corners, outside CI (results in
[doc/crossed_corners.md](doc/crossed_corners.md)):

    make crossed

`make all` builds what the benches need (the controller's gate netlist, and a check that the
generated stimulus is current). Yosys synthesises `rtl/okerep_control.sv` to simple gates and
flops (`rtl/okerep_control.ys`), and `rtl/write_xspice.py` writes them as XSPICE primitives to
`build/okerep_control_gates.sp`, which `cells/controller.sp` includes; `make gates` builds it
alone. No bench co-simulates the RTL, because d_cosim cannot step back with a rejected analog
step. `make test` checks the gate netlist against the RTL cycle by cycle
(`tests/test_control_gates.py`).

Every bench runs at `reltol=1e-3 trtol=1 bypass=1 klu` with a 1 ns largest step. trtol=1 is the
cheapest setting under which each comparator's trip converges within 0.1 mV, and bypass=1 saves
a quarter of the device evaluations (doc/design_notes.md, "Simulator settings for comparator
decisions" and "Simulation cost").

## Sign-off

The project needs the `signoff` tool on the PATH, with ngspice 45 (built with XSPICE),
Yosys with read_slang, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
open list, `signoff/pending`, which also names every part not built yet.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/okerep.toml | models | every locked row of the whole circuit (signoff/okerep.limits.toml) and the project's own block rows |
| signoff/comparator_nmos.toml, signoff/comparator_pmos.toml | analog | comparator_resolve of each comparator alone |
| signoff/packet_cell.toml | analog | packet_nodes of packet_cell alone |
| signoff/phase_generator.toml | analog | phase_order of phase_generator driving packet_cell |

The four blocks are not drawn yet (`layout = ""`), so their rows are judged on the schematic
and stay open. CI runs `.ci/run`, which installs its packages, builds, runs `signoff run` on
each configuration, prints the wall time and CPU minutes of each run and their total, prints
`signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `okerep.sp` |
| rtl/ | the offset-null controller, its Yosys script and the writer of its XSPICE gate netlist |
| benches/ | ngspice decks run by signoff |
| measure/ | figures computed from the decks' waveforms |
| tests/ | tests of the measurement, the stimulus and the controller; `tests/cases/` holds the generated MDAC stimulus |
| doc/ | datasheet, design notes, the design review, the crossed corners, and the results and offset tables with their generators |
| signoff/ | the configuration, the locked limits and the open list |
