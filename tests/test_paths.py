# ---------------------------------------------------------------------------
# test_paths.py
# Paths check on the ring and its fixtures
# ---------------------------------------------------------------------------

import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from yoke import ring, sdf
from yoke.checks import paths
from yoke.checks.paths import (PathsError, PathsFailure, PathTiming, check_sdf_stages, main,
                               open_ring, opened_sdf, opened_spef, opened_verilog, parse_parasitics, parse_report,
                               path_timing, read_sdf_values, time_opened, verdict, within)
from yoke.spef import Pin, read_spef

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "paths"
NETLIST  = ROOT / "ring" / "ro11.v"
SPEF     = ROOT / "ring" / "ro11.spef"
LIBRARY  = CASES / "ring.lib"
SDF      = CASES / "ro11.sdf"
SETTLED  = json.loads((CASES / "settled.json").read_text())
SLEWS    = SETTLED["slews_s"]
SIDES    = SETTLED["held"]
RING     = ["u_nand"] + [f"u_inv{index}" for index in range(1, 11)]
MODEL    = Path(__file__).parent / "cases" / "inv_8_fall_cut.mvtm.json"
RING_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")
PS       = 1e-12


def captured(name: str) -> str:
    """A report fixture without the header lines that name its generator."""
    return "".join(line for line in (CASES / name).read_text().splitlines(keepends=True)
                   if not line.startswith("# "))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("yosys")
    data = sdf.yosys_json(NETLIST, LIBRARY, "ro11", folder)
    return sdf.read_netlist(data, "ro11", NETLIST, set(read_spef(SPEF).nets))


@pytest.fixture(scope="module")
def opening(netlist):
    return open_ring(netlist)


@pytest.fixture(scope="module")
def timed(netlist, opening, tmp_path_factory):
    work = tmp_path_factory.mktemp("paths")
    return time_opened(netlist, NETLIST, SPEF, SDF, [LIBRARY], opening, SIDES, SLEWS, work), work


# ---------------------------------------------------------------------------
# Opened ring
# ---------------------------------------------------------------------------


def test_ring_opens_into_eleven_stages_from_the_cut_pin_to_the_last_inverter(opening):
    assert [stage.instance for stage in opening.stages] == RING
    assert opening.start == "u_nand/A"
    assert opening.end == "u_inv10/Y"
    assert opening.feeding == "n10"
    assert [stage.net for stage in opening.stages] == [f"n{index}" for index in range(11)]


def test_opened_netlist_holds_eleven_stages_from_the_port_with_n10_still_on_its_load(netlist, opening, tmp_path):
    path = tmp_path / "opened.v"
    path.write_text(opened_verilog(netlist, opening, "ring/ro11.v"))
    data = sdf.yosys_json(path, LIBRARY, opening.opened_top, tmp_path)
    opened = sdf.read_netlist(data, opening.opened_top, path, set())

    assert opened.ports == {"en": "input", "opened": "input"}
    assert set(opened.nets["opened"]) == {(None, "opened", "output"), ("u_nand", "A", "input")}
    assert set(opened.nets["n10"]) == {("u_inv10", "Y", "output"), ("u_load", "A", "input")}
    assert opened.instances["u_load"].cell == "sky130_fd_sc_hd__nand3_1"
    assert opened.instances["u_load"].nets == {"A": "n10"}

    # From the port through the stages to u_inv10/Y
    chain, net = [], "opened"
    for _ in range(len(opened.instances)):
        sinks = [(instance, pin) for instance, pin, role in opened.nets[net] if role == "input"]
        assert len(sinks) == 1
        instance = opened.instances[sinks[0][0]]
        if instance.name == "u_load":
            break
        chain.append(instance.name)
        net = instance.nets["Y"]
    assert chain == RING
    assert net == "n10"


