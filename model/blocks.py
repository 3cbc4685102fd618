"""The model's figures for bench loop's blocks part: lock, relock, temperature ramps, jitter, bandwidth, spur,
phase noise."""

import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
import time
from pathlib import Path

import numpy as np

from model import controller as twin
from model import gears
from model import noise as noise_model
from model import spectra
from model.loop import Loop, Trace, Watch
from model.parameters import REFERENCE_HZ, TEMPERATURES, CornerParameters
from model.plant import PlantError

CARRIER_HZ = 3.2e9
# a settled phase stays within the lock row's spread (15 ps peak to peak) around its final mean
SETTLED_SPREAD_S = 15e-12
CONFIRM = 2000
COLD_LIMIT = 20000
RELOCK_LIMIT = 4000
STANDBY_CYCLES = 200
# the preset search leaves the first edge up to a preset step plus the release's wait late, or half a div_cml
# period early
WAKE_ERRORS_S = (-310e-12, 470e-12, 940e-12)
DRIFT_C = 10.0
RAMP_C_PER_CYCLE = 1.0 / 1e5
RAMP_ENDS = (-40.0, 105.0)
JITTER_BAND = (10e3, 50e6)
JITTER_CYCLES = 2 ** 19
JITTER_SEGMENT = 2 ** 14
BANDWIDTH_SEGMENT = 2 ** 12
SPUR_CYCLES = 2 ** 16
DEVICE_NOISE = ("oscillator", "divider", "sampler")
PHASE_NOISE_OFFSETS = (100e3, 1e6)
ENABLE, STANDBY = 0b01, 0b10


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Settling:
    cycles: int
    locked: bool
    reason: str = ""


def settled_at(errors, locks, spread=SETTLED_SPREAD_S, confirm=CONFIRM):
    """Cycles from the start of the record to the end of the cycle after which the lock flag stays high and the
    phase error stays within spread around the mean of the last confirm cycles. The record must go on for
    confirm cycles after that point, or the loop is taken as never settled. With locks None only the phase
    counts."""
    errors = np.asarray(errors, float)
    locks = np.ones(errors.size, int) if locks is None else np.asarray(locks, int)
    if errors.size != locks.size or errors.size < confirm:
        raise ModelError("the record is shorter than the confirmation window")
    tail = errors[-confirm:]
    if not np.all(np.isfinite(tail)) or not np.all(locks[-confirm:]):
        return Settling(errors.size, False, "the lock flag or the phase was lost at the end of the run")
    centre = float(np.mean(tail))
    outside = ~np.isfinite(errors) | (np.abs(errors - centre) > spread / 2) | (locks == 0)
    if np.any(outside[-confirm:]):
        return Settling(errors.size, False, "the phase wanders beyond the lock spread at the end of the run")
    last = np.flatnonzero(outside)
    return Settling(int(last[-1]) + 1 if last.size else 0, True)


def cold_start(parameters, temperature_c=None, seed=1, noise=True, limit=COLD_LIMIT, **options):
    """Reset release, then enable; returns the settling and the loop after it, still in lock. options go to the
    plant (oscillator_sources, reference_floor_dbc_hz)."""
    loop = Loop(parameters, seed=seed, temperature_c=temperature_c, noise=noise, **options)
    loop.write(twin.CTRL, ENABLE)
    trace = Trace()
    loop.run(limit, trace=trace)
    return settled_at(trace.phase_s, trace.lock), loop, trace


def relock(locked, drift_c, wake_error_s, limit=RELOCK_LIMIT):
    """Standby from lock, drift_c of temperature during it, wake with the first edge wake_error_s off. Returns
    the phase's settling, which the relock row times, and the lock flag's."""
    loop = locked.copy()
    loop.write(twin.CTRL, ENABLE | STANDBY)
    loop.run(1000, until=lambda run: run.outputs.state == twin.STANDBY)
    if loop.outputs.state != twin.STANDBY:
        raise ModelError("the twin did not enter standby from lock")
    loop.plant.temperature_c = loop.plant.temperature_c + drift_c
    loop.run(STANDBY_CYCLES)
    loop.plant.release_phase_error_s = wake_error_s
    loop.write(twin.CTRL, ENABLE)
    trace = Trace()
    loop.run(limit, trace=trace)
    return settled_at(trace.phase_s, None), settled_at(trace.phase_s, trace.lock), trace


