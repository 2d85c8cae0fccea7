# ---------------------------------------------------------------------------
# test_spef.py
# SPEF reader against hand sums and malformed files
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from yoke.errors import YokeError
from yoke.rc import Network, SolverError, WireSolver, elmore, solve_direct
from yoke.spef import Pin, SpefError, read_spef

CASES   = Path(__file__).parent / "cases" / "spef"
HAND_FF = CASES / "hand_ff.spef"
HAND_PF = CASES / "hand_pf.spef"
RING    = Path(__file__).parents[1] / "ring" / "ro11.spef"

DRIVER = Pin("u1", "Y", "O")
NEAR   = Pin("u2", "A", "I")
FAR    = Pin("u3", "A", "I")
PORT   = Pin(None, "in", "I")
INPUT  = Pin("u1", "A", "I")


def femtofarads(value: float) -> float:
    return value * 1e15


def picoseconds(value: float) -> float:
    return value * 1e12


def edited(tmp_path: Path, edits: list[tuple[str, str | None]], source: Path = HAND_FF) -> Path:
    """The source with the first line equal to each old text replaced, or removed for None.

    Every line is found in the source before any is changed, so two edits can swap lines.
    """
    lines = source.read_text().split("\n")
    changes = sorted(((lines.index(old), new) for old, new in edits), reverse=True)
    for index, new in changes:
        if new is None:
            del lines[index]
        else:
            lines[index] = new
    path = tmp_path / "edited.spef"
    path.write_text("\n".join(lines))
    return path


def line_of(path: Path, text: str | tuple[str, int]) -> int:
    """The line number of a text, or of its nth occurrence when given as (text, n)."""
    text, occurrence = text if isinstance(text, tuple) else (text, 1)
    numbers = [number for number, line in enumerate(path.read_text().split("\n"), start=1) if line == text]
    return numbers[occurrence - 1]


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("path", [HAND_FF, HAND_PF], ids=["FF and OHM", "PF and KOHM"])
def test_hand_net(path):
    spef = read_spef(path)
    assert spef.design == "hand"
    assert sorted(spef.nets) == ["a", "b"]
    assert spef.ports == {"in": "I"}

    # Net a, coupling to b:1 grounded at a:2
    # total C = 1.0 + 2.0 + 3.0 + 1.5 + 0 + 0.5 + 0.8 = 8.8 fF
    # beyond a:1 = 2.0 + 3.0 + 0.8 + 0 + 1.5 + 0.5 = 7.8 fF
    # beyond a:2 = 3.0 + 0.8 + 0 = 3.8 fF, beyond a:3 = 1.5 + 0.5 = 2.0 fF
    # Elmore u2:A = 1000 * 7.8 + 2000 * 3.8 + 500 * 0 ohm fF = 15.4 ps
    # Elmore u3:A = 1000 * 7.8 + 4000 * 2.0 + 250 * 0.5 ohm fF = 15.925 ps
    net = spef.nets["a"]
    assert net.driver == DRIVER
    assert net.sinks == [NEAR, FAR]
    assert net.nodes[0] == "u1:Y"
    assert femtofarads(net.total) == pytest.approx(8.8, abs=1e-9)
    assert femtofarads(net.wire.total_capacitance) == pytest.approx(8.8, abs=1e-9)
    assert picoseconds(elmore(net.wire, net.node_of[NEAR])) == pytest.approx(15.4, abs=1e-9)
    assert picoseconds(elmore(net.wire, net.node_of[FAR])) == pytest.approx(15.925, abs=1e-9)

    # Net b, driven by port in, coupling to a:2 grounded at b:1
    # total C = 0.4 + 1.2 + 0.3 + 0.8 = 2.7 fF
    # Elmore u1:A = 300 * (1.2 + 0.8 + 0.3) + 150 * 0.3 ohm fF = 0.735 ps
    net = spef.nets["b"]
    assert net.driver == PORT
    assert net.sinks == [INPUT]
    assert femtofarads(net.total) == pytest.approx(2.7, abs=1e-9)
    assert femtofarads(net.wire.total_capacitance) == pytest.approx(2.7, abs=1e-9)
    assert picoseconds(elmore(net.wire, net.node_of[INPUT])) == pytest.approx(0.735, abs=1e-9)


