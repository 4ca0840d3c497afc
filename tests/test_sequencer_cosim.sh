#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/sequencer_cosim
passed=0
failed=0

pass() {
    passed=$((passed + 1))
    echo "pass  $1"
}

fail() {
    failed=$((failed + 1))
    echo "FAIL  $1: $2"
}

# value of "name = number" in a log, empty when missing or not a number
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { value = $3 } END { print value }' "$2" |
        grep -E '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
}

check() {
    local name=$1 min=$2 max=$3 log=$4 value
    value=$(figure "$name" "$log")
    if [ -z "$value" ]; then
        fail "$name" "missing from $(basename "$log")"
    elif awk -v v="$value" -v lo="$min" -v hi="$max" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        pass "$name = $value"
    else
        fail "$name" "$value outside $min to $max"
    fi
}

rm -rf "$work"
mkdir -p "$work"

# designs for d_cosim
built=yes
if make -C "$root" -f logic/logic.mk build/logic/wake_sequencer.vvp build/logic/driver_control.vvp \
    > "$work/make.log" 2>&1; then
    pass "build/logic/wake_sequencer.vvp and build/logic/driver_control.vvp"
else
    built=no
    fail "build/logic/wake_sequencer.vvp and build/logic/driver_control.vvp" "make failed, see $work/make.log"
fi

# ngspice run
# the .vvp is linked into the run folder, as signoff does, because ngspice
# lower-cases the sim_args string and does not expand $ROOT in it
# each deck runs in its own folder, with its design linked in
# ngspice runs only after a good build, because an old .vvp would still load
cosim() {
    local design=$1 include=$2 deck=$3 folder=$work/$3
    mkdir -p "$folder"
    ln -s "$root/build/logic/$design.vvp" "$folder/$design.vvp"
    sed -e "s#\$ROOT/build/logic/$design.vvp#./$design.vvp#" "$root/benches/$include" > "$folder/$include"
    sed -e "s#\$ROOT/benches/$include#$folder/$include#" "$root/tests/cases/$deck.sp" > "$folder/$deck.sp"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

    log=$work/$deck.log
    : > "$log"
    local status=0 errors
    if [ "$built" = yes ]; then
        (cd "$folder" && timeout 300 ngspice -b "$deck.sp") > "$log" 2>&1
        status=$?
    fi
    errors=$(grep -E -v '^[a-z_][a-z_0-9]* *= ' "$log" |
        grep -E -i 'error|failed|mismatched|unable to open|cannot open|reused|time reversal|impossible|in the past')
    if [ "$built" = no ]; then
        fail "ngspice run of $deck" "not run because the design did not build"
    elif [ "$status" -ne 0 ]; then
        fail "ngspice run of $deck" "exit status $status, see $log"
    elif [ -n "$errors" ]; then
        fail "ngspice run of $deck" "$(echo "$errors" | head -n 1)"
    else
        pass "ngspice run of $deck"
    fi
}

cosim wake_sequencer sequencer.inc sequencer_cosim

check idle_max_v -0.01 0.18 "$log"
check power_on_delay_ns 40 60 "$log"
check preset_skew_ns -0.05 0.05 "$log"
check preset_width_ns 1119.5 1120.5 "$log"
check ready_delay_ns 239.5 240.5 "$log"
check power_on_rise_ns 0.3 0.9 "$log"
check power_on_fall_ns 0.3 0.9 "$log"
check power_on_drop_mv -5 5 "$log"
check off_delay_ns 40 60 "$log"
check ready_off_delay_ns 40 60 "$log"
check off_max_v -0.01 0.18 "$log"
check abort_delay_ns 40 60 "$log"
check abort_preset_delay_ns 40 60 "$log"
check abort_ready_max_v -0.01 0.18 "$log"
check abort_max_v -0.01 0.18 "$log"
check rearm_preset_width_ns 1119.5 1120.5 "$log"
check rearm_ready_delay_ns 239.5 240.5 "$log"

# the control top, with the decisions of tests/cases/control_cosim.sp
cosim driver_control control.inc control_cosim
# codes as the bits t9 to t0 read in binary: 1000100100, 1000000000 and 1010010110
check code_before 548 548 "$log"
check half_before 1 1 "$log"
check code_first_trial 512 512 "$log"
check half_first_trial 0 0 "$log"
check code_final 662 662 "$log"
check half_final 1 1 "$log"
check trim_done_drop_mv -5 5 "$log"
check start_delay_ns 40 60 "$log"
check settle_reset_ns 479.5 480.5 "$log"
check chop_period_ns 319.5 320.5 "$log"
check chop_start_ns 159.5 160.5 "$log"
check integrate_width_ns 1319.5 1320.5 "$log"
check latch_start_ns 1279.5 1280.5 "$log"
check latch_width_ns 39.5 40.5 "$log"
check decide_delay_ns 19.5 20.5 "$log"
check trim_time_ns 20780 20820 "$log"
check trim_on_skew_ns -0.05 0.05 "$log"
check ready_delay_ns 239.5 240.5 "$log"

# Icarus bench at the default counts and at the shortest ones
for variant in default short; do
    parameters=()
    if [ "$variant" = short ]; then
        parameters=(-Pwake_sequencer_tb.COUNT=1 -Pwake_sequencer_tb.READY_DELAY=1 -Pwake_sequencer_tb.CHECK_OUTPUT=0)
    fi
    log=$work/icarus_$variant.log
    if iverilog -g2012 -Wall -s wake_sequencer_tb "${parameters[@]}" -o "$work/icarus_$variant.vvp" \
        "$root/logic/wake_sequencer.sv" "$root/logic/offset_trim.sv" "$root/logic/driver_control.sv" \
        "$root/model/driver_model.sv" "$root/tests/cases/wake_sequencer_tb.sv" > "$log" 2>&1 &&
        timeout 120 vvp -n "$work/icarus_$variant.vvp" >> "$log" 2>&1; then
        pass "Icarus $variant run"
    else
        fail "Icarus $variant run" "see $log"
    fi
    check bench_failures 0 0 "$log"
    check reset_unknowns 0 0 "$log"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
