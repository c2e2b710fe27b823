# rtl/sar_trim.sv through OpenROAD-flow-scripts (sky130hd), timed at a slow and a fast corner.
# Run by flow/run_flow.sh:  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM        = sky130hd

# SystemVerilog through the yosys-slang front end; VOTES keeps its default of 31, as in the chip.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_trim.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Two timing corners in every OpenROAD step after synthesis; the stock flow repairs both.
# The stage runs from 1.62 to 1.98 V and 0 to 70 C; the kit's nearest Liberty views are:
#   slow: ss, 1.60 V, -40 C  (below the lowest supply; at 1.60 V cold is the slower temperature,
#         dfrtp_1 CLK->Q 0.59 ns against 0.57 ns at 100 C)
#   fast: ff, 1.95 V, -40 C  (the fastest register of the ff views: dfrtp_1 CLK->Q 0.18 ns against
#         0.19 ns at 100 C; the kit has no 1.98 V view)
# Synthesis maps with the platform's typical library (LIB_FILES).
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small die: 228 cells after repair (77 of them taps) fill 28% of an 80 um square core; the
# 27 um met4/met5 power straps cross it three times and the router has room.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.50

# Repair hold to 50 ps beyond zero at both corners, so that the routed parasitics, which the
# post-CTS estimate does not see, leave positive hold slack.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100
