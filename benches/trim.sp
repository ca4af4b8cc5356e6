Okerep comparator trim DAC, trip points at codes 0, 16 and 31 and the null shift

* supplies and DAC references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vrefcm_src vrefcm_s 0 {vrefcm}

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

* ramp start of each sense input, in mV from its reference, set between runs
.param start_p00=0 start_p16=0 start_p31=0
.param start_c00=0 start_c16=0 start_c31=0
.param start_n00=0 start_n16=0 start_n31=0
.param ramp_cycles=2 null_time=15n period=25n step_mv=0.05

* clock through kit inverters, null through a kit inverter
* The ramp run clocks at twice the rate to halve its length. Tracking still
* settles, and the trim levels are capacitor ratios, so they do not move.
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
vnull null_src 0 pwl(0 {vdd} {null_time} {vdd} {null_time+200p} 0)
xnull null_src 0 0 vdd vdd nulling sky130_fd_sc_hd__inv_2
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefp
vref_p rp_s 0 {vrefp}

rref_p00 rp_s ref_p00 1k
xcref_p00 ref_p00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p00 sp00_s 0 pwl(0 {vrefp+start_p00*1m} {ramp_cycles*period} {vrefp+(start_p00+step_mv*ramp_cycles)*1m})
rsense_p00 sp00_s sense_p00 1k
xcsense_p00 sense_p00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_p00 vrefp_s dach_p00 200
cdh_p00 dach_p00 0 10p
rdl_p00 vrefn_s dacl_p00 200
cdl_p00 dacl_p00 0 10p
xp00 clk sense_p00 ref_p00 low low low low low low dach_p00 dacl_p00 coarse_p coarse_n ab_p00 rd_p00 vdd 0 comparator_nmos
xl_p00 ab_p00 0 0 vdd vdd ab_p00_b sky130_fd_sc_hd__inv_2
cl_p00 rd_p00 0 5f

rref_p16 rp_s ref_p16 1k
xcref_p16 ref_p16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p16 sp16_s 0 pwl(0 {vrefp+start_p16*1m} {ramp_cycles*period} {vrefp+(start_p16+step_mv*ramp_cycles)*1m})
rsense_p16 sp16_s sense_p16 1k
xcsense_p16 sense_p16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_p16 vrefp_s dach_p16 200
cdh_p16 dach_p16 0 10p
rdl_p16 vrefn_s dacl_p16 200
cdl_p16 dacl_p16 0 10p
xp16 clk sense_p16 ref_p16 nulling high low low low low dach_p16 dacl_p16 coarse_p coarse_n ab_p16 rd_p16 vdd 0 comparator_nmos
xl_p16 ab_p16 0 0 vdd vdd ab_p16_b sky130_fd_sc_hd__inv_2
cl_p16 rd_p16 0 5f

rref_p31 rp_s ref_p31 1k
xcref_p31 ref_p31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p31 sp31_s 0 pwl(0 {vrefp+start_p31*1m} {ramp_cycles*period} {vrefp+(start_p31+step_mv*ramp_cycles)*1m})
rsense_p31 sp31_s sense_p31 1k
xcsense_p31 sense_p31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_p31 vrefp_s dach_p31 200
cdh_p31 dach_p31 0 10p
rdl_p31 vrefn_s dacl_p31 200
cdl_p31 dacl_p31 0 10p
xp31 clk sense_p31 ref_p31 low high high high high high dach_p31 dacl_p31 coarse_p coarse_n ab_p31 rd_p31 vdd 0 comparator_nmos
xl_p31 ab_p31 0 0 vdd vdd ab_p31_b sky130_fd_sc_hd__inv_2
cl_p31 rd_p31 0 5f

* comparator_nmos at vrefcm
vref_c rc_s 0 {vrefcm}

rref_c00 rc_s ref_c00 1k
xcref_c00 ref_c00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_c00 sc00_s 0 pwl(0 {vrefcm+start_c00*1m} {ramp_cycles*period} {vrefcm+(start_c00+step_mv*ramp_cycles)*1m})
rsense_c00 sc00_s sense_c00 1k
xcsense_c00 sense_c00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_c00 vrefp_s dach_c00 200
cdh_c00 dach_c00 0 10p
rdl_c00 vrefn_s dacl_c00 200
cdl_c00 dacl_c00 0 10p
xc00 clk sense_c00 ref_c00 low low low low low low dach_c00 dacl_c00 coarse_p coarse_n ab_c00 rd_c00 vdd 0 comparator_nmos
xl_c00 ab_c00 0 0 vdd vdd ab_c00_b sky130_fd_sc_hd__inv_2
cl_c00 rd_c00 0 5f

