# ---------------------------------------------------------------------------
# paths.py
# OpenSTA path delays through the opened ring
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import leftout, ring, sdf
from ..cells import CellError
from ..errors import YokeError
from ..mvtm import ModelError
from ..spef import SpefError, read_spef
from .corners import (Job, left_out_reasons, pending_key, pending_misses, read_lists, ring_arcs, run_jobs,
                      workers)

ROOT       = Path(__file__).resolve().parents[2]
STA_SCRIPT = ROOT / "sta" / "paths.tcl"

BOUND_PCT   = 10.0
OPEN_AT     = "u_nand/A"
PORT        = "opened"
LOAD        = "u_load"
TOP_SUFFIX  = "_opened"
EDGES       = ("rise", "fall")
SOURCES     = ("spef", "sdf")
CALCULATOR  = "dmp_ceff_elmore"

# OpenSTA reports three decimals in ps, as the SDF holds them, so a value
# read back may be off by one step of rounding.
SDF_MATCH   = 0.001e-12
REPORT_STEP = 0.001e-12

SOURCE_TITLES = {"spef": f"Liberty and SPEF ({CALCULATOR})", "sdf": "SDF"}
STA_VARIABLES = ("YOKE_LIBS", "YOKE_VERILOG", "YOKE_TOP", "YOKE_PATHS_SOURCE", "YOKE_PATHS_ANNOTATION",
                 "YOKE_PATHS_PORT", "YOKE_PATHS_LOAD", "YOKE_PATHS_LOAD_PIN", "YOKE_PATHS_SIDES",
                 "YOKE_PATHS_SLEW_RISE", "YOKE_PATHS_SLEW_FALL", "YOKE_PATHS_REPORTS")
STA_PROBLEM   = re.compile(r"\b(Warning|Error|WARNING|ERROR)\b")
UNSAFE_PATH   = re.compile(r"[\s\"';{}\[\]$\\]")
IDENTIFIER    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EDGE_MARKS    = {"^": "rise", "v": "fall"}
OTHER_EDGE    = {"rise": "fall", "fall": "rise"}

# report_checks -format full with the fields slew, cap and input_pins
_NUMBER     = r"-?\d+\.\d+"
_DESCRIBED  = re.compile(r"^([-\d.\s]*\d)\s+(\S.*)$")
_MARKED     = re.compile(r"^([\^v]) (.+)$")
_PIN        = re.compile(r"^(\S+) \(([^()\s]+)\)$")
_STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
_ENDPOINT   = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
_HEADER     = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
_RULE       = re.compile(r"^-+$")
_SETTINGS   = re.compile(r"^Path (Group|Type): (\S+)$")

# SDF entries as yoke sdf writes them, one value in each bracket
_SDF_INSTANCE     = re.compile(r"^\s*\(INSTANCE(?:\s+(\S+))?\)$")
_SDF_IOPATH       = re.compile(rf"^\s*\(IOPATH\s+(\S+)\s+(\S+)\s+\(({_NUMBER})\)\s+\(({_NUMBER})\)\)$")
_SDF_INTERCONNECT = re.compile(rf"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s+\(({_NUMBER})\)\s+\(({_NUMBER})\)\)$")
_SDF_TIMESCALE    = re.compile(r"^\s*\(TIMESCALE\s+(\S+)\)$")


class PathsError(YokeError):
    """Input that the paths check refuses before it times anything."""


class PathsFailure(YokeError):
    """A tool run or report that the paths check cannot use."""


# ---------------------------------------------------------------------------
# Opened ring
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    net: str

    @property
    def pins(self) -> tuple[str, str]:
        return f"{self.instance}/{self.input}", f"{self.instance}/{self.output}"


@dataclass
class Opening:
    """The ring cut at one input pin, whose feeding net keeps its load on a copy of the cell."""

    top: str
    opened_top: str
    instance: str
    pin: str
    feeding: str
    stages: list[Stage]
    port: str = PORT
    load: str = LOAD

    @property
    def start(self) -> str:
        return f"{self.instance}/{self.pin}"

    @property
    def end(self) -> str:
        return self.stages[-1].pins[1]

    @property
    def load_pin(self) -> str:
        return f"{self.load}/{self.pin}"

    def expected_pins(self) -> list[str]:
        pins = [self.port]
        for stage in self.stages:
            pins += stage.pins
        return pins + [self.load_pin]


def open_ring(netlist: sdf.Netlist, at: str = OPEN_AT) -> Opening:
    """The loop through an input pin, followed from that pin's cell until it comes back to the pin."""
    instance_name, _, pin = at.partition("/")
    if instance_name not in netlist.instances:
        raise PathsError(f"--open {at}: {netlist.top} has no instance {instance_name}; give the ring's cut as "
                         "INSTANCE/PIN, such as u_nand/A")
    first = netlist.instances[instance_name]
    if first.directions.get(pin) != "input":
        raise PathsError(f"--open {at}: {instance_name} ({first.cell}) has no input pin {pin}")
    feeding = first.nets.get(pin)
    if feeding is None:
        raise PathsError(f"--open {at}: the pin is not connected, so there is no loop to open")
    for name in (PORT, LOAD):
        if name in netlist.instances or name in netlist.nets or name in netlist.ports:
            raise PathsError(f"{netlist.top} already has an instance, net or port named {name}, which the "
                             "opened ring adds; rename it in the netlist")

    stages: list[Stage] = []
    current, input_pin = first, pin
    for _ in range(len(netlist.instances)):
        outputs = [name for name, direction in current.directions.items()
                   if direction == "output" and current.nets.get(name) is not None]
        if len(outputs) != 1:
            raise PathsError(f"{current.name} ({current.cell}) on the loop through {at} drives {len(outputs)} "
                             "nets; the paths check follows a ring of cells with one output each")
        net = current.nets[outputs[0]]
        stages.append(Stage(current.name, current.cell, input_pin, outputs[0], net))
        if net == feeding:
            break
        sinks = [(instance, name) for instance, name, role in netlist.nets[net] if role == "input"]
        if len(sinks) != 1 or sinks[0][0] is None:
            shown = ", ".join(name if instance is None else f"{instance}/{name}" for instance, name in sinks)
            raise PathsError(f"net {net} on the loop through {at} reaches {shown or 'no input'}; the paths "
                             "check follows a ring whose nets each reach one cell input")
        following, input_pin = sinks[0]
        if any(stage.instance == following for stage in stages):
            raise PathsError(f"the loop from {at} comes back to {following} without reaching {at}")
        current = netlist.instances[following]
    else:
        raise PathsError(f"the path from {at} does not come back to it through the {len(netlist.instances)} "
                         f"instances of {netlist.top}, so {at} lies on no loop")
    return Opening(netlist.top, netlist.top + TOP_SUFFIX, instance_name, pin, feeding, stages)


