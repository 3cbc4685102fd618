"""Divider and bias benches."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, noise_bench, osc_bench, simulate  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.simulate import SimulationError  # noqa: E402

SOURCE_OHMS = 150
NOMINAL_SWING_MV = 450
STEPS_PER_CYCLE = 50
# fine steps near the oscillator's top and the 10 percent margin, coarse above
SWEEP_GHZ = (3.3, 3.5, 3.7, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0)

# mirror gates that hang on each bias line, total width in um at l=0.5, and the wiring of the drawn oscillator's
# tail gate
MIRROR_LOADS = {"vbn_osc": 567, "vbn_div": 196, "vbn_buf": 480}
TAIL_GATE_WIRING = 262e-15


def _control(stop, step, vectors, extra=""):
    return (".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n{extra}"
            f"wrdata wave.txt {' '.join(vectors)}\n.endc\n.end\n")


def _clock(corner, ghz, swing_mv):
    """Differential sine around vdd, as the centre-tapped tank gives, through the tank's impedance."""
    amplitude = swing_mv / 1000
    return (f"Vsp srcp 0 sin({corner.vdd} {amplitude} {ghz}g 0 0 0)\n"
            f"Vsn srcn 0 sin({corner.vdd} {amplitude} {ghz}g 0 0 180)\n"
            f"Rsp srcp ckp {SOURCE_OHMS}\nRsn srcn ckn {SOURCE_OHMS}\n")


def _reset(corner, release):
    """rst_n from a logic driver, with a 50 ps edge through 500 ohm."""
    return (f"Vrst rsrc 0 pwl 0 0 {release:.4g} 0 {release + 50e-12:.4g} {corner.vdd}\n"
            "Rrst rsrc rst_n 500\n")


def _sampler_load(node):
    """A sampler replica buffer on node, as the sampler has it, and the detector's route to it."""
    return (f"Xl{node} vdd 0 {node} l{node} sampler_buffer\n"
            f"Cl{node} l{node} 0 40f ; strongarm gates and route behind the buffer\n"
            f"Cwl{node} {node} 0 8f ; detector route, as on the analog top\n")


def _divider_deck(corner, ghz, swing_mv, release, stop, presets=(0, 0, 0, 0)):
    levels = " ".join("vdd" if bit else "0" for bit in presets)
    body = (f"Vdd vdd 0 {corner.vdd}\nVdiv vddd 0 {corner.vdd}\n"
            "Xbias vdd 0 vdd 0 vbo vbn vbb vvar bias\n"
            + _clock(corner, ghz, swing_mv) + _reset(corner, release)
            + f"Xdiv vddd 0 ckp ckn vbn rst_n {levels} fb fbb divider\n"
            + _sampler_load("fb") + _sampler_load("fbb"))
    step = 1 / (ghz * 1e9 * STEPS_PER_CYCLE)
    vectors = ["v(ckp)", "v(ckn)", "v(rst_n)", "v(xdiv.d1)", "v(xdiv.d2)", "v(fb)", "v(fbb)"]
    return simulate.deck_head(corner, "top/divider.spice") + body + _control(stop, step, vectors)


def _rises(table, node, level):
    return measure.crossings(table["time"], table[node], level, rising=True)


def divides(table, period, vdd, start):
    """True when d1 and d2 run at exactly 2 and 4 input periods, every cycle after start."""
    for node, ratio in (("v(xdiv.d1)", 2), ("v(xdiv.d2)", 4)):
        edges = _rises(table, node, vdd / 2)
        edges = edges[edges > start]
        if edges.size < 4:
            return False
        if np.max(np.abs(np.diff(edges) / period - ratio)) > 0.1:
            return False
    return True


