# ---------------------------------------------------------------------------
# test_wave_check.py
# Unseen loads, the wave check's verdict and the wave command's refusals
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yoke.cells import load_cells
from yoke.checks import wave as check
from yoke.checks.wave import NAMED, CellReport, Item, draw_loads, parse, verdict, worst_figure, worst_item
from yoke.line import Ladder, PiLoad
from yoke.measure import LADDER
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, write_model

ROOT  = Path(__file__).resolve().parents[1]
SLEWS = np.array([10e-12, 1.5e-9])


# ---------------------------------------------------------------------------
# Unseen loads
# ---------------------------------------------------------------------------


def test_drawn_loads_lie_in_their_ranges_and_take_each_shape_in_turn():
    drawn = draw_loads(30, 100e-15, SLEWS, check.seed_of("inv_1", "A->Y negative_unate"))
    assert len(drawn) == 30
    for number, (slew, text) in enumerate(drawn):
        load = parse(text)
        sections = (None, 5, 10, 20)[number % 4]
        if sections is None:
            assert isinstance(load, PiLoad)
        else:
            assert isinstance(load, Ladder) and load.sections == sections
        assert SLEWS[0] <= slew <= SLEWS[-1]
        assert 50.0 * 0.999 <= load.resistance <= 5000.0 * 1.001
        assert load.total_capacitance * 1e15 <= 4.0 * 100.0 * 1.001


def test_drawn_resistances_reach_past_two_kohm():
    resistances = [parse(text).resistance for cell in ("inv_1", "nand3_1", "mux2i_1")
                   for _, text in draw_loads(30, 100e-15, SLEWS, check.seed_of(cell, "A->Y negative_unate"))]
    assert max(resistances) > 2000.0
    assert min(resistances) < 500.0


def test_draws_repeat_with_their_seed():
    assert draw_loads(8, 1e-13, SLEWS, 3) == draw_loads(8, 1e-13, SLEWS, 3)
    assert draw_loads(8, 1e-13, SLEWS, 3) != draw_loads(8, 1e-13, SLEWS, 4)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def figures(**values):
    base = {"near_delay": 100e-12, "near_slew": 100e-12, "far_delay": 200e-12, "far_slew": 200e-12}
    base.update(values)
    return base


@pytest.mark.parametrize("name, value, misses", [
    ("near_delay", 105.01e-12, True), ("near_delay", 104.99e-12, False),
    ("far_slew", 189.99e-12, True), ("far_slew", 190.01e-12, False),
])
def test_just_past_five_percent(name, value, misses):
    ratio, worst = worst_figure(figures(**{name: value}), figures())
    assert worst == name
    assert (ratio > 1.0) is misses


@pytest.mark.parametrize("value, misses", [(22.01e-12, True), (21.99e-12, False), (17.99e-12, True)])
def test_just_past_two_ps(value, misses):
    reference = figures(near_delay=20e-12)
    ratio, worst = worst_figure(figures(near_delay=value), reference)
    assert worst == "near_delay"
    assert (ratio > 1.0) is misses


# inv_8 A into R=500, Cn=20f, Cf=480f at 20 ps, output fall: ngspice, the
# method of this release and the former method's near delay, as the wave
# check computes them on the tt models; 5% of the near delay is below 2 ps,
# so 2 ps is its bound
INV8_NGSPICE = {"near_delay": 31.167e-12, "near_slew": 188.297e-12, "far_delay": 279.793e-12,
                "far_slew": 476.524e-12}
INV8_METHOD  = {"near_delay": 31.321e-12, "near_slew": 187.279e-12, "far_delay": 280.014e-12,
                "far_slew": 479.991e-12}
INV8_FORMER_NEAR_DELAY = 33.60e-12


@pytest.mark.parametrize("near_delay, misses", [
    (INV8_METHOD["near_delay"], False),
    (INV8_NGSPICE["near_delay"] + 1.99e-12, False),
    (INV8_NGSPICE["near_delay"] + 2.01e-12, True),
    (INV8_FORMER_NEAR_DELAY, True),
])
def test_named_inv8_case_on_the_checks_comparison(near_delay, misses):
    ratio, worst = worst_figure(dict(INV8_METHOD, near_delay=near_delay), INV8_NGSPICE)
    assert (ratio > 1.0) is misses
    if misses:
        assert worst == "near_delay"


def test_named_cases_are_the_specifications_inv8_into_the_same_load_and_the_probes_mux2i():
    assert ("sky130_fd_sc_hd__nand3_1", "A", 20e-12, "R=500,Cn=20f,Cf=480f", None) in NAMED
    assert ("sky130_fd_sc_hd__inv_8", "A", 20e-12, "R=500,Cn=20f,Cf=480f", None) in NAMED
    assert ("sky130_fd_sc_hd__mux2i_1", "A0", 37.18e-12, "R=2282,Cn=0.3028f,Cf=2.5f", "A1=1,S=0") in NAMED


def item(ratio, edge="fall", reason=""):
    return Item("test_cell", "A->Y", edge, "R=500,Cn=20f,Cf=480f", 20e-12, ratio, "near_delay", 1e-11,
                1e-11, "", reason)


def test_worst_item_in_either_order():
    low, high = item(0.3), item(0.9)
    assert worst_item([low, high]) is high and worst_item([high, low]) is high
    assert worst_figure(figures(near_delay=103e-12, far_delay=212e-12), figures())[1] == "far_delay"
    assert worst_figure(figures(far_delay=206e-12, near_delay=106e-12), figures())[1] == "near_delay"