rref_c16 rc_s ref_c16 1k
xcref_c16 ref_c16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_c16 sc16_s 0 pwl(0 {vrefcm+start_c16*1m} {ramp_cycles*period} {vrefcm+(start_c16+step_mv*ramp_cycles)*1m})
rsense_c16 sc16_s sense_c16 1k
xcsense_c16 sense_c16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_c16 vrefp_s dach_c16 200
cdh_c16 dach_c16 0 10p
rdl_c16 vrefn_s dacl_c16 200
cdl_c16 dacl_c16 0 10p
xc16 clk sense_c16 ref_c16 nulling high low low low low dach_c16 dacl_c16 coarse_p coarse_n ab_c16 rd_c16 vdd 0 comparator_nmos
xl_c16 ab_c16 0 0 vdd vdd ab_c16_b sky130_fd_sc_hd__inv_2
cl_c16 rd_c16 0 5f

rref_c31 rc_s ref_c31 1k
xcref_c31 ref_c31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_c31 sc31_s 0 pwl(0 {vrefcm+start_c31*1m} {ramp_cycles*period} {vrefcm+(start_c31+step_mv*ramp_cycles)*1m})
rsense_c31 sc31_s sense_c31 1k
xcsense_c31 sense_c31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_c31 vrefp_s dach_c31 200
cdh_c31 dach_c31 0 10p
rdl_c31 vrefn_s dacl_c31 200
cdl_c31 dacl_c31 0 10p
xc31 clk sense_c31 ref_c31 low high high high high high dach_c31 dacl_c31 coarse_p coarse_n ab_c31 rd_c31 vdd 0 comparator_nmos
xl_c31 ab_c31 0 0 vdd vdd ab_c31_b sky130_fd_sc_hd__inv_2
cl_c31 rd_c31 0 5f

* comparator_pmos at vrefn
vref_n rn_s 0 {vrefn}

rref_n00 rn_s ref_n00 1k
xcref_n00 ref_n00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n00 sn00_s 0 pwl(0 {vrefn+start_n00*1m} {ramp_cycles*period} {vrefn+(start_n00+step_mv*ramp_cycles)*1m})
rsense_n00 sn00_s sense_n00 1k
xcsense_n00 sense_n00 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_n00 vrefp_s dach_n00 200
cdh_n00 dach_n00 0 10p
rdl_n00 vrefn_s dacl_n00 200
cdl_n00 dacl_n00 0 10p
xn00 clk sense_n00 ref_n00 low low low low low low dach_n00 dacl_n00 coarse_p coarse_n ab_n00 rd_n00 vdd 0 comparator_pmos
xl_n00 ab_n00 0 0 vdd vdd ab_n00_b sky130_fd_sc_hd__inv_2
cl_n00 rd_n00 0 5f

rref_n16 rn_s ref_n16 1k
xcref_n16 ref_n16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n16 sn16_s 0 pwl(0 {vrefn+start_n16*1m} {ramp_cycles*period} {vrefn+(start_n16+step_mv*ramp_cycles)*1m})
rsense_n16 sn16_s sense_n16 1k
xcsense_n16 sense_n16 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_n16 vrefp_s dach_n16 200
cdh_n16 dach_n16 0 10p
rdl_n16 vrefn_s dacl_n16 200
cdl_n16 dacl_n16 0 10p
xn16 clk sense_n16 ref_n16 nulling high low low low low dach_n16 dacl_n16 coarse_p coarse_n ab_n16 rd_n16 vdd 0 comparator_pmos
xl_n16 ab_n16 0 0 vdd vdd ab_n16_b sky130_fd_sc_hd__inv_2
cl_n16 rd_n16 0 5f

