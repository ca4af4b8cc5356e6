* shared by the resolve decks: supplies, clock and trims
.include $ROOT/cells/reservoir.sp

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p

* clock, 40 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* trims, changed at the first falling edge as the controller does
* The first cycle parks each above on the wrong side with code 31 or 0, so
* the measured edge at code 16 is a real transition.
vfirst first_src 0 pwl(0 0 15n 0 15.2n {vdd})
xfirst first_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2
xsecond first 0 0 vdd vdd second sky130_fd_sc_hd__inv_2
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

