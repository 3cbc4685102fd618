#!/usr/bin/env python3
"""Oscillator noise for the phase-domain model: impulse sensitivity from charge kicks, device noise from .noise
at bias points of the cycle. Every figure is an estimate from simulated device noise, since ngspice's devices
are silent in a transient."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cores, measure, osc_bench, simulate  # noqa: E402
from benches.tank_bench import netlist_statements  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.simulate import ROOT, SimulationError  # noqa: E402
from model import noise as model_noise  # noqa: E402

BENCHES = ROOT / "benches"
BANKS = {"band": 5, "fine": 64, "prop": 2, "track": 32}
CODES = {"band": 16, "fine": 32, "prop": 1, "track": 16}
CODE_SOURCE = 1e3
# the kicked and free oscillators share every time step, so their difference converges at half the usual
# 200 steps a cycle: at tt, 100 and 200 steps gave the same sensitivity within 0.3% rms.
STEPS_PER_CYCLE = 100
ESTIMATED_HZ = 3.2e9

# kicks of 20 fC, 20 ps long and 6.6 oscillator periods apart, so their phases spread over the cycle; the
# amplitude has settled 15 ns after the start
KICK_CHARGE = 20e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
FIRST_KICK = 15e-9
KICK_SPACING = 6.618 / ESTIMATED_HZ
TANK_KICKS = 16
TAIL_KICKS = 6
# shifts are read over the last quarter of each interval, after the amplitude has recovered
READ_FROM = 0.75
BIAS_POINTS = 16

# nets of the oscillator itself that swing with the tank, forced to their values at each bias point together
# with the drains of every coarse-bank instance
SWINGING = ["tail", "gfp", "gfn", "gtp", "gtn"]
LOW_HZ = (1e4, 1e5)

GROUPS = (("coil", r"^xcoil\."), ("pair", r"^xo\.xm[12]\."), ("tail", r"^xo\.xmt\."), ("bias", r"^xbias\."),
          ("fixed capacitance", r"^xo\.(xmb|xrl|xcbias)"), ("coarse bank", r"^xo\.xb\d"),
          ("fine bank", r"^xo\.(xf\d|xcf|xrf)"), ("proportional group", r"^xo\.xp\d"),
          ("tracking bank", r"^xo\.(xt\d|xct|xrt)"))
# the same groups in a flat oscillator, whose devices are renumbered, by the nets that each device touches: first
# the inner nets of a unit, then the bank's gate nets
NET_GROUPS = (("coarse bank", r"xb\w*_"), ("fine bank", r"xf\d+_"), ("proportional group", r"xp\d+_"),
              ("tracking bank", r"xt\d+_"), ("fine bank", r"gf[pn]\d*$"), ("tracking bank", r"gt[pn]\d*$"))
# groups whose noise is taken at the tail node, through the tail's own sensitivity
TAIL_GROUPS = ("tail", "bias")
# the tail node's noise over frequency, lowest and highest (Hz) and points a decade
SPECTRUM = (1e3, 1e8, 4)
# Some of the kit's poly resistors (res_xhigh_po) keep their body in a voltage-dependent expression, which ngspice
# makes a behavioural source with no noise. The noise deck therefore adds the missing thermal noise of every such
# resistor in the bias cell, whose filter resistor sets the tail gate's noise above its pole.
BIAS_INSTANCE = "xbias"


# decks and runs

def run_deck(folder, deck, minutes=30):
    """Run a deck file of benches/ in folder, whose per-run includes are already written there. Returns the log
    and the CPU seconds of the run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        with cores.core():
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            done = subprocess.run(["ngspice", "-b", str(BENCHES / deck)], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=minutes * 60)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    found = simulate.FATAL.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{folder}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def write_corner(folder, corner):
    """corner.spice in the run folder: the corner's models and the cells' netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f".include {Path(corner.header).resolve()}\n.include {Path(corner.netlist).resolve()}\n")


def code_sources(prefixes, codes, vdd):
    """Every code port of each oscillator, driven as a logic output through its source resistance."""
    lines = []
    for prefix in prefixes:
        for bank, count in BANKS.items():
            code = codes[bank]
            for index in range(count):
                high = (code >> index) & 1 if bank == "band" else index < code
                port = f"{prefix}{bank}{index}"
                lines += [f"v{port} {port}_drive 0 {vdd if high else 0}",
                          f"r{port} {port}_drive {port} {CODE_SOURCE:g}"]
    return "\n".join(lines) + "\n"


def control(settings):
    """A control block that only sets variables, for a run.spice include."""
    lines = [".control"]
    for name, value in settings.items():
        if isinstance(value, (list, tuple)):
            lines.append(f"set {name} = ( {' '.join(str(item) for item in value)} )")
        else:
            lines.append(f"set {name} = {value}")
    return "\n".join(lines + [".endc"]) + "\n"


def kick_times(count=TANK_KICKS + TAIL_KICKS, first=FIRST_KICK):
    return first + KICK_SPACING * np.arange(count)


def kick_source(name, plus, minus, times, charge=KICK_CHARGE):
    """Trapezoid current pulses of the given charge, centred on times, from plus through the source to minus."""
    peak = charge / (KICK_RISE + KICK_FLAT)
    half = KICK_FLAT / 2 + KICK_RISE
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - half, 0.0), (centre - KICK_FLAT / 2, peak), (centre + KICK_FLAT / 2, peak),
                   (centre + half, 0.0)]
    return f"{name} {plus} {minus} pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")\n"


def isf_run(corner, folder, codes=CODES, tank_kicks=TANK_KICKS, tail_kicks=TAIL_KICKS,
            steps_per_cycle=STEPS_PER_CYCLE):
    """The kicked and kick-free oscillators in one transient. Returns the parsed tables, the kick times and the
    CPU seconds."""
    folder = Path(folder)
    write_corner(folder, corner)
    (folder / "codes.spice").write_text(code_sources(("k", "f"), codes, corner.vdd))
    times = kick_times(tank_kicks + tail_kicks)
    (folder / "kicks.spice").write_text(kick_source("ikicktank", "kn", "kp", times[:tank_kicks])
                                        + kick_source("ikicktail", "vss", "xk.tail", times[tank_kicks:]))
    step = 1 / (ESTIMATED_HZ * steps_per_cycle)
    stop = times[-1] + KICK_SPACING
    forced = ["v(fp)", "v(fn)"] + [f"v(xf.{node})" for node in forced_nodes(corner.netlist)]
    (folder / "run.spice").write_text(control({"step": f"{step:.6e}", "stop": f"{stop:.6e}", "forced": forced}))
    text, cpu = run_deck(folder, "noise_isf.sp")
    if simulate.measured(text, "stop_time") < stop * (1 - 1e-6):
        raise SimulationError(f"{folder}: the transient stopped early")
    waves = measure.read_table(folder / "isf.txt")
    nodes = measure.read_table(folder / "nodes.txt")
    return waves, nodes, times, cpu


# impulse sensitivity

def rising(time, value):
    return measure.crossings(time, value, 0.0, rising=True)


def kick_shifts(time, kicked, free, kicks, spacing):
    """Edge shift of the kicked waveform against the free one, read late in each interval after a kick.

    Returns the shift before the first kick and after each kick, in seconds (positive: kicked edges later)."""
    kicked_edges, free_edges = rising(time, kicked), rising(time, free)
    if kicked_edges.size < 8 or free_edges.size < 8:
        raise MeasureError("the oscillators do not run")
    windows = [(kicks[0] - (1 - READ_FROM) * spacing, kicks[0] - 2 * (KICK_FLAT + KICK_RISE))]
    windows += [(kick + READ_FROM * spacing, kick + spacing - 2 * (KICK_FLAT + KICK_RISE)) for kick in kicks]
    shifts = []
    for start, stop in windows:
        inside = free_edges[(free_edges >= start) & (free_edges <= stop)]
        if inside.size == 0:
            raise MeasureError(f"no edge to read a shift between {start:.4e} and {stop:.4e} s")
        nearest = np.searchsorted(kicked_edges, inside)
        pairs = []
        for edge, index in zip(inside, nearest):
            candidates = kicked_edges[max(0, index - 1):index + 1]
            pairs.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
        shifts.append(float(np.mean(pairs)))
    return np.array(shifts)


def kick_phases(time, kicked, kicks):
    """Phase of each kick's centre in the kicked oscillator's own cycle, 0 at the rising differential crossing."""
    edges = rising(time, kicked)
    phases = []
    for kick in kicks:
        index = np.searchsorted(edges, kick)
        if index < 1 or index >= edges.size:
            raise MeasureError(f"no cycle around the kick at {kick:.4e} s")
        phases.append(((kick - edges[index - 1]) / (edges[index] - edges[index - 1])) % 1.0)
    return np.array(phases)


def sensitivity(time, kicked, free, kicks, charge, spacing):
    """Phases of the kicks and the edge shift per coulomb that each caused (s/C)."""
    shifts = kick_shifts(time, kicked, free, kicks, spacing)
    return kick_phases(time, kicked, kicks), np.diff(shifts) / charge


def bias_points(waves, nodes, count=BIAS_POINTS):
    """count evenly spread phases of the free oscillator's last whole cycle, the node voltages there and the
    oscillator's frequency over that cycle."""
    edges = rising(waves["time"], waves["free"])
    if edges.size < 3:
        raise MeasureError("the free oscillator has no whole cycle")
    start, stop = edges[-2], edges[-1]
    phases = np.arange(count) / count
    moments = start + phases * (stop - start)
    values = {name: np.interp(moments, nodes["time"], nodes[name]) for name in nodes if name != "time"}
    return phases, values, 1 / (stop - start)


