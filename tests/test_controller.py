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


def search(frequency_of_band, after_fall=False, limit=4000):
    """Cold start with feedback edges from an oscillator that only the band moves, placed after the falling reference
    edge when after_fall; returns the outputs at the edge that ends the search and at the edge after it."""
    twin = Controller()
    twin.apb_write(ctrl.CTRL, 1)
    accumulated, edges, searched, ended = 0.0, 0, False, None
    for _ in range(limit):
        out = twin.step(0, edges, 0 if after_fall else None)
        if ended is not None:
            return ended, out
        if out.state == ctrl.BAND_SEARCH:
            searched = True
        elif searched:
            ended = out
        edges = 0
        if out.div_rst_n and out.osc_en:
            accumulated += frequency_of_band(out.band) * 10e-9 / 32
            edges = int(accumulated)
            accumulated -= edges
    raise AssertionError("the band search did not end")


def cold_start(twin, decide, until, limit=6000):
    """Cold start with one feedback edge a period while the divider runs, none in the preset search (so every preset
    rises late); decide(twin) gives each edge's decision. Returns the outputs of the first edge that satisfies
    until."""
    twin.apb_write(ctrl.CTRL, 1)
    for _ in range(limit):
        edges = 1 if twin.div_rst_n and twin.state != ctrl.PRESET_SEARCH else 0
        out = twin.step(decide(twin), edges)
        if until(out):
            return out
    raise AssertionError("the cold start did not get there")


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
    for first_half in (-1, 2):
        with pytest.raises(ValueError):
            Controller().step(0, 1, first_half)


def test_gear_register_holds_a_ten_bit_integral_override():
    twin = Controller()
    assert twin.read(ctrl.EQUIV) == 10752
    twin.apb_write(ctrl.GEAR, 0xFFFFFFFF)
    twin.apb_write(ctrl.EQUIV, 0xFFFFFFFF)
    twin.step(0, 0)
    assert twin.read(ctrl.GEAR) == 0x03FF1F07 and twin.read(ctrl.EQUIV) == 0xFFFF
    twin.apb_write(ctrl.GEAR, 0x02A50000)
    twin.step(0, 0)
    assert twin.ki_override == 0x2A5 and twin.read(ctrl.GEAR) == 0x02A50000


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
    assert out.state == ctrl.ACQUIRE and out.fine == 20 + 3 and twin.integral == 20 * 1024 + 96
    out = twin.step(1, 1)
    assert out.fine == 20 - 3 and twin.integral == 20 * 1024


def test_integral_reaches_the_fine_code_one_edge_after_the_integrator():
    twin = manual(Controller(), fine=20)
    twin.apb_write(ctrl.GEAR, 512 << 16 | 4 << 8 | 0b100)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    found = []
    for early in (0, 0, 0, 1):
        out = twin.step(early, 1)
        found.append((twin.integral, out.fine, twin.residue))
    # half a unit a decision, and +-4 on the decision's own edge
    assert found == [(20 * 1024 + 512, 24, 0), (21 * 1024, 24, 512), (21 * 1024 + 512, 25, 512),
                     (21 * 1024, 18, 0)]


def tracking_run(gear_word, decisions, fine=32):
    """Manual run under gear_word; returns the integrator's change, the adjustment and the boosted count after each
    decision."""
    twin = manual(Controller(), fine=fine)
    twin.apb_write(ctrl.GEAR, gear_word)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    found = []
    for early in decisions:
        before = twin.integral
        twin.step(early, 1)
        found.append((twin.integral - before, twin.adjustment, twin.boosted))
    return found, twin


def test_tracking_gear_rides_its_proportional_on_the_sigma_delta():
    twin = manual(Controller(), fine=20)
    twin.apb_write(ctrl.GEAR, 2)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    found = []
    for early in (1, 0, 0, 1):
        out = twin.step(early, 1)
        found.append((twin.integral, twin.residue, out.fine, out.prop))
    # sums -72, 952 + 1021 + 72, 1021 + 72 and 69 + 3 - 72: carries -1, +1, +1 and 0
    assert found == [(20477, 952, 19, 1), (20480, 1021, 20, 2), (20483, 69, 21, 2), (20480, 0, 20, 1)]

    # none under a gain override
    twin = manual(Controller(), fine=20)
    twin.apb_write(ctrl.GEAR, 3 << 16 | 5 << 8 | 0b110)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    out = twin.step(1, 1)
    assert (twin.integral, twin.residue, out.fine, out.prop) == (20477, 0, 20, 1)


