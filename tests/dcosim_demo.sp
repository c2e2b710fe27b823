* dcosim_demo: the trim logic (rtl/sar_trim.sv, VOTES = 1) running in ngspice through d_cosim
* (Icarus), with a bench comparator that is 1 while the code is below a boundary.
* Digital outputs reach the analog side through kit inverters (sky130_fd_sc_hd__inv_1, two in
* series) so that the edges the analog blocks see are real; every bridge edge is set here.
*
* A test of the project (make dcosim-demo, run by tests/run_all.sh), not a bench of the stage.
* Needs: make rtl (build/rtl/sar_trim_v1.vvp), and ROOT set to the project root; the deck may run
* in any folder.
* Checks, each a count in demo_failures (0 expected), and exits 1 when any fails or the logic is
* missing:
*   - the search ends at code 41, the largest code below the bench comparator's boundary 41.3
*   - at the end done = 1 and cal = 0
*   - cal rises on lclk edge 5 (90 us: four periods after the start) and done on edge 11 (210 us,
*     six decisions later), each within 2 ns (300 ps of d_cosim delay and two inverters)
*   - cal falls with done (within 1 ns)
*   - cal's edge at the analog side is real: 10-90% rise between 10 ps and 1 ns
* A measure that does not run keeps its start value (-1), which fails its check.
* Prints: code, code_expected, cal, done, t_cal_us, t_done_us, cal_rise_ps, demo_failures.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsup = 1.8
* Search boundary in codes: the bench comparator says outp > outn while code < bound, so the
* search must end at the largest code below it.
.param bound = 41.3
.csparam bound = 41.3
.csparam tper = 20u

vdd vdd 0 {vsup}

* lclk: 50 kHz, 5 ns edges, first rising edge at 10 us (edge k at 10 + 20(k-1) us).
vlclk lclk 0 pulse(0 {vsup} 9.9975u 5n 5n 9.995u 20u)
* Reset: a falling edge after t = 0 (d_cosim's inputs start at 0 without an event, so Icarus
* would see no negedge of rst_n at t = 0), released at 3 us; start high from 4 us.
vrst rst_n 0 pwl(0 {vsup} 1u {vsup} 1.005u 0 3u 0 3.005u {vsup})
vstart start 0 pwl(0 0 4u 0 4.005u {vsup})

* Bench comparator: 1 while the code read from the inverter outputs is below bound.
bcmp cmp 0 v = {vsup} * ((32*(v(b5) > {vsup/2}) + 16*(v(b4) > {vsup/2}) + 8*(v(b3) > {vsup/2})
+ + 4*(v(b2) > {vsup/2}) + 2*(v(b1) > {vsup/2}) + (v(b0) > {vsup/2})) < {bound})

* Analog to digital: one threshold at vdd/2 (two thresholds would pass x through a clock edge,
* and Verilog counts 0->x and x->1 as two posedges).
aadc [lclk rst_n start cmp] [d_clk d_rst_n d_start d_cmp] adc_vdd2
.model adc_vdd2 adc_bridge(in_low = {vsup/2} in_high = {vsup/2} rise_delay = 100p fall_delay = 100p)

* The logic: ports in declaration order of sar_trim_cosim (inputs, then outputs).
* The .vvp is found in the folder ngspice is in when tran starts: $ROOT/build/rtl (see .control).
alogic [d_clk d_rst_n d_start d_cmp] [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] sar_logic
.model sar_logic d_cosim simulation = "ivlng" sim_args = ["sar_trim_v1.vvp"] delay = 300p

