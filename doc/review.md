# Review table: design-review findings R1 to R30

One line for each finding of the design reviews (R1 to R13 on the plan, R14 to R19 and the minor
list on the built stage, R20 to R30 and its minor list on the signed-off stage, in their own section below), the bench or test that shows it closed, and its result now. Unless a line
names another command, results are from `signoff run signoff/risvma.toml` at commit f69941c
(corners tt, ss, ff; mismatch samples where the row has them), where the VMA, the CMFB and the
gain capacitors are simulated from their **extracted layouts** (C-only, `make layout`) and the
other cells from their schematics. Figures are copied from the runs' spec/values.csv.

## The plan's review (R1 to R13)

| id | finding (short) | shown by | result now |
|---|---|---|---|
| R1 | phase 1 stored part of the offset | trim bench at every corner under mismatch (offset row, 8 samples each); tests/logic/tb_sar_trim.sv (offsets either side of each code boundary, both orders) | offset after trim 179.0 uV worst (limit 500); logic bench failures = 0. Cf's plates are both reset to vcm in phase 1 (spice/risvma.spice); the code changes on lclk only |
| R2 | in-band noise did not close | noise bench at every corner, printing vn_ct, vn_fold, vn_ktc | 8.96, 8.59, 9.57 uVrms at tt, ss, ff (limit 12); Cs = 6 pF, Cf = 300 fF units |
| R3 | sign-only search leaves 0 to 1 LSB | trim bench residual_lsb; logic bench cases at +-0.1 LSB around boundaries and half-LSB points | residual -0.00169 LSB at tt (within +-0.5); rounding cell of one whole unit, cal step -0.50 LSB (trimdac bench, dac_cal_step row) |
| R4 | CMFB recovered 20% a period | startup bench, outp and outn judged each | 30.5 us at tt, ss and ff (limit 80), after the start-up helper of doc/failures.md 29 |
| R5 | B pair could latch after cut-off | overload bench under mismatch, classab up and down with hysteresis | recover 39.4 us worst (limit 40), in 3 of the 24 samples at f69941c (ss sample 4, ff samples 4 and 6) and in 1 of 24 at 76d88db after the half-current bias and the redrawn schematics (ss sample 5; `make signoff`), 19.4 us in the rest: the figure steps by whole periods (held samples 19.4, 39.4, 59.4 us after the overload ends), and in ss sample 4 the sample at 19.4 us was 3.0 mV (vdd case) and 4.4 mV (neg case) from its final value on outn; without mismatch 19.4 us at every crossing (doc/crossings.md). This is close to the limit; its cause is not yet found. It is not the start-up helper: with MH's gate held at vdd, ss sample 4 still gives 39.4 us (`signoff sim signoff/risvma.toml overload --corner ss --samples 4` on a copy at commit 3a778c7, MH's gate edited, against 39.4 us unedited). A slow recovery of one side's current amplifier through the smoother's I_min (I_tail/16), R5's own concern, is the first suspect; not yet run. classab hysteresis below 0.01 mV at every code (ss in this run; tt and ff at commit e5cea7e) |
| R6 | mirror pole against device area | loop bench pm_deg at every corner; classab peak_ratio at ss | pm 89.14, 99.35, 85.86 deg; peak_ratio 7.77 at ss |
| R7 | plain pfet pair has no headroom at ss | ol and settle at ss; the crossings | dc_gain 84.56 dB and settle 4.19 us at ss; every crossing in doc/crossings.md (`make crossings`, schematic) |
| R8 | gain error at ss | gain bench at every corner on the extracted core | gain 20.03, 20.02, 20.04 V/V (19.4 to 20.6); DC gain 84.56 dB at ss |
| R9 | frozen benches had no DC point; settle from vcm | ol, loop and noise print op_err_mv against the clocked transient | op_err_mv 0.138 mV worst (limit 1) |
| R10 | phase-1 storage cut the trim's reach | gain bench trim_range_mv at every corner | 9.17, 8.88, 9.99 mV (limit 8) |
| R11 | C limiter's gate bias at the wrong density | classab peak_ratio and hysteresis at every corner | peak_ratio 7.77 at ss, the row's corner (limit 6); 7.75 at tt and 7.52 at ff from `signoff sim signoff/risvma.toml classab --corner tt,ff` at commit e5cea7e, before the start-up helper |
| R12 | switch across Cf leaks in phase 2 | settle drift_mv over the held output's last 2 us | 0.0002 mV (limit 1); no switch across Cf |
| R13 | the drawn network inverted | the planted fault crossed_inputs must fail the gain row | caught by signoff's faults check |

