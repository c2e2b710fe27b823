* startup bench: power-up of the whole stage (review R4). The supply ramps 0 -> vdd in 10 us; the
* vcm reference, the 1 uA bench bias current, the clock's high level and the inputs ramp with it
* (vcm and the bias current by PWL, set in .control since stage.inc holds them as DC sources).
* The clock runs at 50 kHz from t = 0 (phase 1 first). Input +10 mV differential about vcm,
* code 32, cal low. Seven periods: phase 2 ends at 20, 40, ... 140 us.
* Each output is judged alone, as the next stage's sampler holds it (hp, hn, read 0.5 us after each
* phase 2 ends): its value at every period against its value at the last one. t_valid_outp_us and t_valid_outn_us: the first phase-2 end from which
* on every later one is within 1 mV of that final value, less the ramp's end (10 us);
* t_valid_us is the later of the two. With seven periods the window reaches 130.5 us.
* final_err_pct (review R16): the last held hp - hn against 20 times the applied input, in % of
* 20 vin, as a magnitude; a stage stuck or latched at a wrong level fails it.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.010 tramp=10u
.csparam vcmc={vcm}
.csparam vdc={vd}
.csparam trampc={tramp}

.include stage.inc
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* clock and inputs follow the supply ramp (bench sources)
Vclku clku 0 PULSE(1 0 10u 5n 5n 10u 20u)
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

.save v(hp) v(hn) v(vcmsrc) v(ibias) i(Vdd)
.control
set num_threads=1
echo "simulated: startup bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), supply ramp 0 to vdd in 10 us, clock running, +10 mV, code 32"
* vcm and the bias current ramp with the supply
alter @vcm[pwl] = [ 0 0 $&trampc $&vcmc ]
alter @ib[pwl] = [ 0 0 $&trampc 1u ]
tran 20n 141u
* the ramps must have taken effect: vcm at half the ramp is half its value
let th = trampc/2
meas tran vcm_half find v(vcmsrc) at=$&th
let np = 7
let tlastpe = np*20u + 0.5u
meas tran vpf find v(hp) at=$&tlastpe
meas tran vnf find v(hn) at=$&tlastpe
let badp = 0
let badn = 0
let k = 1
while k le np
  let tk = k*20u + 0.5u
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
if abs(vcm_half - vcmc/2) gt 0.02
  echo "error: the vcm ramp did not take effect (vcm at half the ramp: $&vcm_half V)"
else
  let t_valid_outp_us = ((badp + 1)*20u + 0.5u - trampc)*1e6
  let t_valid_outn_us = ((badn + 1)*20u + 0.5u - trampc)*1e6
  let t_valid_us = 0.5*(t_valid_outp_us + t_valid_outn_us + abs(t_valid_outp_us - t_valid_outn_us))
  let outp_final_v = vpf
  let outn_final_v = vnf
  let vo_final_v = vpf - vnf
  let final_err_pct = abs(vo_final_v/(20*vdc) - 1)*100
  print t_valid_us t_valid_outp_us t_valid_outn_us outp_final_v outn_final_v vo_final_v final_err_pct
end
.endc
.end
