# ---------------------------------------------------------------------------
# test_named_waves.py
# Waveform files of the wave check's named cases
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

import yoke.wave
from yoke.cells import load_cells
from yoke.checks import wave as check
from yoke.checks.named import (MADE_BY, THIN_POINTS, WAVES, NamedError, named_path, named_record, read_named, thin,
                               write_named)
from yoke.deck import State
from yoke.driver import Result
from yoke.line import parse_line
from yoke.measure import LADDER, Waveform
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, read_model, write_model
from yoke.reference import Edges, ReferenceError

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ROOT / "cells"
SAMPLES = ROOT / "doc" / "samples" / "tt_025C_1v80"
NAND3   = "sky130_fd_sc_hd__nand3_1"
CORNER  = Corner("tt", 1.8, 25.0)
VDD     = CORNER.vdd
STATE   = State("A", "Y", "negative_unate", (("B", 1), ("C", 1)))
LOAD    = "R=500,Cn=20f,Cf=480f"
STEM    = "nand3_1_A_B1C1_20ps_R500_Cn20f_Cf480f"
SLEWS   = np.array([10e-12, 1.5e-9])
DRIVE   = 2e3
REASON  = "Cd beyond the model's load axis at the 35% step"


# ---------------------------------------------------------------------------
# A corner folder and a stand-in for ngspice
# ---------------------------------------------------------------------------


def stub_model() -> ThresholdModel:
    """nand3_1 A->Y as a step through 2 kohm into its load, later for a slower input."""
    loads = np.geomspace(0.5e-15, 1e-12, 40)
    tables = []
    for edge, input_edge in (("fall", "rise"), ("rise", "fall")):
        times = np.array([[5e-12 + 0.1 * (slew - 10e-12) - DRIVE * load * np.log(1.0 - LADDER) for load in loads]
                          for slew in SLEWS])
        tables.append(ThresholdTable("A", "Y", {"B": 1, "C": 1}, edge, input_edge, SLEWS, loads, times))
    cell = load_cells(CELLS, ["nand3_1"])[0]
    return ThresholdModel(NAND3, CORNER, LADDER.copy(), tables, netlist=netlist_digest(cell.netlist_text))


def dense(constant: float, points: int = 5000) -> Waveform:
    """A settling edge of many points, as ngspice's fine steps give it."""
    times = np.linspace(-20e-12, 4e-9, points)
    return Waveform(times, VDD * (1.0 - np.exp(-np.clip(times, 0.0, None) / constant)))


class FakeReference:
    """Stands in for ngspice with dense edges of the near and far ends."""

    fail = False

    def __init__(self, cell, corner, conventions, models, folder, simulator, stamp, pin, trees=()):
        pass

    def run(self, state, slew, load, settle, transition):
        if FakeReference.fail:
            raise ReferenceError(f"{NAND3} {state.label} into {load.text}: ngspice's v(n_w1) reaches 2.290 V")
        edges = state.output_edges()
        return Edges({edge: dense(150e-12) for edge in edges}, {edge: dense(700e-12) for edge in edges})

    def close(self):
        pass


@pytest.fixture
def setting(tmp_path, monkeypatch):
    folder = tmp_path / "build" / CORNER.name
    folder.mkdir(parents=True)
    write_model(stub_model(), folder / f"{NAND3}.mvtm.json")
    shutil.copy(SAMPLES / f"{NAND3}.lib", folder)
    FakeReference.fail = False
    monkeypatch.setattr(check, "Reference", FakeReference)
    return {"cells": CELLS, "build": folder, "work": tmp_path / "work" / CORNER.name, "loads": 0, "pin": "",
            "named": True, "drawn": False, "ring": [], "conventions": None, "models": None,
            "simulator": "ngspice-test", "stamp": "test"}


def written(setting) -> Path:
    return setting["work"] / "named" / f"{STEM}.json"


def crossing_ps(pairs, share: float) -> float:
    wave = np.array(pairs)
    return Waveform(wave[:, 0] * 1e-12, wave[:, 1]).crossing(share, VDD)


# ---------------------------------------------------------------------------
# Writing from the check
# ---------------------------------------------------------------------------


