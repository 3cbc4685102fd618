"""Closed loop in ngspice: the RTL through d_cosim around the oscillator, divider, sampler and retime."""

import dataclasses
import json
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches import measure, osc_bench, simulate
from benches.printing import say, show
from benches.osc_bench import STEP as MAX_STEP
from benches.measure import MeasureError
from benches.simulate import ROOT, SimulationError

BLOCKS = ("osc", "divider", "sampler", "retime")
STANDINS = {
    "osc": "benches/standin/osc.spice",
    "divider": "benches/standin/divider.spice",
    "sampler": "benches/standin/sampler.spice",
    "retime": "benches/standin/retime.spice",
}
LEVELS = {"osc": "top/coil.spice", "divider": "top/divider.spice"}
RTL = ("rtl/klavik_ctrl.sv", "rtl/loop_filter.sv")
VVP = "klavik_ctrl.vvp"

TOP = "top"
TOP_CYCLES = 70
TARGET_HZ = 3.2e9
HANDOFF_ZONE = 8
TOP_SIGNALS = ("v(clock_p)", "v(clock_n)", "i(vsupply)")

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
FIRST_EDGE = 2e-9
LOGIC_RELEASE = 1e-9
DIVIDER_RELEASE = 3e-9
ALIGN_AFTER = 12e-9
SIGNALS = ("v(ref)", "v(fb)", "v(early)", "v(fine_count)", "v(prop_count)", "v(track_count)",
           "v(gear)", "v(handoff)", "v(run)")


@dataclasses.dataclass
class Presets:
    band: int = 16
    fine: int = 54
    track: int = 16


@dataclasses.dataclass
class StandinOscillator:
    f0: float = 2.88938e9
    band_step: float = 13e6
    fine_step: float = 0.4e6
    prop_step: float = 0.06e6
    track_step: float = 5e6


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


# The Icarus shim of d_cosim passes each port as one 32-bit word and hangs on a wider one, so out_vec
# leaves through slices of 32 bits at most, listed from the top so that the bit order is unchanged.
SLICES = ((104, 96), (95, 64), (63, 32), (31, 0))
WRAPPER = "\n".join([
    "`timescale 1ns/1ps",
    "module klavik_ctrl_ivlng (",
    "    input  logic [21:0] in_vec,",
    ",\n".join(f"    output logic [{high - low}:0] out_{high}_{low}" for high, low in SLICES),
    ");",
    "    logic [104:0] out_vec;",
    "    klavik_ctrl ctrl (.in_vec(in_vec), .out_vec(out_vec));",
    *[f"    assign out_{high}_{low} = out_vec[{high}:{low}];" for high, low in SLICES],
    "endmodule",
    ""])


