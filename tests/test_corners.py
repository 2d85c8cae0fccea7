# ---------------------------------------------------------------------------
# test_corners.py
# yoke char over a list of corners in one pool
# ---------------------------------------------------------------------------

import fcntl
import functools
import os
import re
import shlex
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from yoke import build, char, cli, grid, jobs
from yoke.char import ArcResult, JobResult
from yoke.cells import load_cells
from yoke.jobs import Interrupted, Setting, plan, run_all
from yoke.measure import LADDER
from yoke.model import Corner, Table, ThresholdTable, TimingArc
from yoke.report import write_report

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ROOT / "cells"
LEFT_OUT = ROOT / "tests" / "cases" / "left_out_none"
TT       = Corner("tt", 1.8, 25.0)
FF       = Corner("ff", 1.95, 25.0)
SS       = Corner("ss", 1.6, 25.0)
NAND2    = "sky130_fd_sc_hd__nand2_1"

# Polls of the other worker's start, by count; each waits a hundredth of a second
POLLS = 6000


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


@pytest.fixture
def requests(monkeypatch):
    """yoke char's requests, taken instead of run."""
    taken = []
    monkeypatch.setattr(build, "run", lambda request: taken.append(request) or 0)
    return taken


def char_line(*words, out):
    return cli.main(["char", str(CELLS), "-o", str(out), *words])


def test_single_corner_options_still_make_one_corner(requests, tmp_path):
    assert char_line("--corner", "tt", "--vdd", "1.8", "--temp", "25", out=tmp_path / "build") == 0
    assert requests[0].corner == TT
    assert requests[0].corners == [TT]


def test_corner_list_keeps_its_order(requests, tmp_path):
    assert char_line("--corners", "ss:1.6:25, tt:1.8:25,ff:1.95:-40", out=tmp_path / "build") == 0
    assert requests[0].corners == [SS, TT, Corner("ff", 1.95, -40.0)]
    assert [corner.name for corner in requests[0].corners] == ["ss_025C_1v60", "tt_025C_1v80", "ff_n40C_1v95"]


@pytest.mark.parametrize("text, message", [
    ("tt:1.8:25,tt:1.8:25", "--corners gives 'tt:1.8:25' twice; give each corner once"),
    ("tt:1.8:25,ss:1.6:25,tt:1.8:25", "--corners gives 'tt:1.8:25' twice; give each corner once"),
    ("tt:1.8:25,tt:1.80:25", "--corners items 'tt:1.8:25' and 'tt:1.80:25' both name the corner tt_025C_1v80 "
                             "and would share its folder; give each corner once"),
    ("tt:1.80:25,tt:1.8:25", "--corners items 'tt:1.80:25' and 'tt:1.8:25' both name the corner tt_025C_1v80 "
                             "and would share its folder; give each corner once"),
    ("ss:1.6:25.0,ss:1.60:25", "--corners items 'ss:1.6:25.0' and 'ss:1.60:25' both name the corner "
                               "ss_025C_1v60 and would share its folder; give each corner once"),
])
def test_repeated_corner_or_shared_folder_is_refused_naming_both(requests, tmp_path, capsys, text, message):
    out = tmp_path / "build"
    assert char_line("--corners", text, out=out) == 2
    assert capsys.readouterr().err == f"yoke char: {message}\n"
    assert requests == [] and not out.exists()


def test_corners_a_digit_apart_are_taken(requests, tmp_path):
    assert char_line("--corners", "tt:1.8:25,tt:1.805:25,tt:1.8:25.4", out=tmp_path / "build") == 0
    assert [corner.name for corner in requests[0].corners] == ["tt_025C_1v80", "tt_025C_1v805", "tt_025p4C_1v80"]


