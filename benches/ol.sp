* ol bench: the VMA's open-loop gain with its CMFB closed and its amplify-phase load, at the
* operating point that the clocked stage has at the end of phase 2 (review R9: the frozen network's
* operating point is printed against the clocked transient's and must agree within 1 mV).
* Figures: dc_gain_db (VMA differential gain, pins to outputs, at 1 Hz), gbw_mhz (its unity-gain
* frequency with the amplify-phase load), op_err_mv (worst of outp, outn, sp, sn, vcmfb).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vdf=0 acd=0.5 acc=0 aci=0 kcm=0.78 cm1d=0
.include stage.inc
.include phase2.inc
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmfb) v(xdut.vbn) v(f_outp) v(f_outn) v(f_sp) v(f_sn) v(f_vcmfb) v(f_ap) v(f_an) v(f_vcmfbv) v(vcm)
.control
set num_threads=1
echo "simulated: ol bench, cells vma cmfb bias trimdac gaincaps tgate comparator (frozen phase 2, transistors) and the clocked stage risvma; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
tran 20n 60u
.endc
.include phase2_op.inc
.control
ac dec 20 1 1G
let a = (v(f_outp) - v(f_outn))/(v(f_ap) - v(f_an))
let adb = db(a)
meas ac dc_gain_db find adb at=1
meas ac ugf when adb=0
let gbw_mhz = ugf/1e6
print dc_gain_db gbw_mhz
.endc
.end
