#!/usr/bin/env bash
# usage: scripts/flow.sh [OUT]   (OUT defaults to build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
cores=${FLOW_CORES:-1}

work=$out/orfs
results=$work/results/ihp-sg13g2/asaki_ctrl/base
logs=$work/logs/ihp-sg13g2/asaki_ctrl/base
reports=$work/reports/ihp-sg13g2/asaki_ctrl/base

# ORFS keeps stage results by time stamp, so start from scratch to pick up a changed RTL or SDC
rm -rf "$work"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$results/6_final.v" >"$out/orfs.log" 2>&1 || {
    tail -n 40 "$out/orfs.log" >&2
    echo "flow: the OpenROAD flow failed, see $out/orfs.log" >&2
    exit 1
}

# sign-off timing, one corner a session
for corner in slow fast; do
    CORNER=$corner RESULTS=$results SDC="$root/flow/constraint.sdc" REPORT="$out/sta_$corner.rpt" \
        openroad -no_splash -no_init -threads 1 -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 || {
        tail -n 20 "$out/sta_$corner.log" >&2
        echo "flow: timing at $corner failed, see $out/sta_$corner.log" >&2
        exit 1
    }
done

python3 "$root/scripts/flow_figures.py" --logs "$logs" --reports "$reports" --sta "$out" >"$out/figures.txt"
cat "$out/figures.txt"

# routed netlist in the kit's standard-cell subcircuits; fill cells have no devices and are left out
python3 "$root/scripts/netlist_spice.py" "$results/6_final.v" \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$out/asaki_ctrl.spice" \
    --order "$root/rtl/asaki_ctrl.sv" --leave-out sg13g2_fill_1 sg13g2_fill_2 >&2
