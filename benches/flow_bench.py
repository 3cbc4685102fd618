#!/usr/bin/env python3
"""Bench flow: the logic through OpenROAD-flow-scripts on sky130hd (flow/orfs.tcl), the routed netlist's power at
typical and its LVS in Magic and Netgen (make flow-lvs). Prints setup_slack_ns, hold_slack_ns, route_violations,
area_um2, cells, power_mw and lvs_mismatches, the slack at each corner for the record, and holds flow/results.json
to them."""

import argparse
import datetime
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VARIANT = "main"
RUN = ROOT / "build/flow" / VARIANT
LOGS = RUN / "logs/sky130hd/klavik_ctrl" / VARIANT
RESULTS = RUN / "results/sky130hd/klavik_ctrl" / VARIANT
LVS = RUN / "lvs"
RECORD = ROOT / "flow/results.json"
TOOLS = ("tclsh", "make", "openroad", "magic", "netgen")
POWER_TOLERANCE = 0.01

# OpenSTA's report_power: Total, internal, switching, leakage and total in watts, then a percentage
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)
# a SPEF net or instance that the reader could not find, whose parasitics are then left out
SPEF_LOST = re.compile(r"^(\[WARNING STA-16(48|50)\]|Warning 16(48|50):).*$", re.M)
LVS_RESULT = re.compile(r"^Final result:\s*(.*)$", re.M)
CORNER = re.compile(r"^corner (slow|fast) (max|min)$", re.M)
SLACK = re.compile(r"\s(-?\d+\.\d+) \((?:MET|VIOLATED)\)$", re.M)


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"log: {text}", flush=True)


def run(command, output, environment=None):
    with open(output, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **(environment or {})))
    return done.returncode


def metrics(name):
    path = LOGS / f"{name}.json"
    if not path.exists():
        raise BenchError(f"the flow wrote no {path.relative_to(ROOT)}")
    return json.loads(path.read_text()), path


def number(found, key):
    table, path = found
    if key not in table:
        raise BenchError(f"{path.name} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path.name} gives {key} as {value!r}")
    return value


def check_parasitics(path):
    if not path.exists():
        raise BenchError(f"no {path}")
    lost = SPEF_LOST.findall(path.read_text())
    if lost:
        raise BenchError(f"{path.name}: {len(lost)} SPEF nets or pins were not found, and their parasitics with them")


def flow_figures():
    final, routed = metrics("6_report"), metrics("5_2_route")
    check_parasitics(LOGS / "6_report.log")
    taps = number(final, "finish__design__instance__count__class:tap_cell")
    tap_area = number(final, "finish__design__instance__area__class:tap_cell")
    figures = {
        "setup_slack_ns": number(final, "finish__timing__setup__ws"),
        "hold_slack_ns": number(final, "finish__timing__hold__ws"),
        "route_violations": int(number(routed, "detailedroute__route__drc_errors")),
        "area_um2": number(final, "finish__design__instance__area") - tap_area,
        "cells": int(number(final, "finish__design__instance__count") - taps),
    }
    core = number(final, "finish__design__core__area")
    log(f"slack from the final report's metrics, worst over the slow and fast corners; core {core:.0f} um2, "
        f"{figures['area_um2'] / core:.1%} of it in logic cells, {int(taps)} tap cells left out of cells and area")
    return figures


def session(name, folder):
    """flow/NAME.tcl in openroad on the routed design; returns its log, whose SPEF must have been read whole."""
    output = folder / f"{name}.log"
    status = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / f"flow/{name}.tcl")], output,
                 {"FLOW_RESULTS": str(RESULTS)})
    if status != 0:
        raise BenchError(f"openroad failed on the routed design, see {output}")
    check_parasitics(output)
    return output


def power(folder):
    output = session("power", folder)
    found = POWER_TOTAL.findall(output.read_text())
    if len(found) != 1:
        raise BenchError(f"{output}: no single Total line in the power report")
    internal, switching, leakage, total = (float(value) for value in found[0])
    log(f"power at tt_025C_1v80 on the flow's SPEF: {internal * 1e3:.3f} mW internal, {switching * 1e3:.3f} mW "
        f"switching, {leakage * 1e6:.3f} uW leakage")
    return total * 1e3


