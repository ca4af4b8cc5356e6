* phase_generator: prepare, connect and kick for one packet per cycle
.subckt phase_generator clk ready run prepare connect kick vdd vss
* Logic without a note is minimum size.

* start and hold, held_b = NOT(run.(clk.ready + pulse))
* Once pulse is up it holds held_b low, so a clock edge that falls during a
* packet cannot cut it short, and done can rise only once per cycle because
* held_b stays low until clk or ready falls. run gates both branches, so with
* run low the loop has a single operating point and nothing moves.
xs1 held_b run s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xs2 s1 clk s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xs3 s2 ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xs4 s1 pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds held_b low for the packet, as wide as the stack
xs5 held_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 s3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 s3 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 held_b pulse s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series with the clk and ready pull-ups

* packet length, held_b to done
* Only the rising edge is timed. A long PMOS charges done slowly, and a short
* NMOS clears it as soon as held_b rises.
xe1 done held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2 done held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise, connect falls about 3.6 ns after ready at tt

* pulse = NOR(held_b, done)
xp1 pulse held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 pulse done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 p1 held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown
xp4 pulse done p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown

* prepare
xo1 prepare pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulls prepare low at once when pulse rises
xo2 prepare pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise, after connect has fallen (0.5 to 1 ns)

* connect = NOR(held_b, done, prepare)
* prepare as an input gives break before make at the start. At the end of the
* packet the weak three-high stack trips first on the slow done ramp, so
* connect falls ahead of pulse and well ahead of prepare.
xo3 connect held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo4 connect done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo5 connect prepare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo6 o1 held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak stack, rises after prepare has fallen
xo7 o2 done o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo8 connect prepare o2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick, a delayed copy of pulse
xk1 kick_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kick rises 0.6 to 1 ns after connect at tt
xk2 kick_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lag behind prepare
xk3 kick kick_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the bottom-plate gates of the cell
xk4 kick kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives the bottom-plate gates of the cell

* wiring
cw1 prepare vss 1f ; output route to the packet cell
cw2 connect vss 1f ; output route to the packet cell
cw3 kick vss 1f ; output route to the packet cell
.ends phase_generator
