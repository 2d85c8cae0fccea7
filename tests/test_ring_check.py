# ---------------------------------------------------------------------------
# test_ring_check.py
# Ring period from the SDF, its hand sum and its table
# ---------------------------------------------------------------------------

import json
import re
import shutil
import time
from functools import partial
from pathlib import Path
from types import SimpleNamespace

import pytest

from yoke import cli
from yoke.checks import ring as ring_check
from yoke.checks.ring import (HAND_BOUND_PS, IcarusRun, RingCheckError, hand_high, hand_misses, hand_period,
                              mean_high, mean_period, read_sdf, ring_loop, run_icarus, within_bound)
from yoke.errors import YokeError
from yoke.model import Corner
from yoke.sheet import main as sheet

ROOT       = Path(__file__).parents[1]
CASES      = Path(__file__).parent / "cases"
CASE       = CASES / "ring_check"
NETLIST    = ROOT / "ring" / "ro11.v"
SPEF       = ROOT / "ring" / "ro11.spef"
MODELS     = CASE / "ro11.cells.v"
HAND       = CASE / "hand.sdf"
SWAPPED    = CASE / "swapped.sdf"
WRITTEN    = CASE / "ro11.sdf"
SHEET_CASE = CASES / "sheet" / "built"
LIBERTY    = SHEET_CASE / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
MODEL      = CASES / "inv_8_fall_cut.mvtm.json"
CORNER     = "tt_025C_1v80"
TT         = Corner("tt", 1.8, 25.0)
SS         = Corner("ss", 1.6, 25.0)
RING_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")

# Polls of 10 ms for a second corner's run to start in the pool
MEETING_POLLS = 3000

LOOP = ["u_nand"] + [f"u_inv{index}" for index in range(1, 11)]

# hand.sdf by hand: u_nand A-Y 20/50 ps, u_inv1 36/12 ps, every other
# inverter 25/15 ps, every loop wire 0.5/0.25 ps (rise/fall)
HAND_PERIOD_PS  = 70.0 + 48.0 + 9 * 40.0 + 11 * 0.75                          # 486.25
HAND_HIGH_PS    = 0.5 + (12.0 + 4 * 15.0) + 5 * 0.25 + 5 * 25.0 + 5 * 0.5 + 50.0  # 251.25
SWAPPED_HIGH_PS = 0.25 + (36.0 + 4 * 25.0) + 5 * 0.5 + 5 * 15.0 + 5 * 0.25 + 20.0  # 235.0

# ro11.sdf, which yoke sdf wrote at tt_025C_1v80, summed by hand from its lines
WRITTEN_PERIOD_PS = (70.015 + 64.043 + 53.319 + 49.471 + 50.947 + 47.805 + 48.382 + 46.735 + 48.417
                     + 49.058 + 48.012 + 0.099 + 0.148 + 0.159 + 0.097 + 0.161 + 0.087 + 0.102 + 0.087
                     + 0.144 + 0.101 + 0.093)


def edges(cycles, start=1000.0):
    times = [start]
    for cycle in cycles:
        times.append(times[-1] + cycle)
    return times


# ---------------------------------------------------------------------------
# Period from edge times
# ---------------------------------------------------------------------------


def test_period_of_steady_edges():
    assert mean_period(edges([577.482] * 8)) == pytest.approx(577.482, abs=1e-9)


def test_period_leaves_out_longer_first_cycles():
    # Cycles 1 and 2 and everything after cycle 8 are left out, cycle 3 and 8 are in
    cycles = [900.0, 700.0, 530.0, 500.0, 500.0, 500.0, 500.0, 470.0, 800.0, 800.0]
    assert mean_period(edges(cycles)) == pytest.approx(500.0, abs=1e-9)
    assert mean_period(edges([900.0, 700.0] + [500.0] * 6)) == pytest.approx(500.0, abs=1e-9)


def test_too_few_cycles_is_an_error():
    assert mean_period(edges([500.0] * 8)) == pytest.approx(500.0, abs=1e-9)
    with pytest.raises(RingCheckError, match="only 7 whole cycles"):
        mean_period(edges([500.0] * 7))
    with pytest.raises(RingCheckError, match="only 0 whole cycles"):
        mean_period([])


def test_edges_out_of_order_are_an_error():
    times = edges([500.0] * 8)
    times[4], times[5] = times[5], times[4]
    with pytest.raises(RingCheckError, match="increasing"):
        mean_period(times)


