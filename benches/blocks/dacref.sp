* dacref bench: the trim DAC's unit current as the bias cell sets it from the 1 uA bench current.
* The bias cell feeds the DAC's idac pin; the DAC sits at code 0 (every unit to trimn), with trimp
* and trimn held at 0.45 V. Prints the current at trimn and trimp, the unit current (code 0 steers
* 63 units plus the parked whole rounding unit's half, 63.5 Iu, to trimn and the other half to
* trimp: Iu = (I(trimn) + I(trimp)) / 64) and the supply current of bias and DAC together.
* Run from the project's root after `make netlists`: ngspice -b benches/blocks/dacref.sp
* The corner is the three lines below the title; tt 1.8 V 27 C as committed; ss is 1.62 V 0 C,
* ff 1.98 V 70 C.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup = 1.8
.temp 27
.include build/xschem/bias.spice
.include build/xschem/trimdac.spice

Vdd vdd 0 {vsup}
Vss vss 0 0
Ib vdd ib 1u
Xb ib itn itp vcn vcp vbn idb vdd vss bias
Vm idac idb 0
X0 0 0 0 0 0 0 0 idac trimp trimn vdd vss trimdac
Vtp trimp 0 0.45
Vtn trimn 0 0.45

.control
set num_threads=1
op
let i_trimn_na = i(vtn)*1e9
let i_trimp_na = i(vtp)*1e9
let i_ref_na = i(vm)*1e9
let iu_na = (i(vtn) + i(vtp))/65*1e9
let idd_ua = -i(vdd)*1e6
print i_trimn_na i_trimp_na i_ref_na iu_na idd_ua
.endc
.end
