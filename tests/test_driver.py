# ---------------------------------------------------------------------------
# test_driver.py
# Threshold method and Ceff baseline on a driver of known law
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from yoke import driver
from yoke.driver import (DriverError, Result, admissible, brent, ceff_method, figures, find_root, first_step,
                         own_capacitance, segment_current, step_balance, step_charge, threshold_method)
from yoke.measure import LADDER, Waveform
from yoke.model import ThresholdTable
from yoke.mvtm import crossing_times
from yoke.rc import Network, WireSolver
from yoke.table import Table, TableError

VDD    = 1.8
DRIVE  = 2e3
START  = 5e-12
SLEWS  = np.array([10e-12, 100e-12])
LOADS  = np.geomspace(0.5e-15, 20e-12, 60)


def law(load, slew=10e-12, start=START, own=0.0):
    """Ladder times of a step through 2 kohm into a capacitor, later for a slower input."""
    return start + 0.1 * (slew - 10e-12) - DRIVE * (load + own) * np.log(1.0 - LADDER)


def table_of(loads=LOADS, start=START, own=0.0):
    times = np.array([[law(load, slew, start, own) for load in loads] for slew in SLEWS])
    return Table(ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, loads, times), 10e-12, LADDER, VDD)


def second_simulation(network: Network, far: int, own: float = 0.0) -> dict[str, float]:
    """The same driver as a 2 kohm resistor from a step, ahead of the load, in the wire solver."""
    capacitance = (0.0, network.capacitance[0] + own) + network.capacitance[1:]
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
    assert effective == pytest.approx(50e-15, rel=1e-3, abs=1e-18)


def test_ceff_of_a_pi_load_without_resistance_is_the_sum():
    result, effective = ceff_method(table_of(), Network((20e-15, 480e-15), ((0, 1, 0.0),)), 1)
    assert not result.failed
    assert effective == pytest.approx(500e-15, rel=1e-3, abs=1e-18)


def test_method_into_a_pure_capacitor_gives_the_tables_times():
    result = threshold_method(table_of(), Network((50e-15,), ()), 0)
    assert not result.failed
    middle = int(np.nonzero(LADDER == 0.5)[0][0])
    assert result.near.crossing(0.5, VDD) == pytest.approx(law(50e-15)[middle], rel=0.005, abs=1e-15)
    assert result.dynamic[0] == pytest.approx(50e-15, rel=1e-6, abs=1e-21)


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
        assert method[name] == pytest.approx(truth[name], rel=0.01, abs=1e-15), name


# The method's near delay into 2 fF behind 2 kohm is 37.31 ps against the
# second simulation's 38.18 ps (-2.28%), outside this test's 1%, which its
# former default tolerance of 1 ps hid; it is listed on signoff/pending as
# test:own-capacitance-small-near-end and stays in as a listed miss
@pytest.mark.parametrize("network, far", [
    (Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1),
    pytest.param(Network((2e-15, 100e-15), ((0, 1, 2000.0),)), 1,
                 marks=pytest.mark.xfail(strict=True, reason="listed miss test:own-capacitance-small-near-end")),
])
def test_method_with_the_drivers_own_capacitance_agrees_with_a_second_simulation(network, far):
    own = 8e-15
    result = threshold_method(table_of(own=own), network, far)
    assert not result.failed, result.reason
    method = figures(result, VDD)
    truth = second_simulation(network, far, own)
    for name in method:
        assert method[name] == pytest.approx(truth[name], rel=0.01, abs=1e-15), name


def test_near_end_without_capacitance_behind_a_large_resistance_starts_at_the_least_load():
    loads = np.geomspace(0.02e-15, 20e-12, 80)
    result = threshold_method(table_of(loads, own=2e-15), Network((0.0, 1e-12), ((0, 1, 2000.0),)), 1)
    assert not result.failed, result.reason
    assert result.dynamic[0] == loads[0]


