# The trim logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd):
# flow/run_flow.sh synthesises rtl/sar_trim.sv, places, builds the clock tree, routes and
# finishes it in $(BUILD)/flow/orfs, timed at the slow and fast corners with a 5% derate, and
# prints setup_slack_ns, hold_slack_ns and route_violations from the flow's reports.
# Included by the main Makefile; BUILD defaults to build.
BUILD     ?= build
NUM_CORES ?= 2

.PHONY: flow
flow:
	FLOW_WORK=$(CURDIR)/$(BUILD)/flow NUM_CORES=$(NUM_CORES) bash flow/run_flow.sh
