# ---------------------------------------------------------------------------
# ring.py
# Transistor-level ring and opened ring in ngspice
# ---------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import numbers
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cells import CellSpec, evaluate, load_cells
from .char import LEAD_TIME, MIN_SLEW, STEP_SHARE, WINDOW_RETRIES, WINDOW_GROWTH
from .deck import SUPPLY_NODES, _exact
from .errors import YokeError
from .kit import model_library, pdk_root, read_conventions
from .measure import MeasureError, settled_crossings
from .model import Conventions, Corner
from .ngspice import Session, SimulationError, read_raw, template
from .sdf import INPUT_SLEW, Netlist, natural, read_netlist
from .spef import Spef, read_spef

# Cycles whose mean is the period, counted from 1 between rising crossings
FIRST_CYCLE   = 3
LAST_CYCLE    = 8
WINDOW_CYCLES = 10

# The quarter-step run must agree to a tenth of the ring check's 10%
AGREEMENT     = 0.01
DRIFT         = 0.01
QUARTER       = 4.0

# The enable is given yoke sdf's input slew, because the SDF's ring sees
# the same port. It only starts the ring, and the cycles that it reaches
# are not measured.
ENABLE_SLEW   = INPUT_SLEW

# A first run at 2% of the grid's least slew finds the period and the
# stages' own transitions, which set the window and step of the real run
PROBE_WINDOW  = 2e-9
PROBE_TRIES   = 4
PROBE_CYCLES  = 2

# The opened ring's first window, grown as the characterisation grows its own
OPENED_WINDOW = 1e-9

EDGES         = ("rise", "fall")
PATH_NODE     = "path_in"
LOAD_PREFIX   = "load_"
RESERVED      = {"0", "gnd", *SUPPLY_NODES.values(), PATH_NODE}


class RingError(YokeError):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------


@dataclass
class RingRun:
    period: float                                       # s, mean of cycles 3 to 8 at the gate's output
    cycles: list[float]                                 # every whole period measured, s
    stages: dict[str, tuple[float, float]]              # instance -> (output rise, output fall), s
    wires: dict[tuple[str, str], tuple[float, float]]   # ("u_inv1/Y", "u_inv2/A") -> (rise, fall), s
    step: float                                         # maximum time step, s
    cpu: float                                          # CPU seconds of the ngspice process
    window: float = 0.0                                 # transient stop time, s
    drift: float = 0.0                                  # cycle 8 against cycle 3, a share
    transition: float = 0.0                             # least 20 to 80% time of a stage output, s
    slews: dict[str, tuple[float, float]] = field(default_factory=dict)   # sink pin -> 20 to 80% (rise, fall), s

    @property
    def drifting(self) -> bool:
        return abs(self.drift) > DRIFT


@dataclass
class PathRun:
    delays: dict[str, float]                            # edge of the gate's loop input -> path delay, s
    stages: dict[str, tuple[float, float]]
    cpu: float
    wires: dict[tuple[str, str], tuple[float, float]] = field(default_factory=dict)
    step: float = 0.0
    transition: float = 0.0


# ---------------------------------------------------------------------------
# Ring description
# ---------------------------------------------------------------------------


@dataclass
class Stage:
    instance: str
    cell: CellSpec
    input: str
    output: str
    inverting: bool


@dataclass
class Ring:
    design: str
    netlist: Path
    spef_path: Path
    spef: Spef
    circuit: Netlist
    cells: dict[str, CellSpec]
    enable: str
    stages: list[Stage]
    nodes: dict[str, str]
    pins: dict[tuple[str, str], tuple[str, str]]

    @property
    def gate(self) -> Stage:
        return self.stages[0]

    def node(self, instance: str, pin: str) -> str:
        """SPICE node of an instance pin's SPEF node."""
        return self.nodes[self.pins[(instance, pin)][1]]

    def net(self, instance: str, pin: str) -> str:
        return self.pins[(instance, pin)][0]


