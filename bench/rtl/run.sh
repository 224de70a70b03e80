#!/usr/bin/env bash
# Usage: bench/rtl/run.sh TESTBENCH FIGURE
set -euo pipefail
cd "$(dirname "$0")/../.."

testbench=$1
figure=$2
work=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/$testbench.vvp" "bench/rtl/$testbench.sv" rtl/lock_det.sv
vvp -n "$work/$testbench.vvp" | tee "$work/$testbench.log"

# A bench that stops before its summary has not run
grep -Eq "^$figure = [0-9]+$" "$work/$testbench.log" || { echo "no '$figure' line from $testbench" >&2; exit 1; }
