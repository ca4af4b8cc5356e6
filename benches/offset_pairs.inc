* offset figures from the pin differences (diff_<case>, V) and decisions (above_<case>) of copies n1 .. p8

* bracket of each copy
* lo is the highest pin difference decided below and hi the lowest decided
* above, both in mV at the sampling edge. The decision is read 22 ns after
* its edge, because a comparator_pmos near a tie can decide after the clock
* has fallen.
* A failed meas keeps the value it had, so each one starts from a value that
* no waveform reaches, and a pair left with it withholds every figure.
let read_ok = 1
foreach c $cases
  let lo_$c = -1e3
  let hi_$c = 1e3
  let k = 2
  while k < edges
    let t_sample = 2.1n + k*period
    let t_held = 22n + 2n + k*period
    let pin = 1e9
    let dec = 1e9
    meas tran pin find diff_$c at=$&t_sample
    meas tran dec find above_$c at=$&t_held
    if pin > 1e8
      let read_ok = 0
    end
    if dec > 1e8
      let read_ok = 0
    end
    let pin = pin*1e3
    echo copy $c edge $&k pin_mv $&pin above $&dec
    if dec > mid
      if pin < hi_$c
        let hi_$c = pin
      end
    else
      if pin > lo_$c
        let lo_$c = pin
      end
    end
    let k = k + 1
  end
end

* decision reversals
* A decision reverses when it is below at a pin difference above hi, or above
* at one below lo, by more than tol_mv. Each such decision counts once. tol_mv
* is five times the 1 uV within which trips at reltol=1e-4 agree with those at
* reltol=1e-5, so a tie that lands within the simulator's error is no reversal.
let tol_mv = 0.005
foreach c $cases
  let rev_$c = 0
  let k = 2
  while k < edges
    let t_sample = 2.1n + k*period
    let t_held = 22n + 2n + k*period
    let pin = 1e9
    let dec = 1e9
    meas tran pin find diff_$c at=$&t_sample
    meas tran dec find above_$c at=$&t_held
    if pin > 1e8
      let read_ok = 0
    end
    if dec > 1e8
      let read_ok = 0
    end
    let pin = pin*1e3
    if dec > mid
      if pin < lo_$c - tol_mv
        let rev_$c = rev_$c + 1
      end
    else
      if pin > hi_$c + tol_mv
        let rev_$c = rev_$c + 1
      end
    end
    let k = k + 1
  end
end

* trip of each copy, the middle of its bracket
* A copy that has seen only one decision, or whose bracket is wider than
* width_mv, withholds its type's figures, and so does any unread pair.
let width_mv = 1
foreach c $cases
  let lo = lo_$c
  let hi = hi_$c
  let rev = rev_$c
  let trip_$c = 0.5*(lo + hi)
  let width_$c = hi - lo
  echo copy $c below_mv $&lo above_mv $&hi reversals $&rev
end

* statistics per type, sample sigma over the copies
foreach t n p
  let ok = read_ok
  let rev = 0
  let sum = 0
  let sq = 0
  let worst = 0
  foreach i 1 2 3 4 5 6 7 8
    let width = width_{$t}$i
    let trip = trip_{$t}$i
    if abs(width) > width_mv
      let ok = 0
    end
    let rev = rev + rev_{$t}$i
    let sum = sum + trip
    let sq = sq + trip*trip
    if abs(trip) > worst
      let worst = abs(trip)
    end
  end
  let ok_$t = ok
  let reversals_$t = rev
  let mean_$t = sum/8
  let sigma_$t = sqrt((sq - sum*sum/8)/7)
  let worst_$t = worst
end

print trip_n1 trip_n2 trip_n3 trip_n4 trip_n5 trip_n6 trip_n7 trip_n8 trip_p1 trip_p2 trip_p3 trip_p4 trip_p5 trip_p6 trip_p7 trip_p8
if ok_n > 0.5
  let offset_mean_nmos_mv = mean_n
  let offset_sigma_nmos_mv = sigma_n
  let offset_worst_nmos_mv = worst_n
  let search_reversals_mc_nmos = reversals_n
  print offset_mean_nmos_mv offset_sigma_nmos_mv offset_worst_nmos_mv search_reversals_mc_nmos
else
  echo a comparator_nmos copy was not bracketed within width_mv, its figures withheld
end
if ok_p > 0.5
  let offset_mean_pmos_mv = mean_p
  let offset_sigma_pmos_mv = sigma_p
  let offset_worst_pmos_mv = worst_p
  let search_reversals_mc_pmos = reversals_p
  print offset_mean_pmos_mv offset_sigma_pmos_mv offset_worst_pmos_mv search_reversals_mc_pmos
else
  echo a comparator_pmos copy was not bracketed within width_mv, its figures withheld
end
