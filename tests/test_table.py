# ---------------------------------------------------------------------------
# test_table.py
# Bilinear and monotone cubic lookups on rectilinear grids
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from yoke.table import along, bilinear, bilinear_many, ladder_grid, ladder_times, monotone, monotone_grid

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
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 1.25, 12.0) == pytest.approx(1.75, rel=1e-12, abs=0.0)


def test_last_interval_of_both_axes():
    # u = 0.75, v = 0.2 on corners 5, 11, 13, 17
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 3.5, 26.0) == pytest.approx(11.9, rel=1e-12, abs=0.0)


def test_last_interval_of_one_axis_at_a_time():
    # x last interval (u = 0.5), y first (v = 0.5): corners 3, 5, 6, 13
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 3.0, 15.0) == pytest.approx(6.75, rel=1e-12, abs=0.0)
    # x first (u = 0.5), y last (v = 0.5): corners 2, 4, 5, 11
    assert bilinear(X_AXIS, Y_AXIS, VALUES, 1.5, 35.0) == pytest.approx(5.5, rel=1e-12, abs=0.0)


def test_two_by_two_with_distinct_corners():
    # Corners 2, 7, 5, 19 on x [0, 4], y [1, 3] at x = 1, y = 2.5
    low = 0.25 * 2.0 + 0.75 * 7.0
    high = 0.25 * 5.0 + 0.75 * 19.0
    expected = 0.75 * low + 0.25 * high
    value = bilinear([0.0, 4.0], [1.0, 3.0], [[2.0, 7.0], [5.0, 19.0]], 1.0, 2.5)
    assert value == pytest.approx(expected, rel=1e-12, abs=0.0)
    assert value == pytest.approx(8.1875, rel=1e-12, abs=0.0)


def test_many_matches_single_lookups():
    stacked = np.stack([np.array(VALUES), 2.0 * np.array(VALUES) + 1.0], axis=2)
    result = bilinear_many(X_AXIS, Y_AXIS, stacked, 3.5, 26.0)
    assert result.shape == (2,)
    assert result == pytest.approx([11.9, 24.8], rel=1e-12, abs=0.0)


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


# ---------------------------------------------------------------------------
# Monotone cubic
# ---------------------------------------------------------------------------

SLEWS = np.array([10.0, 23.0, 38.0, 95.0, 160.0])
LOADS = np.array([0.02, 0.1, 0.5, 1.3, 7.0, 40.0])


def linear_in_coordinates(slew, load):
    # Linear in slew and in log load, with a cross term, so every corner differs
    return 3.0 + 0.25 * slew - 1.5 * np.log(load) + 0.01 * slew * np.log(load)


def unequal_table():
    rng = np.random.default_rng(15)
    return rng.uniform(-1.0, 1.0, (SLEWS.size, LOADS.size)) + np.linspace(0.0, 2.0, LOADS.size)


def scipy_reference(values, slew, load):
    along_slew = PchipInterpolator(SLEWS, values, axis=0)(slew)
    return float(PchipInterpolator(np.log(LOADS), along_slew)(np.log(load)))


@pytest.mark.parametrize("slew, load", [
    (17.5, 0.04),
    (150.0, 33.0),
    (150.0, 0.3),
    (30.0, 33.0),
])
def test_cubic_reproduces_a_table_linear_in_each_coordinate(slew, load):
    table = linear_in_coordinates(SLEWS[:, None], LOADS[None, :])
    corners = (table[0, 0], table[0, -1], table[-1, 0], table[-1, -1])
    assert len(set(corners)) == 4
    value = monotone(SLEWS, LOADS, table, slew, load, names=("slew", "load"), log_y=True)
    assert value == pytest.approx(linear_in_coordinates(slew, load), rel=1e-12, abs=0.0)


@pytest.mark.parametrize("slew, load", [
    (17.5, 0.04),
    (150.0, 33.0),
    (150.0, 0.3),
    (30.0, 33.0),
    (95.0, 1.3),
])
def test_cubic_matches_scipy_on_unequal_data(slew, load):
    table = unequal_table()
    value = monotone(SLEWS, LOADS, table, slew, load, log_y=True)
    assert value == pytest.approx(scipy_reference(table, slew, load), rel=1e-12, abs=1e-15)

    # scipy's own tensor product takes its last axis first, so slew goes last
    grid = RegularGridInterpolator((np.log(LOADS), SLEWS), table.T, method="pchip")
    assert value == pytest.approx(float(grid([np.log(load), slew])[0]), rel=1e-12, abs=1e-15)


