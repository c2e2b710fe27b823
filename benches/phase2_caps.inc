* phase2_caps.inc: the capacitances that set the frozen phase-2 network's summing-node DC paths
* (phase2.inc says how), measured once at 10 kHz, and the weights cws, cwf, cwp set from them.
* Every bench that solves the frozen network (phase2.inc) includes this file after phase2.inc and
* before its own analyses: phase2_op.inc does so for ol, loop and noise; vos_op includes it
* directly (it runs no clocked transient). Until it runs, phase2.inc's weights are all zero, which
* pulls both summing nodes to ground: no bench can read the frozen network at weights not measured
* (the vos_op record at 82dc96d did, with the old default cws = 1: doc/failures.md 63).
* Prints cs_pf, cf_pf, cp_pf, csum_pf, cl_pf and ng_dc = csum/cf; the plot named by the variable
* p_cap keeps cs_m, cf_m, cp_m, csum_m, cl_m in farads. Adds i(vmsp) i(vmsq) i(vmcl) v(f_sp) v(f_sn)
* to the saved vectors; ends with reset, so the next analysis takes the weights.
.control
* the copies m_* and, with the outputs shorted, the frozen summing nodes. The summing node's
* capacitance depends on where it sits (the VMA's gates): during the measurement the DC paths hold
* both summing nodes at vcm (cwp = 1), where the stage holds them; with the weights all zero they
* sat at ground and cp read 0.571 against 0.741 pF at tt, the noise row 2.3% low (doc/failures.md 63)
alterparam cws = 0
alterparam cwf = 0
alterparam cwp = 1
alterparam rmsh = 1e-3
alterparam amj = 1
reset
save i(vmsp) i(vmsq) i(vmcl) v(f_sp) v(f_sn)
ac lin 1 10k 10k
set p_cap = $curplot
let wm = 2*pi*10e3
let cs_m = real(imag(i(vmsp))/(0.5*wm))
let cf_m = real(imag(i(vmsq))/(0.5*wm))
let cl_m = real(-imag(i(vmcl))/wm)
let csum_m = real(imag(2/(v(f_sp) - v(f_sn)))/wm)
let cp_m = csum_m - cs_m - cf_m
let cs_pf = cs_m*1e12
let cf_pf = cf_m*1e12
let cp_pf = cp_m*1e12
let csum_pf = csum_m*1e12
let cl_pf = cl_m*1e12
print cs_pf cf_pf cp_pf csum_pf cl_pf
if cs_m le 0 or cf_m le 0 or cp_m le 0 or cl_m le 0
  echo "ERROR: a measured capacitance is not positive (cs, cf, cp = csum - cs - cf, cl)"
  quit 1
end
let cws_m = cs_m/csum_m
let cwf_m = cf_m/csum_m
let cwp_m = cp_m/csum_m
let ng_dc = csum_m/cf_m
print ng_dc
alterparam cws = $&cws_m
alterparam cwf = $&cwf_m
alterparam cwp = $&cwp_m
alterparam rmsh = 1e15
alterparam amj = 0
reset
.endc
