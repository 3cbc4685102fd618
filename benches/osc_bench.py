"""Transient benches of the LC oscillator with its bias cell: tuning curves, the start transient, device stress,
the hand-off step and the preset sweep for the loop. Every run is benches/osc_tran.sp in its own folder, with the
corner, the code schedule and the names of the probed inner nets written beside it."""

import argparse
import concurrent.futures
import dataclasses
import math
import numbers
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cores, measure, simulate  # noqa: E402
from benches.simulate import SimulationError, measured  # noqa: E402
from benches.tank_bench import netlist_statements  # noqa: E402

DECK = Path(__file__).with_name("osc_tran.sp")
COIL = simulate.ROOT / "top/coil.spice"
CELLS = simulate.ROOT / "cells"
OSCILLATOR = "osc"
# bias cell, divider input and output buffer around the oscillator in the deck
LOADS = ("bias", "div_cml", "outbuf")
BANKS = {"band": 5, "fine": 64, "prop": 2, "track": 32}
TRACK_CENTRE = 16
MIDDLE_BAND = 16
CODE_SOURCE = 1e3
ENABLE_SOURCE = 500
EDGE = 50e-12
STEPS_PER_CYCLE = 50
# 50 steps a cycle at 3.2 GHz; the loop bench uses the same step, since trap's frequency error grows with it
STEP = 6.25e-12
START = 25e-9
LEAST_CROSSINGS = 6
TEMPERATURES = (-40.0, 27.0, 105.0)

WINDOW = 2.5e-9
PROP_WINDOW = 5e-9
BAND_SETTLE = 2e-9
FINE_SETTLE = 1e-9
TRACK_SETTLE = 1.5e-9
TRACK_JUMP_SETTLE = 10e-9

ENABLE_AT = 5e-9
TRACE_WINDOW = 10e-9
DRIFT_FROM, DRIFT_TO = 20e-9, 240e-9
SWING_SETTLE = 25e-9

# The sequencer opens the filter bypass on the edge that releases the divider. At the reset TIMING register it
# counts 20 reference cycles in WAKE_BIAS and 10 in WAKE_OSC, and leaves each state one edge after its timer
# reaches zero, so that edge comes 32 reference periods after the one that raises bias_en.
REFERENCE_PERIOD = 10e-9
BYPASS_CYCLES = 32
BYPASS_OPEN = BYPASS_CYCLES * REFERENCE_PERIOD
OPEN_RUN = 200e-9
START_STOP = ENABLE_AT + BYPASS_OPEN + OPEN_RUN

# hold after the opening
FINAL_SPAN = 50e-9
HOLD_PROOF = 100e-9
HOLD_BOUND_HZ = 30e3


@dataclasses.dataclass
class Step:
    band: int
    fine: int
    prop: int
    track: int
    settle: float
    window: float
    label: str = ""
    bypass: bool = False

    def codes(self):
        return {"band": self.band, "fine": self.fine, "prop": self.prop, "track": self.track}


# stimulus

def port_levels(codes, vdd):
    """Level of every code port for one set of codes: band binary, the others thermometer."""
    for bank, width in BANKS.items():
        if not 0 <= codes[bank] <= (2 ** width - 1 if bank == "band" else width):
            raise ValueError(f"{bank} code {codes[bank]} is out of range")
    levels = {f"band{bit}": vdd * ((codes["band"] >> bit) & 1) for bit in range(BANKS["band"])}
    for bank in ("fine", "prop", "track"):
        levels.update({f"{bank}{unit}": vdd * (unit < codes[bank]) for unit in range(BANKS[bank])})
    return levels


def step_times(steps, start=START):
    """Start of each step and end of the run; the first step also holds the start-up."""
    times, now = [], 0.0
    for index, step in enumerate(steps):
        times.append(now)
        now += step.settle + step.window + (start if index == 0 else 0.0)
    return times, now


def windows(steps, start=START):
    """(start, stop) of the measuring window that ends each step."""
    times, _ = step_times(steps, start)
    found = []
    for index, (time, step) in enumerate(zip(times, steps)):
        stop = time + step.settle + step.window + (start if index == 0 else 0.0)
        found.append((stop - step.window, stop))
    return found


def code_sources(steps, vdd, start=START):
    """PWL sources with 50 ps edges that drive every code port through a logic-like source resistance."""
    times, _ = step_times(steps, start)
    tables = [port_levels(step.codes(), vdd) for step in steps]
    lines = []
    for port in tables[0]:
        points = [(0.0, tables[0][port])]
        for time, table, previous in zip(times[1:], tables[1:], tables[:-1]):
            if table[port] != previous[port]:
                points += [(time, previous[port]), (time + EDGE, table[port])]
        values = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
        lines.append(f"vc{port} c{port}_source 0 pwl({values})")
        lines.append(f"rc{port} c{port}_source c{port} {CODE_SOURCE:g}")
    return "\n".join(lines)


