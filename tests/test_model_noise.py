import math

import numpy as np
import pytest

from benches import noise_bench
from benches.measure import MeasureError
from model import noise, spectra
from model.noise import NoiseError
from model.parameters import REFERENCE_PERIOD, CornerParameters, ParameterError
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

def free_running(parameters, periods, sources=("oscillator",), oscillator_sources=None):
    """Time of the next feedback edge after every reference edge, less the ideal edge of the same count."""
    plant = Plant(parameters, seed=7, temperature_c=parameters.temperature_c, noise=sources,
                  oscillator_sources=oscillator_sources)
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
    expected = 10 * np.log10(noise.phase_noise(sources, 1e6, CARRIER))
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


# measured spectra of tail-node sources

SPECTRUM_HZ = np.logspace(3, 8, 21)


def tail_source(flicker=1e-13, white=0.0, corner_hz=None, phases=np.arange(16) / 16):
    """A tail-node source with a constant sensitivity of 20 s/C, white and flicker alike at every bias point."""
    kicks = np.arange(8) / 8
    filter_gain = 1.0 if corner_hz is None else 1 / (1 + (SPECTRUM_HZ / corner_hz) ** 2)
    row = (white + flicker / SPECTRUM_HZ) * filter_gain
    return {"isf_phase": kicks.tolist(), "isf_seconds_per_coulomb": [20.0] * 8,
            "white_a2_per_hz": [white] * phases.size, "flicker_a2": [flicker] * phases.size,
            "spectrum_hz": SPECTRUM_HZ.tolist(), "spectrum_a2_per_hz": [row.tolist()] * phases.size}


def spectral(source, phases=np.arange(16) / 16):
    return noise.spectral_noise(source["isf_phase"], source["isf_seconds_per_coulomb"], phases,
                                source["white_a2_per_hz"], source["spectrum_hz"], source["spectrum_a2_per_hz"])


def test_a_one_over_f_spectrum_gives_the_flicker_variances():
    poles = noise.flicker_poles()
    found = noise.time_domain({"bias": spectral(tail_source())}, poles)
    old = noise.flicker_variances(20.0 ** 2 * 1e-13, poles)
    assert found.first == pytest.approx(old, rel=1e-6)
    assert np.max(found.second) < 1e-9 * old[0]
    assert found.diffusion_s2_per_s < 1e-9 * old[0] * poles[0]
    assert found.fits["bias"].error < 1e-6


def test_a_filtered_spectrum_is_met_within_the_bound():
    poles = noise.flicker_poles()
    found = noise.time_domain({"bias": spectral(tail_source(corner_hz=10e3))}, poles)
    assert found.fits["bias"].error <= noise.FIT_BOUND
    frequency = np.logspace(4, 6, 21)
    made = (noise.first_order(frequency, poles) @ found.first + noise.second_order(frequency, poles) @ found.second
            + 2 * found.diffusion_s2_per_s)
    expected = 20.0 ** 2 * 1e-13 / frequency / (1 + (frequency / 10e3) ** 2)
    assert made / expected == pytest.approx(np.ones(frequency.size), rel=noise.FIT_BOUND)


def test_a_spectral_source_gives_its_phase_noise():
    source = spectral(tail_source(flicker=1e-13, white=1e-22))
    density = 20.0 ** 2 * (1e-22 + 1e-13 / 1e6)
    assert source.phase_noise(1e6, CARRIER) == pytest.approx(0.5 * density * (CARRIER / 1e6) ** 2, rel=1e-9)
    assert source.diffusion_s2_per_s == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(NoiseError):
        source.phase_noise(500.0, CARRIER)


def test_the_white_at_the_harmonics_is_kept_apart():
    phases = np.arange(16) / 16
    found = noise.spectral_noise(np.arange(32) / 32, 50 * np.sin(2 * np.pi * np.arange(32) / 32), phases,
                                 np.full(16, 1e-22), SPECTRUM_HZ, np.full((16, SPECTRUM_HZ.size), 1e-22))
    assert found.diffusion_s2_per_s == pytest.approx(50 ** 2 * 1e-22 / 4, rel=1e-6)
    assert np.max(found.density) < 1e-6 * 50 ** 2 * 1e-22


