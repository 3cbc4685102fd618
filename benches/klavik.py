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
        "sampler": lambda: sampler_bench.phase_error(corner, folder / "sampler"),
    })
    tuning = results["tuning"]
    figures = dict(tuning["figures"])
    figures["div_max_ghz"] = results["divider"]
    figures["div_margin_pct"] = 100 * (results["divider"] / figures["osc_fmax_ghz"] - 1)
    figures["startup_margin"] = results["tank"]["startup_margin"]
    figures["startup_margin_max"] = results["tank"]["startup_margin_max"]
    figures["tank_q"] = results["tank"]["tank_q"]
    figures["varactor_q"] = results["varactor"]["varactor_q"]
    figures["nominal_ref_skew_ps"] = results["sampler"]["ref_skew_ps"]
    figures["nominal_sampler_offset_ps"] = results["sampler"]["offset_ps"]
    say(f"tuning runs x steps: {tuning['runs']}, cpu seconds {tuning['cpu_seconds']}")
    say(f"largest stress on {tuning['stress_device']}")
    (folder / "tuning.json").write_text(json.dumps({"corner": corner.name, "table": tuning["table"]}))
    show(figures)


def loop(corner):
    folder = corner.folder
    sweep = osc_bench.sweep_for_lock(corner, folder / "sweep", loads="cells")
    say(f"code sweep: band {sweep['band']}, track {sweep['track']}, locking fine code {sweep['lock_fine']:.2f}, "
        f"fine step {sweep['fine_step_hz'] / 1e6:.3f} MHz, tracking step {sweep['track_step_hz'] / 1e6:.3f} MHz, "
        f"{sweep['fine_equivalent']:.2f} fine units a tracking unit")
    result = loop_bench.run_transistor_loop(corner, sweep, folder / "loop")
    first, presets = result["sweep_presets"], result["presets"]
    say(f"analog top at the sweep's presets (band {first.band}, fine {first.fine}, track {first.track}): "
        f"{result['sweep_frequency_hz'] / 1e9:.5f} GHz")
    say(f"presets: band {presets.band}, fine {presets.fine}, track {presets.track}; "
        f"{len(result['reference_edges'])} reference cycles; {result['cpu_seconds']:.0f} s of ngspice CPU")
    say("phase error each cycle (ps): " + " ".join(f"{value * 1e12:.1f}" for value in result["phase_errors"]))
    say(f"power includes {LOGIC_POWER_MW} mW for the logic, a pessimistic estimate until the flow reports it")
    events = {key: result.get(key) for key in ("run_edge", "gear_shift_edge", "handoff_edge")}
    (folder / "trace.json").write_text(json.dumps({
        "corner": corner.name, "reference_s": list(result["reference_edges"]),
        "phase_error_s": list(result["phase_errors"]), **events}))
    for event, reason in result["missing"].items():
        say(f"no {event} figure: {reason}")
    figures = {name: result[name] for name in ("initial_phase_error_ps", "duty_pct", "out_swing_mv", "analog_power_mw")}
    # A loop whose decision never changed sign never locked, and the spread of a stalled phase is no lock spread.
    if "gear_shift_edge" in result:
        figures |= {name: result[name] for name in ("lock_spread_ps", "lock_mean_ps")}
    else:
        say("the loop never reached tracking gear, so no lock spread is given: "
            f"the last 20 cycles spread {result['lock_spread_ps']:.2f} ps around a mean of {result['lock_mean_ps']:.1f} ps")
    figures["power_mw"] = result["analog_power_mw"] + LOGIC_POWER_MW
    # events counted in reference edges from the first edge that reads run
    if "bank_move_edge" in result:
        figures["bank_move_latency_edges"] = result["bank_move_edge"] - (result["run_edge"] - 1)
    for name in ("gear_shift_edge", "handoff_edge"):
        if name in result:
            figures[name] = result[name] - result["run_edge"]
    if "handoff_excursion_ps" in result:
        figures["handoff_excursion_ps"] = result["handoff_excursion_ps"]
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
