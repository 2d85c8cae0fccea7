# ---------------------------------------------------------------------------
# char.py
# Characterisation of one cell at one corner
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid
from .cells import ArcSpec, CellError, CellSpec, derive_arcs, lef_area, truth_table
from .measure import LADDER, MEASURE_VERSION, MeasureError, charge, ladder_times, read_wrdata
from .model import (CellModel, Conventions, Corner, InputPin, OutputPin, Table,
                    ThresholdModel, ThresholdTable, TimingArc)
from .ngspice import SPICEINIT, Session, SimulationError, template
from .errors import YokeError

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


class CacheError(YokeError, ValueError):
    pass


@dataclass
class Point:
    """Ladder times of both output edges at one slew and load."""

    first: np.ndarray
    second: np.ndarray
    first_charge: float
    second_charge: float

    def to_json(self) -> dict:
        return {
            "first": [float(value) for value in self.first],
            "second": [float(value) for value in self.second],
            "first_charge": self.first_charge,
            "second_charge": self.second_charge,
        }

    @classmethod
    def from_json(cls, data: dict) -> "Point":
        return cls(np.array(data["first"]), np.array(data["second"]),
                   float(data["first_charge"]), float(data["second_charge"]))


@dataclass
class ArcMiss:
    arc: str
    reason: str
    error_pct: float | None = None


@dataclass
class CellResult:
    cell: str
    model: CellModel | None
    thresholds: ThresholdModel | None
    misses: list[ArcMiss] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    stats: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Deck and cache key
# ---------------------------------------------------------------------------


def source_name(pin: str) -> str:
    return f"vin_{pin.lower()}"


def node_name(pin: str) -> str:
    supplies = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
    return supplies.get(pin, f"n_{pin.lower()}")


def deck_text(cell: CellSpec, corner: Corner, models: Path) -> str:
    sources = "\n".join(f"V{source_name(pin)[1:]} {node_name(pin)} 0 pwl(0 0)" for pin in cell.inputs)
    loads = "\n".join(f"Cload_{pin.lower()} {node_name(pin)} 0 1f" for pin in cell.outputs)
    return template("char.sp").substitute(
        cell=cell.name,
        corner=corner.name,
        models=models,
        process=corner.process,
        netlist=cell.netlist_text.strip(),
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        sources=sources,
        ports=" ".join(node_name(pin) for pin in cell.ports),
        loads=loads,
    )


