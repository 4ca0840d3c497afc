import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def two_steps(tau_rise, tau_fall, step=1.6):
    time = np.arange(0, 1100e-9, 0.1e-9)
    stimulus = np.where((time >= 100e-9) & (time < 600e-9), step / 2, -step / 2)
    response = np.full_like(time, step / 2)
    rise = (time >= 100e-9) & (time < 600e-9)
    response[rise] = step / 2 - step * (1 - np.exp(-(time[rise] - 100e-9) / tau_rise))
    fall = time >= 600e-9
    response[fall] = -step / 2 + step * (1 - np.exp(-(time[fall] - 600e-9) / tau_fall))
    return time, stimulus, response


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_settling_of_a_known_exponential():
    tau = 10e-9
    time, stimulus, response = two_steps(tau, tau)
    results = measure.settling(time, stimulus, response, band=0.8e-3)
    expected = tau * math.log(1.6 / 0.8e-3)
    assert len(results) == 2
    for result in results:
        assert result["settle"] == pytest.approx(expected, rel=0.01)
    assert results[0]["step"] == pytest.approx(1.6)
    assert results[1]["step"] == pytest.approx(-1.6)


@pytest.mark.parametrize("tau_rise, tau_fall", [(8e-9, 16e-9), (16e-9, 8e-9)])
def test_worst_edge_in_both_orders(tmp_path, tau_rise, tau_fall):
    time, stimulus, response = two_steps(tau_rise, tau_fall)
    path = tmp_path / "settle.txt"
    write(path, ["time", "vid", "vod"], [time, stimulus, response])
    (tmp_path / "finals.txt").write_text("-0.8 0.8\n")
    output = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in output.splitlines())
    expected = 16e-9 * math.log(1.6 / 0.8e-3) * 1e9
    assert float(figures["settle_ns"]) == pytest.approx(expected, rel=0.01)


def test_final_value_from_the_dc_solution():
    # a 0.6 mV tail that the held value before the next edge has not shed
    tau = 10e-9
    time, stimulus, response = two_steps(tau, tau)
    tail = -0.6e-3 * np.exp(-(time % 500e-9) / 5e-6) * np.sign(response)
    tail[time < 100e-9] = 0
    results = measure.settling(time, stimulus, response + tail, band=0.8e-3, finals=[-0.8, 0.8])
    for result in results:
        assert result["settle"] > 1.1 * tau * math.log(1.6 / 0.8e-3)
        assert abs(result["held"] - result["final"]) > 0.5e-3


def test_missing_final_values_are_an_error(tmp_path):
    time, stimulus, response = two_steps(10e-9, 10e-9)
    path = tmp_path / "settle.txt"
    write(path, ["time", "vid", "vod"], [time, stimulus, response])
    result = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no final values" in result.stderr


def test_inverted_response_is_settled_as_well():
    time, stimulus, response = two_steps(10e-9, 20e-9)
    results = measure.settling(time, stimulus, -response, band=0.8e-3)
    assert max(result["settle"] for result in results) == pytest.approx(20e-9 * math.log(2000), rel=0.01)


def test_flat_response_is_an_error():
    time, stimulus, _ = two_steps(10e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, stimulus, np.zeros_like(time), band=0.8e-3)


def test_thd_of_a_known_third_harmonic():
    time = np.arange(0, 50e-6, 5e-9)
    signal = 0.8 * np.sin(2 * np.pi * 100e3 * time) + 0.8e-3 * np.sin(2 * np.pi * 300e3 * time + 0.3)
    value, amplitudes = measure.thd(time, signal, 100e3)
    assert value == pytest.approx(-60.0, abs=0.05)
    assert 2 * amplitudes[0] == pytest.approx(1.6, rel=1e-3)


