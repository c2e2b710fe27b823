* clkgen bench: the clock generator alone, loaded as the stage loads it, in two runs.
* Run 1, the normal mode (lnm = 0): three 50 kHz periods, the search's cal = 1 for one phase-2 to
* phase-1 change and cal = 0 for three (review R14). Its figures are those of the cell before the
* low-noise mode, and the reset outputs must copy phase 1 while phZ and phF stay still.
* Run 2, the low-noise mode (lnm = 1, architecture "Modes"), seven periods A to G from 1 us:
* lnm rises at 5 us inside phase 1 of A, so A stays normal and B (21 to 41 us) is the first
* low-noise period, C the next; cal rises at 61.4 us inside phase R of D, as the logic moves it on
* lclk, so D ends in the normal phases and E (81 to 101 us) runs normal with lnm = 1 and cal = 1
* (review R32); cal falls at 101.4 us inside phase R of F, which ends low-noise; lnm falls at
* 115 us inside phase 2 of F, so G (from 121 us) is normal again.
* Run 1 figures (ns unless named), from the phase-2 to phase-1 change at 21 us (cal = 1) and the
* phase-1 to phase-2 change at 31 us:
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
*   glitches             extra or missing edges on every output over the run (0 expected; phR
*                        and phRb as ph1 and ph1b, none on phZ, phZb, phF, phFb)
*   idd_avg_na, idd_static_na   the clock generator's own supply: one whole period (21 to 41 us,
*                        with the strobe and a cal edge) and deep in phase 1 (60 us)
*   phr_skew_ns          the largest distance of a phR or phRb edge from the ph1 or ph1b edge it
*                        copies (rise at 21 us, fall at 31 us, 50%)
* Run 2 figures, the worse of periods B and C (low-noise, cal = 0) unless named:
*   lnm_phr_width_ns, lnm_phr_width_max_ns   phase R, phR's rise to its fall (50%): the shorter
*                        and the longer of B and C
*   lnm_rz_gap_ns        last of phR, phRb off to first of phZ, phZb on
*   lnm_zf_gap_ns        last of phZ, phZb off (Cf' leaves the summing node) to first of phF, phFb,
*                        ph2, ph2b on (Cf's far plate joins its output as phase 2 begins)
*   lnm_z_before_ph1d_ns last of phZ, phZb off to ph1d's fall: Cf' leaves before the Cs bottom
*                        plates leave vcm, as ph1 leaves before ph1d
*   lnm_f_after_ph2d_ns  ph2d's fall to the first of phF's fall, phFb's rise: Cf's far plate stays
*                        on its output until the next stage's sampler has opened
*   lnm_reset_residual_uv, lnm_reset_settle_ns   in a copy of one side's reset network: Cs
*                        (6.48 pF, 20 units of the drawn array) from the bottom plate bp to sp,
*                        0.42 pF more at sp (Cf, whose far plate sits at vcm in phase R, and Cp), sp
*                        to vcm through a kit switch on phR, bp to vcm on ph1d and to vcm + 62.5 mV
*                        (input CM +50 mV and half of 25 mV) on ph2d, vcm through 1 kOhm, and sp
*                        held at vcm in phase 2 by an ideal bench switch (the virtual ground): sp's
*                        distance from vcm 5 ns before the switch starts to open (the earlier of
*                        phR through 90% and phRb through 10% of vdd), and the time from phR's
*                        rise to sp's last 10 uV crossing before then (the 58 mV kick that ph1d
*                        gives sp 45 ns into phase R must be gone; the outputs and the cmfb's
*                        0.2 pF reset through the same switches on less than a sixth of this
*                        capacitance)
*   lnm_phz_first_us     phZ's first rise in the run: lnm rose at 5 us, inside period A, and is
*                        taken at clk's rise at 21 us, so B's phase Z is the first (about 22 us)
*   lnm_phr_skew_ns      phr_skew_ns in period E (normal phases with lnm = 1 and cal = 1)
*   lnm_glitches         extra or missing edges on every output over run 2 (0 expected)
*   lnm_strobe_edges_cal1, lnm_strobe_edges_cal0   as run 1 (2 and 0 expected: E and F begin
*                        with cal = 1)
*   idd_lnm_na           the supply over period C (41 to 61 us), low-noise, no strobe
*   idd_lnm_cal_na       the supply over period E (81 to 101 us), lnm = 1 and cal = 1, a strobe
* Every edge figure starts failed (-1); edge_failures and lnm_edge_failures count the edges that a
* measure missed, and a run with any stops (exit 1) before its timing figures.
* Loads, counted from spice/risvma.spice, each the real cell with its switched nodes at vcm, plus
* 20 fF of wire on each line that leaves the cell (the project's estimate until the top is drawn):
*   ph1, ph1b    the four phase-1 resets (tgate) and the cmfb cell's reset switch
*   ph1d, ph1db  the two Cs bottom-plate switches to vcm (tgate; one in the reset network above)
*   ph2d, ph2db  the two Cs bottom-plate switches to the inputs (tgate; one in the reset network)
*                and the next stage's two samplers (a minimum kit switch each, as benches/stage.inc)
*   ph2, ph2b    nothing: the top leaves them unconnected
*   strobe       the comparator's clock (its inputs 10 mV apart, so it decides and kicks back)
*   lclk         a logic input (the stage's inverter)
* and, for the outputs that the top does not connect yet (architecture "Modes"), the switches that
* the low-noise stage will hang on them:
*   phR, phRb    the same four resets and a second cmfb cell: the integration moves them from ph1
*                to phR, so until then the bench counts them twice (on ph1 and phR) in the supply
*   phZ, phZb    on each side Cf''s T (two switches in series on phZ, their middle to vcm on phZb)
*                and the switch of the 1 pF load for phase Z: four tgates a side
*   phF, phFb    on each side Cf's far plate to its output (on phF) and to vcm (on phFb)
* The loads and the cal and lnm inverters run from their own supply, so that Vdd is the clock
* generator's. cal and lnm reach the cell through two of the stage's inverters (real edges).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}
* run 2's switch: 0 for run 1 (lnm held at 0, cal 5 to 25 us), 1 for run 2 (alterparam)
.param lnmrun = 0
.param tcalr = {5u + lnmrun*56.4u}
.param tcalf = {25u + lnmrun*76.4u}

Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vcmr vcm 0 {vcm}
* clk through 100 Ohm with 5 ns edges: low (phase 2) at the start, rises at 1, 21, 41, 61, 81,
* 101 us and falls at 11, 31, 51, 71, 91 us
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 9.995u 20u)
Rclk clks clk 100
Vcal cals 0 PWL(0 0 {tcalr} 0 {tcalr+5n} {vdd} {tcalf} {vdd} {tcalf+5n} 0)
Xca cals calx vdl 0 inv
Xcb calx cal vdl 0 inv
Vlnm lnms 0 PWL(0 0 5u 0 5.005u {lnmrun*vdd} 115u {lnmrun*vdd} 115.005u 0)
Xla lnms lnmx vdl 0 inv
Xlb lnmx lnm vdl 0 inv
X1 clk cal lnm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe lclk phr phrb phz phzb phf phfb vdd 0
+ clkgen

* phase 1: output and summing-node resets, the cmfb's reset of vcmfb to vbn
Xr1 vcm vcm ph1 ph1b vdl 0 tgate
Xr2 vcm vcm ph1 ph1b vdl 0 tgate
Xr3 vcm vcm ph1 ph1b vdl 0 tgate
Xr4 vcm vcm ph1 ph1b vdl 0 tgate
* vbn: about 0.6 V from the bias cell
Vvbn vbn 0 0.6
Xcm vcm vcm vcmfb vcm vbn ph1 ph1b vdl 0 cmfb
* phase 1d: Cs bottom plates to vcm (Xb1 in the reset network)
Xb1 bp vcmn ph1d ph1db vdl 0 tgate
Xb2 vcm vcm ph1d ph1db vdl 0 tgate
* phase 2d: Cs bottom plates to the inputs (Xb3 in the reset network); the next stage's samplers
* (their switches as in benches/stage.inc, W = 1)
Xb3 vin bp ph2d ph2db vdl 0 tgate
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
* phase R: the same resets (Xr5 in the reset network) and a second cmfb cell
Xr5 sp vcmn phr phrb vdl 0 tgate
Xr6 vcm vcm phr phrb vdl 0 tgate
Xr7 vcm vcm phr phrb vdl 0 tgate
Xr8 vcm vcm phr phrb vdl 0 tgate
Xcm2 vcm vcm vcmfb2 vcm vbn phr phrb vdl 0 cmfb
* phase Z, each side: Cf''s T (Xz1, Xz2 in series, Xz3 their middle to vcm), the 1 pF load's switch
Xz1p vcm vcm phz phzb vdl 0 tgate
Xz2p vcm vcm phz phzb vdl 0 tgate
Xz3p vcm vcm phzb phz vdl 0 tgate
Xz4p vcm vcm phz phzb vdl 0 tgate
Xz1n vcm vcm phz phzb vdl 0 tgate
Xz2n vcm vcm phz phzb vdl 0 tgate
Xz3n vcm vcm phzb phz vdl 0 tgate
Xz4n vcm vcm phz phzb vdl 0 tgate
* Cf's far plates, each side: to its output on phF, to vcm on phFb
Xf1p vcm vcm phf phfb vdl 0 tgate
Xf2p vcm vcm phfb phf vdl 0 tgate
Xf1n vcm vcm phf phfb vdl 0 tgate
Xf2n vcm vcm phfb phf vdl 0 tgate
* the reset network's capacitors and sources (one side of the stage); in phase 2 an ideal
* bench switch on ph2 (no load on it) holds sp at vcm, as the amplifier's virtual ground does
Rvcm vcm vcmn 1k
Vin vin 0 {vcm+0.0625}
Ccs bp sp 6.48p
Csp sp 0 0.42p
Svg sp vcmn ph2 0 vgnd
.model vgnd sw vt={vdd/2} vh=0 ron=100 roff=1e15
* wire, 20 fF a line that leaves the cell
Cw1 ph1 0 20f
Cw2 ph1b 0 20f
Cw3 ph1d 0 20f
Cw4 ph1db 0 20f
Cw5 ph2d 0 20f
Cw6 ph2db 0 20f
Cw7 strobe 0 20f
Cw8 lclk 0 20f
Cw9 phr 0 20f
Cw10 phrb 0 20f
Cw11 phz 0 20f
Cw12 phzb 0 20f
Cw13 phf 0 20f
Cw14 phfb 0 20f
.ic v(cq)=0 v(cqb)={vdd}
* gear: trapezoidal integration rings on the supply current at each edge (review, minor list)
.option method=gear
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.save v(clk) v(cal) v(lnm) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(strobe)
+ v(lclk) v(phr) v(phrb) v(phz) v(phzb) v(phf) v(phfb) v(sp) v(vcmn) i(Vdd)
.control
set num_threads=1
let vs = vsup
let vh = vs/2
tran 1n 62u
let tc = @rtemp[temp]
echo "simulated: clkgen bench, cell clkgen with tgate, cmfb, comparator and inv loads (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), vdd = $&vs V, temp = $&tc C"
echo "run 1: the normal mode (lnm low)"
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
let t_phr_r = -1
let t_phrb_f = -1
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
meas tran t_phr_r when v(phr)=$&vh rise=1 from=$&w0 to=$&w1
meas tran t_phrb_f when v(phrb)=$&vh fall=1 from=$&w0 to=$&w1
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
let ev = vector(8)
let ev[0] = t_s_r
let ev[1] = t_s_f
let ev[2] = t_l_r
let ev[3] = t_ph2d_lo
let ev[4] = t_ph2db_hi
let ev[5] = t_s_lo
let ev[6] = t_phr_r
let ev[7] = t_phrb_f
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
let u_phr_f = -1
let u_phrb_r = -1
meas tran u_ph1_f when v(ph1)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph1d_f when v(ph1d)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph1b_r when v(ph1b)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph1db_r when v(ph1db)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2_r when v(ph2)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2d_r when v(ph2d)=$&vh rise=1 from=$&w0 to=$&w1
meas tran u_ph2b_f when v(ph2b)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_ph2db_f when v(ph2db)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_l_f when v(lclk)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_phr_f when v(phr)=$&vh fall=1 from=$&w0 to=$&w1
meas tran u_phrb_r when v(phrb)=$&vh rise=1 from=$&w0 to=$&w1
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
let fails = fails + (u_phr_f lt 0) + (u_phrb_r lt 0)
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
* phR and phRb against the ph1 and ph1b edges that they copy in the normal mode
let sk = vector(4)
let sk[0] = abs(t_phr_r - t_ph1_r)
let sk[1] = abs(t_phrb_f - t_ph1b_f)
let sk[2] = abs(u_phr_f - u_ph1_f)
let sk[3] = abs(u_phrb_r - u_ph1b_r)
let phr_skew_ns = vecmax(sk)/1n
* -- edge counts after 0.5 us (a mean times the length, rounded to a whole count). High in phase 1
* (rise at 1, 21, 41, 61 us): ph1 ph1d ph2b ph2db lclk phr; high in phase 2 (rise at 11, 31, 51
* us): ph2 ph2d ph1b ph1db phrb; no edge: phz phzb phf phfb; strobe once (21 us, cal = 1)
let n = length(time)
let late = time[1,n-1] gt 0.5u
let glitches = 0
foreach sig ph1 ph1d ph2b ph2db lclk phr
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let glitches = glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 4)
end
foreach sig ph2 ph2d ph1b ph1db phrb
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let glitches = glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 3)
end
* phZ and phF: no rise and no fall after 0.5 us (phZ low, phF high throughout)
foreach sig phz phzb phf phfb
  let hi = v($sig) gt vh
  let ch = abs(hi[1,n-1] - hi[0,n-2])
  let glitches = glitches + floor(mean(ch*late)*(n-1) + 0.5)
