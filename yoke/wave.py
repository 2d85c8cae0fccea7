# ---------------------------------------------------------------------------
# wave.py
# The wave command: three methods into one load
# ---------------------------------------------------------------------------

from __future__ import annotations

import bisect
import heapq
import math
import os
import re
import signal
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import leftout
from .cells import CellSpec, derive_arcs
from .deck import State, states_of
from .driver import Result, ceff_method, figures, threshold_method
from .errors import YokeError
from .jobs import Interrupted
from .line import Ladder, PiLoad, lumped
from .model import TEMPERATURE_RANGE, Corner, ThresholdModel
from .mvtm import find_table
from .rc import Network
from .reference import Edges, Reference, longest_window, measured
from .table import Table

FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")

# Least resistance of a load (ohm). Beside a smaller one, ngspice's matrix
# loses the driver's currents whatever the capacitance: nand3_1 A at 20 ps
# into R, Cn=20f, Cf=480f gave the same delays to 0.01 ps at 1 mohm and
# 1 uohm, delays 0.8 ps and slews 4 ps off at 1 nohm, delays 244 ps off at
# 10 pohm (857 ps with the whole 500 fF at the near end), and left the
# rails at 1 pohm.
LEAST_RESISTANCE = 1e-3

# Share of the swing that the far end must pass within the reference's
# longest window, which its slew (20 to 80%) needs
FAR_SHARE = 0.8

# The presentation's Ceff errors for its NAND2 into R=500, Cn=20f, Cf=480f
# ("Driver Waveform Computation", slide 13), shown beside ours, not gated
PAPER_CEFF = {"delay": 20.0, "slew": 40.0}


class WaveError(YokeError):
    pass


@dataclass
class EdgeReport:
    """The three methods on one output edge."""

    edge: str
    method: Result
    ceff: Result
    effective: float
    reference: dict[str, float]
    spice: tuple = ()

    def figures(self, which: str, vdd: float) -> dict[str, float] | None:
        result = self.method if which == "method" else self.ceff
        if result.failed:
            return None
        return figures(result, vdd)


def check_out(out: Path) -> None:
    """Refuse an output folder that is a file or cannot be made or written, without making it."""
    if os.path.lexists(out) and not out.is_dir():
        raise WaveError(f"-o {out} names a file, not a folder; give a folder for the picture and run folders")
    existing = out
    while not os.path.lexists(existing) and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise WaveError(f"-o {out} cannot be made, because {existing} is not a folder; give a folder whose "
                        "parents are folders")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise WaveError(f"-o {out} cannot be written, because {existing} is not writable; give a folder that "
                        "can be written")


