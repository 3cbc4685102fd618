from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, compare, noise
from model import controller as twin
from model.blocks import ModelError
from model.loop import Loop, Trace, Watch
from model.parameters import CornerParameters

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FITTED = {"corner": "tt", "band": 16, "fine": 40, "track": 12, "frequency_hz": 3.2e9, "band_step_hz": 13e6,
          "fine_step_hz": 0.4e6, "prop_step_hz": 0.06e6, "track_step_hz": 5e6, "sampler_offset_s": 0.0}


# settling

def test_settled_at_finds_the_last_excursion():
    errors = np.zeros(5000)
    locks = np.ones(5000, int)
    errors[:100] = 50e-12
    errors[700] = 9e-12
    locks[:300] = 0
    assert blocks.settled_at(errors, locks).cycles == 701
    errors[700] = 0.0
    assert blocks.settled_at(errors, locks).cycles == 300


def test_settled_at_refuses_a_loop_that_wanders_at_the_end():
    errors = np.zeros(5000)
    errors[-10] = 20e-12
    result = blocks.settled_at(errors, np.ones(5000, int))
    assert not result.locked and result.cycles == 5000
    locks = np.ones(5000, int)
    locks[-1] = 0
    assert not blocks.settled_at(np.zeros(5000), locks).locked
    with pytest.raises(ModelError):
        blocks.settled_at(np.zeros(100), np.ones(100, int))


# comparison with a settling run

def test_agreement_of_the_model_with_itself_is_exact():
    errors = compare.model_response(FITTED, 60e-12, 80)
    found = compare.agreement(FITTED, 60e-12, [0.0, 0.0] + errors, 2)
    assert found["model_err_pct"] == 0.0
    assert found["first_crossing_model"] == found["first_crossing_measured"] > 5


