import types

import numpy as np
import pytest

from benches import divider_bench, osc_bench, sampler_bench
from benches.measure import MeasureError
from benches.simulate import SimulationError


# oscillator steps

def stepped_sine(steps, frequencies, points_per_ns=400, start=osc_bench.START):
    times, stop = osc_bench.step_times(steps, start)
    time = np.arange(int(stop * 1e9 * points_per_ns)) / (points_per_ns * 1e9)
    rate = np.select([time >= begin for begin in reversed(times)], list(reversed(frequencies)))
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


def test_windows_end_each_step_after_its_settling():
    steps = [osc_bench.Step(0, 0, 0, 16, 2e-9, 3e-9), osc_bench.Step(1, 0, 0, 16, 1e-9, 4e-9)]
    found = [edge for window in osc_bench.windows(steps, start=10e-9) for edge in window]
    assert found == pytest.approx([12e-9, 15e-9, 16e-9, 20e-9])


def test_port_levels_are_binary_band_and_thermometer_banks():
    levels = osc_bench.port_levels({"band": 5, "fine": 3, "prop": 1, "track": 16}, 1.8)
    assert [levels[f"band{bit}"] for bit in range(5)] == [1.8, 0, 1.8, 0, 0]
    assert [levels[f"fine{unit}"] for unit in range(5)] == [1.8, 1.8, 1.8, 0, 0]
    assert sum(levels[f"track{unit}"] > 0 for unit in range(32)) == 16
    with pytest.raises(ValueError):
        osc_bench.port_levels({"band": 32, "fine": 0, "prop": 0, "track": 0}, 1.8)


def test_drive_file_holds_the_enable_low_until_asked():
    steps = [osc_bench.Step(3, 0, 0, 16, 0.0, 50e-9)]
    held = osc_bench.drive_file(steps, 1.8, enable_at=5e-9, start=0.0)
    assert "ven en_source 0 pwl(0 0 5e-09 0 5.1e-09 1.8)" in held
    assert ".csparam stop_time=5e-08" in held
    assert "vcband0 cband0_source 0 pwl(0 1.8)" in held and "vcband2 cband2_source 0 pwl(0 0)" in held
    assert "ven en_source 0 1.8" in osc_bench.drive_file(steps, 1.8)


# bands

def bands(step=12e6, span=27e6, carry=None):
    low = {band: 3.0e9 + step * band for band in range(32)}
    if carry is not None:
        low = {band: value + (6e6 if band > carry else 0.0) for band, value in low.items()}
    return low, {band: value + span for band, value in low.items()}


def test_band_figures_known_answer():
    low, high = bands()
    figures = osc_bench.band_figures(low, high)
    assert figures["osc_fmin_ghz"] == pytest.approx(3.0)
    assert figures["osc_fmax_ghz"] == pytest.approx((3.0e9 + 31 * 12e6 + 27e6) / 1e9)
    assert figures["band_overlap_pct"] == pytest.approx(100 * 15 / 27)
    assert figures["coarse_step_mhz_min"] == pytest.approx(12.0)


def test_band_overlap_finds_the_worst_carry_wherever_it_is():
    for carry in (3, 27):
        figures = osc_bench.band_figures(*bands(carry=carry))
        assert figures["band_overlap_pct"] == pytest.approx(100 * 9 / 27)
        assert figures["coarse_step_mhz_max"] == pytest.approx(18.0)


def test_band_figures_refuse_gaps_and_a_fine_bank_that_lowers_the_frequency():
    low, high = bands()
    with pytest.raises(MeasureError):
        osc_bench.band_figures({band: value for band, value in low.items() if band != 7}, high)
    with pytest.raises(MeasureError):
        osc_bench.band_figures(high, low)


# groups

def test_unit_step_takes_out_a_linear_drift_of_either_sign():
    for step in (0.4e6, -0.4e6):
        for slope in (0.0, 3e6, -3e6):
            before, after, back = 3.2e9, 3.2e9 + step + slope, 3.2e9 + 2 * slope
            assert osc_bench.unit_step(before, after, back) == pytest.approx(step, abs=1)


