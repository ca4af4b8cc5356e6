# Design notes

Failures met while building the first cut, each with its cause and the fix that the design
now carries. Figures name the bench and corner that gave them (`signoff sim signoff/okerep.toml
BENCH --corner C` unless said otherwise).

## Controller and co-simulation

**A subcircuit port named `null` is never connected.** In ngspice a three-line deck gave 0 V
on a port called `null` where 0.5 V was driven, while a top-level node of that name worked. In
the first co-simulation run this showed as a singular matrix at the controller's output. The
port is called `nulling` in the controller, the comparators, the precharge cell and the top
level. `null` is also a SystemVerilog keyword, so the RTL port has the same name.

**The adc_bridge band between `in_low` and `in_high` gives x.** Icarus counts 1, x, 0 as two
falling edges, so the controller advanced twice on some edges and null fell four cycles early.
The input bridges now switch at a single threshold of VDD/2.

**d_cosim reported time reversal.** With a 10 ps input bridge delay and 20 ps steps, an input
event landed inside a step that ngspice had already accepted, and Icarus can't step back. The
input bridges have a 100 ps delay.

**The Icarus shim carries at most 32 bits a port.** The controller has 33 outputs, so the
co-simulation wrapper splits them into a flags word and a trims word, still one vector on the
SPICE side.

**Icarus limits.** Variable-index writes into packed 2-D arrays and unpacked task ports were
replaced by generate loops, masks and scalar arguments. A reset raised by an initializer gives
no edge, so the testbench raises it at 1 ns. Checks run 1 ns after the clock edge, because a
check at the edge raced the flops.

## Packet cells and phase generator

**Bottom plates left the rails by 0.45 to 0.69 V.** The first kick drivers were weak long-L
inverters, so the top-plate step at connect, and again when prepare clamped it, coupled
through the MIM into a weakly held bottom plate. The output devices of the bottom-plate
drivers are now wide enough to hold the rail, and the kick edge is slowed at the driver's gate
through a long-L pre-driver instead. This gave 190 mV at tt (`packet`).

**Slower connect gates made it worse (530 mV).** At L = 1 um the transmission gate was still
turning on when the kick began, while the C_M driver had a dead zone with both devices off, so
the bottom plate floated as the top plate moved. Connect-gate devices are now L = 0.35 um, the
hold devices W = 3 um, and the connect-to-kick lag is about 0.87 ns. The worst node excursion
is 140 mV at tt and 160 mV at ff_cold (`packet`).

**The kick lag was too long.** Four stages at L = 0.8 um gave 1.75 ns from connect to kick;
two stages are used.

**Switch junctions add to the clean packet.** Junction capacitance on the top plate adds about
4 fF to each clean-cell capacitor, so the largest clean packet is 44 fC at tt (`packet`)
against the 43 fC that the ripple budget assumed. No row judges it yet; the ripple rows do.

## Comparators

**The held decision biased the next one.** The set-reset latch that holds `above` loaded the
double-tail outputs differently in its two states, which flipped 1 mV decisions. Each latch
input is now buffered by an inverter.

**DAC settling was slow** while the trim decode sat between kick and the plates. The decode is
static, and a single gate with kick drives each plate.

**Plates parked at the code level while tracking kicked the gate on every code change** by up
to 45 mV, which did not settle within a cycle and sent trim charge to the pins. The plates move
only while the sampling switches are open and are back before they close.

**dach droops during a kick**, because the plates draw their charge from the reference input, so
thresholds come out about 1% compressed. The trim bench measures with the droop in place.

**Step and range.** With 227 units on each gate the step was 2.73 to 2.78 mV and the range only
40.9 mV at tt (`trim`). The gate now holds 215 units (211 in comparator_pmos), giving 2.86 to
2.93 mV and 42.8 mV at tt.

**VREFcm tracking at ss_cold.** The tracking path of comparator_nmos at 0.9 V was 9.3 kOhm. Wider
select and sampling switches brought it to 4.1 kOhm (`pairs`, ss_cold), still about 9 ns against
2.16 pF.

## Whole circuit

**A 136-cycle regulation run did not finish within 30 minutes** at tt. A 30 ns copy of the deck
showed 117 s of netlist expansion and about 55 ms a time point at about 585 time points a
cycle, which puts the whole run near 70 minutes. The first cut had about 1650 transistors in the
buffer and 230 in the bench and controller drivers, twice the plan's 800. The blocks are being
cut back (comparators from 198 devices, phase generators from 60, packet cells from 50), the
controller's trim and arm drivers are inv_1, and the bench's input and code steps share the
clock edge's breakpoint.
