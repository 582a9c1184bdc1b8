#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
stage=ihp-sg13g2/band_select/base
results=$work/results/$stage
reports=$work/reports/$stage
logs=$work/logs/$stage

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# A figure that is not a number fails the run.
check() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure for $1"
}

result() {
    awk -v corner="$1" -v name="$2" '$1 == "result" && $2 == corner && $3 == name { print $4 }' \
        "$work/timing_$1.log"
}

# stock flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the stock flow failed, see $work/flow.log"
fi

# The flow's KLayout deck runs without its density rules, because fill is added at chip level.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" \
    > "$logs/6_drc.log" 2>&1 || fail "KLayout DRC failed, see $logs/6_drc.log"

# timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER_NAME=$corner CORNER_LIB=$library RESULTS=$results SDC=$root/flow/band_select.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
        > "$work/timing_$corner.log" 2>&1 || fail "the timing session at $corner failed, see $work/timing_$corner.log"
    if grep -E "^(Warning|Error)|\[(WARNING|ERROR)" "$work/timing_$corner.log" >&2; then
        fail "the timing session at $corner warned, see $work/timing_$corner.log"
    fi
done

# layout figures
route_drc=$(grep "DRT-0199" "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*= *([0-9]+)\..*/\1/' || true)
check "detailed route DRC" "$route_drc"
antenna_nets=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$work/timing_slow.log")
check "antenna nets" "$antenna_nets"
antenna_pins=$(sed -nE 's/.*ANT-0001\] Found ([0-9]+) pin violations.*/\1/p' "$work/timing_slow.log")
check "antenna pins" "$antenna_pins"
klayout_drc=$(sed -nE 's/^Number of DRC errors: ([0-9]+).*/\1/p' "$logs/6_drc.log")
check "KLayout DRC" "$klayout_drc"
violations=$((route_drc + antenna_nets + antenna_pins + klayout_drc))
echo "layout: detailed route DRC $route_drc, antenna nets $antenna_nets and pins $antenna_pins, KLayout DRC $klayout_drc"

# timing figures
for corner in slow fast; do
    line="$corner:"
    for name in setup hold slew_violations capacitance_violations fanout_violations; do
        value=$(result $corner $name)
        check "$name at $corner" "$value"
        # With no constrained path OpenSTA reports a slack near 1e30.
        if [[ $name == setup || $name == hold ]] && awk -v x="$value" 'BEGIN { exit !(x > 1000 || x < -1000) }'; then
            fail "no constrained $name path at $corner"
        fi
        declare "${name}_$corner=$value"
        line="$line $name $value"
    done
    echo "$line"
done

# Electrical violations count once, at the corner with more of them.
for name in slew_violations capacitance_violations fanout_violations; do
    slow=${name}_slow
    fast=${name}_fast
    violations=$((violations + (${!slow} > ${!fast} ? ${!slow} : ${!fast})))
done

echo "cells: $(result slow cells) placed, $(result slow logic_cells) of them not fill"
echo "area: $(result slow logic_area) um2 of cells in a $(result slow die) um die"

echo "violations = $violations"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
