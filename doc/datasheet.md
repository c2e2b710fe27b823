# risvma datasheet

## What it is

risvma is a fully differential switched-capacitor gain stage for a wearable ECG chip on SKY130:
closed-loop gain +20 set by kit MIM capacitors (Cs = 20 units, Cf = 1 unit of 300 fF), under 20 uA,
for the +-25 mV differential output of an AC-coupled instrumentation amplifier, clocked at 50 kHz.
Its amplifier is a Type-I variable-mirror amplifier (VMA), a single-stage class-AB OTA, with a
switched-capacitor common-mode feedback, a bias cell fed by a 1 uA bench current, a 6-bit trim DAC
into the amplifier's NMOS current amplifiers, a StrongARM comparator and a SystemVerilog
successive-approximation offset search (rtl/sar_trim.sv). The output is valid at the end of each
amplify phase, where the next stage's sampler holds it: outp - outn = 20 (inp - inn) after trim.

Every figure below names the run that made it and its netlists. "Extracted" means the VMA, the
CMFB and the gain capacitors simulated from their drawn layouts (C-only extraction) with the other
cells from their schematics; "schematic" means every cell from its xschem schematic; "model" means
the real-number model (model/risvma_model.sv) with parameters from block simulations at the same
corner.

## Block diagram

```
 inp --10k-- [sel: inp / vcm while cal] --/ph2d-- bp ==Cs 6 pF== sp --+-- VMA (+)      outp --+-- 1 pF (next stage)
                                        vcm --/ph1d-- bp        vcm-/ph1 |  ==Cf 0.3 pF== outn   +-- comparator --> cmp
 inn --10k-- [sel: inn / vcm]     --/ph2d-- bn ==Cs== sn --+-- VMA (-)  ==Cf== outp              (strobe after ph2d, cal = 1)
                                                 vcm-/ph1 |          outp, outn --/ph1-- vcm
 VMA <- vcmfb <- cmfb(outp, outn; ph1: vcmfb = vbn)   tails, cascodes <- bias(ibias 1 uA)   trimp/n <- trimdac(b5..b0, cal)
 clk --> clkgen --> ph1, ph1d, ph2, ph2d, strobe, lclk        cmp, lclk --> sar_trim (SystemVerilog) --> b5..b0, cal
```

The VMA's schematic as xschem draws it: doc/plots/vma_schematic.png.

## Ports

The top is spice/risvma.spice (`.subckt risvma`); the logic is rtl/sar_trim.sv.

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, +-25 mV, common mode vcm +- 50 mV, through the instrumentation amplifier's output (the benches use 10 kOhm a side) |
| outp, outn | out | differential output, +-0.5 V about vcm, valid at the end of phase 2 (clk low); drives the next stage's sampler (a switch and 1 pF a side) |
| vcm | in | mid-supply reference, vdd/2 |
| ibias | in | bench current, 1 uA into the pin (an NMOS diode to vss) |
| clk | in | 50 kHz clock; high = phase 1 (reset), low = phase 2 (amplify) |
| cal | in | 1 while the logic searches: the inputs are shorted to vcm, the DAC's rounding cell lies on one side, the comparator strobes |
| b5..b0 | in | trim code, offset binary (32 = zero) |
| cmp | out | comparator decision (1 when outp > outn), held by its SR latch from each strobe |
| lclk | out | the logic's clock: rises inside phase 1, at least 50 ns after the strobe |
| ph2d, ph2db | out | delayed phase 2 and its complement, for the next stage's sampler (it holds as ph2d falls) |

sar_trim: clk (= lclk), rst_n (asynchronous, active low), start, cmp in; cal, code[5:0], done out.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V (1.8 V typical) |
| temperature | 0 to 70 C (27 C typical) |
| process corners signed off | tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 70 C), each with the kit's matching passives; nine crossings of the ranges in doc/crossings.md, one of them (ss, 1.62 V, 0 C, passives low) in CI for the common-mode loop (signoff/crossing_rows.toml) |
| clock | 50 kHz, 50% duty |
| bias current | 1 uA into ibias |
| input | +-25 mV differential, common mode vcm +- 50 mV |
| load | the next stage's sampler: a kit transmission gate and 1 pF MIM on each output |

