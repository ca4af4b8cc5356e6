Okerep comparator kickback, sense and ref pins of each type at its reference

* kick: change of a pin from just before its sampling switch opens (track falling through 90%) to the decision (eval rising through 50%); difference = sense minus ref
* The figure is the worst over trim codes 16, 8, 12, 20 and 24, one transient each. Away from
* code 16 every hold moves by the nominal trip of its code, (k - 16) x 2.85 mV, so each
* case still sits 10 mV from its trip. The gate figure is printed for code 16 only, since
* at other codes it holds the DAC shift.

* supplies and ideal references
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vrefcm_src vrefcm_s 0 {vrefcm}

* At ff_cold true gmin stepping once ended with the sense reservoirs near the
* rails, which their 100 kOhm holds cannot pull back within the run.
.option gminsteps=0
* The 50 pF reservoirs settle through their 100 kOhm holds in microseconds, so
* they must start at their holds. At ss_cold the operating point once came out
* with them 0.21 V low, and at ff_cold source stepping failed and the fallback
* transient operating point left them 90 mV low. Every pin is held at its
* level for the operating point, and each reservoir sits on its hold through
* 100 Ohm until 50 ns, a cycle before the first measured kick.
vinit init 0 pwl(0 1 50n 1 50.2n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ic
+ v(sense_phi)={vrefp+10m} v(ref_phi)={vrefp} v(sense_plo)={vrefp-10m} v(ref_plo)={vrefp}
+ v(sense_chi)={vrefcm+10m} v(ref_chi)={vrefcm} v(sense_clo)={vrefcm-10m} v(ref_clo)={vrefcm}
+ v(sense_nhi)={vrefn+10m} v(ref_nhi)={vrefn} v(sense_nlo)={vrefn-10m} v(ref_nlo)={vrefn}

* coarse DAC rails, in place of the dirty reservoirs
* The dirty loops replace the charge that the plates take, so each rail is a
* 50 pF reservoir held at its reference through 200 Ohm.
rcoarse_p vrefp_s coarse_p 200
xcoarse_p coarse_p 0 reservoir c=50e-12
rcoarse_n vrefn_s coarse_n 200
xcoarse_n coarse_n 0 reservoir c=50e-12

* clock, 40 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8

* trim code through kit inverters, code 16 and null off to start
* Each source drives the inverse of its bit, so code 16 is trim4 alone.
xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_2
vt4 t4_b 0 0
vt3 t3_b 0 {vdd}
vt2 t2_b 0 {vdd}
vt1 t1_b 0 {vdd}
vt0 t0_b 0 {vdd}
xt4 t4_b 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_2
xt3 t3_b 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2
xt2 t2_b 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
xt1 t1_b 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
xt0 t0_b 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2

* One comparator a case, each with its own networks as in a slice: the
* sense pin on a 50 pF reservoir held 10 mV off through 100 kOhm, the ref pin,
* dach and dacl each through 200 Ohm and 10 pF. The ref net is also dach for
* VREFP and dacl for VREFN, as vrefp_in and vrefn_in are in the slices.

* comparator_nmos at vrefp, sense 10 mV above
vhold_phi hold_phi 0 {vrefp+10m}
rhold_phi hold_phi sense_phi 100k
shold_phi hold_phi sense_phi init 0 hold_switch
xres_phi sense_phi 0 reservoir c=50e-12
rref_phi vrefp_s ref_phi 200
cref_phi ref_phi 0 10p
rdl_phi vrefn_s dacl_phi 200
cdl_phi dacl_phi 0 10p
xphi clk sense_phi ref_phi low t4 t3 t2 t1 t0 ref_phi dacl_phi coarse_p coarse_n above_phi ready_phi vdd 0 comparator_nmos
xla_phi above_phi 0 0 vdd vdd above_phi_b sky130_fd_sc_hd__inv_2
xlr_phi ready_phi 0 0 vdd vdd ready_phi_b sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefp, sense 10 mV below
vhold_plo hold_plo 0 {vrefp-10m}
rhold_plo hold_plo sense_plo 100k
shold_plo hold_plo sense_plo init 0 hold_switch
xres_plo sense_plo 0 reservoir c=50e-12
rref_plo vrefp_s ref_plo 200
cref_plo ref_plo 0 10p
rdl_plo vrefn_s dacl_plo 200
cdl_plo dacl_plo 0 10p
xplo clk sense_plo ref_plo low t4 t3 t2 t1 t0 ref_plo dacl_plo coarse_p coarse_n above_plo ready_plo vdd 0 comparator_nmos
xla_plo above_plo 0 0 vdd vdd above_plo_b sky130_fd_sc_hd__inv_2
xlr_plo ready_plo 0 0 vdd vdd ready_plo_b sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefcm, sense 10 mV above
vhold_chi hold_chi 0 {vrefcm+10m}
rhold_chi hold_chi sense_chi 100k
shold_chi hold_chi sense_chi init 0 hold_switch
xres_chi sense_chi 0 reservoir c=50e-12
rref_chi vrefcm_s ref_chi 200
cref_chi ref_chi 0 10p
rdh_chi vrefp_s dach_chi 200
cdh_chi dach_chi 0 10p
rdl_chi vrefn_s dacl_chi 200
cdl_chi dacl_chi 0 10p
xchi clk sense_chi ref_chi low t4 t3 t2 t1 t0 dach_chi dacl_chi coarse_p coarse_n above_chi ready_chi vdd 0 comparator_nmos
xla_chi above_chi 0 0 vdd vdd above_chi_b sky130_fd_sc_hd__inv_2
xlr_chi ready_chi 0 0 vdd vdd ready_chi_b sky130_fd_sc_hd__inv_2

* comparator_nmos at vrefcm, sense 10 mV below
vhold_clo hold_clo 0 {vrefcm-10m}
rhold_clo hold_clo sense_clo 100k
shold_clo hold_clo sense_clo init 0 hold_switch
xres_clo sense_clo 0 reservoir c=50e-12
rref_clo vrefcm_s ref_clo 200
cref_clo ref_clo 0 10p
rdh_clo vrefp_s dach_clo 200
cdh_clo dach_clo 0 10p
rdl_clo vrefn_s dacl_clo 200
cdl_clo dacl_clo 0 10p
xclo clk sense_clo ref_clo low t4 t3 t2 t1 t0 dach_clo dacl_clo coarse_p coarse_n above_clo ready_clo vdd 0 comparator_nmos
xla_clo above_clo 0 0 vdd vdd above_clo_b sky130_fd_sc_hd__inv_2
xlr_clo ready_clo 0 0 vdd vdd ready_clo_b sky130_fd_sc_hd__inv_2

* comparator_pmos at vrefn, sense 10 mV above
vhold_nhi hold_nhi 0 {vrefn+10m}
rhold_nhi hold_nhi sense_nhi 100k
shold_nhi hold_nhi sense_nhi init 0 hold_switch
xres_nhi sense_nhi 0 reservoir c=50e-12
rref_nhi vrefn_s ref_nhi 200
cref_nhi ref_nhi 0 10p
rdh_nhi vrefp_s dach_nhi 200
cdh_nhi dach_nhi 0 10p
xnhi clk sense_nhi ref_nhi low t4 t3 t2 t1 t0 dach_nhi ref_nhi coarse_p coarse_n above_nhi ready_nhi vdd 0 comparator_pmos
xla_nhi above_nhi 0 0 vdd vdd above_nhi_b sky130_fd_sc_hd__inv_2
xlr_nhi ready_nhi 0 0 vdd vdd ready_nhi_b sky130_fd_sc_hd__inv_2

* comparator_pmos at vrefn, sense 10 mV below
vhold_nlo hold_nlo 0 {vrefn-10m}
rhold_nlo hold_nlo sense_nlo 100k
shold_nlo hold_nlo sense_nlo init 0 hold_switch
xres_nlo sense_nlo 0 reservoir c=50e-12
rref_nlo vrefn_s ref_nlo 200
cref_nlo ref_nlo 0 10p
rdh_nlo vrefp_s dach_nlo 200
cdh_nlo dach_nlo 0 10p
xnlo clk sense_nlo ref_nlo low t4 t3 t2 t1 t0 dach_nlo ref_nlo coarse_p coarse_n above_nlo ready_nlo vdd 0 comparator_pmos
xla_nlo above_nlo 0 0 vdd vdd above_nlo_b sky130_fd_sc_hd__inv_2
xlr_nlo ready_nlo 0 0 vdd vdd ready_nlo_b sky130_fd_sc_hd__inv_2

.tran 0.5n 230n

.control
save clk vdd vrefp_s vrefn_s vrefcm_s
save sense_phi ref_phi above_phi xphi.track xphi.eval xphi.gate_s xphi.gate_r
save sense_plo ref_plo above_plo xplo.track xplo.eval xplo.gate_s xplo.gate_r
save sense_chi ref_chi above_chi xchi.track xchi.eval xchi.gate_s xchi.gate_r
save sense_clo ref_clo above_clo xclo.track xclo.eval xclo.gate_s xclo.gate_r
save sense_nhi ref_nhi above_nhi xnhi.track xnhi.eval xnhi.gate_s xnhi.gate_r
save sense_nlo ref_nlo above_nlo xnlo.track xnlo.eval xnlo.gate_s xnlo.gate_r
run

meas tran supply find v(vdd) at=1n
meas tran level_p find v(vrefp_s) at=1n
meas tran level_c find v(vrefcm_s) at=1n
meas tran level_n find v(vrefn_s) at=1n
set supply_level = "$&supply"
set level_p = "$&level_p"
set level_c = "$&level_c"
set level_n = "$&level_n"
set failed = 0
set worst = 0
set worst_nmos = 0
set worst_pmos = 0
set worst_gate = 0

* Vectors live in the plot of one transient, so the worst figures are
* carried from code to code in variables.
foreach code 16 8 12 20 24
  if $code <> 16
    let bit4 = 0
    let bit3 = 0
    let bit2 = 0
    if $code = 8
      let bit3 = 1
    end
    if $code = 12
      let bit3 = 1
      let bit2 = 1
    end
    if $code = 20
      let bit4 = 1
      let bit2 = 1
    end
    if $code = 24
      let bit4 = 1
      let bit3 = 1
    end
    let in4 = (1 - bit4)*$supply_level
    let in3 = (1 - bit3)*$supply_level
    let in2 = (1 - bit2)*$supply_level
    alter @vt4[dc] = $&in4
    alter @vt3[dc] = $&in3
    alter @vt2[dc] = $&in2
    let shift = ($code - 16)*2.85e-3
    let h_phi = $level_p + 10e-3 + shift
    let h_plo = $level_p - 10e-3 + shift
    let h_chi = $level_c + 10e-3 + shift
    let h_clo = $level_c - 10e-3 + shift
    let h_nhi = $level_n + 10e-3 + shift
    let h_nlo = $level_n - 10e-3 + shift
    alter @vhold_phi[dc] = $&h_phi
    alter @vhold_plo[dc] = $&h_plo
    alter @vhold_chi[dc] = $&h_chi
    alter @vhold_clo[dc] = $&h_clo
    alter @vhold_nhi[dc] = $&h_nhi
    alter @vhold_nlo[dc] = $&h_nlo
    tran 0.5n 230n
  end

let hi = 0.9*$supply_level
let mid = 0.5*$supply_level
let low = 0.1*$supply_level
let ok = 1
let none = 1e6

* cycles 4 to 7, after start-up
* A failed measure keeps its old value, so each starts from a value no
* measure can give and is checked. A decision of the wrong sign voids the run.
* The gate figure is the change of the sampled gate difference, as eval
* starts, against the pin difference before the cycle. It is what the
* decision itself sees and is printed beside the row.

* comparator_nmos at vrefp, sense above
let ks_phi = 0
let kr_phi = 0
let kg_phi = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xphi.track)=$&hi fall=$k
  meas tran td when v(xphi.eval)=$&mid rise=$k
  meas tran tg when v(xphi.eval)=$&low rise=$k
  meas tran sa find v(sense_phi) at=$&ta
  meas tran sd find v(sense_phi) at=$&td
  meas tran ra find v(ref_phi) at=$&ta
  meas tran rd find v(ref_phi) at=$&td
  meas tran gs find v(xphi.gate_s) at=$&tg
  meas tran gr find v(xphi.gate_r) at=$&tg
  meas tran dn find v(above_phi) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn < mid
    let ok = 0
  end
  let ks_phi = ks_phi + (sd - sa)/4
  let kr_phi = kr_phi + (rd - ra)/4
  let kg_phi = kg_phi + ((gs - gr) - (sa - ra))/4
