import math

import pytest

from benches import noise_bench, osc_bench, osc_range, simulate
from benches.measure import MeasureError
from benches.simulate import SimulationError


# coverage of the range

def bands(lowest=3.0e9, step=12e6, span=27e6):
    low = {band: lowest + step * band for band in range(32)}
    return low, {band: value + span for band, value in low.items()}


def test_coverage_of_even_bands():
    figures, worst = osc_range.coverage(*bands())
    assert figures["coverage_low_mhz"] == pytest.approx(120.0, abs=1e-6)
    assert figures["coverage_high_mhz"] == pytest.approx(3000 + 31 * 12 + 27 - 3280, abs=1e-6)
    # each pair overlaps by 27 - 12 MHz, less a tenth of the 27 MHz span
    assert figures["coverage_overlap_mhz"] == pytest.approx(12.3, abs=1e-6)
    assert figures["coverage_margin_mhz"] == pytest.approx(12.3, abs=1e-6)
    assert figures["range_low_ghz"] == pytest.approx(3.0) and figures["range_high_ghz"] == pytest.approx(3.399)
    assert figures["band_overlap_pct"] == pytest.approx(100 * 15 / 27)
    assert worst == 0


def test_bands_that_miss_an_edge_or_leave_a_gap_give_negative_margins():
    low, high = bands(lowest=3.125e9)
    assert osc_range.coverage(low, high)[0]["coverage_margin_mhz"] == pytest.approx(-5.0, abs=1e-6)
    low, high = bands(lowest=2.87e9)
    assert osc_range.coverage(low, high)[0]["coverage_margin_mhz"] == pytest.approx(-11.0, abs=1e-6)
    low, high = bands(step=30e6)
    figures, _ = osc_range.coverage(low, high)
    assert figures["coverage_overlap_mhz"] == pytest.approx(-3.0 - 2.7, abs=1e-6)
    assert figures["coverage_margin_mhz"] == figures["coverage_overlap_mhz"]


@pytest.mark.parametrize("narrow", [2, 28])
def test_the_narrowest_pair_sets_the_overlap(narrow):
    low, high = bands()
    low[narrow + 1] += 10e6
    figures, worst = osc_range.coverage(low, high)
    # band narrow + 1 loses 10 MHz of overlap and of its span
    assert worst == narrow
    assert figures["coverage_overlap_mhz"] == pytest.approx(5.0 - 1.7, abs=1e-6)


@pytest.mark.parametrize("spans, expected", [((20e6, 30e6), 10.0 - 2.0), ((30e6, 20e6), 20.0 - 2.0)])
def test_the_smaller_fine_span_sets_the_required_overlap(spans, expected):
    low = {0: 3.0e9, 1: 3.01e9}
    high = {band: low[band] + span for band, span in zip(low, spans)}
    assert osc_range.coverage(low, high)[0]["coverage_overlap_mhz"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "unswept", "nan", "none", "text", "lowering", "empty"])
def test_missing_or_garbled_sweeps_fail(damage):
    low, high = bands()
    if damage == "missing":
        del high[7]
    elif damage == "unswept":
        del low[0], high[0]
    elif damage == "nan":
        low[5] = math.nan
    elif damage == "none":
        high[9] = None
    elif damage == "text":
        high[9] = "3.2e9"
    elif damage == "lowering":
        high[4] = low[4] - 1e6
    else:
        low, high = {}, {}
    with pytest.raises(MeasureError):
        osc_range.coverage(low, high)


# names of the oscillator's inner nets

PORTS = "outp outn vdd vss vbn vvar band0 band1 band2 band3 band4"

HIERARCHICAL = f"""
.subckt osc {PORTS}
XB0 outp outn vdd vss vbias tail vbn band0 osc_coarse_bit n=1
XB1 outp outn vdd vss vbias tail vbn band1 osc_coarse_bit n=2
XB2 outp outn vdd vss vbias tail vbn band2 osc_coarse_bit n=4
XB3 outp outn vdd vss vbias tail vbn band3 osc_coarse_bit n=8
XB4A outp outn vdd vss vbias tail vbn band4 osc_coarse_bit n=8 $ first half
XB4B outp outn vdd vss vbias tail vbn band4 osc_coarse_bit n=8
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=138 l=0.15
.ends osc
.subckt osc_coarse_bit outp outn vdd vss vbias tail vbn code n=1
XMN gate code vss vss sky130_fd_pr__nfet_01v8 w={{0.42*(n+1)}} l=0.15
.ends osc_coarse_bit
"""