def rows(text: str):
    from yoke.leftout import parse

    return parse(text, "left_out")


def test_unlisted_miss_fails_and_listed_miss_passes():
    report = CellReport("test_cell", [item(0.5), item(1.4), item(0.2, edge="rise")])
    lines, status = verdict([report], [])
    assert status == 1 and any("test_cell A->Y fall misses: 1 of 2 loads" in line for line in lines)
    fall = rows("wave:tt_025C_1v80:test_cell:A->Y:fall:20ps:R=500,Cn=20f,Cf=480f  8.1% in near delay\n")
    assert verdict([report], fall)[1] == 0
    rise = rows("wave:tt_025C_1v80:test_cell:A->Y:rise:20ps:R=500,Cn=20f,Cf=480f  8.1% in near delay\n")
    assert verdict([report], rise)[1] == 1


def test_failed_result_is_a_miss():
    failed = item(math.inf, reason="Cd beyond the model's load axis at the 35% step")
    lines, status = verdict([CellReport("test_cell", [failed])], [])
    assert status == 1 and "method failed" in lines[0]


def test_simulation_failure_fails():
    assert verdict([CellReport("test_cell", failures=["test_cell: ngspice died"])], [])[1] == 1


# ---------------------------------------------------------------------------
# Command lines
# ---------------------------------------------------------------------------


def small_model(folder: Path, cell="sky130_fd_sc_hd__nand3_1"):
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    tables = [ThresholdTable("A", "Y", {"B": 1, "C": 1}, edge, input_edge, SLEWS, np.array([1e-15, 1e-12]), times)
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    netlist = netlist_digest(load_cells(ROOT / "cells", [cell])[0].netlist_text)
    write_model(ThresholdModel(cell, Corner("tt", 1.8, 25.0), LADDER.copy(), tables, netlist=netlist),
                folder / f"{cell}.mvtm.json")


def yoke(*arguments):
    return subprocess.run([sys.executable, "-m", "yoke", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def build(tmp_path):
    corner = tmp_path / "build" / "tt_025C_1v80"
    corner.mkdir(parents=True)
    small_model(corner)
    return tmp_path / "build"


@pytest.mark.parametrize("extra, message", [
    (("nokit_cell", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f"), "unknown cell 'nokit_cell'"),
    (("nand3_1", "Q", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f"), "no arc from pin Q"),
    (("nand3_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f", "--corner", "nokit"), "corner nokit"),
    (("nand2_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f"), "threshold model"),
    (("nand3_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f"), "'Cf'"),
    (("nand3_1", "A", "--slew", "20p"), "exactly one load"),
    (("nand3_1", "A", "--slew", "fast", "--line", "R=500,Cn=20f,Cf=480f"), "--slew"),
    (("nand3_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f", "--state", "B=1,C=0"),
     "not a side state"),
])
def test_wave_refuses_with_a_clear_message(build, extra, message):
    result = yoke("wave", *extra, "--build", str(build), "-o", str(build / "wave"))
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_wave_refuses_an_arc_whose_edges_are_both_left_out(build, tmp_path):
    listed = tmp_path / "left_out"
    listed.write_text("wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R=500,Cn=20f,Cf=480f  8.1% in near "
                      "delay\n"
                      "wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:rise:20ps:R=500,Cn=20f,Cf=480f  6.2% in near "
                      "slew\n")
    result = yoke("wave", "nand3_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f",
                  "--build", str(build), "--left-out", str(listed), "-o", str(build / "wave"))
    assert result.returncode == 2, result.stderr
    assert (f"fall left out at tt_025C_1v80 for loads of 500 ohm and above to a sink by {listed}, whose row lists "
            "R=500,Cn=20f,Cf=480f at 20ps in the band 500 to 2000 ohm: 8.1% in near delay") in result.stderr


def test_one_left_out_edge_leaves_the_other_served():
    from yoke.deck import State
    from yoke.line import parse_line
    from yoke.wave import WaveError, left_out_edges

    state = State("A", "Y", "negative_unate", (("B", 1), ("C", 1)))
    load = parse_line("R=500,Cn=20f,Cf=480f")
    fall = rows("wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R=500,Cn=20f,Cf=480f  8.1% in near delay\n")
    edges = left_out_edges(fall, "tt_025C_1v80", "sky130_fd_sc_hd__nand3_1", state, load)
    assert list(edges) == ["fall"] and "8.1% in near delay" in edges["fall"]
    assert left_out_edges(fall, "ss_100C_1v60", "sky130_fd_sc_hd__nand3_1", state, load) == {}
    both = rows("wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R=500,Cn=20f,Cf=480f  8.1% in near delay\n"
                "wave:tt_025C_1v80:sky130_fd_sc_hd__nand3_1:A->Y:rise:20ps:R=500,Cn=20f,Cf=480f  6.2% in near slew\n")
    with pytest.raises(WaveError, match="served on neither output edge"):
        left_out_edges(both, "tt_025C_1v80", "sky130_fd_sc_hd__nand3_1", state, load)


def test_check_without_a_model_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "yoke.checks.wave", str(tmp_path), "--cells",
                             str(ROOT / "cells"), "--left-out", str(ROOT / "signoff" / "left_out"),
                             "--pending", str(ROOT / "signoff" / "pending")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "holds no threshold model" in result.stderr


def test_check_with_a_garbled_model_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.mvtm.json").write_text("{\"format\": ")
    result = subprocess.run([sys.executable, "-m", "yoke.checks.wave", str(tmp_path), "--cells",
                             str(ROOT / "cells"), "--cell", "inv_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "not valid JSON" in result.stderr
