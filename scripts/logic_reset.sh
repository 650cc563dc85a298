#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d) || exit 1
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/logic_reset.vvp" "$root/tests/logic/reset_tb.sv" "$root"/rtl/*.sv \
  >"$work/logic_reset.log" 2>&1 || { cat "$work/logic_reset.log"; echo "logic_reset: iverilog failed"; exit 1; }
vvp -n "$work/logic_reset.vvp" >"$work/logic_reset.out" 2>&1 || { cat "$work/logic_reset.out"; echo "logic_reset: vvp failed"; exit 1; }

line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/logic_reset.out")
if [ -z "$line" ]; then
  cat "$work/logic_reset.out"
  echo "logic_reset: no result line"
  exit 1
fi
echo "$line"
