"""Transient benches of the LC oscillator: tuning curves, device stress and the preset sweep for the loop."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from benches import measure
from benches.simulate import SimulationError, deck_head, measured, run_many

COIL = "top/coil.spice"
BANKS = {"band": 5, "fine": 64, "prop": 2, "track": 32}
TRACK_CENTRE = 16
VARACTOR_BIAS = 0.55
VARACTOR_BIAS_SOURCE = 22e3
REFERENCE_CURRENT = 50e-6
LOAD_CAPACITANCE = (25e-15, 25e-15)
CODE_SOURCE = 1e3
EDGE = 50e-12
STEPS_PER_CYCLE = 50
# 50 steps a cycle at 3.2 GHz; the loop bench uses the same step, since trap's frequency error grows with it
STEP = 6.25e-12
START = 25e-9
LEAST_CROSSINGS = 6


@dataclasses.dataclass
class Step:
    band: int
    fine: int
    prop: int
    track: int
    settle: float
    window: float

    def codes(self):
        return {"band": self.band, "fine": self.fine, "prop": self.prop, "track": self.track}


# stimulus

def port_levels(codes, vdd):
    """Level of every code port for one set of codes: band binary, the others thermometer."""
    for bank, width in BANKS.items():
        if not 0 <= codes[bank] <= (2 ** width - 1 if bank == "band" else width):
            raise ValueError(f"{bank} code {codes[bank]} is out of range")
    levels = {f"band{bit}": vdd * ((codes["band"] >> bit) & 1) for bit in range(BANKS["band"])}
    for bank in ("fine", "prop", "track"):
        levels.update({f"{bank}{unit}": vdd * (unit < codes[bank]) for unit in range(BANKS[bank])})
    return levels


def step_times(steps, start=START):
    """Start of each step and end of the run; the first step also holds the start-up."""
    times, now = [], 0.0
    for index, step in enumerate(steps):
        times.append(now)
        now += step.settle + step.window + (start if index == 0 else 0.0)
    return times, now


def code_sources(steps, vdd):
    """PWL sources with 50 ps edges that drive every code port through a logic-like source resistance."""
    times, _ = step_times(steps)
    tables = [port_levels(step.codes(), vdd) for step in steps]
    lines = []
    for port in tables[0]:
        points = [(0.0, tables[0][port])]
        for time, table, previous in zip(times[1:], tables[1:], tables[:-1]):
            if table[port] != previous[port]:
                points += [(time, previous[port]), (time + EDGE, table[port])]
        values = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
        lines.append(f"vc{port} c{port}_source 0 pwl({values})")
        lines.append(f"rc{port} c{port}_source c{port} {CODE_SOURCE:g}")
    return "\n".join(lines)


def ports():
    return " ".join(f"c{bank}{index}" for bank, width in BANKS.items() for index in range(width))


# loads and devices

def loads(kind):
    if kind == "caps":
        first, second = LOAD_CAPACITANCE
        return (f"cdivp outp 0 {first:g}\ncdivn outn 0 {first:g}\n"
                f"cbufp outp 0 {second:g}\ncbufn outn 0 {second:g}\n")
    if kind == "cells":
        return ("iref_load vdd vbn_load 50u\n"
                "xref_load vbn_load vbn_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "xdiv vdd 0 outp outn vbn_load vdd divq divqb div_cml\n"
                "xbuf vdd 0 outp outn vbn_load vdd clkp clkn outbuf\n"
                "xserp serd clkp sertail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "xsern serd clkn sertail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 "
                "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                "vserd serd 0 1.2\nrsertail sertail 0 400\n"
                "cserp clkp 0 50f\ncsern clkn 0 50f\n")
    raise ValueError(f"loads must be caps or cells, not {kind}")


def stressed_devices():
    """(name, drain, gate, source) of every oscillator device, on the nets of the netlist."""
    devices = [("m1", "outp", "outn", "xosc.tail"), ("m2", "outn", "outp", "xosc.tail"),
               ("mt", "xosc.tail", "vbn", "0"),
               ("mbp", "xosc.vbias", "outp", "xosc.vbias"), ("mbn", "xosc.vbias", "outn", "xosc.vbias")]
    for bit in range(BANKS["band"]):
        unit, code = f"xosc.xb{bit}", f"cband{bit}"
        devices += [(f"b{bit}.mn", f"{unit}.gate", code, "0"), (f"b{bit}.mp", f"{unit}.gate", code, "vdd"),
                    (f"b{bit}.ms", f"{unit}.dp", f"{unit}.gate", f"{unit}.dn")]
    for bank, prefix, gates in (("fine", "xf", "gf"), ("track", "xt", "gt"), ("prop", "xp", "gf")):
        for index in range(BANKS[bank]):
            unit, code = f"xosc.{prefix}{index}", f"c{bank}{index}"
            inverter_output = f"{unit}.drive" if bank == "prop" else f"{unit}.sd"
            devices += [(f"{bank}{index}.mn", inverter_output, code, "0"),
                        (f"{bank}{index}.mp", inverter_output, code, "vdd"),
                        (f"{bank}{index}.mvp", f"{unit}.sd", f"xosc.{gates}p", f"{unit}.sd"),
                        (f"{bank}{index}.mvn", f"{unit}.sd", f"xosc.{gates}n", f"{unit}.sd")]
    return devices


def stress_control(devices):
    """Control lines that print the largest |Vgs|, |Vgd| and |Vds| of each device over the run."""
    def node(name):
        return "0" if name == "0" else f"v({name})"
    lines = []
    for name, drain, gate, source in devices:
        terms = [f"vecmax(abs({node(gate)}-{node(source)}))", f"vecmax(abs({node(gate)}-{node(drain)}))",
                 f"vecmax(abs({node(drain)}-{node(source)}))"]
        lines.append(f"let stress_gs = {terms[0]}")
        lines.append(f"let stress_gd = {terms[1]}")
        lines.append(f"let stress_ds = {terms[2]}")
        lines.append(f'echo "stress {name} = $&stress_gs $&stress_gd $&stress_ds"')
    return "\n".join(lines)


def saved_nets(devices):
    nets = {net for device in devices for net in device[1:] if net != "0"}
    return " ".join(f"v({net})" for net in sorted(nets)) + " i(vtail_sense)"


# decks

def deck(corner, steps, waveform, loads_kind="caps", stress=False):
    _, stop = step_times(steps)
    step = STEP
    devices = stressed_devices()
    saved = saved_nets(devices) if stress else "v(outp) v(outn) i(vtail_sense)"
    return (deck_head(corner, COIL)
            + f"vdd vdd 0 {corner.vdd:g}\n"
            + f"iref vdd vbn {REFERENCE_CURRENT:g}\n"
            + "xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            + f"vvar vvar_source 0 {VARACTOR_BIAS * corner.vdd / 1.8:g}\n"
            + f"rvar vvar_source vvar {VARACTOR_BIAS_SOURCE:g}\n"
            + "vtail_sense vss 0 0\n"
            + "xcoil outp outn vdd coil\n"
            + loads(loads_kind)
            + code_sources(steps, corner.vdd) + "\n"
            + f"xosc outp outn vdd vss vbn vvar {ports()} osc\n"
            + "ikick 0 outp pwl(0 0 10p 200u 200p 200u 210p 0)\n"
            + ".options method=trap\n"
            + ".control\n"
            + f"save {saved}\n"
            + f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
            + "let vdiff = v(outp)-v(outn)\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + f"wrdata {waveform} vdiff v(outp) v(outn) i(vtail_sense)\n"
            + (stress_control(devices) + "\n" if stress else "")
            + "let last = time[length(time)-1]\n"
            + 'echo "stop_time = $&last"\n'
            + "rusage time\n"
            + ".endc\n.end\n")


def cpu_seconds(text):
    """Analysis time that ngspice reports; the runs are single-threaded, so it is close to their CPU time."""
    return measured(text, "Total analysis time (seconds)")


# measurement

def step_frequencies(table, steps):
    """Frequency of every step over its window, from the differential zero crossings."""
    times, _ = step_times(steps)
    frequencies = []
    for index, (time, step) in enumerate(zip(times, steps)):
        stop = time + step.settle + step.window + (START if index == 0 else 0.0)
        frequencies.append(measure.frequency(table["time"], table["vdiff"], stop - step.window, stop,
                                             least=LEAST_CROSSINGS))
    return frequencies


def swing_and_tail(table, start, stop):
    """Peak swing of each side about its own mean, and the mean tail current, over a window."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 * STEPS_PER_CYCLE:
        raise measure.MeasureError(f"too few samples between {start:g} and {stop:g} s")
    swings = []
    for side in ("v(outp)", "v(outn)"):
        values = table[side][window]
        swings.append(0.5 * float(np.ptp(values)))
    tail = measure.average(time, table["i(vtail_sense)"], start, stop)
    return swings, tail