def test_near_end_without_capacitance_agrees_with_a_second_simulation():
    loads = np.geomspace(0.02e-15, 20e-12, 80)
    network = Network((0.0, 100e-15), ((0, 1, 500.0),))
    result = threshold_method(table_of(loads, own=2e-15), network, 1)
    assert not result.failed, result.reason
    method = figures(result, VDD)
    truth = second_simulation(network, 1, 2e-15)
    for name in method:
        assert method[name] == pytest.approx(truth[name], rel=0.01, abs=1e-15), name


# ---------------------------------------------------------------------------
# Driver's own capacitance and the step's charge
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("own", [0.0, 3e-15, 40e-15])
def test_own_capacitance_of_a_resistive_driver(own):
    assert own_capacitance(table_of(own=own)) == pytest.approx(own, abs=1e-3 * max(own, 1e-15))


@pytest.mark.parametrize("own, refused", [
    (-0.9 * LOADS[0], False), (-1.1 * LOADS[0], True),
])
def test_own_capacitance_just_below_zero(own, refused):
    if refused:
        with pytest.raises(DriverError, match="below zero"):
            own_capacitance(table_of(own=own))
    else:
        assert own_capacitance(table_of(own=own)) == 0.0


def test_own_capacitance_needs_loads_that_cross_after_the_input():
    light = np.geomspace(0.5e-15, 5e-15, 12)
    with pytest.raises(DriverError, match="fewer than 3"):
        own_capacitance(table_of(light))
    result = threshold_method(table_of(light), Network((1e-15,), ()), 0)
    assert result.failed and "own capacitance" in result.reason


@pytest.mark.parametrize("own", [0.0, 10e-15])
def test_step_charge_on_the_tables_own_waveform_is_c_times_the_step(own):
    table = table_of()
    load = LOADS[30]
    for level in (3, 10, 20, LADDER.size - 1):
        start, end = table.time(level - 1, load), table.time(level, load)
        charge = step_charge(table, own, level, load, load, start, end)
        rise = table.levels[level] - table.levels[level - 1]
        assert charge == pytest.approx(load * rise, rel=1e-9, abs=0.0), level


def test_step_charge_takes_the_own_capacitance_at_the_steps_rate():
    table = table_of()
    load, own, level = LOADS[30], 10e-15, 10
    start, end = table.time(level - 1, load), table.time(level, load)
    rise = table.levels[level] - table.levels[level - 1]

    # Over a step twice as long the transistors give about twice the charge,
    # and the own capacitance still takes own times rise. The middle current
    # is read at the heavier load whose waveform passes the middle voltage
    # at the middle time, where own over the segment's span is smaller, so
    # the transistors' part is summed here from the table's currents.
    stop = start + 2.0 * (end - start)
    plain = step_charge(table, 0.0, level, load, load, start, stop)
    with_own = step_charge(table, own, level, load, load, start, stop)
    assert plain * 1e15 == pytest.approx(2.0 * load * rise * 1e15, rel=1e-3, abs=1e-6)

    middle = table.load_at(level, float(table.levels[level - 1]) + 0.5 * rise, 0.5 * (start + stop), load)
    assert middle > load
    currents = [segment_current(table, own, level, at) for at in (load, middle, load)]
    transistors = (stop - start) / 6.0 * (currents[0] + 4.0 * currents[1] + currents[2])
    assert with_own * 1e15 == pytest.approx((transistors - own * rise) * 1e15, rel=1e-9, abs=1e-9)
    assert with_own * 1e15 == pytest.approx((2.0 * (load + own) * rise - own * rise) * 1e15, rel=0.01, abs=1e-6)


def test_figures_of_a_failed_result_are_refused():
    with pytest.raises(DriverError, match="failed"):
        figures(Result(None, None, True, "Cd beyond the model's load axis at the 35% step"), VDD)


# ---------------------------------------------------------------------------
# Load axis and roots
# ---------------------------------------------------------------------------


def test_unbracketed_step_is_reported_not_raised():
    short = np.geomspace(0.5e-15, 10e-15, 12)
    result = threshold_method(table_of(short, start=60e-12), Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1)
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
        assert value == pytest.approx(root, rel=1e-5, abs=1e-21)
    else:
        assert np.isnan(value)


