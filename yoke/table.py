# ---------------------------------------------------------------------------
# table.py
# Bilinear and monotone cubic lookups on slew by load grids
# ---------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

# The threshold model's lookup, as its file names it
LADDER_LOOKUP = "pchip-increments"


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
