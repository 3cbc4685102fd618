"""Spectra of sampled edge-time series: density, integrated jitter, jitter transfer and its bandwidth."""

import math

import numpy as np
from scipy import signal


class SpectrumError(ValueError):
    pass


def _series(values, least):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < least:
        raise SpectrumError(f"a series needs {least} samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sample of the series is not a number")
    return values


def density(values, rate, segment):
    """One-sided density (unit^2/Hz) of a series sampled at rate, by Welch's method with a Hann window."""
    values = _series(values, 2 * segment)
    frequency, found = signal.welch(values, fs=rate, window="hann", nperseg=segment, noverlap=segment // 2,
                                    detrend="linear", scaling="density")
    return frequency, found


def integrate(frequency, values, low, high):
    """Integral of a density between low and high, trapezoidal on the bins with their ends interpolated."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if not 0 <= low < high <= frequency[-1] or frequency[0] > low:
        raise SpectrumError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    return float(np.trapezoid(np.interp(points, frequency, values), points))


def integrated_jitter(edges_s, rate, low, high, segment):
    """Rms jitter (s) of an edge-time series between low and high offset frequencies."""
    frequency, found = density(edges_s, rate, segment)
    if frequency[1] > low:
        raise SpectrumError(f"segments of {segment} samples do not resolve {low:g} Hz")
    return math.sqrt(integrate(frequency, found, low, high))


def phase_noise_dbc(frequency, timing_density, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) from a one-sided edge-time density (s^2/Hz)."""
    values = 0.5 * (2 * np.pi * carrier_hz) ** 2 * np.asarray(timing_density, float)
    return 10 * np.log10(np.maximum(values, 1e-300))


def jitter_from_phase_noise(offset_hz, dbc_hz, carrier_hz, low, high):
    """Rms jitter (s) of a single-sideband phase noise given in dBc/Hz, integrated from low to high."""
    offset_hz = np.asarray(offset_hz, float)
    if offset_hz.ndim != 1 or offset_hz.size < 2 or np.any(np.diff(offset_hz) <= 0):
        raise SpectrumError("the offsets must increase")
    power = 2 * 10 ** (np.asarray(dbc_hz, float) / 10)
    return math.sqrt(integrate(offset_hz, power, low, high)) / (2 * np.pi * carrier_hz)


def transfer(inputs, outputs, rate, segment):
    """Frequency response from inputs to outputs, cross spectrum over input spectrum, with the coherence."""
    inputs, outputs = _series(inputs, 2 * segment), _series(outputs, 2 * segment)
    if inputs.size != outputs.size:
        raise SpectrumError("the input and output series differ in length")
    frequency, cross = signal.csd(inputs, outputs, fs=rate, window="hann", nperseg=segment, noverlap=segment // 2,
                                  detrend="linear")
    _, own = signal.welch(inputs, fs=rate, window="hann", nperseg=segment, noverlap=segment // 2, detrend="linear")
    _, coherence = signal.coherence(inputs, outputs, fs=rate, window="hann", nperseg=segment,
                                    noverlap=segment // 2, detrend="linear")
    if np.any(own[1:] <= 0):
        raise SpectrumError("the input has no power in some band")
    return frequency[1:], cross[1:] / own[1:], coherence[1:]


def bandwidth(frequency, response, flat_below, smoothing=0.05):
    """-3 dB frequency: where |response| first falls to 1/sqrt(2) of its mean magnitude below flat_below.

    The magnitude is first averaged over bins within the fraction smoothing of each frequency, so an estimate
    from noisy spectra does not cross early, and the crossing is interpolated in log frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("the response needs increasing frequencies, four or more")
    if not np.all(np.isfinite(magnitude)):
        raise SpectrumError("the response holds a value that is not a number")
    smoothed = np.array([np.mean(magnitude[np.abs(frequency - centre) <= smoothing * centre]) for centre in frequency])
    flat = frequency < flat_below
    if np.count_nonzero(flat) < 3:
        raise SpectrumError(f"fewer than three bins lie below {flat_below:g} Hz")
    level = np.mean(magnitude[flat]) / math.sqrt(2)
    beyond = np.flatnonzero((smoothed < level) & ~flat)
    if beyond.size == 0:
        raise SpectrumError("the response never falls 3 dB below its low-frequency level")
    index = beyond[0]
    if index == 0:
        raise SpectrumError("the response is already 3 dB down at its first bin")
    share = (smoothed[index - 1] - level) / (smoothed[index - 1] - smoothed[index])
    return float(math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1])))


def largest_line(values, rate, low, high):
    """Frequency and amplitude of the largest sinusoid of a series between low and high, from a flat-top
    windowed transform of the whole series, so a line's peak reads its amplitude within a tenth of a dB."""
    values = _series(values, 64)
    window = signal.windows.flattop(values.size)
    spectrum = np.fft.rfft((values - np.mean(values)) * window)
    frequency = np.fft.rfftfreq(values.size, 1 / rate)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if inside.size == 0:
        raise SpectrumError(f"no bin lies between {low:g} and {high:g} Hz")
    best = inside[np.argmax(amplitude[inside])]
    return float(frequency[best]), float(amplitude[best])
