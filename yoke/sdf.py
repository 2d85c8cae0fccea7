# ---------------------------------------------------------------------------
# sdf.py
# SDF back-annotation from the threshold method
# ---------------------------------------------------------------------------

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import __version__
from .cells import ArcSpec, CellError, CellSpec, derive_arcs, load_cells
from .deck import State
from .driver import far_end, threshold_method
from .errors import YokeError
from .leftout import Entry
from .liberty import read_tables
from .measure import MeasureError, Waveform
from .model import Corner, ThresholdModel
from .mvtm import find_table, served_model
from .rc import Network, SolverError, WireSolver
from .table import Table, TableError
from .wave import (BAND_NAMES, BAND_REACH, WaveError, check_load, check_slew, resistance_band,
                   sink_resistance, slowest_state)

ROUNDS       = 20
SETTLED      = 0.1e-12
INPUT_SLEW   = 20e-12
DECIMALS     = 3
EDGES        = ("rise", "fall")
VENDOR       = "yoke"
PROGRAM      = "yoke sdf"

# Share of a ramp's full swing between its 20% and 80% points
RAMP_SHARE   = 0.6

# Points on a port's ramp, placed geometrically from its start. Trapezoidal
# steps long against a wire's time constant leave its fast modes ringing
# after the ramp's corner, so the first steps are short.
RAMP_POINTS  = 48
RAMP_FIRST   = 1e-6

# Icarus applies SDF values in the time unit of the module that it
# annotates and ignores the SDF's TIMESCALE (iverilog issue 947), so the
# cell models beside the SDF are written in ps, as the SDF is.
MODEL_TIMESCALE = "`timescale 1ns/1ps"
SDF_TIMESCALE   = "`timescale 1ps/1fs"
_SPECIFY        = re.compile(r"^(\s*(?:if \(.*\) )?\([A-Za-z0-9_]+ => [A-Za-z0-9_]+\) = )\(([0-9.]+), ([0-9.]+)\);$")


class SdfError(YokeError):
    """Input that yoke sdf refuses before or while it computes."""


class SdfFailure(YokeError):
    """A failed method result or a loop that does not settle."""


# ---------------------------------------------------------------------------
# Netlist through Yosys
# ---------------------------------------------------------------------------


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict[str, str | None]
    directions: dict[str, str]


@dataclass
class Netlist:
    top: str
    ports: dict[str, str]
    instances: dict[str, Instance]
    nets: dict[str, list[tuple[str | None, str, str]]]


def natural(text: str) -> list:
    """Sort key that puts n2 before n10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def yosys_json(netlist: Path, library: Path, top: str | None, folder: Path) -> dict:
    """The netlist as Yosys writes it in JSON, with the cells of the corner library as black boxes."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SdfError("Yosys (yosys) is not on PATH; install it to read the netlist")
    quoted = [str(path) for path in (netlist, library) if '"' in str(path)]
    if quoted:
        raise SdfError(f"{quoted[0]} holds a double quote, which Yosys's command line cannot take; give a path "
                       "without one")
    out = folder / "netlist.json"
    choose = f"-top {top}" if top else "-auto-top"
    script = (f'read_liberty -lib "{library}"; read_verilog "{netlist}"; hierarchy {choose}; '
              f'write_json "{out}"')
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        text = lines[0] if lines else f"status {result.returncode}"
        taking = f", taking the top module {top} that the SPEF's *DESIGN names" if top else ""
        raise SdfError(f"Yosys cannot read {netlist} with {library}{taking}: {text}")
    return json.loads(out.read_text())


def _bit_names(name: str, item: dict) -> list[str]:
    bits = item["bits"]
    if len(bits) == 1:
        return [name]
    # Yosys lists bits from the least significant, which an ascending range numbers from its top
    offset = int(item.get("offset", 0))
    indices = range(len(bits))
    if item.get("upto"):
        return [f"{name}[{offset + len(bits) - 1 - index}]" for index in indices]
    return [f"{name}[{offset + index}]" for index in indices]


