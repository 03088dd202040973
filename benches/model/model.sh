#!/usr/bin/env bash
# ==============================================================================
# model.sh    block runs, model cutoff and transistor cutoff at one corner
# ==============================================================================
set -euo pipefail

root=$PWD
run=$SIGNOFF_DIR
here=benches/model

fail() {
    echo "$1"
    exit 1
}

# figures NAMES LOG: the named figures of a log, checked
figures() {
    awk -v names="$1" -f "$root/$here/figures.awk" "$run/$2"
}

# ------------------------------------------------------------------------------
# Block decks, each on the kit's models and the cells of this corner
# ------------------------------------------------------------------------------

cat > "$run/.spiceinit" <<SPICEINIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root' )
SPICEINIT

deck() {
    printf '%s\n.include %s\n.include %s\n.include %s/%s.spice\n.end\n' \
        "$2" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$here" "$1" > "$run/$1.sp"
    (cd "$run" && ngspice -b "$1.sp" > "$1.log" 2>&1) || fail "error: ngspice stopped on $1.sp"
}

deck bias         "bias: I0 over the trim codes, fast gain and fixed unit"
deck integrator_a "integrator_a: integrator 1 alone, wired as in the core"
deck integrator_y "integrator_y: integrator 2 alone, with its damping and injection"
deck cmfb         "cmfb: common-mode loop gain at 50 Hz"

parameters="i0_mid trim_step fast_gain i_fixed c_nut_a c_nut_y lift_nut_a lift_nut_y
            feedback leak damping cm_gain cmfb_50hz_db"
bias=$(figures "i0_mid trim_step fast_gain i_fixed" bias.log) || fail "$bias"
codes=$(figures "$(echo i0_code{0..7})" bias.log) || fail "$codes"
first=$(figures "c_nut_a lift_nut_y feedback leak cm_gain" integrator_a.log) || fail "$first"
second=$(figures "c_nut_y lift_nut_a damping" integrator_y.log) || fail "$second"
loop=$(figures "cmfb_50hz_db" cmfb.log) || fail "$loop"

# The states of each deck must sit near A = 2U and Y = U, about 27 mV of
# state voltage apart, or the run is not the circuit at rest.
lift=$(figures "a_lift_mv" integrator_a.log) || fail "$lift"
drop=$(figures "y_drop_mv" integrator_y.log) || fail "$drop"
levels=$(printf '%s\n' "$lift" "$drop")
range=$(awk '$3 < 15 || $3 > 40 {print "error: " $1 " of " $3 " lies outside 15 to 40 mV"; bad = 1}
             END {exit bad}' <<< "$levels") || fail "$range"
printf '%s\n' "$bias" "$first" "$second" "$loop" > "$run/parameters.txt"

# ------------------------------------------------------------------------------
# Model run in Icarus with these parameters
# ------------------------------------------------------------------------------

for name in $parameters; do
    value=$(awk -v name="$name" '$1 == name {print $3}' "$run/parameters.txt")
    echo "defparam model.${name^^} = $value;"
done > "$run/model_params.svh"

bash "$here/build.sh" "$run" "$here/cutoff_tb.sv" "$run/model.vvp" > "$run/model_build.log" \
    || fail "$(cat "$run/model_build.log")"
vvp -n "$run/model.vvp" > "$run/model.log" 2>&1 || fail "error: the model run failed (model.log)"
model=$(figures "cutoff_hz gain_db" model.log) || fail "$model"

# ------------------------------------------------------------------------------
# Core on transistors, as the response bench
# ------------------------------------------------------------------------------

deck core "core: differential cutoff of the whole core on transistors"
core=$(figures "transistor_cutoff_hz transistor_gain_db" core.log) || fail "$core"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cutoff=$(awk '$1 == "cutoff_hz" {print $3}' <<< "$model")
transistors=$(awk '$1 == "transistor_cutoff_hz" {print $3}' <<< "$core")
error=$(awk -v figure="$cutoff" -v reference="$transistors" -f "$here/deviation.awk") \
    || fail "$error"

cat "$run/parameters.txt"
echo "$codes"
echo "$levels"
echo "$model"
echo "$core"
echo "cutoff_error_pct = $error"
