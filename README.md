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

These figures come from one run of `.ci/run` on a clean clone of commit 68dec27 (2026-12-21),
on the schematic with estimated wire loads. Every whole-circuit run ended without an ngspice
error.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Clean error, worst of VREFP, VREFN clean and VREFcm (mV) | 0.63 | 0.39 | 0.62 | 0.65 | 3 |
| Clean differential ripple (uV rms) | 168 | 144 | 139 | 168 | 300 |
| Mean error of the clean replicas (mV) | 0.11 | 0.04 | 0.11 | 0.14 | 2 |
| Dirty error at the switch to clean (mV) | 3.7 | 5.2 | 3.6 | 3.6 | 40 |
| Packet-cell nodes beyond the rails, regulation (mV) | 128 | 130 | 124 | 248 | 300 |
| Start-up crossing after the null (us) | 1.00 | 1.52 | 1.60 | 0.64 | 3 |
| Start-up overshoot (mV) | 12 | 16 | 13 | 30 | 150 |
| Packet-cell nodes beyond the rails, start-up (mV) | 129 | 129 | 127 | 245 | 300 |
| Power at 40 MS/s (uW) | 442 | | | | 600 |
| Comparator resolve, 1 mV (ns) | | 4.27 | 4.40 | | 8 |

The full table is in [doc/results.md](doc/results.md), every comparator's offset before and
after the null in [doc/offsets.md](doc/offsets.md), and [doc/datasheet.md](doc/datasheet.md)
describes the design.

The comparator rows of that run: the input references carry 0.52 uA at most (ff_cold), the trim
steps are 2.83 to 2.92 mV with at least 42.2 mV of range and a code-16 trip within 0.07 mV at
every corner, the trip moves 0.05 mV between 1.62 and 1.98 V, no decision reverses on the nominal
ramp or in the mismatch searches, and above never moves after ready at a tie (`tie`, bisected
to within 1 uV of the trip at every corner). The offset sigma without trim is 4.1 mV (tt) and
5.0 mV (ss_cold) for comparator_nmos, since its di resets grew to 8 x 0.6 um, and 7.6 and 7.7 mV
for comparator_pmos, against the 8 mV row (mean of four samples of eight copies, at reltol=1e-4).
The kick difference had no figure at ff_cold in that run. Its deck now holds each reservoir on
its hold until 50 ns, and gives 0.017 to 0.046 mV at the four corners (`signoff sim`, commit
97a57dd).

What is open, with its figures, is in `signoff/pending`:

- The null itself runs at reltol=1e-3, where a mismatched comparator_nmos decides 1 to 6.5 mV off
  its converged threshold, so it can end a code or more away from the one a converged run picks.
  The residual search after it runs at reltol=1e-4. In that run 47 of the 48 samples gave a
  figure, 0.34 to 3.90 mV, and 8 of them lie above 2 mV, 7 of those on a comparator_nmos. A null
  at reltol=1e-4 throughout costs 6.3 to 7.5 CPU minutes a sample against 3.9.
- That run ended SIGNOFF FAIL on the kick difference at ff_cold, mended since, besides the open
  rows. The tie deck, whose fallback operating point ran for 17 minutes at ff_cold in that run,
  now bounds it as the trim deck does. Neither change has had a whole CI run.
- CPU: `signoff/okerep.toml` took 634.3 CPU minutes and 83 minutes on eight cores, against the
  budget of 400 (the goal is 200). The regulation and start-up runs are now the largest part.
- The real-number model (model/okerep_model.sv) and its two benches, `model` and `agreement`,
  and the controller's bench, reset test and flow came after that run; their figures from single
  runs are in doc/design_notes.md. The drawn slice and two of the four planted faults are not
  built yet.

## Use

The main regulation bench at the typical corner:

    make regulation

The project's tests (figure measurements, stimulus, controller gates against the RTL, controller
logic):

    make test

The comparator offsets with mismatch, 16 fixed-seed samples at one corner, as CI runs them at
tt, ss_cold and ss_hot:

    make null CORNER=ss_cold

The controller's sign-off benches, as signoff runs them (the flow takes about four minutes on two
cores):

    make logic-bench
    make flow

The real-number model at one corner (its block decks, start-up from 0 V and noisy run, about
2.5 CPU minutes), and its agreement with one transistor regulation run at tt (about 35 CPU
minutes):

    make model CORNER=ff_cold
    make agreement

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
cheapest setting under which a nominal comparator's trip converges within 0.1 mV, and bypass=1
saves a quarter of the device evaluations. A mismatched comparator_nmos needs reltol=1e-4, which
offset_mc uses throughout and the null bench uses for its residual search (doc/design_notes.md,
"Simulator settings for comparator decisions" and "Simulation cost").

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
| measure/ | figures computed from the decks' waveforms, and the controller's Icarus bench runner |
| flow/ | the controller's stock OpenROAD flow: its configuration, SDC, script and report parser |
| model/ | the real-number model of the five slices, its testbench around the controller, and the script of the model and agreement benches |
| tests/ | tests of the measurement, the stimulus, the controller and the model; `tests/cases/` holds the generated MDAC stimulus, `tests/faults/` the planted faults |
| doc/ | datasheet, design notes, the design review, the crossed corners, and the results and offset tables with their generators |
| signoff/ | the configuration, the locked limits and the open list |
