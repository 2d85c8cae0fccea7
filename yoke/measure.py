# ---------------------------------------------------------------------------
# measure.py
# Threshold ladder and crossing times from waveforms
# ---------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import numpy as np

from .errors import YokeError

# Raised whenever a change alters what a measured number means
MEASURE_VERSION = 1

# Shares of the output swing from the starting rail
LADDER = np.array(
    [0.01, 0.02, 0.05]
    + [round(0.10 + 0.05 * step, 2) for step in range(17)]
    + [0.95, 0.98, 0.99]
)


class MeasureError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Vectors written by ngspice's wrdata, each with its own time column."""
    if not Path(path).is_file():
        raise MeasureError(f"waveform file {path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"waveform file {path} is garbled ({error})") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(
            f"waveform file {path} has {data.shape[1]} columns and {data.shape[0]} rows; "
            f"expected {2 * len(names)} columns"
        )
    vectors = {"time": data[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 2 * index + 1]
    if np.any(np.diff(vectors["time"]) < 0.0):
        raise MeasureError(f"waveform file {path} has time running backwards")
    return vectors


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------


def crossing(time: np.ndarray, voltage: np.ndarray, level: float, rising: bool,
             start: float = -np.inf, stop: float = np.inf) -> float:
    """First crossing of level in the edge's direction within [start, stop].

    The crossing is placed by linear interpolation between time points.
    A missing crossing raises MeasureError.
    """
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if indices.size < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    t = time[indices]
    v = voltage[indices]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def ladder_levels(vdd: float, rising: bool, ladder: np.ndarray = LADDER) -> np.ndarray:
    return ladder * vdd if rising else vdd * (1.0 - ladder)


def ladder_times(time: np.ndarray, voltage: np.ndarray, vdd: float, rising: bool,
                 reference: float, start: float, stop: float,
                 ladder: np.ndarray = LADDER) -> np.ndarray:
    """Crossing times of every ladder threshold, from the reference time.

    Times may be negative where the output moves before the input's
    threshold crossing.
    """
    levels = ladder_levels(vdd, rising, ladder)
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if indices.size < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    t = time[indices]
    v = voltage[indices]

    # every level at once, first crossing of each in the edge's direction
    before, after = v[None, :-1], v[None, 1:]
    column = levels[:, None]
    hits = (before < column) & (after >= column) if rising else (before > column) & (after <= column)
    found = hits.any(axis=1)
    if not found.all():
        level = levels[int(np.argmin(found))]
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    k = hits.argmax(axis=1)
    times = t[k] + (levels - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times - reference


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Charge delivered through a branch between two times (trapezoidal)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(current[window], time[window]))
