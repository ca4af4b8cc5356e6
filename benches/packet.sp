Packet charge and phase order of the charge-delivery cells
* The cells come in by .include, so the block configurations of packet_cell and
* phase_generator can run this deck with the other cells as schematics.
.include $ROOT/cells/phase_generator.sp
.include $ROOT/cells/packet_cell.sp
.include $ROOT/cells/packet_source.sp
.include $ROOT/cells/packet_sink.sp
.include $ROOT/cells/reservoir.sp

* supplies
* The pu phase generator has its own source, so its power can be read.
vsup vdd 0 {vdd}
vphase vdd_phase 0 {vdd}
vbench vddb 0 {vdd}

* clock, 40 MS/s through kit inverters
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 12.4n 25n)
xclk1 clk_src 0 0 vddb vddb clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4

* ready 3 ns after the clock edge, low again once the clock falls
vready ready_src 0 pulse(0 {vdd} 13n 0.2n 0.2n 9.4n 25n)
xready1 ready_src 0 0 vddb vddb ready_b sky130_fd_sc_hd__inv_2
xready2 ready_b 0 0 vddb vddb ready sky130_fd_sc_hd__inv_2

* run, high before the first clock edge
vrun run_src 0 pulse(0 {vdd} 4n 0.2n 0.2n 1u 2u)
xrun1 run_src 0 0 vddb vddb run_b sky130_fd_sc_hd__inv_2
xrun2 run_b 0 0 vddb vddb run sky130_fd_sc_hd__inv_2

* decision levels
vbelow below_src 0 {vdd}
xbelow below_src 0 0 vddb vddb above_low sky130_fd_sc_hd__inv_2
vabove above_src 0 0
xabove above_src 0 0 vddb vddb above_high sky130_fd_sc_hd__inv_2

* cells, each with its own phase generator and a 0 V ammeter into its reservoir
xphase_src clk ready run prepare_src connect_src kick_src vdd 0 phase_generator
xcell_src port_src above_low prepare_src connect_src kick_src vdd 0 packet_source
vq_src port_src res_src 0
xres_src res_src 0 reservoir c=10e-12
.ic v(res_src)={vrefp}

xphase_snk clk ready run prepare_snk connect_snk kick_snk vdd 0 phase_generator
xcell_snk port_snk above_high prepare_snk connect_snk kick_snk vdd 0 packet_sink
vq_snk port_snk res_snk 0
xres_snk res_snk 0 reservoir c=10e-12
.ic v(res_snk)={vrefn}

xphase_pu clk ready run prepare_pu connect_pu kick_pu vdd_phase 0 phase_generator
xcell_pu port_pu above_low prepare_pu connect_pu kick_pu vdd 0 packet_cell
vq_pu port_pu res_pu 0
xres_pu res_pu 0 reservoir c=2e-12
.ic v(res_pu)={vrefp}

xphase_pd clk ready run prepare_pd connect_pd kick_pd vdd 0 phase_generator
xcell_pd port_pd above_high prepare_pd connect_pd kick_pd vdd 0 packet_cell
vq_pd port_pd res_pd 0
xres_pd res_pd 0 reservoir c=2e-12
.ic v(res_pd)={vrefp}

xphase_nu clk ready run prepare_nu connect_nu kick_nu vdd 0 phase_generator
xcell_nu port_nu above_low prepare_nu connect_nu kick_nu vdd 0 packet_cell
vq_nu port_nu res_nu 0
xres_nu res_nu 0 reservoir c=2e-12
.ic v(res_nu)={vrefn}

xphase_nd clk ready run prepare_nd connect_nd kick_nd vdd 0 phase_generator
xcell_nd port_nd above_high prepare_nd connect_nd kick_nd vdd 0 packet_cell
vq_nd port_nd res_nd 0
xres_nd res_nd 0 reservoir c=2e-12
.ic v(res_nd)={vrefn}

xphase_cu clk ready run prepare_cu connect_cu kick_cu vdd 0 phase_generator
xcell_cu port_cu above_low prepare_cu connect_cu kick_cu vdd 0 packet_cell
vq_cu port_cu res_cu 0
xres_cu res_cu 0 reservoir c=2e-12
.ic v(res_cu)={vrefcm}

