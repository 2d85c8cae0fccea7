# ---------------------------------------------------------------------------
# driver.py
# Threshold method and Ceff baseline into RC loads
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .measure import Waveform
from .rc import Network, Solution, WireSolver
from .table import Table, TableError, railed

CEFF_TOLERANCE  = 1e-3
CEFF_ROUNDS     = 50
ROOT_TOLERANCE  = 1e-6
ROOT_ROUNDS     = 100
BRENTQ_RTOL     = 4.0 * np.finfo(float).eps
FAR_EXTENSIONS  = 12
HOLD_SEGMENTS   = 16

# Fit of the driver's own output capacitance: input slews after the input's
# 50% point at which it counts as settled, loads per level, share span
OWN_SETTLED     = 4.0
OWN_LOADS       = 6
OWN_SPAN        = (0.05, 0.5)
OWN_LEVELS      = 3
OWN_REMEMBERED  = 256


class DriverError(TableError):
    pass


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
# Driver's own output capacitance
# ---------------------------------------------------------------------------


_own_known: dict[tuple, float] = {}


def own_capacitance(table: Table) -> float:
    """The driver's own output capacitance, fitted from its model at the fastest slew.

    Once the input has settled, the transistor current at a level no longer
    depends on the load, so dT/dV = (C + Cown) / I is a line in C whose
    intercept over slope is Cown.  The lightest loads that cross after the
    input has settled are taken, because the intercept is lost among the
    heaviest, and the median over the levels of OWN_SPAN is returned.
    """
    # The fit reads only the model table at its fastest slew, so it is kept
    # across nets. The key holds the table's contents, never its identity,
    # because a table can be changed in place or freed and its id reused.
    source = table.source
    key = tuple(np.ascontiguousarray(values, dtype=float).tobytes() + repr(np.shape(values)).encode()
                for values in (source.slews, source.loads, source.times, table.levels)) + (float(table.vdd),)
    value = _own_known.get(key)
    if value is None:
        value = _fit_own(table)
        if len(_own_known) >= OWN_REMEMBERED:
            del _own_known[next(iter(_own_known))]
        _own_known[key] = value
    return value


