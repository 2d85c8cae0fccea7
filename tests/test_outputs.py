# ---------------------------------------------------------------------------
# test_outputs.py
# A cell's files written as a set, and the corner library
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from yoke import build
from yoke.char import ArcResult, JobResult
from yoke.checks.readers import liberty_cells
from yoke.measure import LADDER
from yoke.model import Corner, Table, ThresholdTable, TimingArc

ROOT     = Path(__file__).resolve().parents[1]
SAMPLES  = ROOT / "doc" / "samples" / "tt_025C_1v80"
LEFT_OUT = ROOT / "tests" / "cases" / "left_out_none"
CORNER   = Corner("tt", 1.8, 25.0)
INV      = "sky130_fd_sc_hd__inv_1"
NAND2    = "sky130_fd_sc_hd__nand2_1"
LIBRARY  = "yoke_tt_025C_1v80.lib"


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


def whole_nand2() -> JobResult:
    return JobResult(NAND2, NAND2, [complete_arc(0, "A", "B"), complete_arc(1, "B", "A")],
                     max_capacitance=100e-15, stats={"transients": 10})


def earlier_corner(out: Path) -> tuple[Path, list[Path]]:
    """A corner folder with inv_1 and the earlier set of nand2_1, and a corner library of both."""
    corner = out / CORNER.name
    (corner / "verilog").mkdir(parents=True)
    shutil.copy(SAMPLES / f"{INV}.lib", corner)
    earlier = [corner / f"{NAND2}.lib", corner / f"{NAND2}.mvtm.json", corner / "verilog" / f"{NAND2}.v"]
    shutil.copy(SAMPLES / f"{NAND2}.lib", earlier[0])
    for path in earlier[1:]:
        path.write_text("earlier\n")
    (corner / LIBRARY).write_text("earlier corner library\n")
    return corner, earlier


def characterise(monkeypatch, tmp_path, keep_going=False):
    monkeypatch.setattr(build, "run_all", lambda jobs, setting, workers: [(job, whole_nand2()) for job in jobs])
    out = tmp_path / "build"
    corner, earlier = earlier_corner(out)
    request = build.Request(ROOT / "cells", CORNER, out, ["nand2_1"], 1, keep_going, left_out=LEFT_OUT)
    return build.run(request), corner, earlier


def failing(*args):
    raise OSError(28, "No space left on device")


def half_written(item, path):
    # A writer that leaves part of its file behind before it fails
    Path(path).write_text("half\n")
    raise ValueError("table of 3 rows where the axis has 2")


# ---------------------------------------------------------------------------
# Set of files
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("writer", ["write_library", "write_model", "write_verilog"])
@pytest.mark.parametrize("fault", [failing, half_written])
def test_failed_writer_leaves_no_file_of_the_cell(monkeypatch, tmp_path, capsys, writer, fault):
    if writer == "write_verilog":
        monkeypatch.setattr(build, writer, lambda cell, corner, path: fault(cell, path))
    else:
        monkeypatch.setattr(build, writer, fault)
    status, corner, earlier = characterise(monkeypatch, tmp_path)
    error = capsys.readouterr().err
    assert status == 1
    assert [path for path in earlier if path.exists()] == []
    assert list(corner.rglob("*.tmp")) == []
    assert f"yoke char: {NAND2}: its models were not written (" in error
    assert ("so no file of it is left in the corner folder: removed " + ", ".join(str(path) for path in earlier)) \
        in error
    assert "models not written" in (corner / "report.md").read_text()