def linear_group(fine_step=0.42e6, prop_step=0.07e6, track_step=4.8e6, drift_per_window=20e3):
    steps = osc_bench.group_sweep(16, 8, (0, 32, 63), 4, (0, 16, 31))
    frequencies = [3.2e9 + fine_step * step.fine + prop_step * step.prop + track_step * step.track
                   + drift_per_window * index for index, step in enumerate(steps)]
    return steps, frequencies


def test_group_figures_known_answer():
    figures = osc_bench.group_figures(*linear_group(drift_per_window=0.0))
    assert figures["fine_step_mhz"] == pytest.approx(0.42)
    assert figures["fine_step_mhz_min"] == pytest.approx(0.42)
    assert figures["prop_step_mhz"] == pytest.approx(0.07)
    assert figures["track_step_mhz_max"] == pytest.approx(4.8)
    assert figures["track_span_mhz"] == pytest.approx(32 * 4.8)


def test_group_figures_keep_the_sign_of_an_inverted_group():
    figures = osc_bench.group_figures(*linear_group(prop_step=-0.07e6))
    assert figures["prop_step_mhz"] == pytest.approx(-0.07, rel=1e-6)
    figures = osc_bench.group_figures(*linear_group(fine_step=-0.42e6))
    assert figures["fine_step_mhz_max"] == pytest.approx(-0.42, rel=1e-6)


def test_group_figures_take_the_drift_out_of_the_unit_steps():
    figures = osc_bench.group_figures(*linear_group(drift_per_window=20e3))
    assert figures["fine_step_mhz_min"] == pytest.approx(0.42, rel=1e-6)
    assert figures["fine_step_mhz_max"] == pytest.approx(0.42, rel=1e-6)
    assert figures["prop_step_mhz"] == pytest.approx(0.07, rel=1e-6)


def test_group_figures_refuse_a_broken_pattern():
    steps, frequencies = linear_group()
    unit = [index for index, step in enumerate(steps) if step.label == "fine_unit"][0]
    broken = list(steps)
    broken[unit + 2] = osc_bench.Step(16, 5, 1, 16, 1e-9, 2.5e-9, "fine_unit")
    with pytest.raises(MeasureError):
        osc_bench.group_figures(broken, frequencies)
    with pytest.raises(MeasureError):
        osc_bench.group_figures([step for step in steps if step.label != "prop"],
                                [value for step, value in zip(steps, frequencies) if step.label != "prop"])


def test_every_run_of_the_schedule_feeds_its_own_measures():
    def model(step):
        return 3.0e9 + 13e6 * step.band + 0.42e6 * step.fine + 0.07e6 * step.prop + 4.8e6 * step.track

    for temperature in (27.0, 105.0):
        schedule = osc_bench.tuning_schedule(temperature)
        assert {run_temperature for run_temperature, _ in schedule.values()} == {-40.0, 27.0, 105.0}
        low = {step.band: model(step) for step in schedule["bands_low"][1]}
        high = {step.band: model(step) for step in schedule["bands_high"][1]}
        assert osc_bench.band_figures(low, high)["band_overlap_pct"] == pytest.approx(100 * (64 * 0.42 + 0.14 - 13) /
                                                                                      (64 * 0.42 + 0.14))
        for name, (_, steps) in schedule.items():
            if name.startswith(("groups", "spot")):
                figures = osc_bench.group_figures(steps, [model(step) for step in steps])
                assert figures["prop_step_mhz"] == pytest.approx(0.07)
                assert figures["track_step_mhz_min"] == pytest.approx(4.8)


def test_walk_refuses_codes_off_the_bank():
    assert osc_bench.walk((0, 32), (31,), 32)[-1] == (32, "stride")
    with pytest.raises(ValueError):
        osc_bench.walk((0, 16), (8,), 32)
    with pytest.raises(ValueError):
        osc_bench.walk((0, 32), (32,), 32)


# start transient