def max_input_ghz(corner, folder, swing_mv=200, sweep=SWEEP_GHZ):
    """Highest input of the sweep up to which every step divides by 2 and by 4.

    swing_mv is the peak of each side at the source. Passing the whole sweep returns its top, a lower bound."""
    folder = Path(folder)
    jobs, timing = {}, {}
    for ghz in sweep:
        period = 1 / (ghz * 1e9)
        release = 1e-9
        start = release + 8 * period
        stop = start + 32 * period
        name = f"f{ghz:.2f}"
        jobs[name] = (folder / name, _divider_deck(corner, ghz, swing_mv, release, stop))
        timing[name] = (ghz, period, start)
    simulate.run_many(jobs)
    best = None
    for name, (ghz, period, start) in timing.items():
        table = measure.read_table(folder / name / "wave.txt")
        if not divides(table, period, corner.vdd, start):
            break
        best = ghz
    if best is None:
        raise simulate.SimulationError(f"the divider does not divide at {sweep[0]} GHz and {swing_mv} mV")
    return best


def wake_edges(table, vdd):
    """First input rising edge after rst_n release, and the first fb edge of either sense after it."""
    release = measure.crossings(table["time"], table["v(rst_n)"], vdd / 2, rising=True)
    if release.size != 1:
        raise measure.MeasureError(f"{release.size} rst_n releases in the run")
    clock = measure.crossings(table["time"], table["v(ckp)"] - table["v(ckn)"], 0.0, rising=True)
    clock = clock[clock > release[0]]
    feedback = np.concatenate([measure.crossings(table["time"], table["v(fb)"], vdd / 2, rising=sense)
                               for sense in (True, False)])
    feedback = np.sort(feedback[feedback > release[0]])
    if clock.size == 0 or feedback.size == 0:
        raise measure.MeasureError("no input or fb edge after the release")
    return clock[0], feedback[0]


def latency_ps(corner, folder, presets=(0, 0, 0, 0), phase=0.5, ghz=3.2):
    """Input edge after rst_n release to the first fb edge; phase places the release within the input cycle."""
    period = 1 / (ghz * 1e9)
    release = (20 + phase) * period
    stop = release + 40 * period
    simulate.run_one(folder, _divider_deck(corner, ghz, NOMINAL_SWING_MV, release, stop, presets))
    table = measure.read_table(Path(folder) / "wave.txt")
    clock, feedback = wake_edges(table, corner.vdd)
    return (feedback - clock) * 1e12


# first edges after a release, for every preset

PRESET_SEGMENT = 16e-9
PRESET_HOLD = 3.5e-9


def release_times(ghz=3.2, count=16):
    """Reset release of each preset's segment, halfway between two input rising edges."""
    period = 1 / (ghz * 1e9)
    return np.array([(math.floor((index * PRESET_SEGMENT + PRESET_HOLD) / period) + 0.5) * period
                     for index in range(count)])


def release_sources(vdd, releases, edge=50e-12):
    """rst_n low from each segment's start to its release, and the preset bits of that segment's index."""
    starts = [index * PRESET_SEGMENT for index in range(len(releases))]
    reset = [(0.0, 0.0)]
    for start, release in zip(starts, releases):
        if start > 0:
            reset += [(start, vdd), (start + edge, 0.0)]
        reset += [(release, 0.0), (release + edge, vdd)]
    lines = ["vreset reset_source 0 pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in reset) + ")"]
    for bit in range(4):
        points, level = [(0.0, 0.0)], 0.0
        for index, start in enumerate(starts):
            wanted = vdd * (index >> bit & 1)
            if wanted != level:
                points += [(start + 0.5e-9, level), (start + 0.5e-9 + edge, wanted)]
                level = wanted
        lines.append(f"vpreset{bit} preset{bit}_source 0 pwl(" + " ".join(f"{time:.6e} {value:g}"
                                                                         for time, value in points) + ")")
    return "\n".join(lines) + "\n"