def test_opened_spef_moves_the_cut_pin_to_the_load_copy_and_keeps_the_net_whole(opening, tmp_path):
    original = read_spef(SPEF)
    path = tmp_path / "opened.spef"
    path.write_text(opened_spef(SPEF.read_text(), opening, SPEF))
    opened = read_spef(path)

    assert opened.design == "ro11_opened"
    sinks = {(pin.instance, pin.pin) for pin in opened.nets["n10"].sinks}
    assert sinks == {("u_load", "A")}
    assert all(pin.instance != "u_nand" or pin.pin != "A" for net in opened.nets.values() for pin in net.node_of)
    for name, net in original.nets.items():
        assert opened.nets[name].total == pytest.approx(net.total, abs=1e-21)
        assert opened.nets[name].wire.total_capacitance == pytest.approx(net.wire.total_capacitance, abs=1e-21)
    assert Pin("u_load", "A", "I") in opened.nets["n10"].node_of


def test_opened_sdf_ends_the_feeding_wire_at_the_load_copy(opening):
    text = opened_sdf(SDF.read_text(), opening, SDF)
    assert "(INTERCONNECT u_inv10/Y u_load/A (0.047) (0.046))" in text
    assert "u_nand/A" not in text
    assert '(DESIGN "ro11_opened")' in text
    assert '(CELLTYPE "ro11_opened")' in text


def test_opened_sdf_without_the_feeding_wire_fails(opening):
    text = SDF.read_text().replace("(INTERCONNECT u_inv10/Y u_nand/A (0.047) (0.046))", "")
    with pytest.raises(PathsError, match=r"0 INTERCONNECT entries to u_nand/A.*n10"):
        opened_sdf(text, opening, SDF)


def test_cut_at_a_pin_off_the_loop_fails(netlist):
    with pytest.raises(PathsError, match=r"comes back to u_nand without reaching u_nand/B"):
        open_ring(netlist, "u_nand/B")


@pytest.mark.parametrize("at, message", [
    ("u_nor/A", r"no instance u_nor"),
    ("u_nand/Y", r"has no input pin Y"),
    ("u_nand", r"has no input pin"),
])
def test_cut_at_a_garbled_pin_fails(netlist, at, message):
    with pytest.raises(PathsError, match=message):
        open_ring(netlist, at)


# ---------------------------------------------------------------------------
# Report parser
# ---------------------------------------------------------------------------


def test_captured_report_parses_to_the_ring_path(opening):
    report = parse_report(captured("rise.rpt"), "rise.rpt")
    assert report.start == "opened"
    assert report.end == "u_load/A"
    assert [point.pin for point in report.points] == opening.expected_pins()
    assert report.point("u_inv10/Y").time / PS == pytest.approx(292.700, abs=0.0005)
    assert report.point("u_inv10/Y").edge == "fall"
    assert report.point("u_nand/Y").delay / PS == pytest.approx(40.857, abs=0.0005)
    assert report.point("u_nand/Y").slew / PS == pytest.approx(36.319, abs=0.0005)
    assert report.arrival / PS == pytest.approx(292.747, abs=0.0005)

    timing = path_timing(report, opening, "spef", "rise", SLEWS["rise"])
    assert timing.delay / PS == pytest.approx(292.700, abs=0.0005)
    assert [stage.edge for stage in timing.stages] == ["fall", "rise"] * 5 + ["fall"]
    assert timing.stages[0].cell / PS == pytest.approx(40.857, abs=0.0005)
    assert timing.stages[0].wire / PS == pytest.approx(0.049, abs=0.0005)
    assert timing.stages[-1].wire / PS == pytest.approx(0.046, abs=0.0005)


def test_garbled_report_fails():
    with pytest.raises(PathsFailure, match=r"garbled.rpt.*u_inv5/Y"):
        parse_report(captured("garbled.rpt"), "garbled.rpt")


