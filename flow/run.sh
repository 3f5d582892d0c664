#!/bin/sh
# flow/run.sh [WORK]: amp_ctrl through ORFS and OpenSTA in WORK (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/amp_ctrl/base
reports=$work/reports/sky130hd/amp_ctrl/base
logs=$work/logs/sky130hd/amp_ctrl/base

# SIGN-OFF TIMING
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
            SDC=$root/flow/amp_ctrl.sdc sta -no_init -no_splash -exit "$root/flow/sta.tcl" \
            > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log"
        echo "flow: OpenSTA failed at the $corner corner" >&2
        exit 1
    fi
done

python3 "$root/scripts/flow_figures.py" --route-log "$logs/5_2_route.log" \
    --drc "$reports/5_route_drc.rpt" "$work/sta_slow.log" "$work/sta_fast.log"
