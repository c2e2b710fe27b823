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
Btk tkel 0 V=temper+273.15
.csparam vddc={vdd}
.include stage.inc
.include phase2.inc
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmfb) v(xdut.vbn) v(f_outp) v(f_outn) v(f_sp) v(f_sn) v(f_vcmfb) v(f_ap) v(f_an) v(f_vcmfbv) i(Vfi) v(tkel) v(vcm)
.control
set num_threads=1
echo "simulated: noise bench, cells vma cmfb bias trimdac gaincaps tgate comparator (frozen phase 2, transistors, schematic netlists) and the clocked stage risvma"
tran 20n 60u
meas tran tk_m find v(tkel) at=1u
.endc
.include phase2_op.inc
.control
save all
ac dec 1 10 1k
let gcl_v = abs(v(f_outp) - v(f_outn))/2
let cs_f = abs(imag(i(Vfi)))/(2*pi*frequency)
let gcl = real(gcl_v[0])
let cs_pf = real(cs_f[2])*1e12
print gcl cs_pf
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
let vn_ct = onoise_total/ac1.gcl
noise v(f_outp,f_outn) Vfi dec 10 0.5 100Meg
let vn_wb = onoise_total/ac1.gcl
let vn_fold = vn_wb*sqrt(149.5/25000)
let vn_ktc = sqrt(4*1.380649e-23*tran1.tk_m/(ac1.cs_pf*1e-12)*149.5/25000)
alterparam fb4 = $&vddc
alterparam fb3 = $&vddc
alterparam fb2 = $&vddc
alterparam fb1 = $&vddc
alterparam fb0 = $&vddc
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
let vn_c63 = onoise_total/ac1.gcl
alterparam fb5 = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
reset
save all
noise v(f_outp,f_outn) Vfi dec 20 0.5 150
let vn_c0 = onoise_total/ac1.gcl
let ct32 = noise2.vn_ct
let ct63 = noise6.vn_c63
let m1 = 0.5*(ct32 + ct63 + abs(ct32 - ct63))
let ctw = 0.5*(m1 + vn_c0 + abs(m1 - vn_c0))
let vn_code32_uvrms = sqrt(ct32^2 + noise4.vn_fold^2 + noise4.vn_ktc^2)*1e6
let vn_code63_uvrms = sqrt(ct63^2 + noise4.vn_fold^2 + noise4.vn_ktc^2)*1e6
let vn_code0_uvrms = sqrt(vn_c0^2 + noise4.vn_fold^2 + noise4.vn_ktc^2)*1e6
let vn_ct_uvrms = ctw*1e6
let vn_fold_uvrms = noise4.vn_fold*1e6
let vn_ktc_uvrms = noise4.vn_ktc*1e6
let vn_uvrms = sqrt(ctw^2 + noise4.vn_fold^2 + noise4.vn_ktc^2)*1e6
print vn_code32_uvrms vn_code63_uvrms vn_code0_uvrms vn_ct_uvrms vn_fold_uvrms vn_ktc_uvrms vn_uvrms
.endc
.end
