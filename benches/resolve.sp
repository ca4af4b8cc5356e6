Okerep comparator resolve time, 1 mV of either sign at each reference
.include $ROOT/benches/resolve_common.inc
.include $ROOT/benches/resolve_nmos.inc
.include $ROOT/benches/resolve_pmos.inc

* 1 mV decisions need tighter Newton tolerance than the default
.option reltol=1e-5

* At ff_cold_high_rc true gmin stepping gave an operating point from which no
* comparator decided, so ngspice goes to source stepping instead. At sf, 1.62 V,
* -40 C source stepping failed in its default steps and the transient fallback
* left every comparator parked, so it takes finer steps.
.option gminsteps=0 srcsteps=200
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
