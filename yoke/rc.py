# ---------------------------------------------------------------------------
# rc.py
# Transient solver for RC wire loads
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .errors import YokeError

# Trapezoidal steps barely damp a mode much faster than one substep, so a
# long hold on a net with short time constants rings. Such a hold must be
# cut into segments of growing length.
DEFAULT_SUBSTEPS = 20

# Up to this many modes a single end is stepped in Python floats, because
# numpy's cost per call outweighs the arithmetic on vectors this short
SCALAR_MODES = 16

# A driver voltage given at a continuation's start must match the state
START_RTOL = 1e-9
START_ATOL = 1e-12


class SolverError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Network and results
# ---------------------------------------------------------------------------


@dataclass(frozen=True, eq=False)
class Network:
    """Resistors between nodes 0..n and a grounded capacitor at each node.

    Node 0 is the driving point. Capacitances are in F and resistances in
    ohm. A resistor of zero ohm joins its two nodes into one.
    """

    capacitance: tuple[float, ...]
    resistors: tuple[tuple[int, int, float], ...]

    def __post_init__(self):
        capacitance = tuple(float(value) for value in self.capacitance)
        if not capacitance:
            raise SolverError("network has no nodes")
        for node, value in enumerate(capacitance):
            if not math.isfinite(value) or value < 0.0:
                raise SolverError(f"capacitance {value!r} F at node {node} must be finite and not negative")

        resistors = []
        for index, item in enumerate(self.resistors):
            try:
                first, second, value = item
            except (TypeError, ValueError):
                raise SolverError(f"resistor {index} must be (node, node, ohm), got {item!r}") from None
            for node in (first, second):
                if isinstance(node, bool) or not isinstance(node, (int, np.integer)) or not 0 <= node < len(capacitance):
                    raise SolverError(f"resistor {index} names node {node!r}, outside 0 to {len(capacitance) - 1}")
            if first == second:
                raise SolverError(f"resistor {index} has both ends at node {first}")
            value = float(value)
            if not math.isfinite(value) or value < 0.0:
                raise SolverError(f"resistor {index} of {value!r} ohm must be finite and not negative")
            resistors.append((int(first), int(second), value))

        object.__setattr__(self, "capacitance", capacitance)
        object.__setattr__(self, "resistors", tuple(resistors))

    @property
    def nodes(self) -> int:
        return len(self.capacitance)

    @property
    def total_capacitance(self) -> float:
        return sum(self.capacitance)


@dataclass(frozen=True, eq=False)
class State:
    time: float
    voltages: np.ndarray


@dataclass(frozen=True, eq=False)
class Solution:
    """Node voltages (points by nodes, V) and the charge (C) absorbed since times[0]."""

    times: np.ndarray
    voltages: np.ndarray
    charge: np.ndarray

    def state(self, index: int = -1) -> State:
        return State(float(self.times[index]), self.voltages[index].copy())


# ---------------------------------------------------------------------------
# Nodal equations
# ---------------------------------------------------------------------------


class _Nodes:
    """Zero-ohm groups of a network, their capacitance and the conductance between them.

    Group 0 holds the driving point, and the free groups follow in node order.
    """

    def __init__(self, network: Network):
        if network.total_capacitance == 0.0:
            raise SolverError(f"network of {network.nodes} node(s) has no capacitance (0 F at every node), "
                              "so it draws no charge; give the load a capacitance at one node at least")
        parent = list(range(network.nodes))

        def root(node: int) -> int:
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, value in network.resistors:
            if value == 0.0:
                first, second = root(first), root(second)
                if first != second:
                    parent[max(first, second)] = min(first, second)

        roots = sorted({root(node) for node in range(network.nodes)})
        number = {node: index for index, node in enumerate(roots)}
        self.group = np.array([number[root(node)] for node in range(network.nodes)], dtype=int)
        self.representative = np.array(roots, dtype=int)
        self.node_capacitance = np.array(network.capacitance)
        self.capacitance = np.zeros(len(roots))
        np.add.at(self.capacitance, self.group, self.node_capacitance)

        self.conductance = np.zeros((len(roots), len(roots)))
        for first, second, value in network.resistors:
            first, second = self.group[first], self.group[second]
            if value == 0.0 or first == second:
                continue
            self.conductance[first, first] += 1.0 / value
            self.conductance[second, second] += 1.0 / value
            self.conductance[first, second] -= 1.0 / value
            self.conductance[second, first] -= 1.0 / value

        self._check_islands()

    @property
    def free(self) -> int:
        return len(self.representative) - 1

    def _check_islands(self):
        # A resistive island without capacitance and away from the driver has
        # no defined voltage, so the nodal matrix would be singular
        count = len(self.capacitance)
        seen = np.zeros(count, dtype=bool)
        for start in range(count):
            if seen[start]:
                continue
            island, queue = [], [start]
            seen[start] = True
            while queue:
                group = queue.pop()
                island.append(group)
                for other in np.flatnonzero(self.conductance[group]):
                    if not seen[other]:
                        seen[other] = True
                        queue.append(other)
            if 0 not in island and self.capacitance[island].sum() == 0.0:
                nodes = sorted(int(node) for node in np.flatnonzero(np.isin(self.group, island)))
                names = ", ".join(str(node) for node in nodes)
                raise SolverError(f"node {names} has no capacitance and no resistive path to node 0")

    def group_voltages(self, state: State) -> np.ndarray:
        voltages = np.asarray(state.voltages, dtype=float)
        if voltages.shape != self.group.shape or not np.all(np.isfinite(voltages)):
            raise SolverError(f"state must hold {self.group.size} finite node voltages, got shape {voltages.shape}")
        return voltages[self.representative]


