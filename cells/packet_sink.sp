* packet_sink: 100 fF C_M charge pump for the VREFN dirty reservoir
.subckt packet_sink res above prepare connect kick vdd vss
* Logic without a note is minimum size.

* connect, only while above is high
xc1 connect_m_b connect c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 c1 above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 connect_m_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 connect_m_b above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5 connect_m connect_m_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the switch ahead of prepare
xc6 connect_m connect_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow turn-on limits the bottom-plate rise

* top plate
* The unselected capacitor is not kicked and floats at its prepared levels
* during the packet, so only prepare clamps the top plate.
xt1 top_m prepare vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; discharges 100 fF within 1 ns
xt2 top_m connect_m res vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 300 Ohm at 0.55 V on ss_cold

* bottom plate, NAND of kick and above
xb1 bottom_m kick b1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds ground while the top plate is clamped
xb2 b1 above vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series with xb1
xb3 bottom_m kick vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds VDD while the top plate rises
xb4 bottom_m above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the unselected bottom plate

xcm top_m bottom_m sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF at tt
cbm bottom_m vss 10f ; bottom plate to substrate and route
ctm top_m vss 1f ; top plate route
.ends packet_sink
