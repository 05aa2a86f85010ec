#!/usr/bin/env bash
# Stock OpenROAD flow on muna_ctrl, then the routed design's timing at each kit corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow writes some files into its working folder, so it runs in the work folder.
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
"${orfs[@]}" "$work/logs/ihp-sg13g2/muna_ctrl/base/6_report.log"

# One corner loaded at a time
# make run hides the tool's exit status behind tee, so old figure files go first.
rm -f "$work"/reports/ihp-sg13g2/muna_ctrl/base/timing_*.txt
for corner in slow fast; do
    MUNA_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"
done