rref_n31 rn_s ref_n31 1k
xcref_n31 ref_n31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n31 sn31_s 0 pwl(0 {vrefn+start_n31*1m} {ramp_cycles*period} {vrefn+(start_n31+step_mv*ramp_cycles)*1m})
rsense_n31 sn31_s sense_n31 1k
xcsense_n31 sense_n31 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh_n31 vrefp_s dach_n31 200
cdh_n31 dach_n31 0 10p
rdl_n31 vrefn_s dacl_n31 200
cdl_n31 dacl_n31 0 10p
xn31 clk sense_n31 ref_n31 low high high high high high dach_n31 dacl_n31 coarse_p coarse_n ab_n31 rd_n31 vdd 0 comparator_pmos
xl_n31 ab_n31 0 0 vdd vdd ab_n31_b sky130_fd_sc_hd__inv_2
cl_n31 rd_n31 0 5f

.option reltol=1e-4

.control
save clk vdd
save xp00.gate_s xp00.gate_r xp00.track xp00.eval ab_p00 sense_p00 ref_p00
save xp16.gate_s xp16.gate_r xp16.track xp16.eval ab_p16 sense_p16 ref_p16
save xp31.gate_s xp31.gate_r xp31.track xp31.eval ab_p31 sense_p31 ref_p31
save xc00.gate_s xc00.gate_r xc00.track xc00.eval ab_c00 sense_c00 ref_c00
save xc16.gate_s xc16.gate_r xc16.track xc16.eval ab_c16 sense_c16 ref_c16
save xc31.gate_s xc31.gate_r xc31.track xc31.eval ab_c31 sense_c31 ref_c31
save xn00.gate_s xn00.gate_r xn00.track xn00.eval ab_n00 sense_n00 ref_n00
save xn16.gate_s xn16.gate_r xn16.track xn16.eval ab_n16 sense_n16 ref_n16
save xn31.gate_s xn31.gate_r xn31.track xn31.eval ab_n31 sense_n31 ref_n31

