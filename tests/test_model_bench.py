import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
import model_record  # noqa: E402


def loop_gain(frequency, gain=1e7, gbw=50e6, pole2=30e6, zero=70e3, pole=75e3):
    s = 1j * frequency
    dominant = gbw / gain
    return 0.5 * gain / (1 + s / dominant) / (1 + s / pole2) * (1 + s / zero) / (1 + s / pole)


FREQUENCY = np.logspace(-3, 9, 601)


def test_loop_figures_of_a_known_loop():
    crossover, margin, product, ratio, middle = model_bench.loop_figures(FREQUENCY, loop_gain(FREQUENCY))
    # the two-pole loop above the pair: 0.5 * 50 MHz * 75/70 against a pole at 30 MHz
    ft = 0.5 * 50e6 * 75 / 70
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * (ft / 30e6) ** 2)) / 2) * 30e6
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 30e6)), abs=0.5)
    assert product / 0.5 == pytest.approx(50e6, rel=0.01)
    assert ratio == pytest.approx(75 / 70, rel=0.005)
    assert middle == pytest.approx(math.sqrt(70e3 * 75e3), rel=0.1)


@pytest.mark.parametrize("zero, pole", [(70e3, 80e3), (80e3, 70e3)])
def test_pole_zero_pair_in_both_orders(zero, pole):
    _, _, _, ratio, middle = model_bench.loop_figures(FREQUENCY, loop_gain(FREQUENCY, zero=zero, pole=pole))
    assert ratio == pytest.approx(pole / zero, rel=0.005)
    assert middle / ratio ** 0.5 == pytest.approx(zero, rel=0.1)
    assert middle * ratio ** 0.5 == pytest.approx(pole, rel=0.1)


def test_loop_without_crossover_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_figures(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))


def test_input_pole_is_recovered():
    frequency = np.logspace(3, 9, 301)
    loop = loop_gain(frequency)
    closed = -loop / (1 + loop) / (1 + 1j * frequency / 16e6)
    found = model_bench.input_pole(frequency, closed, (frequency, loop))
    assert found == pytest.approx(16e6, rel=0.01)


