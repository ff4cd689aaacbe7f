#!/usr/bin/env bash
# Compile the spread logic for ngspice d_cosim.
# Usage: model/cosim/build.sh [output folder] [icarus|verilator|both]
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${1:-$root/build/cosim}"
route="${2:-icarus}"
sources=("$root/model/cosim/spread_cosim.sv" "$root/rtl/triangle.sv" "$root/rtl/mash111.sv"
         "$root/rtl/spread.sv")

fail() {
  echo "build.sh: $*" >&2
  exit 1
}

case "$route" in
  icarus | verilator | both) ;;
  *) fail "unknown route '$route' (icarus, verilator or both)" ;;
esac
mkdir -p "$out"
out="$(cd "$out" && pwd)"

# Icarus image for simulation="ivlng"
# The wrapper goes first so its timescale also covers the RTL files.
if [ "$route" != verilator ]; then
  command -v iverilog >/dev/null || fail "iverilog not found"
  [ -e /usr/local/lib/ngspice/ivlng.so ] && [ -e /usr/local/lib/ngspice/ivlng.vpi ] ||
    fail "ngspice has no Icarus shim (ivlng.so, ivlng.vpi)"
  rm -f "$out/spread_cosim.vvp"
  iverilog -g2012 -Wall -Wno-timescale -s spread_cosim -o "$out/spread_cosim.vvp" "${sources[@]}"
  [ -s "$out/spread_cosim.vvp" ] || fail "iverilog wrote no $out/spread_cosim.vvp"
  echo "built $out/spread_cosim.vvp"
fi

# Verilator library for simulation="<folder>/spread_cosim.so"
# vlnggen names its library after the first .v file, and we give it none, so it
# writes ".so", which we rename. It also returns 0 on failure, so we check the file.
if [ "$route" != icarus ]; then
  command -v verilator >/dev/null || fail "verilator not found"
  rm -rf "$out/_obj_dir" "$out/.so" "$out/spread_cosim.so"
  (cd "$out" && ngspice vlnggen -- --top-module spread_cosim --build-jobs 1 "${sources[@]}") \
    > "$out/vlnggen.log" 2>&1 || true
  if [ ! -s "$out/.so" ]; then
    tail -20 "$out/vlnggen.log" >&2
    fail "vlnggen built no library (log in $out/vlnggen.log)"
  fi
  mv "$out/.so" "$out/spread_cosim.so"
  echo "built $out/spread_cosim.so"
fi
