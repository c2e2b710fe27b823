# flow: the trim logic through the stock OpenROAD flow

`rtl/sar_trim.sv` (top `sar_trim`, VOTES = 31) goes through OpenROAD-flow-scripts as installed in
`$FLOW_HOME`, platform sky130hd, unchanged: `flow/config.mk` is its design configuration and
`flow/constraint.sdc` its constraints. One script runs it and reads the flow's own reports:

    make flow                      # or: bash flow/run_flow.sh
    bash flow/run_flow.sh --read DIR   # only read the reports of an earlier run (WORK_HOME = DIR)

It prints

    setup_slack_ns = X       worst setup slack of the finish stage, over the slow and fast corners
    hold_slack_ns = X        worst hold slack of the finish stage, over the slow and fast corners
    route_violations = N     the detailed router's DRC count on the routed database

and exits non-zero, with no figure, if the flow fails or a report, a figure, a corner, the
extracted parasitics or the derate is missing. The command bench `benches/flow.sh` passes these
figures to the sign-off rows logic_setup_slack, logic_hold_slack and logic_route_violations.
Before the figures it prints two lines that name the worst setup and the worst hold path (start
point, end point, path group, corner, slack), read from the finish stage's `report_checks` in
6_finish.rpt; the worst path listed there must carry the metric's slack to the report's two
decimals, or the script fails.

## Settings

- Front end: yosys-slang (`SYNTH_HDL_FRONTEND = slang`), reading the SystemVerilog as it is.
- Corners: `CORNERS = slow fast`. The stage runs from 1.62 to 1.98 V and 0 to 70 C; the kit's
  nearest Liberty views are ss at 1.60 V, -40 C (the slower of the two ss 1.60 V views) and ff at
  1.95 V, -40 C (the faster register of the two ff 1.95 V views; the kit has no 1.98 V view).
  Synthesis maps with the typical library; every OpenROAD step from floorplan on times and
  repairs both corners, and the finish stage times them on the extracted parasitics.
- Clock: lclk on port `clk`, 50 kHz (20 us), 0.1 ns uncertainty; 0.5 ns edges until the clock
  tree is built, propagated after it.
- Ports: `start` and `rst_n` arrive within 20% of the period and the outputs must settle within
  80% of it; `cmp` changes at the comparator's strobe, at least 50 ns before lclk rises, so its
  setup budget is 50 ns. Every -min input delay is 0 (the input may change at the edge), which the
  flow repairs with hold buffers to a 50 ps margin.
- Derate: `set_timing_derate -early 0.95 -late 1.05` on cells and nets, both corners.
- Die: 100 x 100 um with an 80 x 80 um core.

## Run here

On this machine (two cores, `NUM_CORES=2`) the whole flow takes 90 to 110 s: 26 registers, 228
cells after repair (77 taps, 19 repair buffers), 28% of the core. The last run gave a worst setup
slack of 45.3 ns (slow corner, the `cmp` path, whose budget is 50 ns), a worst hold slack of
0.075 ns (fast corner, the removal check of `rst_n`) and no routing violation.

Not done here: KLayout DRC and LVS of the flow's GDS (the flow's `make lvs` fails as installed);
the flow's GDS, netlists and reports are build output and stay in `build/`.
