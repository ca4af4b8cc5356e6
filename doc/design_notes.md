# Design notes

Failures met while building the first cut, each with its cause and the fix that the design
now carries. Figures name the bench and corner that gave them (`signoff sim signoff/okerep.toml
BENCH --corner C` unless said otherwise).

## Controller and co-simulation

The controller runs in ngspice as XSPICE gates. Yosys maps `rtl/okerep_control.sv` to two-input
gates and 85 negative-edge flops with an asynchronous set or reset (`rtl/okerep_control.ys`),
and `rtl/write_xspice.py` writes them as d_and, d_nand, d_or, d_nor, d_xnor, d_inverter and
d_dff to `build/okerep_control_gates.sp` (545 gates, 85 flops). d_dff clocks on the rising edge,
so one inverter turns the clock for every flop, and the reset goes straight to each flop's set
or reset pin. Up to commit 8b41f7d the RTL ran in Icarus through d_cosim. The d_cosim notes
below and under "Whole circuit" are history.

**d_cosim could not step back.** When ngspice rejected an analog step after an input event had
reached Icarus, the shim logged "time reversal in Icarus Shim VPI" and signoff voided the run
(7 of the 8 whole-circuit corner runs of CI at 6cd2709). No input delay prevents it, because the
rejected step can come after any delay. XSPICE primitives keep their state with the analog
step and roll back with it, so the controller is now native gates and the input bridges need
only 10 ps.

**The default gate delay does not fit the half period.** XSPICE gates default to 1 ns, and the
deepest path of the netlist is 13 gates, longer than the 12.5 ns from the falling edge to the
next decision. Every gate has 10 ps and every flop 30 ps, so the outputs settle within about
0.2 ns of the falling edge.

**abc's ANDNOT and ORNOT have no XSPICE primitive.** Allowing them saved 16 of 630 cells, but
the writer would need inverted ports. The map uses AND, NAND, OR, NOR, XOR and XNOR only.

**Two wrong votes in one bit are a wrong bit.** The first trace stimulus flipped votes 1 and 3
of the last bit of one slice, and both the RTL and the gates searched code 16 for a 3 mV offset.
Each slice of the trace test (`tests/test_control_gates.py`) now gets its wrong votes in
different bits, so the majority vote must correct every one.

**The test's log scan tripped over node names.** ngspice lists every node of the initial
solution, so nodes called `error0` looked like errors. The trace deck calls them `drift`.

**A subcircuit port named `null` is never connected.** In ngspice a three-line deck gave 0 V
on a port called `null` where 0.5 V was driven, while a top-level node of that name worked. In
the first co-simulation run this showed as a singular matrix at the controller's output. The
port is called `nulling` in the controller, the comparators, the precharge cell and the top
level. `null` is also a SystemVerilog keyword, so the RTL port has the same name.

**The adc_bridge band between `in_low` and `in_high` gives x.** Icarus counted 1, x, 0 as two
falling edges, so the controller advanced twice on some edges and null fell four cycles early.
The input bridges switch at a single threshold of VDD/2, which the gate controller keeps.

**d_cosim reported time reversal.** With a 10 ps input bridge delay and 20 ps steps, an input
event landed inside a step that ngspice had already accepted, and Icarus can't step back. The
input bridges then had a 100 ps delay.

**The Icarus shim carried at most 32 bits a port.** The controller has 33 outputs, so the
co-simulation wrapper split them into a flags word and a trims word.

**Icarus limits.** Variable-index writes into packed 2-D arrays and unpacked task ports were
replaced by generate loops, masks and scalar arguments. A reset raised by an initializer gives
no edge, so the testbenches raise it at 1 ns. Checks run 1 ns after the clock edge, because a
check at the edge raced the flops.

## Controller sign-off

Two command benches in `signoff/okerep.toml` sign off the controller, both without corners.

`logic` runs `measure/logic_bench.py`, which compiles the RTL in Icarus with two testbenches and
prints `failures` and `unknown_outputs`. If either testbench cannot be compiled or prints no
summary, the script leaves that figure out and exits with an error, so a broken bench never reads
as zero.

The main testbench (`tests/logic/okerep_control_tb.sv`) drives the controller from a model of the
five slices (`tests/logic/okerep_slices.sv`). Each comparator has its own input offset and each
reservoir its own error from target. A decision is taken at the rising edge and held until the
next one, the dirty loops move one way and the clean loops both, and precharge follows the arm
latch. A scoreboard checks every output after every falling edge from reset: the trial codes of
the search, the code eight steps lower during the arming cycle, the searched code, nulling, arm,
run and ready. The expected code is the largest k whose threshold during the null,
(k - 16) x 2.8 mV - 1.4 mV, lies below the offset, saturated at 0 and 31. For example +39 mV gives
30, -40 mV gives 2, +3 mV gives 17 and +1.5 mV gives 17, while +45 and -45 mV saturate at 31 and
0. A slice arms where its offset plus its reservoir error lies at or below the threshold of the
lowered code.

| Test | What it does |
|---|---|
| reset_before_clock | reset raised and released before any clock edge |
| search_codes | five sets of offsets (+39, -40, +45, -45, -12, +3, +/-1.3, +/-1.5, -47, +44, +42.5, +40, -39 mV and more), each value on a different slice from set to set, with the codes and arm decisions typed in as known answers |
| majority_vote1_wrong to majority_vote3_wrong | the same vote of every bit wrong on every slice |
| vote_noise | eight random sets of offsets and errors with at most one wrong vote per bit and slice, from a fixed seed |
| cold_start | reservoirs from 0 V. Every slice arms once for one cycle, and ready waits until the clean overshoot has been walked back |
| warm_restart | reservoirs at target. No slice arms, and ready comes within 30 cycles |
| reset_while_regulating | reset 7 ns after a rising edge and 1.5 ns after a falling edge while the loops regulate, each followed by a new search on other offsets, then reset with the clock stopped high |
| ready_holdback | forced decisions. Ready waits until every clean slice has read below after reading above |

`failures` is the number of failed checks (12830 checks in all at commit 110b66e), plus one for
each test that did not report exactly once. The reset test (`tests/logic/okerep_reset_tb.sv`)
holds the clock low, leaves every other input unknown, raises reset and counts the output bits
(33 in all) that are x or z after 10 ns and after 1 us. `unknown_outputs` is the larger count.
`make logic` runs both testbenches alone.

The planted fault `fault-majority-vote` (`tests/faults/majority_last_vote.patch`) makes each bit
take its third vote in place of the majority. Applied by hand to a copy of commit 6630219, the
bench gave `failures = 932`, all of them in majority_vote3_wrong and vote_noise.

`flow` runs `flow/okerep_control/run_flow.sh`. It runs the stock OpenROAD flow on the RTL
(`config.mk`, `constraint.sdc`) in `build/flow`, or in `$SIGNOFF_DIR/flow` under signoff, with
CORNERS = slow fast so that the flow repairs against both. It then runs OpenSTA in openroad once
for each corner on `6_final.odb`, with that corner's Liberty alone and parasitics extracted by
OpenRCX with the PDK's max rules (slow) or min rules (fast), the SDC with its 5% early and late
derates, and a propagated clock. `flow_report.py` prints `violations` (the detailed router's DRC
count plus the nets that `check_antennas` flags) and the worst slack of each corner, taken over
setup, hold, recovery and removal paths. `make flow` runs the same script.

