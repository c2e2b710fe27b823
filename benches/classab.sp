* classab bench: the VMA's class-AB current boost at DC (Variable-Mirror Amplifier, Section III-A),
* with everything that feeds the VMA in operation (review R15): its bias cell, the trim DAC fed by
* the bias cell's reference at codes 0, 32 and 63 (cal low, the rounding cell split), and the
* common-mode loop closed through a DC stand-in of the switched-capacitor CMFB (vcmfb = vbn +
* kcm (output CM - vcm), the charge-sharing law the cell obeys in phase 2; kcm 0.86 from the cmfb
* block bench). The outputs are tied together through the source Vo (vod, so outp - outn = vod),
* and each goes through rcm to its own level, vcm + vod/2 and vcm - vod/2: the two resistors then
* see the same voltage and split the common-mode current equally, so Vo carries the differential
* output current alone. At each code and each held output pair the loop is
* first solved at zero input (rcm = 2 MOhm stands for the capacitors' DC path), giving the vcmfb it
* settles to; the sweep then holds vcmfb there and the output common mode at vcm (rcm = 2 Ohm),
* as the closed loop does while the output swings differentially (a loop held closed through the
* sweep met a DC solution only by gmin stepping at every point). The differential input is swept
* from -0.4 V to +0.4 V about vcm (and back down at vod = 0) as a quasi-static transient: Vd ramps
* 0.8 V in 10 s (its PWL; op and dc analyses see its dc value, 0), read every 12.5 ms, a 1 mV grid;
* the zero crossings are interpolated. The stage's time constants are microseconds, so the ramp lags
* the DC curve by about 15 nV (0.15 uV with 1 s a sweep; the lag would read as hysteresis) and its
* capacitive currents are pA against the uA read. A dc sweep of the same deck (4 mV steps, until
* doc/failures.md 66) had its Newton iteration from the previous point fail at 61% of its points at
* ss and at nearly every point at tt and ff, each such point then solved afresh by dynamic gmin
* stepping: 370 s at ss against 35 s for the ramp, with the same figures (every one within 0.03%;
* the ramp's finer grid reads the quiescent current at the crossing nearer a 0.2 mV dc sweep's,
* 1.09935 and 1.09934 uA at code 0, ss, where the 4 mV sweep read 1.09954). In operation the pins
* see at most about 45 mV differential, at the start of a phase 2 with a full-scale input (50 mV
* times Cs over the summing node's 8.2 pF); +-0.4 V is nine times that. The current still rises
* slowly beyond: the former +-0.8 V sweep read each peak 0.5 to 0.8% higher (peak_ratio 8.055
* against 8.016 at ss, `signoff sim signoff/risvma.toml classab --corner ss`, extracted core) and
* took about twice as long, half of its points needing gmin stepping (doc/failures.md 65). A
* narrower sweep can only read a smaller peak, never a larger one.
*   vod = 0      outputs at vcm: swept up and back down (the hysteresis and the quiescent point)
*   vod = -0.5 V and +0.5 V   outputs at vcm -+ 0.25 V and vcm +- 0.25 V, the ends of the settle
*                row's 1 V differential step, where slewing begins: swept up once each
* Figures, at each code (suffix _c0, _c32, _c63) and the worst of the three:
*   peak_ratio_vcm = peak differential output current in the weaker direction (the smaller of the
*                 largest sourced and largest sunk, which bounds slewing), outputs at vcm, over the
*                 quiescent output-branch current (the mean of the two NMOS output branches'
*                 currents where the differential current crosses zero on the up sweep at vod = 0,
*                 read from a replica of each branch below: the extracted VMA renumbers its
*                 devices, so their own currents cannot be probed)
*   peak_ratio_swing = the same peak read with the outputs held at either end of the 1 V step, the
*                 weaker direction at the weaker end, over the same quiescent current: a step
*                 passes through the whole range, so the current it can draw at each end bounds it
*   peak_ratio   = the smaller of the two, judged by the row
*   efficiency  = the vcm peak / VMA supply current at the same balance point
*   hysteresis_mv = gap between the up and down sweeps' zero crossings at vod = 0 (a latch of the
*                 cross-coupled B pair shows here, review R5 and R11; the ramp's lag puts a floor of
*                 about 1e-5 mV under it)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param kcm=0.86 sel=1 rcm=2Meg vfb=0.6 vod=0 cb5={vdd} cb4=0 cb3=0 cb2=0 cb1=0 cb0=0
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ib vdd ibias 1u
Xb ibias itn itp vcn vcp vbn idac vdd 0 bias
Vb5 b5 0 {cb5}
Vb4 b4 0 {cb4}
Vb3 b3 0 {cb3}
Vb2 b2 0 {cb2}
Vb1 b1 0 {cb1}
Vb0 b0 0 {cb0}
Xdac b5 b4 b3 b2 b1 b0 0 idac trimp trimn vdd 0 trimdac
Vd vd 0 dc 0 pwl(0 -0.4 10 0.4 20 -0.4)
Eip inp 0 vol='{vcm} + v(vd)/2'
Ein inn 0 vol='{vcm} - v(vd)/2'
Vo outp outn {vod}
Rcmp outp vcmp {rcm}
Rcmn outn vcmn {rcm}
Vcmp vcmp 0 {vcm + vod/2}
Vcmn vcmn 0 {vcm - vod/2}
Vcm0 vcm0 0 {vcm}
Ecm vcmfb 0 vol='{sel}*(v(vbn) + {kcm}*(0.5*(v(outp) + v(outn)) - {vcm})) + (1 - {sel})*{vfb}'
Xv inp inn outp outn vcmfb itn itp vcn vcp trimp trimn vdda 0 vma
* replicas of the VMA's NMOS output branches (MO W=40 L=4 nf=2 under the MK cascode W=20 L=1 nf=4
* lvt, as in the cell): gates on the same trimp/trimn and vcn, drains at vcm, where the outputs sit at
* the zero crossing; they draw no DC current from those nodes, and each carries its branch's current
Vrq1 vcm0 rq1 0
XRK1 rq1 vcn rd1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4
XRO1 rd1 trimp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=2
Vrq2 vcm0 rq2 0
XRK2 rq2 vcn rd2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4
XRO2 rd2 trimn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=2
.csparam vddc={vdd}
.control
set num_threads=1
echo "simulated: classab bench, cells vma, bias and trimdac (transistors), codes 0, 32, 63, outputs held at vcm and at vcm +- 0.25 V, CM loop closed by its DC stand-in; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
* k and j live in the constant plot (made before the first analysis), so every sweep's plot sees them
let k = 0
let j = 0
while k lt 3
  if k eq 0
    alterparam cb5 = 0
    alterparam cb4 = 0
    alterparam cb3 = 0
    alterparam cb2 = 0
    alterparam cb1 = 0
    alterparam cb0 = 0
  end
  if k eq 1
    alterparam cb5 = $&vddc
  end
  if k eq 2
    alterparam cb4 = $&vddc
    alterparam cb3 = $&vddc
    alterparam cb2 = $&vddc
    alterparam cb1 = $&vddc
    alterparam cb0 = $&vddc
  end
  alterparam vod = 0
  alterparam sel = 1
  alterparam rcm = 2Meg
  reset
  op
  let vfb_bal = v(vcmfb)
  alterparam vfb = $&vfb_bal
  alterparam sel = 0
  alterparam rcm = 2
  reset
