# ---------------------------------------------------------------------------
# test_left_out_rows.py
# Wave rows of the left-out list by load, slew and band
# ---------------------------------------------------------------------------

import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from yoke import leftout
from yoke.cells import load_cells
from yoke.checks.common import committed
from yoke.checks.wave import CellReport, Item, draw_loads, seed_of, verdict
from yoke.deck import State
from yoke.liberty import read_tables
from yoke.line import parse_ladder, parse_line
from yoke.rc import Network
from yoke.wave import BAND_NAMES, WaveError, arc_of, left_out_edges, resistance_band, sink_resistance

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "wave_row"
SAMPLES = ROOT / "doc" / "samples" / "tt_025C_1v80"
NAND3   = "sky130_fd_sc_hd__nand3_1"
CORNER  = "tt_025C_1v80"
STATE   = State("A", "Y", "negative_unate", (("B", 1), ("C", 1)))

# nand3_1 A->Y fall, as the wave faults print it
LISTED = "R=593.4,Cn=131f,Cf=143.3f"
OTHER  = "N=5,R=3025,C=66.21f"


def rows(text: str) -> list[leftout.Entry]:
    return leftout.parse(text, "left_out")


def row(load: str = LISTED, slew: str = "239.74ps", edge: str = "fall", cell: str = NAND3) -> str:
    return f"wave:{CORNER}:{cell}:A->Y:{edge}:{slew}:{load}  near delay 8.1% (1.62 of the bound)\n"


def item(load: str, slew: float, ratio: float, edge: str = "fall") -> Item:
    return Item(NAND3, "A->Y", edge, load, slew, ratio, "near_delay", 120e-12, 110e-12)


def says() -> list[str]:
    faults = tomllib.loads((ROOT / "signoff" / "yoke.toml").read_text())["fault"]
    return [fault["says"] for fault in faults if "yoke.checks.wave" in fault["command"]]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------


def test_wave_row_keeps_its_load_and_slew_in_its_key():
    entry = rows(row())[0]
    assert entry.key == f"wave:{CORNER}:{NAND3}:A->Y:fall:239.74ps:{LISTED}"
    assert entry.slew_seconds * 1e12 == pytest.approx(239.74, abs=1e-9)
    assert entry.shape().far_capacitance * 1e15 == pytest.approx(143.3, abs=1e-9)
    assert entry.reason == "near delay 8.1% (1.62 of the bound)"


def test_committed_rows_name_their_loads_and_have_pending_rows():
    entries = committed(ROOT / "signoff" / "left_out", ROOT / "signoff" / "pending")
    assert {entry.key for entry in entries if entry.check == "wave"} >= {
        "wave:tt_025C_1v80:sky130_fd_sc_hd__inv_8:A->Y:fall:10ps:N=5,R=2000,C=3000f",
        "wave:tt_025C_1v80:sky130_fd_sc_hd__inv_8:A->Y:rise:10ps:R=2000,Cn=50f,Cf=950f",
    }


def test_five_field_wave_row_is_refused_with_the_new_form():
    with pytest.raises(leftout.LeftOutError, match="line 2: .*now needs the load that missed and its input slew"):
        rows(f"# rows\nwave:{CORNER}:{NAND3}:A->Y:fall  8.1% in near delay\n")


@pytest.mark.parametrize("load, slew, message", [
    ("R=593.4,Cn=131f", "239.74ps", "lacks key 'Cf'"),
    ("R=-593.4,Cn=131f,Cf=143.3f", "239.74ps", "negative"),
    ("R=593.4,Cn=131x,Cf=143.3f", "239.74ps", "not a SPICE number"),
    ("N=5,R=3025", "239.74ps", "lacks key 'C'"),
    ("N=0,R=3025,C=66.21f", "239.74ps", "N value"),
    ("R=593.4,Cn=131f,Cf=143.3f,L=1n", "239.74ps", "unknown key 'L'"),
    ("", "239.74ps", "empty"),
    (LISTED, "239.74", "not a time in ps with its unit"),
    (LISTED, "239.74p", "not a time in ps with its unit"),
    (LISTED, "-239.74ps", "negative"),
    (LISTED, "0ps", "zero"),
])
def test_garbled_load_or_slew_is_refused_with_its_line(load, slew, message):
    with pytest.raises(leftout.LeftOutError, match=f"left_out line 1: .*{message}"):
        rows(row(load, slew))


