* worst kick figures over the trim codes, printed only if every code was measured
if $failed = 0
  let kick_difference_nmos_mv = $worst_nmos
  let kick_difference_pmos_mv = $worst_pmos
  let kick_gate_mv = $worst_gate
  let kick_difference_mv = $worst
  print kick_difference_nmos_mv kick_difference_pmos_mv kick_gate_mv kick_difference_mv
end
