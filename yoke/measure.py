# ---------------------------------------------------------------------------
# measure.py
# Threshold ladder and crossing times from waveforms
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import YokeError

# Raised whenever a change alters what a measured number means
MEASURE_VERSION = 6

# What a ladder time is, as the threshold model records it
CROSSING = "settled"

# Shares of the output swing from the starting rail
LADDER = np.array(
    [0.01, 0.02, 0.05]
    + [round(0.10 + 0.05 * step, 2) for step in range(17)]
    + [0.95, 0.98, 0.99]
)


class MeasureError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------


@dataclass
class Waveform:
    """Times (s, from the input's 50% point) and voltages (V, from the starting rail)."""

    times: np.ndarray
    volts: np.ndarray

    def crossing(self, share: float, vdd: float) -> float:
        return float(settled_crossings(self.times, self.volts, np.array([share * vdd]), True)[0])



def _window(time: np.ndarray, voltage: np.ndarray, start: float, stop: float):
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if indices.size < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    return time[indices], voltage[indices]


def settled_crossings(time: np.ndarray, voltage: np.ndarray, levels: np.ndarray, rising: bool,
                      start: float = -np.inf, stop: float = np.inf) -> np.ndarray:
    """Time at which each level is crossed for good, in the edge's direction.

    The crossing taken is the last one within [start, stop], after which
    the waveform stays past the level, so a glitch that touches a level
    before the edge is not taken for the edge. It is placed by linear
    interpolation between time points. A level never reached, or left
    again before stop, raises MeasureError.
    """
    t, v = _window(time, voltage, start, stop)
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    short = v[None, :] < levels[:, None] if rising else v[None, :] > levels[:, None]
    sense = "rising" if rising else "falling"

    never = ~short.any(axis=1)
    if never.any():
        level = levels[int(np.argmax(never))]
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s, "
                           "where the waveform starts past it")
    last = v.size - 1 - np.argmax(short[:, ::-1], axis=1)
    unsettled = last == v.size - 1
    if unsettled.any():
        level = levels[int(np.argmax(unsettled))]
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s "
                           "after which the waveform stays past it")
    return t[last] + (levels - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])


def crossing(time: np.ndarray, voltage: np.ndarray, level: float, rising: bool,
             start: float = -np.inf, stop: float = np.inf) -> float:
    """Settled crossing of one level; see settled_crossings."""
    return float(settled_crossings(time, voltage, np.array([level]), rising, start, stop)[0])


def ladder_levels(vdd: float, rising: bool, ladder: np.ndarray = LADDER) -> np.ndarray:
    return ladder * vdd if rising else vdd * (1.0 - ladder)


def ladder_times(time: np.ndarray, voltage: np.ndarray, vdd: float, rising: bool,
                 reference: float, start: float, stop: float,
                 ladder: np.ndarray = LADDER) -> np.ndarray:
    """Settled crossing times of every ladder threshold, from the reference time.

    Times may be negative where the output moves before the input's
    threshold crossing.
    """
    levels = ladder_levels(vdd, rising, ladder)
    return settled_crossings(time, voltage, levels, rising, start, stop) - reference


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Charge delivered through a branch between two times (trapezoidal)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(current[window], time[window]))
