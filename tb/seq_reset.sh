#!/usr/bin/env bash
# ==============================================================================
# seq_reset.sh -- reset test of the sequencer in Icarus
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

out=${SIGNOFF_DIR:-$root/build/seq_reset}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq_reset_tb.vvp" rtl/seq.sv tb/seq_reset_tb.sv > "$out/compile.log" 2>&1 || {
    cat "$out/compile.log" >&2
    echo "error: the reset test does not compile" >&2
    exit 1
}

log=$out/seq_reset.log
if ! vvp -n "$out/seq_reset_tb.vvp" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "error: the reset test ended early" >&2
    exit 1
fi
if grep -q -i "error" "$log"; then
    grep -i "error" "$log" >&2
    echo "error: the reset test reported a simulator error" >&2
    exit 1
fi
[ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log")" = 1 ] || {
    echo "error: the reset test printed no single count" >&2
    exit 1
}
grep -v "\$finish called" "$log"
