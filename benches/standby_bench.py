"""Standby current of the whole analog top at the sequencer's standby levels, with the codes of a lock held and the
reference still clocking the detector."""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, noise_bench, osc_bench, simulate  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.printing import say, show  # noqa: E402
from benches.simulate import ROOT, SimulationError  # noqa: E402
from benches.tank_bench import netlist_statements  # noqa: E402

DECK = "standby_top.sp"
TOP_FILES = ("top/coil.spice", "top/divider.spice", "top/analog.spice")
TOP_CELL = "klavik_analog"
SUPPLY = "vdd"
INSTANCE = "xtop"

# sequencer outputs in STANDBY (rtl/sequencer.sv); div_preset keeps the preset search's choice, here 8
CONTROLS = {"bias_en": 0, "bias_bypass": 0, "osc_en": 0, "buf_en": 0, "div_rst_n": 0}
DIVIDER_PRESET = 8
# mid codes stand for those of a lock; prop rests at one unit while the loop does not run
CODES = {"band": 16, "fine": 32, "prop": 1, "track": 16}
SOURCE_OHMS = 1e3

# The logic stays clocked in standby, so the reference keeps clocking the sampler and retime. The run starts from
# the operating point with the reference low, which may leave the sampler's SR latch at mid-rail (it does at ss_hot
# and ff_cold), so the mean is taken over the periods after the first. The static current is the mean over the last
# 2 ns of the run, with the reference low, because trap rings on the detector's capacitances from step to step and
# a single point is off by tens of uA.
REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
FIRST_RISE = 5e-9
PERIODS = 4
AVERAGE_FROM = FIRST_RISE + REFERENCE_PERIOD
STOP = FIRST_RISE + PERIODS * REFERENCE_PERIOD
STATIC_SPAN = 2e-9
# 50 ps steps gave the mean within 0.01 uA of 10 ps steps at tt
STEP = 50e-12

BLOCKS = {"bias": ("xbias",), "osc": ("xosc", "xcoil"), "divider": ("xdivider",), "detector": ("xdetector",),
          "outbuf": ("xoutbuf",)}
# the split top must give the same mean as the top itself
AGREEMENT_UA = 0.05
LISTED_UA = 0.05
KIT_RESISTOR = "sky130_fd_pr__res_"
# the kit's res_high_po cells hold one body resistor, x0.rbody, in series with the head
PROBED_RESISTOR = "sky130_fd_pr__res_high_po_"


@dataclasses.dataclass(frozen=True)
class Probe:
    """A resistor with one end on the supply: its current vector, the far net and the sign that makes the current
    leaving the supply positive."""
    path: str
    far: str
    vector: str
    sign: float


# netlist parsing

def _cells(paths):
    """{name: (ports, statements)} of every subcircuit in the netlists, each statement split into words with the
    parameters dropped."""
    cells, current = {}, None
    for path in paths:
        for line in netlist_statements(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1] if words[1] not in cells else None
                if current:
                    cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current and not words[0].startswith("."):
                cells[current][1].append([word for word in words if "=" not in word and not word.startswith("{")])
    return cells


def supply_resistors(paths, cell, instance, supply=SUPPLY):
    """Every resistor under instance of cell with one end on the cell's supply port, through the project's
    subcircuits. Kit resistors other than res_high_po have no probe here and raise."""
    cells = _cells(paths)
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlists")
    if supply not in cells[cell][0]:
        raise MeasureError(f"{cell} has no port {supply}")
    found = []

    def walk(name, prefix, nets):
        _, statements = cells[name]
        for words in statements:
            element = words[0]
            here = [nets.get(node, f"{prefix}.{node}") for node in words[1:]]
            path = f"{prefix}.{element}"
            if element[0] == "x":
                child = words[-1]
                if child in cells:
                    walk(child, path, dict(zip(cells[child][0], here[:-1])))
                    continue
                if not child.startswith(KIT_RESISTOR) or supply not in here[:2]:
                    continue
                if not child.startswith(PROBED_RESISTOR):
                    raise MeasureError(f"{path} ({child}) is on {supply}, and this bench has no probe for it")
                vector = f"@r.{path}.x0.rbody[i]"
            elif element[0] == "r" and supply in here[:2]:
                vector = f"@r.{path}[i]"
            else:
                continue
            ends = here[:2]
            if ends[0] == ends[1]:
                continue
            far = ends[1] if ends[0] == supply else ends[0]
            found.append(Probe(path, far, vector, 1.0 if ends[0] == supply else -1.0))

    walk(cell, instance, {supply: supply})
    return found


