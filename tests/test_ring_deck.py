# ---------------------------------------------------------------------------
# test_ring_deck.py
# Ring deck, period measurement and ngspice ring runs
# ---------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from yoke.model import Corner
from yoke.ring import (RingError, RingRun, check_convergence, converged_ring, crossings, deck_text,
                       mean_delay, read_ring, ring_cycles, run_opened, run_ring, transitions, wire_lines)

ROOT    = Path(__file__).parents[1]
CELLS   = ROOT / "cells"
RING    = ROOT / "ring"
CASES   = Path(__file__).parent / "cases" / "ring_deck"
TT      = Corner("tt", 1.8, 25.0)
VDD     = 1.8
PS      = 1e-12

UNITS = {"PF": 1e-12, "FF": 1e-15, "OHM": 1.0, "KOHM": 1e3}


# ---------------------------------------------------------------------------
# SPEF elements, read apart from the product's reader
# ---------------------------------------------------------------------------
def spef_elements(path: Path) -> tuple[Counter, Counter]:
    """Resistors (ohm) and capacitors (fF) of a SPEF by their nodes, each coupling capacitor once."""
    names, units = {}, {}
    resistors, grounded, coupled = Counter(), Counter(), Counter()
    section = None
    for line in path.read_text().splitlines():
        words = line.split("//")[0].split()
        if not words:
            continue
        if words[0] in ("*C_UNIT", "*R_UNIT"):
            units[words[0]] = float(words[1]) * UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] in ("*PORTS", "*D_NET", "*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif section == "map":
            names[words[0]] = words[1]
        elif section in ("*CAP", "*RES"):
            nodes = []
            for word in words[1:-1]:
                head, colon, tail = word.partition(":")
                nodes.append(re.sub(r"[:/]", "_", (names.get(head, head) + colon + tail).lower()))
            if section == "*RES":
                resistors[(frozenset(nodes), round(float(words[-1]) * units["*R_UNIT"], 9))] += 1
                continue
            value = round(float(words[-1]) * units["*C_UNIT"] * 1e15, 9)
            if len(nodes) == 1:
                grounded[(frozenset(nodes + ["0"]), value)] += 1
            else:
                coupled[(frozenset(nodes), value)] += 1

    # both nets list a coupling capacitor
    assert all(count % 2 == 0 for count in coupled.values())
    return resistors, grounded + Counter({key: count // 2 for key, count in coupled.items()})


def deck_elements(lines: list[str]) -> tuple[Counter, Counter]:
    """Resistors (ohm) and capacitors (fF) of the deck's wire lines; a 0 V source is a 0 ohm resistor."""
    resistors, capacitors = Counter(), Counter()
    for line in lines:
        if line.startswith("*"):
            continue
        name, first, second, value = line.split()
        if name[0] in "RV":
            resistors[(frozenset((first, second)), round(float(value), 9))] += 1
        else:
            capacitors[(frozenset((first, second)), round(float(value) * 1e15, 9))] += 1
    return resistors, capacitors


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("netlist, spef", [(RING / "ro11.v", RING / "ro11.spef"),
                                           (CASES / "ro3.v", CASES / "ro3.spef")])
def test_deck_holds_every_spef_element_once(netlist, spef, tmp_path):
    ring = read_ring(netlist, spef, CELLS, tmp_path)
    resistors, capacitors = deck_elements(wire_lines(ring))
    want_resistors, want_capacitors = spef_elements(spef)
    assert resistors == want_resistors
    assert capacitors == want_capacitors


def test_deck_values_by_hand(tmp_path):
    # ro3.spef is in FF and KOHM: 0.0102 KOHM is 10.2 ohm and 0.4 FF is 4e-16 F
    ring = read_ring(CASES / "ro3.v", CASES / "ro3.spef", CELLS, tmp_path)
    lines = wire_lines(ring)
    assert "Rn0_1 u_nand_y n0_1 10.2" in lines
    assert "Cn0_2 n0_1 0 2.5e-16" in lines
    assert "Vn1_2 n1_1 n1_2 0" in lines
    couplings = [line for line in lines if line.startswith("C") and line.split()[2] != "0"]
    assert couplings == ["Cn0_4 n0_1 n2_1 4e-16"]


def test_deck_instances_and_corner(tmp_path):
    ring = read_ring(RING / "ro11.v", RING / "ro11.spef", CELLS, tmp_path)
    text = deck_text(ring, TT, Path("/models/sky130.lib.spice"), enable=(20 * PS, 100 * PS / 3))
    assert text.splitlines()[0] == "* yoke ring deck: ro11 closed at tt_025C_1v80"
    assert '.lib "/models/sky130.lib.spice" tt' in text
    assert ".temp 25\n" in text and ".options reltol=1e-4" in text
    assert "Xu_nand u_nand_a u_nand_b u_nand_c vgnd vnb vpb vpwr u_nand_y sky130_fd_sc_hd__nand3_1" in text
    assert "Xu_inv10 u_inv10_a vgnd vnb vpb vpwr u_inv10_y sky130_fd_sc_hd__inv_1" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 11 + 8
    assert "Ven en 0 pwl(0 0 2e-11 0 5.333333333e-11 1.8)" in text
    assert [stage.instance for stage in ring.stages] == ["u_nand"] + [f"u_inv{index}" for index in range(1, 11)]

    opened = deck_text(ring, TT, Path("/models/sky130.lib.spice"), opened=True)
    assert "Xu_nand path_in u_nand_b u_nand_c vgnd vnb vpb vpwr u_nand_y sky130_fd_sc_hd__nand3_1" in opened
    assert "Xload_u_nand u_nand_a vpwr vpwr vgnd vnb vpb vpwr load_u_nand_y sky130_fd_sc_hd__nand3_1" in opened
    assert "Cload_n0 load_u_nand_y 0 2.65203e-16" in opened
    assert "Ven en 0 1.8" in opened


def test_loop_that_latches_is_refused(tmp_path):
    with pytest.raises(RingError, match="even number of times"):
        read_ring(CASES / "ro2.v", CASES / "ro2.spef", CELLS, tmp_path)


def test_bad_inputs_are_refused(tmp_path):
    with pytest.raises(RingError, match="netlist .* not found"):
        read_ring(CASES / "missing.v", CASES / "ro3.spef", CELLS, tmp_path)
    with pytest.raises(RingError, match="XF"):
        read_ring(CASES / "ro3.v", CASES / "garbled_unit.spef", CELLS, tmp_path)
    with pytest.raises(RingError, match="ro2"):
        read_ring(CASES / "ro3.v", CASES / "ro2.spef", CELLS, tmp_path)
    with pytest.raises(RingError, match="fineness"):
        run_ring(CASES / "ro3.v", CASES / "ro3.spef", CELLS, TT, tmp_path, fineness=0.5)
    for slew in (25.0, -20e-12, float("nan")):
        with pytest.raises(RingError, match="slew"):
            run_opened(CASES / "ro3.v", CASES / "ro3.spef", CELLS, TT, tmp_path, slew)


# ---------------------------------------------------------------------------
# Period measurement
# ---------------------------------------------------------------------------
def square(rising: list[float], ramp: float = 10 * PS, tail: float = 0.5) -> tuple[np.ndarray, np.ndarray]:
    """A trapezoid wave that rises through VDD/2 at each given time and falls halfway to the next."""
    times, volts = [0.0], [0.0]
    for index, edge in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else edge + 2 * tail * (edge - rising[index - 1])
        fall = 0.5 * (edge + following)
        times += [edge - ramp / 2, edge + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        volts += [0.0, VDD, VDD, 0.0]
    times.append(rising[-1] + 2 * tail * (rising[-1] - rising[-2]))
    volts.append(0.0)
    return np.array(times), np.array(volts)


def edges(cycles: list[float], first: float = 100 * PS) -> list[float]:
    return list(np.cumsum([first] + cycles))


def test_period_of_a_known_wave():
    time = np.linspace(0.0, 12 * 500 * PS, 120001)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 123 * PS) / (500 * PS))
    result = ring_cycles(time, volts, 0.9, "n0")
    assert result.period / PS == pytest.approx(500.0, abs=1e-3)
    assert len(result.cycles) == 11


def test_only_cycles_three_to_eight_count():
    cycles = [900 * PS, 700 * PS, 500 * PS, 510 * PS, 520 * PS, 530 * PS, 540 * PS, 506 * PS, 300 * PS, 300 * PS]
    result = ring_cycles(*square(edges(cycles)), VDD / 2, "n0")
    assert result.period / PS == pytest.approx((500 + 510 + 520 + 530 + 540 + 506) / 6, abs=1e-6)
    assert [value / PS for value in result.cycles] == pytest.approx([value / PS for value in cycles], abs=1e-6)


def test_drift_is_reported_past_one_percent():
    steady = [500 * PS] * 10
    for last, drifting in ((505.1, True), (504.9, False), (494.9, True), (495.1, False)):
        cycles = steady[:7] + [last * PS] + steady[8:]
        result = ring_cycles(*square(edges(cycles)), VDD / 2, "n0")
        run = RingRun(result.period, result.cycles, {}, {}, 1 * PS, 1.0, drift=result.drift)
        assert run.drifting is drifting


def test_too_few_cycles_fail():
    ring_cycles(*square(edges([500 * PS] * 8)), VDD / 2, "n0")
    with pytest.raises(RingError, match="7 whole cycles.*fewer than the 8"):
        ring_cycles(*square(edges([500 * PS] * 7)), VDD / 2, "n0")


def test_flat_wave_fails():
    time = np.linspace(0.0, 5e-9, 1001)
    with pytest.raises(RingError, match="never oscillates"):
        ring_cycles(time, np.full(time.size, VDD), VDD / 2, "n0")


def test_ring_that_stops_fails():
    time, volts = square(edges([500 * PS] * 9))
    time = np.append(time, time[-1] + 3000 * PS)
    volts = np.append(volts, 0.0)
    with pytest.raises(RingError, match="stops oscillating"):
        ring_cycles(time, volts, VDD / 2, "n0")


def test_delays_pair_the_nearest_edge():
    source = square(edges([500 * PS] * 10))
    target = square([edge + 30 * PS for edge in edges([500 * PS] * 10)])
    time = np.union1d(source[0], target[0])
    one, other = np.interp(time, *source), np.interp(time, *target)
    start, stop = 1050 * PS, 4050 * PS
    assert mean_delay(time, one, other, VDD / 2, True, True, start, stop, 6, "Y") / PS == pytest.approx(30, abs=1e-6)
    assert mean_delay(time, other, one, VDD / 2, True, True, start, stop, 6, "Y") / PS == pytest.approx(-30, abs=1e-6)
    with pytest.raises(RingError, match="crosses 0.9 V rising 6 times between 1050.0 and 4050.0 ps, where 5 cycles"):
        mean_delay(time, one, other, VDD / 2, True, True, start, stop, 5, "Y")


def test_transitions_of_unequal_edges():
    time = np.array([0, 10, 20, 100, 140, 200, 210]) * PS
    volts = np.array([0, 0, VDD, VDD, 0, 0, VDD])
    found = sorted(transitions(time, volts, 0.2 * VDD, 0.8 * VDD, 0.0) / PS)
    assert found == pytest.approx([6.0, 6.0, 24.0], abs=1e-9)
    assert crossings(time, volts, VDD / 2, False) / PS == pytest.approx([120.0], abs=1e-9)


@pytest.mark.parametrize("coarse, fine, passes", [(505.1, 500.0, False), (500.0, 505.1, False),
                                                  (504.9, 500.0, True), (500.0, 504.9, True)])
def test_convergence_bound(coarse, fine, passes):
    first = RingRun(coarse * PS, [], {}, {}, 0.3 * PS, 1.0)
    second = RingRun(fine * PS, [], {}, {}, 0.075 * PS, 1.0)
    if passes:
        check_convergence(first, second)
    else:
        with pytest.raises(RingError, match=f"{coarse:.3f} ps .* {fine:.3f} ps"):
            check_convergence(first, second)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def test_ring_at_tt_converges_and_opens(tmp_path):
    run, quarter = converged_ring(RING / "ro11.v", RING / "ro11.spef", CELLS, TT, tmp_path / "ring")
    assert quarter.step / PS == pytest.approx(run.step / PS / 4, abs=1e-9)
    assert len(run.cycles) >= 10 and len(quarter.cycles) >= 10
    assert not run.drifting

    # Every edge passes each stage and wire once, so their delays add up to the period
    total = sum(sum(pair) for pair in run.stages.values()) + sum(sum(pair) for pair in run.wires.values())
    assert total / PS == pytest.approx(run.period / PS, abs=0.05)
    assert len(run.stages) == 11 and len(run.wires) == 11
    assert all(value > 0.0 for pair in run.stages.values() for value in pair)

    slew = max(run.slews["u_nand/A"])
    opened = run_opened(RING / "ro11.v", RING / "ro11.spef", CELLS, TT, tmp_path / "opened", slew)
    for edge, first in (("rise", 1), ("fall", 0)):
        # a rising A gives a falling n0, and the output edges alternate from there
        path = sum(opened.stages[name][(first + index) % 2] for index, name in enumerate(opened.stages))
        path += sum(opened.wires[key][(first + 1 + index) % 2] for index, key in enumerate(list(opened.wires)[:10]))
        assert opened.delays[edge] / PS == pytest.approx(path / PS, abs=0.05)

    # Away from the ramp each stage sees the ring's own slews, and u_inv10 its whole load
    for name in [f"u_inv{index}" for index in range(3, 11)]:
        for closed, open_value in zip(run.stages[name], opened.stages[name]):
            assert open_value / PS == pytest.approx(closed / PS, rel=0.01)


def test_relative_work_folder_is_read_from_another_working_folder(tmp_path, monkeypatch):
    # CI gives --work build/ring from the project's root while Yosys runs in
    # the work folder, which once made Yosys look for build/ring/.../ring_cells.v
    # below build/ring itself
    monkeypatch.chdir(tmp_path)
    ring = read_ring(RING / "ro11.v", RING / "ro11.spef", CELLS, Path("build") / "ring")
    assert len(ring.stages) == 11
    assert (tmp_path / "build" / "ring" / "ring_cells.v").is_file()