def test_high_time_and_its_falling_edges():
    rises = edges([500.0] * 8)
    falls = [rise + 240.0 for rise in rises[:-1]]
    falls[3] = rises[3] + 260.0
    assert mean_high(rises, falls) == pytest.approx(240.0 + 20.0 / 6, abs=1e-9)

    with pytest.raises(RingCheckError, match="cycle 5 .* holds 0 falling edges"):
        mean_high(rises, falls[:4] + falls[5:])
    with pytest.raises(RingCheckError, match="cycle 3 .* holds 2 falling edges"):
        mean_high(rises, sorted(falls + [rises[2] + 100.0]))


# ---------------------------------------------------------------------------
# Bound against ngspice
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("icarus, ngspice, passes", [
    (110.01, 100.0, False),
    (109.99, 100.0, True),
    (89.99,  100.0, False),
    (90.01,  100.0, True),
])
def test_period_bound(icarus, ngspice, passes):
    assert within_bound(icarus, ngspice) is passes


def test_period_bound_is_taken_against_ngspice():
    # 100 against 111 is 9.9% of ngspice's period; the same pair the other way is 11%
    assert within_bound(100.0, 111.0) is True
    assert within_bound(111.0, 100.0) is False


# ---------------------------------------------------------------------------
# SDF reader
# ---------------------------------------------------------------------------


def test_reader_gives_the_loop_in_order():
    stages = ring_loop(read_sdf(HAND))
    assert [stage.instance for stage in stages] == LOOP
    assert stages[0].input == "A" and stages[0].cell_ps == (20.0, 50.0)
    assert stages[1].cell_ps == (36.0, 12.0)
    assert stages[-1].sink == "u_nand/A"
    assert all(stage.wire_ps == (0.5, 0.25) for stage in stages)


