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


# tail-node spectrum

SPECTRUM_HZ = np.logspace(3, 8, 21)


def write_spectrum(folder, point, densities, gain=2.0, frequencies=SPECTRUM_HZ):
    """A tail_spectrum file in ngspice's wrdata form: each device's output noise is gain times its input-referred
    density's square root."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequencies, np.ones_like(frequencies), np.full_like(frequencies, gain)]
    for device, density in densities.items():
        names += [f"onoise.{device}", f"onoise.{device}.thermal"]
        columns += [gain * np.sqrt(density), gain * np.sqrt(density)]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T]
    (folder / f"tail_spectrum_{point}.txt").write_text("\n".join(rows) + "\n")


def test_tail_spectra_sum_each_group_at_every_frequency(tmp_path):
    diode = 1e-13 / SPECTRUM_HZ
    for point, scale in ((1, 1.0), (2, 4.0)):
        write_spectrum(tmp_path, point, {"m.xbias.xmro.msky130_fd_pr__nfet_01v8": scale * diode,
                                         "rbody_xrf": np.full(SPECTRUM_HZ.size, 1e-22),
                                         "m.xo.xmt.msky130_fd_pr__nfet_01v8": np.full(SPECTRUM_HZ.size, 3e-21)})
    found = noise_bench.tail_spectra(tmp_path, 2, {"rbody_xrf": "bias"})
    assert found["bias"]["spectrum_hz"] == pytest.approx(SPECTRUM_HZ.tolist())
    bias = np.array(found["bias"]["spectrum_a2_per_hz"])
    assert bias.shape == (2, 21)
    assert bias[1] == pytest.approx(4 * diode + 1e-22, rel=1e-6)
    assert found["tail"]["spectrum_a2_per_hz"][0] == pytest.approx([3e-21] * 21, rel=1e-6)


def test_tail_spectra_fail_on_a_missing_or_garbled_file(tmp_path):
    devices = {"m.xbias.xmro.msky130_fd_pr__nfet_01v8": np.full(21, 1e-20),
               "m.xo.xmt.msky130_fd_pr__nfet_01v8": np.full(21, 1e-20)}
    write_spectrum(tmp_path, 1, devices)
    with pytest.raises(MeasureError):
        noise_bench.tail_spectra(tmp_path, 2)
    write_spectrum(tmp_path, 2, devices, frequencies=SPECTRUM_HZ * 1.01)
    with pytest.raises(MeasureError):
        noise_bench.tail_spectra(tmp_path, 2)
    write_spectrum(tmp_path, 2, devices)
    text = (tmp_path / "tail_spectrum_2.txt").read_text().split("\n")
    (tmp_path / "tail_spectrum_2.txt").write_text("\n".join(text[:5] + [text[5].replace("e-", "x-", 1)] + text[6:]))
    with pytest.raises(MeasureError):
        noise_bench.tail_spectra(tmp_path, 2)
    write_spectrum(tmp_path, 2, {"m.xo.xmt.msky130_fd_pr__nfet_01v8": np.full(21, 1e-20)})
    with pytest.raises(MeasureError):
        noise_bench.tail_spectra(tmp_path, 2)


def tail_source(sensitivity, densities):
    phases = np.arange(6) / 6
    return {"isf_phase": phases.tolist(), "isf_seconds_per_coulomb": sensitivity(phases).tolist(),
            "spectrum_hz": SPECTRUM_HZ.tolist(), "spectrum_a2_per_hz": densities.tolist()}


def test_tail_phase_noise_known_answer():
    points = np.arange(16) / 16
    flicker = 1e-13
    source = tail_source(lambda phase: np.full_like(phase, 5.0), np.tile(flicker / SPECTRUM_HZ, (16, 1)))
    found = noise_bench.tail_phase_noise(source, points, 3.2e9, (1e5, 1e6))
    # fractional frequency noise 25 K / f, so L = 25 K f0^2 / (2 f^3)
    assert found == pytest.approx(25 * flicker * 3.2e9 ** 2 / (2 * np.array([1e5, 1e6]) ** 3), rel=1e-6)
    # the sensitivity keeps its sign: 40 sin(x) against a density (1 + sin x)^2 gives a mean of 20 sqrt(K / f)
    shaped = np.outer((1 + np.sin(2 * np.pi * points)) ** 2, flicker / SPECTRUM_HZ)
    found = noise_bench.tail_phase_noise(tail_source(lambda phase: 40 * np.sin(2 * np.pi * phase), shaped), points,
                                         3.2e9, 1e6)
    assert found == pytest.approx(400 * flicker * 3.2e9 ** 2 / (2 * 1e18), rel=1e-3)


def test_tail_phase_noise_refuses_a_short_or_broken_spectrum():
    points = np.arange(16) / 16
    good = np.tile(1e-13 / SPECTRUM_HZ, (16, 1))
    with pytest.raises(MeasureError):
        noise_bench.tail_phase_noise(tail_source(np.cos, good[:15]), points, 3.2e9, 1e6)
    broken = good.copy()
    broken[3, 4] = -1e-20
    with pytest.raises(MeasureError):
        noise_bench.tail_phase_noise(tail_source(np.cos, broken), points, 3.2e9, 1e6)
    with pytest.raises(MeasureError):
        noise_bench.tail_phase_noise(tail_source(np.cos, good), points, 3.2e9, 1e9)


# bias cell resistors

def test_cell_resistors_and_their_noise_stand_ins(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt bias vdd vss en bypass vbn_osc\n"
        "XRs ns vss vss sky130_fd_pr__res_high_po_0p35 l=7.4 ; core\n"
        "XRf vbn_ref vbn_osc vss sky130_fd_pr__res_xhigh_po_0p35 l=530\n"
        "XCf vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
        ".ends bias\n")
    ports, resistors = noise_bench.cell_resistors(tmp_path / "cells.spice")
    assert ports == ["vdd", "vss", "en", "bypass", "vbn_osc"]
    assert resistors == [("xrs", "ns", "vss", "sky130_fd_pr__res_high_po_0p35", 7.4),
                         ("xrf", "vbn_ref", "vbn_osc", "sky130_fd_pr__res_xhigh_po_0p35", 530.0)]
    with pytest.raises(MeasureError):
        noise_bench.cell_resistors(tmp_path / "cells.spice", cell="missing")
    text = noise_bench.body_sources({"xrf": ("xbias.vbn_ref", "vbn", 3.9e6)})
    assert text.split("\n")[:3] == ["rbody_xrf rbody_xrf_node 0 3.900000e+06", "vrbody_xrf rbody_xrf_node 0 0",
                                    "frbody_xrf xbias.vbn_ref vbn vrbody_xrf 1"]
    assert noise_bench.deck_nets("noise_points.sp") == ["vdd", "vss", "vdd", "vss", "vbn", "vbnd", "vbnb", "vvar"]