@pytest.mark.parametrize("text, message", [
    ("", "--corners is empty; give PROCESS:VDD:TEMP items separated by commas, such as tt:1.6:25,ss:1.6:25"),
    (" , ", "--corners is empty; give PROCESS:VDD:TEMP items separated by commas, such as tt:1.6:25,ss:1.6:25"),
    ("tt:1.8:25,,ss:1.6:25", "--corners 'tt:1.8:25,,ss:1.6:25' has an empty item between its commas"),
    ("tt:1.8", "--corners item 'tt:1.8' has 2 fields; give PROCESS:VDD:TEMP, such as tt:1.6:25"),
    ("tt:1.8:25:0", "--corners item 'tt:1.8:25:0' has 4 fields; give PROCESS:VDD:TEMP, such as tt:1.6:25"),
    ("tt 1.8 25", "--corners item 'tt 1.8 25' has 1 field; give PROCESS:VDD:TEMP, such as tt:1.6:25"),
    ("tt:1v8:25", "--corners item 'tt:1v8:25': supply '1v8' is not a number; give it in V, such as 1.6"),
    ("tt:1.8:25C", "--corners item 'tt:1.8:25C': temperature '25C' is not a number; give it in C, such as 25"),
    ("nokit:1.8:25", "--corners item 'nokit:1.8:25': unknown corner 'nokit'; expected one of tt, ss, ff"),
    ("tt:0:25", "--corners item 'tt:0:25': supply 0 V is not a supply this kit can take; give one above 0 V "
                "and up to 5 V"),
    ("tt:5.01:25", "--corners item 'tt:5.01:25': supply 5.01 V is not a supply this kit can take; give one "
                   "above 0 V and up to 5 V"),
    ("tt:nan:25", "--corners item 'tt:nan:25': supply nan V is not a supply this kit can take; give one above "
                  "0 V and up to 5 V"),
    ("tt:1.8:inf", "--corners item 'tt:1.8:inf': temperature inf C is not a temperature; give degrees Celsius "
                   "as a finite number"),
    ("tt:1.8:348.3", "--corners item 'tt:1.8:348.3': temperature 348.3 C lies outside -273 to 348.2 C, the "
                     "temperatures that the sky130 device models take; give one in that range"),
    ("tt:1.8:-273.1", "--corners item 'tt:1.8:-273.1': temperature -273.1 C lies outside -273 to 348.2 C, the "
                      "temperatures that the sky130 device models take; give one in that range"),
])
def test_bad_corner_item_exits_2_and_runs_nothing(requests, tmp_path, capsys, text, message):
    out = tmp_path / "build"
    assert char_line("--corners", text, out=out) == 2
    assert capsys.readouterr().err == f"yoke char: {message}\n"
    assert requests == [] and not out.exists()


def test_bad_item_after_good_ones_is_named(requests, tmp_path, capsys):
    assert char_line("--corners", "ss:1.6:25,tt:1.8:25,ff:1.95", out=tmp_path / "build") == 2
    assert capsys.readouterr().err == ("yoke char: --corners item 'ff:1.95' has 2 fields; give PROCESS:VDD:TEMP, "
                                       "such as tt:1.6:25\n")
    assert requests == []


def test_item_whose_file_names_are_too_long_exits_2(requests, tmp_path, capsys):
    assert char_line("--corners", "tt:1.8:25,tt:1.8:1e-230", out=tmp_path / "build") == 2
    assert capsys.readouterr().err == (
        "yoke char: --corners item 'tt:1.8:1e-230': temperature 1e-230 C and supply 1.8 V name the corner "
        "tt_000p0000000000000... with every digit, and its files would need names of 256 characters, more than "
        "the 255 that a file name may have; give both with fewer digits\n")
    assert requests == []


@pytest.mark.parametrize("text, names", [
    ("tt:5:25,tt:1.8:348.2,tt:1.8:-273", ["tt_025C_5v00", "tt_348p2C_1v80", "tt_n273C_1v80"]),
    ("tt:1.8:1e-229", ["tt_000p" + "0" * 228 + "1C_1v80"]),
])
def test_items_at_the_limits_are_taken(requests, tmp_path, text, names):
    assert char_line("--corners", text, out=tmp_path / "build") == 0
    assert [corner.name for corner in requests[0].corners] == names