def test_reader_refuses_a_garbled_line():
    with pytest.raises(RingCheckError, match=r"garbled\.sdf line 39: .* is not of the form"):
        read_sdf(CASE / "garbled.sdf")


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y (25.000) (15.000))", "(IOPATH A Y (25.000) (15.000) (1.000))", "is not of the form"),
    ("(IOPATH A Y (36.000) (12.000))", "(IOPATH A Y (36.000:36.000:36.000) (12.000))", "is not of the form"),
    ("(IOPATH A Y (36.000) (12.000))", "(IOPATH A Y (36.0004) (12.000))", "is not of the form"),
    ("(IOPATH A Y (36.000) (12.000))", "(IOPATH A Y (36.000) ())", "is not of the form"),
    ("(INTERCONNECT u_inv3/Y u_inv4/A (0.500) (0.250))", "(INTERCONNECT u_inv3/Y (0.500) (0.250))",
     "is not of the form"),
    ("(TIMESCALE 1ps)", "(TIMESCALE 1ns)", r"is not \(TIMESCALE 1ps\)"),
    ("  (TIMESCALE 1ps)\n", "", "gives no"),
    ("(INSTANCE u_inv4)", "(INSTANCE u_inv4", "closing"),
    ("(INSTANCE u_inv4)", "(INSTANCE u_inv3)", "second IOPATH A Y of u_inv3"),
    ("(DELAYFILE", "(DELAYFILES", "not an SDF file"),
    ("(IOPATH A Y (36.000) (12.000))", "(IOPATH A Y (-36.000) (12.000))", "not below zero"),
    ("(VOLTAGE 1.8)", "(VOLTAGE 1.8::1.8)", r"is not \(VOLTAGE VALUE\)"),
])
def test_reader_refuses_a_changed_sdf(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "changed.sdf"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RingCheckError, match=message):
        read_sdf(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(RingCheckError, match="not found; write it with yoke sdf"):
        read_sdf(tmp_path / "none.sdf")


@pytest.mark.parametrize("old, new, message", [
    ("(INTERCONNECT u_inv5/Y u_inv6/A (0.500) (0.250))\n", "", "0 INTERCONNECTs from u_inv5/Y"),
    ("(INTERCONNECT u_inv5/Y u_inv6/A (0.500) (0.250))",
     "(INTERCONNECT u_inv5/Y u_inv6/A (0.500) (0.250))\n        (INTERCONNECT u_inv5/Y u_inv8/A (0.500) (0.250))",
     "2 INTERCONNECTs from u_inv5/Y"),
    ("(IOPATH A Y (20.000) (50.000))", "(IOPATH D Y (20.000) (50.000))", "no IOPATH A Y of u_nand"),
])
def test_loop_refuses_a_broken_ring(tmp_path, old, new, message):
    path = tmp_path / "broken.sdf"
    path.write_text(HAND.read_text().replace(old, new, 1))
    with pytest.raises(RingCheckError, match=message):
        ring_loop(read_sdf(path))


def test_loop_without_delay_on_one_edge_is_refused(tmp_path):
    # Every rise at u_nand's output comes back after no time, which would hold Icarus at one time step
    text = HAND.read_text()
    for line in re.findall(r"\(IOPATH A Y \([\d.]+\) \([\d.]+\)\)|\(INTERCONNECT \S+/Y \S+ \([\d.]+\) \([\d.]+\)\)",
                           text):
        text = text.replace(line, re.sub(r"\([\d.]+\) \([\d.]+\)", "(0.000) (0.000)", line))
    path = tmp_path / "zero.sdf"
    path.write_text(text)
    with pytest.raises(RingCheckError, match="high time of 0.000 ps and a low time of 0.000 ps"):
        ring_loop(read_sdf(path))


# ---------------------------------------------------------------------------
# Hand calculation against Icarus
# ---------------------------------------------------------------------------


def test_hand_sum_of_the_hand_written_sdf():
    stages = ring_loop(read_sdf(HAND))
    assert hand_period(stages) == pytest.approx(486.25, abs=1e-9)
    assert hand_period(stages) == pytest.approx(HAND_PERIOD_PS, abs=1e-9)
    assert hand_high(stages) == pytest.approx(251.25, abs=1e-9)
    assert hand_high(stages) == pytest.approx(HAND_HIGH_PS, abs=1e-9)


def test_swap_of_rise_and_fall_moves_the_high_time():
    # Every stage makes one rise and one fall a period, so the period stays;
    # the high time at u_nand's output takes the other edge of every stage.
    stages = ring_loop(read_sdf(SWAPPED))
    assert hand_period(stages) == pytest.approx(HAND_PERIOD_PS, abs=1e-9)
    assert hand_high(stages) == pytest.approx(SWAPPED_HIGH_PS, abs=1e-9)
    assert abs(SWAPPED_HIGH_PS - HAND_HIGH_PS) > 10.0


def test_icarus_runs_the_hand_sum(tmp_path):
    run = run_icarus(NETLIST, HAND, MODELS, tmp_path, HAND_PERIOD_PS)
    assert run.period_ps == pytest.approx(HAND_PERIOD_PS, abs=HAND_BOUND_PS)
    assert run.high_ps == pytest.approx(HAND_HIGH_PS, abs=HAND_BOUND_PS)
    assert hand_misses(run, HAND_PERIOD_PS, HAND_HIGH_PS) == []


def test_icarus_on_the_swapped_sdf_misses_the_hand_sum(tmp_path):
    run = run_icarus(NETLIST, SWAPPED, MODELS, tmp_path, HAND_PERIOD_PS)
    assert run.period_ps == pytest.approx(HAND_PERIOD_PS, abs=HAND_BOUND_PS)
    assert run.high_ps == pytest.approx(SWAPPED_HIGH_PS, abs=HAND_BOUND_PS)
    misses = hand_misses(run, HAND_PERIOD_PS, HAND_HIGH_PS)
    assert len(misses) == 1 and "Icarus high time 235.0000 ps is -16.2500 ps" in misses[0]


def test_icarus_runs_the_written_sdf_at_its_hand_sum(tmp_path):
    stages = ring_loop(read_sdf(WRITTEN))
    assert hand_period(stages) == pytest.approx(WRITTEN_PERIOD_PS, abs=1e-9)
    assert hand_period(stages) == pytest.approx(577.482, abs=1e-9)
    run = run_icarus(NETLIST, WRITTEN, MODELS, tmp_path, hand_period(stages))
    assert run.period_ps == pytest.approx(577.482, abs=HAND_BOUND_PS)
    assert hand_misses(run, hand_period(stages), hand_high(stages)) == []


@pytest.mark.parametrize("period, high, count", [
    (HAND_PERIOD_PS + 0.0011, HAND_HIGH_PS, 1),
    (HAND_PERIOD_PS - 0.0011, HAND_HIGH_PS, 1),
    (HAND_PERIOD_PS + 0.0009, HAND_HIGH_PS - 0.0009, 0),
    (HAND_PERIOD_PS, HAND_HIGH_PS + 0.0011, 1),
])
def test_hand_bound(period, high, count):
    assert len(hand_misses(IcarusRun(period, high, [], []), HAND_PERIOD_PS, HAND_HIGH_PS)) == count


def test_ring_that_never_oscillates_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="only 0 of 8 cycles came within 40 expected periods"):
        run_icarus(NETLIST, HAND, MODELS, tmp_path, HAND_PERIOD_PS, hold=True)


def test_too_short_a_limit_is_an_error(tmp_path):
    # 12 half periods hold 5 whole cycles after the first rise
    with pytest.raises(RingCheckError, match="only 5 of 8 cycles came within 12 expected periods"):
        run_icarus(NETLIST, HAND, MODELS, tmp_path, HAND_PERIOD_PS / 2, periods=12)