def _verilog_name(name: str) -> str:
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def opened_verilog(netlist: sdf.Netlist, opening: Opening, source: str) -> str:
    """The netlist with the cut pin on a new input port and the feeding net on a copy of the cut cell."""
    ports = list(netlist.ports) + [opening.port]
    directions = dict(netlist.ports, **{opening.port: "input"})
    wires = [net for net in sorted(netlist.nets, key=sdf.natural) if net not in directions]
    lines = [f"// Generated by yoke.checks.paths from {source}, opened at {opening.start}. Do not edit this file.",
             "",
             f"module {_verilog_name(opening.opened_top)} ({', '.join(_verilog_name(port) for port in ports)});"]
    lines += [f"  {directions[port]} {_verilog_name(port)};" for port in ports]
    if wires:
        lines += ["", f"  wire {', '.join(_verilog_name(net) for net in wires)};"]
    lines.append("")

    # Open pins are left out of the port list, because Yosys reads .B() as a pin of no bits
    def instance_line(cell: str, name: str, nets: dict[str, str | None]) -> str:
        pins = ", ".join(f".{pin}({_verilog_name(net)})" for pin, net in nets.items() if net is not None)
        return f"  {cell} {_verilog_name(name)} ({pins});"

    for name in sorted(netlist.instances, key=sdf.natural):
        instance = netlist.instances[name]
        nets = dict(instance.nets)
        if name == opening.instance:
            nets[opening.pin] = opening.port
        lines.append(instance_line(instance.cell, name, nets))

    # The feeding net keeps its load on a copy of the cut cell, with only the cut pin connected
    first = netlist.instances[opening.instance]
    lines.append(instance_line(first.cell, opening.load, {opening.pin: opening.feeding}))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _spef_names(text: str) -> tuple[dict[str, str], str]:
    """Name map and pin delimiter of a SPEF file."""
    delimiter = re.search(r"^\*DELIMITER\s+(\S)", text, re.MULTILINE)
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*(?!\d))", text, re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            parts = line.split()
            if len(parts) == 2 and re.fullmatch(r"\*\d+", parts[0]):
                names[parts[1]] = parts[0]
    return names, delimiter.group(1) if delimiter else ":"


def opened_spef(text: str, opening: Opening, where: Path) -> str:
    """The SPEF with the cut pin's node renamed to the load copy's pin and the design renamed."""
    names, delimiter = _spef_names(text)
    tokens = {f"{opening.instance}{delimiter}{opening.pin}"}
    if opening.instance in names:
        tokens.add(f"{names[opening.instance]}{delimiter}{opening.pin}")
    pattern = re.compile(r"(?<!\S)(" + "|".join(re.escape(token) for token in tokens) + r")(?!\S)")
    opened, count = pattern.subn(f"{opening.load}{delimiter}{opening.pin}", text)
    if count == 0:
        raise PathsError(f"SPEF {where} has no node for {opening.start}; extract it again from the ring's netlist")
    opened, designs = re.subn(r'^\*DESIGN\s+"[^"]*"', f'*DESIGN "{opening.opened_top}"', opened, count=1,
                              flags=re.MULTILINE)
    if designs != 1:
        raise PathsError(f"SPEF {where} has no *DESIGN line")
    return opened


def opened_sdf(text: str, opening: Opening, where: Path) -> str:
    """The SDF with the feeding net's INTERCONNECT ending at the load copy and the design renamed."""
    sink = sdf._path(opening.instance, opening.pin)
    load = sdf._path(opening.load, opening.pin)
    pattern = re.compile(rf"^(\s*\(INTERCONNECT\s+\S+\s+){re.escape(sink)}(\s)", re.MULTILINE)
    opened, count = pattern.subn(lambda match: match.group(1) + load + match.group(2), text)
    if count != 1:
        raise PathsError(f"SDF {where} has {count} INTERCONNECT entries to {opening.start}, where the net "
                         f"{opening.feeding} needs exactly one; write it again with yoke sdf")
    top = re.escape(opening.top)
    opened = re.sub(rf'^(\s*\((?:DESIGN|CELLTYPE)\s+)"{top}"', rf'\1"{opening.opened_top}"', opened,
                    flags=re.MULTILINE)
    return opened


# ---------------------------------------------------------------------------
# SDF entries
# ---------------------------------------------------------------------------


