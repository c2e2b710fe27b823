* func bench: the whole circuit does its job. The logic (d_cosim) trims with the inputs shorted,
* then the stage amplifies a +-25 mV staircase (-25, -12.5, 0, +12.5, +25 mV, one clock period each),
* read from the next stage's samplers (stage.inc) as they hold, 0.5 us after each phase 2 ends.
* Figures: gain_vv (least-squares slope of hp - hn against inp - inn, the sign included),
* vos_uv (the staircase's input-referred offset after trim: intercept / slope), code, done;
* kick_mv (review R14): the largest magnitude of the held sample minus the settled output 100 ns
*   before phase 2d falls, at two trim periods (the comparator strobes) and one staircase period;
* decisions (R17): the comparator's strobe pulses while cal = 1 (six expected), with cal_rise_us
*   and cal_fall_us; strobe_after_done: strobe pulses from 1 us after done to the end (0 expected).
* R21, the comparator's input switches as they open after each of the search's six strobes (the
*   instant its nfet switches' gate cp falls through 95% of vdd: the pfet switches are already off,
*   the nfets still tie each floating gate to its pin, and their own gate edge has barely begun;
*   what the gates hold from here is what they carry into the next strobe, less that edge's
*   feedthrough, which the next closing returns):
*   cmp_stale_diff_mv  largest |(gp - gn) - (outp - outn)|: a difference the gates keep
*   cmp_stale_cm_mv    largest |(gp + gn)/2 - vcm|: how far phase 1's reset has taken the gates
*                      (with the outputs) back to vcm after the precharge's kick
*   cmp_open_ns        least time from the strobe's fall (the precharge) to that instant
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.025
.csparam vdc={vd}
.csparam vddc={vdd}
.include stage.inc
.include logic.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm-vd/2} 260.5u {vcm-vd/2} 260.51u {vcm-vd/4}
+ 280.5u {vcm-vd/4} 280.51u {vcm} 300.5u {vcm} 300.51u {vcm+vd/4} 320.5u {vcm+vd/4} 320.51u {vcm+vd/2})
Vin insrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm+vd/2} 260.5u {vcm+vd/2} 260.51u {vcm+vd/4}
+ 280.5u {vcm+vd/4} 280.51u {vcm} 300.5u {vcm} 300.51u {vcm-vd/4} 320.5u {vcm-vd/4} 320.51u {vcm-vd/2})
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
.save v(outp) v(outn) v(hp) v(hn) v(cal) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(dones) v(xdut.strobe) v(ph2d)
.save v(vcm) v(xdut.xcmp.gp) v(xdut.xcmp.gn) v(xdut.xcmp.cp)
.control
set num_threads=1
echo "simulated: func bench, whole circuit risvma with its logic sar_trim (d_cosim, Icarus), transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
setcs vvp = "$ROOT/build/rtl/sar_trim_v1.vvp"
set vvp_found = `ls $vvp 2>/dev/null | wc -l`
if $vvp_found = 0
  echo error: no logic build at $vvp (make rtl, with ROOT the project root)
  quit 1