end
* and phZ low, phF high at the end
let glitches = glitches + (v(phz)[n-1] gt vh) + (v(phzb)[n-1] lt vh)
let glitches = glitches + (v(phf)[n-1] lt vh) + (v(phfb)[n-1] gt vh)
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
echo "phr_skew_ns = $&phr_skew_ns"

* ---- run 2: the low-noise mode
alterparam lnmrun = 1
reset
tran 1n 124u
echo "run 2: the low-noise mode (lnm high from 5 to 115 us, cal high from 61.4 to 101.4 us)"
let vs = vsup
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let fails = 0
* sp's distance from vcm behind its 1 kOhm (the reset network)
let adv = abs(v(sp) - v(vcmn))
* -- periods B (21 to 41 us, the first low-noise period) and C (41 to 61 us, the next): phase R
* from phase 1's start, then phase Z; figures are the worse of the two (the line's interior keeps
* some charge from one period to the next, so C's phase R is the shorter)
let wid = vector(2)
let rzg = vector(2)
let zfg = vector(2)
let zbd = vector(2)
let fad = vector(2)
let res = vector(2)
let stl = vector(2)
let k = 0
foreach t0 21 41
  let a0 = $t0*1u
  let a1 = a0 + 1u
  let a2 = a0 + 0.3u
  let a3 = a0 + 9u
  let c0 = a0 + 10u
  let c1 = c0 + 1u
  let e_ph2d_f = -1
  let e_phr_r = -1
  let e_phf_f = -1
  let e_phfb_r = -1
  let e_phr_f = -1
  let e_phrb_r = -1
  let e_phr_f90 = -1
  let e_phrb_r10 = -1
  let e_phz_r = -1
  let e_phzb_f = -1
  let e_phz_f = -1
  let e_phzb_r = -1
  let e_phf_r = -1
  let e_phfb_f = -1
  let e_ph2_r = -1
  let e_ph2b_f = -1
  let e_ph1d_f = -1
  meas tran e_ph2d_f when v(ph2d)=$&vh fall=1 from=$&a0 to=$&a1
  meas tran e_phr_r when v(phr)=$&vh rise=1 from=$&a0 to=$&a1
  meas tran e_phf_f when v(phf)=$&vh fall=1 from=$&a0 to=$&a1
  meas tran e_phfb_r when v(phfb)=$&vh rise=1 from=$&a0 to=$&a1
  meas tran e_phr_f when v(phr)=$&vh fall=1 from=$&a2 to=$&a3
  meas tran e_phrb_r when v(phrb)=$&vh rise=1 from=$&a2 to=$&a3
  meas tran e_phr_f90 when v(phr)=$&v90 fall=1 from=$&a2 to=$&a3
  meas tran e_phrb_r10 when v(phrb)=$&v10 rise=1 from=$&a2 to=$&a3
  meas tran e_phz_r when v(phz)=$&vh rise=1 from=$&a2 to=$&a3
  meas tran e_phzb_f when v(phzb)=$&vh fall=1 from=$&a2 to=$&a3
  meas tran e_phz_f when v(phz)=$&vh fall=1 from=$&c0 to=$&c1
  meas tran e_phzb_r when v(phzb)=$&vh rise=1 from=$&c0 to=$&c1
  meas tran e_phf_r when v(phf)=$&vh rise=1 from=$&c0 to=$&c1
  meas tran e_phfb_f when v(phfb)=$&vh fall=1 from=$&c0 to=$&c1
  meas tran e_ph2_r when v(ph2)=$&vh rise=1 from=$&c0 to=$&c1
  meas tran e_ph2b_f when v(ph2b)=$&vh fall=1 from=$&c0 to=$&c1
  meas tran e_ph1d_f when v(ph1d)=$&vh fall=1 from=$&c0 to=$&c1
  let ev = vector(17)
  let ev[0] = e_ph2d_f
  let ev[1] = e_phr_r
  let ev[2] = e_phf_f
  let ev[3] = e_phfb_r
  let ev[4] = e_phr_f
  let ev[5] = e_phrb_r
  let ev[6] = e_phr_f90
  let ev[7] = e_phrb_r10
  let ev[8] = e_phz_r
  let ev[9] = e_phzb_f
  let ev[10] = e_phz_f
  let ev[11] = e_phzb_r
  let ev[12] = e_phf_r
  let ev[13] = e_phfb_f
  let ev[14] = e_ph2_r
  let ev[15] = e_ph2b_f
  let ev[16] = e_ph1d_f
  let fails = fails + (vecmin(ev) lt 0)
  let wid[k] = (e_phr_f - e_phr_r)/1n
  let offr = vector(2)
  let offr[0] = e_phr_f
  let offr[1] = e_phrb_r
  let onz = vector(2)
  let onz[0] = e_phz_r
  let onz[1] = e_phzb_f
  let rzg[k] = (vecmin(onz) - vecmax(offr))/1n
  let offz = vector(2)
  let offz[0] = e_phz_f
  let offz[1] = e_phzb_r
  let onf = vector(4)
  let onf[0] = e_phf_r
  let onf[1] = e_phfb_f
  let onf[2] = e_ph2_r
  let onf[3] = e_ph2b_f
  let zfg[k] = (vecmin(onf) - vecmax(offz))/1n
  let zbd[k] = (e_ph1d_f - vecmax(offz))/1n
  let fo = vector(2)
  let fo[0] = e_phf_f
  let fo[1] = e_phfb_r
  let fad[k] = (vecmin(fo) - e_ph2d_f)/1n
