Okerep comparator offset, eight copies of each type at code 16, one mismatch draw a copy

* supplies and DAC references through their source impedance
* The comparators run from vdd_cmp alone, so its current is their power.
vdd vdd 0 {vdd}
vdd_cmp vddc 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_in 200
crefp vrefp_in 0 10p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_in 200
crefn vrefn_in 0 10p

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

* search timing
* Every copy starts at its reference. After the decision of edge 1 and of
* each later edge, a charge step moves the sense reservoir against that
* decision, first_mv at first and 1/radix as much every cycle. A radix below
* 2 leaves room to walk back from a decision that came after the step had
* begun. Pairs of pin difference and decision are read from edge 2 to the
* last edge. At ss_cold a step comes out at about 0.87 of its nominal size,
* because the MIM is high there and the sampling caps join the pin in the
* second half of the window. Eight steps from 33.14 mV then reach +/-64 mV
* and end with brackets of 0.2 to 0.45 mV.
* 33.14 mV is the first step that the CI run of 68dec27 used. Its deck asked
* for 40 mV, but ngspice dropped the brackets of {window_start+window/2} after
* a minus sign inside the B-source, which put the decay's centre 8 ns early.
.param period=25n first_mv=33.14 radix=1.8 cres=20e-12
.param window_start={2n+period+9n} window=8n
.param step_centre={window_start+window/2}

* clock and trims through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_4
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* step size in volts
* The window is a sin^2 bump that opens 9 ns after each edge, once the
* decision is held, and closes 8 ns before the next edge, so the gates track
* a still pin. It is a smooth function of time rather than a pulse, which
* would add four breakpoints a cycle.
bsize size 0 v={first_mv*1m}*exp(-ln({radix})*(time-{step_centre})/{period})*u(time-{window_start})*
+ ((time-{window_start})/{period}-floor((time-{window_start})/{period}) < {window/period} ?
+ sin(((time-{window_start})/{period}-floor((time-{window_start})/{period}))*{pi*period/window})^2 : 0)

* one copy with its own clock buffer, ref network and sense reservoir
* The sense reservoir has no source resistor, only a 100 MOhm hold for the
* operating point, so the step charge stays on it and the pin is still when
* it is sampled. The step follows the held decision through a tanh, which
* keeps its derivative smooth while above moves. The product is a voltage
* that a linear VCCS turns into current, because a B-source current into the
* sense node tripled the Newton iterations.
.subckt copy_nmos clk_b level dach dacl coarse_high coarse_low size high low above vddc vdd
xclk clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
rref level ref 1k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rhold level sense 100meg
xres sense 0 reservoir c={cres}
bdrive drive 0 v=v(size)*tanh((v(above)-{vdd/2})/0.1)
gstep sense 0 drive 0 {2*cres/window}
xcomp clk sense ref low high low low low low dach dacl coarse_high coarse_low above ready vddc 0 comparator_nmos
xload above 0 0 vdd vdd above_b sky130_fd_sc_hd__inv_2
cready ready 0 5f
.ends copy_nmos

.subckt copy_pmos clk_b level dach dacl coarse_high coarse_low size high low above vddc vdd
xclk clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
rref level ref 1k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
rhold level sense 100meg
xres sense 0 reservoir c={cres}
bdrive drive 0 v=v(size)*tanh((v(above)-{vdd/2})/0.1)
gstep sense 0 drive 0 {2*cres/window}
xcomp clk sense ref low high low low low low dach dacl coarse_high coarse_low above ready vddc 0 comparator_pmos
xload above 0 0 vdd vdd above_b sky130_fd_sc_hd__inv_2
cready ready 0 5f
.ends copy_pmos

* comparator_nmos copies at vrefp
xn1 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n1 vddc vdd copy_nmos
xn2 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n2 vddc vdd copy_nmos
xn3 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n3 vddc vdd copy_nmos
xn4 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n4 vddc vdd copy_nmos
xn5 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n5 vddc vdd copy_nmos
xn6 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n6 vddc vdd copy_nmos
xn7 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n7 vddc vdd copy_nmos
xn8 clk_b vrefp_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_n8 vddc vdd copy_nmos

* comparator_pmos copies at vrefn
xp1 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p1 vddc vdd copy_pmos
xp2 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p2 vddc vdd copy_pmos
xp3 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p3 vddc vdd copy_pmos
xp4 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p4 vddc vdd copy_pmos
xp5 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p5 vddc vdd copy_pmos
xp6 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p6 vddc vdd copy_pmos
xp7 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p7 vddc vdd copy_pmos
xp8 clk_b vrefn_s vrefp_in vrefn_in coarse_p coarse_n size high low ab_p8 vddc vdd copy_pmos

* A mismatched comparator_nmos needs a tighter Newton tolerance than the
* nominal one: at reltol=1e-3 its trips moved by 1 to 2 mV, at reltol=1e-4
* they agree with reltol=1e-5 within 1 uV.
.option reltol=1e-4

.control
set cases = ( n1 n2 n3 n4 n5 n6 n7 n8 p1 p2 p3 p4 p5 p6 p7 p8 )
save vdd i(vdd_cmp)
foreach c $cases
  save ab_$c x{$c}.sense x{$c}.ref
end
let period = 25n
let edges = 10
let tstop = 2n + (edges - 1)*period + 22.5n
tran 1n $&tstop

meas tran supply find v(vdd) at=1n
let mid = 0.5*supply

* comparator power, mean over whole cycles from 12 ns after the third edge
let t_from = 14n + 2*period
let t_to = t_from + (edges - 3)*period
meas tran i_cmp avg i(vdd_cmp) from=$&t_from to=$&t_to
let comparator_power_uw = -i_cmp*supply*1e6/16
print comparator_power_uw

* pin difference and held decision of each copy
foreach c $cases
  let diff_$c = v(x{$c}.sense) - v(x{$c}.ref)
  let above_$c = v(ab_$c)
end
.include $ROOT/benches/offset_pairs.inc
.endc
.end