def test_first_sign_change_is_taken_in_either_direction():
    assert find_root(lambda load: 1e-15 - load, LOADS)[0] == pytest.approx(1e-15, rel=1e-5, abs=1e-21)
    assert find_root(lambda load: load - 1e-15, LOADS)[0] == pytest.approx(1e-15, rel=1e-5, abs=1e-21)


@pytest.mark.parametrize("roots", [(2e-15, 7e-15), (7e-15, 2e-15)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_of_two_sign_changes_is_taken(roots, sign):
    def function(loads):
        return sign * (loads - roots[0]) * (loads - roots[1])

    assert find_root(function, LOADS)[0] == pytest.approx(min(roots), rel=1e-5, abs=1e-21)


def test_sign_change_across_loads_that_are_no_root_is_skipped():
    # minus infinity stands for loads whose time falls at or before the step's
    # start, which can lie between two admissible loads when the times fall
    # with the load
    def function(loads):
        values = loads - 5e-15
        values[loads <= 1e-15] = 1.0
        values[(loads > 1e-15) & (loads < 3e-15)] = -np.inf
        return values

    assert find_root(function, LOADS)[0] == pytest.approx(5e-15, rel=1e-5, abs=1e-21)


def test_axis_is_evaluated_in_one_call_and_brent_keeps_its_ends():
    calls = []

    def function(loads):
        calls.append(np.array(loads, dtype=float))
        return np.asarray(loads) - 3e-15

    root, failed, _ = find_root(function, LOADS)
    assert not failed and root == pytest.approx(3e-15, rel=1e-5, abs=1e-21)
    assert calls[0].tolist() == LOADS.tolist()
    refined = calls[1:]
    assert refined and all(call.size == 1 for call in refined)
    assert not set(float(call[0]) for call in refined) & set(LOADS.tolist())


@pytest.mark.parametrize("function, low, high", [
    (lambda x: x - 3e-15,                         1e-15, 5e-15),
    (lambda x: 1.0 - np.exp((x - 2.2e-15) * 1e15), 1e-15, 9e-15),
    (lambda x: (x - 4.1e-15) ** 3 * 1e45,          1e-15, 5e-15),
    (lambda x: -np.inf if 2e-15 < x < 3e-15 else x - 3.5e-15, 1e-15, 5e-15),
], ids=["line", "exponential", "cubic", "inadmissible inside"])
def test_brent_steps_as_scipys_brentq(function, low, high):
    ours, theirs = [], []

    def record(into):
        def wrapped(x):
            into.append(float(x))
            return float(function(x))
        return wrapped

    expected = brentq(record(theirs), low, high, xtol=1e-6 * low, rtol=1e-6)
    found = brent(record(ours), low, high, float(function(low)), float(function(high)), 1e-6 * low, 1e-6)
    assert found == expected
    assert ours == theirs[2:]


def test_brent_that_does_not_settle_fails_the_method_without_raising(monkeypatch):
    monkeypatch.setattr(driver, "ROOT_ROUNDS", 1)
    result = threshold_method(table_of(), Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1)
    assert result.failed and "did not settle in 1 rounds" in result.reason


# ---------------------------------------------------------------------------
# Balance of a step
# ---------------------------------------------------------------------------


def dipped_table(start=20e-12, depth=15e-12, dip=slice(18, 20)):
    """The resistive driver with a few loads whose whole ladder comes early, so times fall with the load."""
    times = np.array([[law(load, slew, start) for load in LOADS] for slew in SLEWS])
    times[:, dip, :] -= depth
    return Table(ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, LOADS, times), 10e-12, LADDER, VDD)


def test_balance_of_all_trials_in_one_call_equals_each_trial_alone():
    table = dipped_table()
    network = Network((20e-15, 480e-15), ((0, 1, 500.0),))
    solver = WireSolver(network)
    own = own_capacitance(table)
    first, state, failed = first_step(table, solver)
    assert not failed
    level = 1
    loads = admissible(table, level, state.time)
    balance = step_balance(table, solver, own, level, state, first)
    together = balance(loads)
    alone = np.array([balance(np.array([load]))[0] for load in loads])

    # the dip leaves loads whose time lies before the step's start between admissible ones
    inadmissible = np.isneginf(together)
    assert inadmissible.any() and np.isfinite(together[: int(np.argmax(inadmissible))]).all()
    assert np.isfinite(together[int(np.flatnonzero(inadmissible)[-1]) + 1:]).all()
    assert np.array_equal(np.isneginf(alone), inadmissible)
    scale = VDD * network.total_capacitance
    assert np.abs(together[~inadmissible] - alone[~inadmissible]).max() <= 1e-12 * scale

    root, failed, _ = find_root(balance, loads)
    assert not failed
    index = int(np.searchsorted(loads, root)) - 1
    signs = np.sign(together[: index + 1])
    assert np.all(signs[np.isfinite(together[: index + 1])] == signs[0])
    assert np.sign(together[index + 1]) != signs[0]
    assert abs(balance(np.array([root]))[0]) <= 1e-6 * scale


# ---------------------------------------------------------------------------
# Table at one slew
# ---------------------------------------------------------------------------


def test_table_interpolates_off_the_grid_in_both_axes_and_the_last_interval():
    # Linear in slew and in log load, so the model's lookup gives it exactly
    slews = np.array([10e-12, 50e-12, 100e-12])
    loads = np.array([1e-15, 5e-15, 20e-15])

    def base(slew, load):
        return 1e-12 + 0.05 * slew + 2e-12 * np.log(load / 1e-15) + 0.03 * slew * np.log(load / 1e-15)

    table = ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads,
                           base(slews[:, None, None], loads[None, :, None]) + LADDER * 1e-12)
    assert len({float(table.times[i, j, 0]) for i in (0, -1) for j in (0, -1)}) == 4
    for slew, load in ((30e-12, 2e-15), (80e-12, 15e-15), (80e-12, 2e-15), (30e-12, 15e-15)):
        at = Table(table, slew, LADDER, VDD)
        for level in (0, 3, LADDER.size - 1):
            expected = base(slew, load) + LADDER[level] * 1e-12
            assert at.time(level, load) == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_load_at_a_time_interpolates_off_the_grid_and_in_the_last_interval():
    slews = np.array([10e-12, 100e-12])
    loads = np.array([1e-15, 5e-15, 20e-15])
    offset = np.arange(LADDER.size) * 1e-12
    gain = (1.0 + np.arange(LADDER.size)) * 1e-12

    def passing(level, share, load):
        return ((1 - share) * (offset[level - 1] + gain[level - 1] * np.log(load / 1e-15))
                + share * (offset[level] + gain[level] * np.log(load / 1e-15)))

    times = (offset[None, None, :] + gain[None, None, :] * np.log(loads / 1e-15)[None, :, None]
             + np.array([0.0, 1e-12])[:, None, None])
    table = Table(ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times), 10e-12, LADDER, VDD)
    assert len({table.times[0, 1], table.times[-1, 1], table.times[0, -1], table.times[-1, -1]}) == 4
    for level, load in ((5, 3e-15), (LADDER.size - 1, 12e-15)):
        share = 0.3
        volts = (1 - share) * table.levels[level - 1] + share * table.levels[level]
        found = table.load_at(level, volts, passing(level, share, load), 99.0)
        assert found == pytest.approx(load, rel=1e-12, abs=0.0)
    assert table.load_at(5, table.levels[5], 1.0, 99.0) == 99.0
    assert table.load_at(5, table.levels[5], -1.0, 99.0) == 99.0


