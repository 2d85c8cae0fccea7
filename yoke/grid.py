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

# New points per axis and round, largest misses first, so that the points
# under the cap go where the misses are worst
PER_ROUND = 2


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


@dataclass(frozen=True)
class Rule:
    """Split limit of one table, and the largest load at which it is judged."""

    pct: float = SPLIT_PCT
    ps: float = SPLIT_PS
    load_limit: float | tuple[float, float] | None = None


def _bounds(limit) -> tuple[float, float]:
    """A load limit as (floor, ceiling); a single number is a ceiling."""
    if limit is None:
        return 0.0, np.inf
    if isinstance(limit, tuple):
        return float(limit[0]), float(limit[1])
    return 0.0, float(limit)


def _inside(loads: np.ndarray, limit) -> np.ndarray:
    floor, ceiling = _bounds(limit)
    return (loads >= floor * (1.0 - 1e-9)) & (loads <= ceiling * (1.0 + 1e-9))


def _judged(loads: np.ndarray, limit) -> np.ndarray:
    """Load intervals that lie wholly within a limit."""
    inside = _inside(loads, limit)
    return inside[:-1] & inside[1:]


def choose_splits(slews: np.ndarray, loads: np.ndarray, tables: list[np.ndarray],
                  simulated: list[np.ndarray], pct: float = SPLIT_PCT, ps: float = SPLIT_PS,
                  cap: int = AXIS_CAP, per_round: int | None = None, rules: list[Rule] | None = None,
                  load_limit: float | tuple[float, float] | None = None, extra_cap: int = 0) -> tuple[list[float], list[float]]:
    """New slew and load points for every cell whose centre misses.

    Each missing cell is split along the axis whose estimated midpoint error
    is larger. When an axis would pass the cap, or per_round limits the new
    points of an axis, the intervals with the largest misses are split first.
    With a load_limit, a ceiling or a (floor, ceiling) pair, loads outside it
    are counted against extra_cap and the rest against cap.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    rules = rules or [Rule(pct, ps)] * len(tables)
    base = _judged(loads, load_limit)

    def load_room(interval: int) -> int:
        if load_limit is None:
            return cap - loads.size
        inside = int(np.count_nonzero(_inside(loads, load_limit)))
        return cap - inside if base[interval] else extra_cap - (loads.size - inside)

    slew_votes: dict[int, float] = {}
    load_votes: dict[int, float] = {}
    for table, centre, rule in zip(tables, simulated, rules):
        ratio = np.abs(center_errors(table, centre)) / allowed_error(centre, rule.pct, rule.ps)
        ratio[:, ~_judged(loads, rule.load_limit)] = 0.0
        for i, j in zip(*np.nonzero(ratio > 1.0)):
            slew_error, load_error = axis_errors(slews, loads, table, int(i), int(j))
            split_slew = slew_error > load_error if slew_error != load_error else slews.size <= loads.size
            slews_full = slews.size >= cap
            loads_full = load_room(int(j)) <= 0
            if split_slew and slews_full and not loads_full:
                split_slew = False
            elif not split_slew and loads_full and not slews_full:
                split_slew = True
            votes, key = (slew_votes, int(i)) if split_slew else (load_votes, int(j))
            votes[key] = max(votes.get(key, 0.0), float(ratio[i, j]))

    def ranked(votes: dict[int, float], keys: list[int], room: int) -> list[int]:
        space = max(room, 0) if per_round is None else min(max(room, 0), per_round)
        return sorted(keys, key=lambda key: (-votes[key], key))[:space]

    chosen_slews = ranked(slew_votes, list(slew_votes), cap - slews.size)
    chosen_loads = []
    for in_base in (True, False):
        keys = [key for key in load_votes if bool(base[key]) == in_base]
        if keys:
            chosen_loads += ranked(load_votes, keys, load_room(keys[0]))
    return ([0.5 * (slews[k] + slews[k + 1]) for k in sorted(chosen_slews)],
            [0.5 * (loads[k] + loads[k + 1]) for k in sorted(chosen_loads)])


# ---------------------------------------------------------------------------
# Refinement loop
# ---------------------------------------------------------------------------


@dataclass
class Worst:
    ratio: float
    table: str
    cell: tuple[int, int]
    error: float
    value: float


@dataclass
class Refinement:
    slews: np.ndarray
    loads: np.ndarray
    tables: dict[str, np.ndarray]
    middle: dict[str, np.ndarray]
    rounds: int

    def worst(self, names=None, pct: float = BOUND_PCT, ps: float = BOUND_PS,
              load_limit: float | tuple[float, float] | None = None) -> Worst:
        """Greatest centre error among the named tables, as a share of the bound.

        With a load_limit, only the cells at or below it are judged.
        """
        names = list(self.tables) if names is None else list(names)
        if not names:
            raise ValueError("no table to judge")
        judged = _judged(self.loads, load_limit)
        found = Worst(-1.0, "", (0, 0), 0.0, 0.0)
        for name in names:
            table, middle = self.tables[name], self.middle[name]
            ratio = np.abs(center_errors(table, middle)) / allowed_error(middle, pct, ps)
            ratio[:, ~judged] = -1.0
            i, j = (int(index) for index in np.unravel_index(int(np.argmax(ratio)), ratio.shape))
            ratio = float(ratio[i, j])
            if ratio > found.ratio:
                error = float(center_errors(self.tables[name], self.middle[name])[i, j])
                found = Worst(ratio, name, (i, j), error, float(self.middle[name][i, j]))
        return found


def refine(slews: np.ndarray, loads: np.ndarray,
           simulate: Callable[[np.ndarray, np.ndarray], dict[str, np.ndarray]],
           pct: float = SPLIT_PCT, ps: float = SPLIT_PS, cap: int = AXIS_CAP,
           per_round: int | None = PER_ROUND, rules: Callable[[str], Rule] | None = None,
           load_limit: float | tuple[float, float] | None = None, extra_cap: int = 0) -> Refinement:
    """Split the grid until every cell centre meets the split limit or the cap.

    simulate(slews, loads) returns every judged table at every pair of its
    axes. The result keeps the centre values, so that the worst centre can
    be judged against the full bound.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    rounds = 0
    while True:
        tables = simulate(slews, loads)
        middle = simulate(centers(slews), centers(loads))
        names = list(tables)
        new_slews, new_loads = choose_splits(
            slews, loads, [tables[name] for name in names], [middle[name] for name in names], pct, ps,
            cap, per_round, None if rules is None else [rules(name) for name in names], load_limit,
            extra_cap)
        if not new_slews and not new_loads:
            return Refinement(slews, loads, tables, middle, rounds)
        slews = merge_axis(slews, new_slews)
        loads = merge_axis(loads, new_loads)
        rounds += 1