def read_netlist(data: dict, top: str | None, where: Path, known: set[str]) -> Netlist:
    """Instances, connections and ports of the top module of Yosys's JSON.

    A bit with several names takes the one that the SPEF holds, if any.
    """
    modules = data["modules"]
    designs = [name for name, module in modules.items() if not module.get("attributes", {}).get("blackbox")]
    if top is None:
        if len(designs) != 1:
            raise SdfError(f"{where} holds {len(designs)} modules ({', '.join(sorted(designs))}) and the SPEF "
                           "names no design; give a SPEF whose *DESIGN names the top module")
        top = designs[0]
    module = modules[top]

    # Names of every bit
    names: dict[int, list[str]] = {}
    for name, item in module["netnames"].items():
        if item.get("hide_name"):
            continue
        for bit, bit_name in zip(item["bits"], _bit_names(name, item)):
            if isinstance(bit, int):
                names.setdefault(bit, []).append(bit_name)

    # A constant, or a bit without a name such as an open output, is no net
    def net_of(bit) -> str | None:
        if not isinstance(bit, int) or bit not in names:
            return None
        choices = sorted(names[bit], key=natural)
        held = [name for name in choices if name in known]
        return (held or choices)[0]

    nets: dict[str, list[tuple[str | None, str, str]]] = {}
    ports = {}
    for name, item in module["ports"].items():
        for bit, bit_name in zip(item["bits"], _bit_names(name, item)):
            ports[bit_name] = item["direction"]
            net = net_of(bit)
            if net is not None:
                # An input port drives its net, and an output port is a sink
                role = {"input": "output", "output": "input"}.get(item["direction"], "inout")
                nets.setdefault(net, []).append((None, bit_name, role))

    instances = {}
    for name, item in module["cells"].items():
        if item["type"] in designs:
            raise SdfError(f"instance {name} of {where} is a module of the netlist ({item['type']}); yoke sdf "
                           "reads a flat netlist of library cells, so flatten it first")
        pins: dict[str, str | None] = {}
        for pin, bits in item["connections"].items():
            if len(bits) != 1:
                raise SdfError(f"pin {pin} of instance {name} in {where} connects {len(bits)} bits; a cell pin "
                               "takes one")
            pins[pin] = net_of(bits[0])
        directions = dict(item.get("port_directions", {}))
        instances[name] = Instance(name, item["type"], pins, directions)
        for pin, net in pins.items():
            if net is not None:
                nets.setdefault(net, []).append((name, pin, directions.get(pin, "")))
    return Netlist(top, ports, instances, nets)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------


@dataclass
class Sink:
    instance: str | None
    pin: str
    node: int

    @property
    def label(self) -> str:
        return self.pin if self.instance is None else f"{self.instance}/{self.pin}"


@dataclass
class Stage:
    """One net with its driver, its sinks and the loaded wire of each of its edges."""

    net: str
    instance: str | None
    pin: str
    sinks: list[Sink]
    networks: dict[str, Network]
    cell: CellSpec | None = None
    model: ThresholdModel | None = None
    arcs: dict[str, list[ArcSpec]] = field(default_factory=dict)

    @property
    def driver(self) -> str:
        return self.pin if self.instance is None else f"{self.instance}/{self.pin}"

    @property
    def far_node(self) -> int:
        return self.sinks[0].node if self.sinks else 0

    @property
    def total(self) -> float:
        return max(network.total_capacitance for network in self.networks.values())


@dataclass
class Design:
    name: str
    corner: Corner
    stages: list[Stage]
    instances: dict[str, Instance]
    models: dict[str, ThresholdModel]
    verilog: list[Path]

    @property
    def vdd(self) -> float:
        return self.corner.vdd


@dataclass(frozen=True)
class NetLoad:
    """A net's loaded wire as check_load reads a load."""

    text: str
    total_capacitance: float


def _capacitances(tables: dict, cell: str, library: Path) -> dict[str, dict[str, float]]:
    """Rise and fall capacitance (F) of each input pin of a cell, by the edge at the pin."""
    if cell not in tables:
        raise SdfError(f"Liberty file {library} holds no cell {cell}; run yoke char for it again")
    pins = tables[cell]["pins"]
    return {edge: {pin: data[f"{edge}_capacitance"] for pin, data in pins.items() if data["direction"] == "input"}
            for edge in EDGES}


