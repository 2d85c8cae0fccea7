# ---------------------------------------------------------------------------
# test_wave_input.py
# Bad inputs and shared folders of the wave command
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

import yoke.ngspice
import yoke.reference
from yoke import cli
from yoke.cells import load_cells
from yoke.char import WINDOW_GROWTH, WINDOW_RETRIES, Timing
from yoke.deck import State
from yoke.line import Ladder, LineError, parse_ladder, parse_line
from yoke.measure import LADDER, Waveform
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, write_model
from yoke.reference import STILL_MARGIN, SWING_MARGIN, Edges, Reference, ReferenceError, check_rails, run_folder
from yoke.wave import WaveError, arc_of, check_load, check_slew, compute, report_lines, state_from, table_estimate

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
NAND3 = "sky130_fd_sc_hd__nand3_1"
LOAD  = "R=500,Cn=20f,Cf=480f"
VDD   = 1.8
SLEWS = np.array([10e-12, 1.5e-9])
DRIVE = 2e3
STATE = State("A", "Y", "negative_unate", (("B", 1), ("C", 1)))


def law(slew, load):
    """Ladder times of a step through 2 kohm into a capacitor, later for a slower input."""
    return 5e-12 + 0.1 * (slew - 10e-12) - DRIVE * load * np.log(1.0 - LADDER)


def model_of(corner=Corner("tt", VDD, 25.0), ends=(1e-12, 1e-12), held=(), starts=(0.5e-15, 0.5e-15)):
    """nand3_1 A->Y driving as the law, over the given loads for each output edge, with held loads on the axis."""
    tables = []
    for (edge, input_edge), start, end in zip((("fall", "rise"), ("rise", "fall")), starts, ends):
        loads = np.unique(np.concatenate([np.geomspace(start, end, 40), held]))
        times = np.array([[law(slew, load) for load in loads] for slew in SLEWS])
        tables.append(ThresholdTable("A", "Y", {"B": 1, "C": 1}, edge, input_edge, SLEWS, loads, times))
    return ThresholdModel(NAND3, corner, LADDER.copy(), tables,
                          netlist=netlist_digest(load_cells(CELLS, ["nand3_1"])[0].netlist_text))


def build_of(tmp_path, corner=Corner("tt", VDD, 25.0)):
    folder = tmp_path / "build" / corner.name
    folder.mkdir(parents=True)
    write_model(model_of(corner), folder / f"{NAND3}.mvtm.json")
    return tmp_path / "build"


def ramp(vdd=VDD):
    """A clean edge from the starting rail to the far one."""
    times = np.linspace(-10e-12, 400e-12, 200)
    return Waveform(times, np.clip(times / 100e-12, 0.0, 1.0) * vdd)


