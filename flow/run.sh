#!/usr/bin/env bash
# Stock OpenROAD flow of sscg_ctrl on sky130hd, then its timing at the slow and fast corners.
# The work folder is $SIGNOFF_DIR/flow under signoff and build/flow otherwise.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/flow"
else
  work="$root/build/flow"
fi
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules="$PDK_ROOT/sky130A/libs.tech/openlane"

die() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || die "$tool is missing"
done
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS at $FLOW_HOME"
for file in "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  "$rules/rules.openrcx.sky130A.max.calibre" "$rules/rules.openrcx.sky130A.min.calibre"; do
  [ -f "$file" ] || die "$file is missing"
done

rm -rf "$work"
mkdir -p "$work/timing"

# Synthesis to GDS
# make runs in the work folder because some steps write beside themselves.
echo "flow: ORFS from synthesis to GDS in $work" >&2
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish ) \
  > "$work/orfs.log" 2>&1 || { tail -30 "$work/orfs.log" >&2; die "ORFS failed (log: $work/orfs.log)"; }

results="$work/results/sky130hd/sscg_ctrl/base"
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.gds" ] || die "ORFS left no 6_final.odb or 6_final.gds"

# Timing, one corner a session
# slow: ss at 100 C and 1.60 V with maximum RC; fast: ff at -40 C and 1.95 V with minimum RC
time_corner() {
  local corner="$1" liberty="$2" rc="$3"
  FLOW_CORNER="$corner" FLOW_LIBERTY="$lib/sky130_fd_sc_hd__$liberty.lib" \
    FLOW_RULES="$rules/rules.openrcx.sky130A.$rc.calibre" FLOW_ODB="$results/6_final.odb" \
    FLOW_SDC="$root/flow/constraint.sdc" FLOW_OUT="$work/timing" \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1
}

echo "flow: timing at the slow and fast corners" >&2
time_corner slow ss_100C_1v60 max &
slow=$!
time_corner fast ff_n40C_1v95 min &
fast=$!
wait "$slow" || die "timing at the slow corner failed (log: $work/timing/slow.log)"
wait "$fast" || die "timing at the fast corner failed (log: $work/timing/fast.log)"

# CPU of the flow and its children, read by bash's own accounting
times > "$work/times.txt"
python3 "$root/flow/figures.py" "$work" "$SECONDS"
