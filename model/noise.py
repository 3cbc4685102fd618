"""Oscillator phase noise from the impulse sensitivity and the device noise at the cycle's bias points.

A charge q injected across the tank at phase x of the cycle moves every later output edge by h(x) q seconds.
A noise current with one-sided density S(x) (A^2/Hz) at that phase then makes the edge time a random walk of
rate mean(h^2 S)/2 (s^2 per s), and a flicker density K(x)/f a frequency noise of fractional density
mean(h sqrt(K))^2 / f. A source measured as a baseband spectrum S(x, f) gives the fractional density
mean(h sqrt(S(x, f)))^2 at each of its frequencies."""

import dataclasses
import math

import numpy as np
from scipy import optimize

HARMONICS = 4
TANK_SOURCES = ("pair", "coil", "fixed capacitance", "coarse bank", "fine bank", "proportional group", "tracking bank")
TAIL_SOURCE = "tail (tail node)"
BIAS_SOURCE = "bias (tail node)"
# a spectral source's processes must meet its density within this share, or within this share of a hundredth of
# the whole oscillator's density where the source lies lower
FIT_BOUND = 0.1
FIT_FLOOR = 0.01
FIT_PER_DECADE = 20
NYQUIST_HZ = 50e6


class NoiseError(ValueError):
    pass


