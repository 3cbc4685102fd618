"""The model against the loop bench's runs on the response to a phase step."""

import math

import numpy as np

from model import controller as twin
from model.loop import Loop, Trace
from model.parameters import FittedParameters
from model.plant import Codes

SETTLE_LIMIT = 200


class CompareError(RuntimeError):
    pass


def first_crossing(errors):
    """Edges from the first error to the first one of the other sign."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not math.isfinite(errors[0]) or errors[0] == 0:
        raise CompareError("no usable starting phase error")
    if not np.all(np.isfinite(errors)):
        raise CompareError("a phase error is not a number")
    changed = np.flatnonzero(np.sign(errors) != np.sign(errors[0]))
    if changed.size == 0:
        raise CompareError("the phase error never changes sign")
    return int(changed[0])


def crossing_time(errors, threshold=0.0):
    """Edges from the first error to the first crossing of the threshold, interpolated between the edges around it."""
    errors = np.asarray(errors, float) - threshold
    after = first_crossing(errors)
    return after - 1 + float(errors[after - 1] / (errors[after - 1] - errors[after]))


def held_loop(fitted):
    """The twin in manual mode with the presets held and the divider released, noise off, set up by the same
    register writes as the settling run."""
    loop = Loop(FittedParameters(fitted), noise=False)
    # the settling run writes the hand-off equivalent of its fitted steps, in 1/1024 fine unit
    loop.write(twin.EQUIV, int(round(twin.ONE * fitted["track_step_hz"] / fitted["fine_step_hz"])))
    loop.write(twin.PRESET, fitted["track"] << 16 | fitted["fine"] << 8 | fitted["band"])
    loop.write(twin.CTRL, 0b1101)
    count = loop.run(SETTLE_LIMIT, until=lambda run: run.outputs.state == twin.HOLD and run.controller.settled)
    if not (loop.outputs.state == twin.HOLD and loop.controller.settled):
        raise CompareError(f"the twin did not reach HOLD with the divider released in {count} edges")
    return loop


def model_response(fitted, start_phase_error_s, cycles):
    """Phase error at each edge from the comparison that the first loop step reads, which is start_phase_error_s.

    That comparison's edge is the one at which the write clearing hold takes effect, so the codes stay held over
    one more period and the loop's first step comes at the next edge, as in the settling run."""
    return released_response(held_loop(fitted), start_phase_error_s, cycles)


def released_response(loop, start_phase_error_s, cycles):
    outputs = loop.outputs
    loop.plant.settle(Codes(outputs.band, outputs.fine, outputs.prop, outputs.track), start_phase_error_s)
    loop.early, loop.fb_edges = loop.plant.retimed, 1
    loop.write(twin.CTRL, 0b0101)
    trace = Trace()
    loop.run(cycles - 1, trace=trace)
    if loop.outputs.state not in (twin.ACQUIRE, twin.TRACK):
        raise CompareError(f"the twin left the loop states (state {loop.outputs.state})")
    return [start_phase_error_s] + trace.phase_s


def step_response(fitted, start_phase_error_s, cycles, gear, before=(), boot_gear=0):
    """Phase error at each edge after a phase step, from the step's first comparison, whose error is
    start_phase_error_s, on the gains of the GEAR word gear.

    The twin holds fitted's codes. Without before, the gear is written in hold and the loop's first step reads the
    step's first comparison, as in model_response. before lists the decisions (1 early) that a run read from its
    release on, up to the edge that commits the gear write, in boot_gear: the twin replays them without the plant,
    so that its integrator, sigma-delta residue and run counts at the step are the run's own."""
    loop = held_loop(fitted)
    if not before:
        loop.write(twin.GEAR, gear)
        loop.run(1)
        if loop.outputs.state != twin.HOLD:
            raise CompareError(f"the twin left HOLD on the gear write (state {loop.outputs.state})")
        return released_response(loop, start_phase_error_s, cycles)

    controller = loop.controller
    loop.write(twin.GEAR, boot_gear)
    controller.edge(0, 1)
    loop.write(twin.CTRL, 0b0101)
    controller.edge(0, 1)
    for early in before[:-1]:
        controller.edge(early, 1)
    outputs = controller.outputs()
    loop.plant.settle(Codes(outputs.band, outputs.fine, outputs.prop, outputs.track), start_phase_error_s)
    loop.early, loop.fb_edges = int(before[-1]), 1
    loop.write(twin.GEAR, gear)
    trace = Trace()
    loop.run(cycles - 1, trace=trace)
    if loop.outputs.state not in (twin.ACQUIRE, twin.TRACK):
        raise CompareError(f"the twin left the loop states (state {loop.outputs.state})")
    return [start_phase_error_s] + trace.phase_s


def step_agreement(fitted, measured_errors_s, gear, before=(), boot_gear=0):
    """Model against the loop bench's transistor run on a phase step with the gains of the GEAR word gear.

    measured_errors_s are the run's phase errors (fb minus ref) from the step's first comparison on. fitted holds
    the codes, the frequency and the detector threshold (sampler_offset_s) that the twin starts from, and before
    and boot_gear are as in step_response. Both crossings of the threshold are interpolated between edges, and the
    model's error is on the time to the first one, in percent of the measured time."""
    measured = np.asarray(measured_errors_s, float)
    threshold = float(fitted["sampler_offset_s"])
    crossing_measured = crossing_time(measured, threshold)
    cycles = max(measured.size, 4 * math.ceil(crossing_measured))
    errors = step_response(fitted, float(measured[0]), cycles, gear, before, boot_gear)
    crossing_model = crossing_time(errors, threshold)
    return {"model_err_pct": 100.0 * abs(crossing_model - crossing_measured) / crossing_measured,
            "model_errors_s": [float(value) for value in errors],
            "first_crossing_model": crossing_model, "first_crossing_measured": crossing_measured}


def agreement(fitted, start_phase_error_s, measured_errors_s, release_index):
    """Model against the settling run from the same start in the same manual mode.

    measured_errors_s are the settling run's phase errors (fb minus ref) at its reference edges, and
    release_index the first edge at which its loop runs, where the error is start_phase_error_s. The model's
    error is on the count of edges from there to the first zero crossing, in percent of the measured count."""
    measured = np.asarray(measured_errors_s, float)
    if not 0 <= release_index < measured.size:
        raise CompareError(f"release index {release_index} lies outside the {measured.size} measured errors")
    if not math.isfinite(start_phase_error_s) or start_phase_error_s == 0:
        raise CompareError("the start phase error must be a non-zero number")
    following = measured[release_index:]
    if np.sign(following[0]) != np.sign(start_phase_error_s):
        raise CompareError("the measured error at the release has the other sign than the start error")
    crossing_measured = first_crossing(following)
    errors = model_response(fitted, start_phase_error_s, max(following.size, 4 * crossing_measured))
    crossing_model = first_crossing(errors)
    return {"model_err_pct": 100.0 * abs(crossing_model - crossing_measured) / crossing_measured,
            "model_errors_s": [float(value) for value in errors],
            "first_crossing_model": crossing_model, "first_crossing_measured": crossing_measured}