@dataclass
class SdfValues:
    """IOPATH by (instance, input, output) and INTERCONNECT by (driver, sink), rise and fall in s."""

    iopaths: dict[tuple[str, str, str], dict[str, float]]
    wires: dict[tuple[str, str], dict[str, float]]


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read_sdf_values(text: str, where: Path) -> SdfValues:
    """Entries of an SDF in the forms that yoke sdf writes, anything else in an entry refused."""
    iopaths, wires = {}, {}
    instance = None
    scale = None
    for number, line in enumerate(text.splitlines(), 1):
        timescale = _SDF_TIMESCALE.match(line)
        if timescale:
            if timescale.group(1) != "1ps":
                raise PathsFailure(f"{where} line {number}: TIMESCALE {timescale.group(1)}, where yoke sdf writes "
                                   "1ps; write the SDF again with yoke sdf")
            scale = 1e-12
            continue
        found = _SDF_INSTANCE.match(line)
        if found:
            instance = _unescape(found.group(1)) if found.group(1) else None
            continue
        for kind, pattern in (("IOPATH", _SDF_IOPATH), ("INTERCONNECT", _SDF_INTERCONNECT)):
            if f"({kind}" not in line:
                continue
            entry = pattern.match(line)
            if entry is None:
                raise PathsFailure(f"{where} line {number}: {kind} entry not understood: {line.strip()}")
            if scale is None:
                raise PathsFailure(f"{where} line {number}: {kind} before the TIMESCALE line")
            values = {"rise": float(entry.group(3)) * scale, "fall": float(entry.group(4)) * scale}
            first, second = _unescape(entry.group(1)), _unescape(entry.group(2))
            if kind == "IOPATH":
                if instance is None:
                    raise PathsFailure(f"{where} line {number}: IOPATH outside an instance's CELL")
                iopaths[(instance, first, second)] = values
            else:
                wires[(first, second)] = values
    return SdfValues(iopaths, wires)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    delay: float
    time: float
    slew: float | None


@dataclass
class Report:
    start: str
    end: str
    points: list[Point]
    arrival: float

    def point(self, pin: str) -> Point:
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise PathsFailure(f"report names pin {pin} {len(found)} times, where the path passes it once")
        return found[0]


def _columns(line: str, columns: dict[int, str], where: str) -> dict[str, float]:
    """Numbers of a report line by the header column that each ends under, in s."""
    values = {}
    for found in re.finditer(r"\S+", line):
        name = columns.get(found.end())
        if name is None or not re.fullmatch(_NUMBER, found.group()) or name in values:
            raise PathsFailure(f"{where} not understood: '{found.group()}' stands under no column of the header "
                               f"in: {line.strip()}")
        values[name] = float(found.group()) * 1e-12
    return values


def parse_report(text: str, where: str = "report") -> Report:
    """One path of report_checks -format full in ps, each line understood or refused."""
    start = end = None
    arrival = None
    points: list[Point] = []
    external = False
    columns: dict[int, str] | None = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        place = f"{where} line {number}"
        if not line.strip() or _RULE.match(line.strip()) or _SETTINGS.match(line) \
                or line == "(Path is unconstrained)":
            continue
        if _HEADER.match(line):
            columns = {found.end(): found.group() for found in re.finditer(r"Cap|Slew|Delay|Time", line)}
            continue
        found = _STARTPOINT.match(line)
        if found:
            if start is not None:
                raise PathsFailure(f"{place}: a second Startpoint, where one path was asked for")
            start = found.group(1)
            continue
        found = _ENDPOINT.match(line)
        if found:
            end = found.group(1)
            continue
        found = _DESCRIBED.match(line)
        if found is None:
            raise PathsFailure(f"{place} not understood: {line.strip()}")
        if columns is None:
            raise PathsFailure(f"{place}: a value before the column header")
        values = _columns(found.group(1), columns, place)
        description = found.group(2)
        if description == "data arrival time":
            if arrival is not None or set(values) != {"Time"}:
                raise PathsFailure(f"{place}: a data arrival time line not understood: {line.strip()}")
            arrival = values["Time"]
            continue
        mark = _MARKED.match(description)
        if mark is None or not {"Delay", "Time"} <= set(values):
            raise PathsFailure(f"{place} not understood: {line.strip()}")
        if mark.group(2) == "input external delay":
            external = True
            continue
        pin = _PIN.match(mark.group(2))
        if pin is None:
            raise PathsFailure(f"{place} not understood: {line.strip()}")
        points.append(Point(pin.group(1), pin.group(2), EDGE_MARKS[mark.group(1)], values["Delay"], values["Time"],
                            values.get("Slew")))

    if start is None or end is None:
        raise PathsFailure(f"{where} names no {'Startpoint' if start is None else 'Endpoint'}, so it holds no path")
    if not external:
        raise PathsFailure(f"{where} has no input external delay line")
    if not points or arrival is None:
        raise PathsFailure(f"{where} holds {'no data arrival time' if points else 'no path points'}")
    if points[0].pin != start or points[-1].pin != end:
        raise PathsFailure(f"{where} runs from {points[0].pin} to {points[-1].pin}, not from its Startpoint "
                           f"{start} to its Endpoint {end}")
    if abs(points[-1].time - arrival) > 0.5e-15:
        raise PathsFailure(f"{where} gives a data arrival time of {arrival * 1e12:.3f} ps, not the "
                           f"{points[-1].time * 1e12:.3f} ps at its Endpoint")
    return Report(start, end, points, arrival)


