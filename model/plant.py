"""The analog side of the loop, one reference period at a time: oscillator, divider, sampler and retime."""

import dataclasses
import math

import numpy as np
from scipy import signal

from model import noise as noise_model
from model.parameters import DIVIDE, REFERENCE_HZ, REFERENCE_PERIOD

REFERENCE_FLOOR_DBC_HZ = -150.0
# the cells give osc_en no input yet: the tail runs whenever the bias is enabled, and the oscillator benches
# measure the start transient from the bias enable, so the plant starts the oscillator on bias_en alone
OSC_EN_INPUT = False
# the divider's reset goes out of the logic's output register with the codes, right after the edge
RELEASE_DELAY_S = 0.0
NOISE_SOURCES = ("oscillator", "divider", "sampler", "reference")
BLOCK = 16384
HALF = DIVIDE / 2
# the noise draws of a period with every source off
QUIET = (1.0, REFERENCE_PERIOD, 0.0, 0.0, 0.0, 0.5)


@dataclasses.dataclass
class Codes:
    band: int
    fine: int
    prop: int
    track: int


@dataclasses.dataclass
class Enables:
    bias_en: bool
    osc_en: bool
    buf_en: bool
    div_rst_n: bool
    div_preset: int
    bias_bypass: bool = False


@dataclasses.dataclass
class Sample:
    early: int
    fb_edges: int
    phase_error_s: float
    frequency_hz: float
    fb_first_half: int


class PlantError(RuntimeError):
    pass


def start_offsets(start, period=REFERENCE_PERIOD):
    """Mean frequency offset from the settled value in each reference period after the oscillator's enable.

    The settled value is the mean over the last tenth of the trace, and the trace's first value stands for the
    time before it."""
    return StartTransient.from_record(start, period).measured


@dataclasses.dataclass
class StartTransient:
    """The start record as offsets from the settled frequency, one a reference period.

    measured runs from the enable as the bench ran it. With the tail filter's bypass switch in the record, opening
    is the period in which the bench opened the switch, held is the offset over the period just before it, and after
    holds the offsets of the periods that follow it."""
    measured: list
    opening: int = None
    held: float = 0.0
    after: list = dataclasses.field(default_factory=list)

    @classmethod
    def from_record(cls, start, period=REFERENCE_PERIOD):
        time = np.asarray(start["time_s"], float)
        frequency = np.asarray(start["frequency_hz"], float)
        tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
        settled = float(np.mean(frequency[tail]))

        def mean_over(begin, end):
            grid = np.linspace(begin, end, 65)
            return float(np.mean(np.interp(grid, time, frequency))) - settled

        count = int(math.floor(time[-1] / period + 1e-9))
        measured = [mean_over(index * period, (index + 1) * period) for index in range(count)]
        if start.get("bypass_open_s") is None:
            return cls(measured)
        opening_s = float(start["bypass_open_s"])
        opening = int(round(opening_s / period))
        if not period <= opening_s <= time[-1] - period:
            raise PlantError("the bypass switch must open at least a reference period after the enable and before "
                             "the end of the start record")
        after = [mean_over(opening_s + index * period, opening_s + (index + 1) * period)
                 for index in range(int(math.floor((time[-1] - opening_s) / period + 1e-9)))]
        return cls(measured, opening, mean_over(opening_s - period, opening_s), after)


