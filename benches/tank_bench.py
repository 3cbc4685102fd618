"""AC bench of the oscillator tank and banks (benches/tank_ac.sp): start-up margin and loaded Q at every band, and
varactor Q, with their measurements."""

import math
import re
from pathlib import Path

import numpy as np

from benches import simulate
from benches.measure import MeasureError
from benches.simulate import measured, run_many

DECK = Path(__file__).with_name("tank_ac.sp")
COIL = simulate.ROOT / "top/coil.spice"
OSCILLATOR = "osc"
CARRIER = 3.2e9

BANKS = {"band": 5, "fine": 64, "prop": 2, "track": 32}
BRANCHES = {"fine": ("fine", "prop"), "track": ("track",)}
BRANCH_PORTS = {"outp", "outn", "vdd", "vss", "vvar", "0", "gnd"}
# the deck's first 64 code sets are every band at both ends of the other groups, the rest inner codes
END_SETS = 64
# an inner code may read this far outside its band's two ends before the ends stop counting as bounds
BOUND_TOLERANCE = 0.005
STEP_STATES = ("fine_empty", "fine_full", "track_empty", "track_full", "prop_empty", "prop_full")


# sweep data

def read_sweep(path):
    """Frequency and complex vectors of an ngspice wrdata file of an AC sweep, written with wr_singlescale and
    wr_vecnames, as (frequency, {name: array})."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 != 1:
        raise MeasureError(f"{path} does not hold frequency and complex columns")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path} holds {values.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not a number")
    vectors = {}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise MeasureError(f"{path}: column {names[column]} is not complex")
        vectors[names[column].lower()] = values[:, column] + 1j * values[:, column + 1]
    return _checked_sweep(values[:, 0], next(iter(vectors.values())))[0], vectors


def _checked_sweep(frequency, values):
    frequency, values = np.asarray(frequency, float), np.asarray(values, complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 3:
        raise MeasureError("frequency and values must be equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and increase")
    return frequency, values


def half_circuit_admittance(current, positive, negative):
    """Admittance from one tank node to the virtual ground, for a differential current into positive and out of
    negative. It is twice the differential admittance, so a parallel R, L, C on each side reads 1/R + j(wC - 1/(wL))."""
    positive, negative = np.asarray(positive, complex), np.asarray(negative, complex)
    difference = positive - negative
    if difference.shape == () or difference.size == 0 or not np.all(np.isfinite(difference)):
        raise MeasureError("no finite node voltages")
    if np.any(difference == 0):
        raise MeasureError("the differential voltage is zero, so the drive is not across the tank")
    return 2 * current / difference


# resonance and Q

def resonance(frequency, admittance, near=None):
    """Frequency at which the susceptance rises through zero, the parallel resonance, by linear interpolation.

    Where the sweep holds more than one, the one nearest to near is taken, and without near that is an error."""
    frequency, admittance = _checked_sweep(frequency, admittance)
    susceptance = admittance.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if index.size == 0:
        raise MeasureError(f"no parallel resonance between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    found = frequency[index] + share * (frequency[index + 1] - frequency[index])
    if found.size > 1 and near is None:
        raise MeasureError(f"{found.size} resonances in the sweep and no frequency to choose by")
    return float(found[np.argmin(np.abs(found - near))] if near is not None else found[0])


def phase_slope_q(frequency, admittance, near=None):
    """Q = (w0/2)|d(phi)/d(w)| at the parallel resonance, from the phase of the admittance (or, equally, of the
    impedance), as in "LC Tank Voltage Controlled Oscillator Tutorial", section 2.2.1.

    The slope comes from a cubic fitted to the unwrapped phase at the points nearest the resonance. The sweep must
    resolve the resonance, with less than 0.2 rad between neighbouring points there."""
    frequency, admittance = _checked_sweep(frequency, admittance)
    centre = resonance(frequency, admittance, near)
    phase = np.unwrap(np.angle(admittance))
    nearest = np.argsort(np.abs(frequency - centre))[:6]
    nearest.sort()
    if nearest.size < 4:
        raise MeasureError("fewer than four points near the resonance")
    if np.max(np.abs(np.diff(phase[nearest]))) > 0.2:
        raise MeasureError("the sweep is too coarse to resolve the phase at the resonance")
    scale = frequency[nearest[-1]] - frequency[nearest[0]]
    fit = np.polyfit((frequency[nearest] - centre) / scale, phase[nearest], 3)
    slope = fit[-2] / scale / (2 * math.pi)
    return float(math.pi * centre * abs(slope))


def value_at(frequency, values, target):
    """A complex sweep interpolated linearly at target, which must lie inside the sweep."""
    frequency, values = _checked_sweep(frequency, values)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the sweep")
    return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))


def startup_ratio(admittance, transconductance):
    """g_m / (G_p + g_o) from the half-circuit admittance at the oscillation frequency and the transconductance
    g_m of one side of the pair.

    The real part of that admittance is G_p + g_o - g_m, the balance of "Technological Limitations of Monolithic
    High-Frequency Oscillators in MOS and Bipolar Processes", section 3 (eq. 11), where start-up needs
    g_m >= G_p + g_o. "LC Tank Voltage Controlled Oscillator Tutorial", section 2.1.3 (eq. 2.16) gives the same
    condition with the pair's capacitance in the tank, and section 2.1.2 the customary margin of 2 or 3."""
    if not (math.isfinite(transconductance) and transconductance > 0):
        raise MeasureError(f"transconductance {transconductance} is not positive")
    if not np.isfinite(admittance):
        raise MeasureError("the admittance is not a number")
    loss = complex(admittance).real + transconductance
    if loss <= 0:
        raise MeasureError(f"the tank and output conductance come out at {loss:.3e} S, not positive")
    return transconductance / loss


