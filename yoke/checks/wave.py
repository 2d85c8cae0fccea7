# ---------------------------------------------------------------------------
# wave.py
# Threshold method against ngspice on unseen RC loads
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import leftout
from ..cells import load_cells
from ..deck import states_of
from ..errors import YokeError
from .common import committed, corner_of, run_cells, simulation
from ..liberty import read_tables
from ..line import Ladder, PiLoad, parse_ladder, parse_line
from ..mvtm import read_model
from ..reference import Reference, ReferenceError
from ..wave import FIGURES, PAPER_CEFF, arc_of, compute, error, slowest_state, state_from, wave_key

BOUND_PCT = 5.0
BOUND_PS  = 2e-12
LOADS      = 30
SEED       = 11
SHAPES     = (None, 5, 10, 20)
R_RANGE    = (50.0, 5000.0)
C_LOW      = 1e-15
C_SPAN     = 4.0
NEAR_SHARE = (0.05, 0.5)

# The specification's own case, the strong driver into the same load, two
# loads from the review of the method on which inv_8's near end stalls near
# a threshold (the 80% point rising, the 50% point falling), and a load past
# 2 kohm from a probe at review, on which mux2i_1's falling slews missed
NAMED = (
    ("sky130_fd_sc_hd__nand3_1", "A",  20e-12,   "R=500,Cn=20f,Cf=480f",        None),
    ("sky130_fd_sc_hd__inv_8",   "A",  20e-12,   "R=500,Cn=20f,Cf=480f",        None),
    ("sky130_fd_sc_hd__inv_8",   "A",  10e-12,   "R=2000,Cn=50f,Cf=950f",       None),
    ("sky130_fd_sc_hd__inv_8",   "A",  10e-12,   "N=5,R=2000,C=3000f",          None),
    ("sky130_fd_sc_hd__mux2i_1", "A0", 37.18e-12, "R=2282,Cn=0.3028f,Cf=2.5f", "A1=1,S=0"),
)


class WaveCheckError(YokeError):
    pass


@dataclass(frozen=True)
class Item:
    """Worst figure of one output edge into one load."""

    cell: str
    arc: str
    edge: str
    load: str
    slew: float
    ratio: float
    figure: str
    method: float
    ngspice: float
    case: str = ""
    reason: str = ""

    @property
    def where(self) -> str:
        return f"{self.load}, {self.slew * 1e12:.2f} ps"

    def outcome(self) -> str:
        if self.reason:
            return f"method failed, {self.reason}"
        return (f"{self.ratio:.2f} of the bound in {self.figure.replace('_', ' ')} (method "
                f"{self.method * 1e12:.2f} ps, ngspice {self.ngspice * 1e12:.2f} ps)")

    def describe(self) -> str:
        where = f"{self.load} at {self.slew * 1e12:.2f} ps" + (f" ({self.case})" if self.case else "")
        if self.reason:
            return f"{self.outcome()}, {where}"
        return f"{self.outcome()} into {where}"


@dataclass
class CellReport:
    cell: str
    items: list[Item] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Unseen loads
# ---------------------------------------------------------------------------


def seed_of(cell: str, arc: str) -> int:
    return SEED * 2**32 + zlib.crc32(f"{cell}|{arc}".encode())


def draw_loads(count: int, maximum: float, slews: np.ndarray, seed: int) -> list[tuple[float, str]]:
    """Input slews and typed loads, a pi load and ladders of 5, 10 and 20 sections in turn, R and total C log-uniform."""
    rng = np.random.default_rng(seed)
    drawn = []
    for number in range(count):
        slew = float(np.exp(rng.uniform(np.log(slews[0]), np.log(slews[-1]))))
        resistance = float(np.exp(rng.uniform(*np.log(R_RANGE))))
        total = float(np.exp(rng.uniform(np.log(C_LOW), np.log(C_SPAN * maximum))))
        sections = SHAPES[number % len(SHAPES)]
        if sections is None:
            near = total * rng.uniform(*NEAR_SHARE)
            text = f"R={resistance:.4g},Cn={near * 1e15:.4g}f,Cf={(total - near) * 1e15:.4g}f"
        else:
            text = f"N={sections},R={resistance:.4g},C={total * 1e15:.4g}f"
        drawn.append((slew, text))
    return drawn