def compile_rtl(folder):
    """Icarus image of klavik_ctrl in the run folder, where d_cosim loads it by a lower-case relative path."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "klavik_ctrl_ivlng.sv").write_text(WRAPPER)
    done = subprocess.run(["iverilog", "-g2012", "-s", "klavik_ctrl_ivlng", "-o", str(folder / VVP),
                           str(folder / "klavik_ctrl_ivlng.sv"), *[str(ROOT / path) for path in RTL]],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")


def reference_source(rises, stop, edge=REFERENCE_EDGE):
    """PWL points of a 100 MHz clock with real edges, low for half a period after every rising edge."""
    points = [(0.0, "0")]
    for rise in rises:
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + REFERENCE_PERIOD / 2, "{vdd}"),
                   (rise + REFERENCE_PERIOD / 2 + edge, "0")]
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("reference edges overlap")
    if points[-1][0] < stop:
        points.append((stop, "0"))
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def step_source(time, edge=100e-12, rising=True):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {low} {time:.6e} {low} {time + edge:.6e} {high})"


def loop_deck(corner, blocks, presets, rises, stop, run_at, oscillator=None, divider_presets=(0, 0, 0, 0)):
    """The loop deck. blocks maps each of osc, divider, sampler, retime to 'standin' or 'cell', or is TOP,
    for the analog top (top/analog.spice) with every block on transistors."""
    if blocks == TOP:
        return top_deck(corner, presets, rises, stop, run_at, divider_presets)
    if set(blocks) != set(BLOCKS) or not set(blocks.values()) <= {"standin", "cell"}:
        raise ValueError(f"blocks must give standin or cell for each of {', '.join(BLOCKS)}")
    oscillator = oscillator or StandinOscillator()
    cells = {name for name, kind in blocks.items() if kind == "cell"}
    includes = [STANDINS[name] for name in BLOCKS if blocks[name] == "standin"]
    includes += [LEVELS[name] for name in ("osc", "divider") if name in cells]
    for path in includes:
        if not (ROOT / path).exists():
            raise SimulationError(f"{path} does not exist")

    codes = bus("band", 5) + bus("fine", 64) + ["prop0", "prop1"] + bus("track", 32)
    lines = [simulate.deck_head(corner, *includes)]
    lines += [".options method=trap", "vsupply vdd 0 {vdd}", "vground vss 0 0", ""]

    lines += ["* reference through a 50 ohm source", f"vreference reference_source 0 pwl({reference_source(rises, stop)})",
              "rreference reference_source ref 50", "cw_ref ref 0 20f", ""]

    lines.append("* oscillator")
    osc_ports = " ".join(["outp", "outn", "vdd", "vss", "vbn_osc", "vvar"] + codes)
    if "osc" in cells:
        lines += [f"xosc {osc_ports} osc", "xcoil outp outn vdd coil"]
    else:
        lines.append(f"xosc {osc_ports} osc_standin f0={oscillator.f0} band_step={oscillator.band_step} "
                     f"fine_step={oscillator.fine_step} prop_step={oscillator.prop_step} "
                     f"track_step={oscillator.track_step}")
    if cells & {"osc", "divider"}:
        lines += ["xbias vdd vss vdd vbn_osc vbn_div vbn_buf vvar bias"]
    else:
        lines += ["* bias nodes unused by the stand-ins", "rvbn_osc vbn_osc 0 1meg", "rvbn_div vbn_div 0 1meg",
                  "rvvar vvar 0 1meg"]
    if "osc" in cells:
        # output buffer and the serializer's clock input as the tank's second load
        lines += ["xoutbuf vdd vss outp outn vbn_buf vdd clock_p clock_n outbuf",
                  "xserializer_p serializer_dp clock_p serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "xserializer_n serializer_dn clock_n serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "rserializer_p vdd serializer_dp 600", "rserializer_n vdd serializer_dn 600",
                  "iserializer serializer_tail vss 1m", "cw_clock_p clock_p 0 50f", "cw_clock_n clock_n 0 50f"]
    lines.append("")

    lines.append("* divider, sampler and retime")
    presets_text = " ".join("vdd" if level else "vss" for level in divider_presets)
    divider_name = "divider" if "divider" in cells else "divider_standin"
    lines.append(f"xdivider vdd vss outp outn vbn_div divider_rst_n {presets_text} fb fbb {divider_name}")
    lines.append(f"vdivider_reset divider_rst_n 0 {step_source(DIVIDER_RELEASE)}")
    sampler_name = "sampler" if "sampler" in cells else "sampler_standin"
    lines.append(f"xsampler vdd vss ref fb fbb decision decision_b {sampler_name}")
    retime_name = "retime" if "retime" in cells else "retime_standin"
    lines.append(f"xretime vdd vss ref decision early {retime_name}")
    lines.append("")

    lines += logic_lines(presets, run_at, codes)
    lines += control_lines(stop, SIGNALS)
    return "\n".join(lines) + "\n"


def logic_lines(presets, run_at, codes):
    """The RTL through d_cosim, its bridges and the code probes. in_vec and out_vec go most significant bit first."""
    inputs = ([f"d_track_preset{index}" for index in range(5, -1, -1)]
              + [f"d_fine_preset{index}" for index in range(6, -1, -1)]
              + [f"d_band_preset{index}" for index in range(4, -1, -1)]
              + ["d_early", "d_run", "d_rst_n", "d_clk"])
    outputs = ["d_handoff", "d_gear"] + [f"d_{name}" for name in reversed(codes)]
    lines = ["* logic", f"vlogic_reset logic_rst_n 0 {step_source(LOGIC_RELEASE)}", f"vrun run 0 {step_source(run_at)}",
              "aclock [ref logic_rst_n run early] [d_clk d_rst_n d_run d_early] logic_input",
              ".model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"]
    for name, value, width in (("band", presets.band, 5), ("fine", presets.fine, 7), ("track", presets.track, 6)):
        for index in range(width):
            level = "logic_one" if value >> index & 1 else "logic_zero"
            lines.append(f"a{name}_preset{index} d_{name}_preset{index} {level}")
    lines += [".model logic_one d_pullup(load=0)", ".model logic_zero d_pulldown(load=0)",
              f"actrl [{' '.join(inputs)}] [{' '.join(outputs)}] null klavik_ctrl",
              f'.model klavik_ctrl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10e-12',
              f"acodes [{' '.join('d_' + name for name in codes)} d_gear d_handoff] [{' '.join(codes)} gear handoff] "
              "code_output",
              ".model code_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 "
              "t_rise=50e-12 t_fall=50e-12)", ""]

    def count(names):
        return "+".join(f"v({name})" for name in names)

    lines += ["* code probes in units",
              f"bfine_count fine_count 0 v=({count(bus('fine', 64))})/{{vdd}}",
              f"bprop_count prop_count 0 v=({count(['prop0', 'prop1'])})/{{vdd}}",
              f"btrack_count track_count 0 v=({count(bus('track', 32))})/{{vdd}}", ""]
    return lines


def control_lines(stop, signals):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(signals)}",
            f"tran 1e-12 {stop:.6e} 0 {MAX_STEP:.6e}", "rusage time",
            f"wrdata loop.txt {' '.join(signals)}", ".endc", ".end"]


def top_deck(corner, presets, rises, stop, run_at, divider_presets=(0, 0, 0, 0)):
    """The loop around the analog top, every block on transistors, loaded by the serializer's clock input."""
    codes = bus("band", 5) + bus("fine", 64) + ["prop0", "prop1"] + bus("track", 32)
    presets_text = " ".join("vdd" if level else "vss" for level in divider_presets)
    lines = [simulate.deck_head(corner, "top/coil.spice", "top/divider.spice", "top/analog.spice")]
    # KLU and device bypass cut the run by about a third, with the same steps and iterations
    lines += [".options method=trap klu bypass=1", "vsupply vdd 0 {vdd}", "vground vss 0 0",
              "vload vdd_load 0 {vdd}", ""]
    lines += ["* reference through a 50 ohm source", f"vreference reference_source 0 pwl({reference_source(rises, stop)})",
              "rreference reference_source ref 50", "cw_ref ref 0 20f", ""]
    lines += ["* analog top", f"vdivider_reset divider_rst_n 0 {step_source(DIVIDER_RELEASE)}",
              f"xtop vdd vss vdd vdd ref divider_rst_n {presets_text} {' '.join(codes)} early fb fbb clock_p clock_n "
              "klavik_analog",
              "* a 200 ps current kick into one side of the tank starts the symmetric oscillator",
              "ikick 0 xtop.tankp pwl(0 0 10p 200u 200p 200u 210p 0)", ""]
    lines += ["* serializer clock input: a differential pair with 50 fF of wire a side",
              "xserializer_p serializer_dp clock_p serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 "
              "ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xserializer_n serializer_dn clock_n serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 "
              "ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "rserializer_p vdd_load serializer_dp 600", "rserializer_n vdd_load serializer_dn 600",
              "iserializer serializer_tail vss 1m", "cw_clock_p clock_p 0 50f", "cw_clock_n clock_n 0 50f", ""]
    lines += logic_lines(presets, run_at, codes)
    lines += control_lines(stop, SIGNALS + TOP_SIGNALS)
    return "\n".join(lines) + "\n"


