* risvma: fully differential switched-capacitor gain stage, G = Cs/Cf = +20 (hand-written top).
* outp - outn = +20 (inp - inn) + (1 + (Cs + Cp)/Cf) (offset - trim) at the end of phase 2.
* Phase 1 (clk high): Cs bottom plates, the summing nodes sp/sn and the outputs at vcm, so both
* plates of each Cf sit at vcm and nothing is stored (review R1); vcmfb is reset to vbn by the cmfb
* cell (R4). Phase 2 (clk low): the Cs bottom plates go to inp/inn (to vcm while cal = 1, the
* inputs shorted for the trim search). No switch sits across Cf (R12). inp's Cs feeds the VMA's
* (+) input sp, whose Cf returns to outn (R13).
* The leaf cells are xschem schematics (xschem/, netlisted into build/xschem/); this file holds
* only their placement. The next stage's sampler (a switch and 1 pF) is the benches' load, not part
* of the IP; ph2d and ph2db are brought out to open it as phase 2d falls (review R14).
.subckt risvma vdd vss inp inn outp outn vcm ibias clk cal b5 b4 b3 b2 b1 b0 cmp lclk ph2d ph2db
* clocks: non-overlapping phases, delayed phases for bottom-plate sampling, strobe and lclk; lnm
* tied to vss (normal mode) and the low-noise mode's phases phr..phfb left unconnected until the
* mode's switches are integrated
Xclk clk cal vss ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe lclk phr phrb phz phzb phf phfb
+ vdd vss clkgen
* input select: the signal while cal = 0, vcm while cal = 1 (inputs shorted)
Xcalb cal calb vdd vss inv
Xselp inp xp calb cal vdd vss tgate
Xselpc vcm xp cal calb vdd vss tgate
Xseln inn xn calb cal vdd vss tgate
Xselnc vcm xn cal calb vdd vss tgate
* Cs bottom plates: to the selected input in phase 2d, to vcm in phase 1d
Xs2p xp bp ph2d ph2db vdd vss tgate
Xs1p bp vcm ph1d ph1db vdd vss tgate
Xs2n xn bn ph2d ph2db vdd vss tgate
Xs1n bn vcm ph1d ph1db vdd vss tgate
* summing-node and output resets (phase 1, opening before phase 1d)
Xrsp sp vcm ph1 ph1b vdd vss tgate
Xrsn sn vcm ph1 ph1b vdd vss tgate
Xrop outp vcm ph1 ph1b vdd vss tgate
Xron outn vcm ph1 ph1b vdd vss tgate
* gain capacitors: Csp bp-sp, Cfp sp-outn; Csn bn-sn, Cfn sn-outp
Xcap bp sp outn bn sn outp vss gaincaps
* amplifier, its common-mode feedback, bias and trim
Xvma sp sn outp outn vcmfb itn itp vcn vcp trimp trimn vdd vss vma
Xcmfb outp outn vcmfb vcm vbn ph1 ph1b vdd vss cmfb
Xbias ibias itn itp vcn vcp vbn idac vdd vss bias
Xdac b5 b4 b3 b2 b1 b0 cal idac trimp trimn vdd vss trimdac
* comparator reading the output in the gap after phase 2d, while cal = 1 (strobe from clkgen)
Xcmp outp outn strobe cmp cmpb vdd vss comparator
.ends risvma