def first_seen(count, cycle, temperature_c):
    return f"first at cycle {cycle}, {temperature_c:.2f} C" if count else "none"


def ramp(parameters, start_c, stop_c, seed=1, noise=True, log=print, **options):
    """Cold start at start_c, then the ramp at 1 C/ms to stop_c, watching for slips and lock drops."""
    settling, loop, _ = cold_start(parameters, temperature_c=start_c, seed=seed, noise=noise, **options)
    if not settling.locked:
        raise ModelError(f"no lock at {start_c} C before the ramp: {settling.reason}")
    watch = Watch()
    cycles = int(round(abs(stop_c - start_c) / RAMP_C_PER_CYCLE))
    started = time.process_time()
    loop.run(cycles, ramp_c_per_cycle=math.copysign(RAMP_C_PER_CYCLE, stop_c - start_c), watch=watch)
    log(f"ramp {start_c:g} to {stop_c:g} C: {cycles} cycles, {watch.slips} cycle slips "
        f"({first_seen(watch.slips, watch.first_slip, watch.first_slip_c)}), {watch.drops} lock-flag drops "
        f"({first_seen(watch.drops, watch.first_drop, watch.first_drop_c)}), ended at {loop.plant.temperature_c:.2f} C "
        f"in state {twin.STATE_NAMES[loop.outputs.state]}, tracking code {loop.outputs.track}; the oscillator's noise, "
        f"the detector's noise and its offset are those measured at {parameters.temperature_c:g} C and are used over "
        f"the whole ramp; {time.process_time() - started:.0f} s of CPU")
    return watch, loop


def tracking_run(locked, cycles, trace=None):
    trace = trace or Trace()
    locked.run(cycles, trace=trace)
    flags = np.asarray(trace.lock, int)
    drops = np.flatnonzero(flags[1:] < flags[:-1]) + 1
    if not flags[0] or drops.size:
        first = 0 if not flags[0] else int(drops[0])
        raise ModelError(f"the lock flag dropped in the tracking run of {cycles} cycles ({drops.size + (not flags[0])} "
                         f"drops, the first at cycle {first})")
    if not all(math.isfinite(value) for value in trace.output_s):
        raise ModelError("the phase was lost during the tracking run")
    return trace


def spur_dbc(output_s, carrier_hz=CARRIER_HZ):
    """Largest line of the output phase below half the reference rate, as a sideband level in dBc."""
    frequency, amplitude = spectra.largest_line(output_s, REFERENCE_HZ, 0.5e6, REFERENCE_HZ / 2)
    radians = 2 * math.pi * carrier_hz * amplitude
    return frequency, 20 * math.log10(max(radians / 2, 1e-15))


def cold_start_figure(parameters, found, record, log):
    settling, locked, trace = cold_start(parameters)
    first = trace.lock.index(1) if 1 in trace.lock else None
    log(f"cold start: lock flag first at cycle {first}, settled after {settling.cycles} cycles"
        + ("" if settling.locked else f", not settled ({settling.reason})"))
    record["cold_start"] = {"phase_s": trace.phase_s, "lock": trace.lock, "state": trace.state,
                            "settled_cycle": settling.cycles, "settled": settling.locked}
    if not settling.locked:
        raise ModelError(f"no settled lock in {COLD_LIMIT} cycles from reset release")
    found["lock_us"] = settling.cycles / REFERENCE_HZ * 1e6
    return locked


def drift_figure(parameters, locked, found, record, log):
    """The tuning's temperature fit: each temperature's residual, and the drift at the codes of the lock."""
    tuning = parameters.tuning()
    for temperature, table in zip(tuning.temperatures, tuning.tables):
        log(f"tuning fit at {temperature:g} C: {table.residual_hz / 1e3:.1f} kHz rms over {len(table.points)} points")
    outputs = locked.outputs
    codes = (outputs.band, outputs.fine, outputs.prop, outputs.track)
    grid = np.arange(RAMP_ENDS[0], RAMP_ENDS[1] + 0.5, 1.0)
    frequencies = np.array([tuning.frequency(*codes, temperature) for temperature in grid])
    neighbour = codes[3] + 1 if codes[3] < 32 else codes[3] - 1
    step = abs(tuning.frequency(*codes[:3], neighbour, parameters.temperature_c)
               - tuning.frequency(*codes, parameters.temperature_c))
    span = float(np.ptp(frequencies))
    log(f"fitted drift at the codes of the lock (band {codes[0]}, fine {codes[1]}, prop {codes[2]}, track {codes[3]}): "
        + ", ".join(f"{tuning.frequency(*codes, temperature) / 1e9:.4f} GHz at {temperature:g} C"
                    for temperature in TEMPERATURES)
        + f"; span {span / 1e6:.1f} MHz from {grid[0]:g} to {grid[-1]:g} C, {span / step:.1f} tracking steps of "
          f"{step / 1e6:.2f} MHz")
    record["drift"] = {"codes": codes, "temperature_c": grid.tolist(), "frequency_hz": frequencies.tolist(),
                       "residual_hz": [table.residual_hz for table in tuning.tables]}


