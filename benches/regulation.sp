Okerep regulation under live MDAC load
.include $ROOT/cells/okerep.sp
.include $ROOT/cells/controller.sp
.include $ROOT/tests/cases/stimulus_regulation.sp
.include $ROOT/benches/environment.inc

* reservoirs start at their targets
.ic v(vrefp_dirty)={vrefp} v(vrefp_clean)={vrefp} v(vrefn_dirty)={vrefn} v(vrefn_clean)={vrefn} v(vrefcm)={vrefcm}
.tran 1n {stim_stop}

.control
save vrefp_clean vrefn_clean vrefcm dac_p dac_n reset nulling ready vdd i(vdd_ip)
save xdut.xcell0.top_p xdut.xcell0.bottom_p xdut.xcell1.top_p xdut.xcell1.bottom_p xdut.xcell1.top_m xdut.xcell1.bottom_m xdut.xcell2.top_m xdut.xcell2.bottom_m xdut.xcell3.top_p xdut.xcell3.bottom_p xdut.xcell3.top_m xdut.xcell3.bottom_m xdut.xcell4.top_p xdut.xcell4.bottom_p xdut.xcell4.top_m xdut.xcell4.bottom_m
save xdut.xpre0.gate xdut.xpre1.gate xdut.xpre2.gate xdut.xpre3.gate xdut.xpre4.gate
save trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
run

* supply power over the 96 measured cycles
let supply = -v(vdd)*i(vdd_ip)
meas tran supply_avg avg supply from=855n to=3.255u
let power_uw = supply_avg*1e6
print power_uw
meas tran ready_at_measure find v(ready) at=855n

* waveforms for the figures
set wr_singlescale
set wr_vecnames
let vpc = v(vrefp_clean)
let vnc = v(vrefn_clean)
let vcm = v(vrefcm)
let dacp = v(dac_p)
let dacn = v(dac_n)
let pk0 = v(xdut.xcell0.top_p)
let pk1 = v(xdut.xcell0.bottom_p)
let pk2 = v(xdut.xcell1.top_p)
let pk3 = v(xdut.xcell1.bottom_p)
let pk4 = v(xdut.xcell1.top_m)
let pk5 = v(xdut.xcell1.bottom_m)
let pk6 = v(xdut.xcell2.top_m)
let pk7 = v(xdut.xcell2.bottom_m)
let pk8 = v(xdut.xcell3.top_p)
let pk9 = v(xdut.xcell3.bottom_p)
let pk10 = v(xdut.xcell3.top_m)
let pk11 = v(xdut.xcell3.bottom_m)
let pk12 = v(xdut.xcell4.top_p)
let pk13 = v(xdut.xcell4.bottom_p)
let pk14 = v(xdut.xcell4.top_m)
let pk15 = v(xdut.xcell4.bottom_m)
let pre0 = v(xdut.xpre0.gate)
let pre1 = v(xdut.xpre1.gate)
let pre2 = v(xdut.xpre2.gate)
let pre3 = v(xdut.xpre3.gate)
let pre4 = v(xdut.xpre4.gate)
wrdata regulation.data vpc vnc vcm dacp dacn reset nulling pk0 pk1 pk2 pk3 pk4 pk5 pk6 pk7 pk8 pk9 pk10 pk11 pk12 pk13 pk14 pk15 pre0 pre1 pre2 pre3 pre4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
.endc
