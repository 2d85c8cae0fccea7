# ---------------------------------------------------------------------------
# common.py
# Setup shared by the project's own checks
# ---------------------------------------------------------------------------

from __future__ import annotations

import multiprocessing
from concurrent.futures import ProcessPoolExecutor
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
        raise CheckError(f"{folder} holds no threshold model (*.mvtm.json)")
    return read_model(models[0]).corner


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


def run_cells(function, names: list[str], settings: list[dict], jobs: int | None) -> list:
    """One call of function per cell in a pool of forked workers, in order."""
    workers = max(1, min(jobs or available_cores(), len(names)))
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=start_worker) as pool:
        return list(pool.map(function, names, settings))