def test_named_case_writes_its_waves_in_the_schema(setting):
    report = check.run_cell(NAND3, setting)
    assert report.failures == []
    assert sorted(item.edge for item in report.items) == ["fall", "rise"]
    record = read_named(written(setting))
    assert [path.name for path in (setting["work"] / "named").iterdir()] == [f"{STEM}.json"]

    assert record["cell"] == NAND3 and record["arc"] == "A->Y" and record["state"] == "A->Y [B=1,C=1]"
    assert record["slew_ps"] == pytest.approx(20.0, abs=1e-6)
    assert record["load"] == LOAD and record["corner"] == CORNER.name and record["vdd"] == VDD
    assert record["made_by"] == MADE_BY == "python3 -m yoke.checks.wave"
    assert record["build"] == str(setting["build"])
    assert record["report"] == str(setting["build"] / "report.md")
    assert list(record) == ["cell", "arc", "state", "slew_ps", "load", "corner", "vdd", "edges", "made_by", "build",
                            "report"]
    assert list(record["edges"]) == ["fall", "rise"]
    for entry in record["edges"].values():
        assert list(entry) == ["figures", "method_reason", "ceff_fF", "waves"]
        assert list(entry["figures"]) == ["method", "ceff", "ngspice"] and tuple(entry["waves"]) == WAVES
        assert WAVES == ("method_near", "method_far", "ceff_near", "ceff_far", "ngspice_near", "ngspice_far")

    # The method's and Ceff's waves whole, their figures as the check's own
    cell = load_cells(CELLS, ["nand3_1"])[0]
    model = read_model(setting["build"] / f"{NAND3}.mvtm.json")
    reports = yoke.wave.compute(model, STATE, 20e-12, parse_line(LOAD), FakeReference(*[None] * 8))
    for edge_report in reports:
        entry = record["edges"][edge_report.edge]
        assert entry["method_reason"] == ""
        assert entry["ceff_fF"] == pytest.approx(edge_report.effective * 1e15, abs=1e-9)
        assert len(entry["waves"]["method_far"]) == edge_report.method.far.times.size
        assert len(entry["waves"]["ceff_near"]) == edge_report.ceff.near.times.size
        for method in ("method", "ceff"):
            for name, value in edge_report.figures(method, VDD).items():
                assert entry["figures"][method][name] == pytest.approx(value * 1e12, abs=1e-9)
        for name, value in edge_report.reference.items():
            assert entry["figures"]["ngspice"][name] == pytest.approx(value * 1e12, abs=1e-9)
    assert named_path(setting["work"], cell, STATE, 20e-12, parse_line(LOAD)) == written(setting)


def test_thin_ngspice_wave_keeps_its_crossings(setting):
    assert check.run_cell(NAND3, setting).failures == []
    record = read_named(written(setting))
    for entry in record["edges"].values():
        for end, whole in (("near", dense(150e-12)), ("far", dense(700e-12))):
            pairs = entry["waves"][f"ngspice_{end}"]
            assert len(pairs) <= THIN_POINTS < whole.times.size
            assert crossing_ps(pairs, 0.5) * 1e12 == pytest.approx(whole.crossing(0.5, VDD) * 1e12, abs=0.01)
            for share in (0.2, 0.8):
                assert crossing_ps(pairs, share) * 1e12 == pytest.approx(whole.crossing(share, VDD) * 1e12,
                                                                         abs=0.01)
            assert entry["figures"]["ngspice"][f"{end}_delay"] == \
                pytest.approx(whole.crossing(0.5, VDD) * 1e12, abs=0.01)


def test_thin_keeps_every_settled_ladder_crossing_and_a_short_wave_whole():
    whole = dense(300e-12, 20000)
    thinned = thin(whole, VDD)
    assert thinned.times.size <= THIN_POINTS
    for share in LADDER[LADDER <= 0.98]:
        assert thinned.crossing(share, VDD) * 1e12 == pytest.approx(whole.crossing(share, VDD) * 1e12, abs=0.01)
    short = dense(300e-12, 120)
    assert thin(short, VDD) is short


def test_failed_method_writes_null_waves_and_its_reason(setting, monkeypatch):
    monkeypatch.setattr(yoke.wave, "threshold_method", lambda *_: Result(None, None, True, REASON))
    report = check.run_cell(NAND3, setting)
    assert report.failures == [] and all(item.reason == REASON for item in report.items)
    record = read_named(written(setting))
    for entry in record["edges"].values():
        assert entry["method_reason"] == REASON
        assert entry["figures"]["method"] is None
        assert entry["waves"]["method_near"] is None and entry["waves"]["method_far"] is None
        assert entry["figures"]["ceff"] is not None and len(entry["waves"]["ceff_far"]) >= 2


def test_failed_reference_leaves_no_file(setting):
    path = written(setting)
    path.parent.mkdir(parents=True)
    path.write_text("{}\n")
    FakeReference.fail = True
    report = check.run_cell(NAND3, setting)
    assert len(report.failures) == 1 and "reaches 2.290 V" in report.failures[0]
    assert not path.exists()


