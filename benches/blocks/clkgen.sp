* clkgen bench: the clock generator alone, loaded as the stage loads it, over three 50 kHz periods,
* the search's cal = 1 for one phase-2 to phase-1 change and cal = 0 for three (review R14).
* Figures (ns unless named), from the phase-2 to phase-1 change at 21 us (cal = 1) and the phase-1
* to phase-2 change at 31 us:
*   nonoverlap_21_ns, nonoverlap_12_ns   last of ph2, ph2b, ph2d, ph2db off to first of ph1, ph1b,
*                        ph1d, ph1db on, and the reverse; nonoverlap_min_ns, nonoverlap_max_ns
*   ph1_to_ph1d_ns, ph2_to_ph2d_ns, phd_delay_min_ns   the bottom-plate delays (ph opens first)
*   gap_ns               ph2d's fall to ph1's rise: the next stage's sampler holds, the comparator
*                        may decide, and the outputs are not reset yet
*   strobe_after_ph2d_ns strobe's rise less ph2d's fall at the pins: > 0, so the sample is held
*                        before the comparator kicks back
*   strobe_after_sampler_ns   the same at the full swings: strobe leaving 10% of vdd less the
*                        later of ph2d reaching 10% and ph2db reaching 90% (the sampler fully off)
*   window_ns            strobe's rise to ph1's rise: the comparator's time to decide (the
*                        comparator bench's decide_ns must fit in it)
*   lclk_after_strobe_ns strobe's rise to lclk's rise (the logic samples cmp on lclk): >= 50 ns
*   strobe_edges_cal1    strobe rises while cal = 1 (1 expected: one change at 21 us)
*   strobe_edges_cal0    strobe excursions above 10% of vdd while cal = 0 (0 expected: changes at
*                        1, 41 and 61 us; review R14, no comparator edge after done)
*   glitches             extra or missing edges on every output over the run (0 expected)
*   idd_avg_na, idd_static_na   the clock generator's own supply: one whole period (21 to 41 us,
*                        with the strobe and a cal edge) and deep in phase 1 (60 us)
* Every edge figure starts failed (-1); edge_failures counts the edges that a measure missed, and
* a run with any stops (exit 1) before the timing figures.
* Loads, counted from spice/risvma.spice, each the real cell with its switched nodes at vcm, plus
* 20 fF of wire on each line that leaves the cell (the project's estimate until the top is drawn):
*   ph1, ph1b    the four phase-1 resets (tgate) and the cmfb cell's reset switch
*   ph1d, ph1db  the two Cs bottom-plate switches to vcm (tgate)
*   ph2d, ph2db  the two Cs bottom-plate switches to the inputs (tgate) and the next stage's two
*                samplers (a minimum kit switch each, as benches/stage.inc)
*   ph2, ph2b    nothing: the top leaves them unconnected
*   strobe       the comparator's clock (its inputs 10 mV apart, so it decides and kicks back)
*   lclk         a logic input (the stage's inverter)
* The loads and the cal inverters run from their own supply, so that Vdd is the clock generator's.
* cal reaches the cell through two of the stage's inverters (real edges), rising inside phase 1 at
* 5 us and falling inside phase 1 at 25 us, after lclk, as the logic moves it.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}

Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vcmr vcm 0 {vcm}
* clk through 100 Ohm with 5 ns edges: low (phase 2) at the start, rises at 1, 21, 41, 61 us and
* falls at 11, 31, 51 us
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 9.995u 20u)
Rclk clks clk 100
Vcal cals 0 PWL(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0)
Xca cals calx vdl 0 inv
Xcb calx cal vdl 0 inv
X1 clk cal ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe lclk vdd 0 clkgen

