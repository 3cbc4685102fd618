"""Each gear's gains in MHz a cycle and the linear bang-bang estimate of its jitter transfer.

The detector is taken as a gain of sqrt(2/pi)/sigma decisions a second of phase error, where sigma is the jitter
at its input. A decision sampled at edge k moves the proportional group in the period after edge k+1 and the
integral's share of the fine code in the period after edge k+2, so with phase in seconds and f the carrier

    G(z) = K z^-1 (Kp z^-1 + Ki z^-2 / (1 - z^-1)) / (1 - z^-1),   K = sqrt(2/pi) T / (sigma f),

and the jitter transfer is G / (1 + G). The damping factor is that of the continuous loop with the same gains,
zeta = Kp' / (2 sqrt(Ki')), with Kp' = K Kp and Ki' = K Ki per cycle. A gear whose proportional step moves the phase
by more than the detector's jitter in a cycle (Kp' of one or more) is outside the linear range, and its bandwidth
and peaking are not a number."""

import dataclasses
import math

import numpy as np

from model import controller as twin
from model.parameters import REFERENCE_HZ

# decision's edge to the period whose frequency it moves, in reference edges
PROPORTIONAL_LATENCY = 1
INTEGRAL_LATENCY = 2
GEARS = ("tracking", "acquisition", "wake")


@dataclasses.dataclass
class Gear:
    name: str
    kp_hz: float
    ki_hz: float
    bandwidth_hz: float
    zeta: float
    peaking_db: float


def steps_hz(plant, band, fine, track):
    """Frequency steps of one fine unit and one proportional unit at these codes, from the plant's tuning."""
    low, high = max(fine - 2, 0), min(fine + 2, 64)
    fine_hz = (plant.frequency_of(band, high, 1, track) - plant.frequency_of(band, low, 1, track)) / (high - low)
    prop_hz = plant.frequency_of(band, fine, 2, track) - plant.frequency_of(band, fine, 1, track)
    return fine_hz, prop_hz


def gains_hz(fine_hz, prop_hz):
    """Proportional swing (half the step between the two decisions) and integral step of each gear, in Hz."""
    tracking_kp = prop_hz * (twin.PROP_LATE.bit_count() - twin.PROP_EARLY.bit_count()) / 2
    tracking_kp += fine_hz * twin.KP_TRACK / twin.ONE
    return {"tracking": (tracking_kp, fine_hz * twin.KI_TRACK / twin.ONE),
            "acquisition": (fine_hz * twin.KP_ACQUIRE, fine_hz * twin.KI_ACQUIRE / twin.ONE),
            "wake": (fine_hz * twin.KP_WAKE, fine_hz * twin.KI_WAKE / twin.ONE)}


def linear_estimate(kp_hz, ki_hz, sigma_s, carrier_hz, reference_hz=REFERENCE_HZ, points=4000):
    """-3 dB bandwidth (Hz), damping factor and peaking (dB) of the linearised loop."""
    if sigma_s <= 0 or kp_hz <= 0 or ki_hz <= 0:
        raise ValueError("the detector's jitter and both gains must be positive")
    gain = math.sqrt(2 / math.pi) / (sigma_s * reference_hz * carrier_hz)
    frequency = np.geomspace(reference_hz * 1e-5, reference_hz / 2, points)
    inverse = np.exp(-2j * np.pi * frequency / reference_hz)
    open_loop = (gain * inverse ** PROPORTIONAL_LATENCY
                 * (kp_hz * inverse + ki_hz * inverse ** INTEGRAL_LATENCY / (1 - inverse)) / (1 - inverse))
    closed = np.abs(open_loop / (1 + open_loop))
    zeta = gain * kp_hz / (2 * math.sqrt(gain * ki_hz))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if gain * kp_hz >= 1 or not below.size:
        # a proportional step of more than the detector's jitter a cycle: the loop slews and limit-cycles
        return math.nan, zeta, math.nan
    return float(frequency[below[0]]), zeta, float(20 * math.log10(closed.max()))


def matching_jitter(kp_hz, ki_hz, bandwidth_hz, carrier_hz, low_s=1e-14, high_s=1e-10):
    """The detector jitter at which the linear estimate gives bandwidth_hz (bisection on a log scale)."""
    def bandwidth(sigma_s):
        value = linear_estimate(kp_hz, ki_hz, sigma_s, carrier_hz)[0]
        return math.inf if math.isnan(value) else value

    if not bandwidth(high_s) <= bandwidth_hz <= bandwidth(low_s):
        raise ValueError(f"no detector jitter from {low_s:g} to {high_s:g} s gives {bandwidth_hz:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low_s * high_s)
        if bandwidth(middle) > bandwidth_hz:
            low_s = middle
        else:
            high_s = middle
    return math.sqrt(low_s * high_s)


def table(plant, band, fine, track, sigma_s, carrier_hz):
    fine_hz, prop_hz = steps_hz(plant, band, fine, track)
    return [Gear(name, kp, ki, *linear_estimate(kp, ki, sigma_s, carrier_hz))
            for name, (kp, ki) in gains_hz(fine_hz, prop_hz).items()]
