#!/usr/bin/env bash
# Stock OpenROAD flow on okerep_control, then OpenSTA at the slow and fast corners on the routed layout.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-build}/flow
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "${work:?}"/*

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane

# Stock flow, RTL to routed layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# One corner loaded at a time, each with its own extraction rules
results=$work/results/sky130hd/okerep_control/base
run_sta() {
    STA_CORNER=$1 STA_LIB=$2 STA_RCX_RULES=$3 STA_RESULTS=$results STA_OUT=$work \
        STA_SDC=$here/constraint.sdc \
        openroad -no_init -exit "$here/sta.tcl" > "$work/sta_$1.log" 2>&1
}
run_sta slow "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" "$rcx_dir/rules.openrcx.sky130A.max.calibre"
run_sta fast "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rcx_dir/rules.openrcx.sky130A.min.calibre"

python3 "$here/flow_report.py" "$work"