@pytest.mark.parametrize("early", [0, 1])
def test_long_run_in_tracking_gear_takes_the_acquisition_step_and_gives_back(early):
    found, twin = tracking_run(2, [early] * 12 + [1 - early, early])
    sign = -1 if early else 1
    assert [change for change, _, _ in found[:12]] == [sign * 3] * 8 + [sign * 96] * 4
    assert [boosted for _, _, boosted in found[:12]] == [0] * 8 + [1, 2, 3, 4]
    # 96 * 4 * 26 / 30, rounded down, against the run
    assert found[11][1] == 0 and found[12] == (-sign * 3, -sign * 332, 0)
    assert found[13] == (sign * 3 - sign * 332, 0, 0)
    assert twin.integral == 32 * 1024 + sign * (8 * 3 + 4 * 96 - 3 + 3 - 332)


def test_no_boost_under_a_gain_override_or_outside_tracking_gear():
    found, _ = tracking_run(3 << 16 | 0b110, [0] * 12 + [1])
    assert found == [(3, 0, 0)] * 12 + [(-3, 0, 0)]
    found, _ = tracking_run(0, [0] * 12 + [1])
    assert found == [(96, 0, 0)] * 12 + [(-96, 0, 0)]


def alternating_gear(pattern, edges):
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    gears = [twin.step(pattern[index % len(pattern)], 1).gear for index in range(edges)]
    return gears


def test_gear_shifts_once_the_window_holds():
    gears = alternating_gear((0, 1), 40)
    assert gears.index(1) == 33
    assert all(gears[33:])


def test_gear_holds_with_long_runs_or_a_biased_window():
    assert not any(alternating_gear((0,) * 9 + (1,) * 9, 300))
    assert not any(alternating_gear((0, 0, 0, 1), 300))


def shift_step(gear_word=0):
    """Manual run fed 9 early decisions in every 16, a balanced window; returns the integrator's change over the
    edge at which the automatic gear shifts to tracking, one edge after the shift is decided, and that edge's
    decision."""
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
    assert change == step + ctrl.KP_ACQUIRE * (32 - 2 * 18) * 32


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
    assert gears.index(ctrl.ACQUISITION) == 18


def test_wake_gear_hands_off_sixteen_units_from_the_top():
    out, twin = woken(fine=50)
    track, integral = out.track, twin.integral
    out = twin.step(0, 1)
    assert not out.handoff and twin.integral == integral
    out = twin.step(0, 1)
    assert not out.handoff and twin.integral == integral + ctrl.KI_WAKE and twin.adjustment == -10752
    out = twin.step(0, 1)
    assert not out.handoff and out.track == track and twin.track_count == track + 1
    assert twin.integral == integral + 2 * ctrl.KI_WAKE - 10752
    out = twin.step(0, 1)
    assert out.handoff and out.track == track + 1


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
    for _ in range(14):
        out = twin.step(0, 1)
        flags.append(out.handoff)
    assert flags == [0] * 13 + [1]
    assert out.track == 17 and twin.integral == 55 * 1024 + 14 * 96 - 10752


def test_handoff_steps_through_the_pipeline_once():
    twin = manual(Controller(), fine=56)
    run_until(twin, ctrl.HOLD)
    twin.step(0, 1)
    found = []
    for _ in range(8):
        out = twin.step(0, 1)
        found.append((twin.adjustment, twin.integral, twin.track_count, out.track, out.handoff, out.fine))
    # decided on the registered 56 units, applied on the next edge, shown on the one after
    assert found[0] == (-10752, 56 * 1024 + 96, 16, 16, 0, 59)
    assert found[1] == (0, 56 * 1024 + 2 * 96 - 10752, 17, 16, 0, 59)
    assert found[2] == (0, 56 * 1024 + 3 * 96 - 10752, 17, 17, 1, 48)
    assert [row[2:5] for row in found[3:]] == [(17, 17, 0)] * 5
    assert twin.holdoff == ctrl.HANDOFF_HOLDOFF - 7


# twin: feedback count

def blocks_with_a_late_edge(first_half):
    """The first three lock block counts with one feedback edge a period; the edge of the period before the second
    block's last edge comes after the falling reference edge when first_half is 0."""
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    counts = []
    for index in range(300):
        placed = first_half if twin.lock_block_valid and twin.lock_block_phase == 62 and len(counts) == 1 else 1
        twin.step(index % 2, 1, placed)
        if twin.lock_block_phase == 0 and twin.lock_block_valid:
            counts.append(twin.lock_block_count)
            if len(counts) == 3:
                return counts
    raise AssertionError("three blocks not counted")


def test_lock_blocks_count_on_the_falling_edge():
    assert blocks_with_a_late_edge(1) == [64, 64, 64]
    assert blocks_with_a_late_edge(0) == [64, 63, 65]


def test_feedback_counts_on_both_clock_edges():
    twin = manual(Controller())
    run_until(twin, ctrl.HOLD)
    found = []
    for fb_edges, first_half in ((1, 1), (2, 0), (2, 1), (0, 0), (1, 0), (2, 2), (1, None)):
        twin.step(0, fb_edges, first_half)
        found.append((twin.sync_second, twin.fall_second))
    # totals 1, 3, 5, 5, 6, 8, 9: the rising pair a period behind, the falling flop half a period
    assert found == [(0, 1), (1, 1), (3, 4), (5, 5), (5, 5), (6, 8), (8, 9)]


