"""Bench loop: code sweep, settling run and transistor run of the closed loop at one corner."""

import concurrent.futures
import dataclasses
import json
import math
import os
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from benches import cores, measure, osc_bench
from benches.measure import MeasureError
from benches.printing import say, show
from benches.simulate import FATAL, ROOT, SimulationError

BENCHES = ROOT / "benches"
SWEEP_DECK = BENCHES / "loop_sweep.sp"
TOP_DECK = BENCHES / "loop_top.sp"
SETTLE_DECK = BENCHES / "loop_settle.sp"
THRESHOLD_DECK = BENCHES / "loop_threshold.sp"
LOGIC_WRAPPER = BENCHES / "loop_logic.sv"
RTL = ROOT / "rtl"

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
MAX_STEP = osc_bench.STEP
CODE_EDGE = osc_bench.EDGE
TARGET_HZ = 3.2e9
DIVIDE_RATIO = 32
CORES = 3
CANCEL_POLL_SECONDS = 1.0

FINE_MIDDLE = 32
TRACK_MIDDLE = 16
PROP_REST = 1
SURVEY_BANDS = (16, 0, 31)
GROUPS = ("band", "fine", "prop", "track")

# the slow nodes sit in the oscillator, its coil and the bias; the other blocks settle within a few cycles
FAST_BLOCKS = (".xdivider.", ".xdetector.", ".xoutbuf.")
COMPENSATION_WINDOW = (4.5e-9, 6.5e-9)
COMPENSATION_REACH = 100e-3
PROBE_STOP = 14e-9
TOP_ROUNDS = 3

HOLD_CYCLES = 20
SETTLE_CYCLES = 150
VERIFY_CYCLES = 3
HOLD_FROM = 10e-9
SETTLE_START_ERROR = 60e-12
CODE_SETTLE = 1.5e-9

# a decision is judged against its own sampler's threshold, which may sit anywhere inside the static phase error
# that the specification allows; the single-ended phase error resolves the sampler's differential inputs to
# about a picosecond, so decisions that close to the threshold are not judged
THRESHOLD_LIMIT = 20e-12
DECISION_RESOLUTION = 1e-12

# The logic's supply power is not simulated. Until the flow reports it, the loop adds twice the plan's 2.0 mW
# budget for the reference-rate logic, so the power row errs on the safe side.
LOGIC_POWER_MW = 4.0

# register map
CTRL, PRESET, DIVIDER, GEAR, EQUIV, TIMING = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x1C
ENABLE, MANUAL, HOLD = 0b0001, 0b0100, 0b1000
GEAR_AUTOMATIC, GEAR_ACQUISITION, GEAR_TRACKING = 0, 1, 2
GAIN_OVERRIDE = 0b100
SEQUENCER_HOLD = 13
FRACTION = 1024


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


ENABLES = ["bias_en", "osc_en", "buf_en", "div_rst_n"]
PORTS = (["bias_en", "bias_bypass", "osc_en", "buf_en", "div_rst_n"] + bus("div_preset", 4) + bus("band", 5)
         + bus("fine", 64) + ["prop0", "prop1"] + bus("track", 32))


@dataclasses.dataclass(frozen=True)
class Codes:
    band: int
    fine: int
    prop: int
    track: int

    def moved(self, **changes):
        return dataclasses.replace(self, **changes)

    def levels(self, vdd, divider_preset=0):
        """Level of every port that the logic drives, with the enables on, the divider released and the bias filter
        in place, as in tracking."""
        levels = osc_bench.port_levels(dataclasses.asdict(self), vdd)
        levels |= dict.fromkeys(ENABLES, vdd)
        levels["bias_bypass"] = 0.0
        levels |= {f"div_preset{bit}": vdd * (divider_preset >> bit & 1) for bit in range(4)}
        return levels

    def held_outputs(self, divider_preset=0, tracking=False):
        """out_vec of klavik_ctrl holding these codes in manual mode with everything on, the sequencer in HOLD, and
        the tracking flag raised when the boot sets tracking gear. Every bit is given, so no output of the logic
        moves when it takes over from the boot."""
        value = self.band
        value |= ((1 << self.fine) - 1) << 5
        value |= ((1 << self.prop) - 1) << 69
        value |= ((1 << self.track) - 1) << 71
        value |= int(tracking) << 103
        value |= 0b1111 << 106
        value |= divider_preset << 110
        value |= SEQUENCER_HOLD << 147
        return value


@dataclasses.dataclass
class Segment:
    codes: Codes
    settle: float
    window: float


# run folders

def prepare(folder, corner):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    includes = (Path(corner.header).resolve(), Path(corner.netlist).resolve())
    (folder / "corner.spice").write_text("".join(f".include {path}\n" for path in includes))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return folder


class Cancelled(Exception):
    pass


def run_deck(folder, deck, minutes=90, cancel=None):
    """One single-threaded ngspice run of a bench deck in its run folder; returns the log, raises on any error.
    Setting the event cancel stops the run and raises Cancelled."""
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with cores.core():
        if cancel is not None and cancel.is_set():
            raise Cancelled(str(folder))
        started = time.time()
        with subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE) as process:
            while True:
                try:
                    stdout, stderr = process.communicate(timeout=CANCEL_POLL_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    cancelled = cancel is not None and cancel.is_set()
                    if cancelled or time.time() - started > minutes * 60:
                        process.kill()
                        process.communicate()
                        if cancelled:
                            raise Cancelled(str(folder)) from None
                        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes") from None
                except BaseException:
                    process.kill()
                    raise
    text = stdout + stderr
    (folder / "run.log").write_text(text)
    found = FATAL.search(text)
    if process.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {process.returncode}"
        raise SimulationError(f"{folder}: ngspice failed ({reason})")
    (folder / "wall.txt").write_text(f"{time.time() - started:.1f}\n")
    return text


def run_seconds(folder):
    """Analysis CPU time that ngspice reported and the wall time of a finished run."""
    text = (Path(folder) / "run.log").read_text()
    found = [line for line in text.splitlines() if "Total analysis time" in line]
    cpu = float(found[-1].split("=")[1]) if found else 0.0
    return cpu, float((Path(folder) / "wall.txt").read_text())


def stop_reached(folder, stop):
    text = (Path(folder) / "run.log").read_text()
    found = [line for line in text.splitlines() if line.startswith("stop_time =")]
    if not found or float(found[-1].split("=")[1]) < stop * (1 - 1e-5):
        raise SimulationError(f"{folder}: the transient stopped before {stop:g} s")


def write_settings(folder, parameters=None, **variables):
    lines = [f".param {name}={value:.9e}" for name, value in (parameters or {}).items()]
    lines += [".control"] + [f"set {name}={value}" for name, value in variables.items()] + [".endc"]
    (Path(folder) / "run.spice").write_text("\n".join(lines) + "\n")


def port_sources(segments, vdd, released_at=None):
    """PWL sources with real edges on the drive side of every logic port, one segment after another."""
    starts, now = [], 0.0
    for segment in segments:
        starts.append(now)
        now += segment.settle + segment.window
    tables = [segment.codes.levels(vdd) for segment in segments]
    lines = []
    for port in PORTS:
        if port == "div_rst_n" and released_at is not None:
            points = [(0.0, 0.0), (released_at, 0.0), (released_at + CODE_EDGE, vdd)]
        else:
            points = [(0.0, tables[0][port])]
            for start, table, previous in zip(starts[1:], tables[1:], tables[:-1]):
                if table[port] != previous[port]:
                    points += [(start, previous[port]), (start + CODE_EDGE, table[port])]
        if len(points) == 1:
            lines.append(f"v{port} {port}_drive 0 {points[0][1]:.4g}")
        else:
            values = " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points)
            lines.append(f"v{port} {port}_drive 0 pwl({values})")
    return "\n".join(lines) + "\n", starts, now


def reference_source(rises, stop, edge=REFERENCE_EDGE):
    """PWL points of the reference with real edges, high for half of each cycle (half a period at most)."""
    rises = np.asarray(rises, float)
    if rises.size and (rises[0] < edge or np.any(np.diff(rises) < 4 * edge)):
        raise ValueError("reference edges overlap")
    points = [(0.0, "0")]
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < rises.size else rise + REFERENCE_PERIOD
        high = min(REFERENCE_PERIOD / 2, 0.5 * (following - rise))
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + high, "{vdd}"), (rise + high + edge, "0")]
    if points[-1][0] < stop:
        points.append((stop, "0"))
    return " ".join(f"{moment:.6e} {level}" for moment, level in points)


def write_reference(folder, rises, stop):
    text = "vreference reference_source 0 "
    text += f"pwl({reference_source(rises, stop)})\n" if len(rises) else "0\n"
    (Path(folder) / "reference.spice").write_text(text)