@pytest.mark.parametrize("change, message", [
    (lambda text: "No paths found.\n", r"not understood: No paths found"),
    (lambda text: text.replace("data arrival time", "data required time"), r"not understood"),
    (lambda text: re.sub(r"^.*data arrival time\n", "", text, flags=re.MULTILINE), r"no data arrival time"),
    (lambda text: text.replace("292.747   data", "292.748   data"), r"not the 292.747 ps at its Endpoint"),
    (lambda text: text.replace(" ^ u_inv1/Y", " ~ u_inv1/Y"), r"not understood"),
    (lambda text: text.replace("  40.906 v", " 40.906  v"), r"stands under no column"),
    (lambda text: text.replace("Startpoint: opened", "Startpoint: u_nand/A"), r"not from its Startpoint"),
    (lambda text: text + text, r"a second Startpoint"),
    (lambda text: text.replace("(Path is unconstrained)", "Warning: path is unconstrained"), r"not understood"),
])
def test_report_with_a_changed_line_fails(change, message):
    with pytest.raises(PathsFailure, match=message):
        parse_report(change(captured("rise.rpt")))


def test_report_through_other_pins_fails(opening):
    text = captured("rise.rpt").replace("u_inv5/A", "u_inv6/A")
    with pytest.raises(PathsFailure, match=r"not through the 11 stages"):
        path_timing(parse_report(text), opening, "spef", "rise", SLEWS["rise"])


def test_report_at_another_slew_or_edge_fails(opening):
    report = parse_report(captured("rise.rpt"))
    with pytest.raises(PathsFailure, match=r"slew of 24.108 ps, not the 24.110 ps"):
        path_timing(report, opening, "spef", "rise", 24.110 * PS)
    with pytest.raises(PathsFailure, match=r"starts with a rise"):
        path_timing(report, opening, "spef", "fall", SLEWS["rise"])


def test_parasitics_report_lists_drivers_and_fails_when_garbled():
    text = ("Found 2 unannotated drivers.\n opened\n u_load/Y\n"
            "Found 1 partially unannotated drivers.\n u_inv3/Y\n  u_inv4/A\n")
    assert parse_parasitics(text) == ["opened", "u_load/Y", "u_inv3/Y", "u_inv3/Y leaves u_inv4/A"]
    with pytest.raises(PathsFailure, match=r"counts 3 unannotated drivers but names 2"):
        parse_parasitics(text.replace("Found 2 unannotated", "Found 3 unannotated"))
    with pytest.raises(PathsFailure, match=r"no count of partially unannotated"):
        parse_parasitics("Found 0 unannotated drivers.\n")
    with pytest.raises(PathsFailure, match=r"line 2 not understood"):
        parse_parasitics("Found 0 unannotated drivers.\nno parasitics\n")


# ---------------------------------------------------------------------------
# SDF entries
# ---------------------------------------------------------------------------


def test_sdf_entries_read_in_s():
    values = read_sdf_values(SDF.read_text(), SDF)
    assert values.iopaths[("u_inv1", "A", "Y")]["rise"] / PS == pytest.approx(36.451, abs=1e-9)
    assert values.iopaths[("u_inv1", "A", "Y")]["fall"] / PS == pytest.approx(27.592, abs=1e-9)
    assert values.wires[("u_inv10/Y", "u_nand/A")]["fall"] / PS == pytest.approx(0.046, abs=1e-9)
    assert len(values.iopaths) == 13
    assert len(values.wires) == 13


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("(IOPATH A Y (36.451) (27.592))", "(IOPATH A Y (36.451::36.9) (27.592))"),
     r"IOPATH entry not understood"),
    (lambda text: text.replace("(TIMESCALE 1ps)", "(TIMESCALE 1ns)"), r"TIMESCALE 1ns"),
    (lambda text: text.replace("(TIMESCALE 1ps)", ""), r"before the TIMESCALE"),
])
def test_garbled_sdf_entries_fail(change, message):
    with pytest.raises(PathsFailure, match=message):
        read_sdf_values(change(SDF.read_text()), SDF)


def test_sdf_stage_off_its_entry_is_named(opening):
    timing = path_timing(parse_report(captured("rise.rpt")), opening, "sdf", "rise", SLEWS["rise"])
    values = read_sdf_values(opened_sdf(SDF.read_text(), opening, SDF), SDF)
    problems = check_sdf_stages(timing, opening, values)
    assert "OpenSTA timed IOPATH u_nand A Y fall at 40.857 ps, not at the SDF's 40.655 ps" in problems
    del values.wires[("u_inv10/Y", "u_load/A")]
    assert "the SDF has no INTERCONNECT u_inv10/Y u_load/A" in check_sdf_stages(timing, opening, values)


