# ---------------------------------------------------------------------------
# corners.py
# Ring corners, their left-out arcs and one pool
# ---------------------------------------------------------------------------

from __future__ import annotations

import multiprocessing
import re
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import leftout
from ..errors import YokeError
from ..jobs import available_cores, start_worker
from ..mvtm import read_model
from ..sdf import library_name_of
from ..wave import BAND_NAMES, BAND_REACH, resistance_band, sink_resistance

# A left-out corner's row is sign-off's own for a corner whose libraries
# ring.toml drops, so the one row serves the ring checks and sign-off
PENDING_PREFIX = "ring:liberty:"
PENDING_SUFFIX = "/present"
LIBRARY_CELL   = re.compile(r'^\s*cell\s*\(\s*"?([^"\s()]+)"?\s*\)\s*\{', re.MULTILINE)


class CornerError(YokeError):
    pass


# ---------------------------------------------------------------------------
# Ring arcs and the corners that leave them out
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class RingArc:
    """One stage of the loop: its cell's arc and the net that it drives."""
    instance: str
    cell: str
    arc: str
    net: str
    resistance: float


def ring_arcs(netlist: Path, spef: Path, cells: Path, work: Path) -> list[RingArc]:
    """The loop's arcs from the netlist and SPEF, each with its net's largest resistance to a sink (ohm)."""
    from ..ring import read_ring

    ring = read_ring(netlist, spef, cells, work)
    arcs = []
    for stage in ring.stages:
        net = ring.net(stage.instance, stage.output)
        wire = ring.spef.nets[net]
        network = wire.loaded({pin: 0.0 for pin in wire.sinks})
        arcs.append(RingArc(stage.instance, stage.cell.name, f"{stage.input}->{stage.output}", net,
                            sink_resistance(network)))
    return arcs


def library_cells(path: Path) -> set[str]:
    return set(LIBRARY_CELL.findall(Path(path).read_text(errors="replace")))


def left_out_reasons(folder: Path, arcs: list[RingArc], entries: list[leftout.Entry],
                     source: str = "signoff/left_out") -> list[str]:
    """Why a corner folder cannot hold the ring, one line each; none when it can.

    A ring cell that the corner library lacks, or whose Liberty file or
    threshold model the folder lacks, takes the corner out, and so does a
    ring arc that a wave row of the list or of the cell's threshold
    model leaves out for the band of the net that the arc drives, or whose
    table the model marks as left out.
    """
    folder = Path(folder)
    corner = folder.name
    library = folder / f"{library_name_of(corner)}.lib"
    if not library.is_file():
        raise CornerError(f"corner library {library} not found; run yoke char for corner {corner} first")
    present = library_cells(library)

    # Cells of the ring, in the corner library and by their own files
    reasons = []
    for cell in sorted({arc.cell for arc in arcs}):
        files = [path.name for path in (folder / f"{cell}.lib", folder / f"{cell}.mvtm.json") if not path.is_file()]
        if cell in present and not files:
            continue
        rows = [entry for entry in entries if entry.check == "liberty" and entry.corner == corner
                and entry.cell == cell]
        why = "; ".join(f"{source} lists {entry.key}: {entry.reason}" for entry in rows) or \
            f"no liberty row of {source} names it, so its characterisation failed (see {folder / 'report.md'})"
        where = f"the corner library {library.name} holds no {cell}" if cell not in present else \
            f"the corner folder holds no {' and no '.join(files)}"
        reasons.append(f"{where}, a cell of the ring: {why}")
    if reasons:
        return reasons

    # Arcs of the loop, by the band of each driven net
    for arc in arcs:
        path = folder / f"{arc.cell}.mvtm.json"
        try:
            model = read_model(path)
        except (YokeError, ValueError) as error:
            raise CornerError(f"threshold model {path} cannot be read ({error}); run yoke char for corner "
                              f"{corner} again") from None
        related, _, pin = arc.arc.partition("->")
        for table in model.tables:
            if table.related_pin == related and table.pin == pin and table.left_out is not None:
                held = ",".join(f"{name}={value}" for name, value in sorted(table.side_state.items()))
                reasons.append(f"{arc.cell} {arc.arc}{f' [{held}]' if held else ''} {table.edge} of {arc.instance} "
                               f"is left out of its threshold model at {corner}: {table.left_out}")
        band = resistance_band(arc.resistance)
        for rows, named in ((entries, source), (model.left_out, f"the threshold model {path.name}")):
            for entry in rows:
                if (entry.check != "wave" or entry.corner != corner or entry.cell != arc.cell
                        or entry.state != arc.arc):
                    continue
                listed = resistance_band(sink_resistance(entry.shape()))
                if listed <= band:
                    reasons.append(
                        f"{arc.cell} {arc.arc} {entry.edge} of {arc.instance} is left out at {corner} for "
                        f"{BAND_REACH[listed]} by {named} ({entry.load} at {entry.slew}, in the band "
                        f"{BAND_NAMES[listed]}: {entry.reason}), and net {arc.net} has {arc.resistance:.1f} ohm "
                        f"to a sink, in the band {BAND_NAMES[band]}")
    return list(dict.fromkeys(reasons))