def parse_parasitics(text: str, where: str = "report_parasitic_annotation") -> list[str]:
    """Drivers that report_parasitic_annotation -report_unannotated lists, partly annotated ones included."""
    section = None
    counted: dict[str, int] = {}
    named: dict[str, list[str]] = {"unannotated": [], "partially unannotated": []}
    for number, line in enumerate(text.splitlines(), 1):
        found = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", line)
        if found:
            section = found.group(2)
            counted[section] = int(found.group(1))
        elif section is not None and re.match(r"^ (\S+)$", line):
            named[section].append(line.strip())
        elif section == "partially unannotated" and re.match(r"^  (\S+)$", line):
            named[section].append(f"{named[section][-1] if named[section] else '?'} leaves {line.strip()}")
        elif line.strip():
            raise PathsFailure(f"{where} line {number} not understood: {line.strip()}")
    for kind in named:
        if kind not in counted:
            raise PathsFailure(f"{where} gives no count of {kind} drivers")
        drivers = [name for name in named[kind] if " leaves " not in name]
        if counted[kind] != len(drivers):
            raise PathsFailure(f"{where} counts {counted[kind]} {kind} drivers but names {len(drivers)}")
    return named["unannotated"] + named["partially unannotated"]


# ---------------------------------------------------------------------------
# OpenSTA sessions
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class StageTiming:
    instance: str
    edge: str
    cell: float
    wire: float


@dataclass
class PathTiming:
    """One timed edge of the opened pin: the arrival at the ring's last output and each stage on the way."""

    source: str
    edge: str
    delay: float
    stages: list[StageTiming]
    report: Report


def _tool_path(path: Path, what: str) -> Path:
    # OpenSTA splits the library list on whitespace and reads paths in Tcl
    text = os.fspath(path)
    if UNSAFE_PATH.search(text):
        raise PathsError(f"{what} path '{text}' holds whitespace, quotes or Tcl characters; give a plain path")
    return Path(text).resolve()


def path_timing(report: Report, opening: Opening, source: str, edge: str, slew: float) -> PathTiming:
    """Stage delays of a report, held to the opened ring's pins and the edges of its cells' senses."""
    pins = [point.pin for point in report.points]
    expected = opening.expected_pins()
    if pins != expected:
        raise PathsFailure(f"{source} {edge} path runs through {' '.join(pins)}, not through the "
                           f"{len(opening.stages)} stages {' '.join(expected)}")
    first = report.points[0]
    if first.edge != edge:
        raise PathsFailure(f"{source} {edge} path starts with a {first.edge} at {first.pin}")
    if first.slew is None or abs(first.slew - slew) > REPORT_STEP:
        shown = "none" if first.slew is None else f"{first.slew * 1e12:.3f}"
        raise PathsFailure(f"{source} {edge} path starts at a slew of {shown} ps, not the {slew * 1e12:.3f} ps "
                           "given, so the report is not in ps or the transition was not set")
    stages = []
    for stage in opening.stages:
        input_pin, output_pin = stage.pins
        arriving, leaving = report.point(input_pin), report.point(output_pin)
        following = report.points[report.points.index(leaving) + 1]
        if leaving.edge == arriving.edge:
            raise PathsFailure(f"{source} {edge} path keeps the {arriving.edge} from {input_pin} to {output_pin}, "
                               "where the ring's cells invert")
        stages.append(StageTiming(stage.instance, leaving.edge, leaving.delay, following.delay))
    return PathTiming(source, edge, report.point(opening.end).time, stages, report)


def check_sdf_stages(timing: PathTiming, opening: Opening, values: SdfValues) -> list[str]:
    """Every stage of the SDF session against its SDF entries, which an unannotated arc would miss."""
    problems = []
    sinks = [stage.pins[0] for stage in opening.stages[1:]] + [opening.load_pin]
    for stage, sink, result in zip(opening.stages, sinks, timing.stages):
        cell = ("IOPATH", stage.instance, stage.input, stage.output)
        wire = ("INTERCONNECT", stage.pins[1], sink)
        for key, entry, reported in ((cell, values.iopaths.get(cell[1:]), result.cell),
                                     (wire, values.wires.get(wire[1:]), result.wire)):
            label = " ".join(key)
            if entry is None:
                problems.append(f"the SDF has no {label}")
            elif abs(entry[result.edge] - reported) > SDF_MATCH:
                problems.append(f"OpenSTA timed {label} {result.edge} at {reported * 1e12:.3f} ps, not at the "
                                f"SDF's {entry[result.edge] * 1e12:.3f} ps")
    return problems


