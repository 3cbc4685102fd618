import math
from pathlib import Path

import numpy as np
import pytest

from benches import tank_bench
from benches.simulate import SimulationError, run_one
from benches.tank_bench import MeasureError

CASES = Path(__file__).parent / "cases"

# parallel tank per side: 150 ohm, 0.75 nH, 3.2982 pF, so Q = R sqrt(C/L) = 9.947 at 3.2 GHz
RESISTANCE, INDUCTANCE, CAPACITANCE = 150.0, 0.75e-9, 3.2982e-12
TRANSCONDUCTANCE, OUTPUT_CONDUCTANCE = 20e-3, 1.5e-3


def tank(frequency, resistance=RESISTANCE, inductance=INDUCTANCE, capacitance=CAPACITANCE, conductance=0.0):
    omega = 2 * math.pi * frequency
    return 1 / resistance + conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def sweep(start=2.4e9, stop=4.4e9, points=2001):
    return np.linspace(start, stop, points)


# phase-slope Q

def test_q_of_parallel_tank():
    frequency = sweep()
    expected = RESISTANCE * math.sqrt(CAPACITANCE / INDUCTANCE)
    found = tank_bench.phase_slope_q(frequency, tank(frequency))
    assert found == pytest.approx(expected, rel=0.02)
    assert found != pytest.approx(2 * expected, rel=0.02)
    assert found != pytest.approx(expected / 2, rel=0.02)


def test_q_follows_resistance():
    frequency = sweep()
    for resistance in (600.0, 60.0):
        expected = resistance * math.sqrt(CAPACITANCE / INDUCTANCE)
        assert tank_bench.phase_slope_q(frequency, tank(frequency, resistance)) == pytest.approx(expected, rel=0.02)


def test_resonance_of_parallel_tank():
    frequency = sweep()
    expected = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    assert tank_bench.resonance(frequency, tank(frequency)) == pytest.approx(expected, rel=1e-4)


def test_resonance_is_chosen_by_nearness():
    frequency = sweep(1e9, 8e9, 7001)
    twin = 1 / (1 / tank(frequency) + 1 / tank(frequency, capacitance=CAPACITANCE / 4))
    with pytest.raises(MeasureError):
        tank_bench.resonance(frequency, twin)
    low = tank_bench.resonance(frequency, twin, near=3e9)
    high = tank_bench.resonance(frequency, twin, near=7e9)
    assert low < 4e9 < high


# negative conductance

def test_startup_ratio_with_negative_conductance():
    frequency = sweep()
    admittance = tank(frequency, conductance=OUTPUT_CONDUCTANCE - TRANSCONDUCTANCE)
    centre = tank_bench.resonance(frequency, admittance)
    at_centre = tank_bench.value_at(frequency, admittance, centre)
    assert at_centre.real < 0
    expected = TRANSCONDUCTANCE / (1 / RESISTANCE + OUTPUT_CONDUCTANCE)
    assert tank_bench.startup_ratio(at_centre, TRANSCONDUCTANCE) == pytest.approx(expected, rel=0.01)
    loaded = tank_bench.phase_slope_q(frequency, admittance + TRANSCONDUCTANCE)
    omega = 2 * math.pi * centre
    assert loaded == pytest.approx(omega * CAPACITANCE / (1 / RESISTANCE + OUTPUT_CONDUCTANCE), rel=0.02)


def test_startup_ratio_refuses_a_gain_that_covers_nothing():
    with pytest.raises(MeasureError):
        tank_bench.startup_ratio(complex(-0.02, 0), 0.01)
    with pytest.raises(MeasureError):
        tank_bench.startup_ratio(complex(0.001, 0), 0.0)
    with pytest.raises(MeasureError):
        tank_bench.startup_ratio(complex(math.nan, 0), 0.01)


def test_half_circuit_is_twice_the_differential_admittance():
    frequency = np.array([3.2e9])
    admittance = tank(frequency)
    voltage = 1 / admittance
    found = tank_bench.half_circuit_admittance(1.0, voltage, -voltage)
    assert found == pytest.approx(admittance)
    with pytest.raises(MeasureError):
        tank_bench.half_circuit_admittance(1.0, np.array([0.5]), np.array([0.5]))


# unit step Q

def test_step_q_of_series_rc_unit():
    omega = 2 * math.pi * 3.2e9
    unit_resistance, unit_capacitance = 2000.0, 1e-15
    unit = 1j * omega * unit_capacitance / (1 + 1j * omega * unit_resistance * unit_capacitance)
    rest = complex(tank(3.2e9))
    expected = 1 / (omega * unit_resistance * unit_capacitance)
    assert tank_bench.step_q(rest, rest + unit) == pytest.approx(expected, rel=1e-3)
    assert tank_bench.step_q(rest + unit, rest) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        tank_bench.step_q(rest, rest + 1e-6)


