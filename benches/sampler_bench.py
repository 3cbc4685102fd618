"""Sampler and output buffer benches: static phase error of the detector, swing and duty of the output buffer."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.printing import show  # noqa: E402
from benches.simulate import SimulationError, corner_from_environment, deck_head, run_one  # noqa: E402

PERIOD = 10e-9
EDGE = 50e-12
SOURCE_OHMS = 200
START = 2e-9

# warm-up cycles far early, far late and centred, so the latch has held both states before the sweep
WARM_UP = [-200e-12, 200e-12, 0.0]

# one whole reference period in 500 ps steps, then narrower sweeps around the settling point
SURVEY = (np.arange(20) - 9.5) * PERIOD / 20
STAGES = ((20e-12, 0.0), (2.5e-12, 2.5e-12), (0.5e-12, 1e-12))
MAX_STEP = 50e-12
OPTIONS = ".option trtol=1 reltol=1e-4"


def _clock_points(times, vdd, high_first=False):
    """PWL points of a square wave whose rising 50% crossings fall on times (falling ones half a period later)."""
    low, high = (vdd, 0.0) if high_first else (0.0, vdd)
    points = [(0.0, low)]
    for time in times:
        for middle, level_from, level_to in ((time, low, high), (time + PERIOD / 2, high, low)):
            points += [(middle - EDGE / 2, level_from), (middle + EDGE / 2, level_to)]
    return " ".join(f"{time:.9e} {level:g}" for time, level in points)


def _sweep_deck(corner, delays):
    """One reference cycle per fb delay, the retime flops on q and qb as the loop has them."""
    edges = START + PERIOD * np.arange(len(delays))
    vdd = corner.vdd
    stop = edges[-1] + PERIOD
    return deck_head(corner) + f"""
Vdd vdd 0 {vdd}
Vss vss 0 0

* sources behind their output impedance
Vrefsource refsource 0 PWL({_clock_points(edges, vdd)})
Vfbsource fbsource 0 PWL({_clock_points(edges + delays, vdd)})
Vfbbsource fbbsource 0 PWL({_clock_points(edges + delays, vdd, high_first=True)})
Rref refsource ref {SOURCE_OHMS}
Rfb fbsource fb {SOURCE_OHMS}
Rfbb fbbsource fbb {SOURCE_OHMS}

Xsampler vdd vss ref fb fbb q qb sampler
Xretimeq vdd vss ref q decision retime
Xretimeqb vdd vss ref qb decisionb retime
cwdecision decision vss 5f ; logic input and route
cwdecisionb decisionb vss 5f ; logic input and route

