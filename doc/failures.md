# Design failures met, with cause and fix

Each entry: what failed, its cause, its fix, and the run that showed it. Runs are at tt
(1.8 V, 27 C) on the schematic netlists unless named.

## VMA and bias

1. **Smoother and bias fractions 2.6 times too large.** PMOS sources scaled by width (W = 0.5 and
   1 um against the 4 um unit) carried 0.33 and 0.44 uA where 0.125 and 0.25 uA were meant
   (operating-point run of the VMA with its bias). Cause: narrow PMOS carry far more current than
   W/L says in this kit. Fix: PMOS fractions scaled by L at the unit width (L = 8, 16, two L = 16 in
   series), never by W.
2. **PMOS current amplifier boosted 11 times instead of 3.5.** classab at tt gave a sourcing peak
   of 25.7 uA from 2.3 uA in. Cause: the composite load (the C limiter's gate) was drawn at 1/8 of
   A, B and C by width, down to W = 0.45 um, so it did not copy the current amplifier (narrow-width
   effect again). Fix: the PMOS side is built of 2 um fingers (A = B = 10, D = 5, C = 2 fingers) and
   its composite load is A/2, C/2, B/2 at I_tail/2; peak 8.8 uA at tt.
3. **Sinking peak only 5.4 times quiescent at ss.** Once classab judged the weaker direction
   (below), the NMOS path gave 5.7 uA at ss. Cause: its composite load was fed by an L = 16 PMOS
   copy of the tail source, which falls short at the slow corner, so the C limiter's gate sat low
   against the current amplifier's. Fix: the composite load at I_tail/2 from a whole unit source,
   and C at W/L 2.4 (k_AB 5.2 in weak inversion). peak_ratio 8.2 at ss, 8.5 at tt, 7.0 at ff
   (`signoff sim signoff/risvma.toml classab --corner ss|tt|ff`).
4. **Open-loop DC gain 62 dB at tt.** (ol bench, after its own fix below.) Cause: cascodes at
   L = 0.5 limited the output resistance. Fix: cascodes at L = 1 (and their bias copies): 68.7 dB at
   tt, 68.5 dB at ss.
5. **In-band noise 14.6 uV at tt against 12 uV.** (noise bench.) Cause: 1/f of the NMOS current
   amplifier's A diodes and output devices at W*L = 20 and 10 um^2 (5.8 and 5.6 uV each, read from
   the .noise contributions). Fix: those devices (with B, C and the composite load, to keep the
   ratios) at L = 2 and twice the width: 10.6 uV at tt.

## Benches and measurements

6. **The open-loop gain read 56 dB because of the bench.** The first frozen phase-2 network had
   plain resistors across Cs and Cf as its DC paths; at 1 Hz they loaded each output with about
   21 MOhm. Fix: each floating node is pulled, through a large noiseless resistor, to the voltage
   that charge conservation gives it, made by a controlled source that loads nothing
   (benches/phase2.inc).
7. **Operating-point error 5.2 mV against the clocked transient (R9).** Cause: the CMFB's DC path
   took the sense caps' division as 1, where the stealer's gate capacitance makes it 0.78. Fix:
   the bench reads the division from the clocked stage's own phase-1 to phase-2 step and sets the
   DC path with it; op_err_mv 0.2 mV.
8. **classab hid a weak direction.** peak_ratio took the larger of the sourced and sunk peaks, so
   a current amplifier that had lost its boost (the planted C-sized-as-B slip) still passed at
   11.3. Fix: the figure is the weaker direction, which bounds slewing.
9. **ngspice .control comparisons wrote files.** `a < b ? a : b` in a `let` redirected output to a
   file and left the figure undefined. Fix: min and max as 0.5*(a + b -+ |a - b|).

## Other blocks

10. **Trim DAC over its 0.7 uA budget** at Iu = 9 nA (0.73 uA). Fix: Iu = 8.5 nA (I_ref 136 nA).
    A half unit made of two stacked unit devices gave 0.58 Iu (the upper device not saturated);
    fixed by the unit width at twice the length (0.499 to 0.501 Iu at tt, ss, ff). The bit
    inverters at L = 0.15 leaked 21 nA each when off at ff; L = 1 removed it
    (benches/blocks/trimdac.sp).
11. **Comparator input capacitance 53 fF against the 20 fF budget** (benches/blocks/comparator.sp,
    tt, ss, ff). Cause: sigma(Vos) <= 1 mV needs an input pair of about 32 um^2, which is at least
    38 fF of gate in precharge; the two budgets cannot both hold. Kept the offset (it feeds the
    binding offset row); the 1 pF sampler and the rows see the larger load. Open, listed in
    signoff/pending.
12. **Clock generator 0.22 uA against 0.2 uA for clocks and switches** (benches/blocks/clkgen.sp,
    tt): the eight 200 fF switch loads alone take 0.14 uA at 50 kHz. The supply row (20 uA) is far
    from binding; the budget line is not met and is listed in signoff/pending (clkgen_budget).
13. **In-band noise 14.1 uV at ff at trim codes 0 and 63** (noise bench, schematic, ff, before the
    fix; 11.9 uV at code 32). Cause: the trim DAC's reference chain. Its sink MD (W = 0.5, L = 7)
    hung from the NMOS unit diode MN, which itself copies the bench current through MRP and the
    PMOS diode MPN; at full-scale correction (31.5 LSB) each of their 1/f fluctuations reaches the
    input as 31.5 LSB x dI/I (output contributions of MD, MN and MPN: 97, 86 and 36 uV, read from
    the .noise listing). Fix: MD takes its gate from the bench-current diode MR, as every tail
    does, so that diode's noise moves the DAC and the pairs' gm together; MD at W = 1.5, L = 20;
    MR and MRP at W = 6, L = 12; and the NMOS current amplifier (A, B, C, D, composite load) at
    L = 4 with the same W/L, which lowered the code-32 figure at ff from 11.9 to 10.0 uV.
14. **The kit has no nfet_01v8 bin past L = 20 at ff.** MD at L = 28 stopped the ff run with
    "could not find a valid modelname". MD stays at L = 20 and takes its area in width.
15. **Operating-point error 1.42 mV at ss after the L = 4 change (R9)** (ol bench, ss). Cause: the
    frozen network's DC paths put the phase-1 output common mode at vcm, where the reset switches,
    carrying the VMA's current, leave it a few mV away when Cf and the sense caps take their charge.
    Fix: the deck reads that distance (cm1d) from its own clocked transient at the end of phase 1
    and the DC paths subtract it: 0.014 mV at ss.
16. **The comparator's kickback reached the next stage's sample (review R14).** With the first
    strobe timing (strobe rising as phase 2 fell, about 45 ns before phase 2d opened the next
    stage's sampler, in every period), the func bench with the sampler in place read the held
    sample against the settled output 100 ns before phase 2d fell at kick_mv = 43.4 mV at tt and
    32.8 mV at ss (`signoff sim signoff/risvma.toml func --corner tt` and `--corner ss`,
    schematic, the sampler then built from the stage's own tgate cell, whose own pedestal was
    about 2.4 mV of it); gain_vv read from the held samples 18.11 (tt) and 18.52 (ss). Cause: the
    strobe rose before the sampler opened and ran in every period. Fix: the strobe rises only
    after phase 2d has fallen at its pin, delayed by one long-channel stage, and only while
    cal = 1 (xschem/cells/clkgen.cell); the sampler is a minimum kit transmission gate. kick_mv
    now 0.07, 0.08, 0.02 mV at tt, ss, ff; no strobe after done.
17. **Strobe margin after phase 2d about zero at ff** (benches/blocks/clkgen.sp): with ph2d itself
    as the strobe's set, the strobe rose 0.02 ns after ph2d's 50% point at ff and left 10% of vdd
    0.5 ns before the sampler was off. Fix: the set is ph2d through the first non-overlap stage
    and a small inverter: 19.5 ns at ff, 47.7 ns at ss; the comparator's window before phase 1
    stays 53 ns at ff (17 ns needed at ss, 6 ns at ff for 0.2 mV).
18. **Offset before trim sigma 2.70 mV at ss (review R18)** (runs/attribution.py, doc/attribution.md,
    100 samples of the vos_op bench, ss, schematic). Cause, by device group: the PMOS current
    amplifier (lvt, L = 0.5: A, B, C 40% of the variance, D and cascodes 26%), the NMOS pair 28%
    and the PMOS pair 19% (shares overlap through correlation). Fix: the PMOS current amplifier's
    A, B, C, D and composite load in regular-Vt pfet_01v8 at L = 1 (same fingers), both input
    pairs at W = 40: sigma 1.66 mV, mean -14 uV over 200 samples at ss. Phase margin after the
    change 87 to 101 deg (loop bench, tt, ss, ff); DC gain 85 dB at ss.
19. **Trim step spread 0.30 to 0.50 mV over the corners (review R19).** Cause: the DAC's reference
    was a W = 1.5, L = 20 device on the bench-current diode (W = 6, L = 12), a ratio of unlike
    devices that the corners move. Fix: nine NMOS tail units (W = 2, L = 4, the tails' own
    device) in series on the tail gate line carry 1/9 of a unit: lsb_uv 288, 279, 314 at tt, ss,
    ff (trim bench, no mismatch); in-band noise at codes 0 and 63 fell (9.68 uV worst, ff).
20. **DAC DNL 0.585 LSB under mismatch** (trimdac bench, 30 samples at tt). Cause: the unit
    mismatch is about 2.5%, not the 1.9% first assumed (the kit's 5.86 mV um and gm/Id near 30 in
    deep weak inversion). Fix: unit and reference devices at W = 4 (40 um2): 0.415 LSB worst.
21. **Output common mode in phase 2 off vcm** (gain bench, vocm_mv). First landing: +16 mV (ss),
    +34 mV (ff), +63 mV (fs, 1.62 V, 70 C, a crossing). After the changes above: -5.5 mV (tt),
    +8.4 mV (ss), -26.7 mV (ff). Cause: the CMFB ties vcmfb to vbn in phase 1, and in phase 2 the
    loop settles where the VMA's output currents balance; vbn is the gate voltage of a replica
    of the stealer alone, so any common-mode imbalance of the VMA's output branches at
    vcmfb = vbn is taken up by moving vcmfb, and the output CM moves by that over k (0.74 to 0.93).
    Two imbalances were found: the trim DAC's common-mode current (64.5 units, about 0.45 uA, into
    the NMOS current amplifier's inputs, which the loop answers by cutting the stealer's current
    by half, about 25 mV of vcmfb at ff), and a corner-dependent ratio between the PMOS and NMOS
    current amplifiers' gains (ss high, ff low). A W = 1.5 replica of the stealer (MV, equal to MCS)
    moved the CM further down (-35, -17, -69 mV at tt, ss, ff) and was taken back. Not fixed: a
    fix needs a CM loop with far more DC gain (a stealer that takes a larger share of a larger
    tail, or a continuous-time CM amplifier, each about 0.5 to 1 uA more), or a replica of the
    whole VMA's balance; the 26.7 mV at ff costs that much of the 0.5 V single-ended swing at
    1.98 V, where headroom is widest. Listed in signoff/pending (output_cm).
