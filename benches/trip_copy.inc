* one comparator under test with its own networks, for the trim and supply decks
* The sense pin sits offset mV from the level node. Both pins and every DAC
* rail have their own networks, so the copies in a deck never share a kick.
* The coarse rails stand for the dirty reservoirs, whose loops replace the
* plate charge, so each is 50 pF held at its reference through 200 Ohm.

.subckt trip_nmos clk nulling trim4 trim3 trim2 trim1 trim0 level dach_in dacl_in above vdd offset=0
vsense sense_s level {offset*1m}
rsense sense_s sense 1k
xcsense sense 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rref level ref 1k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh dach_in dach 200
cdh dach 0 10p
rdl dacl_in dacl 200
cdl dacl 0 10p
rch dach_in coarse_high 200
cch coarse_high 0 50p
rcl dacl_in coarse_low 200
ccl coarse_low 0 50p
xcomp clk sense ref nulling trim4 trim3 trim2 trim1 trim0 dach dacl coarse_high coarse_low above ready vdd 0 comparator_nmos
xload above 0 0 vdd vdd above_b sky130_fd_sc_hd__inv_2
cready ready 0 5f
.ends trip_nmos

.subckt trip_pmos clk nulling trim4 trim3 trim2 trim1 trim0 level dach_in dacl_in above vdd offset=0
vsense sense_s level {offset*1m}
rsense sense_s sense 1k
xcsense sense 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rref level ref 1k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rdh dach_in dach 200
cdh dach 0 10p
rdl dacl_in dacl 200
cdl dacl 0 10p
rch dach_in coarse_high 200
cch coarse_high 0 50p
rcl dacl_in coarse_low 200
ccl coarse_low 0 50p
xcomp clk sense ref nulling trim4 trim3 trim2 trim1 trim0 dach dacl coarse_high coarse_low above ready vdd 0 comparator_pmos
xload above 0 0 vdd vdd above_b sky130_fd_sc_hd__inv_2
cready ready 0 5f
.ends trip_pmos