def cache_key(deck: str, simulator: str, stamp: str, ladder: np.ndarray = LADDER,
              conventions: Conventions | None = None) -> str:
    digest = hashlib.sha256()
    for part in (deck, SPICEINIT, simulator, stamp, json.dumps([float(x) for x in ladder]),
                 str(MEASURE_VERSION), repr(conventions)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class Cache:
    """Measured ladder times of one deck, never waveforms."""

    def __init__(self, folder: Path | None, key: str):
        self.path = None if folder is None else Path(folder) / f"{key}.json"
        self.points: dict[str, Point] = {}
        self.hits = 0
        if self.path is not None and self.path.is_file():
            try:
                data = json.loads(self.path.read_text())
                self.points = {name: Point.from_json(value) for name, value in data["points"].items()}
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise CacheError(f"cache file {self.path} is garbled ({error!r}); "
                                 "remove it or run with --no-cache") from None

    def save(self) -> None:
        if self.path is None:
            return
        self.path.parent.mkdir(parents=True, exist_ok=True)
        data = {"points": {name: point.to_json() for name, point in sorted(self.points.items())}}
        scratch = self.path.with_suffix(".tmp")
        scratch.write_text(json.dumps(data))
        scratch.replace(self.path)


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class State:
    """One side state of one arc: the related pin toggles, the rest are held."""

    related_pin: str
    pin: str
    sense: str
    side: tuple[tuple[str, int], ...]

    @property
    def label(self) -> str:
        held = ",".join(f"{name}={value}" for name, value in self.side)
        return f"{self.related_pin}->{self.pin}" + (f" [{held}]" if held else "")

    def output_edges(self) -> tuple[str, str]:
        """Output edges for the input's rising and then falling edge."""
        return ("rise", "fall") if self.sense == "positive_unate" else ("fall", "rise")


def arc_label(arc: ArcSpec) -> str:
    text = f"{arc.related_pin}->{arc.pin} {arc.sense}"
    return text + (f" when {arc.when}" if arc.when else "")


# ---------------------------------------------------------------------------
# Characteriser
# ---------------------------------------------------------------------------


class Characteriser:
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
        self.cache = Cache(cache_folder, cache_key(self.deck, simulator, stamp, LADDER, conventions))
        self.session: Session | None = None
        self.transients = 0
        self.model_loads = 0
        self.estimates: dict[State, list[tuple[float, float, float, float]]] = {}

    # session

    def open(self) -> None:
        if self.session is None:
            self.model_loads += 1
            self.session = Session(self.folder, self.deck_path).__enter__()

    def close(self) -> None:
        if self.session is not None:
            self.session.close()
            self.session = None
        self.cache.save()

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
        rounds = 0
        while True:
            tables = self.slowest_tables(states, slews, loads)
            middle = self.slowest_tables_at_centres(states, slews, loads)
            names = list(tables)
            new_slews, new_loads = grid.choose_splits(
                slews, loads, [tables[name] for name in names], [middle[name] for name in names])
            if not new_slews and not new_loads:
                break
            slews = grid.merge_axis(slews, new_slews)
            loads = grid.merge_axis(loads, new_loads)
            rounds += 1

        worst = 0.0
        where = ""
        for name in names:
            ratio, (i, j) = grid.worst_ratio(tables[name], middle[name], grid.BOUND_PCT, grid.BOUND_PS)
            if ratio > worst:
                error = grid.center_errors(tables[name], middle[name])[i, j]
                value = middle[name][i, j]
                worst = ratio
                where = (f"{name} between slews {slews[i] * 1e12:.1f} and {slews[i + 1] * 1e12:.1f} ps, "
                         f"loads {loads[j] * 1e15:.2f} and {loads[j + 1] * 1e15:.2f} fF: "
                         f"{error * 1e12:+.2f} ps ({100 * error / abs(value):+.2f}%)")
        return slews, loads, tables, rounds, worst, where

    def slowest_tables_at_centres(self, states, slews, loads) -> dict[str, np.ndarray]:
        slew_centres = grid.centers(slews)
        load_centres = grid.centers(loads)
        return self.slowest_tables(states, slew_centres, load_centres)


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
# One cell, end to end
# ---------------------------------------------------------------------------


def states_of(arc: ArcSpec) -> list[State]:
    return [State(arc.related_pin, arc.pin, arc.sense, tuple(sorted(side.items())))
            for side in arc.side_states]


def characterise(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                 folder: Path, cache_folder: Path | None, simulator: str, stamp: str,
                 keep_going: bool = False) -> CellResult:
    started = time.monotonic()
    result = CellResult(cell.name, None, None)
    try:
        worker = Characteriser(cell, corner, conventions, models, folder, cache_folder, simulator, stamp)
    except (CharacterisationError, CacheError) as error:
        result.failures.append(str(error))
        return result
    try:
        worker.check_truth_table()
        arcs = derive_arcs(cell)
        all_states = [state for arc in arcs for state in states_of(arc)]
        maximum = worker.max_load(all_states)

        base_slews = grid.base_axis(MIN_SLEW, conventions.default_max_transition, BASE_SLEWS)
        base_loads = grid.base_axis(MIN_LOAD, maximum, BASE_LOADS)
        extra_loads = maximum * EXTRA_LOAD_FACTOR ** (np.arange(1, EXTRA_LOADS + 1) / EXTRA_LOADS)

        timing_arcs: list[TimingArc] = []
        threshold_tables: list[ThresholdTable] = []
        refinement = []
        for arc in arcs:
            label = arc_label(arc)
            states = states_of(arc)
            try:
                slews, loads, tables, rounds, worst, where = worker.refine(states, base_slews, base_loads)
                refinement.append({"arc": label, "slews": slews.size, "loads": loads.size,
                                   "rounds": rounds, "worst_ratio": worst, "where": where})
                if worst > 1.0:
                    result.misses.append(ArcMiss(label, f"misses the bound between grid points at {where}"))
                    continue
                timing_arcs.append(TimingArc(
                    related_pin=arc.related_pin, pin=arc.pin, sense=arc.sense,
                    cell_rise=Table(slews, loads, tables["cell_rise"]),
                    cell_fall=Table(slews, loads, tables["cell_fall"]),
                    rise_transition=Table(slews, loads, tables["rise_transition"]),
                    fall_transition=Table(slews, loads, tables["fall_transition"]),
                    when=arc.when, sdf_cond=arc.sdf_cond))

                model_loads = np.concatenate([loads, extra_loads])
                for state in states:
                    first = np.zeros((slews.size, model_loads.size, LADDER.size))
                    second = np.zeros_like(first)
                    for i, slew in enumerate(slews):
                        for j, load in enumerate(model_loads):
                            point = worker.point(state, slew, load)
                            first[i, j] = point.first
                            second[i, j] = point.second
                    for edge, input_edge, times in zip(state.output_edges(), ("rise", "fall"), (first, second)):
                        threshold_tables.append(ThresholdTable(
                            related_pin=state.related_pin, pin=state.pin, side_state=dict(state.side),
                            edge=edge, input_edge=input_edge, slews=slews, loads=model_loads, times=times))
            except (CharacterisationError, SimulationError, MeasureError) as error:
                result.failures.append(f"{cell.name} {label}: {error}")
                if not keep_going:
                    raise
        worker.cache.save()

        inputs = [InputPin(pin, *_pin_capacitance(worker, arcs, pin, base_slews, base_loads))
                  for pin in cell.inputs]
        outputs = [OutputPin(pin, cell.functions[pin], maximum) for pin in cell.outputs]
        if timing_arcs:
            result.model = CellModel(cell.name, lef_area(cell.name), inputs, outputs, timing_arcs)
            result.thresholds = ThresholdModel(cell.name, corner, LADDER.copy(), threshold_tables)
        result.stats = {"max_capacitance": maximum, "refinement": refinement}
    except (CharacterisationError, SimulationError, MeasureError, CellError) as error:
        if not result.failures:
            text = str(error)
            result.failures.append(text if text.startswith(cell.name) else f"{cell.name}: {text}")
        result.model = None
        result.thresholds = None
    finally:
        worker.close()
        result.stats.update({
            "transients": worker.transients,
            "cache_hits": worker.cache.hits,
            "model_loads": worker.model_loads,
            "seconds": time.monotonic() - started,
        })
    return result


def _pin_capacitance(worker: Characteriser, arcs: list[ArcSpec], pin: str,
                     slews: np.ndarray, loads: np.ndarray) -> tuple[float, float]:
    """Charge delivered by the pin's source over the swing, rising then falling."""
    related = [arc for arc in arcs if arc.related_pin == pin]
    if not related:
        raise CharacterisationError(f"{worker.cell.name}: input {pin} has no arc")
    state = states_of(related[0])[0]
    point = worker.point(state, slews[slews.size // 2], loads[loads.size // 2])
    vdd = worker.corner.vdd
    return point.first_charge / vdd, point.second_charge / vdd
