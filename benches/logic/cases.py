"""Cases of bench logic. Each runs the RTL (or the twin alone) around the model's plant and returns its checks."""

import copy
import math
from pathlib import Path

import numpy as np

from model import controller as ctrl
from model.parameters import CornerParameters

from benches.logic.loop import ONE, Loop, true_equivalent

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_HZ = 100e6
TARGET_HZ = 3.2e9

# cycles of 10 ns
COLD_LOCK_LIMIT = 5000
RELOCK_LIMIT = 200
SETTLED_S = 7.5e-12
ENABLE, STANDBY, MANUAL, HOLD = 1, 2, 4, 8

# loop filter, gains in fine units and 1/1024 fine unit
KP_ACQUIRE, KI_ACQUIRE = 3, 96
INTEGRAL_MAX = 64 * ONE
HANDOFF_ZONE = 8
SHIFT_SUM = 4

# Oscillator offsets that leave the most frequency error after the band search and the trim of the tracking
# bank, found by sweeping the offset in steps of 0.25 MHz with seed 11.
WORST_ALIGNMENT_HZ = {"ss_hot": -13.75e6, "ff_cold": -2.0e6}

# Standby next to a hand-off zone, then a wake whose first feedback edge is placed from half an oscillator period
# early to one preset step and half a period late, the whole range that the preset search allows.
WAKES = (("top", 10, 940e-12), ("bottom", -10, -310e-12), ("bottom", 10, 470e-12), ("top", -10, 940e-12))
ZONE_EDGES = {"top": 54, "bottom": 10}


def parameters(corner):
    return CornerParameters.load(ROOT / f"tests/cases/corner_{corner}.json")


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, name, passed, detail=""):
        self.checks.append((name, bool(passed), str(detail)))
        return bool(passed)

    def close(self, loop):
        self.checks += loop.invariants()
        return self


def settled_from(phases, start, tolerance=SETTLED_S, tail=64):
    """First index at or after start from which every phase sample stays within tolerance of the mean of the last
    tail samples, or None."""
    values = np.asarray(phases[start:], float)
    if values.size < tail or not np.all(np.isfinite(values[-tail:])):
        return None
    centre = float(np.mean(values[-tail:]))
    outside = np.flatnonzero(~(np.abs(values - centre) <= tolerance))
    if outside.size == 0:
        return start
    index = int(outside[-1]) + 1
    return start + index if index < values.size - tail // 2 else None


def searched_preset(loop):
    """The preset that the search would accept: the first feedback edge the least behind the reference edge."""
    rises = loop.parameters.divider["first_rise_s"]
    late = [(rise - 1 / REFERENCE_HZ, preset) for preset, rise in enumerate(rises) if rise > 1 / REFERENCE_HZ]
    return min(late)[1]


def codes_near(plant, frequency_hz, track=16):
    """Band and fine code, prop at one unit, whose frequency is nearest the target, tracking bank at track."""
    best = None
    for band in range(32):
        for fine in range(65):
            error = abs(plant.frequency_of(band, fine, 1, track) - frequency_hz)
            if best is None or error < best[0]:
                best = (error, band, fine)
    return best[1], best[2]


async def start_cold(loop, case, limit=COLD_LOCK_LIMIT, reset=True):
    """Cold start; returns the cycles from the enable to the lock flag, or None."""
    if reset:
        await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    begin = loop.now
    cycles = await loop.run(limit, until=lambda out: out.lock)
    case.check("cold start flags lock within 50 us", cycles is not None,
               f"{loop.now - begin} cycles, state {ctrl.STATE_NAMES[loop.last.state]}")
    return cycles


async def start_manual(loop, band, fine, track, divider=0, hold=False, oscillator_wait=40):
    await loop.reset()
    await loop.write(ctrl.TIMING, oscillator_wait << 8)
    await loop.write(ctrl.PRESET, track << 16 | fine << 8 | band)
    await loop.write(ctrl.DIVIDER, divider)
    await loop.write(ctrl.CTRL, ENABLE | MANUAL | (HOLD if hold else 0))


async def standby_and_wake(loop, case, degrees, label, stay=100):
    """Standby from lock, the temperature moved by degrees, then wake. Checks the codes kept and the relock."""
    await loop.write(ctrl.CTRL, ENABLE | STANDBY)
    entered = await loop.run(10, until=lambda out: out.state == ctrl.STANDBY)
    case.check(f"{label}: standby entered from tracking", entered is not None, ctrl.STATE_NAMES[loop.last.state])
    kept = (loop.last.band, loop.twin.integral, loop.last.track, loop.twin.equivalent)
    loop.plant.temperature_c = loop.plant.temperature_c + degrees
    await loop.run(stay)
    held = (loop.last.band, loop.twin.integral, loop.last.track, loop.twin.equivalent)
    case.check(f"{label}: standby keeps band, integrator, track and equivalent", held == kept, f"{kept} then {held}")
    case.check(f"{label}: oscillator, divider and buffer off in standby",
               not (loop.last.osc_en or loop.last.buf_en or loop.last.div_rst_n or loop.last.bias_en or loop.last.lock))
    return await wake(loop, case, label)


async def wake(loop, case, label, observe=400):
    await loop.write(ctrl.CTRL, ENABLE | (loop.twin.manual << 2))
    begin = loop.now
    locked = await loop.run(observe, until=lambda out: out.lock)
    await loop.run(observe - (locked or observe))
    states = {out.state for out in loop.record.outputs[begin:]}
    case.check(f"{label}: wake runs no band search", ctrl.BAND_SEARCH not in states and ctrl.PRESET_SEARCH not in states,
               sorted(ctrl.STATE_NAMES[state] for state in states))
    settled = settled_from(loop.record.phase_s, begin)
    case.check(f"{label}: phase settles within 2 us of the wake", settled is not None and settled - begin <= RELOCK_LIMIT,
               f"{None if settled is None else settled - begin} cycles")
    case.check(f"{label}: lock flagged again after the wake", locked is not None, f"{locked} cycles")
    return locked


# cases

async def cold_start(dut, corner, divider_order="measured", design_equivalent=None):
    name = f"cold start at {corner}" + ("" if divider_order == "measured" else f", {divider_order} divider")
    if design_equivalent is not None:
        name += f", EQUIV {design_equivalent} before the measurement"
    case = Case(name)
    corner_parameters = parameters(corner)
    if divider_order == "reversed":
        corner_parameters = reversed_divider(corner_parameters)
    loop = Loop(corner_parameters, dut=dut, seed=11)
    if design_equivalent is not None:
        await loop.reset()
        await loop.write(ctrl.EQUIV, design_equivalent)
    cycles = await start_cold(loop, case, reset=design_equivalent is None)
    if cycles is None:
        return case.close(loop)

    # the first edge after the preset search follows the reference edge
    starts = [index for index, out in enumerate(loop.record.outputs) if out.state == ctrl.ACQUIRE]
    first = loop.record.phase_s[starts[0]] if starts else math.nan
    case.check("preset search puts the first feedback edge 0 to 1 ns behind the reference", 0 < first < 1e-9,
               f"{first * 1e12:.0f} ps with preset {loop.last.div_preset}")
    check_equivalent(loop, case)
    status, _ = await loop.read(ctrl.STATUS)
    case.check("STATUS shows lock, tracking gear and a valid band", status & 0x3E0 == 0x260, hex(status))
    divider, _ = await loop.read(ctrl.DIVIDER)
    case.check("DIVIDER reads the preset in use", divider == loop.last.div_preset, f"{divider}, {loop.last.div_preset}")
    begin = loop.now
    await loop.run(2000)
    drops = sum(1 for out in loop.record.outputs[begin:] if not out.lock)
    case.check("lock held for 20 us", drops == 0, f"{drops} cycles unlocked")
    spread = np.ptp(np.asarray(loop.record.phase_s[-20:]))
    case.check("phase spread of the last 20 cycles within 15 ps", spread <= 15e-12, f"{spread * 1e12:.1f} ps")
    return case.close(loop)


