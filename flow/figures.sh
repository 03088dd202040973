#!/usr/bin/env bash
# ==============================================================================
# figures.sh    worst slack and violation count of a flow run
# ==============================================================================
set -euo pipefail

fail() {
    echo "error: $1"
    exit 1
}

[ $# -eq 2 ] || fail "usage: figures.sh TIMING_LOG ROUTE_DRC_REPORT"
timing_log=$1
drc_report=$2
[ -f "$timing_log" ] || fail "$timing_log is missing"
[ -f "$drc_report" ] || fail "$drc_report is missing"

# ------------------------------------------------------------------------------
# Slack, worst of the slow and fast corners
# ------------------------------------------------------------------------------

number='[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
corners=$(grep -E "^corner (slow|fast) setup_slack_ns $number hold_slack_ns $number\$" "$timing_log" || true)
for corner in slow fast; do
    count=$(printf '%s\n' "$corners" | grep -c "^corner $corner " || true)
    [ "$count" -eq 1 ] || fail "$count slack lines for the $corner corner in $timing_log"
done
setup=$(printf '%s\n' "$corners" | awk 'NR == 1 || $4 < worst {worst = $4} END {print worst}')
hold=$(printf '%s\n' "$corners" | awk 'NR == 1 || $6 < worst {worst = $6} END {print worst}')

# ------------------------------------------------------------------------------
# Routing DRC and antenna violations
# ------------------------------------------------------------------------------

antenna=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$timing_log")
[ "$(printf '%s\n' "$antenna" | grep -c .)" -eq 1 ] || fail "no antenna count in $timing_log"

# The router leaves its report empty when the layout is clean
drc=$(grep -c '^ *violation type:' "$drc_report" || true)
if [ "$drc" -eq 0 ] && grep -q '[^[:space:]]' "$drc_report"; then
    fail "$drc_report lists no violation but is not empty"
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
