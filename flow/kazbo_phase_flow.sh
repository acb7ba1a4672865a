#!/usr/bin/env bash
# ==============================================================================
# kazbo_phase_flow.sh       phase logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
rm -rf "$run/orfs"
mkdir -p "$run/orfs"
results=$run/orfs/results/sky130hd/kazbo_phase/base
logs=$run/orfs/logs/sky130hd/kazbo_phase/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Synthesis to routed layout
# ------------------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
        finish > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log" >&2
    echo "flow failed, see $run/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Slack, one corner loaded at a time
# ------------------------------------------------------------------------------
# The routed database is timed with the flow's extracted parasitics, the slow
# corner for setup and the fast corner for hold.
slack() {
    local corner=$1 lib=$2 check=$3
    cat > "$run/sta_$corner.tcl" <<TCL
read_liberty $libs/$lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay $check -group_path_count 4 -format full_clock_expanded
report_check_types -violators
puts "worst_slack [sta::worst_slack -$check]"
TCL
    openroad -exit -no_init "$run/sta_$corner.tcl" > "$run/sta_$corner.log" 2>&1 \
        || { echo "timing failed, see $run/sta_$corner.log" >&2; exit 1; }
    sed -n 's/^worst_slack \([-0-9.e+]*\)$/\1/p' "$run/sta_$corner.log"
}
setup=$(slack slow sky130_fd_sc_hd__ss_100C_1v60.lib max)
hold=$(slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib min)

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for value in "$setup" "$hold" "$violations"; do
    [[ $value =~ $number ]] || { echo "unreadable figure: '$value'" >&2; exit 1; }
done

# OpenSTA reports a slack of 1e30 when no path is timed.
for value in "$setup" "$hold"; do
    python3 -c 'import sys; sys.exit(abs(float(sys.argv[1])) > 1e6)' "$value" \
        || { echo "no timed path behind slack $value" >&2; exit 1; }
done
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "route_violations = $violations"

# CPU time of this script and its children, user then system
times >&2