@pytest.mark.parametrize("words, message", [
    (["--corners", "tt:1.8:25", "--corner", "tt"], "--corners cannot be given with --corner; give either "
     "--corner, --vdd and --temp for one corner, or --corners for a list"),
    (["--corners", "tt:1.8:25", "--vdd", "1.8", "--temp", "25"], "--corners cannot be given with --vdd, --temp; "
     "give either --corner, --vdd and --temp for one corner, or --corners for a list"),
    (["--corner", "tt", "--vdd", "1.8"], "--temp is missing; give --corner, --vdd and --temp for one corner, or "
     "--corners PROCESS:VDD:TEMP,... for a list"),
    ([], "--corner, --vdd and --temp are missing; give --corner, --vdd and --temp for one corner, or "
     "--corners PROCESS:VDD:TEMP,... for a list"),
])
def test_corner_list_and_single_corner_exclude_each_other(requests, tmp_path, capsys, words, message):
    assert char_line(*words, out=tmp_path / "build") == 2
    assert capsys.readouterr().err == f"yoke char: {message}\n"
    assert requests == []


def readme_char_lines() -> list[str]:
    text = (ROOT / "README.md").read_text()
    lines = re.findall(r"`(yoke char [^`]+)`", text)
    lines += [match.strip() for match in re.findall(r"^ {4}.*?(yoke char [^\n&|]+)$", text, re.MULTILINE)]
    return lines


def test_readme_char_commands_parse_and_pass_the_checks(requests, tmp_path, monkeypatch):
    lines = readme_char_lines()
    assert any("--corners" in line for line in lines), lines
    assert any("--corner tt" in line for line in lines), lines
    monkeypatch.chdir(ROOT)
    for line in lines:
        words = shlex.split(line)[1:]
        assert cli.main(words) == 0, line
    assert all(request.corners for request in requests)


def test_readme_ring_corner_list_holds_the_eight_corners(requests, monkeypatch):
    line = next(line for line in readme_char_lines() if "--corners" in line)
    monkeypatch.chdir(ROOT)
    assert cli.main(shlex.split(line)[1:]) == 0
    names = sorted(corner.name for corner in requests[0].corners)
    expected = sorted(f"{process}_025C_{volts}" for process in ("tt", "ss", "ff")
                      for volts in ("1v60", "1v80", "1v95"))
    expected.remove("tt_025C_1v80")
    assert names == expected
    assert requests[0].names == ["inv_1", "nand2_1", "nand3_1"]


# ---------------------------------------------------------------------------
# Folders and locks of a run over corners
# ---------------------------------------------------------------------------


