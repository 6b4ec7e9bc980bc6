#!/usr/bin/env bash
# flagic_ctrl through OpenROAD-flow-scripts' stock flow ($FLOW_HOME), platform ihp-sg13g2:
# synthesis (yosys, read_slang), floorplan, placement, clock tree, routing, then the routed logic
# timed at the kit's slow and fast corners, one at a time, with a 5 % derate (flow/sta.tcl).
# Clocks: pclk at 100 ns (10 MHz); CLK (1 MHz) is sampled by a synchroniser (flow/flagic_ctrl.sdc).
# Run from the repository's root; build output goes to build/flow/ (emptied first).
# Prints setup_slack_ns, hold_slack_ns (the worse corner's) and route_violations (detailed
# routing's count); exits non-zero when a step fails.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BUILD="$ROOT/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export FLAGIC_ROOT="$ROOT"
export TMPDIR=/tmp                    # yosys-abc's scratch
export NUM_CORES="${NUM_CORES:-2}"    # the machine's cores are shared

rm -rf "$BUILD"
mkdir -p "$BUILD"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$BUILD" finish \
        > "$BUILD/flow.log" 2>&1; then
    tail -n 40 "$BUILD/flow.log" >&2
    echo "flow: the stock flow failed (build/flow/flow.log)" >&2
    exit 1
fi
results="$BUILD/results/ihp-sg13g2/flagic_ctrl/base"
reports="$BUILD/reports/ihp-sg13g2/flagic_ctrl/base"
logs="$BUILD/logs/ihp-sg13g2/flagic_ctrl/base"
for f in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$f" ] || { echo "flow: $f missing" >&2; exit 1; }
done

platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A libs=([slow]="$platform/sg13g2_stdcell_slow_1p08V_125C.lib"
                 [fast]="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib")
for corner in slow fast; do
    STA_CORNER=$corner STA_LIBS="${libs[$corner]}" FLOW_RESULTS="$results" \
        openroad -exit -no_init -no_splash -threads 1 "$ROOT/flow/sta.tcl" \
        > "$BUILD/sta_$corner.log" 2>&1 || { tail -n 20 "$BUILD/sta_$corner.log" >&2; exit 1; }
done

# worst of the two corners
figure() {   # figure NAME: the worst (least) of NAME_slow and NAME_fast
    local v
    v=$(grep -h -E "^$1_(slow|fast) = " "$BUILD"/sta_slow.log "$BUILD"/sta_fast.log |
        awk '{print $3}' | sort -g | head -n 1)
    [ -n "$v" ] || { echo "flow: $1 not found in the timing logs" >&2; exit 1; }
    echo "$v"
}
for corner in slow fast; do
    grep -h -E "^(setup|hold)_slack_ns_$corner = " "$BUILD/sta_$corner.log" | sed 's/^/# /'
done
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)

# detailed routing's violations: the last count in its log, and the entries of its final report
drt_log="$logs/5_2_route.log"
[ -s "$drt_log" ] || { echo "flow: 5_2_route.log missing" >&2; exit 1; }
count=$(grep -oE "Number of violations = [0-9]+" "$drt_log" | tail -n 1 | grep -oE "[0-9]+$" || true)
[ -n "$count" ] || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }
entries=0
[ -f "$reports/5_route_drc.rpt" ] && entries=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
violations=$(( count > entries ? count : entries ))

echo "# flow wall time: $(( $(date +%s) - start )) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
