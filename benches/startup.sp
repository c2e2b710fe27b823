* startup bench: power-up of the whole stage (review R4, R22). The supply ramps 0 -> vdd in 10 us,
* from 10 to 20 us (0 V before it); the clock's high level and the inputs follow the supply, and the
* clock runs at 50 kHz from t = 0 (phase 1 first, phase 2 ends at 30, 50, ... 150 us). Input +10 mV
* differential about vcm, code 32, cal low. The vcm reference (through its 1 kOhm) and the 1 uA
* bench bias current each ramp over 10 us, in seven cases (R22): with the supply (sync), both
* 10 us after it (late: 20 to 30 us, arriving 10 us after the supply's end), both 10 us before it
* (early: 0 to 10 us, present before the supply starts), and each alone late or early with the
* other ramping with the supply (late_ibias, late_vcm, early_ibias, early_vcm). A late vcm is the
* reference's own source ramping late: the stage sees it through its 1 kOhm as ever.
* Each output is judged alone, as the next stage's sampler holds it (hp, hn, read 0.5 us after each
* phase 2 ends): its value at every period against its value at the last one. In each case,
* t_valid_<case>_us is the first phase-2 end from which on every later one is within 1 mV of that
* final value, on outp and on outn, less the supply ramp's end (20 us); the window reaches
* 130.5 us. final_err_<case>_pct (review R16): the last held hp - hn against 20 times the applied
* input, in % of 20 vin, as a magnitude; a stage stuck or latched at a wrong level fails it.
* t_valid_us and final_err_pct (rows startup, startup_gain) are the worst case of the seven.
* Each case checks that its ramps took effect (vcm and ibias near 0 V at their ramp's start, vcm at
* half its value mid-ramp, ibias up at its ramp's end), or the bench prints no figure.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.010 tsup=10u tramp=10u
.csparam vcmc={vcm}
.csparam vdc={vd}
.csparam tsupc={tsup}
.csparam trampc={tramp}

.include stage.inc
Vdd vdd 0 PWL(0 0 {tsup} 0 {tsup+tramp} {vdd})
* clock and inputs follow the supply ramp (bench sources)
Vclku clku 0 PULSE(1 0 {tsup+10u} 5n 5n 10u 20u)
Bclk clksrc 0 V = v(vdd)*v(clku)
Bip ipsrc 0 V = v(vcmsrc) + {vd/2}*v(vdd)/{vdd}
Bin insrc 0 V = v(vcmsrc) - {vd/2}*v(vdd)/{vdd}
* code 32 (bit 5 alone, from the supply), cal low
Vb5 b5s vdd 0
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Vcal cals 0 0

.save v(hp) v(hn) v(vcmsrc) v(ibias)
.control
set num_threads=1
echo "simulated: startup bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), supply ramp 0 to vdd in 10 us, clock running, +10 mV, code 32"
echo "cases: sync late early late_ibias late_vcm early_ibias early_vcm (vcm and ibias ramps 10 us after or before the supply's)"
* ramp starts of vcm and of the bias current, a case each, in the order of the foreach below
compose tvcm values 10u 20u 0 10u 20u 10u 0
compose tib values 10u 20u 0 20u 10u 0 10u
let np = 7
let tlastpe = tsupc + np*20u + 0.5u
let ok = 1
let ci = 0
foreach case sync late early late_ibias late_vcm early_ibias early_vcm
  let t0v = tvcm[ci]
  let t1v = t0v + trampc
  let t0i = tib[ci]
  let t1i = t0i + trampc
  alter @vcm[pwl] = [ 0 0 $&t0v 0 $&t1v $&vcmc ]
  alter @ib[pwl] = [ 0 0 $&t0i 0 $&t1i 1u ]
  tran 20n 151u
  * the ramps must have taken effect
  let thv = t0v + trampc/2
  meas tran vcm_start find v(vcmsrc) at=$&t0v
  meas tran vcm_half find v(vcmsrc) at=$&thv
  meas tran ib_start find v(ibias) at=$&t0i
  meas tran ib_end find v(ibias) at=$&t1i
  if abs(vcm_half - vcmc/2) gt 0.02 or abs(vcm_start) gt 0.02 or abs(ib_start) gt 0.1 or ib_end lt 0.2
    echo "error: case $case: the vcm or ibias ramp did not take effect (vcm $&vcm_start, $&vcm_half V; ibias $&ib_start, $&ib_end V)"
    let ok = 0
  end
  meas tran vpf find v(hp) at=$&tlastpe
  meas tran vnf find v(hn) at=$&tlastpe
  let badp = 0
  let badn = 0
  let k = 1
  while k le np
    let tk = tsupc + k*20u + 0.5u
    meas tran vpk find v(hp) at=$&tk
    meas tran vnk find v(hn) at=$&tk
    if abs(vpk - vpf) gt 1e-3
      let badp = k
    end
    if abs(vnk - vnf) gt 1e-3
      let badn = k
    end
    let k = k + 1
  end
  let tvp = ((badp + 1)*20u + 0.5u - trampc)*1e6
  let tvn = ((badn + 1)*20u + 0.5u - trampc)*1e6
  let tv = 0.5*(tvp + tvn + abs(tvp - tvn))
  let fe = abs((vpf - vnf)/(20*vdc) - 1)*100
  set tv_{$case} = "$&tv"
  set fe_{$case} = "$&fe"
  echo "case $case: outp valid from $&tvp us, outn from $&tvn us, final outp $&vpf V, outn $&vnf V, error $&fe %"
  let ci = ci + 1
end
if ok eq 0
  echo "error: a case's ramps did not take effect: no figure"
else
  let t_valid_sync_us = $tv_sync
  let t_valid_late_us = $tv_late
  let t_valid_early_us = $tv_early
  let t_valid_late_ibias_us = $tv_late_ibias
  let t_valid_late_vcm_us = $tv_late_vcm
  let t_valid_early_ibias_us = $tv_early_ibias
  let t_valid_early_vcm_us = $tv_early_vcm
  let final_err_sync_pct = $fe_sync
  let final_err_late_pct = $fe_late
  let final_err_early_pct = $fe_early
  let final_err_late_ibias_pct = $fe_late_ibias
  let final_err_late_vcm_pct = $fe_late_vcm
  let final_err_early_ibias_pct = $fe_early_ibias
  let final_err_early_vcm_pct = $fe_early_vcm
  let tvs = vector(7)
  let fes = vector(7)
  let tvs[0] = t_valid_sync_us
  let tvs[1] = t_valid_late_us
  let tvs[2] = t_valid_early_us
  let tvs[3] = t_valid_late_ibias_us
  let tvs[4] = t_valid_late_vcm_us
  let tvs[5] = t_valid_early_ibias_us
  let tvs[6] = t_valid_early_vcm_us
  let fes[0] = final_err_sync_pct
  let fes[1] = final_err_late_pct
  let fes[2] = final_err_early_pct
  let fes[3] = final_err_late_ibias_pct
  let fes[4] = final_err_late_vcm_pct
  let fes[5] = final_err_early_ibias_pct
  let fes[6] = final_err_early_vcm_pct
  let t_valid_us = vecmax(tvs)
  let final_err_pct = vecmax(fes)
  print t_valid_sync_us t_valid_late_us t_valid_early_us t_valid_late_ibias_us t_valid_late_vcm_us t_valid_early_ibias_us t_valid_early_vcm_us
  print final_err_sync_pct final_err_late_pct final_err_early_pct final_err_late_ibias_pct final_err_late_vcm_pct final_err_early_ibias_pct final_err_early_vcm_pct
  print t_valid_us final_err_pct
end
.endc
.end
