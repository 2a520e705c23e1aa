#!/bin/bash
# Stock flow on rf_ctrl
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-1}

# Give the latch map on the command line, because the platform sets its own
# with a plain assignment that a design config can't override.
echo "flow: rf_ctrl in $work on $cores core(s)"
mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    LATCH_MAP_FILE="$root/flow/latch_map.v" \
    "$@" finish > "$work/make.log" 2>&1 || {
    echo "flow: make failed, see $work/make.log" >&2
    tail -n 30 "$work/make.log" >&2
    exit 1
}
echo "flow: finished"
