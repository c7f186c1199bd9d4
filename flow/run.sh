#!/bin/sh
# ============================================================================
# run.sh                  sequencer through the stock OpenROAD flow
# ============================================================================
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

project=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
results=$out/results/ihp-sg13g2/sequencer/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The flow runs from the output folder, since some of its steps write into
# the working directory. A rerun starts afresh.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/judge"
cd "$out"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$out" NUM_CORES=2 > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log"
    echo "error: the OpenROAD flow failed, see $out/flow.log"
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s from synthesis to the final report"

# ----------------------------------------------------------------------------
# Sign-off corners
# ----------------------------------------------------------------------------
mkdir -p "$out/judge"
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    if ! JUDGE_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib JUDGE_RESULTS=$results \
            JUDGE_SDC=$project/flow/sequencer.sdc \
            openroad -no_init -no_splash -threads 1 -exit "$project/flow/judge.tcl" \
            > "$out/judge/$corner.log" 2>&1; then
        tail -n 20 "$out/judge/$corner.log"
        echo "error: timing at $corner failed, see $out/judge/$corner.log"
        exit 1
    fi
done

cd "$project"
exec python3 -m skavco.flow_report "$out"