| Corner | Liberty | RC rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The flops take the falling edge and the analog side works from the rising one, so the SDC counts
every port from the rising edge of the 25 ns clock. `above` arrives 1 to 8 ns after it (8 ns is
the comparator's resolve limit) and must reach the flops by the falling edge. Reset is released
0.5 to 4 ns after the rising edge. The outputs must settle within 6 ns of the falling edge, which
leaves the second half of the cycle to the trim DAC and the precharge latches. The clock has
0.25 ns of uncertainty.

`signoff sim signoff/okerep.toml flow --corner tt` at commit 6630219 gave these figures. The run
took 3.6 minutes and 4.6 CPU minutes with NUM_CORES = 2, nearly all of it in global and detailed
routing. The script run alone on the same files gave the same figures.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup or recovery slack (ns) | 0.669 (above[1] to trim[9]) | 3.219 |
| Worst hold or removal slack (ns) | 1.160 | 0.191 (code[14] to trim[14]) |
| Routing DRC and antenna violations | 0 | |
| Cells other than fill and taps | 601 | |
| Cell area with taps (um2) | 6346 | |

The flow added 162 buffers, among them 39 at the ports and 32 for hold after the clock tree,
which it repairs to a HOLD_SLACK_MARGIN of 0.2 ns. At the slow corner the tightest paths run from
`above` through the vote and the code arithmetic to the trim flops, with 8 ns of the half period
taken by the comparator.

**Icarus reads $isunknown of a variable-indexed slice of a packed array as 1.** The first slice
model called `$isunknown(trim[slice])` inside a loop, which returned 1 for a known code, so every
decision was x. The model copies the slice to a plain variable before the test.

**The stimulus moved before the search started.** The first search cases set the offsets and
errors while the loops of the previous case were still running, so the first rising edge moved
VREFP dirty by a 4.4 mV packet and an expected arm decision read above. The testbench now loads
offsets and errors into the model while reset is high.

**The router could not clear the pins next to the power rails.** With the flow's default core
margin of 1 um, five met3 spacing violations between pins at the die edge and the VDD rail were
left after six iterations of the detailed router, and that run was stopped. With CORE_MARGIN = 4
the router ends with none. A core at 25% utilization (from 35%) changed the time of the run
little and gave a little more slack (0.669 and 0.191 ns against 0.487 and 0.171 ns).

**The arming margin shrinks for codes under 8.** The lowered code saturates at 0, so a slice with
code k below 8 arms only (k x 2.8) mV under its regulation threshold instead of 22.4 mV. Codes
under 8 mean offsets below -23.8 mV, about 3 sigma of comparator_pmos. At code 0 the margin is
zero. In reset_while_regulating, VREFN clean with -45 mV of offset armed at target, overshot by
about 30 mV and took about 200 cycles to come back to ready. The bench expects this as the RTL
does it, and the RTL is unchanged.

## Packet cells and phase generator

**Bottom plates left the rails by 0.45 to 0.69 V.** The first kick drivers were weak long-L
inverters, so the top-plate step at connect, and again when prepare clamped it, coupled
through the MIM into a weakly held bottom plate. The output devices of the bottom-plate
drivers are now wide enough to hold the rail, and the kick edge is slowed at the driver's gate
through a long-L pre-driver instead. This gave 190 mV at tt (`packet`).

**Slower connect gates made it worse (530 mV).** At L = 1 um the transmission gate was still
turning on when the kick began, while the C_M driver had a dead zone with both devices off, so
the bottom plate floated as the top plate moved. Connect-gate devices are now L = 0.35 um, the
hold devices W = 3 um, and the connect-to-kick lag is about 0.87 ns. The worst capacitor-plate
excursion is 140 mV at tt and 160 mV at ff_cold (`packet`).

**The kick lag was too long.** Four stages at L = 0.8 um gave 1.75 ns from connect to kick;
two stages are used.

**Switch junctions add to the clean packet.** Junction capacitance on the top plate adds about
4 fF to each clean-cell capacitor, so the largest clean packet is 44 fC at tt (`packet`)
against the 43 fC that the ripple budget assumed. No row judges it yet; the ripple rows do.

**The phase generator sat at mid-rail at ss_cold.** The first slim version set its latch with
clk, ready and run in one gate, and with run low the loop through the slow end-of-packet stage
had a mid-rail operating point. The transient started there and lost the first packet
(packet_source_fc 38 fC at ss_cold). run is now in series with both branches of the start gate,
so a low run forces the latch clear and the loop has one operating point.

**The clean C_M packet was 15% too large (50 fC against 44).** Connect fell only 0.1 ns before
prepare rose, and the slow turn-off of the connect switch let the top-plate clamp drain the
reservoir. prepare now rises slowly (0.5 to 1.2 ns after connect falls), and the cells' connect
gates turn off fast and on slowly.

**A kicked bottom plate went 225 mV past the rails at ss_cold**, partly from a fast switch
turn-on against a modest bottom driver and partly from a connect edge so slow that the kick
came before the switch conducted. The connect gate is back to a 0.15 um PMOS stack and the
bottom drivers are wider (108 mV at ss_cold, `packet`).

**The C_M bottom plate of an unselected cell rose 125 mV above VDD**, coupled from the kick edge
through the kick PMOS. The PMOS that holds an unselected bottom plate is 1 um wide.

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

**Step and range.** With 227 units of the 2 x 2 um MIM on each gate the step was 2.73 to
2.78 mV and the range only 40.9 mV at tt (`trim`). The gate was then cut to 215 units, and in
the slimmed cell below the unit is a 1.36 x 1.36 um MIM with about 1.1 pF on each gate, which
gives 2.85 to 2.87 mV and 43.4 mV at tt.

**VREFcm tracking at ss_cold.** The tracking path of comparator_nmos at 0.9 V was 9.3 kOhm
against 2.16 pF, about 20 ns. Wider switches and half the gate capacitance were the fix.

**The first cut had 198 devices a comparator**, most of them in a decode that chose sense-side
or ref-side plates and in an eight-stage delay line. Each comparator now has 110: the clock
phases come from three gates that each wait for the previous phase (track opens, then kick,
then eval), and each plate has one gate with a shared kick signal for each sign.

**Plates had not settled at eval** in the first slim version, so the gate shift was a tenth of
its value. The shared plate drive signals are stronger and eval comes from a long-channel stage
(l = 2 um in comparator_nmos, 1.2 um in comparator_pmos), which gives about 46 mV for 16 units.

**A trim change pushed charge into the sense pin.** A shared plate per bit rested at dacl or dach
depending on the sign bit, so each change of trim4 put about 50 fC onto the sampled gate while
tracking, which moved a 50 pF reservoir by 1 mV and failed a resolve case at ss_cold. Up and down
plates are separate and always rest at the same level.

**At ss_cold the upper trim range was only 26 to 29 mV.** The plates that drop from dach to dacl
for codes above 16 were pulled down through two series nfet_01v8 devices whose sources sit at
dacl (0.55 V), which left them about 0.2 V of overdrive at 1.62 V and -40 C, so the plates had not
settled at eval. These pull-downs, and the one of the null half-step plate, are nfet_01v8_lvt at
twice the width (`trim`, ss_cold: trips at codes 0 and 31 of -43.4 and +44.2 mV for
comparator_nmos at 1.25 V).

**comparator_pmos keeps about -0.7 mV at code 16.** Without mismatch its trip sits that far from
zero (`trim`, tt), so a 1 mV input of that sign found no decision in `resolve` at ff_cold. The
null removes it within half a step, which is why VREFN clean sat 0.9 mV low in `regulation` at
tt in the first cut. The ref-side dummy holds later brought the code-16 trip within 0.07 mV
(trip_code16), and the regulation run at tt of the model's agreement bench (commit fe961e2) puts
VREFN clean at -0.01 mV.

**Trim bench edge cases.** A fixed search window missed the comparator_pmos code-0 trip, because
its -0.7 mV code-16 trip moves the window, and the first decision after the operating point can
be wrong. The windows allow for the code-16 trip and the first decision is ignored. The coarse
window is 7 mV either side of the trip predicted from the gate shift, and the fine window spans
more than one coarse step.

**The trim DAC draws up to 16.7 uA from vrefp_in.** Every plate that moves during the kick
takes its charge from dach and gives it to dacl on the way back, so at codes 0 and 31 the five
comparators carry 13.5 and 15.5 uA from vrefp_in into vrefn_in at tt, and 15.6 and 16.7 uA at
ss_cold (`refcurrent`, 50 pF reservoirs at their targets). That is about 80 fC a comparator and
cycle, and across the 200 Ohm source it lowers vrefp_in and raises vrefn_in by about 3 mV. At
code 16 the draw is under 0.06 uA, and vrefcm_in stays under 0.01 uA at every code. The charge
per cycle cannot fall below the gate charge of the shift (16 steps of 2.85 mV on 1.1 pF, 50 fC),
so resizing alone cannot reach 1 uA for five comparators. The DAC needs rails of its own that
are not the comparators' ref inputs.

**The ref pin shares its kick with the DAC rail.** In the slices vrefp_in is both the ref input
and dach of comparator_nmos, and vrefn_in both the ref input and dacl of comparator_pmos. At
the clock edge the plate drivers and the sampling switches kick the ref pin through its 10 pF,
while the sense pin sits on a 50 pF reservoir. Measured from just before the switches open to
eval, the ref pin rises 1.5 mV and the reservoir 0.27 mV for comparator_nmos at VREFP, so the
difference is -1.25 mV at tt (`kickback`, 10 mV overdrive). With dach on its own 200 Ohm and
10 pF network it is -0.54 mV, and comparator_pmos drops from -0.62 to -0.05 mV with dacl on
its own network. The remainder for comparator_nmos is the charge of its 16 um lvt PMOS
sampling switches.

**Decisions went the wrong way at reltol=1e-3.** With 10 mV between the pins, `kickback` at
ss_cold saw comparator_pmos decide against the input in every cycle, and comparator_nmos in
some. With trtol=1 added the decisions follow the input and the kick figure is 0.81 mV. At tt
the figures agree within 0.01 mV between the two settings.
**A first split-rail DAC delayed eval.** We tried rails of
its own for the plate drivers, rail_h and rail_l, joined to the dirty reservoirs for about
1.2 ns after each kick edge and then, break before make, to dach and dacl, so that the pins
supply only the residue. With coarse and fine switches of equal size (24 um lvt PMOS, 6 um
NMOS, so their channel charge cancels), four inverters between kick and the plates, and eval
stages lengthened to l = 5 um (comparator_nmos) and 3.9 um (comparator_pmos) to leave a fine
phase, `refcurrent` gave 0.87 uA at tt and 1.06 uA at ss_cold against 13.5 and 16.7 uA, and the
kick difference of comparator_nmos at VREFP fell from 1.25 to 1.17 mV. The later eval cost
resolve time (7.64 ns at ss_cold for comparator_pmos, against 3.47 ns) and pushed the null
shift past the trim bench's first run at ss_cold, which voided it. Since that would turn met
rows into misses, this version is not adopted, and the next attempt must find the fine-phase
time elsewhere than in eval (shorter plate path or a faster coarse window).

**The trim DAC takes its plate charge from the dirty reservoirs.** Both comparators have two
more ports, coarse_high and coarse_low, which cells/okerep.sp ties to vrefp_dirty and
vrefn_dirty. A lifted plate rises first through a coarse PMOS from coarse_high and then through
a fine PMOS from dach, and a dropped plate falls through coarse_low and then dacl, so the step
is still set by the clean references. The coarse part ends when `slow` (a long-channel
inverter on kick, l = 2.8 um in comparator_nmos and 2.2 um in comparator_pmos) falls a few
hundred ps ahead of eval, and the fine part runs to the end of the kick, so eval does not move.
On the way back the plates fall onto rest rails that sit on the coarse rails from clk falling
until `slow` has risen again, and then on dacl and dach. While nulling the coarse rails may
still be at 0 V, so `nulling` forces the fine path for the whole kick.

Three details made the difference between 1 and 5 uA. The rest gates follow clk or kick,
whichever falls later, so a plate's drive path is off before its rest path opens. At code 16
nothing in the DAC toggles, because the drop side is enabled only above code 16 (with trim4
alone the rest switches toggled at code 16 and pumped 4.2 uA into vrefp_in). The fine rest
switches are 1 um and the coarse ones turn off slowly (l = 2 um), so their channel charge goes
back to the coarse rails instead of being pumped into the pins, which took the code-31 draw on
vrefp_in from 2.38 to 0.68 uA at tt. The attempts in between are in the table below (scratch
decks of four comparators at codes 0 and 31 with 200 Ohm, 10 pF pins and 50 pF coarse rails,
then `refcurrent`).

| Version | Change | vrefp_in draw |
|---|---|---|
| fine window from a skewed eval gate | fine came after eval | 5.0 uA (tt) |
| rest window held open by `slow` | | 1.80 uA (tt), 2.71 uA (ss_cold) |
| longer coarse window, 200 Ohm coarse holds | | 0.37 uA (tt), 1.09 uA (ss_cold) |
| drop side enabled above code 16 only | code 16 fixed | 2.38 uA (tt) at code 31 |
| 1 um fine rest switches, coarse turn-off at l = 2 um | adopted | 0.68 uA (tt), 0.29 uA (ss_cold) |

`refcurrent` gives 0.684, 0.287, 0.234 and 0.789 uA at tt, ss_cold, ss_hot and ff_cold (commit
75e2ff7), against 13.3 to 17.4 uA before. The kick difference fell from 1.09 to 0.57 mV at tt,
the figure that dach on its own network had given, and what is left of it is the channel charge
of the 16 um sampling switches. In refcurrent the reservoirs that stand for vrefp_dirty and
vrefn_dirty are held through 200 Ohm, because the dirty loops replace the plate charge every
cycle. The block benches give each comparator 50 pF coarse rails held through 200 Ohm, and the
null bench has its own pair, since its sense inputs have no loop.

The price is size, power and simulation time. Each comparator grew by 81 transistors, all in
the DAC phases and drivers, the regulation run at tt took about 33 CPU minutes against 19, and
the power at tt rose from 300 to 375 uW (`regulation` at tt, commit 75e2ff7). resolve moved from
3.02 and 3.12 ns to 3.21 and 3.20 ns at ss_cold. The dirty loops now also carry the plate
charge, about 5 fC per trim step and comparator plus about 20 fC between the two coarse rails a
cycle, so five comparators five or more steps from code 16 would use up the packet margin of the
dirty loops (224 fC packet against 131 fC of MDAC load) at the worst MDAC codes. No row covers
that margin yet.

**A late comparator_pmos decision flipped above in the middle of a packet.** In the regulation
run at ss_cold of the CI run of b726428, the VREFN clean comparator decided about 9.5 ns after
the rising edge of the cycle at 1327 ns, just before the clock fell. ready started a packet on
the C_P side, and during its kick above turned high, so the C_M side kicked as well while its
top plate floated, and that plate went to -0.80 V (packet_nodes_regulation, 798 mV against
300 mV). A clean loop dithers about its threshold, so inputs of a few microvolts are common and
a near-metastable decision will come every so often. ready is the OR of the two buffered latch
outputs, and the NOR latch that holds above is set by the same two buffers, so while both
latch outputs sag together the first buffer to cross can fire ready and the latch can still
settle the other way. The resized comparator_pmos has a weaker latch tail than the first cut,
which widens that window. ready must follow above, not race it.

We now take ready from the hold latch. In comparator_nmos ready is an OAI22 that is true when
osb and qb are both low or orb and above are both low, and comparator_pmos has the matching
AOI22 and inverter. Each term needs one buffer through and the hold latch already turned, so
while both latch outputs move together neither term is true. A decision that comes after the
clock has fallen raises ready when the phase generator no longer listens, so that cycle has no
packet. The new `tie` bench bisects each type's held input at code 16 to within 1 uV of its trip
(22 rounds of three cycles at 40 MHz) and counts the rounds in which above moved after ready had
risen. At ss_cold on the old cells it found 4 such rounds, all comparator_pmos, with ready at
about 6.4 ns. With ready from the hold latch it found none, and the latest ready was 13.05 ns
for comparator_pmos (after the clock had fallen) and 5.24 ns for comparator_nmos
(`signoff sim signoff/okerep.toml tie --corner ss_cold`, working tree after the change). The
extra gate on above moves the resolve time at ss_cold from 3.35 to 3.41 ns.

**The tie bench then found comparator_pmos moving above after ready again**, 7 times in 22
rounds at ss_cold once the pin-charge changes below were in (a shared clock edge that moved by a
few ps was enough to change which rounds hit). In those rounds both latch outputs hovered at
about 0.70 V for 3 to 6 ns. The output buffers switched at about 0.69 V, so osb and orb both sat
half high, the NOR hold latch took both inputs at once, and one term of ready came true before
the latch had decided. The latch then went the other way about 3 ns later. Its regeneration
time constant at ss_cold is about 0.75 ns (ready at 3.1 ns for 0.4 mV and 5.7 ns for 12 uV), so
in a dithering clean loop an input within some 12 uV of the trip is not rare. The buffers of
comparator_pmos now switch low (a weak 0.42/0.5 um PMOS and a 2 um lvt NMOS), well below the
hover level, so osb and orb stay low until one output has fallen far enough that the latch can
no longer turn back. The same bench then found no move, and the latest ready came 13.96 ns after
the edge, after the clock had fallen, so that cycle starts no packet. The later buffer edge
moves the comparator_pmos resolve time at ss_cold from 3.40 to 4.27 ns (`signoff sim
signoff/okerep.toml tie resolve --corner ss_cold`, working tree after the change).
comparator_nmos decided every tie by 5.2 ns in these runs and keeps its buffers.

**The DAC now runs from two static rails.** The coarse-rail DAC held its reference current
down with timing: a coarse window, a fine window and two rest-rail windows, made by
long-channel inverters and about 30 gates, and three drive devices for every plate group. Those
windows toggled in every cycle even at code 16, and with them a comparator had 214 devices
(comparator_pmos 212). We dropped the fine phase. The plates now run from two rails that do
not move within a cycle: rail_high sits on coarse_high and rail_low on coarse_low through
wide static switches, and while nulling both move to dach and dacl, because the coarse rails
may still be at 0 V then. All lift groups share one PMOS from rail_high. Its drain is the
sign unit's own plate (upx), and each other group adds only its trim PMOS in series and two
rest NMOS. The drop groups share one NMOS to rail_low in the same way. kick_up_b and kick_down
are a NAND and a NOR of the kick with trim4, so the DAC has no timing net of its own beyond the
kick and eval that the comparator already had. At code 16 every lift plate is joined to upx
through its trim PMOS, so a single 2.76 um NMOS stands for all of them on the ref side. The drop
rest PMOS are scaled to their units (same time constant), so a single 7.5 um PMOS stands for
the drop side. comparator_nmos now has 119 devices and comparator_pmos 117.

The price is that the trim step in regulation is set by VREFP dirty minus VREFN dirty, not by
vrefp_in minus vrefn_in. The null itself runs on dach and dacl. A comparator nulled to code k
then has its threshold moved by (k - 16) x 2.85 mV x e / 0.7 V when the dirty difference is off
by e. The dirty loops carry a sawtooth of -2.5 to +5.3 mV. A scratch copy of the trim deck at tt
with coarse_high 5.3 mV above vrefp_in (commit 9adeb5e) moved the code-0 trips by -0.36 to -0.41
mV and the code-31 trips by +0.31 to +0.33 mV, and the code-16 trips by 0.02 mV at most. For
codes 13 to 19, where a 5 mV sigma offset mostly lands, the same error gives under 0.07 mV. No
row sees it yet, because the regulation bench runs every comparator at code 16 and the trim
bench holds its coarse rails at the references. A mismatch regulation run with codes far from 16
would show it in the clean mean error. During start-up the DAC does nothing until the dirty
reservoirs have come up, which only matters for the arming decision of a slice whose clean
reservoir is at target while its dirty one is not. The dirty loops also carry all of the plate
charge now, about 3 fC per trim step and comparator a cycle plus the short crowbar of each
shared switch, the same order as before (the dirty-margin item).

**Rail switches on the nulling pin cut the null shift at ff_cold.** In the first version the
rail switches (8 um PMOS and 4 um NMOS) hung on the nulling pin. The trim bench raises null
about 0.6 ns after a clock edge and reads the half-step shift 100 ps after eval, and the extra
gate load on the bench's null driver made the half-step plate fall 0.18 ns later (15.49 ns
against 15.31 ns), while eval came 70 ps earlier because kick and kickb carry less load. The
half step read 0.86 mV against 1.39 mV for comparator_pmos, a null-shift error of 0.52 mV
(`signoff sim signoff/okerep.toml trim --corner ff_cold`, commit 85204a6). The rail switches
now hang on nullb and on an inverter of their own, so the pin carries no more than before, and
the same run gives 0.081 mV (commit 9adeb5e). Being static, the rail switches were also made
twice as wide, which brought the smallest step at ff_cold from 2.750 to 2.793 mV.