def test_icarus_sdf_error_fails(tmp_path):
    extra = ('  (CELL\n    (CELLTYPE "sky130_fd_sc_hd__inv_1")\n    (INSTANCE u_inv11)\n    (DELAY\n'
             '      (ABSOLUTE\n        (IOPATH A Y (25.000) (15.000))\n      )\n    )\n  )\n)\n')
    path = tmp_path / "extra.sdf"
    path.write_text(HAND.read_text().rstrip()[:-1] + extra)
    with pytest.raises(RingCheckError, match="SDF ERROR: .* Unable to find u_inv11"):
        run_icarus(NETLIST, path, MODELS, tmp_path / "run", HAND_PERIOD_PS)


def test_cell_models_in_ns_are_refused(tmp_path):
    models = tmp_path / "ns.cells.v"
    models.write_text(MODELS.read_text().replace("`timescale 1ps/1fs", "`timescale 1ns/1ps"))
    with pytest.raises(RingCheckError, match="ns.cells.v: `timescale 1ns/1ps; the ring check needs 1ps/1fs"):
        run_icarus(NETLIST, HAND, models, tmp_path / "run", HAND_PERIOD_PS)


@pytest.mark.parametrize("line, message", [
    ("`timescale 1 ns / 1 ps", "`timescale 1 ns / 1 ps; the ring check needs 1ps/1fs"),
    ("`timescale 1ps/1ps", "`timescale 1ps/1ps; the ring check needs 1ps/1fs"),
    ("`timescale 1ps", "cannot be read"),
])
def test_netlist_with_another_timescale_is_refused(tmp_path, line, message):
    netlist = tmp_path / "ro11.v"
    netlist.write_text(line + "\n" + NETLIST.read_text())
    with pytest.raises(RingCheckError, match=message):
        run_icarus(netlist, HAND, MODELS, tmp_path / "run", HAND_PERIOD_PS)


def test_bench_figures_must_follow_from_its_edges():
    rises = edges([500.0] * 8)
    lines = [f"rise_ps={rise:.3f}" for rise in rises] + [f"fall_ps={rise + 250.0:.3f}" for rise in rises[:-1]]
    assert ring_check.parse_bench(lines + ["period_ps=500.0000", "high_ps=250.0000"]).period_ps == 500.0
    with pytest.raises(RingCheckError, match="printed period_ps=500.0020, but its edges give 500.0000"):
        ring_check.parse_bench(lines + ["period_ps=500.0020", "high_ps=250.0000"])
    with pytest.raises(RingCheckError, match="printed no high_ps"):
        ring_check.parse_bench(lines + ["period_ps=500.0000"])


# ---------------------------------------------------------------------------
# Corner folders and stand-ins for the ngspice ring
# ---------------------------------------------------------------------------


def fake_run(period_ps, *arguments):
    """An ngspice ring run at a given period, with stage delays 4% over the SDF's."""
    stages = ring_loop(read_sdf(HAND))
    return SimpleNamespace(
        period=period_ps * 1e-12, cycles=[period_ps * 1e-12] * 8, step=0.1e-12, window=6e-9, cpu=1.0,
        stages={stage.instance: tuple(value * 1.04e-12 for value in stage.cell_ps) for stage in stages},
        wires={(stage.driver, stage.sink): tuple(value * 1.04e-12 for value in stage.wire_ps)
               for stage in stages})


def failing_run(*arguments):
    raise YokeError("the ring stops after 3 cycles")


def failing_at(corner, *arguments):
    if arguments[3].name == corner:
        failing_run()
    return fake_run(HAND_PERIOD_PS, *arguments)


def meeting_run(marks, *arguments):
    """A run that ends only once another corner's run has started beside it."""
    corner = arguments[3].name
    (marks / corner).touch()
    for _ in range(MEETING_POLLS):
        if len(list(marks.iterdir())) >= 2:
            return fake_run(HAND_PERIOD_PS, *arguments)
        time.sleep(0.01)
    raise YokeError(f"no other corner's run started while {corner}'s waited")


def use_ngspice(monkeypatch, step, quarter=None):
    monkeypatch.setattr(ring_check, "step_run", step)
    monkeypatch.setattr(ring_check, "quarter_run", quarter or step)


def model_text(cell: str, corner: Corner, left_out: str | None = None) -> str:
    data = json.loads(MODEL.read_text())
    data["cell"] = cell
    data["corner"] = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    data["extrapolated"] = corner.extrapolated
    if left_out is not None:
        data["tables"][0]["left_out"] = left_out
    return json.dumps(data)


