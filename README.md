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

@@RESULTS@@

## Use

The main regulation bench at the typical corner:

    make regulation

The project's tests (figure measurements, stimulus, controller logic):

    make test

`make all` builds what the benches need (the controller image that ngspice co-simulates, and a
check that the generated stimulus is current). CI runs `.ci/run`, which builds, runs
`signoff run signoff/okerep.toml` whole, prints `signoff/pending` and runs `make test`.

## Sign-off

The project needs the `signoff` tool on the PATH, with ngspice 45 (built with XSPICE and
d_cosim), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `signoff run` judges every row
of `signoff/okerep.toml`, which includes the locked limits in `signoff/okerep.limits.toml`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the open list, `signoff/pending`, which also names every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `okerep.sp` |
| rtl/ | the offset-null controller and its d_cosim wrapper |
| benches/ | ngspice decks run by signoff |
| measure/ | figures computed from the decks' waveforms |
| tests/ | tests of the measurement, the stimulus and the controller; `tests/cases/` holds the generated MDAC stimulus |
| doc/ | datasheet, design notes and the design review |
| signoff/ | the configuration, the locked limits and the open list |
