* dacref bench: the trim DAC's unit current as the bias cell sets it from the 1 uA bench current.
* The bias cell feeds the DAC's idac pin; the DAC sits at code 0 with cal = 0 (every steered unit,
* the fixed unit and half unit A to trimn, half unit B to trimp), trimp and trimn held at 0.45 V (the
* VMA's current-amplifier inputs sit at 0.3 to 0.6 V). The DAC carries 65 units (63 steered, the
* fixed one, two halves): Iu = (I(trimn) + I(trimp)) / 65.
* Figures:
*   iu_na         the unit current
*   i_ref_na      the reference the bias cell sinks from idac (16 Iu by the DAC's mirror)
*   i_trimn_na, i_trimp_na   the two outputs at code 0
*   dac_idd_ua    the DAC's supply current with its reference (81 Iu: 65 to the outputs, 16 in the
*                 reference diode): the architecture's 0.7 uA line
*   idd_ua        bias cell and DAC from vdd together, the 1 uA bench current included
* Each figure is read from an operating point whose bit levels are checked; a failed one prints
* no figures and exits 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Ib vdd ib 1u
Xb ib itn itp vcn vcp vbn idb vdd 0 bias
Vm idac idb 0
X0 0 0 0 0 0 0 0 idac trimp trimn vdd 0 trimdac
Vtp trimp 0 0.45
Vtn trimn 0 0.45
* reads back the simulated temperature (no current flows in it)
Vtemp tsense 0 0
Rtemp tsense 0 1k

.control
set num_threads=1
let vs = vsup
op
let tc = @rtemp[temp]
echo "simulated: dacref bench, cells bias and trimdac (transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)), code 0, vdd = $&vs V, temp = $&tc C"
* the op must have solved this circuit: the supply and both output levels are read back
let good = (abs(v(vdd) - vs) lt 1m) * (abs(v(trimp) - 0.45) lt 1m) * (abs(v(trimn) - 0.45) lt 1m)
let good = good * (i(vtn) gt 0) * (i(vm) gt 0)
if good ne 1
  echo "ERROR: the operating point is not this circuit's, or a current has the wrong sign; no figures"
  quit 1
end
let i_trimn_na = i(vtn)/1n
let i_trimp_na = i(vtp)/1n
let i_ref_na = i(vm)/1n
let iu_na = (i(vtn) + i(vtp))/65/1n
let dac_idd_ua = (i(vtn) + i(vtp) + i(vm))/1u
let idd_ua = -i(vdd)/1u
echo "iu_na = $&iu_na"
echo "i_ref_na = $&i_ref_na"
echo "i_trimn_na = $&i_trimn_na"
echo "i_trimp_na = $&i_trimp_na"
echo "dac_idd_ua = $&dac_idd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
