# ---------------------------------------------------------------------------
# build.py
# The char command: folders, jobs, outputs and report
# ---------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import fcntl
import os
import shutil
import sys
import time
from collections.abc import Callable
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from . import kit, leftout
from .cells import CellError, load_cells
from .char import CellResult, assemble
from .errors import YokeError
from .jobs import Interrupted, Setting, plan, run_all
from .liberty import library_name, write_library
from .merge import MergeError, write_corner_library
from .model import Corner, Library, ThresholdModel
from .mvtm import netlist_digest, write_model
from .ngspice import SimulationError, version
from .report import write_report
from .verilog import write_verilog


@dataclass
class Request:
    cells_folder: Path
    corner: Corner | list[Corner]
    out: Path
    names: list[str] | None = None
    jobs: int = 1
    keep_going: bool = False
    use_cache: bool = True
    pdk_root: str | None = None
    left_out: Path | None = None

    @property
    def corners(self) -> list[Corner]:
        """The corners of the run, one or a list."""
        return [self.corner] if isinstance(self.corner, Corner) else list(self.corner)


@dataclass
class Place:
    """A corner's folder, run folder and lock in one run."""
    corner: Corner
    folder: Path
    run_folder: Path
    made: bool
    lock: object = None


class OutputError(OSError):
    pass


def _error(text: str) -> None:
    print(f"yoke char: {text}", file=sys.stderr)


def _write_set(files: list[tuple[Path, Callable[[Path], None]]]) -> None:
    """Write each file to a scratch name, then rename them all, so that a cell's files change together.

    On a failure every scratch file is removed before the error is raised.
    """
    scratches = []
    try:
        for path, writer in files:
            scratch = path.with_name(f"{path.name}.{os.getpid()}.tmp")
            scratches.append(scratch)
            path.parent.mkdir(parents=True, exist_ok=True)
            writer(scratch)
        for (path, _), scratch in zip(files, scratches):
            scratch.replace(path)
    except BaseException:
        for scratch in scratches:
            try:
                scratch.unlink(missing_ok=True)
            except OSError:
                pass
        raise


# ---------------------------------------------------------------------------
# Output folder
# ---------------------------------------------------------------------------


def prepare_output(out: Path, corner: Corner) -> tuple[Path, Path, bool]:
    """Corner and run folders, refused at once if they cannot be written.

    The flag says whether this call made the corner folder, which a run
    that is refused or stopped before it writes removes again.
    """
    if out.exists() and not out.is_dir():
        raise OutputError(f"-o {out} names a file, not a folder; give a folder")
    corner_folder = out / corner.name
    run_root = out / "run"
    made = not os.path.lexists(corner_folder)
    try:
        corner_folder.mkdir(parents=True, exist_ok=True)
        run_root.mkdir(parents=True, exist_ok=True)
        probe = corner_folder / f".probe.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        if made:
            remove_empty(corner_folder)
        raise OutputError(f"cannot write to {out} ({error.strerror or error}); "
                          "give a folder that can be written") from None
    return corner_folder, run_root, made


def remove_empty(folder: Path) -> bool:
    """Remove a folder if it is empty, and say whether it was removed."""
    try:
        folder.rmdir()
    except OSError:
        return False
    return True


