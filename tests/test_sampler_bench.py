import numpy as np
import pytest

from benches import sampler_bench
from benches.measure import MeasureError
from benches.simulate import SimulationError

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


def pwl_levels(text):
    values = np.array(text.split(), float)
    return values[0::2], values[1::2]


def test_divider_clock_puts_every_fourth_rise_on_a_launch_and_falls_halfway():
    launches = 2e-9 + PERIOD * np.arange(3) + np.array([0.0, -4.75e-9, 4.75e-9])
    time, level = pwl_levels(sampler_bench.divider_clock(launches, 1.8))
    assert np.all(np.diff(time) > 0)
    rises = sampler_bench.measure.crossings(time, level, 0.9)
    falls = sampler_bench.measure.crossings(time, level, 0.9, False)
    assert rises.size == 4 * launches.size and falls.size == rises.size
    assert np.allclose(rises[::4], launches)
    following = np.append(rises[1:], launches[-1] + PERIOD)
    assert np.allclose(falls, 0.5 * (rises + following))


def test_divider_clock_refuses_edges_that_overlap():
    with pytest.raises(ValueError):
        sampler_bench.divider_clock([2e-9, 2.1e-9], 1.8)


def square(time, rises, width=PERIOD / 2, edge=50e-12, vdd=1.8):
    level = np.zeros_like(time)
    for rise in rises:
        level = np.maximum(level, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - time) / edge + 0.5, 0, 1))
    return vdd * level


def test_feedback_edges_needs_one_rise_a_cycle_near_its_plan():
    time = np.linspace(0, 40e-9, 40001)
    planned = 2e-9 + PERIOD * np.arange(3) + 30e-12
    table = {"time": time, "v(fb)": square(time, planned + 1e-12)}
    assert np.allclose(sampler_bench.feedback_edges(table, planned, 1.8), planned + 1e-12, atol=1e-14)
    with pytest.raises(MeasureError):
        sampler_bench.feedback_edges(table, planned[:2], 1.8)
    table["v(fb)"] = square(time, planned + PERIOD / 2)
    with pytest.raises(MeasureError):
        sampler_bench.feedback_edges(table, planned, 1.8)


def test_feedback_pair_reads_the_skew_and_both_edges():
    time = np.linspace(0, 20e-9, 200001)
    rises = 2e-9 + PERIOD * np.arange(2)
    table = {"time": time, "v(fb)": square(time, rises, edge=60e-12),
             "v(fbb)": 1.8 - square(time, rises - 1.5e-12, edge=40e-12)}
    pair, rise, fall = sampler_bench.feedback_pair(table, rises, 1.8)
    assert pair == pytest.approx(1.5e-12, abs=0.05e-12)
    assert rise == pytest.approx(0.6 * 60e-12, rel=0.01)
    assert fall == pytest.approx(0.6 * 40e-12, rel=0.01)


def test_an_unresolved_retimed_decision_is_refused():
    time = np.linspace(0, 30e-9, 3001)
    edges = 2e-9 + PERIOD * np.arange(2)
    table = {"time": time, "v(early)": np.where(time < 12e-9, 1.8, 0.0)}
    assert sampler_bench._decisions(table, edges, 1.8) == [True, False]
    table["v(early)"] = np.full_like(time, 0.9)
    with pytest.raises(SimulationError):
        sampler_bench._decisions(table, edges, 1.8)


class FakeSweeper:
    """A detector that calls fb early below its threshold, aimed with a latency error as the first run is."""

    def __init__(self, threshold, aim_error):
        self.threshold, self.aim_error, self.runs, self.cycles = threshold, aim_error, [], 0

    def sweep(self, name, targets):
        self.runs.append(name)
        errors = np.asarray(targets, float) + self.aim_error
        self.aim_error = 0.0
        self.cycles += len(targets) + len(sampler_bench.WARM_UP)
        return [bool(error < self.threshold) for error in errors], errors, None, None


@pytest.mark.parametrize("threshold", [-17.3e-12, 0.2e-12, 6.8e-12])
def test_a_sample_and_the_nominal_search_find_the_same_bracket(threshold):
    nominal, sample = FakeSweeper(threshold, 50e-12), FakeSweeper(threshold, 50e-12)
    found = [sampler_bench.search(sweeper, is_sample)[:2] for sweeper, is_sample in ((nominal, False), (sample, True))]
    for low, high in found:
        assert low < threshold <= high and high - low == pytest.approx(0.5e-12)
    assert nominal.runs == ["survey", "sweep0", "sweep1", "sweep2"]
    assert sample.runs == ["window", "sweep1", "sweep2"]
    assert sample.cycles < 0.65 * nominal.cycles


def test_a_sample_outside_the_window_fails():
    with pytest.raises(MeasureError, match="no single early-to-late flip"):
        sampler_bench.search(FakeSweeper(250e-12, 0.0), True)
