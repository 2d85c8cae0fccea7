# ---------------------------------------------------------------------------
# reference.py
# ngspice reference of a cell into an RC load
# ---------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import tempfile
from pathlib import Path

import numpy as np

from .cells import CellSpec
from .char import WINDOW_GROWTH, WINDOW_RETRIES, Characteriser, Estimate
from .deck import SUPPLY_NODES, State, node_name, source_name
from .errors import YokeError
from .line import Ladder, PiLoad
from .measure import MeasureError, Waveform
from .model import Conventions, Corner
from .rc import Network
from .table import TableError

# Sections of the reference deck's general load: a ladder this long also
# holds a pi load and every shorter ladder, so one session serves them all
SECTIONS = 20

# Shares of the supply by which a reference node may miss a rail: while the
# input is still, and at any time. The input's coupling onto a lightly
# loaded output is real and took inv_8's output 28% of the supply past a
# rail at 10 ps at ss_n40C_1v60, so only a wild swing is refused.
STILL_MARGIN = 0.05
SWING_MARGIN = 0.5

# Pins of the sources that drive the copies of the cell on RC trees, with
# the copy's number after them
TREE_PIN = "TREE"


class ReferenceError(YokeError):
    pass


def topology(load: PiLoad | Ladder) -> tuple:
    return ("pi",) if isinstance(load, PiLoad) else ("ladder", load.sections)


def sections_of(load: PiLoad | Ladder) -> int:
    return 1 if isinstance(load, PiLoad) else load.sections


def load_nodes(output: str, load: PiLoad | Ladder) -> list[str]:
    """Nodes of a load from the driving point to the far end."""
    return [output] + [f"n_w{index}" for index in range(1, sections_of(load) + 1)]


def load_lines(output: str, sections: int) -> str:
    """SPICE elements of the general load, a near capacitor and a ladder, with values set later by alter."""
    lines = [f"Cnear {output} 0 0"]
    for index in range(1, sections + 1):
        before = output if index == 1 else f"n_w{index - 1}"
        lines.append(f"Rw{index} {before} n_w{index} 1")
        lines.append(f"Cw{index} n_w{index} 0 0")
    return "\n".join(lines)


def alters(load: PiLoad | Ladder, sections: int) -> list[str]:
    """The load's values exactly as typed, for ngspice's own parser to read.

    Sections past the load's own keep no capacitance, so they carry no
    current and hang off its far end at its voltage.
    """
    typed = load.typed
    if isinstance(load, PiLoad):
        lines = [f"alter cnear = {typed['Cn']}", f"alter rw1 = {typed['R']}", f"alter cw1 = {typed['Cf']}"]
    else:
        lines = ["alter cnear = 0"]
        for index in range(1, load.sections + 1):
            lines.append(f"alter rw{index} = {{{typed['R']}/{typed['N']}}}")
            lines.append(f"alter cw{index} = {{{typed['C']}/{typed['N']}}}")
    for index in range(sections_of(load) + 1, sections + 1):
        lines += [f"alter rw{index} = 1", f"alter cw{index} = 0"]
    return lines


# ---------------------------------------------------------------------------
# RC trees
# ---------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Tree:
    """An RC tree, such as a SPEF net, driven by a copy of the cell through one side state.

    Node 0 is the driving point and far the node compared at the far end.
    capacitors holds every grounded capacitor as the net lists it, and sinks
    each sink pin's node with its capacitance (F) on the net's rising and
    on its falling edge.
    """

    name: str
    related_pin: str
    pin: str
    sense: str
    side: tuple[tuple[str, int], ...]
    nodes: int
    resistors: tuple[tuple[int, int, float], ...]
    capacitors: tuple[tuple[int, float], ...]
    sinks: tuple[tuple[int, float, float], ...]
    far: int

    @property
    def state(self) -> State:
        return State(self.related_pin, self.pin, self.sense, self.side)

    def network(self, edge: str) -> Network:
        """The tree with the sink pins' capacitances of one edge of the net, as the method reads it."""
        capacitance = [0.0] * self.nodes
        for node, farads in self.capacitors:
            capacitance[node] += farads
        for node, rise, fall in self.sinks:
            capacitance[node] += rise if edge == "rise" else fall
        return Network(tuple(capacitance), self.resistors)


def tree_pin(index: int) -> str:
    return f"{TREE_PIN}{index}"


def tree_node(index: int, node: int) -> str:
    return f"n_t{index}_{node}"


def _value(number: float) -> str:
    return f"{number:.12g}"


