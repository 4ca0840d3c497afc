"""Long record of the driver model into an ideal sampler, and its spectrum, written to doc/model_record.rst."""

import argparse
import math
import os
import subprocess
import sys
import time as time_module

import numpy as np

import model_bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
COMMAND = "make model-record"

STEP_NS = 1.0
SAMPLES = 16384
CYCLES = 1637
SAMPLE_RATE_HZ = 1.0e6
ACQUISITION_NS = 200.0
AMPLITUDE_V = 0.8
HARMONICS = 9


class RecordError(Exception):
    pass


def read_samples(path, count):
    if not os.path.isfile(path):
        raise RecordError(f"no samples in {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["index", "time", "vid", "vod"]:
            raise RecordError(f"{path}: unexpected header {header}")
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape != (count, 4):
        raise RecordError(f"{path}: expected {count} rows of 4 fields, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    if np.any(data[:, 0] != np.arange(count)):
        raise RecordError(f"{path}: sample indices out of order")
    return data[:, 1] * 1e-9, data[:, 2], data[:, 3]


def spectrum(samples, cycles, harmonics=HARMONICS):
    """SNDR and THD in dB of a coherently sampled tone in bin `cycles`, with no window."""
    count = len(samples)
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count // 2:
        raise RecordError(f"{cycles} cycles in {count} samples is not coherent")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    if signal <= 0:
        raise RecordError("no tone in the record")
    bins = []
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % count
        bins.append(min(folded, count - folded))
    distortion = sum(power[index] for index in bins)
    rest = power[1:].sum() - signal
    floor = 1e-300
    return (10 * math.log10(signal / max(rest, floor)), 10 * math.log10(max(distortion, floor) / signal))


def settling_error(time, vid, vod, frequency, closed_gain, offset):
    """Error of each sample against the static transfer, the delay and gain error that fit it best,
    and what is left after both."""
    error = vod + closed_gain * (vid + offset)
    slope = -closed_gain * AMPLITUDE_V * 2 * math.pi * frequency * np.cos(2 * math.pi * frequency * time)
    level = -closed_gain * AMPLITUDE_V * np.sin(2 * math.pi * frequency * time)
    (delay, gain_error), *_ = np.linalg.lstsq(np.column_stack([-slope, level]), error, rcond=None)
    residual = error + delay * slope - gain_error * level
    return error, float(delay), float(gain_error), residual


def run(work, step_ns=STEP_NS, samples=SAMPLES, cycles=CYCLES):
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, "model_record.vvp")
    samples_path = os.path.join(work, "samples.txt")
    overrides = [f"-Pmodel_record_tb.STEP_NS={step_ns}", f"-Pmodel_record_tb.SAMPLES={samples}",
                 f"-Pmodel_record_tb.CYCLES={cycles}", f"-Pmodel_record_tb.SAMPLE_PERIOD_NS={1e9 / SAMPLE_RATE_HZ}",
                 f"-Pmodel_record_tb.ACQUISITION_NS={ACQUISITION_NS}", f"-Pmodel_record_tb.AMPLITUDE_V={AMPLITUDE_V}"]
    subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", binary,
                    os.path.join(ROOT, "model", "driver_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "model_record_tb.sv")], check=True)
    # the time-out only catches a hung simulation
    subprocess.run(["vvp", "-n", binary, f"+out={samples_path}"], check=True, timeout=3600,
                   stdout=subprocess.DEVNULL)
    return samples_path


def report(time, vid, vod, commit, elapsed):
    frequency = CYCLES * SAMPLE_RATE_HZ / SAMPLES
    sndr, thd = spectrum(vod, CYCLES)
    defaults = model_bench.model_defaults()
    loop = 0.5 * 10 ** (defaults["GAIN_DB"] / 20)
    error, delay, gain_error, residual = settling_error(time, vid, vod, frequency, loop / (1 + loop),
                                                        defaults["OFFSET_V"])
    rows = [
        ("SNDR", f"{sndr:.1f} dB"),
        ("THD, harmonics 2 to 9", f"{thd:.1f} dB"),
        ("settling error at the sample instants, largest", f"{np.abs(error).max() * 1e3:.3f} mV"),
        ("settling error at the sample instants, rms", f"{np.sqrt(np.mean(error ** 2)) * 1e3:.3f} mV"),
        ("delay that fits the error best", f"{delay * 1e9:.2f} ns"),
        ("gain error that fits it best", f"{gain_error * 1e6:.1f} ppm"),
        ("error left after both, largest", f"{np.abs(residual).max() * 1e6:.2f} uV"),
        ("Icarus run time", f"{elapsed:.0f} s"),
    ]
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = "=" * width + "  " + "=" * value_width
    table = [rule, "Figure".ljust(width) + "  " + "Value", rule]
    table += [name.ljust(width) + "  " + value for name, value in rows]
    table.append(rule)
    return f"""Model record
============

This page is written by ``scripts/model_record.py`` (``{COMMAND}``) at commit {commit}. Do not edit it by hand.

The real-number model of the driver, with its default parameters (the tt values of the model bench run that the Driver model page names), drives an ideal sampler. The input is a full-scale sine of 1.6 Vpp differential at {frequency / 1e3:.4f} kHz ({CYCLES} cycles in {SAMPLES} samples, so the record is coherent and needs no window). The converter runs at {SAMPLE_RATE_HZ / 1e6:g} MS/s, and each sample is taken at the end of a {ACQUISITION_NS:g} ns acquisition window, that is {ACQUISITION_NS:g} ns after the start of each conversion period. The sampler is ideal, so it neither loads the driver nor kicks charge back into it, and the 10 pF load of the model stays connected. The record starts 30 us after power_on and preset rise together, with preset held for 1.12 us. Icarus runs the model with a fixed step of {STEP_NS:g} ns, which ``tests/test_model_bench.py`` compares with a step of 0.25 ns on a short record.

{chr(10).join(table)}

The settling error of a sample is its difference from the model's static transfer of the input at the same instant. It is almost all the delay of the closed loop at the tone frequency, which the converter sees as a fixed delay of the sampled signal. The small gain error at the tone comes from the slow pole-zero pair.

Transistor noise is not in the model, so the SNDR is set by the model's own distortion and the arithmetic. The model's only nonlinearity is its soft slew limit, so the THD above is a property of that limit and not a prediction of the transistors' distortion, which the thd bench measures.
"""


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_record"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "model_record.rst"))
    arguments = parser.parse_args(argv[1:])
    try:
        started = time_module.monotonic()
        samples_path = run(arguments.work)
        elapsed = time_module.monotonic() - started
        time, vid, vod = read_samples(samples_path, SAMPLES)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        text = report(time, vid, vod, commit, elapsed)
    except (RecordError, model_bench.BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired,
            OSError) as error:
        print(f"model_record.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