def test_connection_attributes_in_both_units():
    for path in (HAND_FF, HAND_PF):
        net = read_spef(path).nets["a"]
        assert net.connections[DRIVER].coordinates == (10.0, 5.0)
        assert net.connections[DRIVER].cell == "sky130_fd_sc_hd__inv_1"
        assert net.connections[DRIVER].load is None
        assert femtofarads(net.connections[NEAR].load) == pytest.approx(1.7, abs=1e-9)
        slews = read_spef(path).nets["b"].connections[PORT].slews
        assert [picoseconds(value) for value in slews] == pytest.approx([20.0, 25.0], abs=1e-9)


def test_node_names_and_order():
    net = read_spef(HAND_FF).nets["a"]
    assert net.nodes == ["u1:Y", "u2:A", "u3:A", "a:1", "a:2", "a:3"]
    assert net.node_of == {DRIVER: 0, NEAR: 1, FAR: 2}
    assert read_spef(HAND_FF).nets["b"].nodes == ["in", "u1:A", "b:1"]


def test_driver_found_wherever_listed(tmp_path):
    # the driver listed last and the port listed after its sink
    driver = "*I *3:Y O *C 10.0 5.0 *D sky130_fd_sc_hd__inv_1"
    far = "*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1"
    port = "*P in I *S 20 25"
    sink = "*I *3:A I *D sky130_fd_sc_hd__inv_1"
    path = edited(tmp_path, [(driver, far), (far, driver), (port, sink), (sink, port)])
    assert line_of(path, driver) > line_of(path, far)

    spef = read_spef(path)
    net = spef.nets["a"]
    assert net.driver == DRIVER
    assert net.nodes[0] == "u1:Y"
    assert net.sinks == [FAR, NEAR]
    assert picoseconds(elmore(net.wire, net.node_of[NEAR])) == pytest.approx(15.4, abs=1e-9)
    assert picoseconds(elmore(net.wire, net.node_of[FAR])) == pytest.approx(15.925, abs=1e-9)
    assert spef.nets["b"].driver == PORT
    assert spef.nets["b"].nodes[0] == "in"


def test_zero_capacitor_at_pin_node_is_kept():
    net = read_spef(HAND_FF).nets["a"]
    assert net.wire.capacitance[net.node_of[NEAR]] == 0.0
    assert (1, 4, 500.0) in net.wire.resistors or (4, 1, 500.0) in net.wire.resistors


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------


def test_capacitance_unit(tmp_path):
    femto = read_spef(HAND_FF)
    pico = read_spef(edited(tmp_path, [("*C_UNIT 1 FF", "*C_UNIT 1 PF")]))
    assert femtofarads(femto.nets["a"].total) == pytest.approx(8.8, abs=1e-9)
    assert femtofarads(pico.nets["a"].total) == pytest.approx(8800.0, abs=1e-6)
    assert femtofarads(pico.nets["a"].wire.total_capacitance) == pytest.approx(8800.0, abs=1e-6)
    assert femtofarads(pico.nets["a"].connections[NEAR].load) == pytest.approx(1700.0, abs=1e-6)
    assert femtofarads(pico.units.capacitance) == pytest.approx(1000.0, abs=1e-9)


def test_capacitance_multiplier(tmp_path):
    spef = read_spef(edited(tmp_path, [("*C_UNIT 1 FF", "*C_UNIT 1000 FF")]))
    assert femtofarads(spef.nets["a"].total) == pytest.approx(8800.0, abs=1e-6)
    assert femtofarads(spef.nets["b"].wire.total_capacitance) == pytest.approx(2700.0, abs=1e-6)