* pre-run: DAC shift at each gate pair, and the null shift in cycle 2
tran 0.5n 31n
meas tran supply find v(vdd) at=1n
let mid = 0.5*supply
let low = 0.1*supply
set midv = "$&mid"
let dg_p00 = v(xp00.gate_s)-v(xp00.gate_r)
meas tran th_p00 when v(xp00.track)=$&low fall=1
meas tran te_p00 when v(xp00.eval)=$&mid rise=1
let tb_p00 = th_p00 + 20p
let ta_p00 = te_p00 + 100p
meas tran db_p00 find dg_p00 at=$&tb_p00
meas tran da_p00 find dg_p00 at=$&ta_p00
let shift_p00 = (da_p00 - db_p00)*1e3
let dg_p16 = v(xp16.gate_s)-v(xp16.gate_r)
meas tran th_p16 when v(xp16.track)=$&low fall=1
meas tran te_p16 when v(xp16.eval)=$&mid rise=1
let tb_p16 = th_p16 + 20p
let ta_p16 = te_p16 + 100p
meas tran db_p16 find dg_p16 at=$&tb_p16
meas tran da_p16 find dg_p16 at=$&ta_p16
let shift_p16 = (da_p16 - db_p16)*1e3
let dg_p31 = v(xp31.gate_s)-v(xp31.gate_r)
meas tran th_p31 when v(xp31.track)=$&low fall=1
meas tran te_p31 when v(xp31.eval)=$&mid rise=1
let tb_p31 = th_p31 + 20p
let ta_p31 = te_p31 + 100p
meas tran db_p31 find dg_p31 at=$&tb_p31
meas tran da_p31 find dg_p31 at=$&ta_p31
let shift_p31 = (da_p31 - db_p31)*1e3
meas tran tnh_p16 when v(xp16.track)=$&low fall=2
meas tran tne_p16 when v(xp16.eval)=$&mid rise=2
let tnb_p16 = tnh_p16 + 20p
let tna_p16 = tne_p16 + 100p
meas tran dnb_p16 find dg_p16 at=$&tnb_p16
meas tran dna_p16 find dg_p16 at=$&tna_p16
let nshift_p = (dna_p16 - dnb_p16)*1e3 - shift_p16
set nshift_p = "$&nshift_p"
let dg_c00 = v(xc00.gate_s)-v(xc00.gate_r)
meas tran th_c00 when v(xc00.track)=$&low fall=1
meas tran te_c00 when v(xc00.eval)=$&mid rise=1
let tb_c00 = th_c00 + 20p
let ta_c00 = te_c00 + 100p
meas tran db_c00 find dg_c00 at=$&tb_c00
meas tran da_c00 find dg_c00 at=$&ta_c00
let shift_c00 = (da_c00 - db_c00)*1e3
let dg_c16 = v(xc16.gate_s)-v(xc16.gate_r)
meas tran th_c16 when v(xc16.track)=$&low fall=1
meas tran te_c16 when v(xc16.eval)=$&mid rise=1
let tb_c16 = th_c16 + 20p
let ta_c16 = te_c16 + 100p
meas tran db_c16 find dg_c16 at=$&tb_c16
meas tran da_c16 find dg_c16 at=$&ta_c16
let shift_c16 = (da_c16 - db_c16)*1e3
let dg_c31 = v(xc31.gate_s)-v(xc31.gate_r)
meas tran th_c31 when v(xc31.track)=$&low fall=1
meas tran te_c31 when v(xc31.eval)=$&mid rise=1
let tb_c31 = th_c31 + 20p
let ta_c31 = te_c31 + 100p
meas tran db_c31 find dg_c31 at=$&tb_c31
meas tran da_c31 find dg_c31 at=$&ta_c31
let shift_c31 = (da_c31 - db_c31)*1e3
meas tran tnh_c16 when v(xc16.track)=$&low fall=2
meas tran tne_c16 when v(xc16.eval)=$&mid rise=2
let tnb_c16 = tnh_c16 + 20p
let tna_c16 = tne_c16 + 100p
meas tran dnb_c16 find dg_c16 at=$&tnb_c16
meas tran dna_c16 find dg_c16 at=$&tna_c16
let nshift_c = (dna_c16 - dnb_c16)*1e3 - shift_c16
set nshift_c = "$&nshift_c"
let dg_n00 = v(xn00.gate_s)-v(xn00.gate_r)
meas tran th_n00 when v(xn00.track)=$&low fall=1
meas tran te_n00 when v(xn00.eval)=$&mid rise=1
let tb_n00 = th_n00 + 20p
let ta_n00 = te_n00 + 100p
meas tran db_n00 find dg_n00 at=$&tb_n00
meas tran da_n00 find dg_n00 at=$&ta_n00
let shift_n00 = (da_n00 - db_n00)*1e3
let dg_n16 = v(xn16.gate_s)-v(xn16.gate_r)
meas tran th_n16 when v(xn16.track)=$&low fall=1
meas tran te_n16 when v(xn16.eval)=$&mid rise=1
let tb_n16 = th_n16 + 20p
let ta_n16 = te_n16 + 100p
meas tran db_n16 find dg_n16 at=$&tb_n16
meas tran da_n16 find dg_n16 at=$&ta_n16
let shift_n16 = (da_n16 - db_n16)*1e3
let dg_n31 = v(xn31.gate_s)-v(xn31.gate_r)
meas tran th_n31 when v(xn31.track)=$&low fall=1
meas tran te_n31 when v(xn31.eval)=$&mid rise=1
let tb_n31 = th_n31 + 20p
let ta_n31 = te_n31 + 100p
meas tran db_n31 find dg_n31 at=$&tb_n31
meas tran da_n31 find dg_n31 at=$&ta_n31
let shift_n31 = (da_n31 - db_n31)*1e3
meas tran tnh_n16 when v(xn16.track)=$&low fall=2
meas tran tne_n16 when v(xn16.eval)=$&mid rise=2
let tnb_n16 = tnh_n16 + 20p
let tna_n16 = tne_n16 + 100p
meas tran dnb_n16 find dg_n16 at=$&tnb_n16
meas tran dna_n16 find dg_n16 at=$&tna_n16
let nshift_n = (dna_n16 - dnb_n16)*1e3 - shift_n16
set nshift_n = "$&nshift_n"

