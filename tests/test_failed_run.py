# ---------------------------------------------------------------------------
# test_failed_run.py
# Rejected decks and bad command lines write nothing
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yoke import build
from yoke.char import ArcMiss, ArcResult, JobResult
from yoke.checks.readers import liberty_cells
from yoke.measure import LADDER
from yoke.model import Corner, Table, ThresholdTable, TimingArc

ROOT     = Path(__file__).resolve().parents[1]
REJECTED = ROOT / "tests" / "cases" / "rejected"
SAMPLES  = ROOT / "doc" / "samples" / "tt_025C_1v80"
CELL     = "sky130_fd_sc_hd__inv_1"
NAND2    = "sky130_fd_sc_hd__nand2_1"
LIBRARY  = "yoke_tt_025C_1v80.lib"
CORNER   = Corner("tt", 1.8, 25.0)


def char(cells: Path, out: Path, *extra: str, corner: str = "tt", vdd: str = "1.8"):
    return subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(cells), "--corner", corner, "--vdd", vdd,
         "--temp", "25", "-o", str(out), *extra],
        cwd=ROOT, capture_output=True, text=True)


def test_rejected_deck_writes_no_value(tmp_path):
    out = tmp_path / "build"
    result = char(REJECTED, out)
    assert result.returncode == 1, result.stderr
    assert f"yoke char: {CELL}" in result.stderr
    assert "sky130_fd_pr__nfet_nokit" in result.stderr

    for pattern in ("*.lib", "*.mvtm.json", "*.v"):
        assert list(out.rglob(pattern)) == []
    for path in (out / "cache").rglob("*.json"):
        assert json.loads(path.read_text())["points"] == {}
    # The models were read once before ngspice rejected the cell, and no
    # transient ran and no max_capacitance was written
    report = (out / "tt_025C_1v80" / "report.md").read_text()
    assert f"| {CELL} | 1 | 0 | 0 | 1 |  |" in report
    assert "not written, because a cell failed" in report


@pytest.fixture
def earlier(tmp_path):
    out = tmp_path / "build"
    path = out / "tt_025C_1v80" / f"{CELL}.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (earlier) { }\n")
    os.utime(path, (1_000_000, 1_000_000))
    return out, path


def assert_untouched(out: Path, path: Path) -> None:
    assert sorted(out.rglob("*")) == [path.parent, path]
    assert path.read_text() == "library (earlier) { }\n"
    assert path.stat().st_mtime == 1_000_000


def test_missing_cells_folder_exits_2(tmp_path, earlier):
    out, path = earlier
    missing = tmp_path / "absent"
    result = char(missing, out)
    assert result.returncode == 2
    assert f"cells folder {missing} not found" in result.stderr
    assert_untouched(out, path)


def test_unknown_corner_exits_2(earlier):
    out, path = earlier
    result = char(REJECTED, out, corner="nokit")
    assert result.returncode == 2
    assert "unknown corner 'nokit'" in result.stderr
    assert_untouched(out, path)


def test_supply_of_zero_exits_2(earlier):
    out, path = earlier
    result = char(ROOT / "cells", out, "--cells", "inv_1", vdd="0")
    assert result.returncode == 2, result.stderr
    assert "--vdd" in result.stderr
    assert_untouched(out, path)


@pytest.mark.parametrize("extra", [(), ("--keep-going",)])
def test_refused_cell_keeps_no_earlier_model(tmp_path, extra):
    out = tmp_path / "build"
    corner = out / "tt_025C_1v80"
    (corner / "verilog").mkdir(parents=True)
    earlier = [corner / f"{CELL}.lib", corner / f"{CELL}.mvtm.json", corner / "verilog" / f"{CELL}.v",
               corner / "yoke_tt_025C_1v80.lib"]
    for path in earlier:
        path.write_text("earlier\n")

    result = char(REJECTED, out, *extra)
    assert result.returncode == 1, result.stderr
    assert [path for path in earlier if path.exists()] == []
    assert (f"yoke char: removed the earlier models of {CELL}, because this run left it out, so the corner "
            f"library holds no {CELL}: {earlier[0]}, {earlier[1]}, {earlier[2]}") in result.stderr
    why = "no cell of the corner has models" if extra else "a cell failed; run again with --keep-going"
    assert f"yoke char: removed the earlier corner library {earlier[3]}, because {why}" in result.stderr


# ---------------------------------------------------------------------------
# A cell left out whole
# ---------------------------------------------------------------------------

# A made-up Liberty miss at a cap, in the form that the refinement reports
MISS = ("misses the bound between grid points at cell_rise between slews 10.0 and 19.6 ps, loads 0.50 and "
        "0.93 fF: +2.31 ps (+6.10%)")


