#!/usr/bin/env python3
"""Bench logic: the RTL in Verilator under cocotb, its loops closed around the model's plant and checked against the
twin, with line coverage, and the reset test in Icarus. Prints failures, line_coverage_pct and reset_unknowns."""

import argparse
import importlib.util
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

# one core: numpy's thread pools stay single, here and in the simulator's embedded Python
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches/logic"
TOP = "klavik_ctrl"
SIMULATION_SECONDS = 1200
TOOLS = ("verilator", "verilator_coverage", "iverilog", "vvp", "make")
COVERAGE = re.compile(r"^Total coverage \((\d+)/(\d+)\)\s+([\d.]+)%\s*$", re.M)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"log: {text}", flush=True)


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise BenchError(f"rtl/{TOP}.sv is missing")
    return found


def simulate(folder):
    """Build the RTL with line coverage and run the cocotb cases; called in a child process."""
    import cocotb_tools.runner as runner

    # one core: cocotb's own build runs make with several jobs
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    verilator = runner.get_runner("verilator")
    build = folder / "sim_build"
    verilator.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                    build_args=["--coverage-line", "-j", "1", "-O2"])
    verilator.test(test_module="test_klavik", hdl_toplevel=TOP, build_dir=build, test_dir=HERE,
                   results_xml=str(folder / "results.xml"),
                   plusargs=[f"+verilator+coverage+file+{folder / 'coverage.dat'}"],
                   extra_env={"LOGIC_RESULTS": str(folder / "results.json"),
                              "PYTHONDONTWRITEBYTECODE": "1"})


def count_failures(results, expected_cases):
    """(failed checks, total checks, failed lines) from the cases' JSON; a missing or garbled record is an error."""
    if not isinstance(results, list):
        raise BenchError("the results are not a list of cases")
    if len(results) != expected_cases:
        raise BenchError(f"{len(results)} cases reported, {expected_cases} expected")
    failed, total, lines = 0, 0, []
    for case in results:
        if not isinstance(case, dict) or not isinstance(case.get("case"), str) or not isinstance(case.get("checks"), list):
            raise BenchError(f"a case record is garbled: {case!r:.200}")
        if not case["checks"]:
            raise BenchError(f"case {case['case']} made no check")
        for check in case["checks"]:
            if not (isinstance(check, list) and len(check) == 3 and isinstance(check[0], str)
                    and isinstance(check[1], bool)):
                raise BenchError(f"a check of case {case['case']} is garbled: {check!r:.200}")
            total += 1
            if not check[1]:
                failed += 1
                lines.append(f"FAIL {case['case']}: {check[0]} ({check[2]})")
    return failed, total, lines


def line_coverage(report):
    """Percentage from verilator_coverage's total line."""
    found = COVERAGE.findall(report)
    if len(found) != 1:
        raise BenchError("verilator_coverage printed no single total")
    covered, points, percent = found[0]
    if int(points) == 0 or int(covered) > int(points):
        raise BenchError(f"coverage total {covered}/{points} makes no sense")
    return 100.0 * int(covered) / int(points)


def reset_unknowns(output):
    found = UNKNOWNS.findall(output)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def run_reset(folder):
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(HERE / "reset_tb.sv"),
                               *map(str, sources())], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed: {ran.stderr.strip()}")
    return reset_unknowns(ran.stdout)


def run(folder):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    if importlib.util.find_spec("cocotb_tools") is None:
        raise BenchError("cocotb is not installed in this Python")
    sys.path.insert(0, str(ROOT))
    from benches.logic import cases

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("results.json", "coverage.dat"):
        (folder / name).unlink(missing_ok=True)
    start, used = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)

    # cases under cocotb, in a child process so that a hang ends at a fixed limit
    with open(folder / "cocotb.log", "w") as output:
        child = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--simulate", str(folder)],
                               stdout=output, stderr=subprocess.STDOUT, timeout=SIMULATION_SECONDS, cwd=ROOT)
    if child.returncode != 0:
        raise BenchError(f"the cocotb run failed, see {folder / 'cocotb.log'}")
    if not (folder / "results.json").exists():
        raise BenchError("the cocotb run wrote no results")
    failed, total, lines = count_failures(json.loads((folder / "results.json").read_text()), len(cases.all_cases()))
    for line in lines:
        log(line)
    log(f"{total} checks in {len(cases.all_cases())} cases")

    if not (folder / "coverage.dat").exists():
        raise BenchError("Verilator wrote no coverage data")
    annotated = subprocess.run(["verilator_coverage", "--annotate", str(folder / "annotated"), "--annotate-min", "1",
                                str(folder / "coverage.dat")], capture_output=True, text=True)
    if annotated.returncode != 0:
        raise BenchError(f"verilator_coverage failed: {annotated.stderr.strip()}")
    coverage = line_coverage(annotated.stdout)

    unknowns = run_reset(folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime:.0f} s of CPU, "
        f"{time.time() - start:.0f} s of wall time")
    print(f"failures = {failed}")
    print(f"line_coverage_pct = {coverage:.2f}")
    print(f"reset_unknowns = {unknowns}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--simulate", help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.simulate:
        simulate(Path(arguments.simulate))
        return
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench").resolve()

    # a python3 from outside the project's environment hands over to the one that make setup built
    venv = ROOT / "build/venv/bin/python3"
    if importlib.util.find_spec("cocotb_tools") is None and venv.exists() \
            and Path(sys.prefix).resolve() != venv.parent.parent.resolve():
        os.execv(str(venv), [str(venv), str(Path(__file__).resolve()), "--folder", str(folder)])
    try:
        run(folder)
    except (BenchError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
