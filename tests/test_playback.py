# ---------------------------------------------------------------------------
# test_playback.py
# Unseen points, PWL playback, verdict and left-out list
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yoke import leftout
from yoke.cells import load_cells
from yoke.char import Timing
from yoke.checks import playback
from yoke.checks.playback import CellReport, Item, draw, model_pwl, verdict, worst_item, worst_ladder_time
from yoke.grid import centers
from yoke.measure import LADDER, MeasureError, ladder_times
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, write_model

ROOT   = Path(__file__).resolve().parents[1]
CORNER = Corner("tt", 1.8, 25.0)
SLEWS  = np.array([10e-12, 23e-12, 53e-12, 122e-12, 282e-12, 650e-12, 1500e-12])
LOADS  = np.array([0.5e-15, 1.2e-15, 3e-15, 8e-15, 20e-15, 60e-15, 170e-15, 500e-15, 5.4e-12])
NETLIST = netlist_digest(load_cells(ROOT / "cells", ["inv_1"])[0].netlist_text)


# ---------------------------------------------------------------------------
# Unseen points
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("seed", [playback.seed_of("inv_1", "A->Y"), playback.seed_of("xor2_1", "A->X [B=0]"), 3])
def test_drawn_points_are_off_every_grid_value_and_midpoint(seed):
    points = draw(SLEWS, LOADS, 20, seed)
    assert len(points) == 20
    for axis, values in ((SLEWS, [slew for slew, _ in points]), (LOADS, [load for _, load in points])):
        forbidden = np.concatenate([axis, centers(axis)])
        for value in values:
            assert axis[0] < value < axis[-1]
            assert np.min(np.abs(value / forbidden - 1.0)) > playback.KEEP_OFF


def test_drawn_points_reach_the_last_interval_of_both_axes():
    points = draw(SLEWS, LOADS, 20, 11)
    assert any(slew > SLEWS[-2] for slew, _ in points)
    assert any(load > LOADS[-2] for _, load in points)


def test_draws_repeat_with_their_seed_and_differ_with_another():
    assert draw(SLEWS, LOADS, 20, 5) == draw(SLEWS, LOADS, 20, 5)
    assert draw(SLEWS, LOADS, 20, 5) != draw(SLEWS, LOADS, 20, 6)
    assert playback.seed_of("a", "b") == playback.seed_of("a", "b") != playback.seed_of("a", "c")


def test_one_point_cannot_cover_both_last_intervals():
    with pytest.raises(playback.PlaybackError):
        draw(SLEWS, LOADS, 1, 5)


def test_named_case_goes_to_the_nearest_grid_point():
    assert playback.nearest_grid_point(SLEWS, LOADS, 25e-12, 0.9e-15) == (23e-12, 1.2e-15)
    assert playback.nearest_grid_point(SLEWS, LOADS, 9e-12, 1e-11) == (10e-12, 5.4e-12)


# ---------------------------------------------------------------------------
# Playback waveform and comparison
# ---------------------------------------------------------------------------

RAMP = 100e-12
TIMINGS = {edge: Timing(input_edge=edge, ramp=RAMP, start=20e-12, stop=1020e-12, step=0.1e-12,
                        forced=np.array([]), reference=70e-12) for edge in ("rise", "fall")}


def ngspice_like(edge_first: str):
    """Ladder times of a linear output edge of 200 ps for each input edge."""
    times = -30e-12 + LADDER * 200e-12
    return times, times + 10e-12


def model_of(ladder=LADDER):
    return ThresholdModel("test_cell", CORNER, np.asarray(ladder), [])


def played_edge(model, times, edge, timing):
    """Settled crossings of the PWL node of one edge, measured as the check measures the cell."""
    values = model_pwl(model, times, edge, timing)
    assert values is not None
    time = np.array(values[0::2])
    voltage = np.array(values[1::2])
    dense = np.linspace(0.0, timing.stop, 400001)
    wave = np.interp(dense, time, voltage)
    return ladder_times(dense, wave, 1.8, edge == "rise", timing.reference, timing.start, timing.stop)