def bypass_source(steps, vdd, enable_at=None, start=START):
    """The bias cell's filter bypass, high in the steps that stand for the band search and low in those that stand
    for tracking, driven like a code port; with enable_at it rises no earlier than the enable."""
    times, _ = step_times(steps, start)
    levels = [vdd if step.bypass else 0.0 for step in steps]
    if enable_at is None:
        points = [(0.0, levels[0])]
    else:
        points = [(0.0, 0.0), (enable_at, 0.0), (enable_at + EDGE, levels[0])]
    for time, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points += [(time, previous), (time + EDGE, level)]
    values = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
    return f"vbypass bypass_source 0 pwl({values})\nrbypass bypass_source bypass {CODE_SOURCE:g}"


def drive_file(steps, vdd, enable_at=None, start=START):
    """Code, enable, bypass and kick sources and the run length, included by the deck as drive.spice.

    The bias is enabled from the start, so the run begins at its operating point, unless enable_at is given. The
    kick that starts the oscillator comes with the enable."""
    _, stop = step_times(steps, start)
    kick = enable_at or 0.0
    if enable_at is None:
        enable = f"ven en_source 0 {vdd:g}"
    else:
        enable = f"ven en_source 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 100e-12:.6g} {vdd:g})"
    return "\n".join([
        f".csparam step_time={STEP:.6g}",
        f".csparam stop_time={stop:.6g}",
        code_sources(steps, vdd, start),
        bypass_source(steps, vdd, enable_at, start),
        enable,
        f"ren en_source en {ENABLE_SOURCE:g}",
        "ikick 0 outp pwl(" + ("0 0 " if kick > 0 else "") +
        f"{kick:.6g} 0 {kick + 10e-12:.6g} 200u {kick + 200e-12:.6g} 200u {kick + 210e-12:.6g} 0)",
    ]) + "\n"


def corner_file(corner, temperature=None):
    """Models, cells and coil of the corner, included by the deck as corner.spice; temperature overrides the
    corner's own. A load cell that the corner's netlist lacks, as in a bench of the oscillator alone, comes from its
    schematic."""
    defined = subcircuits(corner.netlist)
    lines = [f".include {Path(corner.header).resolve()}", f".include {Path(corner.netlist).resolve()}"]
    lines += [f".include {CELLS / f'{cell}.spice'}" for cell in LOADS if cell not in defined]
    lines.append(f".include {COIL}")
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return "\n".join(lines) + "\n"


# nets inside the oscillator

def subcircuits(netlist):
    """{name: statements} of every subcircuit in the netlist and its includes, each statement split into words with
    parameters dropped. A name defined twice keeps its first definition, as in ngspice."""
    bodies, current = {}, None
    for line in netlist_statements(netlist):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1] if words[1] not in bodies else None
            if current:
                bodies[current] = []
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            bodies[current].append([word for word in words if "=" not in word and not word.startswith("{")])
    return bodies


def cell_body(netlist, cell=OSCILLATOR):
    """Statements of the cell, and the names of every subcircuit of the netlist."""
    bodies = subcircuits(netlist)
    if cell not in bodies:
        raise SimulationError(f"{netlist} defines no subcircuit {cell}")
    return bodies[cell], set(bodies)


def flat_cell(netlist, cell=OSCILLATOR):
    """True when the netlist's cell is flat, as an extracted cell is: none of its X lines instantiates a subcircuit
    of the netlist. Its inner nets are then named xb0_gate, where the schematic has xb0.gate."""
    body, defined = cell_body(netlist, cell)
    return not any(words[0].startswith("x") and words[-1] in defined for words in body)


def inner_nets(netlist, cell=OSCILLATOR):
    """A function that names a net of the cell's own subcircuits, given by its schematic path (xb0.gate), as the
    netlist does."""
    if flat_cell(netlist, cell):
        return lambda path: path.replace(".", "_")
    return lambda path: path


def coarse_bits(netlist, cell=OSCILLATOR):
    """{bit: instances} of the coarse bank, by schematic name (xb4a) in netlist order: the X lines on each band
    port, or in a flat cell the instances whose gate net (xb4a_gate) meets the band port on a device."""
    body, defined = cell_body(netlist, cell)
    found = {bit: [] for bit in range(BANKS["band"])}
    for words in body:
        nodes, model = words[1:-1], words[-1]
        for bit, names in found.items():
            if not words[0].startswith("x") or f"band{bit}" not in nodes:
                continue
            if model in defined:
                names.append(words[0])
                continue
            for node in nodes:
                match = re.fullmatch(r"(x\w+)_gate", node)
                if match and match[1] not in names:
                    names.append(match[1])
    empty = [bit for bit, names in found.items() if not names]
    if empty:
        raise SimulationError(f"no coarse-bank instance on band{empty[0]} in {cell}")
    return found


