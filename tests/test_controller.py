import asyncio
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic_bench
from benches.logic import cases
from benches.logic.loop import true_equivalent
from model import controller as ctrl
from model.controller import Controller

ROOT = Path(__file__).resolve().parent.parent


def manual(twin, band=16, fine=32, track=16, divider=0, hold=False):
    """Manual start with no waits; returns the twin once it has left HOLD."""
    for address, data in ((ctrl.TIMING, 0), (ctrl.PRESET, track << 16 | fine << 8 | band), (ctrl.DIVIDER, divider),
                          (ctrl.CTRL, 0b0101 | (0b1000 if hold else 0))):
        twin.apb_write(address, data)
        twin.step(0, 0)
    return twin


def run_until(twin, state, early=0, limit=50):
    for _ in range(limit):
        out = twin.step(early, 1 if twin.div_rst_n else 0)
        if out.state == state:
            return out
    raise AssertionError(f"{ctrl.STATE_NAMES[state]} not reached")


def search(frequency_of_band, limit=4000):
    """Cold start with feedback edges from an oscillator that only the band moves; returns the outputs after the
    search."""
    twin = Controller()
    twin.apb_write(ctrl.CTRL, 1)
    accumulated, edges, searched = 0.0, 0, False
    for _ in range(limit):
        out = twin.step(0, edges)
        if out.state == ctrl.BAND_SEARCH:
            searched = True
        elif searched:
            return out
        edges = 0
        if out.div_rst_n and out.osc_en:
            accumulated += frequency_of_band(out.band) * 10e-9 / 32
            edges = int(accumulated)
            accumulated -= edges
    raise AssertionError("the band search did not end")


# twin: reset and registers

def test_reset_outputs():
    out = Controller().outputs()
    assert (out.state, out.band, out.fine, out.prop, out.track, out.gear, out.lock) == (ctrl.OFF, 16, 32, 1, 16, 0, 0)
    assert not (out.bias_en or out.osc_en or out.buf_en or out.div_rst_n or out.handoff)


def test_write_takes_effect_at_the_next_edge():
    twin = Controller()
    twin.apb_write(ctrl.PRESET, 11 << 16 | 20 << 8 | 9)
    assert twin.read(ctrl.PRESET) == 16 << 16 | 32 << 8 | 16
    twin.step(0, 0)
    assert twin.read(ctrl.PRESET) == 11 << 16 | 20 << 8 | 9
    twin.apb_write(ctrl.STATUS, 0xFFFF)
    twin.step(0, 0)
    assert twin.read(ctrl.STATUS) == 0
    assert twin.read(0x20) is None and twin.read(0x02) is None


def test_garbled_feedback_count_is_refused():
    with pytest.raises(ValueError):
        Controller().step(0, 3)


# twin: manual mode, loop filter, gear and hand-off

def test_hold_keeps_clamped_presets():
    twin = manual(Controller(), band=12, fine=100, track=40, divider=3, hold=True)
    out = run_until(twin, ctrl.HOLD)
    for _ in range(10):
        out = twin.step(1, 1)
    assert (out.state, out.band, out.fine, out.prop, out.track) == (ctrl.HOLD, 12, 64, 1, 32)
    assert out.div_rst_n and out.div_preset == 3 and out.osc_en and out.bias_en


def test_bypass_closed_from_the_bias_enable_to_the_divider_release():
    twin = manual(Controller())
    found = []
    for _ in range(3):
        out = twin.step(0, 1 if twin.div_rst_n else 0)
        found.append((out.state, out.bias_en, out.bias_bypass, out.div_rst_n))
    assert found == [(ctrl.BIAS, 1, 1, 0), (ctrl.OSC_START, 1, 1, 0), (ctrl.HOLD, 1, 0, 1)]
    assert Controller().outputs().bias_bypass == 0


def test_acquisition_step_moves_fine_by_the_proportional_gain():
    twin = manual(Controller(), fine=20)
    run_until(twin, ctrl.HOLD)
    assert twin.step(0, 1).state == ctrl.HOLD
    out = twin.step(0, 1)
    assert out.state == ctrl.ACQUIRE and out.fine == 20 + 3 and twin.integral == 20 * 256 + 24
    out = twin.step(1, 1)
    assert out.fine == 20 - 3 and twin.integral == 20 * 256


def alternating_gear(pattern, edges):
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    gears = [twin.step(pattern[index % len(pattern)], 1).gear for index in range(edges)]
    return gears


