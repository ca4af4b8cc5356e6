* reservoir: MIM bank holding one reference
.subckt reservoir res vss c=200e-12

* Four equal squares sized from c at 2 fF/um2 and the 0.15 um edge growth.
* The bottom plates sit on vss, so their substrate parasitic carries no signal.
xc1 res vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/8e-15)-0.15} l={sqrt(c/8e-15)-0.15} ; a quarter of c
xc2 res vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/8e-15)-0.15} l={sqrt(c/8e-15)-0.15} ; a quarter of c
xc3 res vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/8e-15)-0.15} l={sqrt(c/8e-15)-0.15} ; a quarter of c
xc4 res vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/8e-15)-0.15} l={sqrt(c/8e-15)-0.15} ; a quarter of c
cw res vss {c*0.01} ; top plate route across the bank
.ends reservoir