## How to run the trim

1. Power up with the clock running; hold rst_n low, then release it (the logic's outputs: code 32,
   cal 0, done 0).
2. Raise start. The logic waits four clock periods (80 us, the stage settles from power-up; the
   startup row is met at 30.5 us), then raises cal on the fifth lclk edge with the trial code
   100000.
3. Each bit is tried for VOTES clock periods with one code (VOTES = 31 by default, a majority
   against the comparator's and the stage's sampled noise, about 70 uVrms at the input a
   decision). The comparator strobes once a period, in the gap after ph2d falls, only while
   cal = 1; lclk takes its decision inside the next phase 1. Its input switches close only while
   the strobe is high, so while the stage amplifies each output sees about 12 fF of it.
4. After the sixth bit (4 + 6 x 31 = 190 periods, 3.8 ms) the logic releases cal, holds the code
   and raises done, which stays high until reset. The stage then amplifies with the code held.

The rounding cell (half an LSB on one side while cal = 1) makes the search end at the code nearest
the offset. Noiseless transistor benches run the logic with VOTES = 1 (done after 10 periods).

## Characterisation summary

Every row of the specification and the project's own rows, with the least, typical and greatest
figure over tt, ss and ff (and the mismatch samples where a row has them) for each netlist source,
is in doc/datasheet_rows.md (generated by `make datasheet`, runs/datasheet.py). The headline rows:

From `signoff run signoff/risvma.toml` in CI on a clean clone of fcbb7ee (`.ci/run`), extracted core
(VMA, CMFB, gain capacitors; the other cells from their schematics): the figure at tt, ss and ff, or
the range over the samples where the row has mismatch. doc/datasheet_rows.md (the rows by netlist
source) was made at 5724902 and not run again on these netlists. The benches' model of the next
stage's sampler has a W = 1 switch since ffedd67 (R23, doc/failures.md 64), which moved the held
samples' gain and kickback figures (below); the mismatch samples are other draws than at 86ad750
(the netlists gained devices, so each seed draws another sample).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| closed-loop gain (V/V) | 20 within 3% | 20.054 | 20.040 | 20.068 |
| VMA open-loop DC gain (dB) | at least 60 (ss) |  | 86.88 |  |
| 1 V step settled to 1 mV (us) | at most 8 | 2.87 | 3.76 | 3.07 |
| peak differential output current, (ip - in)/2 in its weaker direction (not each output's own), over quiescent output-branch current (the worse of outputs at vcm and at the 1 V step's ends) | at least 6 (ss) |  | 8.02 |  |
| differential loop phase margin (deg) (*) | at least 60 | 79.6 | 88.3 | 76.3 |
| common-mode loop phase margin (deg) (*) | at least 60 | 73.3 | 70.1 | 77.4 |
| offset after trim, 8 mismatch samples a corner (uV) | below 500 | 11.1 to 139.5 | 12.6 to 141.7 | 49.7 to 130.3 |
| offset before trim, the same samples (uV, reported) | - | -2050 to 1912 | -2077 to 1902 | -2078 to 1981 |
| residual after trim, the same samples (LSB) | +-1 (own row) | -0.233 to 0.454 | -0.473 to 0.485 | -0.298 to 0.387 |
| trim reach, weaker side (mV) | at least 8 | 9.56 | 9.08 | 10.64 |
| in-band input noise, 0.5 to 150 Hz (uVrms) | below 12 (stretch 6) | 7.11 | 6.73 | 7.71 |
| supply current with the 1 uA bias (uA) | below 20 (tt) | 12.09 |  |  |
| start-up to within 1 mV, worst of seven bias and vcm orders (us) | at most 80 | 50.5 | 50.5 | 50.5 |
| recovery after overload, eight cases, 8 samples a corner (us) | at most 40 | 19.4 | 19.4 | 19.4 |
| residue one period after each overload, the same samples (mV) | at most 1 (own row) | 0.031 to 0.310 | 0.018 to 0.027 | 0.050 to 0.356 |
| kickback: held sample minus settled output (mV) | at most 1 (own row) | 0.41 | 0.29 | 0.55 |
| model against transistors (% of 1 V) | at most 0.5 | 0.117 | 0.095 | 0.141 |
| THD on the model, 40 Hz 10 mVpp (dB) | below -60 (stretch) | -128.9 | -123.0 | -132.8 |
| bias cell and DAC with the bench current (uA) | at most 3.7 (own row) | 3.04 | 2.97 | 3.11 |
| comparator input capacitance (fF) | at most 20 (own row) | 11.6 | 12.6 | 10.6 |
| comparator sigma(Vos) at its pins, 200 samples (mV) | at most 1 (own row) | 0.80 | 0.84 | 0.81 |
| comparator's stale gate difference as its switches open (mV) | at most 0.6 (own row) | 0.072 | 0.054 | 0.070 |
| known-offset searches off the nearest code | 0 (own row) | 0 | 0 | 0 |

