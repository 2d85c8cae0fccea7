# ---------------------------------------------------------------------------
# jobs.py
# Job plan and worker pool of yoke char
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import multiprocessing
import os
import resource
import signal
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .cache import section_file
from .cells import CellError, CellSpec, derive_arcs
from .char import JobResult, run_job
from .deck import arc_label, transistor_count
from .errors import YokeError
from .model import Corner


# A model load of about 7 s, in cost units of side states times
# transistors, of which a22oi_1 took about 3.5 s each at -j 7
MODEL_LOAD_COST = 2


class Interrupted(YokeError):
    def __init__(self, number: int):
        self.number = number
        super().__init__(signal.Signals(number).name)


@dataclass(frozen=True)
class Job:
    cell: CellSpec
    arcs: tuple[int, ...] | None
    searches: bool
    cost: float
    corner: Corner | None = None

    @property
    def folder_name(self) -> str:
        if self.arcs is None:
            return self.cell.name
        arcs = derive_arcs(self.cell)
        return self.cell.name + "." + section_file(arc_label(arcs[self.arcs[0]]))[:-len(".json")]


@dataclass(frozen=True)
class Setting:
    corner: object
    conventions: object
    models: Path
    run_folder: Path
    cache_folder: Path | None
    simulator: str
    stamp: str
    keep_going: bool


def available_cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------


def side_states(cell: CellSpec) -> int:
    try:
        return sum(len(arc.side_states) for arc in derive_arcs(cell))
    except CellError:
        return 0


def plan(cells: list[CellSpec], workers: int, corners: list[Corner | None] = (None,)) -> list[Job]:
    """One job per cell and corner, with cells split into arc jobs where that pays.

    A cell is split while workers outnumber jobs, and also while its cost
    passes an even share of all the work of every corner by more than the
    model loads that its split adds, because such a cell would set the wall
    time alone. The cell with the most side states is split first, at the
    corners in their given order. The costliest arc job of a split cell
    searches the maximum load and the others of its corner wait for it, so
    it is placed ahead of them. Jobs are ordered by expected cost, side
    states times transistors, largest first, with equal jobs of the corners
    taken in turn.
    """
    if workers < 1:
        raise ValueError(f"{workers} workers cannot run a job")
    if len(set(corners)) < len(corners):
        raise ValueError("a corner is given twice")
    costs = {cell.name: side_states(cell) * transistor_count(cell) for cell in cells}
    share = sum(costs.values()) * len(corners) / workers
    positions = {corner: position for position, corner in enumerate(corners)}
    whole = {(position, cell.name): Job(cell, None, True, costs[cell.name], corner)
             for position, corner in enumerate(corners) for cell in cells}
    split: dict[tuple[int, str], list[Job]] = {}
    count = len(whole)
    for cell, position in sorted(((cell, position) for position in range(len(corners)) for cell in cells),
                                 key=lambda pair: (-side_states(pair[0]), pair[0].name, pair[1])):
        arcs = derive_arcs(cell) if side_states(cell) else []
        if len(arcs) < 2:
            continue
        added = (len(arcs) - 1) * MODEL_LOAD_COST
        if count >= workers and costs[cell.name] - share <= added:
            continue
        devices = transistor_count(cell)
        arc_costs = [len(arc.side_states) * devices for arc in arcs]
        searcher = arc_costs.index(max(arc_costs))
        split[position, cell.name] = [Job(cell, (index,), index == searcher, cost, corners[position])
                                      for index, cost in enumerate(arc_costs)]
        count += len(arcs) - 1

    jobs = [job for position in range(len(corners)) for cell in cells
            for job in split.get((position, cell.name), [whole[position, cell.name]])]
    return sorted(jobs, key=lambda job: (-job.cost, not job.searches, job.cell.name, job.arcs or (),
                                         positions[job.corner]))


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

# Maximum load of each split cell and corner, handed from its searching arc
# job to the rest
_BOARD: dict[tuple, tuple] = {}


def start_worker(board: dict[tuple, tuple] | None = None) -> None:
    """Set up a pool worker of yoke char or of a check.

    The main process alone answers an interrupt, and it ends the workers
    with SIGTERM, on which a worker kills its ngspice runs at once.
    """
    _BOARD.update(board or {})
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)
    ngspice.die_with_parent(signal.SIGTERM)


def _stop_worker(number, frame) -> None:
    ngspice.stop_all()
    os._exit(128 + number)


