#!/usr/bin/env python3
"""Writes tests/cases/corner_{tt,ss_hot,ff_cold}.json, the corner parameters that the RTL bench and the model's
tests run on.

With --run, each file is copied from the parameters.json that bench loop's blocks part wrote at that corner. Without it the
files are built from the group steps of the last sign-off run, with the noise, divider and sampler sections that
the model's benches wrote (--measured) and stated placeholder values for the rest. With --tail-filter, the files
already there get the tail-gate filter on their bias source (tail_filter), since the measured sections were taken
on the oscillator before the filter was built."""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import CORNER_TEMPERATURES, TEMPERATURES, CornerParameters  # noqa: E402

CASES = ROOT / "tests/cases"

# sign-off run of "Correct the loop presets from the analog top's own open-loop frequency", schematic
SIGNOFF = {
    "tt": {"vdd": 1.8, "fmin": 3.003e9, "fmax": 3.433e9, "coarse": (9.7e6, 21.3e6), "fine": 0.425e6,
           "prop": 0.076e6, "track": (4.25e6, 5.60e6), "offset_s": 1.25e-12, "start_hz": 1.1e6},
    "ss_hot": {"vdd": 1.71, "fmin": 2.972e9, "fmax": 3.464e9, "coarse": (11.1e6, 20.9e6), "fine": 0.431e6,
               "prop": 0.059e6, "track": (4.31e6, 5.58e6), "offset_s": 7.25e-12, "start_hz": 1.2e6},
    "ff_cold": {"vdd": 1.89, "fmin": 3.031e9, "fmax": 3.398e9, "coarse": (8.3e6, 19.2e6), "fine": 0.417e6,
                "prop": 0.087e6, "track": (4.15e6, 5.58e6), "offset_s": -6.25e-12, "start_hz": 1.1e6},
}
DRIFT_PER_C = -100e-6
MIDDLE = 16


def tank(figures):
    """1/f^2 tables of the four groups that meet the corner's range and group steps at its own temperature."""
    centre = 3.2e9
    to_inverse = 2 / centre ** 3
    fine = np.arange(65) * figures["fine"] * to_inverse
    prop = np.arange(3) * figures["prop"] * to_inverse
    least, most = figures["track"]
    track_steps = np.linspace(least + 0.2 * (most - least), most - 0.2 * (most - least), 32) * to_inverse
    track = np.concatenate(([0.0], np.cumsum(track_steps)))
    track -= track[16]
    # binary coarse weights that grow toward the top bit, so the major carries take the largest steps
    mismatch = np.array([0.0, 0.01, 0.025, 0.04, 0.06])
    weights = (2 ** np.arange(5)) * (1 + mismatch)
    bands = np.array([sum(weights[bit] for bit in range(5) if band >> bit & 1) for band in range(32)])
    scale = 1 + 0.05 * (np.arange(32) - MIDDLE) / MIDDLE
    lowest, highest = figures["fmin"] ** -2, figures["fmax"] ** -2
    span = lowest - highest - scale[31] * (fine[63] + prop[2])
    coarse = span / bands[31]
    return {"band": lowest - coarse * bands, "scale": scale, "fine": fine, "prop": prop, "track": track}


def frequency(tables, band, fine, prop, track, ratio=1.0):
    inverse = tables["band"][band] - tables["scale"][band] * (tables["fine"][fine] + tables["prop"][prop]) \
        - tables["track"][track]
    return ratio * inverse ** -0.5


def schedule():
    """Codes of the oscillator bench's three tuning transients."""
    codes = [(band, 0, 0, 16) for band in range(32)] + [(MIDDLE, 0, 0, track) for track in range(17, 33)]
    codes += [(band, 63, 2, 16) for band in range(32)] + [(MIDDLE, 63, 2, track) for track in range(15, -1, -1)]
    codes += [(MIDDLE, fine, 0, 16) for fine in range(64)] + [(MIDDLE, 32, prop, 16) for prop in range(3)]
    return codes


def drift_ratio(temperature, own):
    change = temperature - own
    return 1 + DRIFT_PER_C * change + 1e-7 * change ** 2


def placeholder_noise():
    """Tank sensitivity of a sine ISF (50 s/C peak) with a coil of constant density and a pair whose density
    and flicker follow one side's conduction: about -115 dBc/Hz at 1 MHz free-running, flicker corner near
    300 kHz."""
    phases = np.arange(32) / 32
    bias = np.arange(16) / 16
    conduction = (1 + np.sin(2 * np.pi * bias)) / 2
    return {
        "frequency_hz": 3.2e9,
        "isf": {"phase": phases.tolist(), "seconds_per_coulomb": (-50.0 * np.sin(2 * np.pi * phases)).tolist()},
        "bias_phase": bias.tolist(),
        "sources": {
            "coil": {"white_a2_per_hz": [1.0e-22] * 16, "flicker_a2": [0.0] * 16},
            "pair": {"white_a2_per_hz": (4.0e-22 * conduction).tolist(),
                     "flicker_a2": (1.3e-15 * conduction ** 2).tolist()},
        },
    }


def placeholder_divider():
    """A count from the preset on every div_cml edge (625 ps at 3.2 GHz), fb its top bit: fb rises on the
    count from 7 to 8 and, high in reset from a preset of 8 or more, first falls on the count from 15 to 0."""
    period = 1 / 3.2e9
    rises = [0.35e-9 + 2 * ((8 - preset) % 16 or 16) * period for preset in range(16)]
    highs = [preset >= 8 for preset in range(16)]
    falls = [0.35e-9 + 2 * (16 - preset) * period if high else None for preset, high in enumerate(highs)]
    return {"input_hz": 3.2e9, "first_rise_s": rises, "first_fall_s": falls, "high_in_reset": highs,
            "jitter_s": 50e-15}


