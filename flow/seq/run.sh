#!/usr/bin/env bash
# Runs seq through the stock OpenROAD flow (sky130hd) and prints the routed slacks and violations.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/seq
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base
logs=$work/logs/sky130hd/seq/base

# Every run starts clean, so that no result of an older RTL is timed.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" SEQ_ROOT="$root" \
    DESIGN_CONFIG="$root/flow/seq/config.mk" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"

# Slacks, from the final database with both corners' views
SEQ_RESULTS=$results SEQ_REPORTS=$reports SEQ_SDC=$root/flow/seq/constraint.sdc \
SEQ_SLOW_LIB=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib SEQ_FAST_LIB=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -no_splash -exit "$root/flow/seq/slack.tcl" > "$work/slack.log" 2>&1 \
  || { cat "$work/slack.log" >&2; exit 1; }
grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/slack.log"
[[ $(grep -cE '^(setup|hold)_slack_(slow|fast)_ns = -?[0-9]' "$work/slack.log") == 4 ]] \
  || { echo "seq_flow: slacks missing, see $work/slack.log" >&2; exit 1; }

# Router violations, from the detailed router's final count, and antenna violations
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || { echo "seq_flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"
antenna=$(grep -h 'ANT-0002' "$logs/5_2_route.log" | tail -1 | grep -oE 'Found [0-9]+' | grep -oE '[0-9]+' || true)
[[ -n $antenna ]] || { echo "seq_flow: no antenna count in $logs/5_2_route.log" >&2; exit 1; }
echo "antenna_violations = $antenna"