def edges(table, name, level):
    return measure.crossings(table["time"], table[name], level)


def feedback_alignment(corner, blocks, presets, folder, oscillator=None):
    """Time of the first feedback rising edge after ALIGN_AFTER, from a short open-loop run with presets held."""
    folder = Path(folder)
    compile_rtl(folder)
    stop = ALIGN_AFTER + 2 * REFERENCE_PERIOD
    deck = loop_deck(corner, blocks, presets, [FIRST_EDGE], stop, stop + 1e-9, oscillator)
    simulate.run_one(folder, deck)
    table = measure.read_table(folder / "loop.txt")
    rises = edges(table, "v(fb)", corner.vdd / 2)
    later = rises[rises > ALIGN_AFTER]
    if later.size < 2:
        raise MeasureError("the divider gave fewer than two feedback edges in the alignment run")
    return float(later[0]), float(32 / (later[1] - later[0]))


def handoff_excursion(errors, index, before=12, after=8, stop=None):
    """Largest departure of the phase error from its own trend after a hand-off at reference edge index.

    The codes change right after edge index, so edge index + 1 is the first one it can move. The trend is the
    quadratic through the before errors up to edge index, which is the path that a run of equal decisions
    gives. The window ends at stop (exclusive) when the gear shifts inside it. Returns the excursion and the
    rms residual of the fit, both in the units of errors."""
    errors = np.asarray(errors, float)
    stop = min(index + 1 + after, errors.size if stop is None else stop)
    if index - before + 1 < 0 or stop - (index + 1) < 3:
        raise MeasureError(f"the hand-off at edge {index} leaves too few errors around it for the trend")
    if not np.all(np.isfinite(errors[index - before + 1:stop])):
        raise MeasureError("a phase error around the hand-off is not a number")
    cycles = np.arange(index - before + 1, index + 1)
    trend = np.polyfit(cycles, errors[cycles], 2)
    residual = float(np.sqrt(np.mean((np.polyval(trend, cycles) - errors[cycles]) ** 2)))
    following = np.arange(index + 1, stop)
    return float(np.max(np.abs(errors[following] - np.polyval(trend, following)))), residual


