Okerep comparator offset, eight copies of each type at code 16, one mismatch draw a copy

* supplies and DAC references through their source impedance
* The comparators run from vdd_cmp alone, so its current is their power.
vdd vdd 0 {vdd}
vdd_cmp vddc 0 {vdd}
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

* ramp of every sense input, in mV from its reference
* The coarse pass starts every copy at lo_mv; the fine pass starts each copy
* just below its coarse trip (start_n1 .. start_p8, set between the passes).
.param period=25n cycles=14 step_mv=8 lo_mv=-60

.param start_n1=0 start_n2=0 start_n3=0 start_n4=0 start_n5=0 start_n6=0 start_n7=0 start_n8=0
.param start_p1=0 start_p2=0 start_p3=0 start_p4=0 start_p5=0 start_p6=0 start_p7=0 start_p8=0
.param tstop={2n+(cycles+0.5)*period} ramp_mv={step_mv*(cycles+0.5)}

* clock and trims through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_4
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* comparator_nmos copies at vrefp, each with its own clock buffer, ref network and reservoir
xclk_n1 clk_b 0 0 vdd vdd clk_n1 sky130_fd_sc_hd__inv_8
rref_n1 vrefp_s ref_n1 1k
xcref_n1 ref_n1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n1 s_n1_src 0 pwl(0 {vrefp+(lo_mv+start_n1)*1m} 2n {vrefp+(lo_mv+start_n1)*1m} {tstop} {vrefp+(lo_mv+start_n1+ramp_mv)*1m})
rsense_n1 s_n1_src sense_n1 1k
xres_n1 sense_n1 0 reservoir c=20e-12
xn1 clk_n1 sense_n1 ref_n1 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n1 rd_n1 vddc 0 comparator_nmos
xl_n1 ab_n1 0 0 vdd vdd ab_n1_b sky130_fd_sc_hd__inv_2
cl_n1 rd_n1 0 5f

xclk_n2 clk_b 0 0 vdd vdd clk_n2 sky130_fd_sc_hd__inv_8
rref_n2 vrefp_s ref_n2 1k
xcref_n2 ref_n2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n2 s_n2_src 0 pwl(0 {vrefp+(lo_mv+start_n2)*1m} 2n {vrefp+(lo_mv+start_n2)*1m} {tstop} {vrefp+(lo_mv+start_n2+ramp_mv)*1m})
rsense_n2 s_n2_src sense_n2 1k
xres_n2 sense_n2 0 reservoir c=20e-12
xn2 clk_n2 sense_n2 ref_n2 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n2 rd_n2 vddc 0 comparator_nmos
xl_n2 ab_n2 0 0 vdd vdd ab_n2_b sky130_fd_sc_hd__inv_2
cl_n2 rd_n2 0 5f

xclk_n3 clk_b 0 0 vdd vdd clk_n3 sky130_fd_sc_hd__inv_8
rref_n3 vrefp_s ref_n3 1k
xcref_n3 ref_n3 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n3 s_n3_src 0 pwl(0 {vrefp+(lo_mv+start_n3)*1m} 2n {vrefp+(lo_mv+start_n3)*1m} {tstop} {vrefp+(lo_mv+start_n3+ramp_mv)*1m})
rsense_n3 s_n3_src sense_n3 1k
xres_n3 sense_n3 0 reservoir c=20e-12
xn3 clk_n3 sense_n3 ref_n3 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n3 rd_n3 vddc 0 comparator_nmos
xl_n3 ab_n3 0 0 vdd vdd ab_n3_b sky130_fd_sc_hd__inv_2
cl_n3 rd_n3 0 5f