The table compares the cells of 0d92287 (CI run of 68dec27, worst corner of each row) with the
static-rail cells (commit 9adeb5e unless noted, `signoff sim signoff/okerep.toml BENCH --corner
C`, worst over the corners run). The kickback figure of 68dec27 is missing, because that run
printed none, so its column holds the rerun of commit 97a57dd at code 16 alone.

| Row or figure | Before | After |
|---|---|---|
| Devices, comparator_nmos / comparator_pmos | 214 / 212 | 119 / 117 |
| Devices in a whole-circuit deck | 1545 | 1070 |
| trim_step_min (mV) | 2.830, ff_cold | 2.793, ff_cold |
| trim_step_max (mV) | 2.917, ss_cold | 2.878, ss_cold |
| trim_range (mV) | 42.25, ff_cold | 42.26, ff_cold |
| null_shift (mV) | 0.077, ss_cold | 0.203, ss_cold |
| trip_code16 (mV) | 0.067, ff_cold | 0.058, ff_cold |
| trip_supply_shift (mV) | 0.048, tt | 0.049, tt |
| reference_current (uA) | 0.515, ff_cold | 0.023, tt |
| kickback_difference (mV) | 0.051, tt (code 16 only) | 0.087, tt (code 20) |
| tie_hold_changes | 0 | 0 |
| ramp_reversals_nmos / _pmos | 0 / 0 | 0 / 0 |
| comparator_resolve (ns) | 4.40, ss_hot | 4.30, ss_hot |
| pair_overdrive (mV) | 112.5, ss_cold | 112.4, ss_cold |
| pair_saturation (mV) | 275, ff_cold | 728, ss_hot |
| offset_sigma_nmos (mV, mean of 4 samples) | 5.03, ss_cold | 4.22, ss_cold |
| offset_sigma_pmos (mV, mean of 4 samples) | 7.67, ss_cold | 6.96, tt |
| search_reversals_mc_nmos / _pmos | 0 / 0 | 0 / 0 |
| Proxy, 30 cycles of regulation at tt (CPU s) | 418 | 253 |
| Regulation at tt, paired scratch runs (CPU min) | 31.8 | 19.1 |
| Null sample at ss_cold, seed 1, null at reltol=1e-3 and search at 1e-4 (CPU min) | 4.77 | 2.29 |
| Converged null sample at ss_cold, seed 1, reltol=1e-4 around each decision, run side by side by hand with the decks of commit 03ef369 and the cells before and after (CPU min) | 7.1 | 2.9 |
| Its largest memory (MB) | 846 | 502 |
| Power at tt, regulation (uW) | 442 | 386 |

The offset rows of the first static-rail version (commit 85204a6) read 3.90 and 6.23 mV at tt
and 4.74 and 6.29 mV at ss_cold. Its netlist draws the mismatch in a different order, so the
two sets show how far a mean of four samples moves with the draw alone (3.56 and 6.96 mV at tt,
4.22 and 6.93 mV at ss_cold on 9adeb5e).

The kickback bench now runs one transient at each of the codes 16, 8, 12, 20 and 24 and
reports the worst, with every hold moved by its code's nominal trip, (k - 16) x 2.85 mV, so
each case still sits 10 mV from its trip. The worst is comparator_nmos at VREFP at code 20,
0.087 mV at tt, and the codes away from 16 differ from code 16 by less than 0.015 mV at every
corner, as the plate charge now goes to the coarse rails. The code-16 figure of comparator_nmos rose from
about 0.05 to 0.07 mV. The worst null-shift error rose from 0.077 to 0.203 mV (ss_cold),
all of it comparator_pmos. The trim bench raises null 0.6 ns after a clock edge and reads the
half step in that same cycle, so the rail switches, which now follow the loaded nullb, change
over during the kick. In a slice null changes only at the falling edge.

The pairs bench reads the pair at the moment di_s first crosses its threshold after 75 ns, and
at ff_cold that reading moved a long way with the new cells although the pair is unchanged.
The same deck with the old cells gives 382 and 384 mV of overdrive (VREFP and VREFcm) and
275 mV of comparator_pmos saturation margin, against 288, 158 and 796 mV with the new ones. We take
it that the earlier kick moves the reading instant within the evaluation, but this is not
traced. The binding figures are at ss_cold and did not move (112.4 mV).

## Comparator offset

The offset budget is 8 mV sigma for each comparator type at code 16, so that the 40 mV trim
range covers five sigma. The kit draws mismatch on the threshold alone, with sigma = A/sqrt(WL)
and A = 3.36 mV um (nfet_01v8, with a small-geometry factor that is about 1.9 at W = 0.5 um,
L = 0.15 um), 5.86 mV um (pfet_01v8) and 10.9 mV um (pfet_01v8_lvt). In the first cut the
minimum-size latch devices had 15 to 44 mV each, and the double-tail first stage brings them back
to the input with a gain of only a few, which is why most of the offset came from outside the
input pair. benches/offset_mc.sp holds eight copies of each type with their own mismatch draw,
clock buffer, ref network and reservoir, finds each copy's trip with a 5 mV-a-cycle ramp and then
a 0.25 mV-a-cycle ramp, and prints the sigma and the worst trip of each type.

**The first cut was far outside the budget.** With the first-cut cells at tt (one sample of
eight copies, coarse pass of a 10 mV-a-cycle ramp from -160 mV, commit 8b41f7d), the
comparator_nmos trips spread from -48 to +32 mV and the comparator_pmos trips from -108 to
+72 mV, with one copy below -150 mV.

**comparator_nmos.** The pair went from 2 x 0.3 um to 8 x 0.5 um (nf=4), which cuts its own
sigma to about 2.7 mV and raises gm/Id, and so the first-stage gain, at the same tail. The latch
devices are 4 um wide at L = 0.15 um (four times the first cut, eight for the NMOS pair), so
the regeneration speed stays where it was, and the di resets are 2 x 0.3 um so that both di
nodes are released at the same moment. One mismatch sample of eight copies gave 3.8 mV sigma
(worst 10.2 mV) at tt and 7.0 mV (worst 13.1 mV) at ss_cold (`offset_mc` through a scratch
copy of signoff/okerep.toml with `--samples 2 -j 1`, second sample; the run held the standard-Vt
comparator_pmos described below). One sample of eight is a rough estimate, and
ss_cold has little margin, so the pair or the first-stage gain still needs another step before
the offset rows run with four samples.

The resize keeps the timing and the trim DAC: `resolve` gives 3.02 ns for comparator_nmos at
ss_cold and 3.30 ns at ss_hot, and `trim` at tt gives steps of 2.84 to 2.87 mV, a 42.7 mV range
and a 0.09 mV null-shift error. It costs power: comparator_nmos draws 45.5 uW at tt against
30.4 uW for the first cut, from a scratch deck that clocks one comparator of each type at 40 MHz
with a +/-5 mV input of alternating sign. The 25 uW budget was already missed by the first cut of
both types (30.4 and 29.2 uW), and the wider latch is where the extra charge goes.

