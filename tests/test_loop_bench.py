import os
import threading
import time

import numpy as np
import pytest

from benches import loop_bench
from benches.loop_bench import Codes, Segment
from benches.measure import MeasureError
from benches.simulate import SimulationError


# stimulus

def test_reference_source_has_real_edges_and_refuses_overlap():
    text = loop_bench.reference_source([2e-9, 12e-9], 20e-9)
    values = text.split()
    assert values[:2] == ["0.000000e+00", "0"]
    assert "1.210000e-08 {vdd}" in text and "1.700000e-08 {vdd}" in text
    with pytest.raises(ValueError):
        loop_bench.reference_source([2e-9, 2.2e-9], 20e-9)


def test_reference_source_keeps_a_short_lead_cycle_half_high():
    text = loop_bench.reference_source([1.5e-9, 4e-9, 14e-9], 20e-9)
    assert "2.750000e-09 {vdd}" in text and "2.850000e-09 0" in text


def test_port_sources_step_only_the_ports_that_change():
    base = Codes(16, 32, 1, 16)
    text, starts, stop = loop_bench.port_sources([Segment(base, 1e-9, 2e-9), Segment(base.moved(fine=33), 1e-9, 2e-9)],
                                                 1.8)
    assert starts == pytest.approx([0.0, 3e-9]) and stop == pytest.approx(6e-9)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vfine32"] == "vfine32 fine32_drive 0 pwl(0.000000e+00 0 3.000000e-09 0 3.050000e-09 1.8)"
    assert lines["vfine31"] == "vfine31 fine31_drive 0 1.8"
    assert lines["vband4"].endswith(" 1.8") and lines["vband3"].endswith(" 0")
    assert lines["vprop0"].endswith(" 1.8") and lines["vprop1"].endswith(" 0")


def test_held_outputs_follow_the_output_vector():
    value = Codes(band=5, fine=3, prop=1, track=2).held_outputs(divider_preset=0b1001)
    assert value & 0x1F == 5
    assert value >> 5 & (2 ** 64 - 1) == 0b111
    assert value >> 69 & 0b11 == 0b01
    assert value >> 71 & (2 ** 32 - 1) == 0b11
    assert value >> 103 & 0b111 == 0
    assert value >> 106 & 0b1111 == 0b1111
    assert value >> 110 & 0b1111 == 0b1001
    assert value >> 114 & (2 ** 33 - 1) == 0 and value >> 147 == 13


def test_held_outputs_raise_the_tracking_flag_of_a_tracking_boot():
    codes = Codes(band=5, fine=3, prop=1, track=2)
    assert codes.held_outputs(tracking=True) == codes.held_outputs() | 1 << 103


def test_script_lists_every_write_in_order():
    text = loop_bench.script_text([(True, 0, 0x04, 0x102910), (False, 21, 0x00, 0x5)], boot=True, held=0x3)
    assert "localparam bit BOOT = 1'b1;" in text and "localparam int ENTRIES = 2;" in text
    assert "0: script = {1'b1, 32'd0, 8'h04, 32'h00102910};" in text
    assert "1: script = {1'b0, 32'd21, 8'h00, 32'h00000005};" in text
    assert "153'h" + "0" * 38 + "3;" in text


# sweep and presets

def test_choose_band_interpolates_in_inverse_square_frequency():
    survey = {band: (1.0 / np.sqrt(1e-19 - 1.4e-21 * band)) for band in (0, 16, 31)}
    expected = int(np.argmin([abs((1e-19 - 1.4e-21 * band) ** -0.5 - 3.2e9) for band in range(32)]))
    assert loop_bench.choose_band(survey) == expected
    with pytest.raises(SimulationError):
        loop_bench.choose_band({0: 3.3e9, 16: 3.4e9, 31: 3.5e9})


def step_run(base, steps, base_hz=3.196e9, slope=2e3):
    """Frequencies of a step schedule from known steps, with a slow drift of the base."""
    segments = loop_bench.step_schedule(base)
    _, starts, _ = loop_bench.port_sources(segments, 1.8)
    frequencies = []
    for start, segment in zip(starts, segments):
        codes = segment.codes
        value = base_hz + slope * (start + segment.settle) * 1e9
        value += steps["fine"] * (codes.fine - base.fine) + steps["prop"] * (codes.prop - base.prop)
        value += steps["track"] * (codes.track - base.track) + steps["band"] * (codes.band - base.band)
        frequencies.append(value)
    return segments, np.array(frequencies), starts


