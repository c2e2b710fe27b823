* comparator_vos bench: the input offset of one mismatch sample of the comparator, found by a binary
* search on the differential input. Each trial is a fresh transient (alterparam, reset): the inputs
* held at vcm +- vd/2, one strobe (rises at 20 ns, 1 ns edges), q read 180 ns later; q = 1 means
* vd is above the offset. The two ends, -8 and +8 mV (8 times the architecture's 1 mV sigma), are
* tried first and must decide their own way; then 10 halvings leave the offset within 16 uV (its
* step, 2% of the 1 mV sigma budget, adds 4.5 uV rms).
* The drive and loads are the comparator bench's (benches/blocks/comparator.sp): each input 0.4 pF
* with 380 kOhm to its level, as the stage's output holds it in the gap; q into the logic's input,
* 20 fF of wire on each output. A run is one sample (signoff --samples N draws N; the mismatch holds
* through alterparam and reset).
* Start: the pair's gates (x1.gp, x1.gn) float between strobes, held equal by M35/M36, and in the
* stage they are left at vcm: the switches open after phase 1's reset has taken the outputs, and
* the gates with them, back to vcm (review R21). Each trial's operating point therefore holds them
* at vcm (.ic, released at t = 0); without it they start where the off switches' leakage and
* gmin leave them (0.899 V against vcm = 0.9 V at tt, sample 1).
* Figures:
*   vos_mv            the offset: the differential input (inp - inn) at which q changes, in mV
*   search_failures   ends that decided the wrong way (offset beyond +-8 mV), 0 expected; with any,
*                     no vos_mv is printed
*   undecided         trials whose q was between 10% and 90% of vdd when read (0 expected)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vd = 0
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 20n 0 21n {vdd})
Cwc clk 0 20f
Vip ips 0 {vcm + vd/2}
Vin ins 0 {vcm - vd/2}
Rinp ips inp 380k
Rinn ins inn 380k
Cinp inp 0 0.4p
Cinn inn 0 0.4p
X1 inp inn clk q qb vdd 0 comparator
Xl q ql vdd 0 inv
Cwq q 0 20f
Cwqb qb 0 20f
.ic v(q)=0 v(qb)={vdd} v(x1.gp)={vcm} v(x1.gn)={vcm}
* as the comparator bench: microvolts on the pair's drains need tight tolerances
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.save v(q)
.control
set num_threads=1
let vs = vsup
* made before the first analysis, in the constant plot, so that every trial's plot sees them:
* s[0] low end, s[1] high end, s[2] search failures, s[3] undecided trials, s[4] trial input,
* s[5] the last decision (1, 0, or -1 when not measured)
let s = vector(6)
let s[0] = -8m
let s[1] = 8m
let s[2] = 0
let s[3] = 0
let k = 0
* trials 0 and 1: the ends; trials 2 to 11: halvings
while k lt 12
  if k eq 0
    let s[4] = s[0]
  end
  if k eq 1
    let s[4] = s[1]
  end
  if k gt 1
    let s[4] = 0.5*(s[0] + s[1])
  end
  let vtry = s[4]
  alterparam vd = $&vtry
  reset
  tran 0.5n 200n
  let qv = -1
  meas tran qv find v(q) at=200n
  let hi = qv gt 0.9*vs
  let lo = (qv gt -0.5) * (qv lt 0.1*vs)
  let s[3] = s[3] + (1 - hi - lo)
  let s[5] = hi - (qv lt -0.5)
  if k eq 0
    let s[2] = s[2] + hi
  end
  if k eq 1
    let s[2] = s[2] + (1 - hi)
  end
  if k gt 1
    if hi
      let s[1] = s[4]
    else
      let s[0] = s[4]
    end
  end
  let k = k + 1
end
let search_failures = s[2]
let undecided = s[3]
echo "simulated: comparator_vos bench, cell comparator (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), 12 one-strobe trials, the pair's gates started at vcm"
echo "search_failures = $&search_failures"
echo "undecided = $&undecided"
if search_failures gt 0
  echo "ERROR: the offset lies beyond the search's +-8 mV; no vos_mv"
  quit 1
end
let vos_mv = 0.5*(s[0] + s[1])/1m
let res_uv = (s[1] - s[0])/1u
echo "search_step_uv = $&res_uv"
echo "vos_mv = $&vos_mv"
.endc
.end
