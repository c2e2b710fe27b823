* trim bench: the whole circuit with its logic, inputs shorted by cal (review R1, R3, R10).
* The logic (d_cosim) searches the code; the comparator reads the stage at the end of each phase 2.
* Read from the next stage's samplers (stage.inc), hp - hn held 0.4 us after each phase 2 ends (R14).
* Figures (input-referred through the gain measured here, after the search):
*   vos_before_uv  the offset at code 32 with cal low, read before the search (DAC at mid-scale)
*   vos_after_uv   |offset| after the search, cal low, code held
*   code           the code the logic holds when done
*   residual_lsb   the output after trim in LSB of the DAC (one code step, from the search's own
*                  first two trials); within +-0.5 when the search ended at the nearest code
*   done           1 when the logic raised done
* Sequence: trim from reset (done near 220 us), then inputs 0 V, +25 mV, -25 mV, one period each.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risvma.spice
.param vd=0.025
.csparam vdc={vd}
.csparam vddc={vdd}
.include stage.inc
.include logic.inc
Vdd vdd 0 {vdd}
Vip ipsrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm+vd/2} 260.5u {vcm+vd/2} 260.51u {vcm-vd/2})
Vin insrc 0 PWL(0 {vcm} 240.5u {vcm} 240.51u {vcm-vd/2} 260.5u {vcm-vd/2} 260.51u {vcm+vd/2})
Vclk clksrc 0 PULSE({vdd} 0 10u 5n 5n 10u 20u)
.save v(hp) v(hn) v(cmp) v(cal) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(dones)
.control
set num_threads=1
echo "simulated: trim bench, whole circuit risvma with its logic sar_trim (d_cosim, Icarus), transistors; netlists as the configuration supplies them: extracted where it gives the cell a layout key, schematic otherwise (the run's cells.spice names each)"
setcs vvp = "$ROOT/build/rtl/sar_trim_v1.vvp"
set vvp_found = `ls $vvp 2>/dev/null | wc -l`
if $vvp_found = 0
  echo error: no logic build at $vvp (make rtl, with ROOT the project root)
  quit 1
end
setcs here = `pwd`
cd $ROOT/build/rtl
tran 20n 281u
cd $here
let vo = v(hp) - v(hn)
let vh = 0.5*vddc
let codev = 32*(v(b5) gt vh) + 16*(v(b4) gt vh) + 8*(v(b3) gt vh) + 4*(v(b2) gt vh) + 2*(v(b1) gt vh) + (v(b0) gt vh)
meas tran vo_before find vo at=100.4u
meas tran vo_t1 find vo at=120.4u
meas tran vo_t2 find vo at=140.4u
meas tran code_t2 find codev at=139.9u
meas tran vo_after find vo at=240.4u
meas tran vo_plus find vo at=260.4u
meas tran vo_minus find vo at=280.4u
meas tran code_end find codev at=279.9u
meas tran done_v find v(dones) at=279.9u
let gain = (vo_plus - vo_minus)/(2*vdc)
let lsb_out = (vo_t1 - vo_t2)/(code_t2 - 32)
let vos_before_uv = vo_before/gain*1e6
let vos_after_uv = abs(vo_after)/gain*1e6
let residual_lsb = vo_after/lsb_out
let lsb_uv = lsb_out/gain*1e6
let done = done_v gt vh
let code = code_end
print vos_before_uv vos_after_uv code residual_lsb lsb_uv gain done
.endc
.end