def corner_folder(parent: Path, corner: Corner = TT, cells=RING_CELLS) -> Path:
    """A corner folder with the ring cells' threshold models, the corner library's cells and report.md."""
    folder = parent / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.mvtm.json").write_text(model_text(cell, corner))
        liberty = folder / f"{cell}.lib"
        if not liberty.exists():
            liberty.write_text(LIBERTY.read_text().replace("inv_1", cell.removeprefix("sky130_fd_sc_hd__")))
    library = "".join(f'  cell ("{cell}") {{\n  }}\n' for cell in cells)
    (folder / f"yoke_{corner.name}.lib").write_text(f'library ("yoke_{corner.name}") {{\n{library}}}\n')
    (folder / "report.md").write_text(f"# Characterisation report, {corner.name}\n")
    return folder


def corner_sdf(folder: Path, corner: Corner) -> Path:
    """hand.sdf at another corner, with the cell models beside it, as FOLDER/CORNER/ro11.sdf."""
    sdf = folder / corner.name / "ro11.sdf"
    sdf.parent.mkdir(parents=True, exist_ok=True)
    sdf.write_text(HAND.read_text().replace("(VOLTAGE 1.8)", f"(VOLTAGE {corner.vdd:g})")
                   .replace('(PROCESS "tt")', f'(PROCESS "{corner.process}")'))
    shutil.copy(MODELS, sdf.with_name("ro11.cells.v"))
    return sdf


def lists(folder: Path, left_out: str = "", pending: str = "") -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "left_out").write_text(left_out)
    (folder / "pending").write_text(pending)
    return ["--left-out", str(folder / "left_out"), "--pending", str(folder / "pending")]


def run_check(corner: Path, work: Path, sdf: Path = HAND, left_out: str = "", pending: str = "") -> int:
    return ring_check.main([str(corner), "--netlist", str(NETLIST), "--spef", str(SPEF), "--sdf", str(sdf),
                            "--cell-models", str(MODELS), "--cells", str(ROOT / "cells"), "--work", str(work),
                            *lists(work.parent / "lists", left_out, pending)])


def run_corners(folders: list[Path], sdf_dir: Path, work: Path, *extra: str, left_out: str = "",
                pending: str = "") -> int:
    return ring_check.main([*(str(folder) for folder in folders), "--netlist", str(NETLIST), "--spef", str(SPEF),
                            "--sdf-dir", str(sdf_dir), "--cells", str(ROOT / "cells"), "--work", str(work),
                            *lists(work.parent / "lists", left_out, pending), *extra])


# ---------------------------------------------------------------------------
# Command at one corner
# ---------------------------------------------------------------------------


def test_check_passes_and_writes_its_result(tmp_path, monkeypatch, capsys):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS / 1.0999))
    assert run_check(corner_folder(tmp_path), tmp_path / "ring") == 0
    printed = capsys.readouterr().out
    assert "ring: hand sum of 11 stages     486.250 ps" in printed
    assert "ring: Icarus period            486.250 ps" in printed
    assert re.search(r"u_inv1 +A->Y +36\.000 +12\.000 +37\.440 +12\.480 +u_inv2/A", printed)

    result = json.loads((tmp_path / "ring" / CORNER / "ring.json").read_text())
    assert result["verdict"] == "pass"
    assert result["icarus_period_ps"] == pytest.approx(486.25, abs=HAND_BOUND_PS)
    assert result["ngspice_period_ps"] == pytest.approx(486.25 / 1.0999, abs=1e-6)
    assert result["difference_pct"] == pytest.approx(9.99, abs=1e-6)
    assert result["hand_sum_ps"] == pytest.approx(486.25, abs=1e-9)
    assert [stage["instance"] for stage in result["stages"]] == LOOP
    assert result["report"] == str(tmp_path / CORNER / "report.md")
    assert re.fullmatch(r"[0-9a-f]{40}(\+modified)?|unknown", result["commit"])


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_check_fails_past_the_bound(tmp_path, monkeypatch, capsys, factor):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS / factor))
    assert run_check(corner_folder(tmp_path), tmp_path / "ring") == 1
    assert "past the bound of 10%" in capsys.readouterr().err
    assert json.loads((tmp_path / "ring" / CORNER / "ring.json").read_text())["verdict"] == "fail"


def test_failed_ngspice_ring_fails_and_removes_an_old_result(tmp_path, monkeypatch, capsys):
    corner = corner_folder(tmp_path)
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS))
    assert run_check(corner, tmp_path / "ring") == 0
    use_ngspice(monkeypatch, failing_run)
    assert run_check(corner, tmp_path / "ring") == 1
    assert "ngspice ring: step run: the ring stops after 3 cycles" in capsys.readouterr().err
    assert not (tmp_path / "ring" / CORNER / "ring.json").exists()