def check_equivalent(loop, case):
    """The cold-start measurement: two steps of the tracking bank and the equivalent within 2% of the plant's."""
    measuring = [out for out in loop.record.outputs if out.state == ctrl.MEASURE]
    case.check("equivalent measured in acquisition gear", measuring and not any(out.gear for out in measuring),
               f"{len(measuring)} cycles, {sum(out.gear for out in measuring)} in tracking gear")
    steps = [index for index, out in enumerate(loop.record.outputs) if out.handoff and out.state == ctrl.MEASURE]
    if case.check("equivalent measured by two steps of the tracking bank", len(steps) == 2, f"{len(steps)} steps"):
        # the track output moves with the flag, one edge after the integral takes the step
        before, after = loop.record.outputs[steps[0] - 1], loop.record.outputs[steps[0]]
        low = min(before.track, after.track)
        fine = loop.record.integral[steps[0] - 2] / ONE
        if after.track < before.track:
            fine = loop.record.integral[steps[1] - 2] / ONE
        truth = true_equivalent(loop.plant, before.band, fine, low)
        measured = loop.twin.equivalent
        case.check("measured equivalent within 2% of the plant's", abs(measured / truth - 1) <= 0.02,
                   f"{measured} against {truth:.0f}")


async def worst_alignment(dut, corner):
    """Cold start with the chosen band and the trimmed tracking bank leaving the most frequency error, which the
    loop must take up in wake gear and with hand-offs before it can measure the equivalent."""
    case = Case(f"cold start at the worst band alignment at {corner}")
    loop = Loop(parameters(corner), dut=dut, seed=11, offset_hz=WORST_ALIGNMENT_HZ[corner])
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    begin = loop.now
    await loop.run(COLD_LOCK_LIMIT, until=lambda out: out.state == ctrl.ACQUIRE)
    out = loop.last
    left = loop.plant.frequency_of(out.band, 32, 1, out.track) - TARGET_HZ
    case.check("band search and trim leave at least 6 MHz", abs(left) >= 6e6,
               f"{left / 1e6:+.2f} MHz at band {out.band}, track {out.track}")
    locked = await loop.run(COLD_LOCK_LIMIT - (loop.now - begin), until=lambda out: out.lock)
    case.check("cold start flags lock within 50 us", locked is not None,
               f"{loop.now - begin} cycles, state {ctrl.STATE_NAMES[loop.last.state]}")
    check_equivalent(loop, case)
    begin = loop.now
    await loop.run(1000)
    drops = sum(1 for out in loop.record.outputs[begin:] if not out.lock)
    case.check("lock held for 10 us", drops == 0, f"{drops} cycles unlocked")
    return case.close(loop)


def offset_for(loop, fine):
    """Plant offset at which the loop settles with the integrator at fine (fine units, fractions allowed)."""
    out = loop.last
    low = min(int(fine), 63)
    below, above = (loop.plant.frequency_of(out.band, code, 1, out.track) - loop.plant.offset_hz
                    for code in (low, low + 1))
    return TARGET_HZ - (below + (fine - low) * (above - below))


async def place_integrator(loop, fine, rate_hz=8e3, settle=500):
    """Ramp the plant's offset to where the loop settles with the integrator at the given fine code, then let it
    settle."""
    wanted = offset_for(loop, fine)
    while abs(wanted - loop.plant.offset_hz) > rate_hz:
        loop.plant.offset_hz += math.copysign(rate_hz, wanted - loop.plant.offset_hz)
        await loop.cycle()
    loop.plant.offset_hz = wanted
    await loop.run(settle)


async def wake_edges(dut, corner):
    """Standby with the integrator next to either hand-off zone, 10 C either way, and wakes with the first feedback
    edge from 310 ps early to 940 ps late. Each must settle and flag lock within 2 us and keep the flag."""
    case = Case(f"wakes with the first edge -310 to +940 ps at {corner}")
    loop = Loop(parameters(corner), dut=dut, seed=23)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    for zone, degrees, edge_s in WAKES:
        label = f"{zone} zone, {degrees:+d} C, {edge_s * 1e12:+.0f} ps"
        await place_integrator(loop, ZONE_EDGES[zone])
        case.check(f"{label}: integrator next to the zone before standby",
                   abs(loop.twin.integral / ONE - ZONE_EDGES[zone]) <= 1.5, f"{loop.twin.integral / ONE:.2f}")
        await loop.write(ctrl.CTRL, ENABLE | STANDBY)
        entered = await loop.run(200, until=lambda out: out.state == ctrl.STANDBY)
        if not case.check(f"{label}: standby entered", entered is not None, ctrl.STATE_NAMES[loop.last.state]):
            return case.close(loop)
        loop.plant.temperature_c += degrees
        await loop.run(100)
        loop.plant.release_phase_error_s = edge_s
        await loop.write(ctrl.CTRL, ENABLE)
        begin = loop.now
        await loop.run(400)
        settled = settled_from(loop.record.phase_s, begin)
        case.check(f"{label}: phase settles within 2 us of the wake",
                   settled is not None and settled - begin <= RELOCK_LIMIT,
                   f"{None if settled is None else settled - begin} cycles")
        flags = [out.lock for out in loop.record.outputs[begin:]]
        first = flags.index(1) if 1 in flags else None
        case.check(f"{label}: lock flagged within 2 us of the wake", first is not None and first < RELOCK_LIMIT,
                   f"{first} cycles")
        if first is not None:
            case.check(f"{label}: lock held once flagged", all(flags[first:]),
                       f"{flags[first:].count(0)} cycles unlocked")
    return case.close(loop)


def reversed_divider(corner_parameters):
    """The divider counting the other way: each preset step delays the first rising edge by one div_cml period."""
    changed = copy.deepcopy(corner_parameters)
    divider = changed.divider
    period = 2 / divider["input_hz"]
    offset = divider["first_rise_s"][7] - period
    divider["first_rise_s"] = [offset + (preset + 1) * period for preset in range(16)]
    divider["high_in_reset"] = [preset >= 8 for preset in range(16)]
    divider["first_fall_s"] = [offset + (preset - 7) * period if preset >= 8 else None for preset in range(16)]
    return CornerParameters(changed.corner, changed.temperature_c, changed.oscillator, changed.noise, divider,
                            changed.sampler, changed.generated_by)


async def standby_temperature(dut, corner, degrees):
    case = Case(f"standby and wake at {corner}, {degrees:+d} C")
    loop = Loop(parameters(corner), dut=dut, seed=12)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    await loop.run(300)
    await standby_and_wake(loop, case, degrees, "first")
    await loop.run(300)
    await standby_and_wake(loop, case, -degrees, "second")
    return case.close(loop)


