#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here=$root/flow/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/code_logic/base
reports=$work/reports/ihp-sg13g2/code_logic/base
logs=$work/logs/ihp-sg13g2/code_logic/base
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# clock period against the benches'
bench_period=$(cd "$root" && python3 -c 'from dubscpa.stimulus import CLOCK_PERIODS, PERIOD; print(CLOCK_PERIODS * PERIOD * 1e9)') \
    || fail "cannot read the benches' clock period from dubscpa.stimulus"
sdc_period=$(awk '$1 == "set" && $2 == "clk_period" { print $3; exit }' "$here/constraint.sdc")
[[ -n $sdc_period ]] || fail "no clk_period in $here/constraint.sdc"
awk -v a="$sdc_period" -v b="$bench_period" 'BEGIN { exit !(a - b < 0.001 && b - a < 0.001) }' \
    || fail "constraint.sdc clocks at $sdc_period ns, the benches at $bench_period ns"

# stock flow
# make starts in the run folder because some steps write into the current one.
# qt (the final report's images) and yosys (its history) get folders there too,
# so that nothing lands in HOME or /tmp
mkdir -p -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime XDG_STATE_HOME=$work/state
(
    cd "$work"
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" NUM_CORES=1 \
        DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
        synth floorplan place cts route "$logs/6_report.log"
) >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }

# routed timing, one liberty corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef FLOW_SDC=$here/constraint.sdc \
        CORNER_LIB=$liberty RESULT_FILE=$work/$corner.txt \
        openroad -no_init -no_splash -threads 1 -exit "$here/slack.tcl" >"$work/$corner.log" 2>&1 \
        || { tail -20 "$work/$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

figure() {
    awk -v key="$2" '$1 == key && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { print $2; found = 1 }
        END { exit !found }' "$work/$1.txt" || fail "no $2 figure in $work/$1.txt"
}

worse() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

slow_setup=$(figure slow setup)
fast_setup=$(figure fast setup)
slow_hold=$(figure slow hold)
fast_hold=$(figure fast hold)
antennas=$(figure slow antennas)
setup=$(worse "$slow_setup" "$fast_setup")
hold=$(worse "$slow_hold" "$fast_hold")

# the router leaves an empty report when it ends clean, so its count in the
# step's metrics must agree with the report
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[ "$drc" = "$drc_metric" ] || fail "DRC report lists $drc violations, the router counted $drc_metric"

printf "setup slack: %.3f ns slow, %.3f ns fast\n" "$slow_setup" "$fast_setup"
printf "hold slack: %.3f ns slow, %.3f ns fast\n" "$slow_hold" "$fast_hold"
echo "route violations: $drc detailed-route DRC, $antennas antenna"
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "route_violations = $((drc + antennas))"
times >"$work/times.txt"
awk 'END { print "cpu time of the tools: " $1 " user, " $2 " system" }' "$work/times.txt"