def test_load_at_a_time_takes_the_first_load_to_pass_where_times_fall_with_the_load():
    slews = np.array([10e-12, 100e-12])
    loads = np.array([1e-15, 2e-15, 3e-15, 4e-15])
    passing = np.array([10e-12, 14e-12, 12e-12, 16e-12])
    times = np.broadcast_to(passing[None, :, None] + np.arange(LADDER.size) * 1e-15,
                            (slews.size, loads.size, LADDER.size)).copy()
    table = Table(ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times), 10e-12, LADDER, VDD)
    level = 3
    volts = table.levels[level - 1]
    found = table.load_at(level, volts, 12e-12 + (level - 1) * 1e-15, 99.0)
    assert 1e-15 < found < 2e-15
    assert table.time(level - 1, found) == pytest.approx(12e-12 + (level - 1) * 1e-15, rel=1e-12, abs=0.0)


def test_times_that_do_not_rise_between_levels_fail_the_method_without_raising():
    times = np.array([[law(load, slew) for load in LOADS] for slew in SLEWS])
    times[:, :, 12] = times[:, :, 11]
    table = Table(ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, LOADS, times), 10e-12, LADDER, VDD)
    result = threshold_method(table, Network((20e-15, 480e-15), ((0, 1, 500.0),)), 1)
    assert result.failed and "do not increase" in result.reason


