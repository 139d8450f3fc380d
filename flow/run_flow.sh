#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=sky130hd
design=golds_ctrl

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# CHECKS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in FLOW_HOME ($FLOW_HOME)"
[ -d "$FLOW_HOME/platforms/$platform" ] || fail "FLOW_HOME has no $platform platform"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# FLOW
# The work area is cleared first, so no stage is taken over from an older run.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! timeout 50m make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/orfs/config.mk" \
    GOLDS_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
wall=$(( $(date +%s) - start ))

results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "missing $file"
done
# The router leaves its report empty when it ends clean, so the count is read
# from it and checked against the router's own metric.
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
drc=$(grep -c '^violation type: ' "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[ "$drc" -eq "$drc_metric" ] || fail "DRC report gives $drc and the router's metric $drc_metric"

# FIGURES
figures() {
  env GOLDS_ROOT="$root" GOLDS_RESULTS="$results" "$@" \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/orfs/figures.tcl"
}
figures GOLDS_FIGURE=violations > "$work/violations.log" 2>&1 || fail "violation count failed"
figures GOLDS_FIGURE=slack GOLDS_CORNER=ss_n40C_1v28 > "$work/slack_slow.log" 2>&1 \
  || fail "slow slack failed"
figures GOLDS_FIGURE=slack GOLDS_CORNER=ff_n40C_1v56 > "$work/slack_fast.log" 2>&1 \
  || fail "fast slack failed"

read_figure() {
  local value
  value=$(sed -n "s/^golds $2 = \(-\?[0-9][0-9.e+-]*\)\$/\1/p" "$1")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single '$2' line in $1"
  printf '%s\n' "$value"
}

antenna=$(read_figure "$work/violations.log" antenna_nets)
unrouted=$(read_figure "$work/violations.log" unrouted_nets)
slow_setup=$(read_figure "$work/slack_slow.log" setup)
slow_hold=$(read_figure "$work/slack_slow.log" hold)
fast_setup=$(read_figure "$work/slack_fast.log" setup)
fast_hold=$(read_figure "$work/slack_fast.log" hold)

# REPORT
echo "drc = $drc"
echo "antenna_nets = $antenna"
echo "unrouted_nets = $unrouted"
echo "slack_slow_setup_ns = $slow_setup"
echo "slack_slow_hold_ns = $slow_hold"
echo "slack_fast_setup_ns = $fast_setup"
echo "slack_fast_hold_ns = $fast_hold"
echo "flow_wall_s = $wall"
echo "violations = $(( drc + antenna + unrouted ))"
awk -v a="$slow_setup" -v b="$slow_hold" 'BEGIN {printf "slack_slow_ns = %.3f\n", (a < b) ? a : b}'
awk -v a="$fast_setup" -v b="$fast_hold" 'BEGIN {printf "slack_fast_ns = %.3f\n", (a < b) ? a : b}'