def step_q(before, after):
    """Q of the change in admittance that one switched unit makes, |dB| / |dG|.

    The change must be capacitive or inductive beyond its loss change, so a zero susceptance step is an error."""
    change = complex(after) - complex(before)
    if not np.isfinite(change):
        raise MeasureError("the admittance is not a number")
    if change.imag == 0:
        raise MeasureError("the unit makes no susceptance step")
    if change.real == 0:
        return math.inf
    return abs(change.imag) / abs(change.real)


def least(named):
    """(name, value) of the smallest of {name: value}; refuses an empty or non-finite set."""
    named = dict(named)
    if not named or not all(math.isfinite(value) or value == math.inf for value in named.values()):
        raise MeasureError("no finite values to choose from")
    name = min(named, key=named.get)
    return name, named[name]


# netlist reading

def netlist_statements(path, seen=None):
    """Statements of a netlist and everything it includes, joined across continuation lines, comments dropped,
    in lower case. The kit's .lib calls are not followed."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    statements = []
    for raw in path.read_text().lower().split("\n"):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:].strip()
            continue
        statements.append(line)
    expanded = []
    for line in statements:
        words = line.split()
        if words[0] in (".include", ".inc"):
            expanded += netlist_statements(path.parent / words[1].strip("'\""), seen)
        else:
            expanded.append(line)
    return expanded


def _subcircuits(statements):
    cells, current = {}, None
    for line in statements:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            cells[current][1].append(words)
    return cells


def _instance(words):
    """Nodes and cell of an X line, parameters dropped."""
    words = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
    return words[:-1], words[-1]


def _nodes(words):
    kind = words[0][0]
    if kind == "x":
        return _instance(words)[0]
    if kind in "rcld":
        return words[1:3]
    if kind == "m":
        return words[1:5]
    raise MeasureError(f"element {words[0]} is not a device that a cell may hold")


def pair_transistors(netlist, cell=OSCILLATOR, instance="xosc"):
    """ngspice paths of the cross-coupled pair's nfets in cell, as {"p": [...], "n": [...]}: side p has its drain
    on outp and its gate on outn. Nested subcircuits are followed and extracted fingers are all found."""
    cells = _subcircuits(netlist_statements(netlist))
    if cell not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {cell}")
    found = {"p": [], "n": []}

    def walk(name, path, nodes, depth):
        if depth > 8:
            raise MeasureError(f"subcircuit {name} nests too deeply")
        ports, body = cells[name]
        for words in body:
            if not words[0].startswith("x"):
                continue
            inner, model = _instance(words)
            mapped = [nodes.get(node, f"{path}.{node}") for node in inner]
            if model.startswith("sky130_fd_pr__nfet") and len(mapped) == 4:
                drain, gate = mapped[0], mapped[1]
                side = {("outp", "outn"): "p", ("outn", "outp"): "n"}.get((drain, gate))
                if side:
                    found[side].append(f"{path}.{words[0]}.m{model}")
            elif model in cells and len(inner) == len(cells[model][0]):
                walk(model, f"{path}.{words[0]}", dict(zip(cells[model][0], mapped)), depth + 1)

    ports = cells[cell][0]
    walk(cell, instance, {port: port for port in ports}, 0)
    if not found["p"] or not found["n"]:
        raise MeasureError(f"no cross-coupled nfets on outp and outn in {cell}")
    return found


def bank_branch(netlist, banks, cell=OSCILLATOR, sizes=BANKS):
    """Element lines of the branch that holds the units of banks: every element of cell that a unit reaches through
    the cell's inner nets, stopping at its ports. For a bank coupled to the tank that is its units, coupling
    capacitors, bias resistors and wire loads.

    Plain C elements are wiring, as an extraction writes it, and are never followed to further nets, so that a
    wiring capacitor to another bank, the bias or the tail does not join those to the branch. Each one on a net of
    the branch is kept, with any end outside the branch and the branch's own ports moved to vss, the AC ground of
    a differential drive."""
    cells = _subcircuits(netlist_statements(netlist))
    if cell not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {cell}")
    ports, body = cells[cell]
    boundary = set(ports) | {"0", "gnd"}
    codes = {f"{bank}{index}" for bank in banks for index in range(sizes[bank])}
    others = {f"{bank}{index}" for bank in sizes if bank not in banks for index in range(sizes[bank])}
    elements = [(words, set(_nodes(words))) for words in body]
    wiring = {index for index, (words, _) in enumerate(elements) if words[0].startswith("c")}
    chosen = {index for index, (words, nodes) in enumerate(elements) if index not in wiring and nodes & codes}
    nets = set().union(*(elements[index][1] for index in chosen)) - boundary if chosen else set()
    grown = True
    while grown:
        grown = False
        for index, (words, nodes) in enumerate(elements):
            if index not in chosen and index not in wiring and nodes & nets:
                chosen.add(index)
                nets |= nodes - boundary
                grown = True
    touched = set().union(*(elements[index][1] for index in chosen)) if chosen else set()
    if not codes <= touched:
        raise MeasureError(f"{cell} does not take every code bit of {', '.join(banks)}")
    if touched & others:
        raise MeasureError(f"the branch of {', '.join(banks)} shares nets with another bank")
    if not {"outp", "outn"} <= touched:
        raise MeasureError(f"the branch of {', '.join(banks)} does not reach both tank nodes")

    lines = {index: " ".join(elements[index][0]) for index in chosen}
    kept = nets | codes | BRANCH_PORTS
    for index in wiring:
        words = list(elements[index][0])
        if not set(words[1:3]) & nets:
            continue
        words[1:3] = [node if node in kept else "vss" for node in words[1:3]]
        if words[1] != words[2]:
            lines[index] = " ".join(words)
    return [lines[index] for index in sorted(lines)]


# the deck and its figures

def parts_file(netlist, cell=OSCILLATOR, sizes=BANKS):
    """What the deck takes from the corner's netlist, written as parts.spice: the pair's fingers, summed for g_m,
    and each bank branch as a subcircuit with the bank's code ports."""
    pair = pair_transistors(netlist, cell)
    lines = [".control"]
    for side, paths in pair.items():
        lines.append(f'set pair_{side} = "' + " + ".join(f"@m.{path}[gm]" for path in paths) + '"')
    lines.append(".endc")
    for name, banks in BRANCHES.items():
        codes = [f"{bank}{index}" for bank in banks for index in range(sizes[bank])]
        lines.append(f".subckt tank_branch_{name} outp outn vdd vss vvar " + " ".join(codes))
        lines += bank_branch(netlist, banks, cell, sizes)
        lines.append(f".ends tank_branch_{name}")
    return "\n".join(lines) + "\n"


