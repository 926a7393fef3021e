#!/usr/bin/env bash
# sar_control through the stock ORFS flow
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"

flow=$PWD/flow/sar_control
work=${1:-${SIGNOFF_DIR:-build/logic_flow_work}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
reports=$work/reports/sky130hd/sar_control/base

# Start from an empty run
rm -rf "$work"/{logs,objects,reports,results}

# Run ORFS in the work folder
# MAKEFLAGS is cleared so that a calling make passes nothing to ORFS.
orfs() {
  (cd "$work" && env -u MAKEFLAGS make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@") >> "$work/flow.log" 2>&1
}

# Run each stage to routing
for stage in synth floorplan place cts route; do
  echo "ORFS $stage"
  if ! orfs "$stage"; then
    tail -n 30 "$work/flow.log"
    echo "ORFS stopped at $stage, see $work/flow.log"
    exit 1
  fi
done

# Time the routed block
echo "extracting and timing the routed block"
if ! orfs run RUN_SCRIPT="$flow/timing.tcl" RUN_LOG_NAME_STEM=6_routed_timing; then
  tail -n 30 "$work/flow.log"
  echo "timing stopped, see $work/flow.log"
  exit 1
fi

# Count the router's violations
python3 - "$work/logs/sky130hd/sar_control/base/5_2_route.json" >> "$reports/routed_figures.txt" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PY

# Print each figure exactly once: the worst of both clocks, each clock's own, then the clock gates'
names="route_violations"
for check in setup hold; do
  for corner in slow fast; do
    names="$names ${check}_slack_${corner}_ns"
  done
done
for check in setup hold; do
  for clock in clk valid; do
    for corner in slow fast; do
      names="$names ${check}_slack_${clock}_${corner}_ns"
    done
  done
done
names="$names clock_gates clock_gates_clk"
for check in setup hold; do
  for corner in slow fast; do
    names="$names gating_${check}_slack_${corner}_ns gating_${check}_gates_${corner}"
  done
done
for name in $names; do
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$reports/routed_figures.txt" || true)
  if [ "$(printf '%s' "$line" | grep -c .)" != 1 ]; then
    echo "figure $name missing from $reports/routed_figures.txt"
    exit 1
  fi
  echo "$line"
done
