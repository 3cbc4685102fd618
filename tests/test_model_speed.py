import dataclasses
import math
import random

import pytest

from model import controller as twin
from model.loop import Loop, Trace
from model.parameters import CornerParameters, FittedParameters
from model.plant import Codes, Enables, Plant
from model.tuning import TuningError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FITTED = {"corner": "tt", "band": 16, "fine": 40, "track": 12, "frequency_hz": 3.2e9, "band_step_hz": 13e6,
          "fine_step_hz": 0.4e6, "prop_step_hz": 0.06e6, "track_step_hz": 5e6, "sampler_offset_s": 0.0}


@pytest.fixture(scope="module")
def typical():
    return CornerParameters.load(CASES / "corner_tt.json")


def rescanned_run(history, span, limit):
    """A run of more than limit equal decisions among the newest span, found window by window as the RTL does."""
    full = (1 << (limit + 1)) - 1
    return any((history >> start & full) in (0, full) for start in range(span - limit))


# lock detection windows

@pytest.mark.parametrize("span, limit", [(16, 8), (32, 8), (63, 8), (64, 8), (64, 24)])
def test_long_run_equals_a_window_rescan(span, limit):
    draw = random.Random(5)
    histories = [draw.getrandbits(64) for _ in range(3000)]
    # runs of exactly limit and limit + 1 placed at the newest and at the oldest decision of the span
    for length in (limit, limit + 1):
        for start in (0, span - length):
            ones = ((1 << length) - 1) << start
            alternating = 0x5555555555555555 & ~(((1 << (length + 2)) - 1) << max(start - 1, 0))
            histories += [alternating | ones, ~(alternating | ones) & ((1 << 64) - 1)]
    found = [twin.long_run(history, span, limit) for history in histories]
    assert found == [rescanned_run(history, span, limit) for history in histories]
    assert any(found) and not all(found)


def test_long_run_of_known_histories():
    assert twin.long_run(0x1FF, 16) and not twin.long_run(0xFF, 16)
    assert twin.long_run(0x1FF << 7, 16) and not twin.long_run(0x1FF << 8, 16)
    assert not twin.long_run(0x5555555555555555, 64) and twin.long_run(0x5555555555555555 & ~(0x3FF << 20), 64)


# plant arithmetic

def test_weights_in_a_ramp_are_the_tunings_own(typical):
    for count in (2, 3):
        oscillator = dict(typical.oscillator, tuning=typical.oscillator["tuning"][:count])
        parameters = dataclasses.replace(typical, oscillator=oscillator)
        plant = Plant(parameters, noise=False, temperature_c=-40.0)
        temperature = -40.0
        while temperature < 105.0:
            temperature += 0.37
            plant.temperature_c = temperature
            assert plant.weights == parameters.tuning().weights(temperature)
    with pytest.raises(TuningError):
        plant.temperature_c = math.nan
    assert Plant(FittedParameters(FITTED), noise=False).weights == (1.0, 0.0, 0.0)


def test_nodes_are_the_tunings_as_plain_floats(typical):
    plant = Plant(typical, noise=False)
    for codes in ((16, 32, 1, 16), (0, 0, 0, 0), (31, 64, 2, 32)):
        found = plant.nodes(*codes)
        assert found == typical.tuning().nodes(*codes) and all(type(value) is float for value in found)
    with pytest.raises(TuningError):
        plant.nodes(16, 65, 1, 16)


# the many-cycle loop against the twin and the plant stepped one edge at a time

def stepped(parameters, cycles, ramp_c_per_cycle=0.0, seed=3, start=None):
    """The same run through Controller.step and Plant.step, as bench logic drives them."""
    plant = Plant(parameters, seed=seed, temperature_c=parameters.temperature_c if start is None else start)
    controller = twin.Controller()
    controller.apb_write(twin.CTRL, 1)
    early = fb_edges = first_half = 0
    temperature = plant.temperature_c
    records = []
    for _ in range(cycles):
        out = controller.step(early, fb_edges, first_half)
        if ramp_c_per_cycle:
            temperature += ramp_c_per_cycle
            plant.temperature_c = temperature
        sample = plant.step(Codes(out.band, out.fine, out.prop, out.track),
                            Enables(bool(out.bias_en), bool(out.osc_en), bool(out.buf_en), bool(out.div_rst_n),
                                    out.div_preset))
        early, fb_edges, first_half = sample.early, sample.fb_edges, sample.fb_first_half
        records.append((sample.phase_error_s, plant.oscillator_error_s, plant.reference_s, out.lock, out.state,
                        (out.band, out.fine, out.prop, out.track)))
    return controller, plant, records


@pytest.mark.parametrize("ramp_c_per_cycle", [0.0, 2e-3])
def test_loop_run_equals_the_twin_and_plant_stepped(typical, ramp_c_per_cycle):
    cycles = 12000
    controller, plant, records = stepped(typical, cycles, ramp_c_per_cycle)
    loop = Loop(typical, seed=3)
    loop.write(twin.CTRL, 1)
    trace = Trace()
    loop.run(cycles, trace=trace, ramp_c_per_cycle=ramp_c_per_cycle)
    found = list(zip(trace.phase_s, trace.output_s, trace.reference_s, trace.lock, trace.state, trace.codes))
    same = [math.isnan(left) and math.isnan(right) or left == right
            for record, other in zip(records, found) for left, right in zip(record[:3], other[:3])]
    assert all(same) and [record[3:] for record in records] == [record[3:] for record in found]
    assert 1 in trace.lock and twin.TRACK in trace.state
    assert vars(loop.controller) == vars(controller) and loop.outputs == controller.outputs()
    assert loop.plant.remaining == plant.remaining and loop.plant.temperature_c == plant.temperature_c


def test_loop_run_keeps_a_replaced_frequency(typical):
    loop = Loop(typical, noise=False)
    loop.write(twin.CTRL, 1)
    loop.run(8000)
    shifted = loop.copy()
    frequency = shifted.plant.frequency_of
    shifted.plant.frequency_of = lambda *codes: frequency(*codes) + 1e6
    loop.run(1)
    shifted.run(1)
    assert shifted.plant.frequency == pytest.approx(loop.plant.frequency + 1e6, abs=1.0)