xphase_cd clk ready run prepare_cd connect_cd kick_cd vdd 0 phase_generator
xcell_cd port_cd above_high prepare_cd connect_cd kick_cd vdd 0 packet_cell
vq_cd port_cd res_cd 0
xres_cd res_cd 0 reservoir c=2e-12
.ic v(res_cd)={vrefcm}

.tran 20p 60n

.control
save vdd i(vphase) i(vq_src) prepare_src connect_src kick_src xcell_src.top_p xcell_src.bottom_p i(vq_snk) prepare_snk connect_snk kick_snk
save xcell_snk.top_m xcell_snk.bottom_m i(vq_pu) prepare_pu connect_pu kick_pu xcell_pu.top_p xcell_pu.bottom_p
save xcell_pu.top_m xcell_pu.bottom_m i(vq_pd) prepare_pd connect_pd kick_pd xcell_pd.top_p xcell_pd.bottom_p
save xcell_pd.top_m xcell_pd.bottom_m i(vq_nu) prepare_nu connect_nu kick_nu xcell_nu.top_p xcell_nu.bottom_p
save xcell_nu.top_m xcell_nu.bottom_m i(vq_nd) prepare_nd connect_nd kick_nd xcell_nd.top_p xcell_nd.bottom_p
save xcell_nd.top_m xcell_nd.bottom_m i(vq_cu) prepare_cu connect_cu kick_cu xcell_cu.top_p xcell_cu.bottom_p
save xcell_cu.top_m xcell_cu.bottom_m i(vq_cd) prepare_cd connect_cd kick_cd xcell_cd.top_p xcell_cd.bottom_p
save xcell_cd.top_m xcell_cd.bottom_m
run

* charge of the first packet, in fC
meas tran q_src integ i(vq_src) from=11n to=24n
meas tran q_snk integ i(vq_snk) from=11n to=24n
meas tran q_pu integ i(vq_pu) from=11n to=24n
meas tran q_pd integ i(vq_pd) from=11n to=24n
meas tran q_nu integ i(vq_nu) from=11n to=24n
meas tran q_nd integ i(vq_nd) from=11n to=24n
meas tran q_cu integ i(vq_cu) from=11n to=24n
meas tran q_cd integ i(vq_cd) from=11n to=24n
let q_src = q_src*1e15
let q_snk = -q_snk*1e15
let q_pu = q_pu*1e15
let q_nu = q_nu*1e15
let q_cu = q_cu*1e15
let q_pd = -q_pd*1e15
let q_nd = -q_nd*1e15
let q_cd = -q_cd*1e15
let packet_source_fc = q_src
let packet_sink_fc = q_snk
let clean_up_min_fc = min(min(q_pu, q_nu), q_cu)
let clean_up_max_fc = max(max(q_pu, q_nu), q_cu)
let clean_down_min_fc = min(min(q_pd, q_nd), q_cd)
let clean_down_max_fc = max(max(q_pd, q_nd), q_cd)