def run_session(source: str, libraries: list[Path], netlist: Path, annotation: Path, opening: Opening,
                sides: dict[str, int], slews: dict[str, float], folder: Path) -> dict[str, PathTiming]:
    """One sta process that reads one source and reports both edges of the opened pin."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathsFailure("OpenSTA (sta) is not on PATH; install it to time the paths")
    if not STA_SCRIPT.is_file():
        raise PathsFailure(f"OpenSTA script {STA_SCRIPT} is missing")
    files = [_tool_path(path, what) for path, what in
             [*((library, "Liberty") for library in libraries), (netlist, "netlist"), (annotation, source.upper())]]
    for path in files:
        if not path.is_file():
            raise PathsFailure(f"{path} does not exist")
    folder = _tool_path(folder, "work folder")
    folder.mkdir(parents=True, exist_ok=True)
    reports = {edge: folder / f"{edge}.rpt" for edge in EDGES}
    parasitics = folder / "parasitics.rpt"
    for path in (*reports.values(), parasitics):
        path.unlink(missing_ok=True)

    environment = {name: value for name, value in os.environ.items() if name not in STA_VARIABLES}
    environment.update({
        "YOKE_PATHS_SOURCE":     source,
        "YOKE_LIBS":             " ".join(str(path) for path in files[:-2]),
        "YOKE_VERILOG":          str(files[-2]),
        "YOKE_TOP":              opening.opened_top,
        "YOKE_PATHS_ANNOTATION": str(files[-1]),
        "YOKE_PATHS_PORT":       opening.port,
        "YOKE_PATHS_LOAD":       opening.load,
        "YOKE_PATHS_LOAD_PIN":   opening.load_pin,
        "YOKE_PATHS_SIDES":      " ".join(f"{pin}={value}" for pin, value in sides.items()),
        "YOKE_PATHS_SLEW_RISE":  f"{slews['rise'] * 1e12:.6f}",
        "YOKE_PATHS_SLEW_FALL":  f"{slews['fall'] * 1e12:.6f}",
        "YOKE_PATHS_REPORTS":    str(folder),
    })
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "opensta.log").write_text(result.stdout)

    # Log, exit status and confirmations
    lines = [line.strip() for line in result.stdout.splitlines()]
    problems = [line for line in lines if STA_PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"OpenSTA exited with status {result.returncode}")
    confirmations = [f"linked {opening.opened_top}", f"read {source} {files[-1]}",
                     *(f"timed {edge} {reports[edge]}" for edge in EDGES)]
    problems += [f"OpenSTA did not confirm '{line}'" for line in confirmations if line not in lines]
    if problems:
        raise PathsFailure(f"OpenSTA's {source} session failed ({folder / 'opensta.log'}): " + "; ".join(problems))

    # Parasitics of every net but the new port's and the load copy's open output
    if source == "spef":
        missing = [driver for driver in parse_parasitics(parasitics.read_text(), str(parasitics))
                   if driver != opening.port and not driver.startswith(f"{opening.load}/")]
        if missing:
            raise PathsFailure(f"SPEF {files[-1]} leaves nets of the opened ring without parasitics: "
                               f"{', '.join(missing)}")

    timings = {}
    for edge in EDGES:
        report = parse_report(reports[edge].read_text(), str(reports[edge]))
        timings[edge] = path_timing(report, opening, source, edge, slews[edge])
    return timings


def time_opened(netlist: sdf.Netlist, netlist_path: Path, spef_path: Path, sdf_path: Path, libraries: list[Path],
                opening: Opening, sides: dict[str, int], slews: dict[str, float],
                work: Path) -> dict[str, dict[str, PathTiming]]:
    """The opened ring timed from Liberty and SPEF and from the SDF, each in a session of its own."""
    work.mkdir(parents=True, exist_ok=True)
    opened_netlist = work / "opened.v"
    opened_netlist.write_text(opened_verilog(netlist, opening, str(netlist_path)))
    opened_parasitics = work / "opened.spef"
    opened_parasitics.write_text(opened_spef(spef_path.read_text(), opening, spef_path))
    opened_delays = work / "opened.sdf"
    opened_delays.write_text(opened_sdf(sdf_path.read_text(), opening, sdf_path))

    timings = {
        "spef": run_session("spef", libraries, opened_netlist, opened_parasitics, opening, sides, slews,
                            work / "spef"),
        "sdf":  run_session("sdf", libraries, opened_netlist, opened_delays, opening, sides, slews, work / "sdf"),
    }
    values = read_sdf_values(opened_delays.read_text(), opened_delays)
    problems = [problem for edge in EDGES for problem in check_sdf_stages(timings["sdf"][edge], opening, values)]
    if problems:
        raise PathsFailure("OpenSTA's SDF session did not take every stage from the SDF: " + "; ".join(problems))
    return timings


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def difference(opensta: float, ngspice: float) -> float:
    """OpenSTA's delay against ngspice's, in % of ngspice's."""
    return (opensta - ngspice) / ngspice * 100.0


def within(opensta: float, ngspice: float, bound: float = BOUND_PCT) -> bool:
    return abs(difference(opensta, ngspice)) <= bound


def verdict(ngspice: dict[str, float], timings: dict[str, dict[str, PathTiming]],
            start: str) -> tuple[list[str], int]:
    """One line per edge of the opened pin, and status 1 when either source is off by more than the bound."""
    lines = [f"SPEF: OpenSTA from {SOURCE_TITLES['spef']}, SDF: OpenSTA from the SDF, diff: against ngspice",
             f"{'edge at ' + start:18s} {'ngspice':>9s} {'SPEF':>9s} {'diff %':>7s} {'SDF':>9s} {'diff %':>7s}"
             "   (ps)"]
    status = 0
    for edge in EDGES:
        reference = ngspice[edge]
        if not reference > 0.0:
            raise PathsFailure(f"ngspice gave a delay of {reference * 1e12:.3f} ps for the {edge} at {start}, "
                               "which is no path delay")
        cells = []
        for source in SOURCES:
            delay = timings[source][edge].delay
            cells.append(f"{delay * 1e12:9.3f} {difference(delay, reference):+7.2f}")
        missed = [SOURCE_TITLES[source] for source in SOURCES if not within(timings[source][edge].delay, reference)]
        status = 1 if missed else status
        result = f"misses the {BOUND_PCT:g}% bound ({', '.join(missed)})" if missed else "pass"
        lines.append(f"{edge:18s} {reference * 1e12:9.3f} " + " ".join(cells) + f"   {result}")
    return lines, status


