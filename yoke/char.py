# ---------------------------------------------------------------------------
# char.py
# Characterisation of one cell at one corner
# ---------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import functools
import re
import sys
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid
from .cache import MAX_LOAD_SECTION, Cache, CacheError, Point, cache_key
from .cells import ArcSpec, CellError, CellSpec, derive_arcs, lef_area, truth_table
from .deck import State, arc_label, deck_text, node_name, source_name, states_of
from .errors import YokeError
from .measure import LADDER, MeasureError, charge, ladder_times
from .model import (CellModel, Conventions, Corner, InputPin, OutputPin, Table, ThresholdModel,
                    ThresholdTable, TimingArc)
from .ngspice import Session, SessionError, SimulationError, read_raw, write_vector
from .table import LADDER_LOOKUP

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BASE_SLEWS = 7
BASE_LOADS = 10
MIN_SLEW = 10e-12
MIN_LOAD = 0.5e-15

# The threshold model reaches far past the Liberty load axis, because the
# dynamic capacitance of a resistive load late in a transition can be tens
# of times the load's total capacitance. Six base loads cover it where the
# model's cubic lookup meets the ladder rule, and the refinement adds the
# rest.
EXTRA_LOADS = 6
EXTRA_LOAD_FACTOR = 32.0

# The threshold model's extra loads are refined too, up to this many points
# above max_capacitance, and every ladder time to three quarters of the
# bound, which the playback check holds at unseen points
EXTRA_CAP = 16

# Loads below the Liberty axis for the threshold model only, because the
# dynamic capacitance of a small near-end capacitance behind a large
# resistance starts below it
LOW_LOADS = (0.02e-15, 0.1e-15)
SETTLED = grid.SETTLED
LADDER_RULE = grid.Rule(0.75 * grid.BOUND_PCT, 0.75 * grid.BOUND_PS, lookup=LADDER_LOOKUP)

WINDOW_RETRIES = 3
WINDOW_GROWTH = 4.0
MAX_LOAD_ITERATIONS = 8
MAX_LOAD_TOLERANCE = 0.005
LEAD_TIME = 20e-12
STEP_SHARE = 0.02
MIN_STEP = 0.02e-12

# Forced time points over the slow start of each edge, from half the time
# to the 1% crossing to twice the 1% to 5% time past it: a tenth of the 1%
# to 5% time apart, and no more than EARLY_POINTS of them
EARLY_SHARE = 0.1
EARLY_POINTS = 50

# Forced points along each input ramp, because a heavy load's maximum step
# can be longer than the ramp, which moved every crossing of nand2_1 at
# 650.7 ps and 3.5 pF by 13 ps
RAMP_POINTS = 20
MIN_SPACING = 0.05e-12
RAIL_TOLERANCE = 0.1


LIBERTY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Causes of the refinement's transients: the base grid and its midpoints,
# splits for the Liberty tables, and splits for ladder times on, below and
# above the Liberty load axis
CAUSES = ("base", "liberty", "ladder", "below", "above")


class CharacterisationError(YokeError):
    pass


class TruthTableError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Estimate:
    """Window, output transition and forced points expected at a point.

    The forced points run from begin to end after each input edge's start,
    spacing apart, and cover the output's slow start from 1% to 5%.
    """

    window: float
    transition: float
    begin: float
    end: float
    spacing: float


@dataclass(frozen=True)
class Seen:
    """What one transient showed, for the estimates of the points after it.

    first is the earliest time from an input edge's start to the output's
    1% crossing, onset the shortest time from 1% to 5%, and last the latest
    time from an edge's start to 1% plus twice its onset.
    """

    slew: float
    load: float
    tail: float
    transition: float
    first: float
    onset: float
    last: float


@dataclass(frozen=True)
class Timing:
    """The input edge, stop time and time steps of one transient.

    Each transient holds one input edge and starts from the DC operating
    point of the edge's initial input vector.
    """

    input_edge: str
    ramp: float
    start: float
    stop: float
    step: float
    forced: np.ndarray
    reference: float

    @property
    def rising(self) -> bool:
        return self.input_edge == "rise"


@dataclass
class ArcMiss:
    """An arc left out of the Liberty or, where edge is given, one side state and edge left out of the threshold model."""

    arc: str
    reason: str
    error_pct: float | None = None
    edge: str | None = None


@dataclass
class Ledger:
    """Transients of one arc's refinement, each counted for the cause of the point that ran it."""

    maximum: float
    origins: grid.Origins | None = None
    spent: dict[str, int] = field(default_factory=lambda: dict.fromkeys(CAUSES, 0))

    def cause(self, origin: grid.Origin) -> str:
        if origin.round == 0:
            return "base"
        if origin.table in LIBERTY_TABLES:
            return "liberty"
        low, high = origin.loads
        if high <= MIN_LOAD * (1.0 + 1e-9):
            return "below"
        if low >= self.maximum * (1.0 - 1e-9):
            return "above"
        return "ladder"


