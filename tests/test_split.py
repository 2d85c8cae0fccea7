# ---------------------------------------------------------------------------
# test_split.py
# Same models from one worker and from arc jobs
# ---------------------------------------------------------------------------

import functools
from pathlib import Path

import numpy as np
import pytest

from yoke import char, grid, kit
from yoke.build import Request, run
from yoke.cache import Point
from yoke.cells import derive_arcs, load_cells
from yoke.deck import states_of
from yoke.jobs import plan
from yoke.measure import LADDER
from yoke.model import Corner
from yoke.ngspice import version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)
CELL   = "nand2_1"

# The build reads a list of its own, so that the comparison does not
# depend on the rows of signoff/left_out
LEFT_OUT = Path(__file__).resolve().parent / "cases" / "left_out_none"

# A small corner of the grid, where a few points meet the bound, so that
# the two builds stay short and still run the max_capacitance search,
# midpoints and a round of splits
SLEWS    = (10e-12, 25e-12, 60e-12)
LOADS    = (0.5e-15, 2e-15, 8e-15)
EXTRA    = (16e-15,)
AXIS_CAP = 5


def small_axes(conventions, maximum):
    return np.array(SLEWS), np.array(LOADS), np.array(EXTRA)


@pytest.fixture()
def small_grid(monkeypatch):
    monkeypatch.setattr(char, "base_axes", small_axes)
    monkeypatch.setattr(char, "LOW_LOADS", (0.1e-15,))
    monkeypatch.setattr(char, "EXTRA_CAP", 0)
    monkeypatch.setattr(grid, "refine", functools.partial(grid.refine, cap=AXIS_CAP))


def build(out: Path, workers: int) -> tuple[int, dict[str, bytes]]:
    status = run(Request(CELLS, CORNER, out, [CELL], jobs=workers, use_cache=False,
                         left_out=LEFT_OUT))
    folder = out / CORNER.name
    names = [f"sky130_fd_sc_hd__{CELL}.lib", f"sky130_fd_sc_hd__{CELL}.mvtm.json"]
    missing = [name for name in names if not (folder / name).is_file()]
    assert not missing, f"-j {workers} wrote no {', '.join(missing)} in {folder} (status {status})"
    return status, {name: (folder / name).read_bytes() for name in names}


def differing_lines(first: bytes, second: bytes) -> list[int]:
    lines = [first.decode().splitlines(), second.decode().splitlines()]
    count = max(len(text) for text in lines)
    padded = [text + [None] * (count - len(text)) for text in lines]
    return [number + 1 for number, (one, two) in enumerate(zip(*padded)) if one != two]


# ---------------------------------------------------------------------------
# Job split
# ---------------------------------------------------------------------------


def test_one_worker_keeps_the_cell_whole_and_four_split_it_into_arc_jobs():
    cell = load_cells(CELLS, [CELL])
    assert [job.arcs for job in plan(cell, 1)] == [None]
    split = plan(cell, 4)
    assert sorted(job.arcs for job in split) == [(0,), (1,)]
    assert sorted(job.searches for job in split) == [False, True]


def test_differing_lines_are_counted_in_either_order_and_by_length():
    assert differing_lines(b"a\nb\nc\n", b"a\nb\nc\n") == []
    assert differing_lines(b"a\nb\nc\n", b"a\nx\nc\n") == [2]
    assert differing_lines(b"a\nx\nc\n", b"a\nb\nc\n") == [2]
    assert differing_lines(b"a\nb\n", b"a\nb\nc\n") == [3]
    assert differing_lines(b"a\nb\nc\n", b"a\nb\n") == [3]


def test_one_worker_and_four_write_the_same_models(small_grid, tmp_path):
    whole_status, whole = build(tmp_path / "one", 1)
    split_status, split = build(tmp_path / "four", 4)
    assert (whole_status, split_status) == (0, 0)
    found = {name: differing_lines(text, split[name]) for name, text in whole.items()}
    found = {name: lines for name, lines in found.items() if lines}
    assert not found, "; ".join(f"{name}: {len(lines)} lines differ between -j 1 and -j 4, first at line {lines[0]}"
                                for name, lines in found.items())


# ---------------------------------------------------------------------------
# Estimates from the cache
# ---------------------------------------------------------------------------


@pytest.fixture()
def worker(tmp_path):
    root = kit.pdk_root()
    cell = load_cells(CELLS, [CELL])[0]
    worker = char.Characteriser(cell, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                                tmp_path, None, version(), kit.kit_stamp(root))
    yield worker
    worker.close()


def made_up_point(scale: float) -> Point:
    return Point(scale * (LADDER + 0.1), scale * (2.0 * LADDER + 0.1), 1e-15, 1e-15)


def test_a_cached_point_counts_once_for_the_estimates_as_a_simulated_one(worker):
    state = states_of(derive_arcs(worker.cell)[0])[0]
    near, far = made_up_point(100e-12), made_up_point(400e-12)
    worker.cache.points[f"{state.label}|{20e-12:.6e}|{2e-15:.6e}"] = near
    worker.cache.points[f"{state.label}|{20e-12:.6e}|{50e-15:.6e}"] = far
    empty = worker._estimate(state, 20e-12, 3e-15)

    assert worker.point(state, 20e-12, 50e-15) is far
    assert worker.point(state, 20e-12, 2e-15) is near
    assert worker.point(state, 20e-12, 2e-15) is near
    assert list(worker.estimates[state].values()) == [worker._seen(20e-12, 50e-15, far),
                                                      worker._seen(20e-12, 2e-15, near)]
    assert worker._estimate(state, 20e-12, 3e-15) != empty
    assert worker.transients == 0 and worker.cache.hits == 3


def test_an_estimate_takes_the_nearest_point_in_either_order(worker):
    state = states_of(derive_arcs(worker.cell)[0])[0]
    near, far = made_up_point(100e-12), made_up_point(400e-12)
    keys = {value: f"{state.label}|{20e-12:.6e}|{value:.6e}" for value in (2e-15, 50e-15)}
    worker.cache.points.update({keys[2e-15]: near, keys[50e-15]: far})

    worker.point(state, 20e-12, 2e-15)
    worker.point(state, 20e-12, 50e-15)
    first = worker._estimate(state, 20e-12, 3e-15)
    worker.estimates = {}
    worker.point(state, 20e-12, 50e-15)
    worker.point(state, 20e-12, 2e-15)
    assert worker._estimate(state, 20e-12, 3e-15) == first
    assert first.spacing * 1e12 == pytest.approx(
        char.EARLY_SHARE * worker._seen(20e-12, 2e-15, near).onset * 1e12, abs=1e-9)