def test_quarter_step_run_off_by_more_than_one_percent_fails(tmp_path, monkeypatch, capsys):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS), partial(fake_run, HAND_PERIOD_PS / 1.0102))
    assert run_check(corner_folder(tmp_path), tmp_path / "ring") == 1
    assert "the step does not hold the period" in capsys.readouterr().err
    assert not (tmp_path / "ring" / CORNER / "ring.json").exists()


def test_check_refuses_bad_inputs(tmp_path, capsys):
    corner = corner_folder(tmp_path)
    assert run_check(corner, tmp_path / "ring", CASE / "garbled.sdf") == 2
    assert "is not of the form" in capsys.readouterr().err
    assert run_check(tmp_path / "nokit", tmp_path / "ring") == 2
    assert "holds no threshold model" in capsys.readouterr().err

    renamed = tmp_path / "other" / "ss_100C_1v60"
    shutil.copytree(corner, renamed)
    assert run_check(renamed, tmp_path / "ring") == 2
    assert "holds the threshold models of tt_025C_1v80" in capsys.readouterr().err

    (corner / "report.md").unlink()
    assert run_check(corner, tmp_path / "ring") == 2
    assert "holds no report.md" in capsys.readouterr().err
    assert not (tmp_path / "ring").exists()


@pytest.mark.parametrize("old, new, message", [
    ("(VOLTAGE 1.8)", "(VOLTAGE 1.6)", "written at VOLTAGE 1.6, but the corner is tt_025C_1v80 (VOLTAGE 1.8)"),
    ('(PROCESS "tt")', '(PROCESS "ss")', "written at PROCESS ss"),
    ("(TEMPERATURE 25)", "(TEMPERATURE 100)", "written at TEMPERATURE 100"),
    ("  (TEMPERATURE 25)\n", "", "gives no TEMPERATURE"),
])
def test_check_refuses_an_sdf_of_another_corner(tmp_path, capsys, old, new, message):
    sdf = tmp_path / "other.sdf"
    sdf.write_text(HAND.read_text().replace(old, new, 1))
    assert run_check(corner_folder(tmp_path), tmp_path / "ring", sdf) == 2
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Command over corners
# ---------------------------------------------------------------------------


def test_pool_runs_two_corners_at_once(tmp_path, monkeypatch, capsys):
    marks = tmp_path / "marks"
    marks.mkdir()
    use_ngspice(monkeypatch, partial(meeting_run, marks), partial(fake_run, HAND_PERIOD_PS))
    folders = [corner_folder(tmp_path / "build", corner) for corner in (TT, SS)]
    for corner in (TT, SS):
        corner_sdf(tmp_path / "sdf", corner)
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring", "-j", "2") == 0
    assert sorted(path.name for path in marks.iterdir()) == [SS.name, TT.name]
    for corner in (TT, SS):
        result = json.loads((tmp_path / "ring" / corner.name / "ring.json").read_text())
        assert result["verdict"] == "pass"
        assert result["sdf"] == str(tmp_path / "sdf" / corner.name / "ro11.sdf")
    assert re.search(r"ring: ss_025C_1v60 +486\.250 +486\.250 +\+0\.000% +486\.250  pass", capsys.readouterr().out)


def test_failed_corner_fails_the_check_and_leaves_the_other_result(tmp_path, monkeypatch, capsys):
    use_ngspice(monkeypatch, partial(failing_at, TT.name))
    folders = [corner_folder(tmp_path / "build", corner) for corner in (TT, SS)]
    corner_sdf(tmp_path / "sdf", TT)
    corner_sdf(tmp_path / "sdf", SS).write_text(HAND.read_text())
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring") == 2
    assert "written at PROCESS tt, but the corner is ss_025C_1v60" in capsys.readouterr().err

    corner_sdf(tmp_path / "sdf", SS)
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring") == 1
    printed = capsys.readouterr()
    assert "ring: fail at tt_025C_1v80, ngspice ring: step run: the ring stops after 3 cycles" in printed.err
    assert "ring: fail at tt_025C_1v80; 2 of 2 corners checked" in printed.out
    assert not (tmp_path / "ring" / TT.name / "ring.json").exists()
    assert json.loads((tmp_path / "ring" / SS.name / "ring.json").read_text())["verdict"] == "pass"


def test_sdf_of_one_corner_with_two_corners_is_refused(tmp_path, capsys):
    folders = [corner_folder(tmp_path / "build", corner) for corner in (TT, SS)]
    assert ring_check.main([*(str(folder) for folder in folders), "--netlist", str(NETLIST), "--spef", str(SPEF),
                            "--sdf", str(HAND), "--cells", str(ROOT / "cells")]) == 2
    assert "--sdf and --cell-models name the files of one corner" in capsys.readouterr().err