## The built stage's review (R14 to R19)

| id | finding (short) | shown by | result now |
|---|---|---|---|
| R14 | the comparator's kickback reached the next stage's sample; the strobe ran in every period | func bench at tt, ss and ff with the next stage's sampler (kit transmission gate, 1 pF MIM, opened as phase 2d falls) on each output; every clocked bench reads the held sample; own rows kickback and strobe_after_done; clkgen rows on the strobe's timing | kick_mv 0.155, 0.0962, 0.177 mV (limit 1; 43.4 mV at tt with the first strobe timing, doc/failures.md 16); strobe edges after done 0; strobe after phase 2d 29.02, 47.75, 19.51 ns; comparator decides in 17.08 ns at ss inside a window of 92.43 ns |
| R15 | classab ran without the DAC and with the CM loop open | classab with the bias cell, the DAC at codes 0, 32 and 63 and the CM loop closed through its DC stand-in; the differential output current through a 0 V source | peak_ratio (worst code) 7.77 at ss, the row's corner; 7.75 (tt) and 7.52 (ff) from `signoff sim signoff/risvma.toml classab --corner tt,ff` at commit e5cea7e; the quiescent current from replicas of the output branches, as extraction renumbers the VMA's devices (doc/failures.md 28) |
| R16 | startup judged settling only | startup prints final_err_pct against 20 vin; own row startup_gain | 0.167, 0.108, 0.212 % (limit 3) |
| R17 | the search's end was not checked | func prints done, decisions, cal_rise_us, cal_fall_us; own rows search_done, search_decisions | done 1, decisions 6 at every corner |
| R18 | sigma of the offset before trim 2.7 mV at ss | doc/attribution.md (`make attribution`), doc/mismatch.md (`make mismatch`) | PMOS current amplifier and output devices to regular-Vt L = 1, both pairs W = 40 (doc/failures.md 18): sigma 1.65 mV at ss and 1.64 mV at ff over 200 samples; reach over sigma 5.2 (ss), 5.9 (ff); worst after trim of 30 samples 167 uV (ss), 200 uV (ff) |
| R19 | the trim step spread 0.30 to 0.50 mV over the corners | trim bench lsb_uv; doc/mismatch.md's LSB range | DAC reference nine tail units in series (doc/failures.md 19): LSB 262 to 301 uV at ss and 298 to 336 uV at ff over the 30 samples, within +-13% of their middle |

doc/mismatch.md was made at commit 2037f87, before the start-up helper of doc/failures.md 29 was
added to the bias cell; the helper is off once idac is set (its gate 0.8 V above its source), so
the trim is not expected to move, but the record was not run again.

### The minor list

