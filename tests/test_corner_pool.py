# ---------------------------------------------------------------------------
# test_corner_pool.py
# Ring corners left out, their pending rows and the pool
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from yoke import leftout
from yoke.checks.corners import (CornerError, Job, RingArc, left_out_reasons, pending_misses, run_jobs,
                                 workers)
from yoke.errors import YokeError

NAND = "sky130_fd_sc_hd__nand3_1"
INV  = "sky130_fd_sc_hd__inv_1"
ARCS = [RingArc("u_nand", NAND, "A->Y", "n0", 21.5), RingArc("u_inv1", INV, "A->Y", "n1", 31.5)]


def library(folder: Path, cells, model: str = "{}") -> Path:
    """A corner folder whose library and own files hold the cells given, their models a given text."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.lib").write_text(f'library ("{cell}") {{\n}}\n')
        (folder / f"{cell}.mvtm.json").write_text(model)
    text = "".join(f'  cell ("{cell}") {{\n  }}\n' for cell in cells)
    (folder / f"yoke_{folder.name}.lib").write_text(f'library ("yoke_{folder.name}") {{\n{text}}}\n')
    return folder


# ---------------------------------------------------------------------------
# Left-out corners and pending rows
# ---------------------------------------------------------------------------


def test_cell_missing_from_the_library_gives_its_liberty_row(tmp_path):
    folder = library(tmp_path / "ss_025C_1v60", [INV])
    entries = leftout.parse(f"liberty:ss_025C_1v60:{NAND}:A->Y  cell_fall 12.5% off at 3 fF\n", "left_out")
    reasons = left_out_reasons(folder, ARCS, entries)
    assert reasons == [f"the corner library yoke_ss_025C_1v60.lib holds no {NAND}, a cell of the ring: "
                       f"signoff/left_out lists liberty:ss_025C_1v60:{NAND}:A->Y: cell_fall 12.5% off at 3 fF"]


def test_cell_missing_without_a_row_says_that_its_run_failed(tmp_path):
    folder = library(tmp_path / "ss_025C_1v60", [INV])
    other = leftout.parse(f"liberty:ff_025C_1v60:{NAND}:A->Y  cell_fall 12.5% off at 3 fF\n", "left_out")
    assert "so its characterisation failed" in left_out_reasons(folder, ARCS, other)[0]


def test_missing_corner_library_is_an_error_not_a_left_out_corner(tmp_path):
    (tmp_path / "ss_025C_1v60").mkdir()
    with pytest.raises(CornerError, match=r"corner library .*yoke_ss_025C_1v60\.lib not found"):
        left_out_reasons(tmp_path / "ss_025C_1v60", ARCS, [])


def test_cell_in_the_library_without_its_own_files_is_left_out(tmp_path):
    folder = library(tmp_path / "ss_025C_1v60", [INV, NAND])
    (folder / f"{NAND}.mvtm.json").unlink()
    reasons = left_out_reasons(folder, ARCS, [])
    assert reasons == [f"the corner folder holds no {NAND}.mvtm.json, a cell of the ring: no liberty row of "
                       f"signoff/left_out names it, so its characterisation failed (see {folder / 'report.md'})"]


def test_garbled_threshold_model_of_a_ring_cell_is_an_error(tmp_path):
    folder = library(tmp_path / "ss_025C_1v60", [INV, NAND], "{")
    with pytest.raises(CornerError, match=r"threshold model .*\.mvtm\.json cannot be read"):
        left_out_reasons(folder, ARCS, [])


@pytest.mark.parametrize("reasons, pending, message", [
    (["nand3_1 is missing"], set(), "must hold a row ring:liberty:ss_025C_1v60/present"),
    (["nand3_1 is missing"], None, "which is missing"),
    (["nand3_1 is missing"], {"ring:liberty:ss_025C_1v80/present"}, "must hold a row ring:liberty:ss_025C_1v60/present"),
    ([], {"ring:liberty:ss_025C_1v60/present"}, "holds the row ring:liberty:ss_025C_1v60/present, but nothing of the ring is left out"),
])
def test_pending_row_must_match_the_left_out_corner(reasons, pending, message):
    misses = pending_misses("ss_025C_1v60", reasons, pending, Path("signoff/pending"))
    assert len(misses) == 1 and message in misses[0]


@pytest.mark.parametrize("reasons, pending", [(["nand3_1 is missing"], {"ring:liberty:ss_025C_1v60/present"}), ([], set()),
                                              ([], None)])
def test_pending_row_that_matches_passes(reasons, pending):
    assert pending_misses("ss_025C_1v60", reasons, pending, Path("signoff/pending")) == []


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------


def doubled(value):
    return 2 * value, os.getpid()


def refused(value):
    raise YokeError(f"run {value} failed")


def crashed(value):
    raise ZeroDivisionError(f"run {value} divided by zero")


def test_following_jobs_take_the_result_of_the_first():
    def then(result):
        return [Job("ss_025C_1v60", "second", doubled, (result[0] + 1,))]

    ledger = run_jobs([Job("ss_025C_1v60", "first", doubled, (3,), then=then),
                       Job("tt_025C_1v80", "first", doubled, (5,))], 2)
    assert ledger.outcomes[("ss_025C_1v60", "first")].result[0] == 6
    assert ledger.outcomes[("ss_025C_1v60", "second")].result[0] == 14
    assert ledger.outcomes[("tt_025C_1v80", "first")].result[0] == 10
    assert ledger.errors("ss_025C_1v60") == [] and ledger.errors("tt_025C_1v80") == []
    assert all(pid != os.getpid() for outcome in ledger.outcomes.values() for pid in outcome.result[1:])


def test_failed_job_is_recorded_and_runs_nothing_after_it():
    followed = []

    def then(result):
        followed.append(result)
        return []

    ledger = run_jobs([Job("ss_025C_1v60", "first", refused, (1,), then=then),
                       Job("tt_025C_1v80", "first", crashed, (2,), then=then),
                       Job("ff_025C_1v95", "first", doubled, (4,))], 3)
    assert followed == []
    assert ledger.errors("ss_025C_1v60") == ["first run: run 1 failed"]
    assert ledger.outcomes[("ss_025C_1v60", "first")].kind == "YokeError"
    assert ledger.errors("tt_025C_1v80") == ["first run: the worker failed (ZeroDivisionError: run 2 divided by zero)"]
    assert ledger.outcomes[("ff_025C_1v95", "first")].result[0] == 8


def test_workers_are_capped_by_the_runs_that_can_go_at_once():
    assert workers(8, 3) == 3
    assert workers(2, 9) == 2
    assert workers(4, 0) == 1