def test_gear_shifts_once_the_window_holds():
    gears = alternating_gear((0, 1), 40)
    assert gears.index(1) == 32
    assert all(gears[32:])


def test_gear_holds_with_long_runs_or_a_biased_window():
    assert not any(alternating_gear((0,) * 9 + (1,) * 9, 300))
    assert not any(alternating_gear((0, 0, 0, 1), 300))


def shift_step(gear_word=0):
    """Manual run fed 9 early decisions in every 16, a balanced window; returns the integrator's change over the
    edge at which the automatic gear shifts to tracking, and that edge's decision."""
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    twin.apb_write(ctrl.GEAR, gear_word)
    twin.step(0, 1)
    pattern = (1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0)
    for index in range(200):
        before, early = twin.integral, pattern[index % 16]
        twin.step(early, 1)
        if twin.auto_gear == ctrl.TRACKING:
            return twin.integral - before, early
    raise AssertionError("no shift to tracking")


def test_shift_to_tracking_takes_the_window_mean():
    change, early = shift_step()
    step = -ctrl.KI_ACQUIRE if early else ctrl.KI_ACQUIRE
    assert change == step + ctrl.KP_ACQUIRE * (32 - 2 * 18) * 8


def test_shift_under_a_gear_override_leaves_the_integrator():
    change, early = shift_step(gear_word=1)
    assert change == (-ctrl.KI_ACQUIRE if early else ctrl.KI_ACQUIRE)


def woken(fine=32):
    """A manual run taken to TRACK with the tracking gear forced, through standby and back to WAKE."""
    twin = manual(Controller(), fine=fine)
    twin.apb_write(ctrl.GEAR, 2)
    pattern = (0, 1)
    for index in range(50):
        twin.step(pattern[index % 2], 1 if twin.div_rst_n else 0)
    assert twin.state == ctrl.TRACK
    for word in (0b0111, 0, 0b0101):
        twin.apb_write(ctrl.GEAR if word == 0 else ctrl.CTRL, word)
        twin.step(0, 1 if twin.div_rst_n else 0)
    return run_until(twin, ctrl.WAKE, early=0), twin


def test_wake_gear_shifts_on_sixteen_decisions():
    _, twin = woken()
    gears = []
    for index in range(40):
        twin.step(index % 2, 1)
        gears.append(twin.auto_gear)
    assert gears.index(ctrl.ACQUISITION) == 17


def test_wake_gear_hands_off_sixteen_units_from_the_top():
    out, twin = woken(fine=50)
    track, integral = out.track, twin.integral
    out = twin.step(0, 1)
    assert not out.handoff and twin.integral == integral
    out = twin.step(0, 1)
    assert out.handoff and out.track == track + 1
    assert twin.integral == integral + ctrl.KI_WAKE - 2688


def test_first_feedback_block_counts_every_edge():
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    for _ in range(80):
        twin.step(0, 1)
    assert twin.lock_block_valid and twin.lock_block_count == 64


def test_handoff_at_the_top_zone():
    twin = manual(Controller(), fine=55)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    flags = []
    for _ in range(11):
        out = twin.step(0, 1)
        flags.append(out.handoff)
    assert flags == [0] * 10 + [1]
    assert out.track == 17 and twin.integral == 55 * 256 + 11 * 24 - 2688


# twin: band search and preset choice

def test_band_search_finds_the_last_slow_band_and_trims_the_tracking_bank():
    out = search(lambda band: 3000e6 + 12.5e6 * band)
    assert (out.state, out.band, out.track) == (ctrl.PRESET_SEARCH, 15, 19)


@pytest.mark.parametrize("frequency, band", [(lambda band: 2900e6 + 5e6 * band, 31),
                                             (lambda band: 3400e6 + 5e6 * band, 0)])
def test_band_search_out_of_reach_fails(frequency, band):
    out = search(frequency)
    assert (out.state, out.band, out.failure, out.lock) == (ctrl.FAILURE, band, 1, 0)


def choice(rising, early):
    return ctrl.choose_preset([int(preset in rising) for preset in range(16)],
                              [int(preset in early) for preset in range(16)])


def test_preset_choice_takes_the_late_edge_next_to_an_early_one():
    assert choice({14, 15}, {13}) == 14
    assert choice({14, 15}, {0}) == 15
    assert choice({0, 15}, {1}) == 0
    assert choice({0, 15}, {14}) == 15
    assert choice({8}, set(range(10, 16))) == 8
    assert choice(set(), set(range(16))) is None


