Comparator decision time at 1 mV, trim step and first-stage integration time, both types
.include $ROOT/benches/trip_copy.inc

* supplies and DAC references
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}

* clock, 40 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* trims, changed at the first falling edge as the controller does
* The first cycle parks each copy on the wrong side with code 31 or 0, which
* also gives the DAC shift at both ends; code 16 follows.
vfirst first_src 0 pwl(0 0 15n 0 15.2n {vdd})
xfirst first_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2
xsecond first 0 0 vdd vdd second sky130_fd_sc_hd__inv_2
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* copies 1 mV above and below their reference
xnp clk low high first first first first vrefp_s vrefp_s vrefn_s ab_np vdd trip_nmos offset=1
xnm clk low second low low low low vrefp_s vrefp_s vrefn_s ab_nm vdd trip_nmos offset=-1
xpp clk low high first first first first vrefn_s vrefp_s vrefn_s ab_pp vdd trip_pmos offset=1
xpm clk low second low low low low vrefn_s vrefp_s vrefn_s ab_pm vdd trip_pmos offset=-1

.option gminsteps=0
.tran 10p 40n

.control
save clk vdd ab_np ab_nm ab_pp ab_pm
foreach c np nm pp pm
  save x{$c}.xcomp.gate_s x{$c}.xcomp.gate_r x{$c}.xcomp.track x{$c}.xcomp.eval x{$c}.xcomp.di_s
end
run

meas tran supply find v(vdd) at=1n
let hi = 0.9*supply
let lo = 0.1*supply
let mid = 0.5*supply

* second rising edge to a full-swing above, ns
meas tran t_clk when v(clk)=$&mid rise=2
meas tran t_np when v(ab_np)=$&hi rise=1 from=27n
meas tran t_nm when v(ab_nm)=$&lo fall=1 from=27n
meas tran t_pp when v(ab_pp)=$&hi rise=1 from=27n
meas tran t_pm when v(ab_pm)=$&lo fall=1 from=27n
let decision_nmos_ns = max(t_np, t_nm)*1e9 - t_clk*1e9
let decision_pmos_ns = max(t_pp, t_pm)*1e9 - t_clk*1e9

* DAC shift of the gate difference in the first cycle, codes 31 and 0
foreach c np nm pp pm
  let dg = v(x{$c}.xcomp.gate_s)-v(x{$c}.xcomp.gate_r)
  meas tran th when v(x{$c}.xcomp.track)=$&lo fall=1
  meas tran te when v(x{$c}.xcomp.eval)=$&mid rise=1
  let tb = th + 20p
  let ta = te + 100p
  meas tran db find dg at=$&tb
  meas tran da find dg at=$&ta
  let shift_$c = (da - db)*1e3
end
let step_nmos_mv = (shift_nm - shift_np)/31
let step_pmos_mv = (shift_pm - shift_pp)/31

* eval to the first-stage output at half supply in the second cycle, ns
meas tran te_n when v(xnp.xcomp.eval)=$&mid rise=2
meas tran td_n when v(xnp.xcomp.di_s)=$&mid fall=1 from=27n
meas tran te_p when v(xpp.xcomp.eval)=$&mid rise=2
meas tran td_p when v(xpp.xcomp.di_s)=$&mid rise=1 from=27n
let integration_nmos_ns = (td_n - te_n)*1e9
let integration_pmos_ns = (td_p - te_p)*1e9

echo "decision_nmos_ns = $&decision_nmos_ns"
echo "decision_pmos_ns = $&decision_pmos_ns"
echo "step_nmos_mv = $&step_nmos_mv"
echo "step_pmos_mv = $&step_pmos_mv"
echo "integration_nmos_ns = $&integration_nmos_ns"
echo "integration_pmos_ns = $&integration_pmos_ns"
.endc
.end
