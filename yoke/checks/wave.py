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

from .. import leftout, sdf
from ..cells import derive_arcs, load_cells
from ..deck import State, states_of, transistor_count
from ..driver import Result, threshold_method
from ..driver import figures as method_figures
from ..errors import YokeError
from .common import Tally, committed, corner_line, corners_of, held_cells, run_cells, share_text, simulation
from .named import named_path, named_record, write_named
from ..liberty import read_tables
from ..line import Ladder, PiLoad, parse_ladder, parse_line
from ..mvtm import find_table, read_model
from ..rc import Network
from ..reference import Reference, ReferenceError, Tree, measured
from ..spef import Pin, read_spef
from ..table import Table
from ..wave import FIGURES, PAPER_CEFF, arc_of, compute, error, slowest_state, state_from, table_estimate, wave_key

BOUND_PCT = 5.0
BOUND_PS  = 2e-12
LOADS      = 30
SEED       = 11
SHAPES     = (None, 5, 10, 20)
R_RANGE    = (50.0, 5000.0)
C_LOW      = 1e-15
C_SPAN     = 4.0
NEAR_SHARE = (0.05, 0.5)
INPUT_SLEW = "20p"
RING_CASE  = "ring net"
NAMED_CASE = "named case"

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


@dataclass(frozen=True)
class RingNet:
    """A net driven through a loop arc, with the slew at the arc's input on each input edge where yoke sdf settled."""

    tree: Tree
    cell: str
    driver: str
    sink: str
    slews: dict[str, float]

    @property
    def load(self) -> str:
        return f"SPEF={self.tree.name}"


@dataclass(frozen=True)
class Wired:
    """A tree's network in the place of a typed load, for the table estimate."""

    wire: Network

    def network(self) -> Network:
        return self.wire

    @property
    def total_capacitance(self) -> float:
        return self.wire.total_capacitance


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
# Ring nets
# ---------------------------------------------------------------------------


def spef_tree(spef_net, state: State, sinks: list[tuple[Pin, float, float]]) -> Tree:
    """A SPEF net as a tree driven through a side state, with each sink pin's rise and fall capacitance (F).

    The far end is the first sink given. Every sink of the net must be
    given, a port with no capacitance.
    """
    index = {name: number for number, name in enumerate(spef_net.nodes)}
    given = {pin for pin, _, _ in sinks}
    missing = [pin.name() for pin in spef_net.sinks if pin not in given]
    if missing or not sinks:
        raise WaveCheckError(f"net {spef_net.name} needs the capacitance of every sink pin, and "
                             f"{', '.join(missing) or 'none'} was not given")
    capacitors = tuple((index[own], farads) for own, _, farads in spef_net.capacitors)
    pins = tuple((spef_net.node_of[pin], rise, fall) for pin, rise, fall in sinks)
    return Tree(spef_net.name, state.related_pin, state.pin, state.sense, state.side, len(spef_net.nodes),
                spef_net.wire.resistors, capacitors, pins, pins[0][0])


def ring_tree(stage: sdf.Stage, spef_net, state: State, design: sdf.Design, folder: Path) -> Tree:
    """A net's SPEF tree with its sinks' Liberty capacitances, held equal to the network that yoke sdf times."""
    pins = {(pin.instance, pin.pin): pin for pin in spef_net.node_of}
    sinks = []
    for sink in stage.sinks:
        rise = fall = 0.0
        if sink.instance is not None:
            cell = design.instances[sink.instance].cell
            data = read_tables(folder / f"{cell}.lib")[cell]["pins"][sink.pin]
            rise, fall = data["rise_capacitance"], data["fall_capacitance"]
        sinks.append((pins[(sink.instance, sink.pin)], rise, fall))
    tree = spef_tree(spef_net, state, sinks)
    for edge in sdf.EDGES:
        own, timed = tree.network(edge), stage.networks[edge]
        if own.capacitance != timed.capacitance or own.resistors != timed.resistors or tree.far != stage.far_node:
            raise WaveCheckError(f"net {stage.net}: the tree written for ngspice differs from the network that "
                                 f"yoke sdf times on the net's {edge}")
    return tree


