* noise_lnm_est bench: the low-noise mode's in-band input noise (0.5 to 150 Hz), an estimate made
* before the mode is built (architecture "Modes", review R31 and R36). It is an estimate from two
* frozen networks, not a periodic noise analysis (ngspice has none, and its devices are silent in
* transient), and not a bench of the mode's circuit, which does not exist yet: no clocked stage here
* runs a reset or a zero phase, so the zero phase's operating point is checked against the clocked
* stage's phase-2 end (the same amplifier at the same input and code, whose offset it amplifies by
* its own noise gain), not against a clocked zero phase (R35's check is for the built mode).
* The networks, each beside the clocked whole stage (stage.inc) that sets their bias:
*   phase 2    benches/phase2.inc as the noise bench uses it (phase2_op.inc: operating point
*              against the clocked stage, measured cs, cf, cp), its summing nodes measured again at
*              their operating point, in the zero phase's AC analysis (below), and weighted from
*              that;
*   zero phase benches/phaseZ.inc: Cs bottom plates and Cf's far plates at vcm, Cf' (one array
*              unit, through its T switch) from each summing node to its output, the sampler-equal
*              1 pF on each output, its own weights from its own measured capacitances.
* In the mode the output sample is, referred to the input, -vin + (csum/cs)(vos(phase 2) -
* vos(zero phase)) plus the next stage's sampler. Parts, each input-referred, in band:
*   vn_ct_cds_uvrms     what the correlated double sampling leaves of the continuous-time part (1/f
*                       and in-band thermal noise of every device): device by device, the difference
*                       of its two samples dlt apart (benches/noise_lnm_cds.py says how):
*                       vn_ct_static_uvrms from unequal transfers (a switch that is on in one phase
*                       only counts whole), vn_ct_sin_uvrms from 4 sin^2(pi f dlt); the worse of codes
*                       32 and 0 (vn_ct_cds_c32_uvrms, vn_ct_cds_c0_uvrms)
*   vn_fold2_uvrms      phase 2's sampled wideband thermal noise above the band, folded, as the noise
*                       bench makes its vn_fold (the phase-2 input switches in it)
*   vn_foldz_uvrms      the zero phase's, from the charge its summing nodes keep as Cf''s T switch
*                       opens (phaseZ.inc's z_q), folded likewise; it holds the charge noise that the T
*                       switch leaves (vn_tsw_uvrms, its devices' part), the Cs bottom plates'
*                       phase-1d switches (vn_zbp_uvrms) and Cf's far-plate switches (vn_zff_uvrms)
*   vn_sampler_uvrms    the next stage's sampler, 2 kT/cl at the output over gcl^2, folded, once
*   the reset's kT/C    cancelled: the reset's charge leaves with Cf' at the zero phase's end
*   vn_lnm_uvrms        the root sum of squares of vn_ct_cds, vn_fold2, vn_foldz and vn_sampler
* The wideband analyses run to 10 GHz (fw), not the noise bench's 100 MHz: the T switch's charge
* noise has its corner where the switches' resistance meets Cf' in series with the summing node and
* the output, above 100 MHz (doc/noise.md gives its part to 1 and 10 GHz); vn_fold2_100m_uvrms and
* vn_foldz_100m_uvrms are the folded parts to 100 MHz. vn_tsw_hand_uvrms is the hand figure for the
* T switch: kT C_ser per summing node, C_ser = cf' in series with (csum_z - cf' in series with cl),
* over cs at the input, both sides, folded. Checks: vn_ct2_nb_uvrms is phase 2's in-band part with
* the noise bench's own weights (equal to its sqrt(vn_flicker^2 + vn_thermal^2)); vn_normal_c32_uvrms
* the normal mode's code-32 total from this deck's re-weighted phase 2 (the noise bench's parts,
* fold to 100 MHz). Not included: the T switch's charge injection (an offset, not noise), the charge
* noise of the switches that bring in the zero phase's load, the correlation of the two samples'
* folded parts (their aliases alternate in sign from one multiple of the clock to the next, which
* averages it out), a zero phase that has not settled.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vdf=0 acd=0 acc=0 aci=1 kcm=0.78 cm1d=0
* ngspice's noise analysis runs on Sparse 1.3 only (noise.sp says why)
.option sparse
Btk tkel 0 V=temper+273.15
.csparam vddc={vdd}
* dlt: the zero phase's end (the clock's fall) to the next stage's sample (phase 2d's fall)
.csparam dlt=10e-6
.include stage.inc
.include phase2.inc
.include phaseZ.inc
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmfb) v(xdut.vbn) v(f_outp) v(f_outn) v(f_sp) v(f_sn) v(f_vcmfb) v(f_ap) v(f_an) v(f_vcmfbv) i(Vfi) v(tkel) v(vcm) v(z_outp) v(z_outn) v(z_sp) v(z_sn) v(z_vcmfb)
.control
set num_threads=1
echo "simulated: noise_lnm_est bench, cells vma cmfb bias trimdac gaincaps tgate comparator (frozen phase 2 and frozen zero phase, transistors) and the clocked stage risvma; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
tran 20n 60u
meas tran tk_m find v(tkel) at=1u
set p_tran = $curplot
.endc
.include phase2_op.inc
.control
* ---- the closed-loop gain of phase 2, as the noise bench reads it (cs/cf: the weights' csum does
* not enter it) ----
save all
ac dec 1 10 1k
set p_ac = $curplot
let gcl_v = abs(v(f_outp) - v(f_outn))/2
let gcl = real(gcl_v[0])
print gcl
set g = "$&gcl"
setcs parts = "python3 $ROOT/benches/noise_parts.py flicker"
setcs cdsp = "python3 $ROOT/benches/noise_lnm_cds.py"
* the wideband analyses' upper limit (the header says why)
set fw = 10G
* ---- phase 2 in band at code 32 with the noise bench's own weights: ties this deck to the noise
* bench (vn_ct2_nb_uvrms equals its sqrt(vn_flicker^2 + vn_thermal^2)) ----
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_nb = $curplot
print all > lnm_p2nb_band_c32.txt
set fk = `$parts lnm_p2nb_band_c32.txt`
let fl = $fk
let ct = onoise_total
* ---- the summing nodes' capacitances, each network at its own operating point ----
* phase 2's csum is read again here, in the same AC analysis as the zero phase's, at the operating
* point that the noise bench's weights give (which op_err_mv checks), and phase 2's weights set from
* it, so that the two networks' in-band noise gains are measured alike (their difference is the
* static part of vn_ct_cds). When this deck's figures were made (e2d1a90) phase2_caps.inc measured
* csum with the summing nodes at ground (cp 0.571 pF at tt); since 07a96bf it holds them at vcm
* (the noise bench's cp 0.749 pF at tt, against 0.741 read here at e2d1a90; doc/failures.md 63).
* The zero phase is first weighted from phase 2's
* figures (cf' taken as cf), so that it too is measured near its own operating point.
let cs = {$p_cap}.cs_m
let cf = {$p_cap}.cf_m
let csa = {$p_cap}.csum_m + cf
let zws_a = cs/csa
let zwf_a = cf/csa
let zwo_a = cf/csa
let zwp_a = {$p_cap}.cp_m/csa
alterparam zws = $&zws_a
alterparam zwf = $&zwf_a
alterparam zwo = $&zwo_a
alterparam zwp = $&zwp_a
alterparam rmshz = 1e-3
alterparam amjz = 1
alterparam rmsh = 1e-3
alterparam amj = 1
reset
save i(vmcfq) v(z_sp) v(z_sn) v(f_sp) v(f_sn)
ac lin 1 10k 10k
set p_capz = $curplot
let wm = 2*pi*10e3
let cfz_m = real(-imag(i(vmcfq))/wm)
let csumz_m = real(imag(2/(v(z_sp) - v(z_sn)))/wm)
let csum2_m = real(imag(2/(v(f_sp) - v(f_sn)))/wm)
let cs_m = {$p_cap}.cs_m
let cf_m = {$p_cap}.cf_m
let cl_m = {$p_cap}.cl_m
let cp2_m = csum2_m - cs_m - cf_m
let cpz_m = csumz_m - cs_m - cf_m - cfz_m
let csum2_pf = csum2_m*1e12
let cp2_pf = cp2_m*1e12
let cfz_pf = cfz_m*1e12
let csumz_pf = csumz_m*1e12
let cpz_pf = cpz_m*1e12
let ng2_dc = csum2_m/cf_m
let ngz_dc = csumz_m/cfz_m
print csum2_pf cp2_pf ng2_dc cfz_pf csumz_pf cpz_pf ngz_dc
if cp2_m le 0 or cfz_m le 0 or cpz_m le 0
  echo "ERROR: a measured capacitance is not positive (cp = csum - cs - cf; cf'; cp_z = csum_z - cs - cf - cf')"
  quit 1
end
let cws_m = cs_m/csum2_m
let cwf_m = cf_m/csum2_m
let cwp_m = cp2_m/csum2_m
let zws_m = cs_m/csumz_m
let zwf_m = cf_m/csumz_m
let zwo_m = cfz_m/csumz_m
let zwp_m = cpz_m/csumz_m
let zqa_m = (csumz_m - cfz_m)/cs_m
let zqf_m = cf_m/cs_m
alterparam cws = $&cws_m
alterparam cwf = $&cwf_m
alterparam cwp = $&cwp_m
alterparam zws = $&zws_m
alterparam zwf = $&zwf_m
alterparam zwo = $&zwo_m
alterparam zwp = $&zwp_m
alterparam zqa = $&zqa_m
alterparam zqf = $&zqf_m
alterparam rmshz = 1e15
alterparam amjz = 0
alterparam rmsh = 1e15
alterparam amj = 0
reset
* ---- the zero phase's operating point: outputs near vcm, no latched state ----
* against the clocked stage's phase-2 end: the output common mode, vcmfb, the summing nodes' common
* mode, and the differential output scaled by the two noise gains (the zero phase amplifies the
* same offset by ngz_dc)
op
let zd_exp = (tran1.c_outp - tran1.c_outn)*{$p_capz}.ngz_dc/{$p_capz}.ng2_dc
let ze1 = abs(0.5*(v(z_outp) + v(z_outn)) - 0.5*(tran1.c_outp + tran1.c_outn))
let ze2 = abs(v(z_outp) - v(z_outn) - zd_exp)
let ze3 = abs(v(z_vcmfb) - tran1.c_vcmfb)
let ze4 = abs(0.5*(v(z_sp) + v(z_sn)) - 0.5*(tran1.c_sp + tran1.c_sn))
let m12 = 0.5*(ze1 + ze2 + abs(ze1 - ze2))
let m34 = 0.5*(ze3 + ze4 + abs(ze3 - ze4))
let opz_err_mv = 1000*0.5*(m12 + m34 + abs(m12 - m34))
let opz_outp_v = v(z_outp)
let opz_outn_v = v(z_outn)
let opz_vcmfb_v = v(z_vcmfb)
let opz_sp_v = v(z_sp)
let opz_vcm_v = v(vcm)
let op2_outp_v = v(f_outp)
let op2_vcmfb_v = v(f_vcmfb)
print opz_outp_v opz_outn_v opz_vcmfb_v opz_sp_v opz_vcm_v opz_err_mv op2_outp_v op2_vcmfb_v
save all
* ---- code 32: phase 2 in band (generators), its in-band spectrum, wideband; the zero phase ----
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_2b = $curplot
print all > lnm_p2_band_c32.txt
set fk = `$parts lnm_p2_band_c32.txt`
let fl = $fk
let ct = onoise_total
noise v(f_outp,f_outn) Vfi dec 50 0.5 150
setplot previous
set p_2s = $curplot
let nsp = length(onoise_spectrum)
wrdata lnm_p2_spec_c32.txt onoise_spectrum
noise v(f_outp,f_outn) Vfi dec 10 0.5 100Meg 1000
set p_2w1 = $curplot
print all > lnm_p2_wide100m.txt
set fk = `$parts lnm_p2_wide100m.txt`
let fl = $fk
let wb = onoise_total
noise v(f_outp,f_outn) Vfi dec 10 0.5 $fw 1000
set p_2w2 = $curplot
print all > lnm_p2_widetop.txt
set fk = `$parts lnm_p2_widetop.txt`
let fl = $fk
let wb = onoise_total
noise v(z_q) Vzr dec 20 0.5 150 1000
set p_zb = $curplot
print all > lnm_pz_band_c32.txt
set fk = `$parts lnm_pz_band_c32.txt`
let fl = $fk
let ct = onoise_total
noise v(z_q) Vzr dec 10 0.5 100Meg 1000
set p_zw1 = $curplot
print all > lnm_pz_wide100m.txt
set fk = `$parts lnm_pz_wide100m.txt`
let fl = $fk
let wb = onoise_total
noise v(z_q) Vzr dec 10 0.5 $fw 1000
set p_zw2 = $curplot
print all > lnm_pz_widetop.txt
set fk = `$parts lnm_pz_widetop.txt`
let fl = $fk
let wb = onoise_total
set fc = `$cdsp static lnm_p2_band_c32.txt lnm_pz_band_c32.txt $g`
let st32 = $fc
set fc = `$cdsp cds lnm_p2_band_c32.txt lnm_pz_band_c32.txt $g lnm_p2_spec_c32.txt $&dlt`
let sn32 = $fc
set fc = `$cdsp bench lnm_p2_band_c32.txt lnm_pz_band_c32.txt $g`
let bn32 = $fc
set fc = `$cdsp group lnm_pz_widetop.txt xzt`
let tsww = $fc
set fc = `$cdsp group lnm_pz_band_c32.txt xzt`
let tswb = $fc
set fc = `$cdsp group lnm_pz_widetop.txt xzs1`
let zbpw = $fc
set fc = `$cdsp group lnm_pz_band_c32.txt xzs1`
let zbpb = $fc
set fc = `$cdsp group lnm_pz_widetop.txt xzff`
let zffw = $fc
set fc = `$cdsp group lnm_pz_band_c32.txt xzff`
let zffb = $fc
* ---- code 0 (the DAC's full correction one way, the noise bench's worst code): in band ----
alterparam fb5 = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
reset
op
let opz_outp_c0_v = v(z_outp)
let opz_outn_c0_v = v(z_outn)
let op2_outp_c0_v = v(f_outp)
let op2_outn_c0_v = v(f_outn)
print opz_outp_c0_v opz_outn_c0_v op2_outp_c0_v op2_outn_c0_v
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150 1000
set p_2b0 = $curplot
print all > lnm_p2_band_c0.txt
set fk = `$parts lnm_p2_band_c0.txt`
let fl = $fk
let ct = onoise_total
noise v(f_outp,f_outn) Vfi dec 50 0.5 150
setplot previous
set p_2s0 = $curplot
let nsp = length(onoise_spectrum)
wrdata lnm_p2_spec_c0.txt onoise_spectrum
noise v(z_q) Vzr dec 20 0.5 150 1000
set p_zb0 = $curplot
print all > lnm_pz_band_c0.txt
set fk = `$parts lnm_pz_band_c0.txt`
let fl = $fk
let ct = onoise_total
set fc = `$cdsp static lnm_p2_band_c0.txt lnm_pz_band_c0.txt $g`
let st0 = $fc
set fc = `$cdsp cds lnm_p2_band_c0.txt lnm_pz_band_c0.txt $g lnm_p2_spec_c0.txt $&dlt`
let sn0 = $fc
echo "noise plots: $p_nb $p_2b $p_2s $p_2w1 $p_2w2 $p_zb $p_zw1 $p_zw2 $p_2b0 $p_2s0 $p_zb0"
* an analysis that made no plot would leave the last one current: each name must be new
strcmp s0 $p_nb $p_ac
strcmp s1 $p_2b $p_nb
strcmp s2 $p_2w1 $p_2s
strcmp s3 $p_2w2 $p_2w1
strcmp s4 $p_zb $p_2w2
strcmp s5 $p_zw1 $p_zb
strcmp s6 $p_zw2 $p_zw1
strcmp s7 $p_2b0 $p_zw2
strcmp s8 $p_zb0 $p_2s0
if $s0 eq 0 or $s1 eq 0 or $s2 eq 0 or $s3 eq 0 or $s4 eq 0 or $s5 eq 0 or $s6 eq 0 or $s7 eq 0 or $s8 eq 0
  echo "ERROR: a noise analysis made no plot of its own"
  quit 1
end
* the spectra (setplot previous) must be spectra, not integrated plots of one point
let nsp32 = {$p_2s}.nsp
let nsp0 = {$p_2s0}.nsp
if nsp32 lt 100 or nsp0 lt 100
  echo "ERROR: a phase-2 in-band spectrum has too few points"
  quit 1
end
* the scripts print -1 when they cannot read a plot's file
let chk = {$p_nb}.fl - abs({$p_nb}.fl)
let chk = chk + {$p_2b}.fl - abs({$p_2b}.fl)
let chk = chk + {$p_2w1}.fl - abs({$p_2w1}.fl)
let chk = chk + {$p_2w2}.fl - abs({$p_2w2}.fl)
let chk = chk + {$p_zb}.fl - abs({$p_zb}.fl)
let chk = chk + {$p_zw1}.fl - abs({$p_zw1}.fl)
let chk = chk + {$p_zw2}.fl - abs({$p_zw2}.fl)
let chk = chk + {$p_2b0}.fl - abs({$p_2b0}.fl)
let chk = chk + {$p_zb0}.fl - abs({$p_zb0}.fl)
let chk = chk + {$p_zw2}.st32 - abs({$p_zw2}.st32)
let chk = chk + {$p_zw2}.sn32 - abs({$p_zw2}.sn32)
let chk = chk + {$p_zw2}.bn32 - abs({$p_zw2}.bn32)
let chk = chk + {$p_zw2}.tsww - abs({$p_zw2}.tsww)
let chk = chk + {$p_zw2}.tswb - abs({$p_zw2}.tswb)
let chk = chk + {$p_zw2}.zbpw - abs({$p_zw2}.zbpw)
let chk = chk + {$p_zw2}.zbpb - abs({$p_zw2}.zbpb)
let chk = chk + {$p_zw2}.zffw - abs({$p_zw2}.zffw)
let chk = chk + {$p_zw2}.zffb - abs({$p_zw2}.zffb)
let chk = chk + {$p_zb0}.st0 - abs({$p_zb0}.st0)
let chk = chk + {$p_zb0}.sn0 - abs({$p_zb0}.sn0)
if chk lt 0
  echo "ERROR: a noise plot's file could not be read"
  quit 1
end
* ---- the parts, input-referred ----
let g = {$p_ac}.gcl
let kt = 1.380649e-23*{$p_tran}.tk_m
let band = 149.5/25000
* phase 2 (output-referred plots, over gcl)
let fk2 = {$p_2b}.fl/g
let ct2 = {$p_2b}.ct/g
let th2 = sqrt(ct2^2 - fk2^2)
let thw21 = sqrt(({$p_2w1}.wb)^2 - ({$p_2w1}.fl)^2)/g
let thw22 = sqrt(({$p_2w2}.wb)^2 - ({$p_2w2}.fl)^2)/g
let fold2_1 = sqrt((thw21^2 - th2^2)*band)
let fold2 = sqrt((thw22^2 - th2^2)*band)
let ct2_0 = {$p_2b0}.ct/g
let ct2_nb = {$p_nb}.ct/g
* the zero phase (z_q is already input-referred)
let fkz = {$p_zb}.fl
let ctz = {$p_zb}.ct
let thz = sqrt(ctz^2 - fkz^2)
let thwz1 = sqrt(({$p_zw1}.wb)^2 - ({$p_zw1}.fl)^2)
let thwz2 = sqrt(({$p_zw2}.wb)^2 - ({$p_zw2}.fl)^2)
let foldz_1 = sqrt((thwz1^2 - thz^2)*band)
let foldz = sqrt((thwz2^2 - thz^2)*band)
let ctz_0 = {$p_zb0}.ct
let tsw = sqrt(({$p_zw2}.tsww^2 - {$p_zw2}.tswb^2)*band)
let zbp = sqrt(({$p_zw2}.zbpw^2 - {$p_zw2}.zbpb^2)*band)
let zff = sqrt(({$p_zw2}.zffw^2 - {$p_zw2}.zffb^2)*band)
* the continuous-time part left by the double sampling, the worse code
let cds32 = sqrt({$p_zw2}.st32^2 + {$p_zw2}.sn32^2)
let cds0 = sqrt({$p_zb0}.st0^2 + {$p_zb0}.sn0^2)
let cdsw = 0.5*(cds32 + cds0 + abs(cds32 - cds0))
* the next stage's sampler and, for the normal mode's check, the reset
let smp = sqrt(2*kt/{$p_cap}.cl_m*band)/g
let rst = sqrt(2*kt*{$p_cap}.csum_m/{$p_cap}.cs_m^2*band)
* the T switch by hand: kT C_ser at each summing node, C_ser = cf' in series with (csum' and cl in series)
let cret = ({$p_capz}.csumz_m - {$p_capz}.cfz_m)*{$p_cap}.cl_m/({$p_capz}.csumz_m - {$p_capz}.cfz_m + {$p_cap}.cl_m)
let cser = {$p_capz}.cfz_m*cret/({$p_capz}.cfz_m + cret)
let tswh = sqrt(2*kt*cser*band)/{$p_cap}.cs_m
let vn_flicker2_uvrms = fk2*1e6
let vn_thermal2_uvrms = th2*1e6
let vn_ct2_uvrms = ct2*1e6
let vn_ct2_c0_uvrms = ct2_0*1e6
let vn_ct2_nb_uvrms = ct2_nb*1e6
let vn_flickerz_uvrms = fkz*1e6
let vn_thermalz_uvrms = thz*1e6
let vn_ctz_uvrms = ctz*1e6
let vn_ctz_c0_uvrms = ctz_0*1e6
let vn_ct_static_uvrms = {$p_zw2}.st32*1e6
let vn_ct_sin_uvrms = {$p_zw2}.sn32*1e6
let vn_ct_bench_uvrms = {$p_zw2}.bn32*1e6
let vn_ct_cds_c32_uvrms = cds32*1e6
let vn_ct_cds_c0_uvrms = cds0*1e6
let vn_ct_cds_uvrms = cdsw*1e6
let vn_fold2_100m_uvrms = fold2_1*1e6
let vn_fold2_uvrms = fold2*1e6
let vn_foldz_100m_uvrms = foldz_1*1e6
let vn_foldz_uvrms = foldz*1e6
let vn_tsw_uvrms = tsw*1e6
let vn_tsw_hand_uvrms = tswh*1e6
let vn_zbp_uvrms = zbp*1e6
let vn_zff_uvrms = zff*1e6
let vn_sampler_uvrms = smp*1e6
let vn_normal_c32_uvrms = sqrt(ct2^2 + fold2_1^2 + rst^2 + smp^2)*1e6
let vn_lnm_uvrms = sqrt(cdsw^2 + fold2^2 + foldz^2 + smp^2)*1e6
print vn_ct2_nb_uvrms vn_flicker2_uvrms vn_thermal2_uvrms vn_ct2_uvrms vn_ct2_c0_uvrms vn_flickerz_uvrms vn_thermalz_uvrms vn_ctz_uvrms vn_ctz_c0_uvrms
print vn_ct_static_uvrms vn_ct_sin_uvrms vn_ct_bench_uvrms vn_ct_cds_c32_uvrms vn_ct_cds_c0_uvrms vn_ct_cds_uvrms
print vn_fold2_100m_uvrms vn_fold2_uvrms vn_foldz_100m_uvrms vn_foldz_uvrms vn_tsw_uvrms vn_tsw_hand_uvrms vn_zbp_uvrms vn_zff_uvrms
print vn_sampler_uvrms vn_normal_c32_uvrms vn_lnm_uvrms
.endc
.end
