# ---------------------------------------------------------------------------
# test_forced.py
# Forced time points over the slow start of an edge
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from yoke.char import EARLY_POINTS, MIN_SPACING, Estimate, forced_times, onsets
from yoke.measure import LADDER

FAR = np.array([1.0])


def estimate(begin, end, spacing):
    return Estimate(window=1e-9, transition=100e-12, begin=begin, end=end, spacing=spacing)


def test_points_run_from_begin_to_end_at_the_spacing():
    times = forced_times(20e-12, estimate(100e-12, 400e-12, 10e-12), 1.0, FAR)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 10e-12), abs=1e-18)
    assert times[0] == pytest.approx(130e-12, abs=1e-18) and times[-1] == pytest.approx(420e-12, abs=1e-18)


def test_points_are_capped_by_count():
    times = forced_times(0.0, estimate(0.0, 10e-9, 1e-12), 1.0, FAR)
    assert times.size == EARLY_POINTS
    assert times[-1] == pytest.approx(10e-9, abs=1e-18)


def test_spacing_has_a_floor_and_a_quarter_step_has_four_times_the_points():
    times = forced_times(0.0, estimate(0.0, 1e-12, 1e-18), 1.0, FAR)
    assert np.min(np.diff(times)) == pytest.approx(MIN_SPACING, abs=1e-21)
    finer = forced_times(0.0, estimate(0.0, 300e-12, 10e-12), 4.0, FAR)
    assert finer.size == 4 * forced_times(0.0, estimate(0.0, 300e-12, 10e-12), 1.0, FAR).size


@pytest.mark.parametrize("offset, kept", [(0.24, False), (0.26, True), (-0.24, False), (-0.26, True)])
def test_no_point_within_a_quarter_spacing_of_a_corner(offset, kept):
    spacing = 10e-12
    corner = 3 * spacing + offset * spacing
    times = forced_times(0.0, estimate(0.0, 100e-12, spacing), 1.0, np.array([corner, 1.0]))
    assert bool(np.min(np.abs(times - 3 * spacing)) < 1e-18) is kept
    assert np.all(np.abs(times - corner) > 0.25 * spacing)


def test_no_point_at_or_past_the_stop_time():
    times = forced_times(0.0, estimate(0.0, 1e-9, 10e-12), 1.0, np.array([55e-12]))
    assert times.max() < 55e-12 - 0.25 * 10e-12


def test_onsets_take_the_earliest_start_and_shortest_rise_in_either_order():
    slow = -30e-12 + LADDER * 400e-12
    fast = -10e-12 + LADDER * 100e-12
    for first, second in ((slow, fast), (fast, slow)):
        start, onset, last = onsets(first, second, 50e-12, 50e-12)
        assert start == pytest.approx(min(slow[0], fast[0]) + 50e-12, abs=1e-18)
        assert onset == pytest.approx(0.04 * 100e-12, abs=1e-18)
        assert last == pytest.approx(max(slow[0] + 50e-12 + 2 * 0.04 * 400e-12,
                                         fast[0] + 50e-12 + 2 * 0.04 * 100e-12), abs=1e-18)


def test_ramp_points_are_evenly_spread_along_the_ramp():
    from yoke.char import RAMP_POINTS, ramp_times

    times = ramp_times(20e-12, 1e-9, 1.0, FAR)
    assert times.size == RAMP_POINTS - 1
    assert times[0] == pytest.approx(20e-12 + 1e-9 / RAMP_POINTS, abs=1e-18)
    assert times[-1] < 20e-12 + 1e-9
