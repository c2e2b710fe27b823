* comparator bench: decisions and resolve time at 0.2 mV, full-scale decisions, average
* supply current at a 50 kHz strobe, input capacitance, sigma(Vos) estimated from the kit's
* matching constant. The corner is the three lines below the title (.lib corner, supply,
* temperature); tt 1.8 V 27 C as committed.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup = 1.8
.temp 27
.include build/xschem/comparator.spice

.param vcm = {vsup/2}
Vdd vdd 0 {vsup}
Vss vss 0 0

* Strobe through 100 Ohm with 5 ns edges: rises at 10, 30, 50, 70 us (50 kHz), high 300 ns.
Vclk clks 0 PWL(0 0 10u 0 10.005u {vsup} 10.3u {vsup} 10.305u 0
+ 30u 0 30.005u {vsup} 30.3u {vsup} 30.305u 0
+ 50u 0 50.005u {vsup} 50.3u {vsup} 50.305u 0
+ 70u 0 70.005u {vsup} 70.3u {vsup} 70.305u 0)
Rclk clks clk 100

* Inputs: the stage outputs, here sources through 10 kOhm with 1 pF at each pin (the
* next-stage sampler). Differential input: +0.2 mV, -0.2 mV, +0.6 V, -0.6 V, changed
* at 20, 40, 60 us, each settled long before its strobe.
Vdp vdp 0 PWL(0 0.1m 20u 0.1m 20.01u -0.1m 40u -0.1m 40.01u 0.3 60u 0.3 60.01u -0.3)
Einp ips 0 vol='vcm + v(vdp)'
Einn ins 0 vol='vcm - v(vdp)'
Rinp ips inpx 10k
Rinn ins innx 10k
Cinp inpx 0 1p
Cinn innx 0 1p
Vmp inpx inp 0
Vmn innx inn 0
X1 inp inn clk q qb vdd vss comparator
Cq q 0 5f
Cqb qb 0 5f

* Input capacitance, small signal: DUT 2 in precharge (clk low, inputs at vcm),
* DUT 3 evaluated and latched (clk high, inputs vcm +- 50 mV).
Vi2 i2 0 {vcm} ac 1
X2 i2 i2n vss q2 qb2 vdd vss comparator
Vi2n i2n 0 {vcm}
Vi3 i3 0 {vcm+0.05} ac 1
X3 i3 i3n vdd q3 qb3 vdd vss comparator
Vi3n i3n 0 {vcm-0.05}

.ic v(q)=0 v(qb)={vsup} v(q2)=0 v(qb2)={vsup} v(q3)=0 v(qb3)={vsup}
* a 0.2 mV input gives millivolts on dp/dn at first: the default reltol (1e-3 of ~2 V)
* would swamp it, so tolerances are tightened
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.csparam vsup = {vsup}
.save v(clk) v(q) v(qb) v(inp) v(inn) i(Vdd) i(Vmp) i(Vmn) i(Vi2) i(Vi3)
.control
set num_threads=1
let vs = vsup
let vh = vs/2
echo "assumed: Avt(pair) = 3.356 mV*um * sqrt(2) = 4.75 mV*um, nfet_01v8, input pair W = 16 um, L = 2 um"
let vos_sigma_mv = 3.356*sqrt(2)/sqrt(16*2)
echo "note: vos_sigma_mv is an estimate from the matching constant (input pair only), not a Monte Carlo"
echo "vos_sigma_mv = $&vos_sigma_mv"
tran 2n 80u
let tc = @rtemp[temp]
echo "bench comparator: cell comparator, models tt (the .lib line), vsup = $&vs V, temp = $&tc C"
* the DUT 2 and 3 supplies are part of Vdd: only X1 switches, DUT 2/3 draw leakage only
* each measure starts at -1 (a failed measure keeps that value) and looks only inside its strobe
let t_s1 = -1
let t_q1 = -1
let t_s2 = -1
let t_q2 = -1
meas tran t_s1 when v(clk)=$&vh rise=1
meas tran t_q1 when v(q)=$&vh rise=1 from=10u to=10.3u
meas tran t_s2 when v(clk)=$&vh rise=2
meas tran t_q2 when v(q)=$&vh fall=1 from=30u to=30.3u
meas tran q_a find v(q) at=20u
meas tran q_b find v(q) at=40u
meas tran q_c find v(q) at=60u
meas tran q_d find v(q) at=80u
meas tran idd_avg avg i(Vdd) from=10u to=70u
meas tran idd_pre find i(Vdd) at=9.9u
let fails = 0
let resolve_ns = 1e9
if t_q1 > 0 and t_s1 > 0
  if t_q2 > 0 and t_s2 > 0
    let r1 = (t_q1 - t_s1)/1n
    let r2 = (t_q2 - t_s2)/1n
    let resolve_ns = r1
    if r2 > r1
      let resolve_ns = r2
    end
    echo "resolve_up_ns = $&r1"
    echo "resolve_down_ns = $&r2"
  else
    let fails = fails + 1
  end
else
  let fails = fails + 1
end
* sign: q = 1 when inp > inn, after each of the four strobes
if q_a < 0.9*vs
  let fails = fails + 1
end
if q_b > 0.1*vs
  let fails = fails + 1
end
if q_c < 0.9*vs
  let fails = fails + 1
end
if q_d > 0.1*vs
  let fails = fails + 1
end
echo "decision_failures = $&fails"
echo "resolve_ns = $&resolve_ns"
* supply current: three whole 20 us periods, each with one strobe that flips q; the
* static share of all three DUTs is included (an upper bound for one comparator).
let idd_avg_na = -idd_avg/1n
let idd_static_na = -idd_pre/1n
echo "idd_avg_na = $&idd_avg_na"
echo "idd_static_na = $&idd_static_na"
* kickback: charge drawn through each input pin over the first 100 ns of strobe 1
let qp = 0
let qn = 0
meas tran qp integ i(Vmp) from=10u to=10.1u
meas tran qn integ i(Vmn) from=10u to=10.1u
let qkick_cm_fc = (qp + qn)/2/1f
let qkick_diff_fc = (qp - qn)/1f
echo "qkick_cm_fc = $&qkick_cm_fc"
echo "qkick_diff_fc = $&qkick_diff_fc"
* small-signal input capacitance at 1 MHz
op
ac lin 1 1meg 1meg
let cin_pre_ff = abs(imag(i(Vi2)))/(2*pi*1e6)/1f
let cin_eval_ff = abs(imag(i(Vi3)))/(2*pi*1e6)/1f
echo "cin_pre_ff = $&cin_pre_ff"
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end
