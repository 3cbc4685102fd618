import numpy as np
import pytest

from benches import divider_bench, noise_bench
from benches.measure import MeasureError


# per-run includes

def test_nested_choice_picks_each_point_in_order():
    expression = noise_bench.nested_choice([1.5, 0.25, -3.0])
    assert expression == "{point==1 ? 1.5 : point==2 ? 0.25 : -3}"
    for point, value in ((1, 1.5), (2, 0.25), (3, -3.0)):
        python = expression.strip("{}").replace("point==", f"{point}==")
        while "?" in python:
            condition, rest = python.split("?", 1)
            chosen, python = rest.split(":", 1)
            if eval(condition):
                python = chosen
                break
        assert float(python) == value


def test_kick_pulses_carry_their_charge():
    line = noise_bench.kick_source("ik", "a", "b", [1e-9, 3e-9])
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")\n").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(values, times) == pytest.approx(2 * noise_bench.KICK_CHARGE, rel=1e-6)


def test_forcing_sources_shunt_all_but_the_free_node():
    text = noise_bench.forcing_sources({"a": [1.0, 2.0], "b": [0.5, 0.7]}, free=["a", "b"])
    assert "lforce0 force0 a 1e6" in text and "cshunt0 a 0 {point==1 ? 0 : 1}" in text
    assert "cshunt1 b 0 {point==1 ? 1 : 0}" in text


# noise tables

def test_device_totals_take_each_device_once_in_either_naming():
    table = {"frequency": np.array([1e9]), "inoise_spectrum": np.ones(1), "onoise_spectrum": np.ones(1),
             "onoise.m.xo.xm1.msky130_fd_pr__nfet_01v8": np.array([3.0]),
             "onoise.m.xo.xm1.msky130_fd_pr__nfet_01v8.id": np.array([2.0]),
             "onoise.m.xo.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([1.0]),
             "onoise_r.xcoil.rp": np.array([4.0]), "onoise_r.xcoil.rp_thermal": np.array([4.0]),
             "onoise_rholdp": np.array([5.0]), "onoise_rholdp_thermal": np.array([5.0])}
    totals = noise_bench.device_totals(table)
    assert sorted(totals) == ["m.xo.xm1.msky130_fd_pr__nfet_01v8", "r.xcoil.rp", "rholdp"]
    assert [noise_bench.device_path(name) for name in sorted(totals)] == ["xo.xm1", "xcoil.rp", "rholdp"]
    assert noise_bench.group_of("xo.xm1") == "pair" and noise_bench.group_of("xo.xmt") == "tail"
    assert noise_bench.group_of("xo.xf12.xmvp") == "fine bank" and noise_bench.group_of("rholdp") == "other"


def test_garbled_noise_tables_fail(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(MeasureError):
        noise_bench.noise_table(path)
    path.write_text(" frequency inoise_spectrum\n 1e9 nan\n")
    with pytest.raises(MeasureError):
        noise_bench.noise_table(path)
    with pytest.raises(MeasureError):
        noise_bench.device_totals({"onoise_r1": np.array([np.nan]), "onoise_r1_thermal": np.array([np.nan])})
    path.write_text(" frequency inoise_spectrum\n 1e9 2e-12\n")
    assert noise_bench.noise_table(path)["inoise_spectrum"][0] == 2e-12
    with pytest.raises(MeasureError):
        noise_bench.device_totals({"frequency": np.ones(1), "onoise_spectrum": np.ones(1)})


def test_internal_nodes_follow_the_hierarchy(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt inner a b\nr1 a mid 1k\nXm1 mid b deep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends inner\n"
        ".subckt outer in out\nxi in node inner\nc1 node out 1f $ wire\n.ends outer\n")
    nodes = noise_bench.internal_nodes([tmp_path / "cells.spice"], "outer", "xo")
    assert nodes == ["xo.node", "xo.xi.mid", "xo.xi.deep", "xo.xi.vss"]
    with pytest.raises(MeasureError):
        noise_bench.internal_nodes([tmp_path / "cells.spice"], "missing", "xo")


def test_crossing_gives_the_latest_edge_and_its_slope():
    time = np.linspace(0, 10e-9, 10001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    moment, slope = noise_bench.crossing(time, value, 0.9, True, 5.5e-9)
    assert moment == pytest.approx(5e-9, abs=2e-12)
    assert slope == pytest.approx(0.9 * 2 * np.pi * 1e9, rel=1e-3)
    with pytest.raises(MeasureError):
        noise_bench.crossing(time, value, 0.9, True, 0.0)


# divider edges after each release

def divider_table(releases, rises, highs, vdd=1.8, ghz=3.2):
    time = np.arange(0, 16 * divider_bench.PRESET_SEGMENT, 1e-12)
    clock = np.sin(2 * np.pi * ghz * 1e9 * time)
    feedback = np.zeros_like(time)
    for index, (release, rise, high) in enumerate(zip(releases, rises, highs)):
        first = release + (0.5 / (ghz * 1e9)) + rise
        segment = (time >= index * divider_bench.PRESET_SEGMENT) & (time < (index + 1) * divider_bench.PRESET_SEGMENT)
        level = np.where(time < first, 0.0, 1.0)
        if high:
            level[time < first - 5e-9] = 1.0
        feedback[segment] = vdd * level[segment]
    return {"time": time, "clock": clock, "v(rst_n)": np.zeros_like(time), "v(fb)": feedback}


def test_first_edges_follow_each_release():
    releases = divider_bench.release_times()
    rises = [1.2e-9 + 0.625e-9 * preset for preset in range(16)]
    highs = [preset >= 8 for preset in range(16)]
    found = divider_bench.first_edges(divider_table(releases, rises, highs), releases, 1.8)
    assert [edge["rise"] for edge in found] == pytest.approx(rises, abs=2e-12)
    assert [edge["high"] for edge in found] == highs
    assert found[9]["fall"] == pytest.approx(rises[9] - 5e-9, abs=2e-12)
    assert found[3]["fall"] is None


def test_first_edges_refuse_a_divider_that_never_rises():
    releases = divider_bench.release_times()
    table = divider_table(releases, [1e-9] * 16, [False] * 16)
    table["v(fb)"][table["time"] > 5 * divider_bench.PRESET_SEGMENT] = 0.0
    with pytest.raises(MeasureError):
        divider_bench.first_edges(table, releases, 1.8)


def test_release_sources_step_the_presets_in_binary():
    releases = divider_bench.release_times()
    text = divider_bench.release_sources(1.8, releases)
    lines = text.strip().split("\n")
    assert lines[0].startswith("vreset reset_source 0 pwl(") and len(lines) == 5
    for line in lines:
        numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        assert np.all(np.diff(numbers[0::2]) > 0)
    assert np.all(np.diff(releases) > 0) and np.all(releases % divider_bench.PRESET_SEGMENT > 3e-9)
