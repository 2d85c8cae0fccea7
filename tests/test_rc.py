# ---------------------------------------------------------------------------
# test_rc.py
# Wire solver against hand calculations
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.linalg import expm

from yoke.line import PiLoad, parse_ladder, parse_line
from yoke.rc import SCALAR_MODES, Network, SolverError, State, WireSolver, solve, solve_direct

RESISTANCE = 1e3
CAPACITANCE = 1e-12
TAU = RESISTANCE * CAPACITANCE
SINGLE = Network(capacitance=(0.0, CAPACITANCE), resistors=((0, 1, RESISTANCE),))

# Unequal ladder, node 0 driven
LADDER_R = [100.0, 700.0, 250.0, 1500.0]
LADDER_C = [30e-15, 5e-15, 120e-15, 60e-15]
LADDER = Network(
    capacitance=(10e-15, *LADDER_C),
    resistors=tuple((node, node + 1, value) for node, value in enumerate(LADDER_R)),
)


def crossing(times, values, level):
    index = int(np.flatnonzero(values >= level)[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


# ---------------------------------------------------------------------------
# Single RC
# ---------------------------------------------------------------------------


def test_step_response():
    corners = [0.0, 1e-4 * TAU, TAU, 2 * TAU, 3 * TAU]
    solution = solve(SINGLE, corners, [0.0, 1.0, 1.0, 1.0, 1.0])
    for time in corners[2:]:
        index = int(np.flatnonzero(solution.times == time)[0])
        assert solution.voltages[index, 1] == pytest.approx(1.0 - math.exp(-time / TAU), rel=1e-3, abs=1e-6)


def test_slow_ramp_delays_by_rc():
    ramp = 200 * TAU
    solution = solve(SINGLE, [0.0, ramp, ramp + 10 * TAU], [0.0, 1.0, 1.0], substeps=400)
    assert solution.voltages[-1, 1] == pytest.approx(1.0, abs=1e-4)
    delay = crossing(solution.times, solution.voltages[:, 1], 0.5) - ramp / 2
    assert delay == pytest.approx(TAU, rel=1e-2, abs=1e-15)


def test_time_points():
    solution = WireSolver(SINGLE, substeps=4).run([0.0, 1e-9, 3e-9], [0.0, 1.0, 1.0])
    assert solution.times == pytest.approx([0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9], rel=1e-12, abs=0.0)
    assert solution.voltages[:, 0] == pytest.approx([0, 0.25, 0.5, 0.75, 1, 1, 1, 1, 1], rel=1e-12, abs=0.0)
    assert solution.voltages.shape == (9, 2)


# ---------------------------------------------------------------------------
# Charge
# ---------------------------------------------------------------------------


def test_pi_without_resistance_absorbs_total_charge():
    # the command line refuses R=0 for ngspice's sake, and the solver still takes it
    load = PiLoad(0.0, 20e-15, 480e-15, "R=0,Cn=20f,Cf=480f", {})
    solution = solve(load.network(), [0.0, 50e-12, 100e-12], [0.0, 1.8, 1.8])
    assert solution.voltages[:, 1] == pytest.approx(solution.voltages[:, 0], abs=1e-15)
    assert solution.charge[-1] == pytest.approx((20e-15 + 480e-15) * 1.8, rel=1e-12, abs=0.0)
    assert solution.charge == pytest.approx(500e-15 * solution.voltages[:, 0], rel=1e-12, abs=1e-30)


def test_pure_capacitor():
    solution = solve(Network(capacitance=(2e-15,), resistors=()), [0.0, 1e-11], [1.8, 0.0])
    assert solution.charge[-1] == pytest.approx(-3.6e-15, rel=1e-12, abs=0.0)


def test_settled_ladder_charge():
    # The hold is cut into segments of growing length because trapezoidal
    # steps far longer than a mode's time constant leave that mode ringing
    corners = [0.0, 20e-12, *np.geomspace(40e-12, 20e-9, 10)]
    solution = solve(parse_ladder("N=10,R=2k,C=400f").network(), corners, [0.0] + [1.8] * 11)
    assert solution.voltages[-1] == pytest.approx(1.8, rel=1e-9, abs=0.0)
    assert solution.charge[-1] == pytest.approx(400e-15 * 1.8, rel=1e-9, abs=0.0)


# ---------------------------------------------------------------------------
# Unequal ladder
# ---------------------------------------------------------------------------


def _reference(times, ramp, swing):
    """Exact response of LADDER to a ramp of the driver from 0 to swing."""
    nodes = len(LADDER_C)
    conductance = np.zeros((nodes + 1, nodes + 1))
    for node, value in enumerate(LADDER_R):
        for first, second, sign in ((node, node, 1), (node + 1, node + 1, 1), (node, node + 1, -1), (node + 1, node, -1)):
            conductance[first, second] += sign / value
    system = -conductance[1:, 1:] / np.array(LADDER_C)[:, None]
    drive = -conductance[1:, 0] / np.array(LADDER_C)

    # Ramp phase, state [v, u, 1]
    rising = np.zeros((nodes + 2, nodes + 2))
    rising[:nodes, :nodes] = system
    rising[:nodes, nodes] = drive
    rising[nodes, nodes + 1] = swing / ramp

    # Held phase, state [v, u]
    held = np.zeros((nodes + 1, nodes + 1))
    held[:nodes, :nodes] = system
    held[:nodes, nodes] = drive

    start = np.zeros(nodes + 2)
    start[-1] = 1.0
    at_ramp = expm(rising * ramp) @ start
    rows = []
    for time in times:
        if time <= ramp:
            rows.append((expm(rising * time) @ start)[:nodes])
        else:
            rows.append((expm(held * (time - ramp)) @ at_ramp[: nodes + 1])[:nodes])
    return np.array(rows)


def test_unequal_ladder_against_expm():
    ramp, swing = 30e-12, 1.8
    corners = [0.0, 10e-12, ramp, 60e-12, 120e-12, 250e-12, 500e-12]
    driver = [0.0, swing / 3, swing, swing, swing, swing, swing]
    solution = solve(LADDER, corners, driver, substeps=200)
    index = [int(np.flatnonzero(solution.times == time)[0]) for time in corners]
    expected = _reference(corners, ramp, swing)
    assert solution.voltages[index, 1:] == pytest.approx(expected, abs=1e-5 * swing)


def test_unequal_ladder_dc():
    corners = [0.0, 30e-12, *np.geomspace(60e-12, 20e-9, 8)]
    solution = solve(LADDER, corners, [0.0] + [1.8] * 9)
    assert solution.voltages[-1] == pytest.approx(1.8, rel=1e-12, abs=0.0)
    assert solution.charge[-1] == pytest.approx(sum(LADDER.capacitance) * 1.8, rel=1e-12, abs=0.0)

    steady = WireSolver(LADDER).run([0.0, 1e-9], [1.8, 1.8], start=State(0.0, np.full(5, 1.8)))
    assert steady.voltages == pytest.approx(1.8, rel=1e-14, abs=0.0)
    assert steady.charge == pytest.approx(0.0, abs=1e-27)


def test_node_without_capacitance():
    split = Network(capacitance=(0.0, 0.0, 50e-15), resistors=((0, 1, 300.0), (1, 2, 700.0)))
    whole = Network(capacitance=(0.0, 50e-15), resistors=((0, 1, 1000.0),))
    corners, driver = [0.0, 20e-12, 200e-12], [0.0, 1.8, 1.8]
    first = solve(split, corners, driver)
    second = solve(whole, corners, driver)
    assert first.voltages[:, 2] == pytest.approx(second.voltages[:, 1], abs=1e-12)
    assert first.voltages[:, 1] == pytest.approx(0.7 * first.voltages[:, 0] + 0.3 * first.voltages[:, 2], abs=1e-12)


# ---------------------------------------------------------------------------
# Eigenbasis against the direct form
# ---------------------------------------------------------------------------

SWING = 1.8

# Short and long segments, a fall and a hold, so that modes far faster and
# far slower than a substep are both stepped
CORNERS = [0.0, 0.7e-12, 9e-12, 30e-12, 41e-12, 400e-12, 3e-9]
DRIVER  = [0.0, 0.02, 0.9, 1.75, 1.8, 1.8, 1.8]

EIGEN_CASES = {
    "unequal ladder": LADDER,
    "pi with Cf=0":   parse_line("R=500,Cn=20f,Cf=0").network(),
    "pi":             parse_line("R=500,Cn=20f,Cf=480f").network(),
    "mixed":          Network(capacitance=(0.0, 0.0, 3e-15, 0.0, 1e-12, 0.0, 2e-15),
                              resistors=((0, 1, 10.0), (1, 2, 300.0), (2, 3, 0.0), (3, 4, 2000.0),
                                         (1, 5, 40.0), (5, 6, 900.0), (4, 6, 1e4))),
    "floating pair":  Network(capacitance=(0.0, 1e-15, 2e-15, 3e-15), resistors=((0, 1, 100.0), (2, 3, 500.0))),
}


@pytest.mark.parametrize("network", EIGEN_CASES.values(), ids=EIGEN_CASES.keys())
def test_eigenbasis_agrees_with_the_direct_form(network):
    eigen = solve(network, CORNERS, DRIVER)
    direct = solve_direct(network, CORNERS, DRIVER)
    assert eigen.times == pytest.approx(direct.times, rel=1e-15, abs=0.0)
    assert np.abs(eigen.voltages - direct.voltages).max() <= 1e-9 * SWING
    assert np.abs(eigen.charge - direct.charge).max() <= 1e-9 * SWING * network.total_capacitance


@pytest.mark.parametrize("network", EIGEN_CASES.values(), ids=EIGEN_CASES.keys())
def test_eigenbasis_from_a_given_state_agrees_with_the_direct_form(network):
    # The uncharged nodes of this state do not follow the others, which the
    # first substep must settle as the direct form does
    voltages = np.linspace(0.9, 0.1, network.nodes)
    start = State(5e-12, voltages)
    eigen = WireSolver(network).run([5e-12, 8e-12, 60e-12], [0.9, 1.3, 1.8], start=start)
    direct = solve_direct(network, [5e-12, 8e-12, 60e-12], [0.9, 1.3, 1.8], start=start)
    assert np.abs(eigen.voltages - direct.voltages).max() <= 1e-9 * SWING
    assert np.abs(eigen.charge - direct.charge).max() <= 1e-9 * SWING * network.total_capacitance


# Ladders with as many modes as the scalar path takes and one more
EDGE_LADDERS = {
    f"{SCALAR_MODES} sections": parse_ladder(f"N={SCALAR_MODES},R=2k,C=400f").network(),
    f"{SCALAR_MODES + 1} sections": parse_ladder(f"N={SCALAR_MODES + 1},R=2k,C=400f").network(),
}


@pytest.mark.parametrize("network", [*EIGEN_CASES.values(), *EDGE_LADDERS.values()],
                         ids=[*EIGEN_CASES.keys(), *EDGE_LADDERS.keys()])
def test_charges_at_several_ends_match_each_advance(network):
    solver = WireSolver(network)
    start, _ = solver.advance(solver.rest(0.0, 0.0), 6e-12, 0.4)
    ends = np.array([6.001e-12, 9e-12, 25e-12, 300e-12])
    together = solver.charges(start, ends, 1.1)
    one_by_one = [solver.charge(start, end, 1.1) for end in ends]
    advanced = [solver.advance(start, end, 1.1)[1] for end in ends]
    scale = SWING * network.total_capacitance
    assert np.abs(together - advanced).max() <= 1e-12 * scale
    assert np.abs(np.array(one_by_one) - advanced).max() <= 1e-12 * scale

    direct = [solve_direct(network, [6e-12, end], [0.4, 1.1], start=start).charge[-1] for end in ends]
    assert np.abs(together - direct).max() <= 1e-9 * scale


def test_edge_ladders_take_both_paths():
    short, long = (WireSolver(network) for network in EDGE_LADDERS.values())
    assert short._scalar and not long._scalar


# ---------------------------------------------------------------------------
# Continuation
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("network", [LADDER, parse_ladder("N=40,R=2k,C=400f").network()], ids=["unequal", "long"])
def test_continuation_matches_one_run(network):
    corners = [0.0, 12e-12, 30e-12, 75e-12, 160e-12]
    driver = [0.0, 0.4, 1.7, 1.8, 1.8]
    solver = WireSolver(network)
    whole = solver.run(corners, driver)

    state, charge = solver.rest(0.0, 0.0), 0.0
    for time, voltage in zip(corners[1:], driver[1:]):
        state, step_charge = solver.advance(state, time, voltage)
        charge += step_charge
        index = int(np.flatnonzero(whole.times == time)[0])
        assert state.voltages == pytest.approx(whole.voltages[index], abs=1e-12)
        assert charge == pytest.approx(whole.charge[index], rel=1e-9, abs=0.0)

    middle = int(np.flatnonzero(whole.times == corners[2])[0])
    rest = solver.run(corners[2:], driver[2:], start=whole.state(middle))
    assert rest.voltages == pytest.approx(whole.voltages[middle:], abs=1e-12)
    assert rest.charge == pytest.approx(whole.charge[middle:] - whole.charge[middle], rel=1e-9, abs=1e-27)


def test_advance_from_any_state():
    solver = WireSolver(LADDER)
    start = State(5e-12, np.array([0.9, 0.8, 0.7, 0.5, 0.2]))
    state, charge = solver.advance(start, 25e-12, 1.2)
    whole = solver.run([5e-12, 25e-12], [0.9, 1.2], start=start)
    assert state.voltages == pytest.approx(whole.voltages[-1], abs=1e-12)
    assert charge == pytest.approx(whole.charge[-1], rel=1e-12, abs=0.0)
    assert charge == pytest.approx(np.dot(state.voltages - start.voltages, LADDER.capacitance), rel=1e-12, abs=0.0)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("capacitance, resistors, message", [
    ((0.0, -1e-15),       ((0, 1, 100.0),),                    "capacitance .* at node 1"),
    ((0.0, 1e-15),        ((0, 1, -100.0),),                   "resistor 0 of -100.0 ohm"),
    ((0.0, 1e-15),        ((0, 2, 100.0),),                    "resistor 0 names node 2"),
    ((0.0, 1e-15),        ((1, 1, 100.0),),                    "both ends at node 1"),
    ((0.0, 1e-15, 0.0),   ((0, 1, 100.0),),                    "node 2 has no capacitance and no resistive path"),
    ((0.0, 1e-15, 0.0, 0.0), ((0, 1, 100.0), (2, 3, 50.0)),    "node 2, 3 has no capacitance"),
    ((),                  (),                                  "no nodes"),
    ((0.0,),              (),                                  "has no capacitance .0 F at every node"),
    ((0.0, 0.0),          ((0, 1, 100.0),),                    "has no capacitance .0 F at every node"),
])
def test_bad_network(capacitance, resistors, message):
    with pytest.raises(SolverError, match=message):
        WireSolver(Network(capacitance=capacitance, resistors=resistors))
    with pytest.raises(SolverError, match=message):
        solve_direct(Network(capacitance=capacitance, resistors=resistors), [0.0, 1e-12], [0.0, 1.0])


def test_capacitance_at_the_driving_point_alone_is_taken():
    solution = solve(Network(capacitance=(1e-15, 0.0), resistors=((0, 1, 100.0),)), [0.0, 1e-11], [0.0, 1.8])
    assert solution.voltages[:, 1] == pytest.approx(solution.voltages[:, 0], abs=1e-15)
    assert solution.charge[-1] == pytest.approx(1.8e-15, rel=1e-12, abs=0.0)


def test_floating_capacitor_holds_its_voltage():
    network = Network(capacitance=(0.0, 1e-15, 2e-15), resistors=((0, 1, 100.0),))
    solver = WireSolver(network)
    solution = solver.run([0.0, 1e-11], [0.0, 1.0], start=State(0.0, np.array([0.0, 0.0, 0.6])))
    assert solution.voltages[:, 2] == pytest.approx(0.6, rel=1e-12, abs=0.0)


def test_bad_driver_and_state():
    solver = WireSolver(SINGLE)
    with pytest.raises(SolverError, match="does not increase"):
        solver.run([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0])
    with pytest.raises(SolverError, match="at least two"):
        solver.run([0.0], [0.0])
    with pytest.raises(SolverError, match="the state is at"):
        solver.run([0.0, 1e-9], [0.5, 1.0], start=solver.rest(0.0, 0.0))
    with pytest.raises(SolverError, match="not after the state"):
        solver.advance(solver.rest(1e-9, 0.0), 1e-9, 1.0)
    with pytest.raises(SolverError, match="2e-09 s is not after the state"):
        solver.charges(solver.rest(2e-9, 0.0), [3e-9, 2e-9], 1.0)
    with pytest.raises(SolverError, match="finite"):
        solver.charges(solver.rest(0.0, 0.0), [1e-9, np.nan], 1.0)
    with pytest.raises(SolverError, match="not after the state"):
        solver.charge(solver.rest(2e-9, 0.0), 1e-9, 1.0)
    with pytest.raises(SolverError, match="substeps"):
        WireSolver(SINGLE, substeps=0)