def prepare(netlist_path: Path, spef, corner: str, build: Path, cells_folder: Path,
            left_out: tuple[tuple[list[Entry], str], ...] = (), input_slew: float = INPUT_SLEW,
            spef_path: Path | None = None) -> Design:
    """Everything that annotation reads, checked before any net is computed."""
    spef_name = spef_path or "the SPEF"
    folder = Path(build) / corner
    if not folder.is_dir():
        raise SdfError(f"corner {corner} has no folder {folder}; run yoke char for it first")
    library = folder / f"{library_name_of(corner)}.lib"
    if not library.is_file():
        raise SdfError(f"corner library {library} not found; run yoke char for corner {corner} first")
    if not Path(netlist_path).is_file():
        raise SdfError(f"netlist {netlist_path} not found")

    with tempfile.TemporaryDirectory(prefix="yoke-sdf-") as scratch:
        data = yosys_json(Path(netlist_path).resolve(), library.resolve(), spef.design or None, Path(scratch))
    netlist = read_netlist(data, spef.design or None, netlist_path, set(spef.nets))
    if not netlist.instances:
        raise SdfError(f"module {netlist.top} of {netlist_path} holds no cell instance, so there is nothing to "
                       "annotate")

    # Cells, models, pin capacitances and Verilog models
    known = {cell.name: cell for cell in load_cells(cells_folder)}
    models, capacitance, specs, verilog = {}, {}, {}, []
    for cell_name in sorted({instance.cell for instance in netlist.instances.values()}):
        users = sorted((name for name, instance in netlist.instances.items() if instance.cell == cell_name),
                       key=natural)
        if cell_name not in known:
            raise SdfError(f"instance {users[0]} is a {cell_name}, which {Path(cells_folder) / 'cells.toml'} "
                           f"does not list, so it has no threshold model; the cells listed are "
                           f"{', '.join(sorted(known))}")
        spec = known[cell_name]
        models[cell_name] = served_model(build, corner, spec)
        lib = folder / f"{cell_name}.lib"
        try:
            tables = read_tables(lib)
        except ValueError as error:
            raise SdfError(f"{error}; run yoke char for {spec.short} at {corner}") from None
        capacitance[cell_name] = _capacitances(tables, cell_name, lib)
        model_file = folder / "verilog" / f"{cell_name}.v"
        if not model_file.is_file():
            raise SdfError(f"Verilog model {model_file} of {cell_name} not found; run yoke char for "
                           f"{spec.short} at {corner} again")
        if MODEL_TIMESCALE not in model_file.read_text(encoding="utf-8").splitlines():
            raise SdfError(f"Verilog model {model_file} has no line {MODEL_TIMESCALE}, which yoke char writes; "
                           f"run yoke char for {spec.short} at {corner} again")
        if not netlist.instances[users[0]].directions:
            raise SdfError(f"corner library {library} holds no cell {cell_name} of instance {users[0]}; run "
                           f"yoke char for {spec.short} at {corner} again")
        specs[cell_name] = spec
        verilog.append(model_file)

    # Nets against the SPEF
    stages = []
    for net in sorted(netlist.nets, key=natural):
        connections = netlist.nets[net]
        if net not in spef.nets:
            raise SdfError(f"net {net} of {netlist_path} has no D_NET in {spef_name}; extract the SPEF again "
                           "from this netlist")
        stages.append(_stage(net, connections, spef.nets[net], netlist, specs, models, capacitance, spef_name))

    design = Design(netlist.top, next(iter(models.values())).corner, stages, netlist.instances, models, verilog)
    for stage in stages:
        if stage.model is not None:
            check_left_out(stage, corner, left_out)
            _check_load(stage)
    _check_input_slew(design, input_slew)
    return design


def library_name_of(corner: str) -> str:
    """The corner library's name, yoke_CORNER, as yoke char writes it."""
    return f"yoke_{corner}"