def complete_arc(index: int, pin: str, held: str) -> ArcResult:
    """An arc of nand2_1 with tables that the writers take, and both input capacitances."""
    slews, loads = np.array([10e-12, 1.5e-9]), np.array([0.5e-15, 100e-15])
    values = np.array([[10e-12, 200e-12], [100e-12, 400e-12]])
    timing = TimingArc(pin, "Y", "negative_unate", *(Table(slews, loads, values) for _ in range(4)))
    times = np.broadcast_to(LADDER * 100e-12, (2, 2, LADDER.size)).copy()
    thresholds = [ThresholdTable(pin, "Y", {held: 1}, edge, input_edge, slews, loads, times)
                  for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    return ArcResult(index, f"{pin}->Y negative_unate", timing, thresholds,
                     capacitances={"A": (2e-15, 2e-15), "B": (2e-15, 2e-15)})


def finished(job) -> JobResult:
    return JobResult(NAND2, NAND2, [complete_arc(0, "A", "B"), complete_arc(1, "B", "A")],
                     max_capacitance=100e-15, stats={"transients": 10, "cpu_seconds": 1.5})


def failed(job) -> JobResult:
    return JobResult(NAND2, NAND2, failures=[f"{NAND2} A->Y: ngspice stopped"], stats={"transients": 3})


def list_run(monkeypatch, out, corners, fake):
    calls = []

    def run_all(jobs, settings, workers):
        calls.append((jobs, settings))
        return fake(jobs, settings)

    monkeypatch.setattr(build, "run_all", run_all)
    status = build.run(build.Request(CELLS, corners, out, ["nand2_1"], 2, use_cache=False, left_out=LEFT_OUT))
    return status, calls


def test_every_corner_gets_its_own_folder_run_folder_and_lock(monkeypatch, tmp_path, capsys):
    out = tmp_path / "build"

    def fake(jobs, settings):
        assert {setting.run_folder for setting in settings.values()} == {out / "run" / TT.name,
                                                                          out / "run" / SS.name}
        for corner in (TT, SS):
            lock = open(out / "run" / f"{corner.name}.lock")
            with pytest.raises(BlockingIOError):
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            lock.close()
        return [(job, finished(job)) for job in jobs]

    status, calls = list_run(monkeypatch, out, [TT, SS], fake)
    assert status == 0, capsys.readouterr().err
    assert [job.corner for job in calls[0][0]] == [TT, SS]
    for corner in (TT, SS):
        folder = out / corner.name
        assert (folder / f"{NAND2}.lib").is_file() and (folder / f"yoke_{corner.name}.lib").is_file()
        report = (folder / "report.md").read_text()
        other = SS if corner == TT else TT
        assert f"ran in one pool with those of {other.name}" in report
        assert f"| {NAND2} | 1 | 10 | 0 | 0 | 100.00 | 0.0 | 1.5 | yes |" in report
        lock = open(out / "run" / f"{corner.name}.lock")
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        lock.close()


@pytest.mark.parametrize("busy", [0, 1])
def test_a_busy_corner_refuses_the_whole_run(monkeypatch, tmp_path, capsys, busy):
    out = tmp_path / "build"
    corners = [TT, SS]
    (out / "run").mkdir(parents=True)
    holder = open(out / "run" / f"{corners[busy].name}.lock", "w")
    holder.write("4242\n")
    holder.flush()
    fcntl.flock(holder, fcntl.LOCK_EX | fcntl.LOCK_NB)
    try:
        status, calls = list_run(monkeypatch, out, corners, lambda jobs, settings: [])
    finally:
        holder.close()
    assert (status, calls) == (2, [])
    assert capsys.readouterr().err == (
        f"yoke char: {out} is in use by another yoke char run at {corners[busy].name} (process 4242); wait for "
        "it to end or give another -o\n")
    assert sorted(path.name for path in out.iterdir()) == ["run"]

    # the lock of the other corner was let go
    other = open(out / "run" / f"{corners[1 - busy].name}.lock", "a+")
    fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    other.close()


def test_busy_corner_keeps_a_corner_folder_that_was_there(monkeypatch, tmp_path):
    out = tmp_path / "build"
    (out / TT.name).mkdir(parents=True)
    (out / "run").mkdir()
    holder = open(out / "run" / f"{SS.name}.lock", "w")
    fcntl.flock(holder, fcntl.LOCK_EX | fcntl.LOCK_NB)
    try:
        status, _ = list_run(monkeypatch, out, [TT, SS], lambda jobs, settings: [])
    finally:
        holder.close()
    assert status == 2
    assert sorted(path.name for path in out.iterdir()) == ["run", TT.name]


@pytest.mark.parametrize("outcomes, status", [
    ((finished, finished), 0),
    ((finished, failed), 1),
    ((failed, finished), 1),
    ((failed, failed), 1),
])
def test_status_is_the_worst_over_corners(monkeypatch, tmp_path, capsys, outcomes, status):
    out = tmp_path / "build"
    by_corner = dict(zip((TT, SS), outcomes))
    got, _ = list_run(monkeypatch, out, [TT, SS],
                      lambda jobs, settings: [(job, by_corner[job.corner](job)) for job in jobs])
    assert got == status
    error = capsys.readouterr().err
    for corner, outcome in by_corner.items():
        written = (out / corner.name / f"{NAND2}.lib").is_file()
        assert written == (outcome is finished)
        assert (out / corner.name / "report.md").is_file()
        named = f"yoke char: {corner.name}: {NAND2} A->Y: ngspice stopped" in error.splitlines()
        assert named == (outcome is failed)


@pytest.mark.parametrize("stop, code, start", [
    (Interrupted(signal.SIGINT), 128 + signal.SIGINT, "stopped by SIGINT"),
    (Interrupted(signal.SIGTERM), 128 + signal.SIGTERM, "stopped by SIGTERM"),
])
def test_interrupt_removes_every_corner_folder_that_the_run_made(monkeypatch, tmp_path, capsys, stop, code,
                                                                  start):
    out = tmp_path / "build"
    (out / FF.name).mkdir(parents=True)

    def fake(jobs, settings):
        for setting in settings.values():
            setting.run_folder.mkdir(parents=True)
        raise stop

    status, _ = list_run(monkeypatch, out, [TT, FF, SS], fake)
    assert status == code
    assert capsys.readouterr().err == (
        f"yoke char: {start}; every worker and ngspice run was ended and no model was written (its run folders "
        f"and the corner folders {out / TT.name} and {out / SS.name} that it had made were removed; the lock "
        f"files in {out / 'run'} stay)\n")
    assert sorted(path.name for path in out.iterdir()) == [FF.name, "run"]
    assert sorted(path.name for path in (out / "run").iterdir()) == sorted(
        f"{corner.name}.lock" for corner in (TT, FF, SS))


def test_interrupt_with_no_folder_made_says_so(monkeypatch, tmp_path, capsys):
    out = tmp_path / "build"
    for corner in (TT, SS):
        (out / corner.name).mkdir(parents=True)

    def fake(jobs, settings):
        raise Interrupted(signal.SIGINT)

    status, _ = list_run(monkeypatch, out, [TT, SS], fake)
    assert status == 128 + signal.SIGINT
    assert capsys.readouterr().err == (
        "yoke char: stopped by SIGINT; every worker and ngspice run was ended and no model was written (its run "
        f"folders were removed; the lock files in {out / 'run'} stay)\n")


# ---------------------------------------------------------------------------
# One pool over corners
# ---------------------------------------------------------------------------


def note(log: Path, *words) -> None:
    with open(log, "a") as handle:
        handle.write(" ".join(str(word) for word in words) + "\n")


def events(log: Path) -> list[list[str]]:
    return [line.split() for line in log.read_text().splitlines()]


def recording_job(log: Path):
    """A job that notes its start and end, and ends only once two jobs have started."""
    def run_job(cell, corner, conventions, models, folder, cache_folder, simulator, stamp, keep_going=False,
                arc_indices=None, max_load_from=None, publish=None):
        note(log, "start", corner.name, cell.short, os.getpid())
        for _ in range(POLLS):
            if sum(event[0] == "start" for event in events(log)) >= 2:
                break
            time.sleep(0.01)
        note(log, "end", corner.name, cell.short, os.getpid())
        return JobResult(cell.name, cell.name, stats={"transients": 0, "seconds": 0.0})
    return run_job


def settings_of(corners, tmp_path) -> dict:
    return {corner: Setting(corner, None, None, tmp_path / "run" / corner.name, None, "ngspice", "stamp", False)
            for corner in corners}


@pytest.mark.parametrize("order", [1, -1])
def test_one_pool_runs_jobs_of_two_corners_at_once(monkeypatch, tmp_path, capsys, order):
    log = tmp_path / "log"
    log.touch()
    monkeypatch.setattr(jobs, "run_job", recording_job(log))
    corners = [TT, SS][::order]
    cells = load_cells(CELLS, ["inv_1", "nand2_1"])
    planned = plan(cells, 2, corners)
    assert [(job.corner, job.cell.short) for job in planned] == [
        (corners[0], "nand2_1"), (corners[1], "nand2_1"), (corners[0], "inv_1"), (corners[1], "inv_1")]

    results = run_all(planned, settings_of(corners, tmp_path), 2)
    assert [(job.corner, result.cell) for job, result in results] == \
        [(job.corner, job.cell.name) for job in planned]
    assert all(result.stats["cpu_seconds"] >= 0.0 for _, result in results)

    # the second corner starts before the last job of the first has ended
    seen = events(log)
    assert len(seen) == 8
    assert len({event[3] for event in seen}) == 2
    first_start = min(index for index, event in enumerate(seen) if event[:2] == ["start", corners[1].name])
    last_end = max(index for index, event in enumerate(seen) if event[:2] == ["end", corners[0].name])
    assert first_start < last_end
    assert sorted((event[1], event[2]) for event in seen if event[0] == "start") == sorted(
        (corner.name, short) for corner in corners for short in ("inv_1", "nand2_1"))

    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split(": ")[1] for line in lines) == sorted([TT.name, SS.name] * 2)
    assert lines[-1].endswith("(4 of 4 jobs done)")