def test_resistance_unit(tmp_path):
    ohm = read_spef(HAND_FF).nets["a"]
    kohm = read_spef(edited(tmp_path, [("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")])).nets["a"]
    assert [value for _, _, value in ohm.wire.resistors] == pytest.approx([1000, 2000, 500, 4000, 250], abs=1e-9)
    assert [value for _, _, value in kohm.wire.resistors] == pytest.approx([1e6, 2e6, 5e5, 4e6, 2.5e5], abs=1e-3)
    assert picoseconds(elmore(kohm.wire, kohm.node_of[NEAR])) == pytest.approx(15400.0, abs=1e-6)


def test_time_unit(tmp_path):
    pico = read_spef(HAND_FF)
    nano = read_spef(edited(tmp_path, [("*T_UNIT 1 PS", "*T_UNIT 1 NS")]))
    assert picoseconds(pico.units.time) == pytest.approx(1.0, abs=1e-12)
    assert picoseconds(nano.units.time) == pytest.approx(1000.0, abs=1e-9)
    slews = nano.nets["b"].connections[PORT].slews
    assert [picoseconds(value) for value in slews] == pytest.approx([20000.0, 25000.0], abs=1e-6)


def test_units_of_both_files():
    femto, pico = read_spef(HAND_FF).units, read_spef(HAND_PF).units
    assert (femto.time, femto.capacitance, femto.resistance, femto.inductance) == (1e-12, 1e-15, 1.0, 1.0)
    assert (pico.time, pico.capacitance, pico.resistance, pico.inductance) == (1e-9, 1e-12, 1e3, 1.0)


@pytest.mark.parametrize("old, new, pattern", [
    ("*T_UNIT 1 PS",  "*T_UNIT 1 US",    r"unit 'US' is none of the time units of IEEE 1481; use NS or PS"),
    ("*C_UNIT 1 FF",  "*C_UNIT 1 NF",    r"unit 'NF' is none of the capacitance units of IEEE 1481; use PF or FF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM",  r"unit 'MOHM' is none of the resistance units of IEEE 1481; use OHM or KOHM"),
    ("*L_UNIT 1 HENRY", "*L_UNIT 1 NH",  r"unit 'NH' is none of the inductance units of IEEE 1481; use HENRY or MH or UH"),
    ("*C_UNIT 1 FF",  "*C_UNIT 0 FF",    r"multiplier '0' is not a positive number"),
    ("*C_UNIT 1 FF",  "*C_UNIT x FF",    r"multiplier 'x' is not a positive number"),
    ("*C_UNIT 1 FF",  "*C_UNIT FF",      r"needs a multiplier and a unit"),
])
def test_unknown_unit(tmp_path, old, new, pattern):
    path = edited(tmp_path, [(old, new)])
    with pytest.raises(SpefError, match=rf"line {line_of(path, new)}: .*{pattern}"):
        read_spef(path)


# ---------------------------------------------------------------------------
# Coupling capacitors
# ---------------------------------------------------------------------------


def test_coupling_counted_once_in_each_net():
    spef = read_spef(HAND_FF)
    first, second = spef.nets["a"], spef.nets["b"]
    assert femtofarads(first.wire.capacitance[first.nodes.index("a:2")]) == pytest.approx(3.8, abs=1e-9)
    assert femtofarads(second.wire.capacitance[second.nodes.index("b:1")]) == pytest.approx(2.0, abs=1e-9)

    # 8.0 fF grounded in a and 1.9 fF in b, and 0.8 fF in each
    total = first.wire.total_capacitance + second.wire.total_capacitance
    assert femtofarads(total) == pytest.approx(8.0 + 1.9 + 2 * 0.8, abs=1e-9)


def test_coupling_to_a_pin_of_another_net(tmp_path):
    path = edited(tmp_path, [("7 *1:2 *2:1 0.8", "7 *1:2 *3:A 0.8"), ("4 b:1 a:2 0.8", "4 *3:A a:2 0.8")])
    spef = read_spef(path)
    assert femtofarads(spef.nets["b"].wire.capacitance[spef.nets["b"].node_of[INPUT]]) == pytest.approx(1.1, abs=1e-9)
    assert femtofarads(spef.nets["b"].wire.capacitance[2]) == pytest.approx(1.2, abs=1e-9)
    assert femtofarads(spef.nets["a"].wire.total_capacitance) == pytest.approx(8.8, abs=1e-9)