def test_thd_counts_every_harmonic():
    time = np.arange(0, 50e-6, 5e-9)
    tone = 2 * np.pi * 100e3 * time
    signal = np.sin(tone) + 1e-3 * np.sin(2 * tone) + 1e-3 * np.cos(5 * tone)
    value, _ = measure.thd(time, signal, 100e3)
    assert value == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.05)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "settle", str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text("time vod\n0 0.1\n1e-9 oops\n")
    result = subprocess.run([sys.executable, SCRIPT, "thd", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    time, stimulus, response = two_steps(10e-9, 10e-9)
    path = tmp_path / "settle.txt"
    write(path, ["time", "vod", "vid"], [time, response, stimulus])
    result = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True)
    assert result.returncode != 0


def wake_record(tau, ready_at):
    time = np.arange(0, 2600e-9, 0.2e-9)
    enable = np.where(time >= 103e-9, 1.8, 0.0)
    response = np.zeros_like(time)
    live = time >= 1300e-9
    response[live] = -0.8 * (1 - np.exp(-(time[live] - 1300e-9) / tau))
    ready = np.where(time >= ready_at, 1.8, 0.0)
    return time, enable, response, ready


def test_wake_of_a_known_recovery():
    tau = 10e-9
    time, enable, response, ready = wake_record(tau, 1600e-9)
    wake_time, ready_time, error = measure.wake(time, enable, response, ready, band=0.8e-3)
    assert wake_time == pytest.approx(1300e-9 - 103e-9 + tau * math.log(1000), rel=0.01)
    assert ready_time == pytest.approx(1600e-9 - 103e-9, rel=1e-3)
    assert error < 0.8e-3


def test_early_ready_shows_the_error():
    time, enable, response, ready = wake_record(10e-9, 1310e-9)
    _, _, error = measure.wake(time, enable, response, ready, band=0.8e-3)
    assert error == pytest.approx(0.8 * math.exp(-1), rel=0.02)


def test_ready_that_never_rises_fails(tmp_path):
    time, enable, response, _ = wake_record(10e-9, 1600e-9)
    path = tmp_path / "wake.txt"
    write(path, ["time", "en", "vod", "rdy"], [time, enable, response, np.zeros_like(time)])
    result = subprocess.run([sys.executable, SCRIPT, "wake", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout


def test_short_hold_after_ready_is_an_error():
    time, enable, response, ready = wake_record(10e-9, 1600e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, enable, response, ready, band=0.8e-3, min_hold=6.5e-6)


def slow_tails(first_mv, second_mv, tau_fast=10e-9, tau_slow=2e-6):
    time, stimulus, response = two_steps(tau_fast, tau_fast)
    rise = (time >= 100e-9) & (time < 600e-9)
    fall = time >= 600e-9
    response[rise] += first_mv * 1e-3 * np.exp(-(time[rise] - 100e-9) / tau_slow)
    response[fall] -= second_mv * 1e-3 * np.exp(-(time[fall] - 600e-9) / tau_slow)
    return time, stimulus, response


def test_tail_of_a_known_slow_exponential():
    time, stimulus, response = slow_tails(0.3, 0.1)
    results = measure.settling(time, stimulus, response, band=0.8e-3, finals=[-0.8, 0.8])
    # the worst point of a decaying tail is its start, 200 ns after the edge
    assert results[0]["tail"] == pytest.approx(0.3e-3 * math.exp(-200e-9 / 2e-6), rel=0.01)
    assert results[1]["tail"] == pytest.approx(0.1e-3 * math.exp(-200e-9 / 2e-6), rel=0.01)


@pytest.mark.parametrize("first_mv, second_mv", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_tail_in_both_orders(tmp_path, first_mv, second_mv):
    time, stimulus, response = slow_tails(first_mv, second_mv)
    path = tmp_path / "settle.txt"
    write(path, ["time", "vid", "vod"], [time, stimulus, response])
    (tmp_path / "finals.txt").write_text("-0.8 0.8\n")
    output = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert float(figures["tail_mv"]) == pytest.approx(0.3 * math.exp(-200e-9 / 2e-6), rel=0.01)


def test_tail_needs_samples_after_its_start():
    time, stimulus, response = two_steps(10e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, stimulus, response, band=0.8e-3, tail_start=600e-9)


NOMINAL_LSB = [1, 1.5, 2.5, 4.5, 8, 15, 27, 49, 89, 162]


def write_weights(path, weights_lsb, lsb=50e-6):
    with open(path, "w") as handle:
        for bit, weight in enumerate(weights_lsb):
            handle.write(f"t{bit} {weight * lsb:.6e}\n")


def run_trim_dac(path):
    return subprocess.run([sys.executable, SCRIPT, "trim_dac", str(path)], capture_output=True, text=True)


def trim_figures(tmp_path, weights_lsb):
    path = tmp_path / "weights.txt"
    write_weights(path, weights_lsb)
    result = run_trim_dac(path)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_trim_figures_of_the_nominal_weights(tmp_path):
    figures = trim_figures(tmp_path, NOMINAL_LSB)
    # t0 and t1 leave the widest gaps, one LSB; t1 has the least margin, half an LSB
    assert float(figures["trim_resolution_uv"]) == pytest.approx(50.0, abs=0.01)
    assert float(figures["trim_margin_uv"]) == pytest.approx(25.0, abs=0.01)


def test_binary_weights_have_no_margin():
    weights = [2 ** bit * 50e-6 for bit in range(10)]
    assert measure.trim_resolution(weights) == pytest.approx(50e-6)
    assert measure.trim_margin(weights) == pytest.approx(0, abs=1e-12)


def test_heavy_bit_opens_a_gap():
    weights = [value * 50e-6 for value in NOMINAL_LSB]
    weights[5] = 20 * 50e-6
    # the lower bits reach 17.5 LSB, t5 alone 20 LSB
    assert measure.trim_resolution(weights) == pytest.approx(2.5 * 50e-6)
    assert measure.trim_margin(weights) == pytest.approx(-1.5 * 50e-6)


@pytest.mark.parametrize("t3, t6", [(7, 38), (8, 38)])
def test_worst_gap_and_margin_in_both_orders(tmp_path, t3, t6):
    # t3 = 7 leaves a 2 LSB gap and -1 LSB at t3, and t6 a 3 LSB gap and -2 LSB; t3 = 8 swaps them
    weights = list(NOMINAL_LSB)
    weights[3] = t3
    weights[6] = t6
    figures = trim_figures(tmp_path, weights)
    assert float(figures["trim_resolution_uv"]) == pytest.approx(150.0, abs=0.01)
    assert float(figures["trim_margin_uv"]) == pytest.approx(-100.0, abs=0.01)


def test_missing_weights_fail(tmp_path):
    result = run_trim_dac(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "trim_resolution_uv" not in result.stdout
    assert "no bit weights" in result.stderr


@pytest.mark.parametrize("text", [
    "t0 5e-05\nt1 oops\n",
    "t0 5e-05\nt1 7.5e-05\n",
    "".join(f"t{bit} 5e-05\n" for bit in range(10)) + "t3 6e-05\n",
    "".join(f"t{bit} 5e-05\n" for bit in range(9)) + "t9 nan\n",
    "".join(f"t{bit} 5e-05\n" for bit in range(10)) + "t10 5e-05\n",
    "".join(f"t{bit} 5e-05 1\n" for bit in range(10)),
])
def test_garbled_weights_fail(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    result = run_trim_dac(path)
    assert result.returncode == 1
    assert "trim_resolution_uv" not in result.stdout
    assert "trim_margin_uv" not in result.stdout