end
let kick_sense_phi_mv = ks_phi*1e3
let kick_ref_phi_mv = kr_phi*1e3
let kick_difference_phi_mv = (ks_phi - kr_phi)*1e3
let kick_gate_phi_mv = kg_phi*1e3

* comparator_nmos at vrefp, sense below
let ks_plo = 0
let kr_plo = 0
let kg_plo = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xplo.track)=$&hi fall=$k
  meas tran td when v(xplo.eval)=$&mid rise=$k
  meas tran tg when v(xplo.eval)=$&low rise=$k
  meas tran sa find v(sense_plo) at=$&ta
  meas tran sd find v(sense_plo) at=$&td
  meas tran ra find v(ref_plo) at=$&ta
  meas tran rd find v(ref_plo) at=$&td
  meas tran gs find v(xplo.gate_s) at=$&tg
  meas tran gr find v(xplo.gate_r) at=$&tg
  meas tran dn find v(above_plo) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn > mid
    let ok = 0
  end
  let ks_plo = ks_plo + (sd - sa)/4
  let kr_plo = kr_plo + (rd - ra)/4
  let kg_plo = kg_plo + ((gs - gr) - (sa - ra))/4
end
let kick_sense_plo_mv = ks_plo*1e3
let kick_ref_plo_mv = kr_plo*1e3
let kick_difference_plo_mv = (ks_plo - kr_plo)*1e3
let kick_gate_plo_mv = kg_plo*1e3