def relock_figure(locked, found, record, log):
    """Worst of both drifts and every first-edge error, timed to the settled phase; the lock flag is logged."""
    worst = None
    for drift in (DRIFT_C, -DRIFT_C):
        for error in WAKE_ERRORS_S:
            result, flagged, trace = relock(locked, drift, error)
            log(f"relock after {drift:+g} C with the first edge {error * 1e12:+.0f} ps off: phase settled after "
                f"{result.cycles} cycles" + ("" if result.locked else f" (not settled: {result.reason})")
                + f", lock flag held after {flagged.cycles}" + ("" if flagged.locked else f" (not held: {flagged.reason})"))
            if worst is None or (result.locked, -result.cycles) < (worst[0].locked, -worst[0].cycles):
                worst = (result, trace, drift, error)
    record["relock"] = {"phase_s": worst[1].phase_s, "lock": worst[1].lock, "drift_c": worst[2],
                        "wake_error_s": worst[3], "settled": worst[0].locked}
    if not worst[0].locked:
        raise ModelError(f"no settled relock in {RELOCK_LIMIT} cycles after {worst[2]:+g} C and "
                         f"{worst[3] * 1e12:+.0f} ps")
    found["relock_us"] = worst[0].cycles / REFERENCE_HZ * 1e6


def _ramp_lines(parameters, start_c, stop_c, options):
    """One ramp in a worker process: its watch and the lines it would log."""
    lines, begun = [], time.process_time()
    watch, _ = ramp(parameters, start_c, stop_c, log=lines.append, **options)
    return watch, lines, time.process_time() - begun


def ramp_figure(parameters, found, record, log, options=None):
    """Both ramps at once in two worker processes (each a fixed seed, so the result is the same as one after the
    other); their lines are logged in order. options go to cold_start()."""
    slips, drops, record["ramps"] = 0, 0, []
    ends = (RAMP_ENDS, RAMP_ENDS[::-1])
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(ends),
                                                mp_context=multiprocessing.get_context("fork")) as pool:
        futures = [pool.submit(_ramp_lines, parameters, start, stop, options or {}) for start, stop in ends]
        done = [future.result() for future in futures]
    record["worker_cpu_seconds"] = record.get("worker_cpu_seconds", 0.0) + sum(cpu for _, _, cpu in done)
    for watch, lines, _ in done:
        for line in lines:
            log(line)
        slips += watch.slips
        drops += watch.drops
        record["ramps"].append(dataclasses.asdict(watch))
    found["ramp_cycle_slips"], found["ramp_lock_drops"] = slips, drops
    found["ramp_slips"] = slips + drops


def jitter_figure(parameters, found, record, log):
    """Jitter from the device sources alone."""
    _, quiet, _ = cold_start(parameters, noise=DEVICE_NOISE)
    trace = tracking_run(quiet, JITTER_CYCLES)
    output = np.asarray(trace.output_s)
    found["jitter_ps"] = spectra.integrated_jitter(output, REFERENCE_HZ, *JITTER_BAND, JITTER_SEGMENT) * 1e12
    frequency, density = spectra.density(output, REFERENCE_HZ, JITTER_SEGMENT)
    record["closed_loop"] = {"frequency_hz": frequency.tolist(), "timing_s2_per_hz": density.tolist()}
    log(f"jitter {found['jitter_ps']:.3f} ps from the device sources")


