#!/usr/bin/env bash
# ==============================================================================
# sequencer.sh    compile and run the sequencer bench in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

fail() {
    echo "error: $1"
    exit 1
}

sources=(rtl/wake_sequencer.sv model/ilinlog_biquad_model.sv benches/sequencer_tb.sv)
for source in "${sources[@]}"; do
    [ -f "$source" ] || fail "$source is missing"
done
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

if ! iverilog -g2012 -Wall -s sequencer_tb -o "$work/sequencer_tb.vvp" "${sources[@]}" \
     >"$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    fail "the bench does not compile"
fi
if ! vvp -n "$work/sequencer_tb.vvp" >"$work/sequencer.log" 2>&1; then
    tail -20 "$work/sequencer.log"
    fail "the bench stopped"
fi

# ------------------------------------------------------------------------------
# Failure count
# ------------------------------------------------------------------------------

grep -E '^(FAIL|error)' "$work/sequencer.log" | head -40 || true
failures=$(sed -n 's/^bench finished with \([0-9][0-9]*\) failures$/\1/p' "$work/sequencer.log")
[ "$(printf '%s\n' "$failures" | grep -c .)" -eq 1 ] || fail "the bench did not finish, see $work/sequencer.log"
echo "failures = $failures"
