#!/bin/sh
# the sequencer through the stock OpenROAD flow, in $SIGNOFF_DIR
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
flow=${FLOW_HOME:?FLOW_HOME is not set}
orfs() {
    make -C "$work" -f "$flow/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        SEQUENCER_ROOT="$root" NUM_CORES=2 "$@"
}

started=$(date +%s)
# a whole run every time, since make would keep the steps of an earlier one
rm -rf "$work/objects" "$work/results" "$work/logs" "$work/reports"
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: seq_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - started )) s" >&2

# slack and rule check of the final design, into 7_final.rpt
orfs run RUN_SCRIPT="$root/flow/final.tcl" RUN_LOG_NAME_STEM=7_final > "$work/final.log" 2>&1 || {
    tail -n 20 "$work/final.log" >&2
    echo "error: seq_flow: the check of the final design failed" >&2
    exit 1
}

python3 "$root/benches/post/seq_flow.py"
