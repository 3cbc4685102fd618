import pytest

from scripts import datasheet_tables as tables

LIMITS = """
[[spec]]
name = "lock_time"
about = "Cold-start lock (model)"
figure = "blocks.lock_us"
max = 50
unit = "us"

[[spec]]
name = "static_phase_error"
about = "Static phase error, worst sample"
figure = "sampler.phase_error_ps"
max = 20
unit = "ps"
samples = 30

[[spec]]
name = "ref_spur"
about = "Reference spur (model)"
figure = "blocks.ref_spur_dbc"
max = -45
unit = "dBc"
stretch = true
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cold-start lock (model) | at most 50 | 41.99 | us | ff_cold | 40.46 | 41.99 | met on the schematic |
| Static phase error, worst sample | at most 20 | 5.69 | ps | tt sample 2 | 1.0 | 5.69 | met on the schematic |
| Reference spur (model) | at most -45 | -48.9 | dBc | ss_hot | -51.7 | -48.9 | met on the schematic (stretch) |
"""

VALUES = """row,where,value,unit,netlist
lock_time,tt,40.84,us,schematic
lock_time,ss_hot,40.46,us,schematic
lock_time,ff_cold,41.99,us,schematic
static_phase_error,tt sample 1,1.0,ps,schematic
static_phase_error,tt sample 2,5.69,ps,schematic
ref_spur,tt,-50.2,dBc,schematic
"""


def folder(tmp_path, table=TABLE, values=VALUES):
    (tmp_path / "limits.toml").write_text(LIMITS)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)
    for corner, spur in (("ss_hot", "-48.9"), ("ff_cold", "-51.7")):
        (spec / "blocks" / corner).mkdir(parents=True)
        (spec / "blocks" / corner / "command.log").write_text(f"log: model\nref_spur_dbc = {spur}\n")
    return spec


def run(tmp_path, spec):
    out = tmp_path / "figures.rst"
    status = tables.main(["--spec", str(spec), "--limits", str(tmp_path / "limits.toml"), "--run", "run X",
                          "--out", str(out)])
    return status, out.read_text() if out.exists() else ""


def test_rows_corners_and_worst_sample(tmp_path):
    status, text = run(tmp_path, folder(tmp_path))
    assert status == 0
    lock = next(line for line in text.splitlines() if line.startswith("lock_time"))
    assert lock.split()[5:8] == ["40.84", "40.46", "41.99"]
    assert "5.690 (worst of 2)" in text
    spur = next(line for line in text.splitlines() if line.startswith("ref_spur"))
    assert "-48.90*" in spur and "-51.70*" in spur
    assert text.index("lock_time") < text.index("Stretch") < text.index("ref_spur")
    assert "run X" in text


def test_missing_row_in_the_table_fails(tmp_path):
    table = "\n".join(line for line in TABLE.splitlines() if "Reference spur" not in line)
    status, _ = run(tmp_path, folder(tmp_path, table=table))
    assert status == 1


def test_garbled_value_fails(tmp_path):
    status, _ = run(tmp_path, folder(tmp_path, values=VALUES.replace("40.46", "n/a")))
    assert status == 1


def test_missing_files_fail(tmp_path):
    spec = folder(tmp_path)
    (spec / "values.csv").unlink()
    status, _ = run(tmp_path, spec)
    assert status == 1


POWER = """
[[spec]]
name = "power"
about = "Supply power in lock"
figure = "loop.power_mw"
max = 50
unit = "mW"
corners = ["tt"]
"""

FLOW = '{"commit": "abc1234", "date": "2026-01-02", "power_mw": 16.7278, "uncommitted": []}'


def power_folder(tmp_path, log="log: power_mw adds 4.0 mW for the logic, a pessimistic estimate\npower_mw = 28.37\n"):
    spec = folder(tmp_path, table=TABLE + "| Supply power in lock | at most 50 | 28.37 | mW | tt | 28.37 | 28.37 | met |\n",
                  values=VALUES + "power,tt,28.37,mW,schematic\n")
    (tmp_path / "limits.toml").write_text(LIMITS + POWER)
    (spec / "loop" / "tt").mkdir(parents=True)
    (spec / "loop" / "tt" / "command.log").write_text(log)
    (tmp_path / "results.json").write_text(FLOW)
    return spec


def run_power(tmp_path, spec):
    out = tmp_path / "figures.rst"
    status = tables.main(["--spec", str(spec), "--limits", str(tmp_path / "limits.toml"), "--run", "run X",
                          "--flow", str(tmp_path / "results.json"), "--out", str(out)])
    return status, out.read_text() if out.exists() else ""


def test_power_takes_the_routed_logic(tmp_path):
    status, text = run_power(tmp_path, power_folder(tmp_path))
    assert status == 0
    power = next(line for line in text.splitlines() if line.startswith("power"))
    assert power.split()[5] == "41.1"
    assert "28.37" not in power
    assert "24.37 mW" in text and "16.73 mW" in text and "2026-01-02 on abc1234" in text


def test_power_without_the_estimate_line_fails(tmp_path):
    status, _ = run_power(tmp_path, power_folder(tmp_path, log="power_mw = 28.37\n"))
    assert status == 1