xclk_n4 clk_b 0 0 vdd vdd clk_n4 sky130_fd_sc_hd__inv_8
rref_n4 vrefp_s ref_n4 1k
xcref_n4 ref_n4 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n4 s_n4_src 0 pwl(0 {vrefp+(lo_mv+start_n4)*1m} 2n {vrefp+(lo_mv+start_n4)*1m} {tstop} {vrefp+(lo_mv+start_n4+ramp_mv)*1m})
rsense_n4 s_n4_src sense_n4 1k
xres_n4 sense_n4 0 reservoir c=20e-12
xn4 clk_n4 sense_n4 ref_n4 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n4 rd_n4 vddc 0 comparator_nmos
xl_n4 ab_n4 0 0 vdd vdd ab_n4_b sky130_fd_sc_hd__inv_2
cl_n4 rd_n4 0 5f

xclk_n5 clk_b 0 0 vdd vdd clk_n5 sky130_fd_sc_hd__inv_8
rref_n5 vrefp_s ref_n5 1k
xcref_n5 ref_n5 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n5 s_n5_src 0 pwl(0 {vrefp+(lo_mv+start_n5)*1m} 2n {vrefp+(lo_mv+start_n5)*1m} {tstop} {vrefp+(lo_mv+start_n5+ramp_mv)*1m})
rsense_n5 s_n5_src sense_n5 1k
xres_n5 sense_n5 0 reservoir c=20e-12
xn5 clk_n5 sense_n5 ref_n5 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n5 rd_n5 vddc 0 comparator_nmos
xl_n5 ab_n5 0 0 vdd vdd ab_n5_b sky130_fd_sc_hd__inv_2
cl_n5 rd_n5 0 5f

xclk_n6 clk_b 0 0 vdd vdd clk_n6 sky130_fd_sc_hd__inv_8
rref_n6 vrefp_s ref_n6 1k
xcref_n6 ref_n6 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n6 s_n6_src 0 pwl(0 {vrefp+(lo_mv+start_n6)*1m} 2n {vrefp+(lo_mv+start_n6)*1m} {tstop} {vrefp+(lo_mv+start_n6+ramp_mv)*1m})
rsense_n6 s_n6_src sense_n6 1k
xres_n6 sense_n6 0 reservoir c=20e-12
xn6 clk_n6 sense_n6 ref_n6 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n6 rd_n6 vddc 0 comparator_nmos
xl_n6 ab_n6 0 0 vdd vdd ab_n6_b sky130_fd_sc_hd__inv_2
cl_n6 rd_n6 0 5f

xclk_n7 clk_b 0 0 vdd vdd clk_n7 sky130_fd_sc_hd__inv_8
rref_n7 vrefp_s ref_n7 1k
xcref_n7 ref_n7 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n7 s_n7_src 0 pwl(0 {vrefp+(lo_mv+start_n7)*1m} 2n {vrefp+(lo_mv+start_n7)*1m} {tstop} {vrefp+(lo_mv+start_n7+ramp_mv)*1m})
rsense_n7 s_n7_src sense_n7 1k
xres_n7 sense_n7 0 reservoir c=20e-12
xn7 clk_n7 sense_n7 ref_n7 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n7 rd_n7 vddc 0 comparator_nmos
xl_n7 ab_n7 0 0 vdd vdd ab_n7_b sky130_fd_sc_hd__inv_2
cl_n7 rd_n7 0 5f

xclk_n8 clk_b 0 0 vdd vdd clk_n8 sky130_fd_sc_hd__inv_8
rref_n8 vrefp_s ref_n8 1k
xcref_n8 ref_n8 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_n8 s_n8_src 0 pwl(0 {vrefp+(lo_mv+start_n8)*1m} 2n {vrefp+(lo_mv+start_n8)*1m} {tstop} {vrefp+(lo_mv+start_n8+ramp_mv)*1m})
rsense_n8 s_n8_src sense_n8 1k
xres_n8 sense_n8 0 reservoir c=20e-12
xn8 clk_n8 sense_n8 ref_n8 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_n8 rd_n8 vddc 0 comparator_nmos
xl_n8 ab_n8 0 0 vdd vdd ab_n8_b sky130_fd_sc_hd__inv_2
cl_n8 rd_n8 0 5f

