# ---------------------------------------------------------------------------
# test_cache_entries.py
# Cache entries that fail their check in a run
# ---------------------------------------------------------------------------

import functools
import json
from pathlib import Path

import numpy as np
import pytest

from yoke import build, char, grid, kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import ArcResult, JobResult
from yoke.deck import states_of
from yoke.model import Corner
from yoke.ngspice import version

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ROOT / "cells"
LEFT_OUT = ROOT / "tests" / "cases" / "left_out_none"
CORNER   = Corner("tt", 1.8, 25.0)
CELL     = "sky130_fd_sc_hd__inv_1"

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


def scale_every_entry(cache: Path, factor: float) -> int:
    """Scale every ladder time of every cache entry, leaving its checksum as it was."""
    count = 0
    for path in cache.rglob("*.json"):
        data = json.loads(path.read_text())
        for entry in data["points"].values():
            entry["first"] = [factor * value for value in entry["first"]]
            entry["second"] = [factor * value for value in entry["second"]]
            count += 1
        path.write_text(json.dumps(data))
    return count


def worker(folder: Path, cache: Path) -> char.Characteriser:
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["inv_1"])[0]
    return char.Characteriser(cell, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                              folder, cache, version(), kit.kit_stamp(root))


# ---------------------------------------------------------------------------
# One point
# ---------------------------------------------------------------------------


def test_scaled_entry_is_simulated_afresh(tmp_path, capsys):
    cache = tmp_path / "cache"
    first = worker(tmp_path / "first", cache)
    state = states_of(derive_arcs(first.cell)[0])[0]
    first.section = "A->Y negative_unate"
    try:
        sound = first.point(state, 50e-12, 5e-15)
    finally:
        first.close()
    assert scale_every_entry(cache, 1.1) == 1

    again = worker(tmp_path / "again", cache)
    again.section = "A->Y negative_unate"
    try:
        fresh = again.point(state, 50e-12, 5e-15)
    finally:
        again.close()
    assert again.transients == 2 and again.hits == 0
    assert fresh.first * 1e12 == pytest.approx(sound.first * 1e12, abs=1e-6)
    assert fresh.second * 1e12 == pytest.approx(sound.second * 1e12, abs=1e-6)
    error = capsys.readouterr().err
    path = next(cache.rglob("*.json"))
    assert f"cache file {path}: discarded 1 entry that failed its check, which is simulated afresh" in error
    assert f"entry {state.label}|5.000000e-11|5.000000e-15 its sha256 does not match its values" in error

    # The fresh point replaced the scaled one in the file
    third = worker(tmp_path / "third", cache)
    third.section = "A->Y negative_unate"
    assert third.point(state, 50e-12, 5e-15).first * 1e12 == pytest.approx(sound.first * 1e12, abs=1e-6)
    assert third.transients == 0
    third.close()


# ---------------------------------------------------------------------------
# A whole build
# ---------------------------------------------------------------------------


def models(folder: Path) -> dict[str, bytes]:
    names = [f"{CELL}.lib", f"{CELL}.mvtm.json", f"verilog/{CELL}.v"]
    missing = [name for name in names if not (folder / name).is_file()]
    assert not missing, f"no {', '.join(missing)} in {folder}"
    return {name: (folder / name).read_bytes() for name in names}


def test_build_over_scaled_entries_writes_the_same_models(small_grid, tmp_path, capsys):
    out = tmp_path / "build"
    request = build.Request(CELLS, CORNER, out, ["inv_1"], jobs=1, left_out=LEFT_OUT)
    assert build.run(request) == 0, capsys.readouterr().err
    sound = models(out / CORNER.name)
    assert scale_every_entry(out / "cache", 1.1) > 0
    capsys.readouterr()

    status = build.run(request)
    error = capsys.readouterr().err
    assert status == 0, error
    assert models(out / CORNER.name) == sound
    assert "entries that failed their check, which are simulated afresh" in error
    assert "its sha256 does not match its values" in error


# ---------------------------------------------------------------------------
# A cell without a model
# ---------------------------------------------------------------------------


def test_cell_that_ends_with_no_model_fails_and_says_why(monkeypatch, tmp_path, capsys):
    # An arc with its capacitance but neither tables nor a miss, so that
    # no model is made and no failure or miss is reported by the arc
    arc = ArcResult(0, "A->Y negative_unate", capacitances={"A": (2e-15, 2e-15)})
    result = JobResult(CELL, CELL, [arc], max_capacitance=100e-15, stats={"transients": 10})
    monkeypatch.setattr(build, "run_all", lambda jobs, setting, workers: [(job, result) for job in jobs])
    out = tmp_path / "build"
    corner = out / CORNER.name
    corner.mkdir(parents=True)
    earlier = corner / f"{CELL}.lib"
    earlier.write_text("earlier\n")

    status = build.run(build.Request(CELLS, CORNER, out, ["inv_1"], left_out=LEFT_OUT))
    error = capsys.readouterr().err
    assert status == 1
    assert f"yoke char: {CELL}: no model was made, because no arc of it has tables" in error
    assert not earlier.exists()
    assert f"removed the earlier models of {CELL}" in error
