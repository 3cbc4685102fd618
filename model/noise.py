"""Oscillator phase noise from the impulse sensitivity and the device noise at the cycle's bias points.

A charge q injected across the tank at phase x of the cycle moves every later output edge by h(x) q seconds.
A noise current with one-sided density S(x) (A^2/Hz) at that phase then makes the edge time a random walk of
rate mean(h^2 S)/2 (s^2 per s), and a flicker density K(x)/f a frequency noise of fractional density
mean(h sqrt(K))^2 / f."""

import dataclasses
import math

import numpy as np

HARMONICS = 4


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


@dataclasses.dataclass
class SourceNoise:
    """One source's share: edge-time diffusion (s^2/s) and fractional-frequency flicker (h_-1, 1/f coefficient)."""
    diffusion_s2_per_s: float
    flicker: float

    def phase_noise(self, offset_hz, carrier_hz):
        """Single-sideband phase noise L(f) in 1/Hz (not dB)."""
        offset_hz = np.asarray(offset_hz, float)
        timing = self.diffusion_s2_per_s / (2 * np.pi ** 2 * offset_hz ** 2)
        timing = timing + self.flicker / (4 * np.pi ** 2 * offset_hz ** 3)
        return 0.5 * (2 * np.pi * carrier_hz) ** 2 * timing


def source_noise(isf_phase, isf_seconds_per_coulomb, bias_phase, white_a2_per_hz, flicker_a2):
    """Diffusion and flicker of one source from the sensitivity and its densities at the bias points.

    The densities are averaged over the bias points, each weighted alike, so the points must be spread evenly
    over the whole cycle: the flicker term keeps the sign of the sensitivity, which half a cycle would cancel."""
    coefficients = periodic_fit(isf_phase, isf_seconds_per_coulomb)
    sensitivity = periodic_value(coefficients, bias_phase)
    white = np.asarray(white_a2_per_hz, float)
    flicker = np.asarray(flicker_a2, float)
    if white.shape != sensitivity.shape or flicker.shape != sensitivity.shape:
        raise NoiseError("each density needs one value at every bias point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    diffusion = float(np.mean(sensitivity ** 2 * white)) / 2
    flicker_term = float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
    return SourceNoise(diffusion, flicker_term)


def oscillator_noise(noise):
    """{source name: SourceNoise} for the noise measurements of one corner.

    A source may carry its own sensitivity (isf_phase and isf_seconds_per_coulomb, for a node other than the
    tank) and its own bias phases."""
    isf = noise["isf"]
    found = {}
    for name, source in noise["sources"].items():
        phases = source.get("isf_phase", isf["phase"])
        values = source.get("isf_seconds_per_coulomb", isf["seconds_per_coulomb"])
        bias = source.get("bias_phase", noise["bias_phase"])
        found[name] = source_noise(phases, values, bias, source["white_a2_per_hz"], source["flicker_a2"])
    return found


def total(sources):
    return SourceNoise(sum(source.diffusion_s2_per_s for source in sources.values()),
                       sum(source.flicker for source in sources.values()))


def reference_jitter_s(floor_dbc_hz, reference_hz):
    """Rms edge jitter of a reference with a white phase-noise floor, sampled once a period."""
    return math.sqrt(10 ** (floor_dbc_hz / 10) * reference_hz) / (2 * math.pi * reference_hz)


def flicker_poles(lowest_hz=1e3, highest_hz=10e6, per_decade=3):
    """Corner frequencies of the first-order processes whose sum stands for 1/f noise."""
    count = int(round(per_decade * math.log10(highest_hz / lowest_hz))) + 1
    return lowest_hz * (highest_hz / lowest_hz) ** (np.arange(count) / (count - 1))


def flicker_variances(flicker, poles):
    """Variance of each process so that the sum has the one-sided density flicker / f between the poles."""
    ratio = poles[1] / poles[0]
    return np.full(poles.size, flicker * math.log(ratio))