* phase 1: output and summing-node resets, the cmfb's reset of vcmfb to vbn
Xr1 vcm vcm ph1 ph1b vdl 0 tgate
Xr2 vcm vcm ph1 ph1b vdl 0 tgate
Xr3 vcm vcm ph1 ph1b vdl 0 tgate
Xr4 vcm vcm ph1 ph1b vdl 0 tgate
* vbn: about 0.6 V from the bias cell
Vvbn vbn 0 0.6
Xcm vcm vcm vcmfb vcm vbn ph1 ph1b vdl 0 cmfb
* phase 1d: Cs bottom plates to vcm
Xb1 vcm vcm ph1d ph1db vdl 0 tgate
Xb2 vcm vcm ph1d ph1db vdl 0 tgate
* phase 2d: Cs bottom plates to the inputs; the next stage's samplers (their switches as in
* benches/stage.inc, W = 1)
Xb3 vcm vcm ph2d ph2db vdl 0 tgate
Xb4 vcm vcm ph2d ph2db vdl 0 tgate
XSNp vcm ph2d vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPp vcm ph2db vcm vdl sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNn vcm ph2d vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPn vcm ph2db vcm vdl sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strobe: the comparator; lclk: a logic input
Vcp cp 0 {vcm+0.005}
Vcn cn 0 {vcm-0.005}
XC cp cn strobe cq cqb vdl 0 comparator
Xl lclk lclkb vdl 0 inv
* wire, 20 fF a line that leaves the cell
Cw1 ph1 0 20f
Cw2 ph1b 0 20f
Cw3 ph1d 0 20f
Cw4 ph1db 0 20f
Cw5 ph2d 0 20f
Cw6 ph2db 0 20f
Cw7 strobe 0 20f
Cw8 lclk 0 20f
.ic v(cq)=0 v(cqb)={vdd}
* gear: trapezoidal integration rings on the supply current at each edge (review, minor list)
.option method=gear
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.save v(clk) v(cal) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(strobe) v(lclk) i(Vdd)
.control
set num_threads=1
let vs = vsup
let vh = vs/2
tran 1n 62u
let tc = @rtemp[temp]
echo "simulated: clkgen bench, cell clkgen with tgate, cmfb, comparator and inv loads (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), vdd = $&vs V, temp = $&tc C"
* every measure starts at -1; a failed measure keeps it, and the checks below catch it
let fails = 0
* -- phase 2 to phase 1 at 21 us (clk rises, cal = 1), window 21 to 22 us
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
let t_ph2d_lo = -1
let t_ph2db_hi = -1
let t_s_lo = -1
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
let v10 = 0.1*vs
let v90 = 0.9*vs
meas tran t_ph2d_lo when v(ph2d)=$&v10 fall=1 from=$&w0 to=$&w1
meas tran t_ph2db_hi when v(ph2db)=$&v90 rise=1 from=$&w0 to=$&w1
meas tran t_s_lo when v(strobe)=$&v10 rise=1 from=$&w0 to=$&w1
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
let ev = vector(6)
let ev[0] = t_s_r
let ev[1] = t_s_f
let ev[2] = t_l_r
let ev[3] = t_ph2d_lo
let ev[4] = t_ph2db_hi
let ev[5] = t_s_lo
let fails = fails + (vecmin(off2) lt 0) + (vecmin(on1) lt 0) + (vecmin(ev) lt 0)
let nonoverlap_21_ns = (vecmin(on1) - vecmax(off2))/1n
let ph2_to_ph2d_ns = (t_ph2d_f - t_ph2_f)/1n
let gap_ns = (t_ph1_r - t_ph2d_f)/1n
let strobe_after_ph2d_ns = (t_s_r - t_ph2d_f)/1n
let window_ns = (t_ph1_r - t_s_r)/1n
let smp_off = 0.5*(t_ph2d_lo + t_ph2db_hi + abs(t_ph2d_lo - t_ph2db_hi))
let strobe_after_sampler_ns = (t_s_lo - smp_off)/1n
let strobe_width_ns = (t_s_f - t_s_r)/1n
let lclk_after_strobe_ns = (t_l_r - t_s_r)/1n
let lclk_after_ph1_ns = (t_l_r - t_ph1_r)/1n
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
let fails = fails + (vecmin(off1) lt 0) + (vecmin(on2) lt 0) + (u_l_f lt 0)
let nonoverlap_12_ns = (vecmin(on2) - vecmax(off1))/1n
let ph1_to_ph1d_ns = (u_ph1d_f - u_ph1_f)/1n
let lclk_before_ph1_end_ns = (u_ph1_f - u_l_f)/1n
let no = vector(2)
let no[0] = nonoverlap_12_ns
let no[1] = nonoverlap_21_ns
let nonoverlap_min_ns = vecmin(no)
let nonoverlap_max_ns = vecmax(no)
let dd = vector(2)
let dd[0] = ph1_to_ph1d_ns
let dd[1] = ph2_to_ph2d_ns
let phd_delay_min_ns = vecmin(dd)
* -- edge counts after 0.5 us (a mean times the length, rounded to a whole count). High in phase 1 (rise at 1, 21, 41, 61 us): ph1 ph1d ph2b ph2db
* lclk; high in phase 2 (rise at 11, 31, 51 us): ph2 ph2d ph1b ph1db; strobe once (21 us, cal = 1)
let n = length(time)
let late = time[1,n-1] gt 0.5u
let glitches = 0
foreach sig ph1 ph1d ph2b ph2db lclk
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let glitches = glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 4)
end
foreach sig ph2 ph2d ph1b ph1db
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let glitches = glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 3)
end
* strobe: any excursion above 10% of vdd counts while cal (at the cell's pin) is low
let calhi = v(cal) gt vh
let calhi1 = calhi[1,n-1]
let shi = v(strobe) gt 0.1*vs
let sup = shi[1,n-1] gt shi[0,n-2]
let strobe_edges_cal0 = floor(mean(sup*(1 - calhi1))*(n-1) + 0.5)
let shh = v(strobe) gt vh
let shup = shh[1,n-1] gt shh[0,n-2]
let strobe_edges_cal1 = floor(mean(shup*calhi1)*(n-1) + 0.5)
* -- supply: one whole period with the strobe (21 to 41 us), and the idle current in phase 1
let iavg = 1
let iidle = 1
meas tran iavg avg i(Vdd) from=21u to=41u
meas tran iidle find i(Vdd) at=60u
let fails = fails + (iavg gt 0) + (iidle gt 0)
let idd_avg_na = -iavg/1n
let idd_static_na = -iidle/1n
echo "edge_failures = $&fails"
echo "glitches = $&glitches"
echo "strobe_edges_cal1 = $&strobe_edges_cal1"
echo "strobe_edges_cal0 = $&strobe_edges_cal0"
* a missed edge or current leaves no timing figure: the rows on them then fail as missing
if fails gt 0
  echo "ERROR: $&fails edges or currents were not measured; no timing figures"
  quit 1
end
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "ph1_to_ph1d_ns = $&ph1_to_ph1d_ns"
echo "ph2_to_ph2d_ns = $&ph2_to_ph2d_ns"
echo "phd_delay_min_ns = $&phd_delay_min_ns"
echo "gap_ns = $&gap_ns"
echo "strobe_after_ph2d_ns = $&strobe_after_ph2d_ns"
echo "window_ns = $&window_ns"
echo "strobe_after_sampler_ns = $&strobe_after_sampler_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "lclk_after_strobe_ns = $&lclk_after_strobe_ns"
echo "lclk_after_ph1_ns = $&lclk_after_ph1_ns"
echo "lclk_before_ph1_end_ns = $&lclk_before_ph1_end_ns"
echo "idd_avg_na = $&idd_avg_na"
echo "idd_static_na = $&idd_static_na"
.endc
.end