def prepare_cache(folder: Path) -> None:
    """Refuse a cache folder that cannot be written, before any simulation fills it."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".probe.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise OutputError(f"cannot write the cache folder {folder} ({error.strerror or error}); "
                          "give another -o, or run with --no-cache") from None


def lock_corner(run_root: Path, corner: Corner):
    """Hold the corner's lock for this run, or refuse a busy folder.

    The lock is an flock on a file beside the run folders, so it ends with
    the process that holds it, however that process ends.
    """
    path = run_root / f"{corner.name}.lock"
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        owner = handle.read().strip() or "unknown"
        handle.close()
        raise OutputError(f"{run_root.parent} is in use by another yoke char run at {corner.name} "
                          f"(process {owner}); wait for it to end or give another -o") from None
    handle.seek(0)
    handle.truncate()
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def mark_left_out(model: ThresholdModel, entries: list[leftout.Entry], corner: Corner) -> ThresholdModel:
    """The threshold model with every side state and edge that left_out names for playback marked.

    A marked table stays in the file, so that the playback check still
    measures it, and yoke wave and yoke sdf refuse to serve it. A table
    that the refinement marked keeps its mark unless a listed reason
    replaces it. Every playback and wave row of the cell and corner also
    goes into the model, so that it travels with the file.
    """
    own = [entry for entry in entries if entry.check in ("playback", "wave")
           and entry.corner == corner.name and entry.cell == model.cell]
    listed = {(entry.state, entry.edge): entry for entry in own if entry.check == "playback"}
    tables = []
    for table in model.tables:
        entry = listed.get((leftout.state_key(_label(table)), table.edge))
        tables.append(dataclasses.replace(table, left_out=table.left_out if entry is None else entry.reason))
    return dataclasses.replace(model, tables=tables, left_out=own)


def left_out_list(request: Request) -> Path:
    """The left-out list that a run reads, given or beside the cells folder."""
    return request.left_out or request.cells_folder.parent / "signoff" / "left_out"


def unlisted(miss, entries: list[leftout.Entry], corner: Corner, cell: str) -> bool:
    """A miss of the refinement that no row of left_out accepts.

    A Liberty miss (no edge) needs a liberty row on its arc, and a
    threshold model miss a playback row on its side state and edge.
    """
    if miss.edge is None:
        return (liberty_arc(miss), "") not in leftout.keys(entries, "liberty", corner.name, cell)
    return (leftout.state_key(miss.arc), miss.edge) not in leftout.keys(entries, "playback", corner.name, cell)


def liberty_arc(miss) -> str:
    """The arc of a Liberty miss as a liberty row names it, such as A->Y."""
    return miss.arc.split()[0]


def pending_row(cell: str, corner: Corner) -> str:
    """Sign-off's pending row for a cell left out of a corner."""
    return f"yoke:liberty:{cell}/{corner.name}/present"


def _label(table) -> str:
    held = ",".join(f"{name}={value}" for name, value in sorted(table.side_state.items()))
    return f"{table.related_pin}->{table.pin}" + (f"[{held}]" if held else "")


def _outputs(corner_folder: Path, cell: str) -> list[Path]:
    return [corner_folder / f"{cell}.lib", corner_folder / f"{cell}.mvtm.json",
            corner_folder / "verilog" / f"{cell}.v"]


def _remove_outputs(corner_folder: Path, cell: str) -> list[Path]:
    """Remove a cell's models of an earlier run, and return those that existed."""
    removed = []
    for path in _outputs(corner_folder, cell):
        if path.exists():
            path.unlink()
            removed.append(path)
    return removed


def _listed(items: list) -> str:
    """Items in an English list: A, A and B, or A, B and C."""
    words = [str(item) for item in items]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _clear_stopped(request: Request, places: list[Place]) -> str:
    """Remove a stopped run's run folders, and each corner folder that the run made while it is empty.

    Returns what the run removed and what it leaves in its output folder.
    """
    several = len(places) > 1
    for place in places:
        shutil.rmtree(place.run_folder, ignore_errors=True)
    emptied = [place.folder for place in places if place.made and remove_empty(place.folder)]
    removed = "its run folders" if several else "its run folder"
    if emptied:
        removed += f" and the corner folder{'s' if len(emptied) > 1 else ''} {_listed(emptied)} that it had " \
                   "made were removed"
    else:
        removed += " were removed" if several else " was removed"
    locks = f"the lock file{'s' if several else ''} in {request.out / 'run'}"
    kept = f"{locks} {'stay' if several else 'stays'}"
    if request.use_cache:
        kept = f"{locks} and the cache entries of finished jobs in {request.out / 'cache'} stay"
    return f"{removed}; {kept}"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def run(request: Request) -> int:
    started = time.monotonic()
    corners = request.corners
    names = [corner.name for corner in corners]
    if not corners or len(set(names)) < len(names):
        raise ValueError(f"a run needs one or more corners, each once, not {', '.join(names) or 'none'}")

    # inputs, checked before anything is written
    try:
        root = kit.pdk_root(request.pdk_root)
        models = kit.model_library(root)
        conventions = {process: kit.read_conventions(process, root)
                       for process in dict.fromkeys(corner.process for corner in corners)}
        stamp = kit.kit_stamp(root)
        cells = load_cells(request.cells_folder, request.names)
        simulator = version()
        entries = leftout.read(left_out_list(request), required=request.left_out is not None)
    except (kit.KitError, CellError, SimulationError, leftout.LeftOutError) as error:
        _error(str(error))
        return 2

    # Every corner's folder and lock is taken before any job starts, so a
    # busy corner refuses the whole run
    places: list[Place] = []
    try:
        for corner in corners:
            folder, run_root, made = prepare_output(request.out, corner)
            places.append(Place(corner, folder, run_root / corner.name, made))
        if request.use_cache:
            prepare_cache(request.out / "cache")
        for place in places:
            place.lock = lock_corner(request.out / "run", place.corner)
    except OutputError as error:
        for place in places:
            if place.lock is not None:
                place.lock.close()
            if place.made:
                remove_empty(place.folder)
        _error(str(error))
        return 2
    try:
        return _characterise(request, cells, places, conventions, models, stamp, simulator, started, entries)
    finally:
        for place in places:
            place.lock.close()