* comparator_nmos at vrefcm, sense above
let ks_chi = 0
let kr_chi = 0
let kg_chi = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xchi.track)=$&hi fall=$k
  meas tran td when v(xchi.eval)=$&mid rise=$k
  meas tran tg when v(xchi.eval)=$&low rise=$k
  meas tran sa find v(sense_chi) at=$&ta
  meas tran sd find v(sense_chi) at=$&td
  meas tran ra find v(ref_chi) at=$&ta
  meas tran rd find v(ref_chi) at=$&td
  meas tran gs find v(xchi.gate_s) at=$&tg
  meas tran gr find v(xchi.gate_r) at=$&tg
  meas tran dn find v(above_chi) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn < mid
    let ok = 0
  end
  let ks_chi = ks_chi + (sd - sa)/4
  let kr_chi = kr_chi + (rd - ra)/4
  let kg_chi = kg_chi + ((gs - gr) - (sa - ra))/4
end
let kick_sense_chi_mv = ks_chi*1e3
let kick_ref_chi_mv = kr_chi*1e3
let kick_difference_chi_mv = (ks_chi - kr_chi)*1e3
let kick_gate_chi_mv = kg_chi*1e3

* comparator_nmos at vrefcm, sense below
let ks_clo = 0
let kr_clo = 0
let kg_clo = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xclo.track)=$&hi fall=$k
  meas tran td when v(xclo.eval)=$&mid rise=$k
  meas tran tg when v(xclo.eval)=$&low rise=$k
  meas tran sa find v(sense_clo) at=$&ta
  meas tran sd find v(sense_clo) at=$&td
  meas tran ra find v(ref_clo) at=$&ta
  meas tran rd find v(ref_clo) at=$&td
  meas tran gs find v(xclo.gate_s) at=$&tg
  meas tran gr find v(xclo.gate_r) at=$&tg
  meas tran dn find v(above_clo) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn > mid
    let ok = 0
  end
  let ks_clo = ks_clo + (sd - sa)/4
  let kr_clo = kr_clo + (rd - ra)/4
  let kg_clo = kg_clo + ((gs - gr) - (sa - ra))/4