def corner_slacks(folder, figures):
    """Worst setup and hold slack at each corner, from the routed design and the flow's SPEF in a session of its own."""
    output = session("slack", folder)
    text = output.read_text()
    marks = list(CORNER.finditer(text))
    if len(marks) != 4:
        raise BenchError(f"{output}: {len(marks)} of the four corner reports")
    slacks = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        found = SLACK.findall(text[mark.end():following.start() if following else len(text)])
        if not found:
            raise BenchError(f"{output}: no slack for {mark[1]} {mark[2]}")
        kind = "setup" if mark[2] == "max" else "hold"
        slacks[f"{kind}_slack_{mark[1]}_ns"] = min(float(value) for value in found)
    for kind in ("setup", "hold"):
        worst = min(slacks[f"{kind}_slack_slow_ns"], slacks[f"{kind}_slack_fast_ns"])
        if abs(worst - figures[f"{kind}_slack_ns"]) > 1e-3:
            raise BenchError(f"the corners' worst {kind} slack, {worst:.4f} ns, is not the final report's "
                             f"{figures[f'{kind}_slack_ns']:.4f} ns")
    return slacks


def lvs(folder):
    output = folder / "lvs.log"
    status = run(["make", "--no-print-directory", "flow-lvs"], output)
    report, comparison = LVS / "comparison.out", LVS / "comparison.json"
    if not report.exists() or not comparison.exists():
        raise BenchError(f"make flow-lvs wrote no comparison (exit {status}), see {output}")
    result = LVS_RESULT.findall(report.read_text())
    if not result:
        raise BenchError(f"{report} has no final result")
    mismatches = 0
    for circuit in json.loads(comparison.read_text()):
        mismatches += len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
        pins = circuit.get("pins")
        if pins:
            mismatches += len(set(pins[0]) ^ set(pins[1]))
    matched = result[-1].startswith("Circuits match uniquely")
    if matched != (status == 0):
        raise BenchError(f"make flow-lvs exited {status} with the final result '{result[-1]}'")
    log(f"LVS of the routed GDS against the routed netlist: {result[-1]}")
    return mismatches if matched else max(mismatches, 1)


def changed_sources():
    listed = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow"], cwd=ROOT, capture_output=True,
                            text=True)
    if listed.returncode != 0:
        return None
    return sorted(line[3:] for line in listed.stdout.splitlines() if not line.endswith("flow/results.json"))


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() if found.returncode == 0 else "unknown"


def hold_record(figures):
    """Rewrite the committed record, and fail, when power moved by more than 1% or the cell count changed."""
    try:
        record = json.loads(RECORD.read_text())
        agrees = (record["cells"] == figures["cells"]
                  and abs(record["power_mw"] - figures["power_mw"]) <= POWER_TOLERANCE * figures["power_mw"])
    except (OSError, ValueError, KeyError, TypeError):
        record, agrees = None, False
    if agrees:
        log(f"flow/results.json agrees with this run (from {record.get('commit', 'an unnamed commit')})")
        return
    fresh = {"generated_by": "benches/flow_bench.py from the routed logic of flow/orfs.tcl; rewritten by the bench, "
                             "never by hand",
             "commit": commit(), "uncommitted": changed_sources(), "date": datetime.date.today().isoformat()}
    fresh.update({name: float(f"{value:.6g}") if isinstance(value, float) else value
                  for name, value in figures.items()})
    RECORD.write_text(json.dumps(fresh, indent=2) + "\n")
    was = "was missing or unreadable" if record is None \
        else f"held {record.get('cells')} cells and {record.get('power_mw')} mW"
    raise BenchError(f"flow/results.json {was}, this run gave {figures['cells']} cells and "
                     f"{figures['power_mw']:.4f} mW; it has been rewritten and must be committed")


def bench(folder):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    folder.mkdir(parents=True, exist_ok=True)
    start, used = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)

    if run(["tclsh", str(ROOT / "flow/orfs.tcl"), VARIANT], folder / "flow.log") != 0:
        raise BenchError(f"the flow failed, see {RUN / 'flow.log'}")
    log(f"flow run in {RUN.relative_to(ROOT)}, {time.time() - start:.0f} s of wall time")

    figures = flow_figures()
    figures.update(corner_slacks(folder, figures))
    figures["power_mw"] = power(folder)
    figures["lvs_mismatches"] = lvs(folder)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime:.0f} s of CPU, "
        f"{time.time() - start:.0f} s of wall time")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    hold_record(figures)
    if figures["lvs_mismatches"]:
        raise BenchError(f"the routed layout does not match its netlist, see {LVS / 'comparison.out'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow/bench").resolve()
    try:
        bench(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
