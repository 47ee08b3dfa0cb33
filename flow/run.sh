#!/usr/bin/env bash
# Usage: flow/run.sh [work folder], build/flow/orfs by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# from scratch, since ORFS keeps stale results by their dates
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

results="$work/results/ihp-sg13g2/ramp_logic/base"
logs="$work/logs/ihp-sg13g2/ramp_logic/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "flow: $file missing" >&2; exit 1; }
done

# one corner a session
sta_corner() {
    TIMING_LIB="$platform/lib/$2" TIMING_ODB="$results/6_final.odb" TIMING_SPEF="$results/6_final.spef" \
        TIMING_SDC="$root/flow/ramp_logic.sdc" TIMING_CHECK="$3" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$1.log" 2>&1 \
        || { tail -n 20 "$1.log" >&2; echo "flow: openroad failed on the $1 corner" >&2; exit 1; }
}
sta_corner slow sg13g2_stdcell_slow_1p08V_125C.lib max
sta_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib min

# a figure that can't be read stops the script
figure() {
    local value
    value=$(sed -nE "$2" "$1" | tail -n 1)
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: no $3 in $1" >&2; exit 1; }
    echo "$value"
}
setup=$(figure slow.log 's/^worst slack max (-?[0-9.]+)$/\1/p' "setup slack")
hold=$(figure fast.log 's/^worst slack min (-?[0-9.]+)$/\1/p' "hold slack")
route=$(figure "$logs/5_2_route.log" 's/.*Number of violations = ([0-9]+).*/\1/p' "router violations")
antenna=$(figure slow.log 's/.*Found ([0-9]+) net violations.*/\1/p' "antenna violations")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route + antenna))"
