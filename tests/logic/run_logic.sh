#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_logic.sh  logic testbench around the loop model
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Build and run
iverilog -g2012 -I "$root/rtl" -s tb_logic -o "$work/tb_logic.vvp" \
  "$root/rtl/jiastride_ctrl.sv" "$root/tests/logic/jiastride_ctrl_ref.sv" \
  "$root/tests/logic/tb_logic.sv"
vvp -n "$work/tb_logic.vvp" > "$work/log"

# The case lines go to stderr so that stdout holds only the figures.
grep -E '^(PASS|FAIL|MISS) ' "$work/log" >&2 || true

result=$(grep -E '^RESULT ' "$work/log" || true)
if [[ -z "$result" ]]; then
  echo "tb_logic ended without a result line" >&2
  exit 1
fi

cases=$(sed -E 's/.*cases=([0-9]+).*/\1/' <<< "$result")
failures=$(sed -E 's/.*failures=([0-9]+).*/\1/' <<< "$result")
listed=$(sed -E 's/.*listed_misses=([0-9]+).*/\1/' <<< "$result")
echo "failures = $failures"
echo "cases = $cases"
echo "listed_misses = $listed"
