#!/usr/bin/env bash
# ============================================================================
# run.sh  -  correction logic through the stock ORFS flow
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/herpipe_correct/base
logs=$work/logs/ihp-sg13g2/herpipe_correct/base
reports=$work/reports/ihp-sg13g2/herpipe_correct/base

rm -rf "$work"
mkdir -p "$work/figures" "$work/home"

# KLayout and Qt write their settings here, not in the user's own HOME
export HOME=$work/home

# stock flow
if ! make -C "$work" -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the ORFS flow failed, see $work/flow.log" >&2
    exit 1
fi

# each corner in its own session
for corner in slow fast; do
    case $corner in
        slow) liberty=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! FIGURES_LIBERTY=$liberty \
         FIGURES_ODB=$results/6_final.odb \
         FIGURES_SPEF=$results/6_final.spef \
         FIGURES_SDC=$root/flow/constraint.sdc \
         FIGURES_OUT=$work/figures/$corner.txt \
         openroad -no_init -no_splash -exit "$root/flow/corner.tcl" \
         > "$work/figures/$corner.log" 2>&1; then
        tail -n 20 "$work/figures/$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

cd "$root"
python3 -m herpipe.flowfigures \
    --slow "$work/figures/slow.txt" --fast "$work/figures/fast.txt" \
    --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt"