def test_slew_outside_the_table_is_refused():
    times = np.array([[law(load, slew) for load in LOADS] for slew in SLEWS])
    table = ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, LOADS, times)
    with pytest.raises(TableError, match="outside"):
        Table(table, 200e-12, LADDER, VDD)


def test_table_reads_the_models_lookup_in_every_slew_interval():
    # Unequal, rising along slew, load and ladder, on more rows than the table's cut of four
    rng = np.random.default_rng(8)
    slews = np.array([10e-12, 20e-12, 45e-12, 90e-12, 200e-12, 700e-12])
    loads = np.geomspace(0.02e-15, 50e-15, 7)
    steps = rng.uniform(0.1, 1.0, (slews.size, loads.size, LADDER.size)) * 1e-12
    times = np.cumsum(steps, axis=2) + np.cumsum(rng.uniform(0.0, 5e-12, slews.size))[:, None, None] \
        + np.cumsum(rng.uniform(0.0, 5e-12, loads.size))[None, :, None]
    source = ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times)
    for slew in (10e-12, 15e-12, 30e-12, 60e-12, 150e-12, 650e-12, 700e-12):
        at = Table(source, slew, LADDER, VDD)
        for load in (0.02e-15, 0.05e-15, 3e-15, 49e-15, 50e-15):
            np.testing.assert_allclose(at.times_at(load), crossing_times(source, slew, load), rtol=1e-12, atol=0.0)


def test_load_off_the_tables_axis_is_refused():
    table = table_of()
    assert table.time(5, LOADS[-1]) == pytest.approx(law(LOADS[-1])[5], rel=1e-12, abs=0.0)
    for load in (LOADS[0] * (1.0 - 1e-9), LOADS[-1] * (1.0 + 1e-9)):
        with pytest.raises(TableError, match="load .* fF lies outside the model's"):
            table.time(5, load)


# ---------------------------------------------------------------------------
# Root search where a time falls with the load
# ---------------------------------------------------------------------------


def falling_between_rows():
    """A table whose rows each rise with the load, but whose 50% time falls with it between them.

    Along slew, the 2 fF column is concave and the 4 fF column nearly
    straight, so at 18 ps the 2 fF time lies above the 4 fF time.
    """
    slews = np.array([10e-12, 20e-12, 40e-12])
    loads = np.array([1e-15, 2e-15, 4e-15, 8e-15, 16e-15])
    middle = np.array([[5.0, 10.0, 11.0, 12.0, 13.0],
                       [6.0, 30.0, 31.0, 32.0, 33.0],
                       [7.0, 30.5, 80.0, 81.0, 82.0]]) * 1e-12
    times = middle[:, :, None] + (LADDER - 0.5)[None, None, :] * 2e-12
    return ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times)


