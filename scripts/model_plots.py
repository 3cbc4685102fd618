#!/usr/bin/env python3
"""Makes doc/phase_noise.png from the model's record of bench loop's blocks part, and doc/lock_transient.png from
bench loop's trace: the settling run and the transistor run's phase step, each with the model's response from the
same start."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import compare, spectra  # noqa: E402
from model.blocks import CARRIER_HZ  # noqa: E402

TRACE_KEYS = ("fitted", "phase_error_s", "run_edge", "transistor")
TRANSISTOR_KEYS = ("phase_error_s", "step_edge", "threshold_s", "late", "gear", "fitted")


def load(path, keys):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} is missing; run the bench first")
    data = json.loads(path.read_text())
    missing = [key for key in keys if key not in data]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return data


def phase_noise(folder, output):
    """The free-running oscillator by source, the tank's own sources together, all sources, and the closed loop."""
    data = load(Path(folder) / "model.json", ("free_running", "closed_loop", "corner"))
    free = data["free_running"]
    missing = [key for key in ("offset_hz", "sources", "tank", "total") if key not in free]
    if missing:
        raise SystemExit(f"the free-running record lacks {', '.join(missing)}; rerun the model")
    figure, axes = plt.subplots(figsize=(8, 5.5))
    offsets = np.asarray(free["offset_hz"])
    at_1mhz = int(np.argmin(np.abs(offsets - 1e6)))
    ranked = sorted(free["sources"], key=lambda name: free["sources"][name][at_1mhz], reverse=True)
    colours = plt.get_cmap("tab10")
    for index, name in enumerate(ranked):
        axes.semilogx(offsets, free["sources"][name], "--" if "tail node" in name else ":", linewidth=1,
                      color=colours(index % 10), label=name)
    axes.semilogx(offsets, free["tank"], "b-", linewidth=1.5, label="tank's own sources together")
    axes.semilogx(offsets, free["total"], "k--", linewidth=1.5, label="all sources, free-running")

    loop = data["closed_loop"]
    frequency, density = np.asarray(loop["frequency_hz"])[1:], np.asarray(loop["timing_s2_per_hz"])[1:]
    axes.semilogx(frequency, spectra.phase_noise_dbc(frequency, density, CARRIER_HZ), "k", linewidth=1.5,
                  label="closed loop, all device sources")
    axes.set(xlabel="offset (Hz)", ylabel="L(f) (dBc/Hz)", xlim=(1e4, 5e7), ylim=(-180, -40),
             title=f"Phase noise at {data['corner']}, estimate from simulated device noise (model)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def lock_transient(run, output):
    trace_path = Path(run) / "trace.json" if Path(run).is_dir() else Path(run)
    data = load(trace_path, TRACE_KEYS)
    top = data["transistor"]
    missing = [key for key in TRANSISTOR_KEYS if key not in top]
    if missing:
        raise SystemExit(f"{trace_path} lacks transistor {', '.join(missing)}")
    corner = data["fitted"].get("corner", "")
    figure, (settling, stepped) = plt.subplots(1, 2, figsize=(11, 4))

    # settling run from the release, stand-in oscillator and divider
    errors, release = data["phase_error_s"], data["run_edge"]
    measured = np.asarray(errors)[release:]
    found = compare.agreement(data["fitted"], errors[release], errors, release)
    model = np.asarray(found["model_errors_s"])[:measured.size]
    settling.plot(np.arange(measured.size), measured * 1e12, ".-", label="settling run (bench loop)")
    settling.plot(np.arange(model.size), model * 1e12, ".-", label="model")
    settling.axhline(0, color="0.7", linewidth=0.5)
    settling.set(xlabel="reference cycles after the release", ylabel="phase error, fb minus ref (ps)",
                 title=f"Settling run at {corner}, from 60 ps")
    settling.legend(fontsize=8)

    # transistor run, tracking gear and then the phase step on the integral-dominated test gains
    errors, edge, threshold = np.asarray(top["phase_error_s"]), int(top["step_edge"]), float(top["threshold_s"])
    before = [int(not value) for value in top["late"][:edge]]
    found = compare.step_agreement(top["fitted"], list(errors[edge:]), int(top["gear"]), before, 2)
    model = np.asarray(found["model_errors_s"])[:errors.size - edge]
    stepped.plot(np.arange(errors.size) - edge, (errors - threshold) * 1e12, ".-",
                 label="whole analog top on transistors")
    stepped.plot(np.arange(model.size), (model - threshold) * 1e12, ".-", label="model from the step")
    stepped.axvline(found["first_crossing_measured"], color="C0", linestyle=":", label="first crossing, transistors")
    stepped.axvline(found["first_crossing_model"], color="C1", linestyle="--", label="first crossing, model")
    stepped.axhline(0, color="0.7", linewidth=0.5)
    stepped.set(xlabel="reference cycles after the phase step", ylabel="phase error from the threshold (ps)",
                title=f"Transistor run at {corner}: model error {found['model_err_pct']:.1f}% on the crossing")
    stepped.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", help="model folder of bench loop's blocks part, holding model.json")
    parser.add_argument("--loop", help="run folder of bench loop holding trace.json (" + ", ".join(TRACE_KEYS) + ")")
    parser.add_argument("--doc", default=ROOT / "doc", type=Path, help="folder for the PNGs")
    arguments = parser.parse_args()
    if not (arguments.blocks or arguments.loop):
        parser.error("give --blocks, --loop or both")
    if arguments.blocks:
        phase_noise(arguments.blocks, arguments.doc / "phase_noise.png")
    if arguments.loop:
        lock_transient(arguments.loop, arguments.doc / "lock_transient.png")


if __name__ == "__main__":
    main()
