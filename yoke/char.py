# ---------------------------------------------------------------------------
# char.py
# Characterisation of one cell at one corner
# ---------------------------------------------------------------------------

from __future__ import annotations

import functools
import re
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid
from .cache import MAX_LOAD_SECTION, Cache, Point, cache_key
from .cells import ArcSpec, CellError, CellSpec, derive_arcs, lef_area, truth_table
from .deck import State, arc_label, deck_text, node_name, source_name, states_of
from .errors import YokeError
from .measure import LADDER, MeasureError, charge, ladder_times, read_wrdata
from .model import (CellModel, Conventions, Corner, InputPin, OutputPin, Table, ThresholdModel,
                    ThresholdTable, TimingArc)
from .ngspice import Session, SimulationError

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BASE_SLEWS = 7
BASE_LOADS = 10
MIN_SLEW = 10e-12
MIN_LOAD = 0.5e-15

# The threshold model reaches far past the Liberty load axis, because the
# dynamic capacitance of a resistive load late in a transition can be tens
# of times the load's total capacitance.
EXTRA_LOADS = 8
EXTRA_LOAD_FACTOR = 32.0

WINDOW_RETRIES = 3
WINDOW_GROWTH = 4.0
MAX_LOAD_ITERATIONS = 8
MAX_LOAD_TOLERANCE = 0.005
LEAD_TIME = 20e-12
STEP_SHARE = 0.02
RAIL_TOLERANCE = 0.1


class CharacterisationError(YokeError):
    pass


class TruthTableError(CharacterisationError):
    pass


@dataclass
class ArcMiss:
    arc: str
    reason: str
    error_pct: float | None = None


@dataclass
class ArcResult:
    """One arc with all its side states, as written or left out."""

    index: int
    label: str
    timing: TimingArc | None = None
    thresholds: list[ThresholdTable] = field(default_factory=list)
    refinement: dict | None = None
    miss: ArcMiss | None = None
    failure: str | None = None
    capacitances: dict[str, tuple[float, float]] = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Characteriser
# ---------------------------------------------------------------------------