def _fit_own(table: Table) -> float:
    source = table.source
    slew = float(np.asarray(source.slews, dtype=float)[0])
    fastest = Table(source, slew, table.levels / table.vdd, table.vdd)
    settled = OWN_SETTLED * slew
    shares = fastest.levels / fastest.vdd
    values = []
    for level in np.flatnonzero((shares >= OWN_SPAN[0]) & (shares <= OWN_SPAN[1])):
        loads = fastest.loads[fastest.axis_times(level - 1) > settled][:OWN_LOADS]
        if loads.size < 3:
            continue
        inverse = 1.0 / fastest.slopes_of(level, loads)
        slope, intercept = np.polyfit(loads, inverse, 1)
        values.append(intercept / slope)
    if len(values) < OWN_LEVELS:
        raise DriverError(f"the model gives the driver's own capacitance at {len(values)} levels, "
                          f"fewer than {OWN_LEVELS}: too few loads cross after the input has settled "
                          f"at {slew * 1e12:.2f} ps")
    # A fit below zero by less than the axis's least load is rounding, and
    # anything further below is a model the fit cannot read
    value = float(np.median(values))
    if not value >= -fastest.loads[0]:
        raise DriverError(f"the driver's own capacitance fits to {value * 1e15:.3g} fF, below zero")
    return max(value, 0.0)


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
    directly, the driver's charge over the step comes from the table's
    current at both ends and the middle, less the share of the driver's own
    capacitance, and the load's charge comes from the wire solver with the
    driving point moving linearly.
    """
    try:
        return _stepped(table, network, far_node)
    except TableError as error:
        return Result(None, None, True, str(error))


def _stepped(table: Table, network: Network, far_node: int) -> Result:
    own = own_capacitance(table)
    solver = WireSolver(network)
    levels = table.levels
    first, state, failed = first_step(table, solver)
    if failed:
        return Result(None, None, True,
                      f"Cd beyond the model's load axis at the {table.share(0):.0%} step "
                      f"(searched {table.loads[0] * 1e15:.3g} fF to {table.loads[-1] * 1e15:.3g} fF)")
    steps = [first]
    times = [state.time]

    for level in range(1, levels.size):
        target = levels[level]
        balance = step_balance(table, solver, own, level, state, steps[-1])
        root, failed, searched = find_root(balance, admissible(table, level, state.time))
        if failed:
            return Result(None, None, True,
                          f"Cd beyond the model's load axis at the {table.share(level):.0%} step "
                          f"(searched {searched[0] * 1e15:.3g} fF to {searched[1] * 1e15:.3g} fF)", steps)
        end = table.time(level, root)
        state, _ = solver.advance(state, end, target)
        times.append(end)
        steps.append(root)

    near = railed(np.array(times), levels, table.vdd, table.slope(0, first),
                   table.slope(levels.size - 1, steps[-1]))
    try:
        far, _ = far_end(solver, near, far_node, table.vdd)
    except TableError as error:
        return Result(near, None, True, str(error), steps)
    return Result(near, far, False, "", steps)


def first_step(table: Table, solver: WireSolver):
    """Cd, load state and failed flag at the first threshold.

    The whole charge from the rail is balanced, with the driving point
    ramping from the rail on the table's first segment and the far nodes
    free to follow, so that a load behind a small resistance is seen whole.
    The driver's own capacitance charges at the same rate on both sides and
    drops out.
    """
    level = table.levels[0]
    rest = solver.rest(0.0, 0.0)

    def start(load: float) -> float:
        return table.time(0, load) - level / table.slope(0, load)

    def balance(loads: np.ndarray) -> np.ndarray:
        # One trial, as Brent's method asks
        if loads.size == 1:
            durations = np.array([level / table.slope(0, float(loads[0]))])
        else:
            durations = level / table.slopes_of(0, loads)
        return loads * level - solver.charges(rest, durations, level)

    # A near end lighter than the axis's least load takes that load, whose
    # table already holds the cell's own output capacitance, because no
    # lighter table exists to balance against
    values = balance(table.loads)
    if values[0] > 0.0:
        first, failed = float(table.loads[0]), False
    else:
        first, failed, _ = find_root(balance, table.loads, values)
    if failed:
        return first, None, True
    state, _ = solver.advance(solver.rest(start(first), 0.0), table.time(0, first), level)
    return first, state, False


def admissible(table: Table, level: int, after: float) -> np.ndarray:
    """The load axis from the least load whose time for the level lies after a given time.

    A trial Cd whose threshold time falls at or before the step's start is
    no root, and the balance changes sign just past the least admissible
    load, so that load opens the axis.
    """
    loads = table.loads
    times = table.axis_times(level)
    later = np.flatnonzero(times > after)
    if later.size == 0:
        return loads[-1:]
    first = int(later[0])
    if first == 0:
        return loads
    low, high = loads[first - 1], loads[first]

    # brentq's own rtol, so that the edge is the one it found, without its two calls at the ends
    edge = brent(lambda load: table.time(level, load) - after, low, high, times[first - 1] - after,
                 times[first] - after, ROOT_TOLERANCE * low, BRENTQ_RTOL)
    edge = min(edge * (1.0 + ROOT_TOLERANCE), high)
    return np.concatenate([[edge], loads[first:]]) if edge < high else loads[first:]


def segment_current(table: Table, own: float, level: int, load: float) -> float:
    """Current of the driver's transistors on the table's waveform at a load, below a level."""
    below, above = table.pair(level, load)
    return _current(table, own, level, load, above - below, float(table.levels[level] - table.levels[level - 1]))


def _current(table: Table, own: float, level: int, load: float, span: float, rise: float) -> float:
    if span <= 0.0:
        raise DriverError(f"the table's times do not increase from the {table.share(level - 1):.0%} "
                          f"to the {table.share(level):.0%} level at {load * 1e15:.3g} fF")
    return (load + own) * rise / span


def step_charge(table: Table, own: float, level: int, before: float, load: float, start: float,
                end: float) -> float:
    """Charge that the driver supplies to its pin over the step to a ladder level.

    The transistors' current is read on the table's waveform between the
    two levels at the step's start, middle and end (Simpson's rule): at the
    last Cd, at the load whose waveform passes the middle voltage at the
    middle time, and at the trial Cd.  The driver's own capacitance takes
    its share at the step's actual rate, which differs from the table's
    rate at Cd while Cd is changing.
    """
    first = segment_current(table, own, level, before)
    below, above = table.pair(level, load)
    return _simpson(table, own, level, first, load, above - below, start, end)


def _simpson(table: Table, own: float, level: int, first: float, load: float, span: float, start: float,
             end: float) -> float:
    levels = table.levels
    rise = float(levels[level] - levels[level - 1])
    middle = table.load_at(level, float(levels[level - 1]) + 0.5 * rise, 0.5 * (start + end), load)
    below, above = table.pair(level, middle)
    currents = (first, _current(table, own, level, middle, above - below, rise),
                _current(table, own, level, load, span, rise))
    return (end - start) / 6.0 * (currents[0] + 4.0 * currents[1] + currents[2]) - own * rise


def step_balance(table: Table, solver: WireSolver, own: float, level: int, state, before: float):
    """Driven less absorbed charge over the step from a state to a level, as a function of trial loads.

    The function takes an array of loads and gives minus infinity where a
    load's time for the level falls at or before the state, which is no root.
    """
    target = float(table.levels[level])
    start = state.time
    first = None

    def current_before() -> float:
        # The current at the last Cd is read once a trial needs it, so that a
        # step without an admissible trial fails as it did
        nonlocal first
        if first is None:
            first = segment_current(table, own, level, before)
        return first

    def balance(loads: np.ndarray) -> np.ndarray:
        loads = np.asarray(loads, dtype=float)

        # One trial, as Brent's method asks
        if loads.size == 1:
            load = float(loads[0])
            below, end = table.pair(level, load)
            if end <= start:
                return np.array([-np.inf])
            driven = _simpson(table, own, level, current_before(), load, end - below, start, end)
            return np.array([driven - solver.charge(state, end, target)])

        # Every trial of the axis, with the load's charges in one call. The
        # table is read in plain floats, because numpy's cost per call
        # outweighs the arithmetic on arrays this short.
        trials = loads.tolist()
        times = [table.pair(level, load) for load in trials]
        later = [k for k, (_, end) in enumerate(times) if end > start]
        values = np.full(loads.size, -np.inf)
        if later:
            initial = current_before()
            ends = [times[k][1] for k in later]
            driven = [_simpson(table, own, level, initial, trials[k], times[k][1] - times[k][0], start,
                               times[k][1]) for k in later]
            values[later] = np.array(driven) - solver.charges(state, np.array(ends), target)
        return values

    return balance


def find_root(function, loads: np.ndarray,
              values: np.ndarray | None = None) -> tuple[float, bool, tuple[float, float]]:
    """First sign change of function over the load axis, refined by Brent's method.

    The function takes an array of loads and returns an array, so that the
    whole axis is evaluated in one call, and values already found on the
    axis may be given.  The times need not rise with the load, so the
    first sign change in the order of the axis is taken.  Returns the root,
    a failed flag and the bracket searched, and never raises for a
    function with no root on the axis.
    """
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(function(loads) if values is None else values, dtype=float)
    searched = (float(loads[0]), float(loads[-1]))
    for index in range(len(loads) - 1):
        low, high = values[index], values[index + 1]
        if not (np.isfinite(low) and np.isfinite(high)):
            continue
        if low == 0.0:
            return float(loads[index]), False, searched
        if low < 0.0 < high or high < 0.0 < low:
            root = brent(lambda load: float(function(np.array([load]))[0]), loads[index], loads[index + 1],
                         low, high, ROOT_TOLERANCE * loads[index], ROOT_TOLERANCE)
            return float(root), False, searched
    if values.size and values[-1] == 0.0:
        return float(loads[-1]), False, searched
    return float("nan"), True, searched


def brent(function, low: float, high: float, f_low: float, f_high: float, xtol: float, rtol: float) -> float:
    """Root of function in a bracket whose end values are known, by Brent's method.

    The iterates are those of scipy's brentq on the same bracket, which
    would spend two calls on the ends again.
    """
    previous, current = float(low), float(high)
    f_previous, f_current = float(f_low), float(f_high)
    if f_previous == 0.0:
        return previous
    if f_current == 0.0:
        return current
    block = f_block = 0.0
    step_previous = step_current = 0.0
    for _ in range(ROOT_ROUNDS):
        if f_previous != 0.0 and f_current != 0.0 and _negative(f_previous) != _negative(f_current):
            block, f_block = previous, f_previous
            step_previous = step_current = current - previous
        if abs(f_block) < abs(f_current):
            previous, current, block = current, block, current
            f_previous, f_current, f_block = f_current, f_block, f_current

        tolerance = (xtol + rtol * abs(current)) / 2.0
        bisection = (block - current) / 2.0
        if f_current == 0.0 or abs(bisection) < tolerance:
            return current

        # Interpolation or inverse quadratic extrapolation where it is short
        # enough, and bisection otherwise. A zero divisor, an infinity in C,
        # also bisects.
        trial = math.nan
        if abs(step_previous) > tolerance and abs(f_current) < abs(f_previous):
            if previous == block:
                trial = -f_current * (current - previous) / (f_current - f_previous)
            else:
                slope_previous = (f_previous - f_current) / (previous - current)
                slope_block = (f_block - f_current) / (block - current)
                divisor = slope_block * slope_previous * (f_block - f_previous)
                if divisor != 0.0:
                    trial = -f_current * (f_block * slope_block - f_previous * slope_previous) / divisor
        bound = 3.0 * abs(bisection) - tolerance
        if 2.0 * abs(trial) < (abs(step_previous) if abs(step_previous) < bound else bound):
            step_previous, step_current = step_current, trial
        else:
            step_previous = step_current = bisection

        previous, f_previous = current, f_current
        if abs(step_current) > tolerance:
            current += step_current
        else:
            current += tolerance if bisection > 0.0 else -tolerance
        f_current = float(function(current))
    raise DriverError(f"Brent's method did not settle in {ROOT_ROUNDS} rounds between "
                      f"{low * 1e15:.6g} fF and {high * 1e15:.6g} fF")


def _negative(value: float) -> bool:
    return math.copysign(1.0, value) < 0.0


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
    except TableError as error:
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
