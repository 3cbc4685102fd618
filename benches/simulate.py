"""Corner context and a pool of single-threaded ngspice runs, one folder a run."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

from benches import cores

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# lines that void a run, as ngspice prints them
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line|unable to open input file|could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""


def corner_from_environment(folder=None):
    """The corner that signoff hands a command bench, or tt with the kit's models when run by hand."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/bench")
    folder.mkdir(parents=True, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), folder, os.environ.get("SIGNOFF_SEED", ""))
    return hand_corner(os.environ.get("KLAVIK_CORNER", "tt"), folder)


HAND_CORNERS = {"tt": ("tt", 1.8, 27, "typical", "typical"), "ss_hot": ("ss", 1.71, 105, "high", "high"),
                "ff_cold": ("ff", 1.89, -40, "low", "low")}
COMBINED = KIT_LIBRARY.parent


def kit_header(process, vdd, temp, res="typical", cap="typical"):
    """Model header of one corner from the kit's combined models, as signoff composes it, mismatch off."""
    nominal = {"typical": "nom", "high": "high", "low": "low"}
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in nominal or cap not in nominal:
        raise ValueError(f"no kit corner {process} with res {res} and cap {cap}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{nominal[res]}.spice",
             f"continuous/parameters_cap_{nominal[cap]}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {COMBINED / part}" for part in parts]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def hand_corner(name, folder, process=None, vdd=None, temp=None, res=None, cap=None, oscillator=None):
    """Header and netlist for a run outside signoff: one of HAND_CORNERS, or any kit corner given in full. With
    oscillator (a netlist of osc, such as the extracted one) it stands in for the schematic of osc."""
    if name in HAND_CORNERS:
        process, vdd, temp, res, cap = HAND_CORNERS[name]
    elif None in (process, vdd, temp, res, cap):
        raise ValueError(f"{name} is no named corner, so give its process, supply, temperature, res and cap")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(process, vdd, temp, res, cap))
    netlist = folder / "cells.spice"
    paths = sorted((ROOT / "cells").glob("*.spice"))
    if oscillator is not None:
        if not Path(oscillator).is_file():
            raise FileNotFoundError(f"no oscillator netlist {oscillator}")
        paths = [path for path in paths if not path.name.startswith("osc")] + [Path(oscillator).resolve()]
    netlist.write_text("".join(f".include {path}\n" for path in paths))
    return Corner(name, process, vdd, temp, header, netlist, folder)


def deck_head(corner, *includes):
    """Title, models, cells and the levels above, as every bench deck begins."""
    lines = [f"* klavik bench at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n"


def run_one(folder, deck, minutes=60):
    """Run one deck in its own folder with one thread. Returns the log text, or raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        with cores.core():
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise SimulationError(f"{folder}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})")
    return text


def run_many(jobs, workers=None):
    """Run {name: (folder, deck)} in parallel single-threaded runs; returns {name: log text}."""
    workers = workers or int(os.environ.get("KLAVIK_JOBS", "2"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(cores.carry(run_one), folder, deck) for name, (folder, deck) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def measured(text, name):
    """The value that a meas or print line gave for name; a failed or missing measure raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"measure {name} gave no value")
    return float(found[-1])
