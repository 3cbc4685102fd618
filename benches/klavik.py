#!/usr/bin/env python3
"""Klavik's bench driver. signoff runs it once a corner as bench loop, sampler or osc; by hand, give --corner.
Bench hold (make hold) runs outside sign-off.
Bench loop runs two parts side by side, each a process of its own: blocks (every block, the model's measurements
and the model) and chain (the loop's own chain up to the transistor run)."""

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks_bench, cores, loop_bench, osc_range, sampler_bench, simulate  # noqa: E402
from benches.printing import say  # noqa: E402

BENCHES = {"blocks": blocks_bench.run, "chain": loop_bench.run, "sampler": sampler_bench.run, "osc": osc_range.run,
           "hold": loop_bench.hold}
PARTS = {"blocks": "blocks", "chain": "."}
RANK_OF = {"chain": "loop"}
POLL_SECONDS = 1.0


def descendants(pid, proc=Path("/proc")):
    """Process ids below pid, read from each process's stat file (a process that ends meanwhile is skipped)."""
    parents = {}
    for stat in proc.glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        parents.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, waiting = [], [pid]
    while waiting:
        children = parents.get(waiting.pop(), [])
        found += children
        waiting += children
    return found


def stop_tree(child):
    """Ends a part and every process it started (its ngspice runs and model workers), which stay in the bench's
    process group, so that signoff's own time-out still reaches them."""
    try:
        # stopped first, so that it starts nothing new while its tree is read
        os.kill(child.pid, signal.SIGSTOP)
    except ProcessLookupError:
        pass
    for pid in [child.pid, *descendants(child.pid)]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    child.wait()


def loop(corner, hand_corner, oscillator=None):
    """Both parts of bench loop, whose figures reach signoff through this process's output; fails if either does.
    A part that fails stops the other at once, since the bench fails either way."""
    children = {}
    for part, subfolder in PARTS.items():
        command = [sys.executable, __file__, part, "--folder", str(Path(corner.folder) / subfolder)]
        if hand_corner:
            command += ["--corner", hand_corner] + (["--oscillator", oscillator] if oscillator else [])
        children[part] = subprocess.Popen(command)
    running, failed = dict(children), []
    while running and not failed:
        time.sleep(POLL_SECONDS)
        for part, child in list(running.items()):
            if child.poll() is not None:
                del running[part]
                if child.returncode != 0:
                    failed.append(part)
    for part, child in running.items():
        say(f"the {failed[0]} part failed, so the {part} part is stopped")
        stop_tree(child)
    if failed:
        raise SystemExit(f"bench loop at {corner.name}: the {' and '.join(failed)} part failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", *BENCHES])
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold, with the kit's models, outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--oscillator", help="with --corner, a netlist of osc in place of its schematic, such as "
                        "build/extracted/osc_fingers.spice")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = Path(arguments.folder or simulate.ROOT / "build/bench" / arguments.bench / arguments.corner)
        corner = simulate.hand_corner(arguments.corner, folder, oscillator=arguments.oscillator)
    else:
        corner = simulate.corner_from_environment(arguments.folder)
    cores.set_rank(RANK_OF.get(arguments.bench, arguments.bench))
    start = time.time()
    if arguments.bench == "loop":
        loop(corner, arguments.corner, arguments.oscillator)
    else:
        BENCHES[arguments.bench](corner)
    say(f"{arguments.bench} at {corner.name} took {time.time() - start:.0f} s of wall time")


if __name__ == "__main__":
    main()
