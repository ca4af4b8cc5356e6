* precharge: latched pull-up from VDD through res_high_po
.subckt precharge arm above nulling res vdd vss r=4e3
* Logic without a note is minimum size.

* set-reset latch, reset wins
* on follows NOR(above, nulling, on_b), so a high above or nulling clears it with
* no clock and whatever state it powered up in.
xl1 on above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2 on nulling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3 on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4 on above l1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xl5 l1 nulling l2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xl6 l2 on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xl7 on_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl8 on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl9 on_b arm l3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown
xl10 l3 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the pulldown

* switch gate
xg1 gate on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the wide switch on within a few hundred ps
xg2 gate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the wide switch off within a few hundred ps

* switch and resistor
* The resistor length takes 325 Ohm/sq at 1.41 um and the 220 Ohm head of
* the kit model, so r is the total at tt with the switch closed.
* The switch is hvt because a standard pfet of this size leaks close to 1 uA
* into the reservoir when off at ff, 1.98 V and 85 C.
xs1 feed gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; under 2% of 4 kOhm at ss_cold, wider for the hvt threshold
xr1 feed res vss sky130_fd_pr__res_high_po w=1.41 l={(r-220)*1.41/325-0.247} ; length sets r with the switch closed
cw res vss 2f ; route to the reservoir
.ends precharge
