* cmfb_sense bench: the common mode that the switched-capacitor CMFB senses, on its own.
* Phase 1 (clk high, 0 to 10 us): outp and outn sit at vcm while ph1/ph1b tie vcmfb to vbn.
* Phase 2 (from 10 us): ph1 opens the switch; from 10.5 to 11.5 us the outputs ramp by a purely
* differential 0.5 V (+-0.25 V each) plus a common-mode step dcm; read at 19.9 us, just before
* the next phase 1. Three copies of the cell, each with its own drive and loads:
*   A: dcm = 0 (differential only), B: dcm = +20 mV, C: dcm = -20 mV.
* Figures (mV at vcmfb): cm_err_mv, the worst error of B and C against vbn + k*dcm, with the
* cell's charge-sharing factor k = 2 Cc/(2 Cc + C_g) = 0.86 (xschem/cmfb.sch); ped_mv, A's
* step at the switch opening (charge injection, clock feedthrough); dleak_mv, A's drift from the
* opening to the end (differential to vcmfb); reset_err_mv, vcmfb - vbn at the end of phase 1;
* k_cm, the measured division (B - C)/(2 dcm).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/cmfb.spice

.param dcm = 0.02
.param kdes = 0.86
.csparam vsup = {vdd}
.csparam vcmv = {vcm}
.csparam dcmv = {dcm}
.csparam kdesv = {kdes}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcmsrc 0 {vcm}

* kit inverters (the stage's inv sizes): clk -> ph1b -> ph1, real edges; each phase line carries
* 200 fF as the switch gates of the whole stage load it in operation (clkgen bench's load)
.subckt kinv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
Vclk clks 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
Rclk clks clk 100
Xi1 clk ph1b vdd vss kinv
Xi2 ph1b ph1 vdd vss kinv
Cph1 ph1 0 200f
Cph1b ph1b 0 200f

* vbn as the bias cell makes it: a kit nfet diode W=2 L=4 fed 0.25 uA (xschem/bias.sch, MV)
.subckt vbnref vbn vdd vss
Ib vdd vbn 0.25u
XMV vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
* vcmfb's load in operation: the VMA's stealer MCS (W=1.5 L=4), its drain on the mirror node
* tcm, which the VMA biases with 0.5 uA into the diode MCD (W=0.5 L=4) (xschem/vma.sch)
.subckt stealer vcmfb vdd vss
Itcm vdd tcm 0.5u
XMCS tcm vcmfb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCD tcm tcm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
* each output: a source through 10 kOhm (the reset switch's Ron at ss) into the next stage's
* 1 pF kit MIM sampler
.subckt outdrv src o vcm
R1 src o 10k
XCL o vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
.ends

* copy A: differential only
Vpa spa 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm+0.25})
Vna sna 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm-0.25})
Xda spa opa vcmsrc outdrv
Xdna sna ona vcmsrc outdrv
Xra vbna vdd vss vbnref
Xsa vfa vdd vss stealer
Xa opa ona vfa vcmsrc vbna ph1 ph1b vdd vss cmfb
* copy B: differential plus dcm
Vpb spb 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm+0.25+dcm})
Vnb snb 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm-0.25+dcm})
Xdb spb opb vcmsrc outdrv
Xdnb snb onb vcmsrc outdrv
Xrb vbnb vdd vss vbnref
Xsb vfb vdd vss stealer
Xb opb onb vfb vcmsrc vbnb ph1 ph1b vdd vss cmfb
* copy C: differential minus dcm
Vpc spc 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm+0.25-dcm})
Vnc snc 0 PWL(0 {vcm} 10.5u {vcm} 11.5u {vcm-0.25-dcm})
Xdc spc opc vcmsrc outdrv
Xdnc snc onc vcmsrc outdrv
Xrc vbnc vdd vss vbnref
Xsc vfc vdd vss stealer
Xc opc onc vfc vcmsrc vbnc ph1 ph1b vdd vss cmfb

* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k

.save v(vfa) v(vfb) v(vfc) v(vbna) v(vbnb) v(vbnc) v(opa) v(ona) v(ph1) v(ph1b)
.control
set num_threads=1
tran 5n 20u
let tc = @rtemp[temp]
echo "simulated: cmfb_sense bench, cell cmfb (three copies, kit inverters, MCS stealer loads; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), vdd = $&vsup V, vcm = $&vcmv V, temp = $&tc C, dcm = +-$&dcmv V"
* A: level just before the opening, after it (before the outputs move), and at the end
meas tran va0 find v(vfa) at=9.9u
meas tran va1 find v(vfa) at=10.4u
meas tran vba1 find v(vbna) at=10.4u
meas tran va2 find v(vfa) at=19.9u
meas tran vbb find v(vbnb) at=19.9u
meas tran vb2 find v(vfb) at=19.9u
meas tran vbc find v(vbnc) at=19.9u
meas tran vc2 find v(vfc) at=19.9u
meas tran opa2 find v(opa) at=19.9u
meas tran ona2 find v(ona) at=19.9u
let vbn_v = vba1
let reset_err_mv = (va0 - vba1)*1000
let ped_mv = (va1 - vba1)*1000
let dleak_mv = (va2 - va1)*1000
let eb = (vb2 - vbb - kdesv*dcmv)*1000
let ec = (vc2 - vbc + kdesv*dcmv)*1000
let cm_err_mv = abs(eb)
if abs(ec) > cm_err_mv
  let cm_err_mv = abs(ec)
end
let k_cm = (vb2 - vc2)/(2*dcmv)
let vdiff_v = opa2 - ona2
print vbn_v reset_err_mv ped_mv dleak_mv k_cm vdiff_v cm_err_mv
.endc
.end
