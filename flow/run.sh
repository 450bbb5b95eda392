#!/usr/bin/env bash
# flow/run.sh WORK_HOME: the stock flow from synthesis to the final report, then the routed timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$1"
work=$(cd "$1" && pwd)

# the flow's make runs from the work folder, so that nothing lands in the flow or the project
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish

results="$work/results/ihp-sg13g2/isavex_logic/base"
reports="$work/reports/ihp-sg13g2/isavex_logic/base"
RESULTS_DIR="$results" SDC="$root/flow/isavex_logic.sdc" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$reports/routed.rpt"
