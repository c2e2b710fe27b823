# sar_trim timing: one clock, lclk at 50 kHz, with a 5% derate at every corner.
current_design sar_trim

set clk_period 20000.0   ;# ns: lclk, 50 kHz
set io_pct     0.2       ;# share of the period taken outside the block by start, rst_n and outputs

create_clock -name lclk -period $clk_period [get_ports clk]
# lclk comes from the clock generator's kit inverters: edges well under 1 ns.
set_clock_transition 0.5 [get_clocks lclk]
set_clock_uncertainty 0.1 [get_clocks lclk]

# start and rst_n: from the chip's control logic, inside the first 20% of the period.
set_input_delay -max [expr {$clk_period * $io_pct}] -clock lclk [get_ports {start rst_n}]
set_input_delay -min 0.0 -clock lclk [get_ports {start rst_n}]

# cmp: the comparator's SR latch changes at the strobe, which comes at least 50 ns before lclk's
# rising edge; -min 0 takes the latch as able to change right at the edge (pessimistic for hold).
set cmp_before_edge 50.0
set_input_delay -max [expr {$clk_period - $cmp_before_edge}] -clock lclk [get_ports cmp]
set_input_delay -min 0.0 -clock lclk [get_ports cmp]

# cal and code drive the trim DAC's switches and done the chip's control logic; they must be
# settled within 80% of the period.
set_output_delay -max [expr {$clk_period * $io_pct}] -clock lclk [all_outputs]
set_output_delay -min 0.0 -clock lclk [all_outputs]

# Drivers and loads: a kit inverter drives each input; each output drives a few switch gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# 5% on-chip variation at both corners, on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