def parse(text: str) -> PiLoad | Ladder:
    return parse_line(text) if text.startswith("R=") else parse_ladder(text)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def allowed(reference: float) -> float:
    return max(abs(reference) * BOUND_PCT / 100.0, BOUND_PS)


def worst_figure(method: dict[str, float], reference: dict[str, float]) -> tuple[float, str]:
    """Greatest error among the four figures as a share of the bound, and its name."""
    ratios = {name: abs(method[name] - reference[name]) / allowed(reference[name]) for name in FIGURES}
    name = max(FIGURES, key=lambda key: ratios[key])
    return ratios[name], name


def worst_item(items: list[Item]) -> Item:
    if not items:
        raise WaveCheckError("no item to judge")
    return max(items, key=lambda item: item.ratio)


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------


def run_cell(name: str, setting: dict) -> CellReport:
    report = CellReport(name)
    session: Reference | None = None
    try:
        cell = load_cells(setting["cells"], [name])[0]
        folder = setting["build"]
        model = read_model(folder / f"{cell.name}.mvtm.json")
        pins = read_tables(folder / f"{cell.name}.lib")[cell.name]["pins"]
        vdd = model.corner.vdd
        cases = []
        if setting["drawn"]:
            for arc in arc_of(cell, setting["pin"]) if setting["pin"] else \
                    [arc for pin in cell.inputs for arc in arc_of(cell, pin)]:
                maximum = pins[arc.pin]["max_capacitance"]
                states = states_of(arc)
                seed = seed_of(cell.name, f"{arc.related_pin}->{arc.pin} {arc.sense}")
                rng = np.random.default_rng(seed + 1)
                slews = next(table.slews for table in model.tables if table.related_pin == arc.related_pin)
                for slew, text in draw_loads(setting["loads"], maximum, slews, seed):
                    cases.append((states[int(rng.integers(len(states)))], slew, text, ""))
        for named_cell, pin, slew, text, held in NAMED:
            if named_cell == cell.name and setting["named"]:
                arcs = arc_of(cell, pin)
                state = state_from(arcs, held) if held else \
                    slowest_state(model, arcs, slew, parse(text).total_capacitance)
                cases.append((state, slew, text, "named case"))

        # One session serves every load shape, so the device models are
        # loaded once per cell
        for state, slew, text, case in cases:
            load = parse(text)
            if session is None:
                session = Reference(cell, model.corner, setting["conventions"], setting["models"],
                                    setting["work"] / cell.name, setting["simulator"], setting["stamp"],
                                    state.pin)
            try:
                reports = compute(model, state, slew, load, session)
            except ReferenceError as error:
                report.failures.append(str(error))
                continue
            for edge_report in reports:
                arc = wave_key(state)
                if case:
                    report.notes.append(named_note(cell.name, arc, slew, text, edge_report, vdd))
                if edge_report.method.failed:
                    report.items.append(Item(cell.name, arc, edge_report.edge, text, slew, math.inf, "",
                                             math.nan, math.nan, case, edge_report.method.reason))
                    continue
                figures = edge_report.figures("method", vdd)
                ratio, figure = worst_figure(figures, edge_report.reference)
                report.items.append(Item(cell.name, arc, edge_report.edge, text, slew, ratio, figure,
                                         figures[figure], edge_report.reference[figure], case))
    except (YokeError, ValueError) as error:
        text = str(error)
        report.failures.append(text if text.startswith(name) else f"{name}: {text}")
    finally:
        if session is not None:
            session.close()
    return report


