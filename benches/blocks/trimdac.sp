* trimdac bench: transfer of the 6-bit trim DAC over all 64 codes at cal = 0 and cal = 1.
* idac is fed by an ideal bench sink of 16 Iu; trimp and trimn are held at 0.45 V (the VMA's
* current-amplifier inputs sit at 0.3 to 0.6 V) by bench sources whose currents are measured.
* Figures: the unit current iu_na; the differential current at codes 0, 32 and 63; the worst DNL and
* INL (dnl_max_lsb, inl_max_lsb; endpoint LSB = 2 Iu) and the DNL at the middle carry (31 to 32);
* the cal step (cal_step_lsb at code 32, -0.5 LSB by design: the rounding cell, review R3, and its
* least and largest over the codes); the supply current with the reference (idd_na, the largest
* over the codes); the output's change from a 0.3 V to a 0.6 V trimp/trimn level (out_level_pct).
* The bench's reference (16 x 8.5 nA) is ideal: benches/blocks/dacref.sp gives the unit that the
* bias cell sets. Under --samples the DNL and INL carry the units' mismatch.
* Every operating point is checked by reading its bit levels back; with any check failed the bench
* prints no figures and exits 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}

* Iu = 8.5 nA: I_ref = 136 nA; 81 Iu from vdd = 0.69 uA (the DAC's budget is 0.7 uA).
.param iu = 8.5n
Vdd vdd 0 {vdd}
Iref idac 0 {16*iu}

* bits: ideal bench levels (the cell makes its own complements); code and cal set by alter
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vcal cal 0 0
Vtp trimp 0 0.45
Vtn trimn 0 0.45
X1 b5 b4 b3 b2 b1 b0 cal idac trimp trimn vdd 0 trimdac

.option gmin=1e-15
.csparam iu = {iu}
.control
set num_threads=1
let vs = vsup
let iub = iu
echo "simulated: trimdac bench, cell trimdac (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), 128 operating points, vdd = $&vs V, bench Iu = $&iub A"
* each operating point is checked by reading back the bit levels it was solved with: a failed
* op leaves the previous plot in place, whose levels belong to another code
* every vector that outlives an operating point is made here, before the first op: one made
* after an op lives in that op's plot and is out of sight after the next
let dp = vector(128)
let ilo = 0
let ihi = 0
let vsd_msb_lo_v = 0
let vsd_msb_hi_v = 0
let vsg_unit_v = 0
let idd = vector(128)
let good = 0
let kc = 0
while kc < 2
  let calv = kc*vs
  alter Vcal dc = calv
  let c = 0
  while c < 64
    let v5 = floor(c/32)
    let v4 = floor(c/16) - 2*floor(c/32)
    let v3 = floor(c/8) - 2*floor(c/16)
    let v2 = floor(c/4) - 2*floor(c/8)
    let v1 = floor(c/2) - 2*floor(c/4)
    let v0 = c - 2*floor(c/2)
    let l5 = v5*vs
    let l4 = v4*vs
    let l3 = v3*vs
    let l2 = v2*vs
    let l1 = v1*vs
    let l0 = v0*vs
    alter Vb5 dc = l5
    alter Vb4 dc = l4
    alter Vb3 dc = l3
    alter Vb2 dc = l2
    alter Vb1 dc = l1
    alter Vb0 dc = l0
    op
    let rb = 32*(v(b5) gt vs/2) + 16*(v(b4) gt vs/2) + 8*(v(b3) gt vs/2) + 4*(v(b2) gt vs/2) + 2*(v(b1) gt vs/2) + (v(b0) gt vs/2) + 64*(v(cal) gt vs/2)
    let good = good + (rb eq (c + 64*kc))
    let ix = c + 64*kc
    let dp[ix] = i(Vtp) - i(Vtn)
    let idd[ix] = -i(Vdd)
    let c = c + 1
  end
  let kc = kc + 1
end
* output level: code 63 (every cell on trimp) at cal = 0, trimp and trimn at 0.3 V, then 0.6 V
alter Vcal dc = 0
alter Vtp dc = 0.3
alter Vtn dc = 0.3
op
let rl = 32*(v(b5) gt vs/2) + 16*(v(b4) gt vs/2) + 8*(v(b3) gt vs/2) + 4*(v(b2) gt vs/2) + 2*(v(b1) gt vs/2) + (v(b0) gt vs/2) + 64*(v(cal) gt vs/2)
let good = good + (rl eq 63) + (abs(v(trimp) - 0.3) lt 1m)
let ilo = i(Vtp)
let vsd_msb_lo_v = v(vdd) - v(X1.d5)
alter Vtp dc = 0.6
alter Vtn dc = 0.6
op
let good = good + (abs(v(trimp) - 0.6) lt 1m)
let ihi = i(Vtp)
let vsd_msb_hi_v = v(vdd) - v(X1.d5)
let vsg_unit_v = v(vdd) - v(idac)

* 128 code points plus three level checks; a line that could not be evaluated adds nothing
echo "operating-point checks passed: $&good of 131"
if good ne 131
  echo "trimdac: only $&good of 131 operating-point checks passed; no figures"
  quit 1
end
let d0 = dp[0]
let d32 = dp[32]
let d63 = dp[63]
let lsb = (d63 - d0)/63
let iu_na = lsb/2*1e9
let idiff0_na = d0*1e9
let idiff32_na = d32*1e9
let idiff63_na = d63*1e9
* ideal: d(c) = (2c - 64) Iu; offset from that ideal at code 32, in LSB
let zero_err_lsb = d32/lsb
let steps = dp[1,63] - dp[0,62]
let dnl = steps/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let cidx = vector(64)
let inl = (dp[0,63] - d0 - cidx*lsb)/lsb
let inl_max_lsb = vecmax(abs(inl))
let dnl_carry_lsb = dnl[31]
let calsteps = (dp[64,127] - dp[0,63])/lsb
let cal_step_lsb = calsteps[32]
let cal_step_min_lsb = vecmin(calsteps)
let cal_step_max_lsb = vecmax(calsteps)
let idd_na = vecmax(idd)*1e9
let idd_min_na = vecmin(idd)*1e9
let out_level_pct = (ilo - ihi)/ilo*100
echo "figures (schematic, transistors):"
echo "iu_na = $&iu_na"
echo "idiff0_na = $&idiff0_na"
echo "idiff32_na = $&idiff32_na"
echo "idiff63_na = $&idiff63_na"
echo "zero_err_lsb = $&zero_err_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_carry_lsb = $&dnl_carry_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "cal_step_lsb = $&cal_step_lsb"
echo "cal_step_min_lsb = $&cal_step_min_lsb"
echo "cal_step_max_lsb = $&cal_step_max_lsb"
echo "idd_na = $&idd_na"
echo "idd_min_na = $&idd_min_na"
echo "out_level_pct = $&out_level_pct"
echo "vsd_msb_lo_v = $&vsd_msb_lo_v"
echo "vsd_msb_hi_v = $&vsd_msb_hi_v"
echo "vsg_unit_v = $&vsg_unit_v"
quit 0
.endc
.end