def gear_table(loop, trace, bandwidth_hz, record, log):
    """Each gear's gains and its linear estimate, with the jitter at the detector's input taken from the tracking
    run (the spread of the sampled phase error and the sampler's own noise), and the tracking gear's estimate again
    with the jitter at which it gives the simulated bandwidth."""
    phase = np.asarray(trace.phase_s)
    sigma = math.sqrt(float(np.var(phase)) + loop.plant.sampler_sigma ** 2)
    band, fine, _, track = trace.codes[-1]
    rows = gears.table(loop.plant, band, fine, track, sigma, CARRIER_HZ)
    tracking = rows[0]
    record["gears"] = {"detector_jitter_s": sigma, "latency_edges": {"proportional": gears.PROPORTIONAL_LATENCY,
                                                                     "integral": gears.INTEGRAL_LATENCY},
                       "rows": [dataclasses.asdict(row) for row in rows]}
    log(f"gears: detector jitter {sigma * 1e12:.3f} ps in the tracking run; a decision moves the proportional path "
        f"{gears.PROPORTIONAL_LATENCY} edge and the integral {gears.INTEGRAL_LATENCY} edges after its own")
    for row in rows:
        linear = (f"linear bandwidth {row.bandwidth_hz / 1e6:.2f} MHz, zeta {row.zeta:.2f}, peaking "
                  f"{row.peaking_db:.1f} dB" if math.isfinite(row.bandwidth_hz)
                  else f"outside the linear range (zeta {row.zeta:.2f})")
        log(f"gear {row.name}: Kp {row.kp_hz / 1e6:.4f} MHz, Ki {row.ki_hz / 1e6:.5f} MHz a cycle, {linear}")

    # the table is printed for the design review and judges nothing, so a jitter that meets no bandwidth is logged
    try:
        fitted_sigma = gears.matching_jitter(tracking.kp_hz, tracking.ki_hz, bandwidth_hz, CARRIER_HZ)
    except ValueError as error:
        log(f"gear tracking: no detector jitter gives the simulated bandwidth ({error})")
        return
    fitted = gears.linear_estimate(tracking.kp_hz, tracking.ki_hz, fitted_sigma, CARRIER_HZ)
    record["gears"]["tracking_matched"] = {"detector_jitter_s": fitted_sigma, "zeta": fitted[1],
                                           "peaking_db": fitted[2]}
    log(f"gear tracking: the linear estimate gives the simulated {bandwidth_hz / 1e6:.2f} MHz with a detector jitter "
        f"of {fitted_sigma * 1e12:.3f} ps, and then zeta {fitted[1]:.2f} and {fitted[2]:.1f} dB of peaking")


def bandwidth_figure(parameters, found, record, log):
    """Jitter transfer with the device sources and the reference floor."""
    _, noisy, _ = cold_start(parameters, noise=True)
    trace = tracking_run(noisy, JITTER_CYCLES)
    frequency, response, coherence = spectra.transfer(trace.reference_s, trace.output_s, REFERENCE_HZ,
                                                      BANDWIDTH_SEGMENT)
    record["transfer"] = {"frequency_hz": frequency.tolist(), "magnitude": np.abs(response).tolist(),
                          "coherence": coherence.tolist()}
    record["jitter_with_reference_ps"] = spectra.integrated_jitter(trace.output_s, REFERENCE_HZ, *JITTER_BAND,
                                                                   JITTER_SEGMENT) * 1e12
    log(f"jitter {record['jitter_with_reference_ps']:.3f} ps with the reference floor")
    found["bw_mhz"] = spectra.bandwidth(frequency, response, 0.2e6) / 1e6
    gear_table(noisy, trace, found["bw_mhz"] * 1e6, record, log)


