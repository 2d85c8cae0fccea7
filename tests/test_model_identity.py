# ---------------------------------------------------------------------------
# test_model_identity.py
# A threshold model's cell, corner, netlist and left-out rows
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import yoke.ngspice
import yoke.reference
from yoke import cli, leftout
from yoke.build import mark_left_out
from yoke.cells import load_cells
from yoke.measure import LADDER, Waveform
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import ModelError, check_identity, netlist_digest, read_model, write_model
from yoke.reference import Edges
from yoke.report import write_report

ROOT   = Path(__file__).resolve().parents[1]
CELLS  = ROOT / "cells"
NAND3  = "sky130_fd_sc_hd__nand3_1"
INV_1  = "sky130_fd_sc_hd__inv_1"
VDD    = 1.8
ROOM   = Corner("tt", VDD, 25.0)
HOT    = Corner("tt", VDD, 130.0)
SLEWS  = np.array([10e-12, 1.5e-9])
LOADS  = np.geomspace(0.5e-15, 5e-12, 30)
SHORT  = "R=500,Cn=20f,Cf=480f"
LONG   = "R=2000,Cn=20f,Cf=480f"

# Two rows at the corner of the test models, one a band above the other
FALL_LONG = "wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:N=5,R=2000,C=500f  near delay -9.1% in a test"
RISE_LONG = "wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:rise:20ps:R=2000,Cn=20f,Cf=480f  near slew 7.2% in a test"
RISE_MID  = "wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:rise:20ps:R=800,Cn=20f,Cf=480f  near slew 6.3% in a test"


def times(slew, load):
    """Ladder times of a step through 2 kohm into a capacitor, later for a slower input."""
    return 5e-12 + 0.1 * (slew - 10e-12) - 2e3 * load * np.log(1.0 - LADDER)


