# ---------------------------------------------------------------------------
# common.py
# Setup shared by the project's own checks
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, leftout, ngspice
from ..errors import YokeError
from ..jobs import available_cores, start_worker
from ..model import Corner
from ..mvtm import read_model


class CheckError(YokeError):
    pass


def corner_of(folder: Path) -> Corner:
    """The corner of the threshold models in a corner folder."""
    models = sorted(Path(folder).glob("*.mvtm.json"))
    if not models:
        raise CheckError(f"{folder} holds no threshold model (*.mvtm.json); give a corner folder that "
                         "yoke char wrote, such as build/tt_025C_1v80")
    return read_model(models[0]).corner


def corners_of(folders: list[Path]) -> list[Corner]:
    """The corner of each folder, refused where two folders hold one corner."""
    corners = []
    seen: dict[str, Path] = {}
    for folder in folders:
        corner = corner_of(folder)
        if corner.name in seen:
            raise CheckError(f"{seen[corner.name]} and {folder} both hold corner {corner.name}; give each "
                             "corner once")
        seen[corner.name] = folder
        corners.append(corner)
    return corners


def committed(left_out: Path, pending: Path) -> list[leftout.Entry]:
    """The left-out list, refused where a row lacks its row in the pending list."""
    entries = leftout.read(left_out)
    stray = leftout.unmatched(entries, leftout.pending_keys(pending))
    if stray:
        raise CheckError(f"{stray[0].key} is listed in {left_out} without its row "
                         f"left_out:{stray[0].key} in {pending}")
    return entries


def listed(entries: list[leftout.Entry], check: str, corner: Corner) -> set[tuple[str, str, str]]:
    """(cell, side state or arc, edge) of every row of one check at one corner."""
    return {(entry.cell, entry.state, entry.edge) for entry in entries
            if entry.check == check and entry.corner == corner.name}


def simulation(corner: Corner) -> dict:
    """Device models, conventions and cache stamps of a corner."""
    root = kit.pdk_root()
    return {"conventions": kit.read_conventions(corner.process, root), "models": kit.model_library(root),
            "simulator": ngspice.version(), "stamp": kit.kit_stamp(root)}


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------


def run_cells(function, names: list[str], settings: list[dict], jobs: int | None,
              costs: list[float] | None = None) -> list:
    """One call of function per name and setting in one pool of forked workers.

    The calls are handed out in order of falling cost, so that the longest
    start first and no worker is left with one at the end, and the results
    come back in the order given.
    """
    if len(names) != len(settings) or (costs is not None and len(costs) != len(names)):
        raise CheckError(f"{len(names)} names, {len(settings)} settings and "
                         f"{'no' if costs is None else len(costs)} costs do not pair up")
    if not names:
        return []
    order = list(range(len(names)))
    if costs is not None:
        order.sort(key=lambda index: -costs[index])
    workers = max(1, min(jobs or available_cores(), len(names)))
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=start_worker) as pool:
        futures = {index: pool.submit(function, names[index], settings[index]) for index in order}
        return [futures[index].result() for index in range(len(names))]


# ---------------------------------------------------------------------------
# Tallies by corner
# ---------------------------------------------------------------------------


@dataclass
class Tally:
    """Edges judged at one corner, their misses, the excused ones and the worst share of the bound."""

    edges: int = 0
    misses: int = 0
    excused: int = 0
    worst: float = -math.inf
    failures: int = 0

    def judge(self, ratio: float) -> None:
        self.edges += 1
        self.worst = max(self.worst, ratio)

    def add(self, other: Tally) -> None:
        self.edges += other.edges
        self.misses += other.misses
        self.excused += other.excused
        self.worst = max(self.worst, other.worst)
        self.failures += other.failures


def share_text(ratio: float) -> str:
    if ratio == -math.inf:
        return "no edge judged"
    if math.isinf(ratio) or math.isnan(ratio):
        return "worst a failed result"
    return f"worst {ratio:.2f} of the bound"


def corner_line(check: str, corner: str, tally: Tally) -> str:
    """One corner's edges, misses, excused misses and worst share, for the summary of a check over corners."""
    failed = f", {tally.failures} failed runs" if tally.failures else ""
    return (f"{check}: {corner}: {tally.edges} edges, {tally.misses} misses, {tally.excused} excused, "
            f"{share_text(tally.worst)}{failed}")


def held_cells(folder: Path, names: list[str], chosen: bool) -> list[str]:
    """The cells of a corner folder whose arcs get drawn loads.

    Cells named with --cell must each have a model in every folder. Without
    --cell, a folder takes the cells whose threshold models it holds, so
    that a ring corner of three cells and the seven-cell corner run in one
    pool.
    """
    present = [name for name in names if (Path(folder) / f"{name}.mvtm.json").is_file()]
    if chosen and len(present) < len(names):
        missing = ", ".join(name for name in names if name not in present)
        raise CheckError(f"{folder} holds no threshold model of {missing}; run yoke char for it there "
                             "or leave it out of --cell")
    return present
