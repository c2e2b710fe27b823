* phaseZ.inc: the low-noise mode's zero phase (phi-Z, architecture "Modes") frozen for .noise, a
* bench-only network for the estimate before the mode is built (benches/noise_lnm_est.sp). It is
* not the mode's circuit (clkgen has no reset or zero phase, the array has no Cf' unit, no T switch
* is drawn): it is phase2.inc's frozen network, nodes z_* and instances named as phase2.inc's with
* xz for xf (so that the estimate matches each device of one network with its twin in the other),
* with the zero phase's connections:
* - the Cs bottom plates at vcm: phase-1d switches on, phase-2d switches off (inputs at vcm);
* - Cf's far plates at vcm through a kit switch each (the tgate cell, on), not on the outputs:
*   the array's fp/fn ports on z_fp/z_fn;
* - Cf' a side, one kit MIM unit of the gain-capacitor array (cap_mim_m3_1, W = L = 12.25 um as
*   xschem/gaincaps.sch and layout/gaincaps.tcl draw each unit: about 300 fF as a schematic
*   device; the extracted Cf, 0.321 pF at tt, carries the array's wiring as well), top plate (c0)
*   on the summing-node side as the array puts it, from sp to outn and from sn to outp, through
*   its T switch: two tgates in series (on) whose middle goes to vcm through a third (off);
* - the summing-node and output resets off, the CMFB's reset open, the comparator precharging
*   (its strobe is low outside the search) as in phase 2;
* - each output loaded by a 1 pF kit MIM equal to the next stage's sampler (phase2.inc's XfCL*),
*   so that the zero phase's loop has phase 2's bandwidth.
* Its own bias cell and trim DAC (the code from params fb5..fb0, as phase2.inc's). The deck sets
* the params below from measured capacitances before it reads the network.
Ibz vdd z_ibias 1u
Xzb z_ibias z_itn z_itp z_vcn z_vcp z_vbn z_idac vdd 0 bias
Vzb5 z_b5 0 {fb5}
Vzb4 z_b4 0 {fb4}
Vzb3 z_b3 0 {fb3}
Vzb2 z_b2 0 {fb2}
Vzb1 z_b1 0 {fb1}
Vzb0 z_b0 0 {fb0}
Xzdac z_b5 z_b4 z_b3 z_b2 z_b1 z_b0 0 z_idac z_trimp z_trimn vdd 0 trimdac
* inputs at vcm (noiseless), reaching the bottom plates only through the open phase-2d switches
Vzi z_ipsrc 0 DC {vcm}
Rzip z_ipsrc z_inp 10k noisy=0
Rzin z_ipsrc z_inn 10k noisy=0
Xzselp z_inp z_xp vdd 0 vdd 0 tgate
Xzseln z_inn z_xn vdd 0 vdd 0 tgate
Xzs2p z_xp z_bp 0 vdd vdd 0 tgate
Xzs2n z_xn z_bn 0 vdd vdd 0 tgate
Xzs1p z_bp vcm vdd 0 vdd 0 tgate
Xzs1n z_bn vcm vdd 0 vdd 0 tgate
Xzrsp z_sp vcm 0 vdd vdd 0 tgate
Xzrsn z_sn vcm 0 vdd vdd 0 tgate
Xzrop z_outp vcm 0 vdd vdd 0 tgate
Xzron z_outn vcm 0 vdd vdd 0 tgate
Xzcap z_bp z_sp z_fp z_bn z_sn z_fn 0 gaincaps
* Cf's far plates held at vcm (the zero phase's switches, the stage's switch cell)
Xzffp z_fp vcm vdd 0 vdd 0 tgate
Xzffn z_fn vcm vdd 0 vdd 0 tgate
* Cf' and its T switch, side p (sp to outn) and side n (sn to outp)
Xzt1p z_sp z_tmp vdd 0 vdd 0 tgate
Xzt2p z_tmp z_tcp vdd 0 vdd 0 tgate
Xzt3p z_tmp vcm 0 vdd vdd 0 tgate
XzCFp z_tcp z_outn sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1
Xzt1n z_sn z_tmn vdd 0 vdd 0 tgate
Xzt2n z_tmn z_tcn vdd 0 vdd 0 tgate
Xzt3n z_tmn vcm 0 vdd vdd 0 tgate
XzCFn z_tcn z_outp sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1
Xzv z_sp z_sn z_outp z_outn z_vcmfb z_itn z_itp z_vcn z_vcp z_trimp z_trimn vdd 0 vma
Xzcm z_outp z_outn z_vcmfb vcm z_vbn 0 vdd vdd 0 cmfb
Xzcmp z_outp z_outn 0 z_q z_qb vdd 0 comparator
* the zero phase's load, equal to the next stage's sampler
XzCLp z_outp vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
XzCLn z_outn vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
* bench-only DC paths (noiseless), phase2.inc's scheme with the zero phase's capacitances: each
* summing node is pulled through 10 MOhm towards the voltage that charge conservation gives it
*   (cs v(bp) + cf v(fp) + cf' (v(outn) - cm1d) + cp v(vcm)) / csum_z,
* csum_z the zero-phase summing node's whole capacitance (Cs, Cf, Cf' and the T switch, the rest
* cp), measured by the deck on this network at 10 kHz with the outputs shorted, cf' on a copy of the
* unit (m_cfq below); cm1d, the outputs' distance from vcm at the end of the reset, is the charge
* that Cf' keeps from the reset (Cf's far plate sits at vcm throughout, so Cf keeps none). Weights
* zero until measured (both summing nodes then sit at ground: nonsense, never a plausible figure).
* vcmfb: phase2.inc's charge-sharing relation with the same kcm and cm1d (the reset refreshes the
* CMFB's sense caps as phase 1 does). The T switch's middle and Cf''s plate reach the summing node
* through the closed switches, so they need no path of their own.
.param zws=0 zwf=0 zwo=0 zwp=0
Etzp z_tp 0 vol='{zws}*v(z_bp) + {zwf}*v(z_fp) + {zwo}*(v(z_outn) - {cm1d}) + {zwp}*v(vcm)'
Etzn z_tn 0 vol='{zws}*v(z_bn) + {zwf}*v(z_fn) + {zwo}*(v(z_outp) - {cm1d}) + {zwp}*v(vcm)'
Rdzp z_tp z_sp 10Meg noisy=0
Rdzn z_tn z_sn 10Meg noisy=0
Etzc z_tc 0 vol='v(z_vbn) + {kcm}*(0.5*(v(z_outp) + v(z_outn)) - v(vcm) - {cm1d})'
Rdzc z_tc z_vcmfb 30Meg noisy=0
* The sample that the zero phase leaves (bench only, noiseless): at the T switch's opening each
* summing node keeps the charge q = csum' v(s) - cs v(b) - cf v(f) (csum' = csum_z - cf', every
* capacitance that stays on the node), and phase 2's output then carries q/cf; referred to the input
* by gcl = cs/cf that is q/cs, differentially (q_p - q_n)/cs:
*   z_q = zqa (v(z_sp) - v(z_sn)) - (v(z_bp) - v(z_bn)) - zqf (v(z_fp) - v(z_fn)) + v(z_qr),
* zqa = csum'/cs and zqf = cf/cs set by the deck. Vzr (0 V, gain 1 to z_q) is the .noise analyses'
* reference source, so their input-referred figures equal their output figures.
.param zqa=0 zqf=0
Vzr z_qr 0 DC 0 AC 1
Ezq z_q 0 vol='{zqa}*(v(z_sp) - v(z_sn)) - (v(z_bp) - v(z_bn)) - {zqf}*(v(z_fp) - v(z_fn)) + v(z_qr)'
* Measuring (bench only; the deck runs it at 10 kHz): the summing node's whole capacitance, a
* differential AC current amjz into z_sp and z_sn with the outputs shorted by Rmshz (rmshz = 1 mOhm
* for that analysis alone); cf' on a copy of the unit, one plate driven, the other at ground.
.param rmshz=1e15 amjz=0
Rmshz z_outp z_outn {rmshz} noisy=0
Imjzp 0 z_sp AC {amjz}
Imjzn 0 z_sn AC {amjz} 180
Vmcfq m_cfq 0 {vcm} AC 1
XmCFq m_cfq 0 sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1
