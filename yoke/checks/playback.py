# ---------------------------------------------------------------------------
# playback.py
# Threshold model played back against the transistor cell
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import leftout
from ..cells import derive_arcs, load_cells
from ..char import (EARLY_SHARE, MIN_SPACING, WINDOW_GROWTH, WINDOW_RETRIES, Characteriser, Estimate,
                    Timing, onsets)
from ..deck import State, node_name, states_of, transistor_count
from ..errors import YokeError
from .common import Tally, committed, corner_line, corners_of, held_cells, listed, run_cells, simulation
from ..grid import centers
from ..measure import LADDER, MeasureError
from ..model import ThresholdModel, ThresholdTable
from ..mvtm import crossing_times, read_model, threshold_voltages

BOUND_PCT  = 5.0
BOUND_PS   = 2e-12
POINTS     = 20
SEED       = 7
KEEP_OFF   = 0.005
DRAW_TRIES = 1000

# Named cases, played at the nearest grid point (where no interpolation is
# involved) or at the point itself
NAMED = (
    ("sky130_fd_sc_hd__xor2_1", "A->X [B=0]", 23.05e-12, 0.889e-15, "grid",
     "output dips to about 5% of the swing before the edge"),
    ("sky130_fd_sc_hd__a22oi_1", "B1->Y [A1=0,A2=0,B2=1]", 650.7e-12, 1.764e-12, "grid",
     "slow start of a heavy load, where the 1% time came early"),
    ("sky130_fd_sc_hd__inv_1", "A->Y", 190e-12, 0.5e-15, "grid",
     "99% time not monotone in slew"),
    ("sky130_fd_sc_hd__a22oi_1", "A1->Y [A2=1,B1=0,B2=0]", 700.2e-12, 0.114e-15, "point",
     "rising output's 1% time carried the first edge's history"),
    ("sky130_fd_sc_hd__xor2_1", "B->X [A=1]", 62.7e-12, 0.234e-15, "point",
     "rising output's early times carried the first edge's history"),
)


class PlaybackError(YokeError):
    pass


@dataclass(frozen=True)
class Item:
    """Worst ladder time of one output edge at one point."""

    cell: str
    state: str
    edge: str
    slew: float
    load: float
    ratio: float
    share: float
    model: float
    ngspice: float
    case: str = ""

    @property
    def key(self) -> tuple[str, str]:
        return leftout.state_key(self.state), self.edge

    def describe(self) -> str:
        where = f"at {self.slew * 1e12:.2f} ps, {self.load * 1e15:.3f} fF" + \
            (f" ({self.case})" if self.case else "")
        if math.isnan(self.model):
            return f"{self.ratio:.2f} of the bound at {self.share:.0%}, model waveform unusable, {where}"
        return (f"{self.ratio:.2f} of the bound at {self.share:.0%} (model {self.model * 1e12:.2f} ps, "
                f"ngspice {self.ngspice * 1e12:.2f} ps) {where}")


@dataclass
class CellReport:
    cell: str
    items: list[Item] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    transients: int = 0


# ---------------------------------------------------------------------------
# Unseen points
# ---------------------------------------------------------------------------


def seed_of(cell: str, state: str) -> int:
    return SEED * 2**32 + zlib.crc32(f"{cell}|{state}".encode())


def _off_grid(low: float, high: float, forbidden: np.ndarray, rng: np.random.Generator) -> float:
    for _ in range(DRAW_TRIES):
        value = float(np.exp(rng.uniform(np.log(low), np.log(high))))
        if np.min(np.abs(value / forbidden - 1.0)) > KEEP_OFF:
            return value
    raise PlaybackError(f"no value between {low:.4g} and {high:.4g} keeps {KEEP_OFF:.1%} "
                        f"off the grid and its midpoints in {DRAW_TRIES} draws")


def draw(slews: np.ndarray, loads: np.ndarray, count: int, seed: int) -> list[tuple[float, float]]:
    """Log-uniform points off every grid value and midpoint of both axes.

    The first point lies in the last slew interval and the second in the
    last load interval.
    """
    if count < 2:
        raise PlaybackError(f"{count} points cannot cover the last interval of both axes")
    rng = np.random.default_rng(seed)
    off_slews = np.concatenate([slews, centers(slews)])
    off_loads = np.concatenate([loads, centers(loads)])
    points = []
    for number in range(count):
        slew_range = (slews[-2], slews[-1]) if number == 0 else (slews[0], slews[-1])
        load_range = (loads[-2], loads[-1]) if number == 1 else (loads[0], loads[-1])
        points.append((_off_grid(*slew_range, off_slews, rng), _off_grid(*load_range, off_loads, rng)))
    return points


