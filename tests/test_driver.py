# ---------------------------------------------------------------------------
# test_driver.py
# Threshold method and Ceff baseline on a driver of known law
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from yoke.driver import (DriverError, Result, Table, Waveform, ceff_method, figures, find_root,
                         threshold_method)
from yoke.measure import LADDER
from yoke.model import ThresholdTable
from yoke.rc import Network, WireSolver

VDD    = 1.8
DRIVE  = 2e3
START  = 5e-12
SLEWS  = np.array([10e-12, 100e-12])
LOADS  = np.geomspace(0.5e-15, 20e-12, 60)


def law(load, slew=10e-12):
    """Ladder times of a step through 2 kohm into a capacitor, later for a slower input."""
    return START + 0.1 * (slew - 10e-12) - DRIVE * load * np.log(1.0 - LADDER)


def table_of(loads=LOADS):
    times = np.array([[law(load, slew) for load in loads] for slew in SLEWS])
    return Table(ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, loads, times), 10e-12, LADDER, VDD)


def second_simulation(network: Network, far: int) -> dict[str, float]:
    """The same driver as a 2 kohm resistor from a step, ahead of the load, in the wire solver."""
    capacitance = (0.0,) + network.capacitance
    resistors = ((0, 1, DRIVE),) + tuple((a + 1, b + 1, r) for a, b, r in network.resistors)
    times = np.concatenate([[START], START + 1e-15 + np.linspace(0.0, 30e-9, 6000)])
    volts = np.concatenate([[0.0], np.full(6000, VDD)])
    solution = WireSolver(Network(capacitance, resistors)).run(times, volts)
    out = {}
    for name, node in (("near", 1), ("far", far + 1)):
        wave = Waveform(solution.times, solution.voltages[:, node])
        out[f"{name}_delay"] = wave.crossing(0.5, VDD)
        out[f"{name}_slew"] = wave.crossing(0.8, VDD) - wave.crossing(0.2, VDD)
    return out


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------


def test_ceff_of_a_pure_capacitor_is_the_capacitor():
    result, effective = ceff_method(table_of(), Network((50e-15,), ()), 0)
    assert not result.failed
    assert effective == pytest.approx(50e-15, rel=1e-3)


def test_ceff_of_a_pi_load_without_resistance_is_the_sum():
    result, effective = ceff_method(table_of(), Network((20e-15, 480e-15), ((0, 1, 0.0),)), 1)
    assert not result.failed
    assert effective == pytest.approx(500e-15, rel=1e-3)


def test_method_into_a_pure_capacitor_gives_the_tables_times():
    result = threshold_method(table_of(), Network((50e-15,), ()), 0)
    assert not result.failed
    middle = int(np.nonzero(LADDER == 0.5)[0][0])
    assert result.near.crossing(0.5, VDD) == pytest.approx(law(50e-15)[middle], rel=0.005)
    assert result.dynamic[0] == pytest.approx(50e-15, rel=1e-6)


@pytest.mark.parametrize("network, far", [
    (Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1),
    (Network((5e-15, 100e-15), ((0, 1, 100.0),)), 1),
    (Network((10e-15, 80e-15, 80e-15, 80e-15), ((0, 1, 300.0), (1, 2, 300.0), (2, 3, 300.0))), 3),
])
def test_method_agrees_with_a_second_simulation(network, far):
    result = threshold_method(table_of(), network, far)
    assert not result.failed, result.reason
    method = figures(result, VDD)
    truth = second_simulation(network, far)
    for name in method:
        assert method[name] == pytest.approx(truth[name], rel=0.01), name


def test_figures_of_a_failed_result_are_refused():
    with pytest.raises(DriverError, match="failed"):
        figures(Result(None, None, True, "Cd beyond the model's load axis at the 35% step"), VDD)


# ---------------------------------------------------------------------------
# Load axis and roots
# ---------------------------------------------------------------------------


def test_unbracketed_step_is_reported_not_raised():
    short = np.geomspace(0.5e-15, 10e-15, 12)
    result = threshold_method(table_of(short), Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1)
    assert result.failed
    assert "Cd beyond the model's load axis at the" in result.reason
    assert "searched" in result.reason and result.near is None


@pytest.mark.parametrize("root, found", [
    (0.5e-15 * 0.999, False), (0.5e-15 * 1.001, True),
    (20e-12 * 0.999, True), (20e-12 * 1.001, False),
])
def test_bracket_search_just_past_each_end_of_the_axis(root, found):
    value, failed, searched = find_root(lambda load: load - root, LOADS)
    assert failed is not found
    assert searched == (LOADS[0], LOADS[-1])
    if found:
        assert value == pytest.approx(root, rel=1e-5)
    else:
        assert np.isnan(value)


def test_first_sign_change_is_taken_in_either_direction():
    assert find_root(lambda load: 1e-15 - load, LOADS)[0] == pytest.approx(1e-15, rel=1e-5)
    assert find_root(lambda load: load - 1e-15, LOADS)[0] == pytest.approx(1e-15, rel=1e-5)


# ---------------------------------------------------------------------------
# Table at one slew
# ---------------------------------------------------------------------------


def test_table_interpolates_off_the_grid_in_both_axes_and_the_last_interval():
    slews = np.array([10e-12, 50e-12, 100e-12])
    loads = np.array([1e-15, 5e-15, 20e-15])
    corner = {(0, 0): 1.0, (0, 2): 3.0, (2, 0): 5.0, (2, 2): 11.0}
    base = np.array([[1.0, 2.0, 3.0], [2.0, 4.0, 7.0], [5.0, 8.0, 11.0]]) * 1e-12
    assert len({base[i, j] for i, j in corner}) == 4
    times = base[:, :, None] + LADDER[None, None, :] * 1e-12
    table = ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times)

    slew, load = 80e-12, 15e-15
    at = Table(table, slew, LADDER, VDD)
    u = (slew - 50e-12) / 50e-12
    v = (load - 5e-15) / 15e-15
    expected = ((1 - u) * (1 - v) * base[1, 1] + u * (1 - v) * base[2, 1]
                + (1 - u) * v * base[1, 2] + u * v * base[2, 2]) + LADDER[3] * 1e-12
    assert at.time(3, load) == pytest.approx(expected, abs=1e-24)


def test_slew_outside_the_table_is_refused():
    times = np.array([[law(load, slew) for load in LOADS] for slew in SLEWS])
    table = ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, LOADS, times)
    with pytest.raises(DriverError, match="outside"):
        Table(table, 200e-12, LADDER, VDD)
