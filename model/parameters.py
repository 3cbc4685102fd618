"""What the benches measured at one corner, as the model reads it."""

import dataclasses
import json
import math
from pathlib import Path

from model.tuning import LinearTuning, MeasuredTuning

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DIVIDE = 32
PRESETS = 16
CORNER_TEMPERATURES = {"tt": 27.0, "ss_hot": 105.0, "ff_cold": -40.0}
TEMPERATURES = (-40.0, 27.0, 105.0)


class ParameterError(ValueError):
    pass


def _number(section, key, where, positive=False):
    value = section.get(key) if isinstance(section, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key} is missing or not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}.{key} must be positive")
    return float(value)


def _numbers(section, key, where, length=None, allow_none=False):
    values = section.get(key) if isinstance(section, dict) else None
    if not isinstance(values, list) or (length is not None and len(values) != length) or not values:
        raise ParameterError(f"{where}.{key} must be a list" + (f" of {length} values" if length else ""))
    for value in values:
        if value is None and allow_none:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}.{key} holds a value that is not a finite number")
    return values


def _section(parent, key, where):
    value = parent.get(key) if isinstance(parent, dict) else None
    if not isinstance(value, dict):
        raise ParameterError(f"{where}.{key} is missing")
    return value


def check_oscillator(oscillator):
    where = "oscillator"
    if not isinstance(oscillator, dict):
        raise ParameterError("the oscillator measurements are missing")
    _number(oscillator, "vdd", where, positive=True)
    tuning = oscillator.get("tuning")
    if not isinstance(tuning, list) or not tuning:
        raise ParameterError("oscillator.tuning must list the temperatures")
    for entry in tuning:
        _number(entry, "temperature_c", "oscillator.tuning")
        points = entry.get("points") if isinstance(entry, dict) else None
        if not isinstance(points, list) or not all(isinstance(row, list) and len(row) == 5 for row in points):
            raise ParameterError("oscillator.tuning points must be rows of band, fine, prop, track, frequency")
    start = _section(oscillator, "start", where)
    for key in ("band", "fine", "prop", "track"):
        _number(start, key, "oscillator.start")
    times = _numbers(start, "time_s", "oscillator.start")
    frequencies = _numbers(start, "frequency_hz", "oscillator.start", len(times))
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ParameterError("oscillator.start.time_s must increase")
    if any(value <= 0 for value in frequencies):
        raise ParameterError("oscillator.start.frequency_hz must be positive")
    if start.get("bypass_open_s") is not None:
        opening = _number(start, "bypass_open_s", "oscillator.start", positive=True)
        if not times[0] < opening < times[-1]:
            raise ParameterError("oscillator.start.bypass_open_s must lie within the record")
    _number(oscillator, "swing_v", where, positive=True)
    _number(oscillator, "tail_ma", where, positive=True)


def check_noise(noise):
    where = "noise"
    if not isinstance(noise, dict):
        raise ParameterError("the noise measurements are missing")
    _number(noise, "frequency_hz", where, positive=True)
    isf = _section(noise, "isf", where)
    phases = _numbers(isf, "phase", "noise.isf")
    _numbers(isf, "seconds_per_coulomb", "noise.isf", len(phases))
    if len(phases) < 8 or any(not 0 <= phase < 1 for phase in phases):
        raise ParameterError("noise.isf needs eight or more phases in [0, 1)")
    points = _numbers(noise, "bias_phase", where)
    if any(not 0 <= phase < 1 for phase in points):
        raise ParameterError("noise.bias_phase must lie in [0, 1)")
    sources = _section(noise, "sources", where)
    if not sources:
        raise ParameterError("noise.sources is empty")
    for name, source in sources.items():
        where = f"noise.sources.{name}"
        count = len(_numbers(source, "bias_phase", where)) if "bias_phase" in source else len(points)
        white = _numbers(source, "white_a2_per_hz", where, count)
        flicker = _numbers(source, "flicker_a2", where, count)
        if any(value < 0 for value in white + flicker):
            raise ParameterError(f"{where} holds a negative density")
        if "isf_phase" in source:
            own = _numbers(source, "isf_phase", where)
            _numbers(source, "isf_seconds_per_coulomb", where, len(own))
            if len(own) < 5:
                raise ParameterError(f"{where} needs five or more kicks of its own")
        if "spectrum_hz" in source or "spectrum_a2_per_hz" in source:
            check_spectrum(source, where, count)


