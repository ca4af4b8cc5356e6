Precharge current at 0 V and at the target, and reservoir capacitance, for each slice

* supplies
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}

* arm from 1 to 5 ns, with above and nulling low
varm arm_src 0 pulse({vdd} 0 1n 0.2n 0.2n 4n 1u)
xarm arm_src 0 0 vddb vddb arm sky130_fd_sc_hd__inv_2
vidle idle_src 0 {vdd}
xidle idle_src 0 0 vddb vddb idle sky130_fd_sc_hd__inv_2

* precharge cells as in cells/okerep.sp, each reservoir node held by a source
xpre_vrefp_dirty_zero arm idle idle hold_vrefp_dirty_zero vdd 0 precharge r=16e3
vhold_vrefp_dirty_zero hold_vrefp_dirty_zero 0 0
xpre_vrefp_dirty_target arm idle idle hold_vrefp_dirty_target vdd 0 precharge r=16e3
vhold_vrefp_dirty_target hold_vrefp_dirty_target 0 {vrefp}
xpre_vrefp_clean_zero arm idle idle hold_vrefp_clean_zero vdd 0 precharge r=4e3
vhold_vrefp_clean_zero hold_vrefp_clean_zero 0 0
xpre_vrefp_clean_target arm idle idle hold_vrefp_clean_target vdd 0 precharge r=4e3
vhold_vrefp_clean_target hold_vrefp_clean_target 0 {vrefp}
xpre_vrefn_dirty_zero arm idle idle hold_vrefn_dirty_zero vdd 0 precharge r=40e3
vhold_vrefn_dirty_zero hold_vrefn_dirty_zero 0 0
xpre_vrefn_dirty_target arm idle idle hold_vrefn_dirty_target vdd 0 precharge r=40e3
vhold_vrefn_dirty_target hold_vrefn_dirty_target 0 {vrefn}
xpre_vrefn_clean_zero arm idle idle hold_vrefn_clean_zero vdd 0 precharge r=10e3
vhold_vrefn_clean_zero hold_vrefn_clean_zero 0 0
xpre_vrefn_clean_target arm idle idle hold_vrefn_clean_target vdd 0 precharge r=10e3
vhold_vrefn_clean_target hold_vrefn_clean_target 0 {vrefn}
xpre_vrefcm_zero arm idle idle hold_vrefcm_zero vdd 0 precharge r=12.5e3
vhold_vrefcm_zero hold_vrefcm_zero 0 0
xpre_vrefcm_target arm idle idle hold_vrefcm_target vdd 0 precharge r=12.5e3
vhold_vrefcm_target hold_vrefcm_target 0 {vrefcm}

* reservoirs charged from 0 V by 1 mA for 20 ns
ires_vrefp_dirty 0 res_vrefp_dirty pulse(0 1m 10n 10p 10p 20n 1u)
xres_vrefp_dirty res_vrefp_dirty 0 reservoir c=50e-12
ires_vrefp_clean 0 res_vrefp_clean pulse(0 1m 10n 10p 10p 20n 1u)
xres_vrefp_clean res_vrefp_clean 0 reservoir c=200e-12
ires_vrefn_dirty 0 res_vrefn_dirty pulse(0 1m 10n 10p 10p 20n 1u)
xres_vrefn_dirty res_vrefn_dirty 0 reservoir c=50e-12
ires_vrefn_clean 0 res_vrefn_clean pulse(0 1m 10n 10p 10p 20n 1u)
xres_vrefn_clean res_vrefn_clean 0 reservoir c=200e-12
ires_vrefcm 0 res_vrefcm pulse(0 1m 10n 10p 10p 20n 1u)
xres_vrefcm res_vrefcm 0 reservoir c=100e-12
.ic v(res_vrefp_dirty)=0 v(res_vrefp_clean)=0 v(res_vrefn_dirty)=0 v(res_vrefn_clean)=0 v(res_vrefcm)=0

.tran 20p 40n

.control
save i(vhold_vrefp_dirty_zero) i(vhold_vrefp_dirty_target) res_vrefp_dirty i(vhold_vrefp_clean_zero) i(vhold_vrefp_clean_target) res_vrefp_clean i(vhold_vrefn_dirty_zero) i(vhold_vrefn_dirty_target) res_vrefn_dirty i(vhold_vrefn_clean_zero) i(vhold_vrefn_clean_target) res_vrefn_clean i(vhold_vrefcm_zero) i(vhold_vrefcm_target) res_vrefcm
run

