# ---------------------------------------------------------------------------
# test_run_folder.py
# Output folders with spaces and faults of the run folder
# ---------------------------------------------------------------------------

import functools
import shutil
from pathlib import Path

import numpy as np
import pytest

from yoke import build, char, grid
from yoke.checks.readers import liberty_cells
from yoke.model import Corner

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ROOT / "cells"
SAMPLES  = ROOT / "doc" / "samples" / "tt_025C_1v80"
LEFT_OUT = ROOT / "tests" / "cases" / "left_out_none"
CORNER   = Corner("tt", 1.8, 25.0)
CELL     = "sky130_fd_sc_hd__inv_1"
LIBRARY  = "yoke_tt_025C_1v80.lib"

# A small corner of the grid, so that a build of inv_1 stays short and
# still runs the max_capacitance search, midpoints and splits
SLEWS    = (10e-12, 25e-12, 60e-12)
LOADS    = (0.5e-15, 2e-15, 8e-15)
EXTRA    = (16e-15,)
AXIS_CAP = 5


@pytest.fixture()
def small_grid(monkeypatch):
    monkeypatch.setattr(char, "base_axes", lambda conventions, maximum: (np.array(SLEWS), np.array(LOADS),
                                                                          np.array(EXTRA)))
    monkeypatch.setattr(char, "LOW_LOADS", (0.1e-15,))
    monkeypatch.setattr(char, "EXTRA_CAP", 0)
    monkeypatch.setattr(grid, "refine", functools.partial(grid.refine, cap=AXIS_CAP))


def earlier_build(out: Path) -> list[Path]:
    """The earlier set of inv_1 and a corner library, as a good build left them."""
    corner = out / CORNER.name
    (corner / "verilog").mkdir(parents=True)
    earlier = [corner / f"{CELL}.lib", corner / f"{CELL}.mvtm.json", corner / "verilog" / f"{CELL}.v",
               corner / LIBRARY]
    shutil.copy(SAMPLES / f"{CELL}.lib", earlier[0])
    earlier[1].write_text("earlier\n")
    earlier[2].write_text("earlier\n")
    shutil.copy(SAMPLES / f"{CELL}.lib", earlier[3])
    return earlier


def test_output_folder_with_a_space_builds_inv_1(small_grid, tmp_path, capsys):
    out = tmp_path / "B space"
    earlier = earlier_build(out)
    status = build.run(build.Request(CELLS, CORNER, out, ["inv_1"], jobs=1, left_out=LEFT_OUT))
    error = capsys.readouterr().err
    assert status == 0, error
    assert all(path.exists() for path in earlier)
    assert earlier[1].read_text() != "earlier\n" and earlier[2].read_text() != "earlier\n"
    assert liberty_cells(earlier[3]) == [CELL]
    assert "removed" not in error


def test_deck_lost_from_the_run_folder_keeps_the_earlier_models(monkeypatch, tmp_path, capsys):
    # The deck goes as soon as it is written, as when another process
    # clears the run folder, so ngspice cannot read it
    made = char.Characteriser.__init__

    def losing_its_deck(self, *args, **options):
        made(self, *args, **options)
        self.deck_path.unlink()

    monkeypatch.setattr(char.Characteriser, "__init__", losing_its_deck)
    out = tmp_path / "build"
    earlier = earlier_build(out)
    status = build.run(build.Request(CELLS, CORNER, out, ["inv_1"], jobs=1, left_out=LEFT_OUT))
    error = capsys.readouterr().err
    assert status == 1
    assert all(path.exists() for path in earlier[:3])
    assert earlier[1].read_text() == "earlier\n"
    assert f"ngspice could not read its deck {CELL}.sp in " in error
    assert (f"yoke char: kept the earlier models of {CELL}, because its run failed in the run folder, not in "
            f"the cell: {earlier[0]}, {earlier[1]}, {earlier[2]}") in error
    assert "removed the earlier models" not in error
