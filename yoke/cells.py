# ---------------------------------------------------------------------------
# cells.py
# Cell list, functions, arcs and kit area
# ---------------------------------------------------------------------------

from __future__ import annotations

import itertools
import os
import re
import tomllib
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

from .errors import YokeError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KIT_LEF  = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class CellError(YokeError, ValueError):
    pass


@dataclass
class CellSpec:
    name: str
    short: str
    namesake: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    supplies: list[str]
    functions: dict[str, str]
    netlist_path: Path
    netlist_text: str


@dataclass
class ArcSpec:
    related_pin: str
    pin: str
    sense: str
    side_states: list[dict[str, int]]
    when: str | None = None
    sdf_cond: str | None = None


# ---------------------------------------------------------------------------
# Liberty boolean functions
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|([!'&*|+^()]))")


def _tokens(text: str) -> list[tuple[str, str, int]]:
    tokens = []
    opened = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            start = len(text) - len(text[position:].lstrip())
            raise CellError(f"function '{text}' has an unsupported character '{text[start]}' at {start}")
        name, number, operator = match.groups()
        start = match.start(match.lastindex)
        if number is not None and number not in ("0", "1"):
            raise CellError(f"function '{text}' has constant {number}, only 0 and 1 are allowed")

        # Bracket balance
        if operator == "(":
            opened.append(start)
        elif operator == ")":
            if not opened:
                raise CellError(f"function '{text}' closes a bracket at {start} that was never opened")
            opened.pop()

        kind = "name" if name else "const" if number else operator
        tokens.append((kind, name or number or operator, start))
        position = match.end()
    if opened:
        raise CellError(f"function '{text}' has an unclosed bracket at {opened[-1]}")
    return tokens


class _Parser:
    """Precedence from high to low is ' and !, then ^, then & and *, then | and +."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def parse(self):
        if not self.tokens:
            raise CellError(f"function '{self.text}' is empty")
        tree = self.either()
        if self.index < len(self.tokens):
            self.unexpected()
        return tree

    def unexpected(self):
        kind, value, position = self.tokens[self.index]
        raise CellError(f"function '{self.text}' has an unexpected '{value}' at {position}")

    def peek(self) -> str | None:
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.index += 1
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("&", "*"):
            self.index += 1
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.unary()
        while self.peek() == "^":
            self.index += 1
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.index += 1
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.index += 1
            tree = ("not", tree)
        return tree

    def primary(self):
        if self.index >= len(self.tokens):
            raise CellError(f"function '{self.text}' ends where an operand is expected")
        kind, value, position = self.tokens[self.index]
        self.index += 1
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", int(value))
        if kind == "(":
            tree = self.either()
            if self.peek() != ")":
                self.unexpected()
            self.index += 1
            return tree
        raise CellError(f"function '{self.text}' has '{value}' at {position} where an operand is expected")


def parse_function(function: str):
    """Tree of ("pin", name), ("const", 0 or 1), ("not", a) and ("and" | "or" | "xor", a, b)."""
    if not isinstance(function, str):
        raise CellError(f"function {function!r} is not a string")
    return _Parser(function).parse()


def function_pins(function: str) -> list[str]:
    """Pin names of a function, in order of first use."""
    names: list[str] = []

    def walk(tree):
        if tree[0] == "pin":
            if tree[1] not in names:
                names.append(tree[1])
        elif tree[0] != "const":
            for branch in tree[1:]:
                walk(branch)

    walk(parse_function(function))
    return names


def _value(tree, values: Mapping[str, int], function: str) -> int:
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise CellError(f"function '{function}' names pin {tree[1]}, which has no value")
        return values[tree[1]]
    if kind == "not":
        return 1 - _value(tree[1], values, function)
    left = _value(tree[1], values, function)
    right = _value(tree[2], values, function)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def evaluate(function: str, values: dict[str, int]) -> int:
    for name, value in values.items():
        if value not in (0, 1):
            raise CellError(f"pin {name} has value {value!r}, expected 0 or 1")
    levels = {name: int(value) for name, value in values.items()}
    return _value(parse_function(function), levels, function)


def truth_table(cell: CellSpec) -> list[tuple[dict[str, int], dict[str, int]]]:
    """Every input vector, first input most significant."""
    table = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, bits))
        outputs = {pin: evaluate(cell.functions[pin], vector) for pin in cell.outputs}
        table.append((vector, outputs))
    return table


# ---------------------------------------------------------------------------
# Arcs and side states
# ---------------------------------------------------------------------------


def _minterm(state: dict[str, int]) -> str:
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def _sdf_term(state: dict[str, int]) -> str:
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())


def _join(terms: list[str], operator: str, separator: str) -> str:
    if len(terms) == 1:
        return terms[0]
    return separator.join(f"({term})" if operator in term else term for term in terms)


def derive_arcs(cell: CellSpec) -> list[ArcSpec]:
    arcs = []
    for related in cell.inputs:
        others = [pin for pin in cell.inputs if pin != related]
        for pin in cell.outputs:
            states = {"negative_unate": [], "positive_unate": []}
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = evaluate(cell.functions[pin], {**state, related: 0})
                high = evaluate(cell.functions[pin], {**state, related: 1})
                if low != high:
                    states["positive_unate" if high else "negative_unate"].append(state)

            senses = [sense for sense in states if states[sense]]
            if len(senses) == 1:
                arcs.append(ArcSpec(related, pin, senses[0], states[senses[0]]))
                continue
            for sense in senses:
                chosen = states[sense]
                when = _join([_minterm(state) for state in chosen], "&", "|")
                sdf_cond = _join([_sdf_term(state) for state in chosen], "&&", " || ")
                arcs.append(ArcSpec(related, pin, sense, chosen, when, sdf_cond))
    return arcs


# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------


def _entries(path: Path) -> list[dict]:
    if not path.is_file():
        raise CellError(f"cell list {path} not found")
    try:
        document = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"cell list {path} does not parse: {error}") from error
    entries = document.get("cell")
    if not isinstance(entries, list) or not entries:
        raise CellError(f"cell list {path} has no [[cell]] entries")

    seen = set()
    for entry in entries:
        for key, kind in (("name", str), ("short", str), ("namesake", str), ("pins", list), ("functions", dict)):
            if not isinstance(entry.get(key), kind):
                label = entry.get("name", "an entry")
                raise CellError(f"cell list {path}: {label} has no valid '{key}'")
        for key in ("name", "short"):
            if entry[key] in seen:
                raise CellError(f"cell list {path} names {entry[key]} twice")
            seen.add(entry[key])
    return entries


def resolve_name(name: str, cells: str | Path | Iterable[Mapping | CellSpec]) -> str:
    """Full name of a cell given by its short or full name."""
    if isinstance(cells, (str, os.PathLike)):
        folder = Path(cells)
        if not folder.is_dir():
            raise CellError(f"cell folder {folder} not found")
        cells = _entries(folder / "cells.toml")

    pairs = []
    for cell in cells:
        if isinstance(cell, CellSpec):
            pairs.append((cell.name, cell.short))
        else:
            pairs.append((cell["name"], cell["short"]))
    for full, short in pairs:
        if name in (full, short):
            return full
    known = ", ".join(f"{short} ({full})" for full, short in pairs)
    raise CellError(f"unknown cell '{name}'; give a short or full name of one of {known}")


def _subckt_line(text: str, path: Path) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.split() for line in joined.splitlines() if line.lstrip().lower().startswith(".subckt")]
    if len(lines) != 1:
        raise CellError(f"netlist {path} holds {len(lines)} .subckt lines, expected one")
    words = lines[0]
    if len(words) < 2:
        raise CellError(f"netlist {path} has a .subckt line without a name")
    return [word for word in words[1:] if "=" not in word]


def _check_entry(entry: dict) -> tuple[list[str], list[str]]:
    name = entry["name"]
    pins = entry["pins"]
    missing = [supply for supply in SUPPLIES if supply not in pins]
    if missing:
        raise CellError(f"cell {name} lacks supply pins {', '.join(missing)}")

    outputs = [pin for pin in pins if pin in entry["functions"]]
    for output in entry["functions"]:
        if output not in pins or output in SUPPLIES:
            raise CellError(f"cell {name} has a function for {output}, which is not an output pin")
    inputs = [pin for pin in pins if pin not in SUPPLIES and pin not in outputs]

    used = set()
    for output, function in entry["functions"].items():
        for pin in function_pins(function):
            if pin not in inputs:
                raise CellError(f"cell {name}: function of {output} names {pin}, which is not an input")
            used.add(pin)
    unused = [pin for pin in inputs if pin not in used]
    if unused:
        raise CellError(f"cell {name}: input {', '.join(unused)} appears in no function")
    return inputs, outputs


def load_cells(folder: Path, names: list[str] | None = None) -> list[CellSpec]:
    folder = Path(folder)
    if not folder.is_dir():
        raise CellError(f"cell folder {folder} not found")
    entries = _entries(folder / "cells.toml")
    if names is not None:
        if not names:
            raise CellError("an empty list of cell names was given")
        wanted = [resolve_name(name, entries) for name in names]
        entries = [next(entry for entry in entries if entry["name"] == full) for full in wanted]

    cells = []
    for entry in entries:
        path = folder / f"{entry['name']}.spice"
        if not path.is_file():
            raise CellError(f"netlist {path} of cell {entry['short']} not found")
        text = path.read_text()
        words = _subckt_line(text, path)
        if words[0] != entry["name"]:
            raise CellError(f"netlist {path} defines {words[0]}, expected {entry['name']}")
        if words[1:] != entry["pins"]:
            raise CellError(
                f"netlist {path} has ports {' '.join(words[1:])}, "
                f"cells.toml gives {' '.join(entry['pins'])}"
            )

        inputs, outputs = _check_entry(entry)
        cells.append(
            CellSpec(
                name=entry["name"],
                short=entry["short"],
                namesake=entry["namesake"],
                ports=list(words[1:]),
                inputs=inputs,
                outputs=outputs,
                supplies=[pin for pin in words[1:] if pin in SUPPLIES],
                functions={output: entry["functions"][output] for output in outputs},
                netlist_path=path,
                netlist_text=text,
            )
        )
    return cells


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------


def lef_area(name: str, pdk_root: str | None = None) -> float:
    """Area in um^2 from the SIZE of the kit LEF macro."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set and no kit root was given")
    path = Path(root) / KIT_LEF
    if not path.is_file():
        raise CellError(f"kit LEF {path} not found")

    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(match[1]), float(match[2])
            except (TypeError, ValueError):
                raise CellError(f"kit LEF {path}: macro {name} has a garbled SIZE line '{line.strip()}'") from None
            if width <= 0 or height <= 0:
                raise CellError(f"kit LEF {path}: macro {name} has a size of {width} by {height}")
            # Sizes are on a 0.001 um grid, so the product is rounded to
            # 1e-6 um^2 to drop the float noise of the multiplication.
            return round(width * height, 6)
    if inside:
        raise CellError(f"kit LEF {path}: macro {name} has no SIZE line")
    raise CellError(f"kit LEF {path} has no macro {name}")