* phase order at half supply, ns
* prepare falls, connect rises, kick rises, connect falls, prepare rises, kick falls
let vhalf = vecmax(v(vdd))/2
let phase_gap = 1
meas tran pf_src when v(prepare_src)=vhalf fall=1 from=11n
meas tran cr_src when v(connect_src)=vhalf rise=1 from=11n
meas tran kr_src when v(kick_src)=vhalf rise=1 from=11n
meas tran cf_src when v(connect_src)=vhalf fall=1 from=11n
meas tran pr_src when v(prepare_src)=vhalf rise=1 from=11n
meas tran kf_src when v(kick_src)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_src-pf_src, kr_src-cr_src), min(cf_src-kr_src, min(pr_src-cf_src, kf_src-pr_src))))
meas tran pf_snk when v(prepare_snk)=vhalf fall=1 from=11n
meas tran cr_snk when v(connect_snk)=vhalf rise=1 from=11n
meas tran kr_snk when v(kick_snk)=vhalf rise=1 from=11n
meas tran cf_snk when v(connect_snk)=vhalf fall=1 from=11n
meas tran pr_snk when v(prepare_snk)=vhalf rise=1 from=11n
meas tran kf_snk when v(kick_snk)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_snk-pf_snk, kr_snk-cr_snk), min(cf_snk-kr_snk, min(pr_snk-cf_snk, kf_snk-pr_snk))))
meas tran pf_pu when v(prepare_pu)=vhalf fall=1 from=11n
meas tran cr_pu when v(connect_pu)=vhalf rise=1 from=11n
meas tran kr_pu when v(kick_pu)=vhalf rise=1 from=11n
meas tran cf_pu when v(connect_pu)=vhalf fall=1 from=11n
meas tran pr_pu when v(prepare_pu)=vhalf rise=1 from=11n
meas tran kf_pu when v(kick_pu)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_pu-pf_pu, kr_pu-cr_pu), min(cf_pu-kr_pu, min(pr_pu-cf_pu, kf_pu-pr_pu))))
meas tran pf_pd when v(prepare_pd)=vhalf fall=1 from=11n
meas tran cr_pd when v(connect_pd)=vhalf rise=1 from=11n
meas tran kr_pd when v(kick_pd)=vhalf rise=1 from=11n
meas tran cf_pd when v(connect_pd)=vhalf fall=1 from=11n
meas tran pr_pd when v(prepare_pd)=vhalf rise=1 from=11n
meas tran kf_pd when v(kick_pd)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_pd-pf_pd, kr_pd-cr_pd), min(cf_pd-kr_pd, min(pr_pd-cf_pd, kf_pd-pr_pd))))
meas tran pf_nu when v(prepare_nu)=vhalf fall=1 from=11n
meas tran cr_nu when v(connect_nu)=vhalf rise=1 from=11n
meas tran kr_nu when v(kick_nu)=vhalf rise=1 from=11n
meas tran cf_nu when v(connect_nu)=vhalf fall=1 from=11n
meas tran pr_nu when v(prepare_nu)=vhalf rise=1 from=11n
meas tran kf_nu when v(kick_nu)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_nu-pf_nu, kr_nu-cr_nu), min(cf_nu-kr_nu, min(pr_nu-cf_nu, kf_nu-pr_nu))))
meas tran pf_nd when v(prepare_nd)=vhalf fall=1 from=11n
meas tran cr_nd when v(connect_nd)=vhalf rise=1 from=11n
meas tran kr_nd when v(kick_nd)=vhalf rise=1 from=11n
meas tran cf_nd when v(connect_nd)=vhalf fall=1 from=11n
meas tran pr_nd when v(prepare_nd)=vhalf rise=1 from=11n
meas tran kf_nd when v(kick_nd)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_nd-pf_nd, kr_nd-cr_nd), min(cf_nd-kr_nd, min(pr_nd-cf_nd, kf_nd-pr_nd))))
meas tran pf_cu when v(prepare_cu)=vhalf fall=1 from=11n
meas tran cr_cu when v(connect_cu)=vhalf rise=1 from=11n
meas tran kr_cu when v(kick_cu)=vhalf rise=1 from=11n
meas tran cf_cu when v(connect_cu)=vhalf fall=1 from=11n
meas tran pr_cu when v(prepare_cu)=vhalf rise=1 from=11n
meas tran kf_cu when v(kick_cu)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_cu-pf_cu, kr_cu-cr_cu), min(cf_cu-kr_cu, min(pr_cu-cf_cu, kf_cu-pr_cu))))
meas tran pf_cd when v(prepare_cd)=vhalf fall=1 from=11n
meas tran cr_cd when v(connect_cd)=vhalf rise=1 from=11n
meas tran kr_cd when v(kick_cd)=vhalf rise=1 from=11n
meas tran cf_cd when v(connect_cd)=vhalf fall=1 from=11n
meas tran pr_cd when v(prepare_cd)=vhalf rise=1 from=11n
meas tran kf_cd when v(kick_cd)=vhalf fall=1 from=11n
let phase_gap = min(phase_gap, min(min(cr_cd-pf_cd, kr_cd-cr_cd), min(cf_cd-kr_cd, min(pr_cd-cf_cd, kf_cd-pr_cd))))
let order_margin_ns = phase_gap*1e9
let connect_ns = (cf_pu-cr_pu)*1e9

