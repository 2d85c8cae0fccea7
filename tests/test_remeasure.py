# ---------------------------------------------------------------------------
# test_remeasure.py
# Ladder times against a separate .meas deck
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from yoke import kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import Characteriser
from yoke.deck import State, states_of
from yoke.checks.playback import estimate_from_model, model_pwl
from yoke.checks.remeasure import (MAX_STEP, RemeasureError, charge_deck_text, deck_text, edge_timing, recharge,
                                   remeasure, replay)
from yoke.measure import LADDER
from yoke.model import Corner, ThresholdModel
from yoke.ngspice import SimulationError, version

CELLS     = Path(__file__).resolve().parents[1] / "cells"
CORNER    = Corner("tt", 1.8, 25.0)
SLEW      = 50e-12
LOAD      = 10e-15
AGREEMENT = 0.5e-12

# Stand-in devices that leave the output floating at mid-rail
STAND_IN = """\
.lib tt
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
R1 d s 1e9
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
R1 d s 1e9
.ends
.endl tt
"""


@pytest.fixture(scope="module")
def setting():
    root = kit.pdk_root()
    inverter = load_cells(CELLS, ["inv_1"])[0]
    state = states_of(derive_arcs(inverter)[0])[0]
    return {
        "cell": inverter,
        "conventions": kit.read_conventions(CORNER.process, root),
        "models": kit.model_library(root),
        "state": state,
        "root": root,
    }


@pytest.fixture(scope="module")
def point(setting, tmp_path_factory):
    root = setting["root"]
    worker = Characteriser(setting["cell"], CORNER, setting["conventions"], setting["models"],
                           tmp_path_factory.mktemp("char"), None, version(), kit.kit_stamp(root))
    try:
        return worker.point(setting["state"], SLEW, LOAD)
    finally:
        worker.close()


def again(setting, folder, share, edge, models=None, state=None):
    return remeasure(setting["cell"], CORNER, setting["conventions"], models or setting["models"],
                     folder, state or setting["state"], SLEW, LOAD, share, edge)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------


def test_falling_output_at_50_percent(setting, point, tmp_path):
    ladder_time = point.first[np.nonzero(LADDER == 0.5)[0][0]]
    assert setting["state"].output_edges()[0] == "fall"
    assert abs(again(setting, tmp_path, 0.5, "fall") - ladder_time) < AGREEMENT


def test_rising_output_at_80_percent(setting, point, tmp_path):
    ladder_time = point.second[np.nonzero(LADDER == 0.8)[0][0]]
    assert setting["state"].output_edges()[1] == "rise"
    assert abs(again(setting, tmp_path, 0.8, "rise") - ladder_time) < AGREEMENT


# Thresholds that only the threshold model holds, off the NLDM's 20, 50 and 80%
@pytest.mark.parametrize("share, which", [(0.05, "first"), (0.95, "second")])
def test_threshold_model_only_shares(setting, point, tmp_path, share, which):
    edges = dict(zip(("first", "second"), setting["state"].output_edges()))
    ladder_time = getattr(point, which)[np.nonzero(np.isclose(LADDER, share))[0][0]]
    assert abs(again(setting, tmp_path, share, edges[which]) - ladder_time) < AGREEMENT


# Pin capacitance is compared only roughly by sign-off, so it is held here to 1%
@pytest.mark.parametrize("input_edge, which", [("rise", "first_charge"), ("fall", "second_charge")])
def test_pin_capacitance_against_integral(setting, point, tmp_path, input_edge, which):
    measured = recharge(setting["cell"], CORNER, setting["conventions"], setting["models"],
                        tmp_path, setting["state"], SLEW, LOAD, input_edge)
    characterised = getattr(point, which) / CORNER.vdd
    assert characterised > 1e-15
    assert measured == pytest.approx(characterised, rel=0.01, abs=1e-18)