@pytest.mark.parametrize("old, new, marker, pattern", [
    ("4 b:1 a:2 0.8", "4 b:1 0.8", "7 *1:2 *2:1 0.8",
     r"capacitor 7 of net a couples 'a:2' to 'b:1' of net b, whose \*CAP does not list it"),
    ("4 b:1 a:2 0.8", "4 b:1 a:2 0.9", "7 *1:2 *2:1 0.8",
     r"capacitor 7 of net a is 0.8 fF here and net b lists it as 0.9 fF \(line 59\)"),
    ("7 *1:2 *2:1 0.8", "7 *1:2 c:1 0.8", "7 *1:2 c:1 0.8",
     r"capacitor 7 of net a couples to node 'c:1', which belongs to no \*D_NET of the file"),
    ("7 *1:2 *2:1 0.8", "7 *1:2 *1:3 0.8", "7 *1:2 *1:3 0.8",
     r"capacitor 7 couples 'a:2' and 'a:3', both nodes of net a"),
    ("7 *1:2 *2:1 0.8", "7 b:2 *2:1 0.8", "7 b:2 *2:1 0.8",
     r"capacitor 7 couples 'b:2' and 'b:1', and neither is a node of net a"),
])
def test_coupling_refused(tmp_path, old, new, marker, pattern):
    path = edited(tmp_path, [(old, new)])
    with pytest.raises(SpefError, match=rf"line {line_of(path, marker)}: {pattern}"):
        read_spef(path)


# ---------------------------------------------------------------------------
# Loaded wire
# ---------------------------------------------------------------------------


def test_loaded_adds_sink_pins_and_leaves_driver():
    net = read_spef(HAND_FF).nets["a"]
    before = net.wire.capacitance
    for near, far in ((1.5e-15, 2.0e-15), (2.0e-15, 1.5e-15)):
        wire = net.loaded({DRIVER: 5e-15, NEAR: near, FAR: far})
        added = [femtofarads(after - earlier) for after, earlier in zip(wire.capacitance, before)]
        assert added == pytest.approx([0.0, femtofarads(near), femtofarads(far), 0.0, 0.0, 0.0], abs=1e-9)
        assert wire.resistors == net.wire.resistors
    assert net.wire.capacitance == before


def test_loaded_refuses_missing_or_foreign_or_bad_pins():
    net = read_spef(HAND_FF).nets["a"]
    with pytest.raises(SpefError, match=r"line 29: net a has no pin capacitance for its sink u3:A"):
        net.loaded({NEAR: 1e-15})
    with pytest.raises(SpefError, match=r"net a has no pin u1:A"):
        net.loaded({NEAR: 1e-15, FAR: 1e-15, INPUT: 1e-15})
    with pytest.raises(SpefError, match=r"pin capacitance -1e-15 F of u2:A must be"):
        net.loaded({NEAR: -1e-15, FAR: 1e-15})
    with pytest.raises(SpefError, match=r"pin capacitance nan F of u3:A must be"):
        net.loaded({NEAR: 1e-15, FAR: float("nan")})


# ---------------------------------------------------------------------------
# Wire solver on a net with zero pin capacitors
# ---------------------------------------------------------------------------


def test_solver_steps_a_net_with_zero_pin_capacitor():
    net = read_spef(HAND_FF).nets["a"]
    assert net.wire.capacitance[net.node_of[NEAR]] == 0.0
    times, drive = [0.0, 20e-12, 200e-12], [0.0, 1.8, 1.8]
    solution = WireSolver(net.wire).run(times, drive)
    direct = solve_direct(net.wire, times, drive)
    assert np.max(np.abs(solution.voltages - direct.voltages)) < 1e-9 * 1.8

    # No current flows into the uncharged pin, so it follows a:2
    near, middle = net.node_of[NEAR], net.nodes.index("a:2")
    assert np.max(np.abs(solution.voltages[:, near] - solution.voltages[:, middle])) < 1e-12
    assert solution.voltages[-1] == pytest.approx([1.8] * net.wire.nodes, abs=1e-3)


