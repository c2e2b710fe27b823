* gain bench: the whole stage clocked at 50 kHz, code forced by the bench (32, then 0 and 63)
* Figures: gain_vv (outp - outn per volt of inp - inn, +-25 mV, code 32, at the end of phase 2)
* and trim_range_mv (the DAC's input-referred reach on its weaker side, from code 32 to 0 or 63).
* Read from the next stage's samplers (stage.inc): hp - hn, held, 0.4 us after the second phase 2
* of each state ends (review R14). Also printed: vocm_mv, the output common mode less vcm at the
* end of the first state's phase 2 (outputs themselves).
* Sequence, two clock periods a state:
*   A: +25 mV, code 32 | B: -25 mV, code 32 | C: 0 V, code 32 | D: 0 V, code 0 | E: 0 V, code 63
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.025
.csparam vdc={vd}

.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm+vd/2} 40.5u {vcm+vd/2} 41u {vcm-vd/2} 80.5u {vcm-vd/2} 81u {vcm})
Vin insrc 0 PWL(0 {vcm-vd/2} 40.5u {vcm-vd/2} 41u {vcm+vd/2} 80.5u {vcm+vd/2} 81u {vcm})
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
* code 32 (bit 5 alone), then 0, then 63; cal low
Vb5 b5s 0 PWL(0 {vdd} 120.5u {vdd} 120.51u 0 160.5u 0 160.51u {vdd})
Vb0 b0s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vb1 b1s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vb2 b2s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vb3 b3s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vb4 b4s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vcal cals 0 0

.save v(outp) v(outn) v(hp) v(hn) v(vcm)
.control
set num_threads=1
echo "simulated: gain bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), code forced 32/0/63"
tran 20n 201u
let vo = v(hp) - v(hn)
meas tran va find vo at=40.4u
meas tran vb find vo at=80.4u
meas tran vc find vo at=120.4u
meas tran vdd0 find vo at=160.4u
meas tran ve find vo at=200.4u
let vcmo = 0.5*(v(outp) + v(outn)) - v(vcm)
meas tran vocm find vcmo at=39.9u
let gain_vv = (va - vb)/(2*vdc)
let r0 = abs(vdd0 - vc)/gain_vv*1000
let r63 = abs(ve - vc)/gain_vv*1000
let trim_range_mv = 0.5*(r0 + r63 - abs(r0 - r63))
let vout_plus_v = va
let vout_code0_mv = (vdd0 - vc)*1000
let vout_code63_mv = (ve - vc)*1000
let vocm_mv = vocm*1000
print gain_vv trim_range_mv vocm_mv vout_plus_v vout_code0_mv vout_code63_mv
.endc
.end
