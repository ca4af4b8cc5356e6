* packet_source: 100 fF C_P charge pump for the VREFP dirty reservoir
.subckt packet_source res above prepare connect kick vdd vss
* Logic without a note is minimum size.

* select and phase complements
xa1 above_b above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 above_b above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 prepare_b prepare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 prepare_b prepare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* connect, only while above is low
xc1 connect_p_b connect c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the wide switch gate down in about 0.3 ns
xc2 c1 above_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series with xc1
xc3 connect_p_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the switch ahead of prepare
xc4 connect_p_b above_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick, only while above is low
xk1 kick_p_b kick k1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, drives the bottom-plate gates
xk2 k1 above_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, drives the bottom-plate gates
xk3 kick_p_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, as wide as the stack
xk4 kick_p_b above_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* top plate
* The unselected capacitor is not kicked and floats at its prepared levels
* during the packet, so only prepare clamps the top plate.
xt1 top_p prepare_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges 100 fF to VDD within 1 ns
xt2 top_p connect_p_b res vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; about 450 Ohm at 1.25 V on ss_cold

* bottom plate
xb1 bottom_p kick_p_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; holds ground while the top plate falls
xb2 bottom_p kick_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets a kick edge of about 0.3 ns

xcp top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF at tt
cbp bottom_p vss 10f ; bottom plate to substrate and route
ctp top_p vss 1f ; top plate route
cw connect_p_b vss 1f ; route to the wide switch gate
.ends packet_source