def spice_name(text: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def _stub_text(cells: list[CellSpec]) -> str:
    """Black-box modules of the cells, so that Yosys knows their pins' directions."""
    lines = []
    for cell in cells:
        pins = cell.inputs + cell.outputs
        lines.append(f"module {cell.name} ({', '.join(pins)});")
        lines += [f"  input {pin};" for pin in cell.inputs]
        lines += [f"  output {pin};" for pin in cell.outputs]
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _yosys(netlist: Path, cells: list[CellSpec], top: str, folder: Path) -> dict:
    yosys = shutil.which("yosys")
    if yosys is None:
        raise RingError("Yosys (yosys) is not on PATH; install it to read the ring's netlist")
    stub = folder / "ring_cells.v"
    stub.write_text(_stub_text(cells))
    out = folder / "ring_netlist.json"
    quoted = [str(path) for path in (netlist, stub, out) if '"' in str(path)]
    if quoted:
        raise RingError(f"{quoted[0]} holds a double quote, which Yosys's command line cannot take; give a path "
                        "without one")
    script = (f'read_verilog -lib "{stub}"; read_verilog "{netlist}"; hierarchy -top {top}; '
              f'write_json "{out}"')
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise RingError(f"Yosys cannot read {netlist} with top module {top}, which the SPEF's *DESIGN names: "
                        f"{lines[0] if lines else f'status {result.returncode}'}")
    return json.loads(out.read_text())


def read_ring(netlist: Path, spef: Path, cells: Path, work: Path) -> Ring:
    """The ring's netlist through Yosys, its SPEF and its cells, checked against each other."""
    netlist, spef = Path(netlist), Path(spef)

    # Yosys runs in the work folder, so a relative work folder given from
    # elsewhere would name its own files twice
    work = Path(work).resolve()
    for path, what in ((netlist, "netlist"), (spef, "SPEF")):
        if not path.is_file():
            raise RingError(f"ring {what} {path} not found; give the ring's {what} file")
    try:
        parasitics = read_spef(spef)
        specs = {cell.name: cell for cell in load_cells(Path(cells))}
        work.mkdir(parents=True, exist_ok=True)
        data = _yosys(netlist.resolve(), list(specs.values()), parasitics.design, work)
        circuit = read_netlist(data, parasitics.design, netlist, set(parasitics.nets))
    except RingError:
        raise
    except YokeError as error:
        raise RingError(str(error)) from None

    # Pins of the SPEF
    pins: dict[tuple[str, str], tuple[str, str]] = {}
    for name, net in parasitics.nets.items():
        for pin, index in net.node_of.items():
            if pin.instance is not None:
                pins[(pin.instance, pin.pin)] = (name, net.nodes[index])
    strangers = sorted(f"{instance}:{pin}" for instance, pin in pins if instance not in circuit.instances)
    if strangers:
        raise RingError(f"{spef} connects {', '.join(strangers)}, whose instance {netlist} does not hold")

    # Instances against their cells and the SPEF
    for instance in circuit.instances.values():
        cell = specs.get(instance.cell)
        if cell is None:
            raise RingError(f"instance {instance.name} of {netlist} is a {instance.cell}, which {cells}/cells.toml "
                            "does not list; the ring can hold only characterised cells")
        signals = cell.inputs + cell.outputs
        if sorted(instance.nets) != sorted(signals):
            raise RingError(f"instance {instance.name} connects {', '.join(sorted(instance.nets))}, where "
                            f"{cell.name} has {', '.join(signals)}")
        for pin, net in instance.nets.items():
            if net is None:
                raise RingError(f"pin {pin} of instance {instance.name} in {netlist} is open; every pin of a ring "
                                "cell must be on a net")
            if (instance.name, pin) not in pins:
                raise RingError(f"{spef} has no node for pin {instance.name}:{pin} (net {net}); the SPEF must "
                                "be extracted from this netlist")
            if pins[(instance.name, pin)][0] != net:
                raise RingError(f"pin {instance.name}:{pin} is on net {net} in {netlist} and on net "
                                f"{pins[(instance.name, pin)][0]} in {spef}")
    missing = sorted(set(circuit.nets) - set(parasitics.nets), key=natural)
    if missing:
        raise RingError(f"{spef} has no *D_NET for net {', '.join(missing)} of {netlist}")

    enable, stages = _loop(circuit, specs, netlist)
    nodes = _node_names(parasitics, spef)
    return Ring(parasitics.design, netlist, spef, parasitics, circuit, specs, enable, stages, nodes, pins)


def _loop(circuit: Netlist, specs: dict[str, CellSpec], netlist: Path) -> tuple[str, list[Stage]]:
    """The enable port and the stages of the loop, from the gate that the enable drives."""
    inputs = [name for name, direction in circuit.ports.items() if direction == "input"]
    if len(inputs) != 1:
        raise RingError(f"{netlist} has {len(inputs)} input ports ({', '.join(inputs) or 'none'}); a ring has "
                        "one, its enable")
    enable = inputs[0]
    gates = [instance for instance in circuit.instances.values() if enable in instance.nets.values()]
    if len(gates) != 1:
        raise RingError(f"the enable {enable} of {netlist} reaches {len(gates)} instances; it must drive "
                        "one gate of the ring")
    gate = gates[0]

    def stage(instance, pin: str) -> Stage:
        cell = specs[instance.cell]
        if len(cell.outputs) != 1:
            raise RingError(f"instance {instance.name} is a {cell.name} with {len(cell.outputs)} outputs; a ring "
                            "stage has one")
        output = cell.outputs[0]
        held = {other: 1 for other in cell.inputs if other != pin and instance.nets[other] == enable}
        if len(held) != len(cell.inputs) - 1:
            raise RingError(f"instance {instance.name} has inputs off the loop that the enable does not drive; "
                            "every ring stage must pass the loop with the enable high")
        low = evaluate(cell.functions[output], {**held, pin: 0})
        high = evaluate(cell.functions[output], {**held, pin: 1})
        if low == high:
            raise RingError(f"instance {instance.name} holds its output at {low} whatever its pin {pin} does, "
                            "so the loop is broken")
        return Stage(instance.name, cell, pin, output, inverting=high < low)

    loop_pins = [pin for pin, net in gate.nets.items()
                 if net != enable and pin in specs[gate.cell].inputs]
    if len(loop_pins) != 1:
        raise RingError(f"gate {gate.name} of the enable has {len(loop_pins)} inputs off the enable; the loop "
                        "must close on one")
    stages = [stage(gate, loop_pins[0])]
    seen = {gate.name}
    while True:
        last = stages[-1]
        net = circuit.instances[last.instance].nets[last.output]
        sinks = [(instance, pin) for instance, pin, role in circuit.nets[net]
                 if (instance, pin) != (last.instance, last.output)]
        if len(sinks) != 1 or sinks[0][0] is None:
            listed = ", ".join(f"{instance or 'port'}:{pin}" for instance, pin in sinks) or "nothing"
            raise RingError(f"net {net} of the ring drives {listed}; each ring net must reach one pin of the "
                            "next stage")
        instance, pin = sinks[0]
        if instance == gate.name:
            if pin != stages[0].input:
                raise RingError(f"net {net} closes the loop on {gate.name}:{pin}, not on {stages[0].input}")
            break
        if instance in seen:
            raise RingError(f"the loop returns to {instance} before it reaches the gate {gate.name}")
        seen.add(instance)
        stages.append(stage(circuit.instances[instance], pin))
    strays = sorted(set(circuit.instances) - seen, key=natural)
    if strays:
        raise RingError(f"instance {', '.join(strays)} of {netlist} lies off the ring's loop")
    if sum(item.inverting for item in stages) % 2 == 0:
        raise RingError(f"the loop of {netlist} inverts an even number of times, so it latches and never "
                        "oscillates")
    return enable, stages


def _node_names(spef: Spef, path: Path) -> dict[str, str]:
    nodes: dict[str, str] = {}
    taken: dict[str, str] = {}
    for net in spef.nets.values():
        for name in net.nodes:
            text = spice_name(name)
            if text in RESERVED or text.startswith(LOAD_PREFIX):
                raise RingError(f"node {name} of net {net.name} in {path} becomes {text}, a node that the ring deck "
                                "keeps for its own use; rename the net")
            if text in taken and taken[text] != name:
                raise RingError(f"nodes {taken[text]} and {name} of {path} both become {text} in SPICE; rename one")
            taken[text] = name
            nodes[name] = text
    return nodes


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def _value(number: float) -> str:
    return f"{number:.10g}"


def wire_lines(ring: Ring) -> list[str]:
    """Every resistor and capacitor of the SPEF, a coupling capacitor once."""
    owner = {name: net.name for net in ring.spef.nets.values() for name in net.nodes}
    order = {name: index for index, name in enumerate(ring.spef.nets)}
    lines = []
    names: set[str] = set()

    def element(kind: str, net: str, number: int) -> str:
        name = f"{kind}{spice_name(net)}_{number}"
        if name.lower() in names:
            raise RingError(f"element {name} of net {net} is named twice in the ring deck; rename the net")
        names.add(name.lower())
        return name

    for net in ring.spef.nets.values():
        lines.append(f"* {net.name}")
        for number, (first, second, ohms) in enumerate(net.wire.resistors, start=1):
            ends = f"{ring.nodes[net.nodes[first]]} {ring.nodes[net.nodes[second]]}"
            if ohms == 0.0:
                # ngspice raises a zero resistance to 1 mohm, so a short is a source of 0 V
                lines.append(f"{element('V', net.name, number)} {ends} 0")
            else:
                lines.append(f"{element('R', net.name, number)} {ends} {_value(ohms)}")
        number = 0
        for own, other, farads in net.capacitors:
            if other is not None and order[owner[other]] < order[net.name]:
                continue
            number += 1
            far = "0" if other is None else ring.nodes[other]
            lines.append(f"{element('C', net.name, number)} {ring.nodes[own]} {far} {_value(farads)}")
    return lines


def _instance_line(name: str, cell: CellSpec, nodes: dict[str, str]) -> str:
    ports = " ".join(SUPPLY_NODES[pin] if pin in SUPPLY_NODES else nodes[pin] for pin in cell.ports)
    return f"X{name} {ports} {cell.name}"


def _load_lines(ring: Ring) -> list[str]:
    """A copy of the gate on the loop net, with the gate's output load, for the opened ring.

    The copy's output drives the gate's output wire, lumped at its total,
    and a copy of each sink cell, whose own output carries its net's wire.
    So its loop pin takes the charge of a switching output, which a fixed
    pin capacitance from the Liberty file would average.
    """
    gate = ring.gate
    vdd_pins = {pin: "vpwr" for pin in gate.cell.inputs if pin != gate.input}
    output = f"{LOAD_PREFIX}{spice_name(gate.instance)}_{gate.output.lower()}"
    lines = [_instance_line(f"{LOAD_PREFIX}{gate.instance}", gate.cell,
                            {**vdd_pins, gate.input: ring.node(gate.instance, gate.input), gate.output: output})]
    net = ring.spef.nets[ring.net(gate.instance, gate.output)]
    lines.append(f"C{LOAD_PREFIX}{spice_name(net.name)} {output} 0 {_value(net.total)}")
    for sink in net.sinks:
        if sink.instance is None:
            continue
        cell = ring.cells[ring.circuit.instances[sink.instance].cell]
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise RingError(f"sink {sink.instance} of net {net.name} is a {cell.name}; the opened ring copies "
                            "only one-input cells as the load of its gate")
        far = ring.spef.nets[ring.net(sink.instance, cell.outputs[0])]
        end = f"{LOAD_PREFIX}{spice_name(sink.instance)}_{cell.outputs[0].lower()}"
        lines.append(_instance_line(f"{LOAD_PREFIX}{sink.instance}", cell, {sink.pin: output, cell.outputs[0]: end}))
        lines.append(f"C{LOAD_PREFIX}{spice_name(far.name)} {end} 0 {_value(far.total)}")
    return lines


def deck_text(ring: Ring, corner: Corner, models: Path, opened: bool = False,
              enable: tuple[float, float] = (LEAD_TIME, 0.0)) -> str:
    """The ring, or the ring opened at the gate's loop pin, at one corner.

    The enable of the closed ring steps high at enable[0] over a straight
    ramp of enable[1] s (0 to 100%). The opened ring holds it high and
    drives the gate's loop pin from the source vpath, set by alter.
    """
    vdd = _exact(corner.vdd)
    enable_node = ring.nodes[ring.enable]
    if opened:
        sources = [f"Ven {enable_node} 0 {vdd}", f"Vpath {PATH_NODE} 0 pwl(0 0)"]
    else:
        start, ramp = enable
        sources = [f"Ven {enable_node} 0 pwl(0 0 {_value(start)} 0 {_value(start + ramp)} {vdd})"]

    instances = []
    for name in sorted(ring.circuit.instances, key=natural):
        instance = ring.circuit.instances[name]
        cell = ring.cells[instance.cell]
        nodes = {pin: ring.node(name, pin) for pin in instance.nets}
        if opened and name == ring.gate.instance:
            nodes[ring.gate.input] = PATH_NODE
        instances.append(_instance_line(name, cell, nodes))
    if opened:
        instances += ["", "* copy of the gate on the loop net"] + _load_lines(ring)

    used = []
    for name in sorted(ring.circuit.instances, key=natural):
        cell = ring.cells[ring.circuit.instances[name].cell]
        if cell not in used:
            used.append(cell)
    return template("ring.sp").substitute(
        design=ring.design,
        form="opened at " + f"{ring.gate.instance}/{ring.gate.input}" if opened else "closed",
        corner=corner.name,
        netlist=ring.netlist.name,
        spef=ring.spef_path.name,
        models=str(models),
        process=corner.process,
        netlists="\n\n".join(cell.netlist_text.strip() for cell in used),
        temp=_exact(corner.temp),
        vdd=vdd,
        sources="\n".join(sources),
        instances="\n".join(instances),
        wires="\n".join(wire_lines(ring)),
    )


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def crossings(time: np.ndarray, volts: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Every crossing of a level in one direction, placed by linear interpolation.

    A running ring crosses each level once a cycle, so every crossing is
    taken here, where measure.py takes the last one. The opened ring's
    nodes switch once and are measured with measure.py's settled crossing.
    """
    below = volts < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    before, after = volts[index], volts[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


@dataclass
class Cycles:
    rising: np.ndarray
    cycles: list[float]
    period: float
    drift: float

    @property
    def start(self) -> float:
        return float(self.rising[FIRST_CYCLE - 1])

    @property
    def stop(self) -> float:
        return float(self.rising[LAST_CYCLE])


def ring_cycles(time: np.ndarray, volts: np.ndarray, level: float, where: str) -> Cycles:
    """Whole cycles between rising crossings, and the mean of cycles 3 to 8."""
    rising = crossings(time, volts, level, True)
    if rising.size == 0:
        raise RingError(f"the ring never oscillates: {where} stays between {np.min(volts):.4g} and "
                        f"{np.max(volts):.4g} V up to {time[-1] * 1e12:.1f} ps without a rising crossing of "
                        f"{level:.4g} V; the enable may be low or the loop broken")
    cycles = np.diff(rising)
    if cycles.size < LAST_CYCLE:
        raise RingError(f"{where} runs {cycles.size} whole cycles up to {time[-1] * 1e12:.1f} ps, fewer than the "
                        f"{LAST_CYCLE} that cycles {FIRST_CYCLE} to {LAST_CYCLE} need; the ring stops or the "
                        "window is too short")
    longest = float(np.max(cycles))
    if time[-1] - rising[-1] > 2.0 * longest:
        raise RingError(f"{where} last crosses {level:.4g} V rising at {rising[-1] * 1e12:.1f} ps and then stays "
                        f"still up to {time[-1] * 1e12:.1f} ps, over two of its longest cycles "
                        f"({longest * 1e12:.1f} ps); the ring stops oscillating")
    measured = cycles[FIRST_CYCLE - 1:LAST_CYCLE]
    drift = float((cycles[LAST_CYCLE - 1] - cycles[FIRST_CYCLE - 1]) / cycles[FIRST_CYCLE - 1])
    return Cycles(rising, [float(value) for value in cycles], float(np.mean(measured)), drift)


def mean_delay(time: np.ndarray, source: np.ndarray, target: np.ndarray, level: float,
               source_rising: bool, target_rising: bool, start: float, stop: float, count: int,
               where: str) -> float:
    """Mean delay from the source's nearest crossing to each target crossing in [start, stop)."""
    ends = crossings(time, target, level, target_rising)
    ends = ends[(ends >= start) & (ends < stop)]
    if ends.size != count:
        raise RingError(f"{where} crosses {level:.4g} V {'rising' if target_rising else 'falling'} "
                        f"{ends.size} times between {start * 1e12:.1f} and {stop * 1e12:.1f} ps, where "
                        f"{count} cycles give {count}; the waveform glitches or the ring does not run evenly")
    begins = crossings(time, source, level, source_rising)
    if begins.size == 0:
        raise RingError(f"the input of {where} never crosses {level:.4g} V")
    nearest = begins[np.argmin(np.abs(begins[None, :] - ends[:, None]), axis=1)]
    return float(np.mean(ends - nearest))


def transitions(time: np.ndarray, volts: np.ndarray, low: float, high: float, start: float) -> np.ndarray:
    """20 to 80% times of every edge that ends after start."""
    found = []
    for rising, first, last in ((True, low, high), (False, high, low)):
        ends = crossings(time, volts, last, rising)
        begins = crossings(time, volts, first, rising)
        for end in ends[ends > start]:
            earlier = begins[begins < end]
            if earlier.size:
                found.append(end - earlier[-1])
    return np.array(found)


def mean_transitions(time: np.ndarray, volts: np.ndarray, low: float, high: float, start: float, stop: float,
                     count: int, where: str) -> tuple[float, float]:
    """Mean 20 to 80% time of the rising and of the falling edges that end in [start, stop)."""
    found = []
    for rising, first, last in ((True, low, high), (False, high, low)):
        ends = crossings(time, volts, last, rising)
        ends = ends[(ends >= start) & (ends < stop)]
        begins = crossings(time, volts, first, rising)
        if ends.size != count:
            raise RingError(f"{where} ends {ends.size} {'rising' if rising else 'falling'} edges between "
                            f"{start * 1e12:.1f} and {stop * 1e12:.1f} ps, where {count} cycles give {count}")
        starts = [begins[begins < end] for end in ends]
        if any(earlier.size == 0 for earlier in starts):
            raise RingError(f"an edge of {where} ends before any start of it at {first:.4g} V")
        found.append(float(np.mean([end - earlier[-1] for end, earlier in zip(ends, starts)])))
    return found[0], found[1]


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------


def process_cpu(pid: int) -> float:
    """User and system CPU seconds of a live process, its threads included."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        raise RingError(f"the CPU time of ngspice (process {pid}) cannot be read from /proc") from None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def _transient(session: Session, step: float, stop: float, probes: list[str],
               commands: list[str] = ()) -> dict[str, np.ndarray]:
    wave = session.folder / "ring.raw"
    if wave.exists():
        wave.unlink()
    vectors = [f"v({probe})" for probe in probes]
    session.run([*commands, f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                 f"write {wave.name} " + " ".join(vectors), "destroy all"])
    names, table = read_raw(wave)
    if [name.lower() for name in names] != ["time"] + vectors:
        raise SimulationError(f"{wave} holds {', '.join(names)}, not time and the {len(vectors)} nodes asked for")
    time = table[:, 0]
    if time.size < 2 or np.any(np.diff(time) <= 0.0) or time[0] != 0.0 or abs(time[-1] - stop) > 1e-6 * stop:
        raise SimulationError(f"{wave} holds {time.size} time points that do not run from 0 to {stop:.4g} s; "
                              f"another run may be using {session.folder}")
    return {"time": time, **{probe: table[:, index + 1] for index, probe in enumerate(probes)}}


def _setting(corner: Corner) -> tuple[Path, Conventions]:
    root = pdk_root()
    return model_library(root), read_conventions(corner.process, root)


def _check_fineness(fineness: float) -> None:
    if isinstance(fineness, bool) or not isinstance(fineness, numbers.Real) or not math.isfinite(fineness) \
            or fineness < 1.0:
        raise RingError(f"fineness {fineness!r} must be a number of 1 or more (4 for a quarter of the step)")


def _probes(ring: Ring) -> list[str]:
    probes = []
    for stage in ring.stages:
        for pin in (stage.input, stage.output):
            node = ring.node(stage.instance, pin)
            if node not in probes:
                probes.append(node)
    for net in _ring_nets(ring):
        for sink in net.sinks:
            node = ring.nodes[net.nodes[net.node_of[sink]]]
            if node not in probes:
                probes.append(node)
    return probes


def _ring_nets(ring: Ring):
    return [ring.spef.nets[ring.net(stage.instance, stage.output)] for stage in ring.stages]


def _pin_label(instance: str | None, pin: str) -> str:
    return pin if instance is None else f"{instance}/{pin}"


# ---------------------------------------------------------------------------
# Closed ring
# ---------------------------------------------------------------------------


def run_ring(netlist: Path, spef: Path, cells: Path, corner: Corner, work: Path, fineness: float = 1.0,
             step: float | None = None, window: float | None = None) -> RingRun:
    """The ring's period and delays from one transient after the enable steps high.

    Without a step and window, a first run at 2% of the grid's least slew
    finds the period and the least 20 to 80% time of a stage's output, and
    the run takes 2% of that time as its maximum step and a window of ten
    cycles after the first. A given step is divided by the fineness.
    """
    _check_fineness(fineness)
    work = Path(work)
    ring = read_ring(netlist, spef, cells, work)
    models, conventions = _setting(corner)
    vdd = corner.vdd
    level = conventions.output_threshold_rise * vdd
    low, high = conventions.slew_lower_rise * vdd, conventions.slew_upper_rise * vdd
    ramp = ENABLE_SLEW / conventions.slew_span
    begin = LEAD_TIME + ramp
    gate = ring.gate
    watched = ring.node(gate.instance, gate.output)
    where = f"{gate.instance}/{gate.output}"
    outputs = [ring.node(stage.instance, stage.output) for stage in ring.stages]
    probes = _probes(ring)

    deck = work / "ring.sp"
    deck.write_text(deck_text(ring, corner, models, enable=(LEAD_TIME, ramp)))
    with Session(work, deck) as session:
        session.run(["set filetype=binary"])

        # Probe
        if step is None or window is None:
            probe_step = STEP_SHARE * MIN_SLEW / fineness
            length = PROBE_WINDOW
            for _ in range(PROBE_TRIES):
                wave = _transient(session, probe_step, begin + length, probes)
                rising = crossings(wave["time"], wave[watched], level, True)
                if rising.size > PROBE_CYCLES:
                    break
                length *= 2.0
            else:
                if rising.size == 0:
                    ring_cycles(wave["time"], wave[watched], level, where)
                raise RingError(f"{where} runs {rising.size - 1} whole cycles up to "
                                f"{wave['time'][-1] * 1e12:.1f} ps in the first run, where {PROBE_CYCLES} are needed "
                                "to size the window; the ring stops or runs far slower than a ring of its cells")
            estimate = float(rising[-1] - rising[-2])
            if step is None:
                least = min(np.min(transitions(wave["time"], wave[node], low, high, rising[1]), initial=np.inf)
                            for node in outputs)
                if not math.isfinite(least):
                    raise RingError(f"no stage output of the first run makes a whole 20 to 80% edge after "
                                    f"{rising[1] * 1e12:.1f} ps")
                step = STEP_SHARE * least
            if window is None:
                window = float(rising[0] + (WINDOW_CYCLES + 1) * estimate)
        maximum = step / fineness

        # Run, longer while it holds fewer than ten cycles
        for _ in range(WINDOW_RETRIES):
            wave = _transient(session, maximum, window, probes)
            rising = crossings(wave["time"], wave[watched], level, True)
            if rising.size > WINDOW_CYCLES or rising.size < 2:
                break
            window = float(rising[-1] + (WINDOW_CYCLES + 2 - rising.size) * (rising[-1] - rising[-2]))
        cpu = process_cpu(session.pid)

    time = wave["time"]
    cycles = ring_cycles(time, wave[watched], level, where)
    count = LAST_CYCLE - FIRST_CYCLE + 1
    stages = {}
    for stage in ring.stages:
        source = wave[ring.node(stage.instance, stage.input)]
        target = wave[ring.node(stage.instance, stage.output)]
        stages[stage.instance] = tuple(
            mean_delay(time, source, target, level, rising != stage.inverting, rising, cycles.start, cycles.stop,
                       count, f"{stage.instance}/{stage.output}")
            for rising in (True, False))
    wires = {}
    slews = {}
    for net in _ring_nets(ring):
        source = wave[ring.nodes[net.nodes[0]]]
        for sink in net.sinks:
            target = wave[ring.nodes[net.nodes[net.node_of[sink]]]]
            label = _pin_label(sink.instance, sink.pin)
            wires[(_pin_label(net.driver.instance, net.driver.pin), label)] = tuple(
                mean_delay(time, source, target, level, rising, rising, cycles.start, cycles.stop, count, label)
                for rising in (True, False))
            slews[label] = mean_transitions(time, target, low, high, cycles.start, cycles.stop, count, label)
    least = min(np.min(transitions(time, wave[node], low, high, cycles.start), initial=np.inf) for node in outputs)
    return RingRun(cycles.period, cycles.cycles, stages, wires, maximum, cpu, window, cycles.drift, float(least),
                   slews)


def converged_ring(netlist: Path, spef: Path, cells: Path, corner: Corner, work: Path) -> tuple[RingRun, RingRun]:
    """The ring and the same deck and window at a quarter of its step; their periods must agree to 1%."""
    work = Path(work)
    first = run_ring(netlist, spef, cells, corner, work / "step")
    second = run_ring(netlist, spef, cells, corner, work / "quarter", QUARTER, step=first.step, window=first.window)
    check_convergence(first, second)
    return first, second


def check_convergence(first: RingRun, second: RingRun) -> None:
    """The period at the step against the period at its quarter, the finer run taken as the reference."""
    difference = abs(first.period - second.period) / second.period
    if not difference <= AGREEMENT:
        raise RingError(f"the ring's period is {first.period * 1e12:.3f} ps at a maximum step of "
                        f"{first.step * 1e12:.4g} ps and {second.period * 1e12:.3f} ps at "
                        f"{second.step * 1e12:.4g} ps, {difference * 100:.3f}% apart, where {AGREEMENT * 100:g}% is "
                        "allowed; the step does not hold the period")


# ---------------------------------------------------------------------------
# Opened ring
# ---------------------------------------------------------------------------


def _check_slew(slew: float) -> None:
    if isinstance(slew, bool) or not isinstance(slew, numbers.Real) or not math.isfinite(slew) or slew <= 0.0:
        raise RingError(f"input slew {slew!r} must be a positive number of seconds (20 to 80%), such as 30e-12")
    if slew > 1e-6:
        raise RingError(f"input slew {slew:.4g} s is over 1 us; give it in seconds, such as 30e-12 for 30 ps")


def run_opened(netlist: Path, spef: Path, cells: Path, corner: Corner, work: Path, slew: float,
               fineness: float = 1.0) -> PathRun:
    """Delays through the ring opened at the gate's loop pin, which a straight ramp drives.

    Each edge of the ramp runs in a transient of its own from the DC
    operating point. The maximum step is 2% of the least of the slew, the
    grid's least slew and every stage output's 20 to 80% time, and the
    runs are made again at a finer step when a stage turns out faster.
    """
    _check_fineness(fineness)
    _check_slew(slew)
    work = Path(work)
    ring = read_ring(netlist, spef, cells, work)
    models, conventions = _setting(corner)
    vdd = corner.vdd
    level = conventions.output_threshold_rise * vdd
    low, high = conventions.slew_lower_rise * vdd, conventions.slew_upper_rise * vdd
    ramp = slew / conventions.slew_span
    middle = LEAD_TIME + 0.5 * ramp
    probes = [PATH_NODE] + _probes(ring)
    last = ring.stages[-1]
    end = ring.node(last.instance, last.output)

    deck = work / "opened.sp"
    deck.write_text(deck_text(ring, corner, models, opened=True))
    shortest = min(slew, MIN_SLEW)
    step = STEP_SHARE * shortest / fineness
    window = OPENED_WINDOW
    with Session(work, deck) as session:
        session.run(["set filetype=binary"])
        for _ in range(2):
            waves = {}
            for edge in EDGES:
                start, finish = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                shape = [0.0, start, LEAD_TIME, start, LEAD_TIME + ramp, finish]
                source = "alter @vpath[pwl] = [ " + " ".join(f"{value:.6e}" for value in shape) + " ]"
                for _ in range(WINDOW_RETRIES):
                    wave = _transient(session, step, LEAD_TIME + ramp + window, probes, [source])
                    try:
                        times = {node: _settled(wave, node, level) for node in probes}
                        break
                    except MeasureError:
                        window *= WINDOW_GROWTH
                else:
                    raise RingError(f"the opened ring's {edge} edge at {PATH_NODE} does not settle at every stage by "
                                    f"{(LEAD_TIME + ramp + window) * 1e12:.1f} ps after {WINDOW_RETRIES} windows")
                waves[edge] = (wave, times)
            least = min(np.min(transitions(wave["time"], wave[node], low, high, 0.0), initial=np.inf)
                        for wave, _ in waves.values()
                        for node in (ring.node(stage.instance, stage.output) for stage in ring.stages))
            if STEP_SHARE * least / fineness >= step:
                break
            step = STEP_SHARE * least / fineness
        cpu = process_cpu(session.pid)

    delays = {edge: times[end] - middle for edge, (_, times) in waves.items()}
    stages: dict[str, tuple[float, float]] = {}
    for stage in ring.stages:
        source = PATH_NODE if stage is ring.gate else ring.node(stage.instance, stage.input)
        output = ring.node(stage.instance, stage.output)
        found = {}
        for wave, times in waves.values():
            rising = bool(wave[output][-1] > wave[output][0])
            found[rising] = times[output] - times[source]
        stages[stage.instance] = (found[True], found[False])
    wires = {}
    for net in _ring_nets(ring):
        driver = ring.nodes[net.nodes[0]]
        for sink in net.sinks:
            node = ring.nodes[net.nodes[net.node_of[sink]]]
            found = {bool(wave[node][-1] > wave[node][0]): times[node] - times[driver]
                     for wave, times in waves.values()}
            wires[(_pin_label(net.driver.instance, net.driver.pin), _pin_label(sink.instance, sink.pin))] = \
                (found[True], found[False])
    return PathRun(delays, stages, cpu, wires, step, float(least))


def _settled(wave: dict[str, np.ndarray], node: str, level: float) -> float:
    volts = wave[node]
    return float(settled_crossings(wave["time"], volts, np.array([level]), bool(volts[-1] > volts[0]))[0])
