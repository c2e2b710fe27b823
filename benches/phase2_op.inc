* phase2_op.inc: the operating-point step shared by the ol, loop and noise benches (review R9).
* Include it after the bench's own .control block that runs the clocked stage (tran 20n 60u; the
* stage is driven by phase2.inc at code 32, inputs at vcm); its .control block runs next, in file
* order. It reads the clocked stage at the end of phase 2 (59.9 us) and of phase 1 (49.9 us), sets
* the frozen network's kcm and cm1d (phase2.inc) from them, measures the capacitances that set the
* summing nodes' DC paths (phase2_caps.inc: cs, cf, csum at 10 kHz) and sets their weights,
* re-solves the frozen network's operating point and prints op_err_mv, the worst distance of outp,
* outn, sp, sn and vcmfb from the clocked values, with op_outp_v and op_vcmfb_v. It also prints
* cs_pf, cf_pf, cp_pf, csum_pf, cl_pf (the next stage's sampler) and ng_dc = csum/cf, the noise gain
* that the frozen network now has at every frequency below its loop's crossover; they stay in the
* plot named by the variable p_cap (cs_m, cf_m, cp_m, csum_m, cl_m in farads). The bench's .save must name v(outp) v(outn) v(xdut.sp)
* v(xdut.sn) v(xdut.vcmfb) v(vcm) and the frozen nodes.
.control
meas tran c_outp find v(outp) at=59.9u
meas tran c_outn find v(outn) at=59.9u
meas tran c_sp find v(xdut.sp) at=59.9u
meas tran c_sn find v(xdut.sn) at=59.9u
meas tran c_vcmfb find v(xdut.vcmfb) at=59.9u
meas tran p1_outp find v(outp) at=49.9u
meas tran p1_vcmfb find v(xdut.vcmfb) at=49.9u
meas tran p1_outn find v(outn) at=49.9u
meas tran p1_vcm find v(vcm) at=49.9u
* the CMFB's charge-sharing factor, from the clocked stage's own phase-1 to phase-2 step
let kcm_meas = (c_vcmfb - p1_vcmfb)/(0.5*(c_outp + c_outn - p1_outp - p1_outn))
print kcm_meas
alterparam kcm = $&kcm_meas
let cm1d_meas = 0.5*(p1_outp + p1_outn) - p1_vcm
print cm1d_meas
alterparam cm1d = $&cm1d_meas
.endc
.include phase2_caps.inc
.control
reset
op
let e1 = abs(v(f_outp) - tran1.c_outp)
let e2 = abs(v(f_outn) - tran1.c_outn)
let e3 = abs(v(f_sp) - tran1.c_sp)
let e4 = abs(v(f_sn) - tran1.c_sn)
let e5 = abs(v(f_vcmfb) - tran1.c_vcmfb)
let m12 = 0.5*(e1 + e2 + abs(e1 - e2))
let m34 = 0.5*(e3 + e4 + abs(e3 - e4))
let m1234 = 0.5*(m12 + m34 + abs(m12 - m34))
let op_err_mv = 1000*0.5*(m1234 + e5 + abs(m1234 - e5))
let op_outp_v = v(f_outp)
let op_vcmfb_v = v(f_vcmfb)
print op_err_mv op_outp_v op_vcmfb_v
.endc
