#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh    place, route and time wake_sequencer
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "error: $1"
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done

# ------------------------------------------------------------------------------
# Stock flow, synthesis to GDS
# ------------------------------------------------------------------------------

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)
flow_variable() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
slow_liberty=$(flow_variable SLOW_LIB_FILES)
fast_liberty=$(flow_variable FAST_LIB_FILES)
for file in "$slow_liberty" "$fast_liberty"; do
    [ -f "$file" ] || fail "no Liberty file $file"
done
[ -n "$results" ] && [ -n "$reports" ] || fail "the flow names no results folder"

# Start from synthesis every time, so a changed RTL or constraint is never
# judged on an older layout.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! "${flow[@]}" finish >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    fail "the flow stopped, see $work/flow.log"
fi

# ------------------------------------------------------------------------------
# Slack at both corners, antennas and routing DRC
# ------------------------------------------------------------------------------

if ! FLOW_RESULTS="$results" FLOW_REPORTS="$reports" FLOW_SDC="$root/flow/constraint.sdc" \
     SLOW_LIB_FILE="$slow_liberty" FAST_LIB_FILE="$fast_liberty" \
     openroad -no_init -exit -threads 1 flow/report.tcl >"$work/report.log" 2>&1; then
    tail -30 "$work/report.log"
    fail "the timing report stopped, see $work/report.log"
fi

flow/figures.sh "$work/report.log" "$reports/5_route_drc.rpt"