# closed loop around the model's plant, twin alone

@pytest.mark.parametrize("label, function, arguments", [case for case in cases.all_cases()
                                                          if case[0] in ("cold start at tt",
                                                                         "cold start at tt, reversed divider",
                                                                         "bias bypass at cold start, wake and a "
                                                                         "second band search",
                                                                         "registers, manual hold and overrides")])
def test_twin_cases(label, function, arguments):
    case = asyncio.run(function(None, *arguments))
    failed = [check for check in case.checks if not check[1]]
    assert case.checks and not failed, failed


# measurements of the bench

def test_settled_from_a_decaying_error():
    phases = [100e-12, 50e-12, 20e-12, 5e-12] + [0.0] * 100
    assert cases.settled_from(phases, 0) == 3
    assert cases.settled_from(phases, 2) == 3
    assert cases.settled_from([100e-12, 0.0] * 60, 0) is None
    assert cases.settled_from([0.0] * 100 + [float("nan")], 0) is None


class LinearPlant:
    def __init__(self, track_hz):
        self.track_hz = track_hz

    def frequency_of(self, band, fine, prop, track):
        return 3.2e9 + 0.4e6 * fine + self.track_hz * track


def test_true_equivalent_of_a_linear_tank():
    assert true_equivalent(LinearPlant(4.8e6), 16, 40.0, 16) == pytest.approx(12 * 256, abs=0.01)
    assert true_equivalent(LinearPlant(2.0e6), 16, 40.0, 16) == pytest.approx(5 * 256, abs=0.01)
    assert true_equivalent(LinearPlant(-4.8e6), 16, 40.0, 16) == pytest.approx(-12 * 256, abs=0.01)
    with pytest.raises(ValueError):
        true_equivalent(LinearPlant(20e6), 16, 40.0, 16)


def test_codes_near_picks_the_nearest_frequency():
    assert cases.codes_near(LinearPlant(4.8e6), 3.2e9 + 16 * 4.8e6 + 8.4e6) == (0, 21)
    assert cases.codes_near(LinearPlant(4.8e6), 3.2e9 + 16 * 4.8e6 + 8.3e6) == (0, 21)
    assert cases.codes_near(LinearPlant(4.8e6), 3.2e9 + 16 * 4.8e6 + 8.1e6) == (0, 20)


def test_count_failures_reads_the_cases():
    results = [{"case": "a", "checks": [["x", True, ""], ["y", False, "why"]]},
               {"case": "b", "checks": [["z", False, ""], ["w", True, ""], ["v", True, ""]]}]
    failed, total, lines = logic_bench.count_failures(results, 2)
    assert (failed, total) == (2, 5) and lines[0].startswith("FAIL a: y")
    for broken, count in ((results, 3), ([{"case": "a", "checks": []}], 1), ([{"case": "a"}], 1),
                          ([{"case": "a", "checks": [["x", "yes", ""]]}], 1), ({}, 0)):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.count_failures(broken, count)


def test_line_coverage_reads_the_total():
    report = "Total coverage (388/475) 81.00%\nSee lines with '%00' in ann\n"
    assert logic_bench.line_coverage(report) == pytest.approx(100 * 388 / 475)
    for broken in ("", "Total coverage (5/0) 0.00%\n", "Total coverage (6/5) 120.00%\n", report + report):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.line_coverage(broken)


def test_reset_unknowns_reads_one_line():
    assert logic_bench.reset_unknowns("x\nreset_unknowns = 7\n") == 7
    for broken in ("", "reset_unknowns = seven\n", "reset_unknowns = 1\nreset_unknowns = 2\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.reset_unknowns(broken)


def test_reset_bench_counts_unknown_outputs(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    stub = tmp_path / "klavik_ctrl.sv"
    stub.write_text("`timescale 1ns/1ps\nmodule klavik_ctrl (input logic [46:0] in_vec, output logic [152:0] out_vec);\n"
                    "    assign out_vec = {1'bx, 5'bxxzxx, 147'd0};\nendmodule\n")
    image = tmp_path / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/logic/reset_tb.sv"),
                               str(stub)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert logic_bench.reset_unknowns(ran.stdout) == 6


def test_reset_bench_finds_no_unknown_in_the_rtl(tmp_path):
    assert logic_bench.run_reset(tmp_path) == 0
