# risvma

risvma is a fully differential switched-capacitor gain stage for a wearable ECG chip on SKY130:
closed-loop gain +20 set by kit MIM capacitors, under 20 uA from 1.62 to 1.98 V and 0 to 70 C,
+-25 mV differential input from an AC-coupled instrumentation amplifier, clocked at 50 kHz. Its
amplifier is a Type-I variable-mirror amplifier (VMA: single-stage class AB, the cross-coupled B
pair and C limiter of "Variable-Mirror Amplifier", Section III-A), with a switched-capacitor CMFB,
a bias mirror fed by a bench current, a 6-bit trim DAC, a StrongARM comparator and a
SystemVerilog successive-approximation offset search.

```
 inp --10k-- [sel: inp / vcm while cal] --/ph2d-- bp ==Cs 6 pF== sp --+-- VMA (+)      outp --+-- 1 pF (next stage)
                                        vcm --/ph1d-- bp        vcm-/ph1 |  ==Cf 0.3 pF== outn   +-- comparator --> cmp
 inn --10k-- [sel: inn / vcm]     --/ph2d-- bn ==Cs== sn --+-- VMA (-)  ==Cf== outp              (strobe at ph2's end)
                                                 vcm-/ph1 |          outp, outn --/ph1-- vcm
 VMA <- vcmfb <- cmfb(outp, outn; ph1: vcmfb = vbn)   tails, cascodes <- bias(ibias 1 uA)   trimp/n <- trimdac(b5..b0, cal)
 clk --> clkgen --> ph1, ph1d, ph2, ph2d, strobe, lclk        cmp, lclk --> sar_trim (SystemVerilog) --> b5..b0, cal
```

outp - outn = +20 (inp - inn) at the end of phase 2 (clk low). Phase 1 (clk high) resets both
plates of each Cf to vcm, so nothing is stored; while cal = 1 the Cs bottom plates take vcm
instead of the inputs, and the logic searches the trim code, one bit a clock period, MSB first.

## Results