* the reset switch opens at the earlier of phR through 90% and phRb through 10%; sp is read 5 ns
* before, ahead of the edge's own kick through the switch's overlap capacitance
  let op = vector(2)
  let op[0] = e_phr_f90
  let op[1] = e_phrb_r10
  let t_open = vecmin(op) - 5n
  let r_d = 1
  meas tran r_d find adv at=$&t_open
  let res[k] = r_d/1u
* the last time sp was 10 uV or more from vcm before the switch opens, from phase R's start
  let t_s = -1
  meas tran t_s when adv=10u cross=last from=$&e_phr_r to=$&t_open
  let fails = fails + (t_s lt 0)
  let stl[k] = (t_s - e_phr_r)/1n
  let k = k + 1
end
let lnm_phr_width_ns = vecmin(wid)
let lnm_phr_width_max_ns = vecmax(wid)
let lnm_rz_gap_ns = vecmin(rzg)
let lnm_zf_gap_ns = vecmin(zfg)
let lnm_z_before_ph1d_ns = vecmin(zbd)
let lnm_f_after_ph2d_ns = vecmin(fad)
let lnm_reset_residual_uv = vecmax(res)
let lnm_reset_settle_ns = vecmax(stl)
let b_phz_first = -1
meas tran b_phz_first when v(phz)=$&vh rise=1 from=0.5u to=124u
let fails = fails + (b_phz_first lt 0)
let lnm_phz_first_us = b_phz_first/1u
* -- period E (81 to 101 us, lnm = 1, cal = 1): phR and phRb copy ph1 and ph1b
let d_ph1_r = -1
let d_ph1b_f = -1
let d_phr_r = -1
let d_phrb_f = -1
let d_ph1_f = -1
let d_ph1b_r = -1
let d_phr_f = -1
let d_phrb_r = -1
meas tran d_ph1_r when v(ph1)=$&vh rise=1 from=81u to=82u
meas tran d_ph1b_f when v(ph1b)=$&vh fall=1 from=81u to=82u
meas tran d_phr_r when v(phr)=$&vh rise=1 from=81u to=82u
meas tran d_phrb_f when v(phrb)=$&vh fall=1 from=81u to=82u
meas tran d_ph1_f when v(ph1)=$&vh fall=1 from=91u to=92u
meas tran d_ph1b_r when v(ph1b)=$&vh rise=1 from=91u to=92u
meas tran d_phr_f when v(phr)=$&vh fall=1 from=91u to=92u
meas tran d_phrb_r when v(phrb)=$&vh rise=1 from=91u to=92u
let ed = vector(8)
let ed[0] = d_ph1_r
let ed[1] = d_ph1b_f
let ed[2] = d_phr_r
let ed[3] = d_phrb_f
let ed[4] = d_ph1_f
let ed[5] = d_ph1b_r
let ed[6] = d_phr_f
let ed[7] = d_phrb_r
let fails = fails + (vecmin(ed) lt 0)
let sk = vector(4)
let sk[0] = abs(d_phr_r - d_ph1_r)
let sk[1] = abs(d_phrb_f - d_ph1b_f)
let sk[2] = abs(d_phr_f - d_ph1_f)
let sk[3] = abs(d_phrb_r - d_ph1b_r)
let lnm_phr_skew_ns = vecmax(sk)/1n
* -- edge counts after 0.5 us, rises (a mean times the length, rounded to a whole count):
* phase 1 begins at 1, 21, 41, 61, 81, 101, 121 us: ph1 ph1d ph2b ph2db lclk phr, 7 each;
* phase 2 begins at 11, 31, 51, 71, 91, 111 us: ph2 ph2d ph1b ph1db, 6 each;
* phrb rises as phR ends: 11 (A), about 22 (B) and 42 (C, phase R), 71 (D, normal from cal's
* rise at 61.4 us), 91 (E), about 102.4 us (F, phase R from cal's fall at 101.4 us): 6;
* phz rises after phase R in B, C and F: 3; phzb rises as phase 1 ends in B, C and F: 3;
* phf rises at 31 (B), 51 (C), 61.4 (D, cal = 1 rejoins the far plate) and 111 us (F): 4;
* phfb rises at 21 (B), 41 (C), 61 (D) and 101.4 us (F, cal's fall): 4; G (from 121 us) is normal
let n = length(time)
let late = time[1,n-1] gt 0.5u
let lnm_glitches = 0
foreach sig ph1 ph1d ph2b ph2db lclk phr
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let lnm_glitches = lnm_glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 7)
end
foreach sig ph2 ph2d ph1b ph1db phrb
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let lnm_glitches = lnm_glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 6)
end
foreach sig phz phzb
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let lnm_glitches = lnm_glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 3)
end
foreach sig phf phfb
  let hi = v($sig) gt vh
  let up = hi[1,n-1] gt hi[0,n-2]
  let lnm_glitches = lnm_glitches + abs(floor(mean(up*late)*(n-1) + 0.5) - 4)
