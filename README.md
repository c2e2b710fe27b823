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

From `signoff run signoff/risvma.toml` in CI (`.ci/run` on a clean clone of commit 5724902,
2026-12-25; SIGNOFF PASS: every locked and own row is met; the stretch noise goal, a stretch row,
is missed and stands in signoff/pending with the project's other open aims; the four planted
faults are caught),
at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C), with fixed-seed mismatch
samples where the row says so. "Worst" is the worst corner or sample. Netlists: the VMA, the CMFB
and the gain capacitors are simulated from their **extracted layouts** (layout/*.tcl by `make
layout`, C-only extraction by signoff); every other cell (bias, trim DAC, comparator, clock
generator, switches, the top's wiring) from its **schematic**. signoff's Status column says "on the
schematic" whenever any cell of a run is simulated from its schematic, so every analog row below
reads so, although the three core cells in it are the extracted ones; the logic rows are Icarus
and OpenROAD figures, and the model's rows (model, thd) come from the real-number model with
parameters from block runs on the same netlists. doc/datasheet_rows.md puts each row's least,
typical and greatest figure from the schematic, the extracted core and the model side by side.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain 20 within 3%, whole stage clocked at 50 kHz, DAC at mid-scale | at least 19.4, at most 20.6 | 20.042 | V/V | ff | 20.022 | 20.042 | met on the schematic |
| VMA open-loop DC gain with its CMFB closed and its amplify-phase load | at least 60 | 84.887 | dB | ss | 84.887 | 84.887 | met on the schematic |
| 1 V differential output step: clocked at -25 mV, amplify phase held, input stepped to +25 mV; time until the output stays within 1 mV of its final value | at most 8 | 4.3545 | us | ss | 2.539 | 4.3545 | met on the schematic |
| VMA peak output current over quiescent output-branch current | at least 6 | 7.7294 |  | ss | 7.7294 | 7.7294 | met on the schematic |
| phase margin of the differential loop at the amplify-phase feedback factor | at least 60 | 85.356 | deg | ff | 85.356 | 97.88 | met on the schematic |
| magnitude of the input-referred offset after the successive-approximation trim, whole circuit with its logic, under mismatch | at most 500 | 169.32 | uV | ss sample 4 | 6.2694 | 169.32 | met on the schematic |
| input-referred reach of the 6-bit trim DAC on its weaker side, from mid-scale to code 0 or 63 | at least 8 | 9.1562 | mV | ss | 9.1562 | 10.611 | met on the schematic |
| in-band input noise 0.5-150 Hz: an estimate from .noise plus sampled kT/C and folded thermal noise | at most 12 | 9.5408 | uVrms | ff | 8.5245 | 9.5408 | met on the schematic |
| average supply current over whole clock periods after trim, plus the bench's bias current | at most 20 | 12.077 | uA | tt | 12.077 | 12.077 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 20.031 | V/V | tt | 20.031 | 20.031 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 20.039 | V/V | ff | 20.022 | 20.039 | met on the schematic |
| phase margin of the common-mode loop through the CMFB in the amplify phase | at least 60 | 84.003 | deg | ss | 84.003 | 93.722 | met on the schematic |
| from the supply ramp's end until outp and outn, each, are within 1 mV of their final amplify-phase values; the trim logic starts its search four clock periods (80 us) after reset | at most 80 | 30.5 | us | tt | 30.5 | 30.5 | met on the schematic |
| stability of the VMA's cross-coupled B pair under mismatch: after an electrode-off overload (inputs to either rail, or +-0.4 V differential) ends, the time until both outputs are within 1 mV of their final amplify-phase values | at most 40 | 19.4 | us | tt sample 1 | 19.4 | 19.4 | met on the schematic |
| model against transistors on settled output, in % of a 1 V full scale; parameters from block simulations at the same corner | at most 0.5 | 0.088621 | % | ff | 0.06303 | 0.088621 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_setup_slack | at least 0 | 45.342 | ns | tt | 45.342 | 45.342 | met |
| logic_hold_slack | at least 0 | 0.0752 | ns | tt | 0.0752 | 0.0752 | met |
| logic_route_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| noise_stretch | at most 6 | 9.5408 | uVrms | ff | 8.5245 | 9.5408 | missed on the schematic (stretch) |
| model, 40 Hz, 10 mVpp differential input | at most -60 | -120.45 | dB | ss | -130.31 | -120.45 | met on the schematic (stretch) |
| input-referred offset before trim (DAC at mid-scale), reported as the specification asks; it has no limit | no limit | 1213.5 | uV | tt sample 1 | -1790.8 | 1275.8 | measured on the schematic (stretch) |
| R9: the frozen amplify-phase network's operating point against the clocked stage's phase-2 end (outp, outn, sp, sn, vcmfb) | at most 1 | 0.15531 | mV | ff | 0.031418 | 0.15531 | met on the schematic |
| R9: as ol_op_error, for the loop bench | at most 1 | 0.15531 | mV | ff | 0.031418 | 0.15531 | met on the schematic |
| R9: as ol_op_error, for the noise bench | at most 1 | 0.15531 | mV | ff | 0.031418 | 0.15531 | met on the schematic |
| output after the trim search in DAC steps, from the search's own first two trials | at least -0.5, at most 0.5 | -0.0016479 | LSB | tt | -0.0016479 | -0.0016479 | met on the schematic |
| R12: drift of the held amplify-phase output over its last 2 us (leakage into the summing nodes) | at most 1 | 0.0001 | mV | tt | 0 | 0.0001 | met on the schematic |
| R14: the next stage's held sample minus the settled output 100 ns before phase 2d falls, largest magnitude over two trim periods (the comparator strobes) and one amplify period | at most 1 | 0.1662 | mV | ff | 0.0951 | 0.1662 | met on the schematic |
| R14: comparator strobe pulses after the search is done (the strobe runs only while cal = 1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| R17: the logic raised done after its search | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| R17: comparator decisions while cal = 1, one a bit of the 6-bit code | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| R16: the output after start-up against 20 times the applied input, magnitude, within the gain row's 3% | at most 3 | 0.21605 | % | ff | 0.1128 | 0.21605 | met on the schematic |
| phase 2d's fall to phase 1's rise: the next stage's sampler holds and the outputs are not reset yet, so the comparator decides in it (R14); twice the 30 ns that comparator_decide allows | at least 60 | 72.44 | ns | ff | 72.44 | 140.19 | met on the schematic |
| strobe's rise to phase 1's rise, the comparator's own time to decide before the outputs reset: the 30 ns that comparator_decide allows and 10 ns for the latch to regenerate fully | at least 40 | 52.75 | ns | ff | 52.75 | 92.2 | met on the schematic |
| strobe's rise less phase 2d's fall, at the pins (50%): the next stage's sampler opens before the comparator kicks back (R14) | at least 0 | 19.69 | ns | ff | 19.69 | 47.99 | met on the schematic |
| strobe edges while cal = 1 over one phase-2 to phase-1 change: the comparator is clocked during the search | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| strobe excursions above 10% of vdd while cal = 0, over three phase-2 to phase-1 changes: no kickback outside the search, no comparator edge after done (R14) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| strobe's rise to lclk's rise: the logic samples the comparator's decision at least 50 ns after the strobe (architecture) | at least 50 | 91.32 | ns | ff | 91.32 | 165.23 | met on the schematic |
| non-overlap of phases 1 and 2, each way, every phase line (plain, delayed, complement) at 50%: 50 to 300 ns at every corner (architecture) | at least 50 | 70.58 | ns | ff | 70.58 | 137.04 | met on the schematic |
| non-overlap of phases 1 and 2, the longer way: 50 to 300 ns at every corner (architecture) | at most 300 | 139.52 | ns | ss | 72.16 | 139.52 | met on the schematic |
| phase to delayed phase, the shorter of ph1 to ph1d and ph2 to ph2d: the summing-node switches open before the bottom-plate switches (>= 20 ns, xschem/cells/clkgen.cell) | at least 20 | 36.87 | ns | ff | 36.87 | 63.72 | met on the schematic |
| edges missing or extra on every output over three periods | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the clock generator's own supply over one whole period with a strobe, loaded as in the top (switch gates, the comparator, a logic input, 20 fF of wire a line): the architecture's 0.2 uA line for clocks and switches | at most 200 | 127.55 | nA | ff | 86.354 | 127.55 | met on the schematic |
| strobe to decision at 0.2 mV (10 uV at the stage's input), the worse sign, inputs held as the stage holds its outputs in the gap; half the 60 ns that clkgen_gap and clkgen_decide_window keep | at most 30 | 26.88 | ns | ss | 8.989 | 26.88 | met on the schematic |
| wrong or missing decisions at +-0.2 mV, +-1 mV and +-0.6 V (beyond the 0.5 V differential full scale) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sigma of the comparator's input offset under mismatch at its pins, each sample's offset found by a binary search to 16 uV, at every corner (the input switches make it depend on the corner); the architecture's 1 mV (50 uV at the stage's input, 3 sigma / 20 in the offset budget) | at most 1 | 0.84185 | mV | ss, sigma of 200 samples | 0.80011 | 0.84185 | met on the schematic |
| supply current at a 50 kHz strobe (every period deciding, as in the search): the architecture's 0.1 uA line | at most 100 | 71.743 | nA | ff | 47.803 | 71.743 | met on the schematic |
| input capacitance of each input pin while the stage amplifies (clk low: the comparator precharged, its input switches open), at 1 MHz: the architecture's 20 fF line | at most 20 | 12.623 | fF | ss | 10.602 | 12.623 | met on the schematic |
| the trim DAC's supply with its reference (81 units), the unit set by the bias cell from the 1 uA bench current: the architecture's 0.7 uA line | at most 0.7 | 0.49521 | uA | ff | 0.46127 | 0.49521 | met on the schematic |
| the DAC's unit current as the bias cell sets it, reported (the trim bench judges its input-referred step) | no limit | 5.9005 | nA | tt | 5.6917 | 6.1159 | measured on the schematic (stretch) |
| bias cell and trim DAC from vdd, the 1 uA bench current included as the idd row includes it: the architecture's lines bias 3 uA and DAC 0.7 uA | at most 3.7 | 3.109 | uA | ff | 2.9686 | 3.109 | met on the schematic |
| worst DNL over the 63 steps without mismatch, bench reference: every bit carries its binary weight | at most 0.1 | 0.0011308 | LSB | ff | 0.00097627 | 0.0011308 | met on the schematic |
| worst DNL over the 63 steps under mismatch: the search ends within half the local step, so a step wider by 0.5 LSB adds 0.25 LSB, 90 uV at the plan's 360 uV LSB, within the offset budget's 100 uV for DNL | at most 0.5 | 0.41523 | LSB | tt sample 18 | 0.05154 | 0.41523 | met on the schematic |
| output step when cal rises, at code 32: the rounding cell's half LSB that makes the search round to the nearest code (R3) | at least -0.55, at most -0.45 | -0.49833 | LSB | ff | -0.50069 | -0.49833 | met on the schematic |
| on resistance over vcm +- 0.3 V, the worst level (the architecture's 10 kOhm at ss, held at every corner) | at most 10 | 8.4987 | kOhm | ss | 2.1817 | 8.4987 | met on the schematic |
| off leakage with 0.3 V across, the worst of three placements: R12 puts 20 pA at 0.5% of gain, so 4 pA holds it to 0.1% | at most 4 | 0.13097 | pA | ff | 0.00063057 | 0.13097 | met on the schematic |

The drawn cells, each signed off alone on its extracted netlist (`signoff run signoff/NAME.toml`,
tt, ss and ff, 2026-12-25: SIGNOFF PASS for each, zero DRC errors in the kit's KLayout deck and
Magic's rules, LVS matched):

| cell | size (um) | area (um2) | own row | limit | figures (tt, ss, ff) |
|---|---|---|---|---|---|
| vma | 288.3 x 109.9 | 31730 | the VMA's own open-loop DC gain, 1.3 pF a side; its twin nets' capacitances (R27) | at least 70 dB; at most 1 fF | 86.9 to 87.8 dB; inputs 0.10 fF, outputs 0.02 fF |
| cmfb | 18.9 x 13.7 | 259 | sensed common-mode error at vcmfb | at most 10 mV | 0.76 to 1.88 mV |
| gaincaps | 163.0 x 142.0 | 23146 | Cs/Cf with the array's parasitics | 19.85 to 20.15 | 20.02 to 20.03 |

doc/layout_vma.png, doc/layout_cmfb.png and doc/layout_gaincaps.png show them (doc/layout_png.py
on the GDS that `make layout` writes).

Records beyond CI (generated, committed with their generators, failures too):
doc/crossings.md (`make crossings`: every bench at the eight crossings of the ranges, schematic),
doc/mismatch.md (`make mismatch`, commit 7a0dbdf, schematic: sigma before trim 1.59 mV at ss over
200 samples, reach over sigma 5.4 at ss and 6.3 at ff, worst after trim of 30 samples 190 uV at ss
and 247 uV at ff; 190 and 248 uV at 17b8b50 with the comparator of then; the record at 180edac,
other draws, read 256 uV at ss), doc/calibration.md (`make calibration`, commit 639a8dd: 1,000 seeded offsets a
corner through the model and the logic, 100% within 500 uV, worst 201 uV), doc/thd.md (`make
thd`, the model's THD sweep) and doc/attribution.md (`make attribution`, the offset by device
group, before the R18 resizing).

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
`signoff run` on each configuration in signoff/. On a clean clone of 5724902 with an empty HOME it
took 26 min 21 s on 8 cores (risvma's spec 1309 s, its faults 234 s), green. ngspice runs with KLU
as its solver there (risvma.toml's [spice] options; the noise bench keeps Sparse).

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
| benches/*.sp | ngspice benches, one a row group; stage.inc, phase2.inc and logic.inc are their shared circuit parts; benches/blocks/ are block benches |
| flow/ | the trim logic through the kit's stock OpenROAD flow (sky130hd) |
| signoff/ | risvma.limits.toml (the locked copy), risvma.toml (benches, cells, layout keys, faults), vma.toml, cmfb.toml, gaincaps.toml (the drawn cells), pending |
| runs/ | generators of the records beyond CI (crossings, mismatch, attribution) and their configurations |
| mk/ | the Makefile's parts: layout, records |
| tests/ | the project's own tests, planted faults (tests/faults/*.patch) |
| doc/ | datasheet.md, review.md (findings R1 to R19), failures.md, crossings.md, mismatch.md, attribution.md (generated records), layout plots (doc/layout_png.py) |

## Tools

ngspice 45 (with XSPICE d_cosim and Icarus' ivlng), xschem, Magic, Icarus Verilog, Yosys (read_slang),
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, python3, make, and `signoff`.
`make tools` names whatever is missing.
