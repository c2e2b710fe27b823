* idd bench: supply current of the whole stage in the state after trim (code 32, cal low), input 0,
* clocked at 50 kHz. Figure: idd_ua, the average current out of the Vdd source over two whole clock
* periods (20 us to 60 us) after one period of warm-up. Vdd also feeds the 1 uA bench bias current
* (stage.inc's Ib), which the figure includes. Also printed: icm_ua, the average current out of the
* vcm reference over the same periods (not part of the supply current).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice

.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 {vcm}
Vin insrc 0 {vcm}
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
* code 32 (bit 5 alone), cal low
Vb5 b5s 0 {vdd}
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Vcal cals 0 0

.save v(hp) v(hn) i(Vdd) i(Vcm)
* gear integration: the supply current rang +-17 uA at each 20 ns clock edge under the default
* trapezoidal rule (review, minor list); the average moves by about 0.005 uA
.option method=gear
.control
set num_threads=1
echo "simulated: idd bench, whole stage risvma (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), code 32, cal low, input 0"
tran 20n 60u
meas tran iavg avg i(Vdd) from=20u to=60u
meas tran icmavg avg i(Vcm) from=20u to=60u
let idd_ua = -iavg*1e6
let icm_ua = -icmavg*1e6
print idd_ua icm_ua
.endc
.end