def test_root_search_takes_the_first_sign_change_where_the_time_falls_with_the_load():
    source = falling_between_rows()
    assert np.all(np.diff(source.times, axis=1) > 0.0)
    table = Table(source, 18e-12, LADDER, VDD)
    level = int(np.argmin(np.abs(LADDER - 0.5)))
    dense = np.geomspace(1e-15, 16e-15, 4001)
    times = np.array([table.time(level, load) for load in dense])

    # A target that the time passes upward, then downward, then upward again
    target = 0.5 * (times[dense <= 2e-15].max() + times[(dense >= 2e-15) & (dense <= 4e-15)].min())
    above = times > target
    assert np.count_nonzero(np.diff(above.astype(int))) == 3
    first = dense[int(np.argmax(above))]

    for sign in (1.0, -1.0):
        balance = np.vectorize(lambda load: sign * (table.time(level, load) - target), otypes=[float])
        root, failed, _ = find_root(balance, table.loads)
        assert not failed
        assert root == pytest.approx(first, rel=2e-3, abs=0.0)
        # Brent's method stops at ROOT_TOLERANCE of the load
        assert table.time(level, root) == pytest.approx(target, rel=1e-6, abs=0.0)
        assert crossing_times(source, 18e-12, root)[level] == pytest.approx(table.time(level, root), rel=1e-12, abs=0.0)

    # The admissible loads open where the time first passes the target
    opened = admissible(table, level, target)
    assert opened[0] == pytest.approx(first, rel=2e-3, abs=0.0)
    assert np.array_equal(opened[1:], table.loads[1:])


# ---------------------------------------------------------------------------
# Lookups over many loads and kept results
# ---------------------------------------------------------------------------


def unequal_source():
    """Times that rise along slew, load and ladder by unequal steps, so that no two corners agree."""
    rng = np.random.default_rng(21)
    slews = np.array([10e-12, 40e-12, 150e-12])
    loads = np.array([1e-15, 3e-15, 9e-15, 30e-15])
    steps = rng.uniform(0.1, 1.0, (slews.size, loads.size, LADDER.size)) * 1e-12
    times = (np.cumsum(steps, axis=2) + np.cumsum(rng.uniform(1e-12, 5e-12, slews.size))[:, None, None]
             + np.cumsum(rng.uniform(1e-12, 5e-12, loads.size))[None, :, None])
    return ThresholdTable("A", "Y", {}, "rise", "rise", slews, loads, times)


@pytest.mark.parametrize("slew", [25e-12, 120e-12])
def test_lookups_over_many_loads_equal_the_single_lookup(slew):
    source = unequal_source()
    assert len({float(source.times[i, j, k]) for i in (0, -1) for j in (0, -1) for k in (0, -1)}) == 8
    table = Table(source, slew, LADDER, VDD)

    # Off the grid in the first and the last interval, and both ends of the axis
    loads = np.array([1e-15, 1.7e-15, 20e-15, 29.9e-15, 30e-15])
    for level in (1, 7, LADDER.size - 1):
        for load in loads:
            assert table.pair(level, load) == (table.time(level - 1, load), table.time(level, load))
    for level in (0, 7, LADDER.size - 1):
        assert table.slopes_of(level, loads).tolist() == [table.slope(level, load) for load in loads]
        assert table.axis_times(level).tolist() == [table.time(level, load) for load in source.loads]


def test_lookups_over_many_loads_refuse_a_load_just_off_the_axis():
    table = Table(unequal_source(), 25e-12, LADDER, VDD)
    for load in (1e-15 * (1.0 - 1e-9), 30e-15 * (1.0 + 1e-9)):
        with pytest.raises(TableError, match="load .* fF lies outside the model's"):
            table.pair(5, load)
        with pytest.raises(TableError, match="load .* fF lies outside the model's"):
            table.slopes_of(5, np.array([2e-15, load]))


@pytest.mark.parametrize("reverse", [False, True])
def test_load_at_keeps_each_level_and_voltage_apart(reverse):
    source = unequal_source()
    table = Table(source, 25e-12, LADDER, VDD)
    cases = []
    for level, share in ((6, 0.3), (6, 0.7), (7, 0.3)):
        volts = (1.0 - share) * table.levels[level - 1] + share * table.levels[level]
        passing = (1.0 - share) * table.times[:, level - 1] + share * table.times[:, level]
        cases.append((level, volts, 0.6 * passing[1] + 0.4 * passing[2]))

    found = {}
    for case in reversed(cases) if reverse else cases:
        found[case] = table.load_at(*case, 99.0)
    for case in cases:
        assert found[case] == Table(source, 25e-12, LADDER, VDD).load_at(*case, 99.0)
    assert len(set(found.values())) == 3