* coarse ramp, 0.7 mV a cycle at 80 MHz
* Each window spans 12 mV either side of the predicted trip, which covers
* the plates' settling at the slow corners and the offset at code 16. The first decision of a
* run starts from the operating point and is not used. A trip outside its
* window leaves the figures unprinted.
alterparam ramp_cycles = 35
alterparam period = 12.5n
alterparam step_mv = 0.7
alterparam null_time = 1
let st_p00 = -shift_p00 - 12
alterparam start_p00 = $&st_p00
alterparam start_p16 = -12
let st_p31 = -shift_p31 - 12
alterparam start_p31 = $&st_p31
let st_c00 = -shift_c00 - 12
alterparam start_c00 = $&st_c00
alterparam start_c16 = -12
let st_c31 = -shift_c31 - 12
alterparam start_c31 = $&st_c31
let st_n00 = -shift_n00 - 12
alterparam start_n00 = $&st_n00
alterparam start_n16 = -12
let st_n31 = -shift_n31 - 12
alterparam start_n31 = $&st_n31
reset
tran 0.5n 462n
let first = 26n
let last = 461n
let ok = 1
let mid = $midv
let dv_p00 = v(sense_p00)-v(ref_p00)
meas tran tf_p00 when v(ab_p00)=$midv rise=1 from=$&first
meas tran a0_p00 find v(ab_p00) at=$&first
let ts_p00 = tf_p00 - 1n
meas tran vc_p00 find dv_p00 at=$&ts_p00
if a0_p00 > mid or tf_p00 > last
  let ok = 0
end
let fs_p00 = vc_p00*1e3 - 4.0
set fs_p00 = "$&fs_p00"
let dv_p16 = v(sense_p16)-v(ref_p16)
meas tran tf_p16 when v(ab_p16)=$midv rise=1 from=$&first
meas tran a0_p16 find v(ab_p16) at=$&first
let ts_p16 = tf_p16 - 1n
meas tran vc_p16 find dv_p16 at=$&ts_p16
if a0_p16 > mid or tf_p16 > last
  let ok = 0
end
let fs_p16 = vc_p16*1e3 - 4.0
set fs_p16 = "$&fs_p16"
let dv_p31 = v(sense_p31)-v(ref_p31)
meas tran tf_p31 when v(ab_p31)=$midv rise=1 from=$&first
meas tran a0_p31 find v(ab_p31) at=$&first
let ts_p31 = tf_p31 - 1n
meas tran vc_p31 find dv_p31 at=$&ts_p31
if a0_p31 > mid or tf_p31 > last
  let ok = 0
end
let fs_p31 = vc_p31*1e3 - 4.0
set fs_p31 = "$&fs_p31"
let dv_c00 = v(sense_c00)-v(ref_c00)
meas tran tf_c00 when v(ab_c00)=$midv rise=1 from=$&first
meas tran a0_c00 find v(ab_c00) at=$&first
let ts_c00 = tf_c00 - 1n
meas tran vc_c00 find dv_c00 at=$&ts_c00
if a0_c00 > mid or tf_c00 > last
  let ok = 0
end
let fs_c00 = vc_c00*1e3 - 4.0
set fs_c00 = "$&fs_c00"
let dv_c16 = v(sense_c16)-v(ref_c16)
meas tran tf_c16 when v(ab_c16)=$midv rise=1 from=$&first
meas tran a0_c16 find v(ab_c16) at=$&first
let ts_c16 = tf_c16 - 1n
meas tran vc_c16 find dv_c16 at=$&ts_c16
if a0_c16 > mid or tf_c16 > last
  let ok = 0
end
let fs_c16 = vc_c16*1e3 - 4.0
set fs_c16 = "$&fs_c16"
let dv_c31 = v(sense_c31)-v(ref_c31)
meas tran tf_c31 when v(ab_c31)=$midv rise=1 from=$&first
meas tran a0_c31 find v(ab_c31) at=$&first
let ts_c31 = tf_c31 - 1n
meas tran vc_c31 find dv_c31 at=$&ts_c31
if a0_c31 > mid or tf_c31 > last
  let ok = 0
end
let fs_c31 = vc_c31*1e3 - 4.0
set fs_c31 = "$&fs_c31"
let dv_n00 = v(sense_n00)-v(ref_n00)
meas tran tf_n00 when v(ab_n00)=$midv rise=1 from=$&first
meas tran a0_n00 find v(ab_n00) at=$&first
let ts_n00 = tf_n00 - 1n
meas tran vc_n00 find dv_n00 at=$&ts_n00
if a0_n00 > mid or tf_n00 > last
  let ok = 0