def test_missing_sdf_names_the_command_that_writes_it(tmp_path, capsys):
    folders = [corner_folder(tmp_path / "build", corner) for corner in (TT, SS)]
    corner_sdf(tmp_path / "sdf", TT)
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring") == 2
    assert f"--corner {SS.name} -o {tmp_path / 'sdf' / SS.name / 'ro11.sdf'}" in capsys.readouterr().err
    assert not (tmp_path / "ring").exists()


# ---------------------------------------------------------------------------
# Left-out corners
# ---------------------------------------------------------------------------


def test_corner_without_nand3_1_is_left_out_and_stands_on_pending(tmp_path, monkeypatch, capsys):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS))
    folders = [corner_folder(tmp_path / "build", TT), corner_folder(tmp_path / "build", SS, RING_CELLS[:1])]
    corner_sdf(tmp_path / "sdf", TT)
    pending = f"ring:liberty:{SS.name}/present  nand3_1 is left out of ss_025C_1v60, 12.5% off at 3 fF\n"
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring", pending=pending) == 0
    printed = capsys.readouterr().out
    assert "ring: ss_025C_1v60 is left out of the ring check, because" in printed
    assert "the corner library yoke_ss_025C_1v60.lib holds no sky130_fd_sc_hd__nand3_1" in printed
    assert f"ring: ss_025C_1v60 stands on {tmp_path / 'lists' / 'pending'} as ring:liberty:ss_025C_1v60/present" in printed
    assert "1 of 2 corners checked, ss_025C_1v60 left out" in printed

    result = json.loads((tmp_path / "ring" / SS.name / "ring.json").read_text())
    assert result["verdict"] == "left out"
    assert "holds no sky130_fd_sc_hd__nand3_1" in result["left_out"][0]
    assert "icarus_period_ps" not in result


def test_left_out_corner_without_its_pending_row_fails(tmp_path, monkeypatch, capsys):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS))
    folders = [corner_folder(tmp_path / "build", TT), corner_folder(tmp_path / "build", SS, RING_CELLS[:1])]
    corner_sdf(tmp_path / "sdf", TT)
    pending = f"ring:liberty:{TT.name[:-1]}/present  a row of another corner\n"
    assert run_corners(folders, tmp_path / "sdf", tmp_path / "ring", pending=pending) == 1
    assert "must hold a row ring:liberty:ss_025C_1v60/present with the arc and its measured error" in capsys.readouterr().err
    assert not (tmp_path / "ring" / SS.name / "ring.json").exists()
    assert json.loads((tmp_path / "ring" / TT.name / "ring.json").read_text())["verdict"] == "pass"


def test_pending_row_of_a_corner_that_is_in_is_refused(tmp_path, capsys):
    corner_sdf(tmp_path / "sdf", TT)
    pending = f"ring:liberty:{TT.name}/present  left out by an earlier build\n"
    assert run_corners([corner_folder(tmp_path / "build", TT)], tmp_path / "sdf", tmp_path / "ring",
                       pending=pending) == 2
    assert "holds the row ring:liberty:tt_025C_1v80/present, but nothing of the ring is left out" in capsys.readouterr().err


# nand3_1 A->Y drives n0, 21.5 ohm to its sink, in the band below 500 ohm
@pytest.mark.parametrize("resistance, left", [(499, True), (500, False)])
def test_wave_row_takes_the_corner_out_for_the_band_of_a_ring_net(tmp_path, monkeypatch, capsys, resistance, left):
    use_ngspice(monkeypatch, partial(fake_run, HAND_PERIOD_PS))
    corner_sdf(tmp_path / "sdf", SS)
    row = (f"wave:{SS.name}:sky130_fd_sc_hd__nand3_1:A->Y:fall:20ps:R={resistance},Cn=20f,Cf=480f  "
           "near delay -6.20% into the load\n")
    pending = f"ring:liberty:{SS.name}/present  nand3_1 A->Y fall is left out\n" if left else ""
    assert run_corners([corner_folder(tmp_path / "build", SS)], tmp_path / "sdf", tmp_path / "ring",
                       left_out=row, pending=pending) == 0
    printed = capsys.readouterr().out
    result = json.loads((tmp_path / "ring" / SS.name / "ring.json").read_text())
    assert result["verdict"] == ("left out" if left else "pass")
    if left:
        assert re.search(r"sky130_fd_sc_hd__nand3_1 A->Y fall of u_nand is left out at ss_025C_1v60 for loads of "
                         r"any resistance .*near delay -6\.20% into the load\), and net n0 has 21\.5 ohm", printed)