def handing_job(log: Path):
    """A job that hands on a maximum load of its corner, or notes the one that it was handed."""
    def run_job(cell, corner, conventions, models, folder, cache_folder, simulator, stamp, keep_going=False,
                arc_indices=None, max_load_from=None, publish=None):
        if publish is not None:
            publish(corner.vdd * 1e-15)
        if max_load_from is not None:
            note(log, corner.name, arc_indices[0], max_load_from())
        return JobResult(cell.name, cell.name, stats={"transients": 0, "seconds": 0.0})
    return run_job


def test_split_cells_hand_the_maximum_load_within_their_corner(monkeypatch, tmp_path):
    log = tmp_path / "log"
    log.touch()
    monkeypatch.setattr(jobs, "run_job", handing_job(log))
    nand3 = load_cells(CELLS, ["nand3_1"])
    planned = plan(nand3, 8, [TT, SS])
    assert sorted((job.corner.name, job.arcs) for job in planned) == sorted(
        (corner.name, (index,)) for corner in (TT, SS) for index in range(3))
    run_all(planned, settings_of([TT, SS], tmp_path), 4)
    handed = sorted(tuple(event) for event in events(log))
    assert handed == [(corner.name, str(index), repr(corner.vdd * 1e-15)) for corner in (SS, TT)
                      for index in (1, 2)]