def _check_substeps(substeps) -> int:
    if isinstance(substeps, bool) or not isinstance(substeps, (int, np.integer)) or substeps < 1:
        raise SolverError(f"substeps must be a whole number of at least 1, got {substeps!r}")
    return int(substeps)


def _driver_points(times, voltages) -> tuple[np.ndarray, np.ndarray]:
    times = np.asarray(times, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if times.ndim != 1 or times.shape != voltages.shape or len(times) < 2:
        raise SolverError("driver needs at least two (time, voltage) points of equal count")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(voltages))):
        raise SolverError("driver times and voltages must be finite")
    if np.any(np.diff(times) <= 0.0):
        index = int(np.flatnonzero(np.diff(times) <= 0.0)[0]) + 1
        raise SolverError(f"driver time {times[index]!r} s at point {index} does not increase")
    return times, voltages


def _start_state(nodes: int, start: State | None, time: float, voltage: float) -> State:
    if start is None:
        return State(float(time), np.full(nodes, float(voltage)))
    if start.time != time or not math.isclose(start.voltages[0], voltage, rel_tol=START_RTOL, abs_tol=START_ATOL):
        raise SolverError(
            f"driver starts at {time!r} s and {voltage!r} V, "
            f"the state is at {start.time!r} s and {start.voltages[0]!r} V"
        )
    return start


def _segment_end(start: State, time: float, voltage: float) -> tuple[float, float]:
    time, voltage = float(time), float(voltage)
    if not (math.isfinite(time) and math.isfinite(voltage)):
        raise SolverError("segment end must be finite")
    if time <= start.time:
        raise SolverError(f"segment end {time!r} s is not after the state at {start.time!r} s")
    return time, voltage


def _substep_grid(times: np.ndarray, voltages: np.ndarray, substeps: int) -> tuple[np.ndarray, np.ndarray]:
    """Times and driver voltages at every substep, the first point included."""
    fraction = np.arange(1, substeps + 1) / substeps
    all_times = times[:-1, None] + np.diff(times)[:, None] * fraction
    all_times[:, -1] = times[1:]
    drive = voltages[:-1, None] + np.diff(voltages)[:, None] * fraction
    return np.concatenate([times[:1], all_times.ravel()]), np.concatenate([voltages[:1], drive.ravel()])


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------