def chirp(frequency_of, stop=400e-9, points_per_ns=200, amplitude=None):
    time = np.arange(int(stop * 1e9 * points_per_ns)) / (points_per_ns * 1e9)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) / (points_per_ns * 1e9)
    envelope = amplitude(time) if amplitude else 0.5
    return time, envelope * np.sin(phase)


def test_frequency_trace_follows_a_settling_frequency():
    def settling(time):
        return 3.2e9 + 1.1e6 * (1 - np.exp(-time / 100e-9))
    time, value = chirp(settling)
    centres, frequencies = osc_bench.frequency_trace(time, value, 20e-9, 400e-9)
    assert frequencies == pytest.approx(settling(centres), abs=20e3)
    expected = settling(np.array([240e-9]))[0] - settling(np.array([30e-9]))[0]
    assert osc_bench.drift(centres, frequencies, 30e-9, 240e-9) == pytest.approx(expected, abs=10e3)
    assert osc_bench.drift(centres, -frequencies, 30e-9, 240e-9) == pytest.approx(-expected, abs=10e3)
    assert osc_bench.settling_constant(centres, frequencies, 20e-9) == pytest.approx(100e-9, rel=0.1)


def test_drift_refuses_times_outside_the_trace():
    centres, frequencies = np.array([50e-9, 60e-9]), np.array([3.2e9, 3.2e9])
    with pytest.raises(MeasureError):
        osc_bench.drift(centres, frequencies, 10e-9, 240e-9)