def probe_file(netlist, instance="xosc"):
    """ngspice variables that name the oscillator's inner nets in osc_tran.sp, as the netlist names them, included by
    the deck as probes.spice. Each coarse bit is probed on its first instance, and each other bank on its first and
    last units."""
    name = inner_nets(netlist)
    nets = {}
    for bit, instances in coarse_bits(netlist).items():
        nets.update({f"b{bit}_{net}": f"{instances[0]}.{net}" for net in ("gate", "dp", "dn", "seg")})
    units = {"fine0": "xf0", "fine63": "xf63", "track0": "xt0", "track31": "xt31", "prop0": "xp0", "prop1": "xp1"}
    nets.update({f"{label}_sd": f"{path}.sd" for label, path in units.items()})
    nets.update({f"{label}_drive": f"{units[label]}.drive" for label in ("prop0", "prop1")})
    lines = [".control"] + [f"set {variable} = {instance}.{name(path)}" for variable, path in nets.items()]
    return "\n".join(lines + [".endc"]) + "\n"


@dataclasses.dataclass
class Run:
    folder: Path
    steps: list
    temperature: float = None
    enable_at: float = None
    start: float = START

    def prepare(self, corner):
        folder = Path(self.folder)
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("waveform.txt", "run.log"):
            (folder / stale).unlink(missing_ok=True)
        (folder / "corner.spice").write_text(corner_file(corner, self.temperature))
        (folder / "probes.spice").write_text(probe_file(corner.netlist))
        (folder / "drive.spice").write_text(drive_file(self.steps, corner.vdd, self.enable_at, self.start))
        return folder, DECK.read_text()