(*) From `signoff sim signoff/risvma.toml loop --corner tt,ss,ff` on the tree of commit 10d98dc
(extracted core), not from the CI run above: each loop's return ratio from a voltage and a current
injection at the same break (benches/return_ratio.inc, doc/failures.md 72). Differential loop
79.56, 88.26, 76.30 degrees, crossover 315, 309, 318 kHz; common-mode loop 73.26, 70.11, 77.43
degrees, crossover 488, 623, 347 kHz (tt, ss, ff). At ss, 1.62 V, 0 C with the passives
low, where the common-mode loop crosses over highest, CI holds it to the same 60 degrees
(signoff/crossing_rows.toml): 67.04 degrees, SIGNOFF PASS, in `signoff run
signoff/crossing_rows.toml` on a clean clone of 10d98dc (crossover 715 kHz; doc/failures.md 73).

The calibration record (doc/calibration.md, `make calibration` at commit 639a8dd): 1,000 seeded
offsets a corner, drawn from the 30-sample record's mean and sigma, trimmed by the logic
(VOTES = 31) around the model with its sampled noise: 100% within 500 uV at tt, ss and ff, worst
190, 181 and 201 uV. The mismatch record (doc/mismatch.md, `make mismatch` at commit 7a0dbdf,
with the switched-input comparator, schematic): sigma before trim 1.59 mV at ss over 200 samples,
reach over sigma 5.4 (ss) and 6.3 (ff), worst after trim of 30 samples 190 uV (ss) and 247 uV
(ff); at commit 17b8b50, with the comparator of then, 190 and 248 uV; at commit 273c40b (the
comparator and core of now) 164 and 189 uV, sigma before trim 1.08 mV (ss) and 1.11 mV (ff) over
200 vos_op samples, and every overload sample of 30 at ss and ff back in one period. The same record at commit
180edac (other draws: the netlists have changed since, the leaf cells among them redrawn) read
256 uV at ss, over the 250 uV aim by one sample left 0.85 LSB from zero, and 186 uV at ff:
the aim holds or misses by one sample in 30, depending on the draw (signoff/pending, trim_aim). The crossings record: doc/crossings.md.

## In-band noise: how it is estimated and where it comes from

ngspice has no periodic noise analysis and its devices are silent in transient, so the in-band
input noise (0.5 to 150 Hz) is an estimate (benches/noise.sp): the amplify-phase network is frozen
at the clocked stage's phase-2 operating point, its summing nodes' DC paths built from the
capacitances that the bench measures in the same deck (cs and cf on a copy of the gain
capacitors, the whole summing node csum of the frozen network; review R25), so that the
amplifier's noise reaches the output through the circuit's own noise gain csum/cf (23.3 at tt,
23.6 at ff) at every frequency below the loop's crossover. Its parts, each input-referred:

