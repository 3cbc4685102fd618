#!/usr/bin/env python3
"""The whole analog top on transistors closed through the logic, from a 60 ps phase error to a settled lock."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_bench, measure, simulate  # noqa: E402
from benches.printing import say  # noqa: E402

CYCLES = 160
START_ERROR = 60e-12


def full_settling(corner, cycles=CYCLES):
    folder = Path(corner.folder)
    started = time.time()
    sweep = loop_bench.code_sweep(corner, folder / "sweep")
    start = loop_bench.verified_start(corner, folder / "start", sweep)
    fit, presets, preset_hz = sweep["fit"], start["presets"], start["preset_hz"]

    held = loop_bench.HOLD_CYCLES
    comparison = loop_bench.TOP_COMPARISON + held
    edges = comparison + cycles + 1
    script = loop_bench.top_script(presets, fit, loop_bench.GEAR_AUTOMATIC, held)
    table = loop_bench.top_run(corner, folder / "run", start, START_ERROR, script, held, edges)

    reference, feedback = table["reference"], table["feedback"]
    errors = measure.phase_errors(reference[loop_bench.TOP_COMPARISON:], feedback, loop_bench.REFERENCE_PERIOD)
    release_index = held
    crossings = loop_bench.tank_crossings(table)
    before = measure.window_frequencies(crossings, reference[comparison - held:comparison + 1])
    drift = measure.drift(before)
    judged = reference[loop_bench.TOP_COMPARISON:]
    late = loop_bench.decisions(table, judged, corner.vdd)
    gear = np.array([loop_bench.level(table, "v(gear)", moment + 1e-9) > corner.vdd / 2 for moment in judged])
    tracking_from = int(np.argmax(gear)) if gear.any() else None
    threshold = 0.0
    if tracking_from is not None and judged.size - tracking_from > 20:
        threshold, _ = measure.decision_threshold(errors[tracking_from:-1], late[tracking_from:-1],
                                                  loop_bench.THRESHOLD_LIMIT)
    cycles_per_period = measure.cycles_between(crossings, feedback[feedback > judged[0] - 5e-9])
    cpu, wall = loop_bench.run_seconds(folder / "run")

    fitted = {"corner": corner.name, "band": presets.band, "fine": presets.fine, "track": presets.track,
              "frequency_hz": preset_hz, "sampler_offset_s": threshold,
              **{name: fit[name] for name in ("band_step_hz", "fine_step_hz", "prop_step_hz", "track_step_hz")}}
    settle = {"errors": errors, "release_index": release_index}
    model_err = loop_bench.model_comparison(fitted, settle)

    result = {
        "corner": corner.name, "presets": [presets.band, presets.fine, presets.track], "preset_hz": preset_hz,
        "drift_hz": drift, "start_error_ps": float(errors[release_index]) * 1e12,
        "lock_spread_ps": measure.spread(errors, 20) * 1e12, "lock_mean_ps": float(np.mean(errors[-20:])) * 1e12,
        "tracking_from_edge": None if tracking_from is None else tracking_from - release_index,
        "threshold_ps": threshold * 1e12, "count_errors": int(np.count_nonzero(cycles_per_period != 32)),
        "model_err_pct": model_err, "cpu_s": cpu, "wall_s": wall, "bench_wall_s": time.time() - started,
        "phase_error_ps": [float(value) * 1e12 for value in errors],
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    say(f"full transistor settling at {corner.name} ({folder / 'run'}): presets band {presets.band}, fine "
        f"{presets.fine}, track {presets.track} at {preset_hz / 1e9:.6f} GHz, drift over the {held} held cycles "
        f"{drift / 1e3:+.2f} kHz ({abs(drift) / fit['fine_step_hz']:.3f} fine step)")
    say(f"full transistor settling at {corner.name}: phase error each cycle from the first loop comparison (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in errors[release_index:]))
    say(f"full transistor settling at {corner.name}: lock spread {result['lock_spread_ps']:.2f} ps around "
        f"{result['lock_mean_ps']:.2f} ps over the last 20 cycles, tracking gear from edge "
        f"{result['tracking_from_edge']}, {result['count_errors']} count errors, "
        f"{cpu:.0f} s of ngspice CPU for {edges} reference cycles, {result['bench_wall_s']:.0f} s in all")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(simulate.HAND_CORNERS))
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the release")
    parser.add_argument("--folder", default=str(simulate.ROOT / "build/loop_full"))
    parser.add_argument("--oscillator", default=None, help="netlist of osc in place of its schematic, such as "
                        "build/extracted/osc_fingers.spice")
    arguments = parser.parse_args()
    failed = False
    # one corner after another, so no more than two simulations run at once
    for name in arguments.corners:
        corner = simulate.hand_corner(name, Path(arguments.folder).resolve() / name, oscillator=arguments.oscillator)
        try:
            full_settling(corner, arguments.cycles)
        except Exception as error:  # noqa: BLE001 - every corner reports, then the run fails
            say(f"full transistor settling at {corner.name} failed: {type(error).__name__}: {error}")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