def rising_edge_after(table, name, start, level):
    """First time after start at which a probe rises through level, or None."""
    window = table["time"] > start
    times = measure.crossings(table["time"][window], table[name][window], level)
    return float(times[0]) if times.size else None


def figures_from_table(table, vdd, run_at):
    """Every figure of a loop run from its wrdata table.

    The phase errors and the lock spread are always measured. The events that a locking loop shows (first bank
    move, gear shift, hand-off, prop latency) are measured where they happened; a loop that never locks lacks
    some of them, so each one missing is named under "missing" instead of stopping the bench."""
    period = REFERENCE_PERIOD
    reference = edges(table, "v(ref)", vdd / 2)
    reference = reference[reference > FIRST_EDGE + period / 2]
    feedback = edges(table, "v(fb)", vdd / 2)
    if reference.size < 40:
        raise MeasureError(f"only {reference.size} reference edges")
    errors = measure.phase_errors(reference, feedback, period)
    first = int(np.searchsorted(reference, run_at))
    if first >= reference.size - 20:
        raise MeasureError("run rises too late in the run")
    figures = {
        "reference_edges": reference,
        "phase_errors": errors,
        "run_edge": first,
        "aligned_phase_error_ps": errors[0] * 1e12,
        "initial_phase_error_ps": errors[first - 1] * 1e12,
        "lock_spread_ps": measure.spread(errors, 20) * 1e12,
        "lock_mean_ps": float(np.mean(errors[-20:])) * 1e12,
        "missing": {},
    }

    def level_after(name, edge):
        return float(np.interp(reference[edge] + period / 5, table["time"], table[name]))

    def bank_move():
        moved = None
        for name in ("v(fine_count)", "v(prop_count)", "v(track_count)"):
            start = level_after(name, first - 1)
            window = table["time"] > run_at
            departed = np.nonzero(np.abs(table[name][window] - start) > 0.5)[0]
            if departed.size:
                time = float(table["time"][window][departed[0]])
                moved = time if moved is None else min(moved, time)
        if moved is None:
            raise MeasureError("no bank moved after run rose")
        edge = int(np.searchsorted(reference, moved)) - 1
        return {"bank_move_edge": edge, "bank_move_delay_ps": (moved - reference[edge]) * 1e12}

    def gear_shift():
        gear_time = rising_edge_after(table, "v(gear)", run_at, vdd / 2)
        if gear_time is None:
            raise MeasureError("the gear never shifted")
        return {"gear_shift_edge": int(np.searchsorted(reference, gear_time)) - 1,
                "zero_crossing_edge": first - 1 + measure.first_zero_crossing(errors[first - 1:])}

    def handoff():
        pulses = measure.crossings(table["time"], table["v(handoff)"], vdd / 2)
        pulses = pulses[pulses > run_at]
        if pulses.size == 0:
            raise MeasureError("no hand-off in the run")
        edge = int(np.searchsorted(reference, pulses[0])) - 1
        before = min(12, edge - first + 1)
        if before >= 6:
            gear = figures.get("gear_shift_edge", -1)
            excursion, resolution = handoff_excursion(errors, edge, before=before,
                                                      stop=gear + 1 if gear > edge else None)
        else:
            excursion, resolution = handoff_growth(errors, edge), float("nan")
        return {"handoff_edge": edge, "handoff_count": int(pulses.size), "handoff_excursion_ps": excursion * 1e12,
                "handoff_fit_residual_ps": resolution * 1e12}

    def codes_at_end():
        return {"track_final": level_after("v(track_count)", reference.size - 1),
                "fine_final": float(np.mean([level_after("v(fine_count)", edge)
                                             for edge in range(reference.size - 20, reference.size)]))}

    for name, part in (("bank move", bank_move), ("gear shift", gear_shift), ("hand-off", handoff),
                       ("final codes", codes_at_end)):
        try:
            figures |= part()
        except MeasureError as error:
            figures["missing"][name] = str(error)
    return figures