| part (uVrms) | how | tt | ss | ff |
|---|---|---|---|---|
| 1/f, code 32 | .noise, the 1/f generators of every device | 5.46 | 5.29 | 5.75 |
| 1/f, code 0 (the worst code) | the same with the DAC at its full correction | 5.88 | 5.70 | 6.19 |
| thermal in band | .noise, the other generators | 0.57 | 0.56 | 0.63 |
| folded wideband thermal | the thermal noise above the band to 100 MHz, sampled once a period, times sqrt(149.5/25000) | 2.56 | 2.27 | 2.96 |
| phase-1 reset | 2kT csum/cs^2, folded likewise | 3.00 | 2.68 | 3.43 |
| next stage's sampler | 2kT/cl over the gain squared, folded likewise | 0.35 | 0.31 | 0.40 |
| total, the noise row (worst code) | root sum of squares | 7.11 | 6.73 | 7.71 |

From CI on a clean clone of fcbb7ee, extracted core (`signoff run signoff/risvma.toml`; the same
as `signoff sim signoff/risvma.toml noise --corner tt,ss,ff` at that commit).
By device group at ff and code 0 (doc/noise.md, `make noise`, the same netlists): of the 1/f, the
PMOS current amplifier (A, B, C and its output copy D) 3.41 uV and the NMOS current amplifier 3.40,
the NMOS input pair 2.32 and the PMOS pair 1.59, the smoother and load feeds 1.54, the bias cell
(the DAC's reference, at the DAC's ends only) 2.06. The PMOS current
amplifier carried 6.1 of 8.5 uV of 1/f before it was given four times the area (review R26,
doc/failures.md 58). The stretch row of 6 uVrms is not reachable in this reset-type stage by area:
the sampled parts alone are 4.55 uV at ff (doc/failures.md 60); the low-noise mode of the
architecture is to meet it and is not built yet (signoff/pending).

## Drawn cells

From the GDS that `make layout` writes (bounding boxes read with KLayout) and the cells' own
sign-off runs (`signoff run signoff/NAME.toml`: the VMA, the CMFB and the gain capacitors in CI on
a clean clone of fcbb7ee, the VMA on the tree of 10d98dc; SIGNOFF PASS, zero DRC errors, LVS matched, each row on the
extracted netlist, tt, ss, ff):

| cell | width x height (um) | area (um2) | own row (extracted) |
|---|---|---|---|
| vma | 286.51 x 110.05 | 31532 | open-loop DC gain 87.52, 86.89, 87.82 dB (at least 70); input and output twin nets' capacitances within 0.09 and 0.02 fF (at most 1, tt) |
| cmfb | 18.92 x 13.70 | 259 | sensed common-mode error 0.94, 0.76, 1.88 mV (at most 10) |
| gaincaps | 163.00 x 142.00 | 23146 | Cs/Cf 20.027, 20.024, 20.031 (19.85 to 20.15) |

Pictures: doc/layout_vma.png, doc/layout_cmfb.png, doc/layout_gaincaps.png (`make layout-png`).

## The model