# ---------------------------------------------------------------------------
# Elmore delay
# ---------------------------------------------------------------------------


def test_elmore_of_a_ladder():
    # 100 ohm to 10 fF, then 300 ohm to 20 fF: 100 * 30 + 300 * 20 ohm fF = 9 ps, and 3 ps midway
    network = Network((5e-15, 10e-15, 20e-15), ((1, 2, 300.0), (0, 1, 100.0)))
    assert picoseconds(elmore(network, 2)) == pytest.approx(9.0, abs=1e-12)
    assert picoseconds(elmore(network, 1)) == pytest.approx(3.0, abs=1e-12)
    assert elmore(network, 0) == 0.0


@pytest.mark.parametrize("network, node, pattern", [
    (Network((0.0, 1e-15, 1e-15), ((0, 1, 1.0), (1, 2, 1.0), (2, 0, 1.0))), 1, "holds a loop"),
    (Network((0.0, 1e-15, 1e-15), ((0, 1, 1.0),)), 1, "node 2 has no resistive path to node 0"),
    (Network((0.0, 1e-15), ((0, 1, 1.0),)), 2, "node 2 is outside 0 to 1"),
    (Network((0.0, 1e-15), ((0, 1, 1.0),)), -1, "node -1 is outside 0 to 1"),
])
def test_elmore_refused(network, node, pattern):
    with pytest.raises(SolverError, match=pattern):
        elmore(network, node)


# ---------------------------------------------------------------------------
# Malformed files
# ---------------------------------------------------------------------------

