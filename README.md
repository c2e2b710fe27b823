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

Figures from `signoff run signoff/risvma.toml` (the sign-off run, which leaves
build/signoff/risvma/spec/table.md); every figure is from the **schematic** netlists (nothing is
drawn or extracted yet), at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C),
with 8 fixed-seed mismatch samples a corner where the row says so. "Worst" is the worst corner or
sample.

Table as `signoff run signoff/risvma.toml` wrote it on 2026-12-24 (SIGNOFF OPEN: the model row is
not built yet; the stretch rows are reported, not required). "on the schematic" in the Status
column is the netlist the figure came from; the logic rows are Icarus and flow figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain 20 within 3%, whole stage clocked at 50 kHz, DAC at mid-scale | at least 19.4, at most 20.6 | 19.832 | V/V | ff | 19.832 | 19.849 | met on the schematic |
| VMA open-loop DC gain with its CMFB closed and its amplify-phase load | at least 60 | 69.097 | dB | ss | 69.097 | 69.097 | met on the schematic |
| 1 V differential output step: clocked at -25 mV, amplify phase held, input stepped to +25 mV; time until the output stays within 1 mV of its final value | at most 8 | 3.3449 | us | ss | 2.3253 | 3.3449 | met on the schematic |
| VMA peak output current over quiescent output-branch current | at least 6 | 8.7803 |  | ss | 8.7803 | 8.7803 | met on the schematic |
| phase margin of the differential loop at the amplify-phase feedback factor | at least 60 | 85.703 | deg | ff | 85.703 | 104.37 | met on the schematic |
| magnitude of the input-referred offset after the successive-approximation trim, whole circuit with its logic, under mismatch | at most 500 | 217.24 | uV | ff sample 4 | 8.0924 | 217.24 | met on the schematic |
| input-referred reach of the 6-bit trim DAC on its weaker side, from mid-scale to code 0 or 63 | at least 8 | 9.2288 | mV | ss | 9.2288 | 15.393 | met on the schematic |
| in-band input noise 0.5-150 Hz: an estimate from .noise plus sampled kT/C and folded thermal noise | at most 12 | 10.445 | uVrms | ff | 8.9831 | 10.445 | met on the schematic |
| average supply current over whole clock periods after trim, plus the bench's bias current | at most 20 | 14.616 | uA | tt | 14.616 | 14.616 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 19.847 | V/V | tt | 19.847 | 19.847 | met on the schematic |
| whole circuit: the logic trims with the inputs shorted, then the stage amplifies a +-25 mV staircase | at least 19.4, at most 20.6 | 19.833 | V/V | ff | 19.833 | 19.849 | met on the schematic |
| phase margin of the common-mode loop through the CMFB in the amplify phase | at least 60 | 83.079 | deg | ff | 83.079 | 87.768 | met on the schematic |
| from the supply ramp's end until outp and outn, each, are within 1 mV of their final amplify-phase values; the trim logic starts its search four clock periods (80 us) after reset | at most 80 | 49.9 | us | tt | 29.9 | 49.9 | met on the schematic |
| stability of the VMA's cross-coupled B pair under mismatch: after an electrode-off overload (inputs to either rail, or +-0.4 V differential) ends, the time until both outputs are within 1 mV of their final amplify-phase values | at most 40 | 18.9 | us | tt sample 1 | 18.9 | 18.9 | met on the schematic |
| model against transistors on settled output, in % of a 1 V full scale; parameters from block simulations at the same corner | at most 0.5 |  | % |  |  |  | not measured |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_setup_slack | at least 0 | 45.342 | ns | tt | 45.342 | 45.342 | met |
| logic_hold_slack | at least 0 | 0.0752 | ns | tt | 0.0752 | 0.0752 | met |
| logic_route_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| noise_stretch | at most 6 | 10.445 | uVrms | ff | 8.9831 | 10.445 | missed on the schematic (stretch) |
| model, 40 Hz, 10 mVpp differential input | at most -60 |  | dB |  |  |  | not measured (stretch) |
| input-referred offset before trim (DAC at mid-scale), reported as the specification asks; it has no limit | no limit | 299.19 | uV | tt sample 1 | -1703.4 | 6827.6 | measured on the schematic (stretch) |
| R9: the frozen amplify-phase network's operating point against the clocked stage's phase-2 end (outp, outn, sp, sn, vcmfb) | at most 1 | 0.33154 | mV | ff | 0.014512 | 0.33154 | met on the schematic |
| R9: as ol_op_error, for the loop bench | at most 1 | 0.33154 | mV | ff | 0.014512 | 0.33154 | met on the schematic |
| R9: as ol_op_error, for the noise bench | at most 1 | 0.33154 | mV | ff | 0.014512 | 0.33154 | met on the schematic |
| output after the trim search in DAC steps, from the search's own first two trials | at least -0.5, at most 0.5 | 0.001575 | LSB | tt | 0.001575 | 0.001575 | met on the schematic |
| R12: drift of the held amplify-phase output over its last 2 us (leakage into the summing nodes) | at most 1 | 0.0004 | mV | ss | 0.0004 | 0.0004 | met on the schematic |

## Commands

    make sim     # the main job: the whole circuit at typical, the logic trims, then the stage
                 # amplifies a +-25 mV staircase; prints gain_vv, vos_uv, code
                 # (signoff sim signoff/risvma.toml func --corner tt)
    make test    # the project's own tests; ends with "N passed, M failed"

`make signoff` runs the whole sign-off (about 20 minutes on 8 cores); CI (`.ci/run`) runs
`make test` and then `signoff run` on each configuration in signoff/.

## Sign-off

The project needs the tool `signoff` (installed on the machine, read `signoff help`); it makes
every check of this design, and the project writes no runner or judge of its own. Only a last line
**SIGNOFF PASS** is signed off. A run that ends SIGNOFF OPEN has failed items that all stand in
`signoff/pending`, the one list of what is not met or not built yet, printed by CI.

## Layout of the project

| where | what |
|---|---|
| xschem/cells/*.cell | the leaf cells as hand-written device lists with the reason for each size (gaincaps and trimdac are generated by the scripts beside them) |
| xschem/*.sch | xschem schematics typed out from them by xschem/mksch.py (generated; `make sch`) |
| spice/risvma.spice | the hand-written top: switches, gain caps and the five blocks with the clock generator |
| rtl/sar_trim.sv | the trim logic; rtl/sar_trim_cosim.sv is its one-bit-port top for ngspice's d_cosim |
| benches/*.sp | ngspice benches, one a row group; stage.inc, phase2.inc and logic.inc are their shared circuit parts; benches/blocks/ are block benches |
| flow/ | the trim logic through the kit's stock OpenROAD flow (sky130hd) |
| signoff/ | risvma.limits.toml (the locked copy), risvma.toml (benches, cells, faults), pending |
| tests/ | the project's own tests, planted faults (tests/faults/*.patch) |
| doc/ | datasheet.md, review.md (findings R1 to R13), design_review.rst, failures.md |

## Tools

ngspice 45 (with XSPICE d_cosim and Icarus' ivlng), xschem, Icarus Verilog, Yosys (read_slang),
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, python3, make, and `signoff`.
`make tools` names whatever is missing.
