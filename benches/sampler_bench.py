"""Sampler and output buffer benches: static phase error of the detector, swing and duty of the output buffer."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.printing import say, show  # noqa: E402
from benches.simulate import SimulationError, corner_from_environment, deck_head, run_one  # noqa: E402

PERIOD = 10e-9
EDGE = 50e-12
START = 2e-9

# reference as the loop bench drives it
REFERENCE_EDGE = 100e-12
REFERENCE_OHMS = 50
REFERENCE_LOAD = 20e-15

# the last div_tspc takes fb and fbb to the sampler, clocked by the stage before it, which is driven at 400 MHz
CLOCK_OHMS = 200
CLOCKS_PER_CYCLE = 4
RELEASE = 0.5e-9
# first guess of clock to fb, corrected by each run
LATENCY = 0.45e-9

# warm-up cycles far early, far late and centred, so the latch has held both states before the sweep
WARM_UP = [-200e-12, 200e-12, 0.0]

# one whole reference period in 500 ps steps, then narrower sweeps around the settling point
SURVEY = (np.arange(20) - 9.5) * PERIOD / 20
STAGES = ((20e-12, 0.0), (2.5e-12, 2.5e-12), (0.5e-12, 1e-12))
# A mismatch sample moves the nominal detector's threshold by a few picoseconds, and the nominal run's survey has
# shown that the detector turns from early to late once a period, so a sample starts from +-150 ps in 15 ps
# steps, which holds the first aim's error at tt, where every sample runs (about 50 ps in ci13's survey; 203 ps
# at ss_hot, so a nominal run there needs its survey), and the specification's 20 ps; a sample with no single
# flip inside it fails. Its last two sweeps are the nominal run's.
SAMPLE_WINDOW = np.arange(-150e-12, 151e-12, 15e-12)
SAMPLE_STAGES = STAGES[1:]
MAX_STEP = 50e-12
OPTIONS = ".option trtol=1 reltol=1e-4"


def _pwl(points):
    return " ".join(f"{time:.9e} {level:g}" for time, level in points)


def _clock_points(times, vdd, high_first=False):
    """PWL points of a square wave whose rising 50% crossings fall on times (falling ones half a period later)."""
    low, high = (vdd, 0.0) if high_first else (0.0, vdd)
    points = [(0.0, low)]
    for time in times:
        for middle, level_from, level_to in ((time, low, high), (time + PERIOD / 2, high, low)):
            points += [(middle - EDGE / 2, level_from), (middle + EDGE / 2, level_to)]
    return _pwl(points)


def _reference_points(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        for middle, level_from, level_to in ((edge, 0.0, vdd), (edge + PERIOD / 2, vdd, 0.0)):
            points += [(middle - REFERENCE_EDGE / 2, level_from), (middle + REFERENCE_EDGE / 2, level_to)]
    return _pwl(points)


def divider_clock(launches, vdd):
    """PWL points of the drive stage's clock: a rising edge on each launch, three more spaced evenly up to the
    next one, and each falling edge halfway between two rising ones.

    After the reset the first rising edge raises fb and so does every fourth one after it, so fb rises a fixed
    latency after each launch."""
    launches = np.append(np.asarray(launches, float), launches[-1] + PERIOD)
    rises = np.concatenate([first + (second - first) * np.arange(CLOCKS_PER_CYCLE) / CLOCKS_PER_CYCLE
                            for first, second in zip(launches[:-1], launches[1:])] + [launches[-1:]])
    if np.any(np.diff(rises) < 4 * EDGE):
        raise ValueError("divider clock edges overlap")
    points = [(0.0, 0.0)]
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = 0.5 * (rise + following)
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return _pwl(points)


def _sweep_deck(corner, delays, latency):
    """One reference cycle per fb delay, the detector and its retime flop as on the analog top."""
    edges = START + PERIOD * np.arange(len(delays))
    vdd = corner.vdd
    stop = edges[-1] + PERIOD
    return deck_head(corner, "top/analog.spice") + f"""
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vss vss 0 0

