import threading
import types

import numpy as np
import pytest

from benches import blocks_bench, cores


@pytest.fixture
def stubs(tmp_path, monkeypatch):
    """Every bench of blocks replaced by a stub that records its rank; the tank, the divider's range and the standby
    run wait until the model has run."""
    monkeypatch.setenv("KLAVIK_CORE_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setenv("KLAVIK_CORES", "4")
    monkeypatch.delenv("KLAVIK_JOBS", raising=False)
    cores.set_rank("blocks")
    ranks, modelled = {}, threading.Event()

    def stub(name, value, after_model=False):
        def run(*arguments, **keywords):
            ranks[name] = cores.current_rank()
            if after_model:
                assert modelled.wait(5)
            return value
        return run

    tuning = {"figures": {"osc_fmax_ghz": 3.4, "fine_step_mhz": 0.3}, "tuning": [], "table": [], "cost": {},
              "stress_device": "xm1", "band_swings": {0: 0.5}}
    # the frequency 40 kHz high for the first 20 ns after the opening at 320 ns, then at its final value
    times = 5e-9 + 10e-9 * np.arange(52)
    frequencies = 3.2e9 + np.where((times > 320e-9) & (times < 340e-9), 40e3, 0.0)
    start = {"figures": {"start_drift_mhz": 1.0}, "codes": {"band": 16}, "time_s": times.tolist(),
             "frequency_hz": frequencies.tolist(), "bypass_open_s": 320e-9, "swing_v": 0.5, "tail_ma": 5.0,
             "cost": {"time_points": 1, "cpu_seconds": 1.0, "wall_seconds": 1.0}}
    tank = {"figures": dict.fromkeys(("startup_margin", "startup_margin_max", "tank_q", "varactor_q",
                                      "varactor_step_q"), 2.5),
            "sets": {}, "least_set": {}, "largest_set": {}, "cpu_seconds": 1.0}
    monkeypatch.setattr(blocks_bench.osc_bench, "tuning", stub("tuning", tuning))
    monkeypatch.setattr(blocks_bench.osc_bench, "start_transient", stub("start", start))
    monkeypatch.setattr(blocks_bench.noise_bench, "measure_noise", stub("noise", {"frequency_hz": 3.2e9}))
    monkeypatch.setattr(blocks_bench.divider_bench, "measure_divider", stub("model_divider", {"jitter_s": 1e-13}))
    monkeypatch.setattr(blocks_bench.sampler_bench, "phase_error",
                        stub("sampler", {"threshold_ps": 2.0, "ref_skew_ps": 5.0}))
    monkeypatch.setattr(blocks_bench.sampler_noise, "timing_noise", stub("sampler_noise", {"noise_s": 3e-13}))
    monkeypatch.setattr(blocks_bench.tank_bench, "tank_figures", stub("tank", tank, after_model=True))
    monkeypatch.setattr(blocks_bench.divider_bench, "max_input_ghz", stub("divider", 8.0, after_model=True))
    monkeypatch.setattr(blocks_bench.standby_bench, "standby_current",
                        stub("standby", {"figures": {"standby_ua": 60.0}}, after_model=True))

    seen = {}

    def figures(measurements, folder, log):
        seen.update(measurements)
        modelled.set()
        return {"jitter_ps": 0.7}

    monkeypatch.setattr(blocks_bench.model.blocks, "figures", figures)
    corner = types.SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    return corner, ranks, seen


def test_the_model_runs_while_the_figure_runs_wait(stubs):
    corner, ranks, seen = stubs
    result = blocks_bench.run(corner)
    assert seen["sampler"] == {"offset_s": 2e-12, "noise_s": 3e-13}
    assert seen["noise"] == {"frequency_hz": 3.2e9} and seen["divider"] == {"jitter_s": 1e-13}
    assert seen["oscillator"]["tuning"] == [] and seen["oscillator"]["swing_v"] == 0.5
    assert seen["oscillator"]["start"]["bypass_open_s"] == 320e-9
    figures = result["figures"]
    assert figures["start_hold_ns"] == pytest.approx(20.0) and figures["start_open_drift_mhz"] == pytest.approx(0.04)
    assert figures["div_margin_pct"] == pytest.approx(100 * (8.0 / 3.4 - 1))
    assert figures["nominal_sampler_offset_ps"] == 2.0 and figures["jitter_ps"] == 0.7
    assert figures["standby_ua"] == 60.0


def test_the_model_chains_wait_at_the_loop_rank(stubs):
    corner, ranks, _ = stubs
    blocks_bench.run(corner)
    chain = ("start", "noise", "model_divider", "sampler", "sampler_noise")
    assert {name: ranks[name] for name in chain} == dict.fromkeys(chain, cores.CHAIN)
    assert {name: ranks[name] for name in ("tuning", "tank", "divider")} == dict.fromkeys(
        ("tuning", "tank", "divider"), cores.RANKS["blocks"])
    assert ranks["standby"] == cores.LOWEST


def test_the_start_record_carries_the_bypass_opening():
    corner = types.SimpleNamespace(name="tt", vdd=1.8)
    start = {"codes": {"band": 16, "fine": 32, "prop": 1, "track": 16}, "time_s": [0.0, 1e-6],
             "frequency_hz": [3.2e9, 3.2e9], "swing_v": 0.5, "tail_ma": 5.0}
    with pytest.raises(KeyError):
        blocks_bench.oscillator_measurements(corner, {"tuning": []}, start)
    found = blocks_bench.oscillator_measurements(corner, {"tuning": []}, dict(start, bypass_open_s=3.2e-7))
    assert found["start"]["bypass_open_s"] == 3.2e-7 and found["start"]["band"] == 16
