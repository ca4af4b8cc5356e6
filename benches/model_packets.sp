Packet charge of each delivery cell at its target, for both decisions
* Run by model/model_bench.py after the header and the cells.

* supplies
vsup vdd 0 {vdd}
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

* decisions
vbelow below_src 0 {vdd}
xbelow below_src 0 0 vddb vddb below sky130_fd_sc_hd__inv_2
vabove above_src 0 0
xabove above_src 0 0 vddb vddb above sky130_fd_sc_hd__inv_2

* cells, each with its own phase generator and a 0 V ammeter into a 20 pF reservoir
* The reservoirs move by 2 mV at most for a clean packet and 12 mV for a dirty one.
xphase_cell_p_below clk ready run prepare_cell_p_below connect_cell_p_below kick_cell_p_below vdd 0 phase_generator
xcell_cell_p_below port_cell_p_below below prepare_cell_p_below connect_cell_p_below kick_cell_p_below vdd 0 packet_cell
vq_cell_p_below port_cell_p_below res_cell_p_below 0
xres_cell_p_below res_cell_p_below 0 reservoir c=20e-12

xphase_cell_p_above clk ready run prepare_cell_p_above connect_cell_p_above kick_cell_p_above vdd 0 phase_generator
xcell_cell_p_above port_cell_p_above above prepare_cell_p_above connect_cell_p_above kick_cell_p_above vdd 0 packet_cell
vq_cell_p_above port_cell_p_above res_cell_p_above 0
xres_cell_p_above res_cell_p_above 0 reservoir c=20e-12

xphase_cell_n_below clk ready run prepare_cell_n_below connect_cell_n_below kick_cell_n_below vdd 0 phase_generator
xcell_cell_n_below port_cell_n_below below prepare_cell_n_below connect_cell_n_below kick_cell_n_below vdd 0 packet_cell
vq_cell_n_below port_cell_n_below res_cell_n_below 0
xres_cell_n_below res_cell_n_below 0 reservoir c=20e-12

xphase_cell_n_above clk ready run prepare_cell_n_above connect_cell_n_above kick_cell_n_above vdd 0 phase_generator
xcell_cell_n_above port_cell_n_above above prepare_cell_n_above connect_cell_n_above kick_cell_n_above vdd 0 packet_cell
vq_cell_n_above port_cell_n_above res_cell_n_above 0
xres_cell_n_above res_cell_n_above 0 reservoir c=20e-12

xphase_cell_cm_below clk ready run prepare_cell_cm_below connect_cell_cm_below kick_cell_cm_below vdd 0 phase_generator
xcell_cell_cm_below port_cell_cm_below below prepare_cell_cm_below connect_cell_cm_below kick_cell_cm_below vdd 0 packet_cell
vq_cell_cm_below port_cell_cm_below res_cell_cm_below 0
xres_cell_cm_below res_cell_cm_below 0 reservoir c=20e-12

xphase_cell_cm_above clk ready run prepare_cell_cm_above connect_cell_cm_above kick_cell_cm_above vdd 0 phase_generator
xcell_cell_cm_above port_cell_cm_above above prepare_cell_cm_above connect_cell_cm_above kick_cell_cm_above vdd 0 packet_cell
vq_cell_cm_above port_cell_cm_above res_cell_cm_above 0
xres_cell_cm_above res_cell_cm_above 0 reservoir c=20e-12

xphase_source_below clk ready run prepare_source_below connect_source_below kick_source_below vdd 0 phase_generator
xcell_source_below port_source_below below prepare_source_below connect_source_below kick_source_below vdd 0 packet_source
vq_source_below port_source_below res_source_below 0
xres_source_below res_source_below 0 reservoir c=20e-12

xphase_source_above clk ready run prepare_source_above connect_source_above kick_source_above vdd 0 phase_generator
xcell_source_above port_source_above above prepare_source_above connect_source_above kick_source_above vdd 0 packet_source
vq_source_above port_source_above res_source_above 0
xres_source_above res_source_above 0 reservoir c=20e-12

