#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_reset.sh  reset test with unknown inputs
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Build and run
iverilog -g2012 -I "$root/rtl" -s tb_reset -o "$work/tb_reset.vvp" \
  "$root/rtl/jiastride_ctrl.sv" "$root/tests/logic/tb_reset.sv"
vvp -n "$work/tb_reset.vvp" > "$work/log"

grep -E '^unknown output ' "$work/log" >&2 || true

result=$(grep -E '^RESULT ' "$work/log" || true)
if [[ -z "$result" ]]; then
  echo "tb_reset ended without a result line" >&2
  exit 1
fi

unknown=$(sed -E 's/.*unknown_outputs=([0-9]+).*/\1/' <<< "$result")
echo "unknown_outputs = $unknown"