@pytest.mark.parametrize("order", [(3e-15, 40e-15), (40e-15, 3e-15)])
def test_kept_own_capacitance_never_serves_another_table(monkeypatch, order):
    monkeypatch.setattr(driver, "_own_known", {})
    fits = []
    fit = driver._fit_own
    monkeypatch.setattr(driver, "_fit_own", lambda table: fits.append(table) or fit(table))

    # Fresh tables each time, so that a hit comes from equal contents alone
    for own in order + order:
        assert own_capacitance(table_of(own=own)) == fit(table_of(own=own))
    assert len(fits) == 2
    assert own_capacitance(table_of(own=order[0])) != own_capacitance(table_of(own=order[1]))


def test_kept_own_capacitance_follows_a_table_changed_in_place(monkeypatch):
    monkeypatch.setattr(driver, "_own_known", {})
    table = table_of(own=3e-15)
    before = own_capacitance(table)
    table.source.times[...] = table_of(own=40e-15).source.times
    assert own_capacitance(table) == own_capacitance(table_of(own=40e-15)) != before


@pytest.mark.parametrize("kept, refits", [(2, 2), (1, 4)])
def test_kept_own_capacitance_at_and_just_past_its_bound(monkeypatch, kept, refits):
    monkeypatch.setattr(driver, "_own_known", {})
    monkeypatch.setattr(driver, "OWN_REMEMBERED", kept)
    fits = []
    fit = driver._fit_own
    monkeypatch.setattr(driver, "_fit_own", lambda table: fits.append(table) or fit(table))
    for own in (3e-15, 40e-15, 3e-15, 40e-15):
        assert own_capacitance(table_of(own=own)) == pytest.approx(own, rel=1e-3, abs=1e-18)
    assert len(fits) == refits
    assert len(driver._own_known) == kept


def test_admissible_edge_is_the_one_brentq_finds():
    table = Table(unequal_source(), 25e-12, LADDER, VDD)
    level = 7
    times = [table.time(level, load) for load in table.loads]
    for first in (1, 2, 3):
        after = 0.5 * (times[first - 1] + times[first])
        low, high = table.loads[first - 1], table.loads[first]
        edge = brentq(lambda load: table.time(level, load) - after, low, high, xtol=driver.ROOT_TOLERANCE * low)
        opened = admissible(table, level, after)
        assert opened[0] == min(edge * (1.0 + driver.ROOT_TOLERANCE), high)
        assert opened[1:].tolist() == table.loads[first:].tolist()


def test_balance_of_all_trials_fails_at_the_load_that_one_trial_at_a_time_names():
    # Level 12 stalls only from the 40th load on, so some trials pass and later ones fail
    times = np.array([[law(load, slew) for load in LOADS] for slew in SLEWS])
    times[:, 40:, 12] = times[:, 40:, 11]
    table = Table(ThresholdTable("A", "Y", {}, "rise", "rise", SLEWS, LOADS, times), 10e-12, LADDER, VDD)
    solver = WireSolver(Network((20e-15, 480e-15), ((0, 1, 500.0),)))
    level = 12
    state = solver.rest(table.time(level - 1, LOADS[5]), table.levels[level - 1])
    balance = step_balance(table, solver, 0.0, level, state, LOADS[5])
    assert np.isfinite(balance(LOADS[:40])[6:]).all()

    alone = None
    for load in LOADS:
        try:
            balance(np.array([load]))
        except TableError as error:
            alone = str(error)
            break
    assert alone is not None and "do not increase" in alone
    with pytest.raises(TableError) as together:
        balance(LOADS)
    assert str(together.value) == alone