def _stage(net: str, connections, spef_net, netlist: Netlist, specs, models, capacitance, spef_name) -> Stage:
    drivers = [(instance, pin) for instance, pin, role in connections if role == "output"]
    if len(drivers) != 1:
        what = "no driver" if not drivers else \
            f"{len(drivers)} drivers ({', '.join(pin if i is None else f'{i}/{pin}' for i, pin in drivers)})"
        raise SdfError(f"net {net} has {what}; yoke sdf needs exactly one cell output or input port on each net")
    bidirectional = [pin if i is None else f"{i}/{pin}" for i, pin, role in connections if role not in
                     ("input", "output")]
    if bidirectional:
        raise SdfError(f"net {net} connects {', '.join(bidirectional)}, which is neither an input nor an output; "
                       "yoke sdf times nets of inputs and outputs only")

    nodes = {(pin.instance, pin.pin): node for pin, node in spef_net.node_of.items()}
    pins = {(pin.instance, pin.pin): pin for pin in spef_net.node_of}
    driver = drivers[0]
    if (spef_net.driver.instance, spef_net.driver.pin) != driver:
        named = spef_net.driver.pin if spef_net.driver.instance is None else \
            f"{spef_net.driver.instance}/{spef_net.driver.pin}"
        raise SdfError(f"net {net} is driven by {driver[1] if driver[0] is None else '/'.join(driver)} in the "
                       f"netlist but by {named} in {spef_name}; extract the SPEF again from this netlist")
    sinks = []
    for instance, pin, role in connections:
        if role != "input":
            continue
        label = pin if instance is None else f"{instance}/{pin}"
        if (instance, pin) not in nodes:
            raise SdfError(f"net {net} reaches {label} in the netlist, but its D_NET in {spef_name} has no node "
                           "for that pin; extract the SPEF again from this netlist")
        sinks.append(Sink(instance, pin, nodes[(instance, pin)]))
    sinks.sort(key=lambda sink: natural(sink.label))

    networks = {}
    for edge in EDGES:
        loads = {}
        for sink in sinks:
            value = 0.0
            if sink.instance is not None:
                value = capacitance[netlist.instances[sink.instance].cell][edge][sink.pin]
            loads[pins[(sink.instance, sink.pin)]] = value
        try:
            networks[edge] = spef_net.loaded(loads)
        except (SolverError, ValueError) as error:
            raise SdfError(f"net {net} in {spef_name}: {error}") from None
        if networks[edge].total_capacitance <= 0.0:
            raise SdfError(f"net {net} has no capacitance, neither of wire nor of pins, so it has no delay; "
                           "check its D_NET")

    stage = Stage(net, driver[0], driver[1], sinks, networks)
    if driver[0] is not None:
        instance = netlist.instances[driver[0]]
        stage.cell = specs[instance.cell]
        stage.model = models[instance.cell]
        for arc in derive_arcs(stage.cell):
            if arc.pin == driver[1] and instance.nets.get(arc.related_pin) is not None:
                stage.arcs.setdefault(arc.related_pin, []).append(arc)
    return stage


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------


def check_left_out(stage: Stage, corner: str, sources: tuple[tuple[list[Entry], str], ...]) -> None:
    """Refuse a net whose driving arc and edge a left-out row or the model leaves out for its band.

    A wave row leaves its arc and edge out in the resistance band of its
    own load and the bands above it, as in yoke wave. An SDF needs both
    edges of every arc, so one edge left out refuses the net.
    """
    model = stage.model
    cell = stage.cell.name
    resistance = sink_resistance(stage.networks["rise"])
    band = resistance_band(resistance)
    own = (model.left_out, f"the threshold model of {cell}")
    for related in stage.arcs:
        arc = f"{related}->{stage.pin}"
        for table in model.tables:
            if table.related_pin == related and table.pin == stage.pin and table.left_out is not None:
                held = ",".join(f"{name}={value}" for name, value in sorted(table.side_state.items()))
                raise SdfError(f"net {stage.net} is driven by {stage.instance} ({cell}) through {arc}"
                               f"{f' [{held}]' if held else ''}, whose {table.edge} output the threshold model "
                               f"leaves out at {corner}: {table.left_out}")
        for rows, source in (*sources, own):
            for entry in rows:
                if entry.check != "wave" or entry.corner != corner or entry.cell != cell or entry.state != arc:
                    continue
                listed = resistance_band(sink_resistance(entry.shape()))
                if listed <= band:
                    raise SdfError(
                        f"net {stage.net} is driven by {stage.instance} ({cell}) through {arc}, whose "
                        f"{entry.edge} output {source} leaves out at {corner} for {BAND_REACH[listed]} to a "
                        f"sink (its row lists {entry.load} at {entry.slew}, in the band {BAND_NAMES[listed]}); "
                        f"the net has {resistance:.6g} ohm to a sink, in the band {BAND_NAMES[band]}: "
                        f"{entry.reason}")


def _all_arcs(stage: Stage) -> list[ArcSpec]:
    return [arc for arcs in stage.arcs.values() for arc in arcs]


def _check_load(stage: Stage) -> None:
    arcs = _all_arcs(stage)
    if not arcs:
        return
    for edge, network in stage.networks.items():
        load = NetLoad(f"of net {stage.net} ({edge})", network.total_capacitance)
        try:
            check_load(stage.model, arcs, load)
        except WaveError as error:
            raise SdfError(f"net {stage.net} driven by {stage.driver}: {error}") from None


