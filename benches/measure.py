"""Waveform measurements of the benches: edges, phase error, spread, duty cycle, power and frequency."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.
    The first column must be the scale (time for a transient, frequency for an AC sweep)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no header row starting with {scale}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path} holds {values.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, stop, level=0.0, least=8):
    """Mean frequency from the rising crossings of level between start and stop."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} rising crossings between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback, period):
    """The nearest feedback edge against each reference edge, fb minus ref (positive: feedback late).

    A loop that slips keeps its error within half a period, so its spread is still measured. Every reference
    edge must have a feedback edge within half a period, and two feedback edges closer than a quarter period
    are a glitch, which is refused."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    if np.any(np.diff(feedback) < period / 4):
        raise MeasureError("two feedback edges lie closer than a quarter of the reference period")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def spread(errors, count=20):
    """Peak-to-peak of the last count phase errors."""
    errors = np.asarray(errors, float)
    if errors.size < count:
        raise MeasureError(f"{errors.size} phase errors, fewer than the {count} needed")
    return float(np.ptp(errors[-count:]))


def first_zero_crossing(errors):
    """Index of the first phase error whose sign differs from the first one's."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or errors[0] == 0:
        raise MeasureError("no starting phase error")
    changed = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0]
    if changed.size == 0:
        raise MeasureError("the phase error never changes sign")
    return int(changed[0])


def duty_cycle(time, positive, negative, start, stop, least=8):
    """Share of each period in which positive is above negative, from the differential crossings, in percent."""
    time, difference = _checked(time, np.asarray(positive, float) - np.asarray(negative, float))
    rises, falls = crossings(time, difference, 0.0, True), crossings(time, difference, 0.0, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < least:
        raise MeasureError(f"only {rises.size} differential crossings between {start:g} and {stop:g} s")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling crossings in the period from {first:.4e} s")
        highs.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(highs))


def average(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule."""
    time, value = _checked(time, value)
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def peak_to_peak(time, value, start, stop):
    time, value = _checked(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.ptp(value[window]))


def worst(values, key=abs):
    """The value of largest key; refuses an empty or non-finite list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to choose from")
    return max(values, key=key)