end
let fs_n00 = vc_n00*1e3 - 4.0
set fs_n00 = "$&fs_n00"
let dv_n16 = v(sense_n16)-v(ref_n16)
meas tran tf_n16 when v(ab_n16)=$midv rise=1 from=$&first
meas tran a0_n16 find v(ab_n16) at=$&first
let ts_n16 = tf_n16 - 1n
meas tran vc_n16 find dv_n16 at=$&ts_n16
if a0_n16 > mid or tf_n16 > last
  let ok = 0
end
let fs_n16 = vc_n16*1e3 - 4.0
set fs_n16 = "$&fs_n16"
let dv_n31 = v(sense_n31)-v(ref_n31)
meas tran tf_n31 when v(ab_n31)=$midv rise=1 from=$&first
meas tran a0_n31 find v(ab_n31) at=$&first
let ts_n31 = tf_n31 - 1n
meas tran vc_n31 find dv_n31 at=$&ts_n31
if a0_n31 > mid or tf_n31 > last
  let ok = 0
end
let fs_n31 = vc_n31*1e3 - 4.0
set fs_n31 = "$&fs_n31"
set okc = "$&ok"

* fine ramp, 0.1 mV a cycle, from 4 mV below each coarse trip
* The tracking at 80 MHz lags the coarse ramp by up to a few mV at ss_cold,
* so the fine window starts well below the coarse trip.
alterparam ramp_cycles = 55
alterparam step_mv = 0.1
alterparam start_p00 = $fs_p00
alterparam start_p16 = $fs_p16
alterparam start_p31 = $fs_p31
alterparam start_c00 = $fs_c00
alterparam start_c16 = $fs_c16
alterparam start_c31 = $fs_c31
alterparam start_n00 = $fs_n00
alterparam start_n16 = $fs_n16
alterparam start_n31 = $fs_n31
reset
tran 0.5n 722n
let first = 26n
let last = 721n
let ok = $okc
let mid = $midv
let dv_p00 = v(sense_p00)-v(ref_p00)
meas tran tf_p00 when v(ab_p00)=$midv rise=1 from=$&first
meas tran a0_p00 find v(ab_p00) at=$&first
let ts_p00 = tf_p00 - 1n
meas tran vt_p00 find dv_p00 at=$&ts_p00
let trip_p00 = vt_p00*1e3 - 0.05
if a0_p00 > mid or tf_p00 > last
  let ok = 0
end
let dv_p16 = v(sense_p16)-v(ref_p16)
meas tran tf_p16 when v(ab_p16)=$midv rise=1 from=$&first
meas tran a0_p16 find v(ab_p16) at=$&first
let ts_p16 = tf_p16 - 1n
meas tran vt_p16 find dv_p16 at=$&ts_p16
let trip_p16 = vt_p16*1e3 - 0.05
if a0_p16 > mid or tf_p16 > last
  let ok = 0
end
let dv_p31 = v(sense_p31)-v(ref_p31)
meas tran tf_p31 when v(ab_p31)=$midv rise=1 from=$&first
meas tran a0_p31 find v(ab_p31) at=$&first
let ts_p31 = tf_p31 - 1n
meas tran vt_p31 find dv_p31 at=$&ts_p31
let trip_p31 = vt_p31*1e3 - 0.05
if a0_p31 > mid or tf_p31 > last
  let ok = 0
end
let dv_c00 = v(sense_c00)-v(ref_c00)
meas tran tf_c00 when v(ab_c00)=$midv rise=1 from=$&first
meas tran a0_c00 find v(ab_c00) at=$&first
let ts_c00 = tf_c00 - 1n
meas tran vt_c00 find dv_c00 at=$&ts_c00
let trip_c00 = vt_c00*1e3 - 0.05
if a0_c00 > mid or tf_c00 > last
  let ok = 0
end
let dv_c16 = v(sense_c16)-v(ref_c16)
meas tran tf_c16 when v(ab_c16)=$midv rise=1 from=$&first
meas tran a0_c16 find v(ab_c16) at=$&first
let ts_c16 = tf_c16 - 1n
meas tran vt_c16 find dv_c16 at=$&ts_c16
let trip_c16 = vt_c16*1e3 - 0.05
if a0_c16 > mid or tf_c16 > last
  let ok = 0