def run_steps(jobs, corner, loads_kind):
    """Run {name: (folder, steps, stress)} in parallel; returns {name: (table, log)}."""
    decks = {}
    for name, (folder, steps, stress) in jobs.items():
        folder = Path(folder)
        decks[name] = (folder, deck(corner, steps, "waveform.txt", loads_kind, stress))
    logs = run_many(decks, workers=len(decks))
    results = {}
    for name, (folder, steps, _) in jobs.items():
        _, stop = step_times(steps)
        if measured(logs[name], "stop_time") < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient stopped early")
        table = measure.read_table(Path(folder) / "waveform.txt")
        results[name] = (table, logs[name])
    return results


def stress_of(text):
    """Largest voltage across any pair of terminals, and the device that has it."""
    worst, device = -1.0, ""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "stress" and words[2] == "=":
            value = max(float(word) for word in words[3:])
            if value > worst:
                worst, device = value, words[1]
    if worst < 0:
        raise SimulationError("no stress figures in the log")
    return worst, device


# tuning curves

def tuning_schedule(middle_band=16):
    """Three runs, each one transient in which the codes step and settle: runs x steps for the log.

    A band step waits 4 ns because the switch gates of the upper bits take about 3 ns to swing. The first step on
    the middle band waits 12 ns for the bank bias nodes after the jump."""
    bands_low = [Step(band, 0, 0, TRACK_CENTRE, 4e-9, 2.5e-9) for band in range(32)]
    bands_low += [Step(middle_band, 0, 0, track, 12e-9 if track == TRACK_CENTRE else 2.5e-9, 2.5e-9)
                  for track in range(TRACK_CENTRE, 33)]
    bands_high = [Step(band, 63, 2, TRACK_CENTRE, 4e-9, 2.5e-9) for band in range(31, -1, -1)]
    bands_high += [Step(middle_band, 63, 2, track, 12e-9 if track == TRACK_CENTRE else 2.5e-9, 2.5e-9)
                   for track in range(TRACK_CENTRE, -1, -1)]
    fine = [Step(middle_band, code, 0, TRACK_CENTRE, 1e-9, 2.5e-9) for code in range(64)]
    fine += [Step(middle_band, 32, prop, TRACK_CENTRE, 2e-9, 10e-9) for prop in range(3)]
    return {"bands_low": bands_low, "bands_high": bands_high, "fine": fine}