class WireSolver:
    """Trapezoidal transient of a Network with node 0 driven by a PWL source.

    Each capacitor is a conductance 2C/h beside a current source, as in
    any trapezoidal companion model, and the substep is taken in the
    eigenbasis of the pencil of conductance and capacitance over the
    charged free nodes.  The basis is found once, so a substep of any
    length h scales each mode on its own.
    """

    def __init__(self, network: Network, substeps: int = DEFAULT_SUBSTEPS):
        self.network = network
        self.substeps = _check_substeps(substeps)
        self._nodes = nodes = _Nodes(network)
        self._last: tuple | None = None

        # Free groups with and without capacitance
        capacitance = nodes.capacitance[1:]
        among = nodes.conductance[1:, 1:]
        charged = np.flatnonzero(capacitance > 0.0)
        uncharged = np.flatnonzero(capacitance == 0.0)
        self._charged, self._uncharged = charged, uncharged

        # Uncharged nodes condensed by a Schur complement, because the
        # pencil needs a positive definite capacitance matrix. They follow
        # the charged nodes without delay.
        reduced = among[np.ix_(charged, charged)]
        self._follow = np.zeros((uncharged.size, charged.size))
        if uncharged.size:
            coupling = among[np.ix_(charged, uncharged)]
            self._follow = -np.linalg.solve(among[np.ix_(uncharged, uncharged)], coupling.T)
            reduced = reduced + coupling @ self._follow

        # Voltages are carried relative to the driver, which a settled load
        # follows exactly because every row of the conductance matrix sums
        # to zero. The driver then enters only through its slope.
        self._current_rows = among[charged]

        # Modes of the pencil, z = Q' sqrt(C) (v - u)
        self._root = np.sqrt(capacitance[charged])
        symmetric = 0.5 * (reduced + reduced.T) / np.outer(self._root, self._root)
        self._rates, self._basis = np.linalg.eigh(symmetric)
        self._projection = self._basis.T @ self._root
        self._total = float(nodes.capacitance.sum())
        self._scalar = self._rates.size <= SCALAR_MODES
        self._weights = self._projection.tolist()

    @property
    def nodes(self) -> int:
        return self.network.nodes

    # -----------------------------------------------------------------------
    # States
    # -----------------------------------------------------------------------

    def rest(self, time: float, voltage: float) -> State:
        """Every node settled at the driver's voltage."""
        return State(float(time), np.full(self.nodes, float(voltage)))

    def _modes(self, state: State) -> tuple:
        """Driver voltage, mode amplitudes, current mismatch, stored charge and columns of a state.

        The mismatch is the share of the capacitor currents that the
        amplitudes do not give, which only a state from outside the solver
        carries. The stored charge is counted from the driver's voltage, and
        the columns hold rate, projection, amplitude and mismatch of each mode.
        """
        # The method tries many ends from one state, so the last state's modes
        # are kept. A state's voltages must not be changed in place.
        if self._last is not None and self._last[0] is state:
            return self._last[1]
        group = self._nodes.group_voltages(state)
        drive = float(group[0])
        relative = group[1:] - drive
        current = -(self._current_rows @ relative)
        amplitude = self._basis.T @ (self._root * relative[self._charged])
        mismatch = self._basis.T @ (current / self._root) + self._rates * amplitude
        stored = float((np.asarray(state.voltages, dtype=float) - drive) @ self._nodes.node_capacitance)
        columns = list(zip(self._rates.tolist(), self._projection.tolist(), amplitude.tolist(), mismatch.tolist()))
        modes = (drive, amplitude, mismatch, stored, columns)
        self._last = (state, modes)
        return modes

    def _node_voltages(self, drive: np.ndarray, amplitude: np.ndarray) -> np.ndarray:
        """Node voltages (points by nodes) from driver voltages and mode amplitudes."""
        charged = (amplitude @ self._basis.T) / self._root
        group = np.empty((drive.size, self._nodes.free + 1))
        group[:, 0] = drive
        group[:, 1 + self._charged] = drive[:, None] + charged
        group[:, 1 + self._uncharged] = drive[:, None] + charged @ self._follow.T
        return group[:, self._nodes.group]

    # -----------------------------------------------------------------------
    # Substeps in the eigenbasis
    # -----------------------------------------------------------------------

    def _factors(self, durations: np.ndarray):
        """Per segment and mode: 1/(2/h + rate), the substep's decay and its push.

        A substep in which the driver rises by r maps an amplitude z to
        decay * z - push * r.
        """
        scale = (2.0 * self.substeps / durations)[:, None]
        inverse = 1.0 / (scale + self._rates)
        decay = (scale - self._rates) * inverse
        return inverse, decay, self._projection * scale * inverse

    def _powers(self, decay: np.ndarray) -> np.ndarray:
        """Powers 0 to substeps - 1 of each decay, along a new last axis."""
        powers = np.empty(decay.shape + (self.substeps,))
        powers[..., 0] = 1.0
        powers[..., 1:] = decay[..., None]
        return np.cumprod(powers, axis=-1, out=powers)

    def _ends(self, modes, rises, durations: np.ndarray) -> np.ndarray:
        """Mode amplitudes after one segment from one state, for several segments (segments by modes).

        The driver's rise is one value for all or one for each segment.
        """
        _, amplitude, mismatch, *_ = modes
        inverse, decay, push = self._factors(durations)
        powers = self._powers(decay)
        step = np.reshape(rises, (-1, 1)) / self.substeps
        last = powers[..., -1]
        return last * (decay * amplitude + inverse * mismatch) - push * step * powers.sum(axis=-1)

    def _end(self, modes, rise: float, duration: float) -> list[float]:
        """Mode amplitudes after one segment from a state, mode by mode in Python floats."""
        scale = 2.0 * self.substeps / duration
        step = rise / self.substeps
        amplitudes = []
        for rate, weight, amplitude, mismatch in modes[4]:
            inverse = 1.0 / (scale + rate)
            decay = (scale - rate) * inverse
            last, total = 1.0, 1.0
            for _ in range(self.substeps - 1):
                last *= decay
                total += last
            push = weight * scale * inverse
            amplitudes.append(last * (decay * amplitude + inverse * mismatch) - push * step * total)
        return amplitudes

    def _segments(self, modes, times: np.ndarray, voltages: np.ndarray) -> np.ndarray:
        """Mode amplitudes at every substep of a PWL driver (points after the first by modes)."""
        _, amplitude, mismatch, *_ = modes
        inverse, decay, push = self._factors(np.diff(times))
        powers = self._powers(decay)
        step = (np.diff(voltages) / self.substeps)[:, None, None]

        # Amplitude after each substep from zero, and the factor on the
        # segment's starting amplitude
        forced = -push[..., None] * step * np.cumsum(powers, axis=-1)
        forced[0] += powers[0] * (inverse[0] * mismatch)[:, None]
        homogeneous = powers * decay[..., None]

        # Segments chained in order
        starting = np.empty(decay.shape)
        for segment in range(decay.shape[0]):
            starting[segment] = amplitude
            amplitude = homogeneous[segment, :, -1] * amplitude + forced[segment, :, -1]
        every = homogeneous * starting[..., None] + forced
        return np.swapaxes(every, 1, 2).reshape(decay.shape[0] * self.substeps, decay.shape[1])

    # -----------------------------------------------------------------------
    # Runs
    # -----------------------------------------------------------------------

    def run(self, times, voltages, start: State | None = None) -> Solution:
        """Transient over a PWL driver, from rest or from a given state.

        A given state must be at times[0] with node 0 at voltages[0].
        """
        times, voltages = _driver_points(times, voltages)
        start = _start_state(self.nodes, start, times[0], voltages[0])
        modes = self._modes(start)
        all_times, drive = _substep_grid(times, voltages, self.substeps)
        amplitude = self._segments(modes, times, voltages)
        node_voltages = np.vstack([np.asarray(start.voltages, dtype=float)[None],
                                   self._node_voltages(drive[1:], amplitude)])
        charge = (node_voltages - node_voltages[0]) @ self._nodes.node_capacitance
        return Solution(all_times, node_voltages, charge)

    def advance(self, start: State, time: float, voltage: float) -> tuple[State, float]:
        """Drive node 0 linearly from the state to (time, voltage).

        Returns the new state and the charge (C) absorbed by the load over
        the segment.
        """
        time, voltage = _segment_end(start, time, voltage)
        modes = self._modes(start)
        if self._scalar:
            amplitude = np.array([self._end(modes, voltage - modes[0], time - start.time)])
        else:
            amplitude = self._ends(modes, voltage - modes[0], np.array([time - start.time]))
        voltages = self._node_voltages(np.array([voltage]), amplitude)[0]
        charge = float((voltages - np.asarray(start.voltages, dtype=float)) @ self._nodes.node_capacitance)
        return State(time, voltages), charge

    def charge(self, start: State, time: float, voltage: float) -> float:
        """Charge (C) absorbed from the state to (time, voltage), as advance() gives it."""
        time, voltage = _segment_end(start, time, voltage)
        modes = self._modes(start)
        rise = voltage - modes[0]
        if not self._scalar:
            return float(self.charges(start, [time], voltage)[0])
        amplitude = self._end(modes, rise, time - start.time)
        return self._total * rise + sum(end * weight for end, weight in zip(amplitude, self._weights)) - modes[3]

    def charges(self, start: State, times, voltage: float) -> np.ndarray:
        """Charge (C) absorbed from the state to each of several ends at one driver voltage, in one call."""
        times = np.asarray(times, dtype=float)
        voltage = float(voltage)
        durations = times - start.time
        if times.ndim != 1 or not (math.isfinite(voltage) and ((durations > 0.0) & (durations < math.inf)).all()):
            if times.ndim != 1 or not (math.isfinite(voltage) and np.isfinite(times).all()):
                raise SolverError("segment ends must be a row of finite times, with one finite voltage")
            raise SolverError(f"segment end {float(times[durations <= 0.0][0])!r} s is not after "
                              f"the state at {start.time!r} s")
        modes = self._modes(start)
        rise = voltage - modes[0]
        return self._total * rise + self._ends(modes, rise, durations) @ self._projection - modes[3]


