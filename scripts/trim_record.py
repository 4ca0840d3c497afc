"""Trimmed offset of one corner or mismatch sample: the transistors give the untrimmed offset, the trim
weight and the sense threshold, and the trim logic searches around the driver model with them."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as bench  # noqa: E402
from model_bench import ROOT, BenchError, printed  # noqa: E402

DECKS = ["dac", "sense", "noise"]
CODES = 511
LOGIC = ["logic/driver_control.sv", "logic/wake_sequencer.sv", "logic/offset_trim.sv"]

# the last decisions integrate eight chop periods of 320 ns
WINDOW_S = 8 * 320e-9


def weight(offset_low, offset_high):
    """Offset change at the driver's input per LSB of the binary code, from its two ends."""
    step = (offset_low - offset_high) / CODES
    if not step > 0:
        raise BenchError(f"raising the code moves the offset by {step * 1e6:.3g} uV per LSB, not down")
    return step


def decision_noise(density):
    """Rms noise at the driver's input of one integrate-and-dump window, from the density of
    V(sp) - V(sn) at the chop frequency, which doubles at the driver's input."""
    if not density > 0:
        raise BenchError(f"the summing nodes' noise density is {density:.3g} V/rtHz")
    return 2 * density * math.sqrt(1 / (2 * WINDOW_S))


def figures_of(log_text):
    found = {}
    for name in ("trim_ns", "trim_code", "trimmed_signed_uv", "trimmed_uv"):
        values = re.findall(rf"^{name} = (\S+)$", log_text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the search printed {len(values)} '{name} = ' lines, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{name}: '{values[0]}' is not a number") from None
    return found


def run_search(parameters, vdd, work):
    with open(os.path.join(work, "trim_parameters.svh"), "w") as handle:
        handle.write(",\n".join(f"    .{name}({value:.9g})" for name, value in parameters.items()) + "\n")
    binary = os.path.join(work, "trim_record.vvp")
    sources = [os.path.join(ROOT, "model", "driver_model.sv")] + [os.path.join(ROOT, path) for path in LOGIC]
    sources.append(os.path.join(ROOT, "tests", "cases", "trim_record_tb.sv"))
    compile_result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", work, "-s", "trim_record_tb", "-o", binary]
                                    + sources, capture_output=True, text=True, timeout=300)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog: {compile_result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}"], capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, "trim_record.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp failed on the search, see {work}/trim_record.log")
    return figures_of(result.stdout)


def main():
    environment, work, vdd = bench.prepare()
    logs = {name: bench.run_deck(name, environment, work, folder="trim_record") for name in DECKS}

    offset = printed(logs["dac"], "offset_mid_v")
    lsb = weight(printed(logs["dac"], "offset_low_v"), printed(logs["dac"], "offset_high_v"))
    threshold = printed(logs["sense"], "threshold_v")
    noise = decision_noise(printed(logs["noise"], "pins_density_v"))

    parameters = {"VDD_V": vdd, "OFFSET_V": offset, "DAC_WEIGHT_V": lsb, "SENSE_THRESHOLD_V": threshold,
                  "STEP_NS": 0.1}
    found = run_search(parameters, vdd, work)

    print(f"untrimmed_mv = {offset * 1e3:.4f}")
    print(f"dac_weight_uv = {lsb * 1e6:.4f}")
    print(f"sense_threshold_uv = {threshold * 1e6:.4f}")
    print(f"summing_noise_uv = {noise * 1e6:.3f}")
    print(f"record_trim_ns = {found['trim_ns']:.1f}")
    print(f"record_code = {found['trim_code']:.0f}")
    print(f"record_signed_uv = {found['trimmed_signed_uv']:.3f}")
    print(f"record_uv = {found['trimmed_uv']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"trim_record.py: {error}", file=sys.stderr)
        sys.exit(1)
