* gain bench: the whole stage clocked at 50 kHz, code forced by the bench (32, then 0 and 63)
* Figures: gain_vv (outp - outn per volt of inp - inn, +-25 mV, code 32, at the end of phase 2)
* and trim_range_mv (the DAC's input-referred reach on its weaker side, from code 32 to 0 or 63).
* Sequence, two clock periods a state, each read at the end of the second phase 2:
*   A: +25 mV, code 32 | B: -25 mV, code 32 | C: 0 V, code 32 | D: 0 V, code 0 | E: 0 V, code 63
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vdd=1.8 vcm=0.9
.param vd=0.025

Vdd vdd 0 {vdd}
* vcm reference through 1 kOhm, inputs through 10 kOhm, bias current 1 uA, clock through 100 Ohm
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcm 1k
Vip ipsrc 0 PWL(0 {vcm+vd/2} 40.5u {vcm+vd/2} 41u {vcm-vd/2} 80.5u {vcm-vd/2} 81u {vcm})
Vin insrc 0 PWL(0 {vcm-vd/2} 40.5u {vcm-vd/2} 41u {vcm+vd/2} 80.5u {vcm+vd/2} 81u {vcm})
Rip ipsrc inp 10k
Rin insrc inn 10k
Ib vdd ibias 1u
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
Rclk clksrc clk 100
* code: bit 5 high for 32, all low for 0, all high for 63; each through two inverters (real edges)
Vb5 b5s 0 PWL(0 {vdd} 120.5u {vdd} 120.51u 0 160.5u 0 160.51u {vdd})
Vb0 b0s 0 PWL(0 0 160.5u 0 160.51u {vdd})
Vcal cals 0 0
Xi5a b5s b5x vdd 0 inv
Xi5b b5x b5 vdd 0 inv
Xi4a b0s b4x vdd 0 inv
Xi4b b4x b4 vdd 0 inv
Xi3a b0s b3x vdd 0 inv
Xi3b b3x b3 vdd 0 inv
Xi2a b0s b2x vdd 0 inv
Xi2b b2x b2 vdd 0 inv
Xi1a b0s b1x vdd 0 inv
Xi1b b1x b1 vdd 0 inv
Xi0a b0s b0x vdd 0 inv
Xi0b b0x b0 vdd 0 inv
Xica cals calx vdd 0 inv
Xicb calx cal vdd 0 inv
Xdut vdd 0 inp inn outp outn vcm ibias clk cal b5 b4 b3 b2 b1 b0 cmp lclk risvma
* next stage's samplers: 1 pF kit MIM on each output
XCLp outp vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
XCLn outn vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

.save v(outp) v(outn) v(cmp) i(Vdd)
.control
set num_threads=1
echo "simulated: gain bench, whole stage risvma (transistors, schematic netlists), code forced 32/0/63"
tran 20n 200u
let vo = v(outp) - v(outn)
meas tran va find vo at=39.9u
meas tran vb find vo at=79.9u
meas tran vc find vo at=119.9u
meas tran vdd0 find vo at=159.9u
meas tran ve find vo at=199.9u
let gain_vv = (va - vb)/(2*vd)
let r0 = abs(vdd0 - vc)/gain_vv*1000
let r63 = abs(ve - vc)/gain_vv*1000
let trim_range_mv = r0 < r63 ? r0 : r63
let vout_plus_v = va
let vout_code0_mv = (vdd0 - vc)*1000
let vout_code63_mv = (ve - vc)*1000
print gain_vv trim_range_mv vout_plus_v vout_code0_mv vout_code63_mv
.endc
.end