def test_drawn_loads_write_no_file(setting):
    setting.update(named=False, drawn=True, loads=2, pin="A")
    report = check.run_cell(NAND3, setting)
    assert report.failures == [] and len(report.items) == 4
    assert not (setting["work"] / "named").exists()


# ---------------------------------------------------------------------------
# Garbled cases and files
# ---------------------------------------------------------------------------


def good_record(tmp_path) -> dict:
    reports = yoke.wave.compute(stub_model(), STATE, 20e-12, parse_line(LOAD), FakeReference(*[None] * 8))
    cell = load_cells(CELLS, ["nand3_1"])[0]
    return named_record(cell, STATE, 20e-12, parse_line(LOAD), reports, CORNER, tmp_path / "build" / CORNER.name)


def test_case_without_ngspice_waves_is_refused(tmp_path):
    reports = yoke.wave.compute(stub_model(), STATE, 20e-12, parse_line(LOAD), FakeReference(*[None] * 8))
    reports[0].spice = ()
    cell = load_cells(CELLS, ["nand3_1"])[0]
    with pytest.raises(NamedError, match="output fall carries no ngspice waveforms"):
        named_record(cell, STATE, 20e-12, parse_line(LOAD), reports, CORNER, tmp_path)


def test_record_that_is_not_finite_is_not_written(tmp_path):
    record = good_record(tmp_path)
    record["edges"]["rise"]["ceff_fF"] = float("nan")
    path = tmp_path / "named" / f"{STEM}.json"
    with pytest.raises(NamedError, match=f"{STEM}.json"):
        write_named(path, record)
    assert not path.parent.exists()


def test_written_record_reads_back(tmp_path):
    path = tmp_path / "named" / f"{STEM}.json"
    record = good_record(tmp_path)
    write_named(path, record)
    assert read_named(path) == json.loads(json.dumps(record))
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def garble(record: dict, how: str) -> None:
    fall = record["edges"]["fall"]
    if how == "missing key":
        del record["corner"]
    elif how == "stray key":
        record["edges"]["rise"]["ceff_reason"] = ""
    elif how == "wave of numbers":
        fall["waves"]["ngspice_near"] = [1.0, 2.0, 3.0]
    elif how == "wave of triples":
        fall["waves"]["method_far"] = [[0.0, 0.1, 0.2], [1.0, 0.2, 0.3]]
    elif how == "wave as text":
        fall["waves"]["ceff_near"] = "[[0, 0], [1, 1]]"
    elif how == "null ngspice":
        fall["figures"]["ngspice"] = None
    elif how == "null waves beside figures":
        fall["waves"]["method_near"] = None
    elif how == "failed without reason":
        fall["figures"]["method"] = None
        fall["waves"]["method_near"] = fall["waves"]["method_far"] = None
    elif how == "missing edge":
        del record["edges"]["rise"]
    elif how == "figure as text":
        fall["figures"]["ngspice"]["near_delay"] = "31.2"


@pytest.mark.parametrize("how, message", [
    ("missing key", "lacks corner"),
    ("stray key", "edges.rise holds ceff_reason"),
    ("wave of numbers", "waves.ngspice_near item 0 is 1.0, not a"),
    ("wave of triples", "waves.method_far item 0 is"),
    ("wave as text", "waves.ceff_near is not a list"),
    ("null ngspice", "figures.ngspice is null"),
    ("null waves beside figures", "waves.method_near is null while the method figures are given"),
    ("failed without reason", "a failed method needs its reason"),
    ("missing edge", "edges lacks rise"),
    ("figure as text", "near_delay is '31.2', not a finite number"),
])
def test_garbled_file_is_refused_with_its_name(tmp_path, how, message):
    record = good_record(tmp_path)
    garble(record, how)
    path = tmp_path / f"{STEM}.json"
    path.write_text(json.dumps(record))
    with pytest.raises(NamedError, match=message) as refused:
        read_named(path)
    assert str(path) in str(refused.value)


@pytest.mark.parametrize("text, message", [("{\"cell\": ", "not a readable JSON file"),
                                           ("[1, 2]", "is not an object"),
                                           ("{\"vdd\": NaN}", "lacks cell")])
def test_file_that_is_not_a_record_is_refused(tmp_path, text, message):
    path = tmp_path / f"{STEM}.json"
    path.write_text(text)
    with pytest.raises(NamedError, match=message):
        read_named(path)


def test_missing_file_is_refused_with_its_name(tmp_path):
    with pytest.raises(NamedError, match=f"{STEM}.json: no such named case file"):
        read_named(tmp_path / f"{STEM}.json")