def run_steps(runs, corner):
    """Run {name: Run} as parallel single-threaded ngspice runs, at most $KLAVIK_JOBS at once when it is set;
    returns {name: (table, log, wall seconds)}."""
    def timed(folder, deck):
        begin = clock.time()
        return simulate.run_one(folder, deck), clock.time() - begin

    decks = {name: run.prepare(corner) for name, run in runs.items()}
    workers = min(len(decks), int(os.environ.get("KLAVIK_JOBS", len(decks))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(cores.carry(timed), *deck) for name, deck in decks.items()}
        done = {name: future.result() for name, future in futures.items()}
    results = {}
    for name, run in runs.items():
        log, wall = done[name]
        _, stop = step_times(run.steps, run.start)
        if measured(log, "stop_time") < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient stopped early")
        results[name] = (measure.read_table(Path(run.folder) / "waveform.txt"), log, wall)
    return results


def cpu_seconds(text):
    """Analysis time that ngspice reports; the runs are single-threaded, so it is close to their CPU time."""
    return measured(text, "Total analysis time (seconds)")


# measurement

def step_frequencies(table, steps, start=START):
    """Frequency of every step over its window, from the differential zero crossings."""
    return [measure.frequency(table["time"], table["vdiff"], begin, end, least=LEAST_CROSSINGS)
            for begin, end in windows(steps, start)]


def swing_and_tail(table, start, stop):
    """Peak swing of each side about its own mean, and the mean tail current, over a window."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 * STEPS_PER_CYCLE:
        raise measure.MeasureError(f"too few samples between {start:g} and {stop:g} s")
    swings = [0.5 * float(np.ptp(table[side][window])) for side in ("v(outp)", "v(outn)")]
    tail = measure.average(time, table["i(vtail_sense)"], start, stop)
    return swings, tail


def step_swings(table, steps):
    """Larger peak swing of the two sides over the window of every step."""
    return [max(swing_and_tail(table, begin, end)[0]) for begin, end in windows(steps)]


def stress_of(text):
    """Largest voltage across any two terminals of an oscillator device, and that device, from the deck's
    stress_ lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("stress_") and words[1] == "=":
            try:
                found[words[0][len("stress_"):]] = float(words[2])
            except ValueError:
                raise SimulationError(f"unreadable stress line: {line.strip()}") from None
    if not found:
        raise SimulationError("no stress figures in the log")
    if not all(math.isfinite(value) for value in found.values()):
        raise SimulationError("a stress figure is not a number")
    device = max(found, key=found.get)
    return found[device], device


def unit_step(before, after, back):
    """Step of one code change measured as before, after, back (the first code again), with the drift that is
    linear in time taken out."""
    return after - 0.5 * (before + back)


def band_figures(low, high):
    """Range, coarse steps and least overlap from {band: frequency} at the low and high ends of the fine bank.

    The overlap of bands b and b+1 is how far band b at the top of the fine bank reaches past band b+1 at its
    bottom, as a share of the smaller of the two fine spans."""
    bands = sorted(low)
    if bands != sorted(high) or bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError("the band sweep must cover the same consecutive bands from 0 at both ends")
    if not all(isinstance(sweep[band], numbers.Real) and math.isfinite(sweep[band]) for sweep in (low, high)
               for band in bands):
        raise measure.MeasureError("a band's frequency is not a number")
    spans = {band: high[band] - low[band] for band in bands}
    if min(spans.values()) <= 0:
        raise measure.MeasureError("the fine bank does not raise the frequency in every band")
    coarse = [low[band + 1] - low[band] for band in bands[:-1]] + [high[band + 1] - high[band] for band in bands[:-1]]
    overlap = [(high[band] - low[band + 1]) / min(spans[band], spans[band + 1]) for band in bands[:-1]]
    return {"osc_fmin_ghz": low[bands[0]] / 1e9, "osc_fmax_ghz": high[bands[-1]] / 1e9,
            "band_overlap_pct": 100 * min(overlap),
            "coarse_step_mhz_min": min(coarse) / 1e6, "coarse_step_mhz_max": max(coarse) / 1e6}


def frequency_trace(time, value, start, stop, window=TRACE_WINDOW):
    """Mean frequency over consecutive windows between start and stop, as (window centres, frequencies); a window
    with too few crossings ends the trace with an error."""
    edges = measure.crossings(time, value, 0.0)
    centres, frequencies = [], []
    begin = start
    while begin + window <= stop + 1e-15:
        inside = edges[(edges >= begin) & (edges < begin + window)]
        if inside.size < LEAST_CROSSINGS:
            raise measure.MeasureError(f"only {inside.size} rising crossings between {begin:g} and {begin + window:g} s")
        centres.append(0.5 * (inside[0] + inside[-1]))
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        begin += window
    if not centres:
        raise measure.MeasureError(f"no whole window between {start:g} and {stop:g} s")
    return np.array(centres), np.array(frequencies)


def onset(time, value, share=0.5, tail=20e-9):
    """First time at which |value| reaches share of its peak over the last tail of the run."""
    time, value = np.asarray(time, float), np.abs(np.asarray(value, float))
    late = time >= time[-1] - tail
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("the run is shorter than its final window")
    peak = float(np.max(value[late]))
    if not peak > 0:
        raise measure.MeasureError("the oscillator does not run at the end of the run")
    return float(time[np.nonzero(value >= share * peak)[0][0]])


def drift(centres, frequencies, first, second):
    """Frequency at time second minus frequency at time first, interpolated between the windows' centres."""
    centres, frequencies = np.asarray(centres, float), np.asarray(frequencies, float)
    if centres.size < 2 or not (centres[0] <= first < second <= centres[-1]):
        raise measure.MeasureError(f"the trace does not span {first:g} to {second:g} s")
    return float(np.interp(second, centres, frequencies) - np.interp(first, centres, frequencies))


def settling_constant(centres, frequencies, start):
    """Time constant of an exponential settling f(t) = f_end + a exp(-t / tau), fitted after start."""
    centres, frequencies = np.asarray(centres, float), np.asarray(frequencies, float)
    keep = centres >= start
    if np.count_nonzero(keep) < 8:
        raise measure.MeasureError(f"fewer than eight points after {start:g} s")
    centres, frequencies = centres[keep], frequencies[keep]
    taus = np.geomspace(2e-9, 2e-6, 400)
    errors = []
    for tau in taus:
        basis = np.column_stack((np.ones_like(centres), np.exp(-(centres - centres[0]) / tau)))
        coefficients = np.linalg.lstsq(basis, frequencies, rcond=None)[0]
        errors.append(float(np.sum((basis @ coefficients - frequencies) ** 2)))
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise measure.MeasureError("the settling time constant lies at the end of the search")
    return float(taus[best])


# tuning curves

def band_sweep(fine, prop, bands):
    return [Step(band, fine, prop, TRACK_CENTRE, BAND_SETTLE, WINDOW, "band", bypass=True) for band in bands]


def walk(codes, units, top):
    """Ascending codes of one bank: every stride code once, and at each unit code the windows code, code + 1,
    code, so that no window follows a large jump. Returns (code, label) pairs."""
    events = sorted([(code, 0) for code in codes] + [(code, 1) for code in units])
    if events[0][0] != 0 or max(codes) != top or any(not 0 <= code < top for code in units):
        raise ValueError("the stride codes must run from 0 to the top and the unit codes lie below it")
    found = []
    for code, kind in events:
        found += [(code, "stride")] if kind == 0 else [(code, "unit"), (code + 1, "unit"), (code, "unit")]
    return found


def group_sweep(band, fine_stride, fine_units, track_stride, track_units):
    """Fine bank, proportional group and tracking bank on one band, each walked upward by a stride with single
    units on the way, measured as code, code + 1, code to take out the slow drift. The proportional group is
    stepped 0, 2, 0, 2 at the middle of the fine bank. The tracking bank is walked last, with the fine bank full,
    because its large steps leave the slowest tails, and its walk starts after a long settling at code 0."""
    steps = []
    for code, kind in walk(range(0, 65, fine_stride), fine_units, 64):
        steps.append(Step(band, code, 1, TRACK_CENTRE, FINE_SETTLE, WINDOW, "fine" if kind == "stride" else "fine_unit"))
        if kind == "stride" and code == 32:
            steps += [Step(band, 32, prop, TRACK_CENTRE, FINE_SETTLE, PROP_WINDOW, "prop") for prop in (0, 2, 0, 2)]
    for index, (code, kind) in enumerate(walk(range(0, 33, track_stride), track_units, 32)):
        settle = TRACK_JUMP_SETTLE if index == 0 else TRACK_SETTLE
        steps.append(Step(band, 64, 1, code, settle, WINDOW, "track" if kind == "stride" else "track_unit"))
    return steps


def tuning_schedule(corner_temperature):
    """Runs of one corner as {name: (temperature, steps)}: both ends of the fine bank over every band and the groups
    in detail at the corner's own temperature, and a few bands with a coarse walk of the groups at the other two."""
    schedule = {
        "bands_low": (corner_temperature, band_sweep(0, 0, range(32))),
        "bands_high": (corner_temperature, band_sweep(64, 2, range(31, -1, -1))),
        "groups": (corner_temperature, group_sweep(MIDDLE_BAND, 16, (0, 32, 63), 8, (0, 16, 31))),
    }
    # The spot runs keep the bypass closed throughout. Their band steps stand for the band search, and closing the
    # switch in mid-run upsets pg and the tail for about 100 ns; the group steps at the corner's own temperature
    # come from the groups run, which is open.
    for temperature in TEMPERATURES:
        if abs(temperature - corner_temperature) > 1:
            spot = [Step(band, fine, fine // 32, TRACK_CENTRE, TRACK_JUMP_SETTLE if index == 0 else BAND_SETTLE, WINDOW,
                         "band_spot") for index, (band, fine) in enumerate(
                             ((MIDDLE_BAND, 64), (MIDDLE_BAND, 0), (0, 0), (0, 64), (31, 64), (31, 0)))]
            steps = group_sweep(MIDDLE_BAND, 32, (32,), 16, (16,)) + spot
            schedule[f"spot_{temperature:+.0f}"] = (temperature, [dataclasses.replace(step, bypass=True)
                                                                  for step in steps])
    return schedule


def group_figures(steps, frequencies):
    """Fine span and mean step, unit steps of the fine and tracking banks and the proportional step from a group
    sweep."""
    rows = list(zip(steps, frequencies))

    def labelled(label):
        return [(step, value) for step, value in rows if step.label == label]

    def triples(label, bank):
        found = labelled(label)
        if len(found) % 3:
            raise measure.MeasureError(f"{label} windows do not come in threes")
        steps_found = []
        for index in range(0, len(found), 3):
            (first, before), (second, after), (third, back) = found[index:index + 3]
            codes = (getattr(first, bank), getattr(second, bank), getattr(third, bank))
            if codes[1] != codes[0] + 1 or codes[2] != codes[0]:
                raise measure.MeasureError(f"{label} windows are not code, code + 1, code")
            steps_found.append(unit_step(before, after, back))
        return steps_found

    fine = {step.fine: value for step, value in labelled("fine")}
    track = {step.track: value for step, value in labelled("track")}
    if 0 not in fine or 64 not in fine or 0 not in track or 32 not in track:
        raise measure.MeasureError("the group sweep does not reach both ends of the fine and tracking banks")
    prop = [value for _, value in labelled("prop")]
    if [step.prop for step, _ in labelled("prop")] != [0, 2, 0, 2]:
        raise measure.MeasureError("the proportional windows are not 0, 2, 0, 2")
    rising = unit_step(prop[0], prop[1], prop[2])
    falling = unit_step(prop[1], prop[2], prop[3])
    fine_units, track_units = triples("fine_unit", "fine"), triples("track_unit", "track")
    track_codes = sorted(track)
    track_strides = [(track[b] - track[a]) / (b - a) for a, b in zip(track_codes[:-1], track_codes[1:])]
    return {
        "fine_span_mhz": (fine[64] - fine[0]) / 1e6,
        "fine_step_mhz": (fine[64] - fine[0]) / 64e6,
        "fine_step_mhz_min": min(fine_units) / 1e6,
        "fine_step_mhz_max": max(fine_units) / 1e6,
        "prop_step_mhz": (rising - falling) / 4e6,
        "track_span_mhz": (track[32] - track[0]) / 1e6,
        "track_step_mhz_min": min(track_units + track_strides) / 1e6,
        "track_step_mhz_max": max(track_units + track_strides) / 1e6,
    }


def tuning(corner, folder):
    """Tuning curves, stress and swing at the corner, and the frequency against every group's code at the three
    temperatures. Returns the figures, the points for the model and the cost of each run."""
    folder = Path(folder)
    schedule = tuning_schedule(corner.temp)
    runs = {name: Run(folder / name, steps, None if name in ("bands_low", "bands_high", "groups") else temperature)
            for name, (temperature, steps) in schedule.items()}
    results = run_steps(runs, corner)
    frequency = {name: step_frequencies(results[name][0], run.steps) for name, run in runs.items()}

    low = {step.band: value for step, value in zip(runs["bands_low"].steps, frequency["bands_low"])}
    high = {step.band: value for step, value in zip(runs["bands_high"].steps, frequency["bands_high"])}
    figures = band_figures(low, high)
    figures.update(group_figures(runs["groups"].steps, frequency["groups"]))
    stresses = [stress_of(results[name][1]) for name in ("bands_low", "bands_high", "groups")]
    figures["stress_v"], device = max(stresses)
    swings = [value for name in ("bands_low", "bands_high", "groups")
              for value in step_swings(results[name][0], runs[name].steps)]
    figures["swing_mv"], figures["swing_mv_min"] = 1e3 * max(swings), 1e3 * min(swings)
    middle = [index for index, step in enumerate(runs["groups"].steps) if step.label == "prop"][0]
    begin, end = windows(runs["groups"].steps)[middle - 1]
    figures["tail_ma"] = 1e3 * swing_and_tail(results["groups"][0], begin, end)[1]

    points = {}
    for name, (temperature, _) in schedule.items():
        points.setdefault(temperature, []).extend(
            [step.band, step.fine, step.prop, step.track, value] for step, value in zip(runs[name].steps, frequency[name]))
    band_swings = {}
    for name in ("bands_low", "bands_high"):
        for step, value in zip(runs[name].steps, step_swings(results[name][0], runs[name].steps)):
            band_swings[step.band] = max(value, band_swings.get(step.band, 0.0))
    cost = {name: {"steps": len(run.steps), "time_points": len(results[name][0]["time"]),
                   "cpu_seconds": cpu_seconds(results[name][1]), "wall_seconds": results[name][2]}
            for name, run in runs.items()}
    return {"figures": figures, "stress_device": device, "cost": cost,
            "tuning": [{"temperature_c": temperature, "points": rows} for temperature, rows in sorted(points.items())],
            "band_swings": band_swings, "table": points[corner.temp]}


# start transient

def start_steps(codes, stop, enable_at=ENABLE_AT):
    """The codes held from the enable, the bypass closed until the opening and open after it."""
    opening = (enable_at or 0.0) + BYPASS_OPEN
    if stop <= opening:
        raise ValueError(f"the run stops at {stop:g} s, before the bypass opens at {opening:g} s")
    held = (codes["band"], codes["fine"], codes["prop"], codes["track"])
    return [Step(*held, 0.0, opening, "bypassed", bypass=True), Step(*held, 0.0, stop - opening, "start")]


def start_transient(corner, folder, codes=None, stop=START_STOP, enable_at=ENABLE_AT):
    """Frequency against time from the bias cell's enable with the codes held, the filter bypass closed until a wake
    would release the divider, and the drift it shows. With enable_at None the bias is on from the start and the
    oscillator starts from a kick at its operating point."""
    codes = codes or {"band": MIDDLE_BAND, "fine": 32, "prop": 1, "track": TRACK_CENTRE}
    origin = enable_at or 0.0
    opening = origin + BYPASS_OPEN
    run = Run(Path(folder), start_steps(codes, stop, enable_at), enable_at=enable_at, start=0.0)
    table, log, wall = run_steps({"start": run}, corner)["start"]
    begin = onset(table["time"], table["vdiff"])
    # windows are laid so that one starts exactly at the opening
    begin = opening - TRACE_WINDOW * math.floor((opening - begin) / TRACE_WINDOW)
    centres, frequencies = frequency_trace(table["time"], table["vdiff"], begin, stop)
    # the frequency follows the swing as it builds up, so the drift is taken once the swing has settled
    first = max(origin + DRIFT_FROM, begin + SWING_SETTLE)
    figures = {
        "start_drift_mhz": drift(centres, frequencies, first, origin + DRIFT_TO) / 1e6,
        "start_late_drift_mhz": drift(centres, frequencies, origin + DRIFT_TO, centres[-1]) / 1e6,
    }
    late = centres >= stop - 100e-9
    figures["start_late_spread_mhz"] = float(np.ptp(frequencies[late])) / 1e6
    swings, tail = swing_and_tail(table, stop - 20e-9, stop)
    figures["start_onset_ns"] = 1e9 * (begin - origin)
    figures["start_stress_v"] = stress_of(log)[0]
    return {"codes": codes, "time_s": [float(value - origin) for value in centres],
            "frequency_hz": [float(value) for value in frequencies], "bypass_open_s": BYPASS_OPEN,
            "figures": figures, "swing_v": max(swings), "tail_ma": 1e3 * tail,
            "cost": {"steps": len(run.steps), "time_points": len(table["time"]), "cpu_seconds": cpu_seconds(log),
                     "wall_seconds": wall}}


def open_hold(centres, frequencies, opening, tolerance_hz, window=TRACE_WINDOW):
    """Time from the bypass opening until the frequency stays within tolerance_hz of its final value, and the
    deviation from that value, with its sign, that lies furthest from it after the opening.

    The trace's windows must be consecutive, one starting at the opening. The final value is the mean over the last
    FINAL_SPAN, and the hold must begin at least HOLD_PROOF before the trace ends; a trace that shows no such hold
    raises MeasureError."""
    centres, frequencies = np.asarray(centres, float), np.asarray(frequencies, float)
    if centres.shape != frequencies.shape or centres.ndim != 1:
        raise measure.MeasureError("the trace needs one frequency for each window centre")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(frequencies)) and tolerance_hz > 0):
        raise measure.MeasureError("the trace or the tolerance is not a number")
    after = frequencies[centres > opening]
    final_count, proof_count = round(FINAL_SPAN / window), round(HOLD_PROOF / window)
    if after.size < proof_count:
        raise measure.MeasureError(f"the trace ends within {HOLD_PROOF:g} s of the opening")
    if abs(centres[centres > opening][0] - (opening + window / 2)) > window / 4:
        raise measure.MeasureError("no window of the trace starts at the opening")
    final = float(np.mean(after[-final_count:]))
    deviation = after - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance_hz)
    first = int(outside[-1]) + 1 if outside.size else 0
    if after.size - first < proof_count:
        raise measure.MeasureError(f"the frequency does not hold within {tolerance_hz:g} Hz of its final value for "
                                   f"{HOLD_PROOF:g} s before the run ends")
    return first * window, float(deviation[np.argmax(np.abs(deviation))]), final


