import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_record  # noqa: E402
from model_bench import BenchError  # noqa: E402

NOMINAL = {"t0": 1, "t1": 1.5, "t2": 2.5, "t3": 4.5, "t4": 8, "t5": 15, "t6": 27, "t7": 49, "t8": 89, "t9": 162,
           "t_half": 0.5}
RESET_HIGH = {"t9", "t5", "t2", "t_half"}
OFFSET = 1.234e-3
LSB = 50e-6


def dac_log(weights, reset_offset=OFFSET):
    """The lines of the DAC deck for a driver whose pins lower its offset by the given weights."""
    lines = [f"offset_reset_v = {reset_offset:.6g}"]
    for pin, weight in weights.items():
        if pin in RESET_HIGH:
            low, high = reset_offset + weight, reset_offset
        else:
            low, high = reset_offset, reset_offset - weight
        lines += [f"offset_{pin}_low_v = {low:.6g}", f"offset_{pin}_high_v = {high:.6g}"]
    return "\n".join(lines) + "\n"


WEIGHTS = {pin: value * LSB for pin, value in NOMINAL.items()}


def test_weights_of_known_pins():
    found = trim_record.weights(dac_log(WEIGHTS))
    assert set(found) == set(NOMINAL)
    for pin, weight in WEIGHTS.items():
        assert found[pin] == pytest.approx(weight, rel=1e-3, abs=1e-9)


def test_pin_that_raises_the_offset_fails():
    swapped = dict(WEIGHTS, t4=-WEIGHTS["t4"])
    with pytest.raises(BenchError, match="t4"):
        trim_record.weights(dac_log(swapped))


def test_dead_pin_fails():
    with pytest.raises(BenchError, match="t_half"):
        trim_record.weights(dac_log(dict(WEIGHTS, t_half=0.0)))


def test_missing_pin_fails():
    log = "".join(line + "\n" for line in dac_log(WEIGHTS).splitlines() if not line.startswith("offset_t7_high_v"))
    with pytest.raises(BenchError):
        trim_record.weights(log)


def test_garbled_pin_fails():
    log = dac_log(WEIGHTS).replace("offset_t8_low_v = 0.001234", "offset_t8_low_v = nan")
    with pytest.raises(BenchError):
        trim_record.weights(log)


def test_parameter_names():
    names = [trim_record.parameter_name(pin) for pin in trim_record.PINS]
    assert names[0] == "TRIM_WEIGHT_T0_V"
    assert names[9] == "TRIM_WEIGHT_T9_V"
    assert names[10] == "TRIM_WEIGHT_HALF_V"


def test_applied_trim_of_the_reset_code_is_zero():
    assert trim_record.applied_trim("1000100100", "1", WEIGHTS) == 0.0


def test_applied_trim_of_a_known_code():
    # t8, t6 and t3 raised and t5 lowered from the reset code, t_half as reset: 89 + 27 + 4.5 - 15 LSB
    assert trim_record.applied_trim("1101001100", "1", WEIGHTS) == pytest.approx(105.5 * LSB, rel=1e-9)
    # every pin low: minus the reset code's own 180 LSB
    assert trim_record.applied_trim("0000000000", "0", WEIGHTS) == pytest.approx(-180 * LSB, rel=1e-9)


def test_decision_noise_of_a_known_density():
    # 10 nV/rtHz at the pins over a 2.56 us window is 2 x 10n x sqrt(195.3 kHz) at the input
    assert trim_record.decision_noise(10e-9) == pytest.approx(2 * 10e-9 * math.sqrt(1 / (2 * 2.56e-6)), rel=1e-6)
    assert trim_record.decision_noise(10e-9) == pytest.approx(8.839e-6, rel=1e-3)


def test_decision_noise_needs_a_density():
    with pytest.raises(BenchError):
        trim_record.decision_noise(0.0)


LOG = ("trim_ns = 20813.0\ntrim_code = 1101001100\ntrim_half = 1\ntrimmed_signed_uv = -25.000\n"
       "trimmed_uv = 25.000\n")


def test_figures_of_the_search():
    found = trim_record.figures_of(LOG)
    assert found == {"trim_ns": 20813.0, "trimmed_signed_uv": -25.0, "trimmed_uv": 25.0}


def test_code_of_the_search():
    assert trim_record.code_of(LOG) == ("1101001100", "1")


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG.replace("trimmed_uv = 25.000\n", ""))


def test_repeated_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG + "trim_ns = 20814.0\n")


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG.replace("trim_ns = 20813.0", "trim_ns = fast"))


@pytest.mark.parametrize("line, replacement", [
    ("trim_code = 1101001100\n", ""),
    ("trim_code = 1101001100", "trim_code = 110100110"),
    ("trim_code = 1101001100", "trim_code = 11010011x0"),
    ("trim_half = 1", "trim_half = x"),
])
def test_missing_or_garbled_code_fails(line, replacement):
    with pytest.raises(BenchError):
        trim_record.code_of(LOG.replace(line, replacement))
