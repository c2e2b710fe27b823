#!/usr/bin/env bash
# run.sh: builds tests/model/tb_risvma_model.sv around model/risvma_model.sv with Icarus and runs
# it from the project root (outputs in build/model/). Passes only when:
#   - iverilog and vvp are found (a check that cannot run fails);
#   - the bench exits 0 and prints "model tests: 0 failures";
#   - a second run prints the same log, byte for byte (fixed seeds give the same sequences);
#   - the model stops on a DNL table that is missing, one entry short, or holds a word.
# Writes check 5's DNL table first: 64 values from the formula of dnl_case() in the bench.
set -u -o pipefail
cd "$(dirname "$0")/../.."
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
out=build/model
fail() { echo "model tests: $*"; exit 1; }

for tool in "$IVERILOG" "$VVP"; do
  command -v "$tool" > /dev/null 2>&1 || fail "missing tool: $tool (not run)"
done
mkdir -p "$out" || fail "cannot make $out (not run)"

awk 'BEGIN { for (k = 0; k < 64; k++) printf "%.6e\n", ((k * 37) % 64 - 31.5) * 1e-6 }' \
  > "$out/dnl_case.txt" || fail "cannot write $out/dnl_case.txt (not run)"

build() {   # build VVP [iverilog options]: the bench and the model
  local vvp_file=$1; shift
  "$IVERILOG" -g2012 -Wall -s tb_risvma_model "$@" -o "$vvp_file" \
    model/risvma_model.sv tests/model/tb_risvma_model.sv
}

build "$out/tb_risvma_model.vvp" || fail "build failed"

"$VVP" -n "$out/tb_risvma_model.vvp" > "$out/run1.log" 2>&1
rc=$?
cat "$out/run1.log"
[ "$rc" -eq 0 ] || fail "bench exited with $rc"
grep -qx "model tests: 0 failures" "$out/run1.log" || fail "no line \"model tests: 0 failures\""

"$VVP" -n "$out/tb_risvma_model.vvp" > "$out/run2.log" 2>&1
cmp -s "$out/run1.log" "$out/run2.log" \
  || fail "a second run printed another log (see $out/run2.log)"
echo "PASS second run: the same log"

# A DNL table that is missing or garbled must stop the model: 63 entries, 65 entries, a word.
head -n 63 "$out/dnl_case.txt" > "$out/dnl_short.txt"
{ cat "$out/dnl_case.txt"; echo "1.0e-6"; } > "$out/dnl_long.txt"
{ head -n 10 "$out/dnl_case.txt"; echo "1.0e-6x"; tail -n 53 "$out/dnl_case.txt"; } \
  > "$out/dnl_word.txt"
rm -f "$out/dnl_missing.txt"
for case in dnl_short dnl_long dnl_word dnl_missing; do
  rm -f "$out/$case.vvp"
  build "$out/$case.vvp" -Ptb_risvma_model.DNL_FILE="\"$out/$case.txt\"" \
    || fail "build with $case failed"
  "$VVP" -n "$out/$case.vvp" > "$out/$case.log" 2>&1
  rc=$?
  if [ "$rc" -ne 0 ] && grep -q "risvma_model: DNL file" "$out/$case.log"; then
    msg=$(grep -m1 'risvma_model: DNL file' "$out/$case.log" | sed 's/.*risvma_model: DNL/DNL/')
    echo "PASS DNL table $case: the model stopped ($msg)"
  else
    fail "DNL table $case: the model did not stop (exit $rc, see $out/$case.log)"
  fi
done
echo "model tests: passed"
