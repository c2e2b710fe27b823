* tgate bench: the stage's switch alone: on resistance over vcm +- 0.3 V, off leakage with 0.3 V
* across, charge injected by the opening edge into a 1 pF held node.
* Figures:
*   ron_max_kohm, ron_vcm_kohm, ron_min_kohm   on resistance (en = vdd, enb = 0), 1 mV across, its
*                  level swept from vcm - 0.3 V to vcm + 0.3 V in 10 mV steps (the Cs bottom plates
*                  carry the input, vcm +- 25 mV, and the outputs swing vcm +- 0.25 V)
*   leak_pa        off leakage (en = 0, enb = vdd), the largest current drawn from either end of
*                  three switches: one end at vcm + 0.15 V and the other at vcm - 0.15 V, and one
*                  end at vcm with the other 0.3 V above or below
*   leak_centred_pa  the first of the three alone
*   qinj_fc        the step that the opening edge leaves on 1 pF (b), a driven from vcm through
*                  1 kOhm (the vcm source), en and enb through 100 Ohm with 5 ns edges
* A sweep of the wrong length, or a level not read back, prints no figure and exits 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}
.csparam vcmv = {vcm}
* gmin lowered so that it does not mask the devices' leakage
.option gmin=1e-15
Vdd vdd 0 {vdd}

* DUT 1: on resistance. a from a swept source, b held 1 mV below a by Vd; I(Vd) is the switch current.
Va a1 0 {vcm}
Vd a1 b1 1m
X1 a1 b1 vdd 0 vdd 0 tgate

* DUT 2, 4, 5: off leakage, each end from its own source
Va2 a2 0 {vcm+0.15}
Vb2 b2 0 {vcm-0.15}
X2 a2 b2 0 vdd vdd 0 tgate
Va4 a4 0 {vcm+0.3}
Vb4 b4 0 {vcm}
X4 a4 b4 0 vdd vdd 0 tgate
Va5 a5 0 {vcm-0.3}
Vb5 b5 0 {vcm}
X5 a5 b5 0 vdd vdd 0 tgate

* DUT 3: charge injection. The switch opens at 1 us.
Vs3 s3 0 {vcm}
R3 s3 a3 1k
X3 a3 b3 en3 enb3 vdd 0 tgate
C3 b3 0 1p
Ven en3s 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
Venb enb3s 0 PWL(0 0 1u 0 1.005u {vdd})
Ren en3s en3 100
Renb enb3s enb3 100

* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.control
set num_threads=1
let vs = vsup
let vc = vcmv
* --- on resistance, DC sweep of the switch's level from vcm - 0.3 V to vcm + 0.3 V
let lo = vc - 0.3
let hi = vc + 0.3
dc Va $&lo $&hi 0.01
let tc = @rtemp[temp]
echo "simulated: tgate bench, cell tgate (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), vdd = $&vs V, vcm = $&vc V, temp = $&tc C"
let ronk = 1m/abs(i(Vd))/1k
let npts = length(ronk)
let ends_ok = (abs(v(a1)[0] - lo) lt 1m) * (abs(v(a1)[npts-1] - hi) lt 1m)
if npts ne 61 or ends_ok ne 1
  echo "ERROR: the Ron sweep has $&npts points or the wrong ends (61 from vcm - 0.3 to vcm + 0.3 V expected); no figures"
  quit 1
end
let ron_max_kohm = vecmax(ronk)
let ron_min_kohm = vecmin(ronk)
let ron_vcm_kohm = ronk[30]
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_vcm_kohm = $&ron_vcm_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
* --- off leakage: operating point, current drawn from either end
op
let ok = (abs(v(a2) - v(b2) - 0.3) lt 1m) * (abs(v(a4) - v(b4) - 0.3) lt 1m) * (abs(v(b5) - v(a5) - 0.3) lt 1m)
if ok ne 1
  echo "ERROR: the leakage operating point's levels are not this circuit's; no leakage figure"
  quit 1
end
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
let vb_before = -1
let vb_after = -1
meas tran vb_before find v(b3) at=0.95u
meas tran vb_after find v(b3) at=1.9u
if vb_before le 0 or vb_after le 0
  echo "ERROR: the charge-injection levels were not measured"
  quit 1
end
let qinj_fc = (vb_after - vb_before)*1p/1f
echo "qinj_fc = $&qinj_fc"
.endc
.end