def periodic_fit(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, ...) of a periodic function sampled at phases in [0, 1)."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 3:
        raise NoiseError("a periodic fit needs matching phases and values, three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("a phase or value is not a number")
    harmonics = min(harmonics, (phases.size - 1) // 2)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    matrix = np.stack(columns, axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the phases do not spread over the cycle")
    return coefficients


def periodic_value(coefficients, phases):
    phases = np.asarray(phases, float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += (coefficients[2 * order - 1] * np.cos(2 * np.pi * order * phases)
                  + coefficients[2 * order] * np.sin(2 * np.pi * order * phases))
    return value


def single_sideband(source, offset_hz, carrier_hz):
    """L(f) in 1/Hz of a source with a fractional_density()."""
    offset_hz = np.asarray(offset_hz, float)
    return 0.5 * source.fractional_density(offset_hz) * (carrier_hz / offset_hz) ** 2


@dataclasses.dataclass
class SourceNoise:
    """One source's share: edge-time diffusion (s^2/s) and fractional-frequency flicker (h_-1, 1/f coefficient)."""
    diffusion_s2_per_s: float
    flicker: float

    def fractional_density(self, frequency_hz):
        """One-sided density of the fractional frequency (1/Hz)."""
        return 2 * self.diffusion_s2_per_s + self.flicker / np.asarray(frequency_hz, float)

    def phase_noise(self, offset_hz, carrier_hz):
        """Single-sideband phase noise L(f) in 1/Hz (not dB)."""
        return single_sideband(self, offset_hz, carrier_hz)


@dataclasses.dataclass
class SpectralNoise:
    """A source with a measured baseband spectrum: its fractional density at frequency_hz, interpolated in log-log
    between them, and as diffusion the white at the carrier's harmonics, which a baseband spectrum cannot show."""
    diffusion_s2_per_s: float
    frequency_hz: np.ndarray
    density: np.ndarray

    def baseband(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, float)
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        if np.any(frequency_hz < low * (1 - 1e-9)) or np.any(frequency_hz > high * (1 + 1e-9)):
            raise NoiseError(f"the spectrum is measured from {low:g} to {high:g} Hz only")
        return np.exp(np.interp(np.log(frequency_hz), np.log(self.frequency_hz), np.log(self.density)))

    def fractional_density(self, frequency_hz):
        return self.baseband(frequency_hz) + 2 * self.diffusion_s2_per_s

    def phase_noise(self, offset_hz, carrier_hz):
        return single_sideband(self, offset_hz, carrier_hz)


def sensitivity_at(isf_phase, isf_seconds_per_coulomb, bias_phase):
    return periodic_value(periodic_fit(isf_phase, isf_seconds_per_coulomb), bias_phase)


def source_noise(isf_phase, isf_seconds_per_coulomb, bias_phase, white_a2_per_hz, flicker_a2):
    """Diffusion and flicker of one source from the sensitivity and its densities at the bias points.

    The densities are averaged over the bias points, each weighted alike, so the points must be spread evenly
    over the whole cycle: the flicker term keeps the sign of the sensitivity, which half a cycle would cancel."""
    sensitivity = sensitivity_at(isf_phase, isf_seconds_per_coulomb, bias_phase)
    white = np.asarray(white_a2_per_hz, float)
    flicker = np.asarray(flicker_a2, float)
    if white.shape != sensitivity.shape or flicker.shape != sensitivity.shape:
        raise NoiseError("each density needs one value at every bias point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    diffusion = float(np.mean(sensitivity ** 2 * white)) / 2
    flicker_term = float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
    return SourceNoise(diffusion, flicker_term)


def spectral_noise(isf_phase, isf_seconds_per_coulomb, bias_phase, white_a2_per_hz, spectrum_hz, spectrum_a2_per_hz):
    """A source from its measured spectrum at each bias point (rows) and frequency (columns).

    The white at the carrier enters only through the sensitivity's harmonics: its baseband share, mean(h sqrt(S))^2,
    is already in the spectrum, and what is left of mean(h^2 S) is never negative."""
    sensitivity = sensitivity_at(isf_phase, isf_seconds_per_coulomb, bias_phase)
    white = np.asarray(white_a2_per_hz, float)
    try:
        frequency = np.asarray(spectrum_hz, float)
        spectrum = np.asarray(spectrum_a2_per_hz, float)
    except (TypeError, ValueError):
        raise NoiseError("a spectrum is not a table of numbers") from None
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) \
            or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum's frequencies must be positive and increase")
    if spectrum.shape != (sensitivity.size, frequency.size):
        raise NoiseError(f"the spectrum needs one row of {frequency.size} densities at each of the "
                         f"{sensitivity.size} bias points")
    if white.shape != sensitivity.shape:
        raise NoiseError("each density needs one value at every bias point")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0) or np.any(white < 0):
        raise NoiseError("a noise density is negative or not a number")
    density = np.mean(sensitivity[:, None] * np.sqrt(spectrum), axis=0) ** 2
    if np.any(density <= 0):
        raise NoiseError("the spectrum vanishes at some frequency")
    harmonics = max(0.0, float(np.mean(sensitivity ** 2 * white)) - float(np.mean(sensitivity * np.sqrt(white))) ** 2)
    return SpectralNoise(harmonics / 2, frequency, density)


def oscillator_noise(noise):
    """{source name: SourceNoise or SpectralNoise} for the noise measurements of one corner.

    A source may carry its own sensitivity (isf_phase and isf_seconds_per_coulomb, for a node other than the
    tank), its own bias phases, and a measured spectrum (spectrum_hz and spectrum_a2_per_hz), which then stands in
    for its flicker fit."""
    isf = noise["isf"]
    found = {}
    for name, source in noise["sources"].items():
        phases = source.get("isf_phase", isf["phase"])
        values = source.get("isf_seconds_per_coulomb", isf["seconds_per_coulomb"])
        bias = source.get("bias_phase", noise["bias_phase"])
        spectral = [key for key in ("spectrum_hz", "spectrum_a2_per_hz") if key in source]
        if len(spectral) == 1:
            raise NoiseError(f"source {name} carries {spectral[0]} without its partner")
        if spectral:
            found[name] = spectral_noise(phases, values, bias, source["white_a2_per_hz"], source["spectrum_hz"],
                                         source["spectrum_a2_per_hz"])
        else:
            found[name] = source_noise(phases, values, bias, source["white_a2_per_hz"], source["flicker_a2"])
    return found


def fractional_density(sources, frequency_hz):
    return sum(source.fractional_density(frequency_hz) for source in sources.values())


def phase_noise(sources, offset_hz, carrier_hz):
    """Summed L(f) of the sources (1/Hz)."""
    return sum(source.phase_noise(offset_hz, carrier_hz) for source in sources.values())


def reference_jitter_s(floor_dbc_hz, reference_hz):
    """Rms edge jitter of a reference with a white phase-noise floor, sampled once a period."""
    return math.sqrt(10 ** (floor_dbc_hz / 10) * reference_hz) / (2 * math.pi * reference_hz)


# time domain

def flicker_poles(lowest_hz=1e3, highest_hz=10e6, per_decade=3):
    """Corner frequencies of the first-order processes whose sum stands for 1/f noise."""
    count = int(round(per_decade * math.log10(highest_hz / lowest_hz))) + 1
    return lowest_hz * (highest_hz / lowest_hz) ** (np.arange(count) / (count - 1))


def flicker_variances(flicker, poles):
    """Variance of each process so that the sum has the one-sided density flicker / f between the poles."""
    ratio = poles[1] / poles[0]
    return np.full(poles.size, flicker * math.log(ratio))


def first_order(frequency_hz, poles):
    """Density of a first-order process of unit variance at each pole (columns)."""
    return 2 / (np.pi * poles) / (1 + (np.asarray(frequency_hz, float)[:, None] / poles) ** 2)


def second_order(frequency_hz, poles):
    """Density of a unit-variance process filtered twice by the same pole."""
    return 4 / (np.pi * poles) / (1 + (np.asarray(frequency_hz, float)[:, None] / poles) ** 2) ** 2


def flicker_shape(frequency_hz, poles):
    """What the flicker processes give for a unit 1/f density, times f: one between the poles, less at the ends."""
    frequency_hz = np.asarray(frequency_hz, float)
    return frequency_hz * (first_order(frequency_hz, poles) @ flicker_variances(1.0, poles))


@dataclasses.dataclass
class SpectralFit:
    first: np.ndarray
    second: np.ndarray
    diffusion_s2_per_s: float
    error: float


def fit_spectrum(source, poles, whole=None, highest_hz=NYQUIST_HZ):
    """Variances of first- and second-order processes at the poles, and a diffusion, for a spectral source.

    The target is the source's baseband density seen through the same band ends as the flicker processes, so a
    1/f spectrum gives exactly flicker_variances(). The second-order processes are needed for slopes steeper than
    1/f^2, as after a low-pass filter. whole gives the oscillator's whole density, against a hundredth of which the
    error is judged where the source lies lower. The fit fails beyond FIT_BOUND."""
    low, high = source.frequency_hz[0], source.frequency_hz[-1]
    if low > poles[0] * (1 + 1e-9) or high < poles[-1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum must reach from {poles[0]:g} to {poles[-1]:g} Hz, not {low:g} to {high:g} Hz")
    top = min(high, highest_hz)
    count = int(round(FIT_PER_DECADE * math.log10(top / poles[0]))) + 1
    frequency = poles[0] * (top / poles[0]) ** (np.arange(count) / (count - 1))

    shape = flicker_shape(frequency, poles)
    target = shape * source.baseband(frequency)
    scale = target if whole is None else np.maximum(target, FIT_FLOOR * whole(frequency))
    matrix = np.hstack([first_order(frequency, poles), second_order(frequency, poles), 2 * shape[:, None]])
    weighted = matrix / scale[:, None]
    norms = np.linalg.norm(weighted, axis=0)
    solution, _ = optimize.nnls(weighted / norms, target / scale, maxiter=50 * matrix.shape[1])
    solution /= norms

    error = float(np.max(np.abs(matrix @ solution - target) / scale))
    if not error <= FIT_BOUND:
        raise NoiseError(f"the processes miss the measured spectrum by {100 * error:.0f}% of its density, more "
                         f"than {100 * FIT_BOUND:.0f}%")
    size = poles.size
    return SpectralFit(solution[:size], solution[size:2 * size], float(solution[-1]), error)


@dataclasses.dataclass
class Processes:
    """The oscillator in the time domain: edge-time diffusion and the variances of the first- and second-order
    frequency processes at the poles, with the fit of each spectral source."""
    diffusion_s2_per_s: float
    first: np.ndarray
    second: np.ndarray
    fits: dict


def time_domain(sources, poles, whole=None):
    """Processes for the sources; whole ({name: source}, by default the same) sets the floor of the fits."""
    whole = sources if whole is None else whole
    diffusion = flicker = 0.0
    fits = {}
    for name, source in sources.items():
        diffusion += source.diffusion_s2_per_s
        if isinstance(source, SpectralNoise):
            try:
                fits[name] = fit_spectrum(source, poles, lambda frequency: fractional_density(whole, frequency))
            except NoiseError as error:
                raise NoiseError(f"source {name}: {error}") from None
        else:
            flicker += source.flicker
    first, second = flicker_variances(flicker, poles), np.zeros(poles.size)
    for fit in fits.values():
        diffusion += fit.diffusion_s2_per_s
        first = first + fit.first
        second = second + fit.second
    return Processes(diffusion, first, second, fits)
