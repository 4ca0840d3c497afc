#!/usr/bin/env bash
# Icarus bench of the wake sequencer around the driver model: prints bench_failures, with each failed
# check named, and reset_unknowns, the outputs found unknown after reset.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/tests/sequencer_bench}"
mkdir -p "$work"

iverilog -g2012 -Wall -s wake_sequencer_tb -o "$work/bench.vvp" \
    "$root/logic/wake_sequencer.sv" "$root/model/driver_model.sv" "$root/tests/cases/wake_sequencer_tb.sv"
timeout 300 vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1

grep -E '^FAIL ' "$work/bench.log" || true
status=0
for figure in bench_failures reset_unknowns; do
    grep -E "^$figure = [0-9]+\$" "$work/bench.log" || { echo "no $figure in $work/bench.log" >&2; status=1; }
done
exit $status
