* load_select: dirty and clean reference switches for one sub-DAC side
.subckt load_select up down amp fine vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm dac vdd vss
* Logic without a note is minimum size.

* VREFP gates, NAND of up with each window, low to pass
* amp and fine never overlap, so the two NANDs share the up device.
xp1 pu up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shared by both NANDs, twice their width
xp2 pd_b amp pu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with xp1
xp3 pc_b fine pu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with xp1
xp4 pd_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 pd_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the dirty switch before fine rises
xp6 pc_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7 pc_b fine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the clean switch before amp rises

* VREFN gates, AND of down with each window, high to pass
xn1 nu down vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; shared by both NANDs, in series
xn2 nd_b amp nu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; in series with xn1
xn3 nc_b fine nu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; in series with xn1
xn4 nd_b down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 nd_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens the dirty switch quickly when amp falls
xn6 nc_b down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 nc_b fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens the clean switch quickly when fine falls
xn8 nd nd_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; opens the dirty switch before fine rises
xn9 nd nd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; closes the dirty switch at the start of amp
xn10 nc nc_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; opens the clean switch before amp rises
xn11 nc nc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; closes the clean switch at the start of fine

* VREFcm gate, low to pass in either window when neither up nor down
xc1 mid up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 mid down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 mid up c1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown
xc4 c1 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown
xc5 cm_b mid c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series with either window device
xc6 c2 amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series with xc5
xc7 c2 fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series with xc5
xc8 cm_b mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens the VREFcm switch when up or down rises
xc9 cm_b amp c3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, drives the 14 um switch gate
xc10 c3 fine vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, drives the 14 um switch gate

* reference switches
xs1 vrefp_dirty pd_b dac vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 350 Ohm at 1.25 V on ss_cold
xs2 vrefp_clean pc_b dac vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 350 Ohm at 1.25 V on ss_cold
xs3 vrefn_dirty nd dac vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 250 Ohm at 0.55 V on ss_cold
xs4 vrefn_clean nc dac vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 250 Ohm at 0.55 V on ss_cold
xs5 vrefcm cm_b dac vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; about 2 kOhm at 0.9 V on ss_cold

* wiring
cw1 dac vss 5f ; shared output route to the MDAC
cw2 pd_b vss 1f ; switch gate route
cw3 pc_b vss 1f ; switch gate route
cw4 nd vss 1f ; switch gate route
cw5 nc vss 1f ; switch gate route
cw6 cm_b vss 1f ; switch gate route
.ends load_select
