#!/usr/bin/env bash
# run_bench.sh VVP NAME: runs one compiled Icarus bench and passes only when vvp exits 0 and the
# bench printed "NAME = 0". A bench that is missing, crashes, or never prints the line fails.
# The bench's output is shown and kept beside it (VVP with .log for .vvp).
set -u -o pipefail
if [ $# -ne 2 ]; then
  echo "usage: run_bench.sh VVP NAME" >&2
  exit 2
fi
vvp_file=$1
name=$2
log=${vvp_file%.vvp}.log
if [ ! -f "$vvp_file" ]; then
  echo "$name: no bench at $vvp_file (not run)"
  exit 1
fi
"${VVP:-vvp}" -n "$vvp_file" 2>&1 | tee "$log"
rc=${PIPESTATUS[0]}
value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
if [ "$rc" -ne 0 ]; then
  echo "$name: $vvp_file exited with $rc"
  exit 1
fi
if [ -z "$value" ]; then
  echo "$name: $vvp_file printed no \"$name = N\" line"
  exit 1
fi
if [ "$value" -ne 0 ]; then
  echo "$name: $value"
  exit 1
fi
