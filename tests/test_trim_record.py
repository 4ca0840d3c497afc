import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_record  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_weight_from_the_two_ends():
    assert trim_record.weight(11e-3, -11e-3) == pytest.approx(22e-3 / 511)


def test_weight_of_a_code_that_raises_the_offset_fails():
    with pytest.raises(BenchError):
        trim_record.weight(-11e-3, 11e-3)


def test_weight_of_a_dead_dac_fails():
    with pytest.raises(BenchError):
        trim_record.weight(1e-6, 1e-6)


def test_decision_noise_of_a_known_density():
    # 10 nV/rtHz at the pins over a 2.56 us window is 2 x 10n x sqrt(195.3 kHz) at the input
    assert trim_record.decision_noise(10e-9) == pytest.approx(2 * 10e-9 * math.sqrt(1 / (2 * 2.56e-6)), rel=1e-6)
    assert trim_record.decision_noise(10e-9) == pytest.approx(8.839e-6, rel=1e-3)


def test_decision_noise_needs_a_density():
    with pytest.raises(BenchError):
        trim_record.decision_noise(0.0)


LOG = "trim_ns = 21874.0\ntrim_code = 702\ntrimmed_signed_uv = -25.000\ntrimmed_uv = 25.000\n"


def test_figures_of_the_search():
    found = trim_record.figures_of(LOG)
    assert found == {"trim_ns": 21874.0, "trim_code": 702.0, "trimmed_signed_uv": -25.0, "trimmed_uv": 25.0}


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG.replace("trim_code = 702\n", ""))


def test_repeated_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG + "trim_code = 703\n")


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        trim_record.figures_of(LOG.replace("trim_ns = 21874.0", "trim_ns = fast"))