def test_fit_steps_recovers_every_step_with_its_sign_under_a_drift():
    base = Codes(16, 32, 1, 16)
    steps = {"fine": 0.44e6, "prop": -0.075e6, "track": 4.8e6, "band": 12.3e6}
    fit = loop_bench.fit_steps(*step_run(base, steps))
    assert fit["fine_step_hz"] == pytest.approx(0.44e6, rel=1e-3)
    assert fit["prop_step_hz"] == pytest.approx(-0.075e6, rel=1e-2)
    assert fit["track_step_hz"] == pytest.approx(4.8e6, rel=1e-3)
    assert "band_step_hz" not in fit
    segments = loop_bench.step_schedule(base)
    _, starts, _ = loop_bench.port_sources(segments, 1.8)
    assert fit["base_hz"] == pytest.approx(3.196e9 + 2e3 * (starts[-1] + segments[-1].settle) * 1e9, rel=1e-9)


def test_choose_presets_moves_fine_before_the_tracking_bank():
    base = Codes(16, 32, 1, 16)
    steps = {"fine": 0.44e6, "prop": 0.075e6, "track": 4.8e6, "band": 12.3e6}
    fit = loop_bench.fit_steps(*step_run(base, steps, slope=0.0))
    presets, frequency = loop_bench.choose_presets(base, fit)
    assert (presets.band, presets.fine, presets.track) == (16, 41, 16)
    assert frequency == pytest.approx(3.196e9 + 9 * 0.44e6, rel=1e-9)
    far = loop_bench.fit_steps(*step_run(base, steps, base_hz=3.188e9, slope=0.0))
    presets, frequency = loop_bench.choose_presets(base, far)
    assert presets.track == 17 and abs(frequency - 3.2e9) < 0.44e6


def test_choose_presets_refuses_a_band_out_of_reach():
    base = Codes(16, 32, 1, 16)
    steps = {"fine": 0.44e6, "prop": 0.075e6, "track": 4.8e6, "band": 12.3e6}
    fit = loop_bench.fit_steps(*step_run(base, steps, base_hz=3.1e9, slope=0.0))
    with pytest.raises(SimulationError):
        loop_bench.choose_presets(base, fit)


# restart compensation

def probe_table(offset=3e-3, ripple=0.2, switching=False):
    time = np.linspace(0.0, 8e-9, 8001)
    phase = 2 * np.pi * 3.2e9 * time
    table = {"time": time, "v(xtop.tankp)": 1.8 + 0.4 * np.sin(phase), "v(xtop.tankn)": 1.8 - 0.4 * np.sin(phase),
             "v(xtop.xosc.vbias)": 0.640 + offset + ripple * np.sin(2 * phase),
             "v(xtop.xosc.tail)": 0.3 + 0.05 * np.sin(2 * phase),
             "v(xtop.xdivider.d1)": 0.9 + 0.9 * np.sign(np.sin(phase / 2))}
    if switching:
        table["v(xtop.xosc.vbias)"] = table["v(xtop.xosc.vbias)"] + 20e-3 * (time > 5.5e-9)
    return table


def test_compensate_puts_a_slow_node_back_on_its_operating_point():
    op = {"v(xtop.xosc.vbias)": 0.640, "v(xtop.xosc.tail)": 0.15, "v(xtop.tankp)": 1.8, "v(xtop.tankn)": 1.8,
          "v(xtop.xdivider.d1)": 0.0}
    state = {name: 1.0 for name in op}
    result, shifted = loop_bench.compensate(state, probe_table(), op)
    assert result["v(xtop.xosc.vbias)"] == pytest.approx(1.0 - 3e-3, abs=2e-5)
    assert result["v(xtop.xosc.tail)"] == 1.0 and result["v(xtop.xdivider.d1)"] == 1.0
    assert set(shifted) == {"v(xtop.xosc.vbias)", "v(xtop.tankp)", "v(xtop.tankn)"}


def test_compensate_leaves_a_node_that_moves_inside_the_window():
    op = {"v(xtop.xosc.vbias)": 0.640, "v(xtop.tankp)": 1.8}
    state = {name: 1.0 for name in op}
    result, shifted = loop_bench.compensate(state, probe_table(switching=True), op)
    assert "v(xtop.xosc.vbias)" not in shifted and result["v(xtop.xosc.vbias)"] == 1.0