| item | shown by | result now |
|---|---|---|
| block benches in the sign-off | benches/blocks/*.sp are [[bench]] entries of signoff/risvma.toml with own rows (clkgen_*, comparator_*, dac_*, tgate_*), at tt, ss, ff with the kit as the other benches take it | phase-2d-to-phase-1 gap 95.05, 140.2, 72.74 ns; comparator decision 8.44, 17.08, 5.87 ns; tgate Ron 3.45, 8.50, 2.18 kOhm |
| comparator sigma(Vos) bench | benches/blocks/comparator_vos.sp, 200 samples (row comparator_sigma_vos): at tt alone until the input switches of doc/failures.md 38 made the offset depend on the corner, at tt, ss and ff since | 0.867 mV at tt before; 0.80, 0.84, 0.80 mV (tt, ss, ff) after, `signoff sim signoff/risvma.toml comparator_vos --corner tt,ss,ff` (schematic) |
| d_cosim demonstration deck | moved to tests/dcosim_demo.sp, run by make test (dcosim) | passes |
| noise bench's plot names | noise.sp keeps each analysis's plot name ($curplot) right after it and reads every result from it, never by an ngspice plot number | runs at every corner |
| gear integration on supply current | idd bench | 14.574 uA (trapezoidal) against 14.570 uA (gear) at tt; idd 14.33 uA now |
| output common mode in phase 2 | gain bench prints vocm_mv at every corner | not brought within 10 mV at ff: cause and cost in doc/failures.md 21; listed in signoff/pending (output_cm) |

## The signed-off stage's review (R20 to R30)

Unless a line names another command, "CI" below is `signoff run signoff/risvma.toml` in `.ci/run`
on a clean clone of commit 86ad750 (`.ci/run`; figures read from its spec/values.csv and the runs' logs) (corners tt, ss, ff; mismatch samples where the row has them;
the VMA, the CMFB and the gain capacitors extracted, the other cells from their schematics).

| id | finding (short) | shown by | result now |
|---|---|---|---|
| R20 | trim_rounding could not fail: it ran at tt without mismatch | the row trim_rounding on the offset row's 8 samples at tt, ss and ff within +-(0.5 + 0.5) LSB (the DNL allowance: a local step up to 1.5 LSB under dac_dnl_mismatch can leave up to 1 LSB after a fixed half-step rounding; doc/failures.md 39); the bench benches/trim_known.sp: four searches in one transient at known offsets (k DAC units of bench current into the VMA's trim nodes, the unit measured in the deck) of +-0.3 and +-0.7 LSB about codes 37 and 22, in both orders; rows trim_known_codes (at most 0), trim_known_scale, trim_known_done; trim_rounding_nominal in the crossings | trim_rounding -0.165 to +0.211 (tt), -0.522 to +0.326 (ss), -0.489 to +0.660 LSB (ff) over the 8 samples each (limit +-1); trim_known: every case at its nearest code at tt, ss and ff (code_errors 0, residual 0.30 LSB), known_scale 0.9996, 1.0006, 0.9993. A copy with the rounding cell's half unit tied to trimp read code_errors 2 at tt (`signoff sim signoff/risvma.toml trim_known --corner tt` on the copy): the row fails |
| R21 | the comparator's input switches might open before phase 1's reset has taken the gates back | func reads the floating gates as the switches open after each of the six search strobes (the switches' nfet gate at 95% of vdd): rows cmp_stale_diff (gates' difference less the pins', at most 0.6 mV: 0.31 of it reaches the comparator when the switches close, against its 0.2 mV resolution) and cmp_stale_cm (distance from vcm, at most 7.5 mV), at every corner and in the crossings record (which gains the fastest crossing, ff at 1.98 V and 0 C) | cmp_stale_diff 0.077, 0.046, 0.079 mV and cmp_stale_cm 1.16, 0.77, 0.88 mV at tt, ss, ff (limits 0.6 and 7.5). The crossings record (`make crossings` at c1bf6a0, schematic, nine crossings) carries both rows: at most 0.106 mV (ss_1v98_70c) and 1.34 mV (sf_1v62_0c). No timing change was needed: at ff_1v98_0c (`signoff sim runs/crossings.toml func --corner ff_1v98_0c`, schematic) the switches open 25.3 ns after the strobe falls, 0.151 and 1.99 mV, about three times the time the limits need. A copy with M27 at L = 0.25 (switches opening within 1 ns) read 6.36 and 146 mV at ss, 7.70 and 189 mV at ff: both rows fail (doc/failures.md 40, 41) |
| R22 | start-up and overload in one order and one shape | startup: seven cases of vcm and the bench current against the supply ramp (with it, both 10 us after, both 10 us before, each alone late or early), t_valid_us and final_err_pct the worst; overload: one input at either rail with the other at vcm (four cases) beside the four before, 40 us overloads (the same recovery and residues as 100 us, doc/failures.md 46), t_recover_us the worst | startup 50.5 us at tt, ss and ff (the bench current arriving 10 us late; 30.5 us in the other five cases; limit 80), final error 0.23, 0.17, 0.28 % (limit 3); recover 19.4 us in every case and sample at tt, ss and ff (limit 40). A copy with the start-up helper MH's gate at vdd read 110.5 us in every start-up case (doc/failures.md 46) |
| R23 | recovery one period late in some mismatch draws | cause (doc/failures.md 45, 48): not the VMA, the smoother or the CMFB (every node of the VMA is back within 20 uV at the end of the phase-1 reset), but the benches' model of the next stage's sampler: a minimum kit switch (W = 0.42, about 2 MOhm at ss near 0.70 V, tau 1.9 us) whose held sample came back from a rail over more than one 10 us phase; fix (doc/failures.md 64): benches/stage.inc's sampler switch at W = 1, tau near 0.8 us there, as the next stage's designer would size it to track a full-scale change within its phase (the CMFB change of entry 45 is withdrawn, entry 61); cost: gain 20.040 against 20.034 and kickback 0.27 against 0.10 mV at ss (the row allows 1 mV); own row recover_margin (the held outputs' residue at the first period after each overload, within the recover row's 1 mV, 8 samples at tt, ss and ff) | `make mismatch` (runs/mismatch.py, schematic, 30 seeded samples at ss and ff, eight overload cases each; doc/mismatch.md): every sample recovers at 19.4 us at both corners, worst residue 0.357 mV (ss) and 0.685 mV (ff); at ff the held samples carry up to about 0.5 mV of the trapezoidal rule's ringing (doc/failures.md 48, 65). Closed |
| R24 | the trim's correction drifts with temperature | not built: the drift bench and row belong to the rejection and drift rows (signoff/pending, rejection_drift_rows) | open |
| R25 | the noise estimate's split was wrong | benches/noise.sp: DC paths from the measured cs, cf and csum (phase2.inc, phase2_op.inc, for ol, loop and the model bench too); parts 1/f, thermal, folded, reset 2kT csum/cs^2, sampler; doc/noise.md (`make noise`) by device group at tt and ff, codes 32 and 0 | 7.11 (tt), 6.72 (ss), 7.70 uVrms (ff), limit 12: 1/f 5.45, 5.28, 5.74 (code 32) and 5.87, 5.69, 6.18 (code 0), thermal 0.57, 0.55, 0.63, folded 2.56, 2.27, 2.96, reset 3.00, 2.68, 3.43, sampler 0.35, 0.32, 0.40; noise gain csum/cf 23.3, 23.1, 23.6; noise_op_error at most 0.07 mV. Before (extracted core at 16834c6): 8.91 / 8.52 / 9.54 uVrms with the old estimate; 8.95 (tt) and 9.58 (ff) with the new one (doc/failures.md 57) |
| R26 | the stretch noise row cannot be met by area; margin in the normal mode | the PMOS current amplifier and its load at four times the area (L = 2), both pairs at twice; three attempts at 6 uVrms recorded (doc/failures.md 58, 60) | 7.70 uVrms at ff on the extracted core (the 8 uV aim met); pm 79.6, 88.3, 76.3 deg (the return ratio at a3f9150, doc/failures.md 72); settle 2.71, 4.12, 3.07 us; peak_ratio 8.06 at ss; classab at the slow-NMOS crossings 7.10 (sf_1v62_0c) and 6.85 (sf_1v62_70c) on the schematic VMA (doc/failures.md 58); the stretch row stays missed in the normal mode (best 7.70 at ff on the extracted core, attempts 7.70, 7.04, 6.77 at ff): it belongs to the low-noise mode, not built yet (signoff/pending stretch_noise, low_noise_mode) |
| R27 | inp and inn saw different nets | layout/vma.tcl: the pair rows' input tracks alternate by row, every common net's channel line on both sides; benches/blocks/vma_symcap.py reads the extracted netlist, rows input_pair_caps and output_pair_caps in signoff/vma.toml (at most 1 fF) | `signoff run signoff/vma.toml` in CI: input_pair_caps 0.094 fF, output_pair_caps 0.023 fF (limit 1), LVS matched, DRC clean (10.8 and 1.3 fF on the layout before); the inner twin nets still differ by up to 23 fF (R30's placement, open) |
| R28 | the drawn core's pins face the wrong way for the top | not built: the drawing of every cell (signoff/pending, drawn_cells) | open |
| R29 | the array works at one unit size only | not built (drawn_cells) | open |
| R30 | matching placement and guard rings | not built (drawn_cells); R27's symmetry row covers the inputs and outputs only | open |

### The minor list of the signed-off stage's review

| item | shown by | result now |
|---|---|---|
| idd benched idle only | not built (rejection_drift_rows: the supply current at full signal) | open |
| peak_ratio read at vcm only | classab also holds the outputs at either end of the 1 V step (vcm -+ 0.25 V); peak_ratio is the worse of peak_ratio_vcm and peak_ratio_swing, both reported | peak_ratio_vcm 8.13, peak_ratio_swing 8.06 at ss, so peak_ratio 8.06 (limit 6); at the slow-NMOS crossings 6.81 and 6.74 on the VMA of before the R26 sizing (`signoff sim runs/crossings.toml classab`) |
| comparator_vos's gates started where gmin left them | .ic at vcm for the pair's floating gates | sigma(Vos) at tt over 200 samples 0.8001 mV before, 0.8002 mV after (`signoff sim signoff/risvma.toml comparator_vos --corner tt --samples 200`); sigma(Vos) 0.800, 0.842, 0.810 mV in CI (limit 1) |
| the decision time near zero input not stated | the comparator bench decides +-50, +-20 and +-5 uV on a second comparator beside the first; row comparator_decide_near_zero (5 uV) reported at every corner | decision at 5 uV at the pins 13.9 (tt), 37.6 (ss), 9.3 ns (ff) in CI, no wrong decision, inside the strobe-to-phase-1 window (clkgen_decide_window); if it ever outlasted it, the reset takes the inputs to zero and the latch keeps what it has built (harmless: the input is far inside the comparator's own offset) |
| the flow's hold slack names no path | benches/flow.sh prints the worst setup and hold paths from the flow's report_checks, checked against the metrics | hold: the removal check of rst_n at vote_cnt[2], fast corner, 0.08 ns; setup: cmp to code[0], slow corner, 45.34 ns (`signoff sim signoff/risvma.toml flow`) |
| the output common mode -22 mV from vcm at ff | not changed | listed (signoff/pending, output_cm) |
| the CMFB layout's vcm pin joined to nothing | layout/cmfb.tcl: vcm a metal3 feed-through along the bottom edge (doc/failures.md 51) | `signoff run signoff/cmfb.toml`: SIGNOFF PASS in CI; cm_sense_error unchanged within 1 uV |
| the benches' echo said "schematic netlists" | every deck's "simulated:" line names its netlists as the configuration supplies them (the deck cannot tell which: signoff writes that into the run's cells.spice) | every deck |
| README and the VMA's row quote 84.6 dB | README and datasheet from CI | README's results table and the datasheet's summary from CI on 86ad750; VMA's own row 86.9 to 87.8 dB |
| the gain row without mismatch samples; no common-mode or supply rejection | not built (rejection_drift_rows) | open |
| phase margins read through a loaded voltage probe | benches/loop.sp: a voltage and a current injection at each break (return_ratio.inc); tests/loop/test_return_ratio.py | pm 79.6, 88.3, 76.3, cm_pm 73.3, 70.1, 77.4 deg at tt, ss, ff (limit 60); doc/failures.md 72, 73 |
| cm_pm 58.97 deg at ss, 1.62 V, 0 C, passives low; the crossings record read the old probe | tcm redrawn on a short riser; row cm_pm_ss_rclow in CI (signoff/crossing_rows.toml); record re-run | 67.04 deg there; doc/failures.md 73 |

## Extracted against schematic

The rows that the specification judges on extracted transistors, from the extracted core (the
sign-off run above) and from the schematics alone (`signoff sim signoff/risvma.toml gain settle
loop noise --corner tt,ss,ff --schematic`, same commit):

| row | corner | schematic | extracted | limit |
|---|---|---|---|---|
| gain (V/V) | tt | 19.98 | 20.03 | 19.4 to 20.6 |
| gain (V/V) | ss | 19.98 | 20.02 | |
| gain (V/V) | ff | 19.99 | 20.04 | |
| settle (us) | tt | 2.30 | 2.50 | at most 8 |
| settle (us) | ss | 3.99 | 4.19 | |
| settle (us) | ff | 2.77 | 2.90 | |
| pm (deg) | tt | 89.93 | 89.14 | at least 60 |
| pm (deg) | ss | 100.8 | 99.35 | |
| pm (deg) | ff | 86.47 | 85.86 | |
| cm_pm (deg) | tt | 90.25 | 89.26 | at least 60 |
| cm_pm (deg) | ss | 87.55 | 84.63 | |
| cm_pm (deg) | ff | 94.00 | 94.95 | |
| noise (uVrms) | tt | 9.04 | 8.96 | at most 12 |
| noise (uVrms) | ss | 8.65 | 8.59 | |
| noise (uVrms) | ff | 9.68 | 9.57 | |

The drawn cells' own rows (`signoff run signoff/NAME.toml`, extracted, tt, ss, ff): the VMA's
open-loop DC gain 84.6 to 85.7 dB (at least 70), the CMFB's sensed common-mode error 0.76 to 1.88 mV
(at most 10), the array's Cs/Cf 20.02 to 20.03 (19.85 to 20.15).

## Leaf schematics redrawn

The typed-out schematics (a device alone on a grid with a label on each pin, written by
xschem/mksch.py from private cell descriptions) were replaced by xschem schematics placed and
wired as the circuits read, each with a symbol; the gain-capacitor array and the trim DAC stay
typed out by their generators (xschem/gaincaps_gen.py, xschem/trimdac_gen.py), now writing xschem
directly. Run once: each cell's new netlist (xschem, `make netlists`) against the old one (the
typed schematics' netlists at commit 048cd6f) with `netgen -batch lvs "OLD CELL" "NEW CELL"
$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`, and the device lines compared as sorted
text with continuation lines joined:

| cell | netgen | devices (after netgen's parallel merging) | device lines |
|---|---|---|---|
| vma | Circuits match uniquely | 42 / 42 | identical |
| cmfb | Circuits match uniquely | 4 / 4 | identical |
| bias | Circuits match uniquely | 38 / 38 | identical |
| trimdac | Circuits match uniquely | 43 / 43 | identical |
| comparator | Circuits match uniquely | 23 / 23 | identical |
| clkgen | Circuits match uniquely | 100 / 100 | identical |
| tgate | Circuits match uniquely | 2 / 2 | identical |
| gaincaps | Circuits match uniquely | 4 / 4 | identical |
| inv | Circuits match uniquely | 2 / 2 | identical |

netgen treats the kit's transistors as black boxes, so the sizes rest on the text comparison. The
drawn cells' LVS against these schematics is signoff's (signoff/vma.toml, cmfb.toml,
gaincaps.toml), run by CI.