def hold_figures(start, tolerance_hz):
    """start_hold_ns and start_open_drift_mhz of a start record, the time origin at the enable."""
    hold, excursion, _ = open_hold(start["time_s"], start["frequency_hz"], start["bypass_open_s"], tolerance_hz)
    return {"start_hold_ns": 1e9 * hold, "start_open_drift_mhz": excursion / 1e6}


# hand-off on the held oscillator

def handoff(corner, folder, band, fine, track, equivalent, at=450e-9, stop=950e-9):
    """Codes held at a loop preset from the bias cell's enable, the bypass open as at a wake; at time at the tracking
    code steps up by one unit and the fine code down by its equivalent, as the loop's hand-off does. Returns the
    frequency trace by reference period, the step, and the drift before and after it."""
    opening = ENABLE_AT + BYPASS_OPEN
    if not opening < at < stop:
        raise ValueError(f"the hand-off at {at:g} s must come after the bypass opens at {opening:g} s")
    lower = max(0, fine - int(round(equivalent)))
    steps = [Step(band, fine, 1, track, 0.0, opening, "bypassed", bypass=True),
             Step(band, fine, 1, track, 0.0, at - opening, "before"),
             Step(band, lower, 1, track + 1, 0.0, stop - at, "after")]
    run = Run(Path(folder), steps, enable_at=ENABLE_AT, start=0.0)
    table, log, _ = run_steps({"handoff": run}, corner)["handoff"]
    settled = onset(table["time"], table["vdiff"]) + SWING_SETTLE
    # windows are laid so that one ends exactly at the hand-off
    begin = at - TRACE_WINDOW * math.floor((at - settled) / TRACE_WINDOW)
    centres, frequencies = frequency_trace(table["time"], table["vdiff"], begin, stop)
    before = frequencies[(centres > at - 3 * TRACE_WINDOW) & (centres < at)]
    after = frequencies[(centres > at + TRACE_WINDOW) & (centres < at + 4 * TRACE_WINDOW)]
    late = frequencies[centres > at + TRACE_WINDOW]
    return {"fine_after": lower, "step_mhz": float(np.mean(after) - np.mean(before)) / 1e6,
            "drift_before_mhz": float(frequencies[centres < at][-1] - frequencies[0]) / 1e6,
            "drift_after_mhz": float(late[-1] - late[0]) / 1e6,
            "spread_after_mhz": float(np.ptp(late)) / 1e6,
            "cpu_seconds": cpu_seconds(log), "time_s": centres, "frequency_hz": frequencies}