end
let kick_sense_clo_mv = ks_clo*1e3
let kick_ref_clo_mv = kr_clo*1e3
let kick_difference_clo_mv = (ks_clo - kr_clo)*1e3
let kick_gate_clo_mv = kg_clo*1e3

* comparator_pmos at vrefn, sense above
let ks_nhi = 0
let kr_nhi = 0
let kg_nhi = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xnhi.track)=$&hi fall=$k
  meas tran td when v(xnhi.eval)=$&mid rise=$k
  meas tran tg when v(xnhi.eval)=$&low rise=$k
  meas tran sa find v(sense_nhi) at=$&ta
  meas tran sd find v(sense_nhi) at=$&td
  meas tran ra find v(ref_nhi) at=$&ta
  meas tran rd find v(ref_nhi) at=$&td
  meas tran gs find v(xnhi.gate_s) at=$&tg
  meas tran gr find v(xnhi.gate_r) at=$&tg
  meas tran dn find v(above_nhi) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn < mid
    let ok = 0
  end
  let ks_nhi = ks_nhi + (sd - sa)/4
  let kr_nhi = kr_nhi + (rd - ra)/4
  let kg_nhi = kg_nhi + ((gs - gr) - (sa - ra))/4
end
let kick_sense_nhi_mv = ks_nhi*1e3
let kick_ref_nhi_mv = kr_nhi*1e3
let kick_difference_nhi_mv = (ks_nhi - kr_nhi)*1e3
let kick_gate_nhi_mv = kg_nhi*1e3

