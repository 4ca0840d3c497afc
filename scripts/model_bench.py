"""Model parameters from transistor runs, and the model's 1.6 V step against the transistors' own."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

LEAVES = ["bias", "input_stage", "aux_n", "aux_p", "output_stage", "cmfb", "trim_dac", "trim_sense"]
DECKS = ["loop", "bias", "slew", "step"]
BAND_V = 0.8e-3
BETA = 0.5


class BenchError(Exception):
    pass


# decks

def amplifier_without_leaves(text):
    """The amplifier's netlist with its includes of the leaf cells dropped, because the leaves come
    from the netlist that signoff gives (extracted where drawn)."""
    kept = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and os.path.splitext(os.path.basename(match.group(1)))[0] in LEAVES:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def expand(text, environment):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "ROOT"):
        text = text.replace("$" + name, environment[name])
    return text


def run_deck(name, environment, work, folder="model"):
    with open(os.path.join(ROOT, "benches", folder, name + ".sp")) as handle:
        deck = expand(handle.read(), environment)
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(work, name + ".log")
    with open(log_path, "w") as log:
        # the time-out only catches a hung simulator
        result = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                timeout=1800)
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {log_path}")
    errors = [line for line in log_text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}.sp: {errors[0].strip()}")
    return log_text


def printed(log_text, name):
    """A value that a deck echoed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = ' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name}: '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


# parameters

def loop_figures(frequency, loop_gain):
    """Crossover, phase margin and the slow pole-zero pair of the loop gain."""
    magnitude = np.abs(loop_gain)
    falling = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falling.size == 0:
        raise BenchError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    margin = 180.0 + math.degrees(phase_at)
    margin -= 360.0 * math.floor((margin + 180.0) / 360.0)

    # gain-bandwidth product along the band, from 60 dB under the DC gain to a tenth of the crossover
    product = magnitude * frequency
    low = np.nonzero(magnitude <= magnitude[0] * 1e-3)[0]
    if low.size == 0 or frequency[low[0]] >= crossover / 10:
        raise BenchError("no band between the dominant pole and the crossover")
    band = (frequency >= frequency[low[0]]) & (frequency <= crossover / 10)
    product_low = product[low[0]]
    banded = product[band]
    ratio = (banded.max() if banded.max() / product_low > product_low / banded.min() else banded.min()) / product_low
    if abs(ratio - 1.0) < 1e-3:
        middle = math.sqrt(frequency[low[0]] * crossover / 10)
        ratio = 1.0
    else:
        # the pair is centred where the product is halfway between its two levels, on a log scale
        target = product_low * math.sqrt(ratio)
        crossing = np.nonzero(np.diff(np.sign(banded - target)))[0]
        if crossing.size == 0:
            raise BenchError("the pole-zero pair has no centre in the band")
        middle = frequency[band][crossing[0]]
    return crossover, margin, product_low, ratio, middle


def input_pole(frequency, closed, loop_gain):
    """The signal path's own pole: the closed-loop response over what the loop gain alone gives."""
    loop_at = np.interp(frequency, loop_gain[0], loop_gain[1].real) + 1j * np.interp(frequency, loop_gain[0], loop_gain[1].imag)
    path = -closed * (1.0 + loop_at) / loop_at
    band = (frequency >= 0.5e6) & (frequency <= 5e6)
    lag = -np.angle(path[band])
    if band.sum() < 5 or np.any(lag <= 0):
        raise BenchError("the signal path shows no lag between 0.5 and 5 MHz")
    return float(np.median(frequency[band] / np.tan(lag)))


