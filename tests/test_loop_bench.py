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


# transistor run

def test_top_reference_puts_the_comparison_the_start_error_ahead():
    rises = loop_bench.top_reference(4.3e-9, 10.0003e-9, 10e-12)
    assert list(rises[:2]) == [1.5e-9, 4e-9]
    comparison = rises[loop_bench.TOP_COMPARISON]
    assert comparison == pytest.approx(14.3003e-9 - 10e-12 - 50e-12)
    assert np.diff(rises[2:]) == pytest.approx(np.full(rises.size - 3, 10e-9))
    assert rises.size == loop_bench.TOP_EDGES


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