def test_rising_one_percent_of_a22oi_1_at_its_slow_point(tmp_path):
    # The deck stopped here with a time step too small, while its 1084.5 ps
    # ramp was 5422.5 steps of 0.2 ps
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["aoi22_1"])[0]
    conventions, models = kit.read_conventions(CORNER.process, root), kit.model_library(root)
    state = State("A1", "Y", "negative_unate", (("A2", 1), ("B1", 0), ("B2", 0)))
    slew, load = 650.7e-12, 0.1e-15
    worker = Characteriser(cell, CORNER, conventions, models, tmp_path / "char", None, version(),
                           kit.kit_stamp(root))
    try:
        characterised = worker.point(state, slew, load).second[0]
    finally:
        worker.close()
    assert state.output_edges()[1] == "rise"

    measured = remeasure(cell, CORNER, conventions, models, tmp_path / "meas", state, slew, load, 0.01, "rise")
    bound = max(0.05 * abs(characterised), 2e-12)
    print(f"1% rise {measured * 1e12:.4f} ps against {characterised * 1e12:.4f} ps")
    assert measured * 1e12 == pytest.approx(characterised * 1e12, abs=bound * 1e12)
    assert -4.0 < measured * 1e12 < -2.0


def whole_steps(span: float, step: float) -> float:
    """How far a span lies from a whole number of steps, in steps."""
    count = span / step
    return abs(count - round(count))


@pytest.mark.parametrize("slew, load", [(650.7e-12, 0.1e-15), (700.2e-12, 0.114e-15), (SLEW, LOAD),
                                        (1500e-12, 85e-15), (10e-12, 0.5e-15)])
def test_ramp_and_window_are_whole_numbers_of_steps(setting, slew, load):
    timing = edge_timing(setting["conventions"], slew, load)
    assert whole_steps(timing.end - timing.start, timing.step) < 1e-6
    assert whole_steps(timing.stop - timing.end, timing.step) < 1e-6
    assert timing.step * 1e12 <= MAX_STEP * 1e12 + 1e-9
    assert timing.start * 1e12 == pytest.approx(20.0, abs=1e-9)


def test_step_is_shortened_to_fit_the_ramp(setting):
    # a 40 ps ramp holds exactly 200 steps of 0.2 ps, and one just longer takes a 201st
    span = setting["conventions"].slew_span
    exact = edge_timing(setting["conventions"], 40e-12 * span, LOAD)
    assert (exact.end - exact.start) / exact.step == pytest.approx(200.0, abs=1e-6)
    assert exact.step * 1e12 == pytest.approx(0.2, abs=1e-9)
    longer = edge_timing(setting["conventions"], 40.1e-12 * span, LOAD)
    assert (longer.end - longer.start) / longer.step == pytest.approx(201.0, abs=1e-6)
    assert longer.step * 1e12 == pytest.approx(40.1 / 201.0, abs=1e-9)
    slow = edge_timing(setting["conventions"], 650.7e-12, 0.1e-15)
    assert (slow.end - slow.start) / slow.step == pytest.approx(5423.0, abs=1e-6)


def test_charge_deck_refuses_unknown_edge(setting):
    with pytest.raises(RemeasureError, match="up"):
        charge_deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                         setting["state"], SLEW, LOAD, "up")


# ---------------------------------------------------------------------------
# Deck and refusals
# ---------------------------------------------------------------------------


def test_deck_ramps_the_input_from_lead_time(setting):
    deck = deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                     setting["state"], SLEW, LOAD, 0.8, "rise")
    assert "Vin_a n_a 0 pwl(0 1.8 2.000000e-11 1.8 1.033333e-10 0)" in deck
    assert "VAL=0.9 FALL=1 TARG v(n_y) VAL=1.44 RISE=LAST" in deck
    assert setting["cell"].netlist_text.strip() in deck


@pytest.mark.parametrize("share, edge, slew, load", [
    (0.0, "fall", SLEW, LOAD),
    (1.0, "fall", SLEW, LOAD),
    (0.5, "up", SLEW, LOAD),
    (0.5, "fall", 0.0, LOAD),
    (0.5, "fall", SLEW, -1e-15),
])
def test_bad_request_is_refused(setting, share, edge, slew, load):
    with pytest.raises(RemeasureError):
        deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                  setting["state"], slew, load, share, edge)


