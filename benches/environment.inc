* Bench around the whole buffer: supplies, references, clock and windows, MDAC load, controller

* supplies
* vdd_ip feeds the buffer alone, so its current is the buffer's power. The
* clock drivers, MDAC switches and controller run from vdd_bench.
vdd_ip vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* references, through the source impedance of a reference generator
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p
vrefcm_src vrefcm_s 0 {vrefcm}
rrefcm vrefcm_s vrefcm_in 200
crefcm vrefcm_in 0 10p

* clock and windows through kit inverters
xclk1 clk_src 0 0 vddb vddb clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vddb vddb clk sky130_fd_sc_hd__inv_8
xamp1 amp_src 0 0 vddb vddb amp_b sky130_fd_sc_hd__inv_2
xamp2 amp_b 0 0 vddb vddb amp sky130_fd_sc_hd__inv_4
xfine1 fine_src 0 0 vddb vddb fine_b sky130_fd_sc_hd__inv_2
xfine2 fine_b 0 0 vddb vddb fine sky130_fd_sc_hd__inv_4
xtrack1 track_src 0 0 vddb vddb track_b sky130_fd_sc_hd__inv_2
xtrack2 track_b 0 0 vddb vddb track sky130_fd_sc_hd__inv_4
xreset1 reset_src 0 0 vddb vddb reset_b sky130_fd_sc_hd__inv_1
xreset2 reset_b 0 0 vddb vddb reset sky130_fd_sc_hd__inv_1

* sub-DAC codes
xupp1 up_p_src 0 0 vddb vddb up_p_b sky130_fd_sc_hd__inv_1
xupp2 up_p_b 0 0 vddb vddb up_p sky130_fd_sc_hd__inv_1
xdnp1 down_p_src 0 0 vddb vddb down_p_b sky130_fd_sc_hd__inv_1
xdnp2 down_p_b 0 0 vddb vddb down_p sky130_fd_sc_hd__inv_1
xupn1 up_n_src 0 0 vddb vddb up_n_b sky130_fd_sc_hd__inv_1
xupn2 up_n_b 0 0 vddb vddb up_n sky130_fd_sc_hd__inv_1
xdnn1 down_n_src 0 0 vddb vddb down_n_b sky130_fd_sc_hd__inv_1
xdnn2 down_n_b 0 0 vddb vddb down_n sky130_fd_sc_hd__inv_1

* MDAC sampling caps, 500 fF per side
* The bottom plate tracks the input through a transmission gate while
* track is high; the top plate sits at 0.9 V through 100 Ohm.
rinp vin_p_src vin_p 50
rinn vin_n_src vin_n 50
xtrackp_n vin_p track dac_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackp_p vin_p track_b dac_p vddb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrackn_n vin_n track dac_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackn_p vin_n track_b dac_n vddb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsp top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
vtop vtop_s 0 0.9
rtopp vtop_s top_p 100
rtopn vtop_s top_n 100
* wiring and bottom-plate parasitic of the sampling caps
cdacp dac_p 0 50f
cdacn dac_n 0 50f

* offset-nulling controller
xctl clk reset above0 above1 above2 above3 above4 nulling
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ arm0 arm1 arm2 arm3 arm4 run ready vddb 0 controller

* buffer
xdut clk amp fine up_p down_p up_n down_n dac_p dac_n
+ vrefp_in vrefn_in vrefcm_in nulling run arm0 arm1 arm2 arm3 arm4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ above0 above1 above2 above3 above4
+ vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm vdd 0 okerep
