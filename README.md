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

These figures come from one run of `.ci/run` on a clean clone of commit 6cd2709 (2026-12-20), on
the schematic with estimated wire loads. At tt the regulation rows were judged by signoff and met.
The runs at the other corners were voided by co-simulation errors (see below), so their figures
were read from the same runs' waveforms with `measure/okerep_figures.py` and are not signed off.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Clean error, worst of VREFP, VREFN clean and VREFcm (mV) | 1.15 | 0.40 | 0.72 | 1.56 | 3 |
| Clean differential ripple (uV rms) | 179 | 150 | 146 | 171 | 300 |
| Mean error of the clean replicas (mV) | 0.92 | 0.09 | 0.53 | 1.34 | 2 |
| Dirty error at the switch to clean (mV) | 4.4 | 6.6 | 4.2 | 4.4 | 40 |
| Packet-cell nodes beyond the rails, regulation (mV) | 128 | 131 | 125 | 146 | 300 |
| Power at 40 MS/s (uW) | 251 | | | | 600 |
| Start-up crossing after the null (us) | 1.01 | 1.53 | 1.61 | 0.65 | 3 |
| Start-up overshoot (mV) | 20 | 11 | 7 | 27 | 150 |

The full table of that run is in [doc/results.md](doc/results.md), and
[doc/datasheet.md](doc/datasheet.md) describes the design. Two things keep rows open. First,
in that run ngspice logged a time reversal when it rejected a step after the controller, then
co-simulated in Icarus, had moved on, and that voided the run. The controller now runs in
ngspice as XSPICE gates synthesised from the RTL, which step back with the analog solution,
and the voided rows wait for the next CI run. Second, the start-up deck waits for `ready`,
which comes after 3.5 us.
`signoff/pending` lists every open row and every part that is not built yet: the real-number
model, the controller's flow and bench, the drawn slice, the planted faults, and the comparator
offsets with mismatch, which run outside CI (`make null`).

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
| doc/ | datasheet, design notes and the design review |
| signoff/ | the configuration, the locked limits and the open list |