* comparator_pmos at vrefn, sense below
let ks_nlo = 0
let kr_nlo = 0
let kg_nlo = 0
foreach k 4 5 6 7
  let ta = none
  let td = none
  let tg = none
  let sa = none
  let sd = none
  let ra = none
  let rd = none
  let gs = none
  let gr = none
  let dn = none
  meas tran ta when v(xnlo.track)=$&hi fall=$k
  meas tran td when v(xnlo.eval)=$&mid rise=$k
  meas tran tg when v(xnlo.eval)=$&low rise=$k
  meas tran sa find v(sense_nlo) at=$&ta
  meas tran sd find v(sense_nlo) at=$&td
  meas tran ra find v(ref_nlo) at=$&ta
  meas tran rd find v(ref_nlo) at=$&td
  meas tran gs find v(xnlo.gate_s) at=$&tg
  meas tran gr find v(xnlo.gate_r) at=$&tg
  meas tran dn find v(above_nlo) at=$&ta
  if ta = none or td = none or tg = none or sa = none or sd = none or ra = none or rd = none or gs = none or gr = none or dn = none or td < ta
    let ok = 0
  end
  if dn > mid
    let ok = 0
  end
  let ks_nlo = ks_nlo + (sd - sa)/4
  let kr_nlo = kr_nlo + (rd - ra)/4
  let kg_nlo = kg_nlo + ((gs - gr) - (sa - ra))/4
end
let kick_sense_nlo_mv = ks_nlo*1e3
let kick_ref_nlo_mv = kr_nlo*1e3
let kick_difference_nlo_mv = (ks_nlo - kr_nlo)*1e3
let kick_gate_nlo_mv = kg_nlo*1e3

* worst magnitude for each type
let kick_difference_nmos_mv = abs(kick_difference_phi_mv)
if abs(kick_difference_plo_mv) > kick_difference_nmos_mv
  let kick_difference_nmos_mv = abs(kick_difference_plo_mv)
end
if abs(kick_difference_chi_mv) > kick_difference_nmos_mv
  let kick_difference_nmos_mv = abs(kick_difference_chi_mv)
end
if abs(kick_difference_clo_mv) > kick_difference_nmos_mv
  let kick_difference_nmos_mv = abs(kick_difference_clo_mv)
end
let kick_difference_pmos_mv = abs(kick_difference_nhi_mv)
if abs(kick_difference_nlo_mv) > kick_difference_pmos_mv
  let kick_difference_pmos_mv = abs(kick_difference_nlo_mv)
end
let kick_difference_mv = kick_difference_nmos_mv
if kick_difference_pmos_mv > kick_difference_mv
  let kick_difference_mv = kick_difference_pmos_mv
end
let kick_gate_mv = abs(kick_gate_phi_mv)
if abs(kick_gate_plo_mv) > kick_gate_mv
  let kick_gate_mv = abs(kick_gate_plo_mv)
end
if abs(kick_gate_chi_mv) > kick_gate_mv
  let kick_gate_mv = abs(kick_gate_chi_mv)
end
if abs(kick_gate_clo_mv) > kick_gate_mv
  let kick_gate_mv = abs(kick_gate_clo_mv)
end
if abs(kick_gate_nhi_mv) > kick_gate_mv
  let kick_gate_mv = abs(kick_gate_nhi_mv)
end
if abs(kick_gate_nlo_mv) > kick_gate_mv
  let kick_gate_mv = abs(kick_gate_nlo_mv)
end


.include $ROOT/benches/kick_codes.inc
end

.include $ROOT/benches/kick_total.inc
.endc
.end
