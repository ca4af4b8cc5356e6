Okerep comparator code-16 trip at the two ends of the supply range
.include $ROOT/benches/trip_copy.inc

* two supply domains, references and DAC rails at their nominal levels
.param vdd_low=1.62 vdd_high=1.98 period=12.5n
vdd_low vdd_lo 0 {vdd_low}
vdd_high vdd_hi 0 {vdd_high}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vrefcm_src vrefcm_s 0 {vrefcm}

* test offset of each copy in mV from its reference, set between runs
.param at_plo=0 at_phi=0 at_clo=0 at_chi=0 at_nlo=0 at_nhi=0

* clock and ties of each domain through kit inverters
vclk_lo clk_src_lo 0 pulse(0 {vdd_low} 2n 200p 200p {period/2-200p} {period})
xclk1_lo clk_src_lo 0 0 vdd_lo vdd_lo clk_b_lo sky130_fd_sc_hd__inv_2
xclk2_lo clk_b_lo 0 0 vdd_lo vdd_lo clk_lo sky130_fd_sc_hd__inv_8
xhigh_lo 0 0 0 vdd_lo vdd_lo high_lo sky130_fd_sc_hd__inv_2
xlow_lo vdd_lo 0 0 vdd_lo vdd_lo low_lo sky130_fd_sc_hd__inv_2
vclk_hi clk_src_hi 0 pulse(0 {vdd_high} 2n 200p 200p {period/2-200p} {period})
xclk1_hi clk_src_hi 0 0 vdd_hi vdd_hi clk_b_hi sky130_fd_sc_hd__inv_2
xclk2_hi clk_b_hi 0 0 vdd_hi vdd_hi clk_hi sky130_fd_sc_hd__inv_8
xhigh_hi 0 0 0 vdd_hi vdd_hi high_hi sky130_fd_sc_hd__inv_2
xlow_hi vdd_hi 0 0 vdd_hi vdd_hi low_hi sky130_fd_sc_hd__inv_2

* code 16, null off
xplo clk_lo low_lo high_lo low_lo low_lo low_lo low_lo vrefp_s vrefp_s vrefn_s ab_plo vdd_lo trip_nmos offset={at_plo}
xphi clk_hi low_hi high_hi low_hi low_hi low_hi low_hi vrefp_s vrefp_s vrefn_s ab_phi vdd_hi trip_nmos offset={at_phi}
xclo clk_lo low_lo high_lo low_lo low_lo low_lo low_lo vrefcm_s vrefp_s vrefn_s ab_clo vdd_lo trip_nmos offset={at_clo}
xchi clk_hi low_hi high_hi low_hi low_hi low_hi low_hi vrefcm_s vrefp_s vrefn_s ab_chi vdd_hi trip_nmos offset={at_chi}
xnlo clk_lo low_lo high_lo low_lo low_lo low_lo low_lo vrefn_s vrefp_s vrefn_s ab_nlo vdd_lo trip_pmos offset={at_nlo}
xnhi clk_hi low_hi high_hi low_hi low_hi low_hi low_hi vrefn_s vrefp_s vrefn_s ab_nhi vdd_hi trip_pmos offset={at_nhi}

* gmin stepping can end on a false operating point (see benches/trim.sp)
.option gminsteps=0

.control
set cases = ( plo phi clo chi nlo nhi )
setplot new
set state = $curplot
foreach c $cases
  let at_$c = 0
end

* A 0.05 mV bracket keeps the shift within 0.05 mV of the two trips.
set midv = 0.81
set width = 0.05
set rounds = 14
.include $ROOT/benches/trip_search.inc

* figures
let trip_supply_shift_mv = 0
foreach t p c n
  let shift_$t = trip_{$t}hi - trip_{$t}lo
  let size = abs(shift_$t)
  if size > trip_supply_shift_mv
    let trip_supply_shift_mv = size
  end
end
print round
print trip_plo trip_phi trip_clo trip_chi trip_nlo trip_nhi
print shift_p shift_c shift_n
if open < 0.5
  print trip_supply_shift_mv
else
  echo a trip was not bracketed within 0.05 mV, figure withheld
end
.endc
.end
