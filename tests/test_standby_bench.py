import pytest

from benches import standby_bench
from benches.measure import MeasureError
from benches.simulate import ROOT

TOP = """.subckt top vdd vss a
+ b p=1
xone vdd vss a one
xtwo n vdd two
cw a vss 1f
.ends top
.subckt one vdd vss a
xr vdd a vss sky130_fd_pr__res_high_po_0p35 l=10 ; from the supply
xlow a vss vss sky130_fd_pr__res_high_po_0p35 l=10
xm a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends one
.subckt two n rail
r1 n rail 1k
.ends two
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    return path


def test_resistors_on_the_supply_are_found_through_the_hierarchy(netlist):
    found = standby_bench.supply_resistors([netlist], "top", "xtop")
    assert [(probe.path, probe.far, probe.vector, probe.sign) for probe in found] == [
        ("xtop.xone.xr", "xtop.a", "@r.xtop.xone.xr.x0.rbody[i]", 1.0),
        ("xtop.xtwo.r1", "xtop.n", "@r.xtop.xtwo.r1[i]", -1.0)]


def test_a_kit_resistor_without_a_probe_raises(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top vdd vss\nxf vdd vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n.ends\n")
    with pytest.raises(MeasureError, match="no probe"):
        standby_bench.supply_resistors([path], "top", "xtop")


def test_the_split_top_feeds_each_instance_through_its_own_source(netlist):
    text, instances = standby_bench.split_supply(netlist, "top")
    assert instances == ["xone", "xtwo"]
    lines = text.splitlines()
    assert lines[0] == ".subckt top_split vdd vss a b p=1"
    assert lines[1:5] == ["vxone_vdd vdd vdd_xone 0", "xone vdd_xone vss a one", "vxtwo_vdd vdd vdd_xtwo 0",
                          "xtwo n vdd_xtwo two"]
    assert lines[5:] == ["cw a vss 1f", ".ends"]
    assert standby_bench.block_vector("xone") == "i(v.xtop.vxone_vdd)"


def test_an_element_on_the_supply_outside_an_instance_raises(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top vdd vss\nrleak vdd vss 1meg\n.ends\n")
    with pytest.raises(MeasureError, match="outside any instance"):
        standby_bench.split_supply(path, "top")


def test_every_instance_of_the_analog_top_is_in_a_block():
    _, instances = standby_bench.split_supply(ROOT / "top/analog.spice", standby_bench.TOP_CELL)
    members = [member for group in standby_bench.BLOCKS.values() for member in group]
    assert sorted(instances) == sorted(members)


def test_the_drive_holds_the_standby_levels():
    _, levels = standby_bench.drive(1.8)
    assert {name: levels[name] for name in standby_bench.CONTROLS} == dict.fromkeys(standby_bench.CONTROLS, 0.0)
    assert [levels[f"div_preset{bit}"] for bit in range(4)] == [0.0, 0.0, 0.0, 1.8]
    assert levels["band4"] == 1.8 and levels["band3"] == 0.0
    assert (levels["prop0"], levels["prop1"]) == (1.8, 0.0)
    assert sum(levels[f"fine{unit}"] > 0 for unit in range(64)) == 32
    assert sum(levels[f"track{unit}"] > 0 for unit in range(32)) == 16
