# ---------------------------------------------------------------------------
# test_cache.py
# Cache key, deck text and the check of each entry
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from yoke.cells import load_cells
from yoke.cache import Cache, CacheError, Point, cache_key, section_file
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


@pytest.mark.parametrize("temp, vdd, written", [
    (25.0, 1.8, (".temp 25\n", "Vvpwr vpwr 0 1.8\n")),
    (25.1234567, 1.805, (".temp 25.1234567\n", "Vvpwr vpwr 0 1.805\n")),
    (-40.0, 1.6, (".temp -40\n", "Vvpwr vpwr 0 1.6\n")),
])
def test_deck_keeps_every_digit_that_the_corner_name_keeps(inverter, temp, vdd, written):
    deck = deck_text(inverter, Corner("tt", vdd, temp), MODELS)
    for line in written:
        assert line in deck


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
    "[1, 2]",
    "{\"section\": \"A->Y negative_unate\"}",
    "{\"section\": \"A->Y negative_unate\", \"points\": []}",
    "{\"section\": \"B->Y negative_unate\", \"points\": {}}",
])
def test_garbled_cache_file_is_discarded_by_name(tmp_path, capsys, text):
    key = "1" * 64
    path = tmp_path / key / section_file(ARC)
    path.parent.mkdir()
    path.write_text(text)
    cache = Cache(tmp_path, key, ARC)
    assert cache.points == {}
    error = capsys.readouterr().err
    assert f"cache file {path} is garbled" in error
    assert "discarded it, and its points are simulated afresh" in error

    # The next save replaces the garbled file with a sound one
    cache.points[NAME] = made_up_point()
    cache.save()
    assert list(Cache(tmp_path, key, ARC).points) == [NAME]
    assert capsys.readouterr().err == ""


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


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------

NAME  = "A->Y|5.000000e-11|1.000000e-14"
OTHER = "A->Y|5.000000e-11|2.000000e-14"


def made_up_point(scale: float = 1.0) -> Point:
    return Point(scale * LADDER * 1e-10, scale * LADDER * 2e-10, 1e-15, 2e-15)


def saved(folder: Path) -> Path:
    """A cache file of two sound entries."""
    cache = Cache(folder, "4" * 64, ARC)
    cache.points[NAME] = made_up_point()
    cache.points[OTHER] = made_up_point(2.0)
    cache.save()
    return cache.path


def edited(path: Path, change) -> None:
    data = json.loads(path.read_text())
    change(data["points"][NAME])
    path.write_text(json.dumps(data))


def scaled(entry):
    entry["first"] = [1.1 * value for value in entry["first"]]
    entry["second"] = [1.1 * value for value in entry["second"]]


def one_time(field, value):
    def change(entry):
        entry[field][5] = value
    return change


def resealed(change):
    """A change that also writes the checksum of the changed values, so only the shape or type check can catch it."""
    def apply(entry):
        change(entry)
        entry["sha256"] = cache_checksum(entry)
    return apply


def cache_checksum(entry) -> str:
    values = np.array(entry["first"] + entry["second"] + [entry["first_charge"], entry["second_charge"]],
                      dtype="<f8")
    return hashlib.sha256(values.tobytes()).hexdigest()