def nearest_grid_point(slews: np.ndarray, loads: np.ndarray, slew: float, load: float) -> tuple[float, float]:
    i = int(np.argmin(np.abs(np.log(slews / slew))))
    j = int(np.argmin(np.abs(np.log(loads / load))))
    return float(slews[i]), float(loads[j])


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def allowed(ngspice_times: np.ndarray) -> np.ndarray:
    return np.maximum(np.abs(ngspice_times) * BOUND_PCT / 100.0, BOUND_PS)


def worst_ladder_time(model_times: np.ndarray, ngspice_times: np.ndarray) -> tuple[float, int]:
    """Greatest error as a share of the bound, and its ladder index."""
    ratio = np.abs(np.asarray(model_times) - np.asarray(ngspice_times)) / allowed(ngspice_times)
    index = int(np.argmax(ratio))
    return float(ratio[index]), index


def worst_item(items: list[Item]) -> Item:
    if not items:
        raise PlaybackError("no item to judge")
    return max(items, key=lambda item: item.ratio)


def model_pwl(model: ThresholdModel, times: np.ndarray, edge: str, timing: Timing) -> list[float] | None:
    """Time and value pairs of one modelled output edge, or None where time runs back."""
    vdd = model.corner.vdd
    start = 0.0 if edge == "rise" else vdd
    absolute = timing.reference + np.asarray(times)
    hold = max(absolute[-1] - absolute[-2], MIN_SPACING)
    points = [(0.0, start), *zip(absolute, threshold_voltages(model, edge)), (absolute[-1] + hold, vdd - start)]
    stamps = np.array([time for time, _ in points])
    if np.any(np.diff(stamps) <= 0.0):
        return None
    return [float(value) for pair in points for value in pair]


def estimate_from_model(first: np.ndarray, second: np.ndarray, ramp: float) -> Estimate:
    """Window and steps of a playback transient, from the modelled times."""
    low, high = _position(0.2), _position(0.8)
    half = 0.5 * ramp
    times = np.concatenate([first, second])
    transition = max(first[high] - first[low], second[high] - second[low], 0.5e-12)
    tail = max(float(times.max()) + half - ramp, 0.0)
    window = max(2.0 * tail, 4.0 * transition, 30e-12)
    start, onset, last = onsets(first, second, half, half)
    return Estimate(window, float(transition), 0.5 * start, last, EARLY_SHARE * onset)


def _position(share: float) -> int:
    return int(np.argmin(np.abs(LADDER - share)))


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------


def _state_groups(model: ThresholdModel, cell) -> list[tuple[State, dict[str, ThresholdTable]]]:
    states = {(state.related_pin, state.pin, state.side): state
              for arc in derive_arcs(cell) for state in states_of(arc)}
    groups: dict[tuple, dict[str, ThresholdTable]] = {}
    for table in model.tables:
        key = (table.related_pin, table.pin, tuple(sorted(table.side_state.items())))
        if key not in states:
            raise PlaybackError(f"{model.cell}: the model holds {table.related_pin}->{table.pin} "
                                f"with side state {table.side_state}, which the cell's function has not")
        groups.setdefault(key, {})[table.input_edge] = table
    return [(states[key], tables) for key, tables in groups.items()]


def _play(player: Characteriser, model: ThresholdModel, state: State, tables: dict[str, ThresholdTable],
          slew: float, load: float, case: str) -> list[Item]:
    edges = state.output_edges()
    first = crossing_times(tables["rise"], slew, load) if "rise" in tables else None
    second = crossing_times(tables["fall"], slew, load) if "fall" in tables else None
    if first is None or second is None:
        raise PlaybackError(f"{model.cell} {state.label}: the model lacks the table of one input edge")
    estimate = estimate_from_model(first, second, slew / player.conventions.slew_span)

    items = []
    for input_edge, edge, times in zip(("rise", "fall"), edges, (first, second)):
        items.append(_play_edge(player, model, state, input_edge, edge, times, slew, load, estimate, case))
    return items