* furthest any plate goes past a rail, mV
* dirty cells first, then packet_cell alone
let beyond = 0
let beyond = max(beyond, max(vecmax(v(xcell_src.top_p)-v(vdd)), vecmax(-v(xcell_src.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_src.bottom_p)-v(vdd)), vecmax(-v(xcell_src.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_snk.top_m)-v(vdd)), vecmax(-v(xcell_snk.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_snk.bottom_m)-v(vdd)), vecmax(-v(xcell_snk.bottom_m))))
let dirty_node_beyond_mv = max(beyond, 0)*1e3
let beyond = 0
let beyond = max(beyond, max(vecmax(v(xcell_pu.top_p)-v(vdd)), vecmax(-v(xcell_pu.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_pu.bottom_p)-v(vdd)), vecmax(-v(xcell_pu.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_pu.top_m)-v(vdd)), vecmax(-v(xcell_pu.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_pu.bottom_m)-v(vdd)), vecmax(-v(xcell_pu.bottom_m))))
let beyond = max(beyond, max(vecmax(v(xcell_pd.top_p)-v(vdd)), vecmax(-v(xcell_pd.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_pd.bottom_p)-v(vdd)), vecmax(-v(xcell_pd.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_pd.top_m)-v(vdd)), vecmax(-v(xcell_pd.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_pd.bottom_m)-v(vdd)), vecmax(-v(xcell_pd.bottom_m))))
let beyond = max(beyond, max(vecmax(v(xcell_nu.top_p)-v(vdd)), vecmax(-v(xcell_nu.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_nu.bottom_p)-v(vdd)), vecmax(-v(xcell_nu.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_nu.top_m)-v(vdd)), vecmax(-v(xcell_nu.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_nu.bottom_m)-v(vdd)), vecmax(-v(xcell_nu.bottom_m))))
let beyond = max(beyond, max(vecmax(v(xcell_nd.top_p)-v(vdd)), vecmax(-v(xcell_nd.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_nd.bottom_p)-v(vdd)), vecmax(-v(xcell_nd.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_nd.top_m)-v(vdd)), vecmax(-v(xcell_nd.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_nd.bottom_m)-v(vdd)), vecmax(-v(xcell_nd.bottom_m))))
let beyond = max(beyond, max(vecmax(v(xcell_cu.top_p)-v(vdd)), vecmax(-v(xcell_cu.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_cu.bottom_p)-v(vdd)), vecmax(-v(xcell_cu.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_cu.top_m)-v(vdd)), vecmax(-v(xcell_cu.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_cu.bottom_m)-v(vdd)), vecmax(-v(xcell_cu.bottom_m))))
let beyond = max(beyond, max(vecmax(v(xcell_cd.top_p)-v(vdd)), vecmax(-v(xcell_cd.top_p))))
let beyond = max(beyond, max(vecmax(v(xcell_cd.bottom_p)-v(vdd)), vecmax(-v(xcell_cd.bottom_p))))
let beyond = max(beyond, max(vecmax(v(xcell_cd.top_m)-v(vdd)), vecmax(-v(xcell_cd.top_m))))
let beyond = max(beyond, max(vecmax(v(xcell_cd.bottom_m)-v(vdd)), vecmax(-v(xcell_cd.bottom_m))))
let packet_node_beyond_mv = max(beyond, 0)*1e3

* one phase generator over the two cycles
meas tran phase_current avg i(vphase) from=10n to=60n
let phase_power_uw = -phase_current*vecmax(v(vdd))*1e6

echo "packet_source_fc = $&packet_source_fc"
echo "packet_sink_fc = $&packet_sink_fc"
echo "clean_up_min_fc = $&clean_up_min_fc"
echo "clean_up_max_fc = $&clean_up_max_fc"
echo "clean_down_min_fc = $&clean_down_min_fc"
echo "clean_down_max_fc = $&clean_down_max_fc"
echo "packet_node_beyond_mv = $&packet_node_beyond_mv"
echo "dirty_node_beyond_mv = $&dirty_node_beyond_mv"
echo "order_margin_ns = $&order_margin_ns"
echo "connect_ns = $&connect_ns"
echo "phase_power_uw = $&phase_power_uw"
.endc
.end
