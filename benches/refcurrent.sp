Okerep comparator draw on the input references at trim codes 0, 16 and 31

* supplies and references through their source impedance
* Each 0 V source sits between a reference's filter and the comparator pins,
* so its average current is what the five comparators draw from that pin.
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_f 200
crefp vrefp_f 0 10p
vsense_p vrefp_f vrefp_in 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_f 200
crefn vrefn_f 0 10p
vsense_n vrefn_f vrefn_in 0
vrefcm_src vrefcm_s 0 {vrefcm}
rrefcm vrefcm_s vrefcm_f 200
crefcm vrefcm_f 0 10p
vsense_cm vrefcm_f vrefcm_in 0

* reservoirs held at their targets through 100 kOhm
* res0 and res2 stand for vrefp_dirty and vrefn_dirty, which also feed the
* DAC's coarse rails. Their loops replace that charge every cycle, so they are
* held through 200 Ohm.
vhold_p hold_p 0 {vrefp}
vhold_n hold_n 0 {vrefn}
vhold_cm hold_cm 0 {vrefcm}
rhold0 hold_p res0 200
xres0 res0 0 reservoir c=50e-12
rhold1 hold_p res1 100k
xres1 res1 0 reservoir c=50e-12
rhold2 hold_n res2 200
xres2 res2 0 reservoir c=50e-12
rhold3 hold_n res3 100k
xres3 res3 0 reservoir c=50e-12
rhold4 hold_cm res4 100k
xres4 res4 0 reservoir c=50e-12

* clock, 40 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8

* trim codes through kit inverters
* Code 0 until 220 ns, 16 until 420 ns, then 31. Both changes fall in the
* low clock phase, while the comparators track.
vtop top_src 0 pwl(0 {vdd} 220n {vdd} 220.2n 0)
vlow low_src 0 pwl(0 {vdd} 420n {vdd} 420.2n 0)
xtop top_src 0 0 vdd vdd code_top sky130_fd_sc_hd__inv_4
xlow low_src 0 0 vdd vdd code_low sky130_fd_sc_hd__inv_4
xnull vdd 0 0 vdd vdd nulling sky130_fd_sc_hd__inv_2

* the five slices' comparators
xcmp0 clk res0 vrefp_in nulling code_top code_low code_low code_low code_low vrefp_in vrefn_in res0 res2 above0 ready0 vdd 0 comparator_nmos
xcmp1 clk res1 vrefp_in nulling code_top code_low code_low code_low code_low vrefp_in vrefn_in res0 res2 above1 ready1 vdd 0 comparator_nmos
xcmp2 clk res2 vrefn_in nulling code_top code_low code_low code_low code_low vrefp_in vrefn_in res0 res2 above2 ready2 vdd 0 comparator_pmos
xcmp3 clk res3 vrefn_in nulling code_top code_low code_low code_low code_low vrefp_in vrefn_in res0 res2 above3 ready3 vdd 0 comparator_pmos
xcmp4 clk res4 vrefcm_in nulling code_top code_low code_low code_low code_low vrefp_in vrefn_in res0 res2 above4 ready4 vdd 0 comparator_nmos

* loads: controller inverter on above, phase generator on ready
xla0 above0 0 0 vdd vdd above0_b sky130_fd_sc_hd__inv_2
xla1 above1 0 0 vdd vdd above1_b sky130_fd_sc_hd__inv_2
xla2 above2 0 0 vdd vdd above2_b sky130_fd_sc_hd__inv_2
xla3 above3 0 0 vdd vdd above3_b sky130_fd_sc_hd__inv_2
xla4 above4 0 0 vdd vdd above4_b sky130_fd_sc_hd__inv_2
xlr0 ready0 0 0 vdd vdd ready0_b sky130_fd_sc_hd__inv_2
xlr1 ready1 0 0 vdd vdd ready1_b sky130_fd_sc_hd__inv_2
xlr2 ready2 0 0 vdd vdd ready2_b sky130_fd_sc_hd__inv_2
xlr3 ready3 0 0 vdd vdd ready3_b sky130_fd_sc_hd__inv_2
xlr4 ready4 0 0 vdd vdd ready4_b sky130_fd_sc_hd__inv_2