def test_garbled_or_missing_spectra_fail():
    phases = np.arange(16) / 16
    source = tail_source()
    for key, value in (("spectrum_a2_per_hz", [[float("nan")] * 21] * 16),
                       ("spectrum_a2_per_hz", [[-1.0] * 21] * 16),
                       ("spectrum_a2_per_hz", [[1e-20] * 21] * 15),
                       ("spectrum_a2_per_hz", [[1e-20] * 20] * 16),
                       ("spectrum_hz", SPECTRUM_HZ[::-1].tolist()),
                       ("spectrum_hz", "none")):
        with pytest.raises(NoiseError):
            spectral(dict(source, **{key: value}))
    measurements = {"isf": {"phase": [0.0], "seconds_per_coulomb": [0.0]}, "bias_phase": phases.tolist(),
                    "sources": {"bias": {key: value for key, value in source.items() if key != "spectrum_hz"}}}
    with pytest.raises(NoiseError, match="partner"):
        noise.oscillator_noise(measurements)
    short = dict(source, spectrum_hz=np.logspace(3, 6, 21).tolist())
    with pytest.raises(NoiseError, match="reach"):
        noise.time_domain({"bias": spectral(short)}, noise.flicker_poles())


def test_a_spectrum_the_processes_cannot_follow_fails():
    rising = dict(tail_source(), spectrum_a2_per_hz=[(1e-30 * SPECTRUM_HZ ** 2).tolist()] * 16)
    with pytest.raises(NoiseError, match="miss"):
        noise.time_domain({"bias": spectral(rising)}, noise.flicker_poles())


def test_garbled_spectra_fail_in_the_parameters():
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    data = {field: getattr(parameters, field) for field in ("corner", "temperature_c", "oscillator", "divider",
                                                            "sampler")}
    for broken in ({"spectrum_hz": SPECTRUM_HZ.tolist()},
                   {"spectrum_hz": SPECTRUM_HZ.tolist(), "spectrum_a2_per_hz": [[1e-20] * 21] * 3},
                   {"spectrum_hz": SPECTRUM_HZ.tolist(), "spectrum_a2_per_hz": [[1e-20] * 20 + [None]] * 16},
                   {"spectrum_hz": [0.0] + SPECTRUM_HZ[1:].tolist(), "spectrum_a2_per_hz": [[1e-20] * 21] * 16}):
        sources = dict(parameters.noise["sources"])
        plain = {key: value for key, value in sources["bias (tail node)"].items() if not key.startswith("spectrum")}
        sources["bias (tail node)"] = dict(plain, **broken)
        with pytest.raises(ParameterError):
            CornerParameters(noise=dict(parameters.noise, sources=sources), **data)


def test_plant_follows_a_filtered_bias_source():
    from model import cases
    parameters = cases.tail_filter(CornerParameters.load(CASES / "corner_ss_hot.json"))
    plant = Plant(parameters, noise=["oscillator"], oscillator_sources=["bias (tail node)"])
    assert plant.second_poles.size > 0
    source = noise.oscillator_noise(parameters.noise)["bias (tail node)"]
    edges = free_running(parameters, 2 ** 19, oscillator_sources=["bias (tail node)"])
    # the fractional frequency, whose density falls slower than the phase's, so the window leaks less into the skirt
    frequency, density = spectra.density(-np.diff(edges) / REFERENCE_PERIOD, 1 / REFERENCE_PERIOD, 2 ** 16)
    for low, high in ((15e3, 25e3), (80e3, 125e3), (0.8e6, 1.25e6)):
        near = (frequency > low) & (frequency < high)
        assert np.median(10 * np.log10(density[near] / source.fractional_density(frequency[near]))) == \
            pytest.approx(0.0, abs=1.0)
