Okerep supply power at 40 MS/s and, after ready, at 4 MS/s
.include $ROOT/cells/okerep.sp
.include $ROOT/cells/controller.sp
.include $ROOT/tests/cases/stimulus_rates.sp
.include $ROOT/benches/environment.inc

.ic v(vrefp_dirty)={vrefp} v(vrefp_clean)={vrefp} v(vrefn_dirty)={vrefn} v(vrefn_clean)={vrefn} v(vrefcm)={vrefcm}
.tran 1n {stim_stop}

.control
save vdd i(vdd_ip) ready
run

* 32 cycles at 40 MS/s, then the 4 cycles at 4 MS/s that follow 1.655 us
let supply = -v(vdd)*i(vdd_ip)
meas tran fast_avg avg supply from=855n to=1.655u
meas tran slow_avg avg supply from=1.655u to=2.655u
meas tran ready_level find v(ready) at=1.65u
let power_40m_uw = fast_avg*1e6
let power_4m_uw = slow_avg*1e6
let power_ratio = fast_avg/slow_avg
let ready_at_switch = ready_level/v(vdd)[0]
print power_40m_uw power_4m_uw power_ratio ready_at_switch
.endc
