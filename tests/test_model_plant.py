import json
import math

import numpy as np
import pytest

from model.parameters import REFERENCE_PERIOD, CornerParameters, FittedParameters, ParameterError
from model.plant import Codes, Enables, Plant, start_offsets
from model.tuning import CORRECTION_HZ, LinearTuning, MeasuredTuning, TuningError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
RUNNING = Enables(True, True, True, True, 0)


@pytest.fixture(scope="module")
def typical():
    return CornerParameters.load(CASES / "corner_tt.json")


# tuning

def test_tuning_fit_reproduces_every_measured_point(typical):
    tuning = typical.tuning()
    for entry in typical.oscillator["tuning"]:
        for band, fine, prop, track, frequency in entry["points"]:
            assert tuning.frequency(band, fine, prop, track, entry["temperature_c"]) == pytest.approx(frequency,
                                                                                                        abs=1.0)


def test_tuning_between_temperatures_is_the_quadratic_through_the_three():
    tuning = CornerParameters.load(CASES / "corner_tt.json").tuning()
    temperatures = np.array(tuning.temperatures)
    nodes = np.array(tuning.nodes(16, 32, 1, 16))
    fit = np.polyfit(temperatures, nodes, 2)
    assert tuning.frequency(16, 32, 1, 16, 60.0) == pytest.approx(np.polyval(fit, 60.0), rel=1e-12)


def test_each_group_moves_the_frequency_its_own_way(typical):
    tuning = typical.tuning()
    middle = tuning.frequency(16, 32, 1, 16, 27)
    assert tuning.frequency(17, 32, 1, 16, 27) - middle == pytest.approx(13e6, rel=0.25)
    assert tuning.frequency(16, 33, 1, 16, 27) - middle == pytest.approx(0.425e6, rel=0.1)
    assert tuning.frequency(16, 32, 2, 16, 27) - middle == pytest.approx(0.076e6, rel=0.1)
    assert tuning.frequency(16, 32, 1, 17, 27) - middle == pytest.approx(4.9e6, rel=0.2)
    assert tuning.frequency(16, 32, 1, 16, 105) < middle < tuning.frequency(16, 32, 1, 16, -40)


def test_garbled_tuning_is_refused(typical):
    entry = dict(typical.oscillator["tuning"][0])
    for broken in ([[16, 32, 1, 16]] * 10, [[16, 32, 1, 16, "x"]] * 10, [[40, 0, 0, 16, 3e9]] * 10,
                   [[16, 32, 1, 16, -3e9]] * 10):
        with pytest.raises((TuningError, ParameterError)):
            oscillator = dict(typical.oscillator, tuning=[dict(entry, points=broken)])
            CornerParameters(typical.corner, 27.0, oscillator, typical.noise, typical.divider, typical.sampler)


def test_linear_tuning_follows_the_fitted_steps():
    fitted = {"corner": "tt", "band": 16, "fine": 40, "track": 12, "frequency_hz": 3.2e9, "band_step_hz": 13e6,
              "fine_step_hz": 0.4e6, "prop_step_hz": 0.06e6, "track_step_hz": 5e6, "sampler_offset_s": 0.0}
    tuning = LinearTuning(fitted)
    assert tuning.frequency(16, 40, 1, 12) == 3.2e9
    assert tuning.frequency(16, 38, 2, 13) == pytest.approx(3.2e9 - 0.8e6 + 0.06e6 + 5e6)
    with pytest.raises(TuningError):
        LinearTuning(dict(fitted, fine_step_hz=None))
    assert FittedParameters(fitted).sampler["offset_s"] == 0.0


# parameters file

def test_parameters_round_trip(tmp_path, typical):
    typical.save(tmp_path / "corner.json")
    again = CornerParameters.load(tmp_path / "corner.json")
    assert again.tuning().frequency(3, 7, 2, 20, 50.0) == typical.tuning().frequency(3, 7, 2, 20, 50.0)


