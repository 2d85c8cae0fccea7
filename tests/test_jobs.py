# ---------------------------------------------------------------------------
# test_jobs.py
# Job plan, arc jobs and their cache files
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from yoke import char, kit
from yoke.cache import section_file
from yoke.cells import derive_arcs, load_cells
from yoke.deck import arc_label, transistor_count
from yoke.jobs import MODEL_LOAD_COST, plan, side_states
from yoke.model import Corner
from yoke.ngspice import version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)


@pytest.fixture(scope="module")
def seven():
    return load_cells(CELLS)


def names(jobs):
    return [(job.cell.short, job.arcs) for job in jobs]


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------


def test_side_states_and_devices_of_the_library(seven):
    counted = {cell.short: (side_states(cell), transistor_count(cell)) for cell in seven}
    assert counted["aoi22_1"] == (12, 8)
    assert counted["inv_1"] == (1, 2)
    assert counted["inv_8"] == (1, 16)


def test_seven_cells_on_two_workers_make_seven_whole_jobs(seven):
    jobs = plan(seven, 2)
    assert len(jobs) == 7
    assert all(job.arcs is None and job.searches for job in jobs)
    assert sorted(job.cell.short for job in jobs) == sorted(cell.short for cell in seven)


def test_eight_workers_split_aoi22_first(seven):
    jobs = plan(seven, 8)
    assert jobs[0].cell.short == "aoi22_1" and jobs[0].arcs == (0,) and jobs[0].searches
    arcs = [job for job in jobs if job.cell.short == "aoi22_1"]
    assert sorted(job.arcs for job in arcs) == [(0,), (1,), (2,), (3,)]
    assert [job.searches for job in arcs] == [True, False, False, False]


def test_eight_workers_split_every_cell_well_above_an_even_share(seven):
    # The whole library costs 240 units, so a share on eight workers is 30
    jobs = plan(seven, 8)
    split = {job.cell.short for job in jobs if job.arcs is not None}
    assert split == {"aoi22_1", "mux2i_1", "xor2_1"}
    assert len(jobs) == 4 + 4 + 4 + 4


@pytest.mark.parametrize("workers, split", [
    (2, set()),
    (3, {"aoi22_1"}),
    (4, {"aoi22_1"}),
    (5, {"aoi22_1", "mux2i_1"}),
    (7, {"aoi22_1", "mux2i_1"}),
])
def test_a_cell_is_split_when_it_costs_well_over_a_share(seven, workers, split):
    # Shares are 120, 80, 60, 48 and 34.3 units, and a split into four arc
    # jobs adds three model loads of 2 units: mux2i_1 (60) is split from
    # five workers on, and xor2_1 (40) passes 34.3 by less than 6 on seven
    jobs = plan(seven, workers)
    assert {job.cell.short for job in jobs if job.arcs is not None} == split


def test_a_cell_just_past_its_share_and_loads_is_split(seven):
    by_name = {cell.short: cell for cell in seven}
    nand3, nand2, inv_1 = by_name["nand3_1"], by_name["nand2_1"], by_name["inv_1"]

    # the ring cells on two workers: 18 + 8 + 2 units, a share of 14, and
    # nand3_1 passes it by 4, which its two more model loads cost
    assert all(job.arcs is None for job in plan([nand3, nand2, inv_1], 2))

    # 18 + 8 units: a share of 13, passed by 5, so nand3_1 is split
    jobs = plan([nand3, nand2], 2)
    assert sorted(job.arcs for job in jobs if job.cell is nand3) == [(0,), (1,), (2,)]
    assert all(job.arcs is None for job in jobs if job.cell is nand2)


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_that_carries_most_of_the_work_is_split_on_two_workers(seven, order):
    by_name = {cell.short: cell for cell in seven}
    jobs = plan([by_name["inv_1"], by_name["nand3_1"]][::order], 2)
    assert names(jobs) == [("nand3_1", (0,)), ("nand3_1", (1,)), ("nand3_1", (2,)), ("inv_1", None)]
    assert [job.searches for job in jobs] == [True, False, False, True]


