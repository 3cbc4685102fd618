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

def test_zero_crossing_is_interpolated_between_edges():
    assert measure.zero_crossing([13, 9, 4, -1, -6]) == pytest.approx(2.8)
    assert measure.zero_crossing([-2, -1, 0, 1]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.zero_crossing([3, 2, 1])
    with pytest.raises(MeasureError):
        measure.zero_crossing([0, 1, -1])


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


# binary raw files

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_read_raw_of_a_written_file(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "V(Out)", "i(vsupply)"], [[0.0, 1.0, -2e-3], [1e-9, 1.5, -3e-3], [2e-9, 0.5, -1e-3]])
    table = measure.read_raw(path)
    assert list(table) == ["time", "v(out)", "i(vsupply)"]
    assert table["v(out)"][1] == pytest.approx(1.5)
    assert table["i(vsupply)"][2] == pytest.approx(-1e-3)


def test_read_raw_refuses_missing_short_and_text_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], [[0.0, 1.0]], points=3)
    with pytest.raises(MeasureError):
        measure.read_raw(short)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n")
    with pytest.raises(MeasureError):
        measure.read_raw(text)


# cycles, windows and drift

def test_cycles_between_counts_each_divided_period():
    crossings = np.arange(200) / 3.2e9
    edges = crossings[[5, 37, 69, 100]] + 1e-12
    assert list(measure.cycles_between(crossings, edges)) == [32, 32, 31]


def test_cycles_between_refuses_edges_outside_the_crossings():
    crossings = np.arange(100) / 3.2e9
    with pytest.raises(MeasureError):
        measure.cycles_between(crossings, [1e-9, 40e-9])
    with pytest.raises(MeasureError):
        measure.cycles_between(crossings, [2e-9, 1e-9])


def test_window_frequencies_of_a_stepped_oscillator():
    first = np.arange(32) / 3.2e9
    second = first[-1] + (np.arange(1, 33)) / 3.201e9
    frequencies = measure.window_frequencies(np.concatenate((first, second)), [0.0, first[-1], second[-1]])
    assert frequencies == pytest.approx([3.2e9, 3.201e9], rel=1e-9)
    with pytest.raises(MeasureError):
        measure.window_frequencies(first, [0.0, 0.5e-9])


def test_drift_is_the_change_along_the_line_and_keeps_its_sign():
    rising = 3.2e9 + 2e3 * np.arange(20)
    assert measure.drift(rising) == pytest.approx(38e3)
    assert measure.drift(rising[::-1]) == pytest.approx(-38e3)
    with pytest.raises(MeasureError):
        measure.drift([3.2e9, 3.2e9])


# steps and signs of a loop run

def test_group_steps_recovers_each_sign_and_size():
    rng = np.random.default_rng(3)
    fine = rng.integers(28, 35, 30)
    prop = rng.integers(0, 3, 30)
    times = np.arange(30) * 10e-9
    frequencies = 3.2e9 + 0.44e6 * fine - 0.08e6 * prop + 1e3 * np.arange(30)
    steps = measure.group_steps(frequencies, times, {"fine": fine, "prop": prop})
    assert steps["fine"] == pytest.approx(0.44e6, rel=1e-6)
    assert steps["prop"] == pytest.approx(-0.08e6, rel=1e-6)


def test_group_steps_refuses_a_group_that_never_moves():
    with pytest.raises(MeasureError):
        measure.group_steps(np.full(10, 3.2e9), np.arange(10.0), {"prop": np.ones(10)})


def test_decision_threshold_finds_the_sampler_offset_in_either_order():
    errors = np.array([-20, -9, -4, 1, 3, 6, 12, 30]) * 1e-12
    late = errors > 2e-12
    threshold, wrong = measure.decision_threshold(errors, late, 20e-12)
    assert wrong == 0 and 1e-12 < threshold < 3e-12
    threshold, wrong = measure.decision_threshold(errors[::-1], late[::-1], 20e-12)
    assert wrong == 0 and 1e-12 < threshold < 3e-12


def test_decision_threshold_stays_inside_its_limit():
    errors = np.array([-10, -5, 5, 10, 25, 30]) * 1e-12
    late = errors > 27e-12
    threshold, wrong = measure.decision_threshold(errors, late, 20e-12)
    assert threshold <= 20e-12 and wrong == 1


def locked_run(cycles=20, offset=2e-12):
    errors = 1e-12 * np.array([10, 7, 3, -1, -4, -2, 1, 4, 2, -1] * (cycles // 10), float)
    late = errors > offset
    corrections = np.where(late, 1.0e6, -1.0e6)
    halves = np.array(["acquisition"] * (cycles // 2) + ["tracking"] * (cycles // 2))
    return errors, late, corrections, halves


def test_sign_errors_of_a_working_loop_is_zero():
    count, threshold, _ = measure.sign_errors(*locked_run(), 20e-12)
    assert count == 0 and 1e-12 < threshold < 3e-12


def test_sign_errors_catches_an_inverted_group_in_its_half():
    errors, late, corrections, halves = locked_run()
    corrections[halves == "tracking"] *= -1
    count, _, wrong = measure.sign_errors(errors, late, corrections, halves, 20e-12)
    assert count == 10 and wrong[halves == "tracking"].all() and not wrong[halves == "acquisition"].any()


def test_sign_errors_counts_a_half_stuck_at_one_decision():
    errors, late, corrections, halves = locked_run()
    late[:10] = True
    corrections[:10] = 1.0e6
    count, _, wrong = measure.sign_errors(errors, late, corrections, halves, 20e-12)
    assert wrong[:10].all() and count >= 10


def test_sign_errors_refuses_unequal_inputs():
    errors, late, corrections, halves = locked_run()
    with pytest.raises(MeasureError):
        measure.sign_errors(errors[:-1], late, corrections, halves, 20e-12)


def test_sign_errors_leave_decisions_within_the_resolution_unjudged():
    errors = 1e-12 * np.array([-6, 1.5, 1.8, 2.2, 2.5, 8, -6, 1.5, 2.5, 8])
    late = np.array([False, False, True, False, True, True, False, False, True, True])
    corrections = np.where(late, 1.0e6, -1.0e6)
    halves = np.array(["acquisition"] * 5 + ["tracking"] * 5)
    assert measure.sign_errors(errors, late, corrections, halves, 20e-12)[0] == 1
    assert measure.sign_errors(errors, late, corrections, halves, 20e-12, resolution=1e-12)[0] == 0
