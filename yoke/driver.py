# ---------------------------------------------------------------------------
# driver.py
# Threshold method and Ceff baseline into RC loads
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .errors import YokeError
from .measure import settled_crossings
from .model import ThresholdTable
from .rc import Network, Solution, WireSolver

CEFF_TOLERANCE  = 1e-3
CEFF_ROUNDS     = 50
ROOT_TOLERANCE  = 1e-6
FAR_EXTENSIONS  = 12
HOLD_SEGMENTS   = 16


class DriverError(YokeError, ValueError):
    pass


@dataclass
class Waveform:
    """Times (s, from the input's 50% point) and voltages (V, from the starting rail)."""

    times: np.ndarray
    volts: np.ndarray

    def crossing(self, share: float, vdd: float) -> float:
        return float(settled_crossings(self.times, self.volts, np.array([share * vdd]), True)[0])


@dataclass
class Result:
    """Near-end and far-end waveforms, or the step at which the method failed.

    A failed result is returned, never raised, so that a check can count it
    as a miss and go on.
    """

    near: Waveform | None
    far: Waveform | None
    failed: bool = False
    reason: str = ""
    dynamic: list[float] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Table at one slew
# ---------------------------------------------------------------------------


class Table:
    """Ladder times against load at one input slew, T(V, C) read directly."""

    def __init__(self, table: ThresholdTable, slew: float, ladder: np.ndarray, vdd: float):
        slews = np.asarray(table.slews, dtype=float)
        if not slews[0] <= slew <= slews[-1]:
            raise DriverError(f"input slew {slew * 1e12:.2f} ps lies outside the model's "
                              f"{slews[0] * 1e12:.2f} to {slews[-1] * 1e12:.2f} ps")
        i = min(int(np.searchsorted(slews, slew, side="right")) - 1, slews.size - 2)
        weight = (slew - slews[i]) / (slews[i + 1] - slews[i])
        times = np.asarray(table.times, dtype=float)
        self.times = (1.0 - weight) * times[i] + weight * times[i + 1]
        self.loads = np.asarray(table.loads, dtype=float)
        self.levels = np.asarray(ladder, dtype=float) * vdd
        self.vdd = vdd

    def time(self, level: int, load: float) -> float:
        return float(np.interp(load, self.loads, self.times[:, level]))

    def slope(self, level: int, load: float) -> float:
        """dV/dt of the table's waveform at a ladder level, at one load."""
        low = max(level - 1, 0)
        high = min(level + 1, self.levels.size - 1)
        span = self.time(high, load) - self.time(low, load)
        if span <= 0.0:
            raise DriverError(f"the table's times do not increase around the {self.share(level):.0%} level")
        return (self.levels[high] - self.levels[low]) / span

    def share(self, level: int) -> float:
        return self.levels[level] / self.vdd

    def waveform(self, load: float) -> Waveform:
        times = np.array([self.time(level, load) for level in range(self.levels.size)])
        return _railed(times, self.levels, self.vdd, self.slope(0, load), self.slope(self.levels.size - 1, load))


def _railed(times: np.ndarray, levels: np.ndarray, vdd: float, first_slope: float,
            last_slope: float) -> Waveform:
    """A ladder waveform with its start from the rail and its end to the far rail."""
    start = times[0] - levels[0] / first_slope
    end = times[-1] + (vdd - levels[-1]) / last_slope
    return Waveform(np.concatenate([[start], times, [end]]), np.concatenate([[0.0], levels, [vdd]]))


# ---------------------------------------------------------------------------
# Far end
# ---------------------------------------------------------------------------


def far_end(solver: WireSolver, near: Waveform, far_node: int, vdd: float) -> tuple[Waveform, Solution]:
    """The load's response to the near-end waveform, run on until the far end passes 80%."""
    times = near.times
    volts = near.volts
    hold = max(times[-1] - times[0], 1e-12)
    for _ in range(FAR_EXTENSIONS):
        # The hold is cut into segments of growing length, because one long
        # trapezoidal segment leaves the fast modes of the load ringing
        after = times[-1] + hold * np.geomspace(1e-3, 1.0, HOLD_SEGMENTS)
        driven_times = np.concatenate([times, after])
        driven_volts = np.concatenate([volts, np.full(after.size, volts[-1])])
        solution = solver.run(driven_times, driven_volts)
        far = solution.voltages[:, far_node]
        if far[-1] >= 0.8 * vdd:
            return Waveform(solution.times, far), solution
        hold *= 2.0
    raise DriverError(f"the far end stays below 80% of the swing for {hold * 1e9:.3g} ns after the near end")


# ---------------------------------------------------------------------------
# Threshold method
# ---------------------------------------------------------------------------