def test_readme_states_what_the_plan_does_on_two_workers(seven):
    by_name = {cell.short: cell for cell in seven}
    readme = " ".join((CELLS.parent / "README.md").read_text().split())
    assert "On two workers no cell is split" not in readme

    # seven cells: a22oi_1 costs 96 units against a share of 120
    cost = {cell.short: side_states(cell) * transistor_count(cell) for cell in seven}
    assert (cost["aoi22_1"], sum(cost.values()) / 2) == (96, 120.0)
    assert "On two workers the seven cells run as seven whole jobs, because a22oi_1 costs 96 units against " \
        "a share of 120" in readme
    assert all(job.arcs is None for job in plan(seven, 2))

    # inv_1 with nand3_1: a share of 10, passed by 8 against two added loads of 2 units
    assert ((cost["inv_1"] + cost["nand3_1"]) / 2, cost["nand3_1"] - 10, 2 * MODEL_LOAD_COST) == (10.0, 8, 4)
    assert "inv_1 with nand3_1 runs as inv_1 and three arc jobs of nand3_1, which passes its share of 10 units " \
        "by 8 against 4 for its two added model loads" in readme
    jobs = plan([by_name["inv_1"], by_name["nand3_1"]], 2)
    assert sorted(names(jobs), key=str) == sorted([("inv_1", None), ("nand3_1", (0,)), ("nand3_1", (1,)),
                                                   ("nand3_1", (2,))], key=str)


def test_the_costliest_arc_searches_even_when_it_is_not_the_first(seven):
    # Y = !((A1&A2)|B1|C1): A1 and A2 have one side state, B1 and C1 three
    template = next(cell for cell in seven if cell.short == "aoi22_1")
    cell = dataclasses.replace(
        template, name="nokit_a211oi_1", short="a211oi_1", inputs=["A1", "A2", "B1", "C1"],
        functions={"Y": "!((A1&A2)|B1|C1)"})
    jobs = [job for job in plan([cell], 2) if job.cell is cell]
    assert [job.arcs for job in jobs if job.searches] == [(2,)]
    assert jobs[0].searches
    assert sorted(job.arcs for job in jobs) == [(0,), (1,), (2,), (3,)]


def test_many_workers_split_every_cell_with_two_arcs(seven):
    jobs = plan(seven, 64)
    whole = {job.cell.short for job in jobs if job.arcs is None}
    assert whole == {"inv_1", "inv_8"}


def test_searching_job_runs_before_the_jobs_that_wait_for_it(seven):
    for workers in (8, 11, 64):
        jobs = plan(seven, workers)
        for cell in {job.cell.name for job in jobs if job.arcs is not None}:
            positions = [index for index, job in enumerate(jobs) if job.cell.name == cell]
            assert jobs[positions[0]].searches
            assert sum(jobs[index].searches for index in positions) == 1


def test_larger_jobs_go_first_in_either_cell_order(seven):
    forward = plan(seven, 2)
    backward = plan(list(reversed(seven)), 2)
    assert names(forward) == names(backward)
    assert forward[0].cell.short == "aoi22_1"
    costs = [job.cost for job in forward]
    assert costs == sorted(costs, reverse=True)


def test_no_worker_is_refused(seven):
    with pytest.raises(ValueError, match="workers"):
        plan(seven, 0)


# ---------------------------------------------------------------------------
# Plan over corners
# ---------------------------------------------------------------------------

RING    = ("inv_1", "nand2_1", "nand3_1")
SS      = Corner("ss", 1.6, 25.0)
FF      = Corner("ff", 1.95, 25.0)
EIGHT   = [Corner(process, vdd, 25.0) for process in ("tt", "ss", "ff") for vdd in (1.6, 1.8, 1.95)
           if (process, vdd) != ("tt", 1.8)]


def ring(seven):
    return [cell for cell in seven if cell.short in RING]


def test_every_cell_is_planned_once_at_every_corner(seven):
    jobs = plan(ring(seven), 2, [CORNER, SS])
    assert sorted((job.corner.name, job.cell.short) for job in jobs) == sorted(
        (corner.name, short) for corner in (CORNER, SS) for short in RING)
    assert all(job.arcs is None for job in jobs)


def test_equal_jobs_of_the_corners_are_taken_in_turn(seven):
    jobs = plan(ring(seven), 2, [SS, CORNER, FF])
    assert [(job.cell.short, job.corner) for job in jobs] == [
        (short, corner) for short in ("nand3_1", "nand2_1", "inv_1") for corner in (SS, CORNER, FF)]


@pytest.mark.parametrize("corners, split", [
    ([CORNER], {"nand3_1"}),
    ([CORNER, SS], set()),
])
def test_the_share_counts_the_work_of_every_corner(seven, corners, split):
    # inv_1 with nand3_1 on two workers: a share of 10 units at one corner,
    # passed by 8 against 4 for two added loads, and of 20 at two corners
    by_name = {cell.short: cell for cell in seven}
    jobs = plan([by_name["inv_1"], by_name["nand3_1"]], 2, corners)
    assert {job.cell.short for job in jobs if job.arcs is not None} == split


@pytest.mark.parametrize("workers", [2, 8])
def test_the_ring_cells_at_eight_corners_run_whole(seven, workers):
    # 28 units a corner, 224 in all: a share of 28 on eight workers, which
    # nand3_1 (18) does not pass
    jobs = plan(ring(seven), workers, EIGHT)
    assert len(jobs) == 24 and all(job.arcs is None for job in jobs)
    assert [job.cell.short for job in jobs[:8]] == ["nand3_1"] * 8
    assert [job.corner for job in jobs[:8]] == EIGHT


