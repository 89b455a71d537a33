#!/usr/bin/env bash
# cal_ctrl from RTL to final reports through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
project=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# clean start
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# stock flow, one job and one thread
# Make runs in the work folder because some steps drop files in the current directory.
status=0
(cd "$work" && make --file="$FLOW_HOME/Makefile" -j1 \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish) > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed (exit $status), see $work/flow.log" >&2
    exit 1
fi

reports="$work/reports/sky130hd/cal_ctrl/base"
python3 flow/flow_figures.py \
    --route-log "$work/logs/sky130hd/cal_ctrl/base/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" \
    --final-report "$reports/6_finish.rpt" \
    --corners slow fast
