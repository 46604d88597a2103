#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
logs=$work/stages
results=$work/results/ihp-sg13g2/cal_fsm/base
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "no ihp-sg13g2 platform under FLOW_HOME" >&2; exit 1; }
flow="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1"

# make is incremental, so every run starts from clean_all
mkdir -p "$work"
rm -rf "$logs"
mkdir -p "$logs"
$flow clean_all > "$logs/clean_all.log" 2>&1

for stage in synth floorplan place cts route finish; do
    if ! $flow $stage > "$logs/$stage.log" 2>&1; then
        echo "the flow's $stage stage failed, see $logs/$stage.log" >&2
        exit 1
    fi
done

# IHP's extraction rules hold one nominal model, so the corners scale its capacitance
test -s "$results/6_final.spef" || { echo "no $results/6_final.spef" >&2; exit 1; }
scale() {
    sed "s/^\*C_UNIT 1 /*C_UNIT $2 /" "$results/6_final.spef" > "$logs/$1.spef"
    grep -q "^\*C_UNIT $2 " "$logs/$1.spef" || { echo "6_final.spef has no *C_UNIT 1 line" >&2; exit 1; }
}
scale slow 1.12
scale fast 0.88

FLOW_RESULTS=$results FLOW_STAGES=$logs FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$logs/sta.log" 2>&1 ||
    { echo "timing failed, see $logs/sta.log" >&2; exit 1; }

cd "$root"
python3 -m measure.flow "$work/logs/ihp-sg13g2/cal_fsm/base/5_2_route.json" "$logs/sta.log"