def test_branch_q_of_series_rc():
    omega = 2 * math.pi * 3.2e9
    resistance, capacitance = 500.0, 100e-15
    branch = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    assert tank_bench.branch_q(branch) == pytest.approx(1 / (omega * resistance * capacitance), rel=1e-6)
    assert tank_bench.branch_q(branch) != pytest.approx(2 / (omega * resistance * capacitance), rel=0.02)
    wrongs = (branch.conjugate(), complex(-branch.real, branch.imag), complex(0, branch.imag), complex(math.nan, 1))
    for wrong in wrongs:
        with pytest.raises(MeasureError):
            tank_bench.branch_q(wrong)


def test_least_in_both_orders():
    assert tank_bench.least({"fine": 55.0, "track": 41.0}) == ("track", 41.0)
    assert tank_bench.least({"track": 41.0, "fine": 55.0}) == ("track", 41.0)
    with pytest.raises(MeasureError):
        tank_bench.least({})
    with pytest.raises(MeasureError):
        tank_bench.least({"fine": math.nan, "track": 41.0})


# garbled input

@pytest.mark.parametrize("frequency, admittance", [
    (np.array([]), np.array([])),
    (sweep(), np.full(2001, math.nan + 0j)),
    (sweep(), tank(sweep())[:-1]),
    (sweep()[::-1], tank(sweep()[::-1])),
    (sweep(1e9, 2e9), tank(sweep(1e9, 2e9))),
])
def test_bad_sweeps_raise(frequency, admittance):
    with pytest.raises(MeasureError):
        tank_bench.phase_slope_q(frequency, admittance)


def test_too_coarse_a_sweep_raises():
    frequency = sweep(2.4e9, 4.4e9, 11)
    with pytest.raises(MeasureError):
        tank_bench.phase_slope_q(frequency, tank(frequency, resistance=6000.0))


def test_value_outside_the_sweep_raises():
    with pytest.raises(MeasureError):
        tank_bench.value_at(sweep(), tank(sweep()), 5e9)


