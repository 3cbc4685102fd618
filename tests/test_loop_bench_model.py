import numpy as np
import pytest

from benches import loop_bench
from model import compare

FITTED = {"corner": "tt", "band": 16, "fine": 34, "track": 16, "frequency_hz": 3.2e9 - 0.03e6, "band_step_hz": 13e6,
          "fine_step_hz": 0.375e6, "prop_step_hz": 0.06e6, "track_step_hz": 4.8e6, "sampler_offset_s": -4e-12}
GEAR = loop_bench.step_gear(FITTED)


def test_crossing_time_is_interpolated_from_the_threshold():
    assert compare.crossing_time([9e-12, 5e-12, 1e-12, -3e-12], threshold=1e-12) == pytest.approx(2.0)
    assert compare.crossing_time([9e-12, 5e-12, 1e-12, -3e-12]) == pytest.approx(2.25)
    with pytest.raises(compare.CompareError):
        compare.crossing_time([9e-12, 5e-12], threshold=-1e-12)


def test_the_step_response_crosses_after_edge_eight_on_the_step_gains():
    errors = compare.step_response(FITTED, 9e-12, 20, GEAR)
    crossing = compare.crossing_time(errors, FITTED["sampler_offset_s"])
    assert loop_bench.STEP_CROSSING_AFTER < crossing < loop_bench.TOP_STEP - 1


def test_the_model_agrees_with_its_own_step_response():
    errors = compare.step_response(FITTED, 9e-12, loop_bench.TOP_STEP, GEAR)
    found = compare.step_agreement(FITTED, errors, GEAR)
    assert found["model_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["first_crossing_model"] == pytest.approx(found["first_crossing_measured"])


def test_a_slower_measured_response_shows_as_disagreement():
    slower = loop_bench.step_gear(dict(FITTED, fine_step_hz=0.5e6))
    errors = compare.step_response(FITTED, 9e-12, loop_bench.TOP_STEP + 3, slower)
    found = compare.step_agreement(FITTED, errors, GEAR)
    assert found["first_crossing_measured"] > found["first_crossing_model"]
    assert found["model_err_pct"] > 5


def test_a_measured_response_without_a_crossing_is_refused():
    with pytest.raises(compare.CompareError):
        compare.step_agreement(FITTED, list(np.linspace(9e-12, 1e-12, 13)), GEAR)


def test_replayed_decisions_carry_the_integral_into_the_step():
    balanced = [0, 1] * (loop_bench.TOP_TRACKING // 2)
    late = [0] * loop_bench.TOP_TRACKING
    steady = compare.step_response(FITTED, 9e-12, 20, GEAR, balanced, loop_bench.GEAR_TRACKING)
    pushed = compare.step_response(FITTED, 9e-12, 20, GEAR, late, loop_bench.GEAR_TRACKING)
    # a run of late decisions has raised the integral, so the feedback edge comes back sooner
    assert compare.crossing_time(pushed, -4e-12) < compare.crossing_time(steady, -4e-12)
    found = compare.step_agreement(FITTED, steady[:loop_bench.TOP_STEP], GEAR, balanced, loop_bench.GEAR_TRACKING)
    assert found["model_err_pct"] == pytest.approx(0.0, abs=1e-9)