def stage_lines(runs: dict[str, ring.PathRun], timings: dict[str, dict[str, PathTiming]],
                opening: Opening) -> list[str]:
    """Cell delays of every stage side by side, each with its wire to the next pin."""
    lines = []
    for edge in EDGES:
        run = runs[edge]
        lines += ["", f"stages for the {edge} at {opening.start} (ps, cell from input pin to output pin, "
                  "wire to the next stage's pin)",
                  f"{'instance':10s} {'output':6s} {'ngspice':>9s} {'wire':>7s} {'SPEF':>9s} {'wire':>7s} "
                  f"{'SDF':>9s} {'wire':>7s}"]
        for index, stage in enumerate(opening.stages):
            spef_stage = timings["spef"][edge].stages[index]
            sdf_stage = timings["sdf"][edge].stages[index]
            column = EDGES.index(spef_stage.edge)
            if stage.instance not in run.stages:
                raise PathsFailure(f"the opened ngspice ring gave no delay for stage {stage.instance}")
            sink = opening.stages[index + 1].pins[0] if index + 1 < len(opening.stages) else opening.start
            wire = run.wires.get((stage.pins[1], sink))
            shown = "-" if wire is None else f"{wire[column] * 1e12:7.3f}"
            reference = run.stages[stage.instance][column]
            lines.append(f"{stage.instance:10s} {spef_stage.edge:6s} {reference * 1e12:9.3f} "
                         f"{shown:>7s} {spef_stage.cell * 1e12:9.3f} {spef_stage.wire * 1e12:7.3f} "
                         f"{sdf_stage.cell * 1e12:9.3f} {sdf_stage.wire * 1e12:7.3f}")
    return lines


# ---------------------------------------------------------------------------
# Settled slews
# ---------------------------------------------------------------------------


def settled(annotation: sdf.Annotation, opening: Opening) -> dict[str, float]:
    """The far-end slews at the cut pin on each edge of its net, where yoke sdf settled."""
    for timing in annotation.nets:
        if timing.stage.net == opening.feeding:
            return dict(timing.slews[opening.start])
    raise PathsFailure(f"yoke sdf's rounds hold no net {opening.feeding}")


def held_sides(annotation: sdf.Annotation, opening: Opening) -> dict[str, int]:
    """Side pins of every stage at the side state that the SDF's arc was computed in."""
    sides = {}
    for stage in opening.stages:
        timing = next(timing for timing in annotation.nets if timing.stage.net == stage.net)
        arcs = [arc for arc in timing.arcs if arc.related_pin == stage.input and arc.state is not None]
        if len(arcs) != 1:
            raise PathsFailure(f"yoke sdf computed {len(arcs)} arcs from {stage.pins[0]} to {stage.pins[1]}")
        for pin, value in arcs[0].state.side:
            sides[f"{stage.instance}/{pin}"] = value
    return sides


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------


@dataclass
class CornerPaths:
    """One corner folder, from its inputs to its verdict."""
    folder: Path
    library: Path | None = None
    sdf: Path | None = None
    reasons: list[str] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    failure: str | None = None
    status: int = 0
    lines: list[str] = field(default_factory=list)
    delays: dict[str, tuple[float, float, float]] = field(default_factory=dict)
    seconds: float = 0.0
    cpu: float = 0.0

    @property
    def name(self) -> str:
        return self.folder.name

    @property
    def verdict(self) -> str:
        if self.reasons:
            return "fail" if self.misses else "left out"
        return "fail" if self.status else "pass"


@dataclass
class Timed:
    """What a corner's first job hands on: the opened ring, its settled slews and both OpenSTA sessions."""
    corner: object
    opening: Opening
    cell: str
    slews: dict[str, float]
    sides: dict[str, int]
    timings: dict[str, dict[str, PathTiming]]


def _inputs(arguments) -> list[CornerPaths]:
    """Every corner folder and library, each input checked before anything runs."""
    if arguments.sdf is not None and len(arguments.builds) != 1:
        raise PathsError(f"--sdf names the SDF of one corner, but {len(arguments.builds)} corner folders were "
                         "given; give --sdf-dir, under which each corner's SDF is CORNER/NAME.sdf")
    if arguments.jobs is not None and arguments.jobs < 1:
        raise PathsError(f"-j {arguments.jobs} is not a count of workers; give 1 or more")
    for path, what in ((arguments.netlist, "netlist"), (arguments.spef, "SPEF")):
        _tool_path(path, what)
        if not path.is_file():
            raise PathsError(f"{what} {path} not found; give the ring's {what}")
    _tool_path(arguments.work, "work folder")

    corners = []
    for folder in arguments.builds:
        if not folder.is_dir():
            raise PathsError(f"corner folder {folder} not found; run yoke char for the corner first")
        if any(other.name == folder.name for other in corners):
            raise PathsError(f"corner {folder.name} is given twice")
        library = folder / f"{sdf.library_name_of(folder.name)}.lib"
        if not library.is_file():
            raise PathsError(f"corner library {library} not found; run yoke char for corner {folder.name} first")
        _tool_path(library, "Liberty")
        corners.append(CornerPaths(folder, library))
    return corners


def _corner_sdf(arguments, corner: CornerPaths) -> Path:
    found = arguments.sdf or (arguments.sdf_dir or corner.folder.parent) / corner.name / f"{arguments.netlist.stem}.sdf"
    _tool_path(found, "SDF")
    if not found.is_file():
        raise PathsError(f"SDF {found} not found; give the ring's SDF, as yoke sdf writes it "
                         f"(yoke sdf {arguments.netlist} --spef {arguments.spef} --corner {corner.name} -o {found})")
    return found