**The standard-Vt pmos pair.** A standard-Vt pair, 16 x 0.5 um (nf=8), has 2.9 mV
of pair sigma against 7 mV for the 8 x 0.6 um lvt pair, but with the first-cut latch it still
gave 9.0 mV sigma at tt and ss_cold (`offset_mc`, one sample each), so the latch term is about
8.5 mV at the input. That pair also lacks headroom at 0.55 V: `pairs` read -29 mV of
overdrive at the start of evaluation at ss_cold, and `resolve` at ss_cold found no decision for either sign,
because the first decision after the operating point was wrong at both codes that park the
outputs.

**The first lvt attempt seemed to miss the pair headroom.** The
attempt has a 16 x 0.5 um lvt pair (nf=8, about 5.4 mV of pair sigma from the kit's A), a
4 x 0.5 um PMOS tail (nf=2) that limits the pair current, xlis at 8 um, the latch NMOS at
1 x 0.3 um, the latch PMOS at 2 x 0.3 um and the latch tail at 0.84 um. Two samples of eight
copies gave 7.5 and 4.6 mV sigma at tt and 7.8 and 3.9 mV at ss_cold, worst copy 14.5 mV
(`offset_mc` through a scratch copy of the deck that holds only the eight comparator_pmos
copies, `--samples 2 -j 1`), and `resolve` gave 3.25 and 3.29 ns at ss_cold and ss_hot. The
same copies lead at both corners, so the pair dominates. `pairs` reads the pmos overdrive in
the first evaluation after the operating point, when src starts from about 0.3 V and rises
through the limited tail, and found 174, 54, -41 and 235 mV at tt, ss_cold, ss_hot and ff_cold,
so the attempt stays out of the cell. A scratch deck read 116 mV at ss_cold in a later cycle. A
tail that holds src up between evaluations, or a wider tail with the pair current limited
another way, is the next step.

**comparator_pmos resized.** The cell now has the lvt pair of that attempt, 16 x 0.5 um (nf=8),
with a 4 x 0.5 um tail that limits the pair current, a latch tail of 0.84 um, latch NMOS of
1 x 0.3 um, latch PMOS of 2 x 0.3 um and xlis of 8 um. The di resets stay at the first-cut
size, because a larger reset made the ss_cold decisions erratic before. The pair runs at 110 to
240 mV of overdrive instead of 500 to 800 mV, and the trip spread is close to the 5.4 mV that
the pair's area alone gives, so the latch keeps a small share.

| Figure | Corner | First cut | Resized |
|---|---|---|---|
| offset sigma, 4 samples of 8 copies (mV) | tt | 35 to 39 | 5.11 |
| offset sigma, 4 samples of 8 copies (mV) | ss_cold | 35 to 39 | 5.34 |
| resolve, 1 mV (ns) | ss_cold / ss_hot | 3.12 / 2.72 | 3.23 / 3.26 |
| pair overdrive (mV) | ss_cold | | 112 |
| code-16 trip (mV) | tt | -0.63 | -0.36 to -0.40 |
| power at 40 MHz (uW) | tt | 29.6 | 38.8 |

The figures are `signoff sim` runs of commit a1a6337 (`offset_mc` with the old windows,
`resolve`, `pairs`, `trim` at tt), and the power is from a scratch copy of `offset_mc` that
holds only the eight comparator_pmos copies. The ramp bench gives no reversal for either type
at tt and ss_cold.

**The pairs bench read the pmos overdrive in a cycle that never recurs.** The first evaluation
starts from the operating point, where the reset has let the pmos pair source sink to 0.50 V at
ss_cold and 0.12 V at ss_hot, so the resized pair read 55 mV and -36 mV there. From the second
evaluation on, the source starts at 0.96 V and 0.70 V every cycle, and a scratch copy that
read eight evaluations gave 112.5, 112.4 and 112.3 mV at ss_cold in the second, fourth and
eighth. The bench now reads both types at the start of the fourth evaluation (from 75 ns). The
probe points, the switch readings and the limits are as before.

**The pmos pair is close to its overdrive line at sf_cold.** At the crossed corner sf 1.62 V
-40 C the kit moves the pfet_01v8_lvt threshold to 0.678 V, and the limited tail leaves
89.4 mV of overdrive against the 100 mV of the locked corners' row. A wider tail would raise it
at the price of first-stage gain, so it would have to be judged again in `offset_mc`.

**The code-16 trip comes from the DAC plate drivers.** At eval the pmos pair lifts both gates by
about 45 mV at tt through its gate capacitance. The sense-side DAC plates hang on the gate
behind the on-resistance of their drivers, so they follow the gate by 2.5 to 5 mV and recover
during the decision, while the ref-side dummies sit straight on dach and dacl. A scratch deck
of nominal copies at code 16 (0.1 mV a cycle, reltol=1e-4, tt) gave a trip of -0.35 mV for the
cell, -0.05 mV with the sense-side down plates tied straight to dach, and +0.05 mV with every
sense plate on its rail. The input-select logic and the half-step plate made no difference.
The ref-side dummies need the same source impedance as the sense plates.

**The ref-side dummies now rest behind switches.** Each dummy group sits on the rest rail of
its sense-side group (rest_low for the lift units, rest_high for the drop units) through a
switch of the size that holds the sense group at code 16, held on. With the coarse-rail DAC
the sense plates rest behind two switches in series, and the worst code-16 trip had grown to
0.57 mV (comparator_pmos -0.57, comparator_nmos at 1.25 V +0.43 mV). With the dummy switches
`trim` at tt gives -0.09 mV worst, and the supply bench moves the trips by 0.05 mV at most
(`signoff sim signoff/okerep.toml trim supply --corner tt`, commit b726428).

**The first-cut pmos first stage had a gain of about 3.** The 4 um switch tail lifted the pair
source to within 0.3 V of VDD, so the lvt pair ran at 500 to 800 mV of overdrive (gm/Id 2 to 4)
and both di nodes reached 1.7 V in 0.2 ns at tt, before the latch split. A latch offset of
10 mV then came back to the input almost whole. A tail that limits the current (2 x 0.5 um or
4 x 0.5 um) brings gm/Id to 7 to 12 at tt and ss_cold (scratch waveform deck, second cycle).

**A stronger latch splits the outputs before di has risen.** The latch tail turns on with the
first stage, so out_s and out_r sag as soon as the latch NMOS outdrives xlis, and the latch
regenerates from its own offset. With 2 x 0.15 um latch NMOS devices the outputs split at
di = 0.31 V at ss_cold against 0.51 V for 1 x 0.3 um. Latch area is therefore bought in L
at the first-cut W/L, with a weaker latch tail and a wider xlis. At ss_cold the split still comes
at di near 0.6 V, because the standard PMOS xlis has only about 1 V of gate drive there.

**A 16 x 1 um pmos pair kicked its own inputs.** With that pair and a 2 x 0.5 um tail,
`offset_mc` at tt gave 2.9 and 3.3 mV, but `resolve` found no decision for +1 mV at ss_hot.
The waveforms showed the sense reservoir only 0.2 mV above the ref at the sampling edge of
the measured cycle. The limited tail lets src fall to 0.3 V in the first reset and 0.9 V later
and rise to 1.5 V in every evaluation, and the pair's gate capacitance carries that swing onto
both gates, whose networks (50 pF behind 100 kOhm against 10 pF behind 1 kOhm) settle
differently. The pair went back to L = 0.5 um, which halves its gate capacitance and passes
`resolve`. The same cell at ss_cold gave trip lists in which every copy changed its decision
in the same cycle, seen with bypass=0 as well, so the coarse trips came out 5 to 15 mV high and
the fine pass started above the trip. The shared DAC rails of the eight copies are one path for
such a common kick; the cause is not confirmed.

**The code-16 trip at tt is not from the ready gate.** With ready taken from the buffered
outputs through a NOR with two pull-up stacks in opposite order (commit dbfeceb), the first-cut
cell trips at -0.63 mV at code 16 (`trim`, tt) against about -0.7 mV before, with steps of
2.84 to 2.87 mV and a 42.7 mV range. `resolve` gives 3.12 and 2.72 ns for comparator_pmos at
ss_cold and ss_hot, and `ramp` has no reversals at tt and ss_cold. The hot fast crossings, where
the old gate moved the trip by up to -3 mV, were not rerun.

**A wider latch NMOS than xlis took the pmos decisions away from the input.** In a first resize
of comparator_pmos the latch NMOS pair was as wide as the PMOS devices that hold the outputs
high in reset. The NMOS pair then pulled both outputs down before di had risen, so every copy
gave the same decision whatever its input, and no copy tripped within +/-160 mV. The hold
devices must outdrive the latch pair in reset.

**Any larger pmos latch or reset made the decisions erratic at ss_cold.** With the
standard-Vt pair, the latch scaled four times in width at the same ratios, the latch NMOS and
xlis only doubled, or the di resets alone at 1 x 0.3 um each gave 12 to 32 reversals in 60
cycles within +/-1.5 mV of the trip at ss_cold (trtol=1), and the four-times latch still gave 3 at
reltol=1e-4 trtol=1. The first-cut latch and resets with the same pair gave none. The four-times
latch with the first-cut lvt pair also reversed (25), so the pair alone does not explain it, and
the cause is not found.

**The offset bench stopped on a copy outside its ramp.** With comparator_pmos still the first
cut, some of its copies trip beyond the 5 mV-a-cycle coarse window, their `meas` found nothing,
and the next `let` on the missing vector was an ngspice error that voided every sample, so
neither type got a figure (CI run of d4b3db8). Each measured name is now set before its `meas`,
a copy that is not found marks only its own type, and that type's figures are withheld, so
comparator_nmos is still judged while comparator_pmos is open. The fine pass also went from
0.25 to 1 mV a cycle, which adds under 0.3 mV rms to a trip and nearly halves the run.

**The trim bench's windows missed the resized comparator_nmos.** In the CI run of d4b3db8 the
VREFcm copy read above at the start of its fine window at ss_cold (codes 0 and 16), and three
code-0 or code-31 trips fell outside the coarse window at ff_cold, so the four trim rows had no
figure at those corners. The ramp runs at 80 MHz, where tracking through the PMOS sampling
switches at 0.9 V lags the coarse ramp by a few mV at ss_cold. The coarse window is now 12 mV
either side of the predicted trip and the fine window starts 4 mV below the coarse trip.

**The trim bench now searches with held inputs.** Each case (comparator_nmos at 1.25 V and
0.9 V, comparator_pmos at 0.55 V, codes 0, 16 and 31) is one copy with its own pin and DAC-rail
networks (benches/trip_copy.inc), and its sense pin is held a set offset from its reference.
benches/trip_search.inc runs short transients of three clock edges at 80 MHz, each from a fresh
operating point, and uses the third decision. Between runs every copy moves its offset outward
in doubling steps from 0.8 mV until it has seen both decisions, then by halves until the
bracket is 0.1 mV, which takes seven runs. Since the input is held, the tracking lag that the
ramps carried does not enter a trip. At tt the code-16 trips moved by at most 0.03 mV against
the ramp deck, codes 0 and 31 by at most 0.13 mV, and the same search at reltol=1e-4 put every
trip within 0.09 mV. A trim run takes 1.5 to 3 CPU minutes instead of 15 to 25.

**The trim rows had no figure at ff_cold because of a false operating point.** There gmin
stepping reported success with the sense and ref pins 120 to 680 mV off their sources, and
the pins, which relax through 1 kOhm and 10.8 pF, were still 8 to 21 mV off after three
edges. The trim and supply decks set `gminsteps=0`, so ngspice goes to source stepping or the
transient operating point, and the pins start within 0.1 mV. At tt Newton converges directly
and neither path is used. The resolve decks had the same trouble at the crossed corner ff 1.98 V
-40 C with high passives, where no comparator decided, and now skip gmin stepping too. At the
locked slow corners their runs do not change, because Newton converges there directly.

**Source stepping stopped converging once the comparators grew.** With the cells of 4eb2159 the
trim run at ff_cold failed source stepping in the transient's operating point and then sat in
ngspice's transient operating point until its 30-minute time-out. `op` on the same circuit
converged by source stepping, so the two differ in ngspice, not in the circuit. The default
transient operating point runs 10 us in 100 ns steps with the clock running, 800 periods of
nine comparators. The deck now gives every pin an `.ic` at its own source's level, offset
included, which lets source stepping converge in about half the rounds, and sets `optran` to
200 ns in 1 ns steps for the others. Those start with every pin within 0.02 mV of its source,
and the five trim rows are met at ff_cold (2.86 to 2.91 mV steps, 43.5 mV range, 0.08 mV at
code 16, `signoff sim signoff/okerep.toml trim --corner ff_cold`, this commit). The kickback run at
ss_cold had found an operating point with the sense reservoirs 0.21 V below their 100 kOhm
holds. A nodeset of every pin at its hold level puts them there, and the run gives 0.025 mV
(`signoff sim signoff/okerep.toml kickback --corner ss_cold`, this commit).

**The tie bench hung the same way at ff_cold** once the di resets were 8 x 0.6 um. In the CI
run of 68dec27, 11 of its rounds failed source stepping, and the fallback ran past 17 minutes in
its 21st round. The tie deck now holds its pins for the operating point and bounds the fallback
as the trim deck does. At ff_cold 11 of 22 rounds then took the fallback, the bisection closed
within 1 uV on both types, the row read 0, and the run took 3.3 CPU minutes (`signoff sim
signoff/okerep.toml tie --corner ff_cold`, commit c1c3ab4).

**The kickback run at ff_cold then lost its reservoirs.** With the larger di resets, source
stepping failed there in the CI run of 68dec27, and the fallback transient operating point left
the sense reservoirs up to 90 mV below their holds, which a 100 kOhm hold on 50 pF cannot mend
within the run, so the decisions went against the 10 mV input and no figure was printed. An
`.ic` on the pins does not reach the fallback. Each reservoir now also sits on its hold through a
100 Ohm bench switch that opens at 50 ns, a cycle before the first measured kick. The kick
difference is 0.046, 0.017, 0.045 and 0.042 mV at tt, ss_cold, ss_hot and ff_cold (`signoff
sim signoff/okerep.toml kickback`, commit 97a57dd).

**The trip moves little with the supply.** benches/supply.sp holds each case at code 16 on
1.62 V and on 1.98 V in one deck, each supply with its own clock buffer, with the references
and DAC rails at their nominal levels. With the resized comparator_pmos the largest move at tt
is 0.15 mV (comparator_pmos, -0.32 to -0.47 mV), and comparator_nmos moves by 0.10 mV at 1.25 V
(`signoff sim signoff/okerep.toml supply --corner tt`, commit a6852ba).

**The offset bench counts reversals and runs shorter.** Its coarse pass now ramps 8 mV a cycle
for 14 cycles, so trips from -52 to +52 mV are found, and its fine pass starts 12 mV below
each coarse trip and runs 15 cycles at 1 mV. Two samples at tt took 6.3 minutes a sample
against 8.5, and each comparator_nmos trip stayed within the 1 mV grid of the old one. Both
passes count the decisions below after a copy's first above, which the two
`ramp_reversals_mc` rows hold at zero in every sample.

**A residual beyond the null ramp could read inside the limit.** The reference inputs droop
with the trim DAC's draw, so at the ends of the code the ramp spans less than +/-2.2 mV at the
pins, and an offset beyond it was first printed as the ramp's end value, as low as 1.3 mV. The
null figure script now withholds the worst-case figure of a sample in which any comparator lies
beyond the ramp or at the end of its code, so that sample cannot pass.

**Mismatch copies of comparator_nmos reversed decisions.** In the CI run of b726428, 4 of the 8
offset_mc samples had comparator_nmos copies that read below after their first above. The
decisions came 3.1 to 3.8 ns after the edge, so they were not late. The nominal cell showed
0.02 mV of memory between a cycle after a 20 mV above and one after a 20 mV below, which rules
out hysteresis. The cause was the simulator's Newton tolerance (see "Simulator settings for
comparator decisions"), and offset_mc now runs at reltol=1e-4.

**Switch charge reached the pins through the rest rails and the sampling switches.** An
instrumented copy of `refcurrent` at ff_cold, with a 0 V source on every device terminal at dach,
dacl, ref and the coarse rails, put the whole 1.07 uA code-31 draw through the fine rest
switches (xrhf) from rest_high into dach. The dropped plates' rest switches open at the rising
edge and leave their channel charge on rest_high, which sat on dach at that moment: 3.3 fC a
cycle for a comparator_nmos and 7.2 fC for a comparator_pmos. The ref-side dummy holds were
not the cause, because their switches never toggle. The rest rails now also sit on the coarse
rails from the rising edge until `slow` falls (one AOI22 and a clock inverter make `window_b`),
so that charge goes to the dirty reservoirs. At code 16 and while nulling both rails stay on
dach and dacl as before.

The kick difference of comparator_nmos at VREFP came from its 16 um PMOS sampling switches.
They leave the same charge on in_s and in_r when track opens, but the sense pin sits on a 50 pF
reservoir and the ref pin on 10 pF behind 200 Ohm, so at eval the ref pin had moved about three
times as far (0.96 against 0.29 mV at ff_cold). Each input node now carries a half-width dummy
(8 um, same length, drain and source on the node), driven from trackb through its own
inverter. The dummy turns on one gate delay after its switch has opened, so it takes its charge
from the pin side only. A dummy driven from track would take part of its charge from the gate
while the switch still conducts, in a share set by the pin network, which the null cannot see.
comparator_pmos keeps its 2 um NMOS switches, whose difference was 0.04 mV at most.

| Row, `signoff sim` on the changed cells | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| kick difference (mV), before (CI b726428, ff_cold rerun on 7623da7) | 0.547 | 0.329 | 0.366 | 0.683 |
| kick difference (mV), after | 0.051 | 0.025 | 0.050 | 0.046 |
| reference current (uA), before | 0.942 | 0.383 | 0.399 | 1.092 |
| reference current (uA), after | 0.346 | 0.255 | 0.319 | 0.509 |

The trim range at tt fell from 44.76 to 43.93 mV because rest_high no longer jumps 33 mV
during a code-31 kick. With the dummies, true gmin stepping at ff_cold left the kickback deck's
sense reservoirs at 0.02 and 1.94 V, so that deck now sets `gminsteps=0` as the trim, supply and
resolve decks do. Its start stays fragile, because the reservoirs hold through 100 kOhm. Two
attempts were not kept: a faster window edge (0.47 uA at ff_cold, but no operating point at
ss_hot) and a start from initial conditions (the gates pulled the reservoirs 20 mV off).

**The offset bench searches in place of its two ramps.** Each copy now runs a
successive-approximation search inside one transient of ten edges at reltol=1e-4. After every
decision a charge step moves the copy's 20 pF sense reservoir against it, 33.14 mV first and
1/1.8 of the one before after that, so the search reaches +/-64 mV even at ss_cold, where a step
lands at about 0.87 of its nominal size (high MIM, and the sampling caps join the pin late in the
step). The step is shaped by a sin^2 window from 9 to 17 ns after each edge, so it adds no
breakpoints. benches/offset_pairs.inc reads the pairs of pin difference at the edge and
decision, takes the trip as the middle of the highest input decided below and the lowest decided
above, and withholds a type's figures if a copy's bracket is wider than 1 mV or one-sided. The
reversal rows became `search_reversals_mc_nmos` and `search_reversals_mc_pmos`: a decision
counts when it contradicts another of the same copy by more than 5 uV. Against the ramps on the
same seeds (samples 1 and 2 at tt and ss_cold, commit ca9575c), every trip lies in the old 1 mV
grid step, the sigmas agree within 0.23 mV, and a sample took 10.0 CPU minutes at ss_cold and
8.9 at tt against 26.9 and 22.2 on a loaded machine. The reversal rows now see eight pairs a
copy near its trip, where the ramps gave 27 cycles, so a contradiction several mV from the trip
is seen only when a step lands there.

**A B-source current into the sense node tripled the Newton iterations.** With the step as a
B-source current into the reservoir, the first 4 ns at ss_cold took 3320 iterations against 1005
without it, and 1458 even with the current held at zero. The step is now a B voltage source
feeding a linear VCCS, which took 1005. The null bench's search drives a separate 1 pF
integrator with a B-source current and buffers it onto the pin with an E-source, and there the
same change made no difference (53947 against 53959 iterations for tt sample 1).

**The di resets set most of the comparator_nmos offset.** offset_sigma_nmos was 8.45 mV at
ss_cold in the CI run of 4eb2159, with 12.50 mV in its first sample. We reran that sample (eight
copies, seed 1, reltol=1e-4) with one pair of devices changed at a time, which keeps every
other device's draw. Longer latch devices (L = 0.3 um) raised the sigma to 15.2 mV and longer
latch inputs to 14.0 mV, and an eval driver of twice the width left it at 12.6 mV. The 2 x 0.3 um
PMOS resets of di were the term: at 4 x 0.6 um the sigma fell to 9.5 mV, at 4 x 1 um to 7.8 mV
and at 8 x 0.6 um to 7.6 mV, and every copy's trip moved towards zero (the worst from -22 to
-13 mV). Each reset is 2 x 0.3 um of pfet_01v8 with about 7.6 mV of threshold sigma, and a
reset that lets go later keeps its di node up while the pair has already started to pull it
down. The resets are now 8 x 0.6 um. The copy's comparator power at ss_cold rose from 40 to
45 uW.

