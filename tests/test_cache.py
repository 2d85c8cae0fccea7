# ---------------------------------------------------------------------------
# test_cache.py
# Cache key and deck text
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from yoke.cells import load_cells
from yoke.cache import Cache, Point, cache_key, section_file
from yoke.deck import deck_text
from yoke.measure import LADDER
from yoke.model import Corner

CELLS     = Path(__file__).resolve().parents[1] / "cells"
MODELS    = Path("/models/sky130.lib.spice")
CORNER    = Corner("tt", 1.8, 25.0)
SIMULATOR = "ngspice-45 : Circuit level simulation program"
STAMP     = "0" * 64


@pytest.fixture(scope="module")
def inverter():
    return load_cells(CELLS, ["inv_1"])[0]


def key_of(cell, simulator=SIMULATOR, stamp=STAMP, ladder=LADDER):
    return cache_key(deck_text(cell, CORNER, MODELS), simulator, stamp, ladder)


def test_deck_holds_the_netlist_text(inverter):
    deck = deck_text(inverter, CORNER, MODELS)
    assert inverter.netlist_text.strip() in deck
    assert "sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u" in deck
    assert ".include" not in deck.lower()
    assert str(inverter.netlist_path) not in deck


def test_equal_inputs_give_equal_keys(inverter):
    copy = dataclasses.replace(inverter)
    assert key_of(inverter) == key_of(copy)
    assert key_of(inverter, ladder=LADDER.copy()) == key_of(inverter)


def test_one_netlist_character_changes_the_key(inverter):
    text = inverter.netlist_text.replace("w=650000u", "w=650001u")
    assert text != inverter.netlist_text
    edited = dataclasses.replace(inverter, netlist_text=text)
    assert key_of(edited) != key_of(inverter)


def test_simulator_version_line_changes_the_key(inverter):
    assert key_of(inverter, simulator=SIMULATOR.replace("45", "44")) != key_of(inverter)


def test_kit_stamp_changes_the_key(inverter):
    assert key_of(inverter, stamp="0" * 63 + "1") != key_of(inverter)


def test_ladder_changes_the_key(inverter):
    ladder = LADDER.copy()
    ladder[10] += 0.001
    assert key_of(inverter, ladder=ladder) != key_of(inverter)
    assert key_of(inverter, ladder=LADDER[::-1]) != key_of(inverter)


ARC = "A->Y negative_unate"


@pytest.mark.parametrize("text", [
    "{\"points\": {",
    "{\"section\": \"A->Y negative_unate\"}",
    "{\"section\": \"B->Y negative_unate\", \"points\": {}}",
])
def test_garbled_cache_file_is_refused_by_name(tmp_path, text):
    key = "1" * 64
    path = tmp_path / key / section_file(ARC)
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(ValueError, match="remove it or run with --no-cache"):
        Cache(tmp_path, key, ARC)


def test_cache_round_trip(tmp_path, inverter):
    key = key_of(inverter)
    assert Cache(tmp_path, key, ARC).points == {}
    first = Cache(tmp_path, key, ARC)
    first.points["A->Y|5.0e-11|1.0e-14"] = Point(LADDER * 1e-10, LADDER * 2e-10, 1e-15, 2e-15)
    first.save()
    again = Cache(tmp_path, key, ARC).points["A->Y|5.0e-11|1.0e-14"]
    assert again.second == pytest.approx(LADDER * 2e-10, rel=1e-15, abs=0.0)
    assert again.first_charge == 1e-15
    assert list(tmp_path.rglob("*.tmp")) == []


def test_sections_of_one_deck_write_their_own_files(tmp_path):
    key = "2" * 64
    sections = ["A1->Y negative_unate", "A2->Y negative_unate", "max_load",
                "A->X positive_unate when !B", "A->X negative_unate when B"]
    names = {section_file(section) for section in sections}
    assert len(names) == len(sections)
    for number, section in enumerate(sections):
        cache = Cache(tmp_path, key, section)
        cache.points[section] = Point(LADDER * number, LADDER, 0.0, 0.0)
        cache.save()
    assert sorted(path.name for path in (tmp_path / key).iterdir()) == sorted(names)
    for number, section in enumerate(sections):
        assert list(Cache(tmp_path, key, section).points) == [section]
        assert Cache(tmp_path, key, section).points[section].first[-1] == pytest.approx(0.99 * number, abs=1e-18)


def test_empty_section_is_refused(tmp_path):
    with pytest.raises(ValueError, match="section"):
        Cache(tmp_path, "3" * 64, " ")
