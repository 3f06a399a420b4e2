#!/usr/bin/env bash
# ==============================================================================
# seq_reset.sh -- reset test of the sequencer in Icarus
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

out=${SIGNOFF_DIR:-$root/build/seq_reset}
mkdir -p "$out"

source tb/icarus.sh
compile "$out/seq_reset_tb.vvp" rtl/seq.sv tb/seq_reset_tb.sv

log=$out/seq_reset.log
simulate "$log" "$out/seq_reset_tb.vvp"
count "$log" unknown_outputs > /dev/null
grep -v "\$finish called" "$log"
