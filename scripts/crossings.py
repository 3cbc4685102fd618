#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, with the extracted osc in place of
its schematic and the other cells as schematics. The crossings run side by side, and within one crossing one run
after another, each run holding one core slot (benches/cores.py, KLAVIK_CORES caps the slots). Prints one line of
figures a crossing and writes build/crossings/results.json."""

import argparse
import concurrent.futures
import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ["KLAVIK_JOBS"] = "1"

from benches import cores, divider_bench, osc_bench, osc_range, sampler_bench, simulate, tank_bench  # noqa: E402

EXTRACTED = simulate.ROOT / "build/extracted/osc_fingers.spice"

# name: process, supply, temperature, res, cap
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40, "typical", "typical"),
    "fast_hot_low_supply": ("ff", 1.71, 105, "typical", "typical"),
    "slow_hot_passives_low": ("ss", 1.71, 105, "low", "low"),
    "slow_hot_passives_low_high_supply": ("ss", 1.89, 105, "low", "low"),
    "fast_cold_passives_high_low_supply": ("ff", 1.71, -40, "high", "high"),
    "fast_cold_passives_high": ("ff", 1.89, -40, "high", "high"),
}


def attempt(found, name, work):
    try:
        found[name] = work()
    except Exception as error:  # every failure is recorded and printed, never skipped
        found[name] = {"error": f"{type(error).__name__}: {error}"}


def band_sweeps(corner, folder):
    """Range, overlap, swing and device stress from the two band sweeps of bench osc at the corner's own
    temperature."""
    schedule = osc_bench.tuning_schedule(corner.temp)
    runs = {name: osc_bench.Run(folder / name, schedule[name][1]) for name in osc_range.SWEEPS}
    results = osc_bench.run_steps(runs, corner)
    levels, swings = {}, []
    for name, run in runs.items():
        table, _, _ = results[name]
        frequencies = osc_bench.step_frequencies(table, run.steps)
        levels[name] = {step.band: value for step, value in zip(run.steps, frequencies)}
        swings += [(value, step.band) for step, value in zip(run.steps, osc_bench.step_swings(table, run.steps))]
    figures, worst = osc_range.coverage(levels["bands_low"], levels["bands_high"])
    stress, device = max(osc_bench.stress_of(results[name][1]) for name in runs)
    (largest, band), (smallest, _) = max(swings), min(swings)
    return {**figures, "least_overlap_band": worst, "stress_v": stress, "stress_device": device,
            "swing_mv": 1e3 * largest, "swing_band": band, "swing_mv_min": 1e3 * smallest,
            "cpu_seconds": sum(osc_bench.cpu_seconds(results[name][1]) for name in runs)}


def divider(corner, folder):
    return {"max_input_ghz": divider_bench.max_input_ghz(corner, folder / "divider"),
            "latency_ps": divider_bench.latency_ps(corner, folder / "latency")}


def sampler(corner, folder):
    figures = sampler_bench.phase_error(corner, folder / "sampler")
    return {key: figures[key] for key in ("phase_error_ps", "threshold_ps", "ref_skew_ps")}


def crossing(name, folder, oscillator):
    found = {}
    attempt(found, "corner", lambda: simulate.hand_corner(name, folder, *CROSSINGS[name], oscillator=oscillator))
    corner = found.pop("corner")
    if isinstance(corner, dict):
        return {"corner": corner}
    attempt(found, "osc", lambda: band_sweeps(corner, folder / "bands"))
    attempt(found, "tank", lambda: {key: value for key, value in
                                    tank_bench.tank_figures(corner, folder / "tank")["figures"].items()
                                    if key in ("startup_margin", "startup_margin_max", "varactor_q", "tank_q")})
    attempt(found, "bias", lambda: {"settling_ns": divider_bench.bias_settling_ns(corner, folder / "bias_on"),
                                    "off_ua": divider_bench.bias_off_ua(corner, folder / "bias_off")})
    attempt(found, "divider", lambda: divider(corner, folder))
    if "error" not in found["divider"] and "error" not in found["osc"]:
        found["divider"]["margin_pct"] = 100 * (found["divider"]["max_input_ghz"] / found["osc"]["range_high_ghz"] - 1)
    attempt(found, "sampler", lambda: sampler(corner, folder))
    attempt(found, "outbuf", lambda: sampler_bench.outbuf_check(corner, folder / "outbuf"))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(simulate.ROOT / "build/crossings"))
    parser.add_argument("--oscillator", default=str(EXTRACTED), help="netlist of osc in place of its schematic")
    parser.add_argument("names", nargs="*", default=list(CROSSINGS))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    oscillator = Path(arguments.oscillator).resolve()
    unknown = [name for name in arguments.names if name not in CROSSINGS]
    if unknown:
        parser.error(f"no crossing {', '.join(unknown)}")
    if not oscillator.is_file():
        print(f"no oscillator netlist {oscillator}; `make extracted` writes the extracted one")
        sys.exit(1)
    print(f"osc from {oscillator}, every other cell from its schematic in cells/; "
          f"{len(arguments.names)} crossings side by side on at most {cores.count()} core slots", flush=True)

    def timed(name):
        started = time.time()
        found = crossing(name, folder / name, oscillator)
        found["wall_seconds"] = time.time() - started
        return found

    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(arguments.names)) as pool:
        futures = {name: pool.submit(timed, name) for name in arguments.names}
        results = {name: future.result() for name, future in futures.items()}
    for name, found in results.items():
        print(name, json.dumps(found), flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"all crossings: {time.time() - started:.0f} s of wall time, "
          f"{used.ru_utime + used.ru_stime:.0f} s of CPU in the ngspice runs")
    (folder / "results.json").write_text(json.dumps({"oscillator": str(oscillator), "crossings": results}, indent=1))
    failed = [f"{name}.{block}" for name, found in results.items() for block, value in found.items()
              if isinstance(value, dict) and "error" in value]
    if failed:
        print("benches that did not run through: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
