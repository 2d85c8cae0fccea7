# ---------------------------------------------------------------------------
# test_dc_start.py
# Each output edge from its own DC operating point
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from yoke import kit
from yoke.cells import load_cells
from yoke.char import Characteriser, _index
from yoke.checks.playback import NAMED, worst_ladder_time
from yoke.checks.remeasure import remeasure, transition_deck_text
from yoke.deck import State, source_name
from yoke.line import parse_ladder, parse_line
from yoke.measure import LADDER, ladder_times
from yoke.model import Corner
from yoke.ngspice import run_measure, version
from yoke.reference import Reference, measured

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)

# a22oi_1's pull-up midpoint floats between the off A1 and A2 devices and
# the on B1 and B2 devices while Y is low, so only leakage sets it
STATE = State("A1", "Y", "negative_unate", (("A2", 1), ("B1", 0), ("B2", 0)))
FLOATING = "v(xdut.a_109_297#)"
SLEW, LOAD = 650.7e-12, 0.1e-15


@pytest.fixture(scope="module")
def worker(tmp_path_factory):
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["aoi22_1"])[0]
    worker = Characteriser(cell, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                           tmp_path_factory.mktemp("dc_start"), None, version(), kit.kit_stamp(root))
    yield worker
    worker.close()


def rising_one_percent_after_rest(worker: Characteriser, rest: float) -> float:
    """The 1% time of Y rising when A1 falls after it rose and rested, both edges in one transient."""
    estimate = worker._estimate(STATE, SLEW, LOAD)
    timing = worker.timing(SLEW, estimate, "fall")
    ramp, vdd = timing.ramp, CORNER.vdd
    fall_start = timing.start + ramp + rest
    shift = fall_start - timing.start
    values = [0.0, 0.0, timing.start, 0.0, timing.start + ramp, vdd, fall_start, vdd, fall_start + ramp, 0.0]
    history = f"alter @{source_name('A1')}[pwl] = [ " + " ".join(f"{value:.6e}" for value in values) + " ]"
    stop = timing.stop + shift
    window = timing.__class__(timing.input_edge, ramp, fall_start, stop, timing.step,
                              np.concatenate([timing.forced, timing.forced + shift]), timing.reference + shift)
    vectors = worker.simulate(STATE, LOAD, window, ["v(n_y)"], [history])
    times = ladder_times(vectors["time"], vectors["v(n_y)"], vdd, True, window.reference, fall_start, stop)
    return float(times[0])


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------


def test_floating_node_starts_at_its_dc_operating_point(worker):
    worker.open()
    lines = worker.session.run([f"alter @{source_name(pin)}[pwl] = [ 0 {CORNER.vdd * value:g} ]"
                                for pin, value in (("A1", 1), *STATE.side)] + ["op", f"print {FLOATING}"])
    printed = next(line for line in lines if line.strip().lower().startswith(FLOATING.lower()))
    level = float(printed.split("=")[1])
    assert 0.1 < level < 0.6 * CORNER.vdd

    timing = worker.timing(SLEW, worker._estimate(STATE, SLEW, LOAD), "fall")
    vectors = worker.simulate(STATE, LOAD, timing, [FLOATING, "v(n_y)"])
    assert vectors[FLOATING][0] == pytest.approx(level, abs=1e-6)
    assert abs(vectors["v(n_y)"][0]) < 1e-3


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------


def test_one_percent_time_from_dc_agrees_with_a_deck_of_its_own(worker, tmp_path):
    slew, load = 700.2e-12, 0.114e-15
    point = worker.point(STATE, slew, load)
    again = remeasure(worker.cell, CORNER, worker.conventions, kit.model_library(kit.pdk_root()),
                      tmp_path / "meas", STATE, slew, load, 0.01, "rise")
    ratio, _ = worst_ladder_time(np.array([point.second[0]]), np.array([again]))
    assert ratio < 0.25, (point.second[0], again)


def test_a_short_rest_moves_the_one_percent_time_past_the_bound(worker):
    # The rest is a tenth of the settling window; a deck that kept the first
    # edge's history would measure this time and not the one from DC
    point = worker.point(STATE, SLEW, LOAD)
    rested = rising_one_percent_after_rest(worker, 0.1 * worker._estimate(STATE, SLEW, LOAD).window)
    ratio, _ = worst_ladder_time(np.array([rested]), np.array([point.second[0]]))
    assert ratio > 1.0, (rested, point.second[0])