def test_missing_field_is_refused():
    with pytest.raises(leftout.LeftOutError, match="is not wave:CORNER:CELL:ARC:EDGE:SLEW:LOAD"):
        rows(f"wave:{CORNER}:{NAND3}:A->Y:fall:{LISTED}  8.1%\n")
    with pytest.raises(leftout.LeftOutError, match="not an arc such as A->Y"):
        rows(f"wave:{CORNER}:{NAND3}:A->Y[B=1]:fall:10ps:{LISTED}  8.1%\n")


def test_one_load_written_two_ways_is_listed_twice():
    with pytest.raises(leftout.LeftOutError, match="line 2: .* is listed twice \\(line 1\\)"):
        rows(row("R=2k,Cn=50f,Cf=950f", "10ps") + row("R=2000,Cn=0.05p,Cf=950f", "10.0ps"))


# ---------------------------------------------------------------------------
# Matching one miss
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("load, slew, excused", [
    (LISTED, 239.74e-12, True),
    ("R=593.4,Cn=0.131p,Cf=143.3f", 239.74e-12, True),
    (LISTED, 239.7449e-12, True),
    (LISTED, 239.7351e-12, True),
    (LISTED, 239.7451e-12, False),
    (LISTED, 239.7349e-12, False),
    ("R=593.5,Cn=131f,Cf=143.3f", 239.74e-12, False),
    ("R=593.4,Cn=143.3f,Cf=131f", 239.74e-12, False),
    ("N=1,R=593.4,C=274.3f", 239.74e-12, False),
])
def test_row_excuses_its_own_load_and_slew_alone(load, slew, excused):
    entry = rows(row())[0]
    assert entry.excuses(NAND3, "A->Y", "fall", slew, load) is excused


def test_slew_is_matched_at_the_rows_own_digits():
    entry = rows(row("N=5,R=2000,C=3000f", "10ps"))[0]
    assert entry.excuses(NAND3, "A->Y", "fall", 10.49e-12, "N=5,R=2k,C=3p")
    assert not entry.excuses(NAND3, "A->Y", "fall", 10.51e-12, "N=5,R=2k,C=3p")


@pytest.mark.parametrize("cell, arc, edge", [
    ("sky130_fd_sc_hd__nand2_1", "A->Y", "fall"), (NAND3, "B->Y", "fall"), (NAND3, "A->Y", "rise"),
])
def test_row_excuses_no_other_cell_arc_or_edge(cell, arc, edge):
    assert not rows(row())[0].excuses(cell, arc, edge, 239.74e-12, LISTED)


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("order", [1, -1])
def test_miss_on_another_load_fails_and_prints_the_faults_text(order):
    items = [item(LISTED, 239.74e-12, 1.62), item(OTHER, 879.82e-12, 3.10)][::order]
    lines, status = verdict([CellReport(NAND3, items)], rows(row()))
    assert status == 1
    for text in says():
        assert any(text in line for line in lines)
    missed = [line for line in lines if " misses" in line]
    assert len(missed) == 1 and "1 of 2 loads" in missed[0] and OTHER in missed[0]
    assert any("excused by signoff/left_out at " + LISTED in line for line in lines)


def test_listed_miss_alone_passes_and_is_printed_without_misses():
    items = [item(LISTED, 239.74e-12, 1.62), item(OTHER, 879.82e-12, 0.40)]
    lines, status = verdict([CellReport(NAND3, items)], rows(row()), "signoff/left_out")
    assert status == 0
    excused = [line for line in lines if "excused by signoff/left_out at" in line]
    assert excused == [f"wave: {NAND3} A->Y fall: excused by signoff/left_out at {LISTED}, 239.74 ps: 1.62 of "
                       "the bound in near delay (method 120.00 ps, ngspice 110.00 ps)"]
    assert not any("misses" in line for line in lines)
    assert lines[-1].endswith("2 edges, 1 missed the bound of 5% or 2 ps, 1 of them excused by signoff/left_out")