* comparator_pmos copies at vrefn, each with its own clock buffer, ref network and reservoir
xclk_p1 clk_b 0 0 vdd vdd clk_p1 sky130_fd_sc_hd__inv_8
rref_p1 vrefn_s ref_p1 1k
xcref_p1 ref_p1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p1 s_p1_src 0 pwl(0 {vrefn+(lo_mv+start_p1)*1m} 2n {vrefn+(lo_mv+start_p1)*1m} {tstop} {vrefn+(lo_mv+start_p1+ramp_mv)*1m})
rsense_p1 s_p1_src sense_p1 1k
xres_p1 sense_p1 0 reservoir c=20e-12
xp1 clk_p1 sense_p1 ref_p1 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p1 rd_p1 vddc 0 comparator_pmos
xl_p1 ab_p1 0 0 vdd vdd ab_p1_b sky130_fd_sc_hd__inv_2
cl_p1 rd_p1 0 5f

xclk_p2 clk_b 0 0 vdd vdd clk_p2 sky130_fd_sc_hd__inv_8
rref_p2 vrefn_s ref_p2 1k
xcref_p2 ref_p2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p2 s_p2_src 0 pwl(0 {vrefn+(lo_mv+start_p2)*1m} 2n {vrefn+(lo_mv+start_p2)*1m} {tstop} {vrefn+(lo_mv+start_p2+ramp_mv)*1m})
rsense_p2 s_p2_src sense_p2 1k
xres_p2 sense_p2 0 reservoir c=20e-12
xp2 clk_p2 sense_p2 ref_p2 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p2 rd_p2 vddc 0 comparator_pmos
xl_p2 ab_p2 0 0 vdd vdd ab_p2_b sky130_fd_sc_hd__inv_2
cl_p2 rd_p2 0 5f

xclk_p3 clk_b 0 0 vdd vdd clk_p3 sky130_fd_sc_hd__inv_8
rref_p3 vrefn_s ref_p3 1k
xcref_p3 ref_p3 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p3 s_p3_src 0 pwl(0 {vrefn+(lo_mv+start_p3)*1m} 2n {vrefn+(lo_mv+start_p3)*1m} {tstop} {vrefn+(lo_mv+start_p3+ramp_mv)*1m})
rsense_p3 s_p3_src sense_p3 1k
xres_p3 sense_p3 0 reservoir c=20e-12
xp3 clk_p3 sense_p3 ref_p3 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p3 rd_p3 vddc 0 comparator_pmos
xl_p3 ab_p3 0 0 vdd vdd ab_p3_b sky130_fd_sc_hd__inv_2
cl_p3 rd_p3 0 5f

xclk_p4 clk_b 0 0 vdd vdd clk_p4 sky130_fd_sc_hd__inv_8
rref_p4 vrefn_s ref_p4 1k
xcref_p4 ref_p4 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p4 s_p4_src 0 pwl(0 {vrefn+(lo_mv+start_p4)*1m} 2n {vrefn+(lo_mv+start_p4)*1m} {tstop} {vrefn+(lo_mv+start_p4+ramp_mv)*1m})
rsense_p4 s_p4_src sense_p4 1k
xres_p4 sense_p4 0 reservoir c=20e-12
xp4 clk_p4 sense_p4 ref_p4 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p4 rd_p4 vddc 0 comparator_pmos
xl_p4 ab_p4 0 0 vdd vdd ab_p4_b sky130_fd_sc_hd__inv_2
cl_p4 rd_p4 0 5f

xclk_p5 clk_b 0 0 vdd vdd clk_p5 sky130_fd_sc_hd__inv_8
rref_p5 vrefn_s ref_p5 1k
xcref_p5 ref_p5 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p5 s_p5_src 0 pwl(0 {vrefn+(lo_mv+start_p5)*1m} 2n {vrefn+(lo_mv+start_p5)*1m} {tstop} {vrefn+(lo_mv+start_p5+ramp_mv)*1m})
rsense_p5 s_p5_src sense_p5 1k
xres_p5 sense_p5 0 reservoir c=20e-12
xp5 clk_p5 sense_p5 ref_p5 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p5 rd_p5 vddc 0 comparator_pmos
xl_p5 ab_p5 0 0 vdd vdd ab_p5_b sky130_fd_sc_hd__inv_2
cl_p5 rd_p5 0 5f

