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

These figures come from one run of `.ci/run` on a clean clone of commit e6f9574 (2026-12-21),
on the schematic with estimated wire loads, except where a row names the real-number model.
Every whole-circuit run ended without an ngspice error.

| Figure | From | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Clean error, worst of VREFP, VREFN clean and VREFcm (mV) | schematic | 0.60 | 0.37 | 0.56 | 0.58 | 3 |
| Clean differential ripple (uV rms) | schematic | 168 | 158 | 160 | 179 | 300 |
| Mean error of the clean replicas (mV) | schematic | 0.08 | 0.05 | 0.09 | 0.09 | 2 |
| Dirty error at the switch to clean (mV) | schematic | 3.9 | 6.1 | 4.0 | 3.4 | 40 |
| Packet-cell capacitor plates beyond the rails, regulation (mV) | schematic | 128 | 131 | 126 | 249 | 300 |
| Start-up crossing after the null (us) | schematic | 1.00 | 1.52 | 1.60 | 0.64 | 3 |
| Start-up overshoot (mV) | schematic | 16 | 10 | 13 | 24 | 150 |
| Packet-cell capacitor plates beyond the rails, start-up (mV) | schematic | 129 | 130 | 126 | 238 | 300 |
| Power at 40 MS/s (uW) | schematic | 386 | | | | 600 |
| Comparator resolve, 1 mV (ns) | schematic | | 4.20 | 4.30 | | 8 |
| Residual offset after the null, worst of 16 samples (mV) | schematic | 1.58 | 1.49 | 1.57 | | 2 |
| Settling 40 us after the null, 32-cycle means (mV) | model | 0.70 | 0.84 | 0.26 | 1.22 | 3 |
| Ready after the null (us) | model | 1.85 | 2.10 | 2.35 | 3.90 | 6 |
| Clean ripple, model against transistors (%) | model | 10.2 | | | | 25 |

The residual offsets come from the null bench with its search at reltol=1e-5, which came after
that run (`signoff sim` at tt, ss_cold and ss_hot, 16 samples each, commit 05326c7). The full
table is in [doc/results.md](doc/results.md), every comparator's offset before and after the
null in [doc/offsets.md](doc/offsets.md), the minutes of each bench's runs in
[doc/cpu.md](doc/cpu.md), and [doc/datasheet.md](doc/datasheet.md) describes the design.

The comparators were simplified for this run to 119 (comparator_nmos) and 117 (comparator_pmos)
transistors from 214 and 212: the trim DAC's plates now move between two rails that are static
within a cycle, and there are no coarse and fine windows. Every comparator row is met at every
corner: trim steps of 2.79 to 2.88 mV with at least 42.3 mV of range, a code-16 trip within
0.06 mV, 0.05 mV of supply shift, 0.02 uA from the input references, a kick difference of
0.087 mV at most over codes 8 to 24, and no decision reversal on the ramp or after ready at a
tie. The null now steps at reltol=1e-4 around every decision. Its own samples (the null run of
commit 05326c7) give the offset sigma before the null: 3.3 mV (tt) and 3.8 mV (ss_cold) for
comparator_nmos and 7.5 and 7.3 mV for comparator_pmos, against 8 mV, and 8.2 mV for
comparator_pmos at ss_hot, where no row judges it. The controller's bench and reset test pass,
and its stock OpenROAD flow has no violation and 0.67 ns (slow) and 0.19 ns (fast) of slack.

`signoff/okerep.toml` took 3714 s and 403.9 CPU minutes, and the whole `.ci/run` 63.6 minutes on
eight cores with 407.4 CPU minutes in signoff. Each ngspice run has one thread, and these are the
minutes of each bench's runs in that run ([doc/cpu.md](doc/cpu.md), from the run folders' file
times):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| null | 48 | 2.0 to 3.4 | 134.8 |
| regulation | 4 | 19.2 to 25.0 | 90.0 |
| startup | 4 | 15.1 to 19.3 | 71.0 |
| agreement | 1 | 29.2 | 29.2 |
| kickback | 4 | 3.8 to 4.9 | 16.8 |
| rates | 1 | 13.5 | 13.5 |
| trim | 4 | 2.8 to 3.5 | 12.7 |
| model | 4 | 1.8 to 1.9 | 7.3 |
| tie, refcurrent, flow, supply, ramp, pairs, resolve, packet, switches, precharge, logic | 30 | 0.0 to 3.7 | 20.7 |

The residual search at reltol=1e-5, which came after that run, adds about a fifth to a null
sample. What is open, with its figures, is in
`signoff/pending`:

- In that run ss_cold sample 16 of the null gave no residual figure, because two search
  decisions of its vrefcm comparator, at its trip, crossed by 22 uV. The search now runs at
  reltol=1e-5, and all 48 samples give 0.76 to 1.58 mV with no crossing (commit 05326c7). This
  change has not had a whole CI run.
- CPU: 407.4 CPU minutes against the budget of 400 (the goal is 200).
- At the crossed corners (outside CI, doc/crossed_corners.md) the static-rail comparators keep
  every trim and resolve row, but comparator_pmos has 89.4 mV of pair overdrive at sf, 1.62 V,
  -40 C against 100 mV. The resolve decks there needed finer source steps for their operating
  point, a change that leaves the locked corners' figures as they were.
- The drawn slice and two of the four planted faults (both come with the layout) are not built
  yet. The other two, the controller's majority vote and the packet polarity that the model's
  settling row catches, are caught in CI.

## Use

The main regulation bench at the typical corner:

    make regulation

The project's tests (figure measurements, stimulus, controller gates against the RTL, controller
logic):

    make test

The comparator offsets with mismatch, 16 fixed-seed samples at one corner, as CI runs them at
tt, ss_cold and ss_hot:

    make null CORNER=ss_cold

The controller's sign-off benches, as signoff runs them (the flow took 3.7 minutes on two cores in
the CI run of e6f9574):

    make logic-bench
    make flow

The real-number model at one corner (its block decks, start-up from 0 V and noisy run, 1.8 to
1.9 minutes a corner), and its agreement with one transistor regulation run at tt (29.2 minutes),
both in the CI run of e6f9574:

    make model CORNER=ff_cold
    make agreement

The regulation bench with mismatch, four fixed-seed samples at ss_cold that each null
themselves, at reltol=1e-4 (results in [doc/regulation_mismatch.md](doc/regulation_mismatch.md)),
and the comparator offsets of eight copies of each type a sample, both outside CI:

    make regulation-mismatch
    make offset-mc CORNER=ss_cold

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
saves a quarter of the device evaluations. A mismatched comparator needs reltol=1e-4 near its
decision, so the null bench steps at 1e-4 from 1 ns before each clock edge to 10 ns after it and
through its residual search (doc/design_notes.md, "Simulator settings for comparator decisions"
and "Simulation cost").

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