def slew_rate(time, stimulus, response):
    """Mean output slope of each edge between 20% and 80% of its swing, in V/us."""
    edges = measure.step_edges(time, stimulus)
    if len(edges) != 2:
        raise BenchError(f"the slew run has {len(edges)} edges, expected 2")
    rates = []
    for start, end in zip(edges, edges[1:] + [time[-1]]):
        window = (time > start) & (time < end)
        before = response[np.searchsorted(time, start) - 1]
        after = response[window][-1]
        swing = after - before
        crossings = []
        for share in (0.2, 0.8):
            level = before + share * swing
            beyond = np.nonzero(window & ((response - level) * np.sign(swing) >= 0))[0]
            if beyond.size == 0:
                raise BenchError(f"the output never reaches {share:.0%} of its swing after the edge at {start:.4g} s")
            index = beyond[0]
            fraction = (level - response[index - 1]) / (response[index] - response[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
        rates.append(abs(0.6 * swing) / (crossings[1] - crossings[0]) * 1e-6)
    return rates


def bias_start(time, enable, current):
    final = current[-1]
    if final < 1e-6:
        raise BenchError(f"the bias core carries {final:.3g} A at the end of its run")
    edges = measure.step_edges(time, enable)
    if len(edges) != 1:
        raise BenchError(f"the bias run has {len(edges)} enable edges, expected 1")
    outside = np.nonzero(np.abs(current - final) > 0.01 * final)[0]
    return (time[outside[-1]] - edges[0]) if outside.size else 0.0


def extract(work, logs):
    parameters = {}
    figures = {}

    frequency, real, imaginary = measure.read_columns(os.path.join(work, "loop_ac.txt"), ["frequency", "loop_re", "loop_im"])
    loop_gain = real + 1j * imaginary
    crossover, margin, product_low, ratio, middle = loop_figures(frequency, loop_gain)
    if margin <= 0:
        raise BenchError(f"the loop has {margin:.1f} degrees of phase margin, so no second pole fits it")
    pole2 = crossover / math.tan(math.radians(90.0 - margin)) if margin < 89.9 else 1000.0 * crossover
    parameters["GAIN_DB"] = 20 * math.log10(abs(loop_gain[0]) / BETA)
    parameters["GBW_HZ"] = crossover * math.sqrt(1.0 + (crossover / pole2) ** 2) / (BETA * ratio)
    parameters["POLE2_HZ"] = pole2
    parameters["DOUBLET_ZERO_HZ"] = middle / math.sqrt(ratio)
    parameters["DOUBLET_POLE_HZ"] = middle * math.sqrt(ratio)
    figures["crossover_hz"] = crossover
    figures["phase_margin_deg"] = margin
    figures["gbw_band_hz"] = product_low / BETA

    closed_frequency, real, imaginary = measure.read_columns(os.path.join(work, "closed_ac.txt"), ["frequency", "closed_re", "closed_im"])
    parameters["INPUT_POLE_HZ"] = input_pole(closed_frequency, real + 1j * imaginary, (frequency, loop_gain))

    time, stimulus, response = measure.read_columns(os.path.join(work, "slew.txt"), ["time", "vid", "vod"])
    rates = slew_rate(time, stimulus, response)
    figures["slew_fall_v_per_us"], figures["slew_rise_v_per_us"] = rates
    parameters["SLEW_V_PER_US"] = sum(rates) / len(rates)

    parameters["OFFSET_V"] = -printed(logs["loop"], "output_offset_v")
    parameters["POWERDOWN_GAIN_V_PER_V"] = printed(logs["loop"], "powerdown_output_v") / printed(logs["loop"], "powerdown_input_v")
    figures["powerdown_common_v"] = printed(logs["loop"], "powerdown_common_v")

    time, enable, current = measure.read_columns(os.path.join(work, "bias.txt"), ["time", "en", "current"])
    parameters["BIAS_START_NS"] = bias_start(time, enable, current) * 1e9
    return parameters, figures


# model

# the model's defaults are the parameters of the typical corner, so its runs as shipped are held to this
# corner's transistors
DEFAULTS_CORNER = "tt"


def model_defaults():
    """The real parameters of the model as it ships, from their defaults in its source."""
    path = os.path.join(ROOT, "model", "driver_model.sv")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name, value in re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([^,\s)]+)", text):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: the default of {name}, '{value}', is not a number") from None
    missing = [name for name in ("VDD_V", "GAIN_DB", "OFFSET_V") if name not in values]
    if missing:
        raise BenchError(f"{path}: no default for {', '.join(missing)}")
    return values


def model_final(parameters, level):
    loop = BETA * 10 ** (parameters["GAIN_DB"] / 20)
    return -(level + parameters["OFFSET_V"]) * loop / (1.0 + loop)