@pytest.mark.parametrize("state", [
    State("B", "Y", "negative_unate", ()),
    State("A", "X", "negative_unate", ()),
    State("A", "Y", "negative_unate", (("B", 1),)),
])
def test_unknown_pin_is_refused(setting, state):
    with pytest.raises(RemeasureError, match="B|X"):
        deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                  state, SLEW, LOAD, 0.5, "fall")


@pytest.mark.parametrize("share", [0.001, 0.999])
def test_share_just_inside_limits_is_accepted(setting, share):
    deck = deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                     setting["state"], SLEW, LOAD, share, "fall")
    assert f"VAL={(1.0 - share) * 1.8:.6g} FALL=LAST" in deck


def test_output_that_never_crosses_raises(setting, tmp_path):
    models = tmp_path / "stand_in.lib"
    models.write_text(STAND_IN)
    with pytest.raises(RemeasureError, match="measure failed"):
        again(setting, tmp_path / "run", 0.8, "fall", models=models)


def test_rejected_deck_raises(setting, tmp_path):
    models = tmp_path / "empty.lib"
    models.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(SimulationError, match="rejected"):
        again(setting, tmp_path / "run", 0.5, "fall", models=models)


# ---------------------------------------------------------------------------
# Played-back waveform
# ---------------------------------------------------------------------------


def test_played_waveform_crosses_50_percent_where_meas_finds_it(setting, tmp_path):
    cell, state = setting["cell"], setting["state"]
    player = Characteriser(cell, CORNER, setting["conventions"], setting["models"], tmp_path / "play",
                           None, version(), kit.kit_stamp(setting["root"]), deck="playback.sp")
    try:
        point = player.point(state, SLEW, LOAD)
        estimate = estimate_from_model(point.first, point.second, SLEW / setting["conventions"].slew_span)
        timing = player.timing(SLEW, estimate, "rise")
        edges = state.output_edges()
        values = model_pwl(ThresholdModel(cell.name, CORNER, LADDER.copy(), []), point.first, edges[0], timing)
        alter = "alter @vmodel[pwl] = [ " + " ".join(f"{value:.9e}" for value in values) + " ]"
        vectors = player.simulate(state, LOAD, timing, ["v(nmodel)"], [alter])
        first = player.edge_times(state, timing, vectors["time"], vectors["v(nmodel)"])
    finally:
        player.close()

    middle = int(np.nonzero(LADDER == 0.5)[0][0])
    again = replay(cell.name, CORNER, tmp_path / "replay", values, 0.5 * CORNER.vdd, edges[0] == "rise")
    assert again - timing.reference == pytest.approx(first[middle], abs=0.05e-12)
    assert first[middle] == pytest.approx(point.first[middle], abs=0.05e-12)


def test_replay_refuses_a_waveform_whose_time_runs_back(tmp_path):
    with pytest.raises(RemeasureError, match="do not increase"):
        replay("test_cell", CORNER, tmp_path, [0.0, 0.0, 2e-12, 1.0, 1e-12, 1.8], 0.9, True)


def test_settled_crossing_after_a_dip_agrees_with_meas(tmp_path):
    # xor2_1's falling output dips past the 1% level of its swing before the
    # edge itself, and both measures take the crossing after which it stays
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["xor2_1"])[0]
    conventions = kit.read_conventions(CORNER.process, root)
    models = kit.model_library(root)
    state = State("A", "X", "positive_unate", (("B", 0),))
    slew, load = 23.05e-12, 0.889e-15
    worker = Characteriser(cell, CORNER, conventions, models, tmp_path / "char", None, version(),
                           kit.kit_stamp(root))
    try:
        point = worker.point(state, slew, load)
    finally:
        worker.close()
    again = remeasure(cell, CORNER, conventions, models, tmp_path / "meas", state, slew, load, 0.01, "fall")

    # Both start the falling edge from the DC operating point, so they agree
    # to a tenth of a picosecond (65.10 ps). The dip itself lies about 50 ps
    # before the settled crossing.
    assert again == pytest.approx(point.second[0], abs=0.1e-12)
