# risvma datasheet (first cut)

Fully differential switched-capacitor gain stage, G = Cs/Cf = +20, for a wearable ECG chip on
SKY130, 1.62 to 1.98 V, 0 to 70 C, clocked at 50 kHz, input +-25 mV differential (1 V differential
full scale at the output). Every figure here names the run that made it and its netlists: the
VMA, the CMFB and the gain capacitors are drawn (layout/*.tcl, `make layout`) and simulated from
their extracted layouts (C-only) in `signoff run signoff/risvma.toml`; the other cells from their
schematics (xschem, build/xschem/), in ngspice 45 with the kit's models. The table of rows is in
README.md. The full datasheet (plots, the model's figures, every row's least, typical and
greatest per netlist source) is not written yet.

## Amplifier: Type-I variable-mirror amplifier

The VMA follows "Variable-Mirror Amplifier: A New Family of Process-Independent Class-AB
Single-Stage OTAs for Low-Power SC Circuits", Section II (Fig. 1: complementary input pairs,
each feeding a non-linear current amplifier of the opposite type, CMFB through the NMOS pair's
tail) and Section III-A (the Type-I current amplifier of Fig. 3(a): diode A, cross-coupled B pair
in series, a C-sized transistor across the two sides gated by a composite A-C-B load, and the
smoother of Fig. 3(d)). Cascoded outputs as in the paper's Section V design example.

Operating point at tt (1 uA bench current): each input pair 2 uA (1 uA a side), I_min = I_tail/16
into every current-amplifier input, output branches about 1 uA each, the two composite loads 1 uA
each, the CMFB inverting mirror 0.5 uA.

### What changed from the 0.18 um design, and why

| item | 0.18 um design (Section V) | risvma | why |
|---|---|---|---|
| currents | milliamps, strong inversion | microamps, weak to moderate inversion | the 20 uA budget of a wearable front end; eq. (15) gives the best Gm/I there |
| circuit type | Type-II | Type-I with the Fig. 3(d) smoother | the specification names Type-I; the smoother guards the cross-coupled pair against latch after cut-off (review R5) |
| A, B (NMOS) | minimum length | A = B, W/L = 20 at L = 4 (320 um^2); C, D and the composite load at L = 4 with their W/L | rule (18) A = B; L = 4 for 1/f noise (at L = 1 these devices gave the largest in-band noise; L = 2 left 11.9 uV at ff) and matching; the lower mirror pole is checked by the loop bench's phase margin |
| C (NMOS) | C = 1 of A = 4, B = 3 | W/L = 2.4 (D/C = 4.2) | k_AB = 1 + D/C = 5.2 in weak inversion by eq. (6); the NMOS path's moderate inversion at ss takes it down to about 3.5 times the input, so the weaker direction keeps >= 6 times quiescent at ss |
| PMOS A, B, C, D | - | regular Vt, 2 um fingers at L = 1: A = B = 10, D = 5, C = 2 fingers | narrow PMOS in this kit carry far more than W says, so every ratio is made of whole equal fingers; as lvt at L = 0.5 they made 40% of the offset variance before trim, regular Vt at L = 1 matches 1.9 times better for the area (review R18, doc/failures.md 18) |
| composite load (gate of C) | matched load at I_tail | A/2, C/2, B/2 at I_tail/2 on both sides | the same current density as a current amplifier at its peak (review R11) at half the current; a smaller copy (1/8) failed on the PMOS side and at ss (doc/failures.md) |
| cascodes | minimum length, bias from the paper's reference [27] | L = 1, lvt, gates from a low-voltage self-cascode copy in the bias cell | output resistance for >= 60 dB at ss (84.56 dB at ss from the ol bench, extracted core); the self-cascode keeps the output devices' drains near 0.2 V so they stay saturated at 1.62 V |
| bias | on chip | a 1 uA bench current into the bias cell, mirrored by unit sources (nfet W=2 L=4, pfet W=4 L=4); the trim DAC's reference is nine NMOS tail units in series on the tail gate line (1/9 of a unit); a start-up helper pulls the DAC's gate line down at power-up | the specification's bench current; the DAC's step follows I_tail/gm over the corners (review R19, doc/failures.md 19); the helper brings start-up from 90.5 to 110.5 us down to 30.5 us (doc/failures.md 29) |
## Blocks

Figures from `signoff run signoff/risvma.toml` at commit f69941c, at tt, ss and ff (its
spec/table.md), unless named; the block benches of bias, trimdac, comparator, clkgen and tgate
simulate those cells from their schematics.

| cell | what | figures |
|---|---|---|
| vma | Type-I VMA, 43 devices; drawn, 140.5 x 110.1 um (15461 um2) | peak_ratio 7.77 at ss, the row's corner (7.75 at tt and 7.52 at ff from `signoff sim signoff/risvma.toml classab --corner tt,ff` at commit e5cea7e, before the start-up helper) (classab bench, worst of codes 0, 32, 63, extracted); open-loop DC gain 84.6 to 85.7 dB (`signoff run signoff/vma.toml`, extracted) |
| cmfb | sense caps 2 x 100 fF MIM, vcmfb reset to vbn each phase 1; drawn, 18.9 x 13.7 um (259 um2) | sensed common-mode error 0.76 to 1.88 mV (`signoff run signoff/cmfb.toml`, extracted) |
| gaincaps | Cs = 20 x 300 fF, Cf = 300 fF per side, one common-centroid array in a dummy ring; drawn, 163.0 x 142.0 um (23146 um2) | Cs/Cf 20.02 to 20.03 with its parasitics (`signoff run signoff/gaincaps.toml`, extracted) |
| bias | bench current to tail, cascode, CMFB and DAC references; DAC start-up helper | DAC unit 6.10, 6.04, 6.15 nA; bias and DAC 4.64, 4.57, 4.69 uA from vdd with the 1 uA bench current (dacref bench, schematic; over the 3.7 uA of their budget lines, signoff/pending) |
| trimdac | 6-bit offset-binary current steering, whole-unit rounding cell, units pfet W=4 L=10 | DNL 0.000976 LSB nominal at tt, 0.415 LSB worst of 30 mismatch samples at tt; cal step -0.499 LSB (trimdac bench, schematic) |
| comparator | StrongARM with an SR latch | sigma(Vos) 0.867 mV (200 samples at tt, comparator_vos bench); decides 0.2 mV in 8.44, 17.08, 5.87 ns; input capacitance 53.65 fF at tt, over its 20 fF budget (signoff/pending) |
| clkgen | non-overlapping phases, delayed phases, strobe (after phase 2d, only while cal), lclk | phase-2d-to-phase-1 gap 95.05, 140.2, 72.74 ns; the comparator's window 66.03, 92.43, 53.23 ns; 99.20 nA at tt |
| tgate | lvt CMOS switch n 1.3/0.15, p 2.6/0.35 | Ron at most 3.45, 8.50, 2.18 kOhm over vcm +- 0.3 V; off leakage 0.131 pA at ff |
| inv | static inverter | - |

## In-band noise (0.5 to 150 Hz, input-referred)

From `signoff run signoff/risvma.toml` (noise bench: the frozen amplify-phase network with the
extracted core, the real bias cell and trim DAC, plus sampled kT/C and folded thermal noise; the
row's figure is the worst of codes 32, 63 and 0): 8.96, 8.59, 9.57 uVrms at tt, ss,
ff against the limit of 12; the stretch goal of 6 uVrms is missed (signoff/pending).

## Not yet in this datasheet

Plots of the main curves, the model's figures and THD, and the characterisation summary by netlist
source are not made yet (the model has a first cut, model/risvma_model.sv; its command bench is
not built: signoff/pending).