def first_edges(table, releases, vdd, segment=PRESET_SEGMENT):
    """For each release: the first input rising edge after it, fb's level at it, and fb's first rising and falling
    edges after it, all within the segment."""
    time = table["time"]
    clock = measure.crossings(time, table["clock"], 0.0, rising=True)
    rises = measure.crossings(time, table["v(fb)"], vdd / 2, rising=True)
    falls = measure.crossings(time, table["v(fb)"], vdd / 2, rising=False)
    found = []
    for release in releases:
        following = clock[clock > release]
        if following.size == 0:
            raise MeasureError(f"no input edge after the release at {release:.4e} s")
        start = following[0]
        stop = release + segment - PRESET_HOLD
        rise = rises[(rises > release) & (rises < stop)]
        fall = falls[(falls > release) & (falls < stop)]
        if rise.size == 0:
            raise MeasureError(f"fb does not rise within {stop - release:.3g} s of the release at {release:.4e} s")
        high = bool(np.interp(release, time, table["v(fb)"]) > vdd / 2)
        if high and (fall.size == 0 or fall[0] > rise[0]):
            raise MeasureError(f"fb high in reset does not fall before it rises after {release:.4e} s")
        found.append({"rise": float(rise[0] - start), "fall": float(fall[0] - start) if high else None,
                      "high": high})
    return found


def preset_run(corner, folder, ghz=3.2):
    """One transient with a release for each preset, saving every node inside the divider."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    releases = release_times(ghz)
    stop = 16 * PRESET_SEGMENT
    step = 1 / (ghz * 1e9 * STEPS_PER_CYCLE)
    inside = noise_bench.internal_nodes([corner.netlist, simulate.ROOT / "top/divider.spice"], "divider", "xdivider")
    noise_bench.write_corner(folder, corner)
    (folder / "releases.spice").write_text(release_sources(corner.vdd, releases))
    (folder / "run.spice").write_text(f".param swing={NOMINAL_SWING_MV / 1000:g} frequency={ghz}g\n"
                                      + noise_bench.control({"step": f"{step:.6e}", "stop": f"{stop:.6e}",
                                                             "saved": [f"v({node})" for node in inside]}))
    text, cpu = noise_bench.run_deck(folder, "divider_presets.sp")
    if simulate.measured(text, "stop_time") < stop * (1 - 1e-6):
        raise SimulationError(f"{folder}: the transient stopped early")
    return releases, measure.read_table(folder / "presets.txt"), measure.read_table(folder / "nodes.txt"), inside, cpu


EDGE_CHAIN = ("fb", "xdivider.d8", "xdivider.d4", "xdivider.d2", "xdivider.d1")


def chain_moments(nodes, release, vdd, segment=PRESET_SEGMENT):
    """Instants and slopes of the rising edges that make the first feedback edge after a release: fb, then each
    stage's rising input edge before it, back to d1."""
    stop = release + segment - PRESET_HOLD
    moments, slopes, before = [], [], stop
    for node in EDGE_CHAIN:
        moment, slope = noise_bench.crossing(nodes["time"], nodes[f"v({node})"], vdd / 2, True, before)
        if moment <= release:
            raise MeasureError(f"{node} has no rising edge between the release and the next stage's edge")
        moments.append(moment)
        slopes.append(slope)
        before = moment
    return moments, slopes


def added_jitter(corner, folder, releases, presets_table, nodes, inside):
    """Rms jitter that the chain adds to a feedback edge: each stage's node noise, held at the instant of its
    edge, over its slope, summed in power. An estimate from simulated device noise."""
    edges = first_edges(presets_table, releases, corner.vdd)
    latest = int(np.argmax([edge["rise"] for edge in edges]))
    moments, slopes = chain_moments(nodes, releases[latest], corner.vdd)
    forced = list(inside) + ["ckp", "ckn", "fb", "fbb"]
    voltages, cpu = noise_bench.edge_noise(corner, folder, "noise_divider.sp", nodes, forced, EDGE_CHAIN, moments)
    stages = {node: voltage / slope for node, voltage, slope in zip(EDGE_CHAIN, voltages, slopes)}
    return math.sqrt(sum(value ** 2 for value in stages.values())), stages, cpu


