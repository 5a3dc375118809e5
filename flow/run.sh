#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Test sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow=$work/orfs
export TMPDIR=/tmp

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the flow's Makefile" >&2
    exit 1
fi

rm -rf "$flow"
mkdir -p "$flow"
cd "$flow"

# ----------------------------------------------------------------------------
# Synthesis to final report
# ----------------------------------------------------------------------------

# The stock 'make lvs' fails as installed, so the flow stops at 'finish'.
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$flow/results/ihp-sg13g2/test_sequencer/base
reports=$flow/reports/ihp-sg13g2/test_sequencer/base

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

for corner in slow fast; do
    if ! SEQUENCER_CORNER=$corner SEQUENCER_RESULTS=$results SEQUENCER_SDC="$root/flow/constraint.sdc" \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/flow/report.py" \
    --drc "$reports/5_route_drc.rpt" \
    --slow "$work/timing_slow.log" \
    --fast "$work/timing_fast.log"