# ---------------------------------------------------------------------------
# OpenSTA sessions
# ---------------------------------------------------------------------------


def test_both_sessions_time_the_eleven_stages_of_the_opened_ring(timed, opening):
    timings, work = timed
    text = SDF.read_text()
    values = read_sdf_values(text, SDF)
    for edge in ("rise", "fall"):
        for source in ("spef", "sdf"):
            timing = timings[source][edge]
            assert [stage.instance for stage in timing.stages] == RING
            assert timing.report.points[0].edge == edge

        # The SDF session's delay is the sum of the SDF's own entries along the path
        expected, output = 0.0, paths.OTHER_EDGE[edge]
        for stage, following in zip(opening.stages, opening.stages[1:] + [None]):
            expected += values.iopaths[(stage.instance, "A", "Y")][output]
            if following is not None:
                expected += values.wires[(stage.pins[1], following.pins[0])][output]
            output = paths.OTHER_EDGE[output]
        assert timings["sdf"][edge].delay / PS == pytest.approx(expected / PS, abs=0.002)

    assert timings["spef"]["rise"].delay / PS == pytest.approx(292.700, abs=0.0005)

    # Held side pins keep the nand3_1's B and C arcs from setting its output slew
    assert timings["spef"]["fall"].report.point("u_nand/Y").slew / PS == pytest.approx(26.979, abs=0.0005)
    assert (work / "spef" / "opensta.log").read_text().count("held u_nand/") == 2


def test_spef_without_a_ring_net_fails(netlist, opening, tmp_path):
    text = SPEF.read_text()
    start = text.index("*D_NET *8 ")
    spef = tmp_path / "ro11.spef"
    spef.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(PathsFailure, match=r"without parasitics: u_inv5/Y"):
        time_opened(netlist, NETLIST, spef, SDF, [LIBRARY], opening, SIDES, SLEWS, tmp_path / "work")


def test_warning_from_opensta_fails(netlist, opening, tmp_path):
    text = SDF.read_text().replace("(IOPATH A Y (36.451) (27.592))",
                                   "(IOPATH A Y (36.451) (27.592))\n        (IOPATH B Y (1.000) (1.000))")
    delays = tmp_path / "ro11.sdf"
    delays.write_text(text)
    with pytest.raises(PathsFailure, match=r"sdf session failed.*Warning"):
        time_opened(netlist, NETLIST, SPEF, delays, [LIBRARY], opening, SIDES, SLEWS, tmp_path / "work")


def test_missing_library_fails_the_session(netlist, opening, tmp_path):
    with pytest.raises(PathsFailure, match=r"nokit.lib does not exist"):
        time_opened(netlist, NETLIST, SPEF, SDF, [tmp_path / "nokit.lib"], opening, SIDES, SLEWS, tmp_path)


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("opensta, passes", [
    (110.01, False), (109.99, True),
    (89.99, False), (90.01, True),
])
def test_bound_is_ten_percent_of_ngspice_on_either_side(opensta, passes):
    assert within(opensta * PS, 100.0 * PS) is passes


def _timings(spef: float, sdf_delay: float) -> dict:
    def one(source, delay):
        return {edge: PathTiming(source, edge, delay * PS, [], None) for edge in ("rise", "fall")}
    return {"spef": one("spef", spef), "sdf": one("sdf", sdf_delay)}


@pytest.mark.parametrize("spef, sdf_delay, status, missed", [
    (105.0, 110.5, 1, "SDF"),
    (110.5, 105.0, 1, "Liberty and SPEF"),
    (89.5, 95.0, 1, "Liberty and SPEF"),
    (95.0, 89.5, 1, "SDF"),
    (109.9, 90.1, 0, None),
])
def test_verdict_fails_when_either_source_is_past_the_bound(spef, sdf_delay, status, missed):
    lines, result = verdict({"rise": 100.0 * PS, "fall": 100.0 * PS}, _timings(spef, sdf_delay), "u_nand/A")
    assert result == status
    rows = [line for line in lines if line.startswith(("rise", "fall"))]
    assert len(rows) == 2
    for row in rows:
        if missed:
            assert "misses the 10% bound" in row and missed in row
        else:
            assert row.endswith("pass")


