# ---------------------------------------------------------------------------
# spef.py
# Reader of IEEE 1481 SPEF wire parasitics
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import YokeError
from .rc import Network

# Units of IEEE 1481, in s, F, ohm and H
TIME_UNITS        = {"NS": 1e-9, "PS": 1e-12}
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS  = {"OHM": 1.0, "KOHM": 1e3}
INDUCTANCE_UNITS  = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

UNIT_KEYWORDS = {
    "*T_UNIT": ("time",        TIME_UNITS),
    "*C_UNIT": ("capacitance", CAPACITANCE_UNITS),
    "*R_UNIT": ("resistance",  RESISTANCE_UNITS),
    "*L_UNIT": ("inductance",  INDUCTANCE_UNITS),
}
REQUIRED_HEADER   = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER",
                     "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
HEADER_KEYWORDS   = REQUIRED_HEADER + ("*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
HIERARCHY_CHARS   = "./:|"
BUS_CHARS         = {"[": "]", "{": "}", "(": ")", "<": ">", ":": "", ".": ""}
DIRECTIONS        = ("I", "O", "B")
SECTIONS          = ("*CONN", "*CAP", "*RES")
BLOCK_KEYWORDS    = ("*D_NET", "*R_NET", "*D_PNET", "*R_PNET", "*NAME_MAP", "*PORTS", "*PHYSICAL_PORTS",
                     "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS")

_NUMBER    = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?", re.ASCII)
_INDEX     = re.compile(r"\d+", re.ASCII)
_REFERENCE = re.compile(r"\*(\d+)(.*)", re.ASCII | re.DOTALL)
_TOKEN     = re.compile(r'"(?:[^"\\]|\\.)*"|(?:\\.|[^\s"\\])+')
_SPACE     = re.compile(r"\s+")
_KEYWORD   = re.compile(r"\*[A-Z][A-Z_]*")


class SpefError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Pin:
    """A connection of a net: an instance pin, or a port of the design when instance is None."""

    instance: str | None
    pin: str
    direction: str

    def name(self, delimiter: str = ":") -> str:
        return self.pin if self.instance is None else f"{self.instance}{delimiter}{self.pin}"


@dataclass(frozen=True)
class Connection:
    """The optional attributes of a *CONN line (coordinates as written, load in F, slews in s)."""

    coordinates: tuple[float, float] | None = None
    load: float | None = None
    slews: tuple[float, float] | None = None
    cell: str | None = None


@dataclass(frozen=True)
class Units:
    """One unit of each kind in s, F, ohm and H, multiplier included."""

    time: float
    capacitance: float
    resistance: float
    inductance: float


@dataclass
class SpefNet:
    """One *D_NET with its wire as an RC network, node 0 at the driver.

    capacitors keeps each *CAP entry as written, as its own node, the
    other net's node for a coupling capacitor (None when grounded) and F.
    """

    name: str
    total: float
    driver: Pin
    sinks: list[Pin]
    nodes: list[str]
    wire: Network
    node_of: dict[Pin, int]
    connections: dict[Pin, Connection] = field(default_factory=dict)
    source: str = ""
    line: int = 0
    capacitors: list[tuple[str, str | None, float]] = field(default_factory=list)

    def loaded(self, pin_capacitance: dict[Pin, float]) -> Network:
        """The wire with each sink pin's capacitance (F) added at its node.

        Every sink must be given, a pin without capacitance as 0. An entry
        for the driver is taken and left out, because the driver's own
        output capacitance belongs to its cell model.
        """
        where = f"{self.source} line {self.line}: net {self.name}" if self.source else f"net {self.name}"
        strangers = [pin for pin in pin_capacitance if pin not in self.node_of]
        if strangers:
            raise SpefError(f"{where} has no pin {', '.join(_pin_text(pin) for pin in strangers)}; "
                            f"its pins are {', '.join(_pin_text(pin) for pin in self.node_of)}")
        capacitance = list(self.wire.capacitance)
        for pin in self.sinks:
            if pin not in pin_capacitance:
                raise SpefError(f"{where} has no pin capacitance for its sink {_pin_text(pin)}; "
                                "give every sink a value in F, 0 for a pin without one")
            value = pin_capacitance[pin]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value < 0.0:
                raise SpefError(f"{where}: pin capacitance {value!r} F of {_pin_text(pin)} "
                                "must be a finite number of farads, not negative")
            capacitance[self.node_of[pin]] += float(value)
        return Network(tuple(capacitance), self.wire.resistors)


@dataclass
class Spef:
    design: str
    nets: dict[str, SpefNet]
    ports: dict[str, str]
    units: Units | None = None
    header: dict[str, str] = field(default_factory=dict)


def _pin_text(pin: Pin) -> str:
    return f"port {pin.pin}" if pin.instance is None else f"{pin.instance}:{pin.pin}"


def _drives(pin: Pin) -> bool:
    """An instance output or an input port drives its net, and a bidirectional pin never does."""
    return pin.direction == ("O" if pin.instance is not None else "I")


# ---------------------------------------------------------------------------
# Lines and names
# ---------------------------------------------------------------------------


def _strip_comment(text: str) -> tuple[str, bool]:
    """The line before any // outside quotes, and whether a quote is left open."""
    quoted = escaped = False
    for index, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == '"':
            quoted = not quoted
        elif not quoted and text.startswith("//", index):
            return text[:index], False
    return text, quoted


def _split(text: str, delimiter: str) -> tuple[str, str] | None:
    """Text before and after its last unescaped delimiter."""
    found = None
    escaped = False
    for index, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == delimiter:
            found = index
    if found is None:
        return None
    return text[:found], text[found + 1:]


def _unescape(text: str) -> str:
    return re.sub(r"\\(.)", r"\1", text, flags=re.DOTALL)


def _unquote(text: str) -> str:
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


@dataclass
class _Node:
    """A node reference of a *CAP or *RES line, resolved within one net."""

    name: str
    own: bool
    net_part: str | None


@dataclass
class _Coupling:
    own: str
    other: str
    value: float
    identifier: str
    line: int


@dataclass
class _NetText:
    name: str
    total: float
    line: int
    pins: list[tuple[Pin, Connection, int]] = field(default_factory=list)
    internal: list[tuple[str, int]] = field(default_factory=list)
    capacitors: list[tuple[str, list[str], float, int]] = field(default_factory=list)
    resistors: list[tuple[str, str, str, float, int]] = field(default_factory=list)
    section: str | None = None
    sections: set[str] = field(default_factory=set)
    identifiers: set[tuple[str, str]] = field(default_factory=set)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------


class _Reader:
    def __init__(self, path: Path):
        self.path = path
        self.header: dict[str, str] = {}
        self.header_lines: dict[str, int] = {}
        self.units: dict[str, float] = {}
        self.unit_text: dict[str, str] = {}
        self.name_map: dict[int, str] = {}
        self.ports: dict[str, str] = {}
        self.port_lines: dict[str, int] = {}
        self.nets: dict[str, SpefNet] = {}
        self.couplings: dict[str, list[_Coupling]] = {}
        self.owner: dict[str, str] = {}
        self.mode = "start"
        self.net: _NetText | None = None

    def fail(self, line: int, text: str):
        raise SpefError(f"{self.path} line {line}: {text}")

    # -----------------------------------------------------------------------
    # Values
    # -----------------------------------------------------------------------

    def number(self, token: str, line: int, what: str, kind: str | None = None, signed: bool = False) -> float:
        unit = f" (in units of {self.unit_text[kind]})" if kind else ""
        if not _NUMBER.fullmatch(token):
            self.fail(line, f"{what} '{token}' is not a number{unit}")
        value = float(token)
        if not math.isfinite(value):
            self.fail(line, f"{what} '{token}' is out of range{unit}")
        if value < 0.0 and not signed:
            self.fail(line, f"{what} '{token}' is negative{unit}; parasitics must not be negative")
        return value * self.units[kind] if kind else value

    def resolve(self, token: str, line: int, what: str) -> str:
        """A name with its leading name map reference replaced, still escaped."""
        if not token.startswith("*"):
            return token
        match = _REFERENCE.fullmatch(token)
        if match is None:
            self.fail(line, f"{what} '{token}' is neither a name nor a name map reference such as *12 or *12:3")
        index, rest = int(match.group(1)), match.group(2)
        if index not in self.name_map:
            self.fail(line, f"{what} '{token}' names *{index}, which the *NAME_MAP does not hold; "
                            "every *N reference needs a '*N name' line in the *NAME_MAP")
        if rest and not rest.startswith(self.delimiter):
            self.fail(line, f"{what} '{token}' continues after *{index} with '{rest}', "
                            f"where only the delimiter '{self.delimiter}' and a suffix may follow")
        return self.name_map[index] + rest

    def name(self, token: str, line: int, what: str) -> str:
        return _unescape(self.resolve(token, line, what))

    # -----------------------------------------------------------------------
    # Header
    # -----------------------------------------------------------------------

    def header_line(self, keyword: str, values: list[str], line: int):
        if keyword in self.header_lines:
            self.fail(line, f"{keyword} is given again (first at line {self.header_lines[keyword]})")
        self.header_lines[keyword] = line

        if keyword in UNIT_KEYWORDS:
            kind, table = UNIT_KEYWORDS[keyword]
            if len(values) != 2:
                self.fail(line, f"{keyword} needs a multiplier and a unit, such as '{keyword} 1 "
                                f"{next(iter(table))}', got {len(values)} field(s)")
            multiplier, unit = values
            if not _NUMBER.fullmatch(multiplier) or not math.isfinite(float(multiplier)) \
                    or float(multiplier) <= 0.0:
                self.fail(line, f"{keyword} multiplier '{multiplier}' is not a positive number")
            if unit.upper() not in table:
                self.fail(line, f"{keyword} unit '{unit}' is none of the {kind} units of IEEE 1481; "
                                f"use {' or '.join(table)}")
            self.units[kind] = float(multiplier) * table[unit.upper()]
            self.unit_text[kind] = f"{keyword} {multiplier} {unit}"
            self.header[keyword] = f"{multiplier} {unit}"
            return

        if keyword in ("*DIVIDER", "*DELIMITER"):
            if len(values) != 1 or len(values[0]) != 1 or values[0] not in HIERARCHY_CHARS:
                self.fail(line, f"{keyword} must be one of the characters {' '.join(HIERARCHY_CHARS)}, "
                                f"got '{' '.join(values)}'")
        elif keyword == "*BUS_DELIMITER":
            text = "".join(values)
            if len(values) not in (1, 2) or not text or text[0] not in BUS_CHARS \
                    or text[1:] not in ("", BUS_CHARS[text[0]]):
                self.fail(line, f"*BUS_DELIMITER must be an opening bus character with its closing one, "
                                f"such as [], got '{' '.join(values)}'")
        elif keyword == "*DESIGN_FLOW":
            if not values or any(not (len(value) >= 2 and value[0] == value[-1] == '"') for value in values):
                self.fail(line, "*DESIGN_FLOW needs one or more quoted strings")
        elif len(values) != 1 or not (len(values[0]) >= 2 and values[0][0] == values[0][-1] == '"'):
            self.fail(line, f"{keyword} needs one quoted string, got {len(values)} field(s)")
        self.header[keyword] = " ".join(_unquote(value) for value in values)

    def close_header(self, line: int):
        missing = [keyword for keyword in REQUIRED_HEADER if keyword not in self.header_lines]
        if missing:
            self.fail(line, f"the header ends here without {', '.join(missing)}; a SPEF header must give "
                            "the design, the divider, delimiter and bus delimiter, and the T, C, R and L units")
        self.delimiter = self.header["*DELIMITER"]
        self.mode = "top"

    # -----------------------------------------------------------------------
    # Name map and ports
    # -----------------------------------------------------------------------

    def name_map_line(self, tokens: list[str], line: int):
        if len(tokens) != 2 or not tokens[0].startswith("*") or not _INDEX.fullmatch(tokens[0][1:]):
            self.fail(line, f"a *NAME_MAP line holds '*N name', got '{' '.join(tokens)}'")
        index = int(tokens[0][1:])
        if index in self.name_map:
            self.fail(line, f"*NAME_MAP entry *{index} is given twice")
        if tokens[1].startswith("*") or tokens[1].startswith('"'):
            self.fail(line, f"*NAME_MAP entry *{index} maps to '{tokens[1]}', which is not a name")
        self.name_map[index] = tokens[1]

    def port_line(self, tokens: list[str], line: int):
        if len(tokens) < 2:
            self.fail(line, f"a *PORTS line holds a port name and its direction (I, O or B), "
                            f"got '{' '.join(tokens)}'")
        name = self.name(tokens[0], line, "port")
        direction = self.direction(tokens[1], line, f"port {name}")
        self.attributes(tokens[2:], line)
        if name in self.ports:
            self.fail(line, f"port {name} is listed twice in *PORTS (first at line {self.port_lines[name]})")
        self.ports[name] = direction
        self.port_lines[name] = line

    def direction(self, token: str, line: int, what: str) -> str:
        if token not in DIRECTIONS:
            self.fail(line, f"direction '{token}' of {what} is not I, O or B")
        return token

    def attributes(self, tokens: list[str], line: int) -> Connection:
        found: dict[str, object] = {}
        index = 0
        while index < len(tokens):
            key = tokens[index]
            if key in found:
                self.fail(line, f"connection attribute {key} is given twice")
            if key == "*C":
                values = tokens[index + 1:index + 3]
                if len(values) != 2:
                    self.fail(line, "*C needs two coordinates")
                found[key] = tuple(self.number(value, line, "coordinate", signed=True) for value in values)
                index += 3
            elif key == "*L":
                if index + 1 >= len(tokens):
                    self.fail(line, "*L needs a capacitance")
                found[key] = self.number(tokens[index + 1], line, "*L load", "capacitance")
                index += 2
            elif key == "*S":
                values = tokens[index + 1:index + 3]
                if len(values) != 2:
                    self.fail(line, "*S needs a rising and a falling slew")
                found[key] = tuple(self.number(value, line, "*S slew", "time") for value in values)
                index += 3
            elif key == "*D":
                if index + 1 >= len(tokens) or tokens[index + 1].startswith("*"):
                    self.fail(line, "*D needs a cell name")
                found[key] = _unescape(tokens[index + 1])
                index += 2
            else:
                self.fail(line, f"'{key}' is not a connection attribute (*C, *L, *S or *D)")
        return Connection(found.get("*C"), found.get("*L"), found.get("*S"), found.get("*D"))

    # -----------------------------------------------------------------------
    # Nets
    # -----------------------------------------------------------------------

    def open_net(self, values: list[str], line: int):
        if len(values) not in (2, 4) or (len(values) == 4 and values[2] != "*V"):
            self.fail(line, f"*D_NET needs a net and its total capacitance, with an optional *V, "
                            f"got '{' '.join(values)}'")
        name = self.name(values[0], line, "net")
        total = self.number(values[1], line, f"total capacitance of net {name}", "capacitance")
        if len(values) == 4:
            self.number(values[3], line, "*V routing confidence")
        if name in self.nets:
            self.fail(line, f"net {name} has a second *D_NET (first at line {self.nets[name].line})")
        self.net = _NetText(name, total, line)
        self.mode = "net"

    def section(self, keyword: str, values: list[str], line: int):
        net = self.net
        if values:
            self.fail(line, f"{keyword} stands alone on its line")
        if keyword in net.sections or (net.section and SECTIONS.index(keyword) < SECTIONS.index(net.section)):
            self.fail(line, f"{keyword} of net {net.name} is out of place; a *D_NET holds *CONN, *CAP "
                            "and *RES once each, in this order")
        net.sections.add(keyword)
        net.section = keyword

    def net_line(self, tokens: list[str], line: int):
        net = self.net
        if net.section is None:
            self.fail(line, f"'{' '.join(tokens)}' of net {net.name} stands outside a *CONN, *CAP or *RES section")

        if net.section == "*CONN":
            kind = tokens[0]
            if kind == "*N":
                if len(tokens) < 2:
                    self.fail(line, "*N needs an internal node")
                self.attributes(tokens[2:], line)
                net.internal.append((tokens[1], line))
                return
            if kind not in ("*P", "*I") or len(tokens) < 3:
                self.fail(line, f"a *CONN line is '*P port direction' or '*I instance{self.delimiter}pin "
                                f"direction', with optional *C, *L, *S and *D, got '{' '.join(tokens)}'")
            if kind == "*P":
                pin = Pin(None, self.name(tokens[1], line, "port"), self.direction(tokens[2], line, "port"))
                if pin.pin not in self.ports:
                    self.fail(line, f"port {pin.pin} of net {net.name} is not listed in *PORTS")
                if self.ports[pin.pin] != pin.direction:
                    self.fail(line, f"port {pin.pin} has direction {pin.direction} here and "
                                    f"{self.ports[pin.pin]} in *PORTS (line {self.port_lines[pin.pin]})")
            else:
                split = _split(self.resolve(tokens[1], line, "pin"), self.delimiter)
                if split is None or not split[0] or not split[1]:
                    self.fail(line, f"pin '{tokens[1]}' is not instance{self.delimiter}pin")
                pin = Pin(_unescape(split[0]), _unescape(split[1]),
                          self.direction(tokens[2], line, f"pin {tokens[1]}"))
            connection = self.attributes(tokens[3:], line)
            for other, _, first in net.pins:
                if (other.instance, other.pin) == (pin.instance, pin.pin):
                    self.fail(line, f"{_pin_text(pin)} is listed twice in the *CONN of net {net.name} "
                                    f"(first at line {first})")
            net.pins.append((pin, connection, line))
            return

        identifier = tokens[0]
        if not _INDEX.fullmatch(identifier):
            self.fail(line, f"'{identifier}' is not a {net.section} entry number; each line starts with one")
        if (net.section, identifier) in net.identifiers:
            self.fail(line, f"{net.section} entry {identifier} of net {net.name} is given twice")
        net.identifiers.add((net.section, identifier))

        if net.section == "*CAP":
            if len(tokens) not in (3, 4):
                self.fail(line, f"a *CAP line holds 'number node value' or 'number node node value', "
                                f"got {len(tokens)} fields")
            value = self.number(tokens[-1], line, f"capacitor {identifier}", "capacitance")
            net.capacitors.append((identifier, tokens[1:-1], value, line))
        else:
            if len(tokens) != 4:
                self.fail(line, f"a *RES line holds 'number node node value', got {len(tokens)} fields")
            value = self.number(tokens[3], line, f"resistor {identifier}", "resistance")
            net.resistors.append((identifier, tokens[1], tokens[2], value, line))

    def close_net(self):
        text = self.net
        delimiter = self.delimiter

        # Driver and sinks
        drivers = [(pin, number) for pin, _, number in text.pins if _drives(pin)]
        if not drivers:
            self.fail(text.line, f"net {text.name} has no driver; its *CONN needs one instance output "
                                 "(*I ... O) or one input port (*P ... I)")
        if len(drivers) > 1:
            listed = ", ".join(f"{_pin_text(pin)} (line {number})" for pin, number in drivers)
            self.fail(text.line, f"net {text.name} has {len(drivers)} drivers, {listed}; a net must have one")
        driver = drivers[0][0]
        sinks = [pin for pin, _, _ in text.pins if pin != driver]

        own_pins = {pin.name(delimiter): pin for pin, _, _ in text.pins}
        nodes = [driver.name(delimiter)] + [pin.name(delimiter) for pin in sinks]
        index = {name: number for number, name in enumerate(nodes)}

        def node(token: str, number: int, what: str) -> _Node:
            resolved = self.resolve(token, number, what)
            split = _split(resolved, delimiter)
            if split is None:
                name = _unescape(resolved)
                return _Node(name, name in own_pins and own_pins[name].instance is None, None)
            if not split[0] or not split[1]:
                self.fail(number, f"{what} '{token}' has an empty part around its delimiter '{delimiter}'")
            net_part, suffix = _unescape(split[0]), _unescape(split[1])
            name = f"{net_part}{delimiter}{suffix}"
            return _Node(name, name in own_pins or net_part == text.name, net_part)

        def add(name: str) -> int:
            if name not in index:
                index[name] = len(nodes)
                nodes.append(name)
            return index[name]

        def foreign(item: _Node) -> str:
            if item.net_part is None:
                return f"node '{item.name}', which is no port of net {text.name}'s *CONN"
            return (f"node '{item.name}', which is no pin of net {text.name}'s *CONN and whose net part "
                    f"'{item.net_part}' is not this net")

        for token, number in text.internal:
            item = node(token, number, "internal node")
            if item.net_part != text.name:
                self.fail(number, f"*N names '{item.name}', which is no internal node of net {text.name} "
                                  f"(written {text.name}{delimiter}N)")
            add(item.name)

        # Capacitors, a coupling one grounded at its node in this net
        capacitance: dict[int, float] = {}
        couplings = []
        listed = []
        for identifier, tokens, value, number in text.capacitors:
            what = f"capacitor {identifier}"
            items = [node(token, number, f"node of {what}") for token in tokens]
            if len(items) == 1:
                if not items[0].own:
                    self.fail(number, f"{what} grounds {foreign(items[0])}; a grounded capacitor sits "
                                      "on a node of its own net")
                own = items[0]
            else:
                owners = [item for item in items if item.own]
                if len(owners) == 2:
                    self.fail(number, f"{what} couples '{items[0].name}' and '{items[1].name}', both nodes "
                                      f"of net {text.name}; a coupling capacitor joins two nets")
                if not owners:
                    self.fail(number, f"{what} couples '{items[0].name}' and '{items[1].name}', and neither "
                                      f"is a node of net {text.name}; one of them must be")
                own = owners[0]
                other = items[1] if items[0] is own else items[0]
                couplings.append(_Coupling(own.name, other.name, value, identifier, number))
            listed.append((own.name, None if len(items) == 1 else other.name, value))
            position = add(own.name)
            capacitance[position] = capacitance.get(position, 0.0) + value

        # Resistors
        resistors = []
        for identifier, first, second, value, number in text.resistors:
            what = f"resistor {identifier}"
            ends = [node(token, number, f"node of {what}") for token in (first, second)]
            for end in ends:
                if not end.own:
                    self.fail(number, f"{what} runs to {foreign(end)}; a resistor joins two nodes of its "
                                      "own net")
            if ends[0].name == ends[1].name:
                self.fail(number, f"{what} has both ends at node '{ends[0].name}'")
            resistors.append((add(ends[0].name), add(ends[1].name), value))

        # Every node reached from the driver
        neighbours: list[list[int]] = [[] for _ in nodes]
        for first, second, _ in resistors:
            neighbours[first].append(second)
            neighbours[second].append(first)
        reached = {0}
        queue = [0]
        while queue:
            for other in neighbours[queue.pop()]:
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        stranded = [name for number, name in enumerate(nodes) if number not in reached]
        if stranded:
            self.fail(text.line, f"net {text.name} has no resistive path from its driver {nodes[0]} to node "
                                 f"{', '.join(stranded)}; every node of a net must reach the driver "
                                 "through its *RES")

        wire = Network(tuple(capacitance.get(number, 0.0) for number in range(len(nodes))), tuple(resistors))
        self.nets[text.name] = SpefNet(
            name=text.name,
            total=text.total,
            driver=driver,
            sinks=sinks,
            nodes=nodes,
            wire=wire,
            node_of={pin: index[pin.name(delimiter)] for pin, _, _ in text.pins},
            connections={pin: connection for pin, connection, _ in text.pins},
            source=str(self.path),
            line=text.line,
            capacitors=listed,
        )
        self.couplings[text.name] = couplings
        for pin, _, _ in text.pins:
            self.owner[pin.name(delimiter)] = text.name
        self.net = None
        self.mode = "top"

    def check_couplings(self):
        """Each coupling capacitor listed by both of its nets, with one value."""
        listed: dict[tuple[str, str], list[tuple[str, _Coupling]]] = {}
        for name, couplings in self.couplings.items():
            for coupling in couplings:
                listed.setdefault((coupling.own, coupling.other), []).append((name, coupling))

        for name, couplings in self.couplings.items():
            for coupling in couplings:
                where = f"capacitor {coupling.identifier} of net {name}"
                other_net = self.owner.get(coupling.other)
                if other_net is None:
                    split = _split(coupling.other, self.delimiter)
                    if split and split[0] in self.nets and split[0] != name:
                        other_net = split[0]
                if other_net is None:
                    self.fail(coupling.line, f"{where} couples to node '{coupling.other}', which belongs to "
                                             "no *D_NET of the file")
                partners = [item for net, item in listed.get((coupling.other, coupling.own), [])
                            if net == other_net]
                if not partners:
                    self.fail(coupling.line, f"{where} couples '{coupling.own}' to '{coupling.other}' of net "
                                             f"{other_net}, whose *CAP does not list it; a coupling capacitor "
                                             "must be listed by both of its nets")
                values = ", ".join(f"{item.value * 1e15:.6g} fF (line {item.line})" for item in partners)
                if not any(math.isclose(item.value, coupling.value, rel_tol=1e-9, abs_tol=0.0)
                           for item in partners):
                    self.fail(coupling.line, f"{where} is {coupling.value * 1e15:.6g} fF here and net "
                                             f"{other_net} lists it as {values}")
                if len(partners) != len(listed[(coupling.own, coupling.other)]):
                    self.fail(coupling.line, f"{where} between '{coupling.own}' and '{coupling.other}' is "
                                             f"listed {len(listed[(coupling.own, coupling.other)])} time(s) in "
                                             f"net {name} and {len(partners)} in net {other_net}")

    # -----------------------------------------------------------------------
    # Lines
    # -----------------------------------------------------------------------

    def tokens(self, text: str, line: int) -> list[str]:
        body, open_quote = _strip_comment(text)
        if open_quote:
            self.fail(line, "a quoted string is not closed")
        tokens = []
        position = 0
        while position < len(body):
            space = _SPACE.match(body, position)
            if space:
                position = space.end()
                continue
            match = _TOKEN.match(body, position)
            if match is None:
                self.fail(line, f"a lone escape character stands at column {position + 1}")
            tokens.append(match.group())
            position = match.end()
        return tokens

    def line(self, tokens: list[str], line: int):
        keyword, values = tokens[0], tokens[1:]

        if self.mode == "start":
            if keyword != "*SPEF":
                self.fail(line, f"the file starts with '{keyword}', not with *SPEF; is it a SPEF file?")
            self.mode = "header"
        if self.mode == "header":
            if keyword in HEADER_KEYWORDS:
                self.header_line(keyword, values, line)
                return
            self.close_header(line)

        if keyword in HEADER_KEYWORDS:
            self.fail(line, f"header line {keyword} stands after the header")

        if self.mode == "net":
            if keyword == "*END":
                if values:
                    self.fail(line, "*END stands alone on its line")
                self.close_net()
            elif keyword in SECTIONS:
                self.section(keyword, values, line)
            elif keyword == "*INDUC":
                self.fail(line, f"net {self.net.name} has an *INDUC section; Yoke's wire solver takes RC nets "
                                "only, so write the SPEF without inductance")
            elif keyword in BLOCK_KEYWORDS:
                self.fail(line, f"{keyword} stands inside net {self.net.name} (line {self.net.line}), "
                                "which has no *END before it")
            else:
                self.net_line(tokens, line)
            return

        if keyword == "*NAME_MAP":
            if values or self.name_map or self.ports or self.nets:
                self.fail(line, "*NAME_MAP stands alone on its line, once, before *PORTS and the nets")
            self.mode = "name_map"
        elif keyword == "*PORTS":
            if values or self.ports or self.nets:
                self.fail(line, "*PORTS stands alone on its line, once, before the nets")
            self.mode = "ports"
        elif keyword == "*D_NET":
            self.open_net(values, line)
        elif keyword in SECTIONS + ("*END", "*INDUC", "*P", "*I", "*N"):
            self.fail(line, f"{keyword} stands outside a *D_NET")
        elif _KEYWORD.fullmatch(keyword):
            self.fail(line, f"{keyword} is not read by Yoke's SPEF reader, which takes the header, *NAME_MAP, "
                            "*PORTS and *D_NET")
        elif self.mode == "name_map":
            self.name_map_line(tokens, line)
        elif self.mode == "ports":
            self.port_line(tokens, line)
        else:
            self.fail(line, f"'{' '.join(tokens)}' stands outside any section")

    def read(self, text: str) -> Spef:
        # Lines are split at newlines alone, so that the numbers match an editor's
        lines = text.split("\n")
        if lines and not lines[-1]:
            lines.pop()
        last = 0
        for number, raw in enumerate(lines, start=1):
            last = number
            tokens = self.tokens(raw, number)
            if tokens:
                self.line(tokens, number)

        if self.mode == "start":
            raise SpefError(f"{self.path} holds no SPEF line; expected *SPEF on its first line")
        if self.mode == "header":
            self.close_header(last)
        if self.net is not None:
            self.fail(last, f"the file ends inside net {self.net.name} (line {self.net.line}), which has no "
                            "*END; the file may be cut short")
        if not self.nets:
            self.fail(last, "the file ends without any *D_NET; the file may be cut short")
        self.check_couplings()

        units = Units(self.units["time"], self.units["capacitance"], self.units["resistance"],
                      self.units["inductance"])
        return Spef(design=self.header["*DESIGN"], nets=self.nets, ports=dict(self.ports), units=units,
                    header=dict(self.header))


def read_spef(path) -> Spef:
    """Read a SPEF file into nets with values in F, ohm and s."""
    path = Path(path)
    if path.is_dir():
        raise SpefError(f"{path} is a folder, not a SPEF file; give the .spef file itself")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpefError(f"SPEF file {path} not found") from None
    except UnicodeDecodeError as error:
        raise SpefError(f"{path} is not text (byte {error.start} is not UTF-8); give a SPEF file") from None
    except OSError as error:
        raise SpefError(f"{path} cannot be read: {error.strerror}") from None
    return _Reader(path).read(text)
