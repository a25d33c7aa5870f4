#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, in the folder given or else in
# $SIGNOFF_DIR; prints the flow's figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# RUN
# Two threads, and the work folder outside the flow's own tree.
export IRITIA_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
log=$work/flow.log
if ! "${flow[@]}" finish drc >"$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow failed, log in $log" >&2
    exit 1
fi

# SLACK AT EACH CORNER
# The stock reports give the worst slack over both corners together, so the
# routed design is timed again and read corner by corner.
eval "$("${flow[@]}" --no-print-directory print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR | sed -n 's/^\([A-Z_]*\): \(.*\)$/export \1="\2"/p')"
export FLOW_RESULTS=$RESULTS_DIR
if ! openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" >"$work/slack.rpt" 2>&1; then
    cat "$work/slack.rpt"
    echo "timing of the routed design failed" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/figures.py" "$work"
