Second review of the plan: cases and where they stand
=====================================================

Four cases came from a second reading of the plan and the specification; nothing was simulated
for them then. Each is restated briefly here with the shortest run that shows it and its status.
Runs are on the schematic netlists.

1. Phase 1 stores Gm*Ron times the VMA's error on Cf
-----------------------------------------------------
In phase 1 the VMA, inputs at vcm, drives Gm*Ve into the output reset switches, so Cf stores
Gm*Ron*Ve and the phase-2 output carries (1 + Cs/Cf + Gm*Ron)*Ve. With a weak reset switch this
multiplies the 1/f noise and the trim LSB.

*Status: already handled.* Every switch is the one tgate cell, whose Ron is at most 8.5 kOhm over
vcm +- 0.3 V at ss (benches/blocks/tgate.sp; 3.5 kOhm at tt); with the VMA's Gm of about 40 uS,
Gm*Ron is about 0.35, which adds about 1.5% to the 1/f part. The noise bench states that it leaves
this term out; the trim bench measures the LSB on the stage itself, so the term is in its figures.

2. One noisy decision per trim bit
-----------------------------------
A single sample carries the whole Nyquist-band noise (about 70 uVrms input-referred), so a
one-sample decision can keep a wrong bit, and the transistor benches cannot show it (devices are
silent in transient).

*Status: fixed in the logic; the model part not built yet.* rtl/sar_trim.sv decides each bit by
majority over VOTES periods (default 31); the noiseless transistor benches build it with VOTES = 1.
tests/logic/tb_sar_trim.sv runs VOTES = 3 and 31 against a comparator stand-in that is wrong on a
share of its decisions. Injecting the sampled noise into the model bench waits for the model
(signoff/pending: noise_model).

3. A half-unit rounding cell shifts the search by a quarter LSB
----------------------------------------------------------------
One LSB moves one unit from one side to the other (2 Iu of difference), so a half-unit cell moved
once shifts by Iu/2, a quarter LSB, leaving a residue of -0.25 to +0.75 LSB.

*Status: fixed.* The rounding cell is one whole unit made of two half-unit sources: both to trimn
while cal = 1, one to each side after. benches/blocks/trimdac.sp measures the cal step at -0.50 LSB
at tt, ss and ff, and the trim bench's residual_lsb at the end of the search is within +-0.5.

4. The noise row leaves out the trim DAC
-----------------------------------------
The DAC's currents enter the active loads, so its reference mirror's noise appears scaled by the
correction it makes; at code 63 this can be several uV.

*Status: fixed.* The noise bench's frozen network carries the real bias cell and the trim DAC,
and runs its continuous-time part at codes 32, 63 and 0; vn_uvrms is the worst of the three. At
first codes 0 and 63 gave 14.1 uV at ff against 11.9 uV at code 32 (doc/failures.md, 13): the
DAC's sink hung from the NMOS unit diode, which copies the bench current through two more mirrors.
The sink now takes its gate from the bench-current diode, as the tails do, and it and that diode
are larger; the NMOS current amplifier moved to L = 4. Now, from `signoff sim signoff/risvma.toml
noise --corner ff` on the schematic: 10.45 uVrms worst (12 allowed).
