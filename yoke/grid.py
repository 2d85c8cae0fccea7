# ---------------------------------------------------------------------------
# grid.py
# Slew and load axes, refinement and side-state merge
# ---------------------------------------------------------------------------

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

from .table import LADDER_LOOKUP, ladder_grid

BILINEAR = "bilinear"
LOOKUPS = (BILINEAR, LADDER_LOOKUP)

# Refinement targets half the specification's 5% or 2 ps bound
SPLIT_PCT = 2.5
SPLIT_PS = 1e-12
BOUND_PCT = 5.0
BOUND_PS = 2e-12
AXIS_CAP = 20

# New points per axis and round, largest misses first, so that the points
# under the cap go where the misses are worst
PER_ROUND = 2

# A new cell is not simulated at its centre once its line has met the rule
# this many times along every axis that its split moved
SETTLED = 2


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


def center_errors(table: np.ndarray, simulated: np.ndarray, lookup: str = BILINEAR,
                  slews: np.ndarray | None = None, loads: np.ndarray | None = None) -> np.ndarray:
    """Estimate at each cell's arithmetic centre less the simulated value.

    The bilinear estimate is the mean of the four corners. The threshold
    model's lookup needs the axes and a (slews, loads, ladder) table, and
    gives one error for every ladder time.
    """
    table = np.asarray(table, dtype=float)
    if lookup == BILINEAR:
        estimate = 0.25 * (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:])
    elif lookup == LADDER_LOOKUP:
        if slews is None or loads is None:
            raise ValueError(f"the {lookup} lookup needs the slew and load axes")
        if table.ndim != 3:
            raise ValueError(f"the {lookup} lookup needs a (slews, loads, ladder) table, got shape {table.shape}")
        estimate = ladder_grid(slews, loads, table, centers(slews), centers(loads))
    else:
        raise ValueError(f"lookup {lookup!r} is not one of {', '.join(LOOKUPS)}")
    simulated = np.asarray(simulated, dtype=float)
    if simulated.shape != estimate.shape:
        raise ValueError(f"centre values have shape {simulated.shape}, expected {estimate.shape}")
    return estimate - simulated


def center_ratios(table: np.ndarray, simulated: np.ndarray, pct: float, ps: float, lookup: str = BILINEAR,
                  slews: np.ndarray | None = None,
                  loads: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray | None]:
    """Centre error as a share of the allowed error per cell, and the ladder index of each cell's worst.

    A table of ladder times gives the worst of its times in each cell; a
    flat table gives no index.
    """
    errors = center_errors(table, simulated, lookup, slews, loads)
    ratio = np.abs(errors) / allowed_error(simulated, pct, ps)
    if ratio.ndim == 2:
        return ratio, None
    level = np.argmax(ratio, axis=2)
    return np.take_along_axis(ratio, level[:, :, None], axis=2)[:, :, 0], level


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
    lookup: str = BILINEAR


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
    chosen = plan_splits(slews, loads, tables, simulated, pct, ps, cap, per_round, rules, load_limit, extra_cap)
    return [split.value for split in chosen if split.axis == "slew"], \
        [split.value for split in chosen if split.axis == "load"]


@dataclass(frozen=True)
class Split:
    """One new axis point, the table whose miss asked for it and that miss's load interval."""

    axis: str
    value: float
    table: int
    loads: tuple[float, float]


