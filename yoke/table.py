# ---------------------------------------------------------------------------
# table.py
# Bilinear lookup on slew by load grids
# ---------------------------------------------------------------------------

from __future__ import annotations

import numpy as np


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
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    if value < axis[0] or value > axis[-1]:
        raise ValueError(
            f"{name} = {value!r} lies outside the {name} axis "
            f"[{float(axis[0])!r}, {float(axis[-1])!r}] and is not extrapolated"
        )
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(index, axis.size - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, weight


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
