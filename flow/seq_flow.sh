#!/usr/bin/env bash
# ==============================================================================
# seq_flow.sh -- sequencer through the stock ORFS flow on sky130hd
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SEQ_FLOW_WORK:-$root/build/flow}
cores=${SEQ_FLOW_CORES:-2}

for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no ORFS flow in $FLOW_HOME" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts clean, so a stale report can never be read as this one's.
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "error: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - started )) s" >&2

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

logs=$work/logs/sky130hd/seq/base
python3 measure/flow_report.py --route "$logs/5_2_route.json" --finish "$logs/6_report.json"
