#!/usr/bin/env bash
# Compile and run the spread testbench with Icarus. Usage: tb/run_tb.sh [build folder]
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${1:-$root/build/rtl}"
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_spread.vvp" \
  "$root"/rtl/triangle.sv "$root"/rtl/mash111.sv "$root"/rtl/spread.sv \
  "$root"/tb/tb_spread.sv

# vvp exits non-zero on $fatal. We also insist on the summary line, so a bench that
# stops early cannot pass.
status=0
vvp -n "$out/tb_spread.vvp" | tee "$out/tb_spread.log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "tb_spread: simulator exit status $status" >&2
  exit 1
fi
if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$out/tb_spread.log"; then
  echo "tb_spread: no clean summary line" >&2
  exit 1
fi
