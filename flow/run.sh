#!/usr/bin/env bash
# Phase sequencer through the kit's stock OpenROAD flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
variant=seq
log=$work/flow.log

# Fresh run
rm -rf "$work"
mkdir -p "$work"
cd "$root"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=$variant NUM_CORES=2 finish >"$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow/run.sh: the ORFS flow failed, see $log" >&2
    exit 1
fi
echo "flow/run.sh: ORFS finished in $(( $(date +%s) - start )) s, log in $log" >&2

python3 flow/flow_report.py "$work/reports/sky130hd/phase_seq/$variant" "$work/logs/sky130hd/phase_seq/$variant"