model/risvma_model.sv updates once a clock phase (the architecture's Model section): phase 2's
target vo = (CS/CF) vin (1 - eps) + (1 + (CS + CP)/CF)(vos - vtrim(code)), eps = 1/(1 + A0 beta),
A0 = A0_0/(1 + (vo/VSAT)^2), approached by slewing at I_PEAK/C_LEFF and settling with
tau = C_LEFF/(beta GM) over phase 2; vtrim = LSB (code - 32) + DNL(code), half an LSB lower while
cal = 1; the comparator decides sign(vo + VOS_C + n_c); seeded sampled noise (kT/C, folded
thermal, 1/f). Its parameters come from block simulations that its command bench
(benches/model/model_bench.py) runs at each corner through signoff's header and netlist (`make
signoff` at commit 76d88db, extracted core):

| parameter | tt | ss | ff | from |
|---|---|---|---|---|
| CS, CF (pF) | 6.433, 0.3212 | 7.246, 0.3619 | 5.673, 0.2832 | gaincaps_ratio bench |
| CP (pF) | 0.449 | 0.448 | 0.444 | summing node's capacitance (frozen phase 2, outputs tied) less CS and CF |
| A0_0 (dB), VSAT (V) | 85.50, 2.49 | 84.95, 1.82 | 85.76, 3.09 | A0 at 1 Hz at seven DC inputs, fitted |
| GM (uS) | 36.9 | 37.9 | 34.3 | short-circuit output current over the VMA's input |
| loop crossover (kHz), C_LEFF (pF) | 323, 0.810 | 315, 0.859 | 329, 0.735 | C_LEFF = beta GM/(2 pi fc); fc from the voltage ratio across the differential probe alone, which reads above the return ratio's crossover (doc/failures.md 72) |
| I_PEAK (uA) | 10.14 | 10.25 | 9.75 | classab sweep at code 32, weaker direction |
| LSB (uV at the amplifier's input) | 275.9 | 265.0 | 303.0 | DC output at 64 codes plus phase 1's residual |
| largest DNL (LSB) | 0.031 | 0.037 | 0.031 | the same |
| VOS (uV), VOS_C (mV) | 0.44, -0.008 | 0.37, -0.008 | 0.56, -0.008 | nominal, no mismatch |
| model against transistors (% of 1 V) | 0.076 | 0.065 | 0.091 | 9 trim periods (cal = 1) and 20 staircase points |
| staircase gain, transistors / model (V/V) | 20.033 / 20.003 | 20.023 / 19.997 | 20.043 / 20.007 | +-25 mV ends |
| THD, 40 Hz 10 mVpp (dB) | -126.4 | -120.4 | -130.3 | the model alone (thd bench) |

The model's largest disagreement is the staircase gain: the transistors' gain is 0.15% above
CS/CF (1 - eps), whose cause is not found yet (coupling from the outputs to the summing nodes in
the drawn VMA is the first suspect). Its THD holds only the gain's fall with swing; switch charge
injection and the capacitors' voltage coefficient are not modelled. The sweep (doc/thd.md, `make
thd` at commit 87c9d63): at tt -166.4 dB at 1 mVpp, -126.4 dB at 10 mVpp, -98.4 dB at 50 mVpp
(the model's own third harmonic, rising 12 dB for each doubling). The comparator's noise is not measured (signoff/pending, comparator_noise).

## Sizing: what changed from the 0.18 um design, and why

The VMA follows "Variable-Mirror Amplifier: A New Family of Process-Independent Class-AB
Single-Stage OTAs for Low-Power SC Circuits", Section II (Fig. 1: complementary input pairs, each
feeding a non-linear current amplifier of the opposite type, CMFB through the NMOS pair's tail)
and Section III-A (the Type-I current amplifier of Fig. 3(a): diode A, cross-coupled B pair in
series, a C-sized transistor across the two sides gated by a composite A-C-B load, and the smoother
of Fig. 3(d)). Cascoded outputs as in the paper's Section V design example.

Operating point at tt (1 uA bench current): each input pair 2 uA (1 uA a side), I_min = I_tail/16
into every current-amplifier input, output branches about 1 uA each, the two composite loads 1 uA
each, the CMFB inverting mirror 0.5 uA.

| item | 0.18 um design (Section V) | risvma | why |
|---|---|---|---|
| currents | milliamps, strong inversion | microamps, weak to moderate inversion | the 20 uA budget of a wearable front end; eq. (15) gives the best Gm/I there |
| circuit type | Type-II | Type-I with the Fig. 3(d) smoother | the specification names Type-I; the smoother guards the cross-coupled pair against latch after cut-off (review R5) |
| A, B (NMOS) | minimum length | A = B, W/L = 20 at L = 4 (320 um^2); C, D and the composite load at L = 4 with their W/L | rule (18) A = B; L = 4 for 1/f noise (at L = 1 these devices gave the largest in-band noise; L = 2 left 11.9 uV at ff) and matching; the lower mirror pole is checked by the loop bench's phase margin |
| C (NMOS) | C = 1 of A = 4, B = 3 | W/L = 2.4 (D/C = 4.2) | k_AB = 1 + D/C = 5.2 in weak inversion by eq. (6); the NMOS path's moderate inversion at ss takes it down to about 3.5 times the input, so the weaker direction keeps >= 6 times quiescent at ss |
| PMOS A, B, C, D | - | regular Vt, 2 um fingers at L = 2: A = B = 20, D = 10, C = 4 fingers (40/2, 20/2, 8/2); the composite load likewise | narrow PMOS in this kit carry far more than W says, so every ratio is made of whole equal fingers; as lvt at L = 0.5 they made 40% of the offset variance before trim, regular Vt matches 1.9 times better for the area (review R18, doc/failures.md 18); at L = 1 they carried 6.1 of the 8.5 uV of in-band 1/f at ff, at four times the area (L = 2, twice the fingers) 3.4 uV (review R26, doc/failures.md 58) |
| input pairs | - | lvt NMOS and lvt PMOS, each W/L = 80/1 in 16 fingers, 1 uA a side | weak inversion for gm/Id at microamps; lvt for headroom at ss (R7); twice the first cut's area for 1/f (R26: 3.3 and 2.1 uV of 1/f at ff at W = 40); their gates add about 0.3 pF to each summing node, which the noise gain csum/cf carries |
| composite load (gate of C) | matched load at I_tail | A/2, C/2, B/2 at I_tail/2 on both sides | the same current density as a current amplifier at its peak (review R11) at half the current; a smaller copy (1/8) failed on the PMOS side and at ss (doc/failures.md) |
| cascodes | minimum length, bias from the paper's reference [27] | L = 1, lvt, gates from a low-voltage self-cascode copy in the bias cell at 0.25 uA each | output resistance for >= 60 dB at ss; the self-cascode keeps the output devices' drains near 0.2 V so they stay saturated at 1.62 V |
| bias | on chip | a 1 uA bench current into the bias cell; its two copies of it (to the PMOS and NMOS gate lines) at half the current into two-unit diodes, so each unit source still carries 1 uA; the trim DAC's reference is nine NMOS tail units in series on the tail gate line (1/9 of a unit); a start-up helper pulls the DAC's gate line down at power-up | the specification's bench current; the bias and DAC budget line (3.7 uA with the bench current, doc/failures.md 22, 30); the DAC's step follows I_tail/gm over the corners (review R19, doc/failures.md 19); the helper brings start-up from 90.5 to 110.5 us down to 30.5 us (doc/failures.md 29) |

## Plots

Made by `make plots` (runs/plots.py) from `signoff run signoff/risvma.toml` in CI on a clean clone
of 5724902 (extracted core) and the records; each names its run in its corner. They were not
redrawn on the present netlists (the R26 sizes): the noise plot still shows the old estimate's
kT/C line, where runs/plots.py now draws the phase-1 reset part; the layout pictures are current:

- doc/plots/classab.png: the VMA's differential output current against its input, swept up and
  down, code 32, at ss (the row's corner, the only one the sign-off run simulates; the classab
  bench's netlist).
- doc/plots/loop.png: loop gain and phase of the differential loop in the amplify phase, read
  through the voltage ratio alone, the loop bench's probe at 5724902 (doc/failures.md 72), which on
  the present netlists reads the phase margin 5.4 to 6.3 degrees above the return ratio's.
- doc/plots/settle.png: the 1 V output step and its distance from the final value.
- doc/plots/noise.png: input-referred noise density (continuous-time part) and its integral, with
  the folded kT/C and thermal parts and the total.
- doc/plots/offset_trim.png: the 30-sample record's offsets before and after trim, ss and ff.
- doc/plots/model.png: the model against the transistors on the input set, and the difference.
- doc/plots/thd.png: the model's output spectrum at tt.
- doc/plots/vma_schematic.png: the VMA's schematic as xschem prints it.
- doc/layout_vma.png, doc/layout_cmfb.png, doc/layout_gaincaps.png: the drawn cells.