# ---------------------------------------------------------------------------
# Named playback cases
# ---------------------------------------------------------------------------


def test_history_cases_are_named_at_their_own_points():
    named = {(cell, state, slew, load, where) for cell, state, slew, load, where, _ in NAMED}
    assert ("sky130_fd_sc_hd__a22oi_1", "A1->Y [A2=1,B1=0,B2=0]", 700.2e-12, 0.114e-15, "point") in named
    assert ("sky130_fd_sc_hd__xor2_1", "B->X [A=1]", 62.7e-12, 0.234e-15, "point") in named


@pytest.mark.parametrize("direct, model, misses", [
    # a22oi_1's 1% time from DC, where 2 ps is the bound
    (-9.30e-12, -11.29e-12, False),
    (-9.30e-12, -11.31e-12, True),
    (-9.30e-12, -7.31e-12, False),
    (-9.30e-12, -7.29e-12, True),
    # xor2_1's 50% time, where 5% is the bound (2.562 ps)
    (51.24e-12, 48.68e-12, False),
    (51.24e-12, 48.67e-12, True),
    (51.24e-12, 53.80e-12, False),
    (51.24e-12, 53.81e-12, True),
])
def test_history_cases_just_inside_and_outside_the_bound(direct, model, misses):
    times = -5e-12 + LADDER * 100e-12
    position = _index(0.01) if direct < 0 else _index(0.5)
    measured, played = times.copy(), times.copy()
    measured[position], played[position] = direct, model
    ratio, index = worst_ladder_time(played, measured)
    assert index == position
    assert (ratio > 1.0) is misses


# ---------------------------------------------------------------------------
# Reference of the wave check
# ---------------------------------------------------------------------------


def reference_near_slew(worker, tmp_path, load, settle, transition) -> float:
    root = kit.pdk_root()
    reference = Reference(worker.cell, CORNER, worker.conventions, kit.model_library(root), tmp_path / "wave",
                          version(), kit.kit_stamp(root), "Y")
    try:
        edges = reference.run(STATE, 200e-12, load, settle, transition)
    finally:
        reference.close()
    return measured(edges, "rise", CORNER.vdd)["near_slew"]


def one_edge_near_slew(worker, tmp_path, elements: str, label: str) -> float:
    """The same edge in a batch deck of its own, with the load as SPICE elements."""
    models = kit.model_library(kit.pdk_root())
    deck = transition_deck_text(worker.cell, CORNER, worker.conventions, models, STATE, 200e-12, 1e-15, "rise")
    lumped = next(line for line in deck.splitlines() if line.startswith("Cload "))
    return run_measure(deck.replace(lumped, elements), tmp_path / "meas", "transition", label)


def test_reference_edge_agrees_with_a_one_edge_deck_from_dc(worker, tmp_path):
    # At review this rising near-end slew was 66.10 ps after a 400 ps rest
    # and 63.49 ps from DC, 0.82 of the bound apart
    near_slew = reference_near_slew(worker, tmp_path, parse_line("R=50,Cn=0.25f,Cf=0.75f"), 300e-12, 60e-12)
    again = one_edge_near_slew(worker, tmp_path, "Cnear n_y 0 0.25f\nRwire n_y n_far 50\nCfar n_far 0 0.75f",
                               "a22oi_1 near-end slew")
    print(f"near slew {near_slew * 1e12:.3f} ps, one-edge deck {again * 1e12:.3f} ps")
    assert near_slew * 1e12 == pytest.approx(again * 1e12, abs=0.05)
    assert 62e-12 < near_slew < 65e-12


def test_ladder_in_the_general_deck_agrees_with_a_deck_of_its_own_sections(worker, tmp_path):
    # The reference's one deck holds twenty sections, of which a ladder of
    # five uses the first five and leaves the rest without capacitance
    near_slew = reference_near_slew(worker, tmp_path, parse_ladder("N=5,R=2k,C=50f"), 600e-12, 150e-12)
    nodes = ["n_y"] + [f"n_s{index}" for index in range(1, 6)]
    sections = [f"R{index} {nodes[index - 1]} {nodes[index]} 400\nC{index} {nodes[index]} 0 10f"
                for index in range(1, 6)]
    again = one_edge_near_slew(worker, tmp_path, "\n".join(sections), "a22oi_1 near-end slew into a ladder")
    print(f"near slew {near_slew * 1e12:.3f} ps, deck of five sections {again * 1e12:.3f} ps")
    assert near_slew * 1e12 == pytest.approx(again * 1e12, abs=0.05)