@dataclass
class ArcResult:
    """One arc with all its side states, as written or left out."""

    index: int
    label: str
    timing: TimingArc | None = None
    thresholds: list[ThresholdTable] = field(default_factory=list)
    refinement: dict | None = None
    miss: ArcMiss | None = None
    ladder_misses: list[ArcMiss] = field(default_factory=list)
    failure: str | None = None
    capacitances: dict[str, tuple[float, float]] = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Characteriser
# ---------------------------------------------------------------------------


class Characteriser:
    """One cell at one corner in one live ngspice session."""

    def __init__(self, cell: CellSpec, corner: Corner, conventions: Conventions,
                 models: Path, folder: Path, cache_folder: Path | None,
                 simulator: str, stamp: str, deck: str = "char.sp", loads: str | None = None):
        if conventions.slew_derate != 1.0:
            raise CharacterisationError(
                f"slew_derate_from_library {conventions.slew_derate} is not supported; 1.0 is")
        self.cell = cell
        self.corner = corner
        self.conventions = conventions
        self.folder = Path(folder)
        self.deck = deck_text(cell, corner, models, deck, loads)
        self.deck_path = self.folder / f"{cell.name}.sp"
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            self.deck_path.write_text(self.deck)
        except OSError as error:
            raise SessionError(f"cannot write the deck {self.deck_path} ({error.strerror or error}); "
                               "give an output folder that can be written") from None
        self.cache_folder = cache_folder
        self.key = cache_key(self.deck, simulator, stamp, LADDER, conventions)
        self.caches: dict[str, Cache] = {}
        self.section = "points"
        self.session: Session | None = None
        self.transients = 0
        self.model_loads = 0
        self.estimates: dict[State, dict[str, Seen]] = {}

    # cache sections

    @property
    def cache(self) -> Cache:
        if self.section not in self.caches:
            self.caches[self.section] = Cache(self.cache_folder, self.key, self.section)
        return self.caches[self.section]

    @property
    def hits(self) -> int:
        return sum(cache.hits for cache in self.caches.values())

    # session

    def open(self) -> None:
        if self.session is None:
            self.model_loads += 1
            self.session = Session(self.folder, self.deck_path).__enter__()
            self.session.run(["set filetype=binary"])

    def close(self) -> None:
        if self.session is not None:
            self.session.close()
            self.session = None

        # A cache file that cannot be written costs the next run its time,
        # never this run its models
        for cache in self.caches.values():
            try:
                cache.save()
            except CacheError as error:
                print(f"yoke char: {error}; this run's models are not affected", file=sys.stderr, flush=True)

    def abort(self) -> None:
        """End the session at once and keep no new cache entry."""
        if self.session is not None:
            self.session.kill()
            self.session = None

    def _pwl(self, pin: str, values: list[float]) -> str:
        return f"alter @{source_name(pin)}[pwl] = [ " + " ".join(f"{value:.6e}" for value in values) + " ]"

    def _pwl_times(self, source: str, times: np.ndarray) -> list[str]:
        """Commands that set a source's PWL corners to the given times, all at 0 V.

        ngspice reads typed commands a character at a time, at about 4 us
        each, so the times go through a rawfile rather than the pipe.
        """
        name = f"{source}_times"

        # Rounded to the ten digits that the typed alter carried, to keep the
        # results of earlier runs and their cache. A breakpoint moved by its
        # last bits changes the step sequence, which moved ladder times of
        # aoi22_1 at 650.7 ps and 1.7 pF by up to 6 ps.
        times = np.array([float(f"{value:.9e}") for value in times])
        pairs = np.column_stack([times, np.zeros_like(times)]).ravel()
        write_vector(self.folder / f"{name}.raw", name, pairs)
        return [f"load {name}.raw", f"alter @{source}[pwl] = {name}"]

    # truth table

    def check_truth_table(self) -> None:
        self.open()
        vdd = self.corner.vdd
        for vector, expected in truth_table(self.cell):
            commands = [self._pwl(pin, [0.0, vdd * value]) for pin, value in vector.items()]
            commands.append("op")
            commands += [f"print v({node_name(pin)})" for pin in self.cell.outputs]
            lines = self.session.run(commands)
            for pin, value in expected.items():
                level = _printed(lines, f"v({node_name(pin)})")
                target = vdd * value
                if abs(level - target) > RAIL_TOLERANCE * vdd:
                    inputs = " ".join(f"{name}={bit}" for name, bit in vector.items())
                    raise TruthTableError(
                        f"{self.cell.name}: with {inputs}, {pin} settles at {level:.3f} V "
                        f"where the function gives {value}")

    # one transient

    def _estimate(self, state: State, slew: float, load: float) -> Estimate:
        """Settling window, output transition and early crossings expected at a point."""
        seen = list(self.estimates.get(state, {}).values())
        ramp = slew / self.conventions.slew_span
        if not seen:
            tail = 100e-12 + 2.0 * 20e3 * load
            transition = tail / 3.0
            return Estimate(tail, transition, 0.0, ramp + tail, (ramp + tail) / EARLY_POINTS)
        nearest = min(seen, key=lambda item: abs(np.log(item.load / load)) + abs(np.log(item.slew / slew)))
        ratio = load / nearest.load

        # A lighter load is taken to have a shorter transition, by the square
        # root of the ratio, so the time step stays on the fine side
        transition = nearest.transition * (ratio if ratio >= 1.0 else np.sqrt(ratio))
        transition = max(transition, 0.05 * slew, 0.5e-12)

        # The tail after a slow ramp can be near zero at a light load, so the
        # window also scales with the expected transition
        window = max(2.0 * nearest.tail * max(ratio, 1.0), 4.0 * transition, 30e-12)

        # The forced points start no later, end no sooner and lie no further
        # apart than at the nearest point, so they err on the fine side
        shrink, grow = min(ratio, 1.0), max(ratio, 1.0)
        return Estimate(window, transition, 0.5 * nearest.first * shrink, nearest.last * grow,
                        EARLY_SHARE * nearest.onset * shrink)

    def point(self, state: State, slew: float, load: float) -> Point:
        key = f"{state.label}|{slew:.6e}|{load:.6e}"
        if key in self.cache.points:
            self.cache.hits += 1
            point = self.cache.points[key]

            # A point from the cache counts for the estimates as it would have
            # when simulated, so that a partly cached arc runs the same steps
            known = self.estimates.setdefault(state, {})
            if key not in known:
                known[key] = self._seen(slew, load, point)
            return point
        self.open()
        estimate = self._estimate(state, slew, load)
        failure = None
        for attempt in range(WINDOW_RETRIES + 1):
            try:
                point, seen = self._transient(state, slew, load, estimate)
                break
            except MeasureError as error:
                failure = error
                estimate = dataclasses.replace(estimate, window=estimate.window * WINDOW_GROWTH)
        else:
            raise CharacterisationError(
                f"{self.cell.name} {state.label} slew {slew * 1e12:.2f} ps load {load * 1e15:.3f} fF: "
                f"{failure} after {WINDOW_RETRIES} longer windows")
        self.estimates.setdefault(state, {})[key] = seen
        self.cache.points[key] = point
        return point

    def _seen(self, slew: float, load: float, point: Point) -> Seen:
        """What a point showed, for the estimates of the points after it."""
        ramp = slew / self.conventions.slew_span
        offset = (1.0 - self.conventions.input_threshold_fall) * ramp
        first, second = point.first, point.second
        tail = max(first[-1] + offset - ramp, second[-1] + offset - ramp, 0.0)
        measured = max(first[_index(0.8)] - first[_index(0.2)], second[_index(0.8)] - second[_index(0.2)])
        return Seen(slew, load, tail, measured, *onsets(first, second, offset, offset))

    def timing(self, slew: float, estimate: Estimate, input_edge: str, fineness: float = 1.0) -> Timing:
        if input_edge not in ("rise", "fall"):
            raise CharacterisationError(f"input edge '{input_edge}' is neither rise nor fall")
        ramp = slew / self.conventions.slew_span
        start = LEAD_TIME
        stop = start + ramp + estimate.window
        step = max(STEP_SHARE * estimate.transition, MIN_STEP) / fineness

        # ngspice takes a time point at every corner of a PWL source, so a
        # source that drives nothing sets fine points over the slow start
        # of the edge, where the maximum step alone would be too coarse
        corners = np.array([start, start + ramp, stop])
        ramp_points = [ramp_times(start, ramp, fineness, corners)] if step > ramp / RAMP_POINTS / fineness else []
        forced = np.unique(np.concatenate([forced_times(start, estimate, fineness, corners), *ramp_points]))
        forced = forced[np.diff(np.concatenate([[0.0], forced])) > MIN_SPACING]
        threshold = self.conventions.input_threshold_rise if input_edge == "rise" else \
            1.0 - self.conventions.input_threshold_fall
        return Timing(input_edge, ramp, start, stop, step, forced, start + threshold * ramp)

    def simulate(self, state: State, load: float | None, timing: Timing, probes: list[str],
                 extra: list[str] = ()) -> dict[str, np.ndarray]:
        """One transient of one input edge; returns time and each probe.

        The input is held at its starting level up to the edge, so the run
        begins at the DC operating point of the edge's initial vector. A
        load of None leaves the deck's own load as it is.
        """
        self.open()
        vdd = self.corner.vdd
        low, high = (0.0, vdd) if timing.rising else (vdd, 0.0)
        commands = [self._pwl(pin, [0.0, vdd * value]) for pin, value in state.side]
        commands.append(self._pwl(state.related_pin, [
            0.0, low, timing.start, low, timing.start + timing.ramp, high]))
        commands += self._pwl_times("vgrid", np.concatenate([[0.0], timing.forced]))
        commands += list(extra)
        if load is not None:
            commands.append(f"alter cload_{state.pin.lower()} {load:.6e}")
        commands.append(f"tran {timing.step:.4e} {timing.stop:.6e} 0 {timing.step:.4e}")
        wave = self.folder / "point.raw"
        commands.append(f"write {wave.name} " + " ".join(probes))

        # ngspice keeps every transient's vectors until told otherwise, and
        # thousands of them slow the session down and fill the memory
        commands.append("destroy all")
        if wave.exists():
            wave.unlink()
        self.session.run(commands)
        self.transients += 1

        names, table = read_raw(wave)
        if len(names) != len(probes) + 1 or names[0] != "time":
            raise SimulationError(f"{self.cell.name} {state.label}: {wave} holds {', '.join(names)}, "
                                  f"not time and the {len(probes)} probes asked for")
        time_axis = table[:, 0]
        if time_axis.size < 2 or np.any(np.diff(time_axis) < 0.0):
            raise SimulationError(f"{self.cell.name} {state.label}: {wave} holds {time_axis.size} time points "
                                  f"that do not run forward from 0 to {timing.stop:.4g} s")

        # A waveform that does not end at this transient's stop time came
        # from another run, so it is refused rather than measured
        stop = timing.stop
        if abs(time_axis[-1] - stop) > 1e-6 * stop or time_axis[0] != 0.0:
            raise SimulationError(
                f"{self.cell.name} {state.label}: {wave} spans {time_axis[0]:.4g} to "
                f"{time_axis[-1]:.4g} s, not 0 to {stop:.4g} s; another run may be using "
                f"{self.folder}")
        return {"time": time_axis, **{probe: table[:, index + 1] for index, probe in enumerate(probes)}}

    def output_edge(self, state: State, timing: Timing) -> str:
        return state.output_edges()[0 if timing.rising else 1]

    def edge_times(self, state: State, timing: Timing, time_axis: np.ndarray,
                   voltage: np.ndarray) -> np.ndarray:
        """Ladder times of the output edge of one node, from the input's 50% point."""
        rising = self.output_edge(state, timing) == "rise"
        return ladder_times(time_axis, voltage, self.corner.vdd, rising, timing.reference,
                            timing.start, timing.stop)

    def _edge(self, state: State, load: float, timing: Timing) -> tuple[np.ndarray, float]:
        """Ladder times and input charge of one input edge."""
        vdd = self.corner.vdd
        output = f"v({node_name(state.pin)})"
        current = f"i({source_name(state.related_pin)})"
        vectors = self.simulate(state, load, timing, [output, current])
        time_axis, out = vectors["time"], vectors[output]

        edge = self.output_edge(state, timing)
        expected = 0.0 if edge == "rise" else vdd
        if abs(out[0] - expected) > RAIL_TOLERANCE * vdd:
            raise CharacterisationError(
                f"{self.cell.name} {state.label}: output starts at {out[0]:.3f} V before the input "
                f"{timing.input_edge}s, not at the {'low' if edge == 'rise' else 'high'} rail")
        times = self.edge_times(state, timing, time_axis, out)
        delivered = charge(time_axis, vectors[current], timing.start, timing.stop)
        return times, -delivered if timing.rising else delivered

    def _transient(self, state: State, slew: float, load: float, estimate: Estimate,
                   fineness: float = 1.0) -> tuple[Point, Seen]:
        """Both edges at one point, each in a transient of its own; fineness divides every time step."""
        first, first_charge = self._edge(state, load, self.timing(slew, estimate, "rise", fineness))
        second, second_charge = self._edge(state, load, self.timing(slew, estimate, "fall", fineness))
        point = Point(first, second, first_charge, second_charge)
        return point, self._seen(slew, load, point)

    # tables

    def nldm(self, state: State, slews: np.ndarray, loads: np.ndarray,
             where: np.ndarray | None = None) -> dict[str, np.ndarray]:
        """Delay and transition tables of one state, by output edge, NaN at points outside where."""
        if where is None:
            where = np.ones((len(slews), len(loads)), dtype=bool)
        tables = {name: np.full((len(slews), len(loads)), np.nan) for name in LIBERTY_TABLES}
        for i, j in zip(*np.nonzero(where)):
            point = self.point(state, slews[i], loads[j])
            for edge, times in zip(state.output_edges(), (point.first, point.second)):
                tables[f"cell_{edge}"][i, j] = times[_index(self._output_threshold(edge))]
                tables[f"{edge}_transition"][i, j] = self._transition(edge, times)
        return tables

    def _output_threshold(self, edge: str) -> float:
        if edge == "rise":
            return self.conventions.output_threshold_rise
        return 1.0 - self.conventions.output_threshold_fall

    def _transition(self, edge: str, times: np.ndarray) -> float:
        conventions = self.conventions
        if edge == "rise":
            low, high = conventions.slew_lower_rise, conventions.slew_upper_rise
            return times[_index(high)] - times[_index(low)]
        low, high = 1.0 - conventions.slew_upper_fall, 1.0 - conventions.slew_lower_fall
        return times[_index(high)] - times[_index(low)]

    def slowest_tables(self, states: list[State], slews, loads, where=None) -> dict[str, np.ndarray]:
        per_state = [self.nldm(state, slews, loads, where) for state in states]
        return {name: grid.slowest([tables[name] for tables in per_state]) for name in per_state[0]}

    # maximum load

    def max_load(self, states: list[State]) -> float:
        """Load at which the slowest output transition reaches the library limit."""
        target = self.conventions.default_max_transition
        slew = target
        self.section = MAX_LOAD_SECTION

        def slowest_transition(load: float) -> float:
            tables = self.slowest_tables(states, np.array([slew]), np.array([load]))
            return max(tables["rise_transition"][0, 0], tables["fall_transition"][0, 0])

        loads = [50e-15, 200e-15]
        values = [slowest_transition(load) for load in loads]
        for _ in range(MAX_LOAD_ITERATIONS):
            (c0, c1), (v0, v1) = loads[-2:], values[-2:]
            if v1 == v0:
                break
            estimate = c1 + (target - v1) * (c1 - c0) / (v1 - v0)
            estimate = float(np.clip(estimate, 0.25 * c1, 4.0 * c1))
            estimate = float(f"{estimate:.4e}")
            loads.append(estimate)
            values.append(slowest_transition(estimate))
            if abs(values[-1] - target) <= MAX_LOAD_TOLERANCE * target:
                return estimate
        raise CharacterisationError(
            f"{self.cell.name}: maximum load search did not reach {target * 1e9:.3f} ns "
            f"within {MAX_LOAD_ITERATIONS} steps (last {loads[-1] * 1e15:.1f} fF gives "
            f"{values[-1] * 1e9:.3f} ns)")

    # refinement

    def judged_tables(self, states: list[State], slews, loads, ledger: Ledger | None = None,
                      where: np.ndarray | None = None) -> dict[str, np.ndarray]:
        """The arc's written tables and every ladder time of every state, NaN at points outside where."""
        if where is None:
            where = np.ones((len(slews), len(loads)), dtype=bool)
        if ledger is not None:
            self._run_points(states, slews, loads, ledger, where)
        tables = self.slowest_tables(states, slews, loads, where)
        for state in states:
            for edge, field in zip(state.output_edges(), ("first", "second")):
                times = np.full((len(slews), len(loads), LADDER.size), np.nan)
                for i, j in zip(*np.nonzero(where)):
                    times[i, j] = getattr(self.point(state, slews[i], loads[j]), field)
                tables[ladder_name(state, edge)] = times
        return tables

    def _run_points(self, states: list[State], slews, loads, ledger: Ledger, where: np.ndarray) -> None:
        """Simulate every point in where not yet known, and count its transients for its cause."""
        rows = [ledger.origins.of_slew(slew) for slew in slews]
        columns = [ledger.origins.of_load(load) for load in loads]
        for state in states:
            for i, j in zip(*np.nonzero(where)):
                before = self.transients
                self.point(state, slews[i], loads[j])
                ledger.spent[ledger.cause(grid.later(rows[i], columns[j]))] += self.transients - before

    def refine(self, states: list[State], slews: np.ndarray, loads: np.ndarray, maximum: float):
        """Refine over the model's whole load axis; Liberty is judged on its own loads."""
        window = (MIN_LOAD, maximum)
        liberty_rule = grid.Rule(grid.SPLIT_PCT, grid.SPLIT_PS, window)
        ledger = Ledger(maximum)

        def rule(name: str) -> grid.Rule:
            return liberty_rule if name in LIBERTY_TABLES else LADDER_RULE

        def watch(origins: grid.Origins) -> None:
            ledger.origins = origins

        def simulate(slews, loads, where=None):
            return self.judged_tables(states, slews, loads, ledger, where)

        result = grid.refine(slews, loads, simulate, rules=rule, load_limit=window,
                             extra_cap=EXTRA_CAP + len(LOW_LOADS), on_round=watch, settled=SETTLED)
        liberty = result.worst(LIBERTY_TABLES, load_limit=window)
        ladder = result.worst([name for name in result.tables if name not in LIBERTY_TABLES], lookup=LADDER_LOOKUP)
        return result, liberty, describe(result, liberty), ladder, describe(result, ladder), ledger

    # one arc

    def characterise_arc(self, index: int, arc: ArcSpec, arcs: list[ArcSpec], base_slews: np.ndarray,
                         base_loads: np.ndarray, extra_loads: np.ndarray) -> ArcResult:
        """Refined tables, threshold model and the pin capacitances this arc owns."""
        label = arc_label(arc)
        self.section = label

        # Every arc starts without estimates, neither from the maximum load
        # search nor from arcs before it, so that its points run the same
        # steps whichever job holds it and however many workers there are
        self.estimates = {}
        result = ArcResult(index, label)
        states = states_of(arc)
        maximum = base_loads[-1]
        result_grid, liberty, where, ladder, ladder_where, ledger = self.refine(
            states, base_slews, np.concatenate([LOW_LOADS, base_loads, extra_loads]), maximum)
        slews, model_loads = result_grid.slews, result_grid.loads
        columns = (model_loads >= MIN_LOAD * (1.0 - 1e-9)) & (model_loads <= maximum * (1.0 + 1e-9))
        loads = model_loads[columns]
        tables = {name: result_grid.tables[name][:, columns] for name in LIBERTY_TABLES}
        result.refinement = {"arc": label, "slews": slews.size, "loads": loads.size,
                             "model_loads": model_loads.size,
                             "rounds": result_grid.rounds, "worst_ratio": liberty.ratio, "where": where,
                             "ladder_ratio": ladder.ratio, "ladder_where": ladder_where,
                             "transients": dict(ledger.spent),
                             "skipped_centres": 0 if result_grid.skipped is None else
                             len(states) * int(np.count_nonzero(result_grid.skipped))}

        # Each input's capacitance is measured in the first arc that it drives
        if capacitance_owner(arcs, arc.related_pin) is arc:
            point = self.point(states[0], base_slews[base_slews.size // 2], base_loads[base_loads.size // 2])
            vdd = self.corner.vdd
            result.capacitances[arc.related_pin] = (point.first_charge / vdd, point.second_charge / vdd)

        if liberty.ratio > 1.0:
            result.miss = ArcMiss(label, f"misses the bound between grid points at {where}")
            return result
        result.timing = TimingArc(
            related_pin=arc.related_pin, pin=arc.pin, sense=arc.sense,
            cell_rise=Table(slews, loads, tables["cell_rise"]),
            cell_fall=Table(slews, loads, tables["cell_fall"]),
            rise_transition=Table(slews, loads, tables["rise_transition"]),
            fall_transition=Table(slews, loads, tables["fall_transition"]),
            when=arc.when, sdf_cond=arc.sdf_cond)

        result.ladder_misses = ladder_misses(result_grid, states)
        left_out = {(miss.arc, miss.edge): miss.reason for miss in result.ladder_misses}
        for state in states:
            first = np.zeros((slews.size, model_loads.size, LADDER.size))
            second = np.zeros_like(first)
            for i, slew in enumerate(slews):
                for j, load in enumerate(model_loads):
                    point = self.point(state, slew, load)
                    first[i, j] = point.first
                    second[i, j] = point.second
            for edge, input_edge, times in zip(state.output_edges(), ("rise", "fall"), (first, second)):
                result.thresholds.append(ThresholdTable(
                    related_pin=state.related_pin, pin=state.pin, side_state=dict(state.side),
                    edge=edge, input_edge=input_edge, slews=slews, loads=model_loads, times=times,
                    left_out=left_out.get((state.label, edge))))
        return result


def ladder_name(state: State, edge: str) -> str:
    return f"{state.label} {edge}"


def describe(result: grid.Refinement, worst: grid.Worst) -> str:
    """The cell, table and error of a worst centre, in words."""
    i, j = worst.cell
    slews, loads = result.slews, result.loads
    share = "" if worst.level is None else f" {LADDER[worst.level]:.0%}"
    return (f"{worst.table}{share} between slews {slews[i] * 1e12:.1f} and {slews[i + 1] * 1e12:.1f} ps, "
            f"loads {loads[j] * 1e15:.2f} and {loads[j + 1] * 1e15:.2f} fF: "
            f"{worst.error * 1e12:+.2f} ps ({100 * worst.error / max(abs(worst.value), 1e-15):+.2f}%)")


def ladder_misses(result: grid.Refinement, states: list[State]) -> list[ArcMiss]:
    """Side states and edges whose ladder times miss the full bound at a centre, judged by the model's lookup.

    Refinement ends with such a miss only where a cap stopped it.
    """
    found = []
    for state in states:
        for edge in state.output_edges():
            worst = result.worst([ladder_name(state, edge)], lookup=LADDER_LOOKUP)
            if worst.ratio > 1.0:
                error_pct = 100.0 * worst.error / max(abs(worst.value), 1e-15)
                reason = f"misses the bound between grid points at {describe(result, worst)}, {worst.ratio:.2f} of the bound"
                found.append(ArcMiss(state.label, reason, error_pct, edge))
    return found


def onsets(first: np.ndarray, second: np.ndarray, rise_offset: float,
           fall_offset: float) -> tuple[float, float, float]:
    """Earliest 1% time from an edge's start, shortest 1% to 5% time, latest end of both."""
    one, five = _index(0.01), _index(0.05)
    starts = (first[one] + rise_offset, second[one] + fall_offset)
    widths = (first[five] - first[one], second[five] - second[one])
    last = max(start + 2.0 * width for start, width in zip(starts, widths))
    return max(min(starts), 0.0), max(min(widths), MIN_SPACING), max(last, MIN_SPACING)


def forced_times(edge_start: float, estimate: Estimate, fineness: float, corners: np.ndarray) -> np.ndarray:
    """Time points forced over the output's expected slow start after an input edge."""
    span = max(estimate.end - estimate.begin, 0.0)
    spacing = max(estimate.spacing, span / EARLY_POINTS, MIN_SPACING) / fineness
    count = int(np.floor(span / spacing * (1.0 + 1e-9)))
    times = edge_start + estimate.begin + np.arange(1, count + 1) * spacing

    # A point a hair away from a corner of the input edges makes ngspice
    # give up with a time step too small, so none is kept within a
    # quarter of the spacing of a corner or of the stop time
    distance = np.abs(times[:, None] - corners[None, :]).min(axis=1)
    return times[(distance > 0.25 * spacing) & (times < corners.max())]


def ramp_times(edge_start: float, ramp: float, fineness: float, corners: np.ndarray) -> np.ndarray:
    """Time points forced along an input ramp, so that a heavy load's long step cannot skip it."""
    spacing = max(ramp / RAMP_POINTS / fineness, MIN_SPACING)
    times = edge_start + np.arange(1, int(np.floor(ramp / spacing * (1.0 + 1e-9)))) * spacing
    distance = np.abs(times[:, None] - corners[None, :]).min(axis=1)
    return times[(distance > 0.25 * spacing) & (times < corners.max())]


def capacitance_owner(arcs: list[ArcSpec], pin: str) -> ArcSpec:
    related = [arc for arc in arcs if arc.related_pin == pin]
    if not related:
        raise CharacterisationError(f"input {pin} has no arc")
    return related[0]


@functools.lru_cache(maxsize=None)
def _index(share: float) -> int:
    matches = np.nonzero(np.isclose(LADDER, share))[0]
    if matches.size != 1:
        raise MeasureError(f"threshold {share:.0%} is not on the ladder")
    return int(matches[0])


def _printed(lines: list[str], name: str) -> float:
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    for line in lines:
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise SimulationError(f"ngspice printed no value for {name}")


# ---------------------------------------------------------------------------
# One job, end to end
# ---------------------------------------------------------------------------


@dataclass
class JobResult:
    cell: str
    label: str
    arcs: list[ArcResult] = field(default_factory=list)
    max_capacitance: float | None = None
    failures: list[str] = field(default_factory=list)
    waited: str | None = None
    stats: dict = field(default_factory=dict)

    # failures of the run folder or of ngspice's start, not of the cell
    folder_faults: list[str] = field(default_factory=list)


@dataclass
class CellResult:
    cell: str
    model: CellModel | None
    thresholds: ThresholdModel | None
    misses: list[ArcMiss] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    stats: dict = field(default_factory=dict)
    folder_faults: list[str] = field(default_factory=list)


def base_axes(conventions: Conventions, maximum: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    slews = grid.base_axis(MIN_SLEW, conventions.default_max_transition, BASE_SLEWS)
    loads = grid.base_axis(MIN_LOAD, maximum, BASE_LOADS)
    extra = maximum * EXTRA_LOAD_FACTOR ** (np.arange(1, EXTRA_LOADS + 1) / EXTRA_LOADS)
    return slews, loads, extra


def run_job(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path, folder: Path,
            cache_folder: Path | None, simulator: str, stamp: str, keep_going: bool = False,
            arc_indices: list[int] | None = None,
            max_load_from: Callable[[], float | None] | None = None,
            publish: Callable[[float | None], None] | None = None) -> JobResult:
    """A whole cell, or some of its arcs with all their side states.

    A job without max_load_from searches the maximum load itself and hands
    it to publish; one with it waits for the search of another job.
    """
    started = time.monotonic()
    arcs = derive_arcs(cell)
    indices = list(range(len(arcs))) if arc_indices is None else list(arc_indices)
    label = cell.name if arc_indices is None else \
        f"{cell.name} {', '.join(arc_label(arcs[index]) for index in indices)}"
    result = JobResult(cell.name, label)
    worker = None
    published = False
    try:
        worker = Characteriser(cell, corner, conventions, models, folder, cache_folder, simulator, stamp)
        if max_load_from is None:
            worker.check_truth_table()
            maximum = worker.max_load([state for arc in arcs for state in states_of(arc)])
            if publish is not None:
                publish(maximum)
                published = True
        else:
            worker.open()
            maximum = max_load_from()
            if maximum is None:
                result.waited = "the maximum load search of this cell failed in another job"
                return result
        result.max_capacitance = maximum

        base_slews, base_loads, extra_loads = base_axes(conventions, maximum)
        for index in indices:
            arc = arcs[index]
            try:
                result.arcs.append(worker.characterise_arc(index, arc, arcs, base_slews, base_loads,
                                                           extra_loads))
            except (CharacterisationError, SimulationError, MeasureError) as error:
                result.failures.append(f"{cell.name} {arc_label(arc)}: {error}")
                if isinstance(error, SessionError):
                    result.folder_faults.append(result.failures[-1])
                result.arcs.append(ArcResult(index, arc_label(arc), failure=str(error)))
                if not keep_going:
                    break
    except YokeError as error:
        text = str(error)
        result.failures.append(text if text.startswith(cell.name) else f"{cell.name}: {text}")
        if isinstance(error, SessionError):
            result.folder_faults.append(result.failures[-1])
    except BaseException:
        if worker is not None:
            worker.abort()
            worker = None
        raise
    finally:
        if publish is not None and not published:
            publish(None)
        if worker is not None:
            worker.close()
        result.stats = {
            "transients": 0 if worker is None else worker.transients,
            "cache_hits": 0 if worker is None else worker.hits,
            "model_loads": 0 if worker is None else worker.model_loads,
            "seconds": time.monotonic() - started,
        }
    return result


def assemble(cell: CellSpec, corner: Corner, jobs: list[JobResult]) -> CellResult:
    """The cell's model and threshold model from the results of its jobs."""
    result = CellResult(cell.name, None, None)
    result.failures = [failure for job in jobs for failure in job.failures]
    result.folder_faults = [failure for job in jobs for failure in job.folder_faults]
    result.stats = {
        "transients": sum(job.stats.get("transients", 0) for job in jobs),
        "cache_hits": sum(job.stats.get("cache_hits", 0) for job in jobs),
        "model_loads": sum(job.stats.get("model_loads", 0) for job in jobs),
        "seconds": max((job.stats.get("seconds", 0.0) for job in jobs), default=0.0),
        "jobs": len(jobs),
    }
    maxima = [job.max_capacitance for job in jobs if job.max_capacitance is not None]
    if not maxima:
        if not result.failures:
            result.failures = [f"{cell.name}: {job.waited}" for job in jobs if job.waited]
        return result
    result.stats["max_capacitance"] = maxima[0]

    arcs = sorted((arc for job in jobs for arc in job.arcs), key=lambda arc: arc.index)
    result.stats["refinement"] = [arc.refinement for arc in arcs if arc.refinement]
    result.misses = [arc.miss for arc in arcs if arc.miss] + \
        [miss for arc in arcs if arc.timing is not None for miss in arc.ladder_misses]
    timing = [arc.timing for arc in arcs if arc.timing is not None]
    capacitances = {pin: value for arc in arcs for pin, value in arc.capacitances.items()}
    missing = [pin for pin in cell.inputs if pin not in capacitances]
    if missing:
        if not result.failures:
            result.failures.append(f"{cell.name}: no capacitance was measured for {', '.join(missing)}")
        return result
    if timing:
        inputs = [InputPin(pin, *capacitances[pin]) for pin in cell.inputs]
        outputs = [OutputPin(pin, cell.functions[pin], maxima[0]) for pin in cell.outputs]
        try:
            area = lef_area(cell.name)
        except CellError as error:
            result.failures.append(f"{cell.name}: {error}")
            return result
        result.model = CellModel(cell.name, area, inputs, outputs, timing)
        result.thresholds = ThresholdModel(cell.name, corner, LADDER.copy(),
                                           [table for arc in arcs if arc.timing is not None
                                            for table in arc.thresholds])
    return result