def solve(network: Network, times, voltages, substeps: int = DEFAULT_SUBSTEPS) -> Solution:
    """Transient of a network from rest at the driver's first voltage."""
    return WireSolver(network, substeps).run(times, voltages)


# ---------------------------------------------------------------------------
# Direct form
# ---------------------------------------------------------------------------


def solve_direct(network: Network, times, voltages, substeps: int = DEFAULT_SUBSTEPS,
                 start: State | None = None) -> Solution:
    """The same companion network solved by inverting its nodal matrix at each substep length.

    Kept as a second source for the eigenbasis solver.
    """
    substeps = _check_substeps(substeps)
    nodes = _Nodes(network)
    times, voltages = _driver_points(times, voltages)
    start = _start_state(network.nodes, start, times[0], voltages[0])
    free = nodes.free
    capacitance = nodes.capacitance[1:]
    among = nodes.conductance[1:, 1:]
    drive_column = nodes.conductance[1:, 0]

    # State [v, i] of the free groups, with i zero where there is no capacitor
    group = nodes.group_voltages(start)
    current = -(among @ group[1:] + drive_column * group[0])
    current[capacitance == 0.0] = 0.0
    vector = np.concatenate([group[1:], current])

    all_times, drive = _substep_grid(times, voltages, substeps)
    recorded = np.empty((drive.size, free))
    recorded[0] = group[1:]
    identity = np.eye(free)
    for segment in range(len(times) - 1):
        length = (times[segment + 1] - times[segment]) / substeps
        companion = 2.0 * capacitance / length
        inverse = np.linalg.inv(among + np.diag(companion))

        # History source J = 2C/h v + i, then i' = 2C/h (v' - v) - i
        matrix = np.empty((2 * free, 2 * free))
        matrix[:free] = inverse @ np.hstack([np.diag(companion), identity])
        matrix[free:] = companion[:, None] * matrix[:free]
        matrix[free:, :free] -= np.diag(companion)
        matrix[free:, free:] -= identity
        column = np.concatenate([-inverse @ drive_column, -companion * (inverse @ drive_column)])

        for index in range(1, substeps + 1):
            point = segment * substeps + index
            vector = matrix @ vector + column * drive[point]
            recorded[point] = vector[:free]

    node_voltages = np.column_stack([drive, recorded])[:, nodes.group]
    node_voltages[0] = np.asarray(start.voltages, dtype=float)
    charge = (node_voltages - node_voltages[0]) @ nodes.node_capacitance
    return Solution(all_times, node_voltages, charge)