@contextmanager
def interruptible():
    """SIGINT and SIGTERM raise Interrupted in the body, so that its ngspice run can be ended at once."""
    def interrupt(number, frame):
        raise Interrupted(number)

    previous = {number: signal.signal(number, interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def arc_of(cell: CellSpec, pin: str, output: str | None = None):
    arcs = [arc for arc in derive_arcs(cell) if arc.related_pin == pin and (output is None or arc.pin == output)]
    if not arcs:
        inputs = ", ".join(cell.inputs)
        raise WaveError(f"{cell.name} has no arc from pin {pin}; its inputs are {inputs}")
    return arcs


def _tables(model: ThresholdModel, arcs) -> list:
    return [table for arc in arcs for table in model.tables
            if table.related_pin == arc.related_pin and table.pin == arc.pin and table.left_out is None]


def check_load(model: ThresholdModel, arcs, load: PiLoad | Ladder) -> None:
    """Refuse a load whose total capacitance lies off the model's load axis for the arcs."""
    tables = _tables(model, arcs)
    if not tables:
        return
    least = max(float(table.loads[0]) for table in tables)
    largest = min(float(table.loads[-1]) for table in tables)
    arc = f"{arcs[0].related_pin}->{arcs[0].pin}"
    if load.total_capacitance > largest:
        raise WaveError(
            f"load {load.text} totals {load.total_capacitance * 1e15:.6g} fF, beyond the "
            f"{largest * 1e15:.6g} fF that the threshold model of {model.cell} {arc} at "
            f"{model.corner.name} reaches; give a load of at most {largest * 1e15:.6g} fF in total")
    if load.total_capacitance < least:
        raise WaveError(
            f"load {load.text} totals {load.total_capacitance * 1e15:.6g} fF, below the "
            f"{least * 1e15:.6g} fF where the threshold model of {model.cell} {arc} at "
            f"{model.corner.name} starts; give a load of at least {least * 1e15:.6g} fF in total")


def check_slew(model: ThresholdModel, arcs, slew: float) -> None:
    """Refuse an input slew outside the model's slew axis for the arcs."""
    tables = _tables(model, arcs)
    if not tables:
        return
    low = max(float(table.slews[0]) for table in tables)
    high = min(float(table.slews[-1]) for table in tables)
    if not low <= slew <= high:
        arc = f"{arcs[0].related_pin}->{arcs[0].pin}"
        raise WaveError(
            f"input slew {slew * 1e12:.6g} ps lies outside the {low * 1e12:.6g} to {high * 1e12:.6g} ps "
            f"of the threshold model of {model.cell} {arc} at {model.corner.name}; give a slew in that range")


def slowest_state(model: ThresholdModel, arcs, slew: float, load: float) -> State:
    """The side state whose 50% time is the latest at the slew and total load."""
    best = None
    for arc in arcs:
        for state in states_of(arc):
            for edge in state.output_edges():
                table = find_table(model, state.related_pin, state.pin, edge, dict(state.side))
                middle = Table(table, slew, model.ladder, model.corner.vdd).time(
                    int(np.argmin(np.abs(model.ladder - 0.5))), _on_axis(table, load))
                if best is None or middle > best[0]:
                    best = (middle, state)
    return best[1]


def state_from(arcs, text: str) -> State:
    """A side state given as A=1,B=0, checked against the arc's states."""
    if not any(state.side for arc in arcs for state in states_of(arc)):
        arc = arcs[0]
        raise WaveError(f"--state {text} is not needed, because arc {arc.related_pin}->{arc.pin} has no "
                        "side state; leave --state out")
    wanted = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if value.strip() not in ("0", "1"):
            raise WaveError(f"--state item '{item}' is not PIN=0 or PIN=1")
        if name.strip() in wanted:
            raise WaveError(f"--state {text} gives pin {name.strip()} more than once; give each pin once")
        wanted[name.strip()] = int(value)
    for arc in arcs:
        for state in states_of(arc):
            if dict(state.side) == wanted:
                return state
    choices = "; ".join(",".join(f"{name}={value}" for name, value in state.side)
                        for arc in arcs for state in states_of(arc))
    raise WaveError(f"--state {text} is not a side state of the arc; its states are {choices}")


def compute(model: ThresholdModel, state: State, slew: float, load: PiLoad | Ladder,
            reference: Reference) -> list[EdgeReport]:
    """Threshold method, Ceff baseline and ngspice on both output edges."""
    vdd = model.corner.vdd
    network = load.network()
    results = {}
    for edge in state.output_edges():
        table = find_table(model, state.related_pin, state.pin, edge, dict(state.side))
        at_slew = Table(table, slew, model.ladder, vdd)
        method = threshold_method(at_slew, network, load.far_node)
        ceff, effective = ceff_method(at_slew, network, load.far_node)
        results[edge] = (method, ceff, effective)

    # the reference's window comes from whichever estimate ran through
    settle, transition = 0.0, 0.0
    for method, ceff, _ in results.values():
        for result in (method, ceff):
            if not result.failed:
                settle = max(settle, float(result.far.times[-1]))
                transition = max(transition, figures(result, vdd)["near_slew"])
    if settle <= 0.0:
        settle, transition = table_estimate(model, state, slew, load)
    edges: Edges = reference.run(state, slew, load, settle, transition)
    return [EdgeReport(edge, *results[edge], measured(edges, edge, vdd), (edges.near[edge], edges.far[edge]))
            for edge in state.output_edges()]


def table_estimate(model: ThresholdModel, state: State, slew: float,
                   load: PiLoad | Ladder) -> tuple[float, float]:
    """Settling time and near-end transition read from the tables, for loads that both methods failed on.

    The settling time is the last ladder time with the whole load at the
    driving point, and the transition is the 20% to 80% time with the near
    end's own capacitance alone, which is the shorter, so the time step
    errs on the fine side without falling to the femtoseconds of a guess.
    """
    vdd = model.corner.vdd
    near = load.network().capacitance[0]
    low = int(np.argmin(np.abs(model.ladder - 0.2)))
    high = int(np.argmin(np.abs(model.ladder - 0.8)))
    settle, transition = 0.0, 0.0
    for edge in state.output_edges():
        table = Table(find_table(model, state.related_pin, state.pin, edge, dict(state.side)), slew,
                      model.ladder, vdd)
        settle = max(settle, table.time(model.ladder.size - 1, _on_axis(table.source, load.total_capacitance)))
        near_load = _on_axis(table.source, near)
        transition = max(transition, table.time(high, near_load) - table.time(low, near_load))
    return settle, transition


def far_time_constant(load: PiLoad | Ladder) -> float:
    """Elmore time constant (s) from the driving point to the far end of the load."""
    if isinstance(load, PiLoad):
        return load.resistance * load.far_capacitance
    return load.resistance * load.capacitance * (load.sections + 1) / (2 * load.sections)


def check_resistance(model: ThresholdModel, state: State, slew: float, load: PiLoad | Ladder) -> None:
    """Refuse a load resistance that the ngspice reference cannot resolve, before it runs.

    Below LEAST_RESISTANCE the reference is wrong. Above it, the far end
    must pass FAR_SHARE of the swing, at the time that a single pole of
    its Elmore time constant takes, within the longest window that the
    reference runs from the table estimate, on which it falls back when
    both methods fail. nand3_1 A at 20 ps with Cn=20f, Cf=480f passes at
    R=3meg, where the reference gave the far end in 125 s and the
    threshold method failed, and is refused at R=10meg, where the
    reference found no 80% crossing after 59 s. The wave check's draws
    and named cases on the seven cells at tt reach at most 1.5% of that
    window.
    """
    if load.resistance < LEAST_RESISTANCE:
        raise WaveError(
            f"load {load.text} has R {engineering(load.resistance, 'ohm')}, below the "
            f"{engineering(LEAST_RESISTANCE, 'ohm')} that the ngspice reference resolves, because ngspice's "
            f"matrix then loses the driver's currents beside the wire's conductance; give R of at least "
            f"{engineering(LEAST_RESISTANCE, 'ohm')}, or one lumped load as --line "
            f"{lumped(load.total_capacitance)}")
    settle, transition = table_estimate(model, state, slew, load)
    window = longest_window(settle, transition)
    constant = far_time_constant(load)
    needed = constant * math.log(1.0 / (1.0 - FAR_SHARE))
    if needed > window:
        how = "R times the far capacitance" if isinstance(load, PiLoad) else "R times C times (N+1)/2N"
        raise WaveError(
            f"load {load.text} gives its far end a time constant of {engineering(constant, 's', 3)} ({how}), "
            f"so the far end passes {FAR_SHARE:.0%} of the swing about "
            f"{engineering(needed, 's', 3)} after the near end, past the {engineering(window, 's', 3)} of the "
            f"longest window that the ngspice reference runs; give a smaller R or far capacitance")


def _on_axis(table, load: float) -> float:
    """A load moved onto the model's load axis, for estimates that the lookup would refuse off it."""
    return float(np.clip(load, table.loads[0], table.loads[-1]))


def error(value: float, reference: float) -> float:
    return 100.0 * (value - reference) / abs(reference)


def within(value: float, reference: float, pct: float = 5.0, ps: float = 2e-12) -> bool:
    return abs(value - reference) <= max(abs(reference) * pct / 100.0, ps)


def extrapolation(corner: Corner) -> str:
    low, high = TEMPERATURE_RANGE
    return (f"corner {corner.name} lies outside {low:g} to {high:g} C, so its threshold model "
            "is extrapolated")


# SI prefixes by power of ten, for values echoed in their own units
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


def engineering(value: float, unit: str, digits: int = 6) -> str:
    """A value with an SI prefix, such as 1 mohm, 500 ohm or 20 fF."""
    if value == 0.0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    power = min(max(3 * math.floor(math.log10(abs(value)) / 3), min(PREFIXES)), max(PREFIXES))
    return f"{value / 10.0 ** power:.{digits}g} {PREFIXES[power]}{unit}"


def read_as(load: PiLoad | Ladder) -> str:
    """The load's values as they were read, so that a scale factor read another way shows."""
    if isinstance(load, PiLoad):
        return (f"R {engineering(load.resistance, 'ohm')}, Cn {engineering(load.near_capacitance, 'F')}, "
                f"Cf {engineering(load.far_capacitance, 'F')}")
    return (f"N {load.sections}, R {engineering(load.resistance, 'ohm')}, "
            f"C {engineering(load.capacitance, 'F')}")


def report_lines(cell: str, state: State, slew: float, load: PiLoad | Ladder,
                 reports: list[EdgeReport], vdd: float, left_out: dict[str, str] | None = None,
                 corner: Corner | None = None) -> list[str]:
    where = "" if corner is None else f" at {corner.name}"
    lines = [f"{cell} {state.label}{where}, input slew {slew * 1e12:g} ps, load {load.text} read as "
             f"{read_as(load)}"]
    if corner is not None and corner.extrapolated:
        lines.append(f"note: {extrapolation(corner)}")
    lines.append("")
    for report in reports:
        if left_out and report.edge in left_out:
            lines += [f"output {report.edge} is {left_out[report.edge]}", ""]
            continue
        method = report.figures("method", vdd)
        ceff = report.figures("ceff", vdd)
        lines.append(f"output {report.edge}")
        lines.append(f"  {'figure (ps)':12s} {'method':>9s} {'Ceff':>9s} {'ngspice':>9s} {'method err':>11s} "
                     f"{'Ceff err':>9s}")
        for name in FIGURES:
            truth = report.reference[name]
            text = f"  {name.replace('_', ' '):12s} "
            text += f"{method[name] * 1e12:9.2f} " if method else f"{'failed':>9s} "
            text += f"{ceff[name] * 1e12:9.2f} " if ceff else f"{'failed':>9s} "
            text += f"{truth * 1e12:9.2f} "
            text += f"{error(method[name], truth):+10.2f}% " if method else f"{'':>11s} "
            text += f"{error(ceff[name], truth):+8.2f}%" if ceff else ""
            lines.append(text)
        if report.method.failed:
            lines.append(f"  threshold method failed: {report.method.reason}")
        lines.append(f"  Ceff {report.effective * 1e15:.2f} fF; the presentation's Ceff errors for its NAND2 "
                     f"case are about {PAPER_CEFF['delay']:g}% in delay and {PAPER_CEFF['slew']:g}% in slew "
                     "(Driver Waveform Computation, slide 13)")
        lines.append("")
    return lines


# ---------------------------------------------------------------------------
# Left-out rows
# ---------------------------------------------------------------------------

# Lower edges of the resistance bands (ohm) in which a wave row leaves its
# arc and edge out, with the names used in messages
BAND_EDGES = (500.0, 2000.0)
BAND_NAMES = ("below 500 ohm", "500 to 2000 ohm", "2000 ohm and above")
BAND_REACH = ("loads of any resistance", "loads of 500 ohm and above", "loads of 2000 ohm and above")


def sink_resistance(load: PiLoad | Ladder | Network) -> float:
    """Largest resistance (ohm) from the driving point to a node of the load.

    A pi load and a ladder give their typed R, because the sections of a
    ladder's network would sum to a value off a band edge by rounding. A
    network gives the resistance of its path to each node, which on a net
    with loops is the least path and never below the effective resistance.
    """
    if isinstance(load, (PiLoad, Ladder)):
        return load.resistance
    neighbours: dict[int, list[tuple[int, float]]] = {}
    for first, second, value in load.resistors:
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    distance = {0: 0.0}
    queue = [(0.0, 0)]
    while queue:
        here, node = heapq.heappop(queue)
        if here > distance[node]:
            continue
        for other, value in neighbours.get(node, []):
            there = here + value
            if there < distance.get(other, math.inf):
                distance[other] = there
                heapq.heappush(queue, (there, other))
    stranded = [node for node in range(load.nodes) if node not in distance]
    if stranded:
        raise WaveError(f"node {stranded[0]} of the net has no resistive path to the driving point, so its "
                        "resistance to a sink is not defined")
    return max(distance.values())


def resistance_band(resistance: float) -> int:
    """Index of a resistance's band in BAND_NAMES."""
    return bisect.bisect_right(BAND_EDGES, resistance)


def left_out_edges(entries: list[leftout.Entry], corner: str, cell: str, state: State,
                   load: PiLoad | Ladder, source: str = "signoff/left_out",
                   also: tuple[tuple[list[leftout.Entry], str], ...] = ()) -> dict[str, str]:
    """Output edges of a side state that the left-out rows take from the wave command into a load, with reasons.

    A wave row leaves its arc and edge out for loads in the resistance
    band of its own load and in the bands above it. The rows of also,
    such as those that a threshold model carries, apply with those of
    the list, each named by its own source. Both edges left out is
    refused with an error; one edge is served without its figures.
    """
    band = resistance_band(sink_resistance(load))
    found = [(resistance_band(sink_resistance(entry.shape())), order, entry, named)
             for order, (rows, named) in enumerate(((entries, source), *also)) for entry in rows
             if entry.check == "wave" and entry.corner == corner and entry.cell == cell
             and entry.state == wave_key(state)]
    edges: dict[str, str] = {}
    for listed, _, entry, named in sorted(found, key=lambda item: item[:2]):
        if listed <= band and entry.edge not in edges:
            edges[entry.edge] = (f"left out at {corner} for {BAND_REACH[listed]} to a sink by {named}, whose "
                                 f"row lists {entry.load} at {entry.slew} in the band {BAND_NAMES[listed]}: "
                                 f"{entry.reason}")
    if set(state.output_edges()) <= set(edges):
        raise WaveError(f"{cell} {state.label} into {load.text}, {sink_resistance(load):g} ohm to a sink, is "
                        "served on neither output edge: "
                        + "; ".join(f"{edge} {edges[edge]}" for edge in state.output_edges()))
    return edges


def wave_key(state: State) -> str:
    """The arc of a side state as a left-out key names it for the wave check."""
    return f"{state.related_pin}->{state.pin}"


def picture_name(cell: CellSpec, state: State, slew: float, load: PiLoad | Ladder) -> str:
    """A file name that tells runs of one arc apart, such as nand3_1_A_B1C1_20ps_R500_Cn20f_Cf480f.png."""
    held = "".join(f"{name}{value}" for name, value in state.side)
    values = [re.sub(r"[^A-Za-z0-9.+-]", "", item) for item in load.text.split(",")]
    return "_".join([cell.short, state.related_pin, *([held] if held else []), f"{slew * 1e12:g}ps",
                     *values]) + ".png"


def plot(path: Path, cell: str, state: State, load, reports: list[EdgeReport], vdd: float,
         corner: Corner | None = None) -> None:
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 4.5 * len(reports)))
    for row, report in enumerate(reports):
        for column, end in enumerate(("near", "far")):
            axes = figure.add_subplot(len(reports), 2, 2 * row + column + 1)
            for name, result, style in (("threshold method", report.method, "-"),
                                        ("Ceff", report.ceff, "--")):
                if not result.failed:
                    wave = result.near if end == "near" else result.far
                    axes.plot(wave.times * 1e12, wave.volts, style, label=name)
            spice = report.spice[0 if end == "near" else 1]
            axes.plot(spice.times * 1e12, spice.volts, ":", color="black", label="ngspice")
            right = 1.6 * report.spice[1].crossing(0.8, vdd)
            axes.set_xlim(min(report.spice[0].times[0], 0.0) * 1e12, right * 1e12)
            axes.set_title(f"{cell} {state.label}, output {report.edge}, {end} end", fontsize=9)
            axes.set_xlabel("time from the input's 50% point (ps)")
            axes.set_ylabel("volts from the starting rail (V)")
            axes.axhline(0.5 * vdd, color="grey", linewidth=0.5)
            axes.legend(fontsize=8)
    title = f"load {load.text}"
    if corner is not None and corner.extrapolated:
        title += f"; {extrapolation(corner)}"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
