#!/usr/bin/env bash
# qp_logic through the stock OpenROAD flow, then each corner timed alone
set -euo pipefail

# --update rewrites spice/qp_logic_delays.spice from this run; without it the
# committed delays must match the run
update=0
[ "${1:-}" = --update ] && update=1

project=$(pwd)
work=${SIGNOFF_DIR:-$project/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/qp_logic/base
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

# synthesis to routed and extracted database
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" PROJECT_ROOT="$project" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# each corner alone
declare -A libs=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    [typ]=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typ; do
    QP_LOGIC_CORNER=$corner QP_LOGIC_LIB=${libs[$corner]} QP_LOGIC_RESULTS=$results \
    QP_LOGIC_SDC=$project/flow/qp_logic.sdc QP_LOGIC_FIGURES=$work/timing_$corner.txt \
        openroad -no_init -exit "$project/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log"
        echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    }
done

# bridge delays of the transistor benches
delays=$project/spice/qp_logic_delays.spice
if [ $update = 1 ]; then
    python3 "$project/flow/bridge_delays.py" "$work" > "$delays.new"
    mv "$delays.new" "$delays"
else
    python3 "$project/flow/bridge_delays.py" "$work" --check "$delays"
fi

# figures
python3 "$project/flow/figures.py" "$work"
