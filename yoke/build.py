# ---------------------------------------------------------------------------
# build.py
# The char command: pool, outputs and report
# ---------------------------------------------------------------------------

from __future__ import annotations

import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .cells import CellError, derive_arcs, load_cells
from .char import CellResult, characterise
from .liberty import library_name, write_library
from .merge import write_corner_library
from .model import Corner, Library
from .mvtm import write_model
from .ngspice import SimulationError, version
from .report import write_report
from .verilog import write_verilog


@dataclass
class Request:
    cells_folder: Path
    corner: Corner
    out: Path
    names: list[str] | None = None
    jobs: int = 1
    keep_going: bool = False
    use_cache: bool = True
    pdk_root: str | None = None


def _atomic_write(path: Path, writer) -> None:
    scratch = path.with_name(path.name + ".tmp")
    writer(scratch)
    scratch.replace(path)


def run(request: Request) -> int:
    started = time.monotonic()

    # inputs, checked before anything is written
    try:
        root = kit.pdk_root(request.pdk_root)
        models = kit.model_library(root)
        conventions = kit.read_conventions(request.corner.process, root)
        stamp = kit.kit_stamp(root)
        cells = load_cells(request.cells_folder, request.names)
        simulator = version()
    except (kit.KitError, CellError, SimulationError) as error:
        print(f"yoke char: {error}", file=sys.stderr)
        return 2

    corner = request.corner
    corner_folder = request.out / corner.name
    run_folder = request.out / "run" / corner.name
    cache_folder = request.out / "cache" if request.use_cache else None
    corner_folder.mkdir(parents=True, exist_ok=True)
    if corner.extrapolated:
        print(f"yoke char: {corner.temp:g} C lies outside -40 to 125 C; "
              "the models of this corner are marked as extrapolated", file=sys.stderr)

    # one worker and one run folder per cell
    jobs = max(1, min(request.jobs, len(cells)))
    arguments = [(cell, corner, conventions, models, run_folder / cell.name, cache_folder,
                  simulator, stamp, request.keep_going) for cell in cells]
    results: list[CellResult] = []
    if jobs == 1:
        results = [characterise(*item) for item in arguments]
    else:
        # Cells with the most side states go first, so the longest deck does
        # not start last on a small pool
        order = sorted(range(len(cells)), key=lambda index: -_side_states(cells[index]))
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {index: pool.submit(characterise, *arguments[index]) for index in order}
            results = [futures[index].result() for index in range(len(cells))]

    # outputs
    status = 0
    written = []
    for result in results:
        for failure in result.failures:
            print(f"yoke char: {failure}", file=sys.stderr)
            status = 1
        if result.failures and not request.keep_going:
            continue
        if result.model is None:
            continue
        library = Library(library_name(corner, result.cell), corner, conventions, [result.model],
                          extrapolated=corner.extrapolated)
        _atomic_write(corner_folder / f"{result.cell}.lib", lambda path: write_library(library, path))
        _atomic_write(corner_folder / f"{result.cell}.mvtm.json",
                      lambda path: write_model(result.thresholds, path))
        verilog_folder = request.out / "verilog"
        verilog_folder.mkdir(parents=True, exist_ok=True)
        _atomic_write(verilog_folder / f"{result.cell}.v",
                      lambda path: write_verilog(result.model, corner, path))
        written.append(result.cell)
        for miss in result.misses:
            print(f"yoke char: left out {result.cell} {miss.arc}: {miss.reason}", file=sys.stderr)

    corner_library = None
    if status == 0 or request.keep_going:
        corner_library = write_corner_library(corner_folder, corner, conventions)

    write_report(corner_folder / "report.md", corner, results, written, corner_library,
                 jobs, time.monotonic() - started, request.use_cache)
    if status == 0:
        shutil.rmtree(run_folder, ignore_errors=True)
    return status


def _side_states(cell) -> int:
    try:
        return sum(len(arc.side_states) for arc in derive_arcs(cell))
    except CellError:
        return 0
