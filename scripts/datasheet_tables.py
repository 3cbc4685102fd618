"""Writes the datasheet's tables of figures from signoff's spec/table.md and spec/values.csv, with the routed
logic's power from the flow bench's results."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")

# where each row's figure comes from
SOURCES = {
    "range_low": "extracted",
    "range_high": "extracted",
    "band_overlap": "extracted",
    "startup_margin": "extracted",
    "startup_margin_high": "extracted",
    "varactor_q": "extracted",
    "tank_q": "extracted",
    "device_stress": "extracted",
    "divider_margin": "schematic",
    "standby_current": "extracted osc, schematic blocks",
    "jitter": "model",
    "lock_time": "model",
    "relock_time": "model",
    "ramp_slips": "model",
    "ref_spur": "model",
    "bandwidth": "model",
    "phase_noise_1mhz": "model",
    "static_phase_error": "schematic",
    "detector_threshold": "schematic",
    "lock_typical": "model stand-ins, schematic detector",
    "lock": "model stand-ins, schematic detector",
    "model_agreement": "model against extracted osc, schematic blocks",
    "duty_cycle": "extracted osc, schematic blocks",
    "output_swing": "extracted osc, schematic blocks",
    "power": "extracted osc, schematic blocks",
    "divide_count": "extracted osc, schematic blocks",
    "decision_sign": "extracted osc, schematic blocks",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_coverage": "RTL",
    "flow_setup": "routed logic",
    "flow_hold": "routed logic",
    "flow_routing": "routed logic",
}


OVERLAP_NOTE = ("The band_overlap row comes from two stepped band sweeps, which read each band 2 ns after its step, "
                "before it settles, and this overstates the overlap.")


class TableError(RuntimeError):
    pass


def read_rows(limits_path):
    """[[spec]] rows of the limits file, in their order."""
    with open(limits_path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    if not rows:
        raise TableError(f"{limits_path} holds no [[spec]] row")
    return rows


def read_table(path):
    """Rows of table.md by their description: limit, worst, unit, where and status."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise TableError(f"{path} does not start with signoff's table header")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: a row of {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        table[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return table


def read_values(path):
    """{row: {where: value}} from values.csv."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise TableError(f"{path}: {record['row']} at {record['where']} is not a number") from error
            values.setdefault(record["row"], {})[record["where"]] = value
    return values


def number(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if magnitude < 1 else f"{value:.3f}"


def printed(spec, figure, corner):
    """The value that a bench printed at a corner where the row is not judged, or None."""
    bench, name = figure.split(".", 1)
    log = spec / bench / corner / "command.log"
    if not log.exists():
        return None
    found = None
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} = "):
            try:
                found = float(line.split("=", 1)[1])
            except ValueError as error:
                raise TableError(f"{log}: unparsed line {line!r}") from error
    return found


def logic_estimate(spec):
    """The estimate for the logic that bench loop adds to its power at tt, in mW."""
    log = spec / "loop" / "tt" / "command.log"
    if not log.exists():
        raise TableError(f"{log} is missing")
    found = re.findall(r"^log: power_mw adds ([0-9.]+) mW for the logic", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise TableError(f"{log}: no single line on the logic's estimate in power_mw")
    return float(found[0])


def routed_logic(path):
    """Power at tt and the run of the routed logic, from the flow bench's results."""
    try:
        results = json.loads(Path(path).read_text())
        power, date, commit = float(results["power_mw"]), results["date"], results["commit"]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: no power, date or commit ({error})") from error
    run = f"the flow run of {date} on {commit}"
    if results.get("uncommitted"):
        run += " with the flow's files then uncommitted"
    return power, run


def power_row(values, spec, flow):
    """The power row at tt with the routed logic in place of bench loop's estimate, and its note."""
    measured = values.get("power", {}).get("tt")
    if measured is None:
        raise TableError("values.csv has no power at tt")
    estimate = logic_estimate(spec)
    analog = measured - estimate
    logic, run = routed_logic(flow)
    note = (f"The power row at tt is the sum of the loop run's analog power ({number(analog)} mW, its power_mw "
            f"less the {estimate:g} mW estimate for the logic) and the routed logic's {number(logic)} mW "
            f"with one net in five switching a cycle ({flow}, {run}), and is not one run. signoff judges power_mw "
            f"with the estimate ({number(measured)} mW in this run).")
    return [f"{analog + logic:.1f}", "", ""], note


def corner_cells(row, values, entry, spec):
    """One cell a corner; a mismatch row gives its worst sample at tt, and a corner that the row does not
    judge gives the bench's printed figure, marked with an asterisk."""
    found = values.get(row["name"], {})
    if any(" sample " in where for where in found):
        worst = entry["worst"]
        return [f"{number(float(worst))} (worst of {len(found)})" if worst else "", "", ""]
    cells = []
    for corner in CORNERS:
        if corner in found:
            cells.append(number(found[corner]))
        elif found:
            value = printed(spec, row["figure"], corner)
            cells.append("" if value is None else number(value) + "*")
        else:
            cells.append("")
    return cells


def rst_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def render(rows, table, values, run, spec, flow):
    header = ["Figure", "Unit", "Limit", *CORNERS, "Source", "Status"]
    binding, stretch, notes = [], [], []
    for row in rows:
        entry = table.get(row["about"])
        if entry is None:
            raise TableError(f"table.md has no row for {row['name']} ({row['about']})")
        source = SOURCES.get(row["name"])
        if source is None:
            raise TableError(f"no source is listed for {row['name']}")
        status = entry["status"].replace(" on the schematic", "").replace(" (stretch)", "")
        cells = corner_cells(row, values, entry, spec)
        if row["name"] == "power":
            cells, note = power_row(values, spec, flow)
            source, status = f"{source}, routed logic", "sum of two runs"
            notes.append(note)
        if row["name"] == "band_overlap":
            notes.append(OVERLAP_NOTE)
        line = [row["name"], entry["unit"], entry["limit"], *cells, source, status]
        (stretch if row.get("stretch") else binding).append(line)
    lines = [f".. generated by scripts/datasheet_tables.py from signoff's spec/table.md and spec/values.csv of {run}",
             f"   and from {flow}; edit the script, not this file", "",
             "A figure marked * is printed by its bench at a corner where the row is not judged.", ""]
    lines += ["Rows of the specification", "-------------------------", ""] + rst_table(header, binding) + [""]
    for note in notes:
        lines += [note, ""]
    lines += ["Stretch and datasheet rows", "--------------------------", ""] + rst_table(header, stretch) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="signoff's spec folder holding table.md and values.csv")
    parser.add_argument("--limits", default="signoff/klavik.limits.toml")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--flow", default="flow/results.json", help="the routed logic's figures")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    try:
        text = render(read_rows(arguments.limits), read_table(spec / "table.md"), read_values(spec / "values.csv"),
                      arguments.run, spec, arguments.flow)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
