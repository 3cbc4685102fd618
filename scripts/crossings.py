#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges: the crossings side by side, and within
one crossing one run after another, each run holding one core slot (benches/cores.py). Prints one line of figures a
crossing and writes build/crossings/results.json."""

import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ["KLAVIK_JOBS"] = "1"

from benches import divider_bench, sampler_bench, simulate, tank_bench  # noqa: E402

# name: process, supply, temperature, res, cap
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40, "typical", "typical"),
    "fast_hot_low_supply": ("ff", 1.71, 105, "typical", "typical"),
    "slow_hot_passives_low": ("ss", 1.71, 105, "low", "low"),
    "fast_cold_passives_high": ("ff", 1.89, -40, "high", "high"),
}


def attempt(found, name, work):
    try:
        found[name] = work()
    except Exception as error:  # every failure is recorded and printed, never skipped
        found[name] = {"error": f"{type(error).__name__}: {error}"}


def crossing(name, folder):
    corner = simulate.hand_corner(name, folder, *CROSSINGS[name])
    found = {}
    attempt(found, "osc", lambda: {key: value for key, value in tank_bench.tank_figures(corner, folder / "tank")["figures"].items()
                                   if key in ("startup_margin", "startup_margin_max", "varactor_q", "tank_q")})
    attempt(found, "bias", lambda: {"settling_ns": divider_bench.bias_settling_ns(corner, folder / "bias_on"),
                                    "off_ua": divider_bench.bias_off_ua(corner, folder / "bias_off")})
    attempt(found, "divider", lambda: {"max_input_ghz": divider_bench.max_input_ghz(corner, folder / "divider"),
                                       "latency_ps": divider_bench.latency_ps(corner, folder / "latency")})
    attempt(found, "sampler", lambda: {key: sampler_bench.phase_error(corner, folder / "sampler")[key]
                                       for key in ("phase_error_ps", "offset_ps", "ref_skew_ps")})
    attempt(found, "outbuf", lambda: sampler_bench.outbuf_check(corner, folder / "outbuf"))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(simulate.ROOT / "build/crossings"))
    parser.add_argument("names", nargs="*", default=list(CROSSINGS))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    def timed(name):
        started = time.time()
        found = crossing(name, folder / name)
        found["wall_seconds"] = time.time() - started
        return found

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(arguments.names)) as pool:
        futures = {name: pool.submit(timed, name) for name in arguments.names}
        results = {name: future.result() for name, future in futures.items()}
    for name, found in results.items():
        print(name, json.dumps(found), flush=True)
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    failed = [f"{name}.{block}" for name, found in results.items() for block, value in found.items()
              if isinstance(value, dict) and "error" in value]
    if failed:
        print("benches that did not run through: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
