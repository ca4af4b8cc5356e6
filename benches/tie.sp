Okerep comparator decisions at a tie, above held once ready has risen
.include $ROOT/benches/trip_copy.inc

* supplies and references
.param period=25n
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}

* test offset of each copy in mV from its reference, set between runs
.param at_n=0 at_p=0

* clock at 40 MHz through kit inverters, code 16, null off
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p {period/2-200p} {period})
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

xn clk low high low low low low vrefp_s vrefp_s vrefn_s ab_n vdd trip_nmos offset={at_n}
xp clk low high low low low low vrefn_s vrefp_s vrefn_s ab_p vdd trip_pmos offset={at_p}

* gmin stepping can end on a false operating point, and source stepping fails
* in some rounds at ff_cold. As in benches/trim.sp, the pins are held at their
* sources for the operating point, and the fallback transient operating point
* runs 200 ns.
.option gminsteps=0
.ic v(xn.sense)={vrefp+at_n*1m} v(xn.ref)={vrefp} v(xp.sense)={vrefn+at_p*1m} v(xp.ref)={vrefn}

.control
optran 1 0 1 1n 200n 0

* Each round holds the offsets for three clock cycles and bisects them on
* the third decision, so the last rounds sit within microvolts of the trip,
* where the latch decides late. In every round and for each copy, above must
* stay put from 0.2 ns after ready rises in the third cycle until the next
* rising edge, and the latest ready of all rounds is printed.
set cases = ( n p )
setplot new
set state = $curplot
foreach c $cases
  let lo_$c = -0.8
  let hi_$c = 0.8
  let at_$c = 0
  let ready_latest_$c = 0
  let changes_$c = 0
  let readies_$c = 0
  let seen_lo_$c = 0
  let seen_hi_$c = 0
end

let t_edge = 2.1n + 2*25n
let t_next = t_edge + 24.8n
set t_endv = "$&t_next"
set t_edgev = "$&t_edge"
let rounds = 22
let round = 0
let open = 1
while open > 0.5
  setplot $state
  let round = round + 1
  if round > rounds - 0.5
    let open = 0
  end
  foreach c $cases
    let x = {$state}.at_$c
    alterparam at_$c = $&x
  end
  reset
  delete all
  save clk ab_n ab_p xn.ready xp.ready vdd
  tran 0.1n $t_endv
  let round = {$state}.round
  let t_edge = {$state}.t_edge
  let open = {$state}.open
  meas tran supply find v(vdd) at=1n
  let mid = 0.5*supply
  let in_cycle = time gt $t_edgev
  foreach c $cases
    let rd = v(x{$c}.ready)
    let late = in_cycle*(rd gt mid)
    let t_ready = vecmin(time + (1 - late))
    let x = {$state}.at_$c
    meas tran dec find v(ab_$c) at=$t_endv
    if t_ready < 1
      let {$state}.readies_$c = {$state}.readies_$c + 1
      let after = time gt (t_ready + 0.2n)
      let high = vecmax(after*v(ab_$c))
      let low = vecmin(after*v(ab_$c) + (1 - after)*supply)
      let moved = 0
      if high > mid
        if low < mid
          let moved = 1
          let {$state}.changes_$c = {$state}.changes_$c + 1
        end
      end
      let ready_ns = (t_ready - t_edge)*1e9
      let latest = {$state}.ready_latest_$c
      if ready_ns > latest
        let {$state}.ready_latest_$c = ready_ns
      end
    else
      let ready_ns = -1
      let moved = 0
    end
    echo round $&round case $c offset_mv $&x decision $&dec ready_ns $&ready_ns moved $&moved
    if dec > mid
      let {$state}.hi_$c = x
      let {$state}.seen_hi_$c = 1
    else
      let {$state}.lo_$c = x
      let {$state}.seen_lo_$c = 1
    end
    let {$state}.at_$c = 0.5*({$state}.lo_$c + {$state}.hi_$c)
  end
end

setplot $state
* Both ends must have been seen, or the search never reached a tie.
let brackets = 0
foreach c $cases
  let width_$c = hi_$c - lo_$c
  let both_$c = seen_lo_$c*seen_hi_$c
  if width_$c < 1e-3
    if both_$c > 0.5
      let brackets = brackets + 1
    end
  end
end
print lo_n hi_n lo_p hi_p readies_n readies_p
if brackets > 1.5
  let tie_ready_latest_nmos_ns = ready_latest_n
  let tie_ready_latest_pmos_ns = ready_latest_p
  let tie_hold_changes = changes_n + changes_p
  print tie_ready_latest_nmos_ns tie_ready_latest_pmos_ns tie_hold_changes
else
  echo a trip was not within +/-0.8 mV, figures withheld
end
.endc
.end