def test_missing_or_garbled_parameters_fail(tmp_path, typical):
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "bad.json")
    data = json.loads((CASES / "corner_tt.json").read_text())
    del data["divider"]["first_rise_s"][3]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "short.json")
    data = json.loads((CASES / "corner_tt.json").read_text())
    data["sampler"]["noise_s"] = float("nan")
    (tmp_path / "nan.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "nan.json")


# oscillator and divider in the plant

def test_phase_error_moves_by_the_period_difference(typical):
    plant = Plant(typical, noise=False, temperature_c=27.0)
    codes = Codes(16, 32, 1, 16)
    frequency = plant.frequency_of(16, 32, 1, 16)
    plant.settle(codes, 60e-12)
    errors = [plant.step(codes, RUNNING).phase_error_s for _ in range(3)]
    assert np.diff([60e-12] + errors) == pytest.approx([32 / frequency - REFERENCE_PERIOD] * 3, abs=1e-18)


def test_feedback_edges_count_two_then_none_as_the_error_wraps(typical):
    plant = Plant(typical, noise=False, temperature_c=27.0)
    slow, fast = Codes(16, 0, 0, 16), Codes(16, 64, 2, 16)
    plant.settle(fast, 5e-12)
    counts = [plant.step(fast, RUNNING).fb_edges for _ in range(4)]
    assert 2 in counts and 0 not in counts
    plant.settle(slow, -5e-12)
    counts = [plant.step(slow, RUNNING).fb_edges for _ in range(4)]
    assert 0 in counts and 2 not in counts


def test_decision_reaches_the_logic_one_edge_later(typical):
    plant = Plant(typical, noise=False, temperature_c=27.0)
    codes = Codes(16, 0, 0, 16)
    plant.settle(codes, -30e-12)
    samples = [plant.step(codes, RUNNING) for _ in range(8)]
    offset = typical.sampler["offset_s"]
    for before, after in zip(samples, samples[1:]):
        assert after.early == int(before.phase_error_s < offset)


def test_held_divider_gives_no_edges_and_no_error(typical):
    plant = Plant(typical, noise=False)
    held = Enables(True, True, True, False, 3)
    sample = plant.step(Codes(16, 32, 1, 16), held)
    assert sample.fb_edges == 0 and math.isnan(sample.phase_error_s)


def test_first_edge_after_release_follows_the_preset(typical):
    times = []
    for preset in (2, 3):
        plant = Plant(typical, noise=False)
        codes = Codes(16, 32, 1, 16)
        for _ in range(60):
            plant.step(codes, Enables(True, True, True, False, preset))
        sample = plant.step(codes, Enables(True, True, True, True, preset))
        frequency = sample.frequency_hz
        assert sample.fb_edges == 1
        cycles, delay = plant.rise[preset]
        expected = 0.5 / frequency + cycles / frequency + delay + 32 / frequency - REFERENCE_PERIOD
        expected -= 32 / frequency if expected > 16 / frequency else 0.0
        assert sample.phase_error_s == pytest.approx(expected, abs=1e-15)
        times.append(expected)
    assert abs(times[0] - times[1]) == pytest.approx(2 / frequency, rel=2e-2)


def test_release_can_place_the_first_edge(typical):
    plant = Plant(typical, noise=False)
    codes = Codes(16, 32, 1, 16)
    plant.step(codes, Enables(True, True, True, False, 0))
    plant.release_phase_error_s = 470e-12
    errors = [plant.step(codes, Enables(True, True, True, True, 0)).phase_error_s for _ in range(2)]
    assert errors[0] == pytest.approx(470e-12, abs=1e-15) or errors[1] == pytest.approx(470e-12, rel=1e-3)


def test_start_transient_is_averaged_over_each_period():
    start = {"time_s": [0.0, 100e-9, 200e-9], "frequency_hz": [3.201e9, 3.200e9, 3.200e9]}
    offsets = start_offsets(start)
    assert len(offsets) == 20
    assert offsets[0] == pytest.approx(0.95e6, rel=1e-6)
    assert offsets[-1] == pytest.approx(0.0, abs=1e-6)


def test_noise_free_plant_repeats_and_seeded_noise_differs_by_seed(typical):
    runs = []
    for seed, noisy in ((1, False), (2, False), (1, True), (1, True), (2, True)):
        plant = Plant(typical, seed=seed, noise=noisy)
        plant.settle(Codes(16, 32, 1, 16), 0.0)
        runs.append([plant.step(Codes(16, 32, 1, 16), RUNNING).phase_error_s for _ in range(50)])
    assert runs[0] == runs[1]
    assert runs[2] == runs[3]
    assert runs[2] != runs[4]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_corner_cases_say_how_they_were_made_and_cover_the_range(corner):
    parameters = CornerParameters.load(CASES / f"corner_{corner}.json")
    assert parameters.corner == corner and "model/cases.py" in parameters.generated_by
    tuning = parameters.tuning()
    lowest = tuning.frequency(0, 0, 0, 16, parameters.temperature_c)
    highest = tuning.frequency(31, 64, 2, 16, parameters.temperature_c)
    assert lowest < 3.12e9 and highest > 3.28e9


def spot_schedule():
    """The oscillator bench's codes at the other temperatures: three bands at both ends of the fine bank, and the
    groups walked coarsely on the middle band."""
    codes = [(band, fine, fine // 32, 16) for band in (0, 16, 31) for fine in (0, 64)]
    codes += [(16, fine, 1, 16) for fine in range(0, 65, 16)] + [(16, 32, 1, 16), (16, 33, 1, 16)]
    codes += [(16, 32, prop, 16) for prop in (0, 2)] + [(16, 32, 1, track) for track in range(0, 33, 8)]
    return codes


def test_other_temperatures_keep_every_band_of_the_base_table():
    from model import cases
    tables = cases.tank(cases.SIGNOFF["tt"])

    def truth(band, fine, prop, track, temperature):
        # fixed capacitance and varactor groups drift apart: the varactors lose 0.1 %/C of their swing
        change = temperature - 27.0
        inverse = (tables["band"][band] - tables["scale"][band] * (tables["fine"][fine] + tables["prop"][prop])
                   * (1 - 1e-3 * change) - tables["track"][track] * (1 - 1e-3 * change))
        return (1 + 2e-4 * change) * inverse ** -0.5

    tuning = [{"temperature_c": 27.0, "points": [[*codes, truth(*codes, 27.0)] for codes in cases.schedule()]}]
    tuning += [{"temperature_c": temperature, "points": [[*codes, truth(*codes, temperature)]
                                                         for codes in spot_schedule()]} for temperature in (-40.0, 105.0)]
    fitted = MeasuredTuning(tuning)
    for codes in ((5, 10, 1, 3), (22, 50, 2, 29), (31, 64, 2, 32), (0, 0, 0, 0)):
        for temperature in (-40.0, 105.0):
            assert fitted.frequency(*codes, temperature) == pytest.approx(truth(*codes, temperature), abs=20e3)


# start transient with the tail filter's bypass switch

def switched_record(opening_s=300e-9):
    """Closed switch: settles to 2 MHz above the final frequency. Open: falls to it with 50 ns."""
    time = np.arange(1, 801) * 1e-9
    closed = 2e6 + 1e6 * np.exp(-time / 50e-9)
    opened = 2e6 * np.exp(-np.clip(time - opening_s, 0, None) / 50e-9)
    frequency = 3.2e9 + np.where(time < opening_s, closed, opened)
    return {"band": 16, "fine": 32, "prop": 1, "track": 16, "time_s": time.tolist(),
            "frequency_hz": frequency.tolist(), "bypass_open_s": opening_s}


def switched_parameters(typical, record):
    return CornerParameters(typical.corner, typical.temperature_c, dict(typical.oscillator, start=record),
                            typical.noise, typical.divider, typical.sampler)


def offsets_with_switch(plant, closed_periods, periods=80):
    codes = Codes(16, 32, 1, 16)
    base = plant.frequency_of(16, 32, 1, 16)
    return [plant.step(codes, Enables(True, True, True, False, 0, index < closed_periods)).frequency_hz - base
            for index in range(periods)]


def test_start_record_splits_at_the_opening(typical):
    start = Plant(switched_parameters(typical, switched_record()), noise=False).start
    assert start.opening == 30
    assert start.held == pytest.approx(2e6, rel=0.01)
    assert start.after[0] == pytest.approx(2e6 * 5 * (1 - math.exp(-0.2)), rel=0.01)
    assert start.measured[40] == pytest.approx(start.after[10], abs=1.0)


def test_cold_start_holds_the_closed_level_until_the_switch_opens(typical):
    plant = Plant(switched_parameters(typical, switched_record()), noise=False)
    found = offsets_with_switch(plant, 50)
    start = plant.start
    assert found[:30] == pytest.approx(start.measured[:30], abs=1e-3)
    assert found[30:50] == pytest.approx([start.held] * 20, abs=1e-3)
    assert found[50:] == pytest.approx(start.after[:30], abs=1e-3)
    assert found[40] == pytest.approx(2e6, rel=0.01)


def test_wake_applies_the_record_as_measured(typical):
    for closed in (30, 25, 0):
        plant = Plant(switched_parameters(typical, switched_record()), noise=False)
        found = offsets_with_switch(plant, closed)
        assert found[:len(plant.start.measured)] == pytest.approx(plant.start.measured, abs=1e-3)
        assert found[40] == pytest.approx(2e6 * math.exp(-2) * 5 * (1 - math.exp(-0.2)), rel=0.02)


def test_record_without_the_switch_ignores_it(typical):
    record = switched_record()
    del record["bypass_open_s"]
    plant = Plant(switched_parameters(typical, record), noise=False)
    assert plant.start.opening is None
    found = offsets_with_switch(plant, 50)
    assert found[:len(plant.start.measured)] == pytest.approx(plant.start.measured, abs=1e-3)


def test_an_opening_outside_the_record_fails(typical):
    for opening in (0.9e-9, 900e-9, -5e-9, float("nan")):
        with pytest.raises(ParameterError):
            switched_parameters(typical, switched_record(opening))


def test_a_correction_that_misses_its_points_fails():
    from model import cases
    tables = cases.tank(cases.SIGNOFF["tt"])

    def truth(band, fine, prop, track, temperature):
        return cases.frequency(tables, band, fine, prop, track, cases.drift_ratio(temperature, 27.0))

    def tuning(error_hz):
        entries = [{"temperature_c": 27.0, "points": [[*codes, truth(*codes, 27.0)] for codes in cases.schedule()]}]
        for temperature in (-40.0, 105.0):
            points = [[*codes, truth(*codes, temperature)] for codes in spot_schedule()]
            points[0][4] += error_hz
            entries.append({"temperature_c": temperature, "points": points})
        return MeasuredTuning(entries)

    assert max(table.residual_hz for table in tuning(0.0).tables) < 1e3
    assert tuning(3e6).tables[0].residual_hz < CORRECTION_HZ
    with pytest.raises(TuningError, match="-40 C"):
        tuning(8e6)


def test_end_bands_that_drift_apart_from_the_middle_are_fitted():
    from model import cases
    tables = cases.tank(cases.SIGNOFF["tt"])

    def truth(band, fine, prop, track, bend=0.0):
        inverse = cases.frequency(tables, band, fine, prop, track, 1.0) ** -2.0
        middle = cases.frequency(tables, 16, 32, 1, 16) ** -2.0
        return (inverse * (1.004 + bend * (inverse / middle - 1))) ** -0.5

    entries = [{"temperature_c": 27.0, "points": [[*codes, truth(*codes)] for codes in cases.schedule()]}]
    for temperature in (-40.0, 105.0):
        entries.append({"temperature_c": temperature,
                        "points": [[*codes, truth(*codes, bend=0.01)] for codes in spot_schedule()]})
    fitted = MeasuredTuning(entries)
    for codes in ((0, 0, 0, 16), (16, 32, 1, 16), (31, 64, 2, 16)):
        assert fitted.frequency(*codes, -40.0) == pytest.approx(truth(*codes, bend=0.01), abs=50e3)