def ring_nets(folder: Path, netlist: Path, spef_path: Path, cells: Path, rows: list[leftout.Entry], source: str,
              slew: float) -> list[RingNet]:
    """Every net driven through an arc whose input another cell drives, at the slews where yoke sdf settles."""
    parasitics = read_spef(spef_path)
    design = sdf.prepare(netlist, parasitics, folder.name, folder.parent, cells, ((rows, source),), slew, spef_path)
    annotation = sdf.annotate(design, slew)
    stages = {timing.stage.net: timing.stage for timing in annotation.nets}
    nets = []
    for timing in annotation.nets:
        stage = timing.stage
        if stage.instance is None or not stage.sinks:
            continue
        instance = design.instances[stage.instance]
        for arc in timing.arcs:
            feeding = instance.nets.get(arc.related_pin)
            if feeding is None or feeding not in stages or stages[feeding].instance is None or arc.state is None:
                continue
            tree = ring_tree(stage, parasitics.nets[stage.net], arc.state, design, folder)
            slews = {input_edge: arc.inputs[edge]
                     for input_edge, edge in zip(("rise", "fall"), arc.state.output_edges())}
            nets.append(RingNet(tree, instance.cell, stage.driver, stage.sinks[0].label, slews))
    if not nets:
        raise WaveCheckError(f"{netlist} has no net driven through an arc whose input another cell drives, so it "
                             "gives no ring net; give a netlist with a loop, such as ring/ro11.v")
    return nets


def ring_of(corner: str, setting: dict) -> tuple[int, list[RingNet] | str]:
    """A corner's ring nets, or the exit status and message of what stopped them."""
    try:
        return 0, ring_nets(setting["build"], setting["ring"], setting["spef"], setting["cells"], setting["rows"],
                            setting["source"], setting["slew"])
    except sdf.SdfFailure as failure:
        return 1, f"yoke sdf's rounds on {setting['ring']} failed: {failure}"
    except (YokeError, ValueError) as refused:
        return 2, f"{corner}: {refused}"


def ring_compute(model, net: RingNet, index: int, session: Reference) -> list[tuple[str, float, Result, dict]]:
    """Output edge, input slew, threshold method and ngspice figures of one ring net on both edges."""
    tree = net.tree
    state = tree.state
    vdd = model.corner.vdd
    results = {}
    for input_edge, edge in zip(("rise", "fall"), state.output_edges()):
        table = find_table(model, state.related_pin, state.pin, edge, dict(state.side))
        slew = net.slews[input_edge]
        results[edge] = (slew, threshold_method(Table(table, slew, model.ladder, vdd), tree.network(edge), tree.far))

    # The reference's window comes from the method, or from the tables where it failed
    settle, transition = 0.0, 0.0
    for _, result in results.values():
        if not result.failed:
            settle = max(settle, float(result.far.times[-1]))
            transition = max(transition, method_figures(result, vdd)["near_slew"])
    if settle <= 0.0:
        for edge, (slew, _) in results.items():
            estimate = table_estimate(model, state, slew, Wired(tree.network(edge)))
            settle, transition = max(settle, estimate[0]), max(transition, estimate[1])
    edges = session.run_tree(index, net.slews, settle, transition)
    return [(edge, slew, result, measured(edges, edge, vdd)) for edge, (slew, result) in results.items()]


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