def plan_splits(slews: np.ndarray, loads: np.ndarray, tables: list[np.ndarray],
                simulated: list[np.ndarray], pct: float = SPLIT_PCT, ps: float = SPLIT_PS,
                cap: int = AXIS_CAP, per_round: int | None = None, rules: list[Rule] | None = None,
                load_limit: float | tuple[float, float] | None = None, extra_cap: int = 0,
                skipped: np.ndarray | None = None) -> list[Split]:
    """The splits of choose_splits, in axis order, each with the miss that decided it.

    Cells marked in skipped have no simulated centre and ask for no split.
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
    voters: dict[tuple[str, int], tuple[int, int]] = {}
    for number, (table, centre, rule) in enumerate(zip(tables, simulated, rules)):
        ratio, level = center_ratios(table, centre, rule.pct, rule.ps, rule.lookup, slews, loads)
        ratio[:, ~_judged(loads, rule.load_limit)] = 0.0
        if skipped is not None:
            ratio[skipped] = 0.0
        for i, j in zip(*np.nonzero(ratio > 1.0)):
            # A table of ladder times chooses its axis by its worst time in the cell
            values = table if level is None else np.asarray(table)[:, :, level[i, j]]
            slew_error, load_error = axis_errors(slews, loads, values, int(i), int(j))
            split_slew = slew_error > load_error if slew_error != load_error else slews.size <= loads.size
            slews_full = slews.size >= cap
            loads_full = load_room(int(j)) <= 0
            if split_slew and slews_full and not loads_full:
                split_slew = False
            elif not split_slew and loads_full and not slews_full:
                split_slew = True
            votes, key = (slew_votes, int(i)) if split_slew else (load_votes, int(j))
            if float(ratio[i, j]) > votes.get(key, 0.0):
                votes[key] = float(ratio[i, j])
                voters["slew" if split_slew else "load", key] = (number, int(j))

    def ranked(votes: dict[int, float], keys: list[int], room: int) -> list[int]:
        space = max(room, 0) if per_round is None else min(max(room, 0), per_round)
        return sorted(keys, key=lambda key: (-votes[key], key))[:space]

    chosen_slews = ranked(slew_votes, list(slew_votes), cap - slews.size)
    chosen_loads = []
    for in_base in (True, False):
        keys = [key for key in load_votes if bool(base[key]) == in_base]
        if keys:
            chosen_loads += ranked(load_votes, keys, load_room(keys[0]))

    def split(axis: str, values: np.ndarray, key: int) -> Split:
        number, j = voters[axis, key]
        return Split(axis, 0.5 * (values[key] + values[key + 1]), number, (float(loads[j]), float(loads[j + 1])))

    return [split("slew", slews, key) for key in sorted(chosen_slews)] + \
        [split("load", loads, key) for key in sorted(chosen_loads)]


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
    level: int | None = None


@dataclass(frozen=True)
class Origin:
    """Round in which an axis point was added, with the table and load interval of its miss.

    Round 0 is the base grid, which has no table.
    """

    round: int
    table: str = ""
    loads: tuple[float, float] = (0.0, 0.0)


@dataclass
class Origins:
    """Where every point of the slew and load axes came from."""

    slews: dict[float, Origin]
    loads: dict[float, Origin]

    @staticmethod
    def _of(value: float, points: dict[float, Origin]) -> Origin:
        # A value that is not an axis point is the centre of an interval,
        # and belongs with the later of the interval's two ends
        if value in points:
            return points[value]
        axis = np.array(sorted(points))
        middle = centers(axis)
        index = int(np.argmin(np.abs(middle - value)))
        if middle[index] != value:
            raise ValueError(f"{value!r} is neither an axis point nor the centre of an interval")
        return later(points[float(axis[index])], points[float(axis[index + 1])])

    def of_slew(self, value: float) -> Origin:
        return self._of(float(value), self.slews)

    def of_load(self, value: float) -> Origin:
        return self._of(float(value), self.loads)


def later(first: Origin, second: Origin) -> Origin:
    """The origin of the later round, the first on a tie."""
    return second if second.round > first.round else first


@dataclass
class Refinement:
    slews: np.ndarray
    loads: np.ndarray
    tables: dict[str, np.ndarray]
    middle: dict[str, np.ndarray]
    rounds: int
    origins: Origins | None = None
    skipped: np.ndarray | None = None

    def worst(self, names=None, pct: float = BOUND_PCT, ps: float = BOUND_PS,
              load_limit: float | tuple[float, float] | None = None, lookup: str = BILINEAR) -> Worst:
        """Greatest centre error among the named tables, as a share of the bound.

        With a load_limit, only the cells at or below it are judged. A table
        of ladder times is judged at every time, and the worst names its
        ladder index. Cells without a simulated centre are not judged.
        """
        names = list(self.tables) if names is None else list(names)
        if not names:
            raise ValueError("no table to judge")
        judged = _judged(self.loads, load_limit)
        found = Worst(-1.0, "", (0, 0), 0.0, 0.0)
        for name in names:
            table, middle = self.tables[name], self.middle[name]
            ratio, level = center_ratios(table, middle, pct, ps, lookup, self.slews, self.loads)
            ratio[:, ~judged] = -1.0
            if self.skipped is not None:
                ratio[self.skipped] = -1.0
            i, j = (int(index) for index in np.unravel_index(int(np.argmax(ratio)), ratio.shape))
            if float(ratio[i, j]) > found.ratio:
                errors = center_errors(table, middle, lookup, self.slews, self.loads)
                at = (i, j) if level is None else (i, j, int(level[i, j]))
                found = Worst(float(ratio[i, j]), name, (i, j), float(errors[at]), float(middle[at]),
                              None if level is None else int(level[i, j]))
        return found


def met_rule(slews: np.ndarray, loads: np.ndarray, tables: list[np.ndarray], simulated: list[np.ndarray],
             rules: list[Rule]) -> np.ndarray:
    """Cells whose centre meets every table's rule where that table is judged."""
    met = np.ones((slews.size - 1, loads.size - 1), dtype=bool)
    for table, centre, rule in zip(tables, simulated, rules):
        ratio, _ = center_ratios(table, centre, rule.pct, rule.ps, rule.lookup, slews, loads)
        ratio[:, ~_judged(loads, rule.load_limit)] = 0.0
        met &= ~(ratio > 1.0)
    return met