# device noise at the bias points

def nested_choice(values, digits=6):
    """A parameter expression that takes values[point - 1] for point = 1, 2, ..."""
    expression = f"{values[-1]:.{digits}g}"
    for index in range(len(values) - 2, -1, -1):
        expression = f"point=={index + 1} ? {values[index]:.{digits}g} : {expression}"
    return "{" + expression + "}"


def forcing_sources(targets, free=None):
    """A voltage source behind a 1 MH inductor on every forced node: a short at the operating point and open
    at every noise frequency. With free (one node a point), every other node is also shorted to ground at the
    noise frequencies by 1 F, so only the free node's own devices and capacitance set its noise."""
    lines = [".param point=1"]
    for index, (node, values) in enumerate(targets.items()):
        lines += [f"vforce{index} force{index} 0 dc {nested_choice(values)}", f"lforce{index} force{index} {node} 1e6"]
        if free is not None:
            shunts = [0.0 if name == node else 1.0 for name in free]
            lines.append(f"cshunt{index} {node} 0 {nested_choice(shunts)}")
    return "\n".join(lines) + "\n"


def points_run(corner, folder, targets, carrier_hz, codes=CODES):
    folder = Path(folder)
    write_corner(folder, corner)
    bodies, bodies_cpu = silent_noise(corner, folder / "bodies")
    (folder / "bodies.spice").write_text(body_sources(bodies))
    (folder / "codes.spice").write_text(code_sources(("o",), codes, corner.vdd))
    (folder / "forces.spice").write_text(forcing_sources(targets))
    count = len(next(iter(targets.values())))
    (folder / "run.spice").write_text(control({
        "points": list(range(1, count + 1)), "forced": [f"v({node})" for node in targets],
        "carrier": f"{carrier_hz:.6e}", "low": f"{LOW_HZ[0]:g}", "high": f"{LOW_HZ[1]:g}",
        "spectrum_low": f"{SPECTRUM[0]:g}", "spectrum_high": f"{SPECTRUM[1]:g}", "spectrum_points": SPECTRUM[2]}))
    text, cpu = run_deck(folder, "noise_points.sp")
    return text, cpu + bodies_cpu, bodies