def run_loop(corner, blocks, presets=None, phase_error=60e-12, cycles=200, run_after=3, folder=None,
             oscillator=None):
    """Align, run the loop from presets with the given starting phase error (positive: feedback late) and
    measure it. Returns the figures with the CPU seconds of both ngspice runs."""
    presets = presets or Presets()
    folder = Path(folder or corner.folder / "loop")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    feedback_edge, frequency = feedback_alignment(corner, blocks, presets, folder / "align", oscillator)
    # the phase error is taken where ref crosses half the supply, half an edge after the ramp starts
    first = feedback_edge - phase_error - REFERENCE_EDGE / 2
    rises = [FIRST_EDGE] + [first + index * REFERENCE_PERIOD for index in range(cycles)]
    run_at = rises[run_after] + REFERENCE_PERIOD / 2 + 1e-9
    stop = rises[-1] + REFERENCE_PERIOD / 2
    compile_rtl(folder / "run")
    simulate.run_one(folder / "run", loop_deck(corner, blocks, presets, rises, stop, run_at, oscillator))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = measure.read_table(folder / "run/loop.txt")
    figures = figures_from_table(table, corner.vdd, run_at)
    if blocks == TOP:
        figures |= top_figures(table, corner.vdd, figures["reference_edges"])
    figures["preset_frequency_hz"] = frequency
    figures["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def top_figures(table, vdd, reference):
    """Duty cycle and swing at the serializer input, and supply power, over the last 20 reference cycles."""
    start, stop = reference[-21], reference[-1]
    time, positive, negative = table["time"], table["v(clock_p)"], table["v(clock_n)"]
    return {"duty_pct": measure.duty_cycle(time, positive, negative, start, stop),
            "out_swing_mv": 1e3 * measure.peak_to_peak(time, positive - negative, start, stop),
            "analog_power_mw": -1e3 * vdd * measure.average(time, table["i(vsupply)"], start, stop)}


def transistor_presets(sweep):
    """Presets one tracking unit below the sweep's, with the fine code carrying that unit's equivalent.

    The sweep (osc_bench.sweep_for_lock) finds the tracking code at which the fine code locks just below the
    upper hand-off zone. One unit lower, the locking fine code lies one equivalent higher, inside the zone, so
    the loop hands off to the tracking bank at its first closed-loop edge and then locks near the sweep's code."""
    if sweep["track"] < 1:
        raise SimulationError("the sweep's tracking code leaves no unit below it for the hand-off")
    fine = min(63, int(np.floor(sweep["lock_fine"] + sweep["fine_equivalent"])))
    return Presets(band=sweep["band"], fine=fine, track=sweep["track"] - 1)


def handoff_growth(errors, index, after=8):
    """Largest growth of the phase error away from zero in the after cycles that follow a hand-off at edge index.

    Acquisition pulls the error toward zero from the same edge, so any growth past the error at the hand-off
    comes from the frequency step that a mismatched equivalent leaves."""
    errors = np.asarray(errors, float)
    if index < 0 or index + after >= errors.size:
        raise MeasureError(f"the hand-off at edge {index} leaves fewer than {after} errors after it")
    if not np.all(np.isfinite(errors[index:index + after + 1])) or errors[index] == 0:
        raise MeasureError("the phase error at or after the hand-off is not a usable number")
    sign = np.sign(errors[index])
    return max(0.0, float(np.max(sign * errors[index + 1:index + after + 1]) - sign * errors[index]))


def corrected_presets(presets, sweep, frequency, target_hz=TARGET_HZ):
    """Presets moved by the fine units that the loop's own oscillator needs to reach target_hz, keeping the
    locking fine code inside the upper hand-off zone so the first closed-loop edge hands off."""
    lock = presets.fine + (target_hz - frequency) / sweep["fine_step_hz"]
    track = presets.track
    for _ in range(32):
        if lock > 63 and track < 32:
            track, lock = track + 1, lock - sweep["fine_equivalent"]
        elif lock + sweep["fine_equivalent"] <= 63 and track > 0:
            track, lock = track - 1, lock + sweep["fine_equivalent"]
        else:
            break
    if not 0 <= lock <= 64:
        raise SimulationError(f"the oscillator at {frequency:g} Hz lies outside what the banks of band {presets.band} reach")
    return Presets(band=presets.band, fine=min(63, int(np.floor(lock))), track=track)


def run_transistor_loop(corner, sweep, folder, cycles=TOP_CYCLES, phase_error=60e-12):
    """The whole loop on transistors. The sweep of the oscillator alone chooses the presets; a short open-loop
    run of the whole analog top then measures its own frequency there, whose loads and bias differ from the
    sweep's, and the presets are corrected by that before the closed-loop run."""
    presets = transistor_presets(sweep)
    _, frequency = feedback_alignment(corner, TOP, presets, Path(folder) / "preset")
    corrected = corrected_presets(presets, sweep, frequency)
    figures = run_loop(corner, TOP, corrected, phase_error, cycles, folder=folder)
    figures["sweep_presets"], figures["presets"], figures["sweep_frequency_hz"] = presets, corrected, frequency
    return figures


def phase_trace(folder, vdd=1.8):
    """Reference edge times and the phase error at each (fb minus ref, seconds) of a finished run."""
    table = measure.read_table(Path(folder) / "loop.txt")
    reference = edges(table, "v(ref)", vdd / 2)
    reference = reference[reference > FIRST_EDGE + REFERENCE_PERIOD / 2]
    return reference, measure.phase_errors(reference, edges(table, "v(fb)", vdd / 2), REFERENCE_PERIOD)


# The logic's supply power is not simulated. Until the flow reports it, the loop adds twice the plan's
# 2.0 mW budget for the reference-rate logic, so the power row errs on the safe side.
LOGIC_POWER_MW = 4.0


def run(corner):
    folder = corner.folder
    sweep = osc_bench.sweep_for_lock(corner, folder / "sweep", loads="cells")
    say(f"code sweep: band {sweep['band']}, track {sweep['track']}, locking fine code {sweep['lock_fine']:.2f}, "
        f"fine step {sweep['fine_step_hz'] / 1e6:.3f} MHz, tracking step {sweep['track_step_hz'] / 1e6:.3f} MHz, "
        f"{sweep['fine_equivalent']:.2f} fine units a tracking unit")
    result = run_transistor_loop(corner, sweep, folder / "loop")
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
