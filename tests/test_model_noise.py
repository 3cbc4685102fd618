import math

import numpy as np
import pytest

from benches import noise_bench
from benches.measure import MeasureError
from model import noise, spectra
from model.noise import NoiseError
from model.parameters import REFERENCE_PERIOD, CornerParameters
from model.plant import Codes, Plant

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CARRIER = 3.2e9


def known_isf(phase):
    return 40.0 * np.sin(2 * np.pi * phase) + 10.0 * np.cos(4 * np.pi * phase)


def kicked_pair(charge=20e-15, settle=0.3e-9, points_per_cycle=200):
    """A free sine and a copy whose edges move by known_isf(phase) * charge after each kick, settling with a
    time constant as the tank's amplitude does."""
    kicks = noise_bench.kick_times()
    stop = kicks[-1] + noise_bench.KICK_SPACING
    time = np.arange(int(stop * CARRIER * points_per_cycle)) / (CARRIER * points_per_cycle)
    shift = np.zeros_like(time)
    phases, moves, total = [], [], 0.0
    for kick in kicks:
        phase = (CARRIER * (kick - total)) % 1.0
        move = known_isf(phase) * charge
        after = time > kick
        shift[after] += move * (1 - np.exp(-(time[after] - kick) / settle))
        phases.append(phase)
        moves.append(move)
        total += move
    return time, np.sin(2 * np.pi * CARRIER * (time - shift)), np.sin(2 * np.pi * CARRIER * time), kicks, \
        np.array(phases)


# impulse sensitivity from kicks

def test_known_isf_comes_back_from_synthetic_kicks():
    time, kicked, free, kicks, phases = kicked_pair()
    found_phases, found = noise_bench.sensitivity(time, kicked, free, kicks, 20e-15, noise_bench.KICK_SPACING)
    assert found_phases == pytest.approx(phases, abs=2e-3)
    assert found == pytest.approx(known_isf(phases), abs=0.5)


def test_isf_sign_follows_the_shift():
    time, kicked, free, kicks, phases = kicked_pair()
    _, forward = noise_bench.sensitivity(time, kicked, free, kicks, 20e-15, noise_bench.KICK_SPACING)
    _, backward = noise_bench.sensitivity(time, free, kicked, kicks, 20e-15, noise_bench.KICK_SPACING)
    assert np.sign(forward[np.abs(forward) > 5]) == pytest.approx(-np.sign(backward[np.abs(forward) > 5]))


def test_dead_oscillator_is_refused():
    time, kicked, free, kicks, _ = kicked_pair()
    with pytest.raises(MeasureError):
        noise_bench.sensitivity(time, np.zeros_like(kicked), free, kicks, 20e-15, noise_bench.KICK_SPACING)


# sources to phase noise

def test_white_source_on_a_sine_isf_gives_a_quarter_of_h_squared_s():
    phases = np.arange(32) / 32
    bias = np.arange(16) / 16
    found = noise.source_noise(phases, 50 * np.sin(2 * np.pi * phases), bias, np.full(16, 1e-22), np.zeros(16))
    assert found.diffusion_s2_per_s == pytest.approx(50 ** 2 * 1e-22 / 4, rel=1e-6)
    assert found.flicker == pytest.approx(0.0, abs=1e-30)


def test_flicker_keeps_the_sign_of_the_sensitivity():
    phases = np.arange(32) / 32
    bias = np.arange(16) / 16
    conduction = (1 + np.sin(2 * np.pi * bias)) / 2
    found = noise.source_noise(phases, -50 * np.sin(2 * np.pi * phases), bias, np.zeros(16), 1e-15 * conduction ** 2)
    assert found.flicker == pytest.approx((50 / 4) ** 2 * 1e-15, rel=1e-6)
    even = noise.source_noise(phases, -50 * np.sin(2 * np.pi * phases), bias, np.zeros(16), np.full(16, 1e-15))
    assert even.flicker == pytest.approx(0.0, abs=1e-25)


def test_phase_noise_of_a_known_diffusion():
    source = noise.SourceNoise(1e-19, 0.0)
    expected = 0.5 * (2 * np.pi * CARRIER) ** 2 * 1e-19 / (2 * np.pi ** 2 * 1e12)
    assert source.phase_noise(1e6, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert source.phase_noise(2e6, CARRIER) == pytest.approx(expected / 4, rel=1e-9)


def test_negative_or_mismatched_densities_are_refused():
    phases = np.arange(32) / 32
    with pytest.raises(NoiseError):
        noise.source_noise(phases, np.sin(2 * np.pi * phases), np.arange(16) / 16, np.full(16, -1.0), np.zeros(16))
    with pytest.raises(NoiseError):
        noise.source_noise(phases, np.sin(2 * np.pi * phases), np.arange(16) / 16, np.ones(8), np.zeros(16))
    with pytest.raises(NoiseError):
        noise.source_noise(phases[:2], np.ones(2), np.arange(16) / 16, np.ones(16), np.zeros(16))


# the plant's noise against its own density

def free_running(parameters, periods, sources=("oscillator",)):
    """Time of the next feedback edge after every reference edge, less the ideal edge of the same count."""
    plant = Plant(parameters, seed=7, temperature_c=parameters.temperature_c, noise=sources)
    plant.settle(Codes(16, 32, 1, 16), 0.0)
    feedback_period = 32 / plant.frequency_of(16, 32, 1, 16)
    edges = np.empty(periods)
    count = 0
    for index in range(periods):
        _, fired, _ = plant.advance(16, 32, 1, 16, True, True, 0)
        count += fired
        following = (index + 1) * REFERENCE_PERIOD + plant.remaining / plant.frequency
        edges[index] = following - (count + 1) * feedback_period
    return edges


def test_plant_oscillator_noise_matches_its_phase_noise_at_1_mhz():
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    sources = noise.oscillator_noise(parameters.noise)
    expected = 10 * np.log10(noise.total(sources).phase_noise(1e6, CARRIER))
    edges = free_running(parameters, 2 ** 18)
    frequency, density = spectra.density(edges - edges[0], 1 / REFERENCE_PERIOD, 8192)
    found = spectra.phase_noise_dbc(frequency, density, CARRIER)
    near = (frequency > 0.8e6) & (frequency < 1.25e6)
    assert np.median(found[near]) == pytest.approx(expected, abs=1.0)


def test_flicker_processes_follow_one_over_f():
    poles = noise.flicker_poles()
    variances = noise.flicker_variances(2e-13, poles)
    frequency = np.logspace(4, 6, 21)
    total = sum(2 * variance / (np.pi * pole) / (1 + (frequency / pole) ** 2)
                for variance, pole in zip(variances, poles))
    assert total * frequency / 2e-13 == pytest.approx(np.ones(frequency.size), rel=0.1)


def test_missing_noise_measurements_fail():
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    with pytest.raises(KeyError):
        noise.oscillator_noise({"isf": parameters.noise["isf"]})
    assert math.isfinite(noise.reference_jitter_s(-150, 100e6))