def test_listed_load_within_the_bound_is_a_note_and_passes():
    items = [item(LISTED, 239.74e-12, 0.98), item(OTHER, 879.82e-12, 0.40)]
    lines, status = verdict([CellReport(NAND3, items)], rows(row()))
    assert status == 0
    assert any(line.startswith(f"wave: note: wave:{CORNER}:{NAND3}:A->Y:fall:239.74ps:{LISTED} is within the "
                               "bound now, 0.98 of the bound") for line in lines)


def test_listed_load_not_run_is_a_note_and_excuses_nothing():
    lines, status = verdict([CellReport(NAND3, [item(OTHER, 879.82e-12, 3.10)])], rows(row()))
    assert status == 1
    assert any("names a load that this run did not judge" in line for line in lines)


def test_just_past_the_bound_on_the_listed_load_is_excused_and_elsewhere_fails():
    listed = rows(row())
    assert verdict([CellReport(NAND3, [item(LISTED, 239.74e-12, 1.0001)])], listed)[1] == 0
    assert verdict([CellReport(NAND3, [item(LISTED, 239.7451e-12, 1.0001)])], listed)[1] == 1


# ---------------------------------------------------------------------------
# Resistance bands
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, band", [
    ("R=499.99,Cn=20f,Cf=480f", 0), ("R=500,Cn=20f,Cf=480f", 1),
    ("R=1999.99,Cn=20f,Cf=480f", 1), ("R=2k,Cn=20f,Cf=480f", 2),
    ("N=3,R=499.99,C=500f", 0), ("N=3,R=500,C=500f", 1),
    ("N=3,R=1999.99,C=500f", 1), ("N=3,R=2000,C=500f", 2),
])
def test_band_edges_just_below_and_at_500_and_2000_ohm(text, band):
    load = parse_ladder(text) if text.startswith("N=") else parse_line(text)
    assert resistance_band(sink_resistance(load)) == band


def test_sink_resistance_of_a_tree_is_its_largest_path():
    tree = Network((0.0, 1e-15, 1e-15, 1e-15, 1e-15),
                   ((0, 1, 100.0), (1, 2, 300.0), (1, 3, 900.0), (3, 4, 50.0)))
    assert sink_resistance(tree) == pytest.approx(1050.0, abs=1e-9)
    swapped = Network((0.0, 1e-15, 1e-15, 1e-15, 1e-15),
                      ((0, 1, 100.0), (1, 2, 900.0), (1, 3, 300.0), (3, 4, 50.0)))
    assert sink_resistance(swapped) == pytest.approx(1000.0, abs=1e-9)


def test_sink_resistance_of_a_loop_takes_the_shorter_path():
    loop = Network((0.0, 1e-15, 1e-15), ((0, 1, 700.0), (1, 2, 700.0), (0, 2, 1000.0)))
    assert sink_resistance(loop) == pytest.approx(1000.0, abs=1e-9)


def test_node_without_a_path_is_refused():
    with pytest.raises(WaveError, match="node 2 of the net has no resistive path"):
        sink_resistance(Network((0.0, 1e-15, 1e-15), ((0, 1, 700.0),)))


# ---------------------------------------------------------------------------
# What yoke wave serves
# ---------------------------------------------------------------------------

AT_2300 = "R=2300,Cn=20f,Cf=480f"


def both_edges(load: str) -> list[leftout.Entry]:
    return rows(row(load, "20ps", "fall") + row(load, "20ps", "rise"))


def test_miss_at_2300_ohm_leaves_100_ohm_served_and_refuses_3000_ohm():
    listed = both_edges(AT_2300)
    assert left_out_edges(listed, CORNER, NAND3, STATE, parse_line("R=100,Cn=20f,Cf=480f")) == {}
    assert left_out_edges(listed, CORNER, NAND3, STATE, parse_line("R=1999.99,Cn=20f,Cf=480f")) == {}
    with pytest.raises(WaveError) as refused:
        left_out_edges(listed, CORNER, NAND3, STATE, parse_line("R=3000,Cn=20f,Cf=480f"))
    assert "served on neither output edge" in str(refused.value)
    assert f"band {BAND_NAMES[2]}" in str(refused.value) and AT_2300 in str(refused.value)


