* settle bench: the 1 V differential output step (review R9, R12). The stage is clocked at 50 kHz
* with -25 mV differential input for two periods; the clock then stops low in the third period's
* phase 2 (from 50 us), where the output settles at about -0.5 V. At 60 us (10 us into the held
* phase 2, the length of an ordinary phase 2) the input steps to +25 mV through the 10 kOhm
* sources with 5 ns edges, and the output swings to about +0.5 V. The hold lasts 20 us after the
* step. Code 32, cal low.
* The next stage's sampler (stage.inc) tracks through the held phase 2d: vo is its sample hp - hn.
* Figures: t_settle_us, from the step until vo = hp - hn stays within 1 mV of its final value
* (its value at the end of the hold); start_level_v, vo just before the step; step_v, the step's
* size; drift_mv, how far the held output moves over the last 2 us of the hold (leakage, R12).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.025 tstep=60u tend=80u
.csparam tstepc={tstep}
.csparam tendc={tend}

.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm-vd/2} {tstep} {vcm-vd/2} {tstep+5n} {vcm+vd/2})
Vin insrc 0 PWL(0 {vcm+vd/2} {tstep} {vcm+vd/2} {tstep+5n} {vcm-vd/2})
* phase 1 / phase 2 for two periods, phase 1 of the third, then held low (phase 2) from 50 us
Vclk clksrc 0 PWL(0 {vdd} 10u {vdd} 10.005u 0 20u 0 20.005u {vdd} 30u {vdd} 30.005u 0
+ 40u 0 40.005u {vdd} 50u {vdd} 50.005u 0)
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
echo "simulated: settle bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), code 32, phase 2 held, input stepped -25 mV to +25 mV"
tran 20n $&tendc
let vo = v(hp) - v(hn)
let t0 = tstepc - 1n
let t1 = tendc - 2u
let t2 = tendc - 1n
meas tran vstart find vo at=$&t0
meas tran vhold find vo at=$&t1
meas tran vfinal find vo at=$&t2
let err = abs(vo - vfinal)
* the last time after the step that vo is 1 mV or more from its final value
meas tran tlast when err=1m fall=last from=$&tstepc
let t_settle_us = (tlast - tstepc)*1e6
let start_level_v = vstart
let step_v = vfinal - vstart
let drift_mv = abs(vfinal - vhold)*1000
print t_settle_us start_level_v step_v drift_mv
.endc
.end
