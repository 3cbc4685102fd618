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


def zero_crossing(errors):
    """Edges from the first error to the first zero crossing, interpolated between the two edges around it."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise MeasureError("no usable starting phase error")
    changed = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0]
    if changed.size == 0:
        raise MeasureError("the phase error never changes sign")
    after = int(changed[0])
    return after - 1 + float(errors[after - 1] / (errors[after - 1] - errors[after]))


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


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real transient or operating point, as {name: array}.
    Names are lower case as ngspice writes them (v(node), i(source)); time is the scale of a transient."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} has a garbled header") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 1:
        raise MeasureError(f"{path} holds fewer than its {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def cycles_between(crossings, edges):
    """Count of crossings in each interval [edges[k], edges[k+1]), as the oscillator cycles per divided period."""
    crossings, edges = np.sort(np.asarray(crossings, float)), np.asarray(edges, float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("at least two increasing edges are needed")
    if crossings.size == 0 or crossings[0] > edges[0] or crossings[-1] < edges[-1]:
        raise MeasureError("the crossings do not cover the edges")
    return np.diff(np.searchsorted(crossings, edges, side="left"))


def window_frequencies(crossings, boundaries, skip=0.0, least=4):
    """Mean frequency over each interval between boundaries, from the crossings inside it after skip."""
    crossings = np.sort(np.asarray(crossings, float))
    result = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = crossings[(crossings >= start + skip) & (crossings <= stop)]
        if inside.size < least:
            raise MeasureError(f"only {inside.size} crossings between {start + skip:g} and {stop:g} s")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def drift(frequencies):
    """Change of frequency across a run of equal cycles, from the least-squares line through them."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.size < 3 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("at least three finite frequencies are needed for a drift")
    index = np.arange(frequencies.size)
    return float(np.polyfit(index, frequencies, 1)[0] * (frequencies.size - 1))


def group_steps(frequencies, times, counts):
    """Frequency step of each code group, by least squares over cycles of known counts.

    counts maps each group to its count in every cycle; a constant and a linear drift in time are fitted with
    them. A group that never changes cannot be told apart and is refused."""
    frequencies, times = np.asarray(frequencies, float), np.asarray(times, float)
    names = list(counts)
    columns = [np.ones_like(times), times - times.mean()]
    for name in names:
        column = np.asarray(counts[name], float)
        if column.shape != frequencies.shape:
            raise MeasureError(f"the {name} counts do not match the frequencies")
        if np.ptp(column) == 0:
            raise MeasureError(f"the {name} count never changes, so its step cannot be fitted")
        columns.append(column)
    matrix = np.column_stack(columns)
    if frequencies.size < matrix.shape[1] + 2 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the cycles do not determine every step")
    solution = np.linalg.lstsq(matrix, frequencies, rcond=None)[0]
    return {name: float(value) for name, value in zip(names, solution[2:])}


def decision_threshold(errors, late, limit):
    """Phase error that best separates late from early decisions, within +-limit, and the decisions it leaves wrong.

    A late decision is right above the threshold and an early one below it. Among the thresholds that leave
    fewest wrong, the middle of the widest interval is returned."""
    errors, late = np.asarray(errors, float), np.asarray(late, bool)
    if errors.size == 0 or errors.shape != late.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("decisions and phase errors must be equal non-empty lists")
    points = np.unique(np.clip(errors, -limit, limit))
    edges = np.concatenate(([-limit], points, [limit]))
    best, chosen = None, None
    for low, high in zip(edges[:-1], edges[1:]):
        threshold = 0.5 * (low + high) if high > low else low
        wrong = int(np.count_nonzero(late != (errors > threshold)))
        if best is None or wrong < best[0] or (wrong == best[0] and high - low > best[1]):
            best, chosen = (wrong, high - low), threshold
    return chosen, best[0]


def sign_errors(errors, late, corrections, halves, limit, resolution=0.0):
    """Cycles whose decision or correction has the wrong sign for the measured phase error.

    errors are fb minus ref at each comparison, late the decisions, corrections the frequency change that each
    decision made (positive: faster), halves a label per cycle. The decision threshold is fitted within +-limit,
    and a cycle within resolution of it is not judged. A half without decisions of both kinds or corrections of
    both signs counts all of its cycles."""
    errors, late = np.asarray(errors, float), np.asarray(late, bool)
    corrections, halves = np.asarray(corrections, float), np.asarray(halves)
    if not (errors.shape == late.shape == corrections.shape == halves.shape) or errors.size == 0:
        raise MeasureError("errors, decisions, corrections and halves must be equal non-empty lists")
    if not np.all(np.isfinite(corrections)):
        raise MeasureError("a correction is not a number")
    threshold, _ = decision_threshold(errors, late, limit)
    needed = errors > threshold
    judged = np.abs(errors - threshold) > resolution
    wrong = judged & ((late != needed) | ((corrections > 0) != needed)) | (corrections == 0)
    for half in np.unique(halves):
        member = halves == half
        both = late[member].any() and (~late[member]).any()
        both &= (corrections[member] > 0).any() and (corrections[member] < 0).any()
        if not both:
            wrong[member] = True
    return int(np.count_nonzero(wrong)), threshold, wrong