* reference
Vrefsource refsource 0 PWL({_reference_points(edges, vdd)})
Rref refsource ref {REFERENCE_OHMS}
Cwref ref vss {REFERENCE_LOAD:g}

* last two divider stages with the loop's preset, released from reset before the first cycle
Vclocksource clocksource 0 PWL({divider_clock(edges + np.asarray(delays) - latency, vdd)})
Rclock clocksource clock {CLOCK_OHMS}
Vreset resetsource 0 PWL(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})
Rreset resetsource rst_n 500
Xdrive vdd_divider vss clock rst_n vss d8 d8b div_tspc
Xlast vdd_divider vss d8 rst_n vss fb fbb div_tspc
Cwd8 d8 vss 2f ; stage to stage, as in the divider
Cwfb fb vss 5f ; as in the divider
Cwfbb fbb vss 5f ; as in the divider

Xdetector vdd vss ref fb fbb early klavik_detector

{OPTIONS}
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(ref) v(fb) v(fbb) v(early) v(xdetector.xsampler.clk) v(xdetector.xsampler.inp) v(xdetector.xsampler.inn) i(vdd)
.endc
.end
"""


def _decisions(table, edges, vdd):
    """Retimed decision of each cycle, read late in the cycle: True when the detector called the feedback early."""
    decisions = []
    for edge in edges:
        level = np.interp(edge + 0.9 * PERIOD, table["time"], table["v(early)"])
        if 0.2 * vdd <= level <= 0.8 * vdd:
            raise SimulationError(f"unresolved decision in the cycle at {edge:.4e} s ({level:.3f} V)")
        decisions.append(bool(level > vdd / 2))
    return decisions


def feedback_edges(table, planned, vdd):
    """fb's rising crossings, exactly one a cycle and each within a quarter period of its planned moment."""
    rises = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    if rises.size != len(planned):
        raise measure.MeasureError(f"fb rose {rises.size} times in {len(planned)} cycles")
    if np.any(np.abs(rises - planned) > PERIOD / 4):
        raise measure.MeasureError("an fb edge lies more than a quarter period from its planned moment")
    return rises


def reference_edges(table, edges, vdd):
    rises = measure.crossings(table["time"], table["v(ref)"], vdd / 2)
    if rises.size != len(edges) or np.any(np.abs(rises - edges) > REFERENCE_EDGE):
        raise measure.MeasureError(f"{rises.size} reference edges for {len(edges)} cycles")
    return rises


class Sweeper:
    """Runs of one cycle per phase error, each aimed with the divider latency that the run before it measured."""

    def __init__(self, corner, folder):
        self.corner, self.folder, self.latency = corner, Path(folder), LATENCY

    def sweep(self, name, targets):
        """Decisions, fb minus ref measured at the pins, the table and the reference edges of the targets (phase
        errors in seconds) after the warm-up."""
        delays = np.concatenate((WARM_UP, np.asarray(targets, float)))
        run_one(self.folder / name, _sweep_deck(self.corner, delays, self.latency))
        table = measure.read_table(self.folder / name / "sweep.txt")
        edges = START + PERIOD * np.arange(len(delays))
        vdd = self.corner.vdd
        reference = reference_edges(table, edges, vdd)
        feedback = feedback_edges(table, edges + delays, vdd)
        errors = feedback - reference
        self.latency += float(np.median(errors - delays))
        decisions = _decisions(table, edges, vdd)
        kept = slice(len(WARM_UP), None)
        return decisions[kept], errors[kept], table, reference[kept]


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
    clock = measure.crossings(time, table["v(xdetector.xsampler.clk)"][window], vdd / 2)
    difference = table["v(xdetector.xsampler.inp)"][window] - table["v(xdetector.xsampler.inn)"][window]
    replica = np.concatenate((measure.crossings(time, difference, 0.0), measure.crossings(time, difference, 0.0, False)))
    if clock.size != 1 or replica.size != 1:
        raise measure.MeasureError(f"{clock.size} clock and {replica.size} replica crossings near {edge:.4e} s")
    return float(replica[0] - clock[0])