# resistor bodies of the bias cell

def cell_resistors(netlist, cell="bias"):
    """The cell's ports, and [(instance, first node, second node, model, length)] of every kit poly resistor in it,
    as the netlist gives them."""
    found, ports, inside = [], None, False
    for line in netlist_statements(netlist):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0] == ".ends":
            inside = False
        elif inside and len(words) > 4 and words[0].startswith("x") and re.match(r"sky130_fd_pr__res_\w*po", words[4]):
            lengths = [word[2:] for word in words[5:] if word.startswith("l=")]
            if len(lengths) != 1:
                raise MeasureError(f"{words[0]} in {cell} has no single length")
            found.append((words[0], words[1], words[2], words[4], float(lengths[0])))
    if ports is None or not found:
        raise MeasureError(f"no subcircuit {cell} with a kit resistor in {netlist}")
    return ports, found


def deck_nets(deck, instance=BIAS_INSTANCE):
    """The nets that an instance's ports meet in a deck of benches/."""
    lines = [line.split() for line in (BENCHES / deck).read_text().lower().split("\n")]
    found = [words[1:-1] for words in lines if words and words[0] == instance]
    if len(found) != 1:
        raise MeasureError(f"{deck} holds no single {instance}")
    return found[0]


def silent_noise(corner, folder, reference_ohms=1e6):
    """{instance: (first node, second node, ohms)} for every kit resistor of the bias cell that ngspice leaves
    partly silent: a plain resistor between its nodes, in the noise deck's terms, whose thermal noise current is
    the part of its own that the kit model does not make. Each resistor is copied alone with a test current, and its
    noise is compared with that of a plain resistor, 4kT R, at the corner's temperature."""
    folder = Path(folder)
    write_corner(folder, corner)
    ports, resistors = cell_resistors(corner.netlist)
    nets = deck_nets("noise_points.sp")
    if len(nets) != len(ports):
        raise MeasureError(f"{BIAS_INSTANCE} in noise_points.sp has {len(nets)} nets for {len(ports)} ports")
    outside = dict(zip(ports, nets))
    lines = [f"rcopy_reference copy_reference 0 {reference_ohms:g}", "icopy_reference 0 copy_reference dc 0 ac 1"]
    for instance, _, _, model, length in resistors:
        lines += [f"xcopy_{instance} copy_{instance} 0 0 {model} l={length:g}",
                  f"icopy_{instance} 0 copy_{instance} dc 0 ac 1"]
    (folder / "copies.spice").write_text("\n".join(lines) + "\n")
    names = ["reference"] + [instance for instance, *_ in resistors]
    (folder / "run.spice").write_text(control({"copies": names}))
    _, cpu = run_deck(folder, "noise_bodies.sp")

    def voltage_noise(name):
        table = noise_table(folder / f"copy_{name}.txt")
        if not {"inoise_spectrum", "onoise_spectrum"} <= set(table) or table["frequency"].size != 1:
            raise MeasureError(f"copy_{name}.txt holds no single noise point")
        output, referred_input = table["onoise_spectrum"][0], table["inoise_spectrum"][0]
        if not (output > 0 and referred_input > 0):
            raise MeasureError(f"copy_{name}.txt holds no noise")
        return output ** 2, output / referred_input

    reference, _ = voltage_noise("reference")
    found = {}
    for instance, first, second, _, _ in resistors:
        simulated, ohms = voltage_noise(instance)
        missing = reference * ohms / reference_ohms - simulated
        if missing > 1e-3 * simulated:
            nodes = [outside.get(node, f"{BIAS_INSTANCE}.{node}") for node in (first, second)]
            found[instance] = (*nodes, ohms ** 2 * reference / (reference_ohms * missing))
    return found, cpu