def test_many_workers_split_a_cell_at_each_corner_with_its_own_search(seven):
    jobs = plan(ring(seven), 64, [CORNER, SS])
    for corner in (CORNER, SS):
        for short in ("nand2_1", "nand3_1"):
            own = [index for index, job in enumerate(jobs) if job.corner == corner and job.cell.short == short]
            assert len(own) == (2 if short == "nand2_1" else 3)
            assert jobs[own[0]].searches and sum(jobs[index].searches for index in own) == 1


def test_reversed_corners_give_the_same_jobs_in_turn(seven):
    forward = plan(ring(seven), 4, [CORNER, SS])
    backward = plan(ring(seven), 4, [SS, CORNER])
    assert sorted(names(forward)) == sorted(names(backward))
    assert [job.corner for job in forward[:2]] == [CORNER, SS]
    assert [job.corner for job in backward[:2]] == [SS, CORNER]


def test_a_corner_given_twice_is_refused(seven):
    with pytest.raises(ValueError, match="a corner is given twice"):
        plan(ring(seven), 2, [CORNER, SS, Corner("tt", 1.80, 25)])


# ---------------------------------------------------------------------------
# Two arc jobs of one cell share a cache folder
# ---------------------------------------------------------------------------


@pytest.fixture
def small_grid(monkeypatch):
    def unrefined(slews, loads, simulate, on_round=None, **limits):
        origins = char.grid.Origins({float(value): char.grid.Origin(0) for value in slews},
                                    {float(value): char.grid.Origin(0) for value in loads})
        if on_round is not None:
            on_round(origins)
        tables = simulate(slews, loads)
        middle = {name: 0.25 * (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:])
                  for name, table in tables.items()}
        return char.grid.Refinement(np.asarray(slews), np.asarray(loads), tables, middle, 0)

    monkeypatch.setattr(char, "BASE_SLEWS", 2)
    monkeypatch.setattr(char, "BASE_LOADS", 2)
    monkeypatch.setattr(char, "EXTRA_LOADS", 1)
    monkeypatch.setattr(char.grid, "refine", unrefined)
    monkeypatch.setattr(char.Characteriser, "max_load", lambda self, states: 20e-15)


def test_two_arc_jobs_write_and_read_back_their_own_cache_files(tmp_path, small_grid):
    root = kit.pdk_root()
    nand = load_cells(CELLS, ["nand2_1"])[0]
    conventions = kit.read_conventions("tt", root)
    models = kit.model_library(root)
    setting = (CORNER, conventions, models)
    arcs = derive_arcs(nand)
    cache = tmp_path / "cache"

    def job(index, folder, **sync):
        return char.run_job(nand, *setting, tmp_path / folder, cache, version(), kit.kit_stamp(root),
                            arc_indices=[index], **sync)

    handed = []
    first = job(0, "first", publish=handed.append)
    second = job(1, "second", max_load_from=lambda: handed[0])
    assert handed == [20e-15]
    assert not first.failures and not second.failures
    assert first.stats["transients"] > 0 and second.stats["transients"] > 0

    files = sorted(path.name for path in cache.rglob("*.json"))
    assert files == sorted(section_file(arc_label(arc)) for arc in arcs)

    again_first = job(0, "again_first", publish=handed.append)
    again_second = job(1, "again_second", max_load_from=lambda: handed[0])
    assert again_first.stats["transients"] == 0 and again_second.stats["transients"] == 0
    for before, after in ((first, again_first), (second, again_second)):
        assert [table.times.tolist() for table in after.arcs[0].thresholds] == \
            [table.times.tolist() for table in before.arcs[0].thresholds]
    assert first.arcs[0].thresholds[0].related_pin == "A"
    assert second.arcs[0].thresholds[0].related_pin == "B"

    cell = char.assemble(nand, CORNER, [first, second])
    assert cell.failures == []
    assert [arc.related_pin for arc in cell.model.arcs] == ["A", "B"]
    assert [pin.name for pin in cell.model.inputs] == ["A", "B"]


def test_a_failed_search_stops_the_waiting_job(tmp_path, small_grid):
    nand = load_cells(CELLS, ["nand2_1"])[0]
    root = kit.pdk_root()
    result = char.run_job(nand, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                          tmp_path / "waiting", None, version(), kit.kit_stamp(root),
                          arc_indices=[1], max_load_from=lambda: None)
    assert result.arcs == [] and result.failures == []
    cell = char.assemble(nand, CORNER, [result])
    assert cell.model is None
    assert cell.failures == [f"{nand.name}: the maximum load search of this cell failed in another job"]
