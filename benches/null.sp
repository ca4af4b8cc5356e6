Okerep comparator offsets before and after the start-up null
.include $ROOT/cells/controller.sp
.include $ROOT/tests/cases/stimulus_null.sp

* The controller nulls the five comparators from reset, and from 455 ns each
* sense input ramps by 0.2 mV a cycle over +/-2.2 mV, which finds its
* residual offset. The offset before the null is worked out from the code and
* the residual, since a raw ramp would add 23 cycles to every sample.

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

* sense inputs: a reservoir driven by the reference plus the ramp
vramp0 sense_s0 vrefp_s pwl(0 -2.2m 455n -2.2m 1005n 2.2m)
rsense0 sense_s0 sense0 1k
xres0 sense0 0 reservoir c=50e-12
vramp1 sense_s1 vrefp_s pwl(0 -2.2m 455n -2.2m 1005n 2.2m)
rsense1 sense_s1 sense1 1k
xres1 sense1 0 reservoir c=50e-12
vramp2 sense_s2 vrefn_s pwl(0 -2.2m 455n -2.2m 1005n 2.2m)
rsense2 sense_s2 sense2 1k
xres2 sense2 0 reservoir c=50e-12
vramp3 sense_s3 vrefn_s pwl(0 -2.2m 455n -2.2m 1005n 2.2m)
rsense3 sense_s3 sense3 1k
xres3 sense3 0 reservoir c=50e-12
vramp4 sense_s4 vrefcm_s pwl(0 -2.2m 455n -2.2m 1005n 2.2m)
rsense4 sense_s4 sense4 1k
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

.tran 1n {stim_stop}

.control
set wr_singlescale
set wr_vecnames
save clk sense0 sense1 sense2 sense3 sense4 vrefp_in vrefn_in vrefcm_in above0 above1 above2 above3 above4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
run
let diff0 = v(sense0) - v(vrefp_in)
let diff1 = v(sense1) - v(vrefp_in)
let diff2 = v(sense2) - v(vrefn_in)
let diff3 = v(sense3) - v(vrefn_in)
let diff4 = v(sense4) - v(vrefcm_in)
wrdata null.data clk diff0 diff1 diff2 diff3 diff4 above0 above1 above2 above3 above4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
.endc