def tree_lines(cell: CellSpec, trees: tuple[Tree, ...] | list[Tree]) -> str:
    """SPICE elements of every tree, each on a copy of the cell whose input has a source of its own.

    The side pins of a copy are tied to the rails of its side state, so a
    copy stays still while its source does, and every resistor and
    capacitor of a tree is written once with its value. The sink pins'
    capacitors are written at the rising edge's values and altered for
    the falling edge.
    """
    taken = {node_name(pin) for pin in cell.ports}
    lines = []
    for index, tree in enumerate(trees):
        pin = tree_pin(index)
        if node_name(pin) in taken:
            raise ReferenceError(f"{cell.name} has a pin named {pin}, which the reference keeps for the "
                                 f"source of tree {tree.name}")
        held = dict(tree.side)
        missing = [name for name in cell.inputs if name != tree.related_pin and name not in held]
        if tree.related_pin not in cell.inputs or tree.pin not in cell.outputs or missing:
            raise ReferenceError(f"tree {tree.name} is driven through {tree.state.label}, which is no side state "
                                 f"of {cell.name} (inputs {', '.join(cell.inputs)}, outputs "
                                 f"{', '.join(cell.outputs)})")
        ports = {tree.related_pin: node_name(pin), tree.pin: tree_node(index, 0)}
        ports.update({name: "vpwr" if value else "vgnd" for name, value in held.items()})
        nodes = []
        for name in cell.ports:
            if name in ports:
                nodes.append(ports[name])
            elif name in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[name])
            else:
                nodes.append(f"n_t{index}_{name.lower()}")
        lines += ["", f"* {tree.name}, driven through {tree.state.label}",
                  f"V{source_name(pin)[1:]} {node_name(pin)} 0 pwl(0 0)",
                  f"Xt{index} {' '.join(nodes)} {cell.name}"]
        for number, (first, second, ohms) in enumerate(tree.resistors, start=1):
            ends = f"{tree_node(index, first)} {tree_node(index, second)}"
            # ngspice raises a zero resistance to 1 mohm, so a short is a source of 0 V
            lines.append(f"Vt{index}_r{number} {ends} 0" if ohms == 0.0 else
                         f"Rt{index}_{number} {ends} {_value(ohms)}")
        for number, (node, farads) in enumerate(tree.capacitors, start=1):
            lines.append(f"Ct{index}_{number} {tree_node(index, node)} 0 {_value(farads)}")
        for number, (node, rise, _) in enumerate(tree.sinks, start=1):
            lines.append(f"Ct{index}_s{number} {tree_node(index, node)} 0 {_value(rise)}")
    return "\n".join(lines)


@dataclasses.dataclass
class Edges:
    """Near-end and far-end waveforms of both output edges, by output edge."""

    near: dict[str, Waveform]
    far: dict[str, Waveform]


class Reference:
    """A live ngspice session of one cell driving pi loads and ladders of up to sections sections, and trees."""

    trees: tuple[Tree, ...] = ()

    def __init__(self, cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                 folder: Path, simulator: str, stamp: str, pin: str, sections: int = SECTIONS,
                 trees: tuple[Tree, ...] = ()):
        self.sections = sections
        self.output = node_name(pin)
        self.trees = tuple(trees)
        loads = load_lines(self.output, sections)
        if self.trees:
            loads += "\n" + tree_lines(cell, self.trees)
        self.worker = Characteriser(cell, corner, conventions, models, folder, None, simulator, stamp,
                                    deck="wave.sp", loads=loads)

    def close(self) -> None:
        self.worker.close()

    def kill(self) -> None:
        """End the ngspice run at once, for a run that is being abandoned."""
        if self.worker.session is not None:
            self.worker.session.kill()
            self.worker.session = None

    def run(self, state: State, slew: float, load: PiLoad | Ladder, settle: float,
            transition: float) -> Edges:
        """Both output edges into the load, each from DC, with windows from an expected settling time."""
        if sections_of(load) > self.sections:
            raise ReferenceError(f"load {load.text} has {sections_of(load)} sections, more than the "
                                 f"{self.sections} of the session's deck")
        probes = [f"v({node})" for node in load_nodes(self.output, load)]
        label = f"{self.worker.cell.name} {state.label} into {load.text}"
        commands = alters(load, self.sections) + self._held()
        return self._edges(state, {"rise": slew, "fall": slew}, probes, label, {"rise": commands, "fall": commands},
                           settle, transition)

    def run_tree(self, index: int, slews: dict[str, float], settle: float, transition: float) -> Edges:
        """Both output edges into one tree, the input at its own slew (s) on each of its edges.

        The cell's own inputs are held low, so that only the tree's copy
        switches, and the sink pins take the capacitance of the net's edge.
        """
        tree = self.trees[index]
        state = tree.state
        driving = State(tree_pin(index), tree.pin, tree.sense, ())
        order = [0] + [node for node in range(1, tree.nodes) if node != tree.far] + [tree.far]
        probes = [f"v({tree_node(index, node)})" for node in order]
        label = f"{self.worker.cell.name} {state.label} into tree {tree.name}"
        held = self._held(index) + [f"alter @{source_name(pin)}[pwl] = [ 0 0 ]" for pin in self.worker.cell.inputs]
        commands = {}
        for input_edge, edge in zip(("rise", "fall"), state.output_edges()):
            pins = [f"alter ct{index}_s{number} = {_value(rise if edge == 'rise' else fall)}"
                    for number, (_, rise, fall) in enumerate(tree.sinks, start=1)]
            commands[input_edge] = held + pins
        return self._edges(driving, slews, probes, label, commands, settle, transition)

    def _held(self, driven: int | None = None) -> list[str]:
        """Commands that hold the source of every tree but the driven one still."""
        return [f"alter @{source_name(tree_pin(index))}[pwl] = [ 0 0 ]" for index in range(len(self.trees))
                if index != driven]

    def _edges(self, state: State, slews: dict[str, float], probes: list[str], label: str,
               commands: dict[str, list[str]], settle: float, transition: float) -> Edges:
        """Near-end (the first probe) and far-end (the last) waveforms of both output edges, each from DC."""
        worker = self.worker
        vdd = worker.corner.vdd
        near, far = {}, {}
        for input_edge, edge in zip(("rise", "fall"), state.output_edges()):
            span = slews[input_edge] / worker.conventions.slew_span + settle
            estimate, failure = Estimate(first_window(settle, transition), transition, 0.0, span, span / 50.0), None
            for _ in range(WINDOW_RETRIES + 1):
                timing = worker.timing(slews[input_edge], estimate, input_edge)
                vectors = worker.simulate(state, None, timing, probes, commands[input_edge])
                check_rails(vectors, probes, vdd, timing.start, label)
                try:
                    near[edge], far[edge] = self._edge(timing, vectors, probes, edge, vdd)
                    near[edge].crossing(0.8, vdd)
                    far[edge].crossing(0.8, vdd)
                    break
                except (MeasureError, TableError) as error:
                    failure = error
                    estimate = dataclasses.replace(estimate, window=estimate.window * WINDOW_GROWTH)
            else:
                raise ReferenceError(f"{label}: {failure} after {WINDOW_RETRIES} longer windows")
        return Edges(near, far)

    @staticmethod
    def _edge(timing, vectors: dict, probes: list[str], edge: str, vdd: float) -> tuple[Waveform, Waveform]:
        """Near-end and far-end waveforms of one output edge, from its input's threshold crossing."""
        time = vectors["time"]
        inside = time >= timing.start
        waves = []
        for probe in (probes[0], probes[-1]):
            volts = vectors[probe][inside]
            waves.append(Waveform(time[inside] - timing.reference, volts if edge == "rise" else vdd - volts))
        return waves[0], waves[1]


