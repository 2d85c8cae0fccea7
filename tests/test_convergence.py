# ---------------------------------------------------------------------------
# test_convergence.py
# Ladder times against a second run with a quarter of the step
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from yoke import kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import Characteriser
from yoke.deck import states_of
from yoke.measure import LADDER
from yoke.model import Corner
from yoke.ngspice import version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)

# Each cell's max_capacitance at tt_025C_1v80, to three figures
MAXIMUM = {
    "inv_1":   177e-15,
    "inv_8":   1410e-15,
    "nand2_1": 176e-15,
    "nand3_1": 142e-15,
    "aoi22_1": 85e-15,
    "xor2_1":  87e-15,
    "mux2i_1": 85e-15,
}

# Slew and load as a multiple of max_capacitance, or an absolute load
POINTS = [
    ("heavy",       650.7e-12,  20.0, None),
    ("light",       1075.4e-12, None, 0.5e-15),
    ("slow",        1500e-12,   1.0,  None),
    ("slow, extra", 1500e-12,   1.54, None),
]


def quarter_bound_ratio(coarse: np.ndarray, fine: np.ndarray) -> tuple[float, int]:
    """Largest move as a share of a quarter of the 5% or 2 ps bound."""
    bound = 0.25 * np.maximum(0.05 * np.abs(fine), 2e-12)
    ratio = np.abs(coarse - fine) / bound
    index = int(np.argmax(ratio))
    return float(ratio[index]), index


def test_quarter_bound_ratio_is_judged_at_the_larger_of_share_and_floor():
    fine = np.array([100e-12, 10e-12])
    assert quarter_bound_ratio(np.array([101.24e-12, 10e-12]), fine)[0] < 1.0
    assert quarter_bound_ratio(np.array([101.26e-12, 10e-12]), fine)[0] > 1.0
    assert quarter_bound_ratio(np.array([100e-12, 10.49e-12]), fine)[0] < 1.0
    assert quarter_bound_ratio(np.array([100e-12, 10.51e-12]), fine) == (pytest.approx(1.02, abs=1e-9), 1)


@pytest.mark.parametrize("short", sorted(MAXIMUM))
def test_a_quarter_of_the_step_moves_no_ladder_time_past_a_quarter_of_the_bound(short, tmp_path):
    root = kit.pdk_root()
    cell = load_cells(CELLS, [short])[0]
    worker = Characteriser(cell, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                           tmp_path, None, version(), kit.kit_stamp(root))
    state = states_of(derive_arcs(cell)[0])[0]
    try:
        for name, slew, multiple, load in POINTS:
            load = MAXIMUM[short] * multiple if load is None else load

            # a neighbour first, so the estimate is the one characterisation uses
            worker.point(state, slew, load * 0.8)
            estimate = worker._estimate(state, slew, load)
            coarse, _ = worker._transient(state, slew, load, estimate)
            fine, _ = worker._transient(state, slew, load, estimate, fineness=4.0)
            for edge, a, b in (("first", coarse.first, fine.first), ("second", coarse.second, fine.second)):
                ratio, index = quarter_bound_ratio(a, b)
                assert ratio <= 1.0, (f"{name} {edge} edge at {LADDER[index]:.0%}: {a[index] * 1e12:.3f} ps "
                                      f"against {b[index] * 1e12:.3f} ps with a quarter of the step")
    finally:
        worker.close()
