# ---------------------------------------------------------------------------
# table.py
# Bilinear and monotone cubic lookups on slew by load grids
# ---------------------------------------------------------------------------

from __future__ import annotations

import bisect
import math

import numpy as np

from .errors import YokeError
from .measure import Waveform
from .model import ThresholdTable

# The threshold model's lookup, as its file names it
LADDER_LOOKUP = "pchip-increments"

# Newton steps of a root on one cubic piece
UNIT_STEPS = 60


class TableError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Grid checks
# ---------------------------------------------------------------------------


def _axis(values, name: str) -> np.ndarray:
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1:
        raise ValueError(f"{name} axis must be one-dimensional, got shape {axis.shape}")
    if axis.size < 2:
        raise ValueError(f"{name} axis needs at least 2 points, got {axis.size}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} axis holds a value that is not finite: {axis.tolist()}")
    steps = np.diff(axis)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(
            f"{name} axis is not strictly increasing at index {index + 1}: "
            f"{float(axis[index])!r} then {float(axis[index + 1])!r}"
        )
    return axis


def _grid(x_axis, y_axis, values, names, ndim: int):
    x = _axis(x_axis, names[0])
    y = _axis(y_axis, names[1])
    table = np.asarray(values, dtype=float)
    if table.ndim != ndim or table.shape[:2] != (x.size, y.size):
        expected = f"({x.size}, {y.size}" + (", k)" if ndim == 3 else ")")
        raise ValueError(f"table shape {table.shape} does not match axes, expected {expected}")
    if not np.all(np.isfinite(table)):
        raise ValueError("table holds a value that is not finite")
    return x, y, table