def threshold_method(table: Table, network: Network, far_node: int) -> Result:
    """Near-end and far-end waveforms stepped along the ladder.

    At each step the time of the next threshold and the dynamic
    capacitance Cd are found together: the table gives the time at Cd
    directly, the driver's charge over the step is the mean of the
    currents at its ends times its length, with the current at the new
    point Cd times the table's slope there, and the load's charge comes
    from the wire solver with the driving point moving linearly.
    """
    solver = WireSolver(network)
    levels = table.levels
    loads = table.loads
    steps: list[float] = []

    # The first threshold balances the whole charge from the rail with the
    # far nodes still at rest, so Cd is the driving point's own capacitance;
    # below the axis it is the axis's least load, whose table already holds
    # the cell's own output capacitance
    first = float(np.clip(network.capacitance[0], loads[0], loads[-1]))
    time = table.time(0, first)
    current = first * table.slope(0, first)
    steps.append(first)
    state = solver.rest(time - levels[0] / table.slope(0, first), 0.0)
    state, _ = solver.advance(state, time, levels[0])
    times = [time]

    for level in range(1, levels.size):
        target = levels[level]

        def balance(load: float) -> float:
            end = table.time(level, load)
            if end <= state.time:
                return -np.inf
            driven = step_charge(table, level, load, current, end - state.time)
            _, absorbed = solver.advance(state, end, target)
            return driven - absorbed

        root, failed, searched = find_root(balance, admissible(table, level, state.time))
        if failed:
            return Result(None, None, True,
                          f"Cd beyond the model's load axis at the {table.share(level):.0%} step "
                          f"(searched {searched[0] * 1e15:.3g} fF to {searched[1] * 1e15:.3g} fF)", steps)
        end = table.time(level, root)
        state, _ = solver.advance(state, end, target)
        current = root * table.slope(level, root)
        times.append(end)
        steps.append(root)

    last = steps[-1]
    near = _railed(np.array(times), levels, table.vdd, table.slope(0, first), table.slope(levels.size - 1, last))
    try:
        far, _ = far_end(solver, near, far_node, table.vdd)
    except DriverError as error:
        return Result(near, None, True, str(error), steps)
    return Result(near, far, False, "", steps)


def admissible(table: Table, level: int, after: float) -> np.ndarray:
    """The load axis from the least load whose time for the level lies after a given time.

    A trial Cd whose threshold time falls at or before the step's start is
    no root, and the balance changes sign just past the least admissible
    load, so that load opens the axis.
    """
    loads = table.loads
    times = np.array([table.time(level, load) for load in loads])
    later = np.flatnonzero(times > after)
    if later.size == 0:
        return loads[-1:]
    first = int(later[0])
    if first == 0:
        return loads
    low, high = loads[first - 1], loads[first]
    edge = brentq(lambda load: table.time(level, load) - after, low, high, xtol=ROOT_TOLERANCE * low)
    edge = min(edge * (1.0 + ROOT_TOLERANCE), high)
    return np.concatenate([[edge], loads[first:]]) if edge < high else loads[first:]


def step_charge(table: Table, level: int, load: float, current: float, length: float) -> float:
    """Charge that the driver supplies over the step to a ladder level, from its end currents."""
    return 0.5 * (current + load * table.slope(level, load)) * length


def find_root(function, loads: np.ndarray) -> tuple[float, bool, tuple[float, float]]:
    """First sign change of function over the load axis, refined by Brent's method.

    Returns the root, a failed flag and the bracket searched, and never
    raises for a function with no root on the axis.
    """
    values = [function(load) for load in loads]
    for index in range(len(loads) - 1):
        low, high = values[index], values[index + 1]
        if not (np.isfinite(low) and np.isfinite(high)):
            continue
        if low == 0.0:
            return float(loads[index]), False, (float(loads[0]), float(loads[-1]))
        if low < 0.0 < high or high < 0.0 < low:
            # brentq's absolute tolerance defaults to 2e-12, far above a load in farads
            root = brentq(function, loads[index], loads[index + 1], rtol=ROOT_TOLERANCE,
                          xtol=ROOT_TOLERANCE * loads[index])
            return float(root), False, (float(loads[0]), float(loads[-1]))
    if values and values[-1] == 0.0:
        return float(loads[-1]), False, (float(loads[0]), float(loads[-1]))
    return float("nan"), True, (float(loads[0]), float(loads[-1]))


# ---------------------------------------------------------------------------
# Ceff baseline
# ---------------------------------------------------------------------------


def ceff_method(table: Table, network: Network, far_node: int) -> tuple[Result, float]:
    """One effective capacitance, charge-matched up to 50% of the swing."""
    solver = WireSolver(network)
    loads = table.loads
    effective = float(np.clip(network.total_capacitance, loads[0], loads[-1]))
    half = 0.5 * table.vdd
    for _ in range(CEFF_ROUNDS):
        near = table.waveform(effective)
        middle = near.crossing(0.5, table.vdd)
        keep = near.times < middle
        times = np.concatenate([near.times[keep], [middle]])
        volts = np.concatenate([near.volts[keep], [half]])
        absorbed = solver.run(times, volts).charge[-1]
        updated = float(np.clip(absorbed / half, loads[0], loads[-1]))
        if abs(updated - effective) <= CEFF_TOLERANCE * effective:
            effective = updated
            break
        effective = updated
    else:
        return Result(None, None, True, f"Ceff did not settle to {CEFF_TOLERANCE:.1%} in {CEFF_ROUNDS} rounds"), effective

    near = table.waveform(effective)
    try:
        far, _ = far_end(solver, near, far_node, table.vdd)
    except DriverError as error:
        return Result(near, None, True, str(error)), effective
    return Result(near, far, False), effective


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(result: Result, vdd: float) -> dict[str, float]:
    """Delay (from the input's 50% point) and 20 to 80% slew of both ends."""
    if result.failed or result.near is None or result.far is None:
        raise DriverError(f"no figures from a failed result: {result.reason}")
    out = {}
    for name, wave in (("near", result.near), ("far", result.far)):
        out[f"{name}_delay"] = wave.crossing(0.5, vdd)
        out[f"{name}_slew"] = wave.crossing(0.8, vdd) - wave.crossing(0.2, vdd)
    return out
