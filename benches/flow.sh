#!/usr/bin/env bash
# Command bench "flow": rtl/sar_trim.sv through the kit's stock OpenROAD flow (flow/run_flow.sh),
# routed and finished, timed at the slow and fast Liberty corners with a 5% derate.
# Prints setup_slack_ns, hold_slack_ns (worst over both corners) and route_violations, passed
# through from the flow's reports, after two lines naming the worst setup and hold paths (start
# and end points, from 6_finish.rpt); fails when the flow or any of its reports fails.
set -u -o pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
exec bash "$root/flow/run_flow.sh"