def split_supply(path, cell, supply=SUPPLY):
    """A copy of cell, named cell_split, in which each instance takes the supply through a zero-volt source of its
    own (v<instance>_<supply>). Any other element on the supply raises, since its current would go unmeasured."""
    statements, inside, lines, instances = netlist_statements(path), False, [], []
    for line in statements:
        words = line.split()
        if words[0] == ".subckt" and words[1] == cell:
            inside = True
            lines.append(" ".join([words[0], f"{cell}_split"] + words[2:]))
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            lines.append(".ends")
            break
        if supply in words[1:]:
            if words[0][0] != "x":
                raise MeasureError(f"{words[0]} in {cell} is on {supply} outside any instance")
            own = f"{supply}_{words[0]}"
            words = [words[0]] + [own if word == supply else word for word in words[1:]]
            lines.append(f"v{words[0]}_{supply} {supply} {own} 0")
            instances.append(words[0])
        lines.append(" ".join(words))
    if not inside:
        raise MeasureError(f"no subcircuit {cell} in {path}")
    if lines[-1] != ".ends":
        raise MeasureError(f"{cell} in {path} has no .ends")
    return "\n".join(lines) + "\n", instances


def block_vector(instance, top=INSTANCE, supply=SUPPLY):
    return f"i(v.{top}.v{instance}_{supply})"


# run files

def drive(vdd):
    """The logic's standby levels on every port of the top, each through a standard cell's source resistance, from
    the logic's own supply, and the reference source."""
    levels = osc_bench.port_levels(CODES, vdd)
    levels |= {name: vdd * level for name, level in CONTROLS.items()}
    levels |= {f"div_preset{bit}": vdd * (DIVIDER_PRESET >> bit & 1) for bit in range(4)}
    lines = []
    for port, level in levels.items():
        lines += [f"v{port} {port}_drive 0 {level:g}", f"r{port} {port}_drive {port} {SOURCE_OHMS:g}"]
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    lines.append(f"vreference reference_source 0 pulse(0 {vdd:g} {FIRST_RISE:g} {REFERENCE_EDGE:g} "
                 f"{REFERENCE_EDGE:g} {high:g} {REFERENCE_PERIOD:g})")
    return "\n".join(lines) + "\n", levels


def top_instance(cell):
    """The top's instance with every port on the net of the same name."""
    ports = _cells([ROOT / "top/analog.spice"])[TOP_CELL][0]
    return f"{INSTANCE} {' '.join(ports)} {cell}\n"


def run_top(corner, folder, split):
    """One standby run of the top, or of its split copy. Returns the waveform table, the op's values, the CPU seconds,
    and the resistor probes of the top or the instances of the copy."""
    folder = Path(folder)
    noise_bench.write_corner(folder, corner)
    with open(folder / "corner.spice", "a") as corner_file:
        corner_file.write("".join(f".include {ROOT / path}\n" for path in TOP_FILES))
    if split:
        text, instances = split_supply(ROOT / "top/analog.spice", TOP_CELL)
        probes = [block_vector(instance) for instance in instances]
        (folder / "top.spice").write_text(text + top_instance(f"{TOP_CELL}_split"))
    else:
        resistors = supply_resistors([corner.netlist] + [ROOT / path for path in TOP_FILES], TOP_CELL, INSTANCE)
        probes = [probe.vector for probe in resistors]
        (folder / "top.spice").write_text(top_instance(TOP_CELL))
    (folder / "drive.spice").write_text(drive(corner.vdd)[0])
    (folder / "run.spice").write_text(noise_bench.control({"step": f"{STEP:.6g}", "stop": f"{STOP:.6g}",
                                                           "probes": probes}))
    log, cpu = noise_bench.run_deck(folder, DECK, minutes=10)
    if simulate.measured(log, "stop_time") < STOP * (1 - 1e-6):
        raise SimulationError(f"{folder}: the transient stopped early")
    point = {name: simulate.measured(log, name) for name in ["i(vsupply)"] + probes}
    table = measure.read_table(folder / "standby.txt")
    missing = [name for name in ["i(vsupply)"] + probes if name.lower() not in table]
    if missing:
        raise MeasureError(f"{folder}: no column {missing[0]} in standby.txt")
    return table, point, cpu, (instances if split else resistors)


