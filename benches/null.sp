Okerep comparator offsets before and after the start-up null
.include $ROOT/cells/controller.sp
.include $ROOT/tests/cases/stimulus_null.sp

* The controller nulls the five comparators from reset, and from 455 ns each
* comparator's residual offset is found by a successive-approximation search
* on its sense input. The offset before the null is worked out from the code
* and the residual.

vdd_ip vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* references through the generator's source impedance
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p
vrefcm_src vrefcm_s 0 {vrefcm}
rrefcm vrefcm_s vrefcm_in 200
crefcm vrefcm_in 0 10p

* coarse DAC rails
* In the slices these are vrefp_dirty and vrefn_dirty, whose loops replace the
* charge that the plates take. The sense inputs here have no loop, so the
* rails are 50 pF reservoirs of their own, held at their references through
* 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

* clock and reset
xclk1 clk_src 0 0 vddb vddb clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vddb vddb clk sky130_fd_sc_hd__inv_8
xreset1 reset_src 0 0 vddb vddb reset_b sky130_fd_sc_hd__inv_2
xreset2 reset_b 0 0 vddb vddb reset sky130_fd_sc_hd__inv_2

* search timing and steps
* After each decision the sense input steps against that decision, by a step
* that shrinks by the radix every cycle. The radix stays below 2, so a late
* decision or a pin that lags can be made good by the later steps. The first
* step is sized so that the steps after the first search_cycles - 1 decisions
* add up to search_reach.
* The search starts at 455 ns and skips the decision at 430 ns, the first on
* the final codes, so that every comparator has tracked for a whole cycle
* since its code last moved by up to eight steps (at 417.5 ns).
.param search_start=455n search_cycles=8 search_radix=1.6 search_reach=4m
.param search_first={search_reach*(1 - 1/search_radix)/(1 - pow(search_radix, 1 - search_cycles))}
.param search_rate={log(search_radix)/25n}
.param search_current={1p*search_first/8n}

* An expression in braces inside a B-source expression comes out wrong in
* ngspice ({search_start + 11.25n} gave 11.25n), so the B-sources take only
* plain parameters.
.param search_centre={search_start + 11.25n} search_sign={vdd/2}

* step window, 8 ns wide from 7 ns after each rising edge
* It opens once the held decision has settled and closes 9.5 ns before the
* next edge, so the pin has settled well before the comparator samples it.
vwindow window 0 pulse(0 1 {search_start + 7n} 0.5n 0.5n 7.5n 25n)

* sense inputs: a 50 pF reservoir on the reference plus a search level
* Each level is a 1 pF integrator, discharged while its comparator reads above
* and charged while it reads below. The reservoir follows through 25 Ohm
* (1.3 ns).
bsearch0 level0 0 i={search_current}*v(window)*exp(-(time - {search_centre})*{search_rate})*tanh((v(above0) - {search_sign})*10)
clevel0 level0 0 1p
rlevel0 level0 0 1g
esense0 sense_s0 vrefp_s level0 0 1
rsense0 sense_s0 sense0 25
xres0 sense0 0 reservoir c=50e-12
bsearch1 level1 0 i={search_current}*v(window)*exp(-(time - {search_centre})*{search_rate})*tanh((v(above1) - {search_sign})*10)
clevel1 level1 0 1p
rlevel1 level1 0 1g
esense1 sense_s1 vrefp_s level1 0 1
rsense1 sense_s1 sense1 25
xres1 sense1 0 reservoir c=50e-12
bsearch2 level2 0 i={search_current}*v(window)*exp(-(time - {search_centre})*{search_rate})*tanh((v(above2) - {search_sign})*10)
clevel2 level2 0 1p
rlevel2 level2 0 1g
esense2 sense_s2 vrefn_s level2 0 1
rsense2 sense_s2 sense2 25
xres2 sense2 0 reservoir c=50e-12
bsearch3 level3 0 i={search_current}*v(window)*exp(-(time - {search_centre})*{search_rate})*tanh((v(above3) - {search_sign})*10)
clevel3 level3 0 1p
rlevel3 level3 0 1g
esense3 sense_s3 vrefn_s level3 0 1
rsense3 sense_s3 sense3 25
xres3 sense3 0 reservoir c=50e-12
bsearch4 level4 0 i={search_current}*v(window)*exp(-(time - {search_centre})*{search_rate})*tanh((v(above4) - {search_sign})*10)
clevel4 level4 0 1p
rlevel4 level4 0 1g
esense4 sense_s4 vrefcm_s level4 0 1
rsense4 sense_s4 sense4 25
xres4 sense4 0 reservoir c=50e-12