In the CI run of 68dec27 offset_sigma_nmos was 4.1 mV at tt and 5.0 mV at ss_cold. The same
test on comparator_pmos, whose di resets are 0.5 x 0.15 um NMOS, moved its sigma in ss_cold
sample 1 from 8.73 mV to 8.40 mV at 1 x 0.3 um and to 7.70 mV at 2 x 0.5 um, with no reversal
(offset_mc searches of that sample run directly in ngspice on the cells of 64c0e50). So the
resets are a smaller part of the comparator_pmos offset. That cell keeps its resets, because a
larger reset once made its decisions erratic at ss_cold and the change has not been run at the
other corners.

## Simulator settings for comparator decisions

**At reltol=1e-3 with a 1 ns largest step a lone comparator decided at random.** On a ramp
without breakpoints the step is set by the truncation error alone, and we take it that the
latch regenerates inside one or two steps that ngspice accepts before the small difference
built up by the first stage is resolved. The review deck gave mixed decisions across 120 mV, and the study below
gave 23 reversals in 60 cycles for each type at tt. The project runs at
`reltol=1e-3 trtol=1 klu` with `.tran 1n`. benches/ramp.sp keeps the review case (both types
alone at code 16, 5.2 mV a cycle from -60 to +60 mV) and prints each type's reversals, which must
be zero.

The study decks put each type alone at code 16 on its own reference and input network and
clock buffer, and ramped the input with no breakpoint inside the window. A screening pass at
0.1 mV a cycle over +/-3 mV (60 cycles) threw out the settings that reversed or missed; a fine
pass at 0.025 mV a cycle (50 cycles, 1.3 us) compared the rest with reltol=1e-5 and a 20 ps
largest step. Trips are the input at the clock edge of the first decision above, on the cells of
commit 8b41f7d. CPU is ngspice's total time for the run on a shared machine, so take it to
about 10%.