* the sweep up (0 to 10 s) and back down (10 to 20 s) as a ramp, not dc sweeps, whose Newton step
* from the previous point failed at most points (doc/failures.md 66: `signoff sim
* signoff/risvma.toml classab --corner ss`, 370 s with 1103 gmin-stepping restarts; 35 s as a ramp)
  tran 12.5m 20 0 12.5m
  let iout = i(Vo)
  let iq_t = 0.5*(abs(i(Vrq1)) + abs(i(Vrq2)))
  let iv_t = -i(Vdda)
  let x_up = -9
  let iq0 = -1
  let iv0 = -1
  let x_dn = 9
  meas tran x_up find v(vd) when iout=0 cross=1 from=0 to=10
  meas tran iq0 find iq_t when iout=0 cross=1 from=0 to=10
  meas tran iv0 find iv_t when iout=0 cross=1 from=0 to=10
  meas tran x_dn find v(vd) when iout=0 cross=1 from=10 to=20
  meas tran src_up max iout from=0 to=10
  meas tran snk_up min iout from=0 to=10
  meas tran src_dn max iout from=10 to=20
  meas tran snk_dn min iout from=10 to=20
  set sup = $&src_up
  let snk_up = -snk_up
  set kup = $&snk_up
  set xup = $&x_up
  set iqb = $&iq0
  set ivb = $&iv0
  let snk_dn = -snk_dn
  set xdn = $&x_dn
  set sdn = $&src_dn
  set kdn = $&snk_dn