def write_state(folder, state=None, codes=None, vdd=None, kick=200e-6):
    """Start state of a run: the operating point with a kick, or a restart from saved node voltages."""
    if state is None:
        (Path(folder) / "state.spice").write_text(f".param kick={kick:g} restart_coil_p=0 restart_coil_n=0\n")
        return
    values = dict(state)
    if codes is not None:
        for port, level in codes.levels(vdd).items():
            values[f"v({port})"] = level
            values[f"v({port}_drive)"] = level
    lines = [f".param kick=0 restart_coil_p={values['i(l.xtop.xcoil.lp)']:.12e} "
             f"restart_coil_n={values['i(l.xtop.xcoil.ln)']:.12e}"]
    lines += [f".ic {name}={value:.12e}" for name, value in values.items()
              if name.startswith("v(") and "#" not in name]
    (Path(folder) / "state.spice").write_text("\n".join(lines) + "\n")


def write_saves(folder, names):
    lines = []
    for start in range(0, len(names), 8):
        lines.append(".save " + " ".join(names[start:start + 8]))
    (Path(folder) / "saves.spice").write_text("\n".join(lines) + "\n")


TANK = ("v(xtop.tankp)", "v(xtop.tankn)")
MEASURED = ["v(xtop.tankp)", "v(xtop.tankn)", "v(ref)", "v(fb)", "v(early)", "v(clock_p)", "v(clock_n)",
            "i(vsupply)"]


def state_saves(op):
    """Every node voltage of the deck and the coil's branch currents, which a restart needs."""
    nodes = [name for name in op if name.startswith("v(") and "#" not in name]
    return nodes + ["l.xtop.xcoil.lp#branch", "l.xtop.xcoil.ln#branch", "i(vsupply)"]


def last_state(table):
    return {name: float(values[-1]) for name, values in table.items() if name != "time"}


def tank_crossings(table, start=0.0):
    crossings = measure.crossings(table["time"], table[TANK[0]] - table[TANK[1]], 0.0)
    return crossings[crossings >= start]


# sweep on the analog top

def operating_point(corner, folder):
    """Node voltages of the analog top at its operating point, the divider held in reset."""
    folder = prepare(folder, corner)
    codes = Codes(16, FINE_MIDDLE, PROP_REST, TRACK_MIDDLE)
    sources, _, _ = port_sources([Segment(codes, 0.0, 1e-9)], corner.vdd, released_at=1.0)
    (folder / "ports.spice").write_text(sources)
    write_state(folder)
    write_saves(folder, ["all"])
    write_reference(folder, [], 0.0)
    write_settings(folder, operating_point=1, transient=0, restart=0, print_step="1e-12", stop_time="1e-9",
                   store_from=0, max_step=f"{MAX_STEP:.6e}")
    run_deck(folder, SWEEP_DECK)
    return {name: float(values[0]) for name, values in measure.read_raw(folder / "op.raw").items()}


def sweep_run(corner, folder, segments, op, state=None, released_at=None):
    """One transient of the analog top through the segments, from the operating point or a restart state."""
    folder = prepare(folder, corner)
    sources, starts, stop = port_sources(segments, corner.vdd, released_at)
    (folder / "ports.spice").write_text(sources)
    write_state(folder, state, segments[0].codes if state is not None else None, corner.vdd)
    write_saves(folder, state_saves(op))
    write_reference(folder, [], stop)
    write_settings(folder, operating_point=0, transient=1, restart=int(state is not None), print_step="1e-12",
                   stop_time=f"{stop:.9e}", store_from=0, max_step=f"{MAX_STEP:.6e}")
    run_deck(folder, SWEEP_DECK)
    stop_reached(folder, stop)
    table = measure.read_raw(folder / "waves.raw")
    crossings = tank_crossings(table)
    frequencies = []
    for start, segment in zip(starts, segments):
        window_start = start + segment.settle
        frequencies.append(measure.window_frequencies(crossings, [window_start, window_start + segment.window])[0])
    return table, np.array(frequencies), starts