def operating_row(path):
    """{vector: value} of a wrdata file of one operating point."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) != 2 or len(rows[1]) != len(rows[0]):
        raise MeasureError(f"{path} is not one row of values")
    try:
        return dict(zip([name.lower() for name in rows[0]], map(float, rows[1])))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


def body_name(instance):
    return f"rbody_{instance}"


def body_sources(bodies):
    """A plain resistor for each partly silent kit resistor, shorted by a zero-volt source whose current a
    current-controlled source repeats across the kit resistor: the missing thermal noise, with no change to the
    circuit."""
    lines = []
    for resistor, (first, second, ohms) in bodies.items():
        name = body_name(resistor)
        lines += [f"{name} {name}_node 0 {ohms:.6e}", f"v{name} {name}_node 0 0", f"f{name} {first} {second} v{name} 1"]
    return "\n".join(lines) + "\n"


def body_groups(bodies):
    """{noise element: group} of the bodies' stand-ins, which are elements of the deck itself."""
    return {body_name(resistor): "bias" for resistor in bodies}


def noise_table(path):
    """Columns of a wrdata file of a noise analysis, one row a frequency (a single row is allowed)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2 or not lines[0] or lines[0][0] != "frequency":
        raise MeasureError(f"{path} has no header row starting with frequency")
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[1] != len(lines[0]):
        raise MeasureError(f"{path} holds a row of the wrong length")
    table = {name.lower(): values[:, index] for index, name in enumerate(lines[0])}
    if not all(np.all(np.isfinite(table[name])) for name in ("frequency", "inoise_spectrum", "onoise_spectrum")
               if name in table):
        raise MeasureError(f"{path} holds a total that is not a number")
    return table


def device_totals(table):
    """{device: output noise density (V/sqrt(Hz)) at each frequency}, one entry for each device's own total.

    ngspice names a device's total onoise.DEVICE (or onoise_DEVICE) and its parts with a further suffix."""
    names = [name for name in table if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    stems = {name[:index] for name in names for index, letter in enumerate(name) if letter in "._"}
    devices = {name[len("onoise."):]: table[name] for name in names if name in stems}
    if not devices:
        raise MeasureError("the noise table lists no device")
    broken = [name for name, values in devices.items() if not np.all(np.isfinite(values))]
    if broken:
        raise MeasureError(f"the noise of {', '.join(broken)} is not a number")
    return devices


def device_path(device):
    """Instance path of a device in a noise vector name: r.xcoil.rp gives xcoil.rp, m.xo.xm1.msky130... gives
    xo.xm1, and an element of the deck itself keeps its own name."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    path = parts[1:]
    if len(path) > 1 and re.match(r"[mrc]sky130", path[-1]):
        path = path[:-1]
    return ".".join(path)


def group_of(path, groups=None):
    """Source group of a device path; groups gives those of a flat oscillator's devices (xo.x12), which their names
    do not tell, and also holds for a device nested in one (xo.x12.x0.rbody)."""
    device = ".".join(path.split(".")[:2])
    if groups and device in groups:
        return groups[device]
    for name, pattern in GROUPS:
        if re.match(pattern, path + "."):
            return name
    return "other"


def flat_group(nets):
    """Source group of a device of a flat oscillator, from the nets it touches."""
    for name, pattern in NET_GROUPS:
        if any(re.match(pattern, net) for net in nets):
            return name
    if {"outp", "outn", "tail"} <= set(nets):
        return "pair"
    if {"tail", "vbn"} <= set(nets):
        return "tail"
    return "fixed capacitance" if "vbias" in nets else "other"


def device_groups(netlist, instance="xo"):
    """{device path: group} for the oscillator's devices where its netlist is flat, as an extracted one is; empty
    for the schematic, whose names GROUPS reads."""
    if not osc_bench.flat_cell(netlist):
        return {}
    body, _ = osc_bench.cell_body(netlist)
    return {f"{instance}.{words[0]}": flat_group(words[1:-1]) for words in body if words[0][0] in "xmrcd"}


def referred(folder, kind, point):
    """{device path: input-referred density (A^2/Hz) at each frequency} of one analysis, with the frequencies."""
    table = noise_table(Path(folder) / f"{kind}_{point}.txt")
    for key in ("inoise_spectrum", "onoise_spectrum"):
        if key not in table:
            raise MeasureError(f"{kind}_{point}.txt has no {key}")
    if np.any(table["onoise_spectrum"] <= 0) or np.any(table["inoise_spectrum"] <= 0):
        raise MeasureError(f"{kind}_{point}.txt holds no noise")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    found = {}
    for device, density in device_totals(table).items():
        path = device_path(device)
        found[path] = found.get(path, 0.0) + (density / gain) ** 2
    return table["frequency"], found


def source_densities(folder, count, groups=None):
    """{group: {"white_a2_per_hz": [...], "flicker_a2": [...]}} for the tank and, separately, the tail node;
    groups as for group_of."""
    sources = {"tank": {}, "tail": {}}
    for point in range(1, count + 1):
        for node in ("tank", "tail"):
            _, white = referred(folder, node, point)
            frequencies, low = referred(folder, f"{node}_low", point)
            if frequencies.size != 2:
                raise MeasureError(f"{node}_low_{point}.txt should hold two frequencies")
            for path, density in white.items():
                name = group_of(path, groups)
                if (node == "tail") != (name in TAIL_GROUPS):
                    continue
                excess = (low[path][0] - low[path][1]) / (1 / frequencies[0] - 1 / frequencies[1])
                group = sources[node].setdefault(name, {"white_a2_per_hz": [0.0] * count, "flicker_a2": [0.0] * count})
                group["white_a2_per_hz"][point - 1] += float(density[0])
                group["flicker_a2"][point - 1] += max(0.0, float(excess))
    return sources


def tail_spectra(folder, count, groups=None):
    """{group: {"spectrum_hz": [...], "spectrum_a2_per_hz": [[...] at each bias point]}} of the tail-node groups:
    the input-referred current into the tail node at every frequency of the sweep; groups as for group_of."""
    low, high, per_decade = SPECTRUM
    expected = int(round(per_decade * np.log10(high / low))) + 1
    found, frequencies = {}, None
    for point in range(1, count + 1):
        these, densities = referred(folder, "tail_spectrum", point)
        if these.size != expected or not np.isclose(these[0], low) or not np.isclose(these[-1], high):
            raise MeasureError(f"tail_spectrum_{point}.txt does not run from {low:g} to {high:g} Hz in "
                               f"{expected} frequencies")
        if frequencies is None:
            frequencies = these
        elif not np.allclose(these, frequencies):
            raise MeasureError(f"tail_spectrum_{point}.txt holds other frequencies than the first point")
        totals = {}
        for path, density in densities.items():
            name = group_of(path, groups)
            if name in TAIL_GROUPS:
                totals[name] = totals.get(name, 0.0) + density
        for name in TAIL_GROUPS:
            if name not in totals:
                raise MeasureError(f"tail_spectrum_{point}.txt holds no device of the {name} group")
            group = found.setdefault(name, {"spectrum_hz": frequencies.tolist(), "spectrum_a2_per_hz": []})
            group["spectrum_a2_per_hz"].append(totals[name].tolist())
    return found


def tail_phase_noise(source, bias_phase, carrier_hz, offsets_hz):
    """Phase noise L(f) (1/Hz, not dB) of a tail-node source at the given offsets, from its spectrum.

    The tail node's noise is slow beside the carrier, so its fractional frequency noise is
    S_y(f) = (mean over the bias points of h(x) sqrt(S_i(x, f)))^2, with h the tail's sensitivity (s/C) at each
    point, and L(f) = S_y(f) f0^2 / (2 f^2). S_y is interpolated in log-log between the sweep's frequencies."""
    sensitivity = model_noise.periodic_value(
        model_noise.periodic_fit(source["isf_phase"], source["isf_seconds_per_coulomb"]), bias_phase)
    frequencies = np.asarray(source["spectrum_hz"], float)
    densities = np.asarray(source["spectrum_a2_per_hz"], float)
    offsets = np.atleast_1d(np.asarray(offsets_hz, float))
    if densities.shape != (sensitivity.size, frequencies.size) or frequencies.size < 2:
        raise MeasureError("the spectrum needs a density at every frequency for every bias point")
    if not (np.all(np.isfinite(densities)) and np.all(densities >= 0) and np.all(np.diff(frequencies) > 0)):
        raise MeasureError("the spectrum holds a negative or unreadable density, or unordered frequencies")
    if np.any(offsets < frequencies[0]) or np.any(offsets > frequencies[-1]):
        raise MeasureError(f"an offset lies outside the spectrum's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    fractional = np.mean(sensitivity[:, None] * np.sqrt(densities), axis=0) ** 2
    if np.any(fractional <= 0):
        raise MeasureError("the source's frequency noise cancels at some frequency")
    at_offsets = np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(fractional)))
    return at_offsets * carrier_hz ** 2 / (2 * offsets ** 2)