22. **Bias cell and DAC draw 4.6 to 4.7 uA against the 3.7 uA of their budget lines** (dacref
    bench, tt, ss, ff; the 1 uA bench current included). The bias cell copies the bench current
    twice (MRP, MPN) and feeds 0.25 + 0.5 + 0.5 uA of references. The supply row (20 uA) is met
    with room; listed in signoff/pending.
23. **The clock generator's 0.22 uA (entry 12) came from 200 fF bench loads**, about ten times the
    gate load the top puts on each phase line. With the cells that the top loads it with (switch
    gates, the comparator, a logic input, 20 fF of wire a line) it draws 98 nA at tt, 125 nA at
    ff (benches/blocks/clkgen.sp, signoff sim, schematic): met; clkgen_budget leaves the pending list.
24. **`make layout` drew nothing and passed.** The first mk/layout.mk made each cell by a pattern
    rule `layout-%` and listed the targets as .PHONY; GNU make does not search implicit rules for
    phony targets, so the targets had no recipe and succeeded with no Magic run. Fix: a static
    pattern rule (`$(patsubst ...): layout-%:`) whose recipe checks the tool, the kit file and the
    script, and fails unless CELL.mag and CELL.gds were written; tests/run_all.sh checks the three
    messages (layout_missing_script, layout_missing_kit, layout_missing_tool).
25. **Gain-capacitor array: wiring on the summing nodes** (layout/gaincaps.tcl, extracted with
    `signoff run signoff/gaincaps.toml`). The first routing ran top-plate straps across other
    units and put several hundred fF of wiring on the summing nodes (the first extraction's figure
    was not kept in a file). Fix: tops reached by a met4 tab and via4 beside each plate, met5
    straps only over the gaps between columns, sp's bus north of the ring and sn's south, bottoms
    on met2 tracks under each row; the whole array its own image under a half turn with p and n
    exchanged. Now: sp and sn each carry 68 fF to vss and 21 fF to each other; the extracted
    ratio is 20.02 to 20.03 (tt, ss, ff) against 19.85 to 20.15.
26. **VMA drawing: DRC and symmetry faults found on the way** (layout/vma.tcl, Magic's DRC and the
    kit's KLayout deck through `signoff run signoff/vma.toml`; the counts of the first drawings
    were not kept). Each generator's own tap ring made the rows too wide and clashed with its
    neighbours': the rows now lie in a grid of tap strips (guard 0 on the generators). Short metal3
    channel lines broke the minimum area (met3.6): each line is at least 0.8 um long. The input
    gate tracks faced the output tracks of the next row across a tap strip: the rails now take
    the highest gate tracks, between inputs and outputs. outp and outn had different neighbours in
    the channels: side nets are nested (ca1 cb1 gb1 trimp, then their twins in reverse order) and
    each side-2 net sits at its side-1 twin's mirrored place.
27. **CMFB drawing: lost ports and broken devices** (layout/cmfb.tcl; LVS and Magic's DRC
    through `signoff run signoff/cmfb.toml`). A label placed over a generated device's metal alone
    is lost when the cell is written, so its net had no port: each port is now a small piece of
    metal drawn in the cell itself under its label. The kit's generators called while Magic's
    units were microns drew broken devices: they are called under internal units.
28. **classab gave no value on the extracted VMA** (`signoff sim signoff/risvma.toml classab
    --corner ss`, after the layout keys): the bench read the output devices' currents by their
    schematic names (@m.xv.xmo1...), which extraction renumbers. Fix: a replica of each NMOS output
    branch in the bench (the same MO and MK devices, gates on trimp/trimn and vcn, drains at vcm
    where the outputs sit at the zero crossing) carries the quiescent current. peak_ratio on the
    extracted VMA: 7.77 (ss), 7.75 (tt), 7.52 (ff); 7.77 at ss on the schematic before.