# Each case replaces (or removes, for None) one line of hand_ff.spef. The
# refusal must name the line of the marker, or of the new line when the
# marker is None.
MALFORMED = {
    "cap with two fields":       ("3 *1:2 3.0", "3 *1:2", None,
                                  r"a \*CAP line holds 'number node value' or 'number node node value', got 2"),
    "cap with five fields":      ("3 *1:2 3.0", "3 *1:2 *2:1 *1:1 3.0", None, r"a \*CAP line holds .* got 5"),
    "res with three fields":     ("3 *1:2 *4:A 500", "3 *1:2 500", None,
                                  r"a \*RES line holds 'number node node value', got 3"),
    "res with five fields":      ("3 *1:2 *4:A 500", "3 *1:2 *4:A 500 7", None, r"a \*RES line holds .* got 5"),
    "cap not a number":          ("3 *1:2 3.0", "3 *1:2 3.0x", None,
                                  r"capacitor 3 '3.0x' is not a number \(in units of \*C_UNIT 1 FF\)"),
    "res not a number":          ("3 *1:2 *4:A 500", "3 *1:2 *4:A 5OO", None,
                                  r"resistor 3 '5OO' is not a number \(in units of \*R_UNIT 1 OHM\)"),
    "cap infinite":              ("3 *1:2 3.0", "3 *1:2 1e999", None, r"capacitor 3 '1e999' is out of range"),
    "cap negative":              ("3 *1:2 3.0", "3 *1:2 -3.0", None, r"capacitor 3 '-3.0' is negative"),
    "coupling negative":         ("7 *1:2 *2:1 0.8", "7 *1:2 *2:1 -0.8", None, r"capacitor 7 '-0.8' is negative"),
    "res negative":              ("3 *1:2 *4:A 500", "3 *1:2 *4:A -500", None, r"resistor 3 '-500' is negative"),
    "total not a number":        ("*D_NET *1 8.8", "*D_NET *1 eight", None,
                                  r"total capacitance of net a 'eight' is not a number"),
    "total negative":            ("*D_NET *1 8.8", "*D_NET *1 -8.8", None, r"total capacitance of net a '-8.8' is negative"),
    "pin load negative":         ("*I *4:A I *C 30.0 5.0 *L 1.7 *D sky130_fd_sc_hd__inv_1",
                                  "*I *4:A I *C 30.0 5.0 *L -1.7 *D sky130_fd_sc_hd__inv_1", None,
                                  r"\*L load '-1.7' is negative"),
    "unknown map entry in cap":  ("3 *1:2 3.0", "3 *9:2 3.0", None,
                                  r"node of capacitor 3 '\*9:2' names \*9, which the \*NAME_MAP does not hold"),
    "unknown map entry in res":  ("3 *1:2 *4:A 500", "3 *1:2 *8:A 500", None,
                                  r"node of resistor 3 '\*8:A' names \*8, which the \*NAME_MAP does not hold"),
    "unknown map entry in conn": ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *8:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1", None,
                                  r"pin '\*8:A' names \*8, which the \*NAME_MAP does not hold"),
    "unknown map entry in net":  ("*D_NET *2 2.7", "*D_NET *6 2.7", None, r"net '\*6' names \*6"),
    "map reference garbled":     ("3 *1:2 3.0", "3 *1x2 3.0", None,
                                  r"node of capacitor 3 '\*1x2' continues after \*1 with 'x2'"),
    "cap on another net":        ("2 *1:1 2.0", "2 *2:1 2.0", None,
                                  r"capacitor 2 grounds node 'b:1', which is no pin of net a's \*CONN and whose "
                                  r"net part 'b' is not this net"),
    "cap on unknown port":       ("2 *1:1 2.0", "2 out 2.0", None,
                                  r"capacitor 2 grounds node 'out', which is no port of net a's \*CONN"),
    "res to another net":        ("3 *1:2 *4:A 500", "3 *1:2 b:1 500", None,
                                  r"resistor 3 runs to node 'b:1', .* net part 'b' is not this net"),
    "res to pin of another net": ("3 *1:2 *4:A 500", "3 *1:2 *3:A 500", None,
                                  r"resistor 3 runs to node 'u1:A', which is no pin of net a's \*CONN"),
    "res to itself":             ("3 *1:2 *4:A 500", "3 *1:2 *1:2 500", None,
                                  r"resistor 3 has both ends at node 'a:2'"),
    "no driver":                 ("*I *3:Y O *C 10.0 5.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *3:Y I *C 10.0 5.0 *D sky130_fd_sc_hd__inv_1", "*D_NET *1 8.8",
                                  r"net a has no driver"),
    "two drivers":               ("*I *4:A I *C 30.0 5.0 *L 1.7 *D sky130_fd_sc_hd__inv_1",
                                  "*I *4:A O *C 30.0 5.0 *L 1.7 *D sky130_fd_sc_hd__inv_1", "*D_NET *1 8.8",
                                  r"net a has 2 drivers, u1:Y \(line 31\), u2:A \(line 32\)"),
    "port and instance drive":   ("*I *3:A I *D sky130_fd_sc_hd__inv_1", "*I *3:A O *D sky130_fd_sc_hd__inv_1",
                                  "*D_NET *2 2.7", r"net b has 2 drivers, port in \(line 53\), u1:A \(line 54\)"),
    "bidirectional only":        ("*P in I *S 20 25", "*P in B *S 20 25", "*P in B *S 20 25",
                                  r"port in has direction B here and I in \*PORTS"),
    "sink without path":         ("5 *1:3 *5:A 250", None, "*D_NET *1 8.8",
                                  r"net a has no resistive path from its driver u1:Y to node u3:A; "),
    "branch without path":       ("4 *1:1 *1:3 4000", None, "*D_NET *1 8.8",
                                  r"net a has no resistive path from its driver u1:Y to node u3:A, a:3; "),
    "net without end":           ("*END", None, "*D_NET *2 2.7",
                                  r"\*D_NET stands inside net a \(line 29\), which has no \*END before it"),
    "pin malformed":             ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I u3 I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1", None,
                                  r"pin 'u3' is not instance:pin"),
    "direction unknown":         ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *5:A X *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1", None,
                                  r"direction 'X' of pin \*5:A is not I, O or B"),
    "conn line short":           ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1", "*I *5:A", None,
                                  r"a \*CONN line is '\*P port direction' or '\*I instance:pin direction'"),
    "attribute unknown":         ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *5:A I *Q 20.0 15.0 *D sky130_fd_sc_hd__inv_1", None,
                                  r"'\*Q' is not a connection attribute"),
    "coordinate missing":        ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *5:A I *C 20.0", None, r"\*C needs two coordinates"),
    "pin listed twice":          ("*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1",
                                  "*I *4:A I", None, r"u2:A is listed twice in the \*CONN of net a \(first at line 32\)"),
    "internal node elsewhere":   ("*N *1:1 *C 15.0 5.0", "*N *2:1 *C 15.0 5.0", None,
                                  r"\*N names 'b:1', which is no internal node of net a"),
    "cap entry twice":           ("6 *5:A 0.5", "5 *5:A 0.5", None, r"\*CAP entry 5 of net a is given twice"),
    "cap entry not a number":    ("6 *5:A 0.5", "x6 *5:A 0.5", None, r"'x6' is not a \*CAP entry number"),
    "section out of order":      ("*CAP", "*CONN", ("*CONN", 2), r"\*CONN of net a is out of place"),
    "inductance":                ("*RES", "*INDUC", None, r"net a has an \*INDUC section"),
    "port not listed":           ("*P in I *S 20 25", "*P clock I *S 20 25", None,
                                  r"port clock of net b is not listed in \*PORTS"),
    "port direction differs":    ("*P in I *S 20 25", "*P in O *S 20 25", None,
                                  r"port in has direction O here and I in \*PORTS \(line 27\)"),
    "port line short":           ("in I *S 20 25", "in", None, r"a \*PORTS line holds a port name and its direction"),
    "map line short":            ("*3 u1", "*3", None, r"a \*NAME_MAP line holds '\*N name', got '\*3'"),
    "map index garbled":         ("*3 u1", "*x u1", None, r"a \*NAME_MAP line holds '\*N name', got '\*x u1'"),
    "map index twice":           ("*4 u2", "*3 u2", None, r"\*NAME_MAP entry \*3 is given twice"),
    "unknown keyword":           ("*D_NET *2 2.7", "*R_NET *2 2.7", None, r"\*R_NET is not read"),
    "line outside sections":     ("// net a: u1:Y drives u2:A and u3:A through a:1, a:2 and a:3", "hello there",
                                  None, r"'hello there' stands outside any section"),
    "header after header":       ("*PORTS", "*DIVIDER /", ("*DIVIDER /", 2), r"header line \*DIVIDER stands after the header"),
    "unit given twice":          ('*VERSION "1"', "*C_UNIT 1 FF", ("*C_UNIT 1 FF", 2),
                                  r"\*C_UNIT is given again \(first at line 6\)"),
    "header lacks a unit":       ("*R_UNIT 1 OHM", None, "*NAME_MAP",
                                  r"the header ends here without \*R_UNIT; a SPEF header must give"),
    "delimiter garbled":         ("*DELIMITER :", "*DELIMITER ::", None, r"\*DELIMITER must be one of the characters"),
    "bus delimiter garbled":     ("*BUS_DELIMITER []", "*BUS_DELIMITER [)", None,
                                  r"\*BUS_DELIMITER must be an opening bus character with its closing one"),
    "design not quoted":         ('*DESIGN "hand"', "*DESIGN hand", None, r"\*DESIGN needs one quoted string"),
    "quote open":                ('*DESIGN "hand"', '*DESIGN "hand', None, r"a quoted string is not closed"),
    "lone escape":               ("2 *1:1 2.0", "2 *1:1 2.0 \\", None, r"a lone escape character stands at column 12"),
    "not a spef file":           ('*SPEF "ieee 1481-1999"', 'SPEF "ieee 1481-1999"', None,
                                  r"the file starts with 'SPEF', not with \*SPEF"),
}