def test_verdict_on_one_edge_only_fails():
    timings = _timings(100.0, 100.0)
    timings["sdf"]["fall"] = PathTiming("sdf", "fall", 111.0 * PS, [], None)
    lines, result = verdict({"rise": 100.0 * PS, "fall": 100.0 * PS}, timings, "u_nand/A")
    assert result == 1
    assert [line.endswith("pass") for line in lines[2:]] == [True, False]


def test_verdict_refuses_an_ngspice_delay_of_zero():
    with pytest.raises(PathsFailure, match=r"delay of 0.000 ps for the rise"):
        verdict({"rise": 0.0, "fall": 100.0 * PS}, _timings(100.0, 100.0), "u_nand/A")


def test_stage_table_needs_every_stage_from_ngspice(opening):
    report = parse_report(captured("rise.rpt"))
    timing = path_timing(report, opening, "spef", "rise", SLEWS["rise"])
    timings = {source: {"rise": timing, "fall": timing} for source in ("spef", "sdf")}
    stages = {name: (20.0 * PS, 30.0 * PS) for name in RING}
    wires = {("u_nand/Y", "u_inv1/A"): (0.05 * PS, 0.06 * PS)}
    run = ring.PathRun({"rise": 290.0 * PS, "fall": 280.0 * PS}, stages, 1.0, wires=wires)
    lines = paths.stage_lines({"rise": run, "fall": run}, timings, opening)
    assert any(line.split()[:4] == ["u_nand", "fall", "30.000", "0.060"] for line in lines)
    assert any(line.split()[:4] == ["u_inv1", "rise", "20.000", "-"] for line in lines)
    del stages["u_inv7"]
    with pytest.raises(PathsFailure, match=r"no delay for stage u_inv7"):
        paths.stage_lines({"rise": run, "fall": run}, timings, opening)


# ---------------------------------------------------------------------------
# Settled slews
# ---------------------------------------------------------------------------


def test_settled_slews_are_those_of_the_feeding_net_at_the_cut_pin(opening):
    def net(name, slews):
        return SimpleNamespace(stage=SimpleNamespace(net=name), slews=slews)
    annotation = SimpleNamespace(nets=[
        net("n9", {"u_inv10/A": {"rise": 30.0 * PS, "fall": 20.0 * PS}}),
        net("n10", {"u_nand/A": {"rise": 24.0 * PS, "fall": 13.0 * PS}}),
    ])
    assert paths.settled(annotation, opening) == {"rise": 24.0 * PS, "fall": 13.0 * PS}
    annotation.nets.pop()
    with pytest.raises(PathsFailure, match=r"no net n10"):
        paths.settled(annotation, opening)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def _model_text(cell: str, corner: dict) -> str:
    data = json.loads(MODEL.read_text())
    data.update(cell=cell, corner=corner)
    return json.dumps(data)


def _corner(parent: Path, name: str = "tt_025C_1v80", cells=RING_CELLS) -> Path:
    """A corner folder with the ring cells' threshold models and the corner library cut to those cells."""
    folder = parent / name
    folder.mkdir(parents=True, exist_ok=True)
    process, _, vdd = name.partition("_025C_")
    corner = {"name": name, "process": process, "vdd": float(vdd.replace("v", ".")), "temp": 25.0}
    for cell in cells:
        (folder / f"{cell}.mvtm.json").write_text(_model_text(cell, corner))
        (folder / f"{cell}.lib").write_text(f'library ("{cell}") {{\n}}\n')
    text = LIBRARY.read_text()
    for cell in RING_CELLS:
        if cell not in cells:
            text = text.replace(f'cell ("{cell}")', 'cell ("sky130_fd_sc_hd__nokit")')
    (folder / f"yoke_{name}.lib").write_text(text)
    return folder