def measure_divider(corner, folder, ghz=3.2):
    """measurements["divider"] of the model: first feedback edges after a release for presets 0 to 15, from the
    first input rising edge after the release, and the jitter that the divider adds to a feedback edge."""
    folder = Path(folder)
    releases, presets_table, nodes, inside, run_cpu = preset_run(corner, folder / "presets", ghz)
    edges = first_edges(presets_table, releases, corner.vdd)
    jitter, stages, noise_cpu = added_jitter(corner, folder / "jitter", releases, presets_table, nodes, inside)
    return {"input_hz": ghz * 1e9, "first_rise_s": [edge["rise"] for edge in edges],
            "first_fall_s": [edge["fall"] for edge in edges], "high_in_reset": [edge["high"] for edge in edges],
            "jitter_s": jitter, "stage_jitter_s": stages, "cpu_seconds": {"presets": run_cpu, "jitter": noise_cpu}}


def currents(corner, folder, ghz=3.2):
    """Average supply current of each block in mA, dividing 3.2 GHz at the nominal swing."""
    period = 1 / (ghz * 1e9)
    start, stop = 10e-9, 10e-9 + 160 * period
    body = (f"Vdd vdd 0 {corner.vdd}\n"
            + "".join(f"V{name} vdd_{name} 0 {corner.vdd}\n" for name in ("bias", "cml", "t0", "t1", "t2", "t3"))
            + "Xbias vdd_bias 0 vdd_bias 0 vbo vbn vbb vvar bias\n"
            + _clock(corner, ghz, NOMINAL_SWING_MV) + _reset(corner, 1e-9)
            + "Xcml vdd_cml 0 ckp ckn vbn rst_n d1 d1b div_cml\n"
              "Xt0 vdd_t0 0 d1 rst_n 0 d2 d2b div_tspc\n"
              "Xt1 vdd_t1 0 d2 rst_n 0 d4 d4b div_tspc\n"
              "Xt2 vdd_t2 0 d4 rst_n 0 d8 d8b div_tspc\n"
              "Xt3 vdd_t3 0 d8 rst_n 0 fb fbb div_tspc\n"
              "Cwd1 d1 0 3f ; as in the divider\nCwd1b d1b 0 3f ; as in the divider\n"
              "Cwd2 d2 0 2f ; as in the divider\nCwd4 d4 0 2f ; as in the divider\nCwd8 d8 0 2f ; as in the divider\n"
              "Cwfb fb 0 5f ; as in the divider\nCwfbb fbb 0 5f ; as in the divider\n"
            + _sampler_load("fb") + _sampler_load("fbb"))
    names = {"bias": "bias", "div_cml": "cml", "div_tspc0": "t0", "div_tspc1": "t1", "div_tspc2": "t2",
             "div_tspc3": "t3"}
    meas = "".join(f"meas tran i_{short} avg i(V{short}) from={start:.4g} to={stop:.4g}\n" for short in names.values())
    step = period / STEPS_PER_CYCLE
    deck = simulate.deck_head(corner) + body + _control(stop, step, ["v(fb)"], meas)
    text = simulate.run_one(folder, deck)
    table = measure.read_table(Path(folder) / "wave.txt")
    rises = _rises(table, "v(fb)", corner.vdd / 2)
    rises = rises[rises > start]
    if rises.size < 4 or np.max(np.abs(np.diff(rises) / period - 32)) > 0.1:
        raise measure.MeasureError("the chain does not divide by 32 in the current run")
    return {block: -1e3 * simulate.measured(text, f"i_{short}") for block, short in names.items()}


