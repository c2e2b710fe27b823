# risvma datasheet (first cut, schematic)

Fully differential switched-capacitor gain stage, G = Cs/Cf = +20, for a wearable ECG chip on
SKY130, 1.62 to 1.98 V, 0 to 70 C, clocked at 50 kHz, input +-25 mV differential (1 V differential
full scale at the output). Every figure here names the run that made it; all come from the
schematic netlists (xschem, build/xschem/) in ngspice 45 with the kit's models: nothing is drawn
or extracted yet. The table of rows is in README.md (from `signoff run signoff/risvma.toml`).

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
| PMOS A, B, C, D | - | lvt, 2 um fingers: A = B = 10, D = 5, C = 2 fingers, L = 0.5 | narrow PMOS in this kit carry far more than W says, so every ratio is made of whole equal fingers; lvt so the diodes leave the NMOS pair drain headroom at 1.62 V |
| composite load (gate of C) | matched load at I_tail | A/2, C/2, B/2 at I_tail/2 on both sides | the same current density as a current amplifier at its peak (review R11) at half the current; a smaller copy (1/8) failed on the PMOS side and at ss (doc/failures.md) |
| cascodes | minimum length, bias from the paper's reference [27] | L = 1, lvt, gates from a low-voltage self-cascode copy in the bias cell | output resistance for >= 60 dB at ss (69.1 dB at ss from the ol bench); the self-cascode keeps the output devices' drains near 0.2 V so they stay saturated at 1.62 V |
| bias | on chip | a 1 uA bench current into the bias cell, mirrored by unit sources (nfet W=2 L=4, pfet W=4 L=4); the trim DAC's reference sink (W=1.5 L=20) hangs from the bench-current diode itself | the specification's bench current; the DAC's unit follows it, and its reference shares the tails' noise, so its correction holds when that noise moves the pairs' gm (second review, case 4) |

## Blocks

| cell | what | figures (block benches, tt; ss and ff in the bench reports) |
|---|---|---|
| vma | Type-I VMA, 45 devices | peak_ratio 8.98 (tt), 8.78 (ss), 6.97 (ff): `signoff sim signoff/risvma.toml classab --corner C` |
| cmfb | sense caps 2 x 100 fF MIM, vcmfb reset to vbn each phase 1 | charge-sharing factor 0.78 (ol bench, tt) |
| bias | bench current to tail, cascode and DAC references | DAC reference 123 nA at tt (115 at ss, 131 at ff); bias and DAC at code 0 draw 4.76 uA from vdd at tt, the 1 uA bench current included (`ngspice -b benches/blocks/dacref.sp`, corner lines edited) |
| trimdac | 6-bit offset-binary current steering, whole-unit rounding cell; Iu = 7.7 nA at tt from the bias cell (7.2 at ss, 8.2 at ff: `ngspice -b benches/blocks/dacref.sp`), 8.5 nA in the trimdac bench's ideal reference | DNL 0.003 LSB nominal, 0.04 to 0.21 LSB over six mismatch samples; cal step -0.50 LSB; 0.69 uA with its reference (`ngspice -b benches/blocks/trimdac.sp`, tt, ss, ff) |
| comparator | StrongARM with an SR latch | sigma(Vos) 0.86 mV (60 mismatch samples at tt, a run-folder deck, not committed; 0.84 mV estimated from the kit's matching constant), resolves 0.2 mV in 8 ns (tt), 15 ns (ss); input capacitance 53 fF, over its 20 fF budget (`benches/blocks/comparator.sp`) |
| clkgen | non-overlapping phases, delayed phases, strobe, lclk | non-overlap 93 ns (tt), 137 ns (ss), 71 ns (ff); strobe to lclk >= 148 ns (`benches/blocks/clkgen.sp`) |
| tgate | lvt CMOS switch n 1.3/0.15, p 2.6/0.35 | Ron <= 3.5 kOhm (tt), 8.5 kOhm (ss) over vcm +- 0.3 V; off leakage 0.13 pA at ff (`benches/blocks/tgate.sp`) |
| gaincaps | Cs = 20 x 300 fF, Cf = 300 fF per side, each unit its own instance | Cs measured 6.24 pF by the noise bench (tt) |
| inv | static inverter | - |

## In-band noise (0.5 to 150 Hz, input-referred)

From `signoff sim signoff/risvma.toml noise --corner C` (schematic; the frozen amplify-phase network
with the real bias cell and trim DAC, plus sampled kT/C and folded thermal noise):

| corner | code 32 | code 63 | code 0 | at code 0: .noise, kT/C, folded |
|---|---|---|---|---|
| tt | 9.08 | 9.45 | 9.47 | 8.08, 3.99, 2.94 |
| ss | 8.61 | 8.96 | 8.98 | 7.83, 3.58, 2.58 |
| ff | 9.95 | 10.42 | 10.45 | 8.76, 4.55, 3.43 |

uVrms; the limit is 12. Code 0 adds 2.5 to 3.2 uV in quadrature to code 32: the DAC's reference noise
scaled by its full-scale correction (second review, case 4).

## Not yet in this datasheet

Plots of the main curves (classab transfer, loop gain) are not made yet; the layout, the
extracted figures, the real-number model and its THD are not built (signoff/pending).
