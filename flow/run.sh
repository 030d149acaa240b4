#!/usr/bin/env bash
# tusmix_cal through the stock ORFS flow, then OpenSTA at each corner alone
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
kit_spice=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
for file in "$platform/config.mk" "$kit_spice"; do
    [ -f "$file" ] || { echo "run.sh: $file is missing" >&2; exit 1; }
done

# Under signoff the work goes into the bench's own folder. A fresh folder
# each time, so that nothing from an earlier run is read.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/sar_flow
fi
rm -rf "$work"
mkdir -p "$work"
results=$work/results/ihp-sg13g2/tusmix_cal/base
logs=$work/logs/ihp-sg13g2/tusmix_cal/base
reports=$work/reports/ihp-sg13g2/tusmix_cal/base

# The detailed router's result can depend on its thread count, so the count
# is fixed rather than taken from the machine.
if ! /usr/bin/time -f "%U %S" -o "$work/cpu.txt" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        TUSMIX_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed; see $work/flow.log" >&2
    exit 1
fi

# OpenSTA, one corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { echo "run.sh: OpenSTA failed at $corner; see $work/sta_$corner.log" >&2; exit 1; }
done

# figures
python3 -m tusmix.sar_flow figures \
    --route-metrics "$logs/5_2_route.json" --route-report "$reports/5_route_drc.rpt" \
    --final-metrics "$logs/6_report.json" --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log"
read -r user kernel < "$work/cpu.txt"
awk -v user="$user" -v kernel="$kernel" 'BEGIN { printf "flow_cpu_s = %.1f\n", user + kernel }'

# SPICE netlist of kit cells, against the committed one
python3 -m tusmix.sar_flow netlist "$results/6_final.v" "$kit_spice" \
    "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$work/tusmix_cal.spice"
if cmp -s "$work/tusmix_cal.spice" spice/tusmix_cal.spice; then
    echo "netlist_differs = 0"
else
    echo "netlist_differs = 1"
fi
