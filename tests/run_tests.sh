#!/usr/bin/env bash
# ==============================================================================
# run_tests.sh    own tests of the bench measurement functions
# ==============================================================================
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
record() {
    if [ "$1" = pass ]; then passed=$((passed + 1)); else failed=$((failed + 1)); fi
    echo "$1: $2"
}

# ------------------------------------------------------------------------------
# Known answers, one line per check
# ------------------------------------------------------------------------------

log=$(ngspice -b tests/cases/measure_known.cir 2>&1)
names=(harmonic_1 harmonic_2 harmonic_3 thd lower_ab lower_ba higher_ab higher_ba)
values=$(printf '%s\n' "$log" | awk '/^Index +checks/ {on = 1; next} on && /^[0-9]+\t/ {print $2}')
count=$(printf '%s\n' "$values" | grep -c .)
if [ "$count" -ne ${#names[@]} ]; then
    record fail "measure_known printed $count of ${#names[@]} checks"
else
    index=0
    while read -r value; do
        if [ "$value" = "1.000000e+00" ]; then record pass "${names[$index]}"; else record fail "${names[$index]}"; fi
        index=$((index + 1))
    done <<< "$values"
fi

# ------------------------------------------------------------------------------
# A missing input must leave the figure without a number
# ------------------------------------------------------------------------------

log=$(ngspice -b tests/cases/measure_missing.cir 2>&1)
if printf '%s\n' "$log" | grep -Eq '^thd_db = *[-+0-9.]'; then
    record fail "missing input gave a figure"
elif printf '%s\n' "$log" | grep -q '^thd_db ='; then
    record pass "missing input gives no figure"
else
    record fail "measure_missing did not run"
fi

# ------------------------------------------------------------------------------
# Noise contributions, ranked by device in both declaration orders
# ------------------------------------------------------------------------------

mkdir -p build/tests
for order in ab ba; do
    log=$(ngspice -b tests/cases/noise_largest_$order.cir 2>&1)
    ranks=$(printf '%s\n' "$log" | grep '^noise contribution ')
    if [ "$(printf '%s\n' "$ranks" | grep -c .)" -ne 2 ]; then
        record fail "noise_largest_$order printed $(printf '%s\n' "$ranks" | grep -c .) of 2 ranks"
        continue
    fi
    check=$(printf '%s\n' "$ranks" | awk '
        NR == 1 && $NF == "onoise_total_r.x_high.rbody" && $4 > 102940*0.99 && $4 < 102940*1.01 {ok++}
        NR == 2 && $NF == "onoise_total_r.x_low.rbody"  && $4 > 51470*0.99  && $4 < 51470*1.01  {ok++}
        END {print ok + 0}')
    if [ "$check" -eq 2 ]; then record pass "noise_largest_$order"; else record fail "noise_largest_$order"; fi
done

log=$(ngspice -b tests/cases/noise_largest_missing.cir 2>&1)
if printf '%s\n' "$log" | grep -q '^noise contribution '; then
    record fail "noise run without summary ranked devices"
elif printf '%s\n' "$log" | grep -q '^error: noise2 holds no per-device totals'; then
    record pass "noise run without summary ranks nothing"
else
    record fail "noise_largest_missing did not run"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
