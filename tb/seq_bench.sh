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
iverilog -g2012 -Wall -o "$out/seq_tb.vvp" rtl/seq.sv "$model" tb/seq_tb.sv > "$out/compile.log" 2>&1 || {
    cat "$out/compile.log" >&2
    echo "error: the testbench does not compile" >&2
    exit 1
}

total=0
for entry in "${cases[@]}"; do
    read -r name overrides <<< "$entry"
    log=$out/$name.log
    # shellcheck disable=SC2086
    if ! vvp -n "$out/seq_tb.vvp" +case="$name" +params="$params" $overrides > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "error: case $name ended early" >&2
        exit 1
    fi
    # vvp reports some run-time errors and carries on with exit status 0
    if grep -q -i "error" "$log"; then
        grep -i "error" "$log" >&2
        echo "error: case $name reported a simulator error" >&2
        exit 1
    fi
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ "$(printf '%s\n' "$count" | grep -c .)" != 1 ]; then
        echo "error: case $name printed no single failure count" >&2
        exit 1
    fi
    grep -v "^failures = \|\$finish called" "$log" || true
    total=$((total + count))
done

echo "failures = $total"
