"""Trimmed offset of one corner or mismatch sample: the transistors give the untrimmed offset, the weight of
each trim pin and the sense threshold, and the trim logic searches around the driver model with them."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as bench  # noqa: E402
from model_bench import ROOT, BenchError, printed  # noqa: E402

DECKS = ["dac", "sense", "noise"]
LOGIC = ["logic/driver_control.sv", "logic/wake_sequencer.sv", "logic/offset_trim.sv"]
PINS = ["t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "t8", "t9", "t_half"]
FIGURES = ["trim_ns", "trimmed_signed_uv", "trimmed_uv"]

# the reset code of the logic and the model, t9 down to t0, and t_half
RESET_CODE = "1000100100"
RESET_HALF = "1"

# the last decisions integrate eight chop periods of 320 ns
WINDOW_S = 8 * 320e-9


def weights(log_text):
    """Offset change at the driver's input of each pin, from the offsets with the pin low and high and every
    other pin at the reset code."""
    found = {}
    for pin in PINS:
        weight = printed(log_text, f"offset_{pin}_low_v") - printed(log_text, f"offset_{pin}_high_v")
        if not weight > 0:
            raise BenchError(f"raising {pin} moves the offset by {-weight * 1e6:.3g} uV, not down")
        found[pin] = weight
    return found


def parameter_name(pin):
    return "TRIM_WEIGHT_" + pin.removeprefix("t_").upper() + "_V"


def code_of(log_text):
    """The final code of the search as its bits, t9 down to t0, and t_half."""
    code = re.findall(r"^trim_code = ([01]{10})\s*$", log_text, re.MULTILINE)
    half = re.findall(r"^trim_half = ([01])\s*$", log_text, re.MULTILINE)
    if len(code) != 1 or len(half) != 1:
        raise BenchError(f"the search printed {len(code)} good 'trim_code = ' and {len(half)} good 'trim_half = ' "
                         "lines, expected one of each")
    return code[0], half[0]


def applied_trim(code, half, found):
    """Offset that a code removes at the driver's input against the reset code, from the measured weights."""
    levels = dict(zip(PINS, [int(bit) for bit in reversed(code)] + [int(half)]))
    reset = dict(zip(PINS, [int(bit) for bit in reversed(RESET_CODE)] + [int(RESET_HALF)]))
    return sum((levels[pin] - reset[pin]) * found[pin] for pin in PINS)


def decision_noise(density):
    """Rms noise at the driver's input of one integrate-and-dump window, from the density of
    V(sp) - V(sn) at the chop frequency, which doubles at the driver's input."""
    if not density > 0:
        raise BenchError(f"the summing nodes' noise density is {density:.3g} V/rtHz")
    return 2 * density * math.sqrt(1 / (2 * WINDOW_S))


def figures_of(log_text):
    return {name: printed(log_text, name) for name in FIGURES}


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
    return figures_of(result.stdout), code_of(result.stdout)


def main():
    environment, work, vdd = bench.prepare()
    logs = {name: bench.run_deck(name, environment, work, folder="trim_record") for name in DECKS}

    offset = printed(logs["dac"], "offset_reset_v")
    found = weights(logs["dac"])
    threshold = printed(logs["sense"], "threshold_v")
    noise = decision_noise(printed(logs["noise"], "pins_density_v"))

    parameters = {"VDD_V": vdd, "OFFSET_V": offset}
    parameters.update({parameter_name(pin): found[pin] for pin in PINS})
    parameters.update({"SENSE_THRESHOLD_V": threshold, "STEP_NS": 0.1})
    figures, (code, half) = run_search(parameters, vdd, work)

    print(f"untrimmed_mv = {offset * 1e3:.4f}")
    for pin in PINS:
        print(f"weight_{pin.removeprefix('t_')}_uv = {found[pin] * 1e6:.4f}")
    print(f"sense_threshold_uv = {threshold * 1e6:.4f}")
    print(f"summing_noise_uv = {noise * 1e6:.3f}")
    print(f"record_trim_ns = {figures['trim_ns']:.1f}")
    print(f"record code t9 to t0 {code}, t_half {half}")
    print(f"record_applied_uv = {applied_trim(code, half, found) * 1e6:.3f}")
    print(f"record_signed_uv = {figures['trimmed_signed_uv']:.3f}")
    print(f"record_uv = {figures['trimmed_uv']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"trim_record.py: {error}", file=sys.stderr)
        sys.exit(1)