def test_agreement_error_is_a_share_of_the_measured_time():
    errors = compare.model_response(FITTED, 60e-12, 80)
    crossing = compare.first_crossing(errors)
    late = [60e-12] * (crossing // 2) + errors
    found = compare.agreement(FITTED, 60e-12, late, 0)
    expected = 100 * (crossing // 2) / (crossing + crossing // 2)
    assert found["model_err_pct"] == pytest.approx(expected)
    slower = dict(FITTED, fine_step_hz=0.2e6)
    assert compare.first_crossing(compare.model_response(slower, 60e-12, 200)) > crossing


def test_agreement_refuses_garbled_runs():
    with pytest.raises(compare.CompareError):
        compare.agreement(FITTED, 60e-12, [60e-12] * 40, 0)
    with pytest.raises(compare.CompareError):
        compare.agreement(FITTED, 60e-12, [-60e-12, 10e-12], 0)
    with pytest.raises(compare.CompareError):
        compare.agreement(FITTED, 60e-12, [60e-12, np.nan, -1e-12], 0)
    with pytest.raises(compare.CompareError):
        compare.agreement(FITTED, 60e-12, [60e-12, -1e-12], 5)


# the closed loop

@pytest.fixture(scope="module")
def locked():
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    settling, loop, _ = blocks.cold_start(parameters, noise=False, limit=8000)
    assert settling.locked
    return loop


def test_watch_counts_no_slip_in_lock_and_every_slip_of_a_pulled_oscillator(locked):
    loop = locked.copy()
    watch = Watch()
    loop.run(2000, watch=watch)
    assert (watch.slips, watch.drops) == (0, 0)

    loop = locked.copy()
    loop.write(twin.GEAR, 2 | 1 << 2)
    frequency = loop.plant.frequency_of
    loop.plant.frequency_of = lambda *codes: frequency(*codes) + 16e6
    watch = Watch()
    begun, start = loop.cycle, loop.plant.temperature_c
    loop.run(1000, watch=watch, ramp_c_per_cycle=1e-3)
    # 16 MHz at 3.2 GHz moves the edge 50 ps a cycle, a whole reference period in 200 cycles
    assert watch.slips == pytest.approx(5, abs=1)
    assert watch.drops == 1
    assert watch.first_slip_c == pytest.approx(start + 1e-3 * (watch.first_slip - begun))
    assert watch.first_drop_c == pytest.approx(start + 1e-3 * (watch.first_drop - begun))


def test_ramp_step_moves_the_plant_temperature(locked):
    loop = locked.copy()
    start = loop.plant.temperature_c
    loop.run(1000, ramp_c_per_cycle=1e-3)
    assert loop.plant.temperature_c == pytest.approx(start + 1.0)


# figures

def test_spur_level_of_a_known_phase_modulation():
    time = np.arange(2 ** 14) / 100e6
    amplitude = 1e-12
    frequency, level = blocks.spur_dbc(amplitude * np.sin(2 * np.pi * 25e6 * time))
    assert frequency == pytest.approx(25e6, rel=1e-3)
    assert level == pytest.approx(20 * np.log10(np.pi * 3.2e9 * amplitude), abs=0.1)


def test_figures_refuse_missing_measurements(tmp_path):
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    measurements = {"oscillator": parameters.oscillator, "noise": parameters.noise, "divider": parameters.divider}
    with pytest.raises(Exception, match="sampler"):
        blocks.figures(measurements, tmp_path)
    broken = dict(measurements, sampler={"offset_s": 0.0})
    with pytest.raises(Exception, match="noise_s"):
        blocks.figures(broken, tmp_path)


def test_settled_phase_ignores_a_late_flag_that_the_flag_timing_counts():
    errors = np.zeros(5000)
    errors[:300] = 40e-12
    locks = np.ones(5000, int)
    locks[:900] = 0
    assert blocks.settled_at(errors, None).cycles == 300
    assert blocks.settled_at(errors, locks).cycles == 900


# the tail filter's bypass switch

def switched(opening_s):
    from test_model_plant import switched_parameters, switched_record
    return switched_parameters(CornerParameters.load(CASES / "corner_tt.json"), switched_record(opening_s))


def test_cold_start_opens_the_switch_after_the_band_search():
    settling, loop, trace = blocks.cold_start(switched(300e-9), noise=False, limit=8000)
    assert settling.locked
    assert loop.plant.opened == trace.state.index(twin.PRESET_SEARCH) - trace.state.index(twin.BIAS)
    assert loop.plant.opened > 2500


def test_wake_opens_the_switch_where_the_bench_did():
    _, locked, _ = blocks.cold_start(switched(320e-9), noise=False, limit=8000)
    loop = locked.copy()
    loop.write(twin.CTRL, blocks.ENABLE | blocks.STANDBY)
    loop.run(1000, until=lambda run: run.outputs.state == twin.STANDBY)
    loop.run(blocks.STANDBY_CYCLES)
    loop.write(twin.CTRL, blocks.ENABLE)
    trace = Trace()
    loop.run(300, trace=trace)
    assert loop.plant.opened == loop.plant.start.opening == 32
    assert trace.state.index(twin.WAKE) - trace.state.index(twin.WAKE_BIAS) == 32


# phase noise by source

def known_noise(bias_spectrum=None):
    """Seven tank sources of 1e-22 A^2/Hz on a 50 s/C sine sensitivity, a white tail and a flicker bias on a
    constant 20 s/C at the tail node."""
    phases = np.arange(32) / 32
    kicks = (np.arange(8) / 8).tolist()
    tank = {"white_a2_per_hz": [1e-22] * 16, "flicker_a2": [0.0] * 16}
    sources = {name: dict(tank) for name in noise.TANK_SOURCES}
    own = {"isf_phase": kicks, "isf_seconds_per_coulomb": [20.0] * 8}
    sources[noise.TAIL_SOURCE] = dict(own, white_a2_per_hz=[1e-22] * 16, flicker_a2=[0.0] * 16)
    sources[noise.BIAS_SOURCE] = dict(own, white_a2_per_hz=[0.0] * 16, flicker_a2=[1e-16] * 16)
    if bias_spectrum is not None:
        frequency, densities = bias_spectrum
        sources[noise.BIAS_SOURCE].update(spectrum_hz=frequency.tolist(), spectrum_a2_per_hz=[densities.tolist()] * 16)
    return {"isf": {"phase": phases.tolist(), "seconds_per_coulomb": (50 * np.sin(2 * np.pi * phases)).tolist()},
            "bias_phase": (np.arange(16) / 16).tolist(), "sources": sources}


def test_bias_margin_of_known_sources():
    # tank 7 x 50^2 x 1e-22 / 4 s^2/s against a bias flicker of 20^2 x 1e-16 / (2 f) at 1 MHz
    expected = 10 * np.log10(7 * 50 ** 2 * 1e-22 / 4 / (20 ** 2 * 1e-16 / 2e6))
    frequency = np.logspace(3, 8, 21)
    filtered = 1e-16 / frequency / (1 + (frequency / 10e3) ** 2)
    for spectrum, extra in ((None, 0.0), ((frequency, 1e-16 / frequency), 0.0),
                            ((frequency, filtered), 10 * np.log10(1 + 100 ** 2))):
        found, record = {}, {}
        blocks.phase_noise_figure(SimpleNamespace(noise=known_noise(spectrum)), found, record, lambda line: None)
        assert found["bias_margin_db"] == pytest.approx(expected + extra, abs=0.01)
        assert set(record["free_running"]["sources"]) == set(known_noise()["sources"])


def test_bias_margin_needs_the_tank_and_the_bias():
    measurements = known_noise()
    del measurements["sources"][noise.BIAS_SOURCE]
    with pytest.raises(ModelError, match="bias"):
        blocks.phase_noise_figure(SimpleNamespace(noise=measurements), {}, {}, lambda line: None)


def test_tracking_run_counts_the_drops(locked):
    loop = locked.copy()
    frequency = loop.plant.frequency_of
    loop.plant.frequency_of = lambda *codes: frequency(*codes) + 16e6
    with pytest.raises(ModelError, match=r"dropped in the tracking run of 500 cycles \(1 drops, the first at cycle"):
        blocks.tracking_run(loop, 500)


def test_drift_at_the_codes_of_the_lock(locked):
    from model import cases
    parameters = CornerParameters.load(CASES / "corner_tt.json")
    found, record, lines = {}, {}, []
    blocks.drift_figure(parameters, locked, found, record, lines.append)
    drift = record["drift"]
    own = parameters.tuning().frequency(*drift["codes"], 27.0)
    span = own * (cases.drift_ratio(-40.0, 27.0) - cases.drift_ratio(105.0, 27.0))
    assert np.ptp(drift["frequency_hz"]) == pytest.approx(span, rel=1e-3)
    assert drift["frequency_hz"][0] > drift["frequency_hz"][-1]
    assert "span 45." in lines[-1] and len(lines) == 4
