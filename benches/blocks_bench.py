"""Bench blocks: each block through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at one corner."""

import concurrent.futures
import json
import os
import resource
import time

import model.blocks
from benches import divider_bench, noise_bench, osc_bench, sampler_bench, tank_bench
from benches.printing import say, show


def parallel(tasks):
    """Run {name: callable} at once, each starting its own single-threaded ngspice runs, or one after the other when
    $KLAVIK_JOBS caps the runs; returns {name: (result, wall seconds)}."""
    def timed(task):
        start = time.time()
        return task(), time.time() - start

    workers = 1 if "KLAVIK_JOBS" in os.environ else len(tasks)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(timed, task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}


def oscillator_measurements(corner, tuning, start):
    """What the phase-domain model takes from the oscillator benches at this corner."""
    return {"corner": corner.name, "vdd": corner.vdd, "tuning": tuning["tuning"],
            "start": {**start["codes"], "time_s": start["time_s"], "frequency_hz": start["frequency_hz"]},
            "swing_v": start["swing_v"], "tail_ma": start["tail_ma"]}


def sampler_and_noise(corner, folder):
    """The sampler's static phase error, then the noise, divider and sampler measurements of the model, which take
    the sampler's offset."""
    sampler = sampler_bench.phase_error(corner, folder / "sampler")
    return sampler, noise_bench.model_measurements(corner, folder / "model_benches", sampler["offset_ps"] * 1e-12)


def run(corner):
    folder = corner.folder
    results = parallel({
        "tuning": lambda: osc_bench.tuning(corner, folder / "tuning"),
        "start": lambda: osc_bench.start_transient(corner, folder / "start"),
        "tank": lambda: tank_bench.tank_figures(corner, folder / "tank"),
        "divider": lambda: divider_bench.max_input_ghz(corner, folder / "divider"),
        "sampler": lambda: sampler_and_noise(corner, folder),
    })
    (tuning, _), (start, _), (tank, tank_wall) = results["tuning"], results["start"], results["tank"]
    divider, (sampler, noise_measurements) = results["divider"][0], results["sampler"][0]

    figures = dict(tuning["figures"])
    figures.update(start["figures"])
    figures["div_max_ghz"] = divider
    figures["div_margin_pct"] = 100 * (divider / figures["osc_fmax_ghz"] - 1)
    for name in ("startup_margin", "startup_margin_max", "tank_q", "varactor_q", "varactor_step_q"):
        figures[name] = tank["figures"][name]
    figures["nominal_ref_skew_ps"] = sampler["ref_skew_ps"]
    figures["nominal_sampler_offset_ps"] = sampler["offset_ps"]

    for name, cost in tuning["cost"].items():
        say(f"osc run {name}: {cost['steps']} steps, {cost['time_points']} time points, "
            f"{cost['cpu_seconds']:.0f} s of CPU, {cost['wall_seconds']:.0f} s of wall time")
    cost = start["cost"]
    say(f"osc run start: {cost['time_points']} time points, {cost['cpu_seconds']:.0f} s of CPU, "
        f"{cost['wall_seconds']:.0f} s of wall time")
    say(f"tank run: {len(tank['sets'])} code sets, {tank['cpu_seconds']:.0f} s of CPU, {tank_wall:.0f} s of wall time")
    for name in ("divider", "sampler"):
        say(f"{name} runs: {results[name][1]:.0f} s of wall time")
    say(f"largest stress on {tuning['stress_device']}")
    say(f"start-up margin least at {tank['least_set']}, largest at {tank['largest_set']}")
    say("swing by band, larger side (mV): " + " ".join(
        f"{band}:{1e3 * value:.0f}" for band, value in sorted(tuning["band_swings"].items())))
    say(f"all ngspice runs of the bench: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s of CPU")

    (folder / "tuning.json").write_text(json.dumps({"corner": corner.name, "table": tuning["table"]}))
    (folder / "oscillator.json").write_text(json.dumps(oscillator_measurements(corner, tuning, start)))
    # the phase-domain model, fed only by what this bench measured at this corner
    measurements = {"oscillator": oscillator_measurements(corner, tuning, start), **noise_measurements}
    figures.update(model.blocks.figures(measurements, folder / "model", log=say))
    show(figures)
    return {"figures": figures, "oscillator": measurements["oscillator"]}