def time_corner(netlist_path: Path, spef_path: Path, sdf_path: Path, folder: Path, library: Path, cells: Path,
                listed: Path, required: bool, slew: float, slew_text: str, cut: str, work: Path) -> Timed:
    """yoke sdf's rounds again, the SDF held to them, and the opened ring timed by OpenSTA from both sources.

    Refused inputs raise PathsError and failed runs PathsFailure.
    """
    corner = folder.name
    try:
        entries = leftout.read(listed, required=required)
        parasitics = read_spef(spef_path)
        design = sdf.prepare(netlist_path, parasitics, corner, folder.parent, cells, ((entries, str(listed)),),
                             slew, spef_path)
        with tempfile.TemporaryDirectory(prefix="yoke-paths-") as scratch:
            data = sdf.yosys_json(netlist_path.resolve(), library.resolve(), parasitics.design or None,
                                  Path(scratch))
        netlist = sdf.read_netlist(data, parasitics.design or None, netlist_path, set(parasitics.nets))
        opening = open_ring(netlist, cut)
    except (PathsError, sdf.SdfError, SpefError, CellError, ModelError, leftout.LeftOutError, ValueError) as error:
        raise PathsError(str(error)) from None

    try:
        annotation = sdf.annotate(design, slew)
    except (sdf.SdfError, sdf.SdfFailure) as error:
        raise PathsFailure(f"yoke sdf's rounds failed: {error}") from None
    if sdf.sdf_text(design, annotation) != sdf_path.read_text(encoding="utf-8", errors="replace"):
        raise PathsError(f"SDF {sdf_path} is not what yoke sdf writes from {folder} with --input-slew {slew_text}, "
                         f"so its settled slews are not known; write it again with yoke sdf {netlist_path} --spef "
                         f"{spef_path} -o {sdf_path} --corner {corner} --build {folder.parent}")

    slews = settled(annotation, opening)
    sides = held_sides(annotation, opening)
    timings = time_opened(netlist, netlist_path, spef_path, sdf_path, [library], opening, sides, slews, work)
    return Timed(design.corner, opening, netlist.instances[opening.instance].cell, slews, sides, timings)


def opened_run(netlist: Path, spef: Path, cells: Path, corner, work: Path, slew: float) -> ring.PathRun:
    return ring.run_opened(netlist, spef, cells, corner, work, slew)


def opened_jobs(corner: CornerPaths, arguments) -> Job:
    """The corner's OpenSTA job, followed by one ngspice run for each settled slew."""
    work = arguments.work / corner.name
    listed = arguments.left_out or arguments.cells.parent / "signoff" / "left_out"

    def runs(timed: Timed) -> list[Job]:
        jobs = []
        for edge in EDGES:
            if any(timed.slews[other] == timed.slews[edge] for other in EDGES[:EDGES.index(edge)]):
                continue
            jobs.append(Job(corner.name, edge, opened_run, (arguments.netlist, arguments.spef, arguments.cells,
                                                            timed.corner, work / f"ngspice_{edge}", timed.slews[edge])))
        return jobs

    arguments_of_job = (arguments.netlist, arguments.spef, corner.sdf, corner.folder, corner.library, arguments.cells,
                        listed, arguments.left_out is not None, arguments.slew, arguments.input_slew, arguments.open,
                        work)
    return Job(corner.name, "opensta", time_corner, arguments_of_job, then=runs)


def corner_verdict(corner: CornerPaths, ledger) -> None:
    """The corner's lines and status from its jobs."""
    timed = ledger.outcomes.get((corner.name, "opensta"))
    if timed is None or timed.error is not None:
        corner.status = 2 if timed is not None and timed.kind == "PathsError" else 1
        corner.failure = "no OpenSTA job ran" if timed is None else timed.error
        return
    timed = timed.result
    errors = ledger.errors(corner.name)
    if errors:
        corner.status, corner.failure = 1, f"the opened ngspice ring failed: {'; '.join(errors)}"
        return
    runs: dict[str, ring.PathRun] = {}
    for edge in EDGES:
        owner = next(other for other in EDGES if timed.slews[other] == timed.slews[edge])
        outcome = ledger.outcomes.get((corner.name, owner))
        if outcome is None:
            corner.status, corner.failure = 1, f"the opened ngspice ring for the {edge} did not run"
            return
        runs[edge] = outcome.result
    corner.cpu = sum({id(run): run.cpu for run in runs.values()}.values())

    opening = timed.opening
    try:
        for edge in EDGES:
            if edge not in runs[edge].delays:
                raise PathsFailure(f"the opened ngspice ring gave no delay for the {edge} at {opening.start}")
        references = {edge: runs[edge].delays[edge] for edge in EDGES}
        lines, status = verdict(references, timed.timings, opening.start)
        lines += stage_lines(runs, timed.timings, opening)
    except PathsFailure as error:
        corner.status, corner.failure = 1, str(error)
        return
    corner.status = status
    corner.delays = {edge: (references[edge], timed.timings["spef"][edge].delay, timed.timings["sdf"][edge].delay)
                     for edge in EDGES}
    corner.lines = [
        f"paths: {opening.top} at {corner.name} opened at {opening.start}: {len(opening.stages)} stages from port "
        f"{opening.port} to {opening.end}, net {opening.feeding} kept on {opening.load_pin} ({timed.cell})",
        f"paths: settled slew at {opening.start} from yoke sdf: rise {timed.slews['rise'] * 1e12:.3f} ps, "
        f"fall {timed.slews['fall'] * 1e12:.3f} ps; held " + ", ".join(f"{pin}={value}"
                                                                       for pin, value in timed.sides.items()),
        f"paths: OpenSTA's delay calculator for Liberty and SPEF is its default, {CALCULATOR}",
        "", *lines, "",
    ]