# preset codes for the loop

def sweep_for_lock(corner, folder, target_hz=3.2e9, fine_target=55, loads="cells"):
    """Band and tracking codes at which the loop locks to target_hz with the fine code at or just below
    fine_target, the fine code that it will lock at, and the measured fine and tracking steps.

    The first run reads the two end bands, and the band is interpolated in 1/f^2, which is linear in the coarse
    capacitance. The second run steps the tracking bank through 9 codes on that band, about one and a half coarse
    steps either way, and then the fine bank by 8 codes."""
    if loads != "cells":
        raise ValueError("the oscillator deck carries the divider and buffer cells as its loads")
    folder = Path(folder)
    # 2.5 ns windows hold at least seven periods down to band 0 at ss_hot (2.97 GHz)
    ends = [Step(band, fine_target, 1, TRACK_CENTRE, BAND_SETTLE, WINDOW, bypass=True) for band in (0, 31)]
    table, first_log, _ = run_steps({"ends": Run(folder / "ends", ends)}, corner)["ends"]
    lowest, highest = step_frequencies(table, ends)
    if not lowest < target_hz < highest:
        raise SimulationError(f"{target_hz:g} Hz lies outside bands 0 to 31 ({lowest:g} to {highest:g} Hz)")
    share = (lowest ** -2 - target_hz ** -2) / (lowest ** -2 - highest ** -2)
    band = int(round(31 * share))

    tracks = list(range(TRACK_CENTRE - 4, TRACK_CENTRE + 5))
    close = [Step(band, fine_target, 1, track, TRACK_SETTLE, WINDOW) for track in tracks]
    close += [Step(band, fine_target - 8, 1, tracks[-1], TRACK_SETTLE, WINDOW)]
    table, second_log, _ = run_steps({"tracks": Run(folder / "tracks", close)}, corner)["tracks"]
    values = step_frequencies(table, close)
    track_step = (values[len(tracks) - 1] - values[0]) / (len(tracks) - 1)
    fine_step = (values[len(tracks) - 1] - values[-1]) / 8
    if track_step <= 0 or fine_step <= 0:
        raise SimulationError("a code step lowered the frequency")
    above = [(track, value) for track, value in zip(tracks, values) if value >= target_hz]
    if not above:
        raise SimulationError(f"band {band} stays below {target_hz:g} Hz up to tracking code {tracks[-1]}")
    track, value = above[0]
    if track == tracks[0] and value - target_hz > track_step:
        raise SimulationError(f"band {band} stays above {target_hz:g} Hz down to tracking code {tracks[0]}")
    lock_fine = fine_target - (value - target_hz) / fine_step
    if lock_fine < 0:
        raise SimulationError(f"the fine code would lock at {lock_fine:.1f}, below the bank")
    print(f"osc preset sweep at {corner.name}: 2 runs x {len(ends)} and {len(close)} steps")
    return {"band": band, "track": track, "fine": int(math.floor(lock_fine)), "lock_fine": lock_fine,
            "fine_step_hz": fine_step, "track_step_hz": track_step, "fine_equivalent": track_step / fine_step,
            "cpu_seconds": cpu_seconds(first_log) + cpu_seconds(second_log),
            "runs": {"ends": len(ends), "tracks": len(close)}}