def _play_edge(player: Characteriser, model: ThresholdModel, state: State, input_edge: str, edge: str,
               times: np.ndarray, slew: float, load: float, estimate: Estimate, case: str) -> Item:
    """One input edge from DC, with the model's edge played beside the cell."""
    missed = Item(model.cell, state.label, edge, slew, load, math.inf, float(LADDER[0]), math.nan, math.nan,
                  case)
    output = f"v({node_name(state.pin)})"
    for attempt in range(WINDOW_RETRIES + 1):
        timing = player.timing(slew, estimate, input_edge)
        values = model_pwl(model, times, edge, timing)
        if values is None:
            return missed
        alter = "alter @vmodel[pwl] = [ " + " ".join(f"{value:.9e}" for value in values) + " ]"
        vectors = player.simulate(state, load, timing, [output, "v(nmodel)"], [alter])
        try:
            measured = player.edge_times(state, timing, vectors["time"], vectors[output])
            break
        except MeasureError as error:
            failure = error
            estimate = dataclasses.replace(estimate, window=estimate.window * WINDOW_GROWTH)
    else:
        raise PlaybackError(f"{model.cell} {state.label} {edge} at {slew * 1e12:.2f} ps, {load * 1e15:.3f} fF: "
                            f"{failure} after {WINDOW_RETRIES} longer windows")

    try:
        played = player.edge_times(state, timing, vectors["time"], vectors["v(nmodel)"])
    except MeasureError:
        return missed
    ratio, index = worst_ladder_time(played, measured)
    return Item(model.cell, state.label, edge, slew, load, ratio, float(LADDER[index]),
                float(played[index]), float(measured[index]), case)


def play_cell(name: str, setting: dict) -> CellReport:
    report = CellReport(name)
    player = None
    try:
        cell = load_cells(setting["cells"], [name])[0]
        model = read_model(setting["build"] / f"{cell.name}.mvtm.json")
        if model.corner != setting["corner"]:
            raise PlaybackError(f"{cell.name}: the model is of corner {model.corner.name}, "
                                f"not {setting['corner'].name}")
        player = Characteriser(cell, setting["corner"], setting["conventions"], setting["models"],
                               setting["work"] / cell.name, None, setting["simulator"], setting["stamp"],
                               deck="playback.sp")
        for state, tables in _state_groups(model, cell):
            if setting["arc"] and not state.label.startswith(setting["arc"]):
                continue
            any_table = next(iter(tables.values()))
            points = [(slew, load, "") for slew, load in
                      draw(any_table.slews, any_table.loads, setting["points"], seed_of(cell.name, state.label))]
            for named_cell, named_state, slew, load, where, why in NAMED:
                if named_cell == cell.name and named_state == state.label:
                    if where == "grid":
                        slew, load = nearest_grid_point(any_table.slews, any_table.loads, slew, load)
                    points.append((slew, load, why))
            try:
                for slew, load, case in points:
                    report.items += _play(player, model, state, tables, slew, load, case)
            except PlaybackError as error:
                text = str(error)
                report.failures.append(text if text.startswith(cell.name) else f"{cell.name} {state.label}: {text}")
    except (YokeError, ValueError) as error:
        text = str(error)
        report.failures.append(text if text.startswith(name) else f"{name}: {text}")
    finally:
        if player is not None:
            report.transients = player.transients
            player.close()
    return report


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def judge(reports: list[CellReport], listed: set[tuple[str, str, str]], corner: str = "",
          shown: bool = False) -> tuple[list[str], int, Tally]:
    """Lines, exit status and tally of one corner; a miss fails unless it is listed.

    With shown, every line names the corner after its side state and edge,
    and a miss line keeps its words "CELL STATE EDGE misses" together.
    """
    where = f" at {corner}" if shown else ""
    lines = []
    status = 0
    tally = Tally()
    for report in reports:
        for failure in report.failures:
            lines.append(f"playback: {corner}: {failure}" if shown else f"playback: {failure}")
            status = 1
        tally.failures += len(report.failures)
        groups: dict[tuple[str, str], list[Item]] = {}
        for item in report.items:
            groups.setdefault((item.state, item.edge), []).append(item)
            tally.judge(item.ratio)
        for (state, edge), items in groups.items():
            worst = worst_item(items)
            failing = [item for item in items if item.ratio > 1.0]
            label = f"playback: {report.cell} {state} {edge}"
            if not failing:
                lines.append(f"{label}{where}: worst {worst.describe()}, {len(items)} points")
                continue
            tally.misses += len(failing)
            if (report.cell, *worst.key) in listed:
                tally.excused += len(failing)
                lines.append(f"{label} misses{where}, listed in left_out: {len(failing)} of {len(items)} points, "
                             f"worst {worst.describe()}")
            else:
                status = 1
                lines.append(f"{label} misses{where}: {len(failing)} of {len(items)} points, worst {worst.describe()}")
    return lines, status, tally