def summary_lines(corners: list[CornerPaths]) -> list[str]:
    lines = [f"paths: {'corner':<14} {'edge':<5} {'ngspice':>9} {'SPEF':>9} {'diff %':>7} {'SDF':>9} {'diff %':>7}"
             f"  {'verdict':<9} {'time s':>7} {'ngspice CPU s':>14}   (ps)"]
    for corner in corners:
        tail = f"  {corner.verdict:<9} {corner.seconds:7.1f} {corner.cpu:14.1f}"
        if not corner.delays:
            lines.append(f"paths: {corner.name:<14} {'-':<5} {'-':>9} {'-':>9} {'-':>7} {'-':>9} {'-':>7}{tail}")
            continue
        for edge in EDGES:
            reference, spef_delay, sdf_delay = corner.delays[edge]
            lines.append(f"paths: {corner.name:<14} {edge:<5} {reference * 1e12:9.3f} {spef_delay * 1e12:9.3f} "
                         f"{difference(spef_delay, reference):+7.2f} {sdf_delay * 1e12:9.3f} "
                         f"{difference(sdf_delay, reference):+7.2f}{tail}")
            tail = ""
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.paths",
                                     description="OpenSTA path delays through the opened ring against ngspice")
    parser.add_argument("builds", type=Path, nargs="+", metavar="build",
                        help="corner folders, such as build/tt_025C_1v80 build/ss_025C_1v60")
    parser.add_argument("--netlist", type=Path, required=True, help="ring netlist, such as ring/ro11.v")
    parser.add_argument("--spef", type=Path, required=True, help="SPEF of the ring")
    parser.add_argument("--sdf-dir", type=Path, default=None,
                        help="folder with each corner's SDF as CORNER/NAME.sdf (default: the corner folder's parent)")
    parser.add_argument("--sdf", type=Path, default=None, help="SDF of the one corner given, in place of --sdf-dir")
    parser.add_argument("--cells", type=Path, required=True, help="folder with cells.toml and netlists")
    parser.add_argument("--open", default=OPEN_AT, help=f"input pin at which the ring is cut (default {OPEN_AT})")
    parser.add_argument("--left-out", type=Path, default=None, help="committed list of left-out arcs")
    parser.add_argument("--pending", type=Path, default=None,
                        help="pending list (default: signoff/pending beside the cells folder)")
    parser.add_argument("--input-slew", default="20p", help="the --input-slew that the SDFs were written with")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: every core)")
    parser.add_argument("--work", type=Path, default=Path("build/paths"), help="folder for each corner's runs")
    arguments = parser.parse_args(argv)
    began = time.perf_counter()

    def fail(text: str, status: int) -> int:
        print(f"paths: {text}", file=sys.stderr)
        return status

    # Inputs of every corner, and the corners that cannot hold the ring
    try:
        corners = _inputs(arguments)
        arguments.slew = sdf.parse_slew(arguments.input_slew)
        entries, listed, pending, pending_path = read_lists(arguments.cells, arguments.left_out, arguments.pending)
        with tempfile.TemporaryDirectory(prefix="yoke-paths-") as scratch:
            arcs = ring_arcs(arguments.netlist, arguments.spef, arguments.cells, Path(scratch))
        for corner in corners:
            corner.reasons = left_out_reasons(corner.folder, arcs, entries, listed)
            corner.misses = pending_misses(corner.name, corner.reasons, pending, pending_path)
            if corner.misses and not corner.reasons:
                raise PathsError(corner.misses[0])
            if not corner.reasons:
                corner.sdf = _corner_sdf(arguments, corner)
    except (YokeError, ValueError) as error:
        return fail(str(error), 2)

    # Left-out corners
    for corner in corners:
        if corner.reasons:
            print(f"paths: {corner.name} is left out of the paths check, because")
            for reason in corner.reasons:
                print(f"paths:   {reason}")
            if not corner.misses:
                print(f"paths: {corner.name} stands on {pending_path} as {pending_key(corner.name)}")

    # OpenSTA and ngspice, every corner's runs in one pool
    running = [corner for corner in corners if not corner.reasons]
    ledger = run_jobs([opened_jobs(corner, arguments) for corner in running],
                      workers(arguments.jobs, 2 * len(running)))
    for corner in running:
        corner.seconds = ledger.seconds(corner.name)
        corner_verdict(corner, ledger)
        if corner.lines:
            print("\n".join(corner.lines))
        outcome = (f"pass, both OpenSTA delays within {BOUND_PCT:g}% of ngspice on both edges" if corner.status == 0
                   else f"fail, an OpenSTA delay more than {BOUND_PCT:g}% from ngspice on an edge" if corner.lines
                   else f"fail, {corner.failure}")
        print(f"paths: {outcome} at {corner.name}; ngspice CPU {corner.cpu:.2f} s, jobs {corner.seconds:.2f} s",
              file=sys.stdout if corner.status == 0 else sys.stderr)
        print("")

    # Every corner's verdict
    for corner in corners:
        if corner.reasons and corner.misses:
            print(f"paths: fail at {corner.name}, {corner.misses[0]}", file=sys.stderr)
    print("\n".join(summary_lines(corners)))
    failed = [corner.name for corner in corners if corner.verdict == "fail"]
    left = [corner.name for corner in corners if corner.verdict == "left out"]
    checked = sum(not corner.reasons for corner in corners)
    print(f"paths: {'fail at ' + ', '.join(failed) if failed else 'pass'}; {checked} of {len(corners)} corners checked"
          + (f", {', '.join(left)} left out" if left else "") + f", {time.perf_counter() - began:.1f} s in all")
    statuses = [corner.status for corner in corners] + [1 for corner in corners if corner.reasons and corner.misses]
    return max(statuses, default=0)


if __name__ == "__main__":
    sys.exit(main())
