* noise bench: in-band input noise, 0.5 to 150 Hz, an estimate (ngspice has no periodic noise
* analysis and its devices are silent in transient). The amplify-phase network is frozen at the
* clocked stage's phase-2 operating point (review R9, op_err_mv), its summing nodes' DC paths built
* from the circuit's own measured cs, cf and cp (phase2.inc, phase2_op.inc; review R25), so that
* below the loop's crossover the amplifier's noise reaches the output through the circuit's noise
* gain csum/cf at every frequency. Its .noise output across outp - outn is referred to the input by
* the closed-loop gain gcl measured here (cs/cf). Parts, each input-referred:
*   vn_flicker_uvrms  1/f noise in band (every device of the frozen network: VMA, bias, trim DAC,
*                     switches, CMFB, comparator), from the .1overf generators of ngspice's
*                     per-generator integrated noise (benches/noise_parts.py)
*   vn_thermal_uvrms  the rest of the in-band continuous-time noise (thermal), the same run
*   vn_fold_uvrms     the wideband thermal noise above the band (to 100 MHz) that each sample takes,
*                     folded into the band: sampled once a period, white over 0..25 kHz, so times
*                     sqrt(149.5/25000); the phase-2 input switches are counted here, once
*   vn_reset_uvrms    the phase-1 reset's charge on the summing nodes, 2 kT csum/cs^2 differentially
*                     at the input, folded likewise (cs the charge-storing capacitance, not its
*                     bottom-plate parasitic; csum the whole summing node)
*   vn_sampler_uvrms  the next stage's sampler, 2 kT/cl at the output (cl its 1 pF MIM, measured),
*                     over gcl^2, folded likewise
*   vn_ct_uvrms       flicker and thermal together, the worst of codes 32, 63, 0
*   vn_uvrms          the root sum of squares of the five parts, at the worst code
* The continuous-time part is also run with the trim DAC at codes 63 and 0 (its reference mirror's
* noise scales with the correction it makes); vn_uvrms takes the worst code (vn_code32_uvrms,
* vn_code63_uvrms and vn_code0_uvrms are printed too, with vn_flicker_c0_uvrms and
* vn_flicker_c63_uvrms). At those codes the frozen point carries the DAC's full correction with no
* offset to cancel it. Each integrated-noise plot is written to the run folder (noise_band_c32.txt,
* noise_band_c63.txt, noise_band_c0.txt, noise_wide_c32.txt) for the attribution record
* (make noise, runs/noise.py -> doc/noise.md).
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
let gcl = real(gcl_v[0])
print gcl
setcs parts = "python3 $ROOT/benches/noise_parts.py flicker"
* after each noise analysis the current plot is its integrated-noise plot (onoise_total, with each
* generator's part, kept by the points-per-summary argument 1000)
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_ct32 = $curplot
print all > noise_band_c32.txt
set fk = `$parts noise_band_c32.txt`
let fl32 = $fk
let vn_ct = onoise_total/{$p_ac}.gcl
noise v(f_outp,f_outn) Vfi dec 10 0.5 100Meg 1000
set p_wb = $curplot
print all > noise_wide_c32.txt
set fk = `$parts noise_wide_c32.txt`
let flwb = $fk
let vn_wb = onoise_total/{$p_ac}.gcl
alterparam fb4 = $&vddc
alterparam fb3 = $&vddc
alterparam fb2 = $&vddc
alterparam fb1 = $&vddc
alterparam fb0 = $&vddc
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_ct63 = $curplot
print all > noise_band_c63.txt
set fk = `$parts noise_band_c63.txt`
let fl63 = $fk
let vn_c63 = onoise_total/{$p_ac}.gcl
alterparam fb5 = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_ct0 = $curplot
print all > noise_band_c0.txt
set fk = `$parts noise_band_c0.txt`
let fl0 = $fk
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
* noise_parts.py prints -1 when it cannot read a plot's file
let fl32 = {$p_ct32}.fl32
let flwb = {$p_wb}.flwb
let fl63 = {$p_ct63}.fl63
let fl0 = {$p_ct0}.fl0
if fl32 lt 0 or flwb lt 0 or fl63 lt 0 or fl0 lt 0
  echo "ERROR: the 1/f part of a noise analysis could not be read"
  quit 1
end
let g = {$p_ac}.gcl
let kt = 1.380649e-23*{$p_tran}.tk_m
let band = 149.5/25000
let ct32 = {$p_ct32}.vn_ct
let ct63 = {$p_ct63}.vn_c63
let ct0 = {$p_ct0}.vn_c0
let fk32 = fl32/g
let fk63 = fl63/g
let fk0 = fl0/g
let th32 = sqrt(ct32^2 - fk32^2)
let wb = {$p_wb}.vn_wb
let thwb = sqrt(wb^2 - (flwb/g)^2)
* the thermal noise above the band, sampled: the wideband thermal less its in-band share
let fold = sqrt((thwb^2 - th32^2)*band)
let rst = sqrt(2*kt*{$p_cap}.csum_m/{$p_cap}.cs_m^2*band)
let smp = sqrt(2*kt/{$p_cap}.cl_m*band)/g
let sam = fold^2 + rst^2 + smp^2
let m1 = 0.5*(ct32 + ct63 + abs(ct32 - ct63))
let ctw = 0.5*(m1 + ct0 + abs(m1 - ct0))
let vn_code32_uvrms = sqrt(ct32^2 + sam)*1e6
let vn_code63_uvrms = sqrt(ct63^2 + sam)*1e6
let vn_code0_uvrms = sqrt(ct0^2 + sam)*1e6
let vn_flicker_uvrms = fk32*1e6
let vn_flicker_c63_uvrms = fk63*1e6
let vn_flicker_c0_uvrms = fk0*1e6
let vn_thermal_uvrms = th32*1e6
let vn_ct_uvrms = ctw*1e6
let vn_fold_uvrms = fold*1e6
let vn_reset_uvrms = rst*1e6
let vn_sampler_uvrms = smp*1e6
let vn_uvrms = sqrt(ctw^2 + sam)*1e6
print vn_code32_uvrms vn_code63_uvrms vn_code0_uvrms vn_flicker_uvrms vn_flicker_c63_uvrms vn_flicker_c0_uvrms vn_thermal_uvrms vn_ct_uvrms vn_fold_uvrms vn_reset_uvrms vn_sampler_uvrms vn_uvrms
.endc
.end
