import numpy as np
import pytest

from model import tuning

COIL = 1.5e-9


def tank(band, fine, prop, track):
    """A tank of known capacitances: 1/f^2 linear in the codes."""
    capacitance = 1.30e-12 + 30e-15 * (31 - band) / 31 * 31 * 0.1 + 1.6e-15 * (64 - fine) + 0.3e-15 * (2 - prop) \
        + 18e-15 * (32 - track)
    return 1 / (2 * np.pi * np.sqrt(COIL * capacitance))


def sweeps_and_details(sweep_error_hz=0.0, drift_hz=0.0):
    """Band sweeps at both fine ends, read off by sweep_error_hz against their direction, and a detail run on
    band 16 whose readings drift linearly by drift_hz over the run."""
    points = [[band, 0, 0, 16, tank(band, 0, 0, 16) - sweep_error_hz] for band in range(32)]
    points += [[band, 64, 2, 16, tank(band, 64, 2, 16) + sweep_error_hz] for band in range(31, -1, -1)]
    details = [(16, fine, 1, 16) for fine in (0, 1, 16, 32, 33, 48, 63, 64)]
    details += [(16, 32, prop, 16) for prop in (0, 2, 0, 2)]
    details += [(16, 64, 1, track) for track in (0, 1, 8, 16, 17, 24, 31, 32)]
    for index, codes in enumerate(details):
        points.append([*codes, tank(*codes) + drift_hz * index / (len(details) - 1)])
    return points


def steps(table):
    return {"fine": table.frequency(16, 33, 1, 16) - table.frequency(16, 32, 1, 16),
            "prop": (table.frequency(16, 32, 2, 16) - table.frequency(16, 32, 0, 16)) / 2,
            "track": table.frequency(16, 32, 1, 17) - table.frequency(16, 32, 1, 16),
            "band": table.frequency(17, 32, 1, 16) - table.frequency(16, 32, 1, 16)}


def true_steps():
    return {"fine": tank(16, 33, 1, 16) - tank(16, 32, 1, 16),
            "prop": (tank(16, 32, 2, 16) - tank(16, 32, 0, 16)) / 2,
            "track": tank(16, 32, 1, 17) - tank(16, 32, 1, 16),
            "band": tank(17, 32, 1, 16) - tank(16, 32, 1, 16)}


def test_clean_points_give_every_step():
    found, expected = steps(tuning.CodeTable(sweeps_and_details())), true_steps()
    for name in expected:
        assert found[name] == pytest.approx(expected[name], rel=0.02)


def test_sweep_offsets_and_drift_stay_out_of_the_group_steps():
    table = tuning.CodeTable(sweeps_and_details(sweep_error_hz=5e6, drift_hz=0.3e6))
    found, expected = steps(table), true_steps()
    for name in ("fine", "prop", "track"):
        assert found[name] == pytest.approx(expected[name], rel=0.05)
    assert found["band"] == pytest.approx(expected["band"], rel=0.05)


def test_a_prop_step_of_the_wrong_sign_is_kept():
    points = sweeps_and_details()
    for row in points:
        if row[0] == 16 and row[1] == 32 and row[3] == 16 and row[2] in (0, 2):
            row[4] = tank(16, 32, 2 - row[2], 16)
    assert steps(tuning.CodeTable(points))["prop"] < 0


def test_points_that_cannot_separate_the_groups_fail():
    with pytest.raises(tuning.TuningError):
        tuning.CodeTable([[16, 32, 1, 16, 3.2e9]] * 10)