def complete_arc(index: int, pin: str, held: str) -> ArcResult:
    """An arc of nand2_1 with tables that the writers take, and both input capacitances."""
    slews, loads = np.array([10e-12, 1.5e-9]), np.array([0.5e-15, 100e-15])
    values = np.array([[10e-12, 200e-12], [100e-12, 400e-12]])
    timing = TimingArc(pin, "Y", "negative_unate", *(Table(slews, loads, values) for _ in range(4)))
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    thresholds = [ThresholdTable(pin, "Y", {held: 1}, edge, input_edge, slews, loads, times)
                  for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    return ArcResult(index, f"{pin}->Y negative_unate", timing, thresholds,
                     capacitances={"A": (2e-15, 2e-15), "B": (2e-15, 2e-15)})


def liberty_miss() -> JobResult:
    arc = ArcResult(0, "A->Y negative_unate", miss=ArcMiss("A->Y negative_unate", MISS),
                    capacitances={"A": (2e-15, 2e-15)})
    return JobResult(CELL, CELL, [arc], max_capacitance=100e-15, stats={"transients": 10})


def failed_arc() -> JobResult:
    failure = "ngspice error: timestep too small"
    return JobResult(NAND2, NAND2, [complete_arc(0, "A", "B"), ArcResult(1, "B->Y negative_unate", failure=failure)],
                     max_capacitance=100e-15, failures=[f"{NAND2} B->Y negative_unate: {failure}"],
                     stats={"transients": 10})


def characterise(monkeypatch, tmp_path, result: JobResult, rows: str = "", keep_going: bool = False):
    """yoke char on one cell, with the jobs' result handed in instead of simulated."""
    monkeypatch.setattr(build, "run_all", lambda jobs, setting, workers: [(job, result) for job in jobs])
    out = tmp_path / "build"
    corner = out / "tt_025C_1v80"
    (corner / "verilog").mkdir(parents=True)
    other = NAND2 if result.cell == CELL else CELL
    shutil.copy(SAMPLES / f"{other}.lib", corner)
    earlier = [corner / f"{result.cell}.lib", corner / f"{result.cell}.mvtm.json",
               corner / "verilog" / f"{result.cell}.v"]
    shutil.copy(SAMPLES / f"{result.cell}.lib", earlier[0])
    for path in earlier[1:]:
        path.write_text("earlier\n")
    listed = tmp_path / "left_out"
    listed.write_text(rows)
    request = build.Request(ROOT / "cells", CORNER, out, [result.cell], 1, keep_going, left_out=listed)
    return build.run(request), corner, earlier, other


def assert_left_out_whole(corner: Path, earlier: list[Path], cell: str, other: str, error: str) -> None:
    assert [path for path in earlier if path.exists()] == []
    assert f"removed the earlier models of {cell}, because this run left it out" in error
    assert sorted(liberty_cells(corner / LIBRARY)) == [other]
    report = (corner / "report.md").read_text()
    assert f"| yoke:liberty:{cell}/tt_025C_1v80/present |" in report


def test_liberty_miss_at_a_cap_leaves_the_cell_out_and_fails(monkeypatch, tmp_path, capsys):
    status, corner, earlier, other = characterise(monkeypatch, tmp_path, liberty_miss())
    error = capsys.readouterr().err
    assert status == 1
    assert_left_out_whole(corner, earlier, CELL, other, error)
    assert f"left out {CELL} at tt_025C_1v80 whole, because its arc A->Y negative_unate {MISS}" in error
    assert f"the pending list must hold yoke:liberty:{CELL}/tt_025C_1v80/present" in error
    assert f"until signoff/left_out lists liberty:tt_025C_1v80:{CELL}:A->Y" in error
    assert "+2.31 ps (+6.10%)" in (corner / "report.md").read_text()


@pytest.mark.parametrize("row, status", [
    (f"liberty:tt_025C_1v80:{CELL}:A->Y  +2.31 ps (+6.10%) at a cap", 0),
    (f"liberty:tt_025C_1v80:{CELL}:B->Y  +2.31 ps (+6.10%) at a cap", 1),
    (f"liberty:ss_100C_1v60:{CELL}:A->Y  +2.31 ps (+6.10%) at a cap", 1),
    (f"liberty:tt_025C_1v80:{NAND2}:A->Y  +2.31 ps (+6.10%) at a cap", 1),
    (f"playback:tt_025C_1v80:{CELL}:A->Y:fall  +2.31 ps (+6.10%) at a cap", 1),
])
def test_listed_liberty_miss_passes_and_still_leaves_the_cell_out(monkeypatch, tmp_path, capsys, row, status):
    result, corner, earlier, other = characterise(monkeypatch, tmp_path, liberty_miss(), row + "\n")
    error = capsys.readouterr().err
    assert result == status
    assert_left_out_whole(corner, earlier, CELL, other, error)
    if status == 0:
        assert f"as signoff/left_out lists liberty:tt_025C_1v80:{CELL}:A->Y" in error


@pytest.mark.parametrize("keep_going", [False, True])
def test_failed_arc_run_leaves_the_cell_out_even_when_listed(monkeypatch, tmp_path, capsys, keep_going):
    row = f"liberty:tt_025C_1v80:{NAND2}:B->Y  +2.31 ps (+6.10%) at a cap\n"
    status, corner, earlier, other = characterise(monkeypatch, tmp_path, failed_arc(), row, keep_going)
    error = capsys.readouterr().err
    assert status == 1
    assert [path for path in earlier if path.exists()] == []
    assert f"{NAND2} B->Y negative_unate: ngspice error" in error
    assert f"the pending list must hold yoke:liberty:{NAND2}/tt_025C_1v80/present" in error
    assert (corner / LIBRARY).exists() is keep_going
    if keep_going:
        assert sorted(liberty_cells(corner / LIBRARY)) == [other]


def test_complete_cell_is_written(monkeypatch, tmp_path, capsys):
    whole = JobResult(NAND2, NAND2, [complete_arc(0, "A", "B"), complete_arc(1, "B", "A")],
                      max_capacitance=100e-15, stats={"transients": 10})
    status, corner, earlier, other = characterise(monkeypatch, tmp_path, whole)
    assert status == 0, capsys.readouterr().err
    assert all(path.exists() for path in earlier)
    assert sorted(liberty_cells(corner / LIBRARY)) == sorted([NAND2, other])


def test_garbled_liberty_row_is_refused(monkeypatch, tmp_path, capsys):
    status, corner, earlier, _ = characterise(monkeypatch, tmp_path, liberty_miss(),
                                               f"liberty:tt_025C_1v80:{CELL}:A  +2.31 ps\n")
    assert status == 2
    assert "is not an arc such as A->Y" in capsys.readouterr().err
    assert earlier[1].read_text() == "earlier\n"