def step_swings(table, steps):
    """Peak swing of each side about its mean over the window of every step."""
    times, _ = step_times(steps)
    swings = []
    for index, (time, step) in enumerate(zip(times, steps)):
        stop = min(time + step.settle + step.window + (START if index == 0 else 0.0), table["time"][-1])
        swings += swing_and_tail(table, stop - step.window, stop)[0]
    return swings


def tuning_curves(corner, folder, loads="caps", middle_band=16):
    folder = Path(folder)
    schedule = tuning_schedule(middle_band)
    jobs = {name: (folder / name, steps, name == "bands_high") for name, steps in schedule.items()}
    results = run_steps(jobs, corner, loads)
    frequency = {name: step_frequencies(results[name][0], steps) for name, steps in schedule.items()}

    rows = [(step.band, step.fine, step.prop, step.track, value)
            for name, steps in schedule.items() for step, value in zip(steps, frequency[name])]
    low = {step.band: value for step, value in zip(schedule["bands_low"][:32], frequency["bands_low"])}
    high = {step.band: value for step, value in zip(schedule["bands_high"][:32], frequency["bands_high"])}
    coarse = [low[band + 1] - low[band] for band in range(31)] + [high[band + 1] - high[band] for band in range(31)]
    overlap = [(high[band] - low[band + 1]) / min(high[band] - low[band], high[band + 1] - low[band + 1])
               for band in range(31)]
    fine_curve = frequency["fine"][:64]
    fine_steps = np.diff(fine_curve)
    prop_curve = frequency["fine"][64:]
    track_up = [value for step, value in zip(schedule["bands_low"], frequency["bands_low"]) if step.band == middle_band
                and step.fine == 0][1:]
    track_down = [value for step, value in zip(schedule["bands_high"], frequency["bands_high"])
                  if step.band == middle_band and step.fine == 63][1:]
    track_steps = np.concatenate((np.diff(track_up), -np.diff(track_down)))

    figures = {
        "osc_fmin_ghz": low[0] / 1e9,
        "osc_fmax_ghz": high[31] / 1e9,
        "band_overlap_pct": 100 * min(overlap),
        "coarse_step_mhz_min": min(coarse) / 1e6,
        "coarse_step_mhz_max": max(coarse) / 1e6,
        "fine_step_mhz": float(np.mean(fine_steps)) / 1e6,
        "fine_step_mhz_min": float(np.min(fine_steps)) / 1e6,
        "fine_step_mhz_max": float(np.max(fine_steps)) / 1e6,
        "fine_span_mhz": (fine_curve[-1] - fine_curve[0]) / 1e6,
        "prop_step_mhz": (prop_curve[2] - prop_curve[0]) / 2e6,
        "track_step_mhz_min": float(np.min(track_steps)) / 1e6,
        "track_step_mhz_max": float(np.max(track_steps)) / 1e6,
    }
    stress, device = stress_of(results["bands_high"][1])
    figures["stress_v"] = stress
    swings = [value for name, steps in schedule.items() for value in step_swings(results[name][0], steps)]
    figures["swing_mv"] = 1e3 * max(swings)
    figures["swing_mv_min"] = 1e3 * min(swings)
    times, _ = step_times(schedule["fine"])
    figures["tail_ma"] = 1e3 * swing_and_tail(results["fine"][0], times[32], times[33])[1]
    cpu = {name: cpu_seconds(log) for name, (_, log) in results.items()}
    points = {name: len(table["time"]) for name, (table, _) in results.items()}
    print(f"osc tuning at {corner.name}: {len(schedule)} runs x " + ", ".join(
        f"{name} {len(steps)} steps {points[name]} time points {cpu[name]:.0f} s" for name, steps in schedule.items()))
    return {"figures": figures, "table": rows, "stress_device": device, "cpu_seconds": cpu,
            "runs": {name: len(steps) for name, steps in schedule.items()}}


