Okerep comparator input pairs and input switches at the start of evaluation

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p
vrefcm_src vrefcm_s 0 {vrefcm}

* comparator refs, 1 kOhm with local decoupling
rrp vrefp_s ref_p 1k
xcrp ref_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rrc vrefcm_s ref_c 1k
xcrc ref_c 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rrn vrefn_s ref_n 1k
xcrn ref_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* reservoirs at the reference voltage
rsp vrefp_s sense_p 100k
xres_p sense_p 0 reservoir c=200e-12
rsc vrefcm_s sense_c 100k
xres_c sense_c 0 reservoir c=100e-12
rsn vrefn_s sense_n 100k
xres_n sense_n 0 reservoir c=200e-12

* clock through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* code 16, no null
xp clk sense_p ref_p low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p rd_p vdd 0 comparator_nmos
xc clk sense_c ref_c low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_c rd_c vdd 0 comparator_nmos
xn clk sense_n ref_n low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n rd_n vdd 0 comparator_pmos
xl1 ab_p 0 0 vdd vdd ab_p_b sky130_fd_sc_hd__inv_2
xl2 ab_c 0 0 vdd vdd ab_c_b sky130_fd_sc_hd__inv_2
xl3 ab_n 0 0 vdd vdd ab_n_b sky130_fd_sc_hd__inv_2
xl4 rd_p 0 0 vdd vdd rd_p_b sky130_fd_sc_hd__inv_2
xl5 rd_c 0 0 vdd vdd rd_c_b sky130_fd_sc_hd__inv_2
xl6 rd_n 0 0 vdd vdd rd_n_b sky130_fd_sc_hd__inv_2

.tran 20p 81n

.control
save clk vdd xp.di_s xc.di_s xn.di_s
save @m.xp.xins.msky130_fd_pr__nfet_01v8[vgs] @m.xp.xins.msky130_fd_pr__nfet_01v8[vth]
save @m.xp.xins.msky130_fd_pr__nfet_01v8[vds] @m.xp.xins.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc.xins.msky130_fd_pr__nfet_01v8[vgs] @m.xc.xins.msky130_fd_pr__nfet_01v8[vth]
save @m.xc.xins.msky130_fd_pr__nfet_01v8[vds] @m.xc.xins.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xp.xtssp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xp.xs1sp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xc.xtssp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xc.xs1sp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xn.xtssn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn.xs1sn.msky130_fd_pr__nfet_01v8_lvt[gds]
run

* start of evaluation: the sense-side drain has fallen or risen by a tenth
* of the supply, so the tail is on and the pair integrates
* Read in the fourth evaluation. The first starts from the operating point,
* where the pmos pair source sits far below the level that it keeps from cycle
* to cycle, so its overdrive there belongs to no later cycle.
meas tran supply find v(vdd) at=1n
let high = 0.9*supply
let low = 0.1*supply
meas tran t_p when v(xp.di_s)=$&high fall=1 from=75n
meas tran t_c when v(xc.di_s)=$&high fall=1 from=75n
meas tran t_n when v(xn.di_s)=$&low rise=1 from=75n
meas tran vgs_p find @m.xp.xins.msky130_fd_pr__nfet_01v8[vgs] at=$&t_p
meas tran vth_p find @m.xp.xins.msky130_fd_pr__nfet_01v8[vth] at=$&t_p
meas tran vds_p find @m.xp.xins.msky130_fd_pr__nfet_01v8[vds] at=$&t_p
meas tran vdsat_p find @m.xp.xins.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_p
meas tran vgs_c find @m.xc.xins.msky130_fd_pr__nfet_01v8[vgs] at=$&t_c
meas tran vth_c find @m.xc.xins.msky130_fd_pr__nfet_01v8[vth] at=$&t_c
meas tran vds_c find @m.xc.xins.msky130_fd_pr__nfet_01v8[vds] at=$&t_c
meas tran vdsat_c find @m.xc.xins.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_c
meas tran vgs_n find @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vgs] at=$&t_n
meas tran vth_n find @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vth] at=$&t_n
meas tran vds_n find @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&t_n
meas tran vdsat_n find @m.xn.xins.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_n

* input path while tracking, just before the edge
meas tran gsp find @m.xp.xtssp.msky130_fd_pr__pfet_01v8_lvt[gds] at=1.9n
meas tran gmp find @m.xp.xs1sp.msky130_fd_pr__pfet_01v8_lvt[gds] at=1.9n
meas tran gcsp find @m.xc.xtssp.msky130_fd_pr__pfet_01v8_lvt[gds] at=1.9n
meas tran gcmp find @m.xc.xs1sp.msky130_fd_pr__pfet_01v8_lvt[gds] at=1.9n
meas tran gns find @m.xn.xtssn.msky130_fd_pr__nfet_01v8_lvt[gds] at=1.9n
meas tran gnm find @m.xn.xs1sn.msky130_fd_pr__nfet_01v8_lvt[gds] at=1.9n

* overdrive, saturation margin and switch path resistance
let od_p = (vgs_p - vth_p)*1e3
let od_c = (vgs_c - vth_c)*1e3
let pair_overdrive_nmos_mv = od_p
if od_c < od_p
  let pair_overdrive_nmos_mv = od_c
end
* ngspice reports PMOS bias in magnitudes
let pair_overdrive_pmos_mv = (abs(vgs_n) - abs(vth_n))*1e3
let pair_overdrive_min_mv = pair_overdrive_nmos_mv
if pair_overdrive_pmos_mv < pair_overdrive_min_mv
  let pair_overdrive_min_mv = pair_overdrive_pmos_mv
end
let sat_p = (vds_p - vdsat_p)*1e3
let sat_c = (vds_c - vdsat_c)*1e3
let sat_n = (abs(vds_n) - abs(vdsat_n))*1e3
let pair_saturation_margin_mv = sat_p
if sat_c < pair_saturation_margin_mv
  let pair_saturation_margin_mv = sat_c
end
if sat_n < pair_saturation_margin_mv
  let pair_saturation_margin_mv = sat_n
end
let ron_p = 1/gsp + 1/gmp
let ron_c = 1/gcsp + 1/gcmp
let ron_n = 1/gns + 1/gnm
let switch_ron_ohm = ron_p
if ron_c > switch_ron_ohm
  let switch_ron_ohm = ron_c
end
if ron_n > switch_ron_ohm
  let switch_ron_ohm = ron_n
end
print od_p od_c sat_p sat_c sat_n ron_p ron_c ron_n
print pair_overdrive_nmos_mv pair_overdrive_pmos_mv pair_overdrive_min_mv pair_saturation_margin_mv switch_ron_ohm
.endc
.end