def test_band_search_counts_on_the_rising_edge():
    for after_fall in (False, True):
        twin = Controller()
        twin.apb_write(ctrl.CTRL, 1)
        fed = 0
        for _ in range(100):
            edges = 1 if twin.div_rst_n else 0
            twin.step(0, edges, 0 if after_fall else None)
            fed += edges
            if twin.counting:
                break
        # the window opens on the count of two edges back, wherever the edges fell
        assert twin.counting and twin.count_start == fed - 2
    assert search(lambda band: 3000e6 + 12.5e6 * band, after_fall=True) == search(lambda band: 3000e6 + 12.5e6 * band)


# twin: band search and preset choice

def test_band_search_finds_the_last_slow_band_and_trims_the_tracking_bank():
    ended, after = search(lambda band: 3000e6 + 12.5e6 * band)
    assert (ended.state, ended.band, ended.track) == (ctrl.PRESET_SEARCH, 15, 16)
    assert (after.state, after.band, after.track) == (ctrl.PRESET_SEARCH, 15, 19)


@pytest.mark.parametrize("frequency, band", [(lambda band: 2900e6 + 5e6 * band, 31),
                                             (lambda band: 3400e6 + 5e6 * band, 0)])
def test_band_search_out_of_reach_fails(frequency, band):
    out, _ = search(frequency)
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


def divider_written(delay):
    """Cold start whose preset search sees only trial 5 early, so preset 4 is found; DIVIDER is written with 9 delay
    edges after the edge of the search's update. Returns DIVIDER and the divider preset once the loop runs."""
    twin = Controller()
    since_update = [None]

    def decide(twin):
        searching = twin.state == ctrl.PRESET_SEARCH
        if searching and twin.trial == 15 and twin.trial_step == 4:
            since_update[0] = 0
        if since_update[0] is not None:
            if since_update[0] == delay:
                twin.apb_write(ctrl.DIVIDER, 9)
            since_update[0] += 1
        return int(searching and twin.trial == 5 and twin.trial_step == 3)

    cold_start(twin, decide, lambda out: out.state == ctrl.ACQUIRE)
    return twin.read(ctrl.DIVIDER), twin.step(0, 1).div_preset


def test_divider_write_loses_to_the_found_preset():
    assert divider_written(0) == (4, 4)
    assert divider_written(1) == (9, 9)


# twin: equivalent measurement

def measurement(equivalent, push=0):
    """Cold start with alternating decisions and EQUIV written first; push adds one decision inside the block that
    the second step's measurement discards, moving the integrator with that step (+1) or against it (-1). Returns
    the outputs after MEASURE and the twin."""
    twin = Controller()
    twin.apb_write(ctrl.EQUIV, equivalent)
    parity, since_second = [0], [0]

    def decide(twin):
        parity[0] ^= 1
        if twin.measure_step == 3:
            since_second[0] += 1
            if push and since_second[0] == 20:
                # the second step raises the integrator after a first step up
                parity[0] ^= 1
                return int((push > 0) != bool(twin.measure_up))
        return parity[0]

    measured = [False]

    def until(out):
        measured[0] = measured[0] or out.state == ctrl.MEASURE
        return measured[0] and out.state != ctrl.MEASURE

    return cold_start(twin, decide, until), twin


@pytest.mark.parametrize("equivalent, push, measured", [(1, 0, 1), (10752, 0, 10752), (1, 1, 49)])
def test_measurement_of_the_integrators_own_step(equivalent, push, measured):
    # the integrator alternates about its level, so a pair of blocks moves by exactly 128 steps, and one more
    # decision adds 128 * 96: (128 + 128 + 12288 + 128) >> 8 = 49
    out, twin = measurement(equivalent, push)
    assert (out.state, out.failure, twin.measured, twin.equivalent) == (ctrl.ACQUIRE, 0, 1, measured)


def test_measurement_of_a_zero_step_fails():
    out, twin = measurement(0)
    assert (out.state, out.failure, twin.equivalent) == (ctrl.FAILURE, 1, 0)


def test_measurement_whose_mean_is_negative_fails():
    # (128 + 128 - 12288 + 128) >> 8 = -47
    out, twin = measurement(1, push=-1)
    assert (out.state, out.failure, twin.equivalent) == (ctrl.FAILURE, 1, 1)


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
    assert true_equivalent(LinearPlant(4.8e6), 16, 40.0, 16) == pytest.approx(12 * 1024, abs=0.01)
    assert true_equivalent(LinearPlant(2.0e6), 16, 40.0, 16) == pytest.approx(5 * 1024, abs=0.01)
    assert true_equivalent(LinearPlant(-4.8e6), 16, 40.0, 16) == pytest.approx(-12 * 1024, abs=0.01)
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
