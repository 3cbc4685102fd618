"""Bench blocks: each block through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at one corner."""

import concurrent.futures
import contextlib
import json
import os
import resource
import time

import model.blocks
from benches import (cores, divider_bench, noise_bench, osc_bench, sampler_bench, sampler_noise, standby_bench,
                     tank_bench)
from benches.printing import say, show

# runs whose measurements the model waits for, longest first; the tank, the divider's range and the standby run feed
# only figures, so they may still run while the model does
MODEL_TASKS = ("start", "noise", "model_divider", "sampler", "tuning")
FIGURE_TASKS = ("tank", "divider", "standby")
MODEL_PROCESSES = 2


def launch(tasks, pool):
    """Submit {name: (rank, callable)} to the pool, each timed and run at its rank; returns {name: future}."""
    def timed(rank, task):
        start = time.time()
        with cores.ranked(rank):
            return task(), time.time() - start

    return {name: pool.submit(timed, rank, task) for name, (rank, task) in tasks.items()}


def plain(value):
    """A NumPy value as JSON takes it."""
    return value.tolist() if hasattr(value, "tolist") else float(value)


def workers(count):
    """Threads for count tasks: all at once, each starting its own single-threaded ngspice runs, or one after the
    other when $KLAVIK_JOBS caps the runs."""
    return 1 if "KLAVIK_JOBS" in os.environ else count


def oscillator_measurements(corner, tuning, start):
    """What the phase-domain model takes from the oscillator benches at this corner."""
    record = {**start["codes"], "time_s": start["time_s"], "frequency_hz": start["frequency_hz"],
              "bypass_open_s": start["bypass_open_s"]}
    return {"corner": corner.name, "vdd": corner.vdd, "tuning": tuning["tuning"], "start": record,
            "swing_v": start["swing_v"], "tail_ma": start["tail_ma"]}


def sampler_and_noise(corner, folder):
    """The sampler's static phase error, then its timing noise for the model, which takes the sampler's offset."""
    sampler = sampler_bench.phase_error(corner, folder / "sampler")
    noise = sampler_noise.timing_noise(corner, folder / "model_benches" / "sampler")
    return sampler, {"offset_s": sampler["threshold_ps"] * 1e-12, **noise}


def run(corner):
    folder = corner.folder
    model_folder = folder / "model_benches"
    # the start transient and the model benches' chains wait at the loop's rank, since with the model after them
    # they are as long as the loop's own chain; the many independent runs fill the cores that are left
    own = cores.current_rank()
    tasks = {
        "start": (cores.CHAIN, lambda: osc_bench.start_transient(corner, folder / "start")),
        "noise": (cores.CHAIN, lambda: noise_bench.measure_noise(corner, model_folder / "noise")),
        "model_divider": (cores.CHAIN, lambda: divider_bench.measure_divider(corner, model_folder / "divider")),
        "sampler": (cores.CHAIN, lambda: sampler_and_noise(corner, folder)),
        "tuning": (own, lambda: osc_bench.tuning(corner, folder / "tuning")),
        "tank": (own, lambda: tank_bench.tank_figures(corner, folder / "tank")),
        "divider": (own, lambda: divider_bench.max_input_ghz(corner, folder / "divider")),
        "standby": (cores.LOWEST, lambda: standby_bench.standby_current(corner, folder / "standby")),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(len(tasks))) as pool:
        futures = launch(tasks, pool)
        results = {name: futures[name].result() for name in MODEL_TASKS}
        (tuning, _), (start, _) = results["tuning"], results["start"]
        # the tuning has finished here, so the hold is judged against a tenth of its mean fine step
        tolerance_hz = 1e5 * tuning["figures"]["fine_step_mhz"]
        hold = osc_bench.hold_figures(start, tolerance_hz)
        sampler, sampler_measurements = results["sampler"][0]
        # the phase-domain model, fed only by what this bench measured at this corner
        measurements = {"oscillator": oscillator_measurements(corner, tuning, start),
                        "noise": results["noise"][0], "divider": results["model_divider"][0],
                        "sampler": sampler_measurements}
        # written ahead of the model, so a model that refuses them leaves them to be read
        (folder / "tuning.json").write_text(json.dumps({"corner": corner.name, "table": tuning["table"]}))
        (folder / "oscillator.json").write_text(json.dumps(measurements["oscillator"]))
        (folder / "measurements.json").write_text(json.dumps(measurements, default=plain))
        # the model's two temperature ramps run in worker processes, so it holds two core slots
        with contextlib.ExitStack() as held:
            for _ in range(min(MODEL_PROCESSES, cores.count())):
                held.enter_context(cores.core(cores.CHAIN))
            model_figures = model.blocks.figures(measurements, folder / "model", log=say)
        results.update({name: futures[name].result() for name in FIGURE_TASKS})
    tank, tank_wall = results["tank"]
    divider = results["divider"][0]

    figures = dict(tuning["figures"])
    figures.update(start["figures"])
    figures.update(hold)
    figures["div_max_ghz"] = divider
    figures["div_margin_pct"] = 100 * (divider / figures["osc_fmax_ghz"] - 1)
    for name in ("startup_margin", "startup_margin_max", "tank_q", "varactor_q", "varactor_step_q"):
        figures[name] = tank["figures"][name]
    figures["nominal_ref_skew_ps"] = sampler["ref_skew_ps"]
    figures["nominal_sampler_offset_ps"] = sampler["threshold_ps"]
    figures["standby_ua"] = results["standby"][0]["figures"]["standby_ua"]

    for name, cost in tuning["cost"].items():
        say(f"osc run {name}: {cost['steps']} steps, {cost['time_points']} time points, "
            f"{cost['cpu_seconds']:.0f} s of CPU, {cost['wall_seconds']:.0f} s of wall time")
    cost = start["cost"]
    say(f"osc run start: {cost['time_points']} time points, {cost['cpu_seconds']:.0f} s of CPU, "
        f"{cost['wall_seconds']:.0f} s of wall time")
    say(f"start hold after the bypass opens at {1e9 * start['bypass_open_s']:.0f} ns: within "
        f"{tolerance_hz / 1e6:.4f} MHz, a tenth of the mean fine step of this bench's tuning")
    say(f"tank run: {len(tank['sets'])} code sets, {tank['cpu_seconds']:.0f} s of CPU, {tank_wall:.0f} s of wall time")
    for name in ("divider", "sampler", "noise", "model_divider", "standby"):
        say(f"{name} runs: {results[name][1]:.0f} s of wall time")
    say(f"largest stress on {tuning['stress_device']}")
    say(f"start-up margin least at {tank['least_set']}, largest at {tank['largest_set']}")
    say("swing by band, larger side (mV): " + " ".join(
        f"{band}:{1e3 * value:.0f}" for band, value in sorted(tuning["band_swings"].items())))
    say(f"all ngspice runs of the bench and the model's ramp workers: "
        f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s of CPU")

    figures.update(model_figures)
    show(figures)
    return {"figures": figures, "oscillator": measurements["oscillator"]}