def compensate(state, probe, op, targets=None, previous=None, original=None, window=COMPENSATION_WINDOW,
               reach=COMPENSATION_REACH):
    """Restart state whose slow nodes average to their operating point.

    In a settled oscillator every node that the coil, the bias and the banks tie to a resistive bias carries no
    average current, so its average over a whole number of cycles equals its operating point. The probe is a
    short restart from state with the run's codes; the shift that puts each such node's average back on its
    operating point is added to state. Nodes that switch within the window, or whose average lies further than
    reach from the operating point, are left alone. targets replaces the operating point of the nodes it names,
    where a longer run showed where they settle.

    On a later round, previous holds the shifts of the round before and original the state before them. A node
    whose offset did not move at all settles by itself within the probe to an average of its own, so it goes back
    to its original value rather than collect the same shift round after round."""
    targets = {**op, **(targets or {})}
    crossings = tank_crossings(probe)
    crossings = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if crossings.size < 5:
        raise MeasureError("the probe holds too few oscillator cycles for the compensation")
    middle = crossings[crossings.size // 2]
    result, shifted = dict(state), {}
    for name, values in probe.items():
        if not (name.startswith("v(xtop.") and "#" not in name and name in op and name in state):
            continue
        if any(block in name for block in FAST_BLOCKS):
            continue
        average = measure.average(probe["time"], values, crossings[0], crossings[-1])
        first = measure.average(probe["time"], values, crossings[0], middle)
        second = measure.average(probe["time"], values, middle, crossings[-1])
        offset = targets[name] - average
        if abs(offset) >= reach or abs(first - second) >= 0.1 * reach:
            continue
        if previous is not None and name in previous and offset * previous[name] > 0.81 * previous[name] ** 2:
            result[name] = original[name]
            continue
        result[name] = state[name] + offset
        shifted[name] = offset
    if not shifted:
        raise MeasureError("no node qualified for the compensation")
    return result, shifted


def probe_run(corner, folder, state, codes, op):
    """Short restart with the run's codes, for the compensation and the first feedback edges."""
    segments = [Segment(codes, 0.0, PROBE_STOP)]
    table, _, _ = sweep_run(corner, folder, segments, op, state)
    return table


def settled_state(corner, folder, state, codes, op, rounds=1, targets=None, first_probe=None):
    """Restart state for codes, compensated on probes; also the last probe's feedback edges and the probe.
    first_probe is a finished probe from the same state with the same codes, which the first round then takes in
    place of its own run, as (name, table)."""
    folder = Path(folder)
    original, shifted = dict(state), None
    for round_ in range(rounds):
        name = f"{folder.name}{round_ + 1}"
        if round_ == 0 and first_probe is not None:
            name, probe = first_probe
        else:
            probe = probe_run(corner, folder.parent / name, state, codes, op)
        state, shifted = compensate(state, probe, op, targets, shifted, original)
        largest = max(shifted, key=lambda node: abs(shifted[node]))
        say(f"restart for band {codes.band}, fine {codes.fine}, prop {codes.prop}, track {codes.track} "
            f"({name}): {len(shifted)} nodes put back on their operating-point average, "
            f"largest {1e3 * shifted[largest]:.2f} mV on {largest}")
    feedback = measure.crossings(probe["time"], probe["v(fb)"], corner.vdd / 2)
    return state, feedback, probe


def choose_band(survey):
    """Band whose frequency with the fine and tracking banks centred lies nearest the target.

    1/f^2 is linear in the coarse capacitance, so the bands are interpolated in 1/f^2 between the surveyed ones."""
    bands = np.array(sorted(survey))
    inverse = np.array([survey[band] ** -2 for band in bands])
    every = np.arange(32)
    predicted = np.interp(every, bands, inverse) ** -0.5
    if not predicted[0] < TARGET_HZ < predicted[-1]:
        raise SimulationError(f"{TARGET_HZ:g} Hz lies outside bands 0 to 31 ({predicted[0]:g} to {predicted[-1]:g} Hz)")
    return int(np.argmin(np.abs(predicted - TARGET_HZ)))


def step_schedule(base):
    """Code steps of the fine, proportional and tracking groups around the base, each both ways, with the base
    between them. The run ends on a long stretch of the base, whose end state the later restarts start from; the
    band step is measured apart, since a coarse switch leaves its drains settling for tens of nanoseconds."""
    fine, track = base.fine, base.track
    return [
        Segment(base, 5e-9, 2.5e-9),
        Segment(base.moved(fine=fine + 8), 1e-9, 2.5e-9),
        Segment(base.moved(fine=fine - 8), 1e-9, 2.5e-9),
        Segment(base, 1e-9, 2.5e-9),
        Segment(base.moved(prop=2), 1e-9, 4e-9),
        Segment(base.moved(prop=0), 1e-9, 4e-9),
        Segment(base, 1e-9, 2.5e-9),
        Segment(base.moved(track=track + 1), 1e-9, 2.5e-9),
        Segment(base.moved(track=track - 1), 1e-9, 2.5e-9),
        Segment(base, 8e-9, 2.5e-9),
    ]


def fit_steps(segments, frequencies, starts):
    """The fine, proportional and tracking steps with their signs, with the base's slow change taken out between
    bases, and the base's frequency at the end of the run."""
    base = segments[0].codes
    middles = np.array([start + segment.settle + segment.window / 2 for start, segment in zip(starts, segments)])
    at_base = np.array([segment.codes == base for segment in segments])
    drift = frequencies - np.interp(middles, middles[at_base], frequencies[at_base])
    offsets = {segment.codes: value for segment, value in zip(segments, drift)}

    def step(changed, low, high):
        return (offsets[base.moved(**{changed: high})] - offsets[base.moved(**{changed: low})]) / (high - low)

    return {
        "base_hz": frequencies[at_base][-1],
        "fine_step_hz": step("fine", base.fine - 8, base.fine + 8),
        "prop_step_hz": step("prop", 0, 2),
        "track_step_hz": step("track", base.track - 1, base.track + 1),
    }


def rising_codes(fit):
    """Every group must raise the frequency as its code rises: the logic's band search, its presets and the signs
    of its corrections assume it, so a group of the other sign stops the bench at the code sweep."""
    wrong = {group: fit[f"{group}_step_hz"] for group in GROUPS if not fit[f"{group}_step_hz"] > 0}
    if wrong:
        raise MeasureError("the code sweep measures " + ", ".join(
            f"a {group} step of {value / 1e6:+.4f} MHz" for group, value in wrong.items())
            + "; a rising code must raise the frequency")


def choose_presets(base, fit, target_hz=TARGET_HZ):
    """Fine and tracking codes that put the oscillator nearest the target by the measured steps, the fine code
    kept clear of the hand-off zones and the tracking code moved only where the fine bank falls short."""
    best = None
    for track_move in range(-4, 5):
        track = base.track + track_move
        offset = track_move * fit["track_step_hz"]
        fine = int(round(base.fine + (target_hz - fit["base_hz"] - offset) / fit["fine_step_hz"]))
        rank = (abs(track_move), abs(fine - FINE_MIDDLE))
        if 0 <= track <= 32 and 16 <= fine <= 48 and (best is None or rank < best[1]):
            best = (base.moved(fine=fine, track=track), rank)
    if best is None:
        raise SimulationError(f"no tracking code near {base.track} brings band {base.band} to {target_hz:g} Hz "
                              "with the fine code between 16 and 48")
    presets = best[0]
    return presets, (fit["base_hz"] + (presets.fine - base.fine) * fit["fine_step_hz"]
                     + (presets.track - base.track) * fit["track_step_hz"])


def divider_edges(table, vdd, count=4):
    """Rise time of fb and fall time of fbb (20 to 80%) and the advance of fbb's fall on fb's rise, over the last
    edges of a sweep run."""
    time_, low, high = table["time"], 0.2 * vdd, 0.8 * vdd
    rises = [measure.crossings(time_, table["v(fb)"], level, True) for level in (low, vdd / 2, high)]
    falls = [measure.crossings(time_, table["v(fbb)"], level, False) for level in (high, vdd / 2, low)]
    if min(len(edges) for edges in rises + falls) < count:
        raise MeasureError(f"fewer than {count} feedback edges in the sweep")
    rises, falls = [edges[-count:] for edges in rises], [edges[-count:] for edges in falls]
    return {"fb_rise_s": float(np.mean(rises[2] - rises[0])), "fbb_fall_s": float(np.mean(falls[2] - falls[0])),
            "fbb_advance_s": float(np.mean(rises[1] - falls[1]))}


def tank_wave(table, window):
    """Common mode of the tank and the peak swing of each side, over the whole oscillator cycles inside window."""
    crossings = tank_crossings(table)
    crossings = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if crossings.size < 3:
        raise MeasureError("the window holds too few oscillator cycles for the tank's swing")
    time_, positive, negative = table["time"], table[TANK[0]], table[TANK[1]]
    start, stop = crossings[0], crossings[-1]
    return {"common_v": measure.average(time_, 0.5 * (positive + negative), start, stop),
            "swing_v": 0.25 * measure.peak_to_peak(time_, positive - negative, start, stop)}


def band_survey(corner, folder):
    """Operating point and survey of the bands: the band nearest the target, and the tank's common mode and swing
    there, interpolated between the surveyed bands."""
    folder = Path(folder)
    started = time.time()
    op = operating_point(corner, folder / "op")

    survey_codes = [Codes(band, FINE_MIDDLE, PROP_REST, TRACK_MIDDLE) for band in SURVEY_BANDS]
    segments = [Segment(survey_codes[0], 5e-9, 2.5e-9)] + [Segment(codes, 4e-9, 2.5e-9) for codes in survey_codes[1:]]
    table, frequencies, starts = sweep_run(corner, folder / "survey", segments, op, released_at=1e-9)
    survey = dict(zip(SURVEY_BANDS, frequencies))
    band = choose_band(survey)

    waves = [tank_wave(table, (start + segment.settle, start + segment.settle + segment.window))
             for start, segment in zip(starts, segments)]
    order = np.argsort(SURVEY_BANDS)
    bands = np.array(SURVEY_BANDS)[order]
    tank = {name: float(np.interp(band, bands, [waves[index][name] for index in order]))
            for name in ("common_v", "swing_v")}
    return {"op": op, "survey": survey, "band": band, "tank": tank, "end": last_state(table), "started": started}


def code_sweep(corner, folder, surveyed):
    """The steps of every group on the surveyed band, the second run restarted from the first with its slow nodes
    settled."""
    folder = Path(folder)
    op, survey, band, tank = surveyed["op"], surveyed["survey"], surveyed["band"], surveyed["tank"]

    base = Codes(band, FINE_MIDDLE, PROP_REST, TRACK_MIDDLE)
    neighbour = base.moved(band=band + 1 if band < 31 else band - 1)
    survey_end = surveyed["end"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # both probes restart from the survey's end, so their slow start is the same and leaves the band step
        neighbour_probe = pool.submit(probe_run, corner, folder / "probe_band", survey_end, neighbour, op)
        state, _, base_probe = settled_state(corner, folder / "probe_steps", survey_end, base, op)
        band_window = [COMPENSATION_WINDOW[0], PROBE_STOP]
        band_step = (measure.window_frequencies(tank_crossings(neighbour_probe.result()), band_window)[0]
                     - measure.window_frequencies(tank_crossings(base_probe), band_window)[0])
        band_step /= neighbour.band - base.band
        segments = step_schedule(base)
        table, frequencies, starts = sweep_run(corner, folder / "steps", segments, op, state)
    fit = fit_steps(segments, frequencies, starts) | {"band_step_hz": band_step}
    rising_codes(fit)
    divider = divider_edges(table, corner.vdd)
    presets, preset_hz = choose_presets(base, fit)

    runs = ["op", "survey", "probe_band", "probe_steps1", "steps"]
    seconds = [run_seconds(folder / name) for name in runs]
    say(f"code sweep ({folder}): {len(runs)} runs (operating point, band survey of {len(SURVEY_BANDS)} steps, "
        f"two restart probes, {len(segments)} code steps), analog top on transistors at {MAX_STEP * 1e12:.2f} ps steps, "
        f"{sum(cpu for cpu, _ in seconds):.0f} s of ngspice CPU, {time.time() - surveyed['started']:.0f} s of wall "
        "time")
    say("band survey (GHz): " + ", ".join(f"band {band_} {value / 1e9:.5f}" for band_, value in survey.items())
        + f"; band {band} chosen, its tank interpolated from the survey at {tank['common_v']:.4f} V common mode and "
        f"{tank['swing_v'] * 1e3:.1f} mV peak each side")
    say(f"steps on band {band} near fine {base.fine}, track {base.track}, read within 3.5 ns of each step, the band "
        f"step from two restarts 4.5 to 14 ns in (MHz): "
        f"band {fit['band_step_hz'] / 1e6:+.3f}, fine {fit['fine_step_hz'] / 1e6:+.4f}, "
        f"prop {fit['prop_step_hz'] / 1e6:+.4f}, track {fit['track_step_hz'] / 1e6:+.3f}; "
        f"base {fit['base_hz'] / 1e9:.6f} GHz")
    say(f"divider edges: fb rise {divider['fb_rise_s'] * 1e12:.1f} ps, fbb fall {divider['fbb_fall_s'] * 1e12:.1f} ps, "
        f"fbb falls {divider['fbb_advance_s'] * 1e12:.1f} ps ahead of fb's rise")
    return {"op": op, "state": last_state(table), "fit": fit, "divider": divider, "presets": presets,
            "preset_hz": preset_hz, "seconds": seconds}


def restart_start(corner, folder, sweep, codes, settled_hz, targets=None, first_probe=None):
    """Compensated restart state for codes, with the first feedback edge and period that the transistor run
    aligns its reference to. The compensation moves the frequency from the probe's, so the probe's edge is scaled
    to the settled estimate. The last probe's own frequency and first edge are kept beside them."""
    state, feedback, probe = settled_state(corner, folder, sweep["state"], codes, sweep["op"], TOP_ROUNDS, targets,
                                           first_probe)
    probe_hz = float(np.mean(measure.window_frequencies(tank_crossings(probe), [1e-9, PROBE_STOP])))
    first = feedback[feedback > 0.5e-9][0]
    return {"codes": codes, "state": state, "first_feedback": first * probe_hz / settled_hz,
            "feedback_period": DIVIDE_RATIO / settled_hz, "probe_feedback": first, "probe_hz": probe_hz}


def drifting_targets(table, op, window, reach=COMPENSATION_REACH):
    """Averages that slow nodes reached at the end of a compensated run, for those that moved away from their
    operating point in it. A few such nodes carry a small average current in the running oscillator, so they
    settle slightly off their operating point."""
    crossings = tank_crossings(table)
    crossings = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if crossings.size < 10:
        raise MeasureError("the run holds too few oscillator cycles for the settling targets")
    first, last = crossings[:crossings.size // 4], crossings[-(crossings.size // 4):]
    targets = {}
    for name, values in table.items():
        if not (name.startswith("v(xtop.") and "#" not in name and name in op):
            continue
        if any(block in name for block in FAST_BLOCKS):
            continue
        early = measure.average(table["time"], values, first[0], first[-1])
        late = measure.average(table["time"], values, last[0], last[-1])
        if abs(late - op[name]) < reach and abs(late - op[name]) > abs(early - op[name]):
            targets[name] = late
    return targets


def verified_start(corner, folder, sweep):
    """The presets measured on the settled analog top. A compensated restart at the sweep's presets and a few held
    cycles give the settled frequency there; the settled fine step between the sweep's base and that point moves
    the fine code to the target, and the start state is compensated at the final presets."""
    folder = Path(folder)
    presets, fit = sweep["presets"], sweep["fit"]
    state, _, probe = settled_state(corner, folder / "probe_verify", sweep["state"], presets, sweep["op"])
    table = hold_run(corner, folder / "verify", state, presets, sweep["op"], VERIFY_CYCLES, state_saves(sweep["op"]))
    bounds = HOLD_FROM + REFERENCE_PERIOD * np.arange(VERIFY_CYCLES + 1)
    measured = float(np.mean(measure.window_frequencies(tank_crossings(table), bounds)))
    targets = drifting_targets(table, sweep["op"], (bounds[0], bounds[-1]))
    step = fit["fine_step_hz"]
    if presets.fine != FINE_MIDDLE and presets.track == TRACK_MIDDLE:
        step = (measured - fit["base_hz"]) / (presets.fine - FINE_MIDDLE)
    final = presets.moved(fine=presets.fine + int(round((TARGET_HZ - measured) / step)))
    preset_hz = measured + (final.fine - presets.fine) * step
    say(f"presets band {presets.band}, fine {presets.fine}, track {presets.track} on the settled analog top "
        f"({folder / 'verify'}): {measured / 1e9:.6f} GHz, a settled fine step of {step / 1e6:.4f} MHz; "
        f"presets band {final.band}, fine {final.fine}, track {final.track}, {preset_hz / 1e9:.6f} GHz")
    # a first round at the sweep's presets would repeat the probe just run from the same state
    verify_probe = (presets, ("probe_verify1", probe))
    start = restart_start(corner, folder / "probe_start", sweep, final, preset_hz, targets, reused(verify_probe, final))
    return start | {"presets": final, "preset_hz": preset_hz, "settled_fine_step_hz": step, "targets": targets,
                    "verify_probe": verify_probe}


def reused(probe, codes):
    """The named probe of (codes, (name, table)) where its codes are these, else None."""
    return probe[1] if probe[0] == codes else None


# the logic

def script_text(entries, boot=False, held=0, boot_cycles=32):
    """The scripted APB master's include: entries of (boot, cycle, address, data)."""
    lines = [f"localparam bit BOOT = 1'b{int(boot)};", f"localparam int BOOT_CYCLES = {boot_cycles};",
             f"localparam logic [152:0] HELD = 153'h{held:039x};", f"localparam int ENTRIES = {len(entries)};",
             "function automatic logic [72:0] script(input int index);", "    case (index)"]
    for index, (boot, cycle, address, data) in enumerate(entries):
        lines.append(f"        {index}: script = {{1'b{int(boot)}, 32'd{cycle}, 8'h{address:02x}, 32'h{data:08x}}};")
    lines += ["        default: script = '0;", "    endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def compile_logic(folder, entries, **boot):
    """Icarus image of the wrapped klavik_ctrl in the run folder, where d_cosim loads it by a relative path."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    folder = Path(folder)
    (folder / "loop_script.svh").write_text(script_text(entries, **boot))
    sources = [str(LOGIC_WRAPPER)] + sorted(str(path) for path in RTL.glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "klavik_ctrl_bench", "-o",
                           str(folder / "klavik_ctrl.vvp"), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")


def preset_word(codes):
    return codes.track << 16 | codes.fine << 8 | codes.band


def equivalent_word(fit):
    return int(round(FRACTION * fit["track_step_hz"] / fit["fine_step_hz"]))


# tables of a loop run

def logic_table(folder, vdd):
    table = measure.read_raw(Path(folder) / "waves.raw")
    table["reference"] = measure.crossings(table["time"], table["v(ref)"], vdd / 2)
    table["feedback"] = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    return table


def level(table, name, moment):
    return float(np.interp(moment, table["time"], table[name]))


def decisions(table, edges, vdd):
    """Decision of each comparison edge as the logic reads it at the next edge: True when late."""
    edges = np.asarray(edges, float)
    return np.array([level(table, "v(early)", moment) < vdd / 2 for moment in edges + REFERENCE_PERIOD - 0.5e-9])


def counts(table, moments):
    return {group: np.array([round(level(table, f"v({group}_count)", moment)) for moment in moments])
            for group in ("fine", "prop", "track")}


# settling run

SETTLE_STEP = 50e-12
SETTLE_RELEASE = HOLD_CYCLES + 1


def boot_script(presets, fit, gear):
    """Writes that the logic takes on its boot clock: presets, no waits, manual mode with the codes held."""
    return [(True, 0, TIMING, 0), (True, 0, PRESET, preset_word(presets)), (True, 0, DIVIDER, 0),
            (True, 0, EQUIV, equivalent_word(fit)), (True, 0, GEAR, gear), (True, 0, CTRL, ENABLE | MANUAL | HOLD)]


def sharpness(transition, frequency):
    """Gain of the stand-in divider's tanh that gives a 20 to 80% transition of the given time."""
    return 2 * math.atanh(0.6) * DIVIDE_RATIO / (2 * math.pi * frequency * transition)


def standin_parameters(presets, fit, preset_hz):
    return {"f_preset": preset_hz, "band_preset": presets.band, "fine_preset": presets.fine,
            "track_preset": presets.track, "band_step": fit["band_step_hz"], "fine_step": fit["fine_step_hz"],
            "prop_step": fit["prop_step_hz"], "track_step": fit["track_step_hz"]}


def write_fit(folder, parameters):
    lines = [f".param {name}={value:.9e}\n" for name, value in parameters.items()]
    (Path(folder) / "fit.spice").write_text("".join(lines))


def settle_files(corner, folder, presets, fit, preset_hz, divider, rises, stop, release=SETTLE_RELEASE):
    folder = prepare(folder, corner)
    write_fit(folder, standin_parameters(presets, fit, preset_hz) | {
        "rise_sharpness": sharpness(divider["fb_rise_s"], preset_hz),
        "fall_sharpness": sharpness(divider["fbb_fall_s"], preset_hz),
        "fbb_advance": divider["fbb_advance_s"] * preset_hz})
    write_reference(folder, rises, stop)
    write_settings(folder, {"reset_release": 0.3e-9}, print_step="1e-12", stop_time=f"{stop:.9e}",
                   max_step=f"{SETTLE_STEP:.6e}")
    entries = boot_script(presets, fit, GEAR_AUTOMATIC)
    if release is not None:
        entries.append((False, release, CTRL, ENABLE | MANUAL))
    compile_logic(folder, entries, boot=True, held=presets.held_outputs())
    return folder


def phase_frequencies(table, bounds):
    """The stand-in's mean frequency between consecutive bounds, from its integrated phase."""
    phase = np.interp(bounds, table["time"], table["v(phase)"])
    return np.diff(phase) / np.diff(bounds)


def standin_feedback(corner, folder, fit, divider, presets, preset_hz):
    """First feedback edge of the stand-in divider, which runs from the start of every settling-deck run."""
    align = settle_files(corner, folder, presets, fit, preset_hz, divider, [], 2.5 * REFERENCE_PERIOD)
    run_deck(align, SETTLE_DECK)
    stop_reached(align, 2.5 * REFERENCE_PERIOD)
    feedback = logic_table(align, corner.vdd)["feedback"]
    if feedback.size < 2:
        raise MeasureError("the stand-in divider gave fewer than two feedback edges in the alignment run")
    return float(feedback[0])


# Phase errors of the threshold run, one a cycle after a warm-up on both sides: 4 ps steps over the static phase
# error's range, then 0.5 ps steps over the nominal detector's. The transistor run starts its tracking half at the
# threshold found, and one proportional unit moves the phase only 0.07 to 0.1 ps a cycle, so a start off by the
# 2 ps steps of a plain sweep can hold one sign for all ten cycles.
THRESHOLD_SWEEP = np.concatenate(([100e-12, -100e-12, 100e-12], np.arange(20e-12, -41e-12, -4e-12),
                                  np.arange(6e-12, -6.1e-12, -0.5e-12)))
THRESHOLD_RELEASE = 0.5e-9
THRESHOLD_ALIGN_STOP = THRESHOLD_RELEASE + 1.5 * REFERENCE_PERIOD
FEEDBACK_PAIRING = 0.5e-9

# nominal detector, for the record
DETECTOR_THRESHOLD_LIMIT = 5e-12
FEEDBACK_SKEW_LIMIT = 2e-12


def threshold_files(corner, folder, band, tank, rises, stop):
    """Run folder of the threshold deck: the stand-in oscillator held at lock on the surveyed band, whose phase
    clocks the transistor divider with the tank's swing and common mode, and the divider released at
    THRESHOLD_RELEASE."""
    folder = prepare(folder, corner)
    codes = Codes(band, FINE_MIDDLE, PROP_REST, TRACK_MIDDLE)

    # the codes stay at the stand-in's presets, so its steps never enter
    write_fit(folder, {"f_preset": TARGET_HZ, "band_preset": band, "fine_preset": codes.fine,
                       "track_preset": codes.track, "band_step": 0.0, "fine_step": 0.0, "prop_step": 0.0,
                       "track_step": 0.0, "tank_common": tank["common_v"], "tank_swing": tank["swing_v"]})
    sources, _, _ = port_sources([Segment(codes, 0.0, stop)], corner.vdd, released_at=THRESHOLD_RELEASE)
    (folder / "ports.spice").write_text(sources)
    write_reference(folder, rises, stop)
    write_settings(folder, print_step="1e-12", stop_time=f"{stop:.9e}", max_step=f"{MAX_STEP:.6e}")
    return folder


def divider_feedback(corner, folder, band, tank, cancel=None):
    """First feedback edge of the transistor divider in the threshold deck, which it gives the same in every run."""
    align = threshold_files(corner, folder, band, tank, [], THRESHOLD_ALIGN_STOP)
    run_deck(align, THRESHOLD_DECK, cancel=cancel)
    stop_reached(align, THRESHOLD_ALIGN_STOP)
    feedback = logic_table(align, corner.vdd)["feedback"]
    period = DIVIDE_RATIO / TARGET_HZ
    if feedback.size < 2:
        raise MeasureError("the divider gave fewer than two feedback edges in the alignment run")
    if np.any(np.abs(np.diff(feedback) - period) > 0.01 * period):
        raise MeasureError(f"the divider's feedback edges lie {np.diff(feedback) * 1e9} ns apart in the alignment run, "
                           f"not {period * 1e9:.4f} ns")
    return float(feedback[0])


def feedback_skew(table, vdd, start, stop):
    """fbb's 50% crossing less fb's over the feedback edges between start and stop, at fb's rise (the edge that
    the sampler compares) and at its fall, with the 20 to 80% times of fb's rise and fbb's fall."""
    time_ = table["time"]
    result = {}
    for name, rising in (("rise", True), ("fall", False)):
        levels = (0.2 * vdd, 0.5 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.5 * vdd, 0.2 * vdd)
        fb = [measure.crossings(time_, table["v(fb)"], level, rising) for level in levels]
        fbb = [measure.crossings(time_, table["v(fbb)"], level, not rising) for level in levels[::-1]]
        inside = (fb[1] >= start) & (fb[1] <= stop)
        if not inside.any() or min(edges.size for edges in fbb) == 0:
            raise MeasureError(f"no {name} of fb with an opposite fbb edge between {start:g} and {stop:g} s")
        middles = fb[1][inside]
        pairs = [np.abs(edges[None, :] - middles[:, None]).argmin(axis=1) for edges in fbb]
        skews = fbb[1][pairs[1]] - middles
        if np.any(np.abs(skews) > FEEDBACK_PAIRING):
            raise MeasureError(f"an fbb edge lies more than {FEEDBACK_PAIRING * 1e9:g} ns from fb's {name}")
        result[f"skew_{name}_s"] = float(np.mean(skews))
        if rising:
            near = [np.abs(edges[None, :] - middles[:, None]).argmin(axis=1) for edges in fb]
            result["fb_rise_s"] = float(np.mean(fb[2][near[2]] - fb[0][near[0]]))
            result["fbb_fall_s"] = float(np.mean(fbb[2][pairs[2]] - fbb[0][pairs[0]]))
    return result


def reference_lag(crossings, rises, edge=REFERENCE_EDGE):
    """Mean delay of the ref node's crossings behind the middle of the source's edges, which the 50 ohm source
    and the detector's load add."""
    crossings, rises = np.asarray(crossings, float), np.asarray(rises, float)
    if crossings.size != rises.size or rises.size == 0:
        raise MeasureError(f"{crossings.size} crossings of ref for {rises.size} edges of its source")
    return float(np.mean(crossings - (rises + edge / 2)))


def threshold_run(corner, folder, band, tank, first_feedback, cancel=None):
    """Phase error at which the whole detector, fed by the transistor divider, turns from early to late: one
    reference cycle for each phase error, swept down after a warm-up on both sides, with the codes held. Also the
    skew of fb and fbb over the swept cycles."""
    period = DIVIDE_RATIO / TARGET_HZ
    count = int(np.ceil((1e-9 + REFERENCE_EDGE - first_feedback) / period))
    edges = first_feedback + period * (max(count, 0) + np.arange(THRESHOLD_SWEEP.size + 1))
    rises = edges - np.append(THRESHOLD_SWEEP, 0.0) - REFERENCE_EDGE / 2
    stop = rises[-1] + REFERENCE_PERIOD
    folder = threshold_files(corner, folder, band, tank, rises, stop)
    run_deck(folder, THRESHOLD_DECK, cancel=cancel)
    stop_reached(folder, stop)
    table = logic_table(folder, corner.vdd)
    if table["reference"].size != rises.size:
        raise MeasureError(f"{table['reference'].size} reference edges in the threshold run, not {rises.size}")
    swept = table["reference"][3:THRESHOLD_SWEEP.size]
    errors = measure.phase_errors(swept, table["feedback"], REFERENCE_PERIOD)
    threshold, wrong = measure.decision_threshold(errors, decisions(table, swept, corner.vdd), 2 * THRESHOLD_LIMIT)
    skew = feedback_skew(table, corner.vdd, swept[0] - period / 2, swept[-1] + period / 2)
    return {"threshold": threshold, "wrong": wrong, "reference_lag_s": reference_lag(table["reference"], rises)} | skew


def settling_run(corner, folder, fit, divider, presets, preset_hz, first_feedback):
    """Stand-in oscillator and divider fitted by the sweep, the detector on transistors and the RTL, from the held
    presets with a 60 ps phase error until the phase has settled."""
    folder = Path(folder)
    started = time.time()
    period = DIVIDE_RATIO / preset_hz

    # the comparison that the first loop step reads comes two edges after the release write
    comparison = SETTLE_RELEASE + 2
    count = int(np.ceil((comparison * REFERENCE_PERIOD + 1e-9 - first_feedback) / period))
    landing = first_feedback + count * period - SETTLE_START_ERROR - REFERENCE_EDGE / 2
    rises = landing + REFERENCE_PERIOD * (np.arange(comparison + SETTLE_CYCLES + 1) - comparison)
    stop = rises[-1] + REFERENCE_PERIOD / 2

    run = settle_files(corner, folder, presets, fit, preset_hz, divider, rises, stop)
    run_deck(run, SETTLE_DECK, minutes=60)
    stop_reached(run, stop)
    table = logic_table(run, corner.vdd)
    reference, feedback = table["reference"], table["feedback"]
    if reference.size != rises.size:
        raise MeasureError(f"{reference.size} reference edges in the settling run, not {rises.size}")
    errors = measure.phase_errors(reference, feedback, REFERENCE_PERIOD)
    held = phase_frequencies(table, reference[comparison - HOLD_CYCLES:comparison + 1])
    gear = np.array([level(table, "v(gear)", moment + 1e-9) > corner.vdd / 2 for moment in reference])

    moved = None
    before = counts(table, [reference[comparison] + REFERENCE_PERIOD / 2])
    for edge in range(comparison + 1, comparison + 4):
        after = counts(table, [reference[edge] + REFERENCE_PERIOD / 2])
        if any(after[group][0] != before[group][0] for group in after):
            moved = edge - comparison
            break

    cpu, _ = run_seconds(folder)
    return {
        "errors": errors, "release_index": comparison, "held_hz": held,
        "tracking_from": int(np.argmax(gear)) if gear.any() else None, "bank_move_edges": moved, "cpu": cpu,
        "wall": time.time() - started, "cycles": reference.size,
        "final": counts(table, reference[-21:-1] + REFERENCE_PERIOD / 2),
        "band": round(level(table, "v(band_code)", reference[-2])),
    }


# transistor run

TOP_RUN_IN = (1.5e-9, 4e-9)
TOP_COMPARISON = 2
TOP_TRACKING = 10
TOP_STEP = 13
TOP_JUDGED = TOP_TRACKING + TOP_STEP
TOP_EDGES = TOP_COMPARISON + TOP_JUDGED + 1
TOP_TAIL = 1.0

# step half
PHASE_STEP = 13e-12
STEP_RATE_HZ = 0.1e6
STEP_CROSSING_AFTER = 8

# tracking gear drives prop to one unit after an early decision and to two after a late one
PROP_TRACKING = (1, 2)


def top_script(codes, fit, boot_gear, release=0, gear_writes=()):
    """Boot writes, the release of the hold at reference cycle release, then any gear writes (cycle, gear).
    A write at cycle c commits at edge c + 2, so the decision of that edge is the first to take the new gains."""
    entries = boot_script(codes, fit, boot_gear) + [(False, release, CTRL, ENABLE | MANUAL)]
    return entries + [(False, cycle, GEAR, gear) for cycle, gear in gear_writes]


def step_gear(fit):
    """GEAR word of the step half: tracking gear on test gains, so prop keeps its one unit of swing, the
    sigma-delta's proportional and the run-length boost are off, and the integral steps about STEP_RATE_HZ."""
    integral = int(round(FRACTION * STEP_RATE_HZ / abs(fit["fine_step_hz"])))
    if not 0 < integral < FRACTION:
        raise MeasureError(f"a fine step of {fit['fine_step_hz'] / 1e6:.4f} MHz gives no integral gain of "
                           f"{STEP_RATE_HZ / 1e6:g} MHz a cycle in the register's 10 bits")
    return GEAR_TRACKING | GAIN_OVERRIDE | integral << 16


def transistor_script(codes, fit):
    return top_script(codes, fit, GEAR_TRACKING, 0, ((TOP_COMPARISON + TOP_TRACKING - 2, step_gear(fit)),))


def lock_period(start, fit):
    """Reference period at which the start codes are in lock with prop at its tracking-gear mean, from the
    frequency of the last restart probe at those codes.

    The presets load whole fine units, so the integrator starts without the fraction that it held in lock, and at
    exactly 100 MHz the oscillator would sit up to half a fine step off (0.6 ps a cycle), more than one
    proportional unit (0.1 to 0.2 ps a cycle) can hold. The reference takes the codes' own frequency instead. The
    probe is used rather than the settled estimate of the presets, which came out 0.62 MHz low at ss_hot while the
    probe held within 20 kHz of the hold run at tt and ss_hot."""
    centre = np.mean(PROP_TRACKING) - PROP_REST
    return DIVIDE_RATIO / (start["probe_hz"] + centre * fit["prop_step_hz"])


def top_reference(feedback_first, feedback_period, error, held=0, edges=TOP_EDGES, run_in=TOP_RUN_IN,
                  period=REFERENCE_PERIOD, step=(0, 0.0)):
    """Reference rises: two short run-in cycles while the logic settles on its first edges, then edges a period
    apart. The comparison that the first loop step reads, held cycles after the run-in, lands the given error
    ahead of its predicted feedback edge (positive: feedback late). From comparison step[0] on, counted from
    that one, every rise comes step[1] earlier."""
    earliest = run_in[1] + 2.5e-9 + held * REFERENCE_PERIOD
    count = max(0, int(np.ceil((earliest - feedback_first) / feedback_period)))
    comparison = feedback_first + count * feedback_period - error - REFERENCE_EDGE / 2
    aligned = comparison + period * (np.arange(edges - TOP_COMPARISON) - held)
    index, advance = step
    aligned[held + index:] -= advance
    return np.concatenate((run_in, aligned))


def hold_run(corner, folder, state, codes, op, cycles=HOLD_CYCLES, saves=MEASURED):
    """The analog top restarted from a settled state with its codes held: the frequency of each reference-long
    window from HOLD_FROM, past the restart's own transient of a few nanoseconds, and the feedback edges."""
    stop = HOLD_FROM + (cycles + 0.2) * REFERENCE_PERIOD
    folder = prepare(folder, corner)
    sources, _, _ = port_sources([Segment(codes, 0.0, stop)], corner.vdd)
    (folder / "ports.spice").write_text(sources)
    write_state(folder, state, codes, corner.vdd)
    write_saves(folder, saves)
    write_reference(folder, [], stop)
    write_settings(folder, operating_point=0, transient=1, restart=1, print_step="1e-12", stop_time=f"{stop:.9e}",
                   store_from=0, max_step=f"{MAX_STEP:.6e}")
    run_deck(folder, SWEEP_DECK)
    stop_reached(folder, stop)
    table = measure.read_raw(folder / "waves.raw")
    if saves is not MEASURED:
        return table
    bounds = HOLD_FROM + REFERENCE_PERIOD * np.arange(cycles + 1)
    feedback = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2)
    return measure.window_frequencies(tank_crossings(table), bounds), feedback


def top_run(corner, folder, start, start_error, script, held=0, edges=TOP_EDGES, cancel=None,
            period=REFERENCE_PERIOD, step=(0, 0.0), tail=0.6):
    """The whole analog top on transistors with the logic, restarted from a settled state whose feedback edges are
    known; returns the run's table. The run stops tail periods after the last reference rise."""
    folder = prepare(folder, corner)
    state, codes = start["state"], start["codes"]
    rises = top_reference(start["first_feedback"], start["feedback_period"], start_error, held, edges,
                          period=period, step=step)
    stop = rises[-1] + tail * period
    write_state(folder, state, codes, corner.vdd)
    write_reference(folder, rises, stop)
    write_settings(folder, {"reset_release": 0.3e-9}, print_step="1e-12", stop_time=f"{stop:.9e}",
                   max_step=f"{MAX_STEP:.6e}")
    boot_gear = [data for boot, _, address, data in script if boot and address == GEAR][-1]
    compile_logic(folder, script, boot=True, held=codes.held_outputs(tracking=boot_gear & 3 == GEAR_TRACKING))
    run_deck(folder, TOP_DECK, minutes=600, cancel=cancel)
    stop_reached(folder, stop)
    return logic_table(folder, corner.vdd)


def transistor_run(corner, folder, start, threshold, fit, cancel=None, lag=0.0):
    """Tracking half from the detector threshold, then the step half after the reference phase step. The first
    comparison is aligned on the last restart probe's own edge and frequency. The source leads by lag, the ref
    node's delay behind it, so the error measured at the ref node starts on the threshold."""
    aligned = start | {"first_feedback": start["probe_feedback"], "feedback_period": DIVIDE_RATIO / start["probe_hz"]}
    return top_run(corner, folder, aligned, threshold + lag, transistor_script(start["codes"], fit), cancel=cancel,
                   period=lock_period(start, fit), step=(TOP_TRACKING, PHASE_STEP), tail=TOP_TAIL)


def prop_corrections(prop, prop_step_hz):
    """Frequency change of each decision's prop code against the middle of tracking gear's two codes."""
    return prop_step_hz * (np.asarray(prop, float) - np.mean(PROP_TRACKING))


def checked_steps(fitted, sweep_fit):
    """Groups whose step the run fitted with the other sign than the code sweep's; a disagreement fails the run."""
    for group, value in fitted.items():
        measured = sweep_fit[f"{group}_step_hz"]
        if np.sign(value) != np.sign(measured):
            raise MeasureError(f"the transistor run fits a {group} step of {value / 1e6:+.4f} MHz against "
                               f"{measured / 1e6:+.4f} MHz in the code sweep")


def top_figures(table, vdd, fit, held):
    """Count and sign of every judged cycle, the step response, duty cycle, swing and power of a transistor run
    that started from the held codes. The corrections are signed with the code sweep's steps and the run's own fit
    only cross-checks them."""
    reference, feedback = table["reference"], table["feedback"]
    if reference.size != TOP_EDGES:
        raise MeasureError(f"the transistor run has {reference.size} reference edges, not {TOP_EDGES}")
    judged = reference[TOP_COMPARISON:TOP_COMPARISON + TOP_JUDGED]
    errors = measure.phase_errors(judged, feedback, REFERENCE_PERIOD)
    late = decisions(table, judged, vdd)

    # each decision's codes hold from the next edge to the one after; their frequency is read after the code edges
    # settle, and the last window closes at the end of the run
    applied = np.append(reference[TOP_COMPARISON + 1:], min(reference[-1] + REFERENCE_PERIOD, table["time"][-1]))
    crossings = tank_crossings(table)
    frequencies = measure.window_frequencies(crossings, applied, skip=CODE_SETTLE)
    middles = applied[:-1] + REFERENCE_PERIOD / 2
    codes = counts(table, middles)
    codes["band"] = np.array([round(level(table, "v(band_code)", moment)) for moment in middles])

    # cross-check of the signs
    varying = {group: values for group, values in codes.items() if group != "band" and np.ptp(values) > 0}
    try:
        steps = measure.group_steps(frequencies, middles, varying)
    except MeasureError as error:
        steps, unfitted = None, str(error)
    else:
        unfitted = None
        checked_steps(steps, fit)

    halves = np.array(["tracking"] * TOP_TRACKING + ["step"] * TOP_STEP)
    corrections = prop_corrections(codes["prop"], fit["prop_step_hz"])
    wrong, threshold, flags = measure.sign_errors(errors, late, corrections, halves, THRESHOLD_LIMIT,
                                                  DECISION_RESOLUTION)

    # frequency at the held codes over the last cycles before the step, less the code changes at the sweep's steps
    moved = (fit["fine_step_hz"] * (codes["fine"] - held.fine) + fit["prop_step_hz"] * (codes["prop"] - held.prop)
             + fit["track_step_hz"] * (codes["track"] - held.track) + fit["band_step_hz"] * (codes["band"] - held.band))
    held_hz = float(np.mean((frequencies - moved)[TOP_TRACKING - 5:TOP_TRACKING]))

    step_errors = errors[TOP_TRACKING:] - threshold
    try:
        crossing = measure.zero_crossing(step_errors)
    except MeasureError:
        crossing = None

    edges = feedback[(feedback >= judged[0] - REFERENCE_PERIOD / 2) & (feedback <= applied[-1])]
    cycles = measure.cycles_between(crossings, edges)
    start, stop = judged[0], applied[-1]
    time_, positive, negative = table["time"], table["v(clock_p)"], table["v(clock_n)"]
    return {
        "errors": errors, "late": late, "corrections": corrections, "frequencies": frequencies, "codes": codes,
        "steps": steps, "unfitted": unfitted, "threshold": threshold, "wrong": flags, "sign_errors": wrong,
        "halves": halves, "step_errors": step_errors, "crossing": crossing, "held_hz": held_hz,
        "period": float(np.mean(np.diff(judged[:TOP_TRACKING]))),
        "cycles": cycles, "count_errors": int(np.count_nonzero(cycles != DIVIDE_RATIO)),
        "duty_pct": measure.duty_cycle(time_, positive, negative, start, stop),
        "out_swing_mv": 1e3 * measure.peak_to_peak(time_, positive - negative, start, stop),
        "analog_power_mw": -1e3 * vdd * measure.average(time_, table["i(vsupply)"], start, stop),
    }


# the bench

def codes_in_lock(settle):
    """The settling run's codes at its end: band and tracking as they stand, fine rounded from its mean."""
    final = settle["final"]
    if np.ptp(final["track"]) != 0:
        raise MeasureError("the tracking code moved during the settling run's last 20 cycles")
    return Codes(settle["band"], int(round(float(np.mean(final["fine"])))), PROP_REST, int(final["track"][0]))


def model_comparison(fitted, settle):
    errors = settle["errors"]
    start = float(errors[settle["release_index"]])
    try:
        from model import compare
    except ImportError as error:
        say(f"no model_err_pct: the model comparison cannot be imported ({error})")
        return None
    try:
        result = compare.agreement(fitted, start, list(map(float, errors)), settle["release_index"])
    except Exception as error:  # noqa: BLE001 - any failure of the comparison leaves the figure missing
        say(f"no model_err_pct: the model comparison failed ({type(error).__name__}: {error})")
        return None
    say(f"model comparison (settling run): first zero crossing after {result['first_crossing_measured']} edges "
        f"measured and {result['first_crossing_model']} in the model")
    return result["model_err_pct"]


def step_comparison(fitted, top, gear):
    """The model against the transistor run's step half. The twin replays the run's decisions up to the step, so
    its logic starts the step in the run's state, and its plant starts from the measured phase error."""
    crossing = top["crossing"]
    if crossing is None or crossing <= STEP_CROSSING_AFTER:
        found = "no crossing" if crossing is None else f"a crossing at edge {crossing:.2f}"
        say(f"no model_err_pct: the step half shows {found}, and the comparison needs its first zero crossing after "
            f"edge {STEP_CROSSING_AFTER}, where the integral path dominates")
        return None
    try:
        from model import compare
    except ImportError as error:
        say(f"no model_err_pct: the model comparison cannot be imported ({error})")
        return None
    try:
        before = [int(not value) for value in top["late"][:TOP_TRACKING]]
        result = compare.step_agreement(fitted, list(map(float, top["errors"][TOP_TRACKING:])), gear, before,
                                        GEAR_TRACKING)
    except Exception as error:  # noqa: BLE001 - any failure of the comparison leaves the figure missing
        say(f"no model_err_pct: the model comparison failed ({type(error).__name__}: {error})")
        return None
    model = np.asarray(result["model_errors_s"]) - fitted["sampler_offset_s"]
    say(f"model comparison (transistor run's step half): first zero crossing at edge "
        f"{result['first_crossing_measured']:.2f} measured and {result['first_crossing_model']:.2f} in the model; "
        "model phase error from the threshold each edge (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in model[:TOP_STEP]))
    return result["model_err_pct"]


def run(corner):
    folder = Path(corner.folder)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}

    surveyed = band_survey(corner, folder / "sweep")
    with concurrent.futures.ThreadPoolExecutor(max_workers=CORES) as pool:
        # the detector's threshold on the transistor divider, beside the rest of the sweep and the presets' runs,
        # which together take longer than the threshold chain
        stop_detector = threading.Event()

        def detector():
            first = divider_feedback(corner, folder / "threshold_align", surveyed["band"], surveyed["tank"],
                                     stop_detector)
            return threshold_run(corner, folder / "threshold", surveyed["band"], surveyed["tank"], first,
                                 stop_detector)
        threshold_future = pool.submit(detector)
        try:
            sweep = code_sweep(corner, folder / "sweep", surveyed)
            fit, divider = sweep["fit"], sweep["divider"]
            start = verified_start(corner, folder / "start", sweep)
        except BaseException:
            stop_detector.set()
            raise
        detected = threshold_future.result()
        threshold, lag = detected["threshold"], detected["reference_lag_s"]
        presets, preset_hz = start["presets"], start["preset_hz"]

        # the transistor run starts at the presets, where the settling run is expected to lock; should the
        # settling run lock elsewhere, it is stopped and started again from the settling run's codes
        cancel = threading.Event()
        top_future = pool.submit(transistor_run, corner, folder / "top", start, threshold, fit, cancel=cancel,
                                 lag=lag)
        try:
            first = standin_feedback(corner, folder / "settle_align", fit, divider, presets, preset_hz)
            settle = settling_run(corner, folder / "settle", fit, divider, presets, preset_hz, first)
            codes = codes_in_lock(settle)
        except BaseException:
            cancel.set()
            raise
        if codes == presets:
            table = top_future.result()
        else:
            cancel.set()
            say(f"the settling run locked at fine {codes.fine}, track {codes.track}, not at the presets, so the "
                "transistor run is stopped and started again from its codes")
            settled_hz = preset_hz + (codes.fine - presets.fine) * start["settled_fine_step_hz"]
            start = restart_start(corner, folder / "probe_top", sweep, codes, settled_hz, start["targets"],
                                  reused(start["verify_probe"], codes))
            # the stopped run must have left its folder before the new one clears it
            concurrent.futures.wait([top_future])
            table = transistor_run(corner, folder / "top", start, threshold, fit, lag=lag)

    fitted = {"corner": corner.name, "band": presets.band, "fine": presets.fine, "track": presets.track,
              "frequency_hz": preset_hz, "sampler_offset_s": threshold,
              **{name: fit[name] for name in ("band_step_hz", "fine_step_hz", "prop_step_hz", "track_step_hz")}}
    say(f"stand-ins fitted at {corner.name}: presets band {presets.band}, fine {presets.fine}, track {presets.track} "
        f"at {preset_hz / 1e9:.6f} GHz on the settled analog top, steps from the code sweep, divider edges as the "
        "sweep measured them")
    tank = surveyed["tank"]
    say(f"detector threshold ({folder / 'threshold'}): late above {threshold * 1e12:+.2f} ps, "
        f"{detected['wrong']} decisions off a single threshold, divider on transistors clocked from the stand-in "
        f"oscillator's phase at {TARGET_HZ / 1e9:g} GHz on band {surveyed['band']} with {tank['swing_v'] * 1e3:.1f} mV "
        f"peak each side at {tank['common_v']:.4f} V; the nominal detector must decide within "
        f"{DETECTOR_THRESHOLD_LIMIT * 1e12:.0f} ps of the reference edge, "
        + ("met" if abs(threshold) <= DETECTOR_THRESHOLD_LIMIT else "missed"))
    skew = detected["skew_rise_s"]
    say(f"last div_tspc at the sampler's inputs in the threshold run: fbb crosses half the supply "
        f"{skew * 1e12:+.2f} ps after fb on fb's rise and {detected['skew_fall_s'] * 1e12:+.2f} ps on its fall, "
        f"fb rises in {detected['fb_rise_s'] * 1e12:.1f} ps and fbb falls in {detected['fbb_fall_s'] * 1e12:.1f} ps "
        f"(20 to 80%); the skew must stay within {FEEDBACK_SKEW_LIMIT * 1e12:.0f} ps, "
        + ("met" if abs(skew) <= FEEDBACK_SKEW_LIMIT else "missed"))
    say("detector_threshold_ps and fbb_skew_ps are from the threshold run, for the record")
    figures["detector_threshold_ps"] = threshold * 1e12
    figures["fbb_skew_ps"] = skew * 1e12

    errors = settle["errors"]
    say(f"settling run ({folder / 'settle'}): {settle['cycles']} reference cycles, stand-in oscillator and divider, "
        f"sampler and retime on transistors, RTL through d_cosim, {settle['cpu']:.0f} s of ngspice CPU, "
        f"{settle['wall']:.0f} s of wall time")
    drift = measure.drift(settle["held_hz"])
    say(f"settling run, presets held over the {HOLD_CYCLES} cycles before release: "
        f"{np.mean(settle['held_hz']) / 1e9:.6f} GHz, drift {drift / 1e3:+.2f} kHz "
        f"({abs(drift) / fit['fine_step_hz']:.3f} fine step)")
    say(f"settling run: phase error at the first loop comparison {errors[settle['release_index']] * 1e12:.2f} ps; "
        "each cycle from there (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors[settle["release_index"]:]))
    if settle["tracking_from"] is None:
        say("settling run: the logic never shifted to tracking gear")
    else:
        say(f"settling run: tracking gear from edge {settle['tracking_from'] - settle['release_index']} after the "
            "first loop comparison")
    if settle["bank_move_edges"] is not None:
        figures["bank_move_latency_edges"] = settle["bank_move_edges"]
    figures["lock_spread_ps"] = measure.spread(errors, 20) * 1e12
    say(f"lock_spread_ps is from the settling run ({folder / 'settle'})")
    model_comparison(fitted, settle)

    codes = start["codes"]
    top = top_figures(table, corner.vdd, fit, codes)
    gear = step_gear(fit)
    say(f"transistor run ({folder / 'top'}) starts from the settling run's codes: band {codes.band}, fine "
        f"{codes.fine}, track {codes.track}, at the detector threshold, its reference source {lag * 1e12:.2f} ps "
        f"ahead for the ref node's lag in the threshold run, with the reference at "
        f"{1e-6 / top['period']:.4f} MHz, where these codes lock with prop at its tracking mean (restart probe at "
        f"{start['probe_hz'] / 1e9:.6f} GHz, settled estimate {DIVIDE_RATIO / start['feedback_period'] / 1e9:.6f} GHz)")
    say(f"transistor run: {TOP_TRACKING} cycles in tracking gear, then the reference {PHASE_STEP * 1e12:.0f} ps "
        f"earlier and {TOP_STEP} cycles on test gains of one prop unit and {gear >> 16}/{FRACTION} fine unit "
        f"({(gear >> 16) / FRACTION * abs(fit['fine_step_hz']) / 1e6:.3f} MHz) a cycle of integral")
    say(f"transistor run: phase error at the first loop comparison {top['errors'][0] * 1e12:.2f} ps; each cycle (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in top["errors"]))
    say("transistor run decisions (L late, E early): " + "".join("L" if value else "E" for value in top["late"])
        + f"; fitted threshold {top['threshold'] * 1e12:+.2f} ps")
    say("transistor run corrections (MHz): " + " ".join(f"{value / 1e6:+.3f}" for value in top["corrections"])
        + f"; prop codes {''.join(str(value) for value in top['codes']['prop'])}, signed with the code sweep's prop "
        f"step of {fit['prop_step_hz'] / 1e6:+.4f} MHz")
    say("transistor run wrong cycles (x): " + "".join("x" if value else "." for value in top["wrong"])
        + f"; {TOP_TRACKING} tracking, then {TOP_STEP} after the step")
    say("transistor run fine codes: " + " ".join(str(value) for value in top["codes"]["fine"]))
    if top["steps"] is None:
        say(f"no sign_errors: the run's own fit of the group steps, which cross-checks their signs, failed "
            f"({top['unfitted']})")
    else:
        say("transistor run steps fitted in the run, the same sign as the code sweep's (MHz): "
            + ", ".join(f"{name} {value / 1e6:+.4f}" for name, value in top["steps"].items()))
    say("transistor run step half, phase error from the fitted threshold each edge from the step (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in top["step_errors"])
        + ("; no zero crossing" if top["crossing"] is None
           else f"; first zero crossing at edge {top['crossing']:.2f} of the step"))
    say("transistor run oscillator cycles per feedback period: " + " ".join(str(value) for value in top["cycles"]))

    # the model's reference is 100 MHz, so the oscillator keeps its offset from lock as a ratio
    step_fitted = {"corner": corner.name, "band": codes.band, "fine": codes.fine, "track": codes.track,
                   "frequency_hz": top["held_hz"] * top["period"] / REFERENCE_PERIOD,
                   "sampler_offset_s": top["threshold"],
                   **{name: fit[name] for name in ("band_step_hz", "fine_step_hz", "prop_step_hz", "track_step_hz")}}
    say(f"model of the step half: the held codes at {top['held_hz'] / 1e9:.6f} GHz over the {5} cycles before the "
        f"step ({(step_fitted['frequency_hz'] - TARGET_HZ) / 1e6:+.4f} MHz from lock), threshold "
        f"{top['threshold'] * 1e12:+.2f} ps, the run's decisions replayed up to the step")
    model_err = step_comparison(step_fitted, top, gear)
    if model_err is not None:
        figures["model_err_pct"] = model_err
        say("model_err_pct compares the model with the transistor run's step half")
    (folder / "trace.json").write_text(json.dumps({
        "corner": corner.name, "run": "settling run", "phase_error_s": list(map(float, errors)),
        "run_edge": settle["release_index"], "gear_shift_edge": settle["tracking_from"], "fitted": fitted,
        "transistor": {"phase_error_s": list(map(float, top["errors"])), "step_edge": TOP_TRACKING,
                       "threshold_s": top["threshold"], "late": list(map(bool, top["late"])),
                       "prop": list(map(int, top["codes"]["prop"])), "fine": list(map(int, top["codes"]["fine"])),
                       "gear": gear, "fitted": step_fitted}}))

    say(f"power_mw adds {LOGIC_POWER_MW} mW for the logic, a pessimistic estimate, since the logic is not simulated")
    say("duty_pct, out_swing_mv, power_mw, count_errors and sign_errors are from the transistor run")
    for name in ("duty_pct", "out_swing_mv", "count_errors"):
        figures[name] = top[name]
    if top["steps"] is not None:
        figures["sign_errors"] = top["sign_errors"]
    figures["power_mw"] = top["analog_power_mw"] + LOGIC_POWER_MW

    names = sorted(str(path.parent.relative_to(folder)) for path in folder.rglob("wall.txt"))
    for name in names:
        cpu, wall = run_seconds(folder / name)
        say(f"run {name}: {cpu:.0f} s of ngspice CPU, {wall:.0f} s of wall time")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"bench loop at {corner.name}: {len(names)} ngspice runs, at most {CORES} at once, "
        f"{(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f} s of CPU, "
        f"{time.time() - started:.0f} s of wall time")
    show(figures)


def hold(corner):
    """The hold run outside sign-off (make hold): the code sweep and the presets' restart as bench loop runs them,
    then the restart state at the presets with the codes held over HOLD_CYCLES reference cycles. It feeds no row
    of the specification, only the drift before release that the plan bounds at a tenth of a fine step."""
    folder = Path(corner.folder)
    surveyed = band_survey(corner, folder / "sweep")
    sweep = code_sweep(corner, folder / "sweep", surveyed)
    start = verified_start(corner, folder / "start", sweep)
    held, _ = hold_run(corner, folder / "hold", start["state"], start["presets"], sweep["op"])
    drift = measure.drift(held)
    steps = abs(drift) / sweep["fit"]["fine_step_hz"]
    say(f"hold run ({folder / 'hold'}), the restart state at the presets with the codes held, over {HOLD_CYCLES} "
        f"reference cycles from {HOLD_FROM * 1e9:.0f} ns: {np.mean(held) / 1e9:.6f} GHz, drift {drift / 1e3:+.2f} kHz "
        f"({steps:.3f} fine step)")
    show({"hold_drift_fine_steps": steps})