From `signoff run signoff/risvma.toml` in CI (`.ci/run` on a clean clone of commit fcbb7ee,
2026-12-26, with an empty HOME; SIGNOFF PASS: every locked and own row is met; the stretch noise
goal, a stretch row, is missed and stands in signoff/pending with the project's other open aims and
the parts not built yet; the four planted faults are caught),
at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C), with fixed-seed mismatch
samples where the row says so. "Worst" is the worst corner or sample. Netlists: the VMA, the CMFB
and the gain capacitors are simulated from their **extracted layouts** (layout/*.tcl by `make
layout`, C-only extraction by signoff); every other cell (bias, trim DAC, comparator, clock
generator, switches, the top's wiring) from its **schematic**. signoff's Status column says "on the
schematic" whenever any cell of a run is simulated from its schematic, so every analog row below
reads so, although the three core cells in it are the extracted ones; the logic rows are Icarus
and OpenROAD figures, and the model's rows (model, thd) come from the real-number model with
parameters from block runs on the same netlists. doc/datasheet_rows.md (each row's least, typical
and greatest figure by netlist source) was made at 5724902 and not run again since.

The in-band noise (an estimate: .noise of the frozen amplify-phase network, whose noise gain is the
circuit's own csum/cf, plus the sampled parts) splits at ff into 1/f 6.19 uV (code 0), in-band
thermal 0.63, folded wideband thermal 2.96, the phase-1 reset 3.43 and the next stage's sampler
0.40 uV: 7.71 uVrms in all (benches/noise.sp; doc/noise.md by device group, `make noise`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain 20 within 3%, whole stage clocked at 50 kHz, DAC at mid-scale | at least 19.4, at most 20.6 | 20.068 | V/V | ff | 20.04 | 20.068 | met on the schematic |
| VMA open-loop DC gain with its CMFB closed and its amplify-phase load | at least 60 | 86.881 | dB | ss | 86.881 | 86.881 | met on the schematic |
| 1 V differential output step: clocked at -25 mV, amplify phase held, input stepped to +25 mV; time until the output stays within 1 mV of its final value | at most 8 | 3.7618 | us | ss | 2.8657 | 3.7618 | met on the schematic |
| VMA peak differential output current, (ip - in)/2 in its weaker direction (not each output's own), over quiescent output-branch current | at least 6 | 8.0177 |  | ss | 8.0177 | 8.0177 | met on the schematic |
| phase margin of the differential loop at the amplify-phase feedback factor (*) | at least 60 | 76.303 | deg | ff | 76.303 | 88.261 | met on the schematic |
| magnitude of the input-referred offset after the successive-approximation trim, whole circuit with its logic, under mismatch | at most 500 | 141.67 | uV | ss sample 6 | 11.102 | 141.67 | met on the schematic |
| input-referred reach of the 6-bit trim DAC on its weaker side, from mid-scale to code 0 or 63 | at least 8 | 9.0774 | mV | ss | 9.0774 | 10.638 | met on the schematic |
| in-band input noise 0.5-150 Hz: an estimate from .noise plus sampled kT/C and folded thermal noise | at most 12 | 7.7095 | uVrms | ff | 6.7304 | 7.7095 | met on the schematic |
| average supply current over whole clock periods after trim, plus the bench's bias current | at most 20 | 12.086 | uA | tt | 12.086 | 12.086 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 20.054 | V/V | tt | 20.054 | 20.054 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 20.067 | V/V | ff | 20.041 | 20.067 | met on the schematic |
| phase margin of the common-mode loop through the CMFB in the amplify phase (*) | at least 60 | 70.105 | deg | ss | 70.105 | 77.426 | met on the schematic |
| from the supply ramp's end until outp and outn, each, are within 1 mV of their final amplify-phase values; the trim logic starts its search four clock periods (80 us) after reset | at most 80 | 50.5 | us | tt | 50.5 | 50.5 | met on the schematic |
| stability of the VMA's cross-coupled B pair under mismatch: after an electrode-off overload (inputs to either rail, or +-0.4 V differential) ends, the time until both outputs are within 1 mV of their final amplify-phase values | at most 40 | 19.4 | us | tt sample 1 | 19.4 | 19.4 | met on the schematic |
| model against transistors on settled output, in % of a 1 V full scale; parameters from block simulations at the same corner | at most 0.5 | 0.14148 | % | ff | 0.095408 | 0.14148 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_setup_slack | at least 0 | 45.342 | ns | tt | 45.342 | 45.342 | met |
| logic_hold_slack | at least 0 | 0.0752 | ns | tt | 0.0752 | 0.0752 | met |
| logic_route_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| noise_stretch | at most 6 | 7.7095 | uVrms | ff | 6.7304 | 7.7095 | missed on the schematic (stretch) |
| model, 40 Hz, 10 mVpp differential input | at most -60 | -122.98 | dB | ss | -132.76 | -122.98 | met on the schematic (stretch) |
| input-referred offset before trim (DAC at mid-scale), reported as the specification asks; it has no limit | no limit | -2049.8 | uV | tt sample 1 | -2077.5 | 1980.6 | measured on the schematic (stretch) |
| R20: known offsets of +-0.3 and +-0.7 LSB (of the DAC's own step, a bench current of k DAC units into trimp and out of trimn) about codes 37 and 22, four searches in one transient alternately above and below 32: searches that did not end at the nearest code (the held output at code 32 before each search over the DAC's step, rounded) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| R20: the output's move between the known-offset cases over their 15.6 LSB of bench current, in the search's own LSB: the bench current acts as that many DAC units. Each case sits 0.2 LSB from the rounding's boundary at up to 10.3 LSB of known offset, so 1% (0.1 LSB) keeps every case at least 0.1 LSB clear of it; a current that reached no node reads 0 | at least 0.99, at most 1.01 | 0.99861 |  | ff | 0.99861 | 0.99996 | met on the schematic |
| R20: the logic raised done after each of the four known-offset searches | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| R9: the frozen amplify-phase network's operating point against the clocked stage's phase-2 end (outp, outn, sp, sn, vcmfb) | at most 1 | 0.049022 | mV | ff | 0.029259 | 0.049022 | met on the schematic |
| R9: as ol_op_error, for the loop bench | at most 1 | 0.049022 | mV | ff | 0.029259 | 0.049022 | met on the schematic |
| R9: as ol_op_error, for the noise bench | at most 1 | 0.058289 | mV | ff | 0.031909 | 0.058289 | met on the schematic |
| R20: output after the trim search in DAC steps (the step from the search's own first two trials, 16 codes apart), on the offset row's 8 mismatch samples at tt, ss and ff. The search stops where the output, moved by the rounding cell's fixed half step, changes sign, so it leaves at most 1/2 LSB on one side and s - 1/2 on the other, s the local step; dac_dnl_mismatch lets s reach 1.5 LSB, so the DNL allowance is 0.5 LSB: +-(0.5 + 0.5). The comparator's own offset (about 0.15 LSB sigma at the output) moves the residual within the same allowance, as in the offset budget; trim_known_codes holds the search to the nearest code at known offsets | at least -1, at most 1 | 0.48525 | LSB | ss sample 6 | -0.47318 | 0.48525 | met on the schematic |
| R12: drift of the held amplify-phase output over its last 2 us (leakage into the summing nodes) | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| R14: the next stage's held sample minus the settled output 100 ns before phase 2d falls, largest magnitude over two trim periods (the comparator strobes) and one amplify period | at most 1 | 0.5544 | mV | ff | 0.285 | 0.5544 | met on the schematic |
| R14: comparator strobe pulses after the search is done (the strobe runs only while cal = 1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| R17: the logic raised done after its search | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| R17: comparator decisions while cal = 1, one a bit of the 6-bit code | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| R16: the output after start-up against 20 times the applied input, magnitude, within the gain row's 3% | at most 3 | 0.34955 | % | ff | 0.1995 | 0.34955 | met on the schematic |
| phase 2d's fall to phase 1's rise: the next stage's sampler holds and the outputs are not reset yet, so the comparator decides in it (R14); twice the 30 ns that comparator_decide allows | at least 60 | 72.49 | ns | ff | 72.49 | 140.69 | met on the schematic |
| strobe's rise to phase 1's rise, the comparator's own time to decide before the outputs reset: the 30 ns that comparator_decide allows and 10 ns for the latch to regenerate fully | at least 40 | 53.03 | ns | ff | 53.03 | 92.74 | met on the schematic |
| strobe's rise less phase 2d's fall, at the pins (50%): the next stage's sampler opens before the comparator kicks back (R14) | at least 0 | 19.46 | ns | ff | 19.46 | 47.95 | met on the schematic |
| strobe edges while cal = 1 over one phase-2 to phase-1 change: the comparator is clocked during the search | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| strobe excursions above 10% of vdd while cal = 0, over three phase-2 to phase-1 changes: no kickback outside the search, no comparator edge after done (R14) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| strobe's rise to lclk's rise: the logic samples the comparator's decision at least 50 ns after the strobe (architecture) | at least 50 | 91.7 | ns | ff | 91.7 | 165.84 | met on the schematic |
| non-overlap of phases 1 and 2, each way, every phase line (plain, delayed, complement) at 50%: 50 to 300 ns at every corner (architecture) | at least 50 | 70.74 | ns | ff | 70.74 | 137.25 | met on the schematic |
| non-overlap of phases 1 and 2, the longer way: 50 to 300 ns at every corner (architecture) | at most 300 | 139.9 | ns | ss | 72.05 | 139.9 | met on the schematic |
| phase to delayed phase, the shorter of ph1 to ph1d and ph2 to ph2d: the summing-node switches open before the bottom-plate switches (>= 20 ns, xschem/cells/clkgen.cell) | at least 20 | 37.01 | ns | ff | 37.01 | 63.66 | met on the schematic |
| edges missing or extra on every output over three periods | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the clock generator's own supply over one whole period with a strobe, loaded as in the top (switch gates, the comparator, a logic input, 20 fF of wire a line) and the low-noise mode's outputs as the mode will load them (the resets counted on both ph1 and phR until they move), lnm = 0: the architecture's 0.2 uA line for clocks and switches | at most 200 | 138.36 | nA | ff | 93.482 | 138.36 | met on the schematic |
| lnm = 0: phR and phRb switch with ph1 and ph1b (each of the four edges at 50% against the one it copies), so the resets and the CMFB refresh keep today's phase 1; 1 ns is 1/50 of the 50 ns non-overlap minimum | at most 1 | 0.07 | ns | tt | 0.05 | 0.07 | met on the schematic |
| lnm = 1 with cal = 1: the trim search keeps today's phases (R32), phR and phRb with ph1 and ph1b as in clkgen_phr_copy | at most 1 | 0.07 | ns | tt | 0.05 | 0.07 | met on the schematic |
| phase R, the shorter of two low-noise periods (the second, whose line starts with some charge left): the plan's reset of about 1 us, at least half of it; clkgen_lnm_reset judges that the reset completes in it | at least 500 | 728.43 | ns | ff | 728.43 | 1226.5 | met on the schematic |
| phase R, the longer of two low-noise periods (the first after normal ones): phase Z keeps at least 7.5 us of phase 1's 10 us, about 12 of phase 2's 0.6 us time constants (architecture, settling), to settle the offset that it stores at phase 2's bandwidth | at most 2000 | 1748.4 | ns | ss | 882.51 | 1748.4 | met on the schematic |
| the reset completes in phase R: in the bench's copy of one side's reset network (Cs 6.48 pF, 0.42 pF more at sp, the kit switch on phR, vcm through 1 kOhm), sp within 10 uV of vcm 5 ns before the switch opens, after the 58 mV kick that ph1d gives it 45 ns into phase R (1/6000 of it, about 9 time constants); the outputs and the CMFB's sense caps reset through the same switches on a sixth of this capacitance | at most 10 | 0.12666 | uV | ss | 0.00044211 | 0.12666 | met on the schematic |
| last of phR, phRb off to first of phZ, phZb on: the reset switches open before Cf' joins the summing node, as phases 1 and 2 do (clkgen_nonoverlap_min's 50 ns) | at least 50 | 106.1 | ns | ff | 106.1 | 214.41 | met on the schematic |
| last of phZ, phZb off to first of phF, phFb, ph2, ph2b on: Cf' leaves the summing node before Cf's far plate joins its output and phase 2 begins (R36: joining 100 ns before Cf' left kept 24 mV of a 5 mV offset); clkgen_nonoverlap_min's 50 ns | at least 50 | 107.96 | ns | ff | 107.96 | 201.18 | met on the schematic |
| last of phZ, phZb off to ph1d's fall: Cf''s summing-node switch opens before the Cs bottom plates leave vcm, as ph1 opens before ph1d (clkgen_phd_delay's 20 ns) | at least 20 | 37.27 | ns | ff | 37.27 | 64.24 | met on the schematic |
| ph2d's fall to Cf's far plate leaving its output (first of phF's fall, phFb's rise): the next stage's sampler has opened and holds the sample before the output loses its feedback (it is fully off within 1 ns of ph2d's 50% point: strobe_after_sampler against strobe_after_ph2d); clkgen_phd_delay's 20 ns | at least 20 | 72.09 | ns | ff | 72.09 | 140.21 | met on the schematic |
| lnm rises at 5 us inside period A: no phase Z before clk's next rise at 21 us, and the period from 21 us is low-noise, so a change acts only between periods and the first low-noise sample (held as ph2d falls at 41 us) comes within two periods of it | at least 21, at most 41 | 22.102 | us | ff | 22.102 | 23.178 | met on the schematic |
| edges missing or extra on every output over run 2 (seven periods: lnm's rise and fall, cal's rise and fall inside phase R) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| strobe edges while cal = 1 with lnm = 1 (two phase-2 to phase-1 changes): the search is clocked as in the normal mode (R32) | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| strobe excursions above 10% of vdd while cal = 0 with lnm = 1: no kickback in the low-noise mode (R14) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the clock generator's own supply over a low-noise period (the second), loaded as clkgen_supply (the resets counted on both ph1 and phR until they move): the architecture's 0.2 uA line for clocks and switches | at most 200 | 181.58 | nA | ff | 119.86 | 181.58 | met on the schematic |
| the same over a period with lnm = 1 and cal = 1 (normal phases, a strobe): the architecture's 0.2 uA line | at most 200 | 140.08 | nA | ff | 94.09 | 140.08 | met on the schematic |
| strobe to decision at 0.2 mV (10 uV at the stage's input), the worse sign, inputs held as the stage holds its outputs in the gap; half the 60 ns that clkgen_gap and clkgen_decide_window keep | at most 30 | 26.88 | ns | ss | 8.989 | 26.88 | met on the schematic |
| wrong or missing decisions at +-0.2 mV, +-1 mV and +-0.6 V (beyond the 0.5 V differential full scale) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sigma of the comparator's input offset under mismatch at its pins, each sample's offset found by a binary search to 16 uV, at every corner (the input switches make it depend on the corner); the architecture's 1 mV (50 uV at the stage's input, 3 sigma / 20 in the offset budget) | at most 1 | 0.84185 | mV | ss, sigma of 200 samples | 0.8002 | 0.84185 | met on the schematic |
| supply current at a 50 kHz strobe (every period deciding, as in the search): the architecture's 0.1 uA line | at most 100 | 71.755 | nA | ff | 47.811 | 71.755 | met on the schematic |
| input capacitance of each input pin while the stage amplifies (clk low: the comparator precharged, its input switches open), at 1 MHz: the architecture's 20 fF line | at most 20 | 12.623 | fF | ss | 10.602 | 12.623 | met on the schematic |
| the trim DAC's supply with its reference (81 units), the unit set by the bias cell from the 1 uA bench current: the architecture's 0.7 uA line | at most 0.7 | 0.49521 | uA | ff | 0.46127 | 0.49521 | met on the schematic |
| the DAC's unit current as the bias cell sets it, reported (the trim bench judges its input-referred step) | no limit | 5.9005 | nA | tt | 5.6917 | 6.1159 | measured on the schematic (stretch) |
| bias cell and trim DAC from vdd, the 1 uA bench current included as the idd row includes it: the architecture's lines bias 3 uA and DAC 0.7 uA | at most 3.7 | 3.109 | uA | ff | 2.9686 | 3.109 | met on the schematic |
| worst DNL over the 63 steps without mismatch, bench reference: every bit carries its binary weight | at most 0.1 | 0.0011308 | LSB | ff | 0.00097627 | 0.0011308 | met on the schematic |
| worst DNL over the 63 steps under mismatch: the rounding cell shifts the decision by a fixed half of the mean step, so a local step wider by 0.5 LSB can leave up to 1 LSB on its side, 0.5 LSB (180 uV at the plan's 360 uV LSB) beyond the nearest code's half step; trim_rounding allows it (+-1 LSB), the offset budget's 100 uV line for DNL does not (signoff/pending, dnl_budget) | at most 0.5 | 0.41523 | LSB | tt sample 18 | 0.05154 | 0.41523 | met on the schematic |
| output step when cal rises, at code 32: the rounding cell's half LSB that makes the search round to the nearest code (R3) | at least -0.55, at most -0.45 | -0.49833 | LSB | ff | -0.50069 | -0.49833 | met on the schematic |
| on resistance over vcm +- 0.3 V, the worst level (the architecture's 10 kOhm at ss, held at every corner) | at most 10 | 8.4987 | kOhm | ss | 2.1817 | 8.4987 | met on the schematic |
| off leakage with 0.3 V across, the worst of three placements: R12 puts 20 pA at 0.5% of gain, so 4 pA holds it to 0.1% | at most 4 | 0.13097 | pA | ff | 0.00063057 | 0.13097 | met on the schematic |
| R23: the held outputs' largest distance from their final values at the first phase-2 end after each of the eight overloads (19.4 us), against the 1 mV line of the recover row: every sample recovers in one clock period, not the 39.4 us that the 40 us row would pass | at most 1 | 0.3562 | mV | ff sample 5 | 0.018 | 0.3562 | met on the schematic |
| the peak ratio with the outputs held at vcm, worst of codes 0, 32 and 63, reported; peak_ratio judges the smaller of this and peak_ratio_swing | no limit | 8.0917 |  | ss | 8.0917 | 8.0917 | measured on the schematic (stretch) |
| the peak ratio with the outputs held at either end of the settle row's 1 V differential step (vcm -+ 0.25 V), where slewing begins: the weaker direction at the weaker end, worst code, over the quiescent current at vcm; reported, peak_ratio judges the smaller of this and peak_ratio_vcm | no limit | 8.0177 |  | ss | 8.0177 | 8.0177 | measured on the schematic (stretch) |
| strobe to decision at 5 uV at the pins (0.25 uV at the stage's input), the worse sign, inputs held as in comparator_decide; reported, no limit (the bench also prints 50 and 20 uV): against clkgen_decide_window, the strobe's rise to phase 1's | no limit | 13.949 | ns | tt | 9.3002 | 37.602 | measured on the schematic (stretch) |
| R21: as the comparator's input switches open after each search strobe (the nfet switches' gate cp through 95% of vdd, the pfets already off), the floating gates' difference less the outputs', the largest of six. A difference the gates kept would meet the next decision shared with the pins: as the switches close the pins' difference falls to 0.69 of itself (the trim bench at ff: -106.1 to -73.1 mV), so 0.31 of a gate difference reaches the comparator, and its 0.2 mV resolution (comparator_decide) allows 0.2/0.31 = 0.65 mV; the equaliser M35/M36 ties the gates after the opening, so this holds even without it | at most 0.6 | 0.072141 | mV | tt | 0.054272 | 0.072141 | met on the schematic |
| R21: as the switches open, the floating gates' common mode from vcm, the largest of six: phase 1's reset must have taken the precharge's kick (about 0.2 V on outputs and gates at ff, 0.57 V at ss) back off before the gates float. A stale common mode of 0.57 V turned a decision by 15 mV at the pins (2.6%, doc/failures.md 38), so the comparator's 0.2 mV resolution allows 0.2/0.026 = 7.6 mV (10 uV at the stage's input, inside the 70 uV that the offset budget's 430 uV leaves of 500 uV) | at most 7.5 | 1.4046 | mV | tt | 0.59503 | 1.4046 | met on the schematic |

(*) The two phase-margin rows are from `signoff sim signoff/risvma.toml loop --corner tt,ss,ff` on
the tree of commit 10d98dc (extracted core, as above), not from the CI run at fcbb7ee. The loop
bench reads each loop's return ratio from a voltage and a current injection at the same break
(benches/return_ratio.inc, doc/failures.md 72). Differential loop 79.56, 88.26, 76.30 degrees at tt,
ss, ff (crossover 315, 309, 318 kHz); common-mode loop 73.26, 70.11, 77.43 degrees (crossover 488,
623, 347 kHz).

The drawn cells, each signed off alone on its extracted netlist (`signoff run signoff/NAME.toml`,
tt, ss and ff; the CMFB and the gain capacitors in CI on a clean clone of fcbb7ee, the VMA by
`signoff run signoff/vma.toml` on the tree of 10d98dc: SIGNOFF PASS for each, zero DRC errors in the kit's KLayout deck and
Magic's rules, LVS matched):

| cell | size (um) | area (um2) | own row | limit | figures (tt, ss, ff) |
|---|---|---|---|---|---|
| vma | 286.5 x 110.1 | 31532 | the VMA's own open-loop DC gain, 1.3 pF a side; its twin nets' capacitances (R27) | at least 70 dB; at most 1 fF | 86.9 to 87.8 dB; inputs 0.09 fF, outputs 0.02 fF |
| cmfb | 18.9 x 13.7 | 259 | sensed common-mode error at vcmfb | at most 10 mV | 0.76 to 1.88 mV |
| gaincaps | 163.0 x 142.0 | 23146 | Cs/Cf with the array's parasitics | 19.85 to 20.15 | 20.02 to 20.03 |

doc/layout_vma.png, doc/layout_cmfb.png and doc/layout_gaincaps.png show them (doc/layout_png.py
on the GDS that `make layout` writes).

A crossing of the ranges kept in CI (`signoff run signoff/crossing_rows.toml`, extracted core as
above): the common-mode loop at ss, 1.62 V, 0 C with the kit's resistors and capacitors low, where
it crosses over highest, held to the cm_pm row's 60 degrees (row cm_pm_ss_rclow): 67.04 degrees, SIGNOFF PASS, on a clean
clone of 10d98dc (crossover 715 kHz in `signoff sim runs/crossings.toml loop --corner
ss_1v62_0c_rclow` at 10d98dc; doc/failures.md 73).

Records beyond CI (generated, committed with their generators, failures too):
doc/noise.md (`make noise`: the noise bench's parts and the noise by device group at tt and ff,
codes 32 and 0, extracted core; and, written by hand, the low-noise mode's estimate before it is
built, from frozen phase-2 and zero-phase networks: 3.72, 3.30 and 4.28 uVrms at tt, ss and ff),
doc/crossings.md (`make crossings` at 10d98dc: every bench at nine
crossings of the ranges, the fastest, ff at 1.98 V and 0 C, among them, with R20's and R21's rows;
both phase margins from the loop bench's return ratio, cm_pm 67.04 (ss_1v62_0c_rclow) to 79.68
degrees and pm 77.40 to 83.93 degrees, all met; one binding miss, recover_nominal 59.4 us at
fs_1v62_70c, the trapezoidal rule's ringing on the held samples: doc/failures.md 71, signoff/pending
crossings_recover; startup, startup_gain and the three trim_known rows have no value in this run:
their ngspice runs stopped at signoff's 30-minute limit while CI ran on the same 8 cores, the
record's 45 failures, signoff/pending crossings_timeouts),
doc/mismatch.md (`make mismatch` at 273c40b, schematic: worst after trim of 30 samples 164 uV at ss
and 189 uV at ff, sigma before trim over those 30 samples 811 and 800 uV and over 200 samples of the
vos_op bench 1084 and 1115 uV; the overload's 30 samples at ss and ff all recover in one period, worst
residue 0.357 and 0.685 mV), doc/calibration.md (`make calibration`, commit 639a8dd: 1,000
seeded offsets a corner through the model and the logic, 100% within 500 uV, worst 201 uV),
doc/thd.md (`make thd`, the model's THD sweep) and doc/attribution.md (`make attribution`, the
offset by device group, before the R18 resizing).

## Commands

    make sim         # the main job: the whole circuit at typical, the logic trims, then the stage
                     # amplifies a +-25 mV staircase; prints gain_vv, vos_uv, code
                     # (signoff sim signoff/risvma.toml func --corner tt)
    make test        # the project's own tests; ends with "N passed, M failed"
    make layout      # draws vma, cmfb and gaincaps in Magic (layout/*.tcl) into build/layout/
    make signoff     # signoff run on every configuration in signoff/

Records beyond CI, committed in doc/ with their generators (runs/), failures too:

    make crossings   # every bench at the crossings of the ranges -> doc/crossings.md (about an hour on 4 cores)
    make mismatch    # 30 trim samples and 200 operating-point samples at ss and ff -> doc/mismatch.md
    make attribution # the offset before trim by VMA device group, 100 samples at ss -> doc/attribution.md
    make calibration # 1,000 seeded offsets a corner trimmed by the logic around the model -> doc/calibration.md
    make thd         # the model's THD over 16 periods at five amplitudes -> doc/thd.md
    make noise       # the noise bench's parts and the noise by device group at tt and ff -> doc/noise.md
    make datasheet   # every row by netlist source (schematic, extracted, model) -> doc/datasheet_rows.md
    make plots       # the datasheet's plots -> doc/plots/ (after make signoff; installs matplotlib in build/venv)

CI (`.ci/run`) builds the netlists, the logic and the layout, runs `make test`, and then
`signoff run` on each configuration in signoff/. On a clean clone of fcbb7ee with an empty HOME it
took 42 min 32 s (risvma's spec 2144 s, its faults 365 s) on 8 cores, green: still over the
30-minute aim (48 min at 86ad750). The spec's runs are bound by the processor, about 17,000 s of
it on 8 workers: the overload bench's 24 mismatch runs (eight cases each, about 5,700 s), the trim
bench's 24 (3,100 s), the comparator's 600 offset samples (1,650 s, mostly ngspice's start),
trim_known (1,400 s), the model bench (1,200 s), startup (940 s) and clkgen's two modes (640 s).
What was cut (doc/failures.md 65, 66): classab's dc sweeps, which fell back to gmin stepping at most
points, became a quasi-static ramp (about 330 s to 40 s, run twice, for its row and for the
C-sized-as-B fault); the overload is one period long; trim_known's rows start first. What was
tried and not taken: larger step caps, Gear, bypass, chgtol and trtol on the whole-stage
transients, each of which moved their figures. ngspice runs with KLU as its solver there
(risvma.toml's [spice] options; the noise bench keeps Sparse).
On a clean clone of 4606c9b, CI took 78 min 20 s (risvma's spec 4081 s, its faults 564 s), green,
where only the loop bench had changed (two more AC sweeps a corner). The overload and trim benches,
which that change does not touch, took about twice their time at fcbb7ee (11,600 s and 7,500 s of
wall time from their runs' file times). On this machine a run is slower when eight run at once:
eight copies of the loop deck at tt took 120 to 129 s each against 75 s alone.

## Sign-off

The project needs the tool `signoff` (installed on the machine, read `signoff help`); it makes
every check of this design, and the project writes no runner or judge of its own. Only a last line
**SIGNOFF PASS** is signed off. A run that ends SIGNOFF OPEN has failed items that all stand in
`signoff/pending`, the one list of what is not met or not built yet, printed by CI.

## Layout of the project

| where | what |
|---|---|
| xschem/*.sch, xschem/*.sym | the leaf cells: xschem schematics, placed and wired, with the reason for each size beside its device, and their symbols; gaincaps.sch and trimdac.sch, regular arrays, are typed out by xschem/gaincaps_gen.py and xschem/trimdac_gen.py (generated, committed) |
| spice/risvma.spice | the hand-written top: switches, gain caps and the five blocks with the clock generator |
| layout/*.tcl | the drawn core: one Magic Tcl script a cell (vma, cmfb, gaincaps), placing the kit's device generators and wiring them (`make layout`) |
| model/risvma_model.sv | the real-number model of the stage (one update a clock phase); tests/model/ tests it in Icarus; benches/model/ is its command bench (parameters from block runs, compared with the transistors) and the THD bench |
| rtl/sar_trim.sv | the trim logic; rtl/sar_trim_cosim.sv is its one-bit-port top for ngspice's d_cosim |
| benches/*.sp | ngspice benches, one a row group; stage.inc, phase2.inc, phase2_op.inc and logic.inc are their shared circuit parts; benches/blocks/ are block benches (vma_symcap.py reads the extracted VMA's capacitances); noise_parts.py splits the noise bench's integrated noise into 1/f and thermal (tested by tests/noise/) |
| flow/ | the trim logic through the kit's stock OpenROAD flow (sky130hd) |
| signoff/ | risvma.limits.toml (the locked copy), risvma.toml (benches, own rows, faults), core/cells.toml (the cells and their layout keys, which risvma.toml and crossing_rows.toml include), crossing_rows.toml (rows kept at a crossing of the ranges), vma.toml, cmfb.toml, gaincaps.toml (the drawn cells), pending |
| runs/ | generators of the records beyond CI (crossings, mismatch, attribution) and their configurations |
| mk/ | the Makefile's parts: layout, records |
| tests/ | the project's own tests, planted faults (signoff's in tests/faults/*.patch; the loop probe test's in tests/loop/) |
| doc/ | datasheet.md, review.md (findings R1 to R30), failures.md, crossings.md, mismatch.md, attribution.md, noise.md (generated records), layout plots (doc/layout_png.py) |

## Tools

ngspice 45 (with XSPICE d_cosim and Icarus' ivlng), xschem, Magic, Icarus Verilog, Yosys (read_slang),
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, python3, make, and `signoff`.
`make tools` names whatever is missing.
