* gaincaps ratio bench: the closed-loop charge-transfer ratio Cs/Cf of the gain capacitors with
* every parasitic of the netlist that signoff supplies (the extracted layout), and the summing
* node's parasitic capacitance. The summing nodes sp, sn are held at vcm by sources, as the
* amplifier holds them in phase 2; the charge into each is read from its source's AC current.
* With an ideal amplifier the stage's gain is the charge that a differential input step puts on
* the summing node over the charge that the same differential step at the outputs puts there:
*   cs = C(bp,sp) - C(bn,sp): inp drives bp, inn drives bn, in antiphase
*   cf = C(fp,sp) - C(fn,sp): fp = outn and fn = outp also move in antiphase
* and likewise into sn. fp and fn are driven from ideal sources (the amplifier's outputs), so the
* next stage's 1 pF sampler on them carries no charge into sp or sn and is left out.
* Figures: cs_over_cf (the side farther from 20), cs_over_cf_p, cs_over_cf_n, cs_ff, cf_ff (side
* p) and cp_ff (the larger side's summing-node parasitic in the differential half circuit: all of
* the node's capacitance but its Cs and Cf, with sn moving against sp); capacitances in fF.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* DUT 1: differential input, 0.5 V a side in antiphase, on the bottom plates of Cs
Vsp1 sp1 0 {vcm}
Vsn1 sn1 0 {vcm}
Vbp1 bp1 0 {vcm} ac 0.5
Vbn1 bn1 0 {vcm} ac 0.5 180
Vfp1 fp1 0 {vcm}
Vfn1 fn1 0 {vcm}
X1 bp1 sp1 fp1 bn1 sn1 fn1 0 gaincaps
* DUT 2: differential output, on the bottom plates of Cf
Vsp2 sp2 0 {vcm}
Vsn2 sn2 0 {vcm}
Vbp2 bp2 0 {vcm}
Vbn2 bn2 0 {vcm}
Vfp2 fp2 0 {vcm} ac 0.5
Vfn2 fn2 0 {vcm} ac 0.5 180
X2 bp2 sp2 fp2 bn2 sn2 fn2 0 gaincaps
* DUT 3: the summing nodes themselves move in antiphase, every other port held
Vsp3 sp3 0 {vcm} ac 0.5
Vsn3 sn3 0 {vcm} ac 0.5 180
Vbp3 bp3 0 {vcm}
Vbn3 bn3 0 {vcm}
Vfp3 fp3 0 {vcm}
Vfn3 fn3 0 {vcm}
X3 bp3 sp3 fp3 bn3 sn3 fn3 0 gaincaps

* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k
.csparam vcmv = {vcm}
.control
set num_threads=1
op
let tc = @rtemp[temp]
echo "simulated: gaincaps_ratio bench, cell gaincaps (netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), AC at 1 MHz, summing nodes held at vcm = $&vcmv V, temp = $&tc C"
ac lin 1 1meg 1meg
* charge a volt of the 0.5 V drive, in fF: a source's current is positive into its + node
let w = 2*pi*1e6*0.5*1e-15
let csp = imag(i(vsp1))/w
let csn = -imag(i(vsn1))/w
let cfp = imag(i(vsp2))/w
let cfn = -imag(i(vsn2))/w
let ctp = -imag(i(vsp3))/w
let ctn = imag(i(vsn3))/w
let cs_over_cf_p = csp/cfp
let cs_over_cf_n = csn/cfn
let cs_over_cf = cs_over_cf_p
if abs(cs_over_cf_n - 20) > abs(cs_over_cf_p - 20)
  let cs_over_cf = cs_over_cf_n
end
let cs_ff = csp
let cf_ff = cfp
let cpp = ctp - csp - cfp
let cpn = ctn - csn - cfn
let cp_ff = cpp
if cpn > cpp
  let cp_ff = cpn
end
echo "side p: cs = $&csp fF, cf = $&cfp fF; side n: cs = $&csn fF, cf = $&cfn fF"
echo "summing-node parasitic, differential half circuit: p $&cpp fF, n $&cpn fF"
echo "cs_over_cf_p = $&cs_over_cf_p"
echo "cs_over_cf_n = $&cs_over_cf_n"
echo "cs_over_cf = $&cs_over_cf"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "cp_ff = $&cp_ff"
.endc
.end
