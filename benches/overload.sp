* overload bench: electrode-off recovery (review R5, R22). After three ordinary periods at +10 mV
* differential about vcm (0 to 60 us, the reference), eight overloads in sequence, each tov long
* and each followed by 60 us at +10 mV (all through the 10 kOhm sources, 5 ns edges): (vdd) both
* inputs to vdd, (gnd) both inputs to 0 V, (pos) +0.4 V differential about vcm, (neg) -0.4 V
* differential, and one electrode off alone, the other input at vcm (R22): (inp_vdd) inp at vdd,
* (inp_gnd) inp at 0 V, (inn_vdd) inn at vdd, (inn_gnd) inn at 0 V. Case c (0 to 7) occupies
* 60 us + c*ts to 60 us + (c+1)*ts, ts = tov + 60 us; its overload runs from 1 us to tov + 1 us
* into that slot, 1 us into a phase 1. Clocked at 50 kHz throughout, code 32, cal low.
* tov = 20 us, one whole period: it covers the rest of a phase 1 and a whole phase 2 at overload, so
* the next stage's sampler tracks the overloaded output and holds it. Every phase 1 resets the
* summing nodes, the outputs and the CMFB's sense caps, so each overloaded phase 2 starts afresh and
* only the bias and DAC lines and the held samples carry state from one period to the next; the held
* samples after a 40 us and a 100 us overload agreed (doc/failures.md 46), and after a 20 us and a
* 40 us one agree within 5 uV in every case at ss (nominal, extracted core; at ff both read within
* the trapezoidal rule's 0.5 mV of ringing on the floating held samples, doc/failures.md 65), so a
* longer one adds run time and no case.
* Each output is judged alone, as the next stage's sampler holds it (hp, hn, 0.4 us after each
* phase 2 ends; 19.4, 39.4 and 59.4 us after the overload ends), against its value at the last one:
* t_recover_<case>_us is the time from the overload's end to the first phase-2 end from which on
* both outputs stay within 1 mV of those final values. t_recover_us is the worst case.
* resid_<case>_mv is the larger distance of the two outputs from their final values at the first
* phase-2 end (19.4 us), the margin against the 1 mV line; resid_mv is the worst case.
* A stuck stage would look settled, so each case's final values must also match the reference
* (the third ordinary period's held sample) within 2 mV on each output, or no figure is printed;
* ref_err_mv is the largest such difference.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.010 vov=0.4 e=5n tov=20u ts={tov+60u} t0=61u
.csparam tovc={tov}
.csparam tsc={ts}

.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm+vd/2}
+ {t0+0*ts} {vcm+vd/2} {t0+0*ts+e} {vdd} {t0+0*ts+tov} {vdd} {t0+0*ts+tov+e} {vcm+vd/2}
+ {t0+1*ts} {vcm+vd/2} {t0+1*ts+e} 0 {t0+1*ts+tov} 0 {t0+1*ts+tov+e} {vcm+vd/2}
+ {t0+2*ts} {vcm+vd/2} {t0+2*ts+e} {vcm+vov/2} {t0+2*ts+tov} {vcm+vov/2} {t0+2*ts+tov+e} {vcm+vd/2}
+ {t0+3*ts} {vcm+vd/2} {t0+3*ts+e} {vcm-vov/2} {t0+3*ts+tov} {vcm-vov/2} {t0+3*ts+tov+e} {vcm+vd/2}
+ {t0+4*ts} {vcm+vd/2} {t0+4*ts+e} {vdd} {t0+4*ts+tov} {vdd} {t0+4*ts+tov+e} {vcm+vd/2}
+ {t0+5*ts} {vcm+vd/2} {t0+5*ts+e} 0 {t0+5*ts+tov} 0 {t0+5*ts+tov+e} {vcm+vd/2}
+ {t0+6*ts} {vcm+vd/2} {t0+6*ts+e} {vcm} {t0+6*ts+tov} {vcm} {t0+6*ts+tov+e} {vcm+vd/2}
+ {t0+7*ts} {vcm+vd/2} {t0+7*ts+e} {vcm} {t0+7*ts+tov} {vcm} {t0+7*ts+tov+e} {vcm+vd/2})
Vin insrc 0 PWL(0 {vcm-vd/2}
+ {t0+0*ts} {vcm-vd/2} {t0+0*ts+e} {vdd} {t0+0*ts+tov} {vdd} {t0+0*ts+tov+e} {vcm-vd/2}
+ {t0+1*ts} {vcm-vd/2} {t0+1*ts+e} 0 {t0+1*ts+tov} 0 {t0+1*ts+tov+e} {vcm-vd/2}
+ {t0+2*ts} {vcm-vd/2} {t0+2*ts+e} {vcm-vov/2} {t0+2*ts+tov} {vcm-vov/2} {t0+2*ts+tov+e} {vcm-vd/2}
+ {t0+3*ts} {vcm-vd/2} {t0+3*ts+e} {vcm+vov/2} {t0+3*ts+tov} {vcm+vov/2} {t0+3*ts+tov+e} {vcm-vd/2}
+ {t0+4*ts} {vcm-vd/2} {t0+4*ts+e} {vcm} {t0+4*ts+tov} {vcm} {t0+4*ts+tov+e} {vcm-vd/2}
+ {t0+5*ts} {vcm-vd/2} {t0+5*ts+e} {vcm} {t0+5*ts+tov} {vcm} {t0+5*ts+tov+e} {vcm-vd/2}
+ {t0+6*ts} {vcm-vd/2} {t0+6*ts+e} {vdd} {t0+6*ts+tov} {vdd} {t0+6*ts+tov+e} {vcm-vd/2}
+ {t0+7*ts} {vcm-vd/2} {t0+7*ts+e} 0 {t0+7*ts+tov} 0 {t0+7*ts+tov+e} {vcm-vd/2})
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
* code 32 (bit 5 alone), cal low
Vb5 b5s 0 {vdd}
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Vcal cals 0 0

