import numpy as np
import pytest

from benches import divider_bench, osc_bench, sampler_bench
from benches.measure import MeasureError


# oscillator steps

def stepped_sine(steps, frequencies, points_per_ns=400):
    times, stop = osc_bench.step_times(steps)
    time = np.arange(int(stop * 1e9 * points_per_ns)) / (points_per_ns * 1e9)
    rate = np.select([time >= start for start in reversed(times)], list(reversed(frequencies)))
    return {"time": time, "vdiff": 0.8 * np.sin(2 * np.pi * np.cumsum(rate) / (points_per_ns * 1e9))}


def test_step_frequencies_follow_each_step_in_order():
    steps = [osc_bench.Step(15, 0, 0, 16, 2e-9, 3e-9), osc_bench.Step(15, 63, 0, 16, 2e-9, 3e-9)]
    for frequencies in ([3.1e9, 3.3e9], [3.3e9, 3.1e9]):
        found = osc_bench.step_frequencies(stepped_sine(steps, frequencies), steps)
        assert found == pytest.approx(frequencies, rel=2e-3)


def test_step_frequencies_refuse_a_dead_oscillator():
    steps = [osc_bench.Step(15, 0, 0, 16, 2e-9, 3e-9)]
    table = stepped_sine(steps, [3.2e9])
    table["vdiff"] = np.zeros_like(table["vdiff"])
    with pytest.raises(MeasureError):
        osc_bench.step_frequencies(table, steps)


def test_port_levels_are_binary_band_and_thermometer_banks():
    levels = osc_bench.port_levels({"band": 5, "fine": 3, "prop": 1, "track": 16}, 1.8)
    assert [levels[f"band{bit}"] for bit in range(5)] == [1.8, 0, 1.8, 0, 0]
    assert [levels[f"fine{unit}"] for unit in range(5)] == [1.8, 1.8, 1.8, 0, 0]
    assert sum(levels[f"track{unit}"] > 0 for unit in range(32)) == 16
    with pytest.raises(ValueError):
        osc_bench.port_levels({"band": 32, "fine": 0, "prop": 0, "track": 0}, 1.8)


# divider

def divided(period, ratios, cycles=40, points=20000):
    time = np.linspace(0, cycles * period, points)
    table = {"time": time}
    for node, ratio in zip(("v(xdiv.d1)", "v(xdiv.d2)"), ratios):
        table[node] = 0.9 + 0.9 * np.sign(np.sin(np.pi * time / (ratio * period / 2) + 0.1))
    return table


def test_divides_accepts_two_and_four_and_refuses_other_ratios():
    period = 1 / 3.7e9
    assert divider_bench.divides(divided(period, (2, 4)), period, 1.8, 0)
    assert not divider_bench.divides(divided(period, (4, 8)), period, 1.8, 0)
    assert not divider_bench.divides(divided(period, (1, 2)), period, 1.8, 0)


# sampler

def test_flip_brackets_the_one_change():
    delays = [-10e-12, -5e-12, 0.0, 5e-12, 10e-12]
    assert sampler_bench.flip(delays, [True, True, True, False, False]) == (0.0, 5e-12)
    assert sampler_bench.flip(delays, [True, False, False, False, False]) == (-10e-12, -5e-12)


def test_flip_refuses_a_wrong_sign_or_a_chatter():
    delays = [-10e-12, -5e-12, 0.0, 5e-12]
    with pytest.raises(MeasureError):
        sampler_bench.flip(delays, [False, False, True, True])
    with pytest.raises(MeasureError):
        sampler_bench.flip(delays, [True, False, True, False])
    with pytest.raises(MeasureError):
        sampler_bench.flip(delays, [True, True, True, True])
    with pytest.raises(MeasureError):
        sampler_bench.flip(delays[:3], [True, False, False, False])