| Settings (with klu, `.tran 1n`) | tt nmos / pmos trip (mV) | ss_cold nmos / pmos trip (mV) | CPU tt (s) |
|---|---|---|---|
| Screening, 0.1 mV a cycle | | | |
| reltol=1e-3 | 23 / 23 reversals | 27 / 33 reversals | 15.6 |
| reltol=1e-3, largest step 200 ps | 17 / 9 reversals | not run | 22.2 |
| reltol=1e-3, largest step 100 ps | 0.151 / +0.852 | not run | 29.8 |
| reltol=1e-3 method=gear | 0.151 / -0.248 | 39 / 34 reversals | 21.0 |
| reltol=1e-3 trtol=2 | 0.151 / -0.548 | 23 reversals / 0.045 | 21.4 |
| reltol=3e-4 | 0.151 / -0.448 | not run | 22.6 |
| reltol=1e-3, largest step 50 ps | 0.151 / -0.548 | not run | 50.9 |
| reltol=1e-3 trtol=1 method=gear | 0.151 / -0.648 | not run | 38.6 |
| Fine, 0.025 mV a cycle | | | |
| reltol=1e-5, largest step 20 ps (reference) | 0.088 / -0.737 | 0.136 / 0.061 | 132.8 |
| reltol=1e-4 trtol=1 | 0.088 / -0.737 | 0.136 / 0.061 | 75.8 |
| reltol=1e-4 | 0.088 / -0.687 | 0.111 / 0.036 (1 pmos reversal) | 39.7 |
| reltol=1e-3 trtol=1 | 0.088 / -0.687 | 0.136 / 0.011 (2 pmos reversals) | 34.2 |

trtol=1 is the cheapest setting whose trips stay within 0.1 mV of the reference at both
corners (0.05 mV at most), at about 1.8 times the CPU of the erratic default in the screening
pass. Within 0.05 mV of
its trip comparator_pmos still flips now and then at ss_cold; a bench that needs the trip finer
than 0.1 mV uses reltol=1e-4 trtol=1. A 100 ps largest step is a trap: its decisions were clean
but comparator_pmos tripped 1.6 mV off. gear integration, trtol=2 and a 200 ps largest step
reversed at ss_cold or tt.

**The study's settings do not converge a mismatched comparator_nmos.** The study ran nominal
cells. offset_mc sample 1 at ss_cold (the bench's decks rerun alone with the sample's seed)
gave these comparator_nmos trips on the 1 mV fine ramp:

| Settings | Trips of the eight copies (mV) | Reversals | CPU (min) |
|---|---|---|---|
| reltol=1e-3 trtol=1 (project) | 0.16, -3.83, -2.84, -2.84, -4.83, -0.83, 9.16, 7.16 | 3 | 10.8 |
| reltol=1e-4 trtol=7 | -0.83, -2.83, -2.84, -0.84, -4.83, 0.17, 10.16, 7.17 | 0 | 12.4 |
| reltol=1e-4 trtol=1 | -0.83, -3.83, -2.84, -1.84, -3.83, 1.17, 9.16, 9.16 | 0 | 22.5 |
| reltol=1e-5 trtol=1 (reference) | -0.83, -3.83, -2.84, -1.84, -3.83, 1.17, 9.16, 9.16 | 0 | 48.4 |

reltol=1e-4 with trtol=1 matches the reference within 1 uV on every copy. The comparator_pmos
sigma was 5.80 mV in the first three rows and 5.72 mV in the last. At reltol=1e-3 the Newton
tolerance of a node near 1.25 V is about 1.25 mV, the size of the errors seen, and the
mismatched pair no longer cancels the error on its two sides as the nominal one does. The reversals of
`ramp_reversals_mc_nmos` were this error: the copies alternated inside a band of 1 to 2 mV
while their decisions came 3.1 to 3.8 ns after the edge. offset_mc now runs at reltol=1e-4
(with the project's trtol=1), about twice the CPU of a sample. The null
bench keeps reltol=1e-3, because at 1.6 times the cost its 48 samples would take `.ci/run` past
its 120 minutes. Its comparator_nmos codes and residuals therefore carry errors of the same
kind: paired runs of two ss_cold samples moved the thresholds by 1 to 6.5 mV between reltol=1e-3
and 1e-4, and at 1e-4 every residual of both samples lay within 1.46 mV with no reversal
(`offset_after_null` stays open for this reason).

**The null bench now searches its residuals at reltol=1e-4.** The 22-cycle ramp gave way to a
successive-approximation search of eight decisions from 455 ns, which steps each sense input
against its comparator's held decision by a step that shrinks by 1.6 a cycle (a B-source
current into a 1 pF bench integrator, the pin on 25 Ohm into its 50 pF reservoir). Each residual
is the midpoint of the highest input decided below and the lowest decided above, within about
0.06 to 0.09 mV. A sample ends at 644.5 ns in place of 1030 ns. The run stops at 440 ns, after
the last null decision, and resumes with `option reltol=1e-4`, which doubles the cost of the
search cycles only. Two tt samples took 3.9 CPU minutes each (`signoff sim signoff/okerep.toml
null --corner tt --samples 2`, commit of this note), against about 4.3 for the old ramp at
reltol=1e-3 and 6.3 for the whole search sample at reltol=1e-4. The null itself still runs at
reltol=1e-3, and its codes can be a step off: sample 2 at tt ended with vrefp_clean and
vrefn_clean at 16 and 19, where a run at reltol=1e-4 throughout chose 15 and 18. The search
then reads the residual of the code the null chose, +1.80 mV for both against -1.15 and -1.18,
so a wrong code shows as a larger residual, never a smaller one. One decision of that sample
read below 6.6 uV above an input that it had read above. Such a crossing, up to 0.02 mV, is
taken as a tie at the trip. At reltol=1e-3 the search had found crossings of 5 uV and more on
the mismatched comparator_nmos copies, and residuals up to 1.5 mV off.
The offset bench counts a crossing above 5 uV as a reversal, and the null bench takes one up to
20 uV as a tie. The tighter figure rests on the 1 uV agreement of trips between reltol=1e-4 and
1e-5 in offset_mc, where each copy has its own clock buffer and networks. In the null bench the
five comparators share the references and the controller, and its one crossing at reltol=1e-4
was 6.6 uV, so the two benches do not use the same figure yet.

**A sum in braces after a minus sign loses its brackets in a B-source.** In ngspice,
`time - {search_start + 11.25n}` inside a B-source expression reads as time - 455n + 11.25n, so
the first null search deck's steps were 0.66 of their size. The null deck now makes every such
sum a `.param` of its own. The offset deck had the same fault in `time-{window_start+window/2}`,
which put its step decay's centre 8 ns early, so its first step was 33.14 mV, not the 40 mV it
asked for, in every run up to the CI run of 68dec27. The deck now names the centre as a
`.param` and asks for 33.14 mV, which gives the same steps as that run (checked on the step
source alone in a short ngspice deck, and `signoff sim signoff/okerep.toml offset_mc --corner
ss_cold --samples 2` on commit c228156 gave sigmas within 0.03 mV of that run's). The first step's 0.72 of nominal at ss_cold is 0.83 from
this fault times about 0.87 from the pin.

**The unconverged null picks the wrong code.** In the CI run of 68dec27, 8 of the 48 samples
had a residual above 2 mV. We reran the two worst at reltol=1e-4 throughout. In tt sample 12
vrefp_clean ended at code 14 in place of 13, and its residual went from -2.87 to -0.005 mV, so
the sample's worst fell to 1.53 mV. In ss_cold sample 11 vrefp_dirty ended at 16 in place of 15,
and its residual went from -3.90 to -0.87 mV, but vrefp_clean's decisions then crossed by 34 uV,
which withholds the sample's figure. Each run took about 7.5 CPU minutes against 3.9.

**The null now runs at reltol=1e-4 around every decision.** We compared settings on ss_cold
sample 1 of the null bench (seed 1, commit 0d92287 cells), each a whole null and residual search,
run by hand with signoff's own start-up file and deck. The reference ran at reltol=1e-5 trtol=1
without bypass. Residuals after the null (mV):

| Settings | vrefp_dirty | vrefp_clean | vrefn_dirty | vrefn_clean | vrefcm | CPU (s) |
|---|---|---|---|---|---|---|
| reltol=1e-5 trtol=1, no bypass (reference) | -0.397 | -0.268 | -0.326 | 1.097 | -1.247 | 844 |
| reltol=1e-4 trtol=1 throughout | -0.397 | -0.324 | -0.326 | 1.089 | -1.248 | 458 |
| reltol=1e-4 from 1 ns before each edge to 10 ns after it, 1e-3 between | -0.397 | -0.323 | -0.326 | 1.153 | -1.247 | 405 |
| reltol=1e-3, search at 1e-4 (the earlier deck) | -0.397 | -0.267 | -0.326 | 1.110 | -1.248 | |

Every setting chose the codes 15, 15, 18, 17 and 15, and every residual lies within 0.06 mV of
the reference, which is about the width of the search's last bracket (0.05 to 0.09 mV), so the
differences are the search's quantisation. The three 1e-4 and 1e-5 runs shared the machine, so
their CPU times compare with each other. On sample 2 the windowed and the plain 1e-4 runs chose the
same codes and their residuals agree within 3 uV, at 161 s against 241 s. The null bench now
steps at reltol=1e-4 from 1 ns before each rising clock edge to 10 ns after it, which covers the
end of tracking, the DAC kick and the regeneration of a near tie, and at 1e-3 for the rest of
the cycle, with stop and resume in the deck's control block. The residual search runs at 1e-4
throughout. The earlier deck agreed on these two samples, but not on tt sample 12 of the CI run of 68dec27,
where it ended vrefp_clean at code 13 with -2.87 mV. The windowed deck (`signoff sim` decks of
commit 03ef369, rerun by hand with seed 12) and the plain 1e-4 run both chose code 14, with
residuals of +0.070 and -0.005 mV, and agreed within 1 uV on the other four comparators, at
291 s against 350 s.

**A near tie in the search needs reltol=1e-5.** In the CI run of e6f9574 (static-rail
comparators, the windowed null) 47 of the 48 samples met the 2 mV residual row, at 0.78 to
1.57 mV. In ss_cold sample 16 the vrefcm comparator read above at -0.0087 mV and below at
+0.0133 mV, a crossing of 22 uV, more than the 20 uV that the figure script takes as a tie,
so the sample gave no residual and counted one reversal. The deck of that run, rerun by hand
with the search at reltol=1e-5, read above at -0.0087, +0.0130, +0.0202 and -0.0721 mV and
below at -0.1287 mV: the trip lies at -0.100 mV, and at 1e-4 the comparator had decided
+0.0133 mV about 0.11 mV wrong, at the edge of the 0.1 mV to which the study above holds
1e-4. The run took 313 s against 254 s. The residual search now runs at reltol=1e-5, which
brackets a trip to 0.05 mV with decisions good to a few uV; the null's codes, chosen before the
search, do not change.

## Whole circuit

**A 136-cycle regulation run did not finish within 30 minutes** at tt. A 30 ns copy of the deck
showed 117 s of netlist expansion and about 55 ms a time point at about 585 time points a
cycle, which puts the whole run near 70 minutes. The first cut had about 1650 transistors in the
buffer and 230 in the bench and controller drivers, twice the plan's 800. The blocks are being
cut back (comparators from 198 devices to 110, phase generators from 60 to 26, packet cells from 50 to 30, load_select from 57 to 33), the
controller's trim and arm drivers are inv_1, and the bench's input and code steps share the
clock edge's breakpoint.

**The decks stepped at 50 ps.** With `.tran 50p`, ngspice caps the step at tstep, so every
cycle took about 566 time points whether anything moved or not. A 200 ns copy of the null deck
took 182 s of analysis; with `.tran 1n` it took 64 s for 1443 time points, and the step is set by
the truncation error. trtol made no difference once the cap was gone, and gear integration was
slower. The whole-circuit and null decks use a 1 ns tstep, and the KLU solver halves the factor
time.

**d_cosim reported time reversal again with 1 ns steps.** The 100 ps input delay of the
controller's bridges was shorter than the new largest step, so an input event could land inside
a step that ngspice had already accepted. The input delay is 1.1 ns. The controller samples at
the falling edge, 12.5 ns after the decisions, so the extra delay costs nothing.

**The null bench could not run its raw-offset pass after `reset`.** Icarus's VVP image can't be
started twice in one ngspice session ("This VVP simulation has already run"), so a second
transient ran without the controller. The bench now does both passes in one transient: the raw
ramp first, with the controller held in reset and null kept from the comparators by a bench
gate, then the null and the fine ramp.

**The null bench does not fit CI.** One sample of five comparators and the controller takes
about 10 CPU minutes for 2.06 us (`make null`, tt, one nominal sample), so the 48 runs of the
offset row take about 8 CPU hours. The bench runs outside CI as `make null`, and the offset row
is open.

**Time reversals voided most whole-circuit runs in CI.** With the 1.1 ns input delay the
regulation run at tt was clean, but the runs at ss_cold, ss_hot and ff_cold, and every start-up
run, logged time reversals during the null search, about 75 ns apart. The reversal comes from a
step that ngspice rejects after the co-simulated controller has already moved on, which no input
delay prevents. The figures read from those waveforms meet their limits, and the rows stay open
until the next CI run. The controller now runs as XSPICE gates (see "Controller and
co-simulation").

**The start-up deck voided itself.** It measured when `ready` rose, and `ready` waits until every
clean replica has walked its overshoot back, which at tt takes longer than the 3.5 us run (VREFN
clean was still 0.3 mV high). A failed measure voids the run, so the crossing and overshoot rows
got no figure although the waveforms meet them. The deck now ends at 2.5 us, once every
reservoir has crossed and peaked, with no measure that can fail; measure/okerep_figures.py fails
if a reservoir's peak lies within 100 ns of the end, because its overshoot would then read low.
`ready` is left to the model.

## Simulation cost

We profiled with ngspice's `rusage` on scratch copies of the regulation deck at tt (commit
9b3f2c3, gate-level controller, reltol=1e-3 without trtol). The first 16 cycles, where the
controller runs the null and the load is idle, take 243 time points a cycle. Over the first 40
cycles the mean is 411 time points a cycle with 26% rejected, so the regulating cycles take
about 500. The load is not the cause: a copy with the load live from the first cycle but every
comparator far from its threshold took 215 a cycle. The cost is the five comparators deciding
within a fraction of a millivolt of their trip every cycle, which needs short steps through the
regeneration. It belongs to the circuit, and the bench's breakpoints (the clock and window
edges, one input and code step at the clock edge) add little to it.

