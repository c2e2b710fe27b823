* vma_gain bench: the VMA's own open-loop gain, with its amplify-phase load, at DC and over
* frequency (the drawn cell alone; signoff swaps in its extracted netlist).
* Bias as in operation: the bias cell fed a 1 uA bench current makes the tail, cascode and CMFB
* reference voltages; the trim DAC, fed by the bias cell's reference, sits at code 32 with cal low,
* so its currents into trimp and trimn are those of the trimmed stage's mid code. The output common
* mode is held by a DC stand-in of the switched-capacitor CMFB (as benches/classab.sp): vcmfb =
* vbn + kcm (output CM - vcm), kcm = 0.86 the cell's charge-sharing factor (benches/blocks/
* cmfb_sense.sp). Each output carries 1.3 pF: the next stage's 1 pF sampler plus the feedback
* network's share (Cf in series with Cs and the summing node, about 0.3 pF).
* The differential input is the AC source plus a feedback path whose pole sits at 1e-10 Hz: at DC
* it nulls the output difference (the VMA's own offset is absorbed, as the stage's loop does), at
* 1 Hz and above it is open. The gain is read as (outp - outn)/(inp - inn) at the pins.
* Figures: dc_gain_db (at 1 Hz), gbw_mhz (unity-gain frequency with the load), pm_ol_deg (phase of
* the open-loop gain at that frequency, plus 180: a check of the poles, not the stage's margin),
* and the operating point: out_cm_v, vos_mv (the input difference that nulls the outputs), idd_ua.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/vma.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/trimdac.spice
.param kcm = 0.86
.csparam vsup = {vdd}
.csparam vcmv = {vcm}

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 1u
Xb ibias itn itp vcn vcp vbn idac vdd 0 bias
* code 32, cal low
Vb5 b5 0 {vdd}
Vlo blo 0 0
Xdac b5 blo blo blo blo blo blo idac trimp trimn vdd 0 trimdac

* differential input: AC source vd, and the DC null path (fb: half the output difference, low-passed)
Vd vd 0 dc 0 ac 1
Efbx fbx 0 vol='0.5*(v(outp) - v(outn))'
Rfb fbx fb 1G
Cfb fb 0 1
Eip inp 0 vol='v(vcm) + 0.5*v(vd) - v(fb)'
Ein inn 0 vol='v(vcm) - 0.5*v(vd) + v(fb)'

* CMFB stand-in and the loads
Ecm vcmfb 0 vol='v(vbn) + {kcm}*(0.5*(v(outp) + v(outn)) - v(vcm))'
Clp outp 0 1.3p
Cln outn 0 1.3p

* the VMA on its own supply pin, so that its current is read apart from the bias cell's and the DAC's
Xv inp inn outp outn vcmfb itn itp vcn vcp trimp trimn vdda 0 vma

* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k

.control
set num_threads=1
op
let tc = @rtemp[temp]
echo "simulated: vma_gain bench, cell vma with bias and trimdac (code 32, cal low; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), CMFB DC stand-in, 1.3 pF a side, vdd = $&vsup V, vcm = $&vcmv V, temp = $&tc C"
let out_cm_v = 0.5*(v(outp) + v(outn))
let vos_mv = 1000*(v(inp) - v(inn))
let idd_ua = -1e6*i(Vdda)
let vcmfb_v = v(vcmfb)
let vtrimp_v = v(trimp)
let vgb1_v = v(xv.gb1)
print out_cm_v vos_mv idd_ua vcmfb_v vtrimp_v vgb1_v
ac dec 40 0.1 1G
let a = (v(outp) - v(outn))/(v(inp) - v(inn))
let adb = db(a)
let aph = 180*cph(a)/pi
meas ac dc_gain_db find adb at=1
meas ac ugf when adb=0
meas ac ph_ugf find aph when adb=0
let gbw_mhz = ugf/1e6
let pm_ol_deg = 180 + ph_ugf
print dc_gain_db gbw_mhz pm_ol_deg
.endc
.end