def judged(cell: str, arc: str, edge: str, text: str, slew: float, method: Result, reference: dict[str, float],
           vdd: float, case: str) -> Item:
    if method.failed:
        return Item(cell, arc, edge, text, slew, math.inf, "", math.nan, math.nan, case, method.reason)
    values = method_figures(method, vdd)
    ratio, figure = worst_figure(values, reference)
    return Item(cell, arc, edge, text, slew, ratio, figure, values[figure], reference[figure], case)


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
        ring = setting.get("ring", [])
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
                cases.append((state, slew, text, NAMED_CASE))

        # One session serves every load shape and every ring net, so the
        # device models are loaded once per cell and corner
        def opened(pin: str) -> Reference:
            return Reference(cell, model.corner, setting["conventions"], setting["models"],
                             setting["work"] / cell.name, setting["simulator"], setting["stamp"], pin,
                             trees=tuple(net.tree for net in ring))

        for state, slew, text, case in cases:
            load = parse(text)
            if session is None:
                session = opened(state.pin)

            # A named case's file from an earlier run goes first, so that a
            # case whose reference fails leaves no waveforms behind
            kept = named_path(setting["work"], cell, state, slew, load) if case == NAMED_CASE else None
            try:
                if kept is not None:
                    kept.unlink(missing_ok=True)
            except OSError as error:
                report.failures.append(f"{cell.name} {state.label} named case into {text}: {error}")
                continue
            try:
                reports = compute(model, state, slew, load, session)
            except ReferenceError as error:
                report.failures.append(str(error))
                continue
            if kept is not None:
                try:
                    write_named(kept, named_record(cell, state, slew, load, reports, model.corner, folder))
                except (YokeError, OSError) as error:
                    report.failures.append(f"{cell.name} {state.label} named case into {text}: {error}")
            for edge_report in reports:
                arc = wave_key(state)
                if case:
                    report.notes.append(named_note(cell.name, arc, slew, text, edge_report, vdd,
                                                   setting.get("where", "")))
                report.items.append(judged(cell.name, arc, edge_report.edge, text, slew, edge_report.method,
                                           edge_report.reference, vdd, case))

        for index, net in enumerate(ring):
            if session is None:
                session = opened(net.tree.pin)
            try:
                outcomes = ring_compute(model, net, index, session)
            except (YokeError, ValueError) as error:
                report.failures.append(f"{cell.name} {net.tree.state.label} into ring net {net.tree.name}: {error}")
                continue
            items = [judged(cell.name, wave_key(net.tree.state), edge, net.load, slew, method, reference, vdd,
                            RING_CASE) for edge, slew, method, reference in outcomes]
            report.items += items
            report.notes.append(ring_note(net, items, model.corner.name))
    except (YokeError, ValueError) as error:
        text = str(error)
        report.failures.append(text if text.startswith(name) else f"{name}: {text}")
    finally:
        if session is not None:
            session.close()
    return report


def named_note(cell: str, arc: str, slew: float, text: str, edge_report, vdd: float, where: str = "") -> str:
    """Both methods' errors on a named case, with the presentation's Ceff claim beside them."""
    def errors(which: str) -> str:
        values = edge_report.figures(which, vdd)
        if values is None:
            return "failed"
        return ", ".join(f"{name.replace('_', ' ')} {error(values[name], edge_report.reference[name]):+.2f}%"
                         for name in FIGURES)

    return (f"wave: named case {cell} {arc} {edge_report.edge}{where} into {text} at {slew * 1e12:g} ps: "
            f"method {errors('method')}; Ceff {edge_report.effective * 1e15:.1f} fF, {errors('ceff')} "
            f"(not gated; the presentation's NAND2 case: about {PAPER_CEFF['delay']:g}% in delay and "
            f"{PAPER_CEFF['slew']:g}% in slew, Driver Waveform Computation, slide 13)")


