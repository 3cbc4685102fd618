#!/usr/bin/env python3
"""Input-referred timing noise of the sampler for the phase-domain model: the buffers' edge noise and the
StrongARM's own noise, from .noise with every moving node held at the instant of each edge. An estimate from
simulated device noise."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, noise_bench, sampler_bench, simulate  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.simulate import SimulationError  # noqa: E402

PERIOD = 10e-9
START = 2e-9
CYCLES = 3
STEP = 1e-12
EDGE = 50e-12
# the strongarm integrates over about the time its outputs take to part; its noise is taken over 1/(2 t)
NOISE_FREQUENCY = 1e9
WINDOW = 300e-12

BUFFER_EDGES = (("reference", "xsampler.xbufref.mid", False), ("reference", "xsampler.clk", True),
                ("feedback", "xsampler.xbuffb.mid", False), ("feedback", "xsampler.inp", True),
                ("feedback complement", "xsampler.xbuffbb.mid", True), ("feedback complement", "xsampler.inn", False))


def sources(vdd, edges, delay=0.0):
    """ref rising on edges, fb rising and fbb falling delay later, each with 50 ps edges and 50% duty."""
    lines = []
    for name, shift, high_first in (("ref", 0.0, False), ("fb", delay, False), ("fbb", delay, True)):
        points = sampler_bench._clock_points(np.asarray(edges) + shift, vdd, high_first=high_first)
        lines.append(f"v{name} {name}source 0 pwl({points})")
    return "\n".join(lines) + "\n"


def inside_nodes(corner):
    netlist = [corner.netlist]
    return (noise_bench.internal_nodes(netlist, "sampler", "xsampler")
            + noise_bench.internal_nodes(netlist, "retime", "xretimeq")
            + noise_bench.internal_nodes(netlist, "retime", "xretimeqb"))


def edge_run(corner, folder):
    folder = Path(folder)
    noise_bench.write_corner(folder, corner)
    edges = START + PERIOD * np.arange(CYCLES)
    stop = edges[-1] + PERIOD / 2
    (folder / "sources.spice").write_text(sources(corner.vdd, edges))
    inside = inside_nodes(corner)
    (folder / "run.spice").write_text(noise_bench.control({"step": f"{STEP:.3e}", "stop": f"{stop:.6e}",
                                                           "saved": [f"v({node})" for node in inside]}))
    text, cpu = noise_bench.run_deck(folder, "noise_sampler_run.sp")
    if simulate.measured(text, "stop_time") < stop * (1 - 1e-6):
        raise SimulationError(f"{folder}: the transient stopped early")
    return measure.read_table(folder / "nodes.txt"), edges[-1], inside, cpu


def near(table, node, rising, edge, vdd):
    """The crossing of node through vdd/2 in the given sense within WINDOW of the edge, with its slope."""
    moment, slope = noise_bench.crossing(table["time"], table[f"v({node})"], vdd / 2, rising, edge + WINDOW)
    if moment < edge - WINDOW:
        raise MeasureError(f"{node} does not cross within {WINDOW:g} s of the edge at {edge:.4e} s")
    return moment, slope


def source_levels(table, moments):
    return {name: [float(np.interp(moment, table["time"], table[f"v({name})"])) for moment in moments]
            for name in ("ref", "fb", "fbb")}


def buffer_noise(corner, folder, table, edge, inside):
    """Rms timing noise of the reference path and of the differential feedback crossing."""
    moments, slopes = [], []
    for _, node, rising in BUFFER_EDGES:
        moment, slope = near(table, node, rising, edge, corner.vdd)
        moments.append(moment)
        slopes.append(slope)
    forced = list(inside) + ["ref", "fb", "fbb", "q", "qb"]
    folder = Path(folder)
    levels = source_levels(table, moments)
    voltages, cpu = noise_bench.edge_noise(corner, folder, "noise_sampler.sp", table, forced,
                                           [node for _, node, _ in BUFFER_EDGES], moments,
                                           parameters={f"v{name}": values for name, values in levels.items()})
    paths = {}
    for (path, _, _), voltage, slope in zip(BUFFER_EDGES, voltages, slopes):
        paths[path] = paths.get(path, 0.0) + (voltage / slope) ** 2
    reference = math.sqrt(paths["reference"])
    feedback = math.sqrt(paths["feedback"] + paths["feedback complement"]) / 2
    return reference, feedback, cpu


def strongarm_noise(corner, folder, table, edge, inside):
    """Input-referred noise of the strongarm over its integration, as timing noise on the input crossing."""
    vdd = corner.vdd
    clock, _ = near(table, "xsampler.clk", True, edge, vdd)
    # the input pair is held where the clock has turned the tail fully on
    moments = measure.crossings(table["time"], table["v(xsampler.clk)"], 0.9 * vdd, rising=True)
    held = float(moments[moments > clock][0])
    difference = table["v(xsampler.inp)"] - table["v(xsampler.inn)"]
    crossings = measure.crossings(table["time"], difference, 0.0, rising=True)
    crossings = crossings[np.abs(crossings - edge) < WINDOW]
    if crossings.size != 1:
        raise MeasureError(f"{crossings.size} crossings of the replica outputs near the edge")
    index = int(np.searchsorted(table["time"], crossings[0]))
    slope = (difference[index] - difference[index - 1]) / (table["time"][index] - table["time"][index - 1])
    level = float(np.interp(crossings[0], table["time"], table["v(xsampler.inp)"]))

    parted = np.abs(table["v(xsampler.outa)"] - table["v(xsampler.outb)"]) > vdd / 2
    after = np.flatnonzero(parted & (table["time"] > clock))
    if after.size == 0:
        raise MeasureError("the strongarm's outputs never part after the clock edge")
    integration = float(table["time"][after[0]] - clock)

    folder = Path(folder)
    noise_bench.write_corner(folder, corner)
    forced = [node for node in inside if node not in ("xsampler.inp", "xsampler.inn")] + ["ref", "fb", "fbb", "q",
                                                                                           "qb"]
    targets = {node: [float(np.interp(held, table["time"], table[f"v({node})"]))] for node in forced}
    levels = source_levels(table, [held])
    (folder / "forces.spice").write_text(noise_bench.forcing_sources(targets) + "".join(
        f".param v{name}={values[0]:.6g}\n" for name, values in levels.items()) + f".param vinp={level:.6g} "
        f"vinn={level:.6g}\n")
    (folder / "run.spice").write_text(noise_bench.control({"frequency": f"{NOISE_FREQUENCY:g}"}))
    text, cpu = noise_bench.run_deck(folder, "noise_strongarm.sp")
    found = re.findall(r"(?m)^input density = ([-+0-9.eE]+)", text)
    if len(found) != 1 or not float(found[0]) > 0:
        raise MeasureError(f"{folder}: no input-referred density")
    voltage = float(found[0]) * math.sqrt(1 / (2 * integration))
    return voltage / abs(slope), {"integration_s": integration, "input_v_per_rt_hz": float(found[0]),
                                  "input_slope_v_per_s": abs(float(slope))}, cpu


def timing_noise(corner, folder):
    """The sampler's timing noise estimate for the model, without its offset."""
    folder = Path(folder)
    table, edge, inside, run_cpu = edge_run(corner, folder / "edges")
    reference, feedback, buffer_cpu = buffer_noise(corner, folder / "buffers", table, edge, inside)
    strongarm, details, strongarm_cpu = strongarm_noise(corner, folder / "strongarm", table, edge, inside)
    return {"noise_s": math.sqrt(reference ** 2 + feedback ** 2 + strongarm ** 2),
            "parts_s": {"reference buffer": reference, "feedback buffers": feedback, "strongarm": strongarm},
            "strongarm": details, "cpu_seconds": {"edges": run_cpu, "buffers": buffer_cpu, "strongarm": strongarm_cpu}}


def measure_sampler(corner, folder, offset_s=None):
    """measurements["sampler"] of the model: the offset (from the sampler bench, run here unless given) and the
    timing noise estimate."""
    folder = Path(folder)
    noise = timing_noise(corner, folder)
    if offset_s is None:
        offset_s = sampler_bench.phase_error(corner, folder / "offset")["threshold_ps"] * 1e-12
    return {"offset_s": offset_s, **noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss_hot or ff_cold, with the kit's models")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or simulate.ROOT / "build/model/sampler" / arguments.corner)
    corner = simulate.hand_corner(arguments.corner, folder)
    found = measure_sampler(corner, folder)
    (folder / "sampler.json").write_text(json.dumps(found, indent=1))
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
