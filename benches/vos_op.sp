* vos_op bench: the input-referred offset of the stage at its amplify-phase operating point, from
* two DC solutions of the frozen phase-2 network (phase2.inc: bias, DAC at code 32, switches, gain
* caps, VMA, CMFB, comparator and samplers), without the clocked transient. Cheap enough for a few
* hundred mismatch samples (review R18: sigma of the offset before trim from 200 seeds).
* Figures: vos_op_uv (differential output at zero input over the signal gain, input-referred, as
* the trim bench's vos_before_uv), gain_op (that signal gain, from a 10 mV input).
* The frozen network's CM charge factors take their defaults (kcm 0.78, cm1d 0): the offset is
* differential, and ol/loop/noise hold the operating point itself against the clocked one. Its
* summing-node DC paths take the weights that phase2_caps.inc measures (cs, cf and csum), as
* theirs do; the bench also prints those capacitances and ng_dc.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vdf=0 acd=0 acc=0 aci=0 kcm=0.78 cm1d=0
.include stage.inc
.include phase2.inc
.control
set num_threads=1
.endc
* the summing nodes' DC paths from the measured capacitances (before the bench's own analyses)
.include phase2_caps.inc
.control
save v(f_outp) v(f_outn)
echo "simulated: vos_op bench, cells vma cmfb bias trimdac gaincaps tgate comparator (frozen phase 2, DC, transistors); netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
op
let vo0 = v(f_outp) - v(f_outn)
alterparam vdf = 0.01
reset
op
let vo1 = v(f_outp) - v(f_outn)
let gain_op = (vo1 - op1.vo0)/0.01
let vos_op_uv = op1.vo0/gain_op*1e6
print vos_op_uv gain_op
.endc
.end