MEASURED_BY = {"noise": "benches/noise_bench.py", "divider": "benches/divider_bench.py --model",
               "sampler": "benches/sampler_noise.py"}


def from_signoff(corner, measured=None):
    """The corner from the sign-off tables, with {section: path} of sections that a bench measured."""
    measured = measured or {}
    figures = SIGNOFF[corner]
    own = CORNER_TEMPERATURES[corner]
    tables = tank(figures)
    tuning = []
    for temperature in TEMPERATURES:
        ratio = drift_ratio(temperature, own)
        points = [[band, fine, prop, track, frequency(tables, band, fine, prop, track, ratio)]
                  for band, fine, prop, track in schedule()]
        tuning.append({"temperature_c": temperature, "points": points})
    start_codes = {"band": MIDDLE, "fine": 32, "prop": 1, "track": 16}
    settled = frequency(tables, MIDDLE, 32, 1, 16)
    times = np.arange(5e-9, 400.1e-9, 1e-9)
    lift = figures["start_hz"] / (1 - math.exp(-2.2))
    frequencies = settled + lift * np.exp(-(times - 20e-9) / 100e-9)
    oscillator = {"corner": corner, "vdd": figures["vdd"], "tuning": tuning,
                  "start": {**start_codes, "time_s": times.tolist(), "frequency_hz": frequencies.tolist()},
                  "swing_v": 0.45, "tail_ma": 4.4}
    sections = {"noise": placeholder_noise(), "divider": placeholder_divider(),
                "sampler": {"offset_s": figures["offset_s"], "noise_s": 0.4e-12}}
    for name, path in measured.items():
        data = json.loads(Path(path).read_text())
        data.pop("cpu_seconds", None)
        data.pop("wall_seconds", None)
        sections[name] = data
    placeholders = [name for name in ("noise", "divider", "sampler") if name not in measured]
    generated_by = (
        "model/cases.py: tuning built to meet the range and group steps of the README's sign-off tables at this "
        "corner (schematic), with a temperature drift of -100 ppm/C and a start transient of the plan's size "
        "(1.1 to 1.2 MHz decaying with 100 ns), both placeholders until the oscillator benches' measurements are in")
    if measured:
        generated_by += ("; " + ", ".join(f"{name} measured by {MEASURED_BY[name]}" for name in measured)
                         + " at this corner on the schematic cells")
    if placeholders:
        generated_by += "; " + ", ".join(placeholders) + " placeholders (the sampler offset is the sign-off run's)"
    return CornerParameters(corner, own, oscillator, sections["noise"], sections["divider"], sections["sampler"],
                            generated_by)


def tail_filter(parameters, corner_hz=10e3, source="bias (tail node)", frequencies=np.logspace(3, 8, 21)):
    """A copy of the parameters in which the source carries a measured spectrum made from its own white and flicker
    at each bias point through a one-pole low-pass at corner_hz, as the tail-gate filter would give. It stands in
    for the noise bench's spectra, and the source's white at the carrier is left as measured."""
    data = json.loads(json.dumps(dataclasses.asdict(parameters)))
    entry = data["noise"]["sources"].get(source)
    if entry is None:
        raise ValueError(f"the noise measurements carry no source {source!r}")
    frequencies = np.asarray(frequencies, float)
    white = np.asarray(entry["white_a2_per_hz"], float)[:, None]
    flicker = np.asarray(entry["flicker_a2"], float)[:, None]
    spectrum = (white + flicker / frequencies) / (1 + (frequencies / corner_hz) ** 2)
    entry["spectrum_hz"] = frequencies.tolist()
    entry["spectrum_a2_per_hz"] = spectrum.tolist()
    data["generated_by"] += f"; {source} through a synthetic one-pole tail filter at {corner_hz:g} Hz (model/cases.py)"
    return CornerParameters(**data)


def from_run(folder):
    path = Path(folder) / "parameters.json"
    parameters = CornerParameters.load(path)
    parameters.generated_by = f"model/cases.py --run: copied from {path} ({parameters.generated_by})"
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs="*", default=None,
                        help="blocks run folders, one a corner, each holding the parameters.json of model.blocks")
    parser.add_argument("--tail-filter", type=float, metavar="HZ",
                        help="pass the bias source of the case files already in tests/cases through tail_filter at HZ")
    parser.add_argument("--measured", nargs="*", default=[], metavar="CORNER:SECTION:FILE",
                        help="a section (noise, divider or sampler) that benches/noise_bench.py, divider_bench.py "
                             "or sampler_noise.py wrote for a corner, in place of its placeholder")
    arguments = parser.parse_args()
    if arguments.tail_filter:
        made = [tail_filter(CornerParameters.load(CASES / f"corner_{corner}.json"), arguments.tail_filter)
                for corner in SIGNOFF]
    elif arguments.run:
        made = [from_run(folder) for folder in arguments.run]
    else:
        measured = {}
        for item in arguments.measured:
            corner, section, path = item.split(":", 2)
            if corner not in SIGNOFF or section not in ("noise", "divider", "sampler"):
                parser.error(f"unknown corner or section in {item}")
            measured.setdefault(corner, {})[section] = path
        made = [from_signoff(corner, measured.get(corner)) for corner in SIGNOFF]
    for parameters in made:
        path = CASES / f"corner_{parameters.corner}.json"
        parameters.save(path)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