def tank_own_noise(found, offset_hz):
    """Phase noise L (1/Hz) of the tank's own sources together, every source at the tank node but the deck's own
    elements (other)."""
    tank = {name: source for name, source in found["sources"].items()
            if not name.endswith("(tail node)") and name != "other"}
    if not tank:
        raise MeasureError("the measurements hold no source at the tank node")
    total = model_noise.total(model_noise.oscillator_noise(dict(found, sources=tank)))
    return float(total.phase_noise(offset_hz, found["frequency_hz"]))


def forced_nodes(netlist):
    """Nodes inside the oscillator that swing with the tank, as the netlist names them."""
    name = osc_bench.inner_nets(netlist)
    drains = [name(f"{instance}.{side}") for instances in osc_bench.coarse_bits(netlist).values()
              for instance in instances for side in ("dp", "dn")]
    return SWINGING + drains


def forced_targets(values):
    """{node in the noise deck: values} from the free oscillator's saved nodes."""
    targets = {"op": values["v(fp)"], "on": values["v(fn)"]}
    for name, value in values.items():
        if name.startswith("v(xf.") and name.endswith(")"):
            targets[f"xo.{name[len('v(xf.'):-1]}"] = value
    if len(targets) == 2:
        raise MeasureError("no node inside the free oscillator was saved")
    return targets