def test_read_sweep_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        tank_bench.read_sweep(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        tank_bench.read_sweep(empty)
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(a) v(a)\n 3.0e9 1.0 2.0\n 3.1e9 1.0\n")
    with pytest.raises(MeasureError):
        tank_bench.read_sweep(short)
    words = tmp_path / "words.txt"
    words.write_text(" frequency v(a) v(a)\n 3.0e9 1.0 2.0\n 3.1e9 nan 2.0\n 3.2e9 1.0 2.0\n")
    with pytest.raises(MeasureError):
        tank_bench.read_sweep(words)


# figures from finished runs

def write_sweep(path, frequency, admittance):
    voltage = 1 / admittance
    rows = [" frequency v(outp) v(outp) v(outn) v(outn)"]
    rows += [f" {f:.10e} {v.real:.10e} {v.imag:.10e} {-v.real:.10e} {-v.imag:.10e}" for f, v in zip(frequency, voltage)]
    path.write_text("\n".join(rows) + "\n")


def code_set_lines(sets):
    return [f"code set {index} band {codes[0]} fine {codes[1]} prop {codes[2]} track {codes[3]}"
            for index, codes in enumerate(sets)]


def test_core_figures_from_files(tmp_path):
    frequency = sweep()
    lines = code_set_lines([(0, 0, 0, 0), (16, 32, 1, 16), (31, 64, 2, 32)])
    for index, transconductance in enumerate((20e-3, 25e-3, 15e-3)):
        write_sweep(tmp_path / f"tank_{index}.txt", frequency, tank(frequency, conductance=1e-3 - transconductance))
        lines += [f"gm_{index}_p = {transconductance:e}", f"gm_{index}_n = {transconductance:e}"]
    figures = tank_bench.core_figures(tmp_path, "\n".join(lines))
    loss = 1 / RESISTANCE + 1e-3
    assert figures["startup_margin_1"] == pytest.approx(25e-3 / loss, rel=0.01)
    assert figures["startup_margin_2"] == pytest.approx(15e-3 / loss, rel=0.01)
    assert figures["tank_q_0"] == pytest.approx(2 * math.pi * 3.2e9 * CAPACITANCE / loss, rel=0.02)
    with pytest.raises(SimulationError):
        tank_bench.core_figures(tmp_path, "\n".join(lines[:-1]))
    (tmp_path / "tank_2.txt").unlink()
    with pytest.raises(MeasureError):
        tank_bench.core_figures(tmp_path, "\n".join(lines))


def test_code_sets_must_be_announced_in_order():
    lines = code_set_lines([(0, 0, 0, 0), (0, 64, 2, 32)])
    assert tank_bench.code_sets("\n".join(lines))[1] == {"band": 0, "fine": 64, "prop": 2, "track": 32}
    with pytest.raises(MeasureError):
        tank_bench.code_sets(lines[1])
    with pytest.raises(MeasureError):
        tank_bench.code_sets(lines[0].replace("fine", "fin"))
    with pytest.raises(MeasureError):
        tank_bench.code_sets("no sets here")


def bound_sets():
    sets = {0: {"band": 0}, 1: {"band": 0}, 2: {"band": 1}, 3: {"band": 1}, 4: {"band": 0}, 5: {"band": 1}}
    return sets, {0: 2.3, 1: 2.5, 2: 2.4, 3: 2.6, 4: 2.45, 5: 2.41}


def test_margin_bounds_in_both_orders():
    sets, margins = bound_sets()
    assert tank_bench.margin_bounds(sets, margins, ends=4) == ((0, 2.3), (3, 2.6))
    swapped = {0: 2.5, 1: 2.3, 2: 2.6, 3: 2.4, 4: 2.45, 5: 2.41}
    assert tank_bench.margin_bounds(sets, swapped, ends=4) == ((1, 2.3), (2, 2.6))


def test_end_sets_must_cover_every_band_at_both_ends():
    sizes = {"band": 2, "fine": 64, "prop": 2, "track": 32}
    sets = {}
    for band in range(4):
        sets[2 * band] = {"band": band, "fine": 0, "prop": 0, "track": 0}
        sets[2 * band + 1] = {"band": band, "fine": 64, "prop": 2, "track": 32}
    tank_bench.check_end_sets(sets, sizes)
    with pytest.raises(MeasureError):
        tank_bench.check_end_sets({**sets, 5: {"band": 2, "fine": 63, "prop": 2, "track": 32}}, sizes)
    with pytest.raises(MeasureError):
        tank_bench.check_end_sets({index: codes for index, codes in sets.items() if index != 7}, sizes)


def test_margin_bounds_refuse_an_inner_code_outside_its_band():
    sets, margins = bound_sets()
    for outside in (2.2, 2.7):
        with pytest.raises(MeasureError):
            tank_bench.margin_bounds(sets, {**margins, 4: outside}, ends=4)
    with pytest.raises(MeasureError):
        tank_bench.margin_bounds({**sets, 5: {"band": 7}}, margins, ends=4)


def varactor_text(null_shift=0.0):
    lines = []
    for name in tank_bench.BRANCHES:
        for state, loss in ((0, 20e-6), (1, 10e-6)):
            lines += [f"gbranch_{name}_{state} = {loss:e}", f"bbranch_{name}_{state} = 1.0e-03"]
    rest = complex(7e-3, 1e-4)
    for name in tank_bench.STEP_STATES:
        step = complex(2e-8, 2e-5) if name.startswith("track") else complex(1e-8, 2e-6)
        for label, value in (("before", rest), ("after", rest + step)):
            lines += [f"g_{name}_{label} = {value.real:.12e}", f"b_{name}_{label} = {value.imag:.12e}"]
    lines += [f"g_null = {rest.real + null_shift:.12e}", f"b_null = {rest.imag:.12e}"]
    return "\n".join(lines)


def test_varactor_figures_from_text():
    figures = tank_bench.varactor_figures(varactor_text())
    assert figures["varactor_q"] == pytest.approx(50.0)
    assert figures["varactor_q_fine_low"] == pytest.approx(50.0)
    assert figures["varactor_q_track_high"] == pytest.approx(100.0)
    assert figures["varactor_step_q"] == pytest.approx(200.0, rel=1e-6)
    assert figures["varactor_step_q_track_full"] == pytest.approx(1000.0, rel=1e-6)
    with pytest.raises(MeasureError):
        tank_bench.varactor_figures(varactor_text(null_shift=1e-7))
    with pytest.raises(SimulationError):
        tank_bench.varactor_figures(varactor_text().replace("gbranch_track_1", "gbranch_track_x"))


# netlist and codes

def test_pair_transistors_follow_nesting_and_fingers():
    found = tank_bench.pair_transistors(CASES / "tank_pair.spice", "osc", "xosc")
    assert found == {"p": ["xosc.xcore.xf1.msky130_fd_pr__nfet_01v8", "xosc.xcore.xf2.msky130_fd_pr__nfet_01v8"],
                     "n": ["xosc.xcore.xf3.msky130_fd_pr__nfet_01v8", "xosc.xcore.xf4.msky130_fd_pr__nfet_01v8"]}
    with pytest.raises(MeasureError):
        tank_bench.pair_transistors(CASES / "tank_pair.spice", "core_missing", "xosc")


SMALL_BANKS = {"band": 1, "fine": 2, "prop": 1, "track": 2}


def test_bank_branch_stops_at_the_ports():
    fine = tank_bench.bank_branch(CASES / "tank_banks.spice", ("fine", "prop"), "osc", SMALL_BANKS)
    assert [line.split()[0] for line in fine] == ["xcfp", "xcfn", "xrfp0", "xrfp1", "xrfn", "xf0", "xf1", "xp0",
                                                  "cwgfp"]
    track = tank_bench.bank_branch(CASES / "tank_banks.spice", ("track",), "osc", SMALL_BANKS)
    assert [line.split()[0] for line in track] == ["xctp", "xctn", "xrtp", "xrtn", "xt0", "xt1"]
    with pytest.raises(MeasureError):
        tank_bench.bank_branch(CASES / "tank_banks.spice", ("fine",), "osc", SMALL_BANKS)
    with pytest.raises(MeasureError):
        tank_bench.bank_branch(CASES / "tank_banks.spice", ("track",), "osc_crossed", SMALL_BANKS)
    with pytest.raises(MeasureError):
        tank_bench.bank_branch(CASES / "tank_banks.spice", ("track",), "osc", tank_bench.BANKS)


def test_bank_branch_keeps_wiring_capacitors_without_following_them():
    fine = tank_bench.bank_branch(CASES / "tank_banks_wired.spice", ("fine", "prop"), "osc", SMALL_BANKS)
    names = [line.split()[0] for line in fine]
    assert names == ["xcfp", "xcfn", "xrfp", "xrfn", "xf0_mvp", "xf0_mvn", "xf0_mn", "xf1_mvp", "xf1_mvn", "xf1_mn",
                     "xp0_mvp", "xp0_mvn", "xp0_mn", "c0", "c1", "c3", "c4", "c6"]
    wiring = {line.split()[0]: line.split()[1:3] for line in fine if line.startswith("c")}
    assert wiring == {"c0": ["gfp", "vss"], "c1": ["gfn", "vss"], "c3": ["gfp", "vss"], "c4": ["xf0_sd", "vss"],
                      "c6": ["outp", "gfp"]}

    track = tank_bench.bank_branch(CASES / "tank_banks_wired.spice", ("track",), "osc", SMALL_BANKS)
    names = [line.split()[0] for line in track]
    assert "xmb" not in names and "xmt" not in names and "xm1" not in names
    assert [name for name in names if name.startswith("c")] == ["c0", "c2", "c5"]
    assert all(line.split()[1:3] in (["vss", "gtp"], ["gtn", "vss"], ["gtp", "vss"])
               for line in track if line.startswith("c"))


def test_parts_file_sums_the_fingers_and_keeps_the_branches():
    text = tank_bench.parts_file(CASES / "tank_banks.spice", sizes=SMALL_BANKS)
    assert 'set pair_p = "@m.xosc.xm1.msky130_fd_pr__nfet_01v8[gm]"' in text
    assert ".subckt tank_branch_track outp outn vdd vss vvar track0 track1" in text
    assert ".subckt tank_branch_fine outp outn vdd vss vvar fine0 fine1 prop0" in text
    with pytest.raises(MeasureError):
        tank_bench.parts_file(CASES / "tank_banks.spice")


# the same code on an ngspice sweep of the same tanks

def test_ngspice_tank(tmp_path):
    run_one(tmp_path, (CASES / "tank_rlc.sp").read_text())
    frequency, vectors = tank_bench.read_sweep(tmp_path / "tank_rlc.txt")

    passive = tank_bench.half_circuit_admittance(1.0, vectors["v(outp)"], vectors["v(outn)"])
    expected = RESISTANCE * math.sqrt(CAPACITANCE / INDUCTANCE)
    assert tank_bench.phase_slope_q(frequency, passive) == pytest.approx(expected, rel=0.02)
    centre = tank_bench.resonance(frequency, passive)
    assert centre == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)), rel=1e-3)

    active = tank_bench.half_circuit_admittance(1.0, vectors["v(aoutp)"], vectors["v(aoutn)"])
    at_centre = tank_bench.value_at(frequency, active, tank_bench.resonance(frequency, active))
    expected = TRANSCONDUCTANCE / (1 / RESISTANCE + OUTPUT_CONDUCTANCE)
    assert tank_bench.startup_ratio(at_centre, TRANSCONDUCTANCE) == pytest.approx(expected, rel=0.01)