def test_a_job_of_a_corner_without_a_setting_is_refused(tmp_path):
    planned = plan(load_cells(CELLS, ["inv_1"]), 2, [TT, SS])
    with pytest.raises(ValueError, match="no setting for the corner of a job"):
        run_all(planned, settings_of([TT], tmp_path), 2)


# ---------------------------------------------------------------------------
# CPU time per job and per corner
# ---------------------------------------------------------------------------


def spinning_job(cell, corner, *rest, **options):
    """A job whose child process spends CPU time, as ngspice does, and reports it."""
    child = subprocess.run([sys.executable, "-c", "import time\nsum(range(3_000_000))\nprint(time.process_time())"],
                           capture_output=True, text=True, check=True)
    return JobResult(cell.name, cell.name, stats={"transients": 0, "seconds": float(child.stdout)})


@pytest.mark.parametrize("workers", [1, 2])
def test_a_job_counts_the_cpu_time_of_its_children(monkeypatch, tmp_path, workers):
    monkeypatch.setattr(jobs, "run_job", spinning_job)
    planned = plan(load_cells(CELLS, ["inv_1", "nand2_1"]), workers, [TT])
    for _, result in run_all(planned, settings_of([TT], tmp_path), workers):
        assert result.stats["cpu_seconds"] >= result.stats["seconds"] > 0.0


def report_of(tmp_path, cpu_times) -> str:
    results = [char.CellResult(NAND2, None, None, stats={"transients": 4, "jobs": 2})]
    done = [(None, JobResult(NAND2, f"{NAND2} {pin}->Y", stats={} if cpu is None else {"cpu_seconds": cpu}))
            for pin, cpu in zip("AB", cpu_times)]
    write_report(tmp_path / "report.md", TT, results, [], None, done, 2, 12.0, True, others=[SS, FF])
    return (tmp_path / "report.md").read_text()


