"""Bench osc: how the coarse bands cover the output range, from the two band sweeps of the tuning bench at the
tracking bank's centre code."""

import resource

from benches import osc_bench
from benches.printing import say, show

LOW_EDGE_MHZ = 3120.0
HIGH_EDGE_MHZ = 3280.0
# share of the smaller fine span that adjacent bands must overlap by
OVERLAP_SHARE = 0.1
SWEEPS = ("bands_low", "bands_high")


def coverage(low, high):
    """Margins of the range row in MHz, from {band: frequency in Hz} at the lowest codes of the fine and
    proportional banks (low) and at their highest (high): the lowest frequency below the low edge, the highest above
    the high edge, and the least overlap of adjacent bands beyond a tenth of the smaller of their two fine spans.
    Returns the figures and the lower band of the pair with the least overlap."""
    figures = osc_bench.band_figures(low, high)
    bands = sorted(low)
    spans = {band: high[band] - low[band] for band in bands}
    overlaps = {band: (high[band] - low[band + 1] - OVERLAP_SHARE * min(spans[band], spans[band + 1])) / 1e6
                for band in bands[:-1]}
    worst = min(overlaps, key=overlaps.get)
    parts = {"coverage_low_mhz": LOW_EDGE_MHZ - 1e3 * figures["osc_fmin_ghz"],
             "coverage_high_mhz": 1e3 * figures["osc_fmax_ghz"] - HIGH_EDGE_MHZ,
             "coverage_overlap_mhz": overlaps[worst]}
    return {"coverage_margin_mhz": min(parts.values()), **parts,
            "range_low_ghz": figures["osc_fmin_ghz"], "range_high_ghz": figures["osc_fmax_ghz"],
            "band_overlap_pct": figures["band_overlap_pct"]}, worst


def run(corner):
    folder = corner.folder
    schedule = osc_bench.tuning_schedule(corner.temp)
    runs = {name: osc_bench.Run(folder / name, schedule[name][1]) for name in SWEEPS}
    results = osc_bench.run_steps(runs, corner)
    levels = {}
    for name, run in runs.items():
        frequencies = osc_bench.step_frequencies(results[name][0], run.steps)
        levels[name] = {step.band: value for step, value in zip(run.steps, frequencies)}
    figures, worst = coverage(levels["bands_low"], levels["bands_high"])

    say(f"oscillator from {corner.netlist}, inner nets named as {osc_bench.inner_nets(corner.netlist)('xb0.gate')}")
    for name, (table, log, wall) in results.items():
        say(f"osc run {name}: {len(runs[name].steps)} steps, {len(table['time'])} time points, "
            f"{osc_bench.cpu_seconds(log):.0f} s of CPU, {wall:.0f} s of wall time")
    say(f"least overlap between bands {worst} and {worst + 1}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"all ngspice runs of the bench: {used.ru_utime + used.ru_stime:.0f} s of CPU")
    show(figures)
    return {"figures": figures, "low": levels["bands_low"], "high": levels["bands_high"]}
