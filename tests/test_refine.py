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


# ---------------------------------------------------------------------------
# Refinement loop
# ---------------------------------------------------------------------------


def simulator(function, log):
    def simulate(slews, loads):
        log.append((len(slews), len(loads)))
        return {"delay": on_grid(function, np.asarray(slews), np.asarray(loads))}
    return simulate


def test_planar_surface_needs_no_round():
    log = []
    result = grid.refine(SLEWS, LOADS, simulator(planar, log))
    assert result.rounds == 0
    assert np.array_equal(result.slews, SLEWS) and np.array_equal(result.loads, LOADS)
    assert log == [(4, 4), (3, 3)]
    assert result.worst().ratio < 1e-9


def test_curved_surface_is_split_until_every_centre_meets_the_limit():
    result = grid.refine(SLEWS, LOADS, simulator(along_slews, []))
    assert result.rounds >= 1
    assert set(SLEWS) <= set(result.slews) and np.array_equal(result.loads, LOADS)
    assert result.worst(pct=grid.SPLIT_PCT, ps=grid.SPLIT_PS).ratio <= 1.0
    centres = on_grid(along_slews, grid.centers(result.slews), grid.centers(result.loads))
    assert np.array_equal(result.middle["delay"], centres)


def test_kink_that_no_split_meets_stops_at_the_cap():
    def kinked(slew, load):
        return 50e-12 + 1e3 * load + np.where(slew > 123e-12, 200e-12, 0.0) * (slew / 200e-12)

    result = grid.refine(SLEWS, LOADS, simulator(kinked, []))
    assert result.slews.size == grid.AXIS_CAP
    worst = result.worst()
    assert worst.ratio > 1.0 and worst.table == "delay"
    i, _ = worst.cell
    assert result.slews[i] <= 123e-12 < result.slews[i + 1]


def test_worst_picks_the_larger_of_two_tables_in_either_order():
    first = {"delay": np.ones((2, 2)), "slew": np.ones((2, 2))}
    middle = {"delay": np.array([[0.9]]), "slew": np.array([[0.8]])}
    for names in (["delay", "slew"], ["slew", "delay"]):
        result = grid.Refinement(SLEWS[:2], LOADS[:2], first, middle, 0)
        assert result.worst(names).table == "slew"
    with pytest.raises(ValueError):
        grid.Refinement(SLEWS[:2], LOADS[:2], first, middle, 0).worst([])


# ---------------------------------------------------------------------------
# Rules per table and loads above a limit
# ---------------------------------------------------------------------------

WIDE_LOADS = np.array([1e-15, 3e-15, 9e-15, 20e-15, 40e-15, 80e-15])


def test_table_is_not_judged_above_its_load_limit():
    table = on_grid(planar, SLEWS, WIDE_LOADS)
    centres = bilinear_centres(table)
    centres[1, 4] *= 0.9
    loose = grid.Rule(load_limit=20e-15)
    assert grid.choose_splits(SLEWS, WIDE_LOADS, [table], [centres], rules=[loose]) == ([], [])
    assert grid.choose_splits(SLEWS, WIDE_LOADS, [table], [centres], rules=[grid.Rule()]) != ([], [])


@pytest.mark.parametrize("factor, splits", [(1 / 1.0376, 1), (1 / 1.0374, 0)])
def test_rule_of_three_quarters_of_the_bound(factor, splits):
    table = on_grid(planar, SLEWS, LOADS)
    chosen = grid.choose_splits(SLEWS, LOADS, [table], [one_miss(table, (2, 2), factor)],
                                rules=[grid.Rule(3.75, 1.5e-12)])
    assert len(chosen[0]) + len(chosen[1]) == splits


def test_loads_above_the_limit_have_their_own_cap():
    loads = np.concatenate([np.geomspace(1e-15, 20e-15, grid.AXIS_CAP), [40e-15, 80e-15]])
    table = on_grid(along_loads, SLEWS, loads)
    centres = bilinear_centres(table)
    centres[1, loads.size - 2] *= 0.9
    centres[1, 3] *= 0.9
    new_slews, new_loads = grid.choose_splits(SLEWS, loads, [table], [centres], load_limit=20e-15,
                                              extra_cap=3, per_round=2)
    assert new_loads == [pytest.approx(60e-15)]
    assert new_slews == [pytest.approx(0.5 * (SLEWS[1] + SLEWS[2]))]
    full = grid.choose_splits(SLEWS, loads, [table], [centres], load_limit=20e-15, extra_cap=2)
    assert full[1] == []


def test_worst_ignores_cells_above_the_load_limit():
    table = on_grid(planar, SLEWS, WIDE_LOADS)
    centres = bilinear_centres(table)
    centres[0, 4] *= 0.8
    centres[0, 1] *= 0.99
    result = grid.Refinement(SLEWS, WIDE_LOADS, {"delay": table}, {"delay": centres}, 0)
    assert result.worst().cell == (0, 4)
    assert result.worst(load_limit=20e-15).cell == (0, 1)