* Digital to analog: a flop-like 100 ps edge into the first inverter.
adac [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [cal_i done_i b5_i b4_i b3_i b2_i b1_i b0_i] dac_vdd
.model dac_vdd dac_bridge(out_low = 0 out_high = {vsup} out_undef = {vsup/2} t_rise = 100p t_fall = 100p)

* Two kit inverters per line; the second drives the line's load (DAC switch gates, ~10 fF).
xi1cal cal_i  vss vss vdd vdd cal_n  sky130_fd_sc_hd__inv_1
xi2cal cal_n  vss vss vdd vdd cal    sky130_fd_sc_hd__inv_1
xi1dn  done_i vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1
xi2dn  done_n vss vss vdd vdd done   sky130_fd_sc_hd__inv_1
xi1b5  b5_i   vss vss vdd vdd b5_n   sky130_fd_sc_hd__inv_1
xi2b5  b5_n   vss vss vdd vdd b5     sky130_fd_sc_hd__inv_1
xi1b4  b4_i   vss vss vdd vdd b4_n   sky130_fd_sc_hd__inv_1
xi2b4  b4_n   vss vss vdd vdd b4     sky130_fd_sc_hd__inv_1
xi1b3  b3_i   vss vss vdd vdd b3_n   sky130_fd_sc_hd__inv_1
xi2b3  b3_n   vss vss vdd vdd b3     sky130_fd_sc_hd__inv_1
xi1b2  b2_i   vss vss vdd vdd b2_n   sky130_fd_sc_hd__inv_1
xi2b2  b2_n   vss vss vdd vdd b2     sky130_fd_sc_hd__inv_1
xi1b1  b1_i   vss vss vdd vdd b1_n   sky130_fd_sc_hd__inv_1
xi2b1  b1_n   vss vss vdd vdd b1     sky130_fd_sc_hd__inv_1
xi1b0  b0_i   vss vss vdd vdd b0_n   sky130_fd_sc_hd__inv_1
xi2b0  b0_n   vss vss vdd vdd b0     sky130_fd_sc_hd__inv_1
vss vss 0 0
ccal  cal  0 10f
cdone done 0 10f
cb5   b5   0 10f
cb4   b4   0 10f
cb3   b3   0 10f
cb2   b2   0 10f
cb1   b1   0 10f
cb0   b0   0 10f

.save v(lclk) v(cmp) v(cal) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)

.control
set num_threads=1
* d_cosim opens the .vvp when the analysis starts, relative to the current folder, and netlist
* strings are lower-cased: so the path is taken from $ROOT here (setcs keeps its case), checked,
* and tran runs in that folder (so that nothing ngspice writes lands in the project's root).
* A missing .vvp fails the deck here: d_cosim alone only warns, and the run can hang.
setcs vvp = "$ROOT/build/rtl/sar_trim_v1.vvp"
set vvp_found = `ls $vvp 2>/dev/null | wc -l`
if $vvp_found = 0
  echo error: no logic at $vvp (make rtl, and set ROOT to the project root)
  quit 1
end
setcs here = `pwd`
cd $ROOT/build/rtl
tran 10n 220u
cd $here

* Every figure starts failed, so that a measure that does not run cannot pass.
let vh = 0.9
let code_v = 32*(v(b5) gt vh) + 16*(v(b4) gt vh) + 8*(v(b3) gt vh) + 4*(v(b2) gt vh) + 2*(v(b1) gt vh) + (v(b0) gt vh)
let last = length(code_v) - 1
let code_end = code_v[last]
let code_expected = ceil(bound) - 1
let cal_end = v(cal)[last] gt vh
let done_end = v(done)[last] gt vh
let t_cal = -1
let t_cal_off = -1
let t_done = -1
let t_cal_10 = 0
let t_cal_90 = -1
meas tran t_cal when v(cal) = 0.9 rise = 1
meas tran t_cal_off when v(cal) = 0.9 fall = 1
meas tran t_done when v(done) = 0.9 rise = 1
meas tran t_cal_10 when v(cal) = 0.18 rise = 1
meas tran t_cal_90 when v(cal) = 1.62 rise = 1
let t_cal_us = t_cal * 1e6
let t_done_us = t_done * 1e6
let cal_rise_ps = (t_cal_90 - t_cal_10) * 1e12
* Expected with VOTES = 1: cal on edge 5 (90 us), done and cal off on edge 11 (210 us),
* each 300 ps of d_cosim delay plus two inverters later (under 2 ns).
let fail_code = code_end ne code_expected
let fail_ends = (done_end ne 1) + (cal_end ne 0)
let fail_cal = abs(t_cal - (10u + 4*tper)) gt 2n
let fail_done = abs(t_done - (10u + 10*tper)) gt 2n
let fail_off = abs(t_cal_off - t_done) gt 1n
let fail_edge = (cal_rise_ps lt 10) + (cal_rise_ps gt 1000)
let demo_failures = fail_code + fail_ends + fail_cal + fail_done + fail_off + fail_edge
echo code = $&code_end
echo code_expected = $&code_expected
echo cal = $&cal_end
echo done = $&done_end
echo t_cal_us = $&t_cal_us
echo t_done_us = $&t_done_us
echo cal_rise_ps = $&cal_rise_ps
echo demo_failures = $&demo_failures
if demo_failures gt 0
  quit 1
end
.endc
.end