def played(model, first, second, edges):
    return (played_edge(model, first, edges[0], TIMINGS["rise"]),
            played_edge(model, second, edges[1], TIMINGS["fall"]))


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_played_waveform_crosses_at_the_model_times(edges):
    first, second = ngspice_like(edges[0])
    a, b = played(model_of(), first, second, edges)
    assert np.max(np.abs(a - first)) < 0.01e-12
    assert np.max(np.abs(b - second)) < 0.01e-12


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("index, offset, misses", [
    (12, 1.0501, True), (12, 1.0499, False), (12, 0.9499, True), (12, 0.9501, False),
    (3, None, None),
])
def test_just_past_five_percent_and_two_ps_on_each_edge(edges, index, offset, misses):
    first, second = ngspice_like(edges[0])
    for edge_index, reference in enumerate((first, second)):
        if offset is not None:
            model = reference.copy()
            model[index] = reference[index] * offset
            assert abs(reference[index]) * 0.05 > 2e-12
            cases = [(model, misses)]
        else:
            # the 10% time of the first edge is -10 ps, where 2 ps is the bound
            assert abs(reference[index]) * 0.05 < 2e-12
            cases = []
            for shift, expected in ((2.01e-12, True), (1.99e-12, False), (-2.01e-12, True), (-1.99e-12, False)):
                model = reference.copy()
                model[index] += shift
                cases.append((model, expected))
        for model, expected in cases:
            pair = [first, second]
            pair[edge_index] = model
            a, b = played(model_of(), pair[0], pair[1], edges)
            ratio, where = worst_ladder_time((a, b)[edge_index], reference)
            assert (ratio > 1.0) is expected, (ratio, where)


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_reversed_ladder_fails(edges):
    # The played waveform of a reversed ladder jumps past the 1% level at
    # once, so it either fails to settle, which the check counts as a miss,
    # or settles far from the cell's times
    first, second = ngspice_like(edges[0])
    try:
        a, b = played(model_of(LADDER[::-1]), first, second, edges)
    except MeasureError:
        return
    assert worst_ladder_time(a, first)[0] > 10.0 or worst_ladder_time(b, second)[0] > 10.0


def test_model_whose_time_runs_back_gives_no_waveform():
    first, second = ngspice_like("rise")
    first = first.copy()
    first[5] = first[4] - 1e-12
    assert model_pwl(model_of(), first, "rise", TIMINGS["rise"]) is None
    assert model_pwl(model_of(), second, "fall", TIMINGS["fall"]) is not None


@pytest.mark.parametrize("edge, start, end", [("rise", 0.0, 1.8), ("fall", 1.8, 0.0)])
def test_played_edge_starts_and_ends_on_its_rails(edge, start, end):
    first, _ = ngspice_like(edge)
    values = model_pwl(model_of(), first, edge, TIMINGS[edge])
    assert values[:2] == [0.0, start]
    assert values[-1] == end
    assert values[2] == pytest.approx(TIMINGS[edge].reference + first[0], abs=1e-18)


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def item(ratio, state="A->Y", edge="fall", cell="test_cell"):
    return Item(cell, state, edge, 50e-12, 2e-15, ratio, 0.5, 10e-12, 10e-12)


def test_worst_item_in_either_order():
    low, high = item(0.4), item(0.7)
    assert worst_item([low, high]) is high
    assert worst_item([high, low]) is high
    with pytest.raises(playback.PlaybackError):
        worst_item([])


def test_unlisted_miss_fails_and_listed_miss_passes():
    report = CellReport("test_cell", [item(0.3), item(1.2), item(0.2, edge="rise")])
    lines, status = verdict([report], set())
    assert status == 1
    assert any("test_cell A->Y fall misses: 1 of 2 points, worst 1.20" in line for line in lines)
    lines, status = verdict([report], {("test_cell", "A->Y", "fall")})
    assert status == 0
    assert any("listed in left_out" in line for line in lines)
    lines, status = verdict([report], {("test_cell", "A->Y", "rise")})
    assert status == 1


def test_a_miss_just_past_the_bound_fails_and_one_at_it_passes():
    assert verdict([CellReport("test_cell", [item(1.0001)])], set())[1] == 1
    assert verdict([CellReport("test_cell", [item(1.0)])], set())[1] == 0


def test_unusable_model_waveform_is_a_miss():
    report = CellReport("test_cell", [Item("test_cell", "A->Y", "rise", 1e-11, 1e-15, math.inf, 0.01,
                                           math.nan, math.nan)])
    lines, status = verdict([report], set())
    assert status == 1 and "model waveform unusable" in lines[0]


def test_failure_of_a_cell_fails():
    lines, status = verdict([CellReport("test_cell", failures=["test_cell: ngspice died"])], set())
    assert status == 1 and lines[0] == "playback: test_cell: ngspice died"


# ---------------------------------------------------------------------------
# Left-out list
# ---------------------------------------------------------------------------

KEY = "playback:tt_025C_1v80:sky130_fd_sc_hd__xor2_1:A->X[B=0]:rise"