def model_of(cell=NAND3, corner=ROOM, netlist=None, rows=()):
    """A made-up model of nand3_1 A->Y [B=1,C=1] or inv_1 A->Y, with the netlist of cells/ unless given."""
    side = {"B": 1, "C": 1} if cell == NAND3 else {}
    grid = np.array([[times(slew, load) for load in LOADS] for slew in SLEWS])
    tables = [ThresholdTable("A", "Y", dict(side), edge, input_edge, SLEWS, LOADS, grid.copy())
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    if netlist is None:
        netlist = netlist_digest(load_cells(CELLS, [cell])[0].netlist_text)
    model = ThresholdModel(cell, corner, LADDER.copy(), tables, netlist=netlist)
    return mark_left_out(model, leftout.parse("\n".join(rows), "left_out"), corner)


def ramp():
    times_ = np.linspace(-10e-12, 400e-12, 200)
    return Waveform(times_, np.clip(times_ / 100e-12, 0.0, 1.0) * VDD)


class FakeReference:
    """Stands in for ngspice and counts its runs."""

    runs = 0

    def __init__(self, cell, corner, conventions, models, folder, simulator, stamp, pin, sections):
        pass

    def run(self, state, slew, load, settle, transition):
        FakeReference.runs += 1
        edges = state.output_edges()
        return Edges({edge: ramp() for edge in edges}, {edge: ramp() for edge in edges})

    def close(self):
        pass

    def kill(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    from matplotlib.figure import Figure

    FakeReference.runs = 0
    monkeypatch.setattr(yoke.reference, "Reference", FakeReference)
    monkeypatch.setattr(yoke.ngspice, "version", lambda: "ngspice-test")
    monkeypatch.setattr(Figure, "savefig", lambda figure, path, *_, **__: Path(path).write_bytes(b""))
    return FakeReference


def place(tmp_path, model, corner_name=None, name=NAND3):
    """Write a model into a build's corner folder, by default the folder of its own corner."""
    folder = tmp_path / "build" / (corner_name or model.corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    write_model(model, folder / f"{name}.mvtm.json")
    return tmp_path / "build"


def wave(tmp_path, build, *extra, cells=CELLS, load=SHORT, left_out=True):
    listed = ["--left-out", str(tmp_path / "left_out")] if left_out else []
    return cli.main(["wave", "nand3_1", "A", "--slew", "20p", "--line", load, "--cells", str(cells),
                     "--build", str(build), "-o", str(tmp_path / "wave"), *listed, *extra])


@pytest.fixture
def empty_list(tmp_path):
    (tmp_path / "left_out").write_text("")


# ---------------------------------------------------------------------------
# Cell, corner and netlist
# ---------------------------------------------------------------------------


def test_model_of_another_corner_is_refused(tmp_path, fake, capsys, empty_list):
    # a 25 C model copied into the 130 C folder was served at 25 C
    build = place(tmp_path, model_of(), HOT.name)
    assert wave(tmp_path, build, "--corner", HOT.name) == 2
    error = capsys.readouterr().err
    assert f"it was built at corner {ROOM.name}, not at {HOT.name} that its folder names" in error
    assert fake.runs == 0


def test_model_of_another_cell_is_refused(tmp_path, fake, capsys, empty_list):
    # inv_1's model copied in as nand3_1's was refused for a missing side state
    build = place(tmp_path, model_of(INV_1))
    assert wave(tmp_path, build) == 2
    error = capsys.readouterr().err
    assert f"it holds cell {INV_1}, not {NAND3} that was asked for" in error
    assert "side state" not in error
    assert fake.runs == 0


def test_netlist_edited_after_the_build_is_refused(tmp_path, fake, capsys, empty_list):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    build = place(tmp_path, model_of())
    netlist = cells / f"{NAND3}.spice"
    before = netlist_digest(netlist.read_text())
    netlist.write_text(netlist.read_text().replace("w=650000u", "w=420000u", 1))
    after = netlist_digest(netlist.read_text())
    assert before != after

    assert wave(tmp_path, build, cells=cells) == 2
    error = capsys.readouterr().err
    assert f"built from a netlist with SHA-256 {before}, but {netlist} now has SHA-256 {after}" in error
    assert fake.runs == 0


def test_model_of_its_own_cell_corner_and_netlist_is_served(tmp_path, fake, capsys, empty_list):
    build = place(tmp_path, model_of())
    assert wave(tmp_path, build) == 0
    header = capsys.readouterr().out.splitlines()[0]
    assert header.startswith(f"{NAND3} A->Y [B=1,C=1] at {ROOM.name}, input slew 20 ps")
    assert fake.runs == 1


def test_every_difference_is_named():
    cell = load_cells(CELLS, ["nand3_1"])[0]
    check_identity(model_of(), "model.json", ROOM.name, cell)
    with pytest.raises(ModelError) as caught:
        check_identity(model_of(INV_1, HOT), "model.json", ROOM.name, cell)
    assert f"holds cell {INV_1}, not {NAND3}" in str(caught.value)
    assert f"built at corner {HOT.name}, not at {ROOM.name}" in str(caught.value)
    with pytest.raises(ModelError, match="built from a netlist with SHA-256 0{64}, but"):
        check_identity(model_of(netlist="0" * 64), "model.json", ROOM.name, cell)


def test_model_of_the_earlier_format_asks_for_yoke_char(tmp_path, fake, capsys, empty_list):
    build = place(tmp_path, model_of())
    path = build / ROOM.name / f"{NAND3}.mvtm.json"
    data = json.loads(path.read_text())
    data["format_version"] = 3
    del data["netlist"], data["left_out"]
    path.write_text(json.dumps(data))
    assert wave(tmp_path, build) == 1
    assert "format_version 3 is not 4; run yoke char again" in capsys.readouterr().err
    assert fake.runs == 0


@pytest.mark.parametrize("value", ["", "0" * 63, "G" * 64, None, 5])
def test_garbled_netlist_digest_is_refused(tmp_path, value):
    path = place(tmp_path, model_of()) / ROOM.name / f"{NAND3}.mvtm.json"
    data = json.loads(path.read_text())
    data["netlist"] = value
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="netlist .* is not the SHA-256 of a netlist"):
        read_model(path)


def test_model_without_a_netlist_is_refused(tmp_path):
    path = place(tmp_path, model_of()) / ROOM.name / f"{NAND3}.mvtm.json"
    data = json.loads(path.read_text())
    del data["netlist"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="lacks netlist"):
        read_model(path)


# ---------------------------------------------------------------------------
# Left-out rows in the model
# ---------------------------------------------------------------------------


def test_char_writes_the_cell_and_corner_rows_into_the_model(tmp_path):
    rows = [FALL_LONG,
            "playback:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y[B=1,C=1]:rise  6.1% at the 1% time",
            "wave:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:fall:20ps:R=2000,Cn=20f,Cf=480f  near delay 8% elsewhere",
            "wave:ss_100C_1v60:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R=2000,Cn=20f,Cf=480f  8% at another corner",
            "liberty:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y  5.2% at a cap"]
    model = model_of(rows=rows)
    assert [entry.key for entry in model.left_out] == [row.split()[0] for row in rows[:2]]
    assert [table.left_out for table in model.tables] == [None, "6.1% at the 1% time"]

    path = place(tmp_path, model) / ROOM.name / f"{NAND3}.mvtm.json"
    assert json.loads(path.read_text())["left_out"] == rows[:2]
    assert read_model(path).left_out == model.left_out


@pytest.mark.parametrize("row, fault", [
    ("wave:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:fall:20ps:R=2000,Cn=20f,Cf=480f  8% in a test",
     "names sky130_fd_sc_hd__inv_1 at tt_025C_1v80, not the model's"),
    ("wave:ss_100C_1v60:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R=2000,Cn=20f,Cf=480f  8% in a test",
     "at ss_100C_1v60, not the model's"),
    ("liberty:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y  5.2% at a cap", "a model carries only"),
    ("playback:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y[B=1,C=1]:fall  6.1% at the 1% time",
     "does not mark as left out"),
    ("wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:up:20ps:R=2000,Cn=20f,Cf=480f  8% in a test",
     "left_out line 1: edge 'up'"),
    (3, "list of rows"),
    ("two\nlines 5%", "list of rows"),
])
def test_garbled_rows_of_a_model_are_refused(tmp_path, row, fault):
    path = place(tmp_path, model_of()) / ROOM.name / f"{NAND3}.mvtm.json"
    data = json.loads(path.read_text())
    data["left_out"] = [row]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=fault):
        read_model(path)


def test_model_rows_apply_without_a_list_beside_the_cells(tmp_path, fake, capsys):
    # a copy of cells/ with no signoff/left_out beside it served the left-out arc
    cells = tmp_path / "copy" / "cells"
    shutil.copytree(CELLS, cells)
    build = place(tmp_path, model_of(rows=[FALL_LONG]))
    assert wave(tmp_path, build, cells=cells, load=LONG, left_out=False) == 0
    out = capsys.readouterr().out
    assert f"output fall is left out at {ROOM.name} for loads of 2000 ohm and above to a sink by the threshold " \
           f"model {build / ROOM.name / NAND3}.mvtm.json, whose row lists N=5,R=2000,C=500f" in out
    assert "output rise\n" in out
    assert wave(tmp_path, build, cells=cells, load=SHORT, left_out=False) == 0
    assert "left out" not in capsys.readouterr().out


@pytest.mark.parametrize("in_model, in_list", [(FALL_LONG, RISE_LONG), (RISE_LONG, FALL_LONG)])
def test_rows_of_the_model_and_of_the_list_both_apply(tmp_path, fake, capsys, in_model, in_list):
    (tmp_path / "left_out").write_text(in_list + "\n")
    build = place(tmp_path, model_of(rows=[in_model]))
    assert wave(tmp_path, build, load=LONG) == 2
    error = capsys.readouterr().err
    assert "is served on neither output edge" in error
    assert "by the threshold model" in error and f"by {tmp_path / 'left_out'}" in error
    assert fake.runs == 0


@pytest.mark.parametrize("in_model, in_list, source", [
    (RISE_LONG, RISE_MID, "list"), (RISE_MID, RISE_LONG, "model")])
def test_the_row_of_the_lower_band_is_named_whichever_holds_it(tmp_path, fake, capsys, in_model, in_list, source):
    (tmp_path / "left_out").write_text(in_list + "\n")
    build = place(tmp_path, model_of(rows=[in_model]))
    assert wave(tmp_path, build, load=LONG) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("output rise"))
    assert "for loads of 500 ohm and above" in line and "R=800,Cn=20f,Cf=480f" in line
    assert ("by the threshold model" in line) == (source == "model")