end
let calhi = v(cal) gt vh
let calhi1 = calhi[1,n-1]
let shi = v(strobe) gt 0.1*vs
let sup = shi[1,n-1] gt shi[0,n-2]
let lnm_strobe_edges_cal0 = floor(mean(sup*(1 - calhi1))*(n-1) + 0.5)
let shh = v(strobe) gt vh
let shup = shh[1,n-1] gt shh[0,n-2]
let lnm_strobe_edges_cal1 = floor(mean(shup*calhi1)*(n-1) + 0.5)
* -- supply: period C (low-noise, cal = 0, after a low-noise period) and period E (lnm = 1,
* cal = 1, a strobe)
let ic = 1
let ie = 1
meas tran ic avg i(Vdd) from=41u to=61u
meas tran ie avg i(Vdd) from=81u to=101u
let fails = fails + (ic gt 0) + (ie gt 0)
let idd_lnm_na = -ic/1n
let idd_lnm_cal_na = -ie/1n
echo "lnm_edge_failures = $&fails"
echo "lnm_glitches = $&lnm_glitches"
echo "lnm_strobe_edges_cal1 = $&lnm_strobe_edges_cal1"
echo "lnm_strobe_edges_cal0 = $&lnm_strobe_edges_cal0"
if fails gt 0
  echo "ERROR: $&fails edges or currents of run 2 were not measured; no timing figures"
  quit 1
end
echo "lnm_phr_width_ns = $&lnm_phr_width_ns"
echo "lnm_phr_width_max_ns = $&lnm_phr_width_max_ns"
echo "lnm_rz_gap_ns = $&lnm_rz_gap_ns"
echo "lnm_zf_gap_ns = $&lnm_zf_gap_ns"
echo "lnm_z_before_ph1d_ns = $&lnm_z_before_ph1d_ns"
echo "lnm_f_after_ph2d_ns = $&lnm_f_after_ph2d_ns"
echo "lnm_reset_residual_uv = $&lnm_reset_residual_uv"
echo "lnm_reset_settle_ns = $&lnm_reset_settle_ns"
echo "lnm_phz_first_us = $&lnm_phz_first_us"
echo "lnm_phr_skew_ns = $&lnm_phr_skew_ns"
echo "idd_lnm_na = $&idd_lnm_na"
echo "idd_lnm_cal_na = $&idd_lnm_cal_na"
.endc
.end
