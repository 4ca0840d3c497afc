#!/usr/bin/env bash
# Icarus reset test of the wake sequencer: prints reset_unknowns, the outputs found unknown after reset.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/tests/sequencer_reset}"
mkdir -p "$work"

iverilog -g2012 -Wall -s wake_sequencer_tb -o "$work/reset.vvp" \
    "$root/logic/wake_sequencer.sv" "$root/tests/cases/wake_sequencer_tb.sv"
timeout 120 vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1

# the same bench also counts functional failures, which belong to the bench around the driver model
line=$(grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log") || { echo "no reset_unknowns in $work/reset.log" >&2; exit 1; }
echo "$line"