def main():
    parser = argparse.ArgumentParser(description="Start transient and hand-off step of the held oscillator, by hand.")
    parser.add_argument("run", choices=("start", "handoff"))
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold with the kit's models; without it, signoff's corner")
    parser.add_argument("--folder")
    parser.add_argument("--stop", type=float, help="length of the run (s)")
    parser.add_argument("--at", type=float, default=450e-9, help="time of the hand-off (s)")
    parser.add_argument("--biased", action="store_true", help="start with the bias on, from a kick at 0 s")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or simulate.ROOT / "build/osc" / arguments.run)
    corner = simulate.hand_corner(arguments.corner, folder) if arguments.corner else \
        simulate.corner_from_environment(folder)

    if arguments.run == "start":
        result = start_transient(corner, folder / "start", stop=arguments.stop or START_STOP,
                                 enable_at=None if arguments.biased else ENABLE_AT)
        centres, frequencies = np.array(result["time_s"]), np.array(result["frequency_hz"])
        for name, value in result["figures"].items():
            print(f"{name} = {value:.6g}")
        try:
            start = result["figures"]["start_onset_ns"] * 1e-9 + SWING_SETTLE
            print(f"start_settling_ns = {1e9 * settling_constant(centres, frequencies, start):.4g}")
        except measure.MeasureError as error:
            print(f"log: no settling time constant: {error}")
        figures = hold_figures(result, HOLD_BOUND_HZ)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"log: hold within the fixed bound of {HOLD_BOUND_HZ / 1e6:.3f} MHz, since no tuning ran; the bypass "
              f"opens {1e9 * result['bypass_open_s']:.0f} ns after the enable")
        print(f"log: {result['cost']['time_points']} time points, {result['cost']['cpu_seconds']:.0f} s of CPU")
        return

    sweep = sweep_for_lock(corner, folder / "sweep")
    print(f"log: preset band {sweep['band']}, track {sweep['track']}, fine {sweep['fine']}, "
          f"{sweep['fine_equivalent']:.2f} fine units a tracking unit")
    result = handoff(corner, folder / "handoff", sweep["band"], sweep["fine"], sweep["track"],
                     sweep["fine_equivalent"], at=arguments.at, stop=arguments.stop or 950e-9)
    print(f"log: fine code {sweep['fine']} to {result['fine_after']}, tracking code {sweep['track']} to "
          f"{sweep['track'] + 1} at {arguments.at * 1e9:.0f} ns")
    for name in ("step_mhz", "drift_before_mhz", "drift_after_mhz", "spread_after_mhz"):
        print(f"handoff_{name} = {result[name]:.6g}")
    print(f"log: {result['cpu_seconds']:.0f} s of CPU")


if __name__ == "__main__":
    main()