def _board_key(job: Job) -> tuple:
    return (None if job.corner is None else job.corner.name, job.cell.name)


def _publisher(key: tuple):
    def publish(value: float | None) -> None:
        event, shared = _BOARD[key]
        shared.value = math.nan if value is None else value
        event.set()
    return publish


def _waiter(key: tuple):
    def wait_for() -> float | None:
        event, shared = _BOARD[key]
        event.wait()
        return None if math.isnan(shared.value) else float(shared.value)
    return wait_for


def cpu_seconds() -> float:
    """User and system time of this process and of its children that were waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def execute(job: Job, setting: Setting) -> JobResult:
    """Run one job and add its CPU time, ngspice included, to its figures.

    A worker runs one job at a time and every ngspice run of a job is
    waited for before it returns, so the difference of the counts before
    and after is the job's own.
    """
    key = _board_key(job)
    split = job.arcs is not None
    before = cpu_seconds()
    result = run_job(job.cell, setting.corner, setting.conventions, setting.models,
                     setting.run_folder / job.folder_name, setting.cache_folder, setting.simulator,
                     setting.stamp, setting.keep_going,
                     arc_indices=None if job.arcs is None else list(job.arcs),
                     max_load_from=_waiter(key) if split and not job.searches else None,
                     publish=_publisher(key) if split and job.searches else None)
    result.stats["cpu_seconds"] = cpu_seconds() - before
    return result


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------


def _progress(setting: Setting, result: JobResult, done: int, total: int) -> None:
    stats = result.stats
    print(f"yoke char: {setting.corner.name}: {result.label}: {stats.get('transients', 0)} transients, "
          f"{stats.get('seconds', 0.0):.1f} s ({done} of {total} jobs done)", flush=True)


def _raise_interrupt(number, frame) -> None:
    raise Interrupted(number)


def run_all(jobs: list[Job], settings: dict, workers: int) -> list[tuple[Job, JobResult]]:
    """Run every job in one pool and return the results in the order of the plan.

    settings maps each job's corner to the Setting of that corner. SIGINT
    and SIGTERM end every worker and ngspice process and raise Interrupted.
    """
    missing = sorted({str(job.corner) for job in jobs if job.corner not in settings})
    if missing:
        raise ValueError(f"no setting for the corner of a job: {', '.join(missing)}")
    previous = {number: signal.signal(number, _raise_interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        if workers <= 1 or len(jobs) <= 1:
            return _serial(jobs, settings)
        return _pooled(jobs, settings, min(workers, len(jobs)))
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def _serial(jobs: list[Job], settings: dict) -> list[tuple[Job, JobResult]]:
    if any(job.arcs is not None and not job.searches for job in jobs):
        raise ValueError("a split cell needs a pool of workers")
    results = []
    try:
        for job in jobs:
            result = execute(job, settings[job.corner])
            results.append((job, result))
            _progress(settings[job.corner], result, len(results), len(jobs))
    except BaseException:
        ngspice.stop_all()
        raise
    return results


def _pooled(jobs: list[Job], settings: dict, workers: int) -> list[tuple[Job, JobResult]]:
    context = multiprocessing.get_context("fork")
    board = {_board_key(job): (context.Event(), context.Value("d", math.nan))
             for job in jobs if job.arcs is not None}
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context,
                               initializer=start_worker, initargs=(board,))
    futures = {}
    results: dict[int, JobResult] = {}
    try:
        # Submission order is the plan's, so a searching arc job always
        # starts before the arc jobs that wait for its maximum load
        for index, job in enumerate(jobs):
            futures[pool.submit(execute, job, settings[job.corner])] = index
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                index = futures[future]
                results[index] = future.result()
                _progress(settings[jobs[index].corner], results[index], len(results), len(jobs))
    except BaseException:
        _end_pool(pool)
        raise
    pool.shutdown(wait=True)
    return [(job, results[index]) for index, job in enumerate(jobs)]


def _end_pool(pool: ProcessPoolExecutor) -> None:
    """Stop every worker now; each kills its own ngspice runs on SIGTERM."""
    processes = list(getattr(pool, "_processes", {}).values())
    for process in processes:
        if process.is_alive():
            process.terminate()
    for process in processes:
        process.join()
    pool.shutdown(wait=False, cancel_futures=True)
    ngspice.stop_all()
