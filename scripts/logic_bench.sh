#!/bin/bash
# Usage: scripts/logic_bench.sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
out=build/control
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/control_tb.vvp" rtl/control.sv rtl/control_tb.sv; then
  echo "logic_bench: compile failed" >&2
  exit 1
fi

if ! vvp -n "$out/control_tb.vvp" > "$out/control_tb.log" 2>&1; then
  cat "$out/control_tb.log" >&2
  echo "logic_bench: simulation failed" >&2
  exit 1
fi
grep '^FAIL' "$out/control_tb.log" >&2

# Exactly one line of each figure must come out of the run.
status=0
for figure in failures unknown_outputs; do
  line=$(grep -E "^$figure = [0-9]+$" "$out/control_tb.log")
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "logic_bench: no single '$figure' line in $out/control_tb.log" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status