xclk_p6 clk_b 0 0 vdd vdd clk_p6 sky130_fd_sc_hd__inv_8
rref_p6 vrefn_s ref_p6 1k
xcref_p6 ref_p6 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p6 s_p6_src 0 pwl(0 {vrefn+(lo_mv+start_p6)*1m} 2n {vrefn+(lo_mv+start_p6)*1m} {tstop} {vrefn+(lo_mv+start_p6+ramp_mv)*1m})
rsense_p6 s_p6_src sense_p6 1k
xres_p6 sense_p6 0 reservoir c=20e-12
xp6 clk_p6 sense_p6 ref_p6 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p6 rd_p6 vddc 0 comparator_pmos
xl_p6 ab_p6 0 0 vdd vdd ab_p6_b sky130_fd_sc_hd__inv_2
cl_p6 rd_p6 0 5f

xclk_p7 clk_b 0 0 vdd vdd clk_p7 sky130_fd_sc_hd__inv_8
rref_p7 vrefn_s ref_p7 1k
xcref_p7 ref_p7 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p7 s_p7_src 0 pwl(0 {vrefn+(lo_mv+start_p7)*1m} 2n {vrefn+(lo_mv+start_p7)*1m} {tstop} {vrefn+(lo_mv+start_p7+ramp_mv)*1m})
rsense_p7 s_p7_src sense_p7 1k
xres_p7 sense_p7 0 reservoir c=20e-12
xp7 clk_p7 sense_p7 ref_p7 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p7 rd_p7 vddc 0 comparator_pmos
xl_p7 ab_p7 0 0 vdd vdd ab_p7_b sky130_fd_sc_hd__inv_2
cl_p7 rd_p7 0 5f

xclk_p8 clk_b 0 0 vdd vdd clk_p8 sky130_fd_sc_hd__inv_8
rref_p8 vrefn_s ref_p8 1k
xcref_p8 ref_p8 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vsense_p8 s_p8_src 0 pwl(0 {vrefn+(lo_mv+start_p8)*1m} 2n {vrefn+(lo_mv+start_p8)*1m} {tstop} {vrefn+(lo_mv+start_p8+ramp_mv)*1m})
rsense_p8 s_p8_src sense_p8 1k
xres_p8 sense_p8 0 reservoir c=20e-12
xp8 clk_p8 sense_p8 ref_p8 low high low low low low vrefp_in vrefn_in coarse_p coarse_n ab_p8 rd_p8 vddc 0 comparator_pmos
xl_p8 ab_p8 0 0 vdd vdd ab_p8_b sky130_fd_sc_hd__inv_2
cl_p8 rd_p8 0 5f

* A mismatched comparator_nmos needs a tighter Newton tolerance than the
* nominal one: at reltol=1e-3 its trips moved by 1 to 2 mV and reversed on
* the fine ramp, at reltol=1e-4 they did not.
.option reltol=1e-4

.tran 1n {tstop}

.control
save vdd i(vdd_cmp)
save ab_n1 sense_n1 ref_n1
save ab_n2 sense_n2 ref_n2
save ab_n3 sense_n3 ref_n3
save ab_n4 sense_n4 ref_n4
save ab_n5 sense_n5 ref_n5
save ab_n6 sense_n6 ref_n6
save ab_n7 sense_n7 ref_n7
save ab_n8 sense_n8 ref_n8
save ab_p1 sense_p1 ref_p1
save ab_p2 sense_p2 ref_p2
save ab_p3 sense_p3 ref_p3
save ab_p4 sense_p4 ref_p4
save ab_p5 sense_p5 ref_p5
save ab_p6 sense_p6 ref_p6
save ab_p7 sense_p7 ref_p7
save ab_p8 sense_p8 ref_p8

