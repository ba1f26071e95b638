#!/usr/bin/env bash
# ==============================================================================
# run.sh     Stock OpenROAD flow of the sequencer into a folder
# ==============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# A fresh folder every run, so no stage is taken from an earlier one
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || {
    echo "error: the flow failed; see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
}

results="$work/results/sky130hd/sequencer/base"
for file in 1_2_yosys.v 6_final.odb 6_final.v 6_final.def 6_final.spef; do
    test -s "$results/$file" || { echo "error: the flow wrote no $file" >&2; exit 1; }
done
echo "flow: results in $results"