def check_forcing(folder, targets, count, tolerance=1e-3):
    """Every forced node must sit at its target at each bias point's operating point."""
    for point in range(1, count + 1):
        found = operating_row(Path(folder) / f"op_{point}.txt")
        for node, values in targets.items():
            if abs(found[f"v({node})"] - values[point - 1]) > tolerance:
                raise MeasureError(f"{node} sits at {found[f'v({node})']:.4f} V at point {point}, "
                                   f"not {values[point - 1]:.4f} V")


# netlist nodes

def internal_nodes(paths, cell, instance):
    """Hierarchical names of every node inside instance of cell, down through the project's subcircuits."""
    cells, current = {}, None
    for path in paths:
        for line in netlist_statements(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current and not words[0].startswith("."):
                cells[current][1].append([word for word in words if "=" not in word and not word.startswith("{")])
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlists")
    nodes = []

    def walk(name, prefix):
        ports, elements = cells[name]
        for words in elements:
            kind = words[0][0]
            if kind == "x":
                connected, child = words[1:-1], words[-1]
            elif kind in "rcl":
                connected, child = words[1:3], None
            else:
                connected, child = words[1:], None
            for node in connected:
                if node not in ports and node not in ("0", "gnd") and f"{prefix}.{node}" not in nodes:
                    nodes.append(f"{prefix}.{node}")
            if child in cells:
                walk(child, f"{prefix}.{words[0]}")

    walk(cell, instance)
    return nodes


# edge noise with every moving node held at the edge's instant

def crossing(time, value, level, rising, before):
    """Latest crossing of level in the given sense before a time, with the slope there (V/s)."""
    times = measure.crossings(time, value, level, rising)
    times = times[times < before]
    if times.size == 0:
        raise MeasureError(f"no crossing before {before:.4e} s")
    moment = float(times[-1])
    index = int(np.searchsorted(time, moment))
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    return moment, abs(float(slope))


def edge_noise(corner, folder, deck, table, forced, outputs, moments, parameters=None):
    """Rms noise voltage of each output node at its paired moment, every forced node held at its value there
    and, but for the output, shorted at the noise frequencies: the node's own noise on its own capacitance, as
    its edge integrates it. The timing noise of the edge is this over the edge's slope. parameters gives further
    deck parameters, a value for each moment."""
    folder = Path(folder)
    write_corner(folder, corner)
    targets = {node: [float(np.interp(moment, table["time"], table[f"v({node})"])) for moment in moments]
               for node in forced}
    extra = "".join(f".param {name}={nested_choice(values)}\n" for name, values in (parameters or {}).items())
    (folder / "forces.spice").write_text(forcing_sources(targets, free=list(outputs)) + extra)
    (folder / "run.spice").write_text(control({"points": list(range(1, len(moments) + 1)), "outputs": list(outputs)}))
    text, cpu = run_deck(folder, deck)
    found = []
    for point in range(1, len(moments) + 1):
        values = re.findall(rf"(?m)^point {point} onoise_total = ([-+0-9.eE]+)", text)
        if len(values) != 1:
            raise MeasureError(f"{folder}: no output noise at point {point}")
        found.append(float(values[0]))
    return found, cpu


def measure_noise(corner, folder):
    """measurements["noise"] of the model, with the bench's cost."""
    folder = Path(folder)
    waves, nodes, times, isf_cpu = isf_run(corner, folder / "isf")
    found = noise_from_runs(corner, folder, waves, nodes, times)
    found["cpu_seconds"]["isf"] = isf_cpu
    return found


def noise_from_runs(corner, folder, waves, nodes, times, tank_kicks=TANK_KICKS, spacing=KICK_SPACING):
    """The sensitivities from the kicked run, then the device noise at the bias points of its free oscillator."""
    folder = Path(folder)
    shifts = kick_shifts(waves["time"], waves["kicked"], waves["free"], times, spacing)
    phases = kick_phases(waves["time"], waves["kicked"], times)
    per_coulomb = np.diff(shifts) / KICK_CHARGE

    bias_phase, values, carrier = bias_points(waves, nodes)
    targets = {node: [float(value) for value in values] for node, values in forced_targets(values).items()}
    _, points_cpu, bodies = points_run(corner, folder / "points", targets, carrier)
    check_forcing(folder / "points", targets, len(bias_phase))
    groups = {**device_groups(corner.netlist), **body_groups(bodies)}
    densities = source_densities(folder / "points", len(bias_phase), groups)
    spectra = tail_spectra(folder / "points", len(bias_phase), groups)

    sources = dict(densities["tank"])
    for name, source in densities["tail"].items():
        sources[f"{name} (tail node)"] = dict(source, isf_phase=phases[tank_kicks:].tolist(),
                                               isf_seconds_per_coulomb=per_coulomb[tank_kicks:].tolist(),
                                               **spectra[name])
    edges = rising(waves["time"], waves["free"])
    return {
        "frequency_hz": carrier,
        "differential_peak_v": 0.5 * float(np.ptp(waves["free"][waves["time"] > edges[-3]])),
        "isf": {"phase": phases[:tank_kicks].tolist(), "seconds_per_coulomb": per_coulomb[:tank_kicks].tolist()},
        "bias_phase": bias_phase.tolist(),
        "sources": sources,
        "kick_charge_c": KICK_CHARGE,
        "cpu_seconds": {"points": points_cpu},
    }


def model_measurements(corner, folder, sampler_offset_s=None):
    """The model's noise, divider and sampler measurements at this corner, one run after another on one core.
    The sampler's offset is the sampler bench's, run here unless given."""
    from benches import divider_bench, sampler_noise

    folder = Path(folder)
    return {"noise": measure_noise(corner, folder / "noise"),
            "divider": divider_bench.measure_divider(corner, folder / "divider"),
            "sampler": sampler_noise.measure_sampler(corner, folder / "sampler", sampler_offset_s)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss_hot or ff_cold, with the kit's models")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or ROOT / "build/model/noise" / arguments.corner)
    corner = simulate.hand_corner(arguments.corner, folder)
    found = measure_noise(corner, folder)
    (folder / "noise.json").write_text(json.dumps(found, indent=1))
    print(f"wrote {folder / 'noise.json'}; cpu seconds {found['cpu_seconds']}")

    # The bias reference against the tank's own sources. Only the bias group is compared from its spectrum, since
    # the tail device's noise near twice the carrier, which it converts too, lies outside the sweep.
    tank = 10 * np.log10(tank_own_noise(found, 1e6))
    bias = found["sources"]["bias (tail node)"]
    low, high = 10 * np.log10(tail_phase_noise(bias, found["bias_phase"], found["frequency_hz"], (1e5, 1e6)))
    print(f"tank's own sources: {tank:.1f} dBc/Hz at 1 MHz")
    print(f"bias reference: {low:.1f} dBc/Hz at 100 kHz, {high:.1f} dBc/Hz at 1 MHz, {tank - high:.1f} dB under the "
          "tank's own sources at 1 MHz")


if __name__ == "__main__":
    main()