@dataclass
class Streaks:
    """Generations of each cell's line that met the rule, counted per axis.

    A generation counts on an axis only where its centre moved along that
    axis. A load split keeps the slew of the centre, so it says nothing
    new about the slew direction. inherited and moved have shape
    (slews - 1, loads - 1, 2), slew first.
    """

    inherited: np.ndarray
    moved: np.ndarray

    @staticmethod
    def base(slews: np.ndarray, loads: np.ndarray) -> Streaks:
        shape = (slews.size - 1, loads.size - 1, 2)
        return Streaks(np.zeros(shape, dtype=int), np.ones(shape, dtype=bool))

    def skipped(self, settled: int) -> np.ndarray:
        """Cells whose every moved axis inherits at least settled generations."""
        return np.all((self.inherited >= settled) | ~self.moved, axis=2) & self.moved.any(axis=2)

    def split(self, before: tuple[np.ndarray, np.ndarray], after: tuple[np.ndarray, np.ndarray],
              met: np.ndarray, skipped: np.ndarray) -> Streaks:
        """The streaks of the grid after a round's splits."""
        ended = np.where(skipped[:, :, None], self.inherited,
                         np.where(met[:, :, None], self.inherited + self.moved, 0))
        parents, changed = [], []
        for old, new in zip(before, after):
            parents.append(np.searchsorted(old, new[:-1], side="right") - 1)
            changed.append(~(np.isin(new[:-1], old[:-1]) & np.isin(new[1:], old[1:])))
        rows, columns = np.ix_(*parents)
        fresh = np.stack(np.broadcast_arrays(changed[0][:, None], changed[1][None, :]), axis=2)
        kept = ~fresh.any(axis=2, keepdims=True)
        return Streaks(np.where(kept, self.inherited[rows, columns], ended[rows, columns]),
                       np.where(kept, self.moved[rows, columns], fresh))


def refine(slews: np.ndarray, loads: np.ndarray,
           simulate: Callable[..., dict[str, np.ndarray]],
           pct: float = SPLIT_PCT, ps: float = SPLIT_PS, cap: int = AXIS_CAP,
           per_round: int | None = PER_ROUND, rules: Callable[[str], Rule] | None = None,
           load_limit: float | tuple[float, float] | None = None, extra_cap: int = 0,
           on_round: Callable[[Origins], None] | None = None, settled: int | None = None) -> Refinement:
    """Split the grid until every cell centre meets the split limit or the cap.

    simulate(slews, loads) returns every judged table at every pair of its
    axes. The result keeps the centre values, so that the worst centre can
    be judged against the full bound. on_round, if given, sees the origins
    of the round's axes before the round is simulated.

    With settled, a new cell is not simulated at its centre when its line
    has met the rule settled times along each axis that its split moved.
    simulate(slews, loads, where) is then asked only for the centres in
    where, and gives NaN at the others.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    origins = Origins({float(value): Origin(0) for value in slews}, {float(value): Origin(0) for value in loads})
    streaks = Streaks.base(slews, loads)
    rounds = 0
    while True:
        if on_round is not None:
            on_round(origins)
        tables = simulate(slews, loads)
        skipped = None if settled is None else streaks.skipped(settled)
        if skipped is None or not skipped.any():
            middle = simulate(centers(slews), centers(loads))
        else:
            middle = simulate(centers(slews), centers(loads), ~skipped)
        names = list(tables)
        _check_simulated(names, tables, middle, skipped)
        judged = [Rule(pct, ps)] * len(names) if rules is None else [rules(name) for name in names]
        chosen = plan_splits(
            slews, loads, [tables[name] for name in names], [middle[name] for name in names], pct, ps,
            cap, per_round, judged, load_limit, extra_cap, skipped)
        if not chosen:
            return Refinement(slews, loads, tables, middle, rounds, origins, skipped)
        rounds += 1
        for split in chosen:
            points = origins.slews if split.axis == "slew" else origins.loads
            points[float(split.value)] = Origin(rounds, names[split.table], split.loads)
        before = (slews, loads)
        slews = merge_axis(slews, [split.value for split in chosen if split.axis == "slew"])
        loads = merge_axis(loads, [split.value for split in chosen if split.axis == "load"])
        if settled is not None:
            met = met_rule(before[0], before[1], [tables[name] for name in names],
                           [middle[name] for name in names], judged)
            streaks = streaks.split(before, (slews, loads), met, skipped)


def _check_simulated(names: list[str], tables: dict[str, np.ndarray], middle: dict[str, np.ndarray],
                     skipped: np.ndarray | None) -> None:
    for name in names:
        centre = np.asarray(middle[name], dtype=float)
        asked = centre if skipped is None else centre[~skipped]
        if np.isnan(np.asarray(tables[name], dtype=float)).any() or np.isnan(asked).any():
            raise ValueError(f"table {name!r} has no value at a point that was asked for; "
                             f"the simulation of that point gave no result")
