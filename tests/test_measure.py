import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def sine(frequency, duty_shift=0.0, points_per_cycle=200, cycles=20, amplitude=0.4, offset=0.0):
    time = np.arange(points_per_cycle * cycles) / (points_per_cycle * frequency)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time) + duty_shift


# edges and frequency

def test_rising_and_falling_crossings_differ_by_half_a_period():
    time, value = sine(1e9)
    rises = measure.crossings(time, value, 0.0, True)
    falls = measure.crossings(time, value, 0.0, False)
    assert rises[1] == pytest.approx(1e-9, rel=1e-3)
    assert falls[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert falls[1] - rises[1] == pytest.approx(0.5e-9, rel=1e-3)


def test_frequency_of_a_known_sine():
    time, value = sine(3.2e9)
    assert measure.frequency(time, value, 0, time[-1]) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_refuses_a_window_with_too_few_edges():
    time, value = sine(3.2e9, cycles=4)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0, time[-1])


def test_garbled_waveforms_are_refused():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 0], 0.5)


# phase error and spread

def test_phase_error_sign_follows_the_late_feedback():
    reference = np.arange(10) * 10e-9
    late = measure.phase_errors(reference, reference + 60e-12, 10e-9)
    early = measure.phase_errors(reference, reference - 25e-12, 10e-9)
    assert late == pytest.approx(np.full(10, 60e-12))
    assert early == pytest.approx(np.full(10, -25e-12))


def test_phase_error_refuses_a_missing_or_doubled_edge():
    reference = np.arange(10) * 10e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, np.delete(reference, 4)[:4], 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, np.sort(np.concatenate((reference, [41e-9]))), 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, [], 10e-9)


def test_phase_error_of_a_slipping_loop_wraps_within_half_a_period():
    reference = np.arange(40) * 10e-9
    feedback = np.arange(42) * 9.6e-9 + 1e-9
    errors = measure.phase_errors(reference, feedback, 10e-9)
    assert np.all(np.abs(errors) <= 5e-9)
    assert measure.spread(errors, 20) > 5e-9


def test_spread_takes_only_the_last_cycles():
    settling = np.tile([-3e-12, 4e-12], 10)
    assert measure.spread(np.concatenate((np.full(30, 60e-12), settling)), 20) == pytest.approx(7e-12)
    assert measure.spread(np.concatenate((settling, np.full(30, 60e-12))), 20) == pytest.approx(0.0)
    assert measure.spread(np.concatenate((settling, [60e-12])), 20) == pytest.approx(64e-12)


def test_spread_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.spread(np.zeros(19), 20)


def test_first_zero_crossing():
    assert measure.first_zero_crossing([60, 40, 10, -5, 3]) == 3
    assert measure.first_zero_crossing([-60, -10, 2]) == 2
    with pytest.raises(MeasureError):
        measure.first_zero_crossing([5, 4, 3])


# duty cycle, average, worst

def test_duty_cycle_of_a_shifted_sine():
    time, positive = sine(3.2e9, duty_shift=0.0)
    negative = np.zeros_like(positive)
    assert measure.duty_cycle(time, positive, negative, 0, time[-1]) == pytest.approx(50.0, abs=0.2)
    shifted = positive + 0.4 * math.sin(math.pi * 0.05)
    assert measure.duty_cycle(time, shifted, negative, 0, time[-1]) == pytest.approx(55.0, abs=0.2)
    assert measure.duty_cycle(time, negative, shifted, 0, time[-1]) == pytest.approx(45.0, abs=0.2)


def test_average_of_a_ramp_and_its_window():
    time = np.linspace(0, 1e-6, 101)
    current = np.linspace(0, 20e-3, 101)
    assert measure.average(time, current, 0, 1e-6) == pytest.approx(10e-3)
    assert measure.average(time, current, 0.5e-6, 1e-6) == pytest.approx(15e-3)
    with pytest.raises(MeasureError):
        measure.average(time, current, 0.5e-6, 2e-6)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.0]) == -7.0
    assert measure.worst([-7.0, 3.0]) == -7.0
    assert measure.worst([2.0, 5.0], key=lambda value: value) == 5.0
    assert measure.worst([5.0, 2.0], key=lambda value: value) == 5.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


# wrdata tables

def test_read_table_of_a_written_case():
    table = measure.read_table(CASES / "wrdata_small.txt")
    assert list(table) == ["time", "v(outp)", "v(outn)"]
    assert table["v(outp)"][2] == pytest.approx(1.3)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(short)