def _arguments(tmp_path, **changes):
    folder = _corner(tmp_path / "build")
    values = {"netlist": NETLIST, "spef": SPEF, "sdf": SDF, "build": folder}
    values.update(changes)
    return [str(values["build"]), "--netlist", str(values["netlist"]), "--spef", str(values["spef"]),
            "--sdf", str(values["sdf"]), "--cells", str(ROOT / "cells"), "--work", str(tmp_path / "work"),
            *_lists(tmp_path)]


def _lists(tmp_path, pending: str = "") -> list[str]:
    (tmp_path / "left_out").write_text("")
    (tmp_path / "pending").write_text(pending)
    return ["--left-out", str(tmp_path / "left_out"), "--pending", str(tmp_path / "pending")]


@pytest.mark.parametrize("what, message", [
    ("sdf", r"SDF .*nokit.sdf not found; give the ring's SDF, as yoke sdf writes it"),
    ("spef", r"SPEF .*nokit.spef not found"),
    ("netlist", r"netlist .*nokit.v not found"),
])
def test_missing_input_fails_before_anything_runs(tmp_path, capsys, what, message):
    missing = tmp_path / {"sdf": "nokit.sdf", "spef": "nokit.spef", "netlist": "nokit.v"}[what]
    assert main(_arguments(tmp_path, **{what: missing})) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "work").exists()


def test_missing_corner_folder_or_library_fails(tmp_path, capsys):
    assert main(_arguments(tmp_path, build=tmp_path / "nokit")) == 2
    assert "corner folder" in capsys.readouterr().err
    arguments = _arguments(tmp_path)
    (tmp_path / "build" / "tt_025C_1v80" / "yoke_tt_025C_1v80.lib").unlink()
    assert main(arguments) == 2
    assert "corner library" in capsys.readouterr().err


def test_sdf_of_one_corner_with_two_corners_is_refused(tmp_path, capsys):
    arguments = _arguments(tmp_path)
    _corner(tmp_path / "build", "ss_025C_1v60")
    assert main([str(tmp_path / "build" / "ss_025C_1v60"), *arguments]) == 2
    assert "--sdf names the SDF of one corner, but 2 corner folders were given" in capsys.readouterr().err


def test_missing_sdf_of_a_corner_names_the_command_that_writes_it(tmp_path, capsys):
    folder = _corner(tmp_path / "build")
    assert main([str(folder), "--netlist", str(NETLIST), "--spef", str(SPEF), "--sdf-dir", str(tmp_path / "sdf"),
                 "--cells", str(ROOT / "cells"), "--work", str(tmp_path / "work"), *_lists(tmp_path)]) == 2
    assert f"--corner tt_025C_1v80 -o {tmp_path / 'sdf' / 'tt_025C_1v80' / 'ro11.sdf'}" in capsys.readouterr().err


@pytest.mark.parametrize("listed, status", [(True, 0), (False, 1)])
def test_corner_without_nand3_1_is_left_out_and_needs_its_pending_row(tmp_path, capsys, listed, status):
    folder = _corner(tmp_path / "build", "ss_025C_1v60", RING_CELLS[:1])
    pending = "ring:liberty:ss_025C_1v60/present  nand3_1 is left out of ss_025C_1v60, 12.5% off at 3 fF\n" if listed else ""
    assert main([str(folder), "--netlist", str(NETLIST), "--spef", str(SPEF), "--cells", str(ROOT / "cells"),
                 "--work", str(tmp_path / "work"), *_lists(tmp_path, pending)]) == status
    printed = capsys.readouterr()
    assert "paths: ss_025C_1v60 is left out of the paths check, because" in printed.out
    assert "the corner library yoke_ss_025C_1v60.lib holds no sky130_fd_sc_hd__nand3_1" in printed.out
    if listed:
        assert "paths: pass; 0 of 1 corners checked, ss_025C_1v60 left out" in printed.out
    else:
        assert "must hold a row ring:liberty:ss_025C_1v60/present" in printed.err
        assert "paths: fail at ss_025C_1v60; 0 of 1 corners checked" in printed.out
    assert not (tmp_path / "work").exists()
