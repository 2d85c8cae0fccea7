# ---------------------------------------------------------------------------
# test_max_capacitance.py
# max_capacitance against a separate .meas deck
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from yoke import kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import Characteriser
from yoke.deck import states_of
from yoke.checks.remeasure import RemeasureError, retransition, transition_deck_text
from yoke.model import Corner
from yoke.ngspice import version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    root = kit.pdk_root()
    inverter = load_cells(CELLS, ["inv_1"])[0]
    conventions = kit.read_conventions(CORNER.process, root)
    models = kit.model_library(root)
    state = states_of(derive_arcs(inverter)[0])[0]
    worker = Characteriser(inverter, CORNER, conventions, models, tmp_path_factory.mktemp("char"),
                           None, version(), kit.kit_stamp(root))
    try:
        maximum = worker.max_load([state])
    finally:
        worker.close()
    return {"cell": inverter, "conventions": conventions, "models": models, "state": state,
            "maximum": maximum}


def test_slowest_transition_at_max_capacitance(setting, tmp_path):
    limit = setting["conventions"].default_max_transition
    transitions = {
        edge: retransition(setting["cell"], CORNER, setting["conventions"], setting["models"],
                           tmp_path / edge, setting["state"], limit, setting["maximum"], edge)
        for edge in ("rise", "fall")
    }

    # The weaker pull-up sets the limit, and it lands on default_max_transition
    assert transitions["rise"] > transitions["fall"]
    assert max(transitions.values()) == pytest.approx(limit, rel=0.01, abs=1e-15)


def test_transition_deck_orders_thresholds_by_edge(setting):
    deck = transition_deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                                setting["state"], 1e-10, 1e-14, "fall")
    assert "TRIG v(n_y) VAL=1.44 FALL=LAST TARG v(n_y) VAL=0.36 FALL=LAST" in deck


def test_transition_deck_refuses_unknown_edge(setting):
    with pytest.raises(RemeasureError):
        transition_deck_text(setting["cell"], CORNER, setting["conventions"], setting["models"],
                             setting["state"], 1e-10, 1e-14, "up")
