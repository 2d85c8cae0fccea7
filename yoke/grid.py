# ---------------------------------------------------------------------------
# grid.py
# Slew and load axes, refinement and side-state merge
# ---------------------------------------------------------------------------

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

# Refinement targets half the specification's 5% or 2 ps bound
SPLIT_PCT = 2.5
SPLIT_PS = 1e-12
BOUND_PCT = 5.0
BOUND_PS = 2e-12
AXIS_CAP = 20


def base_axis(low: float, high: float, count: int) -> np.ndarray:
    if not 0.0 < low < high or count < 2:
        raise ValueError(f"axis from {low} to {high} with {count} points is not valid")
    return np.geomspace(low, high, count)


def centers(axis: np.ndarray) -> np.ndarray:
    axis = np.asarray(axis, dtype=float)
    return 0.5 * (axis[:-1] + axis[1:])


def merge_axis(axis: np.ndarray, points) -> np.ndarray:
    return np.unique(np.concatenate([np.asarray(axis, dtype=float), np.asarray(list(points), dtype=float)]))


def slowest(tables: list[np.ndarray]) -> np.ndarray:
    """Pointwise greatest of the side states' tables."""
    if not tables:
        raise ValueError("no side-state tables to merge")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise ValueError(f"side-state tables differ in shape: {sorted(shapes)}")
    return np.max(np.stack([np.asarray(table, dtype=float) for table in tables]), axis=0)


def allowed_error(value, pct: float, ps: float):
    """The larger of a share of the value and an absolute floor."""
    return np.maximum(np.abs(value) * pct / 100.0, ps)


def center_errors(table: np.ndarray, simulated: np.ndarray) -> np.ndarray:
    """Bilinear estimate at each cell's arithmetic centre less the simulated value."""
    table = np.asarray(table, dtype=float)
    estimate = 0.25 * (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:])
    simulated = np.asarray(simulated, dtype=float)
    if simulated.shape != estimate.shape:
        raise ValueError(f"centre values have shape {simulated.shape}, expected {estimate.shape}")
    return estimate - simulated


def misses(table: np.ndarray, simulated: np.ndarray, pct: float, ps: float) -> np.ndarray:
    return np.abs(center_errors(table, simulated)) > allowed_error(simulated, pct, ps)


def worst_ratio(table: np.ndarray, simulated: np.ndarray, pct: float, ps: float) -> tuple[float, tuple[int, int]]:
    """Greatest error as a share of the allowed error, and the cell it lies in."""
    ratio = np.abs(center_errors(table, simulated)) / allowed_error(simulated, pct, ps)
    index = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    return float(ratio[index]), (int(index[0]), int(index[1]))


# ---------------------------------------------------------------------------
# Axis choice
# ---------------------------------------------------------------------------


def _curvature_error(axis: np.ndarray, values: np.ndarray, interval: int) -> float:
    """Midpoint error of linear interpolation on one interval, from curvature.

    The second difference is taken on each side of the interval where a
    neighbour exists, and the error is |f''| h^2 / 8 with the larger one.
    """
    steps = np.diff(axis)
    slopes = np.diff(values) / steps
    curvature = 0.0
    if interval > 0:
        curvature = max(curvature, abs(slopes[interval] - slopes[interval - 1])
                        / (0.5 * (steps[interval] + steps[interval - 1])))
    if interval + 1 < slopes.size:
        curvature = max(curvature, abs(slopes[interval + 1] - slopes[interval])
                        / (0.5 * (steps[interval] + steps[interval + 1])))
    return curvature * steps[interval] ** 2 / 8.0


def axis_errors(slews: np.ndarray, loads: np.ndarray, table: np.ndarray, i: int, j: int) -> tuple[float, float]:
    """Estimated midpoint error along the slew axis and the load axis of cell (i, j)."""
    table = np.asarray(table, dtype=float)
    slew_error = max(_curvature_error(slews, table[:, j], i), _curvature_error(slews, table[:, j + 1], i))
    load_error = max(_curvature_error(loads, table[i, :], j), _curvature_error(loads, table[i + 1, :], j))
    return slew_error, load_error


def choose_splits(slews: np.ndarray, loads: np.ndarray, tables: list[np.ndarray],
                  simulated: list[np.ndarray], pct: float = SPLIT_PCT, ps: float = SPLIT_PS,
                  cap: int = AXIS_CAP) -> tuple[list[float], list[float]]:
    """New slew and load points for every cell whose centre misses.

    Each missing cell is split along the axis whose estimated midpoint error
    is larger. When an axis would pass the cap, the intervals with the
    largest misses are split first.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    slew_votes: dict[int, float] = {}
    load_votes: dict[int, float] = {}
    for table, centre in zip(tables, simulated):
        ratio = np.abs(center_errors(table, centre)) / allowed_error(centre, pct, ps)
        for i, j in zip(*np.nonzero(ratio > 1.0)):
            slew_error, load_error = axis_errors(slews, loads, table, int(i), int(j))
            split_slew = slew_error > load_error if slew_error != load_error else slews.size <= loads.size
            if split_slew and slews.size >= cap and loads.size < cap:
                split_slew = False
            elif not split_slew and loads.size >= cap and slews.size < cap:
                split_slew = True
            votes, key = (slew_votes, int(i)) if split_slew else (load_votes, int(j))
            votes[key] = max(votes.get(key, 0.0), float(ratio[i, j]))

    def pick(axis: np.ndarray, votes: dict[int, float]) -> list[float]:
        room = max(cap - axis.size, 0)
        ranked = sorted(votes, key=lambda key: (-votes[key], key))[:room]
        return [0.5 * (axis[k] + axis[k + 1]) for k in sorted(ranked)]

    return pick(slews, slew_votes), pick(loads, load_votes)


# ---------------------------------------------------------------------------
# Refinement loop
# ---------------------------------------------------------------------------


@dataclass
class Refinement:
    slews: np.ndarray
    loads: np.ndarray
    tables: dict[str, np.ndarray]
    rounds: int
    worst: float
    table: str
    cell: tuple[int, int]
    error: float
    value: float


def refine(slews: np.ndarray, loads: np.ndarray,
           simulate: Callable[[np.ndarray, np.ndarray], dict[str, np.ndarray]],
           pct: float = SPLIT_PCT, ps: float = SPLIT_PS, cap: int = AXIS_CAP,
           bound_pct: float = BOUND_PCT, bound_ps: float = BOUND_PS) -> Refinement:
    """Split the grid until every cell centre meets the split limit or the cap.

    simulate(slews, loads) returns the written tables at every pair of its
    axes. The worst centre is then judged against the full bound.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    rounds = 0
    while True:
        tables = simulate(slews, loads)
        middle = simulate(centers(slews), centers(loads))
        names = list(tables)
        new_slews, new_loads = choose_splits(slews, loads, [tables[name] for name in names],
                                             [middle[name] for name in names], pct, ps, cap)
        if not new_slews and not new_loads:
            break
        slews = merge_axis(slews, new_slews)
        loads = merge_axis(loads, new_loads)
        rounds += 1

    worst = Refinement(slews, loads, tables, rounds, -1.0, "", (0, 0), 0.0, 0.0)
    for name in names:
        ratio, (i, j) = worst_ratio(tables[name], middle[name], bound_pct, bound_ps)
        if ratio > worst.worst:
            worst.worst, worst.table, worst.cell = ratio, name, (i, j)
            worst.error = float(center_errors(tables[name], middle[name])[i, j])
            worst.value = float(middle[name][i, j])
    return worst