@pytest.mark.parametrize("change, reason", [
    (scaled, "its sha256 does not match its values"),
    (one_time("first", 0.0), "its sha256 does not match its values"),
    (lambda entry: entry.update(first_charge=entry["first_charge"] * 1.1), "its sha256 does not match its values"),
    (lambda entry: entry.pop("sha256"), "has no sha256"),
    (lambda entry: entry.update(sha256=12), "has no sha256"),
    (resealed(lambda entry: entry["first"].pop()), "first holds 22 ladder times, not 23"),
    (resealed(lambda entry: entry["second"].append(1e-9)), "second holds 24 ladder times, not 23"),
    (lambda entry: entry.update(first="1e-10"), "first is not a list of ladder times"),
    (lambda entry: entry.pop("second"), "has no second"),
    (resealed(one_time("first", float("nan"))), "first holds a value that is not a finite number (nan)"),
    (resealed(one_time("second", float("inf"))), "second holds a value that is not a finite number (inf)"),
    (one_time("second", "1e-10"), "second holds a value that is not a finite number ('1e-10')"),
    (one_time("first", True), "first holds a value that is not a finite number (True)"),
    (lambda entry: entry.update(second_charge="2e-15"),
     "second_charge is not a finite number ('2e-15')"),
    (lambda entry: entry.clear(), "has no first"),
])
def test_entry_that_fails_its_check_is_discarded_and_named(tmp_path, capsys, change, reason):
    path = saved(tmp_path)
    edited(path, change)
    cache = Cache(tmp_path, "4" * 64, ARC)
    assert list(cache.points) == [OTHER]
    assert cache.points[OTHER].first * 1e12 == pytest.approx(2.0 * LADDER * 100.0, abs=1e-9)
    error = capsys.readouterr().err
    assert f"cache file {path}: discarded 1 entry that failed its check" in error
    assert f"entry {NAME} {reason}" in error
    assert "simulated afresh" in error


def test_entry_not_an_object_is_discarded(tmp_path, capsys):
    path = saved(tmp_path)
    data = json.loads(path.read_text())
    data["points"][NAME] = [1.0, 2.0]
    path.write_text(json.dumps(data))
    assert list(Cache(tmp_path, "4" * 64, ARC).points) == [OTHER]
    assert f"entry {NAME} is not an object" in capsys.readouterr().err


def test_every_entry_scaled_is_discarded_and_counted(tmp_path, capsys):
    path = saved(tmp_path)
    data = json.loads(path.read_text())
    for entry in data["points"].values():
        scaled(entry)
    path.write_text(json.dumps(data))
    assert Cache(tmp_path, "4" * 64, ARC).points == {}
    error = capsys.readouterr().err
    assert f"cache file {path}: discarded 2 entries that failed their check" in error
    assert f"entry {NAME} its sha256 does not match its values" in error
    assert f"entry {OTHER} its sha256 does not match its values" in error


def test_sound_entries_are_read_without_a_message(tmp_path, capsys):
    path = saved(tmp_path)
    entry = json.loads(path.read_text())["points"][NAME]
    assert entry["sha256"] == cache_checksum(entry)
    cache = Cache(tmp_path, "4" * 64, ARC)
    assert sorted(cache.points) == [NAME, OTHER]
    assert cache.points[NAME].second * 1e12 == pytest.approx(LADDER * 200.0, abs=1e-9)
    assert capsys.readouterr().err == ""


def test_cache_that_cannot_be_saved_is_named(tmp_path):
    (tmp_path / "cache").write_text("")
    cache = Cache(tmp_path / "cache", "5" * 64, ARC)
    cache.points[NAME] = made_up_point()
    with pytest.raises(CacheError, match=r"cannot write cache file .*; give another -o or run with --no-cache"):
        cache.save()


@pytest.mark.parametrize("count, more", [(5, ""), (6, "; and 1 more")])
def test_message_names_five_entries_and_counts_the_rest(tmp_path, capsys, count, more):
    cache = Cache(tmp_path, "6" * 64, ARC)
    names = [f"A->Y|5.000000e-11|{number + 1:.6e}" for number in range(count)]
    for name in names:
        cache.points[name] = made_up_point()
    cache.save()
    data = json.loads(cache.path.read_text())
    for entry in data["points"].values():
        scaled(entry)
    cache.path.write_text(json.dumps(data))

    assert Cache(tmp_path, "6" * 64, ARC).points == {}
    error = capsys.readouterr().err.strip()
    assert error.endswith(f"entry {names[4]} its sha256 does not match its values{more}")
    assert error.count("its sha256 does not match") == 5
