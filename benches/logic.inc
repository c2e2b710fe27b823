* logic.inc: the trim logic rtl/sar_trim.sv (built with VOTES = 1 for these noiseless benches,
* build/rtl/sar_trim_v1.vvp) acting in the whole-circuit benches through ngspice's d_cosim running
* Icarus. It reads the stage's lclk and cmp through adc bridges (one threshold, vdd/2) and drives
* the code and cal source nodes of stage.inc, whose two kit-transistor inverters per bit give the
* stage real edges. Reset is pulsed after t = 0 (d_cosim sees no event at t = 0) and start rises at
* 3 us; the logic waits four lclk periods, asserts cal at the fifth edge and decides one bit a
* period: done at the eleventh lclk edge (about 220 us). The deck changes into $ROOT/build/rtl for
* the transient, since d_cosim opens the .vvp from ngspice's current folder.
Vrst rstsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.505u 0 2u 0 2.005u {vdd})
Vstart startsrc 0 PWL(0 0 3u 0 3.005u {vdd})
aadc [lclk rstsrc startsrc cmp] [d_clk d_rst_n d_start d_cmp] adc_half
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
alogic [d_clk d_rst_n d_start d_cmp] [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["sar_trim_v1.vvp"] delay=300p
adac [d_cal d_done d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [cals dones b5s b4s b3s b2s b1s b0s] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
