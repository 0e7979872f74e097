#!/usr/bin/env bash
# The skip controller through the stock OpenROAD flow on sky130hd, then timed at each corner.
set -euo pipefail
cd "$(dirname "$0")/.."
export PROJECT_ROOT=$PWD
work=$PROJECT_ROOT/build/flow
log=$work/flow.log

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "flow: no flow in $FLOW_HOME" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"

# at most two cores, since the machine is shared with the simulations
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: a stage failed, see $log" >&2
    exit 1
fi
results=$work/results/sky130hd/skipctl/base
reports=$work/reports/sky130hd/skipctl/base
metrics=$work/logs/sky130hd/skipctl/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$metrics"; do
    [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# the router's own count, which must agree with its marker report
drc=$(python3 -c "import json, sys; print(int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors']))" "$metrics") ||
    { echo "flow: no detailed-routing DRC count in $metrics" >&2; exit 1; }
markers=$(grep -c 'violation type' "$reports/5_route_drc.rpt" 2>/dev/null || true)
if [ "$drc" = 0 ] && [ "${markers:-0}" != 0 ]; then
    echo "flow: the router counts no violation but its report lists $markers" >&2
    exit 1
fi

# the one figure that a timing log must print, exactly once
read_figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)$/\1/p" "$2")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] ||
        { echo "flow: no single $1 in $2" >&2; return 1; }
    echo "$value"
}

# slow and fast Liberty at both ends of their temperature ranges
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
setup=""
hold=""
unrouted=""
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    FLOW_RESULTS=$results FLOW_SDC=$PROJECT_ROOT/flow/constraint.sdc \
        FLOW_LIBERTY=$library/sky130_fd_sc_hd__$corner.lib \
        openroad -no_init -no_splash -exit flow/timing.tcl >"$work/timing_$corner.log" 2>&1 ||
        { tail -n 20 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
    corner_setup=$(read_figure setup_slack_ns "$work/timing_$corner.log")
    corner_hold=$(read_figure hold_slack_ns "$work/timing_$corner.log")
    unrouted=$(read_figure unrouted_nets "$work/timing_$corner.log")
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns"
    setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
    hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
done

# a slack of 1e30 means that nothing was timed
python3 -c "import sys; sys.exit(abs($setup) > 1e6 or abs($hold) > 1e6)" ||
    { echo "flow: no path was timed" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + unrouted))"