end
let dv_c31 = v(sense_c31)-v(ref_c31)
meas tran tf_c31 when v(ab_c31)=$midv rise=1 from=$&first
meas tran a0_c31 find v(ab_c31) at=$&first
let ts_c31 = tf_c31 - 1n
meas tran vt_c31 find dv_c31 at=$&ts_c31
let trip_c31 = vt_c31*1e3 - 0.05
if a0_c31 > mid or tf_c31 > last
  let ok = 0
end
let dv_n00 = v(sense_n00)-v(ref_n00)
meas tran tf_n00 when v(ab_n00)=$midv rise=1 from=$&first
meas tran a0_n00 find v(ab_n00) at=$&first
let ts_n00 = tf_n00 - 1n
meas tran vt_n00 find dv_n00 at=$&ts_n00
let trip_n00 = vt_n00*1e3 - 0.05
if a0_n00 > mid or tf_n00 > last
  let ok = 0
end
let dv_n16 = v(sense_n16)-v(ref_n16)
meas tran tf_n16 when v(ab_n16)=$midv rise=1 from=$&first
meas tran a0_n16 find v(ab_n16) at=$&first
let ts_n16 = tf_n16 - 1n
meas tran vt_n16 find dv_n16 at=$&ts_n16
let trip_n16 = vt_n16*1e3 - 0.05
if a0_n16 > mid or tf_n16 > last
  let ok = 0
end
let dv_n31 = v(sense_n31)-v(ref_n31)
meas tran tf_n31 when v(ab_n31)=$midv rise=1 from=$&first
meas tran a0_n31 find v(ab_n31) at=$&first
let ts_n31 = tf_n31 - 1n
meas tran vt_n31 find dv_n31 at=$&ts_n31
let trip_n31 = vt_n31*1e3 - 0.05
if a0_n31 > mid or tf_n31 > last
  let ok = 0
end

* figures
let null_shift_p = $nshift_p
let step_p = (trip_p31 - trip_p00)/31
let low_p = trip_p16 - trip_p00
let high_p = trip_p31 - trip_p16
let range_p = low_p
if high_p < low_p
  let range_p = high_p
end
let nerr_p = abs(null_shift_p - step_p/2)
let null_shift_c = $nshift_c
let step_c = (trip_c31 - trip_c00)/31
let low_c = trip_c16 - trip_c00
let high_c = trip_c31 - trip_c16
let range_c = low_c
if high_c < low_c
  let range_c = high_c
end
let nerr_c = abs(null_shift_c - step_c/2)
let null_shift_n = $nshift_n
let step_n = (trip_n31 - trip_n00)/31
let low_n = trip_n16 - trip_n00
let high_n = trip_n31 - trip_n16
let range_n = low_n
if high_n < low_n
  let range_n = high_n
end
let nerr_n = abs(null_shift_n - step_n/2)
let trim_step_min_mv = step_p
let trim_step_max_mv = step_p
let trim_range_mv = range_p
let null_shift_error_mv = nerr_p
if step_c < trim_step_min_mv
  let trim_step_min_mv = step_c
end
if step_c > trim_step_max_mv
  let trim_step_max_mv = step_c
end
if range_c < trim_range_mv
  let trim_range_mv = range_c
end
if nerr_c > null_shift_error_mv
  let null_shift_error_mv = nerr_c
end
if step_n < trim_step_min_mv
  let trim_step_min_mv = step_n
end
if step_n > trim_step_max_mv
  let trim_step_max_mv = step_n
end
if range_n < trim_range_mv
  let trim_range_mv = range_n
end
if nerr_n > null_shift_error_mv
  let null_shift_error_mv = nerr_n
end
let trip16_worst_mv = abs(trip_p16)
if abs(trip_c16) > trip16_worst_mv
  let trip16_worst_mv = abs(trip_c16)
end
if abs(trip_n16) > trip16_worst_mv
  let trip16_worst_mv = abs(trip_n16)
end
print trip_p00 trip_p16 trip_p31 trip_c00 trip_c16 trip_c31 trip_n00 trip_n16 trip_n31
print step_p step_c step_n null_shift_p null_shift_c null_shift_n
if ok > 0.5
  print trim_step_min_mv trim_step_max_mv trim_range_mv null_shift_error_mv trip16_worst_mv
else
  echo trip outside its ramp window, figures withheld
end
.endc
.end