def corner_file(corner):
    return "".join(f".include {Path(path).resolve()}\n" for path in (corner.header, corner.netlist, COIL))


def code_sets(text):
    """{index: codes} of every code set the log announces, in order."""
    found = {}
    for words in (line.split() for line in text.splitlines()):
        if len(words) == 11 and words[:2] == ["code", "set"]:
            try:
                values = [int(round(float(word))) for word in words[2::2]]
            except ValueError:
                raise MeasureError(f"unreadable code set line: {' '.join(words)}") from None
            if words[3::2] != ["band", "fine", "prop", "track"]:
                raise MeasureError(f"unreadable code set line: {' '.join(words)}")
            index, band, fine, prop, track = values
            found[index] = {"band": band, "fine": fine, "prop": prop, "track": track}
    if not found or sorted(found) != list(range(len(found))):
        raise MeasureError("the log does not announce the code sets in order from 0")
    return found


def core_figures(folder, text):
    """Start-up margin, loaded tank Q and resonance of every code set of a finished deck, by set index."""
    figures = {}
    for index in code_sets(text):
        frequency, vectors = read_sweep(Path(folder) / f"tank_{index}.txt")
        admittance = half_circuit_admittance(1.0, vectors["v(outp)"], vectors["v(outn)"])
        centre = resonance(frequency, admittance, near=CARRIER)
        transconductance = 0.5 * (measured(text, f"gm_{index}_p") + measured(text, f"gm_{index}_n"))
        figures[f"startup_margin_{index}"] = startup_ratio(value_at(frequency, admittance, centre), transconductance)
        figures[f"tank_q_{index}"] = phase_slope_q(frequency, admittance + transconductance, near=centre)
        figures[f"resonance_ghz_{index}"] = centre / 1e9
        figures[f"pair_gm_ms_{index}"] = transconductance * 1e3
    return figures


