# ---------------------------------------------------------------------------
# test_table.py
# Bilinear lookup on rectilinear grids
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from yoke.table import bilinear, bilinear_many

X_AXIS = [1.0, 2.0, 4.0]
Y_AXIS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 11.0],
          [6.0, 13.0, 17.0]]


def test_exact_on_every_grid_point():
    for i, x in enumerate(X_AXIS):
        for j, y in enumerate(Y_AXIS):
            assert bilinear(X_AXIS, Y_AXIS, VALUES, x, y) == VALUES[i][j]


def test_off_grid_in_both_axes_first_interval():
    # u = 0.25, v = 0.2 on corners 1, 2, 3, 5
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 1.25, 12.0) == pytest.approx(1.75, rel=1e-12)


def test_last_interval_of_both_axes():
    # u = 0.75, v = 0.2 on corners 5, 11, 13, 17
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 3.5, 26.0) == pytest.approx(11.9, rel=1e-12)


def test_last_interval_of_one_axis_at_a_time():
    # x last interval (u = 0.5), y first (v = 0.5): corners 3, 5, 6, 13
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 3.0, 15.0) == pytest.approx(6.75, rel=1e-12)
    # x first (u = 0.5), y last (v = 0.5): corners 2, 4, 5, 11
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 1.5, 35.0) == pytest.approx(5.5, rel=1e-12)


def test_two_by_two_with_distinct_corners():
    # Corners 2, 7, 5, 19 on x [0, 4], y [1, 3] at x = 1, y = 2.5
    low = 0.25 * 2.0 + 0.75 * 7.0
    high = 0.25 * 5.0 + 0.75 * 19.0
    expected = 0.75 * low + 0.25 * high
    value = bilinear([0.0, 4.0], [1.0, 3.0], [[2.0, 7.0], [5.0, 19.0]], 1.0, 2.5)
    assert value == pytest.approx(expected, rel=1e-12)
    assert value == pytest.approx(8.1875, rel=1e-12)


def test_many_matches_single_lookups():
    stacked = np.stack([np.array(VALUES), 2.0 * np.array(VALUES) + 1.0], axis=2)
    result = bilinear_many(X_AXIS, Y_AXIS, stacked, 3.5, 26.0)
    assert result.shape == (2,)
    assert result == pytest.approx([11.9, 24.8], rel=1e-12)


@pytest.mark.parametrize("x, y, axis", [
    (1.0 - 1e-9, 20.0, "x"),
    (4.0 + 1e-9, 20.0, "x"),
    (2.0, 10.0 - 1e-9, "y"),
    (2.0, 50.0 + 1e-9, "y"),
    (float("nan"), 20.0, "x"),
])
def test_outside_grid_refused(x, y, axis):
    with pytest.raises(ValueError, match=f"^{axis} ="):
        bilinear(X_AXIS, Y_AXIS, VALUES, x, y)


def test_outside_grid_names_the_axis():
    with pytest.raises(ValueError, match="load = 60.0"):
        bilinear(X_AXIS, Y_AXIS, VALUES, 2.0, 60.0, names=("slew", "load"))


@pytest.mark.parametrize("x_axis, y_axis, values, fault", [
    ([1.0], Y_AXIS, [VALUES[0]], "at least 2"),
    ([1.0, 1.0, 4.0], Y_AXIS, VALUES, "strictly increasing"),
    ([4.0, 2.0, 1.0], Y_AXIS, VALUES, "strictly increasing"),
    (X_AXIS, [10.0, float("nan"), 50.0], VALUES, "not finite"),
    (X_AXIS, Y_AXIS, [row[:2] for row in VALUES], "shape"),
    (X_AXIS, Y_AXIS, [[1.0, 2.0, 4.0], [3.0, float("inf"), 11.0], [6.0, 13.0, 17.0]], "not finite"),
])
def test_garbled_grid_refused(x_axis, y_axis, values, fault):
    with pytest.raises(ValueError, match=fault):
        bilinear(x_axis, y_axis, values, 2.0, 20.0)


def test_many_refuses_a_flat_table():
    with pytest.raises(ValueError, match="shape"):
        bilinear_many(X_AXIS, Y_AXIS, VALUES, 2.0, 20.0)
