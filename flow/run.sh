#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
reports=$work/reports/sky130hd/calctl/base
logs=$work/logs/sky130hd/calctl/base
rm -rf "$work" && mkdir -p "$work"

# STOCK FLOW, ITS DRC AND CHECKS
# The flow runs from the build folder on one thread, so that nothing is written under FLOW_HOME.
orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@")
}

TIMEFORMAT='# CPU time of the flow and its checks: %U s user, %S s system'
time {
    orfs finish > "$work/flow.log" 2>&1 || {
        tail -30 "$work/flow.log"; echo "flow: error: the stock flow failed ($work/flow.log)" >&2; exit 1; }
    orfs drc > "$work/drc.log" 2>&1 || {
        tail -30 "$work/drc.log"; echo "flow: error: the layout DRC failed ($work/drc.log)" >&2; exit 1; }
    orfs run RUN_SCRIPT="$root/flow/check.tcl" RUN_LOG_NAME_STEM=6_check > /dev/null 2>&1 || {
        tail -30 "$logs/6_check.log"; echo "flow: error: the checks failed ($logs/6_check.log)" >&2; exit 1; }
}

python3 flow/reports.py --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --layout-drc "$reports/6_drc.lyrdb" --check "$logs/6_check.log"