def test_left_out_row_is_read():
    entries = leftout.parse(f"# comment\n\n{KEY}  6.1% at the 1% time\n", "left_out")
    assert [entry.key for entry in entries] == [KEY]
    assert leftout.keys(entries, "playback", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1") == {("A->X[B=0]", "rise")}
    assert leftout.keys(entries, "wave", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1") == set()


@pytest.mark.parametrize("row, message", [
    (f"{KEY}", "measured error"),
    (f"{KEY}  worse than before", "measured error"),
    ("playback:tt_025C_1v80:cell:A->Y  3%", "CHECK:CORNER:CELL:STATE:EDGE"),
    ("other:tt_025C_1v80:cell:A->Y:rise  3%", "check 'other'"),
    ("playback:nokit:cell:A->Y:rise  3%", "corner name"),
    ("playback:tt_025C_1v80:cell:A->Y:up  3%", "edge 'up'"),
    (f"{KEY}  3%\n{KEY}  4%", "listed twice"),
])
def test_garbled_left_out_row_fails(row, message):
    with pytest.raises(leftout.LeftOutError, match=message):
        leftout.parse(row + "\n", "left_out")


def test_left_out_row_needs_its_pending_row(tmp_path):
    entries = leftout.parse(f"{KEY}  6.1% at the 1% time\n", "left_out")
    pending = tmp_path / "pending"
    pending.write_text("check:wave  not built\n")
    assert leftout.unmatched(entries, leftout.pending_keys(pending)) == entries
    pending.write_text(f"left_out:{KEY}  6.1% at the 1% time\n")
    assert leftout.unmatched(entries, leftout.pending_keys(pending)) == []


def test_missing_left_out_list_fails_only_where_required(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="not found"):
        leftout.read(tmp_path / "left_out")
    assert leftout.read(tmp_path / "left_out", required=False) == []


def test_committed_left_out_list_is_read():
    leftout.read(ROOT / "signoff" / "left_out")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def run_check(folder: Path, *extra):
    return subprocess.run([sys.executable, "-m", "yoke.checks.playback", str(folder), "--cells",
                           str(ROOT / "cells"), "--left-out", str(ROOT / "signoff" / "left_out"),
                           "--pending", str(ROOT / "signoff" / "pending"), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_folder_without_a_model_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode == 2
    assert "holds no threshold model" in result.stderr


def test_garbled_model_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.mvtm.json").write_text("{\"format\": ")
    result = run_check(tmp_path, "--cell", "inv_1")
    assert result.returncode == 2
    assert "not valid JSON" in result.stderr


def test_missing_model_of_a_cell_fails(tmp_path):
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    tables = [ThresholdTable("A", "Y", {}, edge, input_edge, SLEWS[:2], LOADS[:2], times)
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    write_model(ThresholdModel("sky130_fd_sc_hd__inv_1", CORNER, LADDER.copy(), tables, netlist=NETLIST),
                tmp_path / "sky130_fd_sc_hd__inv_1.mvtm.json")
    # A cell named with --cell must have its model in the folder, so the
    # check refuses the run before any ngspice starts
    result = run_check(tmp_path, "--cell", "inv_8", "-j", "1", "--work", str(tmp_path / "work"))
    assert result.returncode == 2
    assert "holds no threshold model of sky130_fd_sc_hd__inv_8" in result.stderr


# ---------------------------------------------------------------------------
# A listed side state and edge stays in the model, marked
# ---------------------------------------------------------------------------


def two_edge_model():
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    tables = [ThresholdTable("A", "Y", {}, edge, input_edge, SLEWS[:2], LOADS[:2], times)
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    return ThresholdModel("sky130_fd_sc_hd__inv_1", CORNER, LADDER.copy(), tables, netlist=NETLIST)


def test_listed_edge_is_marked_and_kept_for_playback(tmp_path):
    from yoke.build import mark_left_out
    from yoke.cells import load_cells
    from yoke.mvtm import find_table, read_model

    row = "playback:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:fall  7.3% at the 1% time"
    marked = mark_left_out(two_edge_model(), leftout.parse(row, "left_out"), CORNER)
    assert [table.left_out for table in marked.tables] == ["7.3% at the 1% time", None]

    path = tmp_path / "sky130_fd_sc_hd__inv_1.mvtm.json"
    write_model(marked, path)
    read = read_model(path)
    assert [table.left_out for table in read.tables] == ["7.3% at the 1% time", None]
    with pytest.raises(ValueError, match="left out .*7.3% at the 1% time"):
        find_table(read, "A", "Y", "fall")
    assert find_table(read, "A", "Y", "rise").edge == "rise"

    groups = playback._state_groups(read, load_cells(ROOT / "cells", ["inv_1"])[0])
    assert [sorted(tables) for _, tables in groups] == [["fall", "rise"]]


def test_other_corner_or_check_marks_nothing():
    from yoke.build import mark_left_out

    rows = ("playback:ss_100C_1v60:sky130_fd_sc_hd__inv_1:A->Y:fall  7.3% at the 1% time\n"
            "wave:tt_025C_1v80:sky130_fd_sc_hd__inv_1:A->Y:fall:10ps:R=500,Cn=20f,Cf=480f  8.3% near-end delay\n")
    marked = mark_left_out(two_edge_model(), leftout.parse(rows, "left_out"), CORNER)
    assert [table.left_out for table in marked.tables] == [None, None]
