"""Bench blocks: each block through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at one corner."""

import concurrent.futures
import json

from benches import divider_bench, osc_bench, sampler_bench, tank_bench
from benches.printing import say, show


def parallel(tasks):
    """Run {name: callable} at once, each starting its own single-threaded ngspice runs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}


def run(corner):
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
