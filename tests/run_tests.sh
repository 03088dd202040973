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

# ------------------------------------------------------------------------------
# Model bench: named figures of a log
# ------------------------------------------------------------------------------

names="i0_mid damping leak"
log=$(awk -v names="$names" -f benches/model/figures.awk tests/cases/model_figures_known.log 2>&1)
expected=$'i0_mid = 9.9909E-09\ndamping = 1.40797\nleak = 0.00831461'
if [ "$log" = "$expected" ]; then record pass "model figures known"; else record fail "model figures known"; fi

for case in missing garbled error twice; do
    if awk -v names="$names" -f benches/model/figures.awk \
            tests/cases/model_figures_$case.log >/dev/null 2>&1; then
        record fail "model figures $case passed"
    else
        record pass "model figures $case fails"
    fi
done

# ------------------------------------------------------------------------------
# Model bench: deviation from the transistors, both ways round
# ------------------------------------------------------------------------------

deviation() {
    awk -v figure="$1" -v reference="$2" -f benches/model/deviation.awk 2>&1
}
if [ "$(deviation 1000 950)" = "5.2632" ]; then record pass "deviation above"; else record fail "deviation above"; fi
if [ "$(deviation 950 1000)" = "5.0000" ]; then record pass "deviation below"; else record fail "deviation below"; fi
for pair in "x 1000" "1000 0" "1000 -950" " 950"; do
    if deviation "${pair% *}" "${pair#* }" >/dev/null; then record fail "deviation of '$pair' passed"; else record pass "deviation of '$pair' fails"; fi
done

# ------------------------------------------------------------------------------
# Model cutoff search on an ideal Butterworth of known corner
# ------------------------------------------------------------------------------

# cutoff CASE TRIM LOW HIGH: the search must land between LOW and HIGH Hz
cutoff() {
    local vvp=build/tests/model_$1.vvp
    if ! iverilog -g2012 -I tests/cases/model_$1 -o $vvp benches/model/cutoff_tb.sv \
            model/ilinlog_biquad_model.sv rtl/wake_sequencer.sv >/dev/null 2>&1; then
        record fail "model $1 did not compile"
        return
    fi
    local value
    value=$(vvp -n $vvp +trim=$2 | awk '$1 == "cutoff_hz" {print $3}')
    if awk -v value="$value" -v low="$3" -v high="$4" 'BEGIN {exit !(value != "" && value > low && value < high)}'; then
        record pass "model $1 code $2: $value Hz"
    else
        record fail "model $1 code $2: '$value' Hz, expected $3 to $4"
    fi
}
cutoff known 4 995 1005
cutoff trim 7 1293.5 1306.5
cutoff trim 1 696.5 703.5

for case in garbled absent; do
    if iverilog -g2012 -I tests/cases/model_$case -o build/tests/model_$case.vvp \
            benches/model/cutoff_tb.sv model/ilinlog_biquad_model.sv rtl/wake_sequencer.sv \
            >/dev/null 2>&1; then
        record fail "model parameters $case compiled"
    else
        record pass "model parameters $case fail"
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
