import numpy as np
import pytest

from benches import loop_bench
from benches.measure import MeasureError
from benches.simulate import SimulationError


def acquisition_path(cycles=40, start=60.0, slope=-4.0, curvature=-0.06):
    index = np.arange(cycles)
    return start + slope * index + curvature * index ** 2


# hand-off excursion

def test_excursion_of_a_smooth_path_is_zero():
    excursion, residual = loop_bench.handoff_excursion(acquisition_path(), 20)
    assert excursion == pytest.approx(0.0, abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_excursion_of_a_frequency_step_grows_with_the_window():
    errors = acquisition_path()
    errors[21:] += 0.5 * np.arange(1, errors.size - 20)
    excursion, _ = loop_bench.handoff_excursion(errors, 20, after=8)
    assert excursion == pytest.approx(4.0, rel=1e-6)
    shorter, _ = loop_bench.handoff_excursion(errors, 20, after=8, stop=25)
    assert shorter == pytest.approx(2.0, rel=1e-6)


def test_excursion_keeps_its_size_for_either_sign():
    errors = acquisition_path()
    up, down = errors.copy(), errors.copy()
    up[21:] += 3.0
    down[21:] -= 3.0
    assert loop_bench.handoff_excursion(up, 20)[0] == pytest.approx(3.0)
    assert loop_bench.handoff_excursion(down, 20)[0] == pytest.approx(3.0)


def test_excursion_ignores_edges_up_to_the_handoff():
    errors = acquisition_path()
    errors[20] += 5.0
    excursion, residual = loop_bench.handoff_excursion(errors, 20)
    assert residual > 0.5
    errors = acquisition_path()
    errors[21] += 5.0
    assert loop_bench.handoff_excursion(errors, 20)[0] == pytest.approx(5.0)


def test_excursion_refuses_too_few_or_garbled_errors():
    with pytest.raises(MeasureError):
        loop_bench.handoff_excursion(acquisition_path(), 5)
    with pytest.raises(MeasureError):
        loop_bench.handoff_excursion(acquisition_path(), 38)
    errors = acquisition_path()
    errors[22] = np.nan
    with pytest.raises(MeasureError):
        loop_bench.handoff_excursion(errors, 20)


# deck

def test_deck_refuses_an_unknown_block_choice(tmp_path):
    corner = loop_bench.simulate.Corner("tt", "tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(ValueError):
        loop_bench.loop_deck(corner, {"osc": "standin"}, loop_bench.Presets(), [2e-9], 20e-9, 10e-9)
    with pytest.raises(ValueError):
        loop_bench.loop_deck(corner, dict.fromkeys(loop_bench.BLOCKS, "ideal"), loop_bench.Presets(), [2e-9],
                             20e-9, 10e-9)


def test_deck_lists_logic_bits_from_the_top():
    corner = loop_bench.simulate.Corner("tt", "tt", 1.8, 27, "h", "n", ".")
    deck = loop_bench.loop_deck(corner, dict.fromkeys(loop_bench.BLOCKS, "standin"),
                                loop_bench.Presets(band=5, fine=54, track=16), [2e-9, 12e-9], 20e-9, 10e-9)
    line = next(line for line in deck.splitlines() if line.startswith("actrl"))
    inputs, outputs = (part.split("]")[0].split() for part in line.split("[")[1:3])
    assert inputs[0] == "d_track_preset5" and inputs[-4:] == ["d_early", "d_run", "d_rst_n", "d_clk"]
    assert len(inputs) == 22 and len(outputs) == 105
    assert outputs[:3] == ["d_handoff", "d_gear", "d_track31"] and outputs[-1] == "d_band0"
    presets = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("a") and "_preset" in words[0]:
            presets[words[1]] = words[2]
    assert presets["d_band_preset0"] == "logic_one" and presets["d_band_preset1"] == "logic_zero"
    assert presets["d_band_preset2"] == "logic_one" and presets["d_fine_preset1"] == "logic_one"


def test_reference_source_has_real_edges_and_refuses_overlap():
    text = loop_bench.reference_source([2e-9, 12e-9], 20e-9)
    values = text.split()
    assert values[:2] == ["0.000000e+00", "0"]
    assert "1.210000e-08 {vdd}" in text
    with pytest.raises(ValueError):
        loop_bench.reference_source([2e-9, 6e-9], 20e-9)


def test_handoff_growth_reads_only_growth_away_from_zero():
    pulled_in = [60e-12, 55e-12, 48e-12, 40e-12, 33e-12, 25e-12, 18e-12, 10e-12, 4e-12, 0.0]
    assert loop_bench.handoff_growth(pulled_in, 0) == 0.0
    hit = [60e-12, 63e-12, 64e-12, 62e-12, 57e-12, 50e-12, 41e-12, 30e-12, 20e-12, 9e-12]
    assert loop_bench.handoff_growth(hit, 0) == pytest.approx(4e-12)
    early = [-60e-12, -66e-12, -61e-12, -50e-12, -40e-12, -30e-12, -20e-12, -10e-12, 0.0, 5e-12]
    assert loop_bench.handoff_growth(early, 0) == pytest.approx(6e-12)


def test_handoff_growth_refuses_a_short_or_broken_trace():
    with pytest.raises(MeasureError):
        loop_bench.handoff_growth([60e-12, 50e-12, 40e-12], 0)
    with pytest.raises(MeasureError):
        loop_bench.handoff_growth([60e-12] + [float("nan")] * 9, 0)


def test_transistor_presets_start_one_tracking_unit_lower():
    sweep = {"band": 15, "track": 17, "lock_fine": 52.51, "fine_equivalent": 10.33}
    presets = loop_bench.transistor_presets(sweep)
    assert (presets.band, presets.track, presets.fine) == (15, 16, 62)
    sweep["lock_fine"] = 54.9
    assert loop_bench.transistor_presets(sweep).fine == 63
    sweep["track"] = 0
    with pytest.raises(SimulationError):
        loop_bench.transistor_presets(sweep)


def test_corrected_presets_keep_the_lock_inside_the_upper_zone():
    sweep = {"band": 15, "track": 17, "lock_fine": 52.51, "fine_equivalent": 10.34, "fine_step_hz": 0.461e6}
    start = loop_bench.Presets(band=15, fine=62, track=16)
    slow = loop_bench.corrected_presets(start, sweep, 3.1834e9)
    assert (slow.track, slow.fine) == (20, 56)
    same = loop_bench.corrected_presets(start, sweep, 3.2e9)
    assert (same.track, same.fine) == (16, 62)
    fast = loop_bench.corrected_presets(start, sweep, 3.2030e9)
    assert (fast.track, fast.fine) == (16, 55)