@pytest.mark.parametrize("old, new, marker, pattern", MALFORMED.values(), ids=MALFORMED.keys())
def test_malformed_line(tmp_path, old, new, marker, pattern):
    path = edited(tmp_path, [(old, new)])
    line = line_of(path, new if marker is None else marker)
    with pytest.raises(SpefError, match=rf"^{path} line {line}: {pattern}"):
        read_spef(path)


def test_refusal_is_a_value_error():
    assert issubclass(SpefError, YokeError) and issubclass(SpefError, ValueError)


def test_file_ends_inside_a_net(tmp_path):
    lines = HAND_FF.read_text().split("\n")
    path = tmp_path / "cut.spef"
    path.write_text("\n".join(lines[:lines.index("2 b:1 1.2") + 1]) + "\n")
    line = line_of(path, "2 b:1 1.2")
    with pytest.raises(SpefError, match=rf"line {line}: the file ends inside net b \(line 51\), which has no \*END"):
        read_spef(path)


def test_file_ends_in_the_header(tmp_path):
    lines = HAND_FF.read_text().split("\n")
    path = tmp_path / "cut.spef"
    path.write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(SpefError, match=r"line 12: the header ends here without \*R_UNIT, \*L_UNIT"):
        read_spef(path)


def test_file_ends_before_any_net(tmp_path):
    lines = HAND_FF.read_text().split("\n")
    path = tmp_path / "cut.spef"
    path.write_text("\n".join(lines[:lines.index("*D_NET *1 8.8")]) + "\n")
    with pytest.raises(SpefError, match=r"line 28: the file ends without any \*D_NET"):
        read_spef(path)


