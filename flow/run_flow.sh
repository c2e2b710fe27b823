#!/usr/bin/env bash
# run_flow.sh: rtl/sar_trim.sv through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
# $FLOW_HOME, platform sky130hd) to a routed and finished database, timed at the slow and fast
# corners of flow/config.mk with the 5% derate of flow/constraint.sdc. Then it prints, from the
# flow's own reports:
#   setup_slack_ns = X      worst setup slack over both corners (finish stage, extracted RC)
#   hold_slack_ns = X       worst hold slack over both corners (finish stage, extracted RC)
#   route_violations = N    the detailed router's DRC count on the routed database
# and, before them, the worst setup and the worst hold path by name (start point, end point, path
# group, corner), from 6_finish.rpt's report_checks, checked against the slack figures.
# It exits non-zero, printing no figure, when the flow fails, when a report or one of its figures
# is missing or unreadable, when either corner or the derate is absent from the timed session, or
# when the router's count and its DRC report disagree.
#
# Every run starts from an empty work folder: $FLOW_WORK if set, else $SIGNOFF_DIR/flow under
# signoff, else build/flow. The flow's own output goes to flow.log there; only the two path lines
# and the figures reach stdout. NUM_CORES defaults to 2.
#
#   run_flow.sh              run the flow, then read its reports
#   run_flow.sh --read DIR   only read the reports of an earlier run whose WORK_HOME is DIR
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

read_only=
if [ $# -eq 2 ] && [ "$1" = --read ]; then
  read_only=$2
elif [ $# -ne 0 ]; then
  fail "usage: run_flow.sh [--read WORK_HOME]"
fi

command -v python3 >/dev/null || fail "missing tool: python3"
if [ -z "$read_only" ]; then
  if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "no OpenROAD-flow-scripts Makefile at \$FLOW_HOME (${FLOW_HOME:-unset})"
  fi
  [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is unset"
  for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
  done
fi

if [ -n "$read_only" ]; then
  orfs=$read_only
elif [ -n "${FLOW_WORK:-}" ]; then
  work=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
if [ -z "$read_only" ]; then
  orfs=$work/orfs            # the flow's WORK_HOME: results, logs, reports, objects
  rm -rf "$orfs"
  mkdir -p "$orfs" || fail "cannot make $orfs"
  log=$work/flow.log

  # yosys's abc can hang with a long TMPDIR when TERM is unset, as it is under a batch runner.
  export TMPDIR=/tmp
  export NUM_CORES=${NUM_CORES:-2}

  start=$SECONDS
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
      finish >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the flow failed after $((SECONDS - start)) s; see $log"
  fi
  echo "run_flow: flow finished in $((SECONDS - start)) s; log in $log" >&2
fi

# Read the figures; any gap fails.
python3 - "$orfs/logs/sky130hd/sar_trim/base" "$orfs/reports/sky130hd/sar_trim/base" \
  "$orfs/results/sky130hd/sar_trim/base" <<'EOF'
import json, math, re, sys
from pathlib import Path

logs, reports, results = map(Path, sys.argv[1:4])

def fail(why):
    sys.exit(f"run_flow: {why}")

def text(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")

def metric(path, key):
    try:
        data = json.loads(text(path))
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")
    if key not in data:
        fail(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path}: {key} is {value!r}, not a number")
    return value

for odb in ("5_route.odb", "6_final.odb"):
    if not (results / odb).is_file():
        fail(f"missing the routed database {results / odb}")

# The finish stage timed both corners on the extracted parasitics, with the derate.
final_log = text(logs / "6_report.log")
for corner in ("slow", "fast"):
    if not re.search(rf"^read_liberty -corner {corner} \S+", final_log, re.M):
        fail(f"the finish stage read no Liberty for corner {corner}")
if not re.search(r"^\[INFO RCX-0045\] Extract [1-9]\d* nets", final_log, re.M) \
        or "Falling back to global route-based estimates" in final_log:
    fail("the finish stage timed no extracted parasitics (no RCX-0045 in 6_report.log)")
if not (results / "6_final.spef").is_file():
    fail(f"missing {results / '6_final.spef'}")
finish_rpt = text(reports / "6_finish.rpt")
for corner in ("slow", "fast"):
    if f"Corner: {corner}" not in finish_rpt:
        fail(f"6_finish.rpt reports nothing at corner {corner}")
sdc = text(results / "6_final.sdc")
for edge, factor in (("early", 0.95), ("late", 1.05)):
    found = [float(v) for v in re.findall(rf"^set_timing_derate -{edge} ([0-9.]+)\s*$", sdc, re.M)]
    if not found or any(abs(f - factor) > 1e-9 for f in found):
        fail(f"6_final.sdc lacks set_timing_derate -{edge} {factor} (found {found})")

# OpenSTA's worst slack with no corner named is the worst over every defined corner.
setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
m = re.search(r"^worst slack max (-?[0-9]+\.[0-9]+)$", finish_rpt, re.M)
if not m:
    fail("6_finish.rpt has no readable 'worst slack max' line")
if abs(float(m[1]) - setup) > 0.006:
    fail(f"6_finish.rpt's worst setup slack {m[1]} disagrees with the metric {setup}")

# The detailed router's count after its last iteration, against its DRC report.
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
if violations != int(violations) or violations < 0:
    fail(f"the router's DRC count {violations} is not a count")
drc_rpt = text(reports / "5_route_drc.rpt")
listed = len(re.findall(r"^\s*violation type:", drc_rpt, re.M | re.I))
if listed != int(violations):
    fail(f"5_route_drc.rpt lists {listed} violations, the router counted {int(violations)}")

# The worst path of each check, named from the same report: OpenSTA's report_checks lists the
# worst path of every path group (clock, asynchronous) over both corners; the worst of them must
# be the one whose slack the metric gives, to the report's two decimals.
def section(title):
    m = re.search(rf"^finish {re.escape(title)}\s*\n-+\n(.*?)(?=^=====|\Z)", finish_rpt, re.M | re.S)
    if not m:
        fail(f"6_finish.rpt has no '{title}' section")
    return m[1]

def field(block, key):
    m = re.search(rf"^{key}: (.+?)\s*$", block, re.M)
    return m[1] if m else None

def worst_path(title, slack, what):
    paths = []
    for block in re.split(r"(?m)^(?=Startpoint: )", section(title))[1:]:
        m = re.search(r"^\s*(-?[0-9]+\.[0-9]+)\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        names = [field(block, key) for key in ("Startpoint", "Endpoint")]
        if not m or None in names:
            fail(f"6_finish.rpt: a path under '{title}' has no readable start, end or slack")
        paths.append((float(m[1]), names, field(block, "Path Group") or "?", field(block, "Corner") or "?"))
    if not paths:
        fail(f"6_finish.rpt lists no path under '{title}'")
    value, (start, end), group, corner = min(paths, key=lambda path: path[0])
    if abs(value - slack) > 0.006:
        fail(f"6_finish.rpt's worst {what} path slack {value} disagrees with the metric {slack}")
    print(f"worst {what} path: from {start} to {end}; path group {group}, corner {corner}, "
          f"slack {value:.2f} ns, the worst of the {len(paths)} listed in 6_finish.rpt")

worst_path("report_checks -path_delay max", setup, "setup")
worst_path("report_checks -path_delay min", hold, "hold")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(violations)}")
EOF
