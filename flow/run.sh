#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

export TURNIP_RTL=${TURNIP_RTL:-$root/rtl/turnip_cal.sv}
if [[ ! -f $TURNIP_RTL ]]; then
  echo "flow: no RTL at $TURNIP_RTL" >&2
  exit 1
fi

config=$root/flow/config.mk
export NUM_CORES=${NUM_CORES:-1}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$run_dir/orfs")
results=$run_dir/orfs/results/ihp-sg13g2/turnip_cal/base
logs=$run_dir/orfs/logs/ihp-sg13g2/turnip_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
# Every run starts from synthesis, so that no stale result from an older RTL is timed.
rm -rf "$run_dir/orfs" "$run_dir/timing"
"${orfs[@]}" "$@" finish > "$run_dir/orfs.log" 2>&1 || fail "ORFS failed, see $run_dir/orfs.log"

platform=$FLOW_HOME/platforms/ihp-sg13g2
route_json=$logs/5_2_route.json
[[ -f $route_json ]] || fail "no detailed route metrics in $route_json"
route_violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"])
' "$route_json") || fail "no DRC count in $route_json"

# TIMING
# Each corner alone with its own Liberty, RC 11 % above nominal at slow and below at fast,
# at both limits of the high time
mkdir -p "$run_dir/timing"
for corner in slow fast; do
  case $corner in
    slow) libs="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"; rc=1.11 ;;
    fast) libs="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; rc=0.89 ;;
  esac
  for high in 40 60; do
    log=$run_dir/timing/${corner}_${high}.log
    TIMING_ODB=$results/6_final.odb TIMING_LIBS=$libs TIMING_RC_FACTOR=$rc \
      TIMING_SPEF=$run_dir/timing/${corner}_${high}.spef TURNIP_SDC=$root/flow/turnip_cal.sdc \
      RCX_RULES=$platform/rcx_patterns.rules HIT_HIGH_PCT=$high \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
      || fail "timing at $corner, $high % high failed, see $log"
  done
done

# CPU of every step, read from the shell's own children
times > "$run_dir/times.txt"
cpu_s=$(awk 'NR == 2 {
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.1f", total
}' "$run_dir/times.txt")
[[ -n $cpu_s ]] || fail "no CPU time in $run_dir/times.txt"

python3 - "$run_dir" "$route_violations" "$cpu_s" <<'PY'
import glob, math, os, re, sys

run_dir, route_violations, cpu_s = sys.argv[1], sys.argv[2], sys.argv[3]
figures = {}
for log in sorted(glob.glob(os.path.join(run_dir, "timing", "*.log"))):
    text = open(log).read()
    found = {}
    for name in ("period_ns", "high_ns", "derate_pct", "setup_slack_ns", "hold_slack_ns", "cells"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        value = float(match.group(1)) if match else math.nan
        if not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"flow: no {name} in {log}")
        found[name] = value
    figures[os.path.basename(log)[:-4]] = found
if len(figures) != 4:
    sys.exit(f"flow: {len(figures)} timing runs, expected 4")

for run, found in figures.items():
    print(f"# {run}: setup {found['setup_slack_ns']:.4f} ns, hold {found['hold_slack_ns']:.4f} ns, "
          f"high {found['high_ns']:.3f} ns")
print(f"clock_period_ns = {max(f['period_ns'] for f in figures.values()):.4f}")
print(f"derate_pct = {min(f['derate_pct'] for f in figures.values()):.2f}")
print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in figures.values()):.4f}")
print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in figures.values()):.4f}")
print(f"route_violations = {int(route_violations)}")
print(f"cells = {int(max(f['cells'] for f in figures.values()))}")
print(f"cpu_s = {float(cpu_s):.1f}")
PY
