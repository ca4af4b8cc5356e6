MDAC load charge from each reference over a few cycles of known input and code
* $RUN/load_stimulus.sp is written by model/model_bench.py with the windows of
* the transistor benches.
.include $RUN/load_stimulus.sp

* supplies
vdd_ip vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* references as stiff sources behind 0 V ammeters
* The dirty levels sit 5 mV outside the clean ones, so the clean window moves
* a known charge as well.
vpd pd_s 0 {vrefp+5m}
vqpd pd_s vrefp_dirty 0
vpc pc_s 0 {vrefp}
vqpc pc_s vrefp_clean 0
vnd nd_s 0 {vrefn-5m}
vqnd nd_s vrefn_dirty 0
vnc nc_s 0 {vrefn}
vqnc nc_s vrefn_clean 0
vcm cm_s 0 {vrefcm}
vqcm cm_s vrefcm 0

* windows and codes through kit inverters, as in benches/environment.inc
xamp1 amp_src 0 0 vddb vddb amp_b sky130_fd_sc_hd__inv_2
xamp2 amp_b 0 0 vddb vddb amp sky130_fd_sc_hd__inv_4
xfine1 fine_src 0 0 vddb vddb fine_b sky130_fd_sc_hd__inv_2
xfine2 fine_b 0 0 vddb vddb fine sky130_fd_sc_hd__inv_4
xtrack1 track_src 0 0 vddb vddb track_b sky130_fd_sc_hd__inv_2
xtrack2 track_b 0 0 vddb vddb track sky130_fd_sc_hd__inv_4
xupp1 up_p_src 0 0 vddb vddb up_p_b sky130_fd_sc_hd__inv_1
xupp2 up_p_b 0 0 vddb vddb up_p sky130_fd_sc_hd__inv_1
xdnp1 down_p_src 0 0 vddb vddb down_p_b sky130_fd_sc_hd__inv_1
xdnp2 down_p_b 0 0 vddb vddb down_p sky130_fd_sc_hd__inv_1
xupn1 up_n_src 0 0 vddb vddb up_n_b sky130_fd_sc_hd__inv_1
xupn2 up_n_b 0 0 vddb vddb up_n sky130_fd_sc_hd__inv_1
xdnn1 down_n_src 0 0 vddb vddb down_n_b sky130_fd_sc_hd__inv_1
xdnn2 down_n_b 0 0 vddb vddb down_n sky130_fd_sc_hd__inv_1

* MDAC sampling caps and their track switches, as in benches/environment.inc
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
cdacp dac_p 0 50f
cdacn dac_n 0 50f

* sub-DAC select
xselp up_p down_p amp fine vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm dac_p vdd 0 load_select
xseln up_n down_n amp fine vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm dac_n vdd 0 load_select

.tran 20p {stim_stop}

.control
save i(vqpd) i(vqpc) i(vqnd) i(vqnc) i(vqcm)
run
set wr_singlescale
set wr_vecnames
let ipd = i(vqpd)
let ipc = i(vqpc)
let ind = i(vqnd)
let inc = i(vqnc)
let icm = i(vqcm)
wrdata load.data ipd ipc ind inc icm
.endc
.end