class Plant:
    """Oscillator, divider, sampler and retime of one corner.

    noise is True (every source), False (none) or a collection of names from NOISE_SOURCES. The reference carries
    a white phase-noise floor of reference_floor_dbc_hz whenever its noise is on. Sample.early is the retimed
    decision that the logic reads at the edge ending the period, which the sampler took one edge earlier."""

    def __init__(self, parameters, seed=1, temperature_c=27.0, noise=True,
                 reference_floor_dbc_hz=REFERENCE_FLOOR_DBC_HZ, oscillator_sources=None):
        self.parameters = parameters
        self.tuning = parameters.tuning()
        if noise is True:
            self.sources = set(NOISE_SOURCES)
        elif noise is False or noise is None:
            self.sources = set()
        else:
            self.sources = set(noise)
            unknown = self.sources - set(NOISE_SOURCES)
            if unknown:
                raise PlantError(f"unknown noise sources {sorted(unknown)}")
        if "oscillator" in self.sources and parameters.noise is None:
            raise PlantError("these parameters carry no noise measurements")
        self.random = np.random.default_rng(seed)
        self.offset_s = float(parameters.sampler["offset_s"])

        # oscillator noise
        self.poles = noise_model.flicker_poles()
        self.pole_factors = np.exp(-2 * np.pi * self.poles * REFERENCE_PERIOD)
        processes = noise_model.Processes(0.0, np.zeros(self.poles.size), np.zeros(self.poles.size), {})
        if "oscillator" in self.sources:
            measured = noise_model.oscillator_noise(parameters.noise)
            found = measured
            if oscillator_sources is not None:
                missing = set(oscillator_sources) - set(measured)
                if missing:
                    raise PlantError(f"no oscillator noise source named {sorted(missing)}")
                found = {name: value for name, value in measured.items() if name in oscillator_sources}
            processes = noise_model.time_domain(found, self.poles, measured)
        self.processes = processes
        self.diffusion = processes.diffusion_s2_per_s
        factors = self.pole_factors
        self.pole_drives = np.sqrt(processes.first * (1 - factors ** 2))
        self.first_order = bool(np.any(processes.first > 0))
        # a pole applied twice: y = g e / (1 - a z^-1)^2 has the variance g^2 (1 + a^2) / (1 - a^2)^3
        self.second_poles = np.flatnonzero(processes.second > 0)
        self.second_drives = np.sqrt(processes.second * (1 - factors ** 2) ** 3 / (1 + factors ** 2))
        self.sampler_sigma = float(parameters.sampler["noise_s"]) if "sampler" in self.sources else 0.0
        self.divider_sigma = float(parameters.divider["jitter_s"]) if "divider" in self.sources else 0.0
        self.reference_sigma = (noise_model.reference_jitter_s(reference_floor_dbc_hz, REFERENCE_HZ)
                                if "reference" in self.sources else 0.0)
        # each process starts from its stationary spread; lfilter keeps factor times the last output as state, and
        # for a pole applied twice the two states of its last two outputs, whose correlation is 2a / (1 + a^2)
        self.pole_states = [factor * self.random.normal(0, math.sqrt(variance), 1)
                            for factor, variance in zip(self.pole_factors, processes.first)]
        self.second_states = {}
        for index in self.second_poles:
            factor, spread = self.pole_factors[index], math.sqrt(processes.second[index])
            correlation = 2 * factor / (1 + factor ** 2)
            newest, older = self.random.standard_normal(2)
            before = spread * (correlation * newest + math.sqrt(1 - correlation ** 2) * older)
            last = spread * newest
            self.second_states[index] = np.array([2 * factor * last - factor ** 2 * before, -factor ** 2 * last])
        self._block = None
        self._used = BLOCK

        # start transient and divider edges
        self.start = (StartTransient.from_record(parameters.oscillator["start"]) if parameters.oscillator
                      else StartTransient([]))
        divider = parameters.divider
        if divider:
            rate = float(divider["input_hz"])
            self.rise = [self._split(value, rate) for value in divider["first_rise_s"]]
            self.fall = [self._split(value, rate) if value is not None else None for value in divider["first_fall_s"]]
            self.high_in_reset = list(divider["high_in_reset"])
        else:
            self.rise = self.fall = self.high_in_reset = None

        # frequency nodes of the codes in use, and the tuning's weight polynomials in temperature when it has them,
        # padded with zeros for the weight of a temperature that was not measured
        self._nodes = {}
        polynomials = getattr(self.tuning, "polynomials", None)
        self._coefficients = None
        if polynomials is not None and len(polynomials) <= 3:
            padded = list(polynomials) + [(0.0, 0.0, 0.0)] * (3 - len(polynomials))
            self._coefficients = tuple(float(value) for polynomial in padded for value in polynomial)
        self._temperature = None
        self.weights = None
        self.temperature_c = temperature_c

        # state
        self.running = False
        self.run_periods = 0
        self.starting = False
        self.opened = None
        self.released = False
        self.started = False
        self.remaining = 0.0
        self.fall_remaining = None
        self.level = 0
        self.retimed = 0
        self.frequency = 0.0
        self.oscillator_error_s = math.nan
        self.phase_error_s = math.nan
        self.reference_s = 0.0
        self.periods = 0
        self.first_half = 0
        self.release_phase_error_s = None

    @staticmethod
    def _split(seconds, rate):
        """Whole input cycles and the delay left over, so the edge can follow the oscillator's own frequency."""
        cycles = math.floor(seconds * rate)
        return cycles, seconds - cycles / rate

    @property
    def temperature_c(self):
        return self._temperature

    @temperature_c.setter
    def temperature_c(self, value):
        value = float(value)
        if value != self._temperature:
            if self._coefficients is None or not math.isfinite(value):
                self.weights = self.tuning.weights(value)
            else:
                # the tuning's weights() in its own order of operations, made here as a ramp sets every period
                a0, b0, c0, a1, b1, c1, a2, b2, c2 = self._coefficients
                self.weights = ((a0 * value + b0) * value + c0, (a1 * value + b1) * value + c1,
                                (a2 * value + b2) * value + c2)
            self._temperature = value

    def nodes(self, band, fine, prop, track):
        """Frequency at each measured temperature, cached as plain floats. The tuning gives NumPy scalars, whose
        arithmetic gives the same values at several times the cost."""
        key = band | fine << 5 | prop << 12 | track << 14
        found = self._nodes.get(key)
        if found is None:
            found = self._nodes[key] = tuple(float(value) for value in self.tuning.nodes(band, fine, prop, track))
        return found

    def frequency_of(self, band, fine, prop, track):
        low, middle, high = (self._nodes.get(band | fine << 5 | prop << 12 | track << 14)
                             or self.nodes(band, fine, prop, track))
        first, second, third = self.weights
        return first * low + second * middle + third * high

    def _refill(self):
        """Next block of every noise draw: white timing, flicker frequency, divider, sampler, reference."""
        draws = self.random.standard_normal((5, BLOCK))
        flicker = np.zeros(BLOCK)
        if self.first_order:
            for index, (factor, drive) in enumerate(zip(self.pole_factors, self.pole_drives)):
                normals = self.random.standard_normal(BLOCK)
                path, self.pole_states[index] = signal.lfilter([drive], [1, -factor], normals,
                                                               zi=self.pole_states[index])
                flicker += path
        for index in self.second_poles:
            factor = self.pole_factors[index]
            normals = self.random.standard_normal(BLOCK)
            path, self.second_states[index] = signal.lfilter([self.second_drives[index]], [1, -2 * factor, factor ** 2],
                                                             normals, zi=self.second_states[index])
            flicker += path
        white = draws[0] * math.sqrt(self.diffusion * REFERENCE_PERIOD)
        # one tuple a period: frequency gain, oscillator time, divider, sampler and reference jitter, release wait
        self._block = list(zip((1 + flicker).tolist(), (REFERENCE_PERIOD - white).tolist(),
                               (draws[2] * self.divider_sigma).tolist(), (draws[3] * self.sampler_sigma).tolist(),
                               (draws[4] * self.reference_sigma).tolist(), self.random.random(BLOCK).tolist()))
        self._used = 0

    def advance(self, band, fine, prop, track, running, released, preset, bypass=False):
        """One period with these codes, the oscillator running or not, the divider released or not and the tail
        filter's bypass switch closed or not; returns (early, fb_edges, phase_error_s)."""
        if self.sources:
            index = self._used
            if index >= BLOCK:
                self._refill()
                index = 0
            self._used = index + 1
            gain, span, divider, sampler, reference, uniform = self._block[index]
        else:
            gain, span, divider, sampler, reference, uniform = QUIET

        # oscillator
        if running and not self.running:
            self.run_periods = 0
            self.starting, self.opened = True, None
        self.running = running
        if running:
            frequency = self.frequency_of(band, fine, prop, track)
            periods = self.run_periods
            if self.starting:
                frequency += self._start_offset(periods, bypass)
            frequency *= gain
            self.run_periods = periods + 1
            cycles = frequency * span
        else:
            frequency = cycles = 0.0
        self.frequency = frequency

        # divider, with the edges that come before the falling reference edge
        edges = first_half = 0
        if not released:
            self.released = self.started = False
            self.fall_remaining = None
            self.level = int(self.high_in_reset[preset]) if self.high_in_reset else 0
        elif running:
            if not self.released:
                self._release(frequency, preset, uniform)
            if self.fall_remaining is not None:
                self.fall_remaining -= cycles
                if self.fall_remaining <= 0:
                    self.fall_remaining = None
            remaining = self.remaining
            while remaining <= cycles:
                edges += 1
                if remaining <= 0.5 * cycles:
                    first_half += 1
                remaining += DIVIDE
            self.remaining = remaining = remaining - cycles
            if edges:
                self.started = True

        # phase error and the sampler's decision at the closing edge
        if released and running:
            if self.started:
                error = (remaining if remaining <= HALF else remaining - DIVIDE) / frequency
                measured = error + divider - reference
                decision = 1 if measured < self.offset_s + sampler else 0
            else:
                error = remaining / frequency
                measured = error + divider - reference
                decision = 1 if self.fall_remaining is not None else 0
            self.oscillator_error_s = error
        else:
            self.oscillator_error_s = measured = math.nan
            decision = self.level if not released else 0
        self.phase_error_s = measured
        self.reference_s = reference
        early, self.retimed = self.retimed, decision
        self.first_half = first_half
        self.periods += 1
        return early, edges, measured

    def _start_offset(self, periods, bypass):
        """Offset of the start transient in this period, counted from the enable.

        Up to the bench's opening of the switch the record applies as measured. If the switch has opened by then,
        as at a wake, where the logic opens it at the bench's moment, the record goes on as measured. If it is still
        closed, as through a cold start's band search, the level before the opening is held until the first period
        with the switch open, and the record after the opening runs from there."""
        start = self.start
        if start.opening is not None:
            if self.opened is None and not bypass:
                self.opened = periods
            opened = self.opened
            if periods >= start.opening and (opened is None or opened > start.opening):
                if opened is None:
                    return start.held
                index = periods - opened
                if index < len(start.after):
                    return start.after[index]
                self.starting = False
                return 0.0
        if periods < len(start.measured):
            return start.measured[periods]
        self.starting = False
        return 0.0

    def _release(self, frequency, preset, uniform):
        """Place the first feedback edges after the divider's reset is released at the start of this period."""
        if self.rise is None:
            raise PlantError("these parameters carry no divider measurements")
        if not 0 <= preset < len(self.rise):
            raise PlantError(f"divider preset {preset} is out of range")
        wait = RELEASE_DELAY_S + uniform / frequency
        cycles, delay = self.rise[preset]
        first = wait + cycles / frequency + delay
        fall = self.fall[preset]
        if self.release_phase_error_s is not None:
            nearest = max(1, round(first / REFERENCE_PERIOD))
            first = nearest * REFERENCE_PERIOD + self.release_phase_error_s
            fall = None
            self.release_phase_error_s = None
        self.remaining = first * frequency
        self.fall_remaining = ((wait + fall[0] / frequency + fall[1]) * frequency
                               if fall is not None and self.high_in_reset[preset] else None)
        self.released = True
        self.started = False

    def step(self, codes, enables):
        running = bool(enables.bias_en and (enables.osc_en or not OSC_EN_INPUT))
        early, edges, error = self.advance(codes.band, codes.fine, codes.prop, codes.track, running,
                                           bool(enables.div_rst_n), int(enables.div_preset), bool(enables.bias_bypass))
        return Sample(early, edges, float(error), float(self.frequency), self.first_half)

    def settle(self, codes, phase_error_s, early=None):
        """Put the plant in a running, settled state at a reference edge with the given phase error, as a
        bench that starts from settled node voltages does. early sets the retimed decision that the logic reads
        at the next edge (by default the sampler's own at this error)."""
        frequency = self.frequency_of(codes.band, codes.fine, codes.prop, codes.track)
        if not abs(phase_error_s) * frequency < HALF:
            raise PlantError("the phase error must lie within half a feedback period")
        self.running = self.released = self.started = True
        self.run_periods = len(self.start.measured)
        self.starting = False
        self.fall_remaining = None
        self.frequency = frequency
        self.remaining = phase_error_s * frequency if phase_error_s >= 0 else DIVIDE + phase_error_s * frequency
        self.oscillator_error_s = self.phase_error_s = phase_error_s
        self.retimed = int(phase_error_s < self.offset_s) if early is None else int(early)
