* func bench: the whole circuit does its job. The logic (d_cosim) trims with the inputs shorted,
* then the stage amplifies a +-25 mV staircase (-25, -12.5, 0, +12.5, +25 mV, one clock period each,
* read at the end of each phase 2).
* Figures: gain_vv (least-squares slope of outp - outn against inp - inn, the sign included),
* vos_uv (the staircase's input-referred offset after trim: intercept / slope), code, done.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.025
.csparam vdc={vd}
.csparam vddc={vdd}
.include stage.inc
.include logic.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm-vd/2} 260.5u {vcm-vd/2} 260.51u {vcm-vd/4}
+ 280.5u {vcm-vd/4} 280.51u {vcm} 300.5u {vcm} 300.51u {vcm+vd/4} 320.5u {vcm+vd/4} 320.51u {vcm+vd/2})
Vin insrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm+vd/2} 260.5u {vcm+vd/2} 260.51u {vcm+vd/4}
+ 280.5u {vcm+vd/4} 280.51u {vcm} 300.5u {vcm} 300.51u {vcm-vd/4} 320.5u {vcm-vd/4} 320.51u {vcm-vd/2})
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
.save v(outp) v(outn) v(cal) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(dones)
.control
set num_threads=1
echo "simulated: func bench, whole circuit risvma with its logic sar_trim (d_cosim, Icarus), transistors, schematic netlists"
setcs vvp = "$ROOT/build/rtl/sar_trim_v1.vvp"
set vvp_found = `ls $vvp 2>/dev/null | wc -l`
if $vvp_found = 0
  echo error: no logic build at $vvp (make rtl, with ROOT the project root)
  quit 1
end
setcs here = `pwd`
cd $ROOT/build/rtl
tran 20n 340u
cd $here
let vo = v(outp) - v(outn)
let vh = 0.5*vddc
let codev = 32*(v(b5) gt vh) + 16*(v(b4) gt vh) + 8*(v(b3) gt vh) + 4*(v(b2) gt vh) + 2*(v(b1) gt vh) + (v(b0) gt vh)
meas tran y1 find vo at=259.9u
meas tran y2 find vo at=279.9u
meas tran y3 find vo at=299.9u
meas tran y4 find vo at=319.9u
meas tran y5 find vo at=339.9u
meas tran code_end find codev at=339.9u
meas tran done_v find v(dones) at=339.9u
* inputs -1, -1/2, 0, +1/2, +1 times vd: slope = sum(x y) / sum(x^2), x in volts
let sxy = vdc*(y5 - y1) + 0.5*vdc*(y4 - y2)
let sxx = 2.5*vdc*vdc
let gain_vv = sxy/sxx
let ymean = (y1 + y2 + y3 + y4 + y5)/5
let vos_uv = ymean/gain_vv*1e6
let code = code_end
let done = done_v gt vh
print gain_vv vos_uv code done
.endc
.end
