* classab bench: the VMA's class-AB current boost at DC (Variable-Mirror Amplifier, Section III-A).
* The VMA with its bias cell; outputs held at vcm by bench sources (their currents are the output
* currents), vcmfb at vbn as in the reset phase, trim DAC inputs idle (no current). The differential
* input is swept from -0.8 V to +0.8 V and back (inputs around vcm).
* Figures: peak_ratio = peak output current in the weaker direction (the smaller of the largest
* sourced and the largest sunk current, which bounds slewing) / quiescent output-branch current (the
* current of the NMOS output device at zero input), efficiency = peak output current / VMA supply current at zero
* input, hysteresis_mv = the widest gap between the up and down sweeps' input at equal output
* current (a latch of the cross-coupled B pair shows here, review R5 and R11).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vcm=0.9
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ib vdd ibias 1u
Xb ibias itn itp vcn vcp vbn idac vdd 0 bias
* the DAC reference sink is loaded by a bench diode-level source (no DAC in this bench)
Vdac idac 0 {vdd-0.6}
Vd vd 0 0
Eip inp 0 vol='{vcm} + v(vd)/2'
Ein inn 0 vol='{vcm} - v(vd)/2'
Vop outp 0 {vcm}
Von outn 0 {vcm}
Xv inp inn outp outn vbn itn itp vcn vcp trimp trimn vdda 0 vma
.control
set num_threads=1
echo "simulated: classab bench, cells vma and bias (transistors, schematic netlists), outputs held at vcm"
save all @m.xv.xmo1.msky130_fd_pr__nfet_01v8[id]
dc Vd -0.8 0.8 0.002
let iq = abs(@m.xv.xmo1.msky130_fd_pr__nfet_01v8[id])
let iout_up = -i(Vop)
let iv_up = -i(Vdda)
let vd_up = v(vd)
meas dc iq0 find iq at=0
meas dc ivma0 find iv_up at=0
let ipk_src = maximum(iout_up)
let ipk_snk = maximum(-iout_up)
dc Vd 0.8 -0.8 -0.002
let iout_dn = -i(Vop)
let vd_dn = v(vd)
let ipk_src = maximum(iout_dn)
let ipk_snk = maximum(-iout_dn)
* hysteresis: the input at which the output current crosses zero, up and down
meas dc x_dn when iout_dn=0
setplot dc1
meas dc x_up when iout_up=0
let hysteresis_mv = abs(x_up - dc2.x_dn)*1000
let src = 0.5*(ipk_src + dc2.ipk_src + abs(ipk_src - dc2.ipk_src))
let snk = 0.5*(ipk_snk + dc2.ipk_snk + abs(ipk_snk - dc2.ipk_snk))
let peak = 0.5*(src + snk - abs(src - snk))
let isource_ua = src*1e6
let isink_ua = snk*1e6
let peak_ratio = peak/iq0
let efficiency = peak/ivma0
let iq_ua = iq0*1e6
let ipeak_ua = peak*1e6
print peak_ratio efficiency hysteresis_mv iq_ua ipeak_ua isource_ua isink_ua
.endc
.end