FLAT = f"""* osc, extracted
.subckt osc {PORTS}
X0 outp outn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 vbias outp vbias vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
""" + "".join(f"X{10 + bit} XB{bit}_gate band{bit} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
             for bit in range(4)) + """
X20 xb4b_gate band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 xb4a_gate band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X22 xb4a_dp xb4a_gate xb4a_dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X23 xf0_sd gfp xf0_sd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
X24 gfp3 vvar vss sky130_fd_pr__res_high_po_0p35 l=17
X25 xp0_sd gfp xp0_sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 xb0_gate band1 0.05f
Cw1 outp vss 2f
.ends osc
"""


def netlist(tmp_path, text, name="cells.spice"):
    (tmp_path / "osc.spice").write_text(text)
    path = tmp_path / name
    path.write_text(".include osc.spice\n")
    return path


def test_schematic_keeps_hierarchical_names(tmp_path):
    path = netlist(tmp_path, HIERARCHICAL)
    assert not osc_bench.flat_cell(path)
    assert osc_bench.inner_nets(path)("xb4a.gate") == "xb4a.gate"
    assert osc_bench.coarse_bits(path) == {0: ["xb0"], 1: ["xb1"], 2: ["xb2"], 3: ["xb3"], 4: ["xb4a", "xb4b"]}
    probes = osc_bench.probe_file(path)
    assert "set b4_seg = xosc.xb4a.seg\n" in probes and "set prop1_drive = xosc.xp1.drive\n" in probes
    assert noise_bench.forced_nodes(path)[-2:] == ["xb4b.dp", "xb4b.dn"]
    assert noise_bench.device_groups(path) == {}


def test_extracted_cell_takes_flat_names(tmp_path):
    path = netlist(tmp_path, FLAT)
    assert osc_bench.flat_cell(path)
    assert osc_bench.inner_nets(path)("xb4a.gate") == "xb4a_gate"
    # the coupling from band1 to xb0's gate net is wiring, not a device, so bit 1 keeps its own instance
    assert osc_bench.coarse_bits(path) == {0: ["xb0"], 1: ["xb1"], 2: ["xb2"], 3: ["xb3"], 4: ["xb4b", "xb4a"]}
    probes = osc_bench.probe_file(path)
    assert "set b0_gate = xosc.xb0_gate\n" in probes and "set b4_dp = xosc.xb4b_dp\n" in probes
    assert "set fine63_sd = xosc.xf63_sd\n" in probes and "set prop0_drive = xosc.xp0_drive\n" in probes
    assert "xb4a_dp" in noise_bench.forced_nodes(path) and "xb4a.dp" not in noise_bench.forced_nodes(path)
    groups = noise_bench.device_groups(path)
    assert [groups[f"xo.x{index}"] for index in range(4)] == ["pair", "pair", "tail", "fixed capacitance"]
    assert [groups[f"xo.x{index}"] for index in (22, 23, 24, 25)] == [
        "coarse bank", "fine bank", "fine bank", "proportional group"]
    assert noise_bench.group_of("xo.x2", groups) == "tail" and noise_bench.group_of("xo.xm1.x", groups) == "pair"
    assert noise_bench.group_of("xo.x24.x0.rbody", groups) == "fine bank"


def test_first_definition_counts_and_a_missing_cell_fails(tmp_path):
    path = netlist(tmp_path, FLAT + HIERARCHICAL)
    assert osc_bench.flat_cell(path)
    with pytest.raises(SimulationError):
        osc_bench.flat_cell(netlist(tmp_path, HIERARCHICAL.replace("osc ", "osc_core ")))
    with pytest.raises(SimulationError):
        osc_bench.coarse_bits(netlist(tmp_path, FLAT.replace("band2 vss vss", "vss vss vss")))


def test_load_cells_come_from_their_schematics_only_where_missing(tmp_path):
    path = netlist(tmp_path, FLAT)
    corner = simulate.Corner("tt", "tt", 1.8, 27, tmp_path / "header.spice", path, tmp_path)
    lines = osc_bench.corner_file(corner).splitlines()
    assert [line.split("/")[-1] for line in lines[2:5]] == ["bias.spice", "div_cml.spice", "outbuf.spice"]
    (tmp_path / "osc.spice").write_text(FLAT + ".subckt bias a b\n.ends bias\n")
    assert "bias.spice" not in osc_bench.corner_file(corner)
