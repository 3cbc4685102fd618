import pytest

from scripts.merge_fingers import merge, number

LINES = [
    ".subckt osc a b g vss\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.15\n",
    "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.75 ps=4 w=3 l=0.15\n",
    "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.3\n",
    "C0 a vss 1e-15\n",
    ".ends osc\n",
]


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_swapped_ends():
    out, merged = merge(LINES)
    assert merged == 1
    nodes, values = fields(out[1])
    assert nodes == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == 6 and values["nf"] == "2" and values["l"] == "0.15"
    assert float(values["ad"]) == pytest.approx(1.25) and float(values["as"]) == pytest.approx(0.375)
    assert float(values["pd"]) == 7 and float(values["ps"]) == 3


def test_other_length_and_other_lines_kept():
    out, _ = merge(LINES)
    assert len(out) == len(LINES) - 1
    assert fields(out[2])[1]["l"] == "0.3"
    assert out[3] == LINES[4] and out[-1] == LINES[-1]


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge(LINES[:1] + ["X0 a g b vss sky130_fd_pr__nfet_01v8 w=3x l=0.15\n"])
    with pytest.raises(ValueError):
        merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2\n"])
    assert number("3.5096k") == pytest.approx(3509.6)