{OPTIONS}
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(decision) v(decisionb) v(xsampler.clk) v(xsampler.inp) v(xsampler.inn) i(vdd)
.endc
.end
"""


def _decisions(table, edges, vdd):
    """Retimed decision of each cycle, read late in the cycle: True when the sampler called the feedback early."""
    decisions = []
    for edge in edges:
        moment = edge + 0.9 * PERIOD
        level = np.interp(moment, table["time"], table["v(decision)"])
        other = np.interp(moment, table["time"], table["v(decisionb)"])
        if not (min(level, other) < 0.2 * vdd and max(level, other) > 0.8 * vdd):
            raise SimulationError(f"unresolved decision in the cycle at {edge:.4e} s ({level:.3f} V, {other:.3f} V)")
        decisions.append(bool(level > other))
    return decisions


def sweep(corner, folder, delays):
    """Run the delays (fb minus ref, in seconds) after the warm-up; returns (decisions, table, edges) of the sweep."""
    delays = np.concatenate((WARM_UP, np.asarray(delays, float)))
    run_one(folder, _sweep_deck(corner, delays))
    table = measure.read_table(Path(folder) / "sweep.txt")
    edges = START + PERIOD * np.arange(len(delays))
    decisions = _decisions(table, edges, corner.vdd)
    return decisions[len(WARM_UP):], table, edges[len(WARM_UP):]


def flip(delays, decisions):
    """Bracket of the one change from early to late along increasing delay."""
    delays, decisions = np.asarray(delays, float), list(decisions)
    if len(delays) != len(decisions) or len(delays) < 2 or np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("the delays must increase and match the decisions")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or decisions[0] is not True:
        pattern = "".join("E" if decision else "L" for decision in decisions)
        raise measure.MeasureError(f"no single early-to-late flip across the sweep ({pattern})")
    return delays[changes[0] - 1], delays[changes[0]]


def settling_point(delays, decisions, period=PERIOD):
    """Bracket of the change from early to late along increasing delay over one whole period of delays.

    A bang-bang loop settles where the decision turns from early to late, so a detector of the wrong sign
    settles half a period away from a correct one. The sweep wraps, and the bracket's upper end may lie
    beyond the last delay by one period."""
    delays, decisions = np.asarray(delays, float), list(decisions)
    if len(delays) != len(decisions) or len(delays) < 4 or np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("the delays must increase and match the decisions")
    if delays[-1] - delays[0] >= period:
        raise measure.MeasureError("the delays span more than one period")
    following = decisions[1:] + decisions[:1]
    changes = [index for index in range(len(decisions)) if decisions[index] and not following[index]]
    if len(changes) != 1:
        pattern = "".join("E" if decision else "L" for decision in decisions)
        raise measure.MeasureError(f"{len(changes)} early-to-late changes over the period ({pattern})")
    index = changes[0]
    upper = delays[index + 1] if index + 1 < len(delays) else delays[0] + period
    return delays[index], upper


def wrapped(delay, period=PERIOD):
    """A delay taken into the half-open period (-period/2, period/2]."""
    return delay - period * np.ceil(delay / period - 0.5)


def skew(table, edge, vdd):
    """Replica outputs' crossing, in either direction, minus the clock buffer's 50% rising crossing, for the cycle
    at edge."""
    window = (table["time"] > edge - PERIOD / 4) & (table["time"] < edge + PERIOD / 4)
    time = table["time"][window]
    clock = measure.crossings(time, table["v(xsampler.clk)"][window], vdd / 2)
    difference = table["v(xsampler.inp)"][window] - table["v(xsampler.inn)"][window]
    replica = np.concatenate((measure.crossings(time, difference, 0.0), measure.crossings(time, difference, 0.0, False)))
    if clock.size != 1 or replica.size != 1:
        raise measure.MeasureError(f"{clock.size} clock and {replica.size} replica crossings near {edge:.4e} s")
    return float(replica[0] - clock[0])


def phase_error(corner, folder):
    """Static phase error: the fb delay at which a bang-bang loop around the detector settles, found by a survey
    of one whole period and three narrower sweeps around the change from early to late."""
    folder = Path(folder)
    decisions, _, _ = sweep(corner, folder / "survey", SURVEY)
    low, high = settling_point(SURVEY, decisions)

    for stage, (step, margin) in enumerate(STAGES):
        delays = low - margin + step * np.arange(int(round((high - low + 2 * margin) / step)) + 1)
        if stage == len(STAGES) - 1 and not np.any(np.abs(delays) < 1e-15):
            delays = np.concatenate((delays, [0.0]))
        delays = np.sort(np.unique(np.round(delays, 15)))
        decisions, table, edges = sweep(corner, folder / f"sweep{stage}", delays)
        zero = [index for index, delay in enumerate(delays) if abs(delay) < 1e-15]
        kept = [index for index in range(len(delays)) if index not in zero or low - margin <= 0 <= high + margin]
        low, high = flip(delays[kept], [decisions[index] for index in kept])

    offset = float(wrapped((low + high) / 2))
    if abs(offset) > 0.25 * PERIOD:
        print(f"log: the detector settles {offset * 1e12:.0f} ps from the reference edge, so its decision has "
              "the wrong sign", flush=True)
    supply = -measure.average(table["time"], table["i(vdd)"], edges[0], edges[-1])
    return {"phase_error_ps": abs(offset) * 1e12, "offset_ps": offset * 1e12,
            "ref_skew_ps": skew(table, edges[zero[0]], corner.vdd) * 1e12, "sampler_ma": supply * 1e3}


TANK_HZ = 3.2e9
TANK_PEAK = 0.4
TANK_OHMS = 150
OUTBUF_STOP = 12e-9
OUTBUF_SETTLE = 6e-9


def _outbuf_deck(corner):
    """Output buffer on a 3.2 GHz tank drive, loaded by the serializer's clock input pair and its wire."""
    vdd = corner.vdd
    return deck_head(corner) + f"""
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench bench 0 {vdd}
Ven en 0 {vdd}

* bias reference as the bias block presents it
Iref bench vbn 50u
XMref vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank drive
Vtankp tankp 0 SIN({vdd} {TANK_PEAK} {TANK_HZ:g} 0 0 0)
Vtankn tankn 0 SIN({vdd} {TANK_PEAK} {TANK_HZ:g} 0 0 180)
Rtankp tankp inp {TANK_OHMS}
Rtankn tankn inn {TANK_OHMS}

Xoutbuf vdd vss inp inn vbn en outp outn outbuf

* serializer clock input
cwirep outp vss 50f
cwiren outn vss 50f
XMserp drainp outp stail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsern drainn outn stail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rserp bench drainp 400
Rsern bench drainn 400
Iser stail vss 1m

.tran 1p {OUTBUF_STOP:.4e} 0 {1 / TANK_HZ / 50:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata outbuf.txt v(outp) v(outn) i(vdd)
.endc
.end
"""


def outbuf_check(corner, folder):
    """Differential swing and duty at the serializer input, and the buffer's supply current."""
    folder = Path(folder)
    run_one(folder, _outbuf_deck(corner))
    table = measure.read_table(folder / "outbuf.txt")
    time, positive, negative = table["time"], table["v(outp)"], table["v(outn)"]
    start, stop = OUTBUF_SETTLE, time[-1]
    return {"out_swing_mv": measure.peak_to_peak(time, positive - negative, start, stop) * 1e3,
            "duty_pct": measure.duty_cycle(time, positive, negative, start, stop),
            "outbuf_ma": -measure.average(time, table["i(vdd)"], start, stop) * 1e3}


def run(corner):
    show(phase_error(corner, corner.folder / "sampler"))


if __name__ == "__main__":
    here = corner_from_environment()
    figures = phase_error(here, here.folder / "sampler")
    if "--outbuf" in sys.argv[1:]:
        figures.update(outbuf_check(here, here.folder / "outbuf"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
