#!/usr/bin/env bash
# control top (wake sequencer and offset trim) through OpenROAD-flow-scripts on sky130hd, with slack at both
# Liberty corners and route violations
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
config="$root/flow/sequencer/config.mk"

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

# tools and kit
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME; set FLOW_HOME"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

# yosys-abc hangs on a long TMPDIR when TERM is unset
export TMPDIR=/tmp

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

setting() {
    local line
    line=$("${orfs[@]}" -s "print-$1" 2> /dev/null | grep "^$1: ") || fail "the flow does not give $1"
    echo "${line#"$1: "}"
}

results="$(setting RESULTS_DIR)"
reports="$(setting REPORTS_DIR)"
logs="$(setting LOG_DIR)"
slow_lib="$(setting SLOW_LIB_FILES)"
fast_lib="$(setting FAST_LIB_FILES)"
declare -A corner_lib=([slow]="$slow_lib" [fast]="$fast_lib")
for corner in slow fast; do
    [ -r "${corner_lib[$corner]}" ] || fail "cannot read the $corner Liberty ${corner_lib[$corner]}"
done

# flow, from a clean folder
mkdir -p "$work"
cd "$work"
rm -rf results logs reports objects flow.log slack_*.log
if ! "${orfs[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow stopped; its log is $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# the router's report is empty when the layout is clean
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# violations after detailed routing, from the router's report and its last count in the log
route_violations=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
last=$(grep -E 'DRT-0199\]? +Number of violations = [0-9]+\.' "$logs/5_2_route.log" | tail -n 1) \
    || fail "no violation count in $logs/5_2_route.log"
logged=$(sed -E 's/.*= ([0-9]+)\./\1/' <<< "$last")
[ "$logged" = "$route_violations" ] \
    || fail "the router's report lists $route_violations violations and its log counts $logged"

# slack, one Liberty corner in each session, with the flow's own parasitics
for corner in slow fast; do
    SLACK_CORNER="$corner" SLACK_LIB="${corner_lib[$corner]}" SLACK_ODB="$results/6_final.odb" \
        SLACK_SPEF="$results/6_final.spef" SLACK_SDC="$root/flow/sequencer/constraint.sdc" \
        openroad -no_splash -threads 2 -exit "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1 \
        || { tail -n 20 "slack_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

number='-?[0-9]+\.[0-9]+'
for corner in slow fast; do
    for check in setup hold; do
        name="${check}_slack_${corner}_ns"
        grep -Ex "$name = $number" "slack_$corner.log" || fail "no $name in $work/slack_$corner.log"
    done
done
echo "route_violations = $route_violations"