def first_window(settle: float, transition: float) -> float:
    """The window (s) of a reference's first transient, from the expected settling time and transition."""
    return max(3.0 * settle, 4.0 * transition, 30e-12)


def longest_window(settle: float, transition: float) -> float:
    """The window (s) of a reference's last transient, after every longer window was tried."""
    return first_window(settle, transition) * WINDOW_GROWTH ** WINDOW_RETRIES


def check_rails(vectors: dict, probes: list[str], vdd: float, still: float, label: str) -> None:
    """Refuse a reference whose nodes miss the rails, from time zero to still and at any time."""
    time = np.asarray(vectors["time"], dtype=float)
    before = time <= still
    if not before.any():
        raise ReferenceError(f"{label}: ngspice's waveforms hold no time point before the input moves")
    still_worst = swing_worst = None
    for probe in probes:
        volts = np.asarray(vectors[probe], dtype=float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise ReferenceError(f"{label}: ngspice's {probe} does not hold a finite voltage at every "
                                 "time point, so the reference is wrong and no figures are given")
        quiet = volts[before]
        missing = np.minimum(np.abs(quiet), np.abs(quiet - vdd))
        index = int(np.argmax(missing))
        if still_worst is None or missing[index] > still_worst[0]:
            still_worst = (float(missing[index]), probe, float(quiet[index]), float(time[before][index]))
        for value in (float(volts.min()), float(volts.max())):
            beyond = max(-value, value - vdd)
            if swing_worst is None or beyond > swing_worst[0]:
                swing_worst = (beyond, probe, value)

    missing, probe, value, at = still_worst
    if missing > STILL_MARGIN * vdd:
        raise ReferenceError(
            f"{label}: ngspice's {probe} sits at {value:.3f} V at {at * 1e12:.1f} ps, before the input "
            f"moves, more than {STILL_MARGIN:.0%} of the {vdd:.2f} V supply from either rail, so the "
            "reference is wrong and no figures are given")
    beyond, probe, value = swing_worst
    if beyond > SWING_MARGIN * vdd:
        raise ReferenceError(
            f"{label}: ngspice's {probe} reaches {value:.3f} V, past the {-SWING_MARGIN * vdd:.3f} to "
            f"{(1.0 + SWING_MARGIN) * vdd:.3f} V that a {vdd:.2f} V supply and a {SWING_MARGIN:.0%} "
            "margin allow, so the reference is wrong and no figures are given")


def run_folder(out: Path) -> Path:
    """A fresh folder under out for one run's deck and waveforms, so that runs can share out."""
    out.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=out))


def measured(edges: Edges, edge: str, vdd: float) -> dict[str, float]:
    out = {}
    for name, wave in (("near", edges.near[edge]), ("far", edges.far[edge])):
        out[f"{name}_delay"] = wave.crossing(0.5, vdd)
        out[f"{name}_slew"] = wave.crossing(0.8, vdd) - wave.crossing(0.2, vdd)
    return out