def phase_noise_figure(parameters, found, record, log):
    """The free-running oscillator by source, the tank's own sources together, and the bias reference's margin
    below them at 1 MHz."""
    sources = noise_model.oscillator_noise(parameters.noise)
    missing = [name for name in noise_model.TANK_SOURCES + (noise_model.TAIL_SOURCE, noise_model.BIAS_SOURCE)
               if name not in sources]
    if missing:
        raise ModelError(f"the noise measurements lack the sources {', '.join(missing)}")
    tank = {name: sources[name] for name in noise_model.TANK_SOURCES}
    groups = {name: {name: source} for name, source in sources.items()}
    groups["tank's own sources together"] = tank
    groups["all sources"] = sources

    def level(group, offset):
        return 10 * math.log10(noise_model.phase_noise(group, offset, CARRIER_HZ))

    for name, group in groups.items():
        spectral = any(isinstance(source, noise_model.SpectralNoise) for source in group.values())
        log(f"phase noise of {name}: " + ", ".join(f"{level(group, offset):.1f} dBc/Hz at " + (
            f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz") for offset in PHASE_NOISE_OFFSETS)
            + (" (from its spectrum)" if spectral and len(group) == 1 else ""))
    processes = noise_model.time_domain(sources, noise_model.flicker_poles())
    for name, fit in processes.fits.items():
        log(f"processes of {name} within {100 * fit.error:.1f}% of its spectrum "
            f"(bound {100 * noise_model.FIT_BOUND:g}%)")
    found["pn_1mhz_dbc"] = level(sources, 1e6)
    found["bias_margin_db"] = level(tank, 1e6) - level(groups[noise_model.BIAS_SOURCE], 1e6)
    log(f"bias reference {found['bias_margin_db']:.1f} dB below the tank's own sources at 1 MHz")

    low = max([1e3] + [source.frequency_hz[0] for source in sources.values()
                       if isinstance(source, noise_model.SpectralNoise)])
    high = min([1e8] + [source.frequency_hz[-1] for source in sources.values()
                        if isinstance(source, noise_model.SpectralNoise)])
    offsets = np.logspace(math.log10(low), math.log10(high), 101)
    record["free_running"] = {
        "offset_hz": offsets.tolist(),
        "sources": {name: (10 * np.log10(source.phase_noise(offsets, CARRIER_HZ))).tolist()
                    for name, source in sources.items()},
        "tank": (10 * np.log10(noise_model.phase_noise(tank, offsets, CARRIER_HZ))).tolist(),
        "total": (10 * np.log10(noise_model.phase_noise(sources, offsets, CARRIER_HZ))).tolist(),
    }


def spur_figure(parameters, found, record, log):
    """Spur of the noise-free limit cycle."""
    _, clean, _ = cold_start(parameters, noise=False)
    trace = tracking_run(clean, SPUR_CYCLES)
    record["spur_hz"], found["ref_spur_dbc"] = spur_dbc(trace.output_s)
    log(f"largest spur of the noise-free limit cycle at {record['spur_hz'] / 1e6:.3f} MHz")


def figures(measurements, folder, log=print, ramps=True):
    """The model's figures at one corner from what the benches measured there. Writes parameters.json and
    model.json (traces and spectra for the plots) into folder. A figure that cannot be made is left out, with
    its reason in the log, so its row fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    parameters = CornerParameters.from_measurements(
        measurements, generated_by=f"model.blocks from the measurements of bench loop's blocks part in {folder}")
    parameters.save(folder / "parameters.json")
    found, record = {}, {"corner": parameters.corner, "failures": {}}

    def attempt(name, work, *arguments):
        begun = time.process_time()
        try:
            return work(*arguments, found, record, log)
        except (ModelError, PlantError, spectra.SpectrumError, noise_model.NoiseError) as error:
            log(f"no {name} figure: {error}")
            record["failures"][name] = str(error)
        finally:
            workers = record.pop("worker_cpu_seconds", 0.0)
            record.setdefault("cpu_seconds", {})[name] = time.process_time() - begun + workers
            record["cpu_seconds"]["workers"] = record["cpu_seconds"].get("workers", 0.0) + workers

    locked = attempt("lock", cold_start_figure, parameters)
    if locked is not None:
        attempt("drift", drift_figure, parameters, locked)
        attempt("relock", relock_figure, locked)
    if ramps:
        attempt("ramp", ramp_figure, parameters)
    attempt("jitter", jitter_figure, parameters)
    attempt("bandwidth", bandwidth_figure, parameters)
    attempt("phase noise", phase_noise_figure, parameters)
    attempt("spur", spur_figure, parameters)

    record["cpu_seconds"]["total"] = time.process_time() - started + record["cpu_seconds"].pop("workers", 0.0)
    record["figures"] = found
    (folder / "model.json").write_text(json.dumps(record))
    log(f"model at {parameters.corner}: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in
                                                      record["cpu_seconds"].items()) + " of CPU")
    log("every model figure comes from the phase-domain model; jitter_ps, bw_mhz, ref_spur_dbc, pn_1mhz_dbc and "
        "bias_margin_db are estimates from simulated device noise (ngspice's devices are silent in a transient)")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
    return found