# preset codes for the loop

def sweep_for_lock(corner, folder, target_hz=3.2e9, fine_target=55, loads="caps"):
    """Band and tracking codes at which the loop locks to target_hz with the fine code at or just below
    fine_target, the fine code that it will lock at, and the measured fine and tracking steps.

    The first run reads the two end bands, and the band is interpolated in 1/f^2, which is linear in the coarse
    capacitance. The second run steps the tracking bank through 9 codes on that band, about one and a half coarse
    steps either way, and then the fine bank by 8 codes."""
    folder = Path(folder)
    # 2.5 ns windows hold at least seven periods down to band 0 at ss_hot (2.97 GHz)
    ends = [Step(0, fine_target, 1, TRACK_CENTRE, 1.5e-9, 2.5e-9), Step(31, fine_target, 1, TRACK_CENTRE, 1.5e-9, 2.5e-9)]
    table, first_log = run_steps({"ends": (folder / "ends", ends, False)}, corner, loads)["ends"]
    lowest, highest = step_frequencies(table, ends)
    if not lowest < target_hz < highest:
        raise SimulationError(f"{target_hz:g} Hz lies outside bands 0 to 31 ({lowest:g} to {highest:g} Hz)")
    share = (lowest ** -2 - target_hz ** -2) / (lowest ** -2 - highest ** -2)
    band = int(round(31 * share))

    tracks = list(range(TRACK_CENTRE - 4, TRACK_CENTRE + 5))
    close = [Step(band, fine_target, 1, track, 1e-9, 2.5e-9) for track in tracks]
    close += [Step(band, fine_target - 8, 1, tracks[-1], 1e-9, 2.5e-9)]
    table, second_log = run_steps({"tracks": (folder / "tracks", close, False)}, corner, loads)["tracks"]
    values = step_frequencies(table, close)
    track_step = (values[len(tracks) - 1] - values[0]) / (len(tracks) - 1)
    fine_step = (values[len(tracks) - 1] - values[-1]) / 8
    if track_step <= 0 or fine_step <= 0:
        raise SimulationError("a code step lowered the frequency")
    above = [(track, value) for track, value in zip(tracks, values) if value >= target_hz]
    if not above:
        raise SimulationError(f"band {band} stays below {target_hz:g} Hz up to tracking code {tracks[-1]}")
    track, value = above[0]
    if track == tracks[0] and value - target_hz > track_step:
        raise SimulationError(f"band {band} stays above {target_hz:g} Hz down to tracking code {tracks[0]}")
    lock_fine = fine_target - (value - target_hz) / fine_step
    if lock_fine < 0:
        raise SimulationError(f"the fine code would lock at {lock_fine:.1f}, below the bank")
    print(f"osc preset sweep at {corner.name}: 2 runs x {len(ends)} and {len(close)} steps")
    return {"band": band, "track": track, "fine": int(math.floor(lock_fine)), "lock_fine": lock_fine,
            "fine_step_hz": fine_step, "track_step_hz": track_step, "fine_equivalent": track_step / fine_step,
            "cpu_seconds": cpu_seconds(first_log) + cpu_seconds(second_log),
            "runs": {"ends": len(ends), "tracks": len(close)}}