def margin_bounds(sets, margins, ends=END_SETS, tolerance=BOUND_TOLERANCE):
    """(index, margin) of the least and of the largest start-up margin over every code set, after checking that
    each inner set's margin lies between the margins of its own band at both ends of the other groups, so that
    the ends bound every code."""
    ends_of = {}
    for index in range(ends):
        ends_of.setdefault(sets[index]["band"], []).append(margins[index])
    for index in sorted(set(sets) - set(range(ends))):
        band = sets[index]["band"]
        if band not in ends_of:
            raise MeasureError(f"inner code set {index} lies on band {band}, which has no end sets")
        low, high = min(ends_of[band]), max(ends_of[band])
        if not low * (1 - tolerance) <= margins[index] <= high * (1 + tolerance):
            raise MeasureError(f"the start-up margin {margins[index]:.3f} of code set {index} ({sets[index]}) lies "
                               f"outside its band's ends, {low:.3f} to {high:.3f}")
    lowest, highest = least(margins), least({index: -value for index, value in margins.items()})
    return lowest, (highest[0], -highest[1])


def check_end_sets(sets, sizes=BANKS):
    """The first sets must be every band at both ends of the other groups, the codes that bound the margin."""
    bands = 2 ** sizes["band"]
    low = {"fine": 0, "prop": 0, "track": 0}
    high = {bank: sizes[bank] for bank in ("fine", "prop", "track")}
    expected = [dict(band=band, **ends) for band in range(bands) for ends in (low, high)]
    if [sets.get(index) for index in range(2 * bands)] != expected:
        raise MeasureError("the deck's first code sets are not every band at both ends of the other groups")


