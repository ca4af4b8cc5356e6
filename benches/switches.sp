On-resistance of the switches that pass a reference

* supplies and references
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vp vrefp 0 {vrefp}
vn vrefn 0 {vrefn}
vcm vrefcm 0 {vrefcm}

* logic levels through kit inverters
vlow low_src 0 {vdd}
xlow low_src 0 0 vddb vddb lo sky130_fd_sc_hd__inv_2
vhigh high_src 0 0
xhigh high_src 0 0 vddb vddb hi sky130_fd_sc_hd__inv_2

* load_select, one instance per closed switch
* Each output sinks or sources 10 uA, so the drop across the switch gives its resistance.
xsel_pd hi lo hi lo vrefp vrefp vrefn vrefn vrefcm dac_pd vdd 0 load_select
itest_pd dac_pd 0 10u
xsel_pc hi lo lo hi vrefp vrefp vrefn vrefn vrefcm dac_pc vdd 0 load_select
itest_pc dac_pc 0 10u
xsel_nd lo hi hi lo vrefp vrefp vrefn vrefn vrefcm dac_nd vdd 0 load_select
itest_nd 0 dac_nd 10u
xsel_nc lo hi lo hi vrefp vrefp vrefn vrefn vrefcm dac_nc vdd 0 load_select
itest_nc 0 dac_nc 10u
xsel_ma lo lo hi lo vrefp vrefp vrefn vrefn vrefcm dac_ma vdd 0 load_select
itest_ma dac_ma 0 10u
xsel_mf lo lo lo hi vrefp vrefp vrefn vrefn vrefcm dac_mf vdd 0 load_select
itest_mf dac_mf 0 10u

* packet_cell connect switches, C_P side (above low) and C_M side (above high)
* The test current is drawn through the top plate of the selected capacitor.
xcell_p125 vrefp lo lo hi lo vdd 0 packet_cell
itest_p125 xcell_p125.top_p 0 10u
xcell_m125 vrefp hi lo hi lo vdd 0 packet_cell
itest_m125 xcell_m125.top_m 0 10u
xcell_p055 vrefn lo lo hi lo vdd 0 packet_cell
itest_p055 xcell_p055.top_p 0 10u
xcell_m055 vrefn hi lo hi lo vdd 0 packet_cell
itest_m055 xcell_m055.top_m 0 10u
xcell_p090 vrefcm lo lo hi lo vdd 0 packet_cell
itest_p090 xcell_p090.top_p 0 10u
xcell_m090 vrefcm hi lo hi lo vdd 0 packet_cell
itest_m090 xcell_m090.top_m 0 10u

* windows for the non-overlap check, 200 ps apart as in the MDAC timing
vamp amp_src 0 pulse({vdd} 0 2n 0.1n 0.1n 5n 30n)
xamp amp_src 0 0 vddb vddb amp sky130_fd_sc_hd__inv_4
vfine fine_src 0 pulse({vdd} 0 7.3n 0.1n 0.1n 7.4n 30n)
xfine fine_src 0 0 vddb vddb fine sky130_fd_sc_hd__inv_4
xsel_up hi lo amp fine vrefp vrefp vrefn vrefn vrefcm dac_up vdd 0 load_select
xsel_dn lo hi amp fine vrefp vrefp vrefn vrefn vrefcm dac_dn vdd 0 load_select
xload_up dac_up 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_dn dac_dn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
op
let ron_pd = (v(vrefp)-v(dac_pd))/10u
let ron_pc = (v(vrefp)-v(dac_pc))/10u
let ron_nd = (v(dac_nd)-v(vrefn))/10u
let ron_nc = (v(dac_nc)-v(vrefn))/10u
let ron_ma = (v(vrefcm)-v(dac_ma))/10u
let ron_mf = (v(vrefcm)-v(dac_mf))/10u
let ron_vrefp_ohm = max(ron_pd, ron_pc)
let ron_vrefn_ohm = max(ron_nd, ron_nc)
let ron_vrefcm_ohm = max(ron_ma, ron_mf)
let ron_p125 = (v(vrefp)-v(xcell_p125.top_p))/10u
let ron_m125 = (v(vrefp)-v(xcell_m125.top_m))/10u
let ron_p055 = (v(vrefn)-v(xcell_p055.top_p))/10u
let ron_m055 = (v(vrefn)-v(xcell_m055.top_m))/10u
let ron_p090 = (v(vrefcm)-v(xcell_p090.top_p))/10u
let ron_m090 = (v(vrefcm)-v(xcell_m090.top_m))/10u
let ron_connect_max_ohm = max(max(max(ron_p125, ron_m125), max(ron_p055, ron_m055)), max(ron_p090, ron_m090))
print ron_pd ron_pc ron_nd ron_nc ron_ma ron_mf
print ron_p125 ron_m125 ron_p055 ron_m055 ron_p090 ron_m090
echo "ron_vrefp_ohm = $&ron_vrefp_ohm"
echo "ron_vrefn_ohm = $&ron_vrefn_ohm"
echo "ron_vrefcm_ohm = $&ron_vrefcm_ohm"
echo "ron_connect_max_ohm = $&ron_connect_max_ohm"

* dirty switch off to clean switch on, gates at half supply
save xsel_up.pd_b xsel_up.pc_b xsel_dn.nd xsel_dn.nc vdd
tran 10p 12n
let vhalf = vecmax(v(vdd))/2
meas tran p_off when v(xsel_up.pd_b)=vhalf rise=1
meas tran p_on when v(xsel_up.pc_b)=vhalf fall=1
meas tran n_off when v(xsel_dn.nd)=vhalf fall=1
meas tran n_on when v(xsel_dn.nc)=vhalf rise=1
let select_gap_ps = min(p_on-p_off, n_on-n_off)*1e12
echo "select_gap_ps = $&select_gap_ps"
.endc
.end