class Characteriser:
    """One cell at one corner in one live ngspice session."""

    def __init__(self, cell: CellSpec, corner: Corner, conventions: Conventions,
                 models: Path, folder: Path, cache_folder: Path | None,
                 simulator: str, stamp: str):
        if conventions.slew_derate != 1.0:
            raise CharacterisationError(
                f"slew_derate_from_library {conventions.slew_derate} is not supported; 1.0 is")
        self.cell = cell
        self.corner = corner
        self.conventions = conventions
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = deck_text(cell, corner, models)
        self.deck_path = self.folder / f"{cell.name}.sp"
        self.deck_path.write_text(self.deck)
        self.cache_folder = cache_folder
        self.key = cache_key(self.deck, simulator, stamp, LADDER, conventions)
        self.caches: dict[str, Cache] = {}
        self.section = "points"
        self.session: Session | None = None
        self.transients = 0
        self.model_loads = 0
        self.estimates: dict[State, list[tuple[float, float, float, float]]] = {}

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

    def close(self) -> None:
        if self.session is not None:
            self.session.close()
            self.session = None
        for cache in self.caches.values():
            cache.save()

    def abort(self) -> None:
        """End the session at once and keep no new cache entry."""
        if self.session is not None:
            self.session.kill()
            self.session = None

    def _pwl(self, pin: str, values: list[float]) -> str:
        return f"alter @{source_name(pin)}[pwl] = [ " + " ".join(f"{value:.6e}" for value in values) + " ]"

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

    def _estimate(self, state: State, slew: float, load: float) -> tuple[float, float]:
        """Settling window and output transition expected at a point."""
        seen = self.estimates.get(state, [])
        if not seen:
            tail = 100e-12 + 2.0 * 20e3 * load
            return tail, tail / 3.0
        nearest = min(seen, key=lambda item: abs(np.log(item[1] / load)) + abs(np.log(item[0] / slew)))
        ratio = load / nearest[1]

        # A lighter load is taken to have a shorter transition, by the square
        # root of the ratio, so the time step stays on the fine side
        transition = nearest[3] * (ratio if ratio >= 1.0 else np.sqrt(ratio))
        transition = max(transition, 0.05 * slew, 0.5e-12)

        # The tail after a slow ramp can be near zero at a light load, so the
        # window also scales with the expected transition
        window = max(2.0 * nearest[2] * max(ratio, 1.0), 4.0 * transition, 30e-12)
        return window, transition

    def point(self, state: State, slew: float, load: float) -> Point:
        key = f"{state.label}|{slew:.6e}|{load:.6e}"
        if key in self.cache.points:
            self.cache.hits += 1
            return self.cache.points[key]
        self.open()
        window, transition = self._estimate(state, slew, load)
        failure = None
        for attempt in range(WINDOW_RETRIES + 1):
            try:
                point, tail, measured = self._transient(state, slew, load, window, transition)
                break
            except MeasureError as error:
                failure = error
                window *= WINDOW_GROWTH
        else:
            raise CharacterisationError(
                f"{self.cell.name} {state.label} slew {slew * 1e12:.2f} ps load {load * 1e15:.3f} fF: "
                f"{failure} after {WINDOW_RETRIES} longer windows")
        self.estimates.setdefault(state, []).append((slew, load, tail, measured))
        self.cache.points[key] = point
        return point

    def _transient(self, state: State, slew: float, load: float, window: float,
                   transition: float) -> tuple[Point, float, float]:
        vdd = self.corner.vdd
        conventions = self.conventions
        ramp = slew / conventions.slew_span
        rise_start = LEAD_TIME
        fall_start = rise_start + ramp + window
        stop = fall_start + ramp + window
        step = max(STEP_SHARE * transition, 0.02e-12)

        commands = [self._pwl(pin, [0.0, vdd * value]) for pin, value in state.side]
        commands.append(self._pwl(state.related_pin, [
            0.0, 0.0, rise_start, 0.0, rise_start + ramp, vdd,
            fall_start, vdd, fall_start + ramp, 0.0]))
        commands.append(f"alter cload_{state.pin.lower()} {load:.6e}")
        commands.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        wave = self.folder / "point.txt"
        output = node_name(state.pin)
        commands.append(f"wrdata {wave.name} v({output}) i({source_name(state.related_pin)})")

        # ngspice keeps every transient's vectors until told otherwise, and
        # thousands of them slow the session down and fill the memory
        commands.append("destroy all")
        if wave.exists():
            wave.unlink()
        self.session.run(commands)
        self.transients += 1

        vectors = read_wrdata(wave, ["out", "current"])
        time_axis, out, current = vectors["time"], vectors["out"], vectors["current"]

        # A waveform that does not end at this transient's stop time came
        # from another run, so it is refused rather than measured
        if abs(time_axis[-1] - stop) > 1e-6 * stop or time_axis[0] != 0.0:
            raise SimulationError(
                f"{self.cell.name} {state.label}: {wave} spans {time_axis[0]:.4g} to "
                f"{time_axis[-1]:.4g} s, not 0 to {stop:.4g} s; another run may be using "
                f"{self.folder}")
        first_edge, second_edge = state.output_edges()

        start_level = out[0]
        expected = 0.0 if first_edge == "rise" else vdd
        if abs(start_level - expected) > RAIL_TOLERANCE * vdd:
            raise CharacterisationError(
                f"{self.cell.name} {state.label}: output starts at {start_level:.3f} V, "
                f"not at the {'low' if first_edge == 'rise' else 'high'} rail")

        rise_reference = rise_start + conventions.input_threshold_rise * ramp
        fall_reference = fall_start + (1.0 - conventions.input_threshold_fall) * ramp
        first = ladder_times(time_axis, out, vdd, first_edge == "rise", rise_reference, rise_start, fall_start)
        second = ladder_times(time_axis, out, vdd, second_edge == "rise", fall_reference, fall_start, stop)

        first_charge = -charge(time_axis, current, rise_start, fall_start)
        second_charge = charge(time_axis, current, fall_start, stop)

        tail = max(first[-1] + rise_reference - (rise_start + ramp),
                   second[-1] + fall_reference - (fall_start + ramp), 0.0)
        measured = max(first[_index(0.8)] - first[_index(0.2)], second[_index(0.8)] - second[_index(0.2)])
        return Point(first, second, first_charge, second_charge), tail, measured

    # tables

    def nldm(self, state: State, slews: np.ndarray, loads: np.ndarray) -> dict[str, np.ndarray]:
        """Delay and transition tables of one state, by output edge."""
        tables = {name: np.zeros((slews.size, loads.size))
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                point = self.point(state, slew, load)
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

    def slowest_tables(self, states: list[State], slews, loads) -> dict[str, np.ndarray]:
        per_state = [self.nldm(state, slews, loads) for state in states]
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

    def refine(self, states: list[State], slews: np.ndarray, loads: np.ndarray):
        result = grid.refine(slews, loads, lambda s, l: self.slowest_tables(states, s, l))
        i, j = result.cell
        result_slews, result_loads = result.slews, result.loads
        where = (f"{result.table} between slews {result_slews[i] * 1e12:.1f} and "
                 f"{result_slews[i + 1] * 1e12:.1f} ps, loads {result_loads[j] * 1e15:.2f} and "
                 f"{result_loads[j + 1] * 1e15:.2f} fF: {result.error * 1e12:+.2f} ps "
                 f"({100 * result.error / abs(result.value):+.2f}%)")
        return result_slews, result_loads, result.tables, result.rounds, result.worst, where

    # one arc

    def characterise_arc(self, index: int, arc: ArcSpec, arcs: list[ArcSpec], base_slews: np.ndarray,
                         base_loads: np.ndarray, extra_loads: np.ndarray) -> ArcResult:
        """Refined tables, threshold model and the pin capacitances this arc owns."""
        label = arc_label(arc)
        self.section = label
        result = ArcResult(index, label)
        states = states_of(arc)
        slews, loads, tables, rounds, worst, where = self.refine(states, base_slews, base_loads)
        result.refinement = {"arc": label, "slews": slews.size, "loads": loads.size,
                             "rounds": rounds, "worst_ratio": worst, "where": where}

        # Each input's capacitance is measured in the first arc that it drives
        if capacitance_owner(arcs, arc.related_pin) is arc:
            point = self.point(states[0], base_slews[base_slews.size // 2], base_loads[base_loads.size // 2])
            vdd = self.corner.vdd
            result.capacitances[arc.related_pin] = (point.first_charge / vdd, point.second_charge / vdd)

        if worst > 1.0:
            result.miss = ArcMiss(label, f"misses the bound between grid points at {where}")
            return result
        result.timing = TimingArc(
            related_pin=arc.related_pin, pin=arc.pin, sense=arc.sense,
            cell_rise=Table(slews, loads, tables["cell_rise"]),
            cell_fall=Table(slews, loads, tables["cell_fall"]),
            rise_transition=Table(slews, loads, tables["rise_transition"]),
            fall_transition=Table(slews, loads, tables["fall_transition"]),
            when=arc.when, sdf_cond=arc.sdf_cond)

        model_loads = np.concatenate([loads, extra_loads])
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
                    edge=edge, input_edge=input_edge, slews=slews, loads=model_loads, times=times))
        return result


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


@dataclass
class CellResult:
    cell: str
    model: CellModel | None
    thresholds: ThresholdModel | None
    misses: list[ArcMiss] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    stats: dict = field(default_factory=dict)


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
                result.arcs.append(ArcResult(index, arc_label(arc), failure=str(error)))
                if not keep_going:
                    break
    except YokeError as error:
        text = str(error)
        result.failures.append(text if text.startswith(cell.name) else f"{cell.name}: {text}")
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
    result.misses = [arc.miss for arc in arcs if arc.miss]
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