def test_failed_writer_with_keep_going_leaves_the_cell_out_of_the_corner_library(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(build, "write_model", failing)
    status, corner, earlier = characterise(monkeypatch, tmp_path, keep_going=True)
    assert status == 1, capsys.readouterr().err
    assert [path for path in earlier if path.exists()] == []
    assert liberty_cells(corner / LIBRARY) == [INV]


def test_written_set_replaces_the_earlier_one(monkeypatch, tmp_path, capsys):
    status, corner, earlier = characterise(monkeypatch, tmp_path)
    assert status == 0, capsys.readouterr().err
    assert all(path.exists() for path in earlier)
    assert earlier[1].read_text() != "earlier\n" and earlier[2].read_text() != "earlier\n"
    assert list(corner.rglob("*.tmp")) == []
    assert sorted(liberty_cells(corner / LIBRARY)) == sorted([NAND2, INV])


def test_rename_that_fails_part_way_leaves_no_file_of_the_cell(monkeypatch, tmp_path, capsys):
    rename = Path.replace

    def replace(self, target):
        if Path(target).name == f"{NAND2}.mvtm.json":
            raise OSError(5, "Input/output error")
        return rename(self, target)

    monkeypatch.setattr(Path, "replace", replace)
    status, corner, earlier = characterise(monkeypatch, tmp_path)
    error = capsys.readouterr().err
    assert status == 1
    assert [path for path in earlier if path.exists()] == []
    assert list(corner.rglob("*.tmp")) == []
    assert f"{NAND2}: its models were not written ([Errno 5] Input/output error)" in error


# ---------------------------------------------------------------------------
# Corner library
# ---------------------------------------------------------------------------


def cut_in_half(text: str) -> str:
    return text[: len(text) // 2]


def without_last_brace(text: str) -> str:
    return text.rstrip()[:-1]


@pytest.mark.parametrize("keep_going", [False, True])
@pytest.mark.parametrize("garble, reason", [
    (cut_in_half, "group is not closed"),
    (without_last_brace, "group is not closed"),
    (lambda text: without_last_brace(text) + "  cell (extra) {\n}\n", "group is not closed"),
    (lambda text: text + "cell (extra) {\n", "text follows the library group"),
    (lambda text: text + "}\n", "text follows the library group"),
    (lambda text: "", "no library group"),
])
def test_garbled_liberty_file_of_another_cell_is_refused_by_name(monkeypatch, tmp_path, capsys, keep_going,
                                                                 garble, reason):
    monkeypatch.setattr(build, "run_all", lambda jobs, setting, workers: [(job, whole_nand2()) for job in jobs])
    out = tmp_path / "build"
    corner, earlier = earlier_corner(out)
    other = corner / f"{INV}.lib"
    garbled = garble(other.read_text())
    other.write_text(garbled)

    request = build.Request(ROOT / "cells", CORNER, out, ["nand2_1"], 1, keep_going, left_out=LEFT_OUT)
    status = build.run(request)
    error = capsys.readouterr().err
    assert status == 1
    assert (f"yoke char: the corner library was not written, because {other}: {reason}; remove that file, "
            "or run yoke char again on its cell") in error
    assert (f"yoke char: removed the earlier corner library {corner / LIBRARY}, because "
            f"{other.name} could not be merged") in error
    assert not (corner / LIBRARY).exists()
    assert list(corner.glob("*.tmp")) == []
    assert other.read_text() == garbled
    assert all(path.exists() for path in earlier)
    report = (corner / "report.md").read_text()
    assert f"The corner library was not written, because {other}: {reason}." in report


def test_liberty_file_that_is_not_text_is_refused_by_name(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(build, "run_all", lambda jobs, setting, workers: [(job, whole_nand2()) for job in jobs])
    out = tmp_path / "build"
    corner, _ = earlier_corner(out)
    other = corner / f"{INV}.lib"
    other.write_bytes(b"library (x) {\xff\xfe}\n")
    status = build.run(build.Request(ROOT / "cells", CORNER, out, ["nand2_1"], 1, left_out=LEFT_OUT))
    error = capsys.readouterr().err
    assert status == 1
    assert f"the corner library was not written, because {other} cannot be read as text (" in error
    assert not (corner / LIBRARY).exists()
