* clkgen bench: non-overlap, ph -> ph-d delays, strobe and lclk placement, glitch count,
* average supply current, over two 50 kHz periods. The corner is the three lines below
* the title (.lib corner, supply, temperature); tt 1.8 V 27 C as committed.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup = 1.8
.temp 27
.include build/xschem/clkgen.spice
.include build/xschem/comparator.spice

.param vcm = {vsup/2}
Vdd vdd 0 {vsup}
Vss vss 0 0
* clk through 100 Ohm with 5 ns edges: low (phase 2) at the start, rises at 1, 21 us,
* falls at 11, 31 us.
Vclk clks 0 PULSE(0 {vsup} 1u 5n 5n 9.995u 20u)
Rclk clks clk 100
X1 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe lclk vdd vss clkgen
* loads: 200 fF of tgate gates on each phase output, a comparator on strobe (its own
* supply, so that Vdd measures clkgen alone), a logic input (10 fF) on lclk
C1 ph1 0 200f
C2 ph1b 0 200f
C3 ph1d 0 200f
C4 ph1db 0 200f
C5 ph2 0 200f
C6 ph2b 0 200f
C7 ph2d 0 200f
C8 ph2db 0 200f
Vddc vddc 0 {vsup}
Vcp cp 0 {vcm+0.01}
Vcn cn 0 {vcm-0.01}
XC cp cn strobe cq cqb vddc vss comparator
Cl lclk 0 10f
.ic v(cq)=0 v(cqb)={vsup}
.option method=gear
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.csparam vsup = {vsup}
.save v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(strobe) v(lclk) i(Vdd)
.control
set num_threads=1
let vs = vsup
let vh = vs/2
tran 1n 35u
let tc = @rtemp[temp]
echo "bench clkgen: cell clkgen (comparator as the strobe load), models tt (the .lib line), vsup = $&vs V, temp = $&tc C"
* every measure starts at -1; a failed measure keeps it, and the checks below catch it
let fails = 0
* -- phase 2 to phase 1 at 21 us (clk rises), window 21 to 22 us
let w0 = 21u
let w1 = 22u
let t_ph2_f = -1
let t_ph2d_f = -1
let t_ph2b_r = -1
let t_ph2db_r = -1
let t_ph1_r = -1
let t_ph1d_r = -1
let t_ph1b_f = -1
let t_ph1db_f = -1
let t_s_r = -1
let t_s_f = -1
let t_l_r = -1
meas tran t_ph2_f when v(ph2)=$&vh fall=1 from=$&w0 to=$&w1
meas tran t_ph2d_f when v(ph2d)=$&vh fall=1 from=$&w0 to=$&w1
meas tran t_ph2b_r when v(ph2b)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_ph2db_r when v(ph2db)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_ph1_r when v(ph1)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_ph1d_r when v(ph1d)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_ph1b_f when v(ph1b)=$&vh fall=1 from=$&w0 to=$&w1
meas tran t_ph1db_f when v(ph1db)=$&vh fall=1 from=$&w0 to=$&w1
meas tran t_s_r when v(strobe)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_s_f when v(strobe)=$&vh fall=1 from=$&w0 to=$&w1
meas tran t_l_r when v(lclk)=$&vh rise=1 from=$&w0 to=$&w1
let off2 = vector(4)
let off2[0] = t_ph2_f
let off2[1] = t_ph2d_f
let off2[2] = t_ph2b_r
let off2[3] = t_ph2db_r
let on1 = vector(4)
let on1[0] = t_ph1_r
let on1[1] = t_ph1d_r
let on1[2] = t_ph1b_f
let on1[3] = t_ph1db_f
if vecmin(off2) < 0 or vecmin(on1) < 0 or t_s_r < 0 or t_s_f < 0 or t_l_r < 0
  echo "ERROR: an edge is missing between 21 and 22 us"
  let fails = fails + 1
