#!/usr/bin/env bash
# Run the stock OpenROAD flow on mi_logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
log=$work/flow.log

# Check the flow and the kit
if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: OpenROAD-flow-scripts not found in $flow_home; set FLOW_HOME"
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "flow: PDK_ROOT is not set"
  exit 1
fi

# Start from an empty work folder
# ORFS does not track config.mk, so a rerun always starts from synthesis.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final report
# Yosys's abc hangs where TMPDIR is long, so it is set to /tmp. The project's own make flags are
# dropped, so that they never reach the flow's make.
echo "flow: running OpenROAD-flow-scripts on mi_logic, log in $log"
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp make --no-print-directory -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >"$log" 2>&1; then
  tail -n 40 "$log"
  echo "flow: failed after $(( $(date +%s) - start )) s; the whole log is $log"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"
