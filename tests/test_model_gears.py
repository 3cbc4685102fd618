import math

import pytest

from model import gears
from model.parameters import REFERENCE_HZ

CARRIER_HZ = 3.2e9


class LinearPlant:
    def frequency_of(self, band, fine, prop, track):
        return 3.2e9 + 13e6 * band + 0.4e6 * fine + 1.5e6 * prop + 5e6 * track


def loop_gain(kp_hz, sigma_s):
    """Phase moved by one proportional step over the detector's jitter, per cycle."""
    return math.sqrt(2 / math.pi) * kp_hz / (sigma_s * REFERENCE_HZ * CARRIER_HZ)


# gains

def test_steps_are_read_off_the_plant():
    for fine in (0, 32, 64):
        assert gears.steps_hz(LinearPlant(), 16, fine, 16) == pytest.approx((0.4e6, 1.5e6), rel=1e-9)


def test_gains_of_each_gear():
    found = gears.gains_hz(1e6, 2e6)
    # tracking: half of one proportional unit plus 72/1024 of a fine unit, and 3/1024 of a fine unit
    assert found["tracking"] == pytest.approx((1e6 + 70312.5, 2929.6875), rel=1e-12)
    assert found["acquisition"] == pytest.approx((3e6, 93750.0), rel=1e-12)
    assert found["wake"] == pytest.approx((16e6, 562500.0), rel=1e-12)


# linear estimate

def test_proportional_loop_has_a_first_order_bandwidth():
    # with Ki near zero, H = a / (z^2 - z + a) and |H| falls to 1/sqrt(2) at theta = a (1 + 1.5 a)
    kp_hz, sigma_s = 1e3, 2e-12
    gain = loop_gain(kp_hz, sigma_s)
    bandwidth, zeta, peaking = gears.linear_estimate(kp_hz, 1e-6, sigma_s, CARRIER_HZ)
    assert gain == pytest.approx(1.2467e-3, rel=1e-4)
    assert bandwidth == pytest.approx(gain * REFERENCE_HZ / (2 * math.pi), rel=0.01)
    assert zeta == pytest.approx(gain / (2 * math.sqrt(gain / kp_hz * 1e-6)), rel=1e-9)
    # no peaking, so the largest gain is a first-order roll-off read at the lowest frequency swept, 1 kHz
    assert peaking == pytest.approx(-10 * math.log10(1 + (1e3 / bandwidth) ** 2), abs=1e-3)


def test_bandwidth_scales_with_the_detector_gain():
    narrow = gears.linear_estimate(1e3, 1e-6, 4e-12, CARRIER_HZ)[0]
    wide = gears.linear_estimate(1e3, 1e-6, 2e-12, CARRIER_HZ)[0]
    assert wide / narrow == pytest.approx(2.0, rel=0.01)


def test_step_beyond_the_detector_jitter_has_no_linear_bandwidth():
    sigma_s = math.sqrt(2 / math.pi) * 1e3 / (2 * REFERENCE_HZ * CARRIER_HZ)
    bandwidth, zeta, peaking = gears.linear_estimate(1e3, 1e-6, sigma_s, CARRIER_HZ)
    assert loop_gain(1e3, sigma_s) == pytest.approx(2.0)
    assert math.isnan(bandwidth) and math.isnan(peaking) and zeta > 0


def test_matching_jitter_inverts_the_estimate():
    # a = 2 pi 20 kHz / 100 MHz, so sigma = sqrt(2/pi) Kp / (a f_ref f_carrier) = 1.984 ps
    sigma_s = gears.matching_jitter(1e3, 1e-6, 20e3, CARRIER_HZ)
    assert sigma_s == pytest.approx(1.984e-12, rel=0.01)
    assert gears.linear_estimate(1e3, 1e-6, sigma_s, CARRIER_HZ)[0] == pytest.approx(20e3, rel=0.005)


def test_table_leaves_the_wake_gear_outside_the_linear_range():
    # wake: sqrt(2/pi) * 16 * 0.4 MHz / (10 ps * 100 MHz * 3.2 GHz) = 1.6
    rows = gears.table(LinearPlant(), 16, 32, 16, 10e-12, CARRIER_HZ)
    assert [row.name for row in rows] == list(gears.GEARS)
    tracking, acquisition, wake = rows
    assert (wake.kp_hz, wake.ki_hz) == pytest.approx((6.4e6, 225e3))
    assert math.isnan(wake.bandwidth_hz) and math.isnan(wake.peaking_db)
    assert tracking.bandwidth_hz > 0 and acquisition.bandwidth_hz > tracking.bandwidth_hz


@pytest.mark.parametrize("kp_hz, ki_hz, sigma_s", [(1e3, 1e-6, 0.0), (1e3, 1e-6, -2e-12), (0.0, 1e-6, 2e-12),
                                                   (1e3, -1e-6, 2e-12)])
def test_garbled_estimate_is_refused(kp_hz, ki_hz, sigma_s):
    with pytest.raises(ValueError):
        gears.linear_estimate(kp_hz, ki_hz, sigma_s, CARRIER_HZ)


@pytest.mark.parametrize("bandwidth_hz", [0.0, -20e3, 1e9])
def test_bandwidth_out_of_reach_is_refused(bandwidth_hz):
    with pytest.raises(ValueError):
        gears.matching_jitter(1e3, 1e-6, bandwidth_hz, CARRIER_HZ)
