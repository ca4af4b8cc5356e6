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

These figures come from one run of `.ci/run` on a clean clone of commit d4b3db8 (2026-12-20,
57 minutes for `signoff run signoff/okerep.toml` on eight cores), on the schematic with
estimated wire loads. Every whole-circuit run ended without an ngspice error, and signoff judged
each of these rows met at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Clean error, worst of VREFP, VREFN clean and VREFcm (mV) | 0.99 | 0.55 | 0.83 | 0.98 | 3 |
| Clean differential ripple (uV rms) | 168 | 146 | 134 | 192 | 300 |
| Mean error of the clean replicas (mV) | 0.72 | 0.38 | 0.65 | 0.76 | 2 |
| Dirty error at the switch to clean (mV) | 4.4 | 5.0 | 4.3 | 4.5 | 40 |
| Packet-cell nodes beyond the rails, regulation (mV) | 128 | 131 | 125 | 246 | 300 |
| Start-up crossing after the null (us) | 1.00 | 1.52 | 1.60 | 0.64 | 3 |
| Start-up overshoot (mV) | 11 | 15 | 9 | 30 | 150 |
| Packet-cell nodes beyond the rails, start-up (mV) | 128 | 132 | 124 | 234 | 300 |
| Power at 40 MS/s (uW) | 300 | | | | 600 |
| Comparator resolve, 1 mV (ns) | | 3.12 | 3.30 | | 8 |

The power ratio between 40 and 4 MS/s is 9.4 (stretch row, at least 8). The full table is in
[doc/results.md](doc/results.md), every comparator's offset before and after the null in
[doc/offsets.md](doc/offsets.md), and [doc/datasheet.md](doc/datasheet.md) describes the design.

What is open, with its figures, is in `signoff/pending`. The comparator offset is the main
one: comparator_pmos is still the first cut, with about 35 mV of offset sigma, so in the null
bench it often ends at a code of 0 or 31 and its residual lies beyond the 2.2 mV ramp, and
comparator_nmos keeps residuals up to about 2.5 mV (`offset_after_null`, 48 samples at tt,
ss_cold and ss_hot). The trim DAC draws 13 to 17 uA from the input references at the ends of
its code (`reference_current`), the kick difference between the comparator inputs is about
1.2 mV (`kickback_difference`) and the code-16 trip is 0.5 to 0.6 mV from zero
(`trip_code16`). Since comparator_nmos was resized, the trim bench finds no code-0 or code-31
trip inside its search window at ff_cold, so the four trim rows, met before at every corner,
have no figure there (they hold at tt, ss_cold and ss_hot). The real-number model, the
controller's bench and flow, the drawn slice and the planted faults are not built yet.

CPU: that run took 407 CPU minutes for `signoff/okerep.toml` and 411 in all, over the budget of
400 (the goal is 200). The whole-circuit runs take 16 to 26 CPU minutes each and a null sample
2 to 3, and the cost lies in the comparators' decisions near their trip, which need trtol=1
(doc/design_notes.md, "Simulation cost").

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
