# ---------------------------------------------------------------------------
# deck.py
# Deck text, node names and side states
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .cells import ArcSpec, CellSpec
from .model import Corner
from .ngspice import template

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


def source_name(pin: str) -> str:
    return f"vin_{pin.lower()}"


def node_name(pin: str) -> str:
    return SUPPLY_NODES.get(pin, f"n_{pin.lower()}")


def _exact(value: float) -> str:
    """A value with every digit that its corner's name keeps, as 25 or 25.1234567."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def cell_fields(cell: CellSpec, corner: Corner, models: Path) -> dict[str, str]:
    """Substitutions that every deck of a cell at a corner shares."""
    return {
        "cell": cell.name,
        "corner": corner.name,
        "models": str(models),
        "process": corner.process,
        "netlist": cell.netlist_text.strip(),
        "temp": _exact(corner.temp),
        "vdd": _exact(corner.vdd),
        "ports": " ".join(node_name(pin) for pin in cell.ports),
    }


def deck_text(cell: CellSpec, corner: Corner, models: Path, name: str = "char.sp",
              loads: str | None = None) -> str:
    sources = "\n".join(f"V{source_name(pin)[1:]} {node_name(pin)} 0 pwl(0 0)" for pin in cell.inputs)
    if loads is None:
        loads = "\n".join(f"Cload_{pin.lower()} {node_name(pin)} 0 1f" for pin in cell.outputs)
    return template(name).substitute(**cell_fields(cell, corner, models), sources=sources, loads=loads)


def transistor_count(cell: CellSpec) -> int:
    """Devices of the netlist, the measure of one transient's cost."""
    lines = re.sub(r"\n\+", " ", cell.netlist_text).splitlines()
    return sum(1 for line in lines if line[:1].upper() in ("X", "M"))


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class State:
    """One side state of one arc: the related pin toggles, the rest are held."""

    related_pin: str
    pin: str
    sense: str
    side: tuple[tuple[str, int], ...]

    @property
    def label(self) -> str:
        held = ",".join(f"{name}={value}" for name, value in self.side)
        return f"{self.related_pin}->{self.pin}" + (f" [{held}]" if held else "")

    def output_edges(self) -> tuple[str, str]:
        """Output edges for the input's rising and then falling edge."""
        return ("rise", "fall") if self.sense == "positive_unate" else ("fall", "rise")


def arc_label(arc: ArcSpec) -> str:
    text = f"{arc.related_pin}->{arc.pin} {arc.sense}"
    return text + (f" when {arc.when}" if arc.when else "")


def states_of(arc: ArcSpec) -> list[State]:
    return [State(arc.related_pin, arc.pin, arc.sense, tuple(sorted(side.items())))
            for side in arc.side_states]