* coarse pass, 8 mV a cycle from -60 mV
run
meas tran supply find v(vdd) at=1n
let mid = 0.5*supply
set midv = "$&mid"
let ok_n = 1
let ok_p = 1

* comparator power, mean over the last 12 cycles of the coarse pass
meas tran i_cmp avg i(vdd_cmp) from=64n to=364n
let power = -i_cmp*supply*1e6/16
set powerv = "$&power"

* trip of each copy: input at the clock edge of the first decision above
* The first decision starts from the operating point and is not used; a copy
* that is above at 40 ns has its trip below the window.

foreach i 1 2 3 4 5 6 7 8
  let tf_n$i = 0
  let vt = 0
  meas tran a0 find v(ab_n$i) at=40n
  meas tran tf_n$i when v(ab_n$i)=$midv rise=1 from=40n
  if tf_n$i < 40n
    let ok_n = 0
    let tf_n$i = 40n
  end
  let te = 2.1e-9 + 25e-9*floor((tf_n$i - 2.1e-9)/25e-9)
  let dv = v(sense_n$i)-v(ref_n$i)
  meas tran vt find dv at=$&te
  let coarse_n$i = vt*1e3
  if a0 > mid
    let ok_n = 0
  end
end
foreach i 1 2 3 4 5 6 7 8
  let tf_p$i = 0
  let vt = 0
  meas tran a0 find v(ab_p$i) at=40n
  meas tran tf_p$i when v(ab_p$i)=$midv rise=1 from=40n
  if tf_p$i < 40n
    let ok_p = 0
    let tf_p$i = 40n
  end
  let te = 2.1e-9 + 25e-9*floor((tf_p$i - 2.1e-9)/25e-9)
  let dv = v(sense_p$i)-v(ref_p$i)
  meas tran vt find dv at=$&te
  let coarse_p$i = vt*1e3
  if a0 > mid
    let ok_p = 0
  end
end

let rev_n = 0
let rev_p = 0
* decision reversals: a decision below after the copy's first above
* The held decision is read 12 ns after each edge, from the second cycle on.
foreach i 1 2 3 4 5 6 7 8
  let seen_n = 0
  let seen_p = 0
  let k = 2
  while k < 15
    let t_held = 14.1n + k*25n
    meas tran dec_n find v(ab_n$i) at=$&t_held
    meas tran dec_p find v(ab_p$i) at=$&t_held
    echo coarse copy $i cycle $&k above_nmos $&dec_n above_pmos $&dec_p
    if dec_n > mid
      let seen_n = 1
    else
      if seen_n > 0.5
        let rev_n = rev_n + 1
      end
    end
    if dec_p > mid
      let seen_p = 1
    else
      if seen_p > 0.5
        let rev_p = rev_p + 1
      end
    end
    let k = k + 1
  end
end

* fine pass, 1 mV a cycle from 12 mV below each coarse trip
* A 1 mV grid adds under 0.3 mV rms to each trip, which is enough for a
* sigma of several mV and keeps the run short.
alterparam cycles = 15
alterparam step_mv = 1
alterparam lo_mv = 0
foreach i 1 2 3 4 5 6 7 8
  let st = floor(coarse_n$i) - 12
  alterparam start_n$i = $&st
end
foreach i 1 2 3 4 5 6 7 8
  let st = floor(coarse_p$i) - 12
  alterparam start_p$i = $&st