* current into each held node, uA
meas tran i_vrefp_dirty_zero avg i(vhold_vrefp_dirty_zero) from=20n to=40n
meas tran i_vrefp_dirty_target avg i(vhold_vrefp_dirty_target) from=20n to=40n
let precharge_zero_ua_vrefp_dirty = i_vrefp_dirty_zero*1e6
let precharge_target_ua_vrefp_dirty = i_vrefp_dirty_target*1e6
meas tran i_vrefp_clean_zero avg i(vhold_vrefp_clean_zero) from=20n to=40n
meas tran i_vrefp_clean_target avg i(vhold_vrefp_clean_target) from=20n to=40n
let precharge_zero_ua_vrefp_clean = i_vrefp_clean_zero*1e6
let precharge_target_ua_vrefp_clean = i_vrefp_clean_target*1e6
meas tran i_vrefn_dirty_zero avg i(vhold_vrefn_dirty_zero) from=20n to=40n
meas tran i_vrefn_dirty_target avg i(vhold_vrefn_dirty_target) from=20n to=40n
let precharge_zero_ua_vrefn_dirty = i_vrefn_dirty_zero*1e6
let precharge_target_ua_vrefn_dirty = i_vrefn_dirty_target*1e6
meas tran i_vrefn_clean_zero avg i(vhold_vrefn_clean_zero) from=20n to=40n
meas tran i_vrefn_clean_target avg i(vhold_vrefn_clean_target) from=20n to=40n
let precharge_zero_ua_vrefn_clean = i_vrefn_clean_zero*1e6
let precharge_target_ua_vrefn_clean = i_vrefn_clean_target*1e6
meas tran i_vrefcm_zero avg i(vhold_vrefcm_zero) from=20n to=40n
meas tran i_vrefcm_target avg i(vhold_vrefcm_target) from=20n to=40n
let precharge_zero_ua_vrefcm = i_vrefcm_zero*1e6
let precharge_target_ua_vrefcm = i_vrefcm_target*1e6

* reservoir capacitance from the step of 20 pC, pF
meas tran v_vrefp_dirty find v(res_vrefp_dirty) at=38n
let reservoir_pf_vrefp_dirty = 20/v_vrefp_dirty
meas tran v_vrefp_clean find v(res_vrefp_clean) at=38n
let reservoir_pf_vrefp_clean = 20/v_vrefp_clean
meas tran v_vrefn_dirty find v(res_vrefn_dirty) at=38n
let reservoir_pf_vrefn_dirty = 20/v_vrefn_dirty
meas tran v_vrefn_clean find v(res_vrefn_clean) at=38n
let reservoir_pf_vrefn_clean = 20/v_vrefn_clean
meas tran v_vrefcm find v(res_vrefcm) at=38n
let reservoir_pf_vrefcm = 20/v_vrefcm

echo "precharge_zero_ua_vrefp_dirty = $&precharge_zero_ua_vrefp_dirty"
echo "precharge_target_ua_vrefp_dirty = $&precharge_target_ua_vrefp_dirty"
echo "reservoir_pf_vrefp_dirty = $&reservoir_pf_vrefp_dirty"
echo "precharge_zero_ua_vrefp_clean = $&precharge_zero_ua_vrefp_clean"
echo "precharge_target_ua_vrefp_clean = $&precharge_target_ua_vrefp_clean"
echo "reservoir_pf_vrefp_clean = $&reservoir_pf_vrefp_clean"
echo "precharge_zero_ua_vrefn_dirty = $&precharge_zero_ua_vrefn_dirty"
echo "precharge_target_ua_vrefn_dirty = $&precharge_target_ua_vrefn_dirty"
echo "reservoir_pf_vrefn_dirty = $&reservoir_pf_vrefn_dirty"
echo "precharge_zero_ua_vrefn_clean = $&precharge_zero_ua_vrefn_clean"
echo "precharge_target_ua_vrefn_clean = $&precharge_target_ua_vrefn_clean"
echo "reservoir_pf_vrefn_clean = $&reservoir_pf_vrefn_clean"
echo "precharge_zero_ua_vrefcm = $&precharge_zero_ua_vrefcm"
echo "precharge_target_ua_vrefcm = $&precharge_target_ua_vrefcm"
echo "reservoir_pf_vrefcm = $&reservoir_pf_vrefcm"
.endc
.end