def branch_q(admittance):
    """Q of a capacitive branch, B / G; a branch that is not capacitive or not lossy is an error."""
    admittance = complex(admittance)
    if not np.isfinite(admittance):
        raise MeasureError("the admittance is not a number")
    if admittance.imag <= 0:
        raise MeasureError(f"the branch is not capacitive ({admittance.imag:.3e} S)")
    if admittance.real <= 0:
        raise MeasureError(f"the branch has a conductance of {admittance.real:.3e} S, not a loss")
    return admittance.imag / admittance.real


def varactor_figures(text):
    """Branch Q in each state and step Q of each unit from a finished deck. The repeated step state must read back
    unchanged."""
    def admittance(prefix, name):
        return complex(measured(text, f"g{prefix}_{name}"), measured(text, f"b{prefix}_{name}"))

    figures, branches, steps = {}, {}, {}
    for name in BRANCHES:
        for state, level in (("low", 0), ("high", 1)):
            branches[f"{name}_{state}"] = branch_q(admittance("branch", f"{name}_{level}"))
            figures[f"varactor_q_{name}_{state}"] = branches[f"{name}_{state}"]

    noise = abs(admittance("", "null") - admittance("", f"{STEP_STATES[0]}_before"))
    for name in STEP_STATES:
        before, after = admittance("", f"{name}_before"), admittance("", f"{name}_after")
        if noise > 0.01 * abs((after - before).imag) / 40:
            raise MeasureError(f"the repeated state moved by {noise:.3e} S, too much to resolve the {name} step")
        steps[name] = step_q(before, after)
        figures[f"varactor_step_q_{name}"] = steps[name]
        figures[f"varactor_step_af_{name}"] = abs((after - before).imag) / (2 * math.pi * CARRIER) * 1e18
    figures["varactor_q"] = least(branches)[1]
    figures["varactor_step_q"] = least(steps)[1]
    return figures


# bench

def tank_figures(corner, folder):
    """Start-up margin, loaded tank Q and varactor Q at the corner, in one run of the deck.

    The operating point is the oscillator's own DC point, the tank at vdd through the coil, with vbn and vvar from
    the bias cell. The oscillation frequency is the parallel resonance of the half-circuit admittance at that
    point. g_m is the small-signal transconductance of the pair's fingers on one side, the mean of both sides. The
    loaded tank is the half-circuit admittance with g_m added back: coil, banks, loads, the pair's capacitance and
    its output conductance. Start-up margin is g_m over that tank's conductance, at every band with the fine,
    proportional and tracking groups at both ends; inner codes on three bands check that those ends bound the
    margin.

    Every unit of a bank shares the bank's coupling capacitors, bias resistors and bank node, so a unit's Q in a
    state is the Q, B / G, of its whole branch with every unit in that state. The branch is every element that the
    bank's units reach inside the oscillator before its ports, taken out and driven differentially with its tank
    ends at vdd and its bias from vvar. The proportional units sit on the fine bank's node, so they are measured
    with that branch. The step Q of each unit, |dB| / |dG| of the admittance change that one code bit makes at the
    tank nodes in place, is also given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("tank_*.txt"):
        stale.unlink()
    (folder / "corner.spice").write_text(corner_file(corner))
    (folder / "parts.spice").write_text(parts_file(corner.netlist))
    text = run_many({"tank": (folder, DECK.read_text())})["tank"]
    sets = code_sets(text)
    check_end_sets(sets)
    if len(sets) <= END_SETS:
        raise MeasureError(f"the deck ran {len(sets)} code sets, no more than its {END_SETS} end sets")
    figures = core_figures(folder, text)
    margins = {index: figures[f"startup_margin_{index}"] for index in sets}
    (lowest, figures["startup_margin"]), (highest, figures["startup_margin_max"]) = margin_bounds(sets, margins)
    figures["tank_q"] = least({index: figures[f"tank_q_{index}"] for index in sets})[1]
    figures.update(varactor_figures(text))
    return {"figures": figures, "sets": sets, "least_set": sets[lowest], "largest_set": sets[highest],
            "cpu_seconds": measured(text, "Total analysis time (seconds)")}
