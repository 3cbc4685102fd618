import json

import pytest

from benches import flow_bench
from benches.flow_bench import BenchError


def write_metrics(folder, name, table):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(table))


def test_number_reads_a_finite_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "LOGS", tmp_path)
    write_metrics(tmp_path, "6_report", {"finish__timing__setup__ws": 0.507})
    assert flow_bench.number(flow_bench.metrics("6_report"), "finish__timing__setup__ws") == 0.507


@pytest.mark.parametrize("value", [None, "0.5", True, float("nan")])
def test_number_refuses_a_garbled_figure(tmp_path, monkeypatch, value):
    monkeypatch.setattr(flow_bench, "LOGS", tmp_path)
    (tmp_path / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": value}))
    with pytest.raises(BenchError):
        flow_bench.number(flow_bench.metrics("6_report"), "finish__timing__setup__ws")


def test_missing_metrics_and_keys_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "LOGS", flow_bench.ROOT / "build/flow/no_such_run")
    with pytest.raises(BenchError):
        flow_bench.metrics("5_2_route")
    monkeypatch.setattr(flow_bench, "LOGS", tmp_path)
    write_metrics(tmp_path, "5_2_route", {})
    with pytest.raises(BenchError):
        flow_bench.number(flow_bench.metrics("5_2_route"), "detailedroute__route__drc_errors")


def test_power_total_line_in_watts():
    report = ("Group                  Internal  Switching    Leakage      Total\n"
              "Total                  1.02e-02   6.50e-03   5.00e-08   1.67e-02 100.0%\n")
    found = flow_bench.POWER_TOTAL.findall(report)
    assert len(found) == 1
    assert float(found[0][3]) * 1e3 == pytest.approx(16.7)
    assert float(found[0][0]) > float(found[0][1])


def test_lost_spef_names_fail(tmp_path):
    log = tmp_path / "power.log"
    log.write_text("[WARNING STA-1650] clkbuf_0_in_vec[0] not found.\n")
    with pytest.raises(BenchError):
        flow_bench.check_parasitics(log)
    log.write_text("read_spef done\n")
    flow_bench.check_parasitics(log)
    with pytest.raises(BenchError):
        flow_bench.check_parasitics(tmp_path / "absent.log")