async def standby_in_state(dut, state, degrees):
    """A request made in the given state is held, shown as pending, and taken only in tracking gear."""
    name = ctrl.STATE_NAMES[state]
    case = Case(f"standby requested in {name}")
    plant_scale = 0.9 if state == ctrl.FAILURE else 1.0
    loop = Loop(parameters("tt"), dut=dut, seed=13, scale=plant_scale)
    await loop.reset()
    if state == ctrl.HOLD:
        band, fine = codes_near(loop.plant, TARGET_HZ + 1e6)
        await start_manual(loop, band, fine, 16, divider=searched_preset(loop), hold=True)
    elif state in (ctrl.STANDBY, ctrl.WAKE_BIAS, ctrl.WAKE_OSC, ctrl.WAKE):
        if await start_cold(loop, case) is None:
            return case.close(loop)
        await loop.run(200)
        await loop.write(ctrl.CTRL, ENABLE | STANDBY)
        await loop.run(50)
        if state != ctrl.STANDBY:
            await loop.write(ctrl.CTRL, ENABLE)
    elif state != ctrl.OFF:
        await loop.write(ctrl.CTRL, ENABLE)

    reached = state == ctrl.OFF or await loop.run(6000, until=lambda out: out.state == state) is not None
    if state == ctrl.WAKE:
        await loop.run(100)
    if not case.check(f"{name} reached", reached, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    control = ENABLE | STANDBY | (MANUAL | HOLD if state == ctrl.HOLD else 0)
    await loop.write(ctrl.CTRL, control)
    if state == ctrl.HOLD:
        await loop.run(20)
        await loop.write(ctrl.CTRL, ENABLE | STANDBY | MANUAL)

    if state == ctrl.FAILURE:
        await loop.run(100)
        case.check("no standby and nothing pending in FAILURE",
                   loop.last.state == ctrl.FAILURE and not loop.twin.standby_pending, ctrl.STATE_NAMES[loop.last.state])
        return case.close(loop)

    begin = loop.now
    entered = await loop.run(7000, until=lambda out: out.state == ctrl.STANDBY)
    before = loop.record.outputs[begin:-1]
    case.check("standby entered once the loop is in tracking gear", entered is not None,
               ctrl.STATE_NAMES[loop.last.state])
    waited = [out for out in before if out.state != ctrl.STANDBY]
    case.check("request shown as pending until standby", all(out.standby_pending for out in waited),
               f"{sum(1 for out in waited if not out.standby_pending)} of {len(waited)} cycles not pending")
    if entered is None:
        return case.close(loop)
    case.check("pending clears in standby", not loop.last.standby_pending)
    loop.plant.temperature_c = loop.plant.temperature_c + degrees
    await loop.run(100)
    await wake(loop, case, f"{degrees:+d} C")
    return case.close(loop)


async def standby_after_search(dut):
    """Standby requested 50 cycles after the search, and again 1 us into the wake, each followed by 10 C."""
    case = Case("standby 50 cycles after the search and 1 us into a wake")
    loop = Loop(parameters("ss_hot"), dut=dut, seed=14)
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    await loop.run(6000, until=lambda out: out.state == ctrl.ACQUIRE)
    await loop.run(50)
    await loop.write(ctrl.CTRL, ENABLE | STANDBY)
    entered = await loop.run(3000, until=lambda out: out.state == ctrl.STANDBY)
    case.check("first request taken in tracking gear", entered is not None, ctrl.STATE_NAMES[loop.last.state])
    loop.plant.temperature_c -= 10
    await loop.run(100)
    await loop.write(ctrl.CTRL, ENABLE)
    await loop.run(100)
    await loop.write(ctrl.CTRL, ENABLE | STANDBY)
    begin = loop.now
    entered = await loop.run(3000, until=lambda out: out.state == ctrl.STANDBY)
    case.check("second request, 1 us into the wake, taken in tracking gear", entered is not None)
    waited = loop.record.outputs[begin:-1]
    case.check("second request pending until then", waited and all(out.standby_pending for out in waited)
               and any(out.state == ctrl.WAKE for out in waited), f"{len(waited)} cycles")
    loop.plant.temperature_c -= 10
    await loop.run(100)
    await wake(loop, case, "after the second standby")
    return case.close(loop)


async def out_of_reach(dut, scale):
    direction = "slow" if scale < 1 else "fast"
    case = Case(f"reference out of reach, oscillator {abs(scale - 1) * 100:.0f}% {direction}")
    loop = Loop(parameters("tt"), dut=dut, seed=15, scale=scale)
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    failed = await loop.run(4000, until=lambda out: out.state == ctrl.FAILURE)
    await loop.run(100)
    case.check("band search ends in FAILURE", failed is not None, ctrl.STATE_NAMES[loop.last.state])
    case.check("search stopped at the end band", loop.last.band == (31 if scale < 1 else 0), loop.last.band)
    case.check("lock never flagged", not any(out.lock for out in loop.record.outputs))
    status, _ = await loop.read(ctrl.STATUS)
    case.check("STATUS shows the failure and no valid band", status & 0x320 == 0x100, hex(status))
    case.check("everything off in FAILURE",
               not (loop.last.bias_en or loop.last.osc_en or loop.last.buf_en or loop.last.div_rst_n))
    await loop.write(ctrl.CTRL, 0)
    await loop.run(2)
    case.check("clearing enable leaves FAILURE", loop.last.state == ctrl.OFF, ctrl.STATE_NAMES[loop.last.state])
    return case.close(loop)


async def saturation(dut):
    """The oscillator drifts beyond the fine and tracking banks: one more band search, and failure the second
    time. The drift is a few hundred times faster than the temperature ramp but slow for the loop."""
    case = Case("saturation re-runs the band search once, then fails")
    loop = Loop(parameters("tt"), dut=dut, seed=16)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    first_band = loop.last.band

    async def drift(limit):
        for _ in range(limit):
            loop.plant.offset_hz -= 5e3
            out = await loop.cycle()
            if out.state in (ctrl.BAND_SEARCH, ctrl.FAILURE):
                return out.state
        return None

    found = await drift(30000)
    case.check("saturation starts a second band search", found == ctrl.BAND_SEARCH, ctrl.STATE_NAMES[loop.last.state])
    saturated = loop.record.outputs[-2]
    case.check("fine and tracking banks at their top before the search", saturated.fine == 64 and saturated.track == 32,
               f"fine {saturated.fine}, track {saturated.track}")
    locked = await loop.run(6000, until=lambda out: out.lock)
    case.check("second search finds another band and locks", locked is not None and loop.last.band != first_band,
               f"band {first_band} then {loop.last.band}")
    found = await drift(30000)
    case.check("a second saturation ends in FAILURE", found == ctrl.FAILURE, ctrl.STATE_NAMES[loop.last.state])
    return case.close(loop)


def first_index(outputs, start, condition):
    return next((index for index in range(start, len(outputs)) if condition(outputs[index])), None)


def check_closed_span(case, label, outputs, start, end):
    """The bypass closed on every edge from start up to end and open on the edges at start - 1 and end."""
    if not case.check(f"{label}: span found", start is not None and end is not None, f"edges {start} to {end}"):
        return
    open_edges = sum(1 for out in outputs[start:end] if not out.bias_bypass)
    case.check(f"{label}: bypass closed on every edge of the span", open_edges == 0,
               f"{open_edges} of {end - start} edges open")
    case.check(f"{label}: bypass open on the edges either side", not (outputs[start - 1].bias_bypass
                                                                      or outputs[end].bias_bypass),
               f"{outputs[start - 1].bias_bypass}, {outputs[end].bias_bypass}")


async def bias_bypass(dut):
    """The switch across the tail filter's resistor at a cold start, in tracking and standby, at a wake and through a
    second band search after saturation."""
    case = Case("bias bypass at cold start, wake and a second band search")
    loop = Loop(parameters("tt"), dut=dut, seed=24)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    outputs = loop.record.outputs

    # cold start: from the bias enable to the edge that starts the preset search
    start = first_index(outputs, 0, lambda out: out.bias_en)
    end = first_index(outputs, 0, lambda out: out.state == ctrl.PRESET_SEARCH)
    check_closed_span(case, "cold start", outputs, start, end)
    if end is not None:
        searched = sum(1 for out in outputs[start:end] if out.state == ctrl.BAND_SEARCH)
        case.check("cold start: the span holds the whole band search", searched >= 6 * 520
                   and outputs[end - 1].state == ctrl.BAND_SEARCH, f"{searched} edges in BAND_SEARCH")

    # tracking, standby and the wake
    await loop.run(300)
    await loop.write(ctrl.CTRL, ENABLE | STANDBY)
    entered = await loop.run(200, until=lambda out: out.state == ctrl.STANDBY)
    if not case.check("standby entered", entered is not None, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    await loop.run(100)
    await loop.write(ctrl.CTRL, ENABLE)
    begin = loop.now
    locked = await loop.run(400, until=lambda out: out.lock)
    case.check("lock flagged again after the wake", locked is not None, f"{locked} cycles")
    start = first_index(outputs, begin, lambda out: out.bias_en)
    end = None if start is None else first_index(outputs, start, lambda out: out.div_rst_n)
    check_closed_span(case, "wake", outputs, start, end)
    if end is not None:
        case.check("wake: bypass opens on the edge that releases the divider into WAKE",
                   outputs[end].state == ctrl.WAKE and not outputs[end - 1].div_rst_n,
                   ctrl.STATE_NAMES[outputs[end].state])
    for state in (ctrl.TRACK, ctrl.STANDBY):
        seen = [out.bias_bypass for out in outputs if out.state == state]
        case.check(f"bypass open in {ctrl.STATE_NAMES[state]}", seen and not any(seen),
                   f"{sum(seen)} of {len(seen)} edges closed")

    # a drift past both banks starts the second search
    begin = loop.now
    for _ in range(30000):
        loop.plant.offset_hz -= 5e3
        out = await loop.cycle()
        if out.state in (ctrl.BAND_SEARCH, ctrl.FAILURE):
            break
    if not case.check("saturation starts a second band search", loop.last.state == ctrl.BAND_SEARCH,
                      ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    await loop.run(6 * 520 + 10, until=lambda out: out.state != ctrl.BAND_SEARCH)
    start = first_index(outputs, begin, lambda out: out.state == ctrl.BAND_SEARCH)
    end = first_index(outputs, start, lambda out: out.state != ctrl.BAND_SEARCH)
    check_closed_span(case, "second band search", outputs, start, end)
    if end is not None:
        case.check("second band search ends in the preset search", outputs[end].state == ctrl.PRESET_SEARCH,
                   ctrl.STATE_NAMES[outputs[end].state])
    return case.close(loop)


async def beat(dut):
    """The oscillator a sixth fast with the banks frozen: the decisions beat every six cycles, which keeps the
    decision window inside the lock limits, so only the feedback count stands between the beat and a lock flag."""
    case = Case("beat near lock")
    corner_parameters = parameters("tt")
    loop = Loop(corner_parameters, dut=dut, seed=17, scale=7 / 6)
    band, fine = codes_near(loop.plant, TARGET_HZ * 7 / 6)
    await loop.reset()
    await loop.write(ctrl.GEAR, 2 | 4)
    await start_manual(loop, band, fine, 16)
    await loop.write(ctrl.GEAR, 2 | 4)
    begin = loop.now
    windows = 0
    for _ in range(1500):
        await loop.cycle()
        history = loop.twin.history
        changes = bin((history ^ history >> 1) & ((1 << 62) - 1)).count("1")
        if (loop.twin.filled == 64 and 27 <= bin(history).count("1") <= 36 and changes >= 16
                and not ctrl.long_run(history, 63)):
            windows += 1
    case.check("the beat keeps the decision window within the lock limits", windows > 100, f"{windows} cycles")
    case.check("lock never flagged during the beat", not any(out.lock for out in loop.record.outputs[begin:]))
    case.check("loop held in TRACK through the beat", loop.last.state == ctrl.TRACK, ctrl.STATE_NAMES[loop.last.state])
    return case.close(loop)


async def wake_error(dut, late_s=300e-12, offset_hz=-3e6, observe=500, held=False):
    case = Case(f"wake {late_s * 1e12:.0f} ps late and {offset_hz / 1e6:+.0f} MHz")
    loop = Loop(parameters("ss_hot"), dut=dut, seed=18)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    await loop.run(200)
    await loop.write(ctrl.CTRL, ENABLE | STANDBY)
    await loop.run(100)
    loop.plant.offset_hz += offset_hz
    loop.plant.release_phase_error_s = late_s
    await loop.write(ctrl.CTRL, ENABLE)
    begin = loop.now
    await loop.run(observe)
    phases = np.asarray(loop.record.phase_s[begin:])
    locks = [index for index, out in enumerate(loop.record.outputs[begin:]) if out.lock]
    early_lock = [index for index in locks if index < 32 or np.nanmax(np.abs(phases[index - 32:index + 1])) > 50e-12]
    case.check("no lock flag before the phase has settled", not early_lock, f"{len(early_lock)} cycles")
    settled = settled_from(loop.record.phase_s, begin)
    case.check("phase settles within 2 us of the wake", settled is not None and settled - begin <= RELOCK_LIMIT,
               f"{None if settled is None else settled - begin} cycles")
    case.check("lock flagged after the phase settles", bool(locks), "never")
    if held and locks:
        drops = sum(1 for out in loop.record.outputs[begin + locks[0]:] if not out.lock)
        case.check("lock held once flagged", drops == 0, f"{drops} cycles unlocked")
    return case.close(loop)


def integral_offset_hz(loop, index):
    """Frequency error of the integrator's code at a recorded cycle, without the proportional term."""
    out = loop.record.outputs[index]
    fine = loop.record.integral[index] / ONE
    low = int(fine)
    frequency = loop.plant.frequency_of(out.band, low, 1, out.track)
    if low < 64:
        above = loop.plant.frequency_of(out.band, low + 1, 1, out.track)
        frequency += (fine - low) * (above - frequency)
    return frequency - TARGET_HZ


async def first_crossing(dut):
    """Released 60 ps late with the oscillator 2 MHz fast, so the phase first crosses zero with about 2 MHz left."""
    case = Case("2 MHz left at the first crossing")
    loop = Loop(parameters("ss_hot"), dut=dut, seed=19)
    band, fine = codes_near(loop.plant, TARGET_HZ + 2e6)
    loop.plant.release_phase_error_s = 60e-12
    await start_manual(loop, band, fine, 16)
    await loop.run(3000, until=lambda out: out.state == ctrl.ACQUIRE)
    begin = loop.now
    await loop.run(1500)
    outputs = loop.record.outputs[begin:]
    phases = np.asarray(loop.record.phase_s[begin:])
    crossing = next((index for index in range(1, phases.size) if phases[index] < 0), None)
    if not case.check("phase crosses zero", crossing is not None):
        return case.close(loop)
    left = integral_offset_hz(loop, begin + crossing)
    case.check("more than 1.5 MHz left in the integrator at the first crossing", abs(left) > 1.5e6,
               f"{left / 1e6:.2f} MHz")
    case.check("no gear shift at the first crossing", not any(out.gear for out in outputs[:crossing + 3]))
    shift = next((index for index, out in enumerate(outputs) if out.gear), None)
    error = abs(integral_offset_hz(loop, begin + shift)) if shift is not None else math.inf
    case.check("gear shifts with under 0.5 MHz left in the integrator", error < 0.5e6, f"{error / 1e6:.2f} MHz")
    case.check("phase after the crossing stays within 250 ps", np.nanmax(np.abs(phases[crossing:])) < 250e-12,
               f"{np.nanmax(np.abs(phases[crossing:])) * 1e12:.0f} ps")
    case.check("lock flagged", any(out.lock for out in outputs))
    return case.close(loop)


async def wrong_equivalent(dut):
    """A hand-off with the equivalent 5% high keeps lock, and its residual moves the equivalent toward the truth."""
    case = Case("hand-off with a 5% wrong equivalent")
    loop = Loop(parameters("tt"), dut=dut, seed=20)
    if await start_cold(loop, case) is None:
        return case.close(loop)

    # walk the fine code up to the edge of the top zone, then creep into it
    while loop.twin.integral // ONE < 53:
        loop.plant.offset_hz -= 2e3
        await loop.cycle()
    await loop.run(400)
    out = loop.last
    truth = true_equivalent(loop.plant, out.band, loop.twin.integral / ONE - 4, out.track)
    wrong = round(truth * 1.05)
    await loop.write(ctrl.EQUIV, wrong)
    begin = loop.now
    handoff = None
    for count in range(6000):
        loop.plant.offset_hz -= 400
        out = await loop.cycle()
        if out.handoff and handoff is None:
            handoff = loop.now - 1
        if handoff is not None and loop.now - handoff > 300:
            break
    if not case.check("hand-off made", handoff is not None):
        return case.close(loop)
    drops = sum(1 for out in loop.record.outputs[begin:] if not out.lock)
    case.check("lock held through the hand-off", drops == 0, f"{drops} cycles unlocked")
    excursion = np.nanmax(np.abs(np.asarray(loop.record.phase_s[handoff:])))
    case.check("phase within 40 ps through the hand-off", excursion < 40e-12, f"{excursion * 1e12:.1f} ps")
    after = loop.twin.equivalent
    case.check("refinement halves the error of the equivalent at least", abs(after - truth) <= 0.6 * abs(wrong - truth),
               f"{wrong} then {after}, plant {truth:.0f}")
    return case.close(loop)


async def acquisition_handoffs(dut):
    """Acquisition from 15 MHz slow with the fine code near its top: hand-offs while the integrator ramps must
    not teach the equivalent a wrong value."""
    case = Case("hand-offs during acquisition")
    loop = Loop(parameters("tt"), dut=dut, seed=21)
    band, fine = codes_near(loop.plant, TARGET_HZ - 15e6)
    truth = true_equivalent(loop.plant, band, 56, 16)
    start = loop.twin.equivalent
    loop.plant.release_phase_error_s = 40e-12
    await start_manual(loop, band, min(fine + 0, 50), 16)
    begin = loop.now
    locked = await loop.run(4000, until=lambda out: out.lock)
    outputs = loop.record.outputs[begin:]
    during = sum(1 for out in outputs if out.handoff and not out.gear)
    case.check("hand-offs made in acquisition gear", during >= 2, f"{during}")
    worst = max(abs(value - truth) for value in loop.record.equivalent[begin:])
    case.check("equivalent never moved away from the plant's by more than 1%", worst <= abs(start - truth) + 0.01 * truth,
               f"start {start}, worst error {worst:.0f}, plant {truth:.0f}")
    case.check("lock flagged", locked is not None)
    return case.close(loop)


def longest_run(decisions):
    longest = length = 0
    previous = None
    for decision in decisions:
        length = length + 1 if decision == previous else 1
        previous = decision
        longest = max(longest, length)
    return longest


def shift_window(decisions):
    """The acquisition gear's shift window on the newest 32 decisions (newest last)."""
    window = list(decisions[-32:])
    changes = sum(1 for older, newer in zip(window, window[1:]) if older != newer)
    return (len(window) == 32 and changes >= 8 and longest_run(window) <= 8
            and 16 - SHIFT_SUM // 2 <= sum(window) <= 16 + SHIFT_SUM // 2)


def refinements(loop, begin, end=None):
    """Edges from begin to end at which the equivalent changed outside the measurement. A refinement whose
    correction rounds to zero leaves the register as it was and is not counted."""
    equivalents = loop.record.equivalent
    end = len(equivalents) if end is None else end
    return [index for index in range(max(begin, 1), end) if equivalents[index] != equivalents[index - 1]
            and loop.record.outputs[index].state != ctrl.MEASURE]


async def creep_to_handoff(loop, zone, rate_hz=200.0, limit=8000):
    """Move the plant slowly toward the zone until a hand-off; returns the index of its flag, or None."""
    sign = -1 if zone == "top" else 1
    for _ in range(limit):
        loop.plant.offset_hz += sign * rate_hz
        out = await loop.cycle()
        if out.handoff:
            return loop.now - 1
    return None


async def shift_residual(dut, left_hz):
    """Cold start with the plant moved on the edge that shows the tracking gear, so that the integrator is left_hz
    off the frequency that the loop needs."""
    direction = "slow" if left_hz < 0 else "fast"
    case = Case(f"{abs(left_hz) / 1e6:.1f} MHz left at the shift into tracking gear, oscillator {direction}")
    loop = Loop(parameters("tt"), dut=dut, seed=25)
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    shifted = await loop.run(COLD_LOCK_LIMIT, until=lambda out: out.gear)
    if not case.check("loop shifts into tracking gear", shifted is not None, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    shift = loop.now - 1
    left = integral_offset_hz(loop, shift)
    loop.plant.offset_hz += left_hz - left

    locked = await loop.run(3000, until=lambda out: out.lock)
    case.check("lock flagged after the shift", locked is not None, f"{loop.now - shift} cycles")
    if locked is None:
        return case.close(loop)
    await loop.run(2000)
    first = shift + next(index for index, out in enumerate(loop.record.outputs[shift:]) if out.lock)
    drops = sum(1 for out in loop.record.outputs[first:] if not out.lock)
    largest = np.nanmax(np.abs(np.asarray(loop.record.phase_s[shift:])))
    run = longest_run(loop.record.early[shift:])
    report = (f"{drops} cycles unlocked; {left / 1e6:+.3f} MHz left by the loop itself, lock {first - shift} cycles "
              f"after the shift, phase up to {largest * 1e12:.1f} ps and runs up to {run} decisions after it")
    print(f"{case.name}: {report}")
    case.check("lock held once flagged", drops == 0, report)
    return case.close(loop)


async def shift_on_newest(dut):
    """Decisions forced so that the acquisition window first holds with the newest decision: the gear changes and
    the correction reaches the integrator on the next edge."""
    case = Case("first gear shift on the newest decision of the window")
    loop = Loop(parameters("tt"), dut=dut, seed=26)
    band, _ = codes_near(loop.plant, TARGET_HZ)
    await start_manual(loop, band, 32, 16)
    reached = await loop.run(3000, until=lambda out: out.state == ctrl.ACQUIRE)
    if not case.check("manual start reaches ACQUIRE", reached is not None, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)

    # Runs of nine hold the window off, then a third of the decisions early, then alternate signs. The script
    # ends before a 64-decision window free of long runs could flag lock on a phase that the plant does not have.
    runs, thirds = ([1] * 9 + [0] * 9) * 8, [0, 0, 1] * 12
    script = runs + thirds + [1, 0] * 14
    decisions = iter(script)
    loop.decide = lambda loop: next(decisions, None)
    begin = loop.now
    rtl_integral = {}
    for _ in range(len(script) + 1):
        await loop.cycle()
        rtl_integral[loop.now - 1] = loop.probe("integral")
    loop.decide = None

    # the script's first decision is taken on the edge after begin
    alternating = begin + 1 + len(runs) + len(thirds)
    decisions = loop.record.early
    expected = next((index for index in range(begin + 64, loop.now) if shift_window(decisions[index - 31:index + 1])),
                    None)
    if not case.check("window first holds in the alternating decisions", expected is not None
                      and expected >= alternating and not shift_window(decisions[expected - 32:expected]),
                      f"edge {None if expected is None else expected - alternating} of the alternation"):
        return case.close(loop)
    shifted = next((index for index in range(begin, loop.now) if loop.record.outputs[index].gear), None)
    case.check("tracking gear on the edge after the window holds", shifted == expected + 1,
               f"window at {expected - begin}, gear at {None if shifted is None else shifted - begin}")

    early32 = sum(decisions[expected - 31:expected + 1])
    step = -KI_ACQUIRE if decisions[expected + 1] else KI_ACQUIRE
    wanted = step + KP_ACQUIRE * (32 - 2 * early32) * 32
    moved = loop.record.integral[expected + 1] - loop.record.integral[expected]
    case.check("integrator takes its step and the shift correction on that edge", moved == wanted,
               f"{moved} against {wanted}, {early32} early in the window")
    if rtl_integral.get(expected) is not None and rtl_integral.get(expected + 1) is not None:
        moved = rtl_integral[expected + 1] - rtl_integral[expected]
        case.check("RTL integrator takes the same step", moved == wanted, f"{moved} against {wanted}")
    return case.close(loop)


async def zone_edge_handoffs(dut):
    """Hand-offs with the integrator one step inside or outside either zone and the decision forced either way on
    that edge. Every one must be followed by a refinement."""
    case = Case("hand-offs at the zone edges with either decision, each refined")
    loop = Loop(parameters("tt"), dut=dut, seed=27)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    begin = loop.now
    excursion = 0.0
    for zone, limit in (("top", 64 - HANDOFF_ZONE), ("bottom", HANDOFF_ZONE)):
        for where in ("inside", "outside"):
            for decision in (0, 1):
                label = f"{zone} zone, {where}, early {decision}"
                # fast to 1.5 units short of the zone, with lock lost on the way, then a creep under lock
                await place_integrator(loop, limit - 1.5 if zone == "top" else limit + 1.5, rate_hz=2e3, settle=500)
                creep = loop.now
                forced = []

                def decide(loop, zone=zone, where=where, decision=decision, limit=limit, forced=forced):
                    if forced or loop.twin.holdoff:
                        return None
                    whole, fraction = divmod(loop.twin.integral, ONE)
                    if where == "inside":
                        hit = whole == (limit if zone == "top" else limit - 1)
                    elif zone == "top":
                        hit = whole == limit - 1 and fraction >= ONE - KI_ACQUIRE
                    else:
                        hit = whole == limit and fraction < KI_ACQUIRE
                    if hit:
                        forced.append(loop.twin.integral)
                        return decision
                    return None

                loop.decide = decide
                flag = await creep_to_handoff(loop, zone, rate_hz=400)
                loop.decide = None
                if not case.check(f"{label}: hand-off made", flag is not None, f"integrator at "
                                  f"{loop.twin.integral / ONE:.3f}"):
                    continue
                case.check(f"{label}: decision forced at the zone edge", bool(forced),
                           f"integrator at {forced[0] / ONE:.4f}" if forced else "edge skipped")
                await loop.run(260)
                refined = refinements(loop, flag)
                case.check(f"{label}: equivalent refined after the hand-off", len(refined) == 1,
                           f"{len(refined)} refinements, equivalent {loop.twin.equivalent}")
                excursion = max(excursion, np.nanmax(np.abs(np.asarray(loop.record.phase_s[creep:]))))
    handoffs = sum(1 for out in loop.record.outputs[begin:] if out.handoff)
    refined = len(refinements(loop, begin))
    print(f"{case.name}: {refined} refinements after {handoffs} hand-offs")
    case.check("as many refinements as hand-offs", refined == handoffs, f"{refined} refinements, {handoffs} hand-offs")
    case.check("no cycle slip from any creep to its refinement", excursion < 1e-9, f"phase up to {excursion * 1e12:.0f} ps")
    return case.close(loop)


async def integrator_ends(dut):
    """The integrator driven into either end of the fine bank with the tracking bank at the same end, by forced
    decisions and an odd integral gain that leaves a residue: the fine code at the end, the residue held there, and
    the second band search after 64 saturated cycles."""
    case = Case("integrator at both ends of the fine bank, with the residue")
    loop = Loop(parameters("tt"), dut=dut, seed=28)
    band, _ = codes_near(loop.plant, TARGET_HZ)
    kp, ki = 2, 777
    for end, value, track, start, decision in (("bottom", 0, 0, 6, 1), ("top", INTEGRAL_MAX, 32, 58, 0)):
        await start_manual(loop, band, start, track)
        reached = await loop.run(3000, until=lambda out: out.state == ctrl.ACQUIRE)
        if not case.check(f"{end}: manual start reaches ACQUIRE", reached is not None):
            continue
        await loop.write(ctrl.GEAR, 1 | 4 | kp << 8 | ki << 16)

        # to the end, off it for five edges, then held there
        script = iter([decision] * 24 + [1 - decision] * 5 + [decision] * 120)
        loop.decide = lambda loop: next(script, None)
        begin = loop.now
        residues, mismatches = [], []
        for _ in range(24 + 5 + 120):
            out = await loop.cycle()
            residues.append(loop.twin.residue)
            rtl = (loop.probe("integral"), loop.probe("filter", "residue"))
            if None not in rtl and rtl != (loop.twin.integral, loop.twin.residue):
                mismatches.append(loop.now - 1 - begin)
            if out.state == ctrl.BAND_SEARCH:
                break
        loop.decide = None
        integral = loop.record.integral[begin:]
        early = loop.record.early[begin:]
        outputs = loop.record.outputs[begin:]

        case.check(f"{end}: integrator reaches {value} and stays in the bank",
                   value in integral and all(0 <= level <= INTEGRAL_MAX for level in integral),
                   f"{min(integral)} to {max(integral)}")
        arrival = integral.index(value) if value in integral else None
        case.check(f"{end}: a residue left on the edge that reaches the end",
                   arrival is not None and residues[arrival] != 0, residues[arrival] if arrival is not None else None)
        at_end = [index for index in range(1, len(integral)) if integral[index - 1] == value]
        fine = [outputs[index].fine for index in at_end]
        wanted = [(0 if early[index] else kp) if value == 0 else (64 - kp if early[index] else 64) for index in at_end]
        case.check(f"{end}: fine code at the end is the end code moved by kp", fine == wanted,
                   f"{sum(1 for got, want in zip(fine, wanted) if got != want)} of {len(at_end)} edges differ")
        moved = [index for index in at_end if residues[index] != residues[index - 1]]
        case.check(f"{end}: residue held while the integrator sits at the end", not moved,
                   f"{len(moved)} of {len(at_end)} edges")
        if None not in (loop.probe("integral"), loop.probe("filter", "residue")):
            case.check(f"{end}: RTL integrator and residue equal the twin's", not mismatches,
                       f"{len(mismatches)} edges, first at {mismatches[:1]}")

        # saturated from the edge after the last arrival at the end
        searched = next((index for index, out in enumerate(outputs) if out.state == ctrl.BAND_SEARCH), None)
        arrived = None
        if searched is not None and integral[searched - 1] == value:
            arrived = searched - 1
            while integral[arrived - 1] == value:
                arrived -= 1
        case.check(f"{end}: second band search 64 edges after the banks saturate",
                   arrived is not None and searched == arrived + 64
                   and loop.record.track_count[begin + arrived] == track,
                   f"at the end from edge {arrived}, search at {searched}")
    return case.close(loop)


async def handoff_ramp_on_edge(dut):
    """A staircase ramp of hand-offs from an equivalent 5% high, with every feedback edge near a rising reference
    edge placed on it and fb before, with or after clk at random. The refinements must bring the equivalent within
    2% of the plant's."""
    case = Case("ramp of hand-offs with the feedback edges on the rising clock edge")
    loop = Loop(parameters("tt"), dut=dut, seed=29)
    if await start_cold(loop, case) is None:
        return case.close(loop)
    loop.edges_on_clock(30)
    out = loop.last
    await loop.write(ctrl.EQUIV, round(1.05 * true_equivalent(loop.plant, out.band, 56, out.track)))
    begin = loop.now
    flags = []
    for _ in range(6):
        await place_integrator(loop, 64 - HANDOFF_ZONE - 1.5, rate_hz=2e3, settle=500)
        flag = await creep_to_handoff(loop, "top")
        if flag is None:
            break
        flags.append(flag)
        await loop.run(260)
    if not case.check("hand-offs made", len(flags) >= 4, f"{len(flags)} hand-offs"):
        return case.close(loop)
    refined = len(refinements(loop, begin))
    before, after = loop.record.outputs[flags[-1] - 1], loop.record.outputs[flags[-1]]
    truth = true_equivalent(loop.plant, before.band, loop.record.integral[flags[-1] - 2] / ONE,
                            min(before.track, after.track))
    placed = ", ".join(f"{count} {order}" for order, count in loop.placed.items())
    report = (f"{refined} of {len(flags)} hand-offs refined, equivalent {loop.twin.equivalent} against "
              f"{truth:.0f}; edges on the clock edge: {placed}")
    print(f"{case.name}: {report}")
    case.check("equivalent within 2% of the plant's after the ramp", abs(loop.twin.equivalent / truth - 1) <= 0.02,
               report)
    return case.close(loop)


async def measure_failure(dut, how):
    """A measurement whose result is at or below zero ends in FAILURE, never with lock. With the tracking bank
    mirrored at MEASURE the first change has the wrong sign. With the second step followed by early decisions and a
    large integral gain the integrator falls to the bottom, and the mean of both changes is negative."""
    case = Case(f"measured equivalent at or below zero, {how}")
    loop = Loop(parameters("tt"), dut=dut, seed=31)
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    reached = await loop.run(COLD_LOCK_LIMIT, until=lambda out: out.state == ctrl.MEASURE)
    if not case.check("cold start reaches MEASURE", reached is not None, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    begin = loop.now
    written = loop.twin.equivalent
    if how == "tracking bank stepping the wrong way":
        loop.plant.mirror = loop.last.track
    else:
        steps = 0
        for _ in range(2000):
            out = await loop.cycle()
            steps += out.handoff
            if steps == 2 or out.state != ctrl.MEASURE:
                break
        if not case.check("second measuring step taken", steps == 2, ctrl.STATE_NAMES[loop.last.state]):
            return case.close(loop)
        written = loop.twin.equivalent
        # against the settling that the step asks for
        down = loop.record.outputs[-1].track < loop.record.outputs[-2].track
        loop.decide = lambda loop: int(down)
        await loop.write(ctrl.GEAR, 4 | KP_ACQUIRE << 8 | 1023 << 16)
    start = loop.now
    ended = await loop.run(2000, until=lambda out: out.state != ctrl.MEASURE)
    loop.decide = None
    await loop.run(50)
    outputs = loop.record.outputs
    case.check("MEASURE ends in FAILURE", ended is not None and outputs[start + ended - 1].state == ctrl.FAILURE,
               ctrl.STATE_NAMES[outputs[start + ended - 1].state] if ended else ctrl.STATE_NAMES[loop.last.state])
    case.check("lock never flagged", not any(out.lock for out in outputs))
    case.check("no equivalent written by the failed measurement", loop.twin.equivalent == written,
               f"{written} then {loop.twin.equivalent}")
    status, _ = await loop.read(ctrl.STATUS)
    case.check("STATUS shows the failure", status & 0x100, hex(status))
    return case.close(loop)


async def divider_write_at_update(dut):
    """A DIVIDER write whose access phase falls on the edge that the preset search writes its preset."""
    case = Case("DIVIDER write on the edge of the preset search's update")
    loop = Loop(parameters("tt"), dut=dut, seed=32)
    await loop.reset()
    await loop.write(ctrl.CTRL, ENABLE)
    twin = loop.twin
    reached = await loop.run(COLD_LOCK_LIMIT, until=lambda out: twin.state == ctrl.PRESET_SEARCH and twin.trial == 15
                             and twin.trial_step == 3)
    if not case.check("preset search reaches its last trial", reached is not None, ctrl.STATE_NAMES[loop.last.state]):
        return case.close(loop)
    written = (searched_preset(loop) + 8) % 16
    loop.transfer = (ctrl.DIVIDER, written, True, "setup")
    await loop.cycle()
    before = twin.final_release
    await loop.cycle()
    case.check("write access on the update edge", not before and twin.final_release, f"{before}, {twin.final_release}")
    found, _ = await loop.read(ctrl.DIVIDER)
    case.check("DIVIDER keeps the preset found by the search", found == searched_preset(loop) and found != written,
               f"{found}, search {searched_preset(loop)}, written {written}")
    acquired = await loop.run(100, until=lambda out: out.state == ctrl.ACQUIRE)
    case.check("divider released with the found preset", acquired is not None and loop.last.div_preset == found,
               f"{loop.last.div_preset}")
    locked = await loop.run(COLD_LOCK_LIMIT, until=lambda out: out.lock)
    case.check("lock flagged", locked is not None, ctrl.STATE_NAMES[loop.last.state])
    return case.close(loop)


async def registers(dut):
    """APB map, manual hold, gear and gain overrides, preset clamps and an asynchronous reset mid-run."""
    case = Case("registers, manual hold and overrides")
    loop = Loop(parameters("tt"), dut=dut, seed=22)
    await loop.reset()
    read = {}
    for address in (ctrl.CTRL, ctrl.PRESET, ctrl.DIVIDER, ctrl.GEAR, ctrl.EQUIV, ctrl.STATUS, ctrl.CODES,
                    ctrl.TIMING):
        read[address] = await loop.read(address)
    case.check("reset values", read[ctrl.PRESET] == (16 << 16 | 32 << 8 | 16, 0) and read[ctrl.EQUIV] == (10752, 0)
               and read[ctrl.TIMING] == (10 << 8 | 20, 0) and read[ctrl.STATUS] == (0, 0), read)
    for address, value in ((ctrl.GEAR, 0x355_0A07), (ctrl.EQUIV, 0xBEEF), (ctrl.TIMING, 0x1234)):
        await loop.write(address, value | 0xFC00_0000)
        case.check(f"write and read back at {address:#04x}", (await loop.read(address))[0] == value)
    await loop.write(ctrl.GEAR, 0)
    await loop.write(ctrl.EQUIV, 10752)
    await loop.write(ctrl.STATUS, 0xFFFF)
    case.check("STATUS is read only", (await loop.read(ctrl.STATUS))[0] == 0)
    for address in (0x20, 0x02, 0xFC):
        case.check(f"pslverr at {address:#04x}", (await loop.read(address))[1] == 1)
        await loop.write(address, 1)
    case.check("nothing enabled by unmapped writes", loop.last.state == ctrl.OFF)

    # presets clamp, codes held while hold is set
    await start_manual(loop, 12, 100, 40, divider=3, hold=True, oscillator_wait=0)
    await loop.run(20)
    out = loop.last
    case.check("hold keeps the clamped presets", (out.state, out.band, out.fine, out.prop, out.track) ==
               (ctrl.HOLD, 12, 64, 1, 32), out)
    case.check("manual release uses the DIVIDER preset", out.div_preset == 3 and out.div_rst_n)
    band, fine = codes_near(loop.plant, TARGET_HZ + 1e6)
    await loop.write(ctrl.PRESET, 16 << 16 | fine << 8 | band)
    await loop.write(ctrl.CTRL, 0)
    await loop.run(3)
    await loop.write(ctrl.CTRL, ENABLE | MANUAL)
    locked = await loop.run(3000, until=lambda out: out.lock)
    case.check("manual run locks from the presets", locked is not None)

    # overrides
    for override, gear in ((1, 0), (3, 0), (2, 1)):
        await loop.write(ctrl.GEAR, override)
        await loop.run(40)
        case.check(f"gear override {override}", loop.last.gear == gear)
    await loop.write(ctrl.GEAR, 1 | 4 | 6 << 8 | 160 << 16)
    await loop.run(100)
    await loop.write(ctrl.GEAR, 0)
    await loop.run(200)
    await loop.write(ctrl.CTRL, ENABLE | MANUAL | HOLD)
    await loop.run(5)
    held = [(out.fine, out.track, out.prop) for out in loop.record.outputs[-3:]]
    case.check("hold freezes a running loop", len(set(held)) == 1 and held[0][2] == 1, held)
    codes, _ = await loop.read(ctrl.CODES)
    out = loop.last
    case.check("CODES reads the codes driven", codes == out.track << 24 | out.prop << 16 | out.fine << 8 | out.band,
               hex(codes))
    await loop.write(ctrl.CTRL, ENABLE | MANUAL)
    await loop.run(300)

    # asynchronous reset in the middle of a run
    await loop.reset()
    await loop.run(2)
    out = loop.last
    case.check("reset returns every output to its reset value", (out.state, out.band, out.fine, out.track, out.prop,
               out.lock, out.bias_en, out.div_rst_n) == (ctrl.OFF, 16, 32, 16, 1, 0, 0, 0), out)
    return case.close(loop)


def all_cases():
    """(label, case function, arguments after the dut) of every case of the bench, in order."""
    cases = [(f"cold start at {corner}", cold_start, (corner,)) for corner in CORNERS]
    cases.append(("cold start at tt, reversed divider", cold_start, ("tt", "reversed")))
    cases += [(f"cold start at the worst band alignment at {corner}", worst_alignment, (corner,))
              for corner in WORST_ALIGNMENT_HZ]
    # the design value of the equivalent 47% low and 37% high against the corners' 11.8 fine units
    cases += [(f"cold start at tt, EQUIV {value} before the measurement", cold_start, ("tt", "measured", value))
              for value in (6320, 16480)]
    cases += [(f"standby and wake at {corner}, {degrees:+d} C", standby_temperature, (corner, degrees))
              for corner, degrees in (("tt", 10), ("tt", -10), ("ff_cold", 10), ("ss_hot", -10))]
    states = (ctrl.OFF, ctrl.BIAS, ctrl.OSC_START, ctrl.BAND_SEARCH, ctrl.PRESET_SEARCH, ctrl.ACQUIRE, ctrl.MEASURE,
              ctrl.TRACK, ctrl.STANDBY, ctrl.WAKE_BIAS, ctrl.WAKE_OSC, ctrl.WAKE, ctrl.FAILURE, ctrl.HOLD)
    cases += [(f"standby requested in {ctrl.STATE_NAMES[state]}", standby_in_state, (state, 10 if index % 2 else -10))
              for index, state in enumerate(states)]
    cases += [(f"wakes with the first edge -310 to +940 ps at {corner}", wake_edges, (corner,)) for corner in CORNERS]
    cases += [("standby 50 cycles after the search and 1 us into a wake", standby_after_search, ()),
              ("reference out of reach, oscillator slow", out_of_reach, (0.9,)),
              ("reference out of reach, oscillator fast", out_of_reach, (1.1,)),
              ("saturation", saturation, ()),
              ("bias bypass at cold start, wake and a second band search", bias_bypass, ()),
              ("beat near lock", beat, ()),
              ("wake 300 ps late and -3 MHz", wake_error, ()),
              ("2 MHz left at the first crossing", first_crossing, ()),
              ("hand-off with a 5% wrong equivalent", wrong_equivalent, ()),
              ("hand-offs during acquisition", acquisition_handoffs, ()),
              ("registers, manual hold and overrides", registers, ())]
    cases += [("0.3 MHz left at the shift into tracking gear, oscillator slow", shift_residual, (-0.3e6,)),
              ("0.3 MHz left at the shift into tracking gear, oscillator fast", shift_residual, (0.3e6,)),
              ("wake 470 ps late and -3 MHz", wake_error, (470e-12, -3e6, 1000, True)),
              ("first gear shift on the newest decision of the window", shift_on_newest, ()),
              ("hand-offs at the zone edges with either decision, each refined", zone_edge_handoffs, ()),
              ("integrator at both ends of the fine bank, with the residue", integrator_ends, ()),
              ("ramp of hand-offs with the feedback edges on the rising clock edge", handoff_ramp_on_edge, ()),
              ("measured equivalent at or below zero, tracking bank stepping the wrong way", measure_failure,
               ("tracking bank stepping the wrong way",)),
              ("measured equivalent at or below zero, integrator pulled down after the second step", measure_failure,
               ("integrator pulled down after the second step",)),
              ("DIVIDER write on the edge of the preset search's update", divider_write_at_update, ())]
    return cases