def ring_note(net: RingNet, items: list[Item], corner: str) -> str:
    """One ring net's worst figure on each output edge."""
    tree = net.tree
    parts = [f"{item.edge} at {item.slew * 1e12:.3f} ps, {item.outcome()}" for item in items]
    return (f"wave: ring net {tree.name} at {corner}, {net.cell} {tree.state.label} from {net.driver} to "
            f"{net.sink}: " + "; ".join(parts))


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def judge(reports: list[CellReport], rows: list[leftout.Entry], source: str = "signoff/left_out",
          corner: str = "", shown: bool = False) -> tuple[list[str], int, Tally]:
    """Lines, exit status and tally of one corner; a miss fails unless a wave row lists its load and slew.

    With shown, every line names the corner after its arc and edge, and a
    miss line keeps its words "CELL ARC EDGE misses" together.
    """
    where = f" at {corner}" if shown else ""
    lines = []
    status = 0
    tally, ring = Tally(), Tally()
    for report in reports:
        for failure in report.failures:
            lines.append(f"wave: {corner}: {failure}" if shown else f"wave: {failure}")
            status = 1
        tally.failures += len(report.failures)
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
            judged_items = [item for item, found in zip(items, matched) if not (item.ratio > 1.0 and found)]
            label = f"wave: {report.cell} {arc} {edge}"
            for item in items:
                tally.judge(item.ratio)
                if item.case == RING_CASE:
                    ring.judge(item.ratio)
            tally.misses += len(failing) + len(forgiven)
            tally.excused += len(forgiven)
            ring.misses += sum(1 for item in failing + forgiven if item.case == RING_CASE)
            ring.excused += sum(1 for item in forgiven if item.case == RING_CASE)
            if failing:
                status = 1
                lines.append(f"{label} misses{where}: {len(failing)} of {len(items)} loads, "
                             f"worst {worst_item(failing).describe()}")
            else:
                lines.append(f"{label}{where}: " + (f"worst {worst_item(judged_items).describe()}, "
                                                    if judged_items else "")
                             + f"{len(items)} loads" + (f", {len(forgiven)} excused" if forgiven else ""))
            for item in forgiven:
                lines.append(f"{label}{where}: excused by {source} at {item.where}: {item.outcome()}")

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
    if ring.edges:
        lines.append(f"wave: ring nets{' at ' + corner if corner else ''}: {ring.edges} edges, {ring.misses} "
                     f"misses, {ring.excused} excused, {share_text(ring.worst)}")
    return lines, status, tally


def total_line(tally: Tally, source: str) -> str:
    return (f"wave: {tally.edges} edges, {tally.misses} missed the bound of {BOUND_PCT:g}% or "
            f"{BOUND_PS * 1e12:g} ps, {tally.excused} of them excused by {source}")


def verdict(reports: list[CellReport], rows: list[leftout.Entry], source: str = "signoff/left_out",
            corner: str = "") -> tuple[list[str], int]:
    """Lines to print and the exit status of one corner, which only the line of its ring nets names."""
    lines, status, tally = judge(reports, rows, source, corner)
    return lines + [total_line(tally, source)], status


