# ---------------------------------------------------------------------------
# test_refine.py
# Grid refinement and side-state merge on synthetic tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from yoke import grid

SLEWS = np.array([10e-12, 40e-12, 100e-12, 200e-12])
LOADS = np.array([1e-15, 3e-15, 9e-15, 20e-15])


def along_slews(slew, load):
    return 50e-12 + 400e-12 * (slew / 200e-12) ** 2 + 100e-12 * (load / 20e-15)


def along_loads(slew, load):
    return 50e-12 + 100e-12 * (slew / 200e-12) + 400e-12 * (load / 20e-15) ** 2


def planar(slew, load):
    return 80e-12 + 0.3 * slew + 2e3 * load


def small(slew, load):
    return 10e-12 + 0.05 * slew + 1e3 * load


def on_grid(function, slews, loads):
    return function(slews[:, None], loads[None, :])


def bilinear_centres(table):
    return 0.25 * (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:])


def one_miss(table, cell, factor):
    """Centre values equal to the bilinear estimate except at one cell."""
    centres = bilinear_centres(table)
    centres[cell] = centres[cell] * factor
    return centres


def splits(slews, loads, table, centres):
    return grid.choose_splits(slews, loads, [table], [centres])


# ---------------------------------------------------------------------------
# Split limits
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("factor", [1 / 1.0251, 1 / 0.9749])
def test_share_just_past_limit_splits(factor):
    table = on_grid(planar, SLEWS, LOADS)
    assert table.min() > 40e-12
    new_slews, new_loads = splits(SLEWS, LOADS, table, one_miss(table, (2, 2), factor))
    assert len(new_slews) + len(new_loads) == 1


@pytest.mark.parametrize("factor", [1 / 1.0249, 1 / 0.9751])
def test_share_just_under_limit_does_not_split(factor):
    table = on_grid(planar, SLEWS, LOADS)
    assert splits(SLEWS, LOADS, table, one_miss(table, (2, 2), factor)) == ([], [])


@pytest.mark.parametrize("offset, expected", [(1.01e-12, 1), (-1.01e-12, 1), (0.99e-12, 0), (-0.99e-12, 0)])
def test_floor_of_one_ps(offset, expected):
    table = on_grid(small, SLEWS, LOADS)
    centres = bilinear_centres(table)
    assert centres[1, 2] * grid.SPLIT_PCT / 100.0 < 0.8e-12
    centres[1, 2] -= offset
    new_slews, new_loads = splits(SLEWS, LOADS, table, centres)
    assert len(new_slews) + len(new_loads) == expected


# ---------------------------------------------------------------------------
# Axis choice
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("curve, axis, other, point", [
    (along_slews, 0, 1, 150e-12),
    (along_loads, 1, 0, 14.5e-15),
])
def test_curvature_picks_its_axis(curve, axis, other, point):
    table = on_grid(curve, SLEWS, LOADS)
    centres = on_grid(curve, grid.centers(SLEWS), grid.centers(LOADS))
    chosen = splits(SLEWS, LOADS, table, centres)
    assert chosen[other] == []
    assert chosen[axis] and set(chosen[axis]) <= set(grid.centers((SLEWS, LOADS)[axis]))
    assert pytest.approx(point) in chosen[axis]


# ---------------------------------------------------------------------------
# Cap of 20 points per axis
# ---------------------------------------------------------------------------


def test_full_slew_axis_gets_no_point():
    slews = np.geomspace(10e-12, 1.5e-9, grid.AXIS_CAP)
    table = on_grid(along_slews, slews, LOADS)
    new_slews, new_loads = splits(slews, LOADS, table, one_miss(table, (5, 1), 0.9))
    assert new_slews == []
    assert new_loads == [pytest.approx(6e-15)]


def test_both_axes_full_get_no_point():
    slews = np.geomspace(10e-12, 1.5e-9, grid.AXIS_CAP)
    loads = np.geomspace(0.5e-15, 50e-15, grid.AXIS_CAP)
    table = on_grid(along_slews, slews, loads)
    assert splits(slews, loads, table, one_miss(table, (5, 1), 0.9)) == ([], [])


@pytest.mark.parametrize("count, errors, chosen", [
    (18, {3: 0.30, 8: 0.10, 12: 0.20}, [3, 12]),
    (18, {3: 0.10, 8: 0.30, 12: 0.20}, [8, 12]),
    (18, {3: 0.20, 8: 0.10, 12: 0.30}, [3, 12]),
    (19, {3: 0.10, 8: 0.20, 12: 0.30}, [12]),
    (19, {3: 0.30, 8: 0.20, 12: 0.10}, [3]),
])
def test_largest_misses_fill_the_room(count, errors, chosen):
    slews = np.geomspace(10e-12, 1.5e-9, count)
    table = on_grid(along_slews, slews, LOADS)
    centres = bilinear_centres(table)
    for interval, error in errors.items():
        centres[interval, 1] *= 1.0 - error
    new_slews, new_loads = splits(slews, LOADS, table, centres)
    assert new_loads == []
    assert new_slews == [pytest.approx(0.5 * (slews[k] + slews[k + 1])) for k in chosen]


def test_centre_values_of_wrong_shape_are_refused():
    table = on_grid(planar, SLEWS, LOADS)
    with pytest.raises(ValueError, match="shape"):
        splits(SLEWS, LOADS, table, np.zeros((3, 2)))


# ---------------------------------------------------------------------------
# Slowest state and centre errors
# ---------------------------------------------------------------------------


def test_slowest_takes_each_points_greatest():
    first = np.array([[3.0, 1.0], [5.0, 2.0]])
    second = np.array([[2.0, 4.0], [5.0, 1.0]])
    expected = np.array([[3.0, 4.0], [5.0, 2.0]])
    assert np.array_equal(grid.slowest([first, second]), expected)
    assert np.array_equal(grid.slowest([second, first]), expected)


def test_slowest_refuses_mismatched_shapes_and_no_tables():
    with pytest.raises(ValueError, match="shape"):
        grid.slowest([np.zeros((2, 3)), np.zeros((3, 2))])
    with pytest.raises(ValueError):
        grid.slowest([])


def test_bilinear_table_has_no_centre_error():
    def surface(slew, load):
        return 30e-12 + 0.4 * slew + 5e3 * load + 2e13 * slew * load

    table = on_grid(surface, SLEWS, LOADS)
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4
    centres = on_grid(surface, grid.centers(SLEWS), grid.centers(LOADS))
    assert np.max(np.abs(grid.center_errors(table, centres))) < 1e-24
