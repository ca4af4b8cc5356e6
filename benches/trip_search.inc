* trip search over the copies named in $cases, for the trim and supply decks
* Copy x<case> drives ab_<case>, and the deck leaves its first test offset
* in at_<case> of plot $state, with $midv, $width and $rounds set. The clock
* has its first rising edge at 2 ns and a 12.5 ns period.
* Every copy holds a fixed input for a short run, and its last decision moves
* its test offset: outward in doubling steps from 0.8 mV until both sides are
* seen, then by halves until the nearest offsets of opposite decisions lie
* within $width mV. The trip is the mean of their pin differences at the
* sampling edge. The decision at the first edge comes from the operating
* point and the second settles the pin kicks, so the third is used.
setplot $state
let tsam = 2n + 2*12.5n
let tdec = tsam + 8n
let tend = tdec + 0.5n
set tsamv = "$&tsam"
set tdecv = "$&tdec"
set tendv = "$&tend"
let round = 0
let open = 1
foreach c $cases
  let has_lo_$c = 0
  let has_hi_$c = 0
  let step_$c = 0.8
  let lo_$c = 0
  let hi_$c = 0
  let pin_lo_$c = 0
  let pin_hi_$c = 0
end
repeat $rounds
  let open = {$state}.open
  if open < 0.5
    break
  end
  let {$state}.round = {$state}.round + 1
  foreach c $cases
    let x = {$state}.at_$c
    alterparam at_$c = $&x
  end
  reset
  delete all
  foreach c $cases
    save ab_$c x{$c}.sense x{$c}.ref
  end
  tran 0.5n $tendv
  let {$state}.open = 0
  let r = {$state}.round
  foreach c $cases
    let x = {$state}.at_$c
    meas tran dec find v(ab_$c) at=$tdecv
    let dv = v(x{$c}.sense)-v(x{$c}.ref)
    meas tran pin find dv at=$tsamv
    let pin = pin*1e3
    echo round $&r case $c offset $&x pin $&pin decision $&dec
    if dec > $midv
      let {$state}.hi_$c = x
      let {$state}.pin_hi_$c = pin
      let {$state}.has_hi_$c = 1
    else
      let {$state}.lo_$c = x
      let {$state}.pin_lo_$c = pin
      let {$state}.has_lo_$c = 1
    end
    let both = {$state}.has_lo_$c * {$state}.has_hi_$c
    let has_lo = {$state}.has_lo_$c
    if both > 0.5
      let {$state}.at_$c = 0.5*({$state}.lo_$c + {$state}.hi_$c)
      let width = {$state}.hi_$c - {$state}.lo_$c
      if width > $width*1.001
        let {$state}.open = {$state}.open + 1
      end
    else
      let {$state}.open = {$state}.open + 1
      if has_lo > 0.5
        let {$state}.at_$c = {$state}.lo_$c + {$state}.step_$c
      else
        let {$state}.at_$c = {$state}.hi_$c - {$state}.step_$c
      end
      let {$state}.step_$c = 2*{$state}.step_$c
    end
  end
end
setplot $state
foreach c $cases
  let trip_$c = 0.5*(pin_lo_$c + pin_hi_$c)
end
