* overload bench: electrode-off recovery (review R5). After three ordinary periods at +10 mV
* differential about vcm (0 to 60 us, the reference), four overloads in sequence, each 100 us
* long, each followed by 60 us at +10 mV (all through the 10 kOhm sources, 5 ns edges): (vdd) both
* inputs to vdd, (gnd) both inputs to 0 V, (pos) +0.4 V differential about vcm, (neg) -0.4 V
* differential. Case i occupies 60 + 160*i us to 60 + 160*(i+1) us; its overload runs from 1 us to
* 101 us into that slot, 1 us into a phase 1. Clocked at 50 kHz throughout, code 32, cal low.
* Each output is judged alone, as the next stage's sampler holds it (hp, hn, 0.4 us after each
* phase 2 ends; 19.4, 39.4 and 59.4 us after the overload ends), against its value at the last one:
* t_recover_<case>_us is the time from the overload's end to the first phase-2 end from which on
* both outputs stay within 1 mV of those final values. t_recover_us is the worst case.
* A stuck stage would look settled, so each case's final values must also match the reference
* (the third ordinary period's held sample) within 2 mV on each output, or no figure is printed;
* ref_err_mv is the largest such difference.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.010 vov=0.4 e=5n

.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm+vd/2} 61u {vcm+vd/2} {61u+e} {vdd} 161u {vdd} {161u+e} {vcm+vd/2}
+ 221u {vcm+vd/2} {221u+e} 0 321u 0 {321u+e} {vcm+vd/2}
+ 381u {vcm+vd/2} {381u+e} {vcm+vov/2} 481u {vcm+vov/2} {481u+e} {vcm+vd/2}
+ 541u {vcm+vd/2} {541u+e} {vcm-vov/2} 641u {vcm-vov/2} {641u+e} {vcm+vd/2})
Vin insrc 0 PWL(0 {vcm-vd/2} 61u {vcm-vd/2} {61u+e} {vdd} 161u {vdd} {161u+e} {vcm-vd/2}
+ 221u {vcm-vd/2} {221u+e} 0 321u 0 {321u+e} {vcm-vd/2}
+ 381u {vcm-vd/2} {381u+e} {vcm-vov/2} 481u {vcm-vov/2} {481u+e} {vcm-vd/2}
+ 541u {vcm-vd/2} {541u+e} {vcm+vov/2} 641u {vcm+vov/2} {641u+e} {vcm-vd/2})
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
echo "simulated: overload bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), inputs to vdd, to 0 V, to +0.4 V and -0.4 V differential for 100 us each, then +10 mV, code 32"
tran 20n 701u
* the reference: the third ordinary period's held sample
meas tran vpref find v(hp) at=60.4u
meas tran vnref find v(hn) at=60.4u
let referr = 0
let worst = 0
let c = 0
while c lt 4
  let tf = 60u + c*160u + 160u + 0.4u
  meas tran vpf find v(hp) at=$&tf
  meas tran vnf find v(hn) at=$&tf
  let badp = 0
  let badn = 0
  let k = 1
  while k le 3
    let tk = 60u + c*160u + 100u + k*20u + 0.4u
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
  let bad = 0.5*(badp + badn + abs(badp - badn))
  let trec = ((bad + 1)*20u - 0.6u)*1e6
  let worst = 0.5*(worst + trec + abs(worst - trec))
  let ep = abs(vpf - vpref)
  let en = abs(vnf - vnref)
  let referr = 0.5*(referr + ep + abs(referr - ep))
  let referr = 0.5*(referr + en + abs(referr - en))
  if c eq 0
    let t_recover_vdd_us = trec
  end
  if c eq 1
    let t_recover_gnd_us = trec
  end
  if c eq 2
    let t_recover_pos_us = trec
  end
  if c eq 3
    let t_recover_neg_us = trec
  end
  let c = c + 1
end
let ref_err_mv = referr*1000
let vo_ref_v = vpref - vnref
print vo_ref_v ref_err_mv
if referr gt 2e-3
  echo "error: an output after an overload is not the reference +10 mV output (stuck or still moving): no recovery figure"
else
  let t_recover_us = worst
  print t_recover_vdd_us t_recover_gnd_us t_recover_pos_us t_recover_neg_us t_recover_us
end
.endc
.end