@pytest.mark.parametrize("cpu_times", [(1.2, 2.5), (2.5, 1.2)])
def test_report_sums_the_cpu_time_of_a_cells_jobs(tmp_path, cpu_times):
    report = report_of(tmp_path, cpu_times)
    assert f"| {NAND2} | 2 | 4 | 0 | 0 |  | 0.0 | 3.7 | no |" in report
    assert "ran in 12.0 s of wall time and 3.7 CPU-seconds of jobs (ngspice included)" in report
    assert f"| {NAND2} A->Y | 0 | 0 | 0 | 0.0 | {cpu_times[0]:.1f} |" in report
    assert f"ran in one pool with those of {SS.name} and {FF.name}, so the wall time" in report


@pytest.mark.parametrize("cpu_times", [(None, 2.5), (2.5, None)])
def test_report_gives_no_cpu_sum_where_a_job_counted_none(tmp_path, cpu_times):
    report = report_of(tmp_path, cpu_times)
    assert f"| {NAND2} | 2 | 4 | 0 | 0 |  | 0.0 |  | no |" in report
    assert "CPU-seconds" not in report


# ---------------------------------------------------------------------------
# A corner built alone and in a list writes the same files
# ---------------------------------------------------------------------------

SLEWS    = (10e-12, 25e-12, 60e-12)
LOADS    = (0.5e-15, 2e-15, 8e-15)
EXTRA    = (16e-15,)
AXIS_CAP = 5


def small_axes(conventions, maximum):
    return np.array(SLEWS), np.array(LOADS), np.array(EXTRA)


@pytest.fixture()
def small_grid(monkeypatch):
    monkeypatch.setattr(char, "base_axes", small_axes)
    monkeypatch.setattr(char, "LOW_LOADS", (0.1e-15,))
    monkeypatch.setattr(char, "EXTRA_CAP", 0)
    monkeypatch.setattr(grid, "refine", functools.partial(grid.refine, cap=AXIS_CAP))


def built_files(folder: Path) -> dict[str, bytes]:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file() and path.name != "report.md"}


def report_counts(folder: Path) -> list[str]:
    """report.md without its times, memory and pool sentence."""
    text = (folder / "report.md").read_text()
    text = re.sub(r"\d+\.\d s of wall time and \d+\.\d CPU-seconds", "# s and # CPU-seconds", text)
    text = re.sub(r"\d+ MB", "# MB", text)
    text = re.sub(r"with \d+ workers?", "with # workers", text)
    lines = [line for line in text.splitlines() if "ran in one pool" not in line]
    return [re.sub(r"\| \d+\.\d \| \d+\.\d \|", "| # | # |", line) for line in lines]


def test_corners_built_alone_and_in_a_list_write_the_same_files(small_grid, tmp_path):
    alone = {}
    for corner in (TT, FF):
        out = tmp_path / f"alone_{corner.name}"
        status = build.run(build.Request(CELLS, corner, out, ["inv_1"], 2, use_cache=False, left_out=LEFT_OUT))
        assert status == 0
        alone[corner] = out / corner.name

    out = tmp_path / "list"
    assert build.run(build.Request(CELLS, [TT, FF], out, ["inv_1"], 2, use_cache=False, left_out=LEFT_OUT)) == 0
    for corner, folder in alone.items():
        files = built_files(folder)
        assert sorted(files) == sorted(["sky130_fd_sc_hd__inv_1.lib", "sky130_fd_sc_hd__inv_1.mvtm.json",
                                        "verilog/sky130_fd_sc_hd__inv_1.v", f"yoke_{corner.name}.lib"])
        listed = built_files(out / corner.name)
        assert sorted(listed) == sorted(files)
        differing = [name for name in files if files[name] != listed[name]]
        assert differing == [], f"{corner.name}: {', '.join(differing)} differ between a run alone and a list"
        assert report_counts(out / corner.name) == report_counts(folder)
    assert built_files(alone[TT]) != built_files(alone[FF])
    assert sorted(path.name for path in (out / "run").iterdir()) == sorted([f"{TT.name}.lock", f"{FF.name}.lock"])
