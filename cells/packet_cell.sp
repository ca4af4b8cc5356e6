* packet_cell: charge pump of C_P (source, above low) and C_M (sink, above high)
.subckt packet_cell res above prepare connect kick vdd vss
* Logic without a note is minimum size.

* select and phase complements
xa1 above_b above vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; also the source rail of the connect_m_b pull-down
xa2 above_b above vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; also the supply rail of the connect_p pull-up
xa3 connect_b connect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 connect_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast turn-off
xa5 prepare_b prepare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6 prepare_b prepare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* connect gates
* The first inverter of each side runs from above_b instead of a rail, so the
* unselected side cannot switch. Its output then floats at its idle level for
* the few ns of the packet, which is safe because above only changes at a
* decision, before prepare falls.
xc1 connect_p connect_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast turn-off
xc2 connect_p connect_b above_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow turn-on limits the bottom-plate dip
xc3 connect_p_b connect_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, slows the turn-on of the PMOS switch as xc2 does
xc4 connect_p_b connect_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
xc5 connect_m_b connect above_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, slows the turn-on of the NMOS switch with xc8
xc6 connect_m_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
xc7 connect_m connect_m_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast turn-off
xc8 connect_m connect_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow turn-on limits the bottom-plate rise

* C_P side
* The unselected capacitor is not kicked, so its plates float at their
* prepared levels during the packet and only prepare clamps the top plate.
xp1 top_p prepare_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow to keep gate feedthrough low
xp2 top_p connect_p res vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes 0.55 V at ss_cold
xp3 top_p connect_p_b res vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes 0.9 V at ss_cold
xp4 kick_p_b kick p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 p1 above_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 kick_p_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7 kick_p_b above_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp8 bottom_p kick_p_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds ground while the top plate falls
xp9 bottom_p kick_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds VDD while the top plate is clamped

xcp top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 10 fF at tt
cbp bottom_p vss 1f ; C_P bottom plate to substrate and route
ctp top_p vss 0.5f ; C_P top plate route

* C_M side
xm1 top_m prepare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow to keep gate feedthrough low
xm2 top_m connect_m res vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes 0.55 V at ss_cold
xm3 top_m connect_m_b res vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes 0.9 V at ss_cold
xm4 bottom_m kick m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; modest, so the kick edge stays slow
xm5 m1 above vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice xm4, so the kick edge is set by xm4 alone
xm6 bottom_m kick vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; holds VDD while the top plate rises
xm7 bottom_m above vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the unselected bottom plate

xcm top_m bottom_m sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 ; 12.5 fF at tt
cbm bottom_m vss 1.25f ; C_M bottom plate to substrate and route
ctm top_m vss 0.5f ; C_M top plate route
.ends packet_cell
