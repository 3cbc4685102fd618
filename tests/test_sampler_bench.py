import numpy as np
import pytest

from benches import sampler_bench
from benches.measure import MeasureError

PERIOD = sampler_bench.PERIOD
SURVEY = sampler_bench.SURVEY


def decisions_of(settling, delays=SURVEY):
    """Early where the feedback edge lies in the half period before the settling point, as a detector gives."""
    return [bool(sampler_bench.wrapped(delay - settling) < 0) for delay in delays]


def test_settling_point_of_a_correct_detector_brackets_zero_offset():
    low, high = sampler_bench.settling_point(SURVEY, decisions_of(3e-12))
    assert low < 3e-12 <= high
    assert high - low == pytest.approx(PERIOD / 20)


def test_a_detector_of_the_wrong_sign_settles_half_a_period_away():
    inverted = [not decision for decision in decisions_of(3e-12)]
    low, high = sampler_bench.settling_point(SURVEY, inverted)
    centre = sampler_bench.wrapped((low + high) / 2)
    assert abs(centre) == pytest.approx(PERIOD / 2, abs=PERIOD / 40)


def test_settling_point_wraps_past_the_last_delay():
    low, high = sampler_bench.settling_point(SURVEY, decisions_of(PERIOD / 2 - 1e-12))
    assert low == SURVEY[-1]
    assert high == pytest.approx(SURVEY[0] + PERIOD)


def test_settling_point_refuses_a_chatter_a_constant_or_garbled_input():
    with pytest.raises(MeasureError):
        sampler_bench.settling_point(SURVEY, [True, False] * 10)
    with pytest.raises(MeasureError):
        sampler_bench.settling_point(SURVEY, [True] * 20)
    with pytest.raises(MeasureError):
        sampler_bench.settling_point(SURVEY[:5], [True] * 4)
    with pytest.raises(MeasureError):
        sampler_bench.settling_point(SURVEY[::-1], decisions_of(0.0))
    with pytest.raises(MeasureError):
        sampler_bench.settling_point(np.linspace(-PERIOD, PERIOD, 20), decisions_of(0.0, np.linspace(-PERIOD, PERIOD, 20)))


def test_wrapped_keeps_the_half_open_period_in_both_directions():
    assert sampler_bench.wrapped(6e-9) == pytest.approx(-4e-9)
    assert sampler_bench.wrapped(-6e-9) == pytest.approx(4e-9)
    assert sampler_bench.wrapped(5e-9) == pytest.approx(5e-9)
    assert sampler_bench.wrapped(-5e-9) == pytest.approx(5e-9)
    assert sampler_bench.wrapped(2e-12) == pytest.approx(2e-12)