def run_model(overrides, vdd, level, work):
    """The model's step in Icarus in folder `work`, with `overrides` on its default parameters and the
    inputs about vdd/2; the settling of both edges and after the release of preset, each about the
    model's own DC final value."""
    os.makedirs(work, exist_ok=True)
    lines = [f"    .{name}({float(value):.9g})" for name, value in overrides.items()]
    with open(os.path.join(work, "model_parameters.svh"), "w") as handle:
        handle.write(",\n".join(lines) + "\n")
    binary = os.path.join(work, "model_step.vvp")
    compile_result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", work, "-o", binary,
                                     os.path.join(ROOT, "model", "driver_model.sv"),
                                     os.path.join(ROOT, "tests", "cases", "model_step_tb.sv")],
                                    capture_output=True, text=True, timeout=300)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog: {compile_result.stderr.strip()}")
    waveform = os.path.join(work, "model_step.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}", f"+level={level}", f"+out={waveform}"],
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, "model_step.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp failed on the model step, see {work}/model_step.log")
    time, stimulus, response, preset = measure.read_columns(waveform, ["time", "vid", "vod", "preset"])
    parameters = {**model_defaults(), **overrides}
    finals = [model_final(parameters, level), model_final(parameters, -level)]
    release = release_settling(time, stimulus, response, preset, finals[1], BAND_V)
    return measure.settling(time, stimulus, response, band=BAND_V, finals=finals), release


def worst_settle_ns(results):
    """The slower edge's 0.05% settling time, in ns."""
    return max(result["settle"] for result in results) * 1e9


def difference_pct(model_ns, transistor_ns):
    """The agreement of a model's settling time with the transistors', in % of theirs."""
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def release_settling(time, stimulus, response, preset, final, band):
    """Settling after preset falls, up to the next edge of the input."""
    falls = np.nonzero((preset[:-1] > 0.5) & (preset[1:] < 0.5))[0]
    if falls.size != 1:
        raise BenchError(f"preset falls {falls.size} times in the model's step, expected once")
    release = time[falls[0] + 1]
    edges = [edge for edge in measure.step_edges(time, stimulus) if edge > release] + [time[-1]]
    held = (time >= release) & (time < edges[0] - 2e-9)
    outside = np.nonzero(held & (np.abs(response - final) > band))[0]
    if outside.size == 0:
        raise BenchError("the model's output never leaves the band after release")
    return time[outside[-1]] - release


def prepare():
    """The run's environment, its folder and supply, with the amplifier written there without its leaves."""
    environment = {name: os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment["ROOT"] = ROOT
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    work = environment["SIGNOFF_DIR"]
    with open(os.path.join(ROOT, "circuits", "amplifier.spice")) as handle:
        amplifier = amplifier_without_leaves(handle.read())
    with open(os.path.join(work, "amplifier.spice"), "w") as handle:
        handle.write(amplifier)
    return environment, work, float(environment["SIGNOFF_VDD"])


def main():
    environment, work, vdd = prepare()
    logs = {name: run_deck(name, environment, work) for name in DECKS}

    parameters, figures = extract(work, logs)

    # transistor step, read as the settle bench reads it
    time, stimulus, response = measure.read_columns(os.path.join(work, "step.txt"), ["time", "vid", "vod"])
    finals = measure.read_finals(os.path.join(work, "step_finals.txt"))
    transistor = measure.settling(time, stimulus, response, band=BAND_V, finals=finals)
    level = 0.5 * abs(transistor[0]["step"])

    with open(os.path.join(work, "model_parameters.txt"), "w") as handle:
        handle.write("".join(f"{name} = {float(value):.9g}\n" for name, value in parameters.items()))
    model, release = run_model({"VDD_V": vdd, **parameters}, vdd, level, work)
    transistor_ns = worst_settle_ns(transistor)
    model_ns = worst_settle_ns(model)

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for index, (ours, theirs) in enumerate(zip(model, transistor)):
        print(f"model_edge{index + 1}_ns = {ours['settle'] * 1e9:.3f}")
        print(f"transistor_edge{index + 1}_ns = {theirs['settle'] * 1e9:.3f}")
    print(f"step_v = {2 * level:.4f}")
    print(f"model_release_ns = {release * 1e9:.3f}")
    print(f"model_settle_ns = {model_ns:.3f}")
    print(f"transistor_settle_ns = {transistor_ns:.3f}")
    print(f"settle_error_pct = {difference_pct(model_ns, transistor_ns):.3f}")

    # the model as it ships, on the same transistor step
    if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER:
        shipped, _ = run_model({}, vdd, level, os.path.join(work, "defaults"))
        shipped_ns = worst_settle_ns(shipped)
        for index, ours in enumerate(shipped):
            print(f"defaults_edge{index + 1}_ns = {ours['settle'] * 1e9:.3f}")
        print(f"defaults_settle_ns = {shipped_ns:.3f}")
        print(f"defaults_error_pct = {difference_pct(shipped_ns, transistor_ns):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
