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

# Step matrices kept per solver, oldest dropped first
CACHED_STEPS = 32

# Above this many free nodes a segment's end is reached by stepping, which
# is then cheaper than raising the substep map to its power
POWER_NODES = 32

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
# Solver
# ---------------------------------------------------------------------------


class WireSolver:
    """Trapezoidal transient of a Network with node 0 driven by a PWL source."""

    def __init__(self, network: Network, substeps: int = DEFAULT_SUBSTEPS):
        if isinstance(substeps, bool) or not isinstance(substeps, (int, np.integer)) or substeps < 1:
            raise SolverError(f"substeps must be a whole number of at least 1, got {substeps!r}")
        self.network = network
        self.substeps = int(substeps)
        self._cache: dict[float, tuple[np.ndarray, np.ndarray]] = {}

        # Zero-ohm groups
        parent = list(range(network.nodes))

        def root(node: int) -> int:
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def join(first: int, second: int):
            first, second = root(first), root(second)
            if first != second:
                parent[max(first, second)] = min(first, second)

        for first, second, value in network.resistors:
            if value == 0.0:
                join(first, second)

        # Group 0 holds the driving point, free groups follow in node order
        roots = sorted({root(node) for node in range(network.nodes)})
        number = {node: index for index, node in enumerate(roots)}
        self._group = np.array([number[root(node)] for node in range(network.nodes)], dtype=int)
        self._representative = np.array(roots, dtype=int)
        self._free = len(roots) - 1
        self._node_capacitance = np.array(network.capacitance)
        group_capacitance = np.zeros(len(roots))
        np.add.at(group_capacitance, self._group, self._node_capacitance)
        self._capacitance = group_capacitance[1:]
        self._uncharged = self._capacitance == 0.0

        # Conductance matrix over groups
        conductance = np.zeros((len(roots), len(roots)))
        for first, second, value in network.resistors:
            first, second = self._group[first], self._group[second]
            if value == 0.0 or first == second:
                continue
            conductance[first, first] += 1.0 / value
            conductance[second, second] += 1.0 / value
            conductance[first, second] -= 1.0 / value
            conductance[second, first] -= 1.0 / value
        self._g_free = conductance[1:, 1:]
        self._g_drive = conductance[1:, 0]

        self._check_topology(conductance, group_capacitance)

    def _check_topology(self, conductance: np.ndarray, group_capacitance: np.ndarray):
        # A resistive island without capacitance and away from the driver has
        # no defined voltage, so the nodal matrix would be singular
        seen = np.zeros(len(group_capacitance), dtype=bool)
        for start in range(len(group_capacitance)):
            if seen[start]:
                continue
            island, queue = [], [start]
            seen[start] = True
            while queue:
                group = queue.pop()
                island.append(group)
                for other in np.flatnonzero(conductance[group]):
                    if not seen[other]:
                        seen[other] = True
                        queue.append(other)
            if 0 not in island and group_capacitance[island].sum() == 0.0:
                nodes = sorted(int(node) for node in np.flatnonzero(np.isin(self._group, island)))
                names = ", ".join(str(node) for node in nodes)
                raise SolverError(f"node {names} has no capacitance and no resistive path to node 0")

    @property
    def nodes(self) -> int:
        return self.network.nodes

    # -----------------------------------------------------------------------
    # States
    # -----------------------------------------------------------------------

    def rest(self, time: float, voltage: float) -> State:
        """Every node settled at the driver's voltage."""
        return State(float(time), np.full(self.nodes, float(voltage)))

    def _state_vector(self, state: State) -> np.ndarray:
        voltages = np.asarray(state.voltages, dtype=float)
        if voltages.shape != (self.nodes,) or not np.all(np.isfinite(voltages)):
            raise SolverError(f"state must hold {self.nodes} finite node voltages, got shape {voltages.shape}")
        group_voltage = voltages[self._representative]
        free = group_voltage[1:]

        # Capacitor currents from KCL at the free nodes, zero where there is no capacitor
        current = -(self._g_free @ free + self._g_drive * group_voltage[0])
        current[self._uncharged] = 0.0
        return np.concatenate([free, current])

    def _node_voltages(self, drive: float, vector: np.ndarray) -> np.ndarray:
        return np.concatenate([[drive], vector[: self._free]])[self._group]

    # -----------------------------------------------------------------------
    # Companion step
    # -----------------------------------------------------------------------

    def _step(self, length: float) -> tuple[np.ndarray, np.ndarray]:
        """Map of the state [v, i] over one substep, and its column for the driver."""
        if length in self._cache:
            return self._cache[length]

        free = self._free
        identity = np.eye(free)
        companion = 2.0 * self._capacitance / length
        inverse = np.linalg.inv(self._g_free + np.diag(companion))

        # History source J = 2C/h v + i of each capacitor
        history = np.hstack([np.diag(companion), identity])

        matrix = np.empty((2 * free, 2 * free))
        drive = np.empty(2 * free)
        matrix[:free] = inverse @ history
        drive[:free] = -inverse @ self._g_drive

        # Capacitor current after the substep, i' = 2C/h (v' - v) - i
        matrix[free:] = companion[:, None] * matrix[:free]
        matrix[free:, :free] -= np.diag(companion)
        matrix[free:, free:] -= identity
        drive[free:] = companion * drive[:free]

        if len(self._cache) >= CACHED_STEPS:
            del self._cache[next(iter(self._cache))]
        self._cache[length] = (matrix, drive)
        return matrix, drive

    def _segment(self, vector: np.ndarray, start: float, end: float, duration: float, record=None):
        if self._free == 0:
            return vector
        matrix, drive = self._step(duration / self.substeps)
        for index in range(1, self.substeps + 1):
            vector = matrix @ vector + drive * (start + (end - start) * index / self.substeps)
            if record is not None:
                record[index - 1] = vector[: self._free]
        return vector

    def _jump(self, vector: np.ndarray, start: float, end: float, duration: float) -> np.ndarray:
        """Final state of a segment, from a power of the substep map."""
        if self._free == 0 or self._free > POWER_NODES:
            return self._segment(vector, start, end, duration)

        # Driver ramp carried in the state as [v, i, u, 1]
        matrix, drive = self._step(duration / self.substeps)
        size = len(vector)
        rise = (end - start) / self.substeps
        ramp = np.zeros((size + 2, size + 2))
        ramp[:size, :size] = matrix
        ramp[:size, size] = drive
        ramp[:size, size + 1] = drive * rise
        ramp[size, size] = 1.0
        ramp[size, size + 1] = rise
        ramp[size + 1, size + 1] = 1.0

        whole = np.linalg.matrix_power(ramp, self.substeps)
        return whole[:size, :size] @ vector + whole[:size, size] * start + whole[:size, size + 1]

    # -----------------------------------------------------------------------
    # Runs
    # -----------------------------------------------------------------------

    def run(self, times, voltages, start: State | None = None) -> Solution:
        """Transient over a PWL driver, from rest or from a given state.

        A given state must be at times[0] with node 0 at voltages[0].
        """
        times = np.asarray(times, dtype=float)
        voltages = np.asarray(voltages, dtype=float)
        if times.ndim != 1 or times.shape != voltages.shape or len(times) < 2:
            raise SolverError("driver needs at least two (time, voltage) points of equal count")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(voltages))):
            raise SolverError("driver times and voltages must be finite")
        if np.any(np.diff(times) <= 0.0):
            index = int(np.flatnonzero(np.diff(times) <= 0.0)[0]) + 1
            raise SolverError(f"driver time {times[index]!r} s at point {index} does not increase")

        if start is None:
            start = self.rest(times[0], voltages[0])
        elif start.time != times[0] or not math.isclose(start.voltages[0], voltages[0], rel_tol=START_RTOL, abs_tol=START_ATOL):
            raise SolverError(
                f"driver starts at {times[0]!r} s and {voltages[0]!r} V, "
                f"the state is at {start.time!r} s and {start.voltages[0]!r} V"
            )
        vector = self._state_vector(start)

        substeps = self.substeps
        count = 1 + substeps * (len(times) - 1)
        all_times = np.empty(count)
        drive = np.empty(count)
        free = np.empty((count, self._free))
        all_times[0], drive[0], free[0] = times[0], voltages[0], vector[: self._free]

        fraction = np.arange(1, substeps + 1) / substeps
        for segment in range(len(times) - 1):
            rows = slice(1 + segment * substeps, 1 + (segment + 1) * substeps)
            t0, t1 = times[segment], times[segment + 1]
            v0, v1 = voltages[segment], voltages[segment + 1]
            all_times[rows] = t0 + (t1 - t0) * fraction
            all_times[rows.stop - 1] = t1
            drive[rows] = v0 + (v1 - v0) * fraction
            vector = self._segment(vector, v0, v1, t1 - t0, record=free[rows])

        node_voltages = np.column_stack([drive, free])[:, self._group]
        node_voltages[0] = np.asarray(start.voltages, dtype=float)
        charge = (node_voltages - node_voltages[0]) @ self._node_capacitance
        return Solution(all_times, node_voltages, charge)

    def advance(self, start: State, time: float, voltage: float) -> tuple[State, float]:
        """Drive node 0 linearly from the state to (time, voltage).

        Returns the new state and the charge (C) absorbed by the load over
        the segment.
        """
        time, voltage = float(time), float(voltage)
        if not (math.isfinite(time) and math.isfinite(voltage)):
            raise SolverError("segment end must be finite")
        if time <= start.time:
            raise SolverError(f"segment end {time!r} s is not after the state at {start.time!r} s")
        vector = self._state_vector(start)
        vector = self._jump(vector, float(start.voltages[0]), voltage, time - start.time)
        voltages = self._node_voltages(voltage, vector)
        charge = float((voltages - np.asarray(start.voltages, dtype=float)) @ self._node_capacitance)
        return State(time, voltages), charge


def solve(network: Network, times, voltages, substeps: int = DEFAULT_SUBSTEPS) -> Solution:
    """Transient of a network from rest at the driver's first voltage."""
    return WireSolver(network, substeps).run(times, voltages)