# ---------------------------------------------------------------------------
# Elmore delay
# ---------------------------------------------------------------------------


def elmore(network: Network, node: int) -> float:
    """Elmore delay (s) from node 0 to a node of an RC tree.

    Each resistor on the path from node 0 counts with the whole capacitance
    beyond it.
    """
    if isinstance(node, bool) or not isinstance(node, (int, np.integer)) or not 0 <= node < network.nodes:
        raise SolverError(f"node {node!r} is outside 0 to {network.nodes - 1}")
    if len(network.resistors) >= network.nodes:
        raise SolverError(f"network has {len(network.resistors)} resistors on {network.nodes} nodes, "
                          "so it holds a loop and is not a tree; the Elmore delay here is defined for trees")

    # Tree walked from node 0
    neighbours: list[list[tuple[int, float]]] = [[] for _ in range(network.nodes)]
    for first, second, value in network.resistors:
        neighbours[first].append((second, value))
        neighbours[second].append((first, value))
    parent = [-1] * network.nodes
    resistance = [0.0] * network.nodes
    order = [0]
    parent[0] = 0
    for current in order:
        for other, value in neighbours[current]:
            if parent[other] < 0:
                parent[other] = current
                resistance[other] = value
                order.append(other)
    unreached = [index for index in range(network.nodes) if parent[index] < 0]
    if unreached:
        raise SolverError(f"node {', '.join(str(index) for index in unreached)} has no resistive path to node 0")

    # Capacitance beyond each node
    beyond = list(network.capacitance)
    for current in reversed(order[1:]):
        beyond[parent[current]] += beyond[current]

    delay = 0.0
    while node != 0:
        delay += resistance[node] * beyond[node]
        node = parent[node]
    return delay