def currents(table, point, name, sign=-1.0):
    """Mean over the periods after the first, static over the end of the run, and at the op, in uA."""
    values = sign * 1e6 * table[name.lower()]
    mean = measure.average(table["time"], values, AVERAGE_FROM, STOP)
    static = measure.average(table["time"], values, STOP - STATIC_SPAN, STOP)
    return {"mean": mean, "static": static, "op": sign * 1e6 * point[name]}


def standby_current(corner, folder):
    """standby_ua and its parts at one corner: the top itself, then its copy with a supply source a block."""
    folder = Path(folder)
    started = time.time()
    table, point, top_cpu, resistors = run_top(corner, folder / "top", split=False)
    split_table, split_point, split_cpu, instances = run_top(corner, folder / "blocks", split=True)
    wall = time.time() - started

    total = currents(table, point, "i(vsupply)")
    blocks = {}
    for block, members in BLOCKS.items():
        absent = [member for member in members if member not in instances]
        if absent:
            raise MeasureError(f"{absent[0]} of the block {block} takes no supply on {TOP_CELL}")
        parts = [currents(split_table, split_point, block_vector(member), 1.0) for member in members]
        blocks[block] = {kind: sum(part[kind] for part in parts) for kind in ("mean", "static", "op")}
    unassigned = set(instances) - {member for members in BLOCKS.values() for member in members}
    if unassigned:
        raise MeasureError(f"{sorted(unassigned)[0]} on {TOP_CELL} is in no block")
    summed = sum(block["mean"] for block in blocks.values())
    if abs(summed - total["mean"]) > AGREEMENT_UA:
        raise MeasureError(f"the blocks draw {summed:.3f} uA in all against {total['mean']:.3f} uA for the top")
    flows = [(probe, currents(table, point, probe.vector, probe.sign)) for probe in resistors]

    say(f"standby levels: {', '.join(f'{name} {level}' for name, level in CONTROLS.items())}, div_preset "
        f"{DIVIDER_PRESET} (the preset search's choice, held)")
    say(f"standby codes: band {CODES['band']}, fine {CODES['fine']} and track {CODES['track']} (mid codes for those "
        f"of a lock), prop {CODES['prop']} (its rest level while the loop does not run)")
    say(f"standby reference: toggles at {1e-6 / REFERENCE_PERIOD:.0f} MHz, since the logic stays clocked; "
        f"standby_ua is the mean over {PERIODS - 1} periods after the first, static with the reference low")
    say(f"standby top: {total['mean']:.2f} uA mean, {total['static']:.2f} uA static, {total['op']:.2f} uA at the op "
        "with the reference held low, before any edge has set the detector's latches")
    for block, value in blocks.items():
        own = [flow for probe, flow in flows if any(probe.path.startswith(f"{INSTANCE}.{member}.")
                                                    for member in BLOCKS[block])]
        resistive = sum(flow["static"] for flow in own)
        say(f"standby {block}: {value['mean']:.3f} uA mean, {value['static']:.3f} uA static, of which "
            f"{resistive:.3f} uA in resistors from {SUPPLY}")
    for probe, flow in flows:
        if abs(flow["static"]) >= LISTED_UA:
            say(f"standby resistor {probe.path} from {SUPPLY} to {probe.far}: {flow['static']:.3f} uA")
    say(f"standby runs: {top_cpu + split_cpu:.1f} s of CPU, {wall:.1f} s of wall time")
    return {"figures": {"standby_ua": abs(total["mean"])}, "total": total, "blocks": blocks,
            "resistors": {probe.path: flow for probe, flow in flows}, "cpu_seconds": top_cpu + split_cpu,
            "wall_seconds": wall}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(simulate.HAND_CORNERS))
    parser.add_argument("--oscillator", help="netlist of osc in place of its schematic, such as the extracted one")
    parser.add_argument("--folder", default=str(ROOT / "build/standby"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / arguments.corner
    corner = simulate.hand_corner(arguments.corner, folder, oscillator=arguments.oscillator)
    show(standby_current(corner, folder)["figures"])


if __name__ == "__main__":
    main()