* the ends of the 1 V step: outputs held at vcm -+ 0.25 V (j = 0) and vcm +- 0.25 V (j = 1), the
* loop solved again at each before its sweep
  let j = 0
  while j lt 2
    let vodj = -0.5 + j
    alterparam vod = $&vodj
    alterparam sel = 1
    alterparam rcm = 2Meg
    reset
    op
    let vfb_sw = v(vcmfb)
    alterparam vfb = $&vfb_sw
    alterparam sel = 0
    alterparam rcm = 2
    reset
    tran 12.5m 10 0 12.5m
    let iout_sw = i(Vo)
    meas tran src_sw max iout_sw from=0 to=10
    meas tran snk_sw min iout_sw from=0 to=10
    let snk_sw = -snk_sw
    let pk_sw = 0.5*(src_sw + snk_sw - abs(src_sw - snk_sw))
    if j eq 0
      set pkm = $&pk_sw
      set srcm = $&src_sw
      set snkm = $&snk_sw
    else
      set pkp = $&pk_sw
      set srcp = $&src_sw
      set snkp = $&snk_sw
    end
    let j = j + 1
  end
  let src_up = $sup
  let snk_up = $kup
  let src_dn = $sdn
  let snk_dn = $kdn
  let x_up = $xup
  let x_dn = $xdn
  let iq0 = $iqb
  let iv0 = $ivb
  let pk_m = $pkm
  let pk_p = $pkp
  if iq0 le 0 or iv0 le 0 or x_up lt -1 or x_dn gt 1
    echo "ERROR: a zero crossing or the quiescent current was not found at code index $&k"
    quit 1
  end
  let src = 0.5*(src_up + src_dn + abs(src_up - src_dn))
  let snk = 0.5*(snk_up + snk_dn + abs(snk_up - snk_dn))
  let peak = 0.5*(src + snk - abs(src - snk))
  let peak_sw = 0.5*(pk_m + pk_p - abs(pk_m - pk_p))
  let ratio = peak/iq0
  let ratio_sw = peak_sw/iq0
  let eff = peak/iv0
  let hys = abs(x_up - x_dn)*1000
  let iq_ua = iq0*1e6
  let ipk_ua = peak*1e6
  let ipk_sw_ua = peak_sw*1e6
  let srcm_ua = $srcm*1e6
  let snkm_ua = $snkm*1e6
  let srcp_ua = $srcp*1e6
  let snkp_ua = $snkp*1e6
  echo "code index $&k, outputs at vcm - 0.25 / vcm + 0.25 V (vod -0.5 V): largest sourced $&srcm_ua uA, sunk $&snkm_ua uA; at vod +0.5 V: sourced $&srcp_ua uA, sunk $&snkp_ua uA"
  if k eq 0
    set r0 = $&ratio
    set w0 = $&ratio_sw
    set e0 = $&eff
    set h0 = $&hys
    set q0 = $&iq_ua
    set p0 = $&ipk_ua
    set s0 = $&ipk_sw_ua
  end
  if k eq 1
    set r32 = $&ratio
    set w32 = $&ratio_sw
    set e32 = $&eff
    set h32 = $&hys
    set q32 = $&iq_ua
    set p32 = $&ipk_ua
    set s32 = $&ipk_sw_ua
  end
  if k eq 2
    set r63 = $&ratio
    set w63 = $&ratio_sw
    set e63 = $&eff
    set h63 = $&hys
    set q63 = $&iq_ua
    set p63 = $&ipk_ua
    set s63 = $&ipk_sw_ua
  end
  let k = k + 1
end
let peak_ratio_vcm_c0 = $r0
let peak_ratio_swing_c0 = $w0
let efficiency_c0 = $e0
let hysteresis_c0_mv = $h0
let iq_c0_ua = $q0
let ipeak_c0_ua = $p0
let ipeak_swing_c0_ua = $s0
let peak_ratio_vcm_c32 = $r32
let peak_ratio_swing_c32 = $w32
let efficiency_c32 = $e32
let hysteresis_c32_mv = $h32
let iq_c32_ua = $q32
let ipeak_c32_ua = $p32
let ipeak_swing_c32_ua = $s32
let peak_ratio_vcm_c63 = $r63
let peak_ratio_swing_c63 = $w63
let efficiency_c63 = $e63
let hysteresis_c63_mv = $h63
let iq_c63_ua = $q63
let ipeak_c63_ua = $p63
let ipeak_swing_c63_ua = $s63
let r1 = 0.5*(peak_ratio_vcm_c0 + peak_ratio_vcm_c32 - abs(peak_ratio_vcm_c0 - peak_ratio_vcm_c32))
let peak_ratio_vcm = 0.5*(r1 + peak_ratio_vcm_c63 - abs(r1 - peak_ratio_vcm_c63))
let w1 = 0.5*(peak_ratio_swing_c0 + peak_ratio_swing_c32 - abs(peak_ratio_swing_c0 - peak_ratio_swing_c32))
let peak_ratio_swing = 0.5*(w1 + peak_ratio_swing_c63 - abs(w1 - peak_ratio_swing_c63))
let peak_ratio = 0.5*(peak_ratio_vcm + peak_ratio_swing - abs(peak_ratio_vcm - peak_ratio_swing))
let e1 = 0.5*(efficiency_c0 + efficiency_c32 - abs(efficiency_c0 - efficiency_c32))
let efficiency = 0.5*(e1 + efficiency_c63 - abs(e1 - efficiency_c63))
let h1 = 0.5*(hysteresis_c0_mv + hysteresis_c32_mv + abs(hysteresis_c0_mv - hysteresis_c32_mv))
let hysteresis_mv = 0.5*(h1 + hysteresis_c63_mv + abs(h1 - hysteresis_c63_mv))
print peak_ratio peak_ratio_vcm peak_ratio_swing efficiency hysteresis_mv peak_ratio_vcm_c0 peak_ratio_vcm_c32 peak_ratio_vcm_c63 peak_ratio_swing_c0 peak_ratio_swing_c32 peak_ratio_swing_c63 iq_c0_ua iq_c32_ua iq_c63_ua ipeak_c0_ua ipeak_c32_ua ipeak_c63_ua ipeak_swing_c0_ua ipeak_swing_c32_ua ipeak_swing_c63_ua hysteresis_c0_mv hysteresis_c32_mv hysteresis_c63_mv efficiency_c0 efficiency_c32 efficiency_c63
.endc
.end