def check_spectrum(source, where, count):
    frequencies = _numbers(source, "spectrum_hz", where)
    if len(frequencies) < 2 or frequencies[0] <= 0 or any(later <= earlier for earlier, later
                                                          in zip(frequencies, frequencies[1:])):
        raise ParameterError(f"{where}.spectrum_hz must be positive and increase")
    rows = source.get("spectrum_a2_per_hz")
    if not isinstance(rows, list) or len(rows) != count:
        raise ParameterError(f"{where}.spectrum_a2_per_hz must hold a row at each of the {count} bias points")
    for row in rows:
        values = _numbers({"row": row}, "row", f"{where}.spectrum_a2_per_hz", len(frequencies))
        if any(value < 0 for value in values):
            raise ParameterError(f"{where}.spectrum_a2_per_hz holds a negative density")


def check_divider(divider):
    where = "divider"
    if not isinstance(divider, dict):
        raise ParameterError("the divider measurements are missing")
    _number(divider, "input_hz", where, positive=True)
    rises = _numbers(divider, "first_rise_s", where, PRESETS)
    falls = _numbers(divider, "first_fall_s", where, PRESETS, allow_none=True)
    highs = divider.get("high_in_reset")
    if not isinstance(highs, list) or len(highs) != PRESETS or not all(isinstance(high, bool) for high in highs):
        raise ParameterError(f"divider.high_in_reset must list {PRESETS} booleans")
    for rise, fall, high in zip(rises, falls, highs):
        if rise <= 0 or (high and (fall is None or not 0 < fall < rise)):
            raise ParameterError("divider edges must follow the release, a high output falling before it rises")
    jitter = _number(divider, "jitter_s", where)
    if jitter < 0:
        raise ParameterError("divider.jitter_s must not be negative")


def check_sampler(sampler):
    where = "sampler"
    if not isinstance(sampler, dict):
        raise ParameterError("the sampler measurements are missing")
    _number(sampler, "offset_s", where)
    if _number(sampler, "noise_s", where) < 0:
        raise ParameterError("sampler.noise_s must not be negative")


@dataclasses.dataclass
class CornerParameters:
    corner: str
    temperature_c: float
    oscillator: dict
    noise: dict
    divider: dict
    sampler: dict
    generated_by: str = ""

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("the corner has no name")
        if not isinstance(self.temperature_c, (int, float)) or not math.isfinite(self.temperature_c):
            raise ParameterError("the corner temperature is not a number")
        check_oscillator(self.oscillator)
        check_noise(self.noise)
        check_divider(self.divider)
        check_sampler(self.sampler)
        self._tuning = MeasuredTuning(self.oscillator["tuning"])

    @classmethod
    def from_measurements(cls, measurements, generated_by=""):
        """From the dicts of bench loop's blocks part: oscillator, noise, divider and sampler."""
        if not isinstance(measurements, dict):
            raise ParameterError("the measurements must be a dict")
        missing = [key for key in ("oscillator", "noise", "divider", "sampler") if key not in measurements]
        if missing:
            raise ParameterError(f"the measurements lack {', '.join(missing)}")
        oscillator = measurements["oscillator"]
        corner = oscillator.get("corner") if isinstance(oscillator, dict) else None
        temperature = oscillator.get("temperature_c", CORNER_TEMPERATURES.get(corner)) if corner else None
        if temperature is None:
            raise ParameterError(f"corner {corner!r} has no temperature")
        return cls(corner, float(temperature), oscillator, measurements["noise"], measurements["divider"],
                   measurements["sampler"], generated_by)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise ParameterError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold an object")
        fields = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - fields
        if unknown:
            raise ParameterError(f"{path} holds unknown fields {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None

    def save(self, path):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def tuning(self):
        return self._tuning

    @property
    def vdd(self):
        return float(self.oscillator["vdd"])


@dataclasses.dataclass
class FittedParameters:
    """The loop bench's stand-in oscillator around its presets, for the comparison with the settling run.

    Only the tuning and the sampler offset are known, so a plant built on it runs without noise."""
    fitted: dict

    def __post_init__(self):
        if not isinstance(self.fitted, dict):
            raise ParameterError("the fitted stand-in parameters must be a dict")
        self.corner = str(self.fitted.get("corner", ""))
        self.temperature_c = CORNER_TEMPERATURES.get(self.corner, 27.0)
        self._tuning = LinearTuning(self.fitted)
        self.sampler = {"offset_s": _number(self.fitted, "sampler_offset_s", "fitted"), "noise_s": 0.0}
        self.noise = None
        self.oscillator = None
        # the stand-in divider's first edge after a release, one reference period on; the comparison sets the
        # phase itself before the loop runs
        self.divider = {"input_hz": 3.2e9, "first_rise_s": [REFERENCE_PERIOD] * PRESETS,
                        "first_fall_s": [None] * PRESETS, "high_in_reset": [False] * PRESETS, "jitter_s": 0.0}

    def tuning(self):
        return self._tuning
