#!/usr/bin/env bash
# Icarus benches of the control top around the driver model: the wake sequence with trim held low, then the
# offset-trim search at several model offsets and sense thresholds. Prints bench_failures, with each failed
# check named, reset_unknowns, the outputs found unknown after reset, trim_ns, from trim to trim_done, and
# trim_residual_uv, the worst trimmed offset at the driver's input less twice the sense threshold.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/tests/sequencer_bench}"
mkdir -p "$work"

logic=("$root/logic/wake_sequencer.sv" "$root/logic/offset_trim.sv" "$root/logic/driver_control.sv"
    "$root/model/driver_model.sv")

# run name, bench module, parameters
runs=(
    "wake wake_sequencer_tb"
    "trim_full driver_control_tb -Pdriver_control_tb.OFFSET_MV=5.3 -Pdriver_control_tb.THRESHOLD_UV=12"
    "trim_negative driver_control_tb -Pdriver_control_tb.OFFSET_MV=-2.7 -Pdriver_control_tb.THRESHOLD_UV=-8 -Pdriver_control_tb.FULL=0"
    "trim_small driver_control_tb -Pdriver_control_tb.OFFSET_MV=0.123 -Pdriver_control_tb.THRESHOLD_UV=0 -Pdriver_control_tb.FULL=0"
    "trim_spread driver_control_tb -Pdriver_control_tb.OFFSET_MV=-6.1 -Pdriver_control_tb.THRESHOLD_UV=3 -Pdriver_control_tb.SPREAD=0.08 -Pdriver_control_tb.FULL=0"
    "trim_range_top driver_control_tb -Pdriver_control_tb.OFFSET_MV=8.95 -Pdriver_control_tb.THRESHOLD_UV=5 -Pdriver_control_tb.FULL=0"
    "trim_range_bottom driver_control_tb -Pdriver_control_tb.OFFSET_MV=-8.9 -Pdriver_control_tb.THRESHOLD_UV=5 -Pdriver_control_tb.FULL=0"
    "trim_above_range driver_control_tb -Pdriver_control_tb.OFFSET_MV=9.5 -Pdriver_control_tb.THRESHOLD_UV=5 -Pdriver_control_tb.FULL=0"
    "trim_below_range driver_control_tb -Pdriver_control_tb.OFFSET_MV=-9.5 -Pdriver_control_tb.THRESHOLD_UV=5 -Pdriver_control_tb.FULL=0"
)

# value of "name = number" in a log, empty when missing
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { value = $3 } END { print value }' "$2" |
        grep -E '^-?[0-9]+(\.[0-9]+)?$' || true
}

status=0
failures=0
unknowns=0
trim_ns=""
residual=""
for run in "${runs[@]}"; do
    read -r name module parameters <<< "$run"
    log="$work/$name.log"
    # shellcheck disable=SC2086
    if ! iverilog -g2012 -Wall -s "$module" $parameters -o "$work/$name.vvp" "${logic[@]}" \
        "$root/tests/cases/$module.sv" > "$log" 2>&1 || ! timeout 300 vvp -n "$work/$name.vvp" >> "$log" 2>&1; then
        echo "the $name run failed, see $log" >&2
        status=1
        continue
    fi
    sed -n "s/^FAIL /FAIL in $name /p" "$log"

    for name_in_log in bench_failures reset_unknowns; do
        [ -n "$(figure "$name_in_log" "$log")" ] || { echo "no $name_in_log in $log" >&2; status=1; }
    done
    failures=$((failures + $(figure bench_failures "$log")))
    unknowns=$((unknowns + $(figure reset_unknowns "$log")))

    if [ "$module" = driver_control_tb ]; then
        value=$(figure trim_ns "$log")
        worst=$(figure trim_residual_uv "$log")
        if [ -z "$value" ] || [ -z "$worst" ] || awk -v v="$value" 'BEGIN { exit !(v < 0) }'; then
            echo "no trim_ns or trim_residual_uv in $log" >&2
            status=1
            continue
        fi
        trim_ns=$(awk -v a="$trim_ns" -v b="$value" 'BEGIN { print (a == "" || b > a) ? b : a }')
        residual=$(awk -v a="$residual" -v b="$worst" 'BEGIN { print (a == "" || b > a) ? b : a }')
    fi
done

[ "$status" -eq 0 ] || exit 1
echo "bench_failures = $failures"
echo "reset_unknowns = $unknowns"
echo "trim_ns = $trim_ns"
echo "trim_residual_uv = $residual"