def test_cubic_on_a_two_point_axis_is_linear():
    assert along([1.0, 3.0], [2.0, 8.0], [2.5])[0] == pytest.approx(6.5, rel=1e-15, abs=0.0)


def test_cubic_is_exact_on_every_grid_point():
    table = unequal_table()
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert monotone(SLEWS, LOADS, table, slew, load, log_y=True) == table[i, j]


def test_monotone_times_stay_monotone_between_grid_points():
    # Rising in both axes with very unequal steps, where a plain cubic spline overshoots
    slews = np.array([10.0, 11.0, 60.0, 62.0, 300.0])
    loads = np.array([0.02, 0.03, 0.5, 0.51, 20.0])
    rows = np.array([0.0, 0.1, 5.0, 5.01, 9.0])
    columns = np.array([0.0, 0.3, 0.31, 4.0, 4.2])
    table = rows[:, None] + columns[None, :] + 0.1 * rows[:, None] * columns[None, :]
    dense_slews = np.linspace(slews[0], slews[-1], 400)
    dense_loads = np.geomspace(loads[0], loads[-1], 400)
    values = monotone_grid(slews, loads, table, dense_slews, dense_loads, log_y=True)
    assert np.all(np.diff(values, axis=0) >= 0.0)
    assert np.all(np.diff(values, axis=1) >= 0.0)


def test_ladder_of_increments_keeps_its_order():
    # The last two times nearly meet at one slew and part at the next
    slews = np.array([10.0, 20.0, 40.0])
    loads = np.array([1.0, 2.0, 4.0])
    times = np.zeros((3, 3, 3))
    times[:, :, 0] = [[1.0, 1.1, 1.2], [5.0, 5.1, 5.2], [5.5, 5.6, 5.7]]
    times[:, :, 1] = times[:, :, 0] + 0.5
    times[:, :, 2] = times[:, :, 1] + np.array([[0.01, 0.01, 0.01], [0.01, 0.01, 0.01], [3.0, 3.0, 3.0]])
    values = ladder_grid(slews, loads, times, np.linspace(10.0, 40.0, 61), np.geomspace(1.0, 4.0, 13))
    assert np.all(np.diff(values, axis=2) > 0.0)
    np.testing.assert_allclose(ladder_times(slews, loads, times, 20.0, 2.0), times[1, 1], rtol=1e-15, atol=0.0)


@pytest.mark.parametrize("slew, load, axis", [
    (10.0 * (1.0 - 1e-12), 1.0, "slew"),
    (160.0 * (1.0 + 1e-12), 1.0, "slew"),
    (50.0, 0.02 * (1.0 - 1e-12), "load"),
    (50.0, 40.0 * (1.0 + 1e-12), "load"),
    (float("nan"), 1.0, "slew"),
    (50.0, float("inf"), "load"),
])
def test_cubic_refuses_a_value_just_outside_each_axis(slew, load, axis):
    with pytest.raises(ValueError, match=f"^{axis} = .*(outside the {axis} axis|not a finite)"):
        monotone(SLEWS, LOADS, unequal_table(), slew, load, names=("slew", "load"), log_y=True)


@pytest.mark.parametrize("loads, values, fault", [
    (LOADS, np.ones((SLEWS.size, LOADS.size - 1)), "shape"),
    (-LOADS[::-1], np.ones((SLEWS.size, LOADS.size)), "must be positive"),
    (LOADS[::-1], np.ones((SLEWS.size, LOADS.size)), "strictly increasing"),
])
def test_cubic_refuses_a_garbled_grid(loads, values, fault):
    with pytest.raises(ValueError, match=fault):
        monotone(SLEWS, loads, values, 50.0, 1.0, log_y=True)


def test_ladder_times_refuse_a_flat_table():
    with pytest.raises(ValueError, match="not \\(slews, loads, ladder\\)"):
        ladder_times(SLEWS, LOADS, unequal_table(), 50.0, 1.0)
