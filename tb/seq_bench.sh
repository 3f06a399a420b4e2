#!/usr/bin/env bash
# ==============================================================================
# seq_bench.sh -- sequencer testbench cases around the stage model
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

out=${SIGNOFF_DIR:-$root/build/seq_bench}
model=${HOLD_MODEL:-model/hold_model.sv}
params=tb/stage_nominal.params
mkdir -p "$out"

# ------------------------------------------------------------------------------
# Cases and their model overrides
# ------------------------------------------------------------------------------

# Each faulty stage sits well clear of the thresholds: gain 0.5 holds
# +-62.5 mV, and 0.125 V at the input is 0.25 V at the output.
cases=(
    "good"
    "gain_half   +cap_gain=0.5"
    "stuck       +stuck=1"
    "offset      +offset_v=0.125"
    "test_drop"
    "reset_drop"
)

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

[ -f "$model" ] || { echo "error: no stage model at $model" >&2; exit 1; }
source tb/icarus.sh
compile "$out/seq_tb.vvp" rtl/seq.sv "$model" tb/seq_tb.sv

total=0
for entry in "${cases[@]}"; do
    read -r name overrides <<< "$entry"
    log=$out/$name.log
    # shellcheck disable=SC2086
    simulate "$log" "$out/seq_tb.vvp" +case="$name" +params="$params" $overrides
    failures=$(count "$log" failures)
    grep -v "^failures = \|\$finish called" "$log" || true
    total=$((total + failures))
done

echo "failures = $total"