**trtol=1 doubles the time points.** On a 16-cycle copy it gave 8591 time points against 3447,
183 s against 89 s. It stays, because the comparators' decisions need it (see "Simulator
settings for comparator decisions").

**bypass=1 saves a quarter of the device evaluations.** The same copy took 66 s against 89 s
with the same time points. We checked it on the figures that do not depend on the loops'
decision sequence (`signoff sim` of `packet` and `resolve` at tt, trtol=1, with and without
bypass): the clean packets moved by 0.5% at most (23.33 against 23.44 fC up at VREFP, 36.33
against 36.23 fC at VREFN), the dirty packets by 0.03% and the resolve times by 0.01%. The
null bench gave 0.844 against 0.845 mV after the null and 2.443 against 2.444 mV before it. The
regulation run at tt gave 172 against 175 uV of ripple, inside the 8% that the start state
alone moves it, and took 16.5 against 22 minutes. Every bench runs at
`reltol=1e-3 trtol=1 bypass=1 klu`.

**Whole-circuit runs are 16 to 26 CPU minutes.** With the gate-level controller, trtol=1 and
bypass=1, the regulation run took 16.5 minutes at tt and 26 minutes at ss_cold, and the
start-up run 17 minutes at ss_hot (`signoff sim signoff/okerep.toml`, one at a time on a shared
machine). The ss_cold regulation run misses the 20-minute aim.

**The null sample lost its raw ramp.** A null sample at ss_cold with mismatch took about 8.5
minutes with the raw ramp, of which the 23 cycles of the raw ramp alone took 200 s (9432 time
points, 410 a cycle). The raw offset at code 16 is now worked out from the searched code k and
the residual r as r - (k - 16) times the nominal 2.85 mV step, which the trim bench holds to
2.79 to 2.90 mV over the corners, so the figure is good to about 1.6 mV at the ends of the code.
Codes 0 and 31 are flagged, since the raw offset may then lie beyond the trim range. A sample
is now 41 cycles and took 2.4 minutes at ss_cold.

**The coarse-rail DAC cost 70% more CPU.** In the CI run of b726428 `signoff/okerep.toml`
took 615 CPU minutes and 80 minutes on eight cores, against 407 and 57 for d4b3db8. Each
comparator has 81 more transistors, whose phase logic switches every cycle, so the regulation
runs took about 35 CPU minutes, the start-up runs about 30, a null sample about 4.5 and an
offset_mc sample about 9. The held-input trim search saved about 70 CPU minutes over the four
trim runs, and the shorter offset ramps about 20. The DAC's phase logic is the place to win it
back: fewer gates that toggle in every cycle, or a cheaper way to end the coarse window.

**The start-up figure script took a sawtooth tooth for a rise.** In the CI run of b726428 the
tt start-up run had no figures, because VREFP dirty, which now also feeds the DAC's coarse rail,
regulates with a sawtooth of about 3 mV, and its highest tooth fell in the last 100 ns of the
run. A reservoir now counts as still rising only when its last peak exceeds every earlier value
after its crossing by more than 2 mV (tests/test_figures.py has both cases), and the rerun of the
start-up bench at tt on commit ec44b2f gives a crossing of 1.00 us and 11 mV of overshoot.

**The coarse-rail DAC made each iteration dearer, not the steps shorter.** A 705 ns copy of
the regulation deck at tt took 11406 time points and 46902 iterations with the cells of
b726428, against 11177 and 44601 with the cells from before the coarse-rail DAC (a6852ba). The
DAC's 450 extra transistors (1545 in the deck against 1095) raised the cost of each iteration
by about 70%, although every trim code is 16 in regulation and they sit still. The packets take
119 of the 428 time points of a regulating cycle. An attempt that made both comparator types
reset about 1.1 ns after kick falls, so that the five resets share their short steps, cut a
null sample's iterations by 8% and the whole-circuit runs by 0 to 4% (within the spread of the
decision sequence), and was not merged. Fewer devices are the way on, for example one coarse
and one fine switch per direction shared by the plate drivers (about 14 devices a comparator).

**The CI run of 4eb2159 took 837.8 CPU minutes and 115 minutes on eight cores** for
`signoff/okerep.toml`, against 615 and 80 for b726428. offset_mc at reltol=1e-4 costs about 22
CPU minutes a sample against 9, and the trim run at ff_cold stayed in ngspice's transient
operating point (source stepping had failed under `gminsteps=0`) until its 30-minute time-out.
The kickback run at ss_cold in the same CI found an operating point with its sense reservoirs
0.21 V below their hold level and printed no figure. Both decks start from an operating point
that the added comparator devices have moved, and neither is mended yet.

**The static-rail DAC takes 40% off a whole-circuit iteration.** We ran a 30-cycle copy of the
regulation deck at tt (the run.sp and cells.spice that `signoff sim signoff/okerep.toml
regulation --corner tt` writes, stopped at 755 ns, which covers the null and 12 regulating
cycles), once with the cells of 0d92287 and once with those of 9adeb5e, by `ngspice -b` in a
scratch folder with the project's `.spiceinit` (one thread, `reltol=1e-3 trtol=1 bypass=1 klu`,
seed 1) and `rusage all` at the end. The two ran 40 minutes apart, each beside other runs on
a shared machine, so take the CPU to about 10%.

| Cells | Devices in the deck | Accepted / rejected time points | Iterations | Matrix load (s) | CPU user + sys (s) |
|---|---|---|---|---|---|
| 0d92287, coarse-rail DAC | 1545 | 9959 / 3803 | 56096 | 320.8 | 418 |
| 9adeb5e, static rails | 1070 | 9912 / 3947 | 55237 | 190.5 | 253 |

