#!/usr/bin/env python3
"""Makes doc/tuning_curves.png from the blocks part of bench loop at one corner. scripts/model_plots.py makes the
lock transient and the phase noise by source."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run matches build/signoff/{pattern}; run the bench first")
    return found[-1]


def netlist_source(run):
    """Extracted or schematic, as the run's cell netlist says of osc."""
    cells = Path(run) / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"{cells} is missing; the plot cannot say which netlist of osc was run")
    return "extracted osc" if "osc, extracted" in cells.read_text() else "schematic"


def tuning(path, output):
    data = json.loads(path.read_text())
    source = netlist_source(path.parent)
    rows = data["table"]
    figure, (bands, groups) = plt.subplots(1, 2, figsize=(10, 4))

    for fine, label in ((0, "fine 0"), (64, "fine 64")):
        points = sorted((band, frequency) for band, code, prop, track, frequency in rows
                        if code == fine and track == 16 and prop in (0, 2) and (fine == 0) == (prop == 0))
        bands.plot([band for band, _ in points], [frequency / 1e9 for _, frequency in points], ".-", label=label)
    bands.axhspan(3.12, 3.28, color="0.9", label="specified range")
    bands.set(xlabel="band code", ylabel="frequency (GHz)", title="coarse bands, tracking at 16")
    bands.legend()

    # a code measured twice keeps its later reading, taken after the longer settling
    middle = [row for row in rows if row[0] == 16]
    fine = sorted({code: frequency for _, code, prop, track, frequency in middle if prop == 1 and track == 16}.items())
    track = sorted({track: frequency for _, code, prop, track, frequency in middle if code == 64 and prop == 1}.items())
    for points, marker, label in ((fine, ".-", "fine code, band 16"), (track, "s-", "tracking code, fine 64")):
        groups.plot([code for code, _ in points], [(frequency - points[0][1]) / 1e6 for _, frequency in points],
                    marker, label=label)
    groups.set(xlabel="code", ylabel="frequency change (MHz)", title="fine and tracking banks")
    groups.legend()

    figure.suptitle(f"Oscillator tuning curves, {source}, bench loop at {data['corner']}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    tuning(newest(f"*/spec/loop/{arguments.corner}/blocks/tuning.json"), ROOT / "doc/tuning_curves.png")


if __name__ == "__main__":
    main()
