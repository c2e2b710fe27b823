* tgate bench: on resistance over vcm +- 0.3 V, off leakage with 0.3 V across,
* charge injected per edge into a 1 pF held node. The corner is the three lines below
* the title (.lib corner, supply, temperature); tt 1.8 V 27 C as committed.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup = 1.8
.temp 27
.include build/xschem/tgate.spice

.option gmin=1e-15
.param vcm = {vsup/2}
Vdd vdd 0 {vsup}
Vss vss 0 0

* DUT 1: on resistance. a from an ideal sweep, b held 1 mV below a by Vd; I(Vd) is the switch current.
Va a1 0 {vcm}
Vd a1 b1 1m
X1 a1 b1 vdd vss vdd vss tgate

* DUT 2: off leakage (gmin lowered so that it does not mask the devices' leakage). en = 0, enb = vdd; a and b at vcm +- 0.15 V (0.3 V across), each from its own source.
Va2 a2 0 {vcm+0.15}
Vb2 b2 0 {vcm-0.15}
X2 a2 b2 vss vdd vdd vss tgate
* and one end at vcm with the other 0.3 V above (DUT 4) or below (DUT 5)
Va4 a4 0 {vcm+0.3}
Vb4 b4 0 {vcm}
X4 a4 b4 vss vdd vdd vss tgate
Va5 a5 0 {vcm-0.3}
Vb5 b5 0 {vcm}
X5 a5 b5 vss vdd vdd vss tgate

* DUT 3: charge injection. a to vcm through 1 kOhm (the vcm source impedance), b holds 1 pF.
* en/enb come through 100 Ohm with 5 ns edges, switch opens at 1 us.
Vs3 s3 0 {vcm}
R3 s3 a3 1k
X3 a3 b3 en3 enb3 vdd vss tgate
C3 b3 0 1p
Ven en3s 0 PWL(0 {vsup} 1u {vsup} 1.005u 0)
Venb enb3s 0 PWL(0 0 1u 0 1.005u {vsup})
Ren en3s en3 100
Renb enb3s enb3 100

* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.csparam vsup = {vsup}
.control
set num_threads=1
let vs = vsup
* --- on resistance, DC sweep of the switch's level from vcm-0.3 to vcm+0.3
let lo = vs/2 - 0.3
let hi = vs/2 + 0.3
dc Va $&lo $&hi 0.01
let tc = @rtemp[temp]
echo "bench tgate: cell tgate, models tt (the .lib line), vsup = $&vs V, temp = $&tc C"
let ronk = 1m/abs(i(Vd))/1k
let npts = length(ronk)
if npts = 61
  let ron_max_kohm = vecmax(ronk)
  let ron_min_kohm = vecmin(ronk)
  let ron_vcm_kohm = ronk[30]
else
  echo "ERROR: Ron sweep has $&npts points, expected 61"
  let ron_max_kohm = 1e9
  let ron_min_kohm = 1e9
  let ron_vcm_kohm = 1e9
end
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_vcm_kohm = $&ron_vcm_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
* --- off leakage: operating point of DUT 2, current drawn from either end
op
let lk = vector(6)
let lk[0] = abs(i(Va2))/1p
let lk[1] = abs(i(Vb2))/1p
let lk[2] = abs(i(Va4))/1p
let lk[3] = abs(i(Vb4))/1p
let lk[4] = abs(i(Va5))/1p
let lk[5] = abs(i(Vb5))/1p
let leak_pa = vecmax(lk)
let leak_centred_pa = vecmax(lk[0,1])
echo "leak_centred_pa = $&leak_centred_pa"
echo "leak_pa = $&leak_pa"
* --- charge injection: transient of DUT 3, charge left on 1 pF by the opening edge
tran 0.2n 2u
meas tran vb_before find v(b3) at=0.95u
meas tran vb_after find v(b3) at=1.9u
let qinj_fc = 1e9
if vb_before > 0
  if vb_after > 0
    let qinj_fc = (vb_after - vb_before)*1p/1f
  end
end
echo "qinj_fc = $&qinj_fc"
.endc
.end
