#!/usr/bin/env python3
"""Klavik's bench driver. signoff runs it once a corner as bench loop, sampler or osc; by hand, give --corner.
Bench loop runs two parts side by side, each a process of its own: blocks (every block, the model's measurements
and the model) and chain (the loop's own chain up to the transistor run)."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks_bench, cores, loop_bench, osc_range, sampler_bench, simulate  # noqa: E402
from benches.printing import say  # noqa: E402

BENCHES = {"blocks": blocks_bench.run, "chain": loop_bench.run, "sampler": sampler_bench.run, "osc": osc_range.run}
PARTS = {"blocks": "blocks", "chain": "."}
RANK_OF = {"chain": "loop"}


def loop(corner, hand_corner):
    """Both parts of bench loop, whose figures reach signoff through this process's output; fails if either does."""
    children = {}
    for part, subfolder in PARTS.items():
        command = [sys.executable, __file__, part, "--folder", str(Path(corner.folder) / subfolder)]
        if hand_corner:
            command += ["--corner", hand_corner]
        children[part] = subprocess.Popen(command)
    failed = [part for part, child in children.items() if child.wait() != 0]
    if failed:
        raise SystemExit(f"bench loop at {corner.name}: the {' and '.join(failed)} part failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", *BENCHES])
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold, with the kit's models, outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = Path(arguments.folder or simulate.ROOT / "build/bench" / arguments.bench / arguments.corner)
        corner = simulate.hand_corner(arguments.corner, folder)
    else:
        corner = simulate.corner_from_environment(arguments.folder)
    cores.set_rank(RANK_OF.get(arguments.bench, arguments.bench))
    start = time.time()
    if arguments.bench == "loop":
        loop(corner, arguments.corner)
    else:
        BENCHES[arguments.bench](corner)
    say(f"{arguments.bench} at {corner.name} took {time.time() - start:.0f} s of wall time")


if __name__ == "__main__":
    main()