.save v(hp) v(hn)
.control
set num_threads=1
echo "simulated: overload bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), inputs to vdd, to 0 V, to +0.4 V and -0.4 V differential, then one input at a rail and the other at vcm, 20 us each, then +10 mV, code 32"
echo "cases: vdd gnd pos neg inp_vdd inp_gnd inn_vdd inn_gnd (one input at a rail, the other at vcm), each overload 20 us"
let nc = 8
let tend = 60u + nc*tsc + 1u
tran 20n $&tend
* the reference: the third ordinary period's held sample
meas tran vpref find v(hp) at=60.4u
meas tran vnref find v(hn) at=60.4u
let referr = 0
let trecs = vector(nc)
let resids = vector(nc)
let c = 0
while c lt nc
  let tf = 60u + c*tsc + tovc + 60u + 0.4u
  meas tran vpf find v(hp) at=$&tf
  meas tran vnf find v(hn) at=$&tf
  let badp = 0
  let badn = 0
  let k = 1
  while k le 3
    let tk = 60u + c*tsc + tovc + k*20u + 0.4u
    meas tran vpk find v(hp) at=$&tk
    meas tran vnk find v(hn) at=$&tk
    if abs(vpk - vpf) gt 1e-3
      let badp = k
    end
    if abs(vnk - vnf) gt 1e-3
      let badn = k
    end
    if k eq 1
      let rp = abs(vpk - vpf)
      let rn = abs(vnk - vnf)
      let resids[c] = 0.5*(rp + rn + abs(rp - rn))*1000
    end
    let k = k + 1
  end
  let bad = 0.5*(badp + badn + abs(badp - badn))
  let trecs[c] = ((bad + 1)*20u - 0.6u)*1e6
  let ep = abs(vpf - vpref)
  let en = abs(vnf - vnref)
  let referr = 0.5*(referr + ep + abs(referr - ep))
  let referr = 0.5*(referr + en + abs(referr - en))
  let c = c + 1
end
let ref_err_mv = referr*1000
let vo_ref_v = vpref - vnref
print vo_ref_v ref_err_mv
if referr gt 2e-3
  echo "error: an output after an overload is not the reference +10 mV output (stuck or still moving): no recovery figure"
else
  let t_recover_vdd_us = trecs[0]
  let t_recover_gnd_us = trecs[1]
  let t_recover_pos_us = trecs[2]
  let t_recover_neg_us = trecs[3]
  let t_recover_inp_vdd_us = trecs[4]
  let t_recover_inp_gnd_us = trecs[5]
  let t_recover_inn_vdd_us = trecs[6]
  let t_recover_inn_gnd_us = trecs[7]
  let resid_vdd_mv = resids[0]
  let resid_gnd_mv = resids[1]
  let resid_pos_mv = resids[2]
  let resid_neg_mv = resids[3]
  let resid_inp_vdd_mv = resids[4]
  let resid_inp_gnd_mv = resids[5]
  let resid_inn_vdd_mv = resids[6]
  let resid_inn_gnd_mv = resids[7]
  let t_recover_us = vecmax(trecs)
  let resid_mv = vecmax(resids)
  print t_recover_vdd_us t_recover_gnd_us t_recover_pos_us t_recover_neg_us t_recover_inp_vdd_us t_recover_inp_gnd_us t_recover_inn_vdd_us t_recover_inn_gnd_us
  print resid_vdd_mv resid_gnd_mv resid_pos_mv resid_neg_mv resid_inp_vdd_mv resid_inp_gnd_mv resid_inn_vdd_mv resid_inn_gnd_mv
  print t_recover_us resid_mv
end
.endc
.end
