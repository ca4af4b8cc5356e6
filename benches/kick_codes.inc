* one trim code's kick figures, and the worst so far over the codes
* A vector that is missing makes the second let fail, so complete stays 0.
let complete = 0
let complete = ok*(1 + 0*(kick_difference_mv + kick_difference_nmos_mv + kick_difference_pmos_mv + kick_gate_mv))
if complete = 1
  let kick_difference_nmos_mv_c$code = kick_difference_nmos_mv
  let kick_difference_pmos_mv_c$code = kick_difference_pmos_mv
  let kick_gate_mv_c$code = kick_gate_mv
  let kick_difference_phi_mv_c$code = kick_difference_phi_mv
  let kick_difference_plo_mv_c$code = kick_difference_plo_mv
  let kick_difference_chi_mv_c$code = kick_difference_chi_mv
  let kick_difference_clo_mv_c$code = kick_difference_clo_mv
  let kick_difference_nhi_mv_c$code = kick_difference_nhi_mv
  let kick_difference_nlo_mv_c$code = kick_difference_nlo_mv
  print kick_difference_phi_mv_c$code kick_difference_plo_mv_c$code kick_difference_chi_mv_c$code kick_difference_clo_mv_c$code kick_difference_nhi_mv_c$code kick_difference_nlo_mv_c$code
  print kick_difference_nmos_mv_c$code kick_difference_pmos_mv_c$code kick_gate_mv_c$code
  if kick_difference_mv > $worst
    set worst = "$&kick_difference_mv"
  end
  if kick_difference_nmos_mv > $worst_nmos
    set worst_nmos = "$&kick_difference_nmos_mv"
  end
  if kick_difference_pmos_mv > $worst_pmos
    set worst_pmos = "$&kick_difference_pmos_mv"
  end
  if $code = 16
    set worst_gate = "$&kick_gate_mv"
  end
else
  echo kickback: at code $code a measure failed or a decision had the wrong sign
  set failed = 1
end