def _characterise(request, cells, places, conventions, models, stamp, simulator, started, entries) -> int:
    for place in places:
        corner = place.corner
        if corner.extrapolated:
            _error(("" if len(places) == 1 else f"{corner.name}: ") + f"{corner.temp:g} C lies outside -40 to "
                   "125 C; the models of this corner are marked as extrapolated")

    cache_folder = request.out / "cache" if request.use_cache else None
    settings = {place.corner: Setting(place.corner, conventions[place.corner.process], models, place.run_folder,
                                      cache_folder, simulator, stamp, request.keep_going)
                for place in places}
    jobs = plan(cells, request.jobs, [place.corner for place in places])
    workers = max(1, min(request.jobs, len(jobs)))
    try:
        finished = run_all(jobs, settings, workers)
    except Interrupted as stop:
        left = _clear_stopped(request, places)
        _error(f"stopped by {stop}; every worker and ngspice run was ended and no model was written ({left})")
        return 128 + stop.number
    except BrokenProcessPool:
        left = _clear_stopped(request, places)
        _error(f"a worker process died; every worker and ngspice run was ended and no model was written ({left})")
        return 1

    # Each corner is written as a run of its own would write it, and the
    # run's status is the worst of them
    status = 0
    for place in places:
        own = [(job, result) for job, result in finished if job.corner == place.corner]
        others = [other.corner for other in places if other is not place]
        status = max(status, _write_corner(request, cells, place, conventions[place.corner.process], own,
                                           workers, started, entries, others))
    return status


