Okerep start-up from 0 V through the null and precharge
* The run ends about 2.5 us in, once every reservoir has crossed and peaked.
* ready comes much later, after each clean overshoot is walked back, and is
* timed on the model.
.include $ROOT/cells/okerep.sp
.include $ROOT/cells/controller.sp
.include $ROOT/tests/cases/stimulus_startup.sp
.include $ROOT/benches/environment.inc

* empty reservoirs
.ic v(vrefp_dirty)=0 v(vrefp_clean)=0 v(vrefn_dirty)=0 v(vrefn_clean)=0 v(vrefcm)=0
.tran 1n {stim_stop}

.control
save vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm vrefp_in vrefn_in vrefcm_in reset nulling
save xdut.xcell0.top_p xdut.xcell0.bottom_p xdut.xcell1.top_p xdut.xcell1.bottom_p xdut.xcell1.top_m xdut.xcell1.bottom_m xdut.xcell2.top_m xdut.xcell2.bottom_m xdut.xcell3.top_p xdut.xcell3.bottom_p xdut.xcell3.top_m xdut.xcell3.bottom_m xdut.xcell4.top_p xdut.xcell4.bottom_p xdut.xcell4.top_m xdut.xcell4.bottom_m
run

set wr_singlescale
set wr_vecnames
let res0 = v(vrefp_dirty)
let res1 = v(vrefp_clean)
let res2 = v(vrefn_dirty)
let res3 = v(vrefn_clean)
let res4 = v(vrefcm)
let refp = v(vrefp_in)
let refn = v(vrefn_in)
let refcm = v(vrefcm_in)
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
wrdata startup.data res0 res1 res2 res3 res4 refp refn refcm reset nulling pk0 pk1 pk2 pk3 pk4 pk5 pk6 pk7 pk8 pk9 pk10 pk11 pk12 pk13 pk14 pk15
.endc