@pytest.mark.parametrize("text", ["", "\n\n", "// nothing but a comment\n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.spef"
    path.write_text(text)
    with pytest.raises(SpefError, match="holds no SPEF line; expected \\*SPEF on its first line"):
        read_spef(path)


def test_missing_folder_and_binary_files(tmp_path):
    with pytest.raises(SpefError, match="SPEF file .*absent.spef not found"):
        read_spef(tmp_path / "absent.spef")
    with pytest.raises(SpefError, match="is a folder, not a SPEF file"):
        read_spef(tmp_path)
    path = tmp_path / "binary.spef"
    path.write_bytes(b"*SPEF \xff\xfe")
    with pytest.raises(SpefError, match="is not text"):
        read_spef(path)


def test_comments_and_escaped_names(tmp_path):
    text = HAND_FF.read_text()
    text = text.replace("*5 u3", "*5 u\\[3\\]").replace("1 *3:Y 1.0", "1 *3:Y 1.0 // driver pin")
    path = tmp_path / "escaped.spef"
    path.write_text(text)
    net = read_spef(path).nets["a"]
    far = Pin("u[3]", "A", "I")
    assert far in net.node_of
    assert net.nodes[net.node_of[far]] == "u[3]:A"
    assert femtofarads(net.wire.capacitance[0]) == pytest.approx(1.0, abs=1e-9)



# ---------------------------------------------------------------------------
# Ring oscillator from the OpenROAD flow
# ---------------------------------------------------------------------------


def test_ring_spef():
    spef = read_spef(RING)
    assert spef.design == "ro11"
    assert sorted(spef.nets) == sorted([f"n{index}" for index in range(11)] + ["en"])
    assert spef.ports == {"en": "I"}
    for net in spef.nets.values():
        assert net.driver.direction == ("I" if net.driver.instance is None else "O")
        assert net.node_of[net.driver] == 0
        assert abs(femtofarads(net.total - net.wire.total_capacitance)) < 1e-3, net.name

    pins = {(pin.instance, pin.pin): net.name for net in spef.nets.values() for pin in net.node_of}
    assert pins[("u_nand", "A")] == "n10"
    assert pins[("u_nand", "B")] == "en"
    assert pins[("u_nand", "C")] == "en"
    assert pins[("u_nand", "Y")] == "n0"
    assert spef.nets["n0"].driver == Pin("u_nand", "Y", "O")
    assert spef.nets["en"].driver == Pin(None, "en", "I")