29. **Start-up 90.5 to 110.5 us against 80 us after the R19 and DNL changes** (startup bench,
    `signoff sim signoff/risvma.toml startup --corner C`: 90.5 tt, 110.5 ss, 90.5 ff on the
    extracted core; 90.5 to 110.5 at every crossing of doc/crossings.md's first run). Cause: at
    power-up the DAC's gate line idac sits near vdd, and the reference that the R19 change set at
    1/9 of a tail unit (0.1 uA) slewed it, about 8 pF since the DNL change (82 unit gates of
    40 um2), down 0.9 V in some 80 us; as the DAC's common-mode current came up, the output common
    mode fell 25 to 45 mV (failure 21's mechanism), after the outputs had looked settled. Fix
    (xschem/cells/bias.cell, section "trim DAC reference start-up"): two copies of a DAC unit on
    idac against a sink of Iu/2.5 (six W=0.5 L=20 devices in series on vbn) drive su, the gate of
    a pull-down MH (lvt, W=4 L=0.5, its well on idac) from idac to vss, with 50 fF holding su low
    through the supply ramp. While idac is high su is low and MH pulls idac down in a few us; once
    each copy carries 20% of its final current su goes to vdd and MH is off (its gate 0.8 V or
    more above idac). Start-up 30.5 us at tt, ss and ff. On the way: MH at L=20 left su coupled up
    by its 80 fF gate and pulled idac only from 25 us; W=0.42 at L=20 for the sink stopped the
    kit's operating point at ss (W=0.5 runs); a body-tied MH at W=0.5 L=2 stopped 70 mV above the
    set level at cold ss, where the lvt threshold is highest (50.5 us).
30. **Bias cell and DAC at 4.57 to 4.69 uA against 3.7 uA (entry 22): first attempt, not landed.**
    On a copy of commit 1e2c0fe, the bias cell's two copies of the bench current (MRP, MPN) were
    set to 0.5 uA, each diode made of two unit devices in series (MP, MN). The two cascode
    references (MKS, MQS) were set to 0.25 uA, with their self-cascode devices at half width and
    twice L. Results from `signoff sim signoff/risvma.toml dacref gain ol settle loop noise startup
    classab --corner tt,ss,ff` (extracted core, the other cells schematic), against the same
    rows before the change (the sign-off run at f69941c; classab's tt and ff from e5cea7e):

    | row | tt, ss, ff (attempt) | before |
    |---|---|---|
    | bias_dac_supply (uA) | 3.04, 2.97, 3.11 (met) | 4.64, 4.57, 4.69 |
    | gain (V/V) | 20.03, 20.02, 20.04 | 20.03, 20.02, 20.04 |
    | dc_gain at ss (dB) | 84.9 | 84.6 |
    | settle (us) | 2.65, 4.44, 3.09 | 2.50, 4.19, 2.90 |
    | pm (deg) | 88.5, 97.7, 85.4 | 89.1, 99.4, 85.9 |
    | cm_pm at ss (deg) | 84.4 | 84.6 |
    | noise (uVrms) | 8.90, 8.52, 9.53 | 8.96, 8.59, 9.57 |
    | startup (us) | 30.5 | 30.5 |
    | peak_ratio (classab) | 7.40, 7.73, 6.86 | 7.75, 7.77, 7.52 |
    | DAC unit (nA) | 5.69 to 6.12 | 6.04 to 6.15 |

    Every locked row holds at tt, ss and ff. peak_ratio at ff loses 0.66, and the crossings' worst
    was 7.01 before the change. Not landed: the change moves every tail's current, so it needs the
    whole sign-off, `make crossings` (peak_ratio at the crossings first) and `make mismatch` again,
    which did not fit in that session. Landed at commit 180edac: `make crossings` (doc/crossings.md)
    reads bias_dac_supply 2.97 to 3.08 uA and peak_ratio 6.78 to 8.11 at the eight crossings, every
    locked row held; `make mismatch` (doc/mismatch.md) reads sigma 1.72 mV at ss over 200 samples
    (1.65 before), reach over sigma 5.2 and 6.0, and worst after trim 256 uV at ss (167 before, over
    the 250 uV aim, one sample one code off: 0.85 LSB) and 186 uV at ff.
31. **Comparator input capacitance (entry 11): attempts 2 and 3, both missed.** Runs: `signoff sim
    signoff/risvma.toml comparator --corner tt,ss,ff` on copies of commit 180edac (schematic).
    Before: cin_ff 52.6 to 55.4 fF, sigma(Vos) 0.867 mV (comparator_vos, 200 samples, tt).
    - Attempt 2, the pair long and narrow at the same area (M1, M2 W=4 L=8 for W=16 L=2), so that
      the overlap and drain-coupled parts (in W) fall by four: cin_ff 49.1 to 51.8 fF, and the
      decision at ss slows to 50.1 ns against the 30 ns row. The overlap is not where the
      capacitance is.
    - Attempt 3, the tail precharged to vdd by a PMOS on clk, so that the pair is held off (its
      channel depleted, not weakly inverted) while the stage amplifies: cin_ff 50.5 to 53.6 fF,
      unchanged. The gate sees the substrate through the depletion layer whatever its bias.
    Cause, by analysis: the pin sees about 1.6 fF per um^2 of one input device (the oxide in series
    with the depletion layer, plus overlaps), so 20 fF allows at most about 12.5 um^2 a device. With
    the kit's best matching (nfet_01v8, 3.36 mV*um times a size factor of at least 0.97) the pair
    alone then gives sigma(Vos) of at least 4.75 x 0.97 / sqrt(12.5) = 1.30 mV, above the 1 mV line
    (0.867 mV measured at 32 um^2). No device of the kit matches better (kit notes: lvt 5.46, pfet
    5.86 mV*um). Meeting both lines needs the comparator's inputs switched off the outputs while
    the stage amplifies (two more ports, against the architecture's port list) or a preamplifier
    (static current, against its "no static current" line). Kept as built; the row stays open in
    signoff/pending with its figure, three attempts recorded (entries 11 and 31).
32. **Supply current 21.2 uA at ff, 1.62 V, 70 C, passives high** (idd bench in `make crossings` at
    commit 180edac, schematic; the other crossings 11.8 to 13.7 uA). Cause, found from each
    device's current at the operating point against the ff, 1.62 V, 0 C crossing: the comparator's
    NOR SR latch sat at its balanced point, q and qb both mid-rail, 4.5 uA through each NOR gate's
    pull-up and pull-down, a DC solution that the transient keeps until the first strobe (none
    while cal is low). Silicon leaves that point within nanoseconds; the bench did not. Fix:
    benches/stage.inc starts the latch with q low (.ic), as the comparator bench does. The idd
    row (tt) read 12 uA before and is not moved by it.
33. **Model row missed: 1.45% at tt, then 0.541% at ss, against 0.5% (the model's command bench)**
    (`signoff sim signoff/risvma.toml model --corner ...`, extracted core). The first cut (commit
    c6f1831) read 1.45% at tt; with the first cause below fixed (not committed on its own) it read
    0.179% (tt), 0.541% (ss), 0.128% (ff). The worst periods were the trim's codes 0 and 63: the
    transistors' DAC step at the output was 7.7% larger than the model's, then 0.9% (tt) to 2.8%
    (ss). Two causes: the frozen network's DC paths give a noise gain of 21, not the stage's
    1 + (Cs + Cp)/Cf (about 22.4), so the DC outputs at the 64 codes must be referred through 21;
    and in phase 1 the output reset switches carry the trimmed output currents, so the outputs part
    by 1.3 mV (tt) to 4.8 mV (ss) at code 0, which Cf carries into phase 2. Fix: the bench refers
    the DC steps through 21 and adds the output difference that the clocked stage shows in phase 1
    at each code (its DC operating point beside the frozen network, whose code it now follows):
    err_pct 0.065, 0.076, 0.091% at ss, tt, ff (commit 639a8dd). The phase-1 residual is a
    property of the circuit (a 2.8% larger trim step at ss), not a fault; it needs no change.
34. **CI took about 45 minutes on 8 cores against its 30-minute aim** (`signoff run
    signoff/risvma.toml` on e5263e2 with the first model-bench change below: spec 1733 s, faults 901
    s). Causes, read from each run folder's file times and from a copy of the model bench's frozen
    deck timed with `rusage` at ss: the spec's runs add up to 210 minutes of one core (overload 74,
    trim 57, model 25, classab 10, thd 10); the model bench re-read the whole circuit (`reset`, 4.5
    s) before each of its 64 DAC operating points (the first change: the code's sources altered in
    place, no reset), and ran its decks one after another, so the planted model fault, which runs
    the model bench at three corners on two workers, held the faults for 15 minutes. Fix: KLU as
    ngspice's solver for every bench of risvma.toml ([spice] options; the same figures to solver
    precision, 1.1 to 2.3 times faster: classab, overload, the model bench's DAC deck at ss); the
    model bench puts the DAC's codes in a deck of their own and runs its decks three at once: spec
    1334 s (with the noise bench stopped early, entry 35), faults 486 s, the model bench 2 min 20 s
    at tt. The faults' longest run was then the classab bench at ss (c_sized_as_b, 465 s): it sweeps
    in 4 mV steps now, not 2 mV (229 s; peak_ratio 7.729 against 7.734, the coarser grid reading the
    peak lower). The whole .ci/run on a clean clone of c8e2b99: 23 min 10 s, green.
35. **The noise bench gave no value under KLU** (the KLU run of entry 34): ngspice stops with "Noise
    simulation is not (yet) supported with 'option KLU'". Fix: benches/noise.sp sets `.option
    sparse` for itself (the same figures as before at tt: 8.64 uVrms at code 32).
36. **The model bench gave no value at ss: "unparsed line 'dac: 54 -Note: Starting dynamic gmin
    stepping'"** (the first run of entry 34). ngspice writes its notes to stderr unbuffered and its printed
    lines to stdout buffered; the bench read the two merged, and a note landed inside a line. Fix:
    the bench reads stdout alone and keeps stderr in the log after it.
37. **Worst offset after trim 256 uV at ss against the 250 uV aim** (doc/mismatch.md,
    `make mismatch` at 180edac: one sample of 30 left one code off the nearest, 0.85 LSB of
    303 uV). Attribution, `signoff sim runs/mismatch.toml trim --corner ss --samples 30` on two
    clones of 17b8b50, the second with every comparator device at mult=1e12 (its mismatch off,
    kit notes): worst after trim 190 uV with the comparator's mismatch, 160 uV without; the three
    worst samples fall from 190, 186 and 167 uV to 105, 104 and 86 uV. The comparator's own offset
    (sigma 0.92 mV at its input, about 46 uV at the stage's) adds to the half step left by the
    search (up to 150 uV at ss), which the offset budget allows for (3 sigma / 20 = 138 uV).
    `make mismatch` at 17b8b50 (other draws: the netlists changed since 180edac) reads 190 uV at
    ss and 248 uV at ff, inside the aim. Not fixed: the aim holds or misses by one sample in 30
    depending on the draw; a margin needs a smaller comparator offset, which costs input
    capacitance (entry 31), or a smaller step, which the 8 mV reach row bounds (8.96 mV at ss now).
    Open in signoff/pending (trim_aim).
38. **Comparator input capacitance (entries 11, 31): attempt 4, met, and what failed on the way.**
    The pins now reach the input pair through switches that close only while the strobe is high
    (in the gap after phase 2d, and only while cal = 1); while the stage amplifies each pin sees the
    switches' junctions alone. No port is added: the comparator times its switches and its latch
    from clk with four inverters (xschem/comparator.sch, M23 to M37). Runs: prototype netlists in
    copies of the signoff run folders of ad26f65 (the comparator and comparator_vos benches), then
    `signoff sim
    signoff/risvma.toml comparator comparator_vos trim func clkgen --corner tt,ss,ff` (schematic).
    - First cut, switches 2/0.15 and the latch clocked 1 ns after them: cin_ff 2.2 to 2.6 fF, but
      sigma(Vos) three times the old one (2.86 against 0.95 mV over 40 samples at tt). Cause: the
      latch's fast currents through each switch's 3 kOhm open a difference on the gates that the
      pair's own mismatch sets. Switches of 8/0.15 brought it to 1.27 mV; 16/0.15 no lower
      (1.28 mV). These four figures come from the copies run with ngspice's default compatibility,
      not the "hsa" mode that signoff selects, so they compare only with each other; the
      200-sample figures below are under "hsa", as signoff runs them.
    - The rest is charge sharing: the gates, held equal between strobes, take part of each pin's
      charge when the switches close (about 0.4 pF at the stage's output), a loss of gain that the
      offset at the pins pays for. Fix: the pair at 96 um^2 (48/2, against 16/2), the latch nmos at
      8 um^2, the tail at 1.5/0.5, switches 10/0.15. The bench at ss showed what tt did not: with a
      64 um^2 pair and 8/0.15 switches sigma(Vos) was 0.89 mV at tt and 1.04 mV at ss (slower
      switches), so the row comparator_sigma_vos now runs at every corner, not at tt alone.
    - Between strobes the floating gates crept up with the tail, which charges slowly in weak
      inversion: 0.4 to 0.6 V above the pins before the next strobe. Fix: M37 holds the tail at vdd
      in precharge.
    - In the whole stage (trim bench, 8 samples a corner) the search then left 727 uV at ss (sample
      4; four samples beyond 500 uV), though the block benches passed. Cause, read from that
      sample's waveforms: the precharge kicks the outputs and the gates up by about 0.57 V, and the
      switches opened 9 ns later, before phase 1's reset had taken the outputs back; at the next
      strobe the gates, still 0.57 V high, stepped down onto the outputs and turned the comparator's
      input by up to 15 mV (a decision at +11.9 mV read negative). Fix: the switches open about
      60 ns after the precharge (25 ns at ff; M27 16 um long), once the reset has taken outputs and
      gates back to vcm. Sample 4 then ends at 169 uV, sample 2 at 31 uV (was 581 uV).
    - Tried and dropped: starting the latch before the switches close (the gates would return to
      the outputs' level by charge conservation) decided wrongly at 0.2 mV (2 to 5 wrong decisions
      a corner): the latch integrates its own offset before the input arrives.
    Result (`signoff sim signoff/risvma.toml comparator comparator_vos trim func clkgen --corner
    tt,ss,ff`, schematic, on the commit that lands this entry): cin_ff 10.6 to 12.6 fF (ss worst)
    against 20 fF; sigma(Vos) 0.80 (tt), 0.84 (ss), 0.80 mV (ff) over 200 samples against 1 mV
    (0.92 mV at tt before); decision at 0.2 mV 26.9 ns at ss against 30 ns (17.1 ns before);
    supply 48 to 72 nA against 100 nA; the trim bench's worst offset after trim 169 uV (ss sample
    4; 169 uV before); kickback 0.17 mV; the clock generator 128 nA (125 nA before). The cost: a
    pair three times larger, 13 more devices, and a common-mode step on the outputs at each strobe
    (in the gap, only while cal = 1, after the next stage's sampler has opened).
    The first clean-clone CI after this change (41fd45d) still ran comparator_sigma_vos at tt alone:
    signoff runs a row's mismatch samples at the corners that the row names, and at tt when it names
    none. The row names tt, ss and ff since.
39. **trim_rounding could not fail for a search that does not round (review R20).** The row read
    the trim bench at tt without mismatch, where the offset is about 0.002 LSB: a search without its
    rounding cell, or one that carries a trial forward (R1), also ends at 32 there and reads about
    0 LSB. Fix: the row judges the residual on the offset row's 8 mismatch samples at tt, ss and ff
    (the same runs as the offset row: `signoff sim signoff/risvma.toml trim --corner ss --samples 8`
    left the folders ss_sample_1 to 8 alone, one trim run a sample for the three rows), and a new
    bench, trim_known, applies known offsets of +-0.3 and +-0.7 LSB about codes 37 and 22 and
    requires the nearest code. The limit is +-(0.5 + 0.5) LSB: the rounding cell moves the output by
    a fixed half of the mean step, not half the local one, so a step of s leaves up to s - 1/2 on
    one side, and dac_dnl_mismatch lets s reach 1.5 LSB. (That row's own words, "a step wider by
    0.5 LSB adds 0.25 LSB", and the budget's 100 uV DNL line count half of this; unchanged here.)
    Runs, schematic, on the commit that lands this entry:
    - trim, 8 samples a corner (`signoff sim signoff/risvma.toml trim --corner C --samples 8 -j 1`,
      about 12 minutes a corner on one core): residual at tt -0.130, +0.438, -0.090, +0.087, -0.531,
      -0.180, +0.261, +0.306 LSB; at ss +0.253, +0.105, -0.021, +0.595, -0.590, -0.269, +0.077,
      +0.128 LSB; at ff +0.416, -0.146, -0.134, -0.259, -0.469, -0.097, -0.470, -0.319 LSB (the
      offset row's worst: 159 uV at tt, 169 at ss, 162 at ff). Sample 5 at tt and samples 4 and 5 at
      ss read beyond half a step, the nearest code one away (the comparator's own offset, sigma
      about 0.14 LSB at the output, and the local step), inside the allowance; their offsets after
      trim 159, 169 and 168 uV. The step from the first two trials describes the steps travelled:
      (output at 32 less output after) over it reads the codes moved within 0.13 LSB at ss (4.001
      for 4, -3.875 for -4, -1.093 for -1, -5.018 for -5).
    - trim_known (`signoff sim signoff/risvma.toml trim_known --corner C --samples 0`): every case
      at its nearest code at tt, ss and ff, 0.30 LSB left in each (0.293 to 0.308); known_scale
      0.9996 (tt), 1.0006 (ss), 0.9992 (ff); the unit 5.92, 5.69, 6.11 nA. First run with a 20 ns
      step cap (about 317, 328 and 338 s a run); the deck's 50 ns cap gives the same figures to four
      digits at each corner in 202, 236 and 223 s.
    - The broken copy: a copy of the tree whose build/xschem/trimdac.spice ties the rounding cell's
      half unit B to trimp (MSHBP's gate to vss, MSHBN's to vdd), so cal moves nothing: trim_known
      at tt (20 ns step cap) read code_errors 2 (cases 2 and 4 ended at 22 and 21, the nearest 23
      and 22, 0.697 LSB left), known_scale 0.9996; the row trim_known_codes fails.
40. **R21's first reading read the switches' own gate edge, not the reset.** The first cut of the
    reading took the gates as the nfet switches' gate cp fell through half of vdd: 11 to 18 mV below
    vcm at tt and 10 to 20 mV at ff (trim bench, no mismatch), against a 7.5 mV limit, while 5 ns
    before the edge the gates sat within 0.05 mV of vcm (tt). Cause: by then cp has fallen through
    half its swing and couples through the nfets' overlap onto the floating gates (they settle near
    -28 mV once the edge is over; the next closing returns most of it). At 90% of vdd the reading
    still held 1 to 5 mV of that edge (4.9 mV at ff, 1.98 V, 0 C, strobe 2, where the gates sat
    within 0.8 mV of vcm 10 ns before). Fix: read as cp falls through 95% of vdd, the pfet switches
    already off and the nfets still on. The reading has the simulator's time step during that edge
    (about 1 ns at ff): several strobes read the same figure at 90% and 95%.
41. **R21: the comparator's input switches against phase 1's reset, measured; no design change.**
    func bench, no mismatch (`signoff sim signoff/risvma.toml func --corner C --samples 0`, and
    `signoff sim runs/crossings.toml func --corner ff_1v98_0c --samples 0`, schematic): the switches
    open 37.9 (tt), 57.1 (ss), 28.4 (ff) and 25.3 ns (ff, 1.98 V, 0 C) after the strobe's fall;
    cmp_stale_diff 0.039, 0.053, 0.103 and 0.151 mV against 0.6 mV; cmp_stale_cm 1.84, 3.53, 0.84
    and 1.99 mV against 7.5 mV. At the fastest crossing the precharge's kick (+172 mV on the
    outputs, +217 mV on the gates, 2 ns after the strobe's fall) falls to 9.8 mV at 7 ns, 1.8 mV at
    11 ns and 0.8 mV at 16 ns, so the gates would reach the limit with the switches opening at about
    8 ns: a margin of three in time at the fastest crossing, where M27's delay and the reset's speed
    move together (57 ns at ss). The strobe itself falls on phase 1d's rise, 39 ns (ff) and 51 ns
    (tt) after phase 1's reset has begun; the switches stay timed from it by M27, and the two rows
    hold the margin at every corner and crossing.
    The broken copy: a copy of the tree with M27 at L = 0.25 in build/xschem/comparator.spice (the
    switches open 0.8 ns after the strobe's fall at ss, 0.4 ns at ff): cmp_stale_diff 6.36 mV and
    cmp_stale_cm 146 mV at ss, 7.70 and 189 mV at ff; both rows fail at both corners, while the
    function, decision and kickback rows are met (no mismatch).

45. **Recovery after overload one period late in some mismatch draws (review R23).** The recover
    row's figure steps by whole periods (held samples 19.4, 39.4, 59.4 us after the overload ends),
    and single draws read 39.4 us at older commits (ss sample 4, ff samples 4 and 6 at f69941c;
    ss sample 5 at 76d88db) against the 40 us row. At 16834c6 (`signoff sim signoff/risvma.toml
    overload --corner ss --samples 8 -j 2`, then ff; extracted core, the four-case bench) every
    sample read 19.4 us, but the held outputs at 19.4 us after both inputs sat at 0 V were 0.53
    (ff sample 4), 0.32 (ff 6), 0.15 (ff 8) and 0.14 mV (ss 4) from their final values, against
    the 1 mV line; in the other cases 0.04 mV or less. Cause, from ff sample 4's waveforms (its
    deck copied with the VMA's, the bias cell's and the CMFB's nodes saved, entry 47): no node of
    the VMA carries the overload across the phase-1 reset. At the end of that phase 1 the
    current-amplifier nodes (gb, cb, trimp, trimn, ca), the tails, tcm, vcmfb, the bias lines and
    idac were within 20 uV of their values in an ordinary period, so neither the B pair nor the
    smoother's I_min is slow (R5's suspect; the start-up helper MH was cleared before, doc/review.md
    R5). The memory is the next stage's samplers: they hold the overload's output (3 mV with both
    inputs at 0 V) through phase 1, and as phase 2d closes them their 1 pF shares charge with each
    output, which drops both outputs to 0.28 V, a common-mode step of about 0.6 V. The CMFB's share
    of the NMOS tail (MTN2, 4 times the tcm diode MCD) can rise only to 4 times MCF's 0.5 uA, 2 uA
    against its 1 uA nominal: vcmfb went to -0.05 V and tcm to its ceiling for 4 us, and the
    outputs came back at 0.1 V/us, in about 7 us of the 10 us phase, leaving 0.6 mV. A draw with a
    lower ceiling (MCF, MCD and MTN2 mismatch) or a slower output leaves more than 1 mV and reads
    39.4 us. On a broken copy (ff sample 4, schematic VMA, the eight-case bench, MCF at W = 3 and
    MCS at half width, so the ceiling is 1.5 uA with the nominal kept) the case read 1.79 mV and
    39.4 us. Fix (xschem/vma.sch): MCF two half-unit fingers (1 uA, W = 8 nf = 2), so MTN2's
    ceiling is 4 uA, three times the first cut's rise above nominal; the stealer MCS four 1.5 um
    fingers (W = 6 nf = 4) so that MCD keeps its current at vcmfb = vbn (three fingers left the
    output common mode at +18.0 mV at tt against -2.6 mV before; four give -5.1 mV; gain bench
    vocm_mv, `signoff sim runs/mismatch.toml gain --corner tt -D vma=...`, schematic). The cost:
    the stealer's current, and with it the CM loop's gain, is four times the first cut's.
    Figures, schematic (`signoff sim signoff/risvma.toml ... --schematic --corner tt,ss,ff`),
    before (doc/datasheet_rows.md's schematic run at 5724902) and after: ff sample 4, eight-case
    bench: residue of the 0 V case 0.312 -> 0.016 mV, of the vdd case 0.044 -> 0.159 mV (the
    common-mode fall is still bounded by MTN2 at 0), worst 0.312 -> 0.159 mV; after, at tt, ss
    and ff: cm_pm 93.8, 86.9, 101.8 deg (87.2 to 93.2 before, 89.3 at tt); pm 89.2, 99.2, 85.9
    deg (unchanged); peak_ratio 7.44, 7.62, 7.07 (6.89 to 7.68 before, 7.39 at tt); settle 2.32,
    4.17, 2.91 us (2.33 to 4.14 before); gain 19.983, 19.979, 19.987 (19.98 to 19.99 before);
    idd at tt 12.36 uA (12.07 before); output common mode -5.1, -2.0, -9.6 mV; startup 50.5 us
    and final error 0.10, 0.06% at ss and ff in the worst of the seven cases (entry 46). The drawn
    VMA (layout/vma.tcl) does not have the change yet, so the rows on the extracted core still
    show the first cut. A second cause remains at ss (entry 48).
46. **Start-up and overload benched in one order and one shape (review R22).** The startup bench
    ramped vcm and the bench current with the supply only, and the overload bench drove both
    inputs together. Fix: startup runs seven cases in one deck (the supply from 10 to 20 us; vcm
    and the 1 uA bench current each ramp over 10 us with it, both 10 us after it, both 10 us
    before it, and each alone late or early), each printed as t_valid_<case>_us and
    final_err_<case>_pct, the rows startup and startup_gain taking the worst; overload adds one
    electrode off alone (inp at vdd, inp at 0 V, inn at vdd, inn at 0 V, the other input at vcm)
    to its four cases, each printed as t_recover_<case>_us and resid_<case>_mv (the held outputs'
    distance from their final values at 19.4 us), t_recover_us the worst. First figures
    (`signoff sim signoff/risvma.toml startup --corner tt`, extracted core, before entry 45's
    change): t_valid 30.5 us in the cases sync, early, late_vcm, early_ibias and early_vcm, and
    50.5 us where the bench current comes late (late, late_ibias): the stage waits for its bias,
    and the worst, 50.5 us, is the row's figure (80 us allowed); final error 0.170% in every
    case. The overload's length: every phase 1 resets the summing nodes, the outputs and the
    CMFB's sense caps, so each overloaded phase 2 starts afresh, and only the bias and DAC lines
    and the next stage's samplers carry state from one period to the next. A 40 us overload (two
    periods) and a 100 us one gave the same recovery in all eight cases and residues within
    4 uV of each other (0.533 mV both in the both-inputs-at-0 V case) on ff sample 4 (the eight-case
    deck run as signoff writes it, at 16834c6, extracted core), so the bench keeps 40 us: 860 us
    of simulation for eight cases against 701 us for four before, 170 s a sample against about
    150 s (ff; 274 s with 100 us overloads).
47. **A copy of a sample's deck, run by hand, drew another mismatch sample.** Running a sample's
    run.sp from signoff's folder with plain `ngspice -b` gave other figures (ff sample 4: the
    outputs 25 mV apart from the logged run, gb1 7.6 mV off at the operating point): signoff
    starts ngspice with its own start-up file (SPICE_USERINIT_DIR, the folder spice/ beside the
    runs), whose `set ngbehavior=hsa` changes how the kit's mismatch parameters are drawn. Fix:
    copies of a run are started with SPICE_USERINIT_DIR pointing at that folder; the figures then
    match the logged run to the printed digit.
48. **Three samples of 30 at ss still recover one period late after entry 45's change: the next
    stage's sampler is too slow at ss** (`signoff sim runs/mismatch.toml overload --corner ss
    --samples 30 -j 1`, schematic, the netlists of 1b460dd: samples 14, 17 and 30 read 39.4 us,
    residues 2.81, 1.60 and 6.61 mV, each in the cases that drive outp to a rail: vdd, neg,
    inp_gnd, inn_vdd; the other 27 samples 19.4 us, residues 0.02 to 0.37 mV. At ff the same run
    was stopped after 13 samples, all 19.4 us, worst residue 0.30 mV. On the extracted core,
    `signoff sim signoff/risvma.toml overload --corner ss --samples 8` with the eight-case bench
    gave 19.4 us in every sample, worst residue 0.14 mV.) Cause, from sample 14's waveforms (its
    deck copied with the inner nodes saved, entry 47): the VMA's output is settled (outn within 0.3
    mV of its final value at the end of the first phase 2), but the next stage's held sample hn is
    not: hn - outn is 88, 38, 14, 4.4 and 1.9 mV at 3, 5, 7, 9 and 9.9 us into that phase, a time
    constant of about 1.9 us, where hp follows outp within 0.5 mV from 5 us on. benches/stage.inc's
    sampler is a minimum kit transmission gate (W = 0.42, L = 0.15) on 1 pF: at ss (1.62 V, 0 C),
    with outn at 0.70 V in this draw, both its devices are near cut-off (the nfet's body effect,
    the pfet's source below its threshold), about 2 MOhm, so after an overload leaves the held
    sample at a rail it needs more than one phase to come back; how slow depends on the level where
    the draw puts outn and on the threshold draws of the sampler's own minimum devices. The first
    cut of the VMA gives 5.2 mV on the same sample (a time constant of 2.5 us). Not fixed here: the
    sampler stands for the next stage and lives in the benches' shared part (stage.inc's note says
    "tens of kOhm, tau well under 1 us", which does not hold here); a sampler that tracks a
    full-scale change within its phase at ss (a wider or lvt switch, or a bootstrapped one) changes
    every clocked bench's load and pedestal, and is the next stage's design. The held samples also
    carry about 0.3 mV of numerical ringing (the floating 1 pF under trapezoidal integration: in ff
    sample 2 the third read after four of the eight overloads sits 0.29 mV above the others on both
    outputs), a floor under the 1 mV line.
51. **The CMFB layout's vcm port was a labelled piece of metal2 joined to nothing** (design review of
    the signed-off stage, minor list). Cause: the schematic keeps vcm as a port that no device of
    the cell uses (the stage's output switches reset the outputs to it), and layout/cmfb.tcl drew
    only a label pad for it. Tried and dropped: removing the pad from the layout alone; `signoff
    extract signoff/cmfb.toml cmfb` then fails ("the port vcm has no label on a drawn shape of the
    top cell"), since the schematic's port stays. Fix: vcm is a metal3 feed-through along the
    cell's bottom edge from the outp side to the outn side, for the top's route to both outputs'
    reset switches; on metal3 it crosses only vbn's metal2 stem. `make layout` then `signoff run
    signoff/cmfb.toml`: SIGNOFF PASS (DRC and LVS clean, extracted); cm_sense_error 0.9389 (tt),
    0.7606 (ss), 1.8756 mV (ff), against 0.9394, 0.7605 and 1.8765 mV with the lone pad. The
    extraction gives vcm 0.10 fF to each of outp and outn, 0.03 fF to vcmfb, 1.39 fF to vss.

## The noise estimate and the normal mode's margin (R25 to R27)

57. **The noise estimate's split was wrong (R25).** The frozen amplify-phase network's summing
    nodes followed DC paths typed as (20 v(bp) + v(outn))/21, so below about 2 kHz (10 MOhm against
    the summing node's 7 pF) its noise gain was 21 whatever the circuit's capacitances: a larger
    input pair could not move the in-band figure. The kT/C part was 4kT/Cs with Cs read from the
    input current (6.73 pF at tt: the bottom-plate parasitic included), which counted the phase-2
    input switches twice (they are in the .noise run too) and left out the next stage's sampler.
    Fix: phase2_op.inc measures cs and cf on a copy of the gain capacitors (the charge-storing
    capacitances, as benches/blocks/gaincaps_ratio.sp reads them) and the frozen summing node's whole
    capacitance csum at 10 kHz with the outputs shorted, and builds the DC paths with the weights
    cs/csum, cf/csum and cp/csum, so the noise gain is csum/cf at every frequency below the loop's
    crossover; the noise bench splits its continuous-time part into 1/f and thermal from ngspice's
    per-generator integrated noise (benches/noise_parts.py), takes the folded part from the thermal
    noise above the band only, the reset as 2kT csum/cs^2 and the sampler as 2kT/cl over gcl^2.
    Figures (`signoff sim signoff/risvma.toml noise`, extracted core at 16834c6, the design before
    the next entry): tt 8.91 uVrms before (continuous-time 7.56, folded 2.74, kT/C 3.84), 8.95
    after (1/f 7.71 at code 32 and 8.03 at code 0, thermal 0.57, folded 2.55, reset 2.94, sampler
    0.35, noise gain 22.4); ff 9.54 before, 9.58 after (1/f 8.11 and 8.45, folded 2.94, reset 3.36,
    sampler 0.40). The ss corner was not run on that design with the new bench. doc/noise.md holds
    the attribution by device group at tt and ff (`make noise`).
58. **Margin in the normal mode (R26): the PMOS current amplifier carried 6.1 of the 8.5 uV of 1/f
    at ff** (A, B, C, D, 20/1 and 10/1 in 2 um fingers; the NMOS pair 3.3, the NMOS current
    amplifier 3.4, the PMOS pair 2.1, code 0; doc/noise.md's table at 16834c6 was read from the
    run folder). Steps, each on the schematic VMA at ff (`signoff sim` on a copy of
    signoff/risvma.toml without the VMA's layout key):
    - the PMOS current amplifier and its composite load at four times the area, W and L doubled
      (40/2, 20/2, 8/2 in 2 um fingers: the same W/L, so the same current density and k_AB):
      8.11 uVrms, PMOS current amplifier 3.4 uV; pm 81.4 deg (85.4 before); classab peak_ratio 8.10
      at ss;
    - with it, the PMOS current amplifier at nine times the area (60/3) in place of four: 7.75 uVrms,
      pm 75.0 deg: less gained for more pole;
    - four times the area and both input pairs at twice theirs (W 40 -> 80 at L = 1; their gates add
      about 0.3 pF to the summing node, noise gain 22.6 -> 23.6 at ff): 7.62 uVrms, pm 82.9 deg,
      settle 4.09 us at ss and 2.92 at ff; classab peak_ratio 7.10 and 6.85 at the slow-NMOS
      crossings sf_1v62_0c and sf_1v62_70c (schematic; the crossings record at 180edac read at
      least 6.78 over its eight crossings).
    Kept: the last. layout/vma.tcl draws it (the cell grows from 15461 to 31730 um^2, DRC and LVS
    clean). Extracted core (`signoff sim signoff/risvma.toml noise --corner tt,ss,ff`): 7.11 (tt),
    6.72 (ss), 7.70 uVrms (ff) against the 8 uV aim at ff; 1/f 5.74 (code 32) and 6.18 (code 0),
    folded 2.96, reset 3.43, sampler 0.40 at ff.
59. **inp and inn saw different nets (R27).** Every pair row stacked its gate tracks inp, inn,
    cascode, and each common net (vcn, vcp, the tails' and CMFB nets) had its channel line on one
    side only: the extracted inp saw vcn and inn saw vcp, 10.8 fF apart per net (50.7 against
    56.3 fF in all). Fix: the second row of each pair swaps the two input tracks, and every common
    net has a channel line at the same place on both sides. The extracted inp and inn now see each
    net within 0.09 fF of each other, outp and outn within 0.02 fF (108.9 and 108.7 fF in all with
    the larger pairs); own rows input_pair_caps and output_pair_caps in signoff/vma.toml
    (benches/blocks/vma_symcap.py, which reads 10.8 and 1.3 fF on the layout before). The inner
    twins (gb, ca, cb, dp, trim nodes) still differ by up to 23 fF per net: their devices' unit
    placement is R30's, not yet drawn.
60. **The stretch row of 6 uVrms in the normal mode: three attempts, all missed (R26).** Each at ff,
    where the noise is highest; the schematic runs use copies of signoff/risvma.toml whose VMA
    (and, for the third, gain capacitors) come from variant netlists (`signoff sim FILE noise
    --corner ff`; not committed: each is the committed netlist with the sizes named).
    1. The sizing of entry 58 (PMOS current amplifier and its load at four times the area, both
       pairs at twice): 7.70 uVrms on the extracted core (`signoff sim signoff/risvma.toml noise
       --corner ff`); cost: the VMA cell twice as large (31730 um^2), 0.3 pF more on each summing
       node, pm 81.9 deg at ff (85.4 before).
    2. With it, the NMOS current amplifier and its composite load at L = 8 (W doubled: four times
       the area, the same W/L): 7.04 uVrms against 7.57 for the same netlists at L = 4 (both with
       the schematic VMA and gain capacitors); 1/f at code 0 5.27 against 5.98 uV. Cost: settle 5.73
       us at ff (the mirror pole of the NMOS A node falls fourfold), and 1280 um^2 more of NMOS.
    3. With entry 58's sizing, Cs and Cf doubled at the same ratio (units of 300 um^2, 17.325 um
       square): 6.77 uVrms against 7.57 (schematic VMA and gain capacitors); reset 3.46 -> 2.40,
       folded 3.01 -> 2.57 (the loop's bandwidth halves), 1/f 5.98 -> 5.74 at code 0 (the noise
       gain falls from 22.8 to 21.9 as cp becomes a smaller share). Cost: the array's 23000 um^2
       doubled, twice the capacitance to charge (settle 2.65 us at ff in this run).
    Why area alone does not reach it: at ff the sampled parts of this reset-type stage, folded
    wideband thermal 2.96, reset 3.43 and sampler 0.40 uV, are 4.55 uV together before any 1/f;
    6 uV then leaves 3.9 uV for the whole continuous-time part, where the extracted core has
    6.18 (code 0). That needs 2.5 times less 1/f power from every device that carries signal
    current: the input pairs (whose gates load the summing node and raise the noise gain), both
    current amplifiers (whose mirror poles set the phase margin and settling: attempt 2 cost 2.8
    us of settling for 0.5 uV), the smoother and the DAC's reference (2.1 uV at code 0 from the
    bias cell). Attempts 2 and 3 together would give about 6.2 uV (attempt 3's parts with attempt
    2's 12% less continuous-time noise), still above the row, at twice the capacitor array and a
    fourfold slower NMOS mirror. The row is for the low-noise mode: correlated double sampling
    inside the stage cancels the 1/f and the reset noise and leaves about 4.4 uV at ff by the
    architecture's estimate.
61. **The CMFB share's higher ceiling (entry 45's fix) broke the frozen benches' operating point at
    ss, and is withdrawn.** With MCF at 1 uA and the stealer MCS at four fingers, the ol, loop and
    noise benches' frozen network sat 3.47 to 3.49 mV from the clocked stage's phase-2 end at ss
    (ol_op_error, loop_op_error, noise_op_error; 0.07 mV at tt and ff) in CI on a clean clone of
    e272884, with the PMOS current amplifier of entry 58; the clocked stage's output CM moved only
    3.2 mV from phase 1 to phase 2 there, and the frozen VMA held another CM for the same vcmfb.
    A frozen vcmfb taken from the clocked stage's own phase-2 level (in place of the charge-sharing
    factor) left the same 3.47 mV, so the DC path is not the cause; the cause is not found. The
    fix did not close R23 either: the 30-sample run on its branch still had two samples at ss one
    period late (entry 48). Withdrawn: MCS and MCF as before (`signoff sim signoff/risvma.toml ol
    --corner ss`: op_err 0.049 mV; `signoff sim signoff/risvma.toml trim --corner ss --samples 8`:
    offset after trim at most 139 uV, trim_rounding -0.52 to +0.33 LSB, where the same run in CI
    with the change read 399 uV and -1.22 LSB on sample 6, whose offset before trim the larger
    stealer had moved to -2.08 mV; `... overload --corner ss --samples 8`: 19.4 us in every sample,
    recover_margin at most 0.19 mV, where the change had read 39.4 us and 1.03 mV on sample 6).
    R23 stays open (signoff/pending, recover_one_period).
62. **trim_known stopped at ff on a timestep too small.** With a 50 ns step cap (chosen for speed:
    the same figures as 20 ns to four digits at tt) the ff run of CI on a clean clone of 768542b
    stopped at 560 us, inside the third search ("Timestep too small; time = 0.00056001"), so its
    three rows had no value at ff (SIGNOFF ERROR). Fix: the 20 ns cap of the other whole-stage
    benches (`signoff sim signoff/risvma.toml trim_known --corner ff`: every case at its nearest
    code, known_scale 0.9993, 407 s with other runs sharing the cores).
63. **The vos_op record read the frozen network at weights that were never measured.** doc/mismatch.md
    at 82dc96d (`make mismatch`, schematic) gave a 200-sample sigma of 49.7 mV (ss) and 51.5 mV (ff)
    against 811 and 800 uV over the trim bench's 30 samples. Cause: since 209efaf (R25) the frozen
    phase-2 network's summing-node DC paths take their weights from capacitances that
    phase2_op.inc measures after the clocked transient; the vos_op bench runs no transient and
    included phase2.inc alone, so the default weights (cws = 1) held each summing node at its Cs
    bottom plate, with no DC feedback: the stage was open loop. Fix: the measurement (AC at 10 kHz
    on copies of the gain capacitors and on the frozen summing nodes) is its own file,
    benches/phase2_caps.inc, which phase2_op.inc includes and vos_op includes directly; phase2.inc's
    default weights are now zero, which pulls both summing nodes to ground, so a bench that solves
    the frozen network without the measurement reads nonsense, never a plausible figure. After:
    `signoff sim runs/mismatch.toml vos_op --corner tt --samples 4`: sigma 491 uV, gain_op 19.97 to
    19.99; the 200-sample record is in doc/mismatch.md. The zero default then broke the
    measurement itself, found by the low-noise mode's estimate: the summing node's capacitance
    depends on where the VMA's gates sit, and with every weight at zero the nodes sat at ground while
    it was measured, so cp read 0.571 against 0.741 pF at tt and the noise row's continuous-time part
    2.3% low (5.359 against 5.483 uV). Fix: phase2_caps.inc holds both summing nodes at vcm for the
    measurement (cwp = 1), where the stage holds them: `signoff sim signoff/risvma.toml noise
    --corner tt`: cp 0.749 pF, ng_dc 23.36, 1/f 5.459 uV (5.452 in doc/noise.md at 17b592a). The
    vos_op sigma over its 200 samples moved 2.6%: 1084 uV (ss) and 1115 uV (ff) at 07a96bf against
    1055 and 1088 at ffedd67 (`signoff sim runs/mismatch.toml vos_op --corner ss,ff --samples 200`,
    schematic; the record at ffedd67 was committed in 273c40b, whose message does not name it).
64. **R23: the next stage's sampler was too slow at ss, and is sized now** (entry 48's cause). The
    sampler in benches/stage.inc stands for the next stage, which a designer sizes for its own
    accuracy: its held sample must track a full-scale change within one 10 us phase at every corner.
    The minimum kit switch (W = 0.42, L = 0.15, about 2 MOhm at ss near 0.70 V, tau 1.9 us) did
    not, after an overload. Fix: both devices at W = 1 (about 0.8 MOhm there, tau near 0.8 us,
    twelve time constants in the phase); clkgen's block bench loads ph2d and ph2db with the same
    gates. The cost, at ss on the extracted core (`signoff sim signoff/risvma.toml gain func
    --corner ss`, each size run the same way): the switch's signal-dependent charge reads as a gain
    error of the held sample and in the kickback row: gain 20.034, 20.040 and 20.050 and kick_mv
    0.10, 0.27 and 0.58 mV at W = 0.42, 1 and 2 (the row allows 1 mV); clkgen_supply 87.0 nA at W = 2
    (200 allowed). Overload at ss, nominal: worst residue 0.027 mV at 19.4 us. The 30-sample run at
    ss and ff is in doc/mismatch.md.
65. **CI took 48 minutes against its 30-minute aim (entry 34 again); what was tried.** Per-run times
    at ss (`signoff sim signoff/risvma.toml ... --corner ss --samples 0 -j 8`, extracted core):
    classab 670 s (once for its row and once for the planted C-sized-as-B fault), trim_known 400,
    startup 290, overload 204 (24 sampled runs in CI), func 180, trim 123 (24 sampled runs), noise
    117, the rest under 60; comparator_vos 2.8 s a sample, 600 samples. Tried, each against the
    same bench at ss (nominal, extracted core): (a) the overload bench's 20 ns step cap raised to
    100 ns: the held samples moved (worst residue 1.26 mV and t_recover 39.4 us against 0.026 mV and
    19.4 us), so not taken; Gear integration at 100 and 50 ns: residue 0.26 and 0.25 mV; Gear at
    20 ns: the gnd case's residue 0.18 against 0.026 mV, and at ff one case read 59.4 us: the 20 ns
    cap and the trapezoidal rule stay. (b) The overload one period long (20 us) in place of two:
    every case within 5 uV of the 40 us bench at ss, 171 against 226 s: taken (overload.sp says why
    one period suffices). At ff both lengths scatter by up to 0.5 mV case by case (0.51 against 0.09
    mV in inn_vdd, 0.16 against 0.24 in pos; ref_err 0.50 and 0.44 mV): trapezoidal ringing on the
    floating held samples, entry 48's floor, now read at ff. (c) classab: about half of the DC
    sweeps' points fall back to gmin stepping (192 of 401 in a sweep); itl2 at 200 and 1000 and
    rshunt = 1e12 changed neither that share nor the time; the sweep narrowed from +-0.8 V to
    +-0.4 V (nine times what the pins see in operation) reads each peak 0.5 to 0.8% lower
    (peak_ratio 8.016 against 8.055) in about half the time: taken (classab.sp says why). (d)
    comparator_vos's trials by `alter` on the input sources in place of alterparam and reset: the
    same offsets (one sample one 16 uV step apart) in the same time, since a sample's time is
    ngspice's start and the kit's models: not taken. (e) signoff starts a configuration's runs in
    its rows' order (the locked file's first) on as many workers as cores, and trim_known's rows
    stood last, so its three runs of about 400 s began after the 600 comparator_vos samples and
    ran alone at the end: its rows now open the project's own rows. Result, with entry 66's classab
    ramp: CI on a clean clone of fcbb7ee took 42 min 32 s (risvma's spec 2144 s, faults 365 s
    against 642), still over the aim. The spec is bound by the processor: about 17,000 s of runs
    on 8 workers, the overload's 24 mismatch runs 5,690 s of it (ff samples up to 434 s each), the
    trim bench's 24 runs 3,130 s, comparator_vos's 600 samples 1,650 s, trim_known 1,430 s, the
    model bench 1,220 s, startup 940 s and clkgen's two modes 640 s (each run's log time less its
    deck's, in that CI's build folder). Not reached: the rows that carry most of it are locked
    with their samples (offset, recover), and no option kept the whole-stage transients' figures.
66. **CI's slowest benches (entry 65 again): why classab's dc sweeps fell back to gmin stepping, and
    what the whole-stage transients spend their time on.** Every run here is `signoff sim` on the
    extracted core at the named corner, nominal; each variant of a bench is a copy of it
    (benches/_try_*, not kept) run beside the unchanged bench at the same time, the machine shared
    with other sessions' runs, so a time compares only with its pair; figures are read from the run
    logs. (a) classab. Where: at ss the bench's nine dc sweeps (201 points each) logged 1103
    "Starting dynamic gmin stepping" notes, 61% of their points (367 s); at tt 1563 and at ff 1837
    notes, nearly every point (589 and 566 s). In ngspice's dc sweep a point is first solved by
    Newton from the previous one (device voltages extrapolated from the last two points, the matrix
    refactored in the pivot order of its last ordering); if that fails within itl2, the point is
    solved afresh from the junction initialisation, which here needs dynamic gmin stepping (the itl2
    limit's 50 Newton iterations lost, then a few hundred more). A deck copied from the ss run (code
    0, outputs at vcm, one sweep; SPICE_USERINIT_DIR set, entry 47) reproduces it: 100 of 201 points
    over +-0.4 V (27 s, 38716 Newton iterations), 6 of 26 over +-50 mV. What it is not: not the
    bench's sources (Eip and Ein as linear E sources; Ecm as a plain source at the balance vcmfb;
    the outputs held by two sources at vcm -+ vod/2 with the differential current read as their
    difference, in place of Vo and the 2 Ohm resistors; the replica branches removed; the schematic
    VMA in place of the extracted one: 99 to 110 of 201 each); not a tolerance or a solver option
    (reltol 1e-2, abstol 1e-9, vntol 1e-4, chgtol 1e-12, bypass 0, itl2 5, gmin 1e-10, gshunt 1e-12,
    pivtol 1e-6 with pivrel 0.1, Sparse in place of KLU: 6 to 9 of 26, every figure unchanged to the
    seventh digit, so Newton does not merely miss a tolerance: it does not converge); not the step
    (0.4 mV steps: 63 of 251, the same share); not a node without a DC path (a 1 GOhm shunt to
    ground on any one of 31 nodes, trimp, trimn, ca1, ca2, gb1, gb2, cb1, cb2, tn, tp, vbcp, vbcn,
    dn1, dn2, dp1, dp2, im1, im2, tcm, the DAC's d0, d5, df, dha, dhb and idac, the bias lines and
    the start-up node su, moves i(Vo) at +50 mV by at most 0.4% and leaves the fallbacks as they
    were; rshunt = 1e9 on every node leaves 1 but moves the figures 7%, 1e7 none and 40%). What it
    is: the trim DAC. With the DAC replaced by two current sources at its operating-point currents
    (2.9 nA into trimp, 367 nA into trimn at code 0) no point falls back (2.1 s against 11 s for
    +-50 mV); with the bias cell replaced by sources at its node voltages, 7 of 26 still do. Inside
    the DAC it is the seven steering switches that are off at code 0, whose drains sit on the VMA's
    trim nodes: MS0P to MS5P (gates at vdd through their inverters, drains on trimp) and MSHBN (gate
    calb at vdd, drain on trimn). All seven removed: no fallback; their drains moved to a node held
    at 0.55 V: 2 of 26; their sources moved instead: 7; any subset removed (MS5P; MSHBN; MS0P to
    MS4P; MS0P): 6 to 10; their junctions removed (ad = as = pd = ps = 0): 5; their gates 0.3 or 0.6
    V below vdd: 7 and 4. At the failing points each carries Id 1e-31 A, gm 2e-29 S, gds 2e-31 S and
    2e-15 A of GIDL; trimp and trimn themselves are ordinary nodes (no single shunt moves the
    figures). From a fresh solution the same points converge directly (three-point sweeps started 8
    mV before each point: 13 of 26 with no fallback at all), and a transient that ramps through the
    same points converges at every step, none rejected. So it is numerical, ngspice's continuation
    from the previous point failing where these near-empty matrix entries join trimp and trimn; the
    failing node could not be named further (the installed ngspice does not print it). The formulation that converges: the same sweep as
    a quasi-static transient. Vd ramps -0.4 to +0.4 V in 10 s and back (a PWL on Vd; op and dc
    analyses still see its dc value, 0, so the balance op and the model bench's and plots.py's dc
    sweeps of the same netlist are unchanged), read every 12.5 ms (a 1 mV grid), with the same meas
    on the same vectors. The stage's time constants are microseconds: the ramp's lag shows as
    hysteresis of 0.30 uV at 1 s a sweep, 0.014 uV at 10 s and 100 s (sign flipping: grid noise),
    and a ramp 0.1 s to 100 s long reads the same quiescent current to the seventh digit. Times: ss
    32 to 42 s (39 s for the committed deck), tt 37 s, ff 37 s, against 367, 589 and 566 s (13 to 16
    gmin notes left, all in the 18 operating points). Figures, dc against ramp: ss peak_ratio
    8.01564 / 8.01769 (+0.026%), peak_ratio_vcm_c0, c32, c63 8.11552 / 8.11692, 9.67399 / 9.67373,
    8.0896 / 8.09166, peak_ratio_swing_c0, c32, c63 8.0397 / 8.04109, 9.61637 / 9.6161, 8.01564 /
    8.01769, iq_c0, c32, c63 1.09954 / 1.09935, 1.07943 / 1.07946, 1.09835 / 1.09807 uA, every peak
    current identical to the printed digit, hysteresis_mv 1.1e-8 / 1.4e-5; tt peak_ratio 7.53655 /
    7.53668, the largest difference 0.0036% (iq_c0 1.13476 / 1.13472); ff peak_ratio 6.78303 /
    6.78461, the largest 0.030% (iq_c0 1.16479 / 1.16444), hysteresis 2.7e-8 / 5e-5 mV. Every figure
    within 0.03% and the hysteresis within 0.05 uV (a latch shows in mV). The differences are the dc
    sweep's 4 mV grid: the quiescent current has its minimum at the crossing and a straight line
    across the grid reads it high; a 0.2 mV dc sweep around the crossing reads 1.09934 (code 0) and
    1.098055 uA (code 63), where the ramp reads 1.09935 and 1.09807 and the 4 mV sweep 1.09954 and
    1.09835. The planted fault c_sized_as_b (its patch on a copy of this tree, `make -s netlists
    layout-vma rtl`): peak_ratio 5.74011 with the dc sweeps (459 s, 964 fallbacks) and 5.74032 with
    the ramp (36 s): still below 6, so the fault still fails the row. Taken: benches/classab.sp
    sweeps by the ramp. The model bench's ipeak deck (this netlist, its own dc sweep over +-0.8 V)
    reads the same with the new Vd line (1.05228e-5 and 1.05223e-5 A, both netlists by hand at ss)
    and still falls back at 134 of its 321 points (38 s): the same ramp would serve it; not changed
    here. (b) The whole-stage transients. Where the time goes (`rusage everything` after each tran,
    ss): overload (701 us) 37776 accepted and 1449 rejected time points where the 20 ns cap alone
    gives 35050, 3.2 Newton iterations a point, device loading 71% of the time, factoring 11%,
    solving 3%, truncation 3%, the operating point 357 of 125443 iterations; startup (seven 151 us
    runs) 56596 and 2089 (52850 at the cap), 3.3 a point, loading 71%; the three benches with the
    trim logic take many more small steps: trim (281 us) 20275 and 3027 (14050 at the cap), func
    (341 us) 24440 and 3600 (17050), trim_known (960.5 us) 69533 and 10389 (48025), 3.5 to 3.6
    iterations a point, loading 59%. In trim 6798 of the 6885 steps under 20 ns lie within 0.5 us
    after a clock edge, 13389 steps at the cap: the clock generator's, comparator's and DAC's edges,
    paced by the truncation error. So the 20 ns cap is the step at 93% of overload's and startup's
    points and two thirds of the others'; a run costs its points times about 3.3 iterations times
    the load of some 670 kit devices with their body resistor networks (3257 equations). Tried, each
    against the unchanged bench beside it: (1) overload at ss (unchanged 366 s): `.option bypass=1`
    303 s, but resid_mv 0.0265 to 4.50 mV, t_recover_us 19.4 to 59.4 and ref_err_mv 0 to 1.37
    (devices left unevaluated carry stale currents into the floating held samples): not taken;
    abstol = 1e-10: 362 s, resid within 3.4 uV, ref_err 0.023 mV: no gain, not taken; chgtol =
    1e-13: 358 s (325 rejected points against 1449), resid_gnd_mv 0.0265 to 0.0130: not taken; trtol
    = 14: 337 s (-8%), every resid within 7.8 uV at ss, but at ff (292 against 290 s) no gain and
    the residues move by up to 0.37 mV (resid_mv 0.379 to 0.062, ref_err 0.242 to 0.013: entry 65's
    ringing floor at ff, which any change of the steps stirs): not taken. (2) overload at ss
    (unchanged 277 s): a 40 ns cap 228 s (-18%) but every resid 0.05 to 0.09 mV off; trtol = 1 with
    a 100 ns cap 271 s (6637 rejected), resid_mv 0.333, ref_err 0.20 mV; trtol = 1 with 50 ns 296 s,
    0.356 and 0.18 mV: not taken; the 20 ns cap stays (entry 65). (3) trim: trtol = 14 changes
    nothing at all (the same 20275 points and 81815 iterations; with the event-driven d_cosim models
    in the circuit the option is not used). chgtol = 1e-13: 173 against 225 s at ss (-23%; 16325 and
    1082 points), 242 against 310 s at ff, and within the tolerances there (ss: vos_before_uv 0.265
    to 0.398, vos_after_uv 0.265 to 0.397, code 32 both, gain 20.04108 to 20.03999, lsb_uv 292.243
    to 292.234; ff: vos_before_uv 0.219 to -0.227, vos_after_uv 0.219 to 0.180, code 32, lsb_uv
    343.09 to 342.62); but the same logs carry "Error: time reversal (...) in Icarus Shim VPI!" (11
    at ss; the unchanged runs none): ngspice rejects time points that d_cosim has already handed to
    Icarus, and with four mismatch samples (`--samples 4`, ss) every sample stops on it (4 of 4 runs
    failed; the unchanged bench's 4 pass): not taken, nor for trim_known (493 against 801 s at ss,
    known_residual_lsb 0.30087 to 0.30118, code_errors 0 both, but 36 time reversals) or func (262
    against 319 s, 11 time reversals, and the comparator's switch figures move: cmp_stale_diff_mv
    0.050 to 0.253, cmp_stale_cm_mv 0.749 to 1.390, cmp_open_ns 56.8 to 48.3, kick_mv 0.273 to
    0.245). (4) startup (no logic): chgtol = 1e-13, ss 490 against 510 s (-4%, 173916 against 191617
    iterations), every t_valid the same (30.5 and 50.5 us), final_err_pct 0.20015 to 0.2024 (4.5 uV
    of the 200 mV output); at ff (471 against 495 s) t_valid_sync_us moves from 30.5 to 10.5 us (one
    held sample crosses the 1 mV line) and three final_err figures by 0.00015%: not taken. Not
    tried: Gear (entry 65: it moves the overload's held samples); `.option interp` (it only thins
    what is written, and the benches' .save keep a few vectors already); noopiter (the operating
    point is 0.3% of the iterations); breakpoints (each one forces a backward-Euler step and a
    tenfold cut of the next step, where the sources' own edges already put them). No option or deck
    change of these meets the tolerances on the whole-stage transients: their time is the 20 ns
    cap's points, about 3.3 Newton iterations each, and the kit devices' load, and it stays as it
    was. CI's gain is classab's: its row's run and the c_sized_as_b fault's, each about 330 s at ss,
    become about 40 s.
67. **The first phase-R delay gave 0.19 us whatever the line's length.** A scratch deck of the
    delay alone (not kept; signoff's tt and ss model headers, run by hand with ngspice) had its
    switch between a four-pfet line (W 0.42, L 20, gates at vss) and the line's far end x. The
    line's inner nodes sat at vdd while idle and, each pfet carrying some 70 fF of gate, dumped
    their charge into x as the switch closed: x reached the detector's threshold in 0.19 us at tt,
    and 0.25 us and 0.28 us at ss with the pfets at L 8 and L 18. Fix: the switch (RW) at the line's
    fed end and x held at vss (RR), so the line charges from empty as a distributed RC whose delay
    grows as the square of its length (four pfets at L 18: 0.42 us at tt, the same scratch deck).
68. **The kit's pfet at W 0.42, L 20 fails its model check at ss** ("Fatal: Pclm = -0.00102 is
    not positive" for pshort_model.41, the same scratch deck at ss; the continuous models signoff
    loads end at L 20.2 um anyway). Fix: the line's pfets at L 17 (seven) and L 18 (the short line).
69. **The first bench read phase R in the first low-noise period only.** With lnm held at 1 from
    the start, a scratch copy of the bench at ff read 732 ns in the first period and 631 ns in each
    of the next three (6 pfets at L 18 then). Cause: RR holds x at vss, but the line's inner nodes
    drain through its own pfets, whose gates sit at vss, only to about a threshold, so a period that
    follows a low-noise one starts with charge in the line. Fix: run 2 of benches/blocks/clkgen.sp
    has two low-noise periods in a row; the rows judge the shorter against the reset's completion
    and the longer against phase Z's time. Phase R, 7 pfets at L 17, first and next period:
    1.170 and 0.903 us at tt, 1.748 and 1.227 us at ss, 0.883 and 0.728 us at ff
    (`signoff sim signoff/risvma.toml clkgen --corner tt|ss|ff`, schematic).
70. **The reset's residue first read the switch's own opening, and a summing node that no
    amplifier held.** Read at phR's 50% fall, sp stood 1.03 mV from vcm at tt (scratch copy of the
    bench); at phR's 90% point still 80 uV at tt and 208 uV at ff: the edge's kick through the
    switch's overlap capacitance, which begins before phR crosses 90% since phRb leads by a gate.
    And sp floated in phase 2, so ph1d's kick landed on a node still settling from its own phase-2
    step: 10 uV was reached 191 ns after phR's rise at tt and 592 ns at ss. Fix: sp read 5 ns
    before the earlier of phR through 90% and phRb through 10%, and held at vcm in phase 2 by an
    ideal bench switch, as the amplifier's virtual ground holds it: residue 0.0023, 0.13 and
    0.0004 uV, 10 uV reached 265, 859 and 164 ns after phR's rise at tt, ss and ff, inside phase R
    of 903, 1227 and 728 ns (`signoff sim signoff/risvma.toml clkgen --corner tt|ss|ff`, schematic).
71. **The crossings record missed recover_nominal at fs_1v62_70c: 59.4 us against 40 us** (`make
    crossings` at c1bf6a0, schematic, no mismatch; every other crossing 19.4 us). The case pos
    (+0.4 V differential) read 0.005 mV one period after the overload, but its held samples 39.4 us
    after it were both about 1 mV low (hp 0.91547 against 0.91646 V at the end, hn 0.71491 against
    0.71591), and back at 59.4 us, so the bench counted two periods. The run's deck copied and
    started with SPICE_USERINIT_DIR (entry 47), its held samples written out: from the phase 2
    that ends at 280 us on, hp and hn alternate by about 0.5 mV from one time point to the next
    (0.91547, 0.91593, 0.91547, ...), undamped, around a level 0.75 mV below the other periods':
    the trapezoidal rule's ringing on the floating held samples (entries 48 and 65 saw up to 0.5 mV
    of it at ff), large enough here to carry a held sample past the 1 mV line, the same amount on
    both sides (the differential output is unchanged). Not fixed: Gear moved the held samples
    (entry 65) and no damping of the trapezoidal rule was tried; whether the W = 1 sampler of entry
    64 makes the ringing larger than the minimum switch did (the record at e324d4b had no miss)
    is not known. Listed in signoff/pending (crossings_recover).
72. **The loop bench read both phase margins through a loaded voltage probe.** benches/loop.sp took
    each loop gain as the ratio of the two voltages across a series source: at the VMA's vcmfb pin
    (the common-mode loop) and at its inputs (the differential loop). That ratio is the return ratio
    only where the load side of the break has a far higher impedance than the driving side; here the
    stealer's gate (about 65 fF) stands against the 200 fF sense capacitors, and the input pair's
    gates against the summing node, so the ratio read high in gain and in phase: cm_pm 86.75, 78.92,
    96.27 degrees at tt, ss, ff where the loop has 66.74, 62.20, 72.26, and pm 84.99, 94.59, 81.90
    where it has 79.56, 88.26, 76.30. Fix: each break also carries a shunt current source, loop.sp
    runs a voltage and a current injection at each and combines them by Middlebrook's double
    injection, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) (benches/return_ratio.inc);
    tests/loop/test_return_ratio.py holds the combination to Bode's return ratio within 3e-11 on
    three known networks (one with a reciprocal path back to the gate, one differential), and the
    planted voltage-ratio-only combination fails it (phase margin 91.9 against 78.9 degrees on its
    first net). Crossovers: 315, 309, 318 kHz (differential) and 437, 549, 315 kHz (common mode)
    (`signoff sim signoff/risvma.toml loop --corner tt|ss|ff`, extracted core). A copy of the tt
    deck that added the cross term 2(i1 v2 - v1 i2) (the probe's current in the voltage run, the
    node's voltage in the current run) read cm_pm 66.740 against 66.741: the reverse transmission
    across this break is negligible. Not changed: the model bench (benches/model/model_bench.py)
    still takes its crossover fc from the voltage ratio across Vpp/Vpn (332 against 315 kHz at tt),
    and the crossings record (doc/crossings.md, c1bf6a0) and doc/plots/loop.png were read through
    the old probe.
73. **The common-mode loop missed 60 degrees at ss with the passives low, and the crossings record
    called it met.** The crossings record (doc/crossings.md, `make crossings` at c1bf6a0) read cm_pm
    through the voltage ratio that entry 72 withdrew: 79.53 degrees at ss_1v62_0c_rclow. The loop
    bench's return ratio there reads 58.97 degrees at a 615 kHz crossover (`signoff sim
    runs/crossings.toml loop --corner ss_1v62_0c_rclow`, extracted core; 62.20 degrees and 549 kHz
    at the locked ss); at the other eight crossings 61.00 (fs_1v62_0c) to 75.08 degrees (the same
    command at each crossing). With the kit's capacitors low the loop's load falls and its crossover
    rises, while the phase that its inner poles take does not fall with it. Cause, from a copy of
    that deck with the VMA's inner nodes saved (the voltage run's transfers from the vcmfb pin to
    tcm, from tcm to gb1 and from gb1 to the output common mode): at 614 kHz the tcm node took 17.6
    degrees and the path from tcm to gb1 (the PMOS current amplifiers' A nodes) 12.7. tcm is the
    diode MCD's node (gm 3.3 uS at 0.25 uA) with 54 fF of gates (MTN2 and MCD), but as a common net,
    with a metal3 line in both channels and metal2 tracks across whole rows, it carried 178 fF of
    wiring in extraction (76 fF to vbcn, 27 to tp, 25 to tn, 24 to vcmfb), which put its pole near
    2 MHz; the schematic reads 67.41 degrees at the same crossing (crossover 956 kHz; the same
    command with --schematic). signoff/crossing_rows.toml keeps the case as the row
    cm_pm_ss_rclow, which CI runs; at 49bbdba `signoff run signoff/crossing_rows.toml` ended
    SIGNOFF OPEN at 58.97 degrees, listed in signoff/pending. Fix (layout/vma.tcl, the circuit
    unchanged): MCS, MCD and MTN2 at the centre of the nbias row and MCF at the centre of pbias, and
    tcm joined by one metal3 riser on the axis in place of its two channel lines, so its tracks are
    a few um long: 18 fF of wiring in extraction (vcmfb's fell from 54 to 43 fF, the cell 1.8 um
    narrower). The tcm node now takes 6.5 degrees at the 715 kHz crossover (the same copy of the
    deck); vcmfb, lighter, raises the loop's gain, so its crossover rose from 615 to 715 kHz.
    Figures (`signoff sim runs/crossings.toml loop --corner ss_1v62_0c_rclow` and `signoff sim
    signoff/risvma.toml loop --corner tt,ss,ff`, extracted core): cm_pm 67.04 degrees at the
    crossing (`signoff run signoff/crossing_rows.toml`: SIGNOFF PASS), 73.26, 70.11, 77.43 at tt,
    ss, ff (crossover 488, 623, 347 kHz; 66.74, 62.20, 72.26 before); pm 79.56, 88.26, 76.30
    (unchanged to the digits printed). `signoff sim signoff/risvma.toml gain noise settle --corner
    tt,ss,ff`: gain 20.054, 20.040, 20.068; settle 2.871, 3.763, 3.067 us; noise 7.113, 6.731,
    7.7105 uVrms (7.7095 at ff before); output common mode -4.5, +10.2, -25.3 mV (-5.1, +10.7, -28.3
    before). `signoff run signoff/vma.toml`: SIGNOFF PASS, zero DRC errors, LVS matched, ol_gain
    87.52, 86.89, 87.82 dB, input and output twin nets 0.095 and 0.023 fF. The crossings record at
    10d98dc (`make crossings`) reads cm_pm 67.04 (ss_1v62_0c_rclow) to 79.68 degrees and pm 77.40
    to 83.93 degrees at the nine crossings.
