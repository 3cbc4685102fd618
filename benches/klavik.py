#!/usr/bin/env python3
"""Klavik's bench driver. signoff runs it once a corner as bench blocks, loop, sampler or osc; by hand, give
--corner."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks_bench, cores, loop_bench, osc_range, sampler_bench, simulate  # noqa: E402
from benches.printing import say  # noqa: E402

BENCHES = {"blocks": blocks_bench.run, "loop": loop_bench.run, "sampler": sampler_bench.run, "osc": osc_range.run}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold, with the kit's models, outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    arguments = parser.parse_args()
    cores.set_rank(arguments.bench)
    if arguments.corner:
        folder = Path(arguments.folder or simulate.ROOT / "build/bench" / arguments.bench / arguments.corner)
        corner = simulate.hand_corner(arguments.corner, folder)
    else:
        corner = simulate.corner_from_environment(arguments.folder)
    start = time.time()
    BENCHES[arguments.bench](corner)
    say(f"{arguments.bench} at {corner.name} took {time.time() - start:.0f} s of wall time")


if __name__ == "__main__":
    main()
