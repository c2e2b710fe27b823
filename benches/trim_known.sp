* trim_known bench: the search at known offsets (review R20). The whole circuit with its logic, inputs
* shorted by cal, searches four times in one transient, each time with a known offset added to the
* stage's own: a bench current of k times the DAC's unit into the VMA's trim node trimp and the
* same drawn from trimn, which is what moving k units of the DAC from trimn to trimp does, so the
* offset is exactly k LSB of the DAC's own step, whatever the corner. The unit is measured in the
* same deck: a replica of one unit source (pfet W=4 L=10, as every unit) on the stage's own DAC
* reference line xdut.idac, its drain held at the level of the DAC's bit-5 units (xdut.xdac.d5).
* The bench current is a stimulus of the bench (a behavioural source on the trim nodes, like the
* bench's own input sources); nothing ideal stands inside the IP.
* Cases (c* = 32 - k, the code that cancels the known offset were the stage's own zero): known
* offsets of +-0.3 and +-0.7 LSB about codes 37 and 22, away from 32 (at 32 a search without its
* rounding, or one that carries a trial forward, ends at 32 anyway), taken alternately above and
* below 32, so each search follows one that ended on the other side:
*   case 1  k = -5.3   c* = 37.3 (37 + 0.3)   nearest 37
*   case 2  k = +9.3   c* = 22.7 (22 + 0.7)   nearest 23
*   case 3  k = -4.3   c* = 36.3 (37 - 0.7)   nearest 36
*   case 4  k = +10.3  c* = 21.7 (22 - 0.3)   nearest 22
* A search that truncates (its rounding cell lost) ends one code off in two of the four, either way.
* The nearest code is taken from the stage itself, not from c*: the held output at code 32 with
* cal low before each search (total offset, natural and known) over the DAC's step at the output
* (from that search's own first two trials, 16 codes apart, as the trim bench takes it), rounded.
* Each search: the logic reset at its start (the known offset changes then), four periods of wait,
* six decisions, one period at the final code with cal low; 240 us a case, 960 us in all (about
* 3.5 minutes a corner).
* Figures:
*   code_errors        cases whose search did not end at the nearest code (0 expected)
*   known_residual_lsb the largest |output after the search| in LSB over the cases (<= 0.5 at the
*                      nearest code)
*   known_scale        the output's move between cases 1 and 4 over 15.6 LSB of known offset,
*                      in the search's own LSB: 1 when the bench current acts as k DAC units
*                      (a bench current that reached no node would read 0)
*   iu_na              the DAC's unit current at this corner (the replica)
*   searches_done      searches that raised done (4 expected)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.csparam vddc={vdd}
.include stage.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 {vcm}
Vin insrc 0 {vcm}
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
* the trim logic as benches/logic.inc runs it (d_cosim, Icarus, build/rtl/sar_trim_v1.vvp), with a
* reset at the start of each case: low from 0.505 us to 2 us after 0, 240, 480 and 720 us; start
* rises at 3 us and stays high, so the logic leaves its idle state at the first lclk edge after
* each reset (20 us into the case)
Vrst rstsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.505u 0 2u 0 2.005u {vdd}
+ 240.5u {vdd} 240.505u 0 242u 0 242.005u {vdd}
+ 480.5u {vdd} 480.505u 0 482u 0 482.005u {vdd}
+ 720.5u {vdd} 720.505u 0 722u 0 722.005u {vdd})
Vstart startsrc 0 PWL(0 0 3u 0 3.005u {vdd})
aadc [lclk rstsrc startsrc cmp] [d_clk d_rst_n d_start d_cmp] adc_half
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
alogic [d_clk d_rst_n d_start d_cmp] [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["sar_trim_v1.vvp"] delay=300p
adac [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [cals dones b5s b4s b3s b2s b1s b0s] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
* the DAC's unit: a replica of one unit source on the stage's reference line, its drain held by a
* copy of the bit-5 units' drain level; i(Vru) is the unit current (a gate on xdut.idac draws none)
XRU dru xdut.idac vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vru dru drx 0
Eru drx 0 xdut.xdac.d5 0 1
* the known offset: k unit currents into trimp and out of trimn (k in volts on node kv, one value
* a case, changed as each case's reset begins)
Vk kv 0 PWL(0 -5.3 240.5u -5.3 240.51u 9.3 480.5u 9.3 480.51u -4.3 720.5u -4.3 720.51u 10.3)
Bkp vdd xdut.trimp I = v(kv)*i(Vru)
Bkn xdut.trimn 0 I = v(kv)*i(Vru)
.save v(hp) v(hn) v(cal) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(dones) i(Vru)
.control
set num_threads=1
echo "simulated: trim_known bench, whole circuit risvma with its logic sar_trim (d_cosim, Icarus), four searches at known offsets, transistors, schematic netlists"
setcs vvp = "$ROOT/build/rtl/sar_trim_v1.vvp"
set vvp_found = `ls $vvp 2>/dev/null | wc -l`
if $vvp_found = 0
  echo error: no logic build at $vvp (make rtl, with ROOT the project root)
  quit 1
end
setcs here = `pwd`
cd $ROOT/build/rtl
* a 20 ns step cap, as the other whole-stage benches: with 50 ns the ff run stopped at 560 us on a
* timestep too small (CI on a clean clone of 768542b; doc/failures.md 62)
tran 20n 960.5u
cd $here
let vo = v(hp) - v(hn)
let vh = 0.5*vddc
let codev = 32*(v(b5) gt vh) + 16*(v(b4) gt vh) + 8*(v(b3) gt vh) + 4*(v(b2) gt vh) + 2*(v(b1) gt vh) + (v(b0) gt vh)
let iuv = i(Vru)
meas tran iu find iuv at=100u
let iu_na = iu*1e9
let kcase = vector(4)
let kcase[0] = -5.3
let kcase[1] = 9.3
let kcase[2] = -4.3
let kcase[3] = 10.3
let prev = vector(4)
let lsbv = vector(4)
let code_errors = 0
let searches_done = 0
let rw = 0
let n = 0
while n lt 4
  let t0 = 240e-6*n
  let tpre = t0 + 100.4e-6
  let tt1 = t0 + 120.4e-6
  let tt2 = t0 + 140.4e-6
  let tc2 = t0 + 139.9e-6
  let tend = t0 + 239.9e-6
  let taft = t0 + 240.4e-6
  let pre = 1e3
  let vt1 = 1e3
  let vt2 = 1e3
  let c2 = -1
  let cend = -1
  let dn = -1
  let aft = 1e3
  meas tran pre find vo at=$&tpre
  meas tran vt1 find vo at=$&tt1
  meas tran vt2 find vo at=$&tt2
  meas tran c2 find codev at=$&tc2
  meas tran cend find codev at=$&tend
  meas tran dn find v(dones) at=$&tend
  meas tran aft find vo at=$&taft
  let nn = n + 1
  let unread = (c2 lt 0) + (cend lt 0) + (dn lt 0) + (abs(pre) gt 100) + (abs(vt1) gt 100) + (abs(vt2) gt 100) + (abs(aft) gt 100)
  if unread gt 0
    echo "error: case $&nn not read"
    quit 1
  end
  let c2r = floor(c2 + 0.5)
  if c2r eq 32
    echo "error: case $&n second trial still at code 32"
    quit 1
  end
  let lsb = (vt1 - vt2)/(c2r - 32)
  let tot = pre/lsb
  let near = floor(32 + tot + 0.5)
  let found = floor(cend + 0.5)
  let res = aft/lsb
  let kk = kcase[n]
  let ar = abs(res)
  let isdone = dn gt vh
  echo "case $&nn: known offset k = $&kk LSB; offset at code 32 before the search $&tot LSB; nearest code $&near, code found $&found, output after the search $&res LSB, done $&isdone"
  let code_errors = code_errors + (abs(found - near) gt 0.5)
  let searches_done = searches_done + isdone
  let rw = 0.5*(rw + ar + abs(rw - ar))
  let prev[n] = pre
  let lsbv[n] = lsb
  let n = n + 1
end
let known_residual_lsb = rw
let known_scale = (prev[0] - prev[3])/(kcase[3] - kcase[0])/(0.5*(lsbv[0] + lsbv[3]))
print code_errors known_residual_lsb known_scale iu_na searches_done
.endc
.end
