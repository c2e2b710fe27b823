* comparator bench: decision time at small and full-scale inputs with the load that the stage puts
* on it, its supply current at the 50 kHz strobe, kickback and input capacitance.
* Six strobes 2 us apart (rising at 1, 3, 5, 7, 9, 11 us, 1 ns edges, high 300 ns), each deciding
* an input set 1.1 us before it, each the other sign from the last, so that q flips every time:
*   +0.2 mV, -0.2 mV, +1 mV, -1 mV, +0.6 V, -0.6 V (differential)
* 0.2 mV at the comparator is 10 uV at the stage's input (1 + (Cs + Cp)/Cf = 21); 1 mV is the level
* that the search leaves at the comparator near its end (a quarter LSB of about 0.2 mV at the input,
* times 21); 0.6 V exceeds the 0.5 V differential full scale.
* Figures:
*   decide_ns         strobe's rise to q's change at 50%, the worse sign, at 0.2 mV
*   decide_1mv_ns     the same at 1 mV; decide_fs_ns at 0.6 V
*   decision_failures wrong or missing decisions (q read 0.9 us after each strobe's rise), 0 expected
*   decide_50uv_ns, decide_20uv_ns, decide_5uv_ns   reported, no row: the same decision time near
*                     zero input (2.5, 1 and 0.25 uV at the stage's input), the worse sign, from a
*                     second comparator X4 beside the first (its own strobe at the same times, the
*                     same loads, on vdda); near_zero_failures counts its wrong or missing decisions
*   idd_avg_na        supply current at a 50 kHz strobe: the mean charge of five strobe cycles, less
*                     the idle current over them, times 50 kHz, plus the idle current
*   idd_static_na     idle current (precharged), just before the first strobe
*   qkick_cm_fc, qkick_diff_fc   charge drawn from the inputs over the first 100 ns of the 0.2 mV
*                     strobe (common mode, per pin; differential)
*   cin_pre_ff, cin_eval_ff   small-signal input capacitance at 1 MHz of one input pin, in
*                     precharge (clk low, inputs at vcm) and evaluated (clk high, latched, +-50 mV)
*   cin_ff            the load on each stage output while it amplifies (phase 2: the comparator is
*                     precharged and its input switches are open), cin_pre_ff; evaluated, the switches
*                     are closed and the pins see the pair's whole gate, but only in the gap, when the
*                     next stage's sampler already holds, and only while cal = 1
* The inputs: each as the stage's output holds it in the gap after phase 2d (the next stage's sampler
* open): 0.4 pF (Cf into the summing node, 0.3 pF, and the cmfb's 0.1 pF sense cap) with the loop's
* restoring 1/(beta Gm) = 380 kOhm (beta = 0.044, Gm = 60 uS, architecture.md) to the level.
* The outputs: q drives the logic's input (the stage's inverter) and 20 fF of wire; qb is unused
* in the top (20 fF of wire). Every decision figure starts failed.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}
.csparam vcmv = {vcm}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* strobe: 1 ns edges (the clock generator's strobe driver), 20 fF of wire
Vclk clk 0 PWL(0 0 1u 0 1.001u {vdd} 1.3u {vdd} 1.301u 0
+ 3u 0 3.001u {vdd} 3.3u {vdd} 3.301u 0
+ 5u 0 5.001u {vdd} 5.3u {vdd} 5.301u 0
+ 7u 0 7.001u {vdd} 7.3u {vdd} 7.301u 0
+ 9u 0 9.001u {vdd} 9.3u {vdd} 9.301u 0
+ 11u 0 11.001u {vdd} 11.3u {vdd} 11.301u 0)
Cwc clk 0 20f

* differential input, changed 0.8 us after each strobe's rise (10 ns ramps)
Vdp vdp 0 PWL(0 0.2m 1.8u 0.2m 1.81u -0.2m 3.8u -0.2m 3.81u 1m 5.8u 1m 5.81u -1m
+ 7.8u -1m 7.81u 0.6 9.8u 0.6 9.81u -0.6)
Einp ips 0 vol='vcm + v(vdp)/2'
Einn ins 0 vol='vcm - v(vdp)/2'
Rinp ips inpx 380k
Rinn ins innx 380k
Cinp inpx 0 0.4p
Cinn innx 0 0.4p
Vmp inpx inp 0
Vmn innx inn 0
X1 inp inn clk q qb vdd 0 comparator
Xl q ql vdda 0 inv
Cwq q 0 20f
Cwqb qb 0 20f

* near zero input (reported figures): X4, loaded and driven as X1, strobed at the same times by its
* own source, deciding +50 uV, -50 uV, +20 uV, -20 uV, +5 uV, -5 uV (each the other sign from the
* last, so that q4 flips every time), each set 0.8 us after the previous strobe's rise
Vclk4 clk4 0 PWL(0 0 1u 0 1.001u {vdd} 1.3u {vdd} 1.301u 0
+ 3u 0 3.001u {vdd} 3.3u {vdd} 3.301u 0
+ 5u 0 5.001u {vdd} 5.3u {vdd} 5.301u 0
+ 7u 0 7.001u {vdd} 7.3u {vdd} 7.301u 0
+ 9u 0 9.001u {vdd} 9.3u {vdd} 9.301u 0
+ 11u 0 11.001u {vdd} 11.3u {vdd} 11.301u 0)
Cwc4 clk4 0 20f
Vdp4 vdp4 0 PWL(0 50u 1.8u 50u 1.81u -50u 3.8u -50u 3.81u 20u 5.8u 20u 5.81u -20u
+ 7.8u -20u 7.81u 5u 9.8u 5u 9.81u -5u)
Einp4 ips4 0 vol='vcm + v(vdp4)/2'
Einn4 ins4 0 vol='vcm - v(vdp4)/2'
Rinp4 ips4 inp4 380k
Rinn4 ins4 inn4 380k
Cinp4 inp4 0 0.4p
Cinn4 inn4 0 0.4p
X4 inp4 inn4 clk4 q4 qb4 vdda 0 comparator
Xl4 q4 ql4 vdda 0 inv
Cwq4 q4 0 20f
Cwqb4 qb4 0 20f

* input capacitance, small signal: DUT 2 in precharge (clk low, inputs at vcm), DUT 3 evaluated and
* latched (clk high, inputs vcm +- 50 mV); their supply is Vdda
Vi2 i2 0 {vcm} ac 1
Vi2n i2n 0 {vcm}
X2 i2 i2n 0 q2 qb2 vdda 0 comparator
Vi3 i3 0 {vcm+0.05} ac 1
Vi3n i3n 0 {vcm-0.05}
X3 i3 i3n vdda q3 qb3 vdda 0 comparator

.ic v(q)=0 v(qb)={vdd} v(q4)=0 v(qb4)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
* 0.2 mV gives millivolts on the pair's drains at first: the default reltol (1e-3 of about 2 V)
* would swamp it, so the tolerances are tightened
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.save v(clk) v(q) v(qb) v(clk4) v(q4) v(inp) v(inn) i(Vdd) i(Vmp) i(Vmn) i(Vi2) i(Vi3)
.control
set num_threads=1
let vs = vsup
let vh = vs/2
tran 1n 13u
let tc = @rtemp[temp]
echo "simulated: comparator bench, cell comparator with an inv load (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), vdd = $&vs V, temp = $&tc C"
* decision k: strobe rises at ts[k] (50%), q must move the way the input says within 300 ns
let ts = vector(6)
let td = vector(6)
let ok = vector(6)
let fails = 0
let k = 0
while k lt 6
  let tk = 1u + 2u*k
  let t0 = tk - 0.1u
  let t1 = tk + 0.3u
  let tr = tk + 0.9u
  let t_s = -1
  let t_q = -1
  let q_end = -1
  meas tran t_s when v(clk)=$&vh rise=1 from=$&t0 to=$&t1
  if k - 2*floor(k/2) eq 0
    meas tran t_q when v(q)=$&vh rise=1 from=$&t0 to=$&t1
  else
    meas tran t_q when v(q)=$&vh fall=1 from=$&t0 to=$&t1
  end
  meas tran q_end find v(q) at=$&tr
  let ts[k] = t_s
  let td[k] = (t_q - t_s)/1n
  let good = (t_s gt 0) * (t_q gt 0)
  if k - 2*floor(k/2) eq 0
    let good = good * (q_end gt 0.9*vs)
  else
    let good = good * (q_end gt -0.5) * (q_end lt 0.1*vs)
  end
  let ok[k] = good
  let fails = fails + 1 - good
  let k = k + 1
end
echo "decision_failures = $&fails"
* a wrong or missing decision leaves no decision time: the rows on them then fail as missing
if fails gt 0
  echo "ERROR: $&fails decisions wrong or missing; no decision times"
else
  let d02 = 0.5*(td[0] + td[1] + abs(td[0] - td[1]))
  let d1m = 0.5*(td[2] + td[3] + abs(td[2] - td[3]))
  let dfs = 0.5*(td[4] + td[5] + abs(td[4] - td[5]))
  let d_up_ns = td[0]
  let d_down_ns = td[1]
  echo "decide_up_ns = $&d_up_ns"
  echo "decide_down_ns = $&d_down_ns"
  echo "decide_ns = $&d02"
  echo "decide_1mv_ns = $&d1m"
  echo "decide_fs_ns = $&dfs"
end
* near zero input (X4): decision k as above, from its own strobe; reported, judged by no row. q4's
* change is read without a crossing measure, which would fail and void the run at a wrong decision:
* over the window t0..t1, q4 is past the midpoint for t1 - tq (the integral of a 0/1 vector), so
* tq = t1 - that integral; a decision that never comes reads tq = t1 (300 ns after the strobe),
* a level already past the midpoint before the strobe reads tq = t0, and either is counted failed
let hiq4 = v(q4) gt vh
let loq4 = v(q4) lt vh
let td4 = vector(6)
let fails4 = 0
let k = 0
while k lt 6
  let tk = 1u + 2u*k
  let t0 = tk - 0.1u
  let t1 = tk + 0.3u
  let tr = tk + 0.9u
  let t_s4 = -1
  let a_q4 = -1
  let q_end4 = -1
  meas tran t_s4 when v(clk4)=$&vh rise=1 from=$&t0 to=$&t1
  if k - 2*floor(k/2) eq 0
    meas tran a_q4 integ hiq4 from=$&t0 to=$&t1
  else
    meas tran a_q4 integ loq4 from=$&t0 to=$&t1
  end
  meas tran q_end4 find v(q4) at=$&tr
  let td4[k] = (t1 - a_q4 - t_s4)/1n
  let good = (t_s4 gt 0) * (a_q4 ge 0) * (td4[k] gt 0) * (td4[k] lt 290)
  if k - 2*floor(k/2) eq 0
    let good = good * (q_end4 gt 0.9*vs)
  else
    let good = good * (q_end4 gt -0.5) * (q_end4 lt 0.1*vs)
  end
  let fails4 = fails4 + 1 - good
  let k = k + 1
end
echo "near_zero_failures = $&fails4"
if fails4 gt 0
  echo "near zero input: $&fails4 of 6 decisions wrong or missing; no near-zero decision times"
else
  let d50u = 0.5*(td4[0] + td4[1] + abs(td4[0] - td4[1]))
  let d20u = 0.5*(td4[2] + td4[3] + abs(td4[2] - td4[3]))
  let d5u = 0.5*(td4[4] + td4[5] + abs(td4[4] - td4[5]))
  echo "decide_50uv_ns = $&d50u"
  echo "decide_20uv_ns = $&d20u"
  echo "decide_5uv_ns = $&d5u"
end
* supply: five whole cycles, each from 0.1 us before its strobe (2.9 to 12.9 us)
let qcyc = 1
let iidle = 1
meas tran qcyc integ i(Vdd) from=2.9u to=12.9u
meas tran iidle find i(Vdd) at=0.9u
if qcyc gt 0 or iidle gt 0
  echo "ERROR: supply measures failed"
  let fails = fails + 1
end
let qdyn = (-qcyc - (-iidle)*10u)/5
let idd_avg_na = (qdyn*50k - iidle)/1n
let idd_static_na = -iidle/1n
let qdec_fc = qdyn/1f
echo "qdec_fc = $&qdec_fc"
echo "idd_avg_na = $&idd_avg_na"
echo "idd_static_na = $&idd_static_na"
* kickback: charge drawn through each input pin over the first 100 ns of the first strobe
let qp = 0
let qn = 0
meas tran qp integ i(Vmp) from=1u to=1.1u
meas tran qn integ i(Vmn) from=1u to=1.1u
let qkick_cm_fc = (qp + qn)/2/1f
let qkick_diff_fc = (qp - qn)/1f
echo "qkick_cm_fc = $&qkick_cm_fc"
echo "qkick_diff_fc = $&qkick_diff_fc"
* small-signal input capacitance at 1 MHz (op and ac make new plots: the failure count goes along
* in a variable)
set nfail = "$&fails"
op
ac lin 1 1meg 1meg
let cin_pre_ff = abs(imag(i(Vi2)))/(2*pi*1e6)/1f
let cin_eval_ff = abs(imag(i(Vi3)))/(2*pi*1e6)/1f
echo "cin_pre_ff = $&cin_pre_ff"
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_ff = $&cin_pre_ff"
if $nfail gt 0
  quit 1
end
.endc
.end