def transition(time, value, vdd, rising, near):
    """20 to 80% time of the edge of the given sense nearest near."""
    low = measure.crossings(time, value, 0.2 * vdd, rising)
    high = measure.crossings(time, value, 0.8 * vdd, rising)
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError("no edge to time")
    return abs(high[np.argmin(np.abs(high - near))] - low[np.argmin(np.abs(low - near))])


def feedback_pair(table, feedback, vdd):
    """Mean of fb's rising crossing minus fbb's falling one over the given fb edges, and the 20 to 80% times of
    those edges of fb and fbb."""
    time = table["time"]
    falls = measure.crossings(time, table["v(fbb)"], vdd / 2, False)
    if falls.size == 0:
        raise measure.MeasureError("fbb never falls")
    paired = np.array([falls[np.argmin(np.abs(falls - edge))] for edge in feedback])
    if np.any(np.abs(paired - feedback) > PERIOD / 4):
        raise measure.MeasureError("an fb edge has no fbb edge within a quarter period")
    rise = np.mean([transition(time, table["v(fb)"], vdd, True, edge) for edge in feedback])
    fall = np.mean([transition(time, table["v(fbb)"], vdd, False, edge) for edge in paired])
    return float(np.mean(feedback - paired)), float(rise), float(fall)


def search(sweeper, sample):
    """Bracket of the change from early to late, narrowed to the last stage's step, with the last sweep's errors,
    table and reference edges: from a survey of one whole period for nominal devices, from SAMPLE_WINDOW for a
    mismatch sample."""
    if sample:
        decisions, errors, _, _ = sweeper.sweep("window", SAMPLE_WINDOW)
        low, high = flip(errors, decisions)
        stages = SAMPLE_STAGES
    else:
        decisions, errors, _, _ = sweeper.sweep("survey", SURVEY)
        low, high = settling_point(errors, decisions)
        stages = STAGES
    for stage, (step, margin) in enumerate(stages, start=len(STAGES) - len(stages)):
        targets = low - margin + step * np.arange(int(round((high - low + 2 * margin) / step)) + 1)
        decisions, errors, table, reference = sweeper.sweep(f"sweep{stage}", targets)
        low, high = flip(errors, decisions)
    return low, high, errors, table, reference


def phase_error(corner, folder):
    """Static phase error: the phase error (fb minus ref at the sampler's pins) at which a bang-bang loop around
    the detector settles, found by a survey of one whole period and three narrower sweeps around the change from
    early to late; a mismatch sample, by SAMPLE_WINDOW and the last two sweeps."""
    low, high, errors, table, reference = search(Sweeper(corner, folder), bool(corner.seed))
    offset = float(wrapped((low + high) / 2))
    if abs(offset) > 0.25 * PERIOD:
        say(f"the detector settles {offset * 1e12:.0f} ps from the reference edge, so its decision has the wrong sign")
    nearest = int(np.argmin(np.abs(errors)))
    path_skew = skew(table, reference[nearest], corner.vdd) - errors[nearest]
    pair_skew, fb_rise, fbb_fall = feedback_pair(table, reference + errors, corner.vdd)
    devices = f"mismatch sample {corner.seed}" if corner.seed else "nominal devices"
    say(f"detector threshold at {corner.name} ({devices}, {Path(folder) / 'sweep2'}): late above "
        f"{offset * 1e12:+.2f} ps of fb minus ref at the pins")
    say(f"fb rise minus fbb fall at {corner.name} ({devices}): {pair_skew * 1e12:+.2f} ps at the 50% crossings, "
        f"20 to 80% in {fb_rise * 1e12:.1f} ps (fb) and {fbb_fall * 1e12:.1f} ps (fbb)")
    supply = -measure.average(table["time"], table["i(vdd)"], reference[0], reference[-1])
    return {"phase_error_ps": abs(offset) * 1e12, "threshold_ps": offset * 1e12, "ref_skew_ps": path_skew * 1e12,
            "fb_skew_ps": pair_skew * 1e12, "sampler_ma": supply * 1e3}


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