def test_input_pole_without_lag_fails():
    frequency = np.logspace(3, 9, 301)
    loop = loop_gain(frequency)
    closed = -loop / (1 + loop) * (1 + 1j * frequency / 16e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.input_pole(frequency, closed, (frequency, loop))


def ramps(first_rate, second_rate):
    time = np.arange(0, 550e-9, 0.1e-9)
    stimulus = np.where((time >= 50e-9) & (time < 300e-9), 1.0, -1.0)
    response = np.full_like(time, 1.0)
    first = (time >= 50e-9) & (time < 300e-9)
    response[first] = np.maximum(1.0 - first_rate * 1e6 * (time[first] - 50e-9), -1.0)
    second = time >= 300e-9
    response[second] = np.minimum(-1.0 + second_rate * 1e6 * (time[second] - 300e-9), 1.0)
    return time, stimulus, response


@pytest.mark.parametrize("first_rate, second_rate", [(20.0, 40.0), (40.0, 20.0)])
def test_slew_rate_of_each_edge(first_rate, second_rate):
    rates = model_bench.slew_rate(*ramps(first_rate, second_rate))
    assert rates == pytest.approx([first_rate, second_rate], rel=0.01)


def test_slew_run_with_one_edge_fails():
    time, stimulus, response = ramps(20.0, 20.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_rate(time, np.where(time < 50e-9, -1.0, 1.0), response)


def test_bias_start_of_a_known_exponential():
    time = np.arange(0, 3e-6, 0.5e-9)
    enable = np.where(time >= 100e-9, 1.8, 0.0)
    current = np.where(time >= 100e-9, 10e-6 * (1 - np.exp(-(time - 100e-9) / 80e-9)), 0.0)
    start = model_bench.bias_start(time, enable, current)
    assert start == pytest.approx(80e-9 * math.log(100), rel=0.01)


def test_bias_that_never_starts_fails():
    time = np.arange(0, 3e-6, 0.5e-9)
    enable = np.where(time >= 100e-9, 1.8, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.bias_start(time, enable, np.full_like(time, 1e-12))


def test_printed_values():
    log = "Doing analysis\noutput_offset_v = -4.5e-05\nother = 3\n"
    assert model_bench.printed(log, "output_offset_v") == pytest.approx(-4.5e-5)


@pytest.mark.parametrize("log", ["", "output_offset_v = abc\n", "output_offset_v = nan\n",
                                 "output_offset_v = 1\noutput_offset_v = 2\n"])
def test_missing_or_garbled_values_fail(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(log, "output_offset_v")


def test_model_defaults_read_every_real_parameter():
    with open(os.path.join(ROOT, "model", "driver_model.sv")) as handle:
        declared = handle.read().count("parameter real ")
    defaults = model_bench.model_defaults()
    assert len(defaults) == declared
    assert defaults["VDD_V"] == 1.8
    assert all(math.isfinite(value) for value in defaults.values())


def test_amplifier_keeps_all_but_the_leaves():
    text = ".include bias.spice\n.include input_stage.spice\n.include other.spice\n.subckt amplifier a b\n.ends\n"
    kept = model_bench.amplifier_without_leaves(text)
    assert ".include other.spice" in kept
    assert "bias.spice" not in kept and "input_stage.spice" not in kept
    assert ".subckt amplifier a b" in kept


def test_spectrum_of_a_known_tone():
    count, cycles = 4096, 101
    index = np.arange(count)
    tone = 0.8 * np.sin(2 * np.pi * cycles * index / count)
    third = 0.8e-4 * np.sin(2 * np.pi * 3 * cycles * index / count)
    noise = np.random.default_rng(1).normal(0, 0.8e-5, count)
    sndr, thd = model_record.spectrum(tone + third + noise, cycles)
    assert thd == pytest.approx(-80.0, abs=0.5)
    expected = 10 * math.log10(0.32 / (0.32e-8 + 0.64e-10))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_spectrum_that_is_not_coherent_fails():
    with pytest.raises(model_record.RecordError):
        model_record.spectrum(np.zeros(4096), 100)


def test_settling_error_finds_the_delay():
    frequency = 100e3
    time = np.arange(2048) * 1e-6
    vid = 0.8 * np.sin(2 * np.pi * frequency * time)
    vod = -0.8 * np.sin(2 * np.pi * frequency * (time - 15e-9))
    error, delay, gain_error, residual = model_record.settling_error(time, vid, vod, frequency, 1.0, 0.0)
    assert delay == pytest.approx(15e-9, rel=0.01)
    assert gain_error == pytest.approx(-(2 * np.pi * frequency * 15e-9) ** 2 / 2, rel=0.05)
    assert np.abs(error).max() == pytest.approx(0.8 * 2 * np.pi * frequency * 15e-9, rel=0.01)
    assert np.abs(residual).max() < 1e-7


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("index time vid vod\n0 1.0 0.5 x\n")
    with pytest.raises(model_record.RecordError):
        model_record.read_samples(str(path), 1)
    path.write_text("index time vid vod\n0 1.0 0.5 0.4\n")
    with pytest.raises(model_record.RecordError):
        model_record.read_samples(str(path), 2)


def run_model_step(tmp_path, parameters):
    header = tmp_path / "model_parameters.svh"
    header.write_text(",\n".join(f"    .{name}({value})" for name, value in parameters.items()) + "\n")
    binary = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                    os.path.join(ROOT, "model", "driver_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "model_step_tb.sv")], check=True)
    waveform = tmp_path / "step.txt"
    subprocess.run(["vvp", "-n", str(binary), "+vdd=1.8", "+level=0.8", f"+out={waveform}"], check=True,
                   capture_output=True)
    return model_bench.measure.read_columns(str(waveform), ["time", "vid", "vod", "preset"])


def test_model_settles_as_one_pole_with_half_feedback(tmp_path):
    # every other pole far away and no slew limit: tau is 1/(2 pi beta GBW)
    parameters = {"GAIN_DB": 160.0, "GBW_HZ": 40e6, "POLE2_HZ": 1e12, "INPUT_POLE_HZ": 1e12,
                  "DOUBLET_ZERO_HZ": 1e5, "DOUBLET_POLE_HZ": 1e5, "SLEW_V_PER_US": 1e6, "STEP_NS": 0.01}
    time, stimulus, response, preset = run_model_step(tmp_path, parameters)
    tau = 1 / (2 * math.pi * 0.5 * 40e6)
    release = model_bench.release_settling(time, stimulus, response, preset, 0.8, 0.8e-3)
    # from 0 V to 0.8 V, half the step
    assert release == pytest.approx(tau * math.log(0.8 / 0.8e-3), rel=0.03)
    results = model_bench.measure.settling(time, stimulus, response, band=0.8e-3, finals=[-0.8, 0.8])
    # the input edge takes 1 ns, which delays the exponential by about half of it
    expected = tau * math.log(1.6 / 0.8e-3) + 0.5e-9
    for result in results:
        assert result["settle"] == pytest.approx(expected, rel=0.03)
    assert results[0]["final"] == pytest.approx(-0.8, abs=1e-4)


def test_model_slews_at_its_limit(tmp_path):
    parameters = {"GAIN_DB": 160.0, "GBW_HZ": 40e6, "POLE2_HZ": 1e12, "INPUT_POLE_HZ": 1e12,
                  "DOUBLET_ZERO_HZ": 1e5, "DOUBLET_POLE_HZ": 1e5, "SLEW_V_PER_US": 20.0, "STEP_NS": 0.05}
    time, stimulus, response, _ = run_model_step(tmp_path, parameters)
    edges = model_bench.measure.step_edges(time, stimulus)
    rates = model_bench.slew_rate(time[time > edges[0] - 10e-9], stimulus[time > edges[0] - 10e-9],
                                  response[time > edges[0] - 10e-9])
    assert rates == pytest.approx([20.0, 20.0], rel=0.02)


def test_model_holds_preset_and_power_down(tmp_path):
    bench = tmp_path / "hold_tb.sv"
    bench.write_text("""
`timescale 1ns/1ps
module hold_tb;
    logic power_on, preset, decision;
    real inp, inn, vocm, outp, outn;
    driver_model #(.POWERDOWN_GAIN_V_PER_V(0.5), .BIAS_START_NS(300.0)) dut (.*);
    initial begin
        power_on = 1'b0; preset = 1'b0; inp = 1.3; inn = 0.5; vocm = 0.8;
        #100 $display("down %.6f %.6f", outp, outn);
        power_on = 1'b1; preset = 1'b1;
        #100 $display("preset %.6f %.6f", outp, outn);
        preset = 1'bx;
        #100 $display("unknown %.6f %.6f", outp, outn);
        preset = 1'b0;
        #2000 $display("settled %.6f %.6f", outp, outn);
        $finish;
    end
endmodule
""")
    binary = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "driver_model.sv"),
                    str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    values = {line.split()[0]: [float(field) for field in line.split()[1:]] for line in output.splitlines()
              if line and line.split()[0] in ("down", "preset", "unknown", "settled")}
    # powered down: common mode of the inputs, half their difference
    assert values["down"] == pytest.approx([0.9 + 0.2, 0.9 - 0.2], abs=1e-9)
    assert values["preset"] == pytest.approx([0.8, 0.8], abs=1e-9)
    assert values["unknown"] == pytest.approx([0.8, 0.8], abs=1e-9)
    assert values["settled"] == pytest.approx([0.8 - 0.4, 0.8 + 0.4], abs=1e-3)


def test_record_step_against_a_finer_one(tmp_path):
    figures = []
    for step in (0.25, model_record.STEP_NS):
        path = model_record.run(str(tmp_path / str(step)), step_ns=step, samples=128, cycles=13)
        time, vid, vod = model_record.read_samples(path, 128)
        frequency = 13 * model_record.SAMPLE_RATE_HZ / 128
        _, delay, _, residual = model_record.settling_error(time, vid, vod, frequency, 1.0, 0.0)
        figures.append((delay, np.abs(residual).max()))
    assert figures[1][0] == pytest.approx(figures[0][0], abs=0.5e-9)
    assert figures[1][1] == pytest.approx(figures[0][1], abs=10e-6)


def test_release_that_never_happens_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.release_settling(time, np.zeros_like(time), np.zeros_like(time), np.ones_like(time), 0.8, 0.8e-3)
