# ---------------------------------------------------------------------------
# test_measure.py
# Crossings, ladder times and waveform files
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from yoke.measure import LADDER, MeasureError, crossing, ladder_levels, ladder_times

# Dips from 0.6 V to 0.1 V, then rises to 1.0 V
DIP_TIME    = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
DIP_VOLTAGE = np.array([0.6, 0.1, 0.1, 0.5, 1.0])


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------


def test_crossing_follows_the_edge_direction():
    assert crossing(DIP_TIME, DIP_VOLTAGE, 0.3, rising=True) == pytest.approx(2.5, abs=1e-12)
    assert crossing(DIP_TIME, DIP_VOLTAGE, 0.3, rising=False, stop=2.0) == pytest.approx(0.6, abs=1e-12)


def test_crossing_left_again_before_the_end_raises():
    with pytest.raises(MeasureError, match="stays past it"):
        crossing(DIP_TIME, DIP_VOLTAGE, 0.3, rising=False)


# A rising output that first bumps up past 5% of 1.8 V (0.09 V), falls
# back to the rail, and only then switches
BUMP_TIME    = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
BUMP_VOLTAGE = np.array([0.0, 0.12, 0.0, 0.0, 0.9, 1.8, 1.8, 1.8])


def test_glitch_before_the_edge_gives_the_edges_crossing():
    level = 0.05 * 1.8
    assert crossing(BUMP_TIME, BUMP_VOLTAGE, level, rising=True) == pytest.approx(3.1, abs=1e-12)
    times = ladder_times(BUMP_TIME, BUMP_VOLTAGE, 1.8, True, reference=3.0, start=0.0, stop=7.0)
    assert times[np.nonzero(LADDER == 0.05)[0][0]] == pytest.approx(0.1, abs=1e-12)
    assert times[0] == pytest.approx(0.02, abs=1e-12)
    assert np.all(np.diff(times) > 0.0)


def test_glitch_just_short_of_a_level_changes_nothing():
    level = 0.05 * 1.8
    for peak in (level - 1e-4, level + 1e-4):
        voltage = BUMP_VOLTAGE.copy()
        voltage[1] = peak
        assert crossing(BUMP_TIME, voltage, level, rising=True) == pytest.approx(3.1, abs=1e-12)


def test_falling_edge_after_a_glitch():
    time = BUMP_TIME
    voltage = 1.8 - BUMP_VOLTAGE
    assert crossing(time, voltage, 1.8 - 0.09, rising=False) == pytest.approx(3.1, abs=1e-12)


def test_crossing_is_linear_between_uneven_points():
    time = np.array([0.0, 1e-12, 4e-12, 4.5e-12])
    voltage = np.array([0.0, 0.2, 1.4, 1.8])
    assert crossing(time, voltage, 0.9, rising=True) == pytest.approx(2.75e-12, rel=1e-12, abs=0.0)
    assert crossing(time, voltage, 1.6, rising=True) == pytest.approx(4.25e-12, rel=1e-12, abs=0.0)
    falling = 1.8 - voltage
    assert crossing(time, falling, 0.9, rising=False) == pytest.approx(2.75e-12, rel=1e-12, abs=0.0)


def test_missing_crossing_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(DIP_TIME, DIP_VOLTAGE, 1.1, rising=True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(DIP_TIME, DIP_VOLTAGE, 0.05, rising=False)


def test_crossing_window_edges():
    assert crossing(DIP_TIME, DIP_VOLTAGE, 0.3, True, start=2.0, stop=3.0) == pytest.approx(2.5, abs=1e-12)
    with pytest.raises(MeasureError):
        crossing(DIP_TIME, DIP_VOLTAGE, 0.3, True, start=2.0, stop=2.999)
    with pytest.raises(MeasureError):
        crossing(DIP_TIME, DIP_VOLTAGE, 0.3, True, start=2.001, stop=4.0)


def test_negative_delay_is_kept():
    time = np.linspace(0.0, 100e-12, 101)
    voltage = np.clip((time - 10e-12) * 1.8 / 50e-12, 0.0, 1.8)
    times = ladder_times(time, voltage, 1.8, True, reference=40e-12, start=0.0, stop=100e-12)
    assert times[np.nonzero(LADDER == 0.5)[0][0]] == pytest.approx(-5e-12, abs=1e-18)
    assert times[0] < 0.0 < times[-1]


def test_ladder_times_of_a_falling_ramp():
    time = np.linspace(0.0, 100e-12, 101)
    voltage = np.clip(1.8 - time * 1.8 / 100e-12, 0.0, 1.8)
    times = ladder_times(time, voltage, 1.8, False, reference=0.0, start=0.0, stop=100e-12)
    assert times == pytest.approx(LADDER * 100e-12, abs=1e-18)


def test_ladder_levels_start_from_the_rail():
    assert ladder_levels(2.0, True)[0] == pytest.approx(0.02, abs=1e-15)
    assert ladder_levels(2.0, False)[0] == pytest.approx(1.98, abs=1e-15)


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------


def test_ladder_has_23_ascending_thresholds():
    assert LADDER.size == 23
    assert np.all(np.diff(LADDER) > 0.0)
    for share in (0.2, 0.5, 0.8):
        assert np.count_nonzero(LADDER == share) == 1
    assert LADDER[0] == 0.01 and LADDER[-1] == 0.99

