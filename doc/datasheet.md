# Okerep datasheet

Okerep buffers VREFP, VREFN and VREFcm for the MDAC sub-DAC of a 40 MS/s pipelined ADC. The
input references only set the targets: the sub-DAC charge comes from on-chip MIM reservoirs that
five discrete-time loops keep topped up. VREFP and VREFN each have a dirty replica, which drives
the sub-DAC during the first part of amplification (the dirty window), and a clean replica,
which takes over for the rest (the clean window), so the clean reservoirs only see the small
residue that the dirty replica leaves. VREFcm has one clean replica.

## How a loop works

At every rising clock edge a double-tail comparator samples its reservoir against the input
reference, with its own offset trimmed out. Its decision (`above`) goes to a phase generator,
which runs one packet through the slice's charge-pump cell while the MDAC tracks:

1. prepare opens, connect joins the cell's top plate to the reservoir;
2. kick moves the bottom plate by VDD, so the cell pumps C_P(2VDD - VREF) in or C_M(VDD + VREF) out;
3. connect opens, prepare clamps the top plate again, and kick returns.

A decision that comes after the clock has fallen skips the cycle, so the reservoirs are quiet
when the MDAC uses them. The dirty loops move charge one way only (VREFP sources, VREFN sinks),
because the MDAC always pulls from VREFP and pushes into VREFN. The clean loops move a packet
either way and dither by about half a packet.

| Slice | Target | Packet | Reservoir | Precharge |
|---|---|---|---|---|
| vrefp_dirty | 1.25 V | packet_source, 100 fF | 50 pF | 16 kOhm |
| vrefp_clean | 1.25 V | packet_cell, 10 fF up, 12.5 fF down | 200 pF | 4 kOhm |
| vrefn_dirty | 0.55 V | packet_sink, 100 fF | 50 pF | 40 kOhm |
| vrefn_clean | 0.55 V | packet_cell | 200 pF | 10 kOhm |
| vrefcm | 0.90 V | packet_cell | 100 pF | 12.5 kOhm |

C_P and C_M of the clean cell differ on purpose. At tt, VDD equals VREFP plus VREFN, and equal
capacitors would make the VREFP and VREFN loops move equal packets and lock in step.

## Start-up sequence

Reset holds `nulling` high, with no clock needed, so every precharge latch is clear. After reset
the controller runs the five offset searches side by side, 16 cycles of three votes per bit.
It then takes one decision per slice with the trim eight steps (about 22 mV) lower, arms the
precharge of every slice that reads below, and releases the loops. Each precharge switch opens
on its slice's first `above`. `ready` comes once every slice has read above, and every clean
slice has also read below after that, so it is never reported during the clean overshoot.

| Step | At 40 MS/s, from 0 V | From |
|---|---|---|
| Null, after reset falls | 16 falling edges, 0.38 us | controller |
| Arming decision and release | 1 cycle | controller |
| Each reservoir crosses its target | 0.64 to 1.60 us after the null | start-up bench, transistors (CI run of 68dec27) |
| Overshoot past the target, reservoirs from 0 V with the supply already up | 12 to 30 mV | start-up bench, transistors (CI run of 68dec27) |
| `ready` | 1.85 to 3.90 us after the null | model bench, four corners (commit b8b6f58) |

**`ready` comes at most 6 us after the null ends.** The model gives 1.85 us at tt, 2.10 us at
ss_cold, 2.35 us at ss_hot and 3.90 us at ff_cold, where the precharge is fastest and the
clean overshoot takes longest to walk back, and the 6 us limit leaves 2.1 us over the worst
corner. The transistor start-up bench ends once every reservoir has crossed and peaked, so the
ready time comes from the model alone, whose packets, precharge currents and comparator timing
are taken from block runs at each corner. The project's row `model_ready` holds it.

The clock must stay at 40 MS/s until `ready`. Precharge is stopped by a decision per cycle, so
a slower clock during start-up lets the reservoirs overshoot by hundreds of mV. After `ready`
the clock may slow down, and the power follows it.

## Interface

| Port | Direction | Function |
|---|---|---|
| clk | in | sample clock; the rising edge starts MDAC track and the comparator decisions |
| amp, fine | in | dirty and clean windows of the sub-DAC, never overlapping |
| up_p, down_p, up_n, down_n | in | sub-DAC codes of each side (up selects VREFP, down VREFN, neither VREFcm) |
| dac_p, dac_n | out | sub-DAC bottom-plate nodes |
| vrefp_in, vrefn_in, vrefcm_in | in | input references (the trim DAC settles its plates on vrefn_in and vrefp_in, and takes the bulk of their charge from vrefn_dirty and vrefp_dirty) |
| nulling, run, arm0..4, trim0_4..trim4_0 | in | from okerep_control |
| above0..4 | out | to okerep_control |
| vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm | out | the five reservoirs |

okerep_control (rtl/okerep_control.sv) runs on the falling clock edge:

| Signal | Function |
|---|---|
| reset | asynchronous, active high; holds nulling high and the trims at 16 |
| above[4:0] | decisions, slice order vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm |
| nulling | high from reset to the end of the search |
| trim[slice][4:0] | threshold code, level (k - 16) steps of 2.83 to 2.92 mV over the four corners (trim bench, CI run of 68dec27) |
| arm[4:0] | one-cycle pulse that sets a slice's precharge latch |
| run | releases the loops |
| ready | start-up done, held until reset |

