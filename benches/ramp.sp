Okerep comparator decisions on a slow ramp, both types alone at code 16

* supplies and DAC references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

.param lo_mv=-62.5 step_mv=5.2 period=25n cycles=24
.param tstop={2n+(cycles+0.5)*period}

* clock through kit inverters, one buffer per comparator
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk_n clk_b 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_8
xclk_p clk_b 0 0 vdd vdd clk_p sky130_fd_sc_hd__inv_8
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefp
* The ramp has no breakpoints inside the run, so the step is set by the
* truncation error alone, which is the case that needs converged settings.
rdh_n vrefp_s dach_n 200
cdh_n dach_n 0 10p
rdl_n vrefn_s dacl_n 200
cdl_n dacl_n 0 10p
rref_n vrefp_s ref_n 1k
xcref_n ref_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n sn_s 0 pwl(0 {vrefp+lo_mv*1m} 2n {vrefp+lo_mv*1m} {tstop} {vrefp+(lo_mv+step_mv*(tstop-2n)/period)*1m})
rsense_n sn_s sense_n 1k
xcsense_n sense_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xn clk_n sense_n ref_n low high low low low low dach_n dacl_n coarse_p coarse_n ab_n rd_n vdd 0 comparator_nmos
xl_n ab_n 0 0 vdd vdd ab_n_b sky130_fd_sc_hd__inv_2
cl_n rd_n 0 5f

* comparator_pmos at vrefn
rdh_p vrefp_s dach_p 200
cdh_p dach_p 0 10p
rdl_p vrefn_s dacl_p 200
cdl_p dacl_p 0 10p
rref_p vrefn_s ref_p 1k
xcref_p ref_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p sp_s 0 pwl(0 {vrefn+lo_mv*1m} 2n {vrefn+lo_mv*1m} {tstop} {vrefn+(lo_mv+step_mv*(tstop-2n)/period)*1m})
rsense_p sp_s sense_p 1k
xcsense_p sense_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xp clk_p sense_p ref_p low high low low low low dach_p dacl_p coarse_p coarse_n ab_p rd_p vdd 0 comparator_pmos
xl_p ab_p 0 0 vdd vdd ab_p_b sky130_fd_sc_hd__inv_2
cl_p rd_p 0 5f

.tran 1n {tstop}

.control
save vdd ab_n ab_p sense_n ref_n sense_p ref_p
run
meas tran supply find v(vdd) at=1n
let mid = 0.5*supply
let vin_n = (v(sense_n)-v(ref_n))*1000
let vin_p = (v(sense_p)-v(ref_p))*1000

* a comparator that never decides above voids the run here
meas tran first_above_n when v(ab_n)=$&mid rise=1
meas tran first_above_p when v(ab_p)=$&mid rise=1

* one decision a cycle: input at the rising edge, held decision 12 ns later
* A trip of 1000 means no decision above was seen.
let trip_nmos_mv = 1000
let trip_pmos_mv = 1000
let ramp_reversals_nmos = 0
let ramp_reversals_pmos = 0
let seen_n = 0
let seen_p = 0
let k = 1
while k < 24
  let t_edge = 2.1n + k*25n
  let t_held = t_edge + 12n
  meas tran dec_n find v(ab_n) at=$&t_held
  meas tran dec_p find v(ab_p) at=$&t_held
  meas tran in_n find vin_n at=$&t_edge
  meas tran in_p find vin_p at=$&t_edge
  if dec_n > mid
    if seen_n < 0.5
      let trip_nmos_mv = in_n
    end
    let seen_n = 1
  else
    if seen_n > 0.5
      let ramp_reversals_nmos = ramp_reversals_nmos + 1
    end
  end
  if dec_p > mid
    if seen_p < 0.5
      let trip_pmos_mv = in_p
    end
    let seen_p = 1
  else
    if seen_p > 0.5
      let ramp_reversals_pmos = ramp_reversals_pmos + 1
    end
  end
  echo cycle $&k input_nmos_mv $&in_n above_nmos $&dec_n input_pmos_mv $&in_p above_pmos $&dec_p
  let k = k + 1
end
print trip_nmos_mv trip_pmos_mv ramp_reversals_nmos ramp_reversals_pmos
.endc
.end
