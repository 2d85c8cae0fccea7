# ---------------------------------------------------------------------------
# test_check_corners.py
# Playback and wave checks over several corners in one pool
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from yoke.cells import load_cells
from yoke.checks import common
from yoke.checks import playback
from yoke.checks import wave as check
from yoke.checks.common import Tally, corner_line, run_cells
from yoke.leftout import parse
from yoke.measure import LADDER
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, write_model

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ROOT / "cells"
TT      = Corner("tt", 1.8, 25.0)
SS      = Corner("ss", 1.6, 25.0)
INV     = "sky130_fd_sc_hd__inv_1"
NAND3   = "sky130_fd_sc_hd__nand3_1"
SLEWS   = np.array([10e-12, 1.5e-9])
LISTS   = ["--left-out", str(ROOT / "signoff" / "left_out"), "--pending", str(ROOT / "signoff" / "pending")]


# ---------------------------------------------------------------------------
# Corner folders
# ---------------------------------------------------------------------------


def stub_model(folder: Path, corner: Corner, name: str) -> None:
    cell = load_cells(CELLS, [name])[0]
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    side = {pin: 1 for pin in cell.inputs if pin != "A"}
    tables = [ThresholdTable("A", "Y", side, edge, input_edge, SLEWS, np.array([1e-15, 1e-12]), times)
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    write_model(ThresholdModel(name, corner, LADDER.copy(), tables, netlist=netlist_digest(cell.netlist_text)),
                folder / f"{name}.mvtm.json")


@pytest.fixture
def corners(tmp_path):
    folders = []
    for corner in (TT, SS):
        folder = tmp_path / "build" / corner.name
        folder.mkdir(parents=True)
        for name in (INV, NAND3):
            stub_model(folder, corner, name)
        folders.append(folder)
    return folders


# ---------------------------------------------------------------------------
# One pool
# ---------------------------------------------------------------------------

# A miss at ss on every cell, within the bound at tt
RATIOS = {TT.name: 0.4, SS.name: 1.3}


def fake_wave_cell(name: str, setting: dict) -> check.CellReport:
    corner = setting["build"].name
    item = check.Item(name, "A->Y", "fall", "R=500,Cn=20f,Cf=480f", 20e-12, RATIOS[corner], "near_delay",
                      21e-12, 20e-12)
    return check.CellReport(name, [item], notes=[f"ran {name} {corner} {setting['work'].name} {os.getpid()}"])


def fake_play_cell(name: str, setting: dict) -> playback.CellReport:
    corner = setting["corner"].name
    item = playback.Item(name, "A->Y", "fall", 50e-12, 2e-15, RATIOS[corner], 0.5, 10.5e-12, 10e-12)
    return playback.CellReport(name, [item], transients=1)


class Recorder:
    def __init__(self):
        self.calls = []

    def __call__(self, function, names, settings, jobs, costs=None):
        self.calls.append((function.__name__, list(names), [setting["build"].name for setting in settings]))
        return run_cells(function, names, settings, jobs, costs)


def test_wave_runs_every_cell_and_corner_in_one_pool(corners, monkeypatch, capsys):
    recorder = Recorder()
    monkeypatch.setattr(check, "run_cell", fake_wave_cell)
    monkeypatch.setattr(check, "run_cells", recorder)
    status = check.main([str(folder) for folder in corners] + ["--cells", str(CELLS), "--cell", "inv_1",
                                                                 "--cell", "nand3_1", "--no-named", "-j", "2", *LISTS])
    out = capsys.readouterr().out
    assert status == 1
    assert len(recorder.calls) == 1
    function, names, builds = recorder.calls[0]
    assert function == "fake_wave_cell"
    assert sorted(zip(names, builds)) == sorted((cell, corner.name) for cell in (INV, NAND3) for corner in (TT, SS))
    for cell in (INV, NAND3):
        for corner in (TT, SS):
            assert f"ran {cell} {corner.name} {corner.name} " in out


def test_playback_runs_every_cell_and_corner_in_one_pool(corners, monkeypatch, capsys):
    recorder = Recorder()
    monkeypatch.setattr(playback, "play_cell", fake_play_cell)
    monkeypatch.setattr(playback, "run_cells", recorder)
    status = playback.main([str(folder) for folder in corners] + ["--cells", str(CELLS), "--cell", "inv_1",
                                                                    "--cell", "nand3_1", "-j", "2", *LISTS])
    out = capsys.readouterr().out
    assert status == 1
    assert len(recorder.calls) == 1
    _, names, builds = recorder.calls[0]
    assert sorted(zip(names, builds)) == sorted((cell, corner.name) for cell in (INV, NAND3) for corner in (TT, SS))
    assert f"playback: {INV} A->Y fall misses at {SS.name}: 1 of 1 points" in out
    assert f"playback: {INV} A->Y fall at {TT.name}: worst 0.40" in out
    assert f"playback: {TT.name}: 2 edges, 0 misses, 0 excused, worst 0.40 of the bound" in out
    assert f"playback: {SS.name}: 2 edges, 2 misses, 0 excused, worst 1.30 of the bound" in out
    assert "playback: 4 transients" in out


def record_order(name: str, setting: dict) -> str:
    with open(setting["log"], "a") as log:
        log.write(name + "\n")
    return name.upper()


@pytest.mark.parametrize("costs", [[1.0, 5.0, 3.0], [5.0, 1.0, 3.0]])
def test_pool_starts_the_costliest_first_and_answers_in_order(tmp_path, costs):
    log = tmp_path / "order"
    names = ["first", "second", "third"]
    results = run_cells(record_order, names, [{"log": log}] * 3, 1, costs)
    assert results == ["FIRST", "SECOND", "THIRD"]
    started = log.read_text().split()
    assert started == [name for _, name in sorted(zip(costs, names), reverse=True)]


def test_pool_refuses_names_and_settings_that_do_not_pair():
    with pytest.raises(common.CheckError, match="do not pair up"):
        run_cells(record_order, ["one", "two"], [{}], 1)


# ---------------------------------------------------------------------------
# Refused folders
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("module, name", [(check, "wave"), (playback, "playback")])
def test_folder_without_models_is_refused_by_name(corners, tmp_path, module, name, capsys):
    empty = tmp_path / "build" / "ff_025C_1v95"
    empty.mkdir()
    status = module.main([str(corners[0]), str(empty), "--cells", str(CELLS), "--cell", "inv_1", *LISTS])
    error = capsys.readouterr().err
    assert status == 2
    assert f"{name}: {empty} holds no threshold model" in error


@pytest.mark.parametrize("module", [check, playback])
def test_corner_given_twice_is_refused(corners, tmp_path, module, capsys):
    copy = tmp_path / "copy" / TT.name
    copy.mkdir(parents=True)
    stub_model(copy, TT, INV)
    status = module.main([str(corners[0]), str(copy), "--cells", str(CELLS), "--cell", "inv_1", *LISTS])
    assert status == 2
    assert f"both hold corner {TT.name}" in capsys.readouterr().err


def test_ring_without_its_spef_is_refused(corners, capsys):
    status = check.main([str(corners[0]), "--cells", str(CELLS), "--ring", str(ROOT / "ring" / "ro11.v"), *LISTS])
    assert status == 2
    assert "--ring and --spef go together" in capsys.readouterr().err


def test_ring_needs_folders_named_after_their_corner(tmp_path, capsys):
    folder = tmp_path / "odd"
    folder.mkdir()
    stub_model(folder, TT, INV)
    status = check.main([str(folder), "--cells", str(CELLS), "--ring", str(ROOT / "ring" / "ro11.v"),
                         "--spef", str(ROOT / "ring" / "ro11.spef"), *LISTS])
    assert status == 2
    assert f"holds the models of {TT.name}" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------


def wave_item(ratio, cell=NAND3, load="R=500,Cn=20f,Cf=480f", edge="fall"):
    return check.Item(cell, "A->Y", edge, load, 20e-12, ratio, "near_delay", 22.4e-12, 20e-12)


def test_single_folder_wave_lines_are_unchanged():
    report = check.CellReport(NAND3, [wave_item(0.5), wave_item(1.2), wave_item(0.2, edge="rise")])
    lines, status = check.verdict([report], [])
    assert status == 1
    assert lines == [
        f"wave: {NAND3} A->Y fall misses: 1 of 2 loads, worst 1.20 of the bound in near delay (method 22.40 ps, "
        "ngspice 20.00 ps) into R=500,Cn=20f,Cf=480f at 20.00 ps",
        f"wave: {NAND3} A->Y rise: worst 0.20 of the bound in near delay (method 22.40 ps, ngspice 20.00 ps) into "
        "R=500,Cn=20f,Cf=480f at 20.00 ps, 1 loads",
        "wave: 3 edges, 1 missed the bound of 5% or 2 ps, 0 of them excused by signoff/left_out",
    ]


def test_single_folder_playback_lines_are_unchanged():
    item = playback.Item(INV, "A->Y", "fall", 50e-12, 2e-15, 1.2, 0.5, 10.5e-12, 10e-12)
    lines, status = playback.verdict([playback.CellReport(INV, [item])], set())
    assert status == 1
    assert lines == [
        f"playback: {INV} A->Y fall misses: 1 of 1 points, worst 1.20 of the bound at 50% (model 10.50 ps, "
        "ngspice 10.00 ps) at 50.00 ps, 2.000 fF",
        "playback: 1 edges at 0 points, 1 missed the bound of 5% or 2 ps, 0 of them listed in left_out",
    ]


ROW = f"wave:{TT.name}:{NAND3}:A->Y:fall:20ps:R=500,Cn=20f,Cf=480f  8.1% in near delay\n"


def test_rows_and_lines_are_per_corner():
    reports = [check.CellReport(NAND3, [wave_item(1.2), wave_item(0.3)])]
    rows = parse(ROW, "left_out")
    lines, status = check.verdicts([(TT.name, reports, rows, []), (SS.name, reports, [], [])], "signoff/left_out")
    assert status == 1
    assert f"wave: {NAND3} A->Y fall at {TT.name}: worst 0.30" in "\n".join(lines)
    assert f"wave: {NAND3} A->Y fall at {TT.name}: excused by signoff/left_out at R=500,Cn=20f,Cf=480f, 20.00 ps: " \
           "1.20 of the bound" in "\n".join(lines)
    miss = [line for line in lines if line.startswith(f"wave: {NAND3} A->Y fall misses")]
    assert miss == [f"wave: {NAND3} A->Y fall misses at {SS.name}: 1 of 2 loads, worst 1.20 of the bound in near "
                    "delay (method 22.40 ps, ngspice 20.00 ps) into R=500,Cn=20f,Cf=480f at 20.00 ps"]
    assert lines[-3:] == [
        "wave: 4 edges, 2 missed the bound of 5% or 2 ps, 1 of them excused by signoff/left_out",
        f"wave: {TT.name}: 2 edges, 1 misses, 1 excused, worst 1.20 of the bound",
        f"wave: {SS.name}: 2 edges, 1 misses, 0 excused, worst 1.20 of the bound",
    ]

    # The row of tt alone passes tt
    assert check.verdicts([(TT.name, reports, rows, [])], "signoff/left_out")[1] == 0


def test_failure_of_one_corner_names_it_and_fails():
    reports = [check.CellReport(NAND3, failures=[f"{NAND3}: ngspice died"])]
    lines, status = check.verdicts([(TT.name, [], [], []), (SS.name, reports, [], ["yoke sdf's rounds failed"])],
                                   "signoff/left_out")
    assert status == 1
    assert f"wave: {SS.name}: {NAND3}: ngspice died" in lines
    assert f"wave: {SS.name}: yoke sdf's rounds failed" in lines
    assert f"wave: {SS.name}: 0 edges, 0 misses, 0 excused, no edge judged, 2 failed runs" in lines


@pytest.mark.parametrize("ratios", [(0.3, 0.9), (0.9, 0.3)])
def test_corner_line_takes_the_worst_in_either_order(ratios):
    tally = Tally()
    for ratio in ratios:
        tally.judge(ratio)
    assert corner_line("wave", TT.name, tally) == f"wave: {TT.name}: 2 edges, 0 misses, 0 excused, worst 0.90 of " \
                                                  "the bound"
    tally.judge(math.inf)
    assert corner_line("wave", TT.name, tally).endswith("worst a failed result")


# ---------------------------------------------------------------------------
# Cells of each folder
# ---------------------------------------------------------------------------


def test_folder_takes_the_cells_it_holds_without_cell(tmp_path):
    from yoke.checks.common import CheckError, held_cells

    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"):
        (tmp_path / f"{name}.mvtm.json").write_text("{}")
    names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"]
    assert held_cells(tmp_path, names, False) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]
    assert held_cells(tmp_path, names[:1], True) == names[:1]
    with pytest.raises(CheckError, match="no threshold model of sky130_fd_sc_hd__inv_8"):
        held_cells(tmp_path, names, True)