def test_list_that_disagrees_with_the_model_is_no_error(tmp_path, fake, capsys, empty_list):
    build = place(tmp_path, model_of(rows=[FALL_LONG]))
    assert wave(tmp_path, build, load=LONG) == 0
    assert "output fall is left out" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# yoke char
# ---------------------------------------------------------------------------


def test_char_writes_the_netlist_and_rows_into_the_model_and_names_the_list(tmp_path):
    rows = ["wave:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:fall:10ps:N=5,R=2000,C=300f  near delay -9.9% in a test",
            "playback:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:rise  6.1% at the 1% time in a test",
            FALL_LONG]
    listed = tmp_path / "left_out"
    listed.write_text("\n".join(rows) + "\n")
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "yoke", "char", str(CELLS), "--corner", "tt", "--vdd", "1.8",
                             "--temp", "25", "--cells", "inv_1", "-j", "1", "--no-cache", "-o", str(out),
                             "--left-out", str(listed)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    model = read_model(out / ROOM.name / f"{INV_1}.mvtm.json")
    assert model.netlist == netlist_digest((CELLS / f"{INV_1}.spice").read_text())
    assert [f"{entry.key}  {entry.reason}" for entry in model.left_out] == rows[:2]
    assert [(table.edge, table.left_out) for table in model.tables] == \
        [("fall", None), ("rise", "6.1% at the 1% time in a test")]
    assert f"The left-out list {listed} was read" in (out / ROOM.name / "report.md").read_text()




@pytest.mark.parametrize("listed", [True, False])
def test_report_names_the_left_out_list_read(tmp_path, listed):
    path = tmp_path / "left_out"
    write_report(tmp_path / "report.md", ROOM, [], [], None, [], 1, 0.0, True,
                 left_out=path if listed else None)
    text = (tmp_path / "report.md").read_text()
    if listed:
        assert f"The left-out list {path} was read" in text
    else:
        assert "No left-out list was read" in text
