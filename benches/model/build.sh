#!/usr/bin/env bash
# ==============================================================================
# build.sh    model testbench compiled with one folder's parameters
# ==============================================================================
set -euo pipefail

# build.sh PARAMETER_FOLDER TESTBENCH OUTPUT
# Every warning fails the build, because a defparam that misses its scope is
# only a warning and would leave the model on its defaults.
[ -f "$1/model_params.svh" ] || { echo "error: no $1/model_params.svh"; exit 1; }
log=$(iverilog -g2012 -Wall -I "$1" -o "$3" "$2" \
    model/ilinlog_biquad_model.sv rtl/wake_sequencer.sv 2>&1) || { echo "$log"; exit 1; }
if [ -n "$log" ]; then
    echo "$log"
    echo "error: the model build gave warnings"
    exit 1
fi
