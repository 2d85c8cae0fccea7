# ---------------------------------------------------------------------------
# test_bad_input.py
# Command lines and folders that yoke char refuses
# ---------------------------------------------------------------------------

import fcntl
import os
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from yoke.jobs import Interrupted
from yoke.model import Corner

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# Polls of a live run, by count; each waits a tenth of a second
POLLS = 1200


def char(out, *extra, temp="25", cells=CELLS):
    return subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(cells), "--corner", "tt", "--vdd", "1.8",
         "--temp", temp, "-o", str(out), *extra],
        cwd=ROOT, capture_output=True, text=True)


def start(out, *extra):
    return subprocess.Popen(
        [sys.executable, "-m", "yoke", "char", str(CELLS), "--corner", "tt", "--vdd", "1.8",
         "--temp", "25", "-o", str(out), "--no-cache", *extra],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def processes_in(folder: Path) -> list[int]:
    """Live processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd == folder or folder in cwd.parents:
            found.append(int(entry.name))
    return found


def wait_for_sessions(out: Path, count: int) -> None:
    """Wait until count ngspice processes run in the run folders."""
    for _ in range(POLLS):
        if len(processes_in(out / "run")) >= count:
            return
        time.sleep(0.1)
    pytest.fail(f"no {count} ngspice processes started under {out / 'run'}")


# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("cells, message", [
    ("", "--cells is empty"),
    (",", "--cells is empty"),
    ("inv_1,,nand2_1", "empty name"),
    ("inv_1,inv_1", "names sky130_fd_sc_hd__inv_1 more than once"),
    ("inv_1,sky130_fd_sc_hd__inv_1", "names sky130_fd_sc_hd__inv_1 more than once"),
    ("nokit_inv", "unknown cell 'nokit_inv'"),
    ("a22oi_1", "unknown cell 'a22oi_1'; give a short or full name of one of inv_1 (sky130_fd_sc_hd__inv_1), "),
    ("a22oi_1", "aoi22_1 (sky130_fd_sc_hd__a22oi_1)"),
])
def test_bad_cell_list_exits_2_and_writes_nothing(tmp_path, cells, message):
    out = tmp_path / "build"
    result = char(out, "--cells", cells)
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


# ---------------------------------------------------------------------------
# Cells folder and left-out list
# ---------------------------------------------------------------------------


def test_cells_argument_that_is_a_file_exits_2(tmp_path):
    out = tmp_path / "build"
    result = char(out, "--cells", "inv_1", cells=CELLS / "cells.toml")
    assert result.returncode == 2, result.stderr
    assert result.stderr == (f"yoke char: {CELLS / 'cells.toml'} is a file, not a folder; give the folder that "
                             "holds cells.toml\n")
    assert not out.exists()


def test_missing_cells_folder_exits_2(tmp_path):
    out = tmp_path / "build"
    result = char(out, "--cells", "inv_1", cells=tmp_path / "nokit")
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"yoke char: cells folder {tmp_path / 'nokit'} not found\n"
    assert not out.exists()


def test_left_out_that_is_a_folder_exits_2(tmp_path):
    out = tmp_path / "build"
    listed = tmp_path / "left_out"
    listed.mkdir()
    result = char(out, "--cells", "inv_1", "--left-out", str(listed))
    assert result.returncode == 2, result.stderr
    assert result.stderr == (f"yoke char: {listed} is a folder, not a left-out list file; give the file that "
                             "lists the rows, such as signoff/left_out\n")
    assert not out.exists()


def test_left_out_beside_the_cells_that_is_a_folder_exits_2(tmp_path):
    # the rejected netlist would fail at once if the list were passed over
    cells = tmp_path / "library" / "cells"
    shutil.copytree(ROOT / "tests" / "cases" / "rejected", cells)
    listed = tmp_path / "library" / "signoff" / "left_out"
    listed.mkdir(parents=True)
    out = tmp_path / "build"
    result = char(out, cells=cells)
    assert result.returncode == 2, result.stderr
    assert result.stderr == (f"yoke char: {listed} is a folder, not a left-out list file; give the file that "
                             "lists the rows, such as signoff/left_out\n")
    assert not out.exists()


def test_missing_left_out_list_exits_2(tmp_path):
    out = tmp_path / "build"
    result = char(out, "--cells", "inv_1", "--left-out", str(tmp_path / "left_out"))
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"yoke char: left-out list {tmp_path / 'left_out'} not found\n"
    assert not out.exists()


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("temp", ["nan", "inf", "-inf"])
def test_temperature_that_is_no_number_exits_2(tmp_path, temp):
    out = tmp_path / "build"
    result = char(out, "--cells", "inv_1", temp=temp)
    assert result.returncode == 2, result.stderr
    assert "--temp" in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("temp, shown", [
    ("1e300",   "1e+300"),
    ("1e6",     "1e+06"),
    ("348.3",   "348.3"),
    ("-273.15", "-273.15"),
    ("-273.01", "-273.01"),
    ("-300",    "-300"),
])
def test_temperature_beyond_the_device_models_exits_2(tmp_path, temp, shown):
    out = tmp_path / "build"
    result = char(out, "--cells", "inv_1", temp=temp)
    assert result.returncode == 2, result.stderr
    assert result.stderr == (f"yoke char: --temp {shown} C lies outside -273 to 348.2 C, the temperatures "
                             "that the sky130 device models take; give one in that range\n")
    assert not out.exists()


@pytest.mark.parametrize("temp, name", [("-273", "tt_n273C_1v80"), ("348.2", "tt_348p2C_1v80")])
def test_temperature_at_the_limits_is_taken(tmp_path, temp, name):
    # the rejected netlist fails at once, after the corner folder is made
    out = tmp_path / "build"
    result = char(out, temp=temp, cells=ROOT / "tests" / "cases" / "rejected")
    assert result.returncode == 1, result.stderr
    assert "lies outside -273" not in result.stderr
    assert (out / name / "report.md").is_file()


@pytest.mark.parametrize("temp, vdd, length", [
    ("1e-230", "1.8",    256),
    ("1e-300", "1.8",    326),
    ("25",     "1e-233", 256),
    ("25",     "1e-300", 323),
])
def test_value_whose_file_names_are_too_long_exits_2(tmp_path, temp, vdd, length):
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(CELLS), "--corner", "tt", "--vdd", vdd, "--temp", temp,
         "-o", str(out), "--cells", "inv_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert f"would need names of {length} characters, more than the 255 that a file name may have" \
        in result.stderr
    assert "give both with fewer digits" in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


def test_value_whose_file_names_just_fit_is_taken(tmp_path):
    # yoke_tt_000p...1C_1v80.lib.tmp has exactly 255 characters
    out = tmp_path / "build"
    result = char(out, temp="1e-229", cells=ROOT / "tests" / "cases" / "rejected")
    assert result.returncode == 1, result.stderr
    assert "file name may have" not in result.stderr
    assert [len(path.name) for path in out.iterdir() if path.name.startswith("tt_")] == [242]


# ---------------------------------------------------------------------------
# Corner folders
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("temp, vdd, name", [
    (25.0,   1.8,   "tt_025C_1v80"),
    (25.4,   1.8,   "tt_025p4C_1v80"),
    (24.6,   1.8,   "tt_024p6C_1v80"),
    (25.0,   1.805, "tt_025C_1v805"),
    (25.0,   1.795, "tt_025C_1v795"),
    (-40.0,  1.95,  "tt_n40C_1v95"),
    (-40.5,  1.6,   "tt_n40p5C_1v60"),
    (-0.0,   1.8,   "tt_000C_1v80"),
    (125.0,  0.9,   "tt_125C_0v90"),
])
def test_corner_name_carries_every_digit(temp, vdd, name):
    assert Corner("tt", vdd, temp).name == name


def test_corners_a_rounding_apart_get_their_own_folders(tmp_path):
    out = tmp_path / "build"
    earlier = out / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("library (earlier) { }\n")

    # the rejected netlist fails at once, after the corner folder is made
    result = char(out, temp="25.4", cells=ROOT / "tests" / "cases" / "rejected")
    assert result.returncode == 1, result.stderr
    assert (out / "tt_025p4C_1v80" / "report.md").is_file()
    assert sorted(path.name for path in earlier.parent.iterdir()) == [earlier.name]
    assert earlier.read_text() == "library (earlier) { }\n"


# ---------------------------------------------------------------------------
# Output folder
# ---------------------------------------------------------------------------


def test_output_that_is_a_file_exits_2(tmp_path):
    out = tmp_path / "build"
    out.write_text("kept\n")
    result = char(out, "--cells", "inv_1")
    assert result.returncode == 2, result.stderr
    assert "names a file, not a folder" in result.stderr
    assert "Traceback" not in result.stderr
    assert out.read_text() == "kept\n"


def test_output_that_cannot_be_written_exits_2():
    # /proc takes no new folder, even for root, who may write to any
    # folder whose mode forbids it
    out = Path("/proc/yoke_build")
    result = char(out, "--cells", "inv_1")
    assert result.returncode == 2, result.stderr
    assert f"cannot write to {out}" in result.stderr
    assert "Traceback" not in result.stderr


def test_busy_output_folder_is_refused(tmp_path):
    out = tmp_path / "build"
    (out / "run").mkdir(parents=True)
    with open(out / "run" / "tt_025C_1v80.lock", "w") as held:
        held.write("4242\n")
        held.flush()
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        result = char(out, "--cells", "inv_1")
    assert result.returncode == 2, result.stderr
    assert "in use by another yoke char run at tt_025C_1v80 (process 4242)" in result.stderr
    assert not (out / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib").exists()
    assert not (out / "run" / "tt_025C_1v80").exists()


def test_lock_of_an_ended_run_does_not_refuse(tmp_path):
    out = tmp_path / "build"
    (out / "run").mkdir(parents=True)
    (out / "run" / "tt_025C_1v80.lock").write_text("4242\n")
    result = char(out, "--cells", "nokit")
    assert "in use" not in result.stderr
    assert "unknown cell 'nokit'" in result.stderr


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("number, name", [(signal.SIGTERM, "SIGTERM"), (signal.SIGINT, "SIGINT")])
def test_signal_ends_every_worker_and_ngspice_run(tmp_path, number, name):
    out = tmp_path / "build"
    run = start(out, "--cells", "inv_1,nand2_1", "-j", "2")
    wait_for_sessions(out, 2)
    assert processes_in(out / "run")
    run.send_signal(number)
    stdout, stderr = run.communicate()

    assert run.returncode == 128 + number, stderr
    lines = [line for line in stderr.splitlines() if line.strip()]
    assert lines == [f"yoke char: stopped by {name}; every worker and ngspice run was ended "
                     f"and no model was written (its run folder and the corner folder {out / 'tt_025C_1v80'} "
                     f"that it had made were removed; the lock file in {out / 'run'} stays)"]
    assert processes_in(out / "run") == []
    assert list(out.rglob("*.lib")) == []
    assert sorted(path.name for path in out.iterdir()) == ["run"]
    assert sorted(path.name for path in (out / "run").iterdir()) == ["tt_025C_1v80.lock"]


def stopped_run(monkeypatch, out, stop):
    """yoke char on inv_1 in this process, with the jobs stopped as they start."""
    from yoke import build

    def run_all(jobs, settings, workers):
        for setting in settings.values():
            setting.run_folder.mkdir(parents=True)
        raise stop

    monkeypatch.setattr(build, "run_all", run_all)
    return build.run(build.Request(CELLS, Corner("tt", 1.8, 25.0), out, ["inv_1"], use_cache=False,
                                   left_out=ROOT / "tests" / "cases" / "left_out_none"))


@pytest.mark.parametrize("stop, status, start", [
    (Interrupted(signal.SIGTERM), 128 + signal.SIGTERM, "stopped by SIGTERM"),
    (BrokenProcessPool(), 1, "a worker process died"),
])
def test_stopped_run_removes_the_corner_folder_it_made(monkeypatch, tmp_path, capsys, stop, status, start):
    out = tmp_path / "build"
    assert stopped_run(monkeypatch, out, stop) == status
    assert capsys.readouterr().err == (
        f"yoke char: {start}; every worker and ngspice run was ended and no model was written (its run folder "
        f"and the corner folder {out / 'tt_025C_1v80'} that it had made were removed; the lock file in "
        f"{out / 'run'} stays)\n")
    assert sorted(path.name for path in out.iterdir()) == ["run"]
    assert sorted(path.name for path in (out / "run").iterdir()) == ["tt_025C_1v80.lock"]


@pytest.mark.parametrize("earlier", [[], ["sky130_fd_sc_hd__inv_1.lib"]])
def test_stopped_run_keeps_a_corner_folder_it_found(monkeypatch, tmp_path, capsys, earlier):
    out = tmp_path / "build"
    corner = out / "tt_025C_1v80"
    corner.mkdir(parents=True)
    for name in earlier:
        (corner / name).write_text("library (earlier) { }\n")

    assert stopped_run(monkeypatch, out, Interrupted(signal.SIGINT)) == 128 + signal.SIGINT
    assert capsys.readouterr().err == (
        "yoke char: stopped by SIGINT; every worker and ngspice run was ended and no model was written (its run "
        f"folder was removed; the lock file in {out / 'run'} stays)\n")
    assert sorted(path.name for path in corner.iterdir()) == earlier
    assert not (out / "run" / "tt_025C_1v80").exists()


# ---------------------------------------------------------------------------
# Cache folder
# ---------------------------------------------------------------------------


def cache_run(monkeypatch, out, *, use_cache=True):
    """yoke char on inv_1 in this process, with the jobs recorded instead of run."""
    from yoke import build

    ran = []
    monkeypatch.setattr(build, "run_all",
                        lambda jobs, settings, workers: ran.extend(each.cache_folder for each in settings.values())
                        or [])
    status = build.run(build.Request(CELLS, Corner("tt", 1.8, 25.0), out, ["inv_1"], use_cache=use_cache,
                                     left_out=ROOT / "tests" / "cases" / "left_out_none"))
    return status, ran


def test_cache_folder_that_cannot_be_made_exits_2_before_any_run(monkeypatch, tmp_path, capsys):
    # A file where the cache folder goes stops root too, whom a folder's
    # mode does not stop
    out = tmp_path / "build"
    out.mkdir()
    (out / "cache").write_text("kept\n")
    status, ran = cache_run(monkeypatch, out)
    error = capsys.readouterr().err
    assert (status, ran) == (2, [])
    assert f"yoke char: cannot write the cache folder {out / 'cache'} (" in error
    assert "give another -o, or run with --no-cache" in error
    assert (out / "cache").read_text() == "kept\n"
    assert list(out.rglob("*.lib")) == [] and not (out / "tt_025C_1v80" / "report.md").exists()
    assert not (out / "tt_025C_1v80").exists()


def test_no_cache_run_does_not_check_the_cache_folder(monkeypatch, tmp_path, capsys):
    out = tmp_path / "build"
    out.mkdir()
    (out / "cache").write_text("kept\n")
    status, ran = cache_run(monkeypatch, out, use_cache=False)
    assert ran == [None]
    assert "cache folder" not in capsys.readouterr().err


def test_writable_cache_folder_runs(monkeypatch, tmp_path, capsys):
    out = tmp_path / "build"
    status, ran = cache_run(monkeypatch, out)
    assert ran == [out / "cache"]
    assert "cache folder" not in capsys.readouterr().err
    assert list((out / "cache").iterdir()) == []


# ---------------------------------------------------------------------------
# Paths that ngspice cannot read
# ---------------------------------------------------------------------------


def test_pdk_root_with_a_space_exits_2_before_anything_is_written(tmp_path):
    link = tmp_path / "pdk space"
    link.symlink_to(os.environ["PDK_ROOT"], target_is_directory=True)
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(CELLS), "--corner", "tt", "--vdd", "1.8", "--temp", "25",
         "-o", str(out), "--cells", "inv_1"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(link)})
    assert result.returncode == 2, result.stderr
    assert f"yoke char: the device model library {link}/sky130A/" in result.stderr
    assert "holds a space, which ngspice's .lib cannot read" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