def _write_corner(request, cells, place, conventions, finished, workers, started, entries, others) -> int:
    corner, corner_folder, run_folder = place.corner, place.folder, place.run_folder

    def say(text: str) -> None:
        _error(f"{corner.name}: {text}" if others else text)

    results: list[CellResult] = []
    for cell in cells:
        own = [result for job, result in finished if job.cell.name == cell.name]
        results.append(assemble(cell, corner, own))

    # outputs
    status = 0
    missed = False
    written = []
    verilog_folder = corner_folder / "verilog"
    for result in results:
        for failure in result.failures:
            say(failure)
            status = 1
        dropped = [miss for miss in result.misses if miss.edge is None]
        for miss in dropped:
            key = f"liberty:{corner.name}:{result.cell}:{liberty_arc(miss)}"
            text = (f"left out {result.cell} at {corner.name} whole, because its arc {miss.arc} {miss.reason}; "
                    f"the pending list must hold {pending_row(result.cell, corner)}")
            if unlisted(miss, entries, corner, result.cell):
                missed = True
                say(f"{text}, and this fails the run until signoff/left_out lists {key} with its row in "
                       "signoff/pending")
            else:
                say(f"{text}, as signoff/left_out lists {key}")
        folder_fault = bool(result.failures) and not dropped and set(result.failures) <= set(result.folder_faults)
        if result.failures and not folder_fault:
            say(f"left out {result.cell} at {corner.name} whole, because a run failed; the pending list must "
                   f"hold {pending_row(result.cell, corner)} until it passes")
        if result.model is None and not result.failures and not dropped:
            status = 1
            say(f"{result.cell}: no model was made, because no arc of it has tables; the pending list must "
                   f"hold {pending_row(result.cell, corner)} until it passes")

        # A run that failed in its run folder says nothing of the cell, so
        # the cell keeps the models of an earlier run
        if folder_fault:
            kept = [path for path in _outputs(corner_folder, result.cell) if path.exists()]
            if kept:
                say(f"kept the earlier models of {result.cell}, because its run failed in the run folder, not "
                       "in the cell: " + ", ".join(str(path) for path in kept))
            else:
                say(f"{result.cell} has no models at {corner.name}, because its run failed in the run folder, "
                       "not in the cell; run yoke char on it again")
            continue

        # A cell left out keeps no model of an earlier run, which the corner
        # library would otherwise take in. ABC aborts on a library cell that
        # lacks one of its arcs, so a cell is never written in part.
        if result.model is None or result.failures or dropped:
            removed = _remove_outputs(corner_folder, result.cell)
            if removed:
                say(f"removed the earlier models of {result.cell}, because this run left it out, "
                       f"so the corner library holds no {result.cell}: "
                       + ", ".join(str(path) for path in removed))
            continue
        library = Library(library_name(corner, result.cell), corner, conventions, [result.model],
                          extrapolated=corner.extrapolated)
        thresholds = mark_left_out(result.thresholds, entries, corner)
        thresholds.netlist = netlist_digest(next(cell.netlist_text for cell in cells if cell.name == result.cell))
        try:
            _write_set([
                (corner_folder / f"{result.cell}.lib", lambda path: write_library(library, path)),
                (corner_folder / f"{result.cell}.mvtm.json", lambda path: write_model(thresholds, path)),
                (verilog_folder / f"{result.cell}.v", lambda path: write_verilog(result.model, corner, path)),
            ])
        except (YokeError, ValueError, OSError) as error:
            # A rename that failed part way may have left a mixed set, and the
            # corner library would take in an earlier one, so none is kept
            removed = _remove_outputs(corner_folder, result.cell)
            say(f"{result.cell}: its models were not written ({error})"
                   + (", so no file of it is left in the corner folder: removed "
                      + ", ".join(str(path) for path in removed) if removed else ""))
            result.failures.append(f"{result.cell}: models not written ({error})")
            status = 1
            continue
        written.append(result.cell)
        for miss in result.misses:
            if not unlisted(miss, entries, corner, result.cell):
                say(f"left out {result.cell} {miss.arc} {miss.edge} of the threshold model, as left_out "
                       f"lists: {miss.reason}")
            else:
                missed = True
                key = f"playback:{corner.name}:{result.cell}:{leftout.state_key(miss.arc)}:{miss.edge}"
                say(f"left out {result.cell} {miss.arc} {miss.edge} of the threshold model: {miss.reason}; "
                       f"this fails the run until signoff/left_out lists {key} with its row in signoff/pending")

    # The corner library of an earlier run may hold a cell that this run
    # refused, so it is removed rather than left stale
    corner_library = None
    refused = None
    if status == 0 or request.keep_going:
        try:
            corner_library = write_corner_library(corner_folder, corner, conventions)
        except MergeError as error:
            refused = error
            status = 1
            say(f"the corner library was not written, because {error}; remove that file, or run yoke char "
                   "again on its cell")
    stale = corner_folder / f"{library_name(corner)}.lib"
    if corner_library is None and stale.exists():
        stale.unlink()
        why = "no cell of the corner has models" if request.keep_going else \
            "a cell failed; run again with --keep-going to write one without the failed cells"
        if refused is not None:
            why = f"{refused.path.name} could not be merged"
        say(f"removed the earlier corner library {stale}, because {why}")

    listed = left_out_list(request)
    write_report(corner_folder / "report.md", corner, results, written, corner_library,
                 finished, workers, time.monotonic() - started, request.use_cache,
                 left_out=listed if listed.is_file() else None,
                 library_reason="a cell failed" if refused is None else str(refused), others=others)
    if status == 0:
        shutil.rmtree(run_folder, ignore_errors=True)
    return status or int(missed)