def read_lists(cells: Path, left_out: Path | None, pending: Path | None) -> tuple[list, str, set[str] | None, Path]:
    """The left-out rows and the pending list's keys, each list beside the cells folder unless given.

    A pending list that is neither given nor found gives no keys, which
    fails only a corner that is left out.
    """
    signoff = Path(cells).parent / "signoff"
    listed = left_out or signoff / "left_out"
    entries = leftout.read(listed, required=left_out is not None)
    pending_path = pending or signoff / "pending"
    keys = leftout.pending_keys(pending_path) if pending is not None or pending_path.is_file() else None
    return entries, str(listed), keys, pending_path


def pending_key(corner: str) -> str:
    return PENDING_PREFIX + corner + PENDING_SUFFIX


def pending_misses(corner: str, reasons: list[str], pending: set[str] | None, path: Path) -> list[str]:
    """A left-out corner must stand on the pending list, and a corner that is not must not."""
    key = pending_key(corner)
    if reasons and (pending is None or key not in pending):
        listed = "which is missing" if pending is None else "which holds no such row"
        return [f"{corner} is left out of the ring, but the pending list {path} ({listed}) must hold a row {key} "
                "with the arc and its measured error; add it, or characterise the corner again"]
    if not reasons and pending is not None and key in pending:
        return [f"{path} holds the row {key}, but nothing of the ring is left out at {corner}; remove the row"]
    return []


# ---------------------------------------------------------------------------
# Pool over corners
# ---------------------------------------------------------------------------


@dataclass
class Job:
    """One run of a corner; then gives the runs that follow from its result, which go to the pool at once."""
    corner: str
    name: str
    function: Callable
    arguments: tuple
    then: Callable[[object], list["Job"]] | None = None


@dataclass
class Outcome:
    result: object = None
    error: str | None = None
    seconds: float = 0.0
    kind: str = ""


@dataclass
class Ledger:
    outcomes: dict[tuple[str, str], Outcome] = field(default_factory=dict)

    def seconds(self, corner: str) -> float:
        return sum(outcome.seconds for (owner, _), outcome in self.outcomes.items() if owner == corner)

    def errors(self, corner: str) -> list[str]:
        return [f"{job} run: {outcome.error}" for (owner, job), outcome in self.outcomes.items()
                if owner == corner and outcome.error is not None]


def _timed(function: Callable, arguments: tuple) -> tuple[object, str | None, float, str]:
    began = time.perf_counter()
    try:
        return function(*arguments), None, time.perf_counter() - began, ""
    except (YokeError, ValueError, OSError) as error:
        return None, str(error), time.perf_counter() - began, type(error).__name__


def workers(jobs: int | None, width: int) -> int:
    return max(1, min(jobs or available_cores(), width))


def run_jobs(jobs: list[Job], count: int) -> Ledger:
    """Every job and the jobs that follow from it in one pool of forked workers, one ngspice run each.

    A job that follows another is submitted as soon as the other ends, so
    a worker never waits for a corner while another corner has work.
    """
    ledger = Ledger()
    if not jobs:
        return ledger
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=count, mp_context=context, initializer=start_worker) as pool:
        running = {}

        def submit(job: Job) -> None:
            try:
                running[pool.submit(_timed, job.function, job.arguments)] = job
            except RuntimeError as error:
                ledger.outcomes[(job.corner, job.name)] = Outcome(error=f"the pool cannot take the run ({error})")

        for job in jobs:
            submit(job)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                try:
                    result, error, seconds, kind = future.result()
                except Exception as crash:
                    result, error, seconds, kind = None, f"the worker failed ({type(crash).__name__}: {crash})", \
                        0.0, type(crash).__name__
                ledger.outcomes[(job.corner, job.name)] = Outcome(result, error, seconds, kind)
                if error is not None or job.then is None:
                    continue
                try:
                    following = job.then(result)
                except YokeError as problem:
                    ledger.outcomes[(job.corner, job.name)].error = str(problem)
                    continue
                for next_job in following:
                    submit(next_job)
    return ledger