@pytest.mark.parametrize("text, left_out", [
    ("R=499.99,Cn=20f,Cf=480f", False), ("R=500,Cn=20f,Cf=480f", True),
    ("N=10,R=5k,C=500f", True), ("N=10,R=499,C=500f", False),
])
def test_row_in_the_middle_band_leaves_out_its_band_and_above(text, left_out):
    listed = rows(row("N=5,R=600,C=300f", "20ps"))
    load = parse_ladder(text) if text.startswith("N=") else parse_line(text)
    edges = left_out_edges(listed, CORNER, NAND3, STATE, load)
    assert list(edges) == (["fall"] if left_out else [])
    if left_out:
        assert "loads of 500 ohm and above" in edges["fall"] and "N=5,R=600,C=300f at 20ps" in edges["fall"]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_band_of_two_rows_on_one_edge_is_named(order):
    text = (row("R=600,Cn=20f,Cf=480f", "20ps") + row(AT_2300, "20ps"))
    listed = rows(text)[::order]
    edges = left_out_edges(listed, CORNER, NAND3, STATE, parse_line("R=3000,Cn=20f,Cf=480f"))
    assert "R=600,Cn=20f,Cf=480f" in edges["fall"]


def test_committed_inv8_rows_leave_inv8_served_below_2000_ohm():
    entries = leftout.read(ROOT / "signoff" / "left_out")
    state = State("A", "Y", "negative_unate", ())
    assert left_out_edges(entries, CORNER, "sky130_fd_sc_hd__inv_8", state,
                          parse_line("R=1999.99,Cn=50f,Cf=950f")) == {}
    with pytest.raises(WaveError, match="inv_8 A->Y .* served on neither output edge"):
        left_out_edges(entries, CORNER, "sky130_fd_sc_hd__inv_8", state, parse_ladder("N=5,R=2000,C=3000f"))


# ---------------------------------------------------------------------------
# The row of the wave faults
# ---------------------------------------------------------------------------


def test_fault_row_lists_the_first_load_that_the_fault_commands_draw():
    entry = committed(CASE / "left_out", CASE / "pending")[0]
    cell = load_cells(ROOT / "cells", ["nand3_1"])[0]
    (arc,) = arc_of(cell, "A")
    library = SAMPLES / f"{cell.name}.lib"
    maximum = read_tables(library)[cell.name]["pins"][arc.pin]["max_capacitance"]
    slews = np.array([10e-12, 1.5e-9])
    slew, text = draw_loads(1, maximum, slews, seed_of(cell.name, f"A->Y {arc.sense}"))[0]
    assert entry.excuses(cell.name, "A->Y", "fall", slew, text)
    assert entry.key.endswith(f":{slew * 1e12:.2f}ps:{text}")


def test_wave_faults_run_with_the_row():
    faults = tomllib.loads((ROOT / "signoff" / "yoke.toml").read_text())["fault"]
    commands = [shlex.split(fault["command"]) for fault in faults if "yoke.checks.wave" in fault["command"]]
    assert len(commands) == 3
    for words in commands:
        assert words[words.index("--left-out") + 1] == "tests/cases/wave_row/left_out"
        assert words[words.index("--pending") + 1] == "tests/cases/wave_row/pending"
        assert words[words.index("--cell") + 1] == "nand3_1" and words[words.index("--pin") + 1] == "A"


@pytest.mark.parametrize("corner", ["tt_025p4C_1v805", "ss_n40C_1v60", "ff_348p2C_1v95"])
def test_corner_with_every_digit_is_a_corner_of_a_row(corner):
    entry = leftout.parse(f"wave:{corner}:sky130_fd_sc_hd__inv_1:A->Y:fall:10ps:R=3000,Cn=1f,Cf=9f  near slew -6.0%\n",
                          "rows")[0]
    assert entry.corner == corner


@pytest.mark.parametrize("corner", ["tt_25C", "xx_025C_1v80", "tt_025p_C_1v80"])
def test_garbled_corner_of_a_row_is_refused(corner):
    with pytest.raises(leftout.LeftOutError, match="corner"):
        leftout.parse(f"wave:{corner}:sky130_fd_sc_hd__inv_1:A->Y:fall:10ps:R=3000,Cn=1f,Cf=9f  near slew -6.0%\n",
                      "rows")