* five comparators as in the slices
xcmp0 clk sense0 vrefp_in nulling trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 vrefp_in vrefn_in coarse_p coarse_n above0 ready0 vdd 0 comparator_nmos
xcmp1 clk sense1 vrefp_in nulling trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vrefp_in vrefn_in coarse_p coarse_n above1 ready1 vdd 0 comparator_nmos
xcmp2 clk sense2 vrefn_in nulling trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vrefp_in vrefn_in coarse_p coarse_n above2 ready2 vdd 0 comparator_pmos
xcmp3 clk sense3 vrefn_in nulling trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 vrefp_in vrefn_in coarse_p coarse_n above3 ready3 vdd 0 comparator_pmos
xcmp4 clk sense4 vrefcm_in nulling trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 vrefp_in vrefn_in coarse_p coarse_n above4 ready4 vdd 0 comparator_nmos

* ready loads, one gate each as the phase generator's input
xload0 ready0 0 0 vdd vdd ready0_b sky130_fd_sc_hd__inv_1
xload1 ready1 0 0 vdd vdd ready1_b sky130_fd_sc_hd__inv_1
xload2 ready2 0 0 vdd vdd ready2_b sky130_fd_sc_hd__inv_1
xload3 ready3 0 0 vdd vdd ready3_b sky130_fd_sc_hd__inv_1
xload4 ready4 0 0 vdd vdd ready4_b sky130_fd_sc_hd__inv_1

xctl clk reset above0 above1 above2 above3 above4 nulling
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ arm0 arm1 arm2 arm3 arm4 run ready vddb 0 controller

* The run ends just after the last decision is read at its falling edge.
.tran 1n {search_start + (search_cycles - 0.5)*25n + 2n}

.control
set wr_singlescale
set wr_vecnames
save clk nulling sense0 sense1 sense2 sense3 sense4 vrefp_in vrefn_in vrefcm_in above0 above1 above2 above3 above4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0

* tight tolerance around each decision
* A mismatched comparator decides up to a few mV off its converged trip at
* reltol=1e-3, and the null's codes and the residual search need each decision
* right to 0.1 mV. From 1 ns before each rising clock edge (5 ns + k 25 ns) to
* 10 ns after it the run steps at reltol=1e-4, which covers the end of
* tracking, the DAC kick and the regeneration of a near tie; the reset half of
* the cycle runs at the project's 1e-3. From the first search edge on the
* whole run is at 1e-5: at 1e-4 a comparator within 0.1 mV of its trip can
* still decide either way, and the search brackets the trip to 0.05 mV.
let cycle = 0
stop when time > 4n
run
while cycle < 18
  delete all
  option reltol=1e-4
  let tight_end = 15n + cycle*25n
  stop when time > $&tight_end
  resume
  delete all
  option reltol=1e-3
  let loose_end = 29n + cycle*25n
  stop when time > $&loose_end
  resume
  let cycle = cycle + 1
end
delete all
option reltol=1e-5
resume
let diff0 = v(sense0) - v(vrefp_in)
let diff1 = v(sense1) - v(vrefp_in)
let diff2 = v(sense2) - v(vrefn_in)
let diff3 = v(sense3) - v(vrefn_in)
let diff4 = v(sense4) - v(vrefcm_in)
wrdata null.data clk nulling diff0 diff1 diff2 diff3 diff4 above0 above1 above2 above3 above4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
.endc