The whole regulation run at tt, rerun the same way from the deck that signoff wrote for it (both
versions side by side, 3.255 us), took 31.8 CPU minutes with the old cells and 19.1 with the new
(57509 and 57169 accepted time points, 323152 and 319281 iterations, matrix load 1344 and 787
s), and the buffer's power fell from 442 to 386 uW. The same bench through `signoff sim
signoff/okerep.toml regulation --corner tt` on commit 9adeb5e took 10.6 CPU minutes earlier on a
less loaded machine, with every regulation row met (0.60 mV worst error, 168 uV ripple, 0.082 mV
mean error). A null sample at ss_cold (the deck of `signoff sim signoff/okerep.toml null
--corner ss_cold --samples 2`, sample 1, run again by hand with each cell version) took 4.77 CPU
minutes with the old cells and 2.29 with the new (10920 and 9690 accepted time points, 60462 and
52569 iterations). The two samples through signoff took 3.9 CPU minutes together, and
offset_after_null, which is still open, read 1.39 and 2.98 mV.

In the regulation runs the time points and iterations did not move, so the windows' edges
were not what set the step size, and the cost went down with the device count, by 39 to 40%.
The null sample, whose comparators run the DAC at many codes, lost 11% of its time points as
well and 52% of its CPU. The regulation runs miss the half that the CPU budget asks of the
comparator-bearing runs. The 119 and 117 devices that are left sit mostly in the parts that
every row leans on (input network, first stage, latch, hold latch and ready), and the rest of
the deck (phase generators, packet cells, load_select, controller drivers) now holds about as
many devices as the five comparators.

**The CI run of e6f9574 took 403.9 CPU minutes and 63.6 minutes on eight cores.** Against the
CI run of 68dec27 (634.3 CPU minutes for `signoff/okerep.toml`, 84.5 minutes in all), three
changes cut the cost and four benches joined. offset_mc left CI, and the offset rows take their
figures from the null's own samples. The static-rail comparators (119 and 117 transistors in
place of 214 and 212) cut a regulation run by about 40% and a null sample by about half. The
null became converged (reltol=1e-4 around every decision), and a sample still took only 2.0 to
3.4 minutes under the full CI load, against 6 to 8 for an unconverged sample of the old cells.
The model (7.3 minutes for four corners), the agreement bench (29.2 minutes, one regulation
deck), the flow (3.7 minutes) and the logic bench (seconds) joined, and the two planted faults
took 137 s. doc/cpu.md has the minutes of every bench. The null (135 minutes), the four
regulation runs (90), the four start-up runs (71) and the agreement bench (29) are the largest
parts, and every run stayed under half of its time-out. The total is 7 minutes over the budget of
400 (`cpu-budget`). The residual search at reltol=1e-5 that came after this run adds about a
fifth to a null sample.

## Crossed corners

**The precharge switch leaked 0.84 uA when off at ff, 1.98 V and 85 C** (`precharge`,
benches/crossed_corners.toml, ff_hot), so `null_clear_ok` read 0 although the latch had
cleared. In the buffer that current flows into the reservoir every cycle, about 21 fC at 40 MHz.
The switch is a 30 um pfet_01v8_hvt in place of the 20 um pfet_01v8. The off current is 0.17 nA
at ff_hot, and the on current is 354.7 uA at ss_cold against 351.4 uA before. The clear takes
about 0.1 ns longer.

**comparator_pmos trips beyond 1 mV at hot fast corners.** Its code-16 trip is -1.42, -3.07 and
-1.10 mV at ff 1.62 V 85 C, ff 1.98 V 85 C and fs 1.62 V 85 C (`trim`), so the resolve bench's
-1 mV case finds no decision there. The input pair runs at 560 to 740 mV of overdrive at those
crossings (`pairs`) and has little gain, and the ready gate, which hangs on the latch outputs with
out_s on the upper device of its NMOS stack, loads the two outputs unequally. In scratch copies
at ff_hot, swapping the stack moves the trip from between -3 and -2 mV to above +1 mV, and a
symmetric ready gate (two half-width stacks in opposite order, or ready from the buffered outputs
as in comparator_nmos) puts it between -1 and -0.5 mV. The cell has the buffered, symmetric
ready gate since commit dbfeceb; the hot fast crossings have not been rerun.

**comparator_pmos has 56 mV of pair overdrive at sf, 1.62 V, -40 C** (`pairs`), against the
100 mV row. The kit's sf corner moves the pfet_01v8_lvt threshold by 149 mV (37 mV for the
standard pfet), so the pair's threshold is 0.70 V, and the bench's sampling moment comes 255 ps
after eval (399 ps at ss_cold), when the common source is at 1.31 V. Not fixed.

**The resolve bench found no decision at sf, 1.62 V, -40 C on the static-rail cells.** ngspice
logged that source stepping failed, took the operating point from its transient fallback, and
all four cases stayed parked (`signoff sim benches/crossed_corners.toml resolve --corner
sf_cold`, commit 05326c7). The same deck run by hand with spice3 gmin stepping or with source
stepping in 200 steps resolved in 3.95 ns, so the fault was the operating point, not the
comparators. The resolve decks set `srcsteps=200` beside `gminsteps=0`, which leaves ss_cold
and ss_hot, where Newton converges directly, unchanged.

## Model

model/okerep_model.sv is a timed real-number model of the five slices, and
model/okerep_model_tb.sv runs it in Icarus (`iverilog -g2012`) around rtl/okerep_control.sv
itself, on the MDAC stimulus of the transistor benches (tests/cases/mdac_stimulus.txt, with
the same clock, windows and reset release as tests/cases/make_stimulus.py). Every number the
model uses comes from a parameter file, which model/model_bench.py writes from short block
decks run through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the bench's own corner. A name
that is missing, unknown or given twice, or a value that is not a number, stops the model.

### What the model computes

Each slice holds one voltage V on its reservoir capacitance C. The rest is one block per
effect:

- **Comparator.** At each rising edge the slice reads above when V - V_target + offset + noise
  is above its trip, (k - 16) steps for trim code k. During the null the input difference is
  zero (the sense input sits on the reference) and the trip is half a step lower. `above`
  changes one decision time after the edge. The noise is a Gaussian draw per decision from a
  fixed seed, and only the noisy run turns it on.
- **Packet.** A packet lands one packet time after the decision, only while `run` is high and
  only if the decision came before the clock fell, as the phase generator does. The block run
  gives the signed charge q_t that each cell moves into a reservoir at its target for each
  decision. A positive q_t is a pump in, q = C_P (2 VDD - V) with C_P = q_t / (2 VDD - V_target),
  and a negative one a pump out, q = -C_M (VDD + V) with C_M = -q_t / (VDD + V_target). At tt
  packet_cell moves +23.7 fC into 1.25 V on a below decision, so C_P is 10.1 fF and a packet
  into an empty reservoir is 36.3 fC, 0.18 mV on the 202 pF of VREFP clean.
- **Precharge.** The switch and res_high_po are a conductance g toward an open level V_open,
  i = g (V_open - V), fitted to the currents at 0 V and at the target. Between events V follows
  the exact exponential with tau = C / g. The latch sets on `arm` and clears on the slice's own
  `above` or on `nulling`, and clear wins.
- **MDAC load.** At the start of amp each side's bottom plate stands at vin plus a tracking
  residue a times the distance from the level it held at the end of the last cycle. The code
  sends it to the dirty replica (or VREFcm) in amp and on to the clean replica in fine. Each
  move shares charge with the reservoir through the series capacitance C_L C / (C_L + C), and
  each connection adds the fixed switch charge of its reference. For example, at tt a code of
  +1 with vd = 0.5 V takes 0.61 pF x 0.10 V + 14.6 fC = 75 fC from VREFP dirty.
- **Controller.** okerep_control runs on the falling edge as in the circuit: the null, the
  arming decision eight codes lower, the release and `ready`.

### Where the parameters come from

| Parameter | Block deck | What it is |
|---|---|---|
| packet charge, each decision (`packet_below_fc_*`, `packet_above_fc_*`) | benches/model_packets.sp | charge of the first packet of packet_cell at 1.25, 0.55 and 0.9 V and of packet_source and packet_sink at their targets, into 20 pF, with above held low and held high; each cell has its own phase_generator |
| packet time (`packet_ns`) | benches/model_packets.sp | ready to connect falling |
| reservoir capacitance (`reservoir_pf_*`) | benches/model_precharge.sp | 20 pC into each reservoir over the voltage it makes |
| precharge current (`precharge_zero_ua_*`, `precharge_target_ua_*`) | benches/model_precharge.sp | current of each slice's precharge cell into a node held at 0 V and at the target |
| decision time (`decision_ns_*`) | benches/model_comparator.sp | clock edge to a full-swing `above` at 1 mV of either sign, the slower sign, each comparator type |
| trim step (`step_mv_*`) | benches/model_comparator.sp | gate difference after the DAC kick at code 0 less that at code 31, over 31 |
| comparator noise (`noise_uv_*`) | noise deck written by model/model_bench.py | see below |
| load (`load_ff`, `load_track_residue`, `load_*_fc`) | benches/model_load.sp | charge from stiff reference sources over 32 cycles of the regulation stimulus, fitted by least squares |

The trim step from the gate difference is a cheap stand-in for the trim bench's trip search.
At tt it gives 2.92 mV (comparator_nmos) and 2.79 mV (comparator_pmos), against the trim
bench's 2.83 to 2.92 mV. The offset of every comparator is zero in the parameter file, because
the model bench runs the nominal circuit, and the code-16 trip without mismatch (within 0.07 mV
at every corner in the trim bench of the CI run of 68dec27) is left out. Kickback and the
reference-input droop are not modelled.

**Comparator noise is an estimate from .noise.** ngspice devices are silent in a transient, so
the noise deck takes the tail, input pair and di resets of each comparator from the netlist
that signoff wrote, holds the tail on and the di nodes at 3/4 VDD (comparator_nmos) or 1/4 VDD
(comparator_pmos), where the pair integrates, and reads the input-referred density of the
difference of the two drain currents (sparse solver, because KLU breaks .noise). An
integrating first stage weights that density with sinc^2(pi f T), where T is the time from eval
to a di node at VDD/2 in the comparator deck (0.21 ns for comparator_nmos and 0.56 ns for
comparator_pmos at tt). That gives 375 uV rms for comparator_nmos at 1.25 V, 475 uV at 0.9 V
and 235 uV for comparator_pmos at 0.55 V at tt. The model draws each decision's noise
independently, so the flicker part is treated as white, and the kT/C of the sampling
capacitors (about 90 uV differential on 1.1 pF a side) is not included.

**The load fit fails at ss_cold.** The fit follows the transistor charge within 0.15 to 1.2 fC
rms at tt, ss_hot and ff_cold, but leaves 25.5 fC rms at ss_cold. At 1.62 V and -40 C the
bench's MDAC track switches (benches/environment.inc) leave a plate that must rise toward a vin
near 1 V up to 0.22 V short of it, and how far short depends on where it started. A
least-squares fit with one residue then gives 1.0 pF in place of the 0.55 to 0.69 pF of the
other corners, and switch charges of the wrong sign. The model bench prints `load_misfit_fc` at
every corner, so the size of this error stays in view. The regulation bench at ss_cold carries
the same slow tracking. In the load block run VREFP dirty gave about 300 fC in one cycle
(vd = -0.3 V after a cycle of code +1), more than one 227 fC dirty packet.

### Figures

`signoff sim signoff/okerep.toml model --corner C` at commit b8b6f58, one corner at a time on a
machine shared with other runs. CPU is user plus system of the signoff process.

| Corner | settle_error_mv | ready_us | noisy_ripple_uv | noise nmos at VREFP, VREFcm, pmos (uV) | load_misfit_fc | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 0.70 | 1.85 | 274 | 375, 475, 235 | 0.15 | 2.6 |
| ss_cold | 0.84 | 2.10 | 243 | 292, 382, 181 | 25.5 | 2.3 |
| ss_hot | 0.26 | 2.35 | 278 | 399, 496, 257 | 1.2 | 2.1 |
| ff_cold | 1.22 | 3.90 | 263 | 333, 430, 204 | 0.19 | 2.3 |

The settling figure is the largest distance of a replica's mean over 32 cycles, from 40 us
after the null ends, from its mean over the last 32 cycles of a 121 us run. ready comes latest
at ff_cold, where the precharge is fastest and the clean overshoot takes longest to walk back.
The noisy ripple is the rms of VREFP clean minus VREFN clean over 10^5 cycles after 200 cycles
of warm-up, from the targets, with the noise above. It is an estimate, since the noise is.

With tests/faults/packet_polarity.patch applied to a copy (`patch -p1`), the packet deck gives
packet_cell a negative charge for a below decision, the clean loops run away from their targets
until the load balances them (VREFP clean near 1.277 V), and the model bench at tt gives
settle_error_mv = 9.65 against the 3 mV limit and no ready (commit b8b6f58, 1.5 CPU minutes),
and 8.77 mV at ss_cold (1.2 CPU minutes).

### Agreement with the transistors

`signoff sim signoff/okerep.toml agreement --corner tt` runs the block decks, then the model on
the regulation profile (reservoirs at their targets, the same 130 cycles of stimulus, noise off),
then benches/regulation.sp on the same circuit and stimulus. Both ripples are the rms about its
mean of VREFP clean minus VREFN clean at 24.9 ns in cycles 34 to 129, the transistor one from
measure/okerep_figures.py as in the regulation bench.

| Commit | Model (uV) | Transistors (uV) | ripple_error_pct | CPU (min) |
|---|---|---|---|---|
| 956ccdf, first load fit | 143.8 | 167.6 | 14.2 | 39.8 |
| fe961e2 | 151.1 | 167.6 | 9.8 | 25.9 |

Both ran on a machine shared with other runs, the first also beside the four model corners,
so their CPU differs by the load. Replica by replica at fe961e2, the model gives 102, 98 and
211 uV rms for VREFP clean, VREFN clean and VREFcm against 116, 98 and 224 uV on the
transistors, and mean errors of -0.10, +0.04 and -0.09 mV against -0.10, -0.01 and -0.11 mV.

### Failures met while building it

**The trims of the comparator deck came one cycle late.** The copies took their codes from
`second`, the inverse of `first`, which is high before 15 ns, so the first cycle ran at code 16
and the second at code 31 or 0, and the parked decision was the wrong one. The copies that park
at code 31 take `first`, as in the resolve deck.

**The command bench's netlist held no kit inverters.** A command bench gets only the cells in
its `cell` list, so the decks stopped on an unknown sky130_fd_sc_hd__inv_2. The inverters the
decks use are listed with the blocks.

**wrdata after a noise analysis found no spectrum.** Each `noise` command leaves the spectrum
plot and then a plot of its totals, which is current. The deck selects the spectrum plot
(noise1, noise3, noise5) before writing it.

**The first load fit double-counted the dirty switch charge.** The dirty switch turns off after
amp falls, inside the clean window, and gives back about 22 fC to VREFP dirty at tt. The first
fit took only the amp window, and so it gave 36.6 fC of switch charge in place of 14.6 fC. The
dirty sources are now summed over the whole cycle. The first fit also used eight hand-picked
cycles, where the slow tracking at ss_cold gave a load of 1.29 pF. The fit now uses 32 cycles of
the regulation stimulus and a tracking residue, and prints its misfit.