end
set okn = "$&ok_n"
set okp = "$&ok_p"
set revn = "$&rev_n"
set revp = "$&rev_p"
reset
tran 1n 390n
let mid = $midv
let ok_n = $okn
let ok_p = $okp
let comparator_power_uw = $powerv
let rev_n = $revn
let rev_p = $revp
foreach i 1 2 3 4 5 6 7 8
  let tf_n$i = 0
  let vt = 0
  meas tran a0 find v(ab_n$i) at=40n
  meas tran tf_n$i when v(ab_n$i)=$midv rise=1 from=40n
  if tf_n$i < 40n
    let ok_n = 0
    let tf_n$i = 40n
  end
  let te = 2.1e-9 + 25e-9*floor((tf_n$i - 2.1e-9)/25e-9)
  let dv = v(sense_n$i)-v(ref_n$i)
  meas tran vt find dv at=$&te
  let trip_n$i = vt*1e3
  if a0 > mid
    let ok_n = 0
  end
end
foreach i 1 2 3 4 5 6 7 8
  let tf_p$i = 0
  let vt = 0
  meas tran a0 find v(ab_p$i) at=40n
  meas tran tf_p$i when v(ab_p$i)=$midv rise=1 from=40n
  if tf_p$i < 40n
    let ok_p = 0
    let tf_p$i = 40n
  end
  let te = 2.1e-9 + 25e-9*floor((tf_p$i - 2.1e-9)/25e-9)
  let dv = v(sense_p$i)-v(ref_p$i)
  meas tran vt find dv at=$&te
  let trip_p$i = vt*1e3
  if a0 > mid
    let ok_p = 0
  end
end

* decision reversals: a decision below after the copy's first above
* The held decision is read 12 ns after each edge, from the second cycle on.
foreach i 1 2 3 4 5 6 7 8
  let seen_n = 0
  let seen_p = 0
  let k = 2
  while k < 16
    let t_held = 14.1n + k*25n
    meas tran dec_n find v(ab_n$i) at=$&t_held
    meas tran dec_p find v(ab_p$i) at=$&t_held
    echo fine copy $i cycle $&k above_nmos $&dec_n above_pmos $&dec_p
    if dec_n > mid
      let seen_n = 1
    else
      if seen_n > 0.5
        let rev_n = rev_n + 1
      end
    end
    if dec_p > mid
      let seen_p = 1
    else
      if seen_p > 0.5
        let rev_p = rev_p + 1
      end
    end
    let k = k + 1
  end
end

* statistics per type, sample sigma over the copies
let sum = 0
let sq = 0
let worst = 0
foreach i 1 2 3 4 5 6 7 8
  let sum = sum + trip_n$i
  let sq = sq + trip_n$i*trip_n$i
  if abs(trip_n$i) > worst
    let worst = abs(trip_n$i)
  end
end
let offset_mean_nmos_mv = sum/8
let offset_sigma_nmos_mv = sqrt((sq - sum*sum/8)/7)
let offset_worst_nmos_mv = worst
let sum = 0
let sq = 0
let worst = 0
foreach i 1 2 3 4 5 6 7 8
  let sum = sum + trip_p$i
  let sq = sq + trip_p$i*trip_p$i
  if abs(trip_p$i) > worst
    let worst = abs(trip_p$i)
  end
end
let offset_mean_pmos_mv = sum/8
let offset_sigma_pmos_mv = sqrt((sq - sum*sum/8)/7)
let offset_worst_pmos_mv = worst
print trip_n1 trip_n2 trip_n3 trip_n4 trip_n5 trip_n6 trip_n7 trip_n8 trip_p1 trip_p2 trip_p3 trip_p4 trip_p5 trip_p6 trip_p7 trip_p8
print comparator_power_uw
if ok_n > 0.5
  let ramp_reversals_mc_nmos = rev_n
  print offset_mean_nmos_mv offset_sigma_nmos_mv offset_worst_nmos_mv ramp_reversals_mc_nmos
else
  echo a comparator_nmos trip outside its ramp window, its figures withheld
end
if ok_p > 0.5
  let ramp_reversals_mc_pmos = rev_p
  print offset_mean_pmos_mv offset_sigma_pmos_mv offset_worst_pmos_mv ramp_reversals_mc_pmos
else
  echo a comparator_pmos trip outside its ramp window, its figures withheld
end
.endc
.end