def test_settling_constant_refuses_a_drift_without_an_end():
    centres = np.arange(20e-9, 400e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        osc_bench.settling_constant(centres, 3.2e9 + 1e4 * centres / 1e-9, 20e-9)


def test_frequency_trace_refuses_a_dead_window():
    time, value = chirp(lambda time: np.full_like(time, 3.2e9), stop=60e-9)
    value[(time > 14e-9) & (time < 36e-9)] = 0.0
    with pytest.raises(MeasureError):
        osc_bench.frequency_trace(time, value, 5e-9, 55e-9)


def test_onset_is_where_the_swing_reaches_half_its_end():
    time, value = chirp(lambda time: np.full_like(time, 3.2e9), stop=100e-9,
                        amplitude=lambda time: 0.5 * np.clip((time - 20e-9) / 20e-9, 0, 1))
    assert osc_bench.onset(time, value) == pytest.approx(30e-9, abs=0.5e-9)
    with pytest.raises(MeasureError):
        osc_bench.onset(time, np.zeros_like(value))


# stress

def test_stress_picks_the_largest_device_in_either_order():
    lines = ["stress_pair_p = 1.700000e+00", "stress_b0_inverter_n = 1.93", "noise = 4"]
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        assert osc_bench.stress_of(text) == (1.93, "b0_inverter_n")


def test_stress_refuses_a_log_without_figures_or_with_a_garbled_one():
    with pytest.raises(SimulationError):
        osc_bench.stress_of("stop_time = 1e-7")
    with pytest.raises(SimulationError):
        osc_bench.stress_of("stress_pair_p = nan")
    with pytest.raises(SimulationError):
        osc_bench.stress_of("stress_pair_p = 1.7x")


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


# start transient and the bypass opening

def opened_trace(offset_hz, tau=30e-9, opening=325e-9, stop=525e-9, window=10e-9, final=3.2e9):
    """Window centres and frequencies that settle exponentially onto final after the opening."""
    centres = np.arange(opening - 200e-9 + window / 2, stop, window)
    settling = np.where(centres > opening, np.exp(-(centres - opening) / tau), 1.0)
    return centres, final + offset_hz * settling


def test_open_hold_known_answer():
    centres, frequencies = opened_trace(offset_hz=200e3)
    hold, excursion, final = osc_bench.open_hold(centres, frequencies, 325e-9, 30e3)
    # 200 kHz exp(-t / 30 ns) falls under 30 kHz after 57 ns, so the window from 60 ns on is the first to hold
    assert hold == pytest.approx(60e-9)
    assert excursion == pytest.approx(200e3 * np.exp(-5 / 30), rel=1e-2)
    assert final == pytest.approx(3.2e9, abs=1e3)
    assert osc_bench.open_hold(*opened_trace(offset_hz=-200e3), 325e-9, 30e3)[1] < 0
    assert osc_bench.open_hold(*opened_trace(offset_hz=10e3), 325e-9, 30e3)[0] == 0.0


def test_open_hold_fails_on_a_trace_that_never_holds():
    centres, frequencies = opened_trace(offset_hz=0.0)
    drifting = frequencies + 1e12 * (centres - centres[0])
    with pytest.raises(MeasureError):
        osc_bench.open_hold(centres, drifting, 325e-9, 30e3)
    with pytest.raises(MeasureError):
        osc_bench.open_hold(*opened_trace(offset_hz=200e3, tau=80e-9), 325e-9, 30e3)


def test_open_hold_fails_on_a_garbled_trace():
    centres, frequencies = opened_trace(offset_hz=200e3)
    broken = frequencies.copy()
    broken[-3] = np.nan
    for arguments in ((centres, broken, 325e-9, 30e3), (centres, frequencies[:-1], 325e-9, 30e3),
                      (centres, frequencies, 320e-9, 30e3), (centres, frequencies, 325e-9, 0.0),
                      (centres[:25], frequencies[:25], 325e-9, 30e3)):
        with pytest.raises(MeasureError):
            osc_bench.open_hold(*arguments)


def test_hold_figures_take_the_start_record():
    centres, frequencies = opened_trace(offset_hz=200e3)
    start = {"time_s": (centres - 5e-9).tolist(), "frequency_hz": frequencies.tolist(), "bypass_open_s": 320e-9}
    figures = osc_bench.hold_figures(start, 30e3)
    assert figures["start_hold_ns"] == pytest.approx(60.0)
    assert figures["start_open_drift_mhz"] == pytest.approx(0.2 * np.exp(-5 / 30), rel=1e-2)


def test_start_steps_open_the_bypass_when_a_wake_releases_the_divider():
    codes = {"band": 16, "fine": 32, "prop": 1, "track": 16}
    steps = osc_bench.start_steps(codes, osc_bench.START_STOP)
    assert osc_bench.BYPASS_OPEN == pytest.approx(320e-9)
    assert [step.bypass for step in steps] == [True, False]
    assert osc_bench.step_times(steps, 0.0)[0][1] == pytest.approx(osc_bench.ENABLE_AT + 320e-9)
    held = osc_bench.drive_file(steps, 1.8, enable_at=osc_bench.ENABLE_AT, start=0.0)
    assert "vbypass bypass_source 0 pwl(0 0 5e-09 0 5.05e-09 1.8 3.25e-07 1.8 3.2505e-07 0)" in held
    assert "rbypass bypass_source bypass 1000" in held
    with pytest.raises(ValueError):
        osc_bench.start_steps(codes, 300e-9)


def test_band_sweeps_close_the_bypass_and_the_group_sweep_opens_it():
    schedule = osc_bench.tuning_schedule(27.0)
    assert all(step.bypass for step in schedule["bands_low"][1] + schedule["bands_high"][1])
    assert not any(step.bypass for step in schedule["groups"][1])
    assert all(step.bypass for name in ("spot_-40", "spot_+105") for step in schedule[name][1])
    assert "vbypass bypass_source 0 pwl(0 0)" in osc_bench.drive_file(schedule["groups"][1], 1.8)


def test_bias_deck_closes_the_bypass_from_the_enable_until_the_divider_would_be_released():
    corner = types.SimpleNamespace(name="tt", vdd=1.8, header="header.spice", netlist="cells.spice")
    deck = divider_bench._bias_deck(corner, 50e-9, 1.05e-6, 1.05e-6)
    assert "Vbypass bsrc 0 pwl 0 0 5e-08 0 5.01e-08 1.8 3.7e-07 1.8 3.701e-07 0" in deck
    assert "Xbias vdd_bias 0 en bypass vbn_osc vbn_div vbn_buf vvar bias" in deck