def _check_input_slew(design: Design, slew: float) -> None:
    """Refuse an --input-slew off any model's slew axis, because it also starts the rounds."""
    for stage in design.stages:
        arcs = _all_arcs(stage)
        if arcs:
            try:
                check_slew(stage.model, arcs, slew)
            except WaveError as error:
                raise SdfError(f"--input-slew {slew * 1e12:g} ps, which every input pin starts from, is refused "
                               f"at {stage.driver}: {error}") from None


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------


@dataclass
class ArcTiming:
    """IOPATH delays of one arc by output edge, the input slews they came from, and what reaches each sink."""

    related_pin: str
    state: State | None
    delays: dict[str, float]
    wires: dict[str, dict[str, float]]
    slews: dict[str, dict[str, float]]
    inputs: dict[str, float] = field(default_factory=dict)


@dataclass
class NetTiming:
    """A net's arcs, and its INTERCONNECT and slew at each sink by edge, the largest over its arcs."""

    stage: Stage
    arcs: list[ArcTiming]
    wires: dict[str, dict[str, float]]
    slews: dict[str, dict[str, float]]


@dataclass
class Annotation:
    nets: list[NetTiming]
    changes: list[tuple[float, str]]

    @property
    def rounds(self) -> int:
        return len(self.changes)


def ramp(slew: float, vdd: float) -> Waveform:
    """A straight edge with its 20 to 80% time and its 50% point at zero."""
    full = slew / RAMP_SHARE
    shares = np.concatenate([[0.0], np.geomspace(RAMP_FIRST, 1.0, RAMP_POINTS)])
    return Waveform(full * (shares - 0.5), shares * vdd)


def crossings(wave: Waveform, vdd: float) -> tuple[float, float]:
    """50% time and 20 to 80% slew of a waveform."""
    return wave.crossing(0.5, vdd), wave.crossing(0.8, vdd) - wave.crossing(0.2, vdd)


class Annotator:
    """Computes nets from the slews at their driver's inputs, keeping what an unchanged slew gives."""

    def __init__(self, design: Design, input_slew: float):
        self.design = design
        self.input_slew = input_slew
        self.vdd = design.vdd
        self._known: dict[tuple, tuple] = {}
        self._solvers: dict[tuple[str, str], WireSolver] = {}

    def solver(self, stage: Stage, edge: str) -> WireSolver:
        key = (stage.net, edge)
        if key not in self._solvers:
            self._solvers[key] = WireSolver(stage.networks[edge])
        return self._solvers[key]

    def far(self, stage: Stage, edge: str, near: Waveform, sink: Sink, where: str) -> Waveform:
        try:
            wave, _ = far_end(self.solver(stage, edge), near, sink.node, self.vdd)
        except TableError as error:
            raise SdfFailure(f"{where}: the far end at {sink.label} failed: {error}") from None
        return wave

    def reaching(self, stage: Stage, edge: str, near: Waveform, first: Waveform | None,
                 where: str) -> tuple[dict[str, float], dict[str, float]]:
        """INTERCONNECT and slew at each sink of a near-end waveform, the first far end given if known."""
        middle = near.crossing(0.5, self.vdd)
        wires, slews = {}, {}
        for index, sink in enumerate(stage.sinks):
            wave = first if index == 0 and first is not None else self.far(stage, edge, near, sink, where)
            try:
                time, slew = crossings(wave, self.vdd)
            except MeasureError as error:
                raise SdfFailure(f"{where}: the far end at {sink.label} has no 50% or 20 to 80% crossing: "
                                 f"{error}") from None
            wires[sink.label] = time - middle
            slews[sink.label] = slew
        return wires, slews

    def port(self, stage: Stage) -> NetTiming:
        """A net from an input port, driven by a ramp of the input slew on both edges."""
        near = ramp(self.input_slew, self.vdd)
        wires, slews = {}, {}
        for edge in EDGES:
            key = (stage.net, edge, self.input_slew)
            if key not in self._known:
                self._known[key] = self.reaching(stage, edge, near, None, f"net {stage.net} from port {stage.pin}")
            wires[edge], slews[edge] = self._known[key]
        timing = ArcTiming(stage.pin, None, {}, _by_sink(wires), _by_sink(slews))
        return NetTiming(stage, [timing], timing.wires, timing.slews)

    def arc(self, stage: Stage, related: str, pin_slews: dict[str, float]) -> ArcTiming:
        model = stage.model
        arcs = stage.arcs[related]
        for input_edge, slew in pin_slews.items():
            try:
                check_slew(model, arcs, slew)
            except WaveError as error:
                raise SdfError(f"net {stage.net}: the {input_edge} slew at {stage.instance}/{related}, "
                               f"{slew * 1e12:.12g} ps from the wire before it, is refused: {error}") from None
        state = slowest_state(model, arcs, max(pin_slews.values()), stage.total)
        delays, wires, slews, inputs = {}, {}, {}, {}
        for edge in EDGES:
            table = find_table(model, related, stage.pin, edge, dict(state.side))
            slew = inputs[edge] = pin_slews[table.input_edge]
            where = (f"net {stage.net}, {stage.instance} ({stage.cell.name}) {state.label}, output {edge} from "
                     f"input {table.input_edge} at {slew * 1e12:.3f} ps")
            key = (stage.net, related, state, edge, slew)
            if key not in self._known:
                result = threshold_method(Table(table, slew, model.ladder, self.vdd), stage.networks[edge],
                                          stage.far_node)
                if result.failed:
                    raise SdfFailure(f"{where}: the threshold method failed: {result.reason}")
                delay = result.near.crossing(0.5, self.vdd)
                self._known[key] = (delay, *self.reaching(stage, edge, result.near, result.far, where))
            delays[edge], wires[edge], slews[edge] = self._known[key]
        return ArcTiming(related, state, delays, _by_sink(wires), _by_sink(slews), inputs)

    def net(self, stage: Stage, slews: dict[tuple[str, str], dict[str, float]]) -> NetTiming:
        if stage.instance is None:
            return self.port(stage)
        instance = self.design.instances[stage.instance]
        arcs = [self.arc(stage, related, slews[(stage.instance, related)])
                for related in sorted(stage.arcs, key=lambda pin: stage.cell.inputs.index(pin))
                if instance.nets.get(related) is not None]

        # Where several inputs switch, each sink takes the largest over the arcs
        wires = {sink.label: {edge: max(arc.wires[sink.label][edge] for arc in arcs) for edge in EDGES}
                 for sink in stage.sinks} if arcs else {}
        reached = {sink.label: {edge: max(arc.slews[sink.label][edge] for arc in arcs) for edge in EDGES}
                   for sink in stage.sinks} if arcs else {}
        return NetTiming(stage, arcs, wires, reached)


