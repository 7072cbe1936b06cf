#!/usr/bin/env bash
# ============================================================================
# flow.sh -- sequencer through the OpenROAD flow and timing
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
results=$work/results/$platform/apuchop_seq/base
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" APUCHOP_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: make failed, see build/flow/flow.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------
route=$work/logs/$platform/apuchop_seq/base/5_2_route.json
[ -f "$results/6_final.odb" ] || { echo "flow: no 6_final.odb" >&2; exit 1; }
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$route") || {
    echo "flow: no router violation count in $route" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Slow and fast timing, 5% derate
# ----------------------------------------------------------------------------
lib=$FLOW_HOME/platforms/$platform/lib
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
setup=""
hold=""
for corner in slow fast; do
    cat > "$work/timing_$corner.tcl" <<TCL
read_liberty $lib/${liberty[$corner]}
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -format full_clock_expanded
report_check_types -clock_gating_setup -clock_gating_hold -recovery -removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
    openroad -no_init -exit "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1 || {
        echo "flow: timing at $corner failed, see build/flow/timing_$corner.log" >&2
        exit 1
    }
    max=$(awk '/^worst slack max/ {print $4}' "$work/timing_$corner.log")
    min=$(awk '/^worst slack min/ {print $4}' "$work/timing_$corner.log")
    if [ -z "$max" ] || [ -z "$min" ]; then
        echo "flow: no worst slack in build/flow/timing_$corner.log" >&2
        exit 1
    fi
    echo "$corner: setup slack $max ns, hold slack $min ns"
    setup="$setup $max"
    hold="$hold $min"
done

echo "route_violations = $violations"
echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -n 1)"