def test_compensate_refuses_a_probe_without_oscillation():
    table = probe_table()
    table["v(xtop.tankp)"] = table["v(xtop.tankn)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError):
        loop_bench.compensate({"v(xtop.xosc.vbias)": 1.0}, table, {"v(xtop.xosc.vbias)": 0.64})


# threshold run

def feedback_table(skew_rise=-9e-12, skew_fall=3e-12, vdd=1.8, edges=4):
    """fb and fbb as linear ramps (fb 100 ps and fbb 80 ps from 20 to 80%), fb rising every 10 ns from 2 ns."""
    time = np.arange(0.0, 2e-9 + edges * 10e-9, 1e-12)

    def wave(rises, falls, width, start):
        half = width / 0.6 / 2
        points, levels = [0.0], [start]
        for rise, fall in zip(rises, falls):
            points += [rise - half, rise + half, fall - half, fall + half]
            levels += [0.0, vdd, vdd, 0.0]
        return np.interp(time, points, levels)

    rises = 2e-9 + 10e-9 * np.arange(edges)
    fb = wave(rises, rises + 5e-9, 100e-12, 0.0)
    fbb = vdd - wave(rises + skew_rise, rises + 5e-9 + skew_fall, 80e-12, 0.0)
    return {"time": time, "v(fb)": fb, "v(fbb)": fbb}


def test_feedback_skew_gives_fbb_less_fb_at_either_edge():
    skew = loop_bench.feedback_skew(feedback_table(), 1.8, 1e-9, 40e-9)
    assert skew["skew_rise_s"] == pytest.approx(-9e-12, abs=0.05e-12)
    assert skew["skew_fall_s"] == pytest.approx(3e-12, abs=0.05e-12)
    assert skew["fb_rise_s"] == pytest.approx(100e-12, abs=0.1e-12)
    assert skew["fbb_fall_s"] == pytest.approx(80e-12, abs=0.1e-12)


def test_feedback_skew_refuses_an_fbb_that_stays_put():
    table = feedback_table()
    table["v(fbb)"] = np.where(table["time"] > 20e-9, 1.8, table["v(fbb)"])
    with pytest.raises(MeasureError):
        loop_bench.feedback_skew(table, 1.8, 1e-9, 40e-9)
    with pytest.raises(MeasureError):
        loop_bench.feedback_skew(feedback_table(), 1.8, 50e-9, 60e-9)


def test_tank_wave_gives_common_mode_and_peak_swing_a_side():
    table = probe_table()
    table["v(xtop.tankp)"] = table["v(xtop.tankp)"] - 5e-3
    table["v(xtop.tankn)"] = table["v(xtop.tankn)"] - 5e-3
    wave = loop_bench.tank_wave(table, (1e-9, 7e-9))
    assert wave["common_v"] == pytest.approx(1.795, abs=1e-6)
    assert wave["swing_v"] == pytest.approx(0.4, abs=1e-4)
    table["v(xtop.tankn)"] = table["v(xtop.tankp)"]
    with pytest.raises(MeasureError):
        loop_bench.tank_wave(table, (1e-9, 7e-9))


def test_band_survey_interpolates_the_tank_to_the_chosen_band(monkeypatch, tmp_path):
    swings = {16: 0.40, 0: 0.42, 31: 0.37}

    def sweep_run(corner, folder, segments, op, state=None, released_at=None):
        time, starts, now = np.arange(0.0, 21e-9, 2e-12), [], 0.0
        positive = np.full_like(time, 1.8)
        for segment in segments:
            starts.append(now)
            inside = (time >= now) & (time < now + segment.settle + segment.window)
            positive[inside] += swings[segment.codes.band] * np.sin(2 * np.pi * 3.2e9 * time[inside])
            now += segment.settle + segment.window
        table = {"time": time, "v(xtop.tankp)": positive, "v(xtop.tankn)": 3.6 - positive}
        return table, np.array([3.155e9, 2.98e9, 3.343e9]), starts

    monkeypatch.setattr(loop_bench, "operating_point", lambda corner, folder: {})
    monkeypatch.setattr(loop_bench, "sweep_run", sweep_run)
    surveyed = loop_bench.band_survey(None, tmp_path)
    assert surveyed["band"] == 20
    assert surveyed["tank"]["swing_v"] == pytest.approx(0.40 - 0.03 * 4 / 15, abs=2e-3)
    assert surveyed["tank"]["common_v"] == pytest.approx(1.8, abs=1e-3)


def test_threshold_files_hold_the_standin_at_lock_and_release_the_divider(tmp_path):
    corner = type("Corner", (), {"vdd": 1.8, "header": tmp_path / "header.spice",
                                 "netlist": tmp_path / "cells.spice"})()
    folder = loop_bench.threshold_files(corner, tmp_path / "threshold", 20, {"common_v": 1.79, "swing_v": 0.39},
                                        [2e-9, 12e-9], 30e-9)
    fit = dict(line.split()[1].split("=") for line in (folder / "fit.spice").read_text().splitlines())
    assert float(fit["f_preset"]) == loop_bench.TARGET_HZ and float(fit["band_preset"]) == 20
    assert all(float(fit[name]) == 0.0 for name in ("band_step", "fine_step", "prop_step", "track_step"))
    assert float(fit["tank_common"]) == pytest.approx(1.79) and float(fit["tank_swing"]) == pytest.approx(0.39)
    ports = (folder / "ports.spice").read_text()
    assert f"vdiv_rst_n div_rst_n_drive 0 pwl(0.000000e+00 0 {loop_bench.THRESHOLD_RELEASE:.6e} 0" in ports
    assert "vband2 band2_drive 0 1.8\n" in ports and "vfine31 fine31_drive 0 1.8\n" in ports
    assert "vfine32 fine32_drive 0 0\n" in ports
    assert "set max_step=" in (folder / "run.spice").read_text()


def test_reference_lag_is_measured_from_the_middle_of_the_source_edge():
    rises = np.array([2e-9, 12e-9, 22e-9])
    assert loop_bench.reference_lag(rises + 51.5e-12, rises) == pytest.approx(1.5e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        loop_bench.reference_lag(rises[:2], rises)


def test_divider_feedback_refuses_a_divider_off_its_ratio(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.8, "header": tmp_path / "header.spice",
                                 "netlist": tmp_path / "cells.spice"})()
    found = {"feedback": np.array([2.3e-9, 12.3e-9])}
    monkeypatch.setattr(loop_bench, "run_deck", lambda folder, deck, cancel=None: "")
    monkeypatch.setattr(loop_bench, "stop_reached", lambda folder, stop: None)
    monkeypatch.setattr(loop_bench, "logic_table", lambda folder, vdd: found)
    tank = {"common_v": 1.79, "swing_v": 0.39}
    assert loop_bench.divider_feedback(corner, tmp_path / "align", 20, tank) == 2.3e-9
    found["feedback"] = np.array([2.3e-9, 7.3e-9])
    with pytest.raises(MeasureError):
        loop_bench.divider_feedback(corner, tmp_path / "align", 20, tank)


# transistor run

def test_top_reference_puts_the_comparison_the_start_error_ahead():
    rises = loop_bench.top_reference(4.3e-9, 10.0003e-9, 10e-12)
    assert list(rises[:2]) == [1.5e-9, 4e-9]
    comparison = rises[loop_bench.TOP_COMPARISON]
    assert comparison == pytest.approx(14.3003e-9 - 10e-12 - 50e-12)
    assert np.diff(rises[2:]) == pytest.approx(np.full(rises.size - 3, 10e-9))
    assert rises.size == loop_bench.TOP_EDGES


def test_top_reference_steps_the_phase_at_the_given_comparison():
    plain = loop_bench.top_reference(4.3e-9, 10e-9, 0.0, period=10.0002e-9)
    stepped = loop_bench.top_reference(4.3e-9, 10e-9, 0.0, period=10.0002e-9, step=(10, 13e-12))
    first = loop_bench.TOP_COMPARISON + 10
    assert np.diff(plain[2:]) == pytest.approx(np.full(plain.size - 3, 10.0002e-9))
    assert stepped[:first] == pytest.approx(plain[:first], abs=1e-18)
    assert stepped[first:] == pytest.approx(plain[first:] - 13e-12, abs=1e-18)


def test_lock_period_puts_prop_at_its_tracking_mean():
    start = {"feedback_period": 32 / 3.2005e9, "probe_hz": 3.2e9}
    period = loop_bench.lock_period(start, {"prop_step_hz": 0.06e6})
    assert period == pytest.approx(32 / (3.2e9 + 0.03e6), rel=1e-12)
    assert loop_bench.lock_period(start, {"prop_step_hz": -0.06e6}) > 10e-9


def test_step_gear_overrides_the_integral_to_a_tenth_of_a_megahertz():
    gear = loop_bench.step_gear({"fine_step_hz": -0.375e6})
    assert gear & 0b11 == loop_bench.GEAR_TRACKING and gear & loop_bench.GAIN_OVERRIDE
    assert gear >> 8 & 0x1F == 0 and gear >> 16 == 273
    with pytest.raises(MeasureError):
        loop_bench.step_gear({"fine_step_hz": 0.09e6})


def test_transistor_script_boots_in_tracking_gear_and_overrides_at_the_step():
    fit = {"fine_step_hz": 0.375e6, "track_step_hz": 4.8e6}
    entries = loop_bench.transistor_script(Codes(16, 30, 1, 16), fit)
    boot = {address: data for boot, _, address, data in entries if boot}
    assert boot[loop_bench.GEAR] == loop_bench.GEAR_TRACKING
    writes = [(cycle, address, data) for boot, cycle, address, data in entries if not boot]
    step = loop_bench.TOP_COMPARISON + loop_bench.TOP_TRACKING - 2
    assert writes == [(0, loop_bench.CTRL, loop_bench.ENABLE | loop_bench.MANUAL),
                      (step, loop_bench.GEAR, loop_bench.step_gear(fit))]


def test_transistor_run_leads_its_source_by_the_reference_lag(monkeypatch):
    seen = {}

    def top_run(corner, folder, start, start_error, script, **options):
        seen.update(start=start, error=start_error)

    monkeypatch.setattr(loop_bench, "top_run", top_run)
    start = {"codes": Codes(18, 25, 1, 16), "probe_feedback": 4.3e-9, "probe_hz": 3.2e9, "first_feedback": 4.2e-9,
             "feedback_period": 10e-9}
    fit = {"fine_step_hz": 0.354e6, "track_step_hz": 4.19e6, "prop_step_hz": 0.068e6}
    loop_bench.transistor_run(None, None, start, 0.76e-12, fit, lag=1.48e-12)
    assert seen["error"] == pytest.approx(2.24e-12, abs=1e-18)
    assert seen["start"]["first_feedback"] == 4.3e-9


def test_prop_corrections_follow_the_sign_of_the_measured_step():
    assert list(loop_bench.prop_corrections([1, 2, 2], 0.06e6)) == pytest.approx([-0.03e6, 0.03e6, 0.03e6])
    assert list(loop_bench.prop_corrections([1, 2], -0.06e6)) == pytest.approx([0.03e6, -0.03e6])


def test_a_run_fit_of_the_other_sign_fails_the_run():
    sweep = {"fine_step_hz": 0.375e6, "prop_step_hz": 0.06e6, "track_step_hz": 4.8e6}
    loop_bench.checked_steps({"fine": 0.36e6, "prop": 0.05e6}, sweep)
    with pytest.raises(MeasureError):
        loop_bench.checked_steps({"fine": 0.36e6, "prop": -0.01e6}, sweep)


def test_compensate_aims_at_a_given_target():
    op = {"v(xtop.xosc.vbias)": 0.640, "v(xtop.tankp)": 1.8}
    state = {name: 1.0 for name in op}
    result, _ = loop_bench.compensate(state, probe_table(), op, targets={"v(xtop.xosc.vbias)": 0.6398})
    assert result["v(xtop.xosc.vbias)"] == pytest.approx(1.0 - 3.2e-3, abs=2e-5)


def test_drifting_targets_keep_only_nodes_moving_away_from_their_operating_point():
    table = probe_table(offset=0.0, ripple=0.0)
    time = table["time"]
    table["v(xtop.xosc.vbias)"] = 0.640 - 0.2e-3 * time / time[-1]
    table["v(xtop.xosc.gfp)"] = 0.552 - 1e-3 * time / time[-1]
    op = {"v(xtop.xosc.vbias)": 0.640, "v(xtop.xosc.gfp)": 0.550, "v(xtop.tankp)": 1.8, "v(xtop.tankn)": 1.8}
    targets = loop_bench.drifting_targets(table, op, (1e-9, 8e-9))
    assert set(targets) == {"v(xtop.xosc.vbias)"}
    assert 0.6398 < targets["v(xtop.xosc.vbias)"] < 0.63985


def test_top_reference_holds_cycles_before_the_comparison():
    rises = loop_bench.top_reference(4.3e-9, 10e-9, 60e-12, held=20, edges=60)
    comparison = rises[loop_bench.TOP_COMPARISON + 20]
    assert comparison == pytest.approx(4.3e-9 + 21 * 10e-9 - 60e-12 - 50e-12)
    assert rises[2] > 6.4e-9 and rises.size == 60


def test_compensate_sends_back_a_node_that_ignored_its_shift():
    op = {"v(xtop.xosc.vbias)": 0.640, "v(xtop.xosc.tail)": 0.29, "v(xtop.tankp)": 1.8}
    original = {name: 1.0 for name in op}
    state = dict(original, **{"v(xtop.xosc.vbias)": 0.997, "v(xtop.xosc.tail)": 0.99})
    previous = {"v(xtop.xosc.vbias)": -3e-3, "v(xtop.xosc.tail)": -10e-3}
    result, shifted = loop_bench.compensate(state, probe_table(offset=0.5e-3), op, previous=previous,
                                            original=original)
    assert result["v(xtop.xosc.vbias)"] == pytest.approx(0.997 - 0.5e-3, abs=2e-5)
    assert result["v(xtop.xosc.tail)"] == 1.0 and "v(xtop.xosc.tail)" not in shifted


# runs

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that sleeps for the seconds in $FAKE_NGSPICE_SECONDS, then prints a clean log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\n[ "$FAKE_NGSPICE_SECONDS" = 0 ] || exec sleep "$FAKE_NGSPICE_SECONDS"\n'
                      'echo "stop_time = 1"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("KLAVIK_CORE_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(loop_bench, "CANCEL_POLL_SECONDS", 0.05)
    return tmp_path


def test_run_deck_finishes_and_records_its_wall_time(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_SECONDS", "0")
    assert "stop_time = 1" in loop_bench.run_deck(fake_ngspice, "deck.sp", cancel=threading.Event())
    assert (fake_ngspice / "wall.txt").exists()


def test_a_cancelled_run_stops_at_once(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_SECONDS", "30")
    cancel = threading.Event()
    threading.Timer(0.2, cancel.set).start()
    started = time.time()
    with pytest.raises(loop_bench.Cancelled):
        loop_bench.run_deck(fake_ngspice, "deck.sp", cancel=cancel)
    assert time.time() - started < 5
    assert not (fake_ngspice / "wall.txt").exists()
    with pytest.raises(loop_bench.Cancelled):
        loop_bench.run_deck(fake_ngspice, "deck.sp", cancel=cancel)


def test_settled_state_takes_a_finished_first_probe(monkeypatch, tmp_path):
    probes, rounds = [], []
    table = {"time": np.linspace(0, 14e-9, 141), "v(fb)": np.zeros(141)}

    def probe_run(corner, folder, state, codes, op):
        probes.append(folder.name)
        return table

    def compensate(state, probe, op, targets, previous, original):
        rounds.append(probe is table)
        return dict(state, **{"v(xtop.n)": state["v(xtop.n)"] + 1e-3}), {"v(xtop.n)": 1e-3}

    monkeypatch.setattr(loop_bench, "probe_run", probe_run)
    monkeypatch.setattr(loop_bench, "compensate", compensate)
    corner = type("Corner", (), {"vdd": 1.8})()
    codes = Codes(16, 32, 1, 16)
    state, _, _ = loop_bench.settled_state(corner, tmp_path / "probe_start", {"v(xtop.n)": 0.5}, codes, {}, rounds=3,
                                           first_probe=("probe_verify1", table))
    assert probes == ["probe_start2", "probe_start3"]
    assert rounds == [True, True, True] and state["v(xtop.n)"] == pytest.approx(0.503)
    probes.clear()
    loop_bench.settled_state(corner, tmp_path / "probe_start", {"v(xtop.n)": 0.5}, codes, {}, rounds=2)
    assert probes == ["probe_start1", "probe_start2"]


def test_a_group_that_lowers_the_frequency_stops_the_code_sweep():
    fit = {"band_step_hz": 9e6, "fine_step_hz": 0.35e6, "prop_step_hz": 0.068e6, "track_step_hz": 4.2e6}
    loop_bench.rising_codes(fit)
    with pytest.raises(MeasureError, match="a prop step of -0.0680 MHz"):
        loop_bench.rising_codes(fit | {"prop_step_hz": -0.068e6})
