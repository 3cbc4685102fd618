import pytest

from benches import simulate


def included(corner):
    return [line.split(maxsplit=1)[1] for line in corner.netlist.read_text().splitlines()]


def test_the_schematic_cells_by_default(tmp_path):
    paths = included(simulate.hand_corner("tt", tmp_path))
    assert any(path.endswith("cells/osc.spice") for path in paths)
    assert any(path.endswith("cells/osc_banks.spice") for path in paths)
    assert any(path.endswith("cells/bias.spice") for path in paths)


def test_an_oscillator_netlist_replaces_the_schematic_of_osc(tmp_path):
    netlist = tmp_path / "osc_fingers.spice"
    netlist.write_text(".subckt osc outp outn\n.ends osc\n")
    paths = included(simulate.hand_corner("ss_hot", tmp_path / "run", oscillator=netlist))
    assert str(netlist.resolve()) in paths
    assert not any("cells/osc" in path for path in paths)
    assert any(path.endswith("cells/sampler.spice") for path in paths)


def test_a_missing_oscillator_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate.hand_corner("tt", tmp_path, oscillator=tmp_path / "none.spice")