def total_line(tally: Tally) -> str:
    return (f"playback: {tally.edges} edges at {tally.edges // 2} points, {tally.misses} missed the bound of "
            f"{BOUND_PCT:g}% or {BOUND_PS * 1e12:g} ps, {tally.excused} of them listed in left_out")


def verdict(reports: list[CellReport], listed: set[tuple[str, str, str]]) -> tuple[list[str], int]:
    """Lines to print and the exit status of one corner."""
    lines, status, tally = judge(reports, listed)
    return lines + [total_line(tally)], status


def verdicts(by_corner: list[tuple[str, list[CellReport], set[tuple[str, str, str]]]]) -> tuple[list[str], int]:
    """Lines and exit status over corners: each corner's lines, the totals, and one line per corner."""
    lines, status, total, tallies = [], 0, Tally(), []
    for corner, reports, rows in by_corner:
        part, code, tally = judge(reports, rows, corner, shown=True)
        lines += part
        status = max(status, code)
        total.add(tally)
        tallies.append((corner, tally))
    return lines + [total_line(total)] + [corner_line("playback", corner, tally) for corner, tally in tallies], status


def cost_of(cell, points: int) -> float:
    """Expected cost of one cell and corner: its side states' points times its devices."""
    states = sum(len(arc.side_states) for arc in derive_arcs(cell))
    return float(transistor_count(cell) * (states * points + 1))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.playback",
                                     description="Play the threshold model back in ngspice")
    parser.add_argument("build", type=Path, nargs="+", help="corner folders, such as build/tt_025C_1v80")
    parser.add_argument("--cells", type=Path, required=True, help="folder with cells.toml and netlists")
    parser.add_argument("--cell", action="append", default=[], help="only this cell (repeatable)")
    parser.add_argument("--arc", default="", help="only side states whose label starts so, such as A->Y")
    parser.add_argument("--points", type=int, default=POINTS, help="unseen points per side state")
    parser.add_argument("--left-out", type=Path, default=Path("signoff/left_out"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--work", type=Path, default=Path("build/playback"))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    folders = arguments.build

    try:
        corners = corners_of(folders)
        entries = committed(arguments.left_out, arguments.pending)
        cells = load_cells(arguments.cells, arguments.cell or None)
        held = [[cell for cell in cells if cell.name in held_cells(folder, [cell.name for cell in cells],
                                                                   bool(arguments.cell))] for folder in folders]
        settings = [{"cells": arguments.cells, "build": folder, "corner": corner, "work": arguments.work / corner.name,
                     "points": arguments.points, "arc": arguments.arc, **simulation(corner)}
                    for folder, corner in zip(folders, corners)]
        costs = [cost_of(cell, arguments.points) for own in held for cell in own]
    except (YokeError, ValueError) as error:
        print(f"playback: {error}", file=sys.stderr)
        return 2

    # Every cell and corner in one pool
    names = [cell.name for own in held for cell in own]
    cell_settings = [setting for setting, own in zip(settings, held) for _ in own]
    reports = run_cells(play_cell, names, cell_settings, arguments.jobs, costs)

    if len(corners) == 1:
        lines, status = verdict(reports, listed(entries, "playback", corners[0]))
    else:
        groups, start = [], 0
        for corner, own in zip(corners, held):
            groups.append((corner.name, reports[start:start + len(own)], listed(entries, "playback", corner)))
            start += len(own)
        lines, status = verdicts(groups)
    print("\n".join(lines))
    print(f"playback: {sum(report.transients for report in reports)} transients")
    return status


if __name__ == "__main__":
    sys.exit(main())