end
let no21_ns = (vecmin(on1) - vecmax(off2))/1n
let d2_ns = (t_ph2d_f - t_ph2_f)/1n
let strobe_vs_ph2_ns = (t_s_r - t_ph2_f)/1n
let strobe_width_ns = (t_s_f - t_s_r)/1n
let strobe_to_lclk_ns = (t_l_r - t_s_r)/1n
let lclk_after_ph1_ns = (t_l_r - t_ph1_r)/1n
let strobe_before_ph1_ns = (t_ph1_r - t_s_r)/1n
* -- phase 1 to phase 2 at 31 us (clk falls), window 31 to 32 us
let w0 = 31u
let w1 = 32u
let u_ph1_f = -1
let u_ph1d_f = -1
let u_ph1b_r = -1
let u_ph1db_r = -1
let u_ph2_r = -1
let u_ph2d_r = -1
let u_ph2b_f = -1
let u_ph2db_f = -1
let u_l_f = -1
meas tran u_ph1_f when v(ph1)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph1d_f when v(ph1d)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph1b_r when v(ph1b)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph1db_r when v(ph1db)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2_r when v(ph2)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2d_r when v(ph2d)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2b_f when v(ph2b)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph2db_f when v(ph2db)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_l_f when v(lclk)=$&vh fall=1 from=$&w0 to=$&w1
let off1 = vector(4)
let off1[0] = u_ph1_f
let off1[1] = u_ph1d_f
let off1[2] = u_ph1b_r
let off1[3] = u_ph1db_r
let on2 = vector(4)
let on2[0] = u_ph2_r
let on2[1] = u_ph2d_r
let on2[2] = u_ph2b_f
let on2[3] = u_ph2db_f
if vecmin(off1) < 0 or vecmin(on2) < 0 or u_l_f < 0
  echo "ERROR: an edge is missing between 31 and 32 us"
  let fails = fails + 1
end
let no12_ns = (vecmin(on2) - vecmax(off1))/1n
let d1_ns = (u_ph1d_f - u_ph1_f)/1n
let lclk_before_ph1_end_ns = (u_ph1_f - u_l_f)/1n
let skew1 = vector(2)
let skew1[0] = abs(u_ph1b_r - u_ph1_f)/1n
let skew1[1] = abs(u_ph1db_r - u_ph1d_f)/1n
let skew_max_ns = vecmax(skew1)
* -- glitches: every output has exactly two rising edges between 0.5 and 35 us
let glitches = 0
foreach sig ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe lclk
  let hi = v($sig) gt vh
  let n = length(hi)
  let up = hi[1,n-1] gt hi[0,n-2]
  let late = time[1,n-1] gt 0.5u
  let nup = mean(up*late)*(n-1)
  let glitches = glitches + abs(nup - 2)
end
* -- supply: one whole period from 11 to 31 us, and the idle current deep in phase 1
meas tran iavg avg i(Vdd) from=11u to=31u
meas tran iidle find i(Vdd) at=30u
let idd_avg_na = -iavg/1n
let idd_static_na = -iidle/1n
let no = vector(2)
let no[0] = no12_ns
let no[1] = no21_ns
let nonoverlap_min_ns = vecmin(no)
let nonoverlap_max_ns = vecmax(no)
let dd = vector(2)
let dd[0] = d1_ns
let dd[1] = d2_ns
let phd_delay_min_ns = vecmin(dd)
echo "edge_failures = $&fails"
echo "glitches = $&glitches"
echo "nonoverlap_12_ns = $&no12_ns"
echo "nonoverlap_21_ns = $&no21_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "ph1_to_ph1d_ns = $&d1_ns"
echo "ph2_to_ph2d_ns = $&d2_ns"
echo "phd_delay_min_ns = $&phd_delay_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "strobe_vs_ph2_ns = $&strobe_vs_ph2_ns"
echo "strobe_before_ph1_ns = $&strobe_before_ph1_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_to_lclk_ns = $&strobe_to_lclk_ns"
echo "lclk_after_ph1_ns = $&lclk_after_ph1_ns"
echo "lclk_before_ph1_end_ns = $&lclk_before_ph1_end_ns"
echo "idd_avg_na = $&idd_avg_na"
echo "idd_static_na = $&idd_static_na"
.endc
.end
