Okerep comparator resolve time, 1 mV of either sign at each reference

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p

* comparator refs, 1 kOhm with local decoupling
rrp vrefp_s ref_p 1k
xcrp ref_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rrn vrefn_s ref_n 1k
xcrn ref_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* reservoirs held 1 mV off the ref through 100 kOhm
vsp_src sp_s 0 {vrefp+1m}
rsp sp_s sense_pp 100k
xres_pp sense_pp 0 reservoir c=50e-12
vsm_src sm_s 0 {vrefp-1m}
rsm sm_s sense_pm 100k
xres_pm sense_pm 0 reservoir c=50e-12
vnp_src np_s 0 {vrefn+1m}
rnp np_s sense_np 100k
xres_np sense_np 0 reservoir c=50e-12
vnm_src nm_s 0 {vrefn-1m}
rnm nm_s sense_nm 100k
xres_nm sense_nm 0 reservoir c=50e-12

* clock, 40 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* trims, changed at the first falling edge as the controller does
* The first cycle parks each above on the wrong side with code 31 or 0, so
* the measured edge at code 16 is a real transition.
vfirst first_src 0 pwl(0 0 15n 0 15.2n {vdd})
xfirst first_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2
xsecond first 0 0 vdd vdd second sky130_fd_sc_hd__inv_2
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* devices under test
xn_p clk sense_pp ref_p low high first first first first vrefp_in vrefn_in ab_np rd_np vdd 0 comparator_nmos
xn_m clk sense_pm ref_p low second low low low low vrefp_in vrefn_in ab_nm rd_nm vdd 0 comparator_nmos
xp_p clk sense_np ref_n low high first first first first vrefp_in vrefn_in ab_pp rd_pp vdd 0 comparator_pmos
xp_m clk sense_nm ref_n low second low low low low vrefp_in vrefn_in ab_pm rd_pm vdd 0 comparator_pmos

* loads: controller inverter on above, phase generator on ready
xl1 ab_np 0 0 vdd vdd ab_np_b sky130_fd_sc_hd__inv_2
xl2 ab_nm 0 0 vdd vdd ab_nm_b sky130_fd_sc_hd__inv_2
xl3 ab_pp 0 0 vdd vdd ab_pp_b sky130_fd_sc_hd__inv_2
xl4 ab_pm 0 0 vdd vdd ab_pm_b sky130_fd_sc_hd__inv_2
xl5 rd_np 0 0 vdd vdd rd_np_b sky130_fd_sc_hd__inv_2
xl6 rd_nm 0 0 vdd vdd rd_nm_b sky130_fd_sc_hd__inv_2
xl7 rd_pp 0 0 vdd vdd rd_pp_b sky130_fd_sc_hd__inv_2
xl8 rd_pm 0 0 vdd vdd rd_pm_b sky130_fd_sc_hd__inv_2
cl1 ab_np 0 5f
cl2 ab_nm 0 5f
cl3 ab_pp 0 5f
cl4 ab_pm 0 5f
cl5 rd_np 0 5f
cl6 rd_nm 0 5f
cl7 rd_pp 0 5f
cl8 rd_pm 0 5f

* 1 mV decisions need tighter Newton tolerance than the default
.option reltol=1e-5
.tran 10p 40n

.control
save clk vdd ab_np ab_nm ab_pp ab_pm
run

* parked states after the first cycle
meas tran park_np find v(ab_np) at=26n
meas tran park_nm find v(ab_nm) at=26n
meas tran park_pp find v(ab_pp) at=26n
meas tran park_pm find v(ab_pm) at=26n

* second rising edge to a full-swing above
* A wrong or missing decision leaves a measure empty and voids the run.
meas tran supply find v(vdd) at=1n
let hi = 0.9*supply
let lo = 0.1*supply
let mid = 0.5*supply
meas tran t_clk when v(clk)=$&mid rise=2
meas tran t_np when v(ab_np)=$&hi rise=1 from=27n
meas tran t_nm when v(ab_nm)=$&lo fall=1 from=27n
meas tran t_pp when v(ab_pp)=$&hi rise=1 from=27n
meas tran t_pm when v(ab_pm)=$&lo fall=1 from=27n

let np = (t_np - t_clk)*1e9
let nm = (t_nm - t_clk)*1e9
let pp = (t_pp - t_clk)*1e9
let pm = (t_pm - t_clk)*1e9
let resolve_nmos_ns = np
if nm > np
  let resolve_nmos_ns = nm
end
let resolve_pmos_ns = pp
if pm > pp
  let resolve_pmos_ns = pm
end
let resolve_ns = resolve_nmos_ns
if resolve_pmos_ns > resolve_nmos_ns
  let resolve_ns = resolve_pmos_ns
end
print np nm pp pm
print resolve_nmos_ns resolve_pmos_ns resolve_ns
.endc
.end