def verdicts(by_corner: list[tuple[str, list[CellReport], list[leftout.Entry], list[str]]],
             source: str) -> tuple[list[str], int]:
    """Lines and exit status over corners: each corner's lines, the totals, and one line per corner.

    Each corner comes with its reports, its own rows and lines of its own
    failures, such as yoke sdf's rounds that failed there.
    """
    lines, status, total, tallies = [], 0, Tally(), []
    for corner, reports, rows, failures in by_corner:
        part, code, tally = judge(reports, rows, source, corner, shown=True)
        lines += [f"wave: {corner}: {failure}" for failure in failures] + part
        tally.failures += len(failures)
        status = max(status, code, 1 if failures else 0)
        total.add(tally)
        tallies.append((corner, tally))
    lines.append(total_line(total, source))
    lines += [corner_line("wave", corner, tally) for corner, tally in tallies]
    return lines, status


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def cost_of(cell, drawn: bool, loads: int, cases: int) -> float:
    """Expected cost of one cell and corner: its loads and ring nets times its devices, and a model load."""
    arcs = len(derive_arcs(cell)) if drawn else 0
    return float(transistor_count(cell) * (arcs * loads + cases + 1))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.wave",
                                     description="Threshold method against ngspice on unseen RC loads")
    parser.add_argument("build", type=Path, nargs="+", help="corner folders, such as build/tt_025C_1v80")
    parser.add_argument("--cells", type=Path, required=True, help="folder with cells.toml and netlists")
    parser.add_argument("--cell", action="append", default=[], help="cell whose arcs get drawn loads")
    parser.add_argument("--pin", default="", help="only the arcs from this input pin, such as A")
    parser.add_argument("--loads", type=int, default=LOADS, help="unseen loads per arc")
    parser.add_argument("--no-named", action="store_true", help="leave the named cases out")
    parser.add_argument("--ring", type=Path, default=None,
                        help="netlist whose loop nets are named cases at every corner, such as ring/ro11.v")
    parser.add_argument("--spef", type=Path, default=None, help="SPEF of the --ring netlist")
    parser.add_argument("--input-slew", default=INPUT_SLEW, help="the --input-slew of yoke sdf (default 20p)")
    parser.add_argument("--left-out", type=Path, default=Path("signoff/left_out"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--work", type=Path, default=Path("build/wave"))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    folders = arguments.build
    source = str(arguments.left_out)

    try:
        corners = corners_of(folders)
        entries = committed(arguments.left_out, arguments.pending)
        specs = {cell.name: cell for cell in load_cells(arguments.cells)}
        drawn = [cell.name for cell in load_cells(arguments.cells, arguments.cell or None)]
        held = [held_cells(folder, drawn, bool(arguments.cell)) for folder in folders]
        slew = None
        if (arguments.ring is None) != (arguments.spef is None):
            raise WaveCheckError("--ring and --spef go together; give the netlist and its SPEF, such as --ring "
                                 "ring/ro11.v --spef ring/ro11.spef")
        if arguments.ring is not None:
            slew = sdf.parse_slew(arguments.input_slew)
            for path, what in ((arguments.ring, "netlist"), (arguments.spef, "SPEF")):
                if not path.is_file():
                    raise WaveCheckError(f"--ring {what} {path} not found")
            for folder, corner in zip(folders, corners):
                if folder.name != corner.name:
                    raise WaveCheckError(f"corner folder {folder} holds the models of {corner.name}, so yoke sdf "
                                         f"cannot find its corner library; --ring needs each folder named after "
                                         "its corner, as yoke char names it")
        settings = [{"cells": arguments.cells, "build": folder, "work": arguments.work / corner.name,
                     "loads": arguments.loads, "pin": arguments.pin, "named": not arguments.no_named,
                     "where": f" at {corner.name}" if len(folders) > 1 else "", **simulation(corner)}
                    for folder, corner in zip(folders, corners)]
    except (YokeError, ValueError) as refused:
        print(f"wave: {refused}", file=sys.stderr)
        return 2

    # Ring nets of every corner, each from yoke sdf's own rounds
    ring: list[list[RingNet]] = [[] for _ in corners]
    ring_failures: list[list[str]] = [[] for _ in corners]
    if arguments.ring is not None:
        found = run_cells(ring_of, [corner.name for corner in corners],
                          [{"build": folder, "ring": arguments.ring, "spef": arguments.spef, "cells": arguments.cells,
                            "rows": entries, "source": source, "slew": slew} for folder in folders],
                          arguments.jobs)
        for number, (code, value) in enumerate(found):
            if code == 2:
                print(f"wave: {value}", file=sys.stderr)
                return 2
            if code == 1:
                ring_failures[number].append(value)
            else:
                ring[number] = value

    # Every cell and corner in one pool
    names, cell_settings, costs, owners = [], [], [], []
    try:
        for number, (folder, setting) in enumerate(zip(folders, settings)):
            own = held[number]
            named = [] if arguments.no_named else [case[0] for case in NAMED
                                                    if (folder / f"{case[0]}.mvtm.json").is_file() or case[0] in own]
            for name in dict.fromkeys(own + named + [net.cell for net in ring[number]]):
                nets = [net for net in ring[number] if net.cell == name]
                names.append(name)
                cell_settings.append(dict(setting, drawn=name in own, ring=nets))
                costs.append(cost_of(specs[name], name in own, arguments.loads, named.count(name) + len(nets)))
                owners.append(number)
    except (YokeError, ValueError) as refused:
        print(f"wave: {refused}", file=sys.stderr)
        return 2
    reports = run_cells(run_cell, names, cell_settings, arguments.jobs, costs)

    if len(folders) == 1:
        lines, status = verdict(reports, leftout.rows(entries, "wave", corners[0].name), source, corners[0].name)
        lines = [f"wave: {failure}" for failure in ring_failures[0]] + lines
        status = max(status, 1 if ring_failures[0] else 0)
    else:
        lines, status = verdicts([(corner.name, [report for report, owner in zip(reports, owners) if owner == number],
                                   leftout.rows(entries, "wave", corner.name), ring_failures[number])
                                  for number, corner in enumerate(corners)], source)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
