Okerep comparator trim DAC, trip points at codes 0, 16 and 31 and the null shift
.include $ROOT/benches/trip_copy.inc

* supplies and DAC references through their source impedance
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vrefcm_src vrefcm_s 0 {vrefcm}

* test offset of each copy in mV from its reference, set between runs
.param at_p00=0 at_p16=0 at_p31=0
.param at_c00=0 at_c16=0 at_c31=0
.param at_n00=0 at_n16=0 at_n31=0
.param null_time=15n period=12.5n

* clock through kit inverters, null through a kit inverter
* The copies clock at 80 MHz to shorten each run. Their inputs are held, so
* the tracking speed does not enter a trip, and the trim levels are
* capacitor ratios, which the rate does not move.
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
vnull null_src 0 pwl(0 {vdd} {null_time} {vdd} {null_time+200p} 0)
xnull null_src 0 0 vdd vdd nulling sky130_fd_sc_hd__inv_2
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefp
xp00 clk low low low low low low vrefp_s vrefp_s vrefn_s ab_p00 vdd trip_nmos offset={at_p00}
xp16 clk nulling high low low low low vrefp_s vrefp_s vrefn_s ab_p16 vdd trip_nmos offset={at_p16}
xp31 clk low high high high high high vrefp_s vrefp_s vrefn_s ab_p31 vdd trip_nmos offset={at_p31}

* comparator_nmos at vrefcm
xc00 clk low low low low low low vrefcm_s vrefp_s vrefn_s ab_c00 vdd trip_nmos offset={at_c00}
xc16 clk nulling high low low low low vrefcm_s vrefp_s vrefn_s ab_c16 vdd trip_nmos offset={at_c16}
xc31 clk low high high high high high vrefcm_s vrefp_s vrefn_s ab_c31 vdd trip_nmos offset={at_c31}

* comparator_pmos at vrefn
xn00 clk low low low low low low vrefn_s vrefp_s vrefn_s ab_n00 vdd trip_pmos offset={at_n00}
xn16 clk nulling high low low low low vrefn_s vrefp_s vrefn_s ab_n16 vdd trip_pmos offset={at_n16}
xn31 clk low high high high high high vrefn_s vrefp_s vrefn_s ab_n31 vdd trip_pmos offset={at_n31}

* True gmin stepping at ff_cold reported an operating point with the pins
* hundreds of mV off their sources, which then took several cycles to settle.
* Skipping gmin stepping leaves source stepping or the transient operating
* point, and the first decisions are not used anyway.
.option gminsteps=0
* With the devices of 4eb2159, source stepping in the transient's operating
* point failed at ff_cold and the fallback transient operating point ran past
* 30 minutes, although op on the same circuit converged. Holding every pin at
* its source's level during the operating point lets source stepping converge
* in about half the rounds; a nodeset alone did not after the offsets moved.
.ic
+ v(xp00.sense)={vrefp+at_p00*1m} v(xp00.ref)={vrefp} v(xp16.sense)={vrefp+at_p16*1m} v(xp16.ref)={vrefp} v(xp31.sense)={vrefp+at_p31*1m} v(xp31.ref)={vrefp}
+ v(xc00.sense)={vrefcm+at_c00*1m} v(xc00.ref)={vrefcm} v(xc16.sense)={vrefcm+at_c16*1m} v(xc16.ref)={vrefcm} v(xc31.sense)={vrefcm+at_c31*1m} v(xc31.ref)={vrefcm}
+ v(xn00.sense)={vrefn+at_n00*1m} v(xn00.ref)={vrefn} v(xn16.sense)={vrefn+at_n16*1m} v(xn16.ref)={vrefn} v(xn31.sense)={vrefn+at_n31*1m} v(xn31.ref)={vrefn}

.control
* Source stepping still fails in some rounds at ff_cold. The fallback
* transient operating point then runs 200 ns in 1 ns steps, which brings the
* pins within a microvolt of their sources. Its default of 10 us in 100 ns
* steps had not finished after 30 minutes.
optran 1 0 1 1n 200n 0
set cases = ( p00 p16 p31 c00 c16 c31 n00 n16 n31 )

* Results live in a plot of their own, because each reset starts a new one,
* and a vector must be made there before another plot can set it.
setplot new
set state = $curplot
foreach c $cases
  let shift_$c = 0
end
foreach t p c n
  let null_shift_$t = 0
end

save vdd
foreach c $cases
  save x{$c}.xcomp.gate_s x{$c}.xcomp.gate_r x{$c}.xcomp.track x{$c}.xcomp.eval
end

* pre-run: DAC shift at each gate pair, and the null shift in cycle 2
tran 0.5n 31n
meas tran supply find v(vdd) at=1n
let mid = 0.5*supply
let low = 0.1*supply
set midv = "$&mid"
set lowv = "$&low"
foreach c $cases
  let dg = v(x{$c}.xcomp.gate_s)-v(x{$c}.xcomp.gate_r)
  meas tran th when v(x{$c}.xcomp.track)=$lowv fall=1
  meas tran te when v(x{$c}.xcomp.eval)=$midv rise=1
  let tb = th + 20p
  let ta = te + 100p
  meas tran db find dg at=$&tb
  meas tran da find dg at=$&ta
  let {$state}.shift_$c = (da - db)*1e3
end
foreach t p c n
  let dg = v(x{$t}16.xcomp.gate_s)-v(x{$t}16.xcomp.gate_r)
  meas tran th when v(x{$t}16.xcomp.track)=$lowv fall=2
  meas tran te when v(x{$t}16.xcomp.eval)=$midv rise=2
  let tb = th + 20p
  let ta = te + 100p
  meas tran db find dg at=$&tb
  meas tran da find dg at=$&ta
  let {$state}.null_shift_$t = (da - db)*1e3 - {$state}.shift_{$t}16
end

* search from the trips that the gate shifts predict
setplot $state
foreach c $cases
  let at_$c = 0
end
foreach c p00 p31 c00 c31 n00 n31
  let at_$c = -shift_$c
end
alterparam null_time = 1
set width = 0.1
set rounds = 14
.include $ROOT/benches/trip_search.inc

* figures
foreach t p c n
  let step_$t = (trip_{$t}31 - trip_{$t}00)/31
  let low = trip_{$t}16 - trip_{$t}00
  let high = trip_{$t}31 - trip_{$t}16
  let range_$t = low
  if high < low
    let range_$t = high
  end
  let nerr_$t = abs(null_shift_$t - step_$t/2)
end
let trim_step_min_mv = step_p
let trim_step_max_mv = step_p
let trim_range_mv = range_p
let null_shift_error_mv = nerr_p
let trip16_worst_mv = abs(trip_p16)
foreach t c n
  if step_$t < trim_step_min_mv
    let trim_step_min_mv = step_$t
  end
  if step_$t > trim_step_max_mv
    let trim_step_max_mv = step_$t
  end
  if range_$t < trim_range_mv
    let trim_range_mv = range_$t
  end
  if nerr_$t > null_shift_error_mv
    let null_shift_error_mv = nerr_$t
  end
  let trip16 = abs(trip_{$t}16)
  if trip16 > trip16_worst_mv
    let trip16_worst_mv = trip16
  end
end
print round
print trip_p00 trip_p16 trip_p31 trip_c00 trip_c16 trip_c31 trip_n00 trip_n16 trip_n31
print step_p step_c step_n null_shift_p null_shift_c null_shift_n
if open < 0.5
  print trim_step_min_mv trim_step_max_mv trim_range_mv null_shift_error_mv trip16_worst_mv
else
  echo a trip was not bracketed within 0.1 mV, figures withheld
end
.endc
.end
