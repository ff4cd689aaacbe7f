#!/usr/bin/env bash
# Compile and run every logic testbench in Icarus and print the two sign-off figures.
# Usage: tb/run_logic.sh [build folder]
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${1:-$root/build/logic}"
mkdir -p "$out"

modules=(synchronizer reset_sync ref_domain band_search pump_trim lock_detect sequencer regs
         triangle mash111 spread sscg_ctrl)
cases=(power_up registers enable_cycle spread_toggle no_vco vco_stop zero_gain half_step
       out_of_reach clipped_trim lock_skew lock_align lock_slow lock_step_rail lock_step frac_mode
       frac_nint nint_range spread_depth spread_frac)

die() {
  echo "run_logic: $*" >&2
  exit 1
}

compile() {
  local name="$1"
  shift
  iverilog -g2012 -Wno-timescale -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; die "$name does not compile"; }
}

sources=()
for module in "${modules[@]}"; do
  sources+=("$root/rtl/$module.sv")
done

compile tb_spread "$root"/rtl/triangle.sv "$root"/rtl/mash111.sv "$root"/rtl/spread.sv \
  "$root"/tb/tb_spread.sv
compile tb_sscg "${sources[@]}" "$root"/tb/sscg_env.sv "$root"/tb/tb_sscg.sv

failures=0
unknown=0

# Spread testbench. It stops with $fatal when a check fails, so only a missing summary
# line counts as a crash.
log="$out/tb_spread.log"
timeout 300 vvp -n "$out/tb_spread.vvp" >"$log" 2>&1
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)"
[ -n "$summary" ] || { tail -5 "$log" >&2; die "tb_spread ended without its summary"; }
failed="$(echo "$summary" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
grep '^FAIL' "$log" >&2
echo "tb_spread: $summary" >&2
failures=$((failures + failed))

# Loop cases, one simulation each
for name in "${cases[@]}"; do
  log="$out/tb_sscg.$name.log"
  timeout 300 vvp -n "$out/tb_sscg.vvp" "+case=$name" >"$log" 2>&1
  status=$?
  if grep -q 'VVP ERROR\|^ERROR' "$log"; then
    tail -5 "$log" >&2
    die "$name: simulator error"
  fi
  pattern="^summary $name: ([0-9]+) passed, ([0-9]+) failed, ([0-9]+) unknown output samples$"
  summary="$(grep -E "$pattern" "$log" | tail -1)"
  if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
    tail -5 "$log" >&2
    die "$name: exit status $status, summary '${summary}'"
  fi
  failed="$(echo "$summary" | sed -E "s/$pattern/\2/")"
  samples="$(echo "$summary" | sed -E "s/$pattern/\3/")"
  grep -E '^FAIL|^UNKNOWN|lock after|loss of lock after|alignment:|Kvco|lock rises|largest window' "$log" >&2
  echo "tb_sscg $summary" >&2
  failures=$((failures + failed))
  unknown=$((unknown + samples))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