def _by_sink(values: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Values by edge and sink turned to values by sink and edge."""
    sinks = next(iter(values.values())).keys() if values else []
    return {sink: {edge: values[edge][sink] for edge in values} for sink in sinks}


def annotate(design: Design, input_slew: float = INPUT_SLEW, rounds: int | None = None,
             report=None) -> Annotation:
    """Every net, round after round from the slews of the round before, until the slews settle."""
    rounds = ROUNDS if rounds is None else rounds
    annotator = Annotator(design, input_slew)

    # Every input pin on a net starts from the input slew
    slews: dict[tuple[str, str], dict[str, float]] = {}
    for stage in design.stages:
        for sink in stage.sinks:
            if sink.instance is not None:
                slews[(sink.instance, sink.pin)] = {edge: input_slew for edge in EDGES}

    changes = []
    for number in range(1, rounds + 1):
        nets = [annotator.net(stage, slews) for stage in design.stages]
        updated = dict(slews)
        largest, where = 0.0, ""
        for timing in nets:
            for sink in timing.stage.sinks:
                if sink.instance is None:
                    continue
                key = (sink.instance, sink.pin)
                updated[key] = dict(timing.slews[sink.label])
                for edge in EDGES:
                    change = abs(updated[key][edge] - slews[key][edge])
                    if change > largest or not where:
                        largest, where = change, f"net {timing.stage.net} at {sink.label}, {edge}"
        changes.append((largest, where))
        if report is not None:
            report(number, largest, where)
        slews = updated
        if largest < SETTLED:
            return Annotation(nets, changes)
    largest, where = changes[-1]
    raise SdfFailure(f"the slews did not settle in {rounds} rounds: {where} still moved by "
                     f"{largest * 1e12:.3f} ps in the last round, more than the {SETTLED * 1e12:g} ps allowed")


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------


def _ps(value: float) -> str:
    return f"{round(value * 1e12, DECIMALS) + 0.0:.{DECIMALS}f}"


def _name(text: str) -> str:
    """An SDF identifier, with characters other than letters, digits, _ and bit brackets escaped."""
    return re.sub(r"([^A-Za-z0-9_\[\]])", r"\\\1", text)


def _path(instance: str | None, pin: str) -> str:
    return _name(pin) if instance is None else f"{_name(instance)}/{_name(pin)}"


def _number(value: float) -> str:
    return np.format_float_positional(float(value), trim="-")


def sdf_text(design: Design, annotation: Annotation) -> str:
    """SDF 3.0 with one CELL for the design's INTERCONNECTs and one per instance with its IOPATHs."""
    lines = ["(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{design.name}")',
             f'  (VENDOR "{VENDOR}")',
             f'  (PROGRAM "{PROGRAM}")',
             f'  (VERSION "{__version__}")',
             "  (DIVIDER /)",
             f"  (VOLTAGE {_number(design.corner.vdd)})",
             f'  (PROCESS "{design.corner.process}")',
             f"  (TEMPERATURE {_number(design.corner.temp)})",
             "  (TIMESCALE 1ps)"]

    # Wires
    wires = []
    for timing in annotation.nets:
        source = _path(timing.stage.instance, timing.stage.pin)
        for sink in timing.stage.sinks:
            values = timing.wires[sink.label]
            wires.append(f"        (INTERCONNECT {source} {_path(sink.instance, sink.pin)} ({_ps(values['rise'])}) "
                         f"({_ps(values['fall'])}))")
    if wires:
        lines += ["  (CELL", f'    (CELLTYPE "{design.name}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE",
                  *wires, "      )", "    )", "  )"]

    # Cells
    paths: dict[str, list[str]] = {}
    for timing in annotation.nets:
        for arc in timing.arcs:
            if arc.state is None:
                continue
            paths.setdefault(timing.stage.instance, []).append(
                f"        (IOPATH {_name(arc.related_pin)} {_name(timing.stage.pin)} ({_ps(arc.delays['rise'])}) "
                f"({_ps(arc.delays['fall'])}))")
    for name in sorted(paths, key=natural):
        lines += ["  (CELL", f'    (CELLTYPE "{design.instances[name].cell}")', f"    (INSTANCE {_name(name)})",
                  "    (DELAY", "      (ABSOLUTE", *paths[name], "      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def cell_models_text(paths: list[Path], shown: list[str]) -> str:
    """The Verilog models of the used cells in one file, in ps as the SDF is."""
    lines = [f"// Generated by yoke sdf from {', '.join(shown)}. Do not edit this file.",
             "// Written in ps, because Icarus applies SDF delays in the time unit of the module that it",
             "// annotates; compile the netlist after this file or under the same timescale."]
    for path in paths:
        text = path.read_text(encoding="utf-8").splitlines()
        if MODEL_TIMESCALE not in text:
            raise SdfError(f"Verilog model {path} has no line {MODEL_TIMESCALE}, which yoke char writes; run "
                           "yoke char again")
        lines += ["", f"// {path}, with its specify delays in ps"]
        for line in text:
            if line.startswith("// Generated by yoke char"):
                continue
            if line == MODEL_TIMESCALE:
                line = SDF_TIMESCALE
            match = _SPECIFY.match(line)
            if match:
                rise, fall = (f"{float(value) * 1000.0:.1f}" for value in match.group(2, 3))
                line = f"{match.group(1)}({rise}, {fall});"
            lines.append(line)
    return "\n".join(lines) + "\n"


def models_path(out: Path) -> Path:
    """The cell models' file beside an SDF, such as build/ro11.cells.v beside build/ro11.sdf."""
    return out.with_name(f"{out.stem}.cells.v")


def check_out(out: Path) -> None:
    """Refuse an SDF path that is a folder, lies under a file or cannot be written, without making it."""
    for path in (out, models_path(out)):
        if path.is_dir():
            raise SdfError(f"-o {out} would write {path}, which is a folder; give the SDF file's path, such as "
                           "build/ro11.sdf")
    existing = out.parent
    while not os.path.lexists(existing) and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise SdfError(f"-o {out} cannot be written, because {existing} is not a folder; give a path whose "
                       "parents are folders")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise SdfError(f"-o {out} cannot be written, because {existing} is not writable; give a path that can "
                       "be written")


def write_outputs(out: Path, sdf: str, models: str) -> Path:
    """The SDF and the cell models, each written under a scratch name and renamed whole."""
    out.parent.mkdir(parents=True, exist_ok=True)
    cells = models_path(out)
    for path, text in ((out, sdf), (cells, models)):
        scratch = path.with_name(f".{path.name}.tmp")
        scratch.write_text(text, encoding="utf-8")
        os.replace(scratch, path)
    return cells


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------


def round_line(number: int, change: float, where: str) -> str:
    return f"round {number:2d}: largest slew change {change * 1e12:9.3f} ps ({where})"


def table_lines(annotation: Annotation) -> list[str]:
    lines = [f"{'net':8s} {'driver':28s} {'IOPATH rise':>11s} {'fall':>8s}   {'INTERCONNECT to':16s} "
             f"{'rise':>8s} {'fall':>8s}   (ps)"]
    for timing in annotation.nets:
        stage = timing.stage
        rows = []
        for arc in timing.arcs:
            if arc.state is None:
                rows.append((f"port {stage.pin}", "", ""))
            else:
                rows.append((f"{stage.instance} {arc.state.label}", _ps(arc.delays["rise"]), _ps(arc.delays["fall"])))
        wires = [(sink.label, _ps(timing.wires[sink.label]["rise"]), _ps(timing.wires[sink.label]["fall"]))
                 for sink in stage.sinks]
        for index in range(max(len(rows), len(wires), 1)):
            arc = rows[index] if index < len(rows) else ("", "", "")
            wire = wires[index] if index < len(wires) else ("", "", "")
            net = stage.net if index == 0 else ""
            lines.append(f"{net:8s} {arc[0]:28s} {arc[1]:>11s} {arc[2]:>8s}   {wire[0]:16s} {wire[1]:>8s} "
                         f"{wire[2]:>8s}")
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def parse_slew(text: str) -> float:
    """--input-slew with its scale factor, such as 20p or 20ps."""
    from .line import SCALE, LineError, parse_value

    number = text.strip()
    if re.search(r"\s", number):
        raise SdfError(f"--input-slew '{text}' holds a space; write the number and its scale factor together, "
                       "such as 20p")
    if number[-1:].lower() == "s":
        number = number[:-1]
    elif not number.lower().endswith(tuple(SCALE)):
        raise SdfError(f"--input-slew {text} has no unit; give it in seconds with a scale factor, such as 20p")
    try:
        value = parse_value(number, "--input-slew")
    except LineError as error:
        raise SdfError(str(error)) from None
    if not value > 0.0:
        raise SdfError(f"--input-slew {text} must be a positive time, such as 20p")
    return value


def run(netlist: Path, spef_path: Path, out: Path, corner: str, build: Path, cells: Path,
        left_out: Path | None, slew_text: str) -> int:
    """yoke sdf: 0 when written, 1 on a failed method or an unsettled loop, 2 on bad input."""
    from . import leftout
    from .mvtm import ModelError

    def echo(text: str) -> None:
        print(text, flush=True)

    def fail(text: str, status: int = 2) -> int:
        print(f"yoke sdf: {text}", file=sys.stderr)
        return status

    try:
        from .spef import SpefError, read_spef
    except ImportError as error:
        return fail(f"the SPEF reader cannot be loaded ({error})")
    try:
        slew = parse_slew(slew_text)
        check_out(out)
        if not Path(spef_path).is_file():
            raise SdfError(f"SPEF file {spef_path} not found")
        if not Path(netlist).is_file():
            raise SdfError(f"netlist {netlist} not found")
        listed = left_out or Path(cells).parent / "signoff" / "left_out"
        entries = leftout.read(listed, required=left_out is not None)
        spef = read_spef(spef_path)
        design = prepare(netlist, spef, corner, build, cells, ((entries, str(listed)),), slew, spef_path)
    except (SdfError, SpefError, CellError, ModelError, leftout.LeftOutError) as error:
        return fail(str(error))
    except ValueError as error:
        return fail(str(error))

    try:
        annotation = annotate(design, slew, report=lambda *values: echo(round_line(*values)))
    except SdfError as error:
        return fail(str(error))
    except SdfFailure as error:
        return fail(f"{error}; nothing was written", 1)
    echo(f"settled in {annotation.rounds} rounds")
    echo("")
    for line in table_lines(annotation):
        echo(line)

    shown = [str(path) for path in design.verilog]
    try:
        models = cell_models_text(design.verilog, shown)
        written = write_outputs(out, sdf_text(design, annotation), models)
    except SdfError as error:
        return fail(str(error))
    except OSError as error:
        return fail(f"cannot write {out} ({error.strerror or error}); give a path that can be written")
    echo("")
    echo(f"yoke sdf: SDF in {out}, cell models in {written}")
    return 0
