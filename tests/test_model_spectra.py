import math

import numpy as np
import pytest
from scipy import signal

from model import spectra
from model.spectra import SpectrumError

RATE = 100e6


# integrated jitter

def test_white_series_integrates_to_its_share_of_the_variance():
    sigma = 1e-12
    series = np.random.default_rng(1).normal(0, sigma, 2 ** 18)
    found = spectra.integrated_jitter(series, RATE, 1e6, 26e6, 4096)
    assert found == pytest.approx(sigma * math.sqrt(25e6 / 50e6), rel=0.03)


def test_a_sine_integrates_to_its_rms():
    time = np.arange(2 ** 18) / RATE
    series = 2e-12 * np.sin(2 * np.pi * 3.125e6 * time) + 0.5e-12 * np.sin(2 * np.pi * 40e6 * time)
    assert spectra.integrated_jitter(series, RATE, 1e6, 10e6, 4096) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert spectra.integrated_jitter(series, RATE, 10e6, 50e6, 4096) == pytest.approx(0.5e-12 / math.sqrt(2), rel=0.02)


def test_flat_phase_noise_integrates_to_the_textbook_jitter():
    offsets = np.logspace(3, 9, 200)
    found = spectra.jitter_from_phase_noise(offsets, np.full(offsets.size, -100.0), 3.2e9, 1e4, 1e7)
    assert found == pytest.approx(math.sqrt(2 * 1e-10 * (1e7 - 1e4)) / (2 * math.pi * 3.2e9), rel=1e-6)


def test_density_of_a_random_walk_follows_its_diffusion():
    diffusion = 4e-19
    steps = np.random.default_rng(2).normal(0, math.sqrt(diffusion / RATE), 2 ** 19)
    frequency, found = spectra.density(np.cumsum(steps), RATE, 8192)
    inside = (frequency > 0.5e6) & (frequency < 5e6)
    expected = diffusion / (2 * math.pi ** 2 * frequency[inside] ** 2)
    assert np.median(found[inside] / expected) == pytest.approx(1.0, rel=0.1)


# jitter transfer

def first_order_loop(gain, inputs):
    """y[k] = y[k-1] + gain (x[k-1] - y[k-1]), a sampled loop with one cycle of delay."""
    return signal.lfilter([0, gain], [1, -(1 - gain)], inputs)


def analytic_bandwidth(gain):
    frequency = np.linspace(1e3, RATE / 2, 200001)
    z = np.exp(2j * np.pi * frequency / RATE)
    magnitude = np.abs(gain / z / (1 - (1 - gain) / z))
    return frequency[np.argmax(magnitude < 1 / math.sqrt(2))]


@pytest.mark.parametrize("gain", [0.1, 0.3])
def test_linear_loop_gives_its_bandwidth(gain):
    inputs = np.random.default_rng(3).normal(0, 1e-12, 2 ** 19)
    outputs = first_order_loop(gain, inputs) + np.random.default_rng(4).normal(0, 0.2e-12, inputs.size)
    frequency, response, _ = spectra.transfer(inputs, outputs, RATE, 4096)
    assert spectra.bandwidth(frequency, response, 0.2e6) == pytest.approx(analytic_bandwidth(gain), rel=0.04)


def test_bandwidth_tells_the_narrower_loop_in_either_order():
    inputs = np.random.default_rng(5).normal(0, 1e-12, 2 ** 18)
    found = []
    for gain in (0.05, 0.2):
        frequency, response, _ = spectra.transfer(inputs, first_order_loop(gain, inputs), RATE, 4096)
        found.append(spectra.bandwidth(frequency, response, 0.2e6))
    assert found[0] < found[1] / 3


def test_bandwidth_refuses_a_response_that_never_falls():
    frequency = np.linspace(1e4, 5e7, 500)
    with pytest.raises(SpectrumError):
        spectra.bandwidth(frequency, np.ones(500), 1e6)


# lines and refusals

def test_largest_line_reads_frequency_and_amplitude():
    time = np.arange(2 ** 16) / RATE
    series = 3e-13 * np.sin(2 * np.pi * 25e6 * time) + 1e-13 * np.sin(2 * np.pi * 12.5e6 * time)
    frequency, amplitude = spectra.largest_line(series, RATE, 1e6, 50e6)
    assert frequency == pytest.approx(25e6, rel=1e-3)
    assert amplitude == pytest.approx(3e-13, rel=0.01)
    frequency, amplitude = spectra.largest_line(series, RATE, 1e6, 20e6)
    assert frequency == pytest.approx(12.5e6, rel=1e-3)
    assert amplitude == pytest.approx(1e-13, rel=0.01)


def test_garbled_or_short_series_are_refused():
    series = np.random.default_rng(6).normal(0, 1e-12, 2 ** 14)
    series[100] = np.nan
    with pytest.raises(SpectrumError):
        spectra.integrated_jitter(series, RATE, 1e5, 1e7, 1024)
    with pytest.raises(SpectrumError):
        spectra.integrated_jitter(np.zeros(100), RATE, 1e5, 1e7, 1024)
    with pytest.raises(SpectrumError):
        spectra.integrated_jitter(np.zeros(2 ** 14), RATE, 1e4, 1e7, 1024)
    with pytest.raises(SpectrumError):
        spectra.transfer(np.zeros(2 ** 14), np.zeros(2 ** 13), RATE, 1024)
