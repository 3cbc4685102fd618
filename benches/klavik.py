#!/usr/bin/env python3
"""Klavik's bench driver. signoff runs it once a corner as bench blocks, loop or sampler; by hand, give --corner."""

import argparse
import concurrent.futures
import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider_bench, loop_bench, osc_bench, sampler_bench, simulate, tank_bench  # noqa: E402

# The logic's supply power is not simulated. Until the flow reports it, the loop adds twice the plan's
# 2.0 mW budget for the reference-rate logic, so the power row errs on the safe side.
LOGIC_POWER_MW = 4.0


def say(text):
    print(f"log: {text}", flush=True)


def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise simulate.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}", flush=True)


def parallel(tasks):
    """Run {name: callable} at once, each starting its own single-threaded ngspice runs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}


def blocks(corner):
    folder = corner.folder
    results = parallel({
        "tuning": lambda: osc_bench.tuning_curves(corner, folder / "tuning", loads="cells"),
        "divider": lambda: divider_bench.max_input_ghz(corner, folder / "divider"),
        "tank": lambda: tank_bench.tank_and_startup(corner, folder / "tank", loads="cells"),
        "varactor": lambda: tank_bench.varactor_q(corner, folder / "varactor", loads="cells"),
        "standby": lambda: divider_bench.bias_off_ua(corner, folder / "standby"),
    })
    tuning = results["tuning"]
    figures = dict(tuning["figures"])
    figures["div_max_ghz"] = results["divider"]
    figures["div_margin_pct"] = 100 * (results["divider"] / figures["osc_fmax_ghz"] - 1)
    figures["startup_margin"] = results["tank"]["startup_margin"]
    figures["startup_margin_max"] = results["tank"]["startup_margin_max"]
    figures["tank_q"] = results["tank"]["tank_q"]
    figures["varactor_q"] = results["varactor"]["varactor_q"]
    say(f"tuning runs x steps: {tuning['runs']}, cpu seconds {tuning['cpu_seconds']}")
    say(f"largest stress on {tuning['stress_device']}")
    (folder / "tuning.json").write_text(json.dumps({"corner": corner.name, "table": tuning["table"]}))
    show(figures)


def loop(corner):
    folder = corner.folder
    sweep = osc_bench.sweep_for_lock(corner, folder / "sweep", loads="cells")
    presets = loop_bench.Presets(band=sweep["band"], fine=sweep["fine"], track=sweep["track"])
    say(f"presets from the code sweep: band {presets.band}, fine {presets.fine}, track {presets.track}, "
        f"fine step {sweep['fine_step_hz'] / 1e6:.3f} MHz, tracking step {sweep['track_step_hz'] / 1e6:.3f} MHz")
    figures = loop_bench.run_transistor_loop(corner, presets, folder / "loop")
    say(f"power includes {LOGIC_POWER_MW} mW for the logic, a pessimistic estimate until the flow reports it")
    figures["power_mw"] += LOGIC_POWER_MW
    show(figures)


def sampler(corner):
    figures = sampler_bench.phase_error(corner, corner.folder / "sampler")
    show(figures)


BENCHES = {"blocks": blocks, "loop": loop, "sampler": sampler}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold, with the kit's models, outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = Path(arguments.folder or simulate.ROOT / "build/bench" / arguments.bench / arguments.corner)
        corner = simulate.hand_corner(arguments.corner, folder)
    else:
        corner = simulate.corner_from_environment(arguments.folder)
    start = time.time()
    BENCHES[arguments.bench](corner)
    say(f"{arguments.bench} at {corner.name} took {time.time() - start:.0f} s of wall time")


if __name__ == "__main__":
    main()