class FakeReference:
    """Stands in for ngspice and records the folder that each run was given."""

    folders: list[Path] = []
    titles: list[str] = []
    fail = False

    def __init__(self, cell, corner, conventions, models, folder, simulator, stamp, pin, sections):
        assert folder.is_dir()
        (folder / f"{cell.name}.sp").write_text("* deck\n")
        FakeReference.folders.append(folder)

    def run(self, state, slew, load, settle, transition):
        if FakeReference.fail:
            raise ReferenceError("ngspice's v(n_w1) reaches 2.290 V")
        edges = state.output_edges()
        return Edges({edge: ramp() for edge in edges}, {edge: ramp() for edge in edges})

    def close(self):
        pass

    def kill(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    from matplotlib.figure import Figure

    FakeReference.folders = []
    FakeReference.titles = []
    FakeReference.fail = False
    monkeypatch.setattr(yoke.reference, "Reference", FakeReference)
    monkeypatch.setattr(yoke.ngspice, "version", lambda: "ngspice-test")

    # the picture's title is kept and the picture left empty, because drawing it is slow
    def save(figure, path, *_, **__):
        FakeReference.titles.append(figure._suptitle.get_text())
        Path(path).write_bytes(b"")

    monkeypatch.setattr(Figure, "savefig", save)
    return FakeReference


def wave(build, out, *extra, slew=("--slew", "20p"), load=("--line", LOAD)):
    return cli.main(["wave", "nand3_1", "A", *slew, *load, "--cells", str(CELLS), "--build", str(build),
                     "-o", str(out), "--left-out", str(out.parent / "left_out"), *extra])


@pytest.fixture
def build(tmp_path):
    (tmp_path / "left_out").write_text("")
    return build_of(tmp_path)


# ---------------------------------------------------------------------------
# Loads without resistance
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("load", [("--line", "R=0,Cn=20f,Cf=480f"), ("--ladder", "N=4,R=0,C=100f")])
def test_zero_resistance_is_refused_before_ngspice(build, tmp_path, fake, capsys, load):
    assert wave(build, tmp_path / "wave", load=load) == 2
    error = capsys.readouterr().err
    assert "R=0, which ngspice cannot simulate" in error and "--line R=1,Cn=" in error
    assert fake.folders == []


def test_lumped_load_that_the_refusal_names_runs(build, tmp_path, fake, capsys):
    assert wave(build, tmp_path / "wave", load=("--line", "R=1,Cn=500f,Cf=0")) == 0
    assert "load R=1,Cn=500f,Cf=0" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Reference off the rails
# ---------------------------------------------------------------------------


TIMES  = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
STILL  = 20e-12
PROBES = ["v(n_y)", "v(n_far)"]


def vectors(near, far):
    """Both nodes still at the supply up to STILL, then as given."""
    return {"time": TIMES, "v(n_y)": np.array([VDD, VDD, VDD, *near]),
            "v(n_far)": np.array([VDD, VDD, VDD, *far])}


def still(node, volts, at=0):
    data = vectors([0.0, 0.0], [0.0, 0.0])
    data[node] = data[node].copy()
    data[node][at] = volts
    return data


@pytest.mark.parametrize("volts, refused", [
    (VDD * (1.0 + STILL_MARGIN) + 1e-3, True),
    (VDD * (1.0 + STILL_MARGIN) - 1e-3, False),
    (VDD * (1.0 - STILL_MARGIN) - 1e-3, True),
    (VDD * STILL_MARGIN + 1e-3,         True),
    (VDD * STILL_MARGIN - 1e-3,         False),
    (-VDD * STILL_MARGIN - 1e-3,        True),
    (-VDD * STILL_MARGIN + 1e-3,        False),
])
def test_still_nodes_just_past_the_margin(volts, refused):
    data = still("v(n_far)", volts, at=2)
    if refused:
        with pytest.raises(ReferenceError, match=f"v\\(n_far\\) sits at {volts:.3f} V at 20.0 ps, before the "
                                                 "input moves"):
            check_rails(data, PROBES, VDD, STILL, "test_cell")
    else:
        check_rails(data, PROBES, VDD, STILL, "test_cell")


def test_issue_reference_off_the_rails_is_refused():
    # the zero-ohm pi load's nodes started at 2.15 V, and the reference gave figures
    with pytest.raises(ReferenceError, match="sits at 2.152 V at 0.0 ps.* no figures are given"):
        check_rails(still("v(n_y)", 2.152), PROBES, VDD, STILL, "test_cell")


@pytest.mark.parametrize("volts, refused", [
    (VDD * (1.0 + SWING_MARGIN) + 1e-3, True),
    (VDD * (1.0 + SWING_MARGIN) - 1e-3, False),
    (-VDD * SWING_MARGIN - 1e-3,        True),
    (-VDD * SWING_MARGIN + 1e-3,        False),
])
def test_swing_just_past_the_margin(volts, refused):
    data = vectors([volts, 0.0], [0.0, 0.0])
    if refused:
        with pytest.raises(ReferenceError, match=f"v\\(n_y\\) reaches {volts:.3f} V, past the -0.900 to 2.700 V"):
            check_rails(data, PROBES, VDD, STILL, "test_cell")
    else:
        check_rails(data, PROBES, VDD, STILL, "test_cell")


def test_coupling_onto_a_light_output_is_accepted():
    # measured in ngspice at 10 ps: nand3_1 into 1 fF at tt, 0.27 V past
    # each rail, and inv_8 into a 1.1 fF ladder at ss_n40C_1v60, 28% of the supply
    check_rails(vectors([2.066, -0.275], [2.053, -0.258]), PROBES, VDD, STILL, "test_cell")
    check_rails(vectors([0.0, VDD * 1.28], [0.0, VDD * 1.27]), PROBES, VDD, STILL, "test_cell")


@pytest.mark.parametrize("near, far, named", [
    ([2.8, 0.0],  [2.9, 0.0],  "v(n_far)"),
    ([2.9, 0.0],  [2.8, 0.0],  "v(n_y)"),
    ([1.8, -1.1], [2.8, 0.0],  "v(n_y)"),
    ([2.8, 0.0],  [1.8, -1.1], "v(n_far)"),
])
def test_worst_node_is_named_in_either_order(near, far, named):
    with pytest.raises(ReferenceError, match=f"ngspice's {re.escape(named)} reaches"):
        check_rails(vectors(near, far), PROBES, VDD, STILL, "test_cell")


@pytest.mark.parametrize("first, second, named", [(0.2, 0.3, "v(n_far)"), (0.3, 0.2, "v(n_y)")])
def test_worst_still_node_is_named_in_either_order(first, second, named):
    data = still("v(n_y)", first)
    data["v(n_far)"][0] = second
    with pytest.raises(ReferenceError, match=f"ngspice's {re.escape(named)} sits at"):
        check_rails(data, PROBES, VDD, STILL, "test_cell")


@pytest.mark.parametrize("far", [[VDD, np.nan, VDD, 0.0, 0.0], [VDD, VDD]])
def test_garbled_reference_is_refused(far):
    data = vectors([0.0, 0.0], [0.0, 0.0])
    data["v(n_far)"] = np.array(far)
    with pytest.raises(ReferenceError, match="does not hold a finite voltage at every time point"):
        check_rails(data, PROBES, VDD, STILL, "test_cell")


def test_reference_without_a_still_time_is_refused():
    with pytest.raises(ReferenceError, match="no time point before the input moves"):
        check_rails(vectors([0.0, 0.0], [0.0, 0.0]), PROBES, VDD, -1e-12, "test_cell")


# ---------------------------------------------------------------------------
# Reference windows
# ---------------------------------------------------------------------------


class FakeWorker:
    """A session whose output never moves, or whose far end leaves the rails."""

    def __init__(self, far=0.0):
        self.corner = Corner("tt", VDD, 25.0)
        self.conventions = type("Conventions", (), {"slew_span": 0.6})()
        self.cell = type("Cell", (), {"name": "test_cell"})()
        self.far = far
        self.windows = []

    def timing(self, slew, estimate, input_edge):
        self.windows.append(estimate.window)
        return Timing(input_edge, 1e-12, 20e-12, 21e-12 + estimate.window, 1e-12, np.array([]), 20.5e-12)

    def simulate(self, state, load, timing, probes, extra):
        time = np.linspace(0.0, timing.stop, 50)
        return {"time": time, probes[0]: np.zeros_like(time), probes[-1]: np.full_like(time, self.far)}


def reference_with(worker):
    reference = Reference.__new__(Reference)
    reference.sections, reference.output, reference.worker = 1, "y", worker
    return reference


def test_windows_are_limited_by_count():
    worker = FakeWorker()
    with pytest.raises(ReferenceError, match=f"after {WINDOW_RETRIES} longer windows"):
        reference_with(worker).run(STATE, 20e-12, parse_line(LOAD), 1e-9, 50e-12)
    assert len(worker.windows) == WINDOW_RETRIES + 1
    assert worker.windows[-1] == pytest.approx(worker.windows[0] * WINDOW_GROWTH ** WINDOW_RETRIES, abs=1e-18)


def test_reference_off_the_rails_is_not_retried():
    worker = FakeWorker(far=2.29)
    with pytest.raises(ReferenceError, match="v\\(n_w1\\) sits at 2.290 V at 0.0 ps"):
        reference_with(worker).run(STATE, 20e-12, parse_line(LOAD), 1e-9, 50e-12)
    assert len(worker.windows) == 1


# ---------------------------------------------------------------------------
# Loads beyond the model
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("ends", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_load_just_past_the_least_axis_end_is_refused(ends):
    model = model_of(ends=ends)
    arcs = arc_of(load_cells(CELLS, ["nand3_1"])[0], "A")
    check_load(model, arcs, parse_line("R=500,Cn=20f,Cf=979.9f"))
    with pytest.raises(WaveError, match="totals 1000.1 fF, beyond the 1000 fF that the threshold model of "
                                        f"{NAND3} A->Y at tt_025C_1v80 reaches; give a load of at most 1000 fF"):
        check_load(model, arcs, parse_line("R=500,Cn=20f,Cf=980.1f"))


@pytest.mark.parametrize("starts", [(0.5e-15, 1e-15), (1e-15, 0.5e-15)])
def test_load_just_below_the_greatest_axis_start_is_refused(starts):
    model = model_of(starts=starts)
    arcs = arc_of(load_cells(CELLS, ["nand3_1"])[0], "A")
    check_load(model, arcs, parse_line("R=500,Cn=1f,Cf=0"))
    with pytest.raises(WaveError, match="totals 0.999 fF, below the 1 fF where the threshold model of "
                                        f"{NAND3} A->Y at tt_025C_1v80 starts; give a load of at least 1 fF"):
        check_load(model, arcs, parse_line("R=500,Cn=0.999f,Cf=0"))


@pytest.mark.parametrize("load", [("--line", "R=500,Cn=0.001f,Cf=0"), ("--ladder", "N=4,R=2k,C=0.4f")])
def test_tiny_load_is_refused_before_ngspice(build, tmp_path, fake, capsys, load):
    # R=500,Cn=0.001f,Cf=0 ran ngspice, and the Ceff baseline was printed at the axis's 0.02 fF
    assert wave(build, tmp_path / "wave", load=load) == 2
    assert "below the 0.5 fF where the threshold model" in capsys.readouterr().err
    assert fake.folders == []


@pytest.mark.parametrize("load", [("--line", "R=500,Cn=20f,Cf=1"), ("--ladder", "N=4,R=2k,C=100p")])
def test_huge_load_is_refused_before_ngspice(build, tmp_path, fake, capsys, load):
    assert wave(build, tmp_path / "wave", load=load) == 2
    assert "beyond the 1000 fF that the threshold model" in capsys.readouterr().err
    assert fake.folders == []


def test_failed_methods_leave_the_reference_a_table_estimate():
    # both methods fail past the axis end, where the former fallback gave
    # the reference a 1 ps transition and so a 20 fs step
    # The near end and the ladder's total lie on the load axis, where the
    # lookup gives the law's own times
    model = model_of(ends=(1e-12, 1e-12), held=(20e-15, 400e-15))
    seen = {}

    class Recorder:
        def run(self, state, slew, load, settle, transition):
            seen.update(settle=settle, transition=transition)
            edges = state.output_edges()
            return Edges({edge: ramp() for edge in edges}, {edge: ramp() for edge in edges})

    reports = compute(model, STATE, 20e-12, parse_line("R=500,Cn=20f,Cf=1"), Recorder())
    assert all(report.method.failed and report.ceff.failed for report in reports)
    assert seen["transition"] == pytest.approx(DRIVE * 20e-15 * np.log(4.0), rel=1e-6, abs=1e-18)
    assert seen["settle"] == pytest.approx(law(20e-12, 1e-12)[-1], rel=1e-6, abs=1e-18)

    # a ladder holds nothing at its driving point, so the axis's least load is taken
    settle, transition = table_estimate(model, STATE, 20e-12, parse_ladder("N=4,R=2k,C=400f"))
    assert settle == pytest.approx(law(20e-12, 400e-15)[-1], rel=1e-6, abs=1e-18)
    assert transition == pytest.approx(DRIVE * 0.5e-15 * np.log(4.0), rel=1e-6, abs=1e-18)


# ---------------------------------------------------------------------------
# Resistance the reference can resolve
# ---------------------------------------------------------------------------


def far_limit(model, state, slew, shape):
    """The capacitance (fF) in the shape at which the far end's 80% time reaches the reference's longest window.

    The window grows with the total capacitance, so the two are balanced by
    Brent's method.
    """
    from scipy.optimize import brentq

    from yoke.reference import longest_window
    from yoke.wave import FAR_SHARE

    def excess(femtofarads):
        load = (parse_ladder if shape.startswith("N") else parse_line)(shape.format(f"{femtofarads!r}f"))
        if isinstance(load, Ladder):
            constant = load.resistance * load.capacitance * (load.sections + 1) / (2 * load.sections)
        else:
            constant = load.resistance * load.far_capacitance
        needed = constant * np.log(1.0 / (1.0 - FAR_SHARE))
        return needed - longest_window(*table_estimate(model, state, slew, load))

    return brentq(excess, 1e-3, 1e3, xtol=1e-12)


@pytest.mark.parametrize("value, refused", [("0.999m", True), ("1m", False), ("1e-15", True)])
def test_resistance_just_below_the_least_is_refused(value, refused):
    from yoke.wave import check_resistance

    load = parse_line(f"R={value},Cn=20f,Cf=480f")
    if refused:
        with pytest.raises(WaveError, match="below the 1 mohm that the ngspice reference resolves.* give R of at "
                                            "least 1 mohm, or one lumped load as --line R=1,Cn=500f,Cf=0"):
            check_resistance(model_of(), STATE, 20e-12, load)
    else:
        check_resistance(model_of(), STATE, 20e-12, load)


@pytest.mark.parametrize("shape", ["R=10meg,Cn=1f,Cf={}", "N=10,R=3meg,C={}"])
def test_far_end_just_past_the_longest_window_is_refused(shape):
    from yoke.wave import check_resistance

    model = model_of()
    limit = far_limit(model, STATE, 20e-12, shape)
    within, past = (f"{limit * factor:.9g}f" for factor in (0.999, 1.001))
    parse = parse_line if shape.startswith("R") else parse_ladder
    check_resistance(model, STATE, 20e-12, parse(shape.format(within)))
    how = "R times the far capacitance" if shape.startswith("R") else r"R times C times \(N\+1\)/2N"
    with pytest.raises(WaveError, match=f"{how}.* past the .* of the longest window that the ngspice reference "
                                        "runs; give a smaller R or far capacitance"):
        check_resistance(model, STATE, 20e-12, parse(shape.format(past)))


@pytest.mark.parametrize("text, picoseconds", [("R=1k,Cn=5f,Cf=40f", 40.0), ("N=1,R=1k,C=40f", 40.0),
                                               ("N=4,R=1k,C=40f", 25.0), ("N=100,R=1k,C=40f", 20.2)])
def test_far_time_constant_is_the_elmore_delay(text, picoseconds):
    from yoke.wave import far_time_constant

    load = parse_ladder(text) if text.startswith("N") else parse_line(text)
    assert far_time_constant(load) * 1e12 == pytest.approx(picoseconds, abs=1e-9)


@pytest.mark.parametrize("load", ["R=1e-15,Cn=20f,Cf=480f", "R=1e9,Cn=20f,Cf=480f"])
def test_resistance_the_reference_cannot_resolve_is_refused_before_ngspice(build, tmp_path, fake, capsys, load):
    # R=1e-15 failed the rail check after 10 s, and R=1e9 gave "between -inf s and inf s" after 47 s
    assert wave(build, tmp_path / "wave", load=("--line", load)) == 2
    assert "ngspice reference" in capsys.readouterr().err
    assert fake.folders == []


# ---------------------------------------------------------------------------
# Slew
# ---------------------------------------------------------------------------


def test_negative_slew_after_a_space_gets_the_clear_message(build, tmp_path, fake, capsys):
    assert wave(build, tmp_path / "wave", slew=("--slew", "-20p")) == 2
    error = capsys.readouterr().err
    assert "--slew value '-20p' is negative" in error and "expected one argument" not in error


@pytest.mark.parametrize("argv, joined", [
    (["wave", "--slew", "-20p"],        ["wave", "--slew=-20p"]),
    (["wave", "--sl", "-.5p"],          ["wave", "--sl=-.5p"]),
    (["wave", "--slew", "--line"],      ["wave", "--slew", "--line"]),
    (["wave", "--s", "-20p"],           ["wave", "--s", "-20p"]),
    (["wave", "--slew=20p", "-o"],      ["wave", "--slew=20p", "-o"]),
])
def test_only_a_negative_slew_value_is_joined(argv, joined):
    assert cli._joined_slew(argv) == joined


@pytest.mark.parametrize("text", ["20", "2e-11", " 20 "])
def test_slew_without_a_unit_is_refused(text):
    with pytest.raises(LineError, match=f"--slew {text} has no unit; give it in seconds with a scale factor"):
        cli._seconds(text)


@pytest.mark.parametrize("text, value", [("20p", 20e-12), ("20ps", 20e-12), ("20PS", 20e-12),
                                         ("2e-11s", 2e-11), ("0.02n", 20e-12)])
def test_slew_with_a_unit(text, value):
    assert cli._seconds(text) == pytest.approx(value, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("text, message", [("fast", "not a SPICE number"), ("0p", "must be a positive time"),
                                           ("s", "has no value")])
def test_garbled_slew_is_refused(text, message):
    with pytest.raises(LineError, match=message):
        cli._seconds(text)


@pytest.mark.parametrize("text", ["20 ps", "20 p", "2 0p"])
def test_slew_with_a_space_names_the_space(text):
    with pytest.raises(LineError, match=f"--slew '{text}' holds a space; write the number and its scale factor "
                                        "together, such as 20p or 20ps"):
        cli._seconds(text)


def test_slew_without_a_unit_exits_before_ngspice(build, tmp_path, fake, capsys):
    assert wave(build, tmp_path / "wave", slew=("--slew", "20")) == 2
    assert "--slew 20 has no unit" in capsys.readouterr().err
    assert fake.folders == []


# ---------------------------------------------------------------------------
# Side state
# ---------------------------------------------------------------------------


def test_state_on_an_arc_without_side_states():
    arcs = arc_of(load_cells(CELLS, ["inv_1"])[0], "A")
    with pytest.raises(WaveError, match="--state B=1 is not needed, because arc A->Y has no side state; "
                                        "leave --state out"):
        state_from(arcs, "B=1")


@pytest.mark.parametrize("text, pin", [("B=0,B=1,C=1", "B"), ("B=1,C=1,B=0", "B"), ("B=1,B=1,C=1", "B"),
                                       ("B=1, C=1,C =1", "C")])
def test_state_with_a_repeated_pin_is_refused(text, pin):
    # B=0,B=1,C=1 took the last value of B
    arcs = arc_of(load_cells(CELLS, ["nand3_1"])[0], "A")
    with pytest.raises(WaveError, match=f"--state {text} gives pin {pin} more than once; give each pin once"):
        state_from(arcs, text)


def test_wrong_state_on_an_arc_with_side_states_lists_them():
    arcs = arc_of(load_cells(CELLS, ["nand3_1"])[0], "A")
    with pytest.raises(WaveError, match="its states are B=1,C=1"):
        state_from(arcs, "B=0")


# ---------------------------------------------------------------------------
# Extrapolated corner and units
# ---------------------------------------------------------------------------


def test_extrapolated_corner_is_named_in_the_report_and_the_plot(tmp_path, fake, capsys):
    (tmp_path / "left_out").write_text("")
    hot = Corner("tt", VDD, 200.0)
    build = build_of(tmp_path, hot)
    assert wave(build, tmp_path / "wave", "--corner", hot.name) == 0
    note = "corner tt_200C_1v80 lies outside -40 to 125 C, so its threshold model is extrapolated"
    assert f"note: {note}" in capsys.readouterr().out
    assert note in fake.titles[0]


def test_corner_in_range_has_no_note():
    reports = []
    lines = report_lines(NAND3, STATE, 20e-12, parse_line(LOAD), reports, VDD, None, Corner("tt", VDD, 125.0))
    assert not any("extrapolated" in line for line in lines)
    lines = report_lines(NAND3, STATE, 20e-12, parse_line(LOAD), reports, VDD, None, Corner("tt", VDD, -41.0))
    assert "extrapolated" in lines[1]


@pytest.mark.parametrize("text, echo", [
    ("R=1M,Cn=20f,Cf=480f",       "read as R 1 mohm, Cn 20 fF, Cf 480 fF"),
    ("R=1meg,Cn=0.5p,Cf=0",       "read as R 1 Mohm, Cn 500 fF, Cf 0 F"),
    ("R=2.5k,Cn=1e-14,Cf=480F",   "read as R 2.5 kohm, Cn 10 fF, Cf 480 fF"),
    ("N=5,R=2000,C=3000f",        "read as N 5, R 2 kohm, C 3 pF"),
    ("N=10,R=50,C=0.25n",         "read as N 10, R 50 ohm, C 250 pF"),
])
def test_header_echoes_each_load_value_as_read(text, echo):
    # R=1M is one milliohm, as SPICE reads it, and was not echoed
    load = parse_ladder(text) if text.startswith("N") else parse_line(text)
    header = report_lines(NAND3, STATE, 20e-12, load, [], VDD, None, Corner("tt", VDD, 25.0))[0]
    assert header == f"{NAND3} A->Y [B=1,C=1] at tt_025C_1v80, input slew 20 ps, load {text} {echo}"


def test_milliohm_load_is_echoed_by_the_command(build, tmp_path, fake, capsys):
    assert wave(build, tmp_path / "wave", load=("--line", "R=1M,Cn=20f,Cf=480f")) == 0
    assert "load R=1M,Cn=20f,Cf=480f read as R 1 mohm, Cn 20 fF, Cf 480 fF" in capsys.readouterr().out


def test_table_header_gives_the_unit(build, tmp_path, fake, capsys):
    assert wave(build, tmp_path / "wave") == 0
    assert "  figure (ps)  " in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------


def test_output_that_is_a_file_is_refused_before_anything_runs(build, tmp_path, fake, capsys):
    # -o FILE ended in a FileExistsError traceback
    out = tmp_path / "picture.png"
    out.write_text("kept")
    assert wave(build, out) == 2
    error = capsys.readouterr().err
    assert f"-o {out} names a file, not a folder; give a folder" in error
    assert out.read_text() == "kept" and fake.folders == []


def test_output_under_a_file_is_refused_before_anything_runs(build, tmp_path, fake, capsys):
    # Root may write into a folder whose mode forbids it, so the parent is a file
    (tmp_path / "plain").write_text("kept")
    out = tmp_path / "plain" / "wave"
    assert wave(build, out) == 2
    assert f"-o {out} cannot be made, because {tmp_path / 'plain'} is not a folder" in capsys.readouterr().err
    assert (tmp_path / "plain").read_text() == "kept" and fake.folders == []


def test_output_that_cannot_be_written_is_refused(build, tmp_path, fake, capsys, monkeypatch):
    from yoke import wave as command

    monkeypatch.setattr(command.os, "access", lambda path, mode: False)
    assert wave(build, tmp_path / "wave") == 2
    assert "cannot be written, because" in capsys.readouterr().err
    assert fake.folders == [] and not (tmp_path / "wave").exists()


def test_output_that_the_system_refuses_exits_2(build, tmp_path, fake, capsys):
    # /proc takes no new folder, even for root
    out = Path("/proc/yoke_wave")
    assert cli.main(["wave", "nand3_1", "A", "--slew", "20p", "--line", LOAD, "--cells", str(CELLS), "--build",
                     str(build), "-o", str(out), "--left-out", str(tmp_path / "left_out")]) == 2
    error = capsys.readouterr().err
    assert f"cannot write to -o {out}" in error and "give a folder that can be written" in error
    assert fake.folders == []


def test_output_folder_is_not_made_by_a_refused_run(build, tmp_path, fake, capsys):
    out = tmp_path / "new" / "wave"
    assert wave(build, out, "--state", "B=0,C=1") == 2
    assert "not a side state" in capsys.readouterr().err
    assert not (tmp_path / "new").exists()


def test_run_folders_in_one_out_are_distinct(tmp_path):
    first, second = run_folder(tmp_path / "wave"), run_folder(tmp_path / "wave")
    assert first != second and first.parent == second.parent == tmp_path / "wave"


def test_two_runs_into_one_out_use_their_own_folders(build, tmp_path, fake):
    out = tmp_path / "wave"
    assert wave(build, out) == 0 and wave(build, out) == 0
    first, second = fake.folders
    assert first != second
    assert not first.exists() and not second.exists()


def test_runs_of_other_loads_keep_their_own_pictures(build, tmp_path, fake, capsys):
    out = tmp_path / "wave"
    assert wave(build, out) == 0
    assert wave(build, out, load=("--line", "R=1k,Cn=50f,Cf=200f")) == 0
    assert wave(build, out, slew=("--slew", "30p")) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["nand3_1_A_B1C1_20ps_R1k_Cn50f_Cf200f.png", "nand3_1_A_B1C1_20ps_R500_Cn20f_Cf480f.png",
                     "nand3_1_A_B1C1_30ps_R500_Cn20f_Cf480f.png"]
    assert f"waveforms in {out / names[1]}" in capsys.readouterr().out


def test_failed_run_keeps_its_folder(build, tmp_path, fake, capsys):
    fake.fail = True
    assert wave(build, tmp_path / "wave") == 1
    folder = fake.folders[0]
    assert f"(run folder {folder} kept)" in capsys.readouterr().err
    assert (folder / f"{NAND3}.sp").is_file()


def test_picture_name_of_a_ladder_without_side_state():
    from yoke.wave import picture_name

    cell = load_cells(CELLS, ["inv_1"])[0]
    state = State("A", "Y", "negative_unate", ())
    assert picture_name(cell, state, 10e-12, parse_ladder(" N=4, R=2k ,C=400f")) == "inv_1_A_10ps_N4_R2k_C400f.png"


@pytest.mark.parametrize("slew, refused", [(9.99e-12, True), (10e-12, False), (1.5e-9, False), (1.501e-9, True)])
def test_slew_just_outside_the_model(slew, refused):
    arcs = arc_of(load_cells(CELLS, ["nand3_1"])[0], "A")
    if refused:
        with pytest.raises(WaveError, match="lies outside the 10 to 1500 ps of the threshold model of "
                                            f"{NAND3} A->Y at tt_025C_1v80; give a slew in that range"):
            check_slew(model_of(), arcs, slew)
    else:
        check_slew(model_of(), arcs, slew)


@pytest.mark.parametrize("state", [(), ("--state", "B=1,C=1")])
def test_slew_outside_the_model_exits_before_ngspice(build, tmp_path, fake, capsys, state):
    assert wave(build, tmp_path / "wave", *state, slew=("--slew", "5m")) == 2
    assert "input slew 5e+09 ps lies outside the 10 to 1500 ps" in capsys.readouterr().err
    assert fake.folders == []