end
setcs here = `pwd`
cd $ROOT/build/rtl
tran 20n 341u
cd $here
let vo = v(outp) - v(outn)
let vs = v(hp) - v(hn)
let vh = 0.5*vddc
let codev = 32*(v(b5) gt vh) + 16*(v(b4) gt vh) + 8*(v(b3) gt vh) + 4*(v(b2) gt vh) + 2*(v(b1) gt vh) + (v(b0) gt vh)
* the held samples, 0.5 us into each phase 1 of the staircase
meas tran y1 find vs at=260.5u
meas tran y2 find vs at=280.5u
meas tran y3 find vs at=300.5u
meas tran y4 find vs at=320.5u
meas tran y5 find vs at=340.5u
meas tran code_end find codev at=340.5u
meas tran done_v find v(dones) at=340.5u
* inputs -1, -1/2, 0, +1/2, +1 times vd: slope = sum(x y) / sum(x^2), x in volts
let sxy = vdc*(y5 - y1) + 0.5*vdc*(y4 - y2)
let sxx = 2.5*vdc*vdc
let gain_vv = sxy/sxx
let ymean = (y1 + y2 + y3 + y4 + y5)/5
let vos_uv = ymean/gain_vv*1e6
let code = code_end
let done = done_v gt vh
* R14: held sample against the settled output 100 ns before phase 2d falls; periods ending at
* 120 us (first trial) and 220 us (last trial), where the comparator strobes while cal = 1,
* and 260 us (staircase, cal = 0)
meas tran tf1 when v(ph2d)=$&vh fall=1 from=119.9u to=121u
meas tran tf2 when v(ph2d)=$&vh fall=1 from=219.9u to=221u
meas tran tf3 when v(ph2d)=$&vh fall=1 from=259.9u to=261u
let tb1 = tf1 - 100n
let tb2 = tf2 - 100n
let tb3 = tf3 - 100n
meas tran vb1 find vo at=$&tb1
meas tran vb2 find vo at=$&tb2
meas tran vb3 find vo at=$&tb3
meas tran vh1 find vs at=120.5u
meas tran vh2 find vs at=220.5u
let k1 = (vh1 - vb1)*1000
let k2 = (vh2 - vb2)*1000
let k3 = (y1 - vb3)*1000
let k12 = 0.5*(abs(k1) + abs(k2) + abs(abs(k1) - abs(k2)))
let kick_mv = 0.5*(k12 + abs(k3) + abs(k12 - abs(k3)))
* R17: cal's edges, the strobe pulses while cal = 1 and after done (pulse count = the strobe's
* integral over one pulse's, the first pulse of the search measured on its own)
meas tran tcr when v(cal)=$&vh rise=1
meas tran tcf when v(cal)=$&vh fall=1
meas tran tdn when v(dones)=$&vh rise=1
meas tran ts_r when v(xdut.strobe)=$&vh rise=1 from=$&tcr
meas tran ts_f when v(xdut.strobe)=$&vh fall=1 from=$&ts_r
let pulse = vddc*(ts_f - ts_r)
meas tran s_cal integ v(xdut.strobe) from=$&tcr to=$&tcf
let tda = tdn + 1u
meas tran s_after integ v(xdut.strobe) from=$&tda to=340u
let decisions = floor(s_cal/pulse + 0.5)
let strobe_after_done = floor(s_after/pulse + 0.5)
let cal_rise_us = tcr*1e6
let cal_fall_us = tcf*1e6
print gain_vv vos_uv code done kick_mv k1 k2 k3 decisions strobe_after_done cal_rise_us cal_fall_us
* R21: the six openings while cal = 1; a missing one fails the measure and so the run
let v95 = 0.95*vddc
let vgd = (v(xdut.xcmp.gp) - v(xdut.xcmp.gn)) - (v(outp) - v(outn))
let vgc = 0.5*(v(xdut.xcmp.gp) + v(xdut.xcmp.gn)) - v(vcm)
let sdw = 0
let scw = 0
let sow = 1e6
let n = 1
while n le 6
  let tso = -1
  let tsf = -1
  let sd = 1
  let sc = 1
  meas tran tso when v(xdut.xcmp.cp)=$&v95 fall=$&n from=$&tcr
  meas tran tsf when v(xdut.strobe)=$&vh fall=$&n from=$&tcr
  meas tran sd find vgd at=$&tso
  meas tran sc find vgc at=$&tso
  if tso lt 0
    echo "error: R21 opening $&n not found while cal = 1"
    quit 1
  end
  if tsf lt 0
    echo "error: R21 strobe fall $&n not found while cal = 1"
    quit 1
  end
  let sdm = abs(sd)*1000
  let scm = abs(sc)*1000
  let so = (tso - tsf)*1e9
  echo "R21 strobe $&n: switches open $&so ns after the strobe falls; gates minus outputs (difference) $&sdm mV, gates' common mode from vcm $&scm mV"
  let sdw = 0.5*(sdw + sdm + abs(sdw - sdm))
  let scw = 0.5*(scw + scm + abs(scw - scm))
  let sow = 0.5*(sow + so - abs(sow - so))
  let n = n + 1
end
let cmp_stale_diff_mv = sdw
let cmp_stale_cm_mv = scw
let cmp_open_ns = sow
print cmp_stale_diff_mv cmp_stale_cm_mv cmp_open_ns
.endc
.end