def test_table_that_the_model_leaves_out_takes_the_corner_out(tmp_path, monkeypatch, capsys):
    folder = corner_folder(tmp_path / "build", SS)
    (folder / "sky130_fd_sc_hd__inv_1.mvtm.json").write_text(
        model_text("sky130_fd_sc_hd__inv_1", SS, "playback misses the 50% time by 7.5%"))
    pending = f"ring:liberty:{SS.name}/present  inv_1 A->Y fall is left out\n"
    assert run_corners([folder], tmp_path / "sdf", tmp_path / "ring", pending=pending) == 0
    printed = capsys.readouterr().out
    assert "sky130_fd_sc_hd__inv_1 A->Y fall of u_inv1 is left out of its threshold model at ss_025C_1v60: " \
           "playback misses the 50% time by 7.5%" in printed


# ---------------------------------------------------------------------------
# Ring period table of the sheet
# ---------------------------------------------------------------------------


@pytest.fixture
def built(tmp_path, monkeypatch):
    build = tmp_path / "built"
    shutil.copytree(SHEET_CASE, build)
    corner_folder(build)
    use_ngspice(monkeypatch, partial(fake_run, 480.0))
    assert run_check(build / CORNER, build / "ring") == 0
    return build


def test_table_holds_the_tt_row(built, tmp_path, capsys):
    capsys.readouterr()
    assert cli.main(["sheet", str(built), "--ro", str(NETLIST), "-o", str(tmp_path / "sheet"), "--no-pdf"]) == 0
    lines = (tmp_path / "sheet" / "ring_period.csv").read_text().splitlines()
    assert lines[0].startswith("# made by yoke sheet")
    assert lines[1] == ("corner,extrapolated,icarus_period_ps,ngspice_period_ps,difference_pct,hand_sum_ps,"
                        "left_out,sdf,build,report,commit")
    assert len(lines) == 3
    row = lines[2].split(",")
    assert row[:7] == [CORNER, "no", "486.250", "480.000", "1.302", "486.250", ""]
    assert row[7:10] == [str(HAND), str(built / CORNER), str(built / CORNER / "report.md")]
    printed = capsys.readouterr().out
    assert re.search(r"tt_025C_1v80 +486\.250 +480\.000 +\+1\.302% +486\.250", printed)


def test_missing_ring_result_is_an_error(built, tmp_path, capsys):
    (built / "ring" / CORNER / "ring.json").unlink()
    assert sheet(built, NETLIST, tmp_path / "sheet") == 1
    assert f"no ring result {built / 'ring' / CORNER / 'ring.json'} for the built corner {CORNER}" \
        in capsys.readouterr().err
    assert not (tmp_path / "sheet" / "ring_period.csv").exists()


@pytest.mark.parametrize("change, message", [
    (lambda result: result.update(verdict="fail"), "ended in 'fail'"),
    (lambda result: result.update(netlist_digest="sha256 0"), "whose content differs from --ro"),
    (lambda result: result.update(corner="ss_100C_1v60"), "holds the ring at corner 'ss_100C_1v60'"),
    (lambda result: result.pop("ngspice_period_ps"), "ngspice_period_ps None is not a number"),
    (lambda result: result.update(difference_pct=2.0), "does not follow from its two periods"),
    (lambda result: result.update(report_digest="sha256 0"), "was made from another build of the corner"),
    (lambda result: result.update(sdf_digest="sha256 0"), "which has been written again since"),
    (lambda result: result.update(sdf="nokit.sdf"), "made from the SDF nokit.sdf, which is gone"),
    (lambda result: result.update(verdict="left out"), "leaves tt_025C_1v80 out without a reason"),
])
def test_unusable_ring_result_is_an_error(built, tmp_path, capsys, change, message):
    path = built / "ring" / CORNER / "ring.json"
    result = json.loads(path.read_text())
    change(result)
    path.write_text(json.dumps(result))
    assert sheet(built, NETLIST, tmp_path / "sheet") == 1
    assert message in capsys.readouterr().err


def test_garbled_ring_result_is_an_error(built, tmp_path, capsys):
    shutil.copy(CASE / "garbled_ring.json", built / "ring" / CORNER / "ring.json")
    assert sheet(built, NETLIST, tmp_path / "sheet") == 1
    assert "is not JSON" in capsys.readouterr().err


def test_sheet_without_ro_leaves_no_ring_table(built, tmp_path):
    out = tmp_path / "sheet"
    assert sheet(built, NETLIST, out) == 0
    assert (out / "ring_period.csv").is_file() and (out / "ring_period.md").is_file()
    assert sheet(built, None, out) == 0
    assert not (out / "ring_period.csv").exists() and not (out / "ring_period.md").exists()
