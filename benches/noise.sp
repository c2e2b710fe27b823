* noise bench: in-band input noise, 0.5 to 150 Hz, an estimate (ngspice has no periodic noise
* analysis and its devices are silent in transient). The amplify-phase network is frozen at the
* clocked stage's phase-2 operating point (review R9, op_err_mv) and its .noise output, across
* outp - outn, is referred to the input by the closed-loop gain measured here. Parts:
*   vn_ct_uvrms    continuous-time noise in band (1/f and thermal of every device in the frozen
*                  network: VMA, bias, trim DAC, switches, CMFB; the worst of codes 32, 63, 0)
*   vn_fold_uvrms  the wideband (to 100 MHz) noise that each sample takes, folded into the band:
*                  sampled once a period, white over 0..25 kHz, so times sqrt(149.5/25000)
*   vn_ktc_uvrms   kT/C of the phase-1 reset and the phase-2 input switches on Cs, both sides:
*                  4 kT/Cs per sample, folded likewise; Cs is measured here from the input current
*   vn_uvrms       the root sum of squares of the three
* The continuous-time part is also run with the trim DAC at codes 63 and 0 (its reference mirror's
* noise scales with the correction it makes); vn_uvrms takes the worst code (vn_code63_uvrms and
* vn_code0_uvrms are printed too). At those codes the frozen point carries the DAC's full
* correction with no offset to cancel it.
* Not included: the noise that phase 1 stores through the output reset switches (G_m R_on times the
* VMA's noise, a few % at R_on = 10 kOhm), and the correlation between phases.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vdf=0 acd=0 acc=0 aci=1 kcm=0.78 cm1d=0
* ngspice's noise analysis runs on Sparse 1.3 only ("Noise simulation is not (yet) supported with
* 'option KLU'"), which the configuration's header names for the other benches: this deck sets it back
.option sparse
Btk tkel 0 V=temper+273.15
.csparam vddc={vdd}
.include stage.inc
.include phase2.inc
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmfb) v(xdut.vbn) v(f_outp) v(f_outn) v(f_sp) v(f_sn) v(f_vcmfb) v(f_ap) v(f_an) v(f_vcmfbv) i(Vfi) v(tkel) v(vcm)
.control
set num_threads=1
echo "simulated: noise bench, cells vma cmfb bias trimdac gaincaps tgate comparator (frozen phase 2, transistors) and the clocked stage risvma; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
tran 20n 60u
meas tran tk_m find v(tkel) at=1u
* every result below is read from its plot by the name kept right after the analysis that made it
* ($curplot), never by an ngspice plot number, which depends on the order of analyses
set p_tran = $curplot
.endc
.include phase2_op.inc
.control
save all
ac dec 1 10 1k
set p_ac = $curplot
let gcl_v = abs(v(f_outp) - v(f_outn))/2
let cs_f = abs(imag(i(Vfi)))/(2*pi*frequency)
let gcl = real(gcl_v[0])
let cs_pf = real(cs_f[2])*1e12
print gcl cs_pf
* after each noise analysis the current plot is its integrated-noise plot (onoise_total)
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
set p_ct32 = $curplot
let vn_ct = onoise_total/{$p_ac}.gcl
noise v(f_outp,f_outn) Vfi dec 10 0.5 100Meg
set p_wb = $curplot
let vn_wb = onoise_total/{$p_ac}.gcl
let vn_fold = vn_wb*sqrt(149.5/25000)
let vn_ktc = sqrt(4*1.380649e-23*{$p_tran}.tk_m/({$p_ac}.cs_pf*1e-12)*149.5/25000)
alterparam fb4 = $&vddc
alterparam fb3 = $&vddc
alterparam fb2 = $&vddc
alterparam fb1 = $&vddc
alterparam fb0 = $&vddc
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
set p_ct63 = $curplot
let vn_c63 = onoise_total/{$p_ac}.gcl
alterparam fb5 = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
set p_ct0 = $curplot
let vn_c0 = onoise_total/{$p_ac}.gcl
echo "noise plots: code 32 $p_ct32, wideband $p_wb, code 63 $p_ct63, code 0 $p_ct0"
* an analysis that made no plot would leave the last one current: each name must be new
strcmp s1 $p_ct32 $p_ac
strcmp s2 $p_wb $p_ct32
strcmp s3 $p_ct63 $p_wb
strcmp s4 $p_ct0 $p_ct63
if $s1 eq 0 or $s2 eq 0 or $s3 eq 0 or $s4 eq 0
  echo "ERROR: a noise analysis made no plot of its own"
  quit 1
end
let ct32 = {$p_ct32}.vn_ct
let ct63 = {$p_ct63}.vn_c63
let ct0 = {$p_ct0}.vn_c0
let fold = {$p_wb}.vn_fold
let ktc = {$p_wb}.vn_ktc
let m1 = 0.5*(ct32 + ct63 + abs(ct32 - ct63))
let ctw = 0.5*(m1 + ct0 + abs(m1 - ct0))
let vn_code32_uvrms = sqrt(ct32^2 + fold^2 + ktc^2)*1e6
let vn_code63_uvrms = sqrt(ct63^2 + fold^2 + ktc^2)*1e6
let vn_code0_uvrms = sqrt(ct0^2 + fold^2 + ktc^2)*1e6
let vn_ct_uvrms = ctw*1e6
let vn_fold_uvrms = fold*1e6
let vn_ktc_uvrms = ktc*1e6
let vn_uvrms = sqrt(ctw^2 + fold^2 + ktc^2)*1e6
print vn_code32_uvrms vn_code63_uvrms vn_code0_uvrms vn_ct_uvrms vn_fold_uvrms vn_ktc_uvrms vn_uvrms
.endc
.end