def _locate(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
    index, weight = _locate_all(axis, [value], name, log=False)
    return int(index[0]), float(weight[0])


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------


def _blend(table: np.ndarray, i: int, j: int, u: float, v: float):
    # Blend as (1 - w) * a + w * b so that a grid point returns its entry exactly
    low = (1.0 - v) * table[i, j] + v * table[i, j + 1]
    high = (1.0 - v) * table[i + 1, j] + v * table[i + 1, j + 1]
    return (1.0 - u) * low + u * high


def bilinear(x_axis, y_axis, values, x: float, y: float, *,
             names: tuple[str, str] = ("x", "y")) -> float:
    """Value of a (len(x_axis), len(y_axis)) table at (x, y)."""
    x_grid, y_grid, table = _grid(x_axis, y_axis, values, names, ndim=2)
    i, u = _locate(x_grid, x, names[0])
    j, v = _locate(y_grid, y, names[1])
    return float(_blend(table, i, j, u, v))


def bilinear_many(x_axis, y_axis, values, x: float, y: float, *,
                  names: tuple[str, str] = ("x", "y")) -> np.ndarray:
    """Vector of a (len(x_axis), len(y_axis), k) table at (x, y)."""
    x_grid, y_grid, table = _grid(x_axis, y_axis, values, names, ndim=3)
    i, u = _locate(x_grid, x, names[0])
    j, v = _locate(y_grid, y, names[1])
    return np.asarray(_blend(table, i, j, u, v), dtype=float)


# ---------------------------------------------------------------------------
# Monotone cubic (Fritsch and Carlson)
# ---------------------------------------------------------------------------


def _edge_slope(h0: float, h1: float, m0: np.ndarray, m1: np.ndarray) -> np.ndarray:
    slope = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    wrong_sign = np.sign(slope) != np.sign(m0)
    overshoot = (np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3.0 * np.abs(m0)) & ~wrong_sign
    slope = np.where(wrong_sign, 0.0, slope)
    return np.where(overshoot, 3.0 * m0, slope)


def slopes(coordinates: np.ndarray, values: np.ndarray) -> np.ndarray:
    """Node slopes along axis 0, as scipy's PchipInterpolator takes them."""
    steps = np.diff(coordinates).reshape((-1,) + (1,) * (values.ndim - 1))
    secants = np.diff(values, axis=0) / steps
    if coordinates.size == 2:
        return np.concatenate([secants, secants])

    # Weighted harmonic mean where the secants on both sides share a sign,
    # and a flat node at every extremum or flat secant
    low, high = secants[:-1], secants[1:]
    first = 2.0 * steps[1:] + steps[:-1]
    second = steps[1:] + 2.0 * steps[:-1]
    flat = (np.sign(low) != np.sign(high)) | (low == 0.0) | (high == 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = np.where(flat, 0.0, (first + second) / (first / low + second / high))

    h = np.diff(coordinates)
    start = _edge_slope(h[0], h[1], secants[0], secants[1])
    end = _edge_slope(h[-1], h[-2], secants[-1], secants[-2])
    return np.concatenate([start[None], inner, end[None]])


def _locate_all(axis: np.ndarray, points, name: str, log: bool) -> tuple[np.ndarray, np.ndarray]:
    """Interval and weight in the coordinate of every point, refusing any point off the axis."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    for value in points:
        if not np.isfinite(value):
            raise ValueError(f"{name} = {float(value)!r} is not a finite number")
        if value < axis[0] or value > axis[-1]:
            raise ValueError(
                f"{name} = {float(value)!r} lies outside the {name} axis "
                f"[{float(axis[0])!r}, {float(axis[-1])!r}] and is not extrapolated"
            )
    index = np.minimum(np.searchsorted(axis, points, side="right") - 1, axis.size - 2)
    coordinates, position = (np.log(axis), np.log(points)) if log else (axis, points)
    weight = (position - coordinates[index]) / (coordinates[index + 1] - coordinates[index])
    return index, weight


def _hermite(coordinates: np.ndarray, values: np.ndarray, gradients: np.ndarray, index: np.ndarray,
             weight: np.ndarray) -> np.ndarray:
    """Cubic Hermite values along axis 0 at intervals index and weights in [0, 1]."""
    shape = (-1,) + (1,) * (values.ndim - 1)
    t = weight.reshape(shape)
    h = (coordinates[index + 1] - coordinates[index]).reshape(shape)
    rest = 1.0 - t
    return ((1.0 + 2.0 * t) * rest * rest * values[index] + t * rest * rest * h * gradients[index]
            + t * t * (3.0 - 2.0 * t) * values[index + 1] - t * t * rest * h * gradients[index + 1])


def along(axis, values, points, *, name: str = "x", log: bool = False) -> np.ndarray:
    """Monotone cubic along axis 0 of values at every point, in log of the axis if asked."""
    grid = _axis(axis, name)
    if log and grid[0] <= 0.0:
        raise ValueError(f"{name} axis must be positive for a lookup in its logarithm")
    coordinates = np.log(grid) if log else grid
    values = np.asarray(values, dtype=float)
    if values.shape[:1] != grid.shape:
        raise ValueError(f"table shape {values.shape} does not match the {name} axis of {grid.size} points")
    index, weight = _locate_all(grid, points, name, log)
    return _hermite(coordinates, values, slopes(coordinates, values), index, weight)


def monotone_grid(x_axis, y_axis, values, x_points, y_points, *, names: tuple[str, str] = ("x", "y"),
                  log_y: bool = False) -> np.ndarray:
    """Tensor product of monotone cubics at every pair of points, along x first and then y.

    A table of shape (len(x_axis), len(y_axis), ...) gives
    (len(x_points), len(y_points), ...).
    """
    x_grid, y_grid, table = _grid(x_axis, y_axis, values, names, ndim=np.ndim(values))
    rows = along(x_grid, table, x_points, name=names[0])
    turned = along(y_grid, np.swapaxes(rows, 0, 1), y_points, name=names[1], log=log_y)
    return np.swapaxes(turned, 0, 1)


def monotone(x_axis, y_axis, values, x: float, y: float, *, names: tuple[str, str] = ("x", "y"),
             log_y: bool = False):
    """Tensor product of monotone cubics at (x, y): a float, or a vector for a table of vectors."""
    if np.ndim(values) < 2:
        raise ValueError(f"table shape {np.shape(values)} does not match axes")
    result = monotone_grid(x_axis, y_axis, values, [x], [y], names=names, log_y=log_y)[0, 0]
    return float(result) if np.ndim(result) == 0 else np.asarray(result)


# ---------------------------------------------------------------------------
# Ladder times
# ---------------------------------------------------------------------------


def increments(times: np.ndarray) -> np.ndarray:
    """The first ladder time and the steps between successive ones, along the last axis."""
    times = np.asarray(times, dtype=float)
    return np.concatenate([times[..., :1], np.diff(times, axis=-1)], axis=-1)


def ladder_grid(slews, loads, times, slew_points, load_points) -> np.ndarray:
    """Ladder times at every pair of points: monotone cubics of the increments, summed.

    The cubic along slew and along log load stays between each interval's
    end values, so increments that are never negative stay so and the
    ladder keeps its order at every point.
    """
    parts = monotone_grid(slews, loads, increments(times), slew_points, load_points,
                          names=("slew", "load"), log_y=True)
    return np.cumsum(parts, axis=-1)


def ladder_times(slews, loads, times, slew: float, load: float) -> np.ndarray:
    """Ladder times of a (slews, loads, ladder) table at one slew and load."""
    if np.ndim(times) != 3:
        raise ValueError(f"ladder times of shape {np.shape(times)} are not (slews, loads, ladder)")
    return ladder_grid(slews, loads, times, [slew], [load])[0, 0]


# ---------------------------------------------------------------------------
# Threshold model at one slew
# ---------------------------------------------------------------------------


class Table:
    """Ladder times against load at one input slew, T(V, C) read directly.

    The times come from the threshold model's own lookup: monotone cubics
    of the first time and of the increments along slew, then along log
    load, summed.  times and gradients hold the ladder times and their
    derivatives in log load at the model's loads, for this slew.
    """

    def __init__(self, table: ThresholdTable, slew: float, ladder: np.ndarray, vdd: float):
        slews = np.asarray(table.slews, dtype=float)
        if not slews[0] <= slew <= slews[-1]:
            raise TableError(f"input slew {slew * 1e12:.2f} ps lies outside the model's "
                              f"{slews[0] * 1e12:.2f} to {slews[-1] * 1e12:.2f} ps")
        # The cubic on one slew interval depends on no row beyond the next on each side
        i = min(int(np.searchsorted(slews, slew, side="right")) - 1, slews.size - 2)
        rows = slice(max(i - 1, 0), min(i + 3, slews.size))
        parts = along(slews[rows], increments(np.asarray(table.times, dtype=float)[rows]), [slew], name="slew")[0]
        self.loads = np.asarray(table.loads, dtype=float)
        self.coordinates = np.log(self.loads)
        self.times = np.cumsum(parts, axis=1)
        self.gradients = np.cumsum(slopes(self.coordinates, parts), axis=1)
        self.levels = np.asarray(ladder, dtype=float) * vdd
        self.vdd = vdd
        self.source = table
        self._edges = self.coordinates.tolist()
        self._rows = self.times.T.tolist()
        self._slopes = self.gradients.T.tolist()
        self._least = float(self.loads[0])
        self._most = float(self.loads[-1])
        self._passing: dict[tuple[int, float], tuple] = {}
        self._axis_times: np.ndarray | None = None

    def _outside(self, load: float) -> TableError:
        return TableError(f"load {load * 1e15:.6g} fF lies outside the model's "
                           f"{self.loads[0] * 1e15:.6g} to {self.loads[-1] * 1e15:.6g} fF")

    def _place(self, load: float) -> tuple[int, float, float]:
        """Interval, weight and width in log load of a load on the axis."""
        if not self._least <= load <= self._most:
            raise self._outside(load)
        x = math.log(load)
        i = min(bisect.bisect_right(self._edges, x) - 1, len(self._edges) - 2)
        width = self._edges[i + 1] - self._edges[i]
        return i, (x - self._edges[i]) / width, width

    def _cubic(self, i: int, t: float, width: float, values: np.ndarray, gradients: np.ndarray):
        rest = 1.0 - t
        return ((1.0 + 2.0 * t) * rest * rest * values[i] + t * rest * rest * width * gradients[i]
                + t * t * (3.0 - 2.0 * t) * values[i + 1] - t * t * rest * width * gradients[i + 1])

    def _weights(self, loads) -> tuple:
        """Intervals and Hermite weights of an array of loads, as _place and _cubic form them for each."""
        logs = []
        for load in np.asarray(loads, dtype=float).ravel().tolist():
            if not self._least <= load <= self._most:
                raise self._outside(load)
            logs.append(math.log(load))

        # The products keep _cubic's order, so every load gets the very float that time gives it
        x = np.array(logs)
        i = np.minimum(np.searchsorted(self.coordinates, x, side="right") - 1, self.loads.size - 2)
        low = self.coordinates[i]
        width = self.coordinates[i + 1] - low
        t = ((x - low) / width)[:, None]
        width = width[:, None]
        rest = 1.0 - t
        square = t * t
        return i, ((1.0 + 2.0 * t) * rest * rest, t * rest * rest * width, square * (3.0 - 2.0 * t),
                   square * rest * width)

    def _columns(self, weights: tuple, columns) -> np.ndarray:
        """Times of some ladder levels at weighted loads, one row a load."""
        i, (value_low, gradient_low, value_high, gradient_high) = weights
        values, gradients = self.times[:, columns], self.gradients[:, columns]
        return (value_low * values[i] + gradient_low * gradients[i] + value_high * values[i + 1]
                - gradient_high * gradients[i + 1])

    def time(self, level: int, load: float) -> float:
        i, t, width = self._place(load)
        return float(self._cubic(i, t, width, self._rows[level], self._slopes[level]))

    def pair(self, level: int, load: float) -> tuple[float, float]:
        """Times of the level below and of a level at one load, as time gives them."""
        i, t, width = self._place(load)
        rest = 1.0 - t
        square = t * t
        value_low = (1.0 + 2.0 * t) * rest * rest
        gradient_low = t * rest * rest * width
        value_high = square * (3.0 - 2.0 * t)
        gradient_high = square * rest * width
        below, above, slope_below, slope_above = (self._rows[level - 1], self._rows[level],
                                                  self._slopes[level - 1], self._slopes[level])
        return (value_low * below[i] + gradient_low * slope_below[i] + value_high * below[i + 1]
                - gradient_high * slope_below[i + 1],
                value_low * above[i] + gradient_low * slope_above[i] + value_high * above[i + 1]
                - gradient_high * slope_above[i + 1])

    def axis_times(self, level: int) -> np.ndarray:
        """The time of one level at every model load, as time gives it, worked out once a table."""
        if self._axis_times is None:
            self._axis_times = self._columns(self._weights(self.loads), slice(None))
        return self._axis_times[:, level]

    def times_at(self, load: float) -> np.ndarray:
        """Every ladder time at one load."""
        i, t, width = self._place(load)
        return self._cubic(i, t, width, self.times, self.gradients)

    def slope(self, level: int, load: float) -> float:
        """dV/dt of the table's waveform at a ladder level, at one load."""
        low = max(level - 1, 0)
        high = min(level + 1, self.levels.size - 1)
        span = self.time(high, load) - self.time(low, load)
        if span <= 0.0:
            raise TableError(f"the table's times do not increase around the {self.share(level):.0%} level")
        return (self.levels[high] - self.levels[low]) / span

    def slopes_of(self, level: int, loads) -> np.ndarray:
        """dV/dt at a ladder level at every load of an array."""
        low = max(level - 1, 0)
        high = min(level + 1, self.levels.size - 1)
        both = self._columns(self._weights(loads), [low, high])
        span = both[:, 1] - both[:, 0]
        if np.any(span <= 0.0):
            raise TableError(f"the table's times do not increase around the {self.share(level):.0%} level")
        return (self.levels[high] - self.levels[low]) / span

    def share(self, level: int) -> float:
        return self.levels[level] / self.vdd

    def _passing_at(self, level: int, volts: float) -> tuple:
        """Times and log-load derivatives at the model's loads of a voltage between a level and the one below."""
        key = (level, float(volts))
        known = self._passing.get(key)
        if known is None:
            share = float((volts - self.levels[level - 1]) / (self.levels[level] - self.levels[level - 1]))
            passing = (1.0 - share) * self.times[:, level - 1] + share * self.times[:, level]
            gradients = (1.0 - share) * self.gradients[:, level - 1] + share * self.gradients[:, level]
            known = self._passing[key] = (passing.tolist(), gradients.tolist())
        return known

    def load_at(self, level: int, volts: float, time: float, trial: float) -> float:
        """The load whose waveform passes a voltage between a level and the one below at a time.

        Outside the times that the axis reaches the trial load is taken.
        Where the times do not rise with the load, the first model load that
        passes at or after the time closes the interval searched.
        """
        passing, gradients = self._passing_at(level, volts)
        if time < passing[0]:
            return trial
        for high, value in enumerate(passing):
            if value >= time:
                return self._load_in(passing, gradients, high, time)
        return trial

    def _load_in(self, passing: list, gradients: list, high: int, time: float) -> float:
        """Root of the passing time less a time on the interval below the first model load that reaches it."""
        if high == 0:
            return self._least
        i = high - 1
        width = self._edges[high] - self._edges[i]
        t = _unit_root((passing[i] - time, passing[high] - time), (gradients[i] * width, gradients[high] * width))
        return math.exp(self._edges[i] + t * width)

    def waveform(self, load: float) -> Waveform:
        times = self.times_at(load)
        return railed(times, self.levels, self.vdd, self.slope(0, load), self.slope(self.levels.size - 1, load))


def _unit_root(values: tuple[float, float], gradients: tuple[float, float]) -> float:
    """Root in [0, 1] of a cubic Hermite piece below zero at 0 and at or above it at 1.

    Newton steps are kept inside the bracket, falling back to halving, and
    stop once a step moves less than rounding or after UNIT_STEPS.
    """
    (y0, y1), (m0, m1) = values, gradients
    c2 = 3.0 * (y1 - y0) - 2.0 * m0 - m1
    c3 = 2.0 * (y0 - y1) + m0 + m1
    low, high = 0.0, 1.0
    t = -y0 / (y1 - y0)
    for _ in range(UNIT_STEPS):
        value = y0 + t * (m0 + t * (c2 + t * c3))
        if value == 0.0:
            break
        if value < 0.0:
            low = t
        else:
            high = t
        derivative = m0 + t * (2.0 * c2 + 3.0 * t * c3)
        step = t - value / derivative if derivative != 0.0 else -1.0
        if not low < step < high:
            step = 0.5 * (low + high)
        if abs(step - t) <= 1e-15:
            return step
        t = step
    return t


def railed(times: np.ndarray, levels: np.ndarray, vdd: float, first_slope: float,
            last_slope: float) -> Waveform:
    """A ladder waveform with its start from the rail and its end to the far rail."""
    start = times[0] - levels[0] / first_slope
    end = times[-1] + (vdd - levels[-1]) / last_slope
    return Waveform(np.concatenate([[start], times, [end]]), np.concatenate([[0.0], levels, [vdd]]))