## Results

The figures of every row, with the run that made them, are in [results.md](results.md), and
the README sums them up. The curves below are the tt regulation and start-up runs of the CI run
of commit 68dec27, drawn by `doc/make_plots.py`, with the comparators of that commit.

![Clean replicas at tt](regulation_tt.png)

![Start-up from 0 V at tt](startup_tt.png)

## Comparator offsets

Each comparator samples its inputs onto MIM gate capacitors, and a 5-bit MIM threshold DAC
shifts the sense gate by (k - 16) steps of 2.79 to 2.88 mV over the four corners (trim bench,
commit 9adeb5e). At start-up the controller shorts each comparator's inputs to its reference and
runs a successive-approximation search with three votes per bit, with the threshold lowered by
half a step, so a comparator without mismatch keeps code 16 and the residual is at most half a
step.

In regulation the plates take all their charge from two static rails on VREFP dirty and VREFN
dirty, so the step there follows the dirty references, and while nulling the rails move to
vrefp_in and vrefn_in. A comparator nulled to a code k away from 16 therefore moves its
threshold by (k - 16) times the step times the relative error of the dirty difference, about
0.4 mV at the ends of the code for a 5.3 mV dirty error. The input references carry 0.017 to
0.023 uA, and the kick difference between the two inputs is 0.087 mV at most, judged at codes 8,
12, 16, 20 and 24. The ref-side dummy plates rest behind switches that match the sense plates at
code 16, which holds the code-16 trip within 0.06 mV at every corner (`trim`, `refcurrent` and
`kickback` at the four corners, commit 9adeb5e).

The null bench (five comparators as in the slices, with the controller) gives the offsets before
and after the null of 48 fixed-seed mismatch samples, 16 at each of tt, ss_cold and ss_hot
(`signoff sim` of the null bench on commit 05326c7, every decision of the null at reltol=1e-4
and the residual search at 1e-5). Before the null the offsets are worked out from the searched
code and the residual. Their rms about zero is:

| Corner | comparator_nmos (mV) | comparator_pmos (mV) |
|---|---|---|
| tt | 3.3 (48 draws) | 7.5 (32 draws) |
| ss_cold | 3.8 (48 draws) | 7.3 (32 draws) |
| ss_hot | 3.6 (48 draws) | 8.2 (32 draws) |

The largest raw offset was 20.5 mV, and the codes ran from 9 to 22. After the null all 240
residuals lie within 1.58 mV, 165 of them within 1 mV, with an rms of 0.85 mV.
[offsets.md](offsets.md) lists every comparator's raw offset, code and residual. The
comparator_pmos offsets have a mean of +2.6 mV over their 32 draws at each corner, about twice
their standard error, which the code-16 trip of the nominal cell (0.06 mV) does not explain; it
is included in the rms above.

ready is taken from the hold latch, and the comparator_pmos output buffers switch well below the
level at which its latch outputs hover on a tie, so above cannot move once ready has started a
packet, and a decision that comes after the clock has fallen starts none.

## Limits of this cut

Every figure comes from the schematic with estimated wire loads, and the VREFP clean slice is
not drawn yet. comparator_pmos has 8.2 mV of offset sigma at ss_hot, over the 8 mV budget that
the rows hold at tt and ss_cold. `signoff/pending` lists each open item with its figure. The ready time above comes from the real-number model, whose MDAC load fit is poor at
ss_cold (doc/design_notes.md, "Model").

## Controller

okerep_control nulls the five comparators at start-up, arms precharge where a reservoir is far
below its target, releases the loops and reports ready. Every flop takes the falling edge of
`clk`, so the comparators decide at the rising edge and the controller samples them half a cycle
later. Reset is asynchronous.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | sample clock, 40 MHz during start-up |
| reset | in | 1 | active high. Holds nulling high, every trim at 16 and arm, run and ready low |
| above | in | 5 | comparator decisions, bit 0 vrefp_dirty, then vrefp_clean, vrefn_dirty, vrefn_clean and vrefcm |
| nulling | out | 1 | high from reset to the end of the search (16 falling edges) |
| trim | out | 5 x 5 | threshold code of each slice, trim[slice][4:0] |
| arm | out | 5 | one-cycle pulse that sets a slice's precharge latch |
| run | out | 1 | releases the loops, 17 falling edges after reset |
| ready | out | 1 | start-up done, held until reset |

The stock OpenROAD flow on sky130hd (`flow/okerep_control/run_flow.sh`) gives these figures, from
`signoff sim signoff/okerep.toml flow --corner tt` at commit 6630219. Each slack is the worst of
setup, hold, recovery and removal, with parasitics extracted on the routed layout and a 5% derate.
`above` is budgeted to arrive up to 8 ns after the rising edge, and every output settles within
6 ns of the falling edge.

| Figure | Value |
|---|---|
| Clock period | 25 ns |
| Worst slack, slow corner (ss, 100 C, 1.60 V, max RC) | 0.669 ns |
| Worst slack, fast corner (ff, -40 C, 1.95 V, min RC) | 0.191 ns |
| Routing and antenna violations | 0 |
| Cells, without fill and taps | 601 |
| Cell area, with taps | 6346 um2 |
| Core area | 16642 um2 |