def named_note(cell: str, arc: str, slew: float, text: str, edge_report, vdd: float) -> str:
    """Both methods' errors on a named case, with the presentation's Ceff claim beside them."""
    def errors(which: str) -> str:
        values = edge_report.figures(which, vdd)
        if values is None:
            return "failed"
        return ", ".join(f"{name.replace('_', ' ')} {error(values[name], edge_report.reference[name]):+.2f}%"
                         for name in FIGURES)

    return (f"wave: named case {cell} {arc} {edge_report.edge} into {text} at {slew * 1e12:g} ps: "
            f"method {errors('method')}; Ceff {edge_report.effective * 1e15:.1f} fF, {errors('ceff')} "
            f"(not gated; the presentation's NAND2 case: about {PAPER_CEFF['delay']:g}% in delay and "
            f"{PAPER_CEFF['slew']:g}% in slew, Driver Waveform Computation, slide 13)")


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def verdict(reports: list[CellReport], rows: list[leftout.Entry],
            source: str = "signoff/left_out") -> tuple[list[str], int]:
    """Lines to print and the exit status; a miss fails unless a wave row lists its load and slew."""
    lines = []
    status = 0
    count = misses = excused = 0
    for report in reports:
        for failure in report.failures:
            lines.append(f"wave: {failure}")
            status = 1
        lines += report.notes
        groups: dict[tuple[str, str], list[Item]] = {}
        for item in report.items:
            groups.setdefault((item.arc, item.edge), []).append(item)
        for (arc, edge), items in groups.items():
            own = [row for row in rows if row.cell == report.cell and row.state == arc and row.edge == edge]
            matched = [[row for row in own if row.excuses(report.cell, arc, edge, item.slew, item.load)]
                       for item in items]
            failing = [item for item, found in zip(items, matched) if item.ratio > 1.0 and not found]
            forgiven = [item for item, found in zip(items, matched) if item.ratio > 1.0 and found]
            judged = [item for item, found in zip(items, matched) if not (item.ratio > 1.0 and found)]
            label = f"wave: {report.cell} {arc} {edge}"
            count += len(items)
            misses += len(failing) + len(forgiven)
            excused += len(forgiven)
            if failing:
                status = 1
                lines.append(f"{label} misses: {len(failing)} of {len(items)} loads, "
                             f"worst {worst_item(failing).describe()}")
            else:
                lines.append(f"{label}: " + (f"worst {worst_item(judged).describe()}, " if judged else "")
                             + f"{len(items)} loads" + (f", {len(forgiven)} excused" if forgiven else ""))
            for item in forgiven:
                lines.append(f"{label}: excused by {source} at {item.where}: {item.outcome()}")

            # A row whose load was judged within the bound can go
            for row in own:
                within = [item for item, found in zip(items, matched) if row in found]
                if within and all(item.ratio <= 1.0 for item in within):
                    lines.append(f"wave: note: {row.key} is within the bound now, "
                                 f"{worst_item(within).outcome()}; remove it from {source} and its row "
                                 "from the pending list")

        # Rows that this run did not judge, which excuse nothing here
        for row in rows:
            if row.cell == report.cell and not any(row.excuses(item.cell, item.arc, item.edge, item.slew, item.load)
                                                   for item in report.items):
                lines.append(f"wave: note: {row.key} names a load that this run did not judge")
    lines.append(f"wave: {count} edges, {misses} missed the bound of {BOUND_PCT:g}% or "
                 f"{BOUND_PS * 1e12:g} ps, {excused} of them excused by {source}")
    return lines, status


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.wave",
                                     description="Threshold method against ngspice on unseen RC loads")
    parser.add_argument("build", type=Path, help="corner folder, such as build/tt_025C_1v80")
    parser.add_argument("--cells", type=Path, required=True, help="folder with cells.toml and netlists")
    parser.add_argument("--cell", action="append", default=[], help="cell whose arcs get drawn loads")
    parser.add_argument("--pin", default="", help="only the arcs from this input pin, such as A")
    parser.add_argument("--loads", type=int, default=LOADS, help="unseen loads per arc")
    parser.add_argument("--no-named", action="store_true", help="leave the named cases out")
    parser.add_argument("--left-out", type=Path, default=Path("signoff/left_out"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--work", type=Path, default=Path("build/wave"))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        corner = corner_of(arguments.build)
        entries = committed(arguments.left_out, arguments.pending)
        drawn = [cell.name for cell in load_cells(arguments.cells, arguments.cell or None)]
        named = [] if arguments.no_named else [case[0] for case in NAMED
                                                if (arguments.build / f"{case[0]}.mvtm.json").is_file()
                                                or case[0] in drawn]
        setting = {"cells": arguments.cells, "build": arguments.build, "work": arguments.work,
                   "loads": arguments.loads, "pin": arguments.pin, "named": not arguments.no_named,
                   **simulation(corner)}
    except (YokeError, ValueError) as error:
        print(f"wave: {error}", file=sys.stderr)
        return 2

    names = list(dict.fromkeys(drawn + named))
    settings = [dict(setting, drawn=name in drawn) for name in names]
    reports = run_cells(run_cell, names, settings, arguments.jobs)
    lines, status = verdict(reports, leftout.rows(entries, "wave", corner.name), str(arguments.left_out))
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
