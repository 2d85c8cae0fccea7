# ---------------------------------------------------------------------------
# ring.py
# Transistor-level ring and opened ring in ngspice
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .errors import YokeError
from .model import Corner


class RingError(YokeError):
    pass


@dataclass
class RingRun:
    period: float
    cycles: list[float]
    stages: dict[str, tuple[float, float]]
    wires: dict[tuple[str, str], tuple[float, float]]
    step: float
    cpu: float


@dataclass
class PathRun:
    delays: dict[str, float]
    stages: dict[str, tuple[float, float]]
    cpu: float


def run_ring(netlist: Path, spef: Path, cells: Path, corner: Corner, work: Path,
             fineness: float = 1.0) -> RingRun:
    raise RingError("the ngspice ring is not built yet")


def converged_ring(netlist: Path, spef: Path, cells: Path, corner: Corner,
                   work: Path) -> tuple[RingRun, RingRun]:
    raise RingError("the ngspice ring is not built yet")


def run_opened(netlist: Path, spef: Path, cells: Path, corner: Corner, work: Path, slew: float,
               fineness: float = 1.0) -> PathRun:
    raise RingError("the opened ngspice ring is not built yet")