def _bias_deck(corner, enable_at, disable_at, stop):
    """The bias cell from its enable, the filter bypass closed until the wake would release the divider."""
    vdd = corner.vdd
    opened = enable_at + osc_bench.BYPASS_OPEN
    body = (f"Vdd vdd 0 {vdd}\nVbias vdd_bias 0 {vdd}\n"
            f"Ven esrc 0 pwl 0 0 {enable_at:.4g} 0 {enable_at + 100e-12:.4g} {vdd} "
            f"{disable_at:.4g} {vdd} {disable_at + 100e-12:.4g} 0\nRen esrc en 500\n"
            f"Vbypass bsrc 0 pwl 0 0 {enable_at:.4g} 0 {enable_at + 100e-12:.4g} {vdd} "
            f"{opened:.4g} {vdd} {opened + 100e-12:.4g} 0\nRbypass bsrc bypass 1k\n"
            "Xbias vdd_bias 0 en bypass vbn_osc vbn_div vbn_buf vvar bias\n"
            f"Cwvbn_osc vbn_osc 0 {TAIL_GATE_WIRING:g}\n")
    for node, width in MIRROR_LOADS.items():
        fingers = width // 10
        body += (f"XM{node} vdd {node} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w={width} nf={fingers} "
                 f"ad={0.145 * width:.4g} as={0.145 * width:.4g} pd={width + 2.9 * fingers:.4g} "
                 f"ps={width + 2.9 * fingers:.4g}\n")
    for index in range(4):
        body += (f"XRv{index} vvar vg{index} 0 sky130_fd_pr__res_high_po_0p35 l=1000\n"
                 f"XCv{index} vg{index} 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n")
    vectors = ["v(en)", "v(vbn_osc)", "v(vbn_div)", "v(vbn_buf)", "v(vvar)", "i(Vbias)"]
    return simulate.deck_head(corner) + body + _control(stop, 0.2e-9, vectors)


BIAS_OUTPUTS = ("v(vbn_osc)", "v(vbn_div)", "v(vbn_buf)", "v(vvar)")


def settling_time(table, final_at, tolerance=0.01):
    """Time from en crossing half supply to the last moment any output is outside tolerance of its final value."""
    time = table["time"]
    enable = measure.crossings(time, table["v(en)"], table["v(en)"].max() / 2, rising=True)
    if enable.size == 0:
        raise measure.MeasureError("en never rises")
    latest = enable[0]
    for node in BIAS_OUTPUTS:
        final = np.interp(final_at, time, table[node])
        if final <= 0:
            raise measure.MeasureError(f"{node} has no final value")
        outside = np.nonzero((time > enable[0]) & (time <= final_at)
                             & (np.abs(table[node] - final) > tolerance * final))[0]
        if outside.size:
            latest = max(latest, time[min(outside[-1] + 1, time.size - 1)])
    return latest - enable[0]


def bias_settling_ns(corner, folder):
    enable_at, disable_at = 50e-9, 1.05e-6
    simulate.run_one(folder, _bias_deck(corner, enable_at, disable_at, disable_at))
    table = measure.read_table(Path(folder) / "wave.txt")
    return 1e9 * settling_time(table, disable_at - 1e-9)


def bias_off_ua(corner, folder):
    """Bias supply current in the last 100 ns of 1 us with en low, after 0.5 us enabled."""
    enable_at, disable_at, stop = 50e-9, 0.55e-6, 1.55e-6
    simulate.run_one(folder, _bias_deck(corner, enable_at, disable_at, stop))
    table = measure.read_table(Path(folder) / "wave.txt")
    return -1e6 * measure.average(table["time"], table["i(vbias)"], stop - 100e-9, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold outside signoff")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--model", action="store_true",
                        help="only the model's measurements (first edges for each preset, added jitter), "
                             "into divider.json")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = Path(arguments.folder or simulate.ROOT / "build/divider" / arguments.corner)
        corner = simulate.hand_corner(arguments.corner, folder)
    else:
        corner = simulate.corner_from_environment(arguments.folder)
    folder = corner.folder
    if arguments.model:
        found = measure_divider(corner, folder)
        (folder / "divider.json").write_text(json.dumps(found, indent=1))
        print(f"div_jitter_ps = {found['jitter_s'] * 1e12:.4g}")
        return
    print(f"div_max_ghz = {max_input_ghz(corner, folder / 'sweep'):.4g}")
    print(f"div_latency_ps = {latency_ps(corner, folder / 'latency'):.4g}")
    for block, value in currents(corner, folder / 'currents').items():
        print(f"i_{block}_ma = {value:.4g}")
    print(f"bias_settling_ns = {bias_settling_ns(corner, folder / 'settling'):.4g}")
    print(f"bias_off_ua = {bias_off_ua(corner, folder / 'off'):.4g}")


if __name__ == "__main__":
    main()
