#!/usr/bin/env python3
"""Runs the model at one corner from a case file: every figure of bench loop's blocks part, or the two ramps alone
with one source or noise kind taken out."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, cases, noise  # noqa: E402
from model.parameters import CornerParameters  # noqa: E402
from model.plant import NOISE_SOURCES  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", type=Path, help="corner parameters, such as tests/cases/corner_ss_hot.json")
    parser.add_argument("folder", type=Path, help="folder for parameters.json and model.json")
    parser.add_argument("--tail-filter", type=float, metavar="HZ",
                        help="give the bias source a spectrum through a one-pole low-pass at HZ (model/cases.py)")
    parser.add_argument("--ramps", action="store_true", help="run the two ramps alone")
    parser.add_argument("--without-source", action="append", default=[], metavar="NAME",
                        help="leave this oscillator noise source out of the ramps")
    parser.add_argument("--without-noise", action="append", default=[], choices=NOISE_SOURCES,
                        help="leave this kind of noise out of the ramps")
    arguments = parser.parse_args()

    parameters = CornerParameters.load(arguments.case)
    if arguments.tail_filter:
        parameters = cases.tail_filter(parameters, arguments.tail_filter)
    print(f"case {arguments.case}: {parameters.generated_by}", flush=True)
    if not arguments.ramps:
        if arguments.without_source or arguments.without_noise:
            parser.error("sources and noise kinds can be left out of the ramps only")
        measurements = {"oscillator": parameters.oscillator, "noise": parameters.noise,
                        "divider": parameters.divider, "sampler": parameters.sampler}
        for name, value in blocks.figures(measurements, arguments.folder).items():
            print(f"{name} = {value:.6g}", flush=True)
        return

    options = {}
    if arguments.without_source:
        names = set(noise.oscillator_noise(parameters.noise))
        unknown = set(arguments.without_source) - names
        if unknown:
            parser.error(f"no source named {sorted(unknown)}")
        options["oscillator_sources"] = sorted(names - set(arguments.without_source))
        print("ramps without " + ", ".join(arguments.without_source), flush=True)
    if arguments.without_noise:
        options["noise"] = [name for name in NOISE_SOURCES if name not in arguments.without_noise]
        print("ramps without " + ", ".join(arguments.without_noise) + " noise", flush=True)
    found, record = {}, {}
    blocks.ramp_figure(parameters, found, record, print, options)
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
