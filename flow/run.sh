#!/bin/sh
# Runs the stock OpenROAD flow on cal_search and prints its figures.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# The flow runs from its work folder, because some steps write into the current one.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
        > "$work/flow.log" 2>&1); then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed; its log is $work/flow.log" >&2
    exit 1
fi

# Density and fill rules are left out, because they apply to the chip after its fill.
results=$work/results/ihp-sg13g2/cal_search/base
reports=$work/reports/ihp-sg13g2/cal_search/base
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
        -rd densityRules=false -rd threads=1 \
        -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
    tail -n 20 "$work/drc.log" >&2
    echo "KLayout DRC failed; its log is $work/drc.log" >&2
    exit 1
fi

cd "$root"
python3 -m measure.flow "$work"
