#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
root=$PWD
work=$root/build/flow
logs=$work/logs/sky130hd/lock_det/base

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# STOCK FLOW
# make runs from the build folder, so that nothing the tools leave behind lands in the flow's own tree
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the stock flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# FINAL CHECKS AT BOTH CORNERS
# Run through the flow's own make target, so that the libraries are those of flow/config.mk. That
# target pipes OpenROAD into tee and loses its exit status, so the parser also requires the report's
# end marker.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=1 run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=final_checks \
    > "$work/final_checks.out" 2>&1; then
  echo "the final checks failed; see $work/final_checks.out" >&2
  exit 1
fi

cd "$root"
python3 flow/report.py "$logs/5_2_route.log" "$logs/final_checks.log"