.tran 0.5n 605n

.control
save clk vdd code_top code_low vsense_p#branch vsense_n#branch vsense_cm#branch
run

* code levels inside each window
meas tran supply find v(vdd) at=1n
let hi = 0.9*supply
let lo = 0.1*supply
let ok = 1
meas tran top00 find v(code_top) at=77n
meas tran low00 find v(code_low) at=77n
meas tran top16 find v(code_top) at=277n
meas tran low16 find v(code_low) at=277n
meas tran top31 find v(code_top) at=477n
meas tran low31 find v(code_low) at=477n
if top00 > lo or low00 > lo or top16 < hi or low16 > lo or top31 < hi or low31 < hi
  let ok = 0
end

* average draw over five whole cycles of each code, in uA
* A failed measure keeps its old value, so each starts from a value no
* measure can give and is checked.
let none = 1e6
let ip00 = none
let in00 = none
let icm00 = none
let ip16 = none
let in16 = none
let icm16 = none
let ip31 = none
let in31 = none
let icm31 = none
meas tran ip00 avg i(vsense_p) from=77n to=202n
meas tran in00 avg i(vsense_n) from=77n to=202n
meas tran icm00 avg i(vsense_cm) from=77n to=202n
meas tran ip16 avg i(vsense_p) from=277n to=402n
meas tran in16 avg i(vsense_n) from=277n to=402n
meas tran icm16 avg i(vsense_cm) from=277n to=402n
meas tran ip31 avg i(vsense_p) from=477n to=602n
meas tran in31 avg i(vsense_n) from=477n to=602n
meas tran icm31 avg i(vsense_cm) from=477n to=602n
if ip00 = none or in00 = none or icm00 = none or ip16 = none or in16 = none or icm16 = none or ip31 = none or in31 = none or icm31 = none
  let ok = 0
end

let iref_vrefp_code00_ua = ip00*1e6
let iref_vrefn_code00_ua = in00*1e6
let iref_vrefcm_code00_ua = icm00*1e6
let iref_vrefp_code16_ua = ip16*1e6
let iref_vrefn_code16_ua = in16*1e6
let iref_vrefcm_code16_ua = icm16*1e6
let iref_vrefp_code31_ua = ip31*1e6
let iref_vrefn_code31_ua = in31*1e6
let iref_vrefcm_code31_ua = icm31*1e6

* worst magnitude over pins and codes
let iref_worst_ua = abs(iref_vrefp_code00_ua)
if abs(iref_vrefn_code00_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefn_code00_ua)
end
if abs(iref_vrefcm_code00_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefcm_code00_ua)
end
if abs(iref_vrefp_code16_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefp_code16_ua)
end
if abs(iref_vrefn_code16_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefn_code16_ua)
end
if abs(iref_vrefcm_code16_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefcm_code16_ua)
end
if abs(iref_vrefp_code31_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefp_code31_ua)
end
if abs(iref_vrefn_code31_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefn_code31_ua)
end
if abs(iref_vrefcm_code31_ua) > iref_worst_ua
  let iref_worst_ua = abs(iref_vrefcm_code31_ua)
end

* A wrong code or a failed measure leaves the figures unprinted.
if ok = 1
  print iref_vrefp_code00_ua iref_vrefn_code00_ua iref_vrefcm_code00_ua
  print iref_vrefp_code16_ua iref_vrefn_code16_ua iref_vrefcm_code16_ua
  print iref_vrefp_code31_ua iref_vrefn_code31_ua iref_vrefcm_code31_ua
  print iref_worst_ua
else
  echo refcurrent: a code level or a current measure failed
end
.endc
.end
