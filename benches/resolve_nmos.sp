Okerep comparator_nmos resolve time, 1 mV of either sign at VREFP
.include $ROOT/benches/resolve_common.inc
.include $ROOT/benches/resolve_nmos.inc

* 1 mV decisions need tighter Newton tolerance than the default
.option reltol=1e-5

* At ff_cold_high_rc true gmin stepping gave an operating point from which no
* comparator decided, so ngspice goes to source stepping instead. At sf, 1.62 V,
* -40 C source stepping failed in its default steps and the transient fallback
* left every comparator parked, so it takes finer steps.
.option gminsteps=0 srcsteps=200
.tran 10p 40n

.control
save clk vdd ab_np ab_nm
run

* second rising edge to a full-swing above, as in resolve.sp
meas tran supply find v(vdd) at=1n
let hi = 0.9*supply
let lo = 0.1*supply
let mid = 0.5*supply
meas tran t_clk when v(clk)=$&mid rise=2
meas tran t_np when v(ab_np)=$&hi rise=1 from=27n
meas tran t_nm when v(ab_nm)=$&lo fall=1 from=27n
let np = (t_np - t_clk)*1e9
let nm = (t_nm - t_clk)*1e9
let resolve_ns = np
if nm > np
  let resolve_ns = nm
end
print np nm resolve_ns
.endc