xphase_sink_below clk ready run prepare_sink_below connect_sink_below kick_sink_below vdd 0 phase_generator
xcell_sink_below port_sink_below below prepare_sink_below connect_sink_below kick_sink_below vdd 0 packet_sink
vq_sink_below port_sink_below res_sink_below 0
xres_sink_below res_sink_below 0 reservoir c=20e-12

xphase_sink_above clk ready run prepare_sink_above connect_sink_above kick_sink_above vdd 0 phase_generator
xcell_sink_above port_sink_above above prepare_sink_above connect_sink_above kick_sink_above vdd 0 packet_sink
vq_sink_above port_sink_above res_sink_above 0
xres_sink_above res_sink_above 0 reservoir c=20e-12

.ic v(res_cell_p_below)={vrefp} v(res_cell_p_above)={vrefp} v(res_cell_n_below)={vrefn} v(res_cell_n_above)={vrefn} v(res_cell_cm_below)={vrefcm}
.ic v(res_cell_cm_above)={vrefcm} v(res_source_below)={vrefp} v(res_source_above)={vrefp} v(res_sink_below)={vrefn} v(res_sink_above)={vrefn}

.tran 20p 40n

.control
save i(vq_cell_p_below) i(vq_cell_p_above) i(vq_cell_n_below) i(vq_cell_n_above) i(vq_cell_cm_below) i(vq_cell_cm_above) i(vq_source_below) i(vq_source_above) i(vq_sink_below) i(vq_sink_above) vdd ready connect_cell_p_below
run

* charge of the first packet into each reservoir, signed, fC
meas tran q_cell_p_below integ i(vq_cell_p_below) from=11n to=24n
meas tran q_cell_p_above integ i(vq_cell_p_above) from=11n to=24n
meas tran q_cell_n_below integ i(vq_cell_n_below) from=11n to=24n
meas tran q_cell_n_above integ i(vq_cell_n_above) from=11n to=24n
meas tran q_cell_cm_below integ i(vq_cell_cm_below) from=11n to=24n
meas tran q_cell_cm_above integ i(vq_cell_cm_above) from=11n to=24n
meas tran q_source_below integ i(vq_source_below) from=11n to=24n
meas tran q_source_above integ i(vq_source_above) from=11n to=24n
meas tran q_sink_below integ i(vq_sink_below) from=11n to=24n
meas tran q_sink_above integ i(vq_sink_above) from=11n to=24n
let packet_cell_p_below_fc = q_cell_p_below*1e15
let packet_cell_p_above_fc = q_cell_p_above*1e15
let packet_cell_n_below_fc = q_cell_n_below*1e15
let packet_cell_n_above_fc = q_cell_n_above*1e15
let packet_cell_cm_below_fc = q_cell_cm_below*1e15
let packet_cell_cm_above_fc = q_cell_cm_above*1e15
let packet_source_below_fc = q_source_below*1e15
let packet_source_above_fc = q_source_above*1e15
let packet_sink_below_fc = q_sink_below*1e15
let packet_sink_above_fc = q_sink_above*1e15

* ready to the end of the packet, when connect falls
meas tran supply find v(vdd) at=1n
let mid = 0.5*supply
meas tran t_ready when v(ready)=$&mid rise=1
meas tran t_connect when v(connect_cell_p_below)=$&mid fall=1 from=11n
let packet_ns = (t_connect - t_ready)*1e9

echo "packet_cell_p_below_fc = $&packet_cell_p_below_fc"
echo "packet_cell_p_above_fc = $&packet_cell_p_above_fc"
echo "packet_cell_n_below_fc = $&packet_cell_n_below_fc"
echo "packet_cell_n_above_fc = $&packet_cell_n_above_fc"
echo "packet_cell_cm_below_fc = $&packet_cell_cm_below_fc"
echo "packet_cell_cm_above_fc = $&packet_cell_cm_above_fc"
echo "packet_source_below_fc = $&packet_source_below_fc"
echo "packet_source_above_fc = $&packet_source_above_fc"
echo "packet_sink_below_fc = $&packet_sink_below_fc"
echo "packet_sink_above_fc = $&packet_sink_above_fc"
echo "packet_ns = $&packet_ns"
.endc
.end
