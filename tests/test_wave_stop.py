# ---------------------------------------------------------------------------
# test_wave_stop.py
# Signals that end a running wave command
# ---------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from yoke.cells import load_cells
from yoke.measure import LADDER
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import netlist_digest, write_model

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
NAND3 = "sky130_fd_sc_hd__nand3_1"

# Polls, each a tenth of a second: for ngspice to start a transient, and
# for the command to end once signalled (a run that closed its session
# took 16 to 30 s)
START_POLLS = 1200
STOP_POLLS  = 50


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


def in_transient(out: Path) -> bool:
    """Whether an ngspice session under out has loaded its models and been handed its first transient.

    The forced time points are written just before each transient's
    batch, and the session log is not flushed, so the former is watched.
    """
    return any(out.glob("run_*/vgrid_times.raw"))


def build_of(tmp_path: Path) -> Path:
    """A made-up model of nand3_1 A->Y [B=1,C=1] with the netlist of cells/, so that the method runs at once."""
    slews = np.array([10e-12, 1.5e-9])
    loads = np.geomspace(0.5e-15, 1e-12, 30)
    grid = np.array([[5e-12 + 0.1 * (slew - 10e-12) - 2e3 * load * np.log(1.0 - LADDER) for load in loads]
                     for slew in slews])
    tables = [ThresholdTable("A", "Y", {"B": 1, "C": 1}, edge, input_edge, slews, loads, grid.copy())
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    corner = Corner("tt", 1.8, 25.0)
    netlist = netlist_digest(load_cells(CELLS, ["nand3_1"])[0].netlist_text)
    folder = tmp_path / "build" / corner.name
    folder.mkdir(parents=True)
    write_model(ThresholdModel(NAND3, corner, LADDER.copy(), tables, netlist=netlist),
                folder / f"{NAND3}.mvtm.json")
    return tmp_path / "build"


@pytest.mark.parametrize("number, name", [(signal.SIGINT, "SIGINT"), (signal.SIGTERM, "SIGTERM")])
def test_signal_ends_the_ngspice_run_at_once(tmp_path, number, name):
    (tmp_path / "left_out").write_text("")
    out = tmp_path / "wave"
    run = subprocess.Popen(
        [sys.executable, "-m", "yoke", "wave", "nand3_1", "A", "--slew", "20p", "--line", "R=500,Cn=20f,Cf=480f",
         "--cells", str(CELLS), "--build", str(build_of(tmp_path)), "-o", str(out),
         "--left-out", str(tmp_path / "left_out")],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(START_POLLS):
        if (processes_in(out) and in_transient(out)) or run.poll() is not None:
            break
        time.sleep(0.1)
    assert processes_in(out) and in_transient(out), f"no ngspice transient started under {out}: " \
        f"{run.communicate()[1]}"

    run.send_signal(number)
    for _ in range(STOP_POLLS):
        if run.poll() is not None:
            break
        time.sleep(0.1)
    else:
        run.kill()
        stdout, stderr = run.communicate()
        pytest.fail(f"yoke wave still ran {STOP_POLLS} polls after {name}: {stderr}")
    stdout, stderr = run.communicate()

    assert run.returncode == 128 + number, stderr
    folders = [path for path in out.iterdir()]
    lines = [line for line in stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and lines[0].startswith(f"yoke wave: stopped by {name}; its ngspice run was ended and "
                                                   f"its run folder {out}/run_") and lines[0].endswith(" was removed")
    assert "Traceback" not in stderr
    assert folders == []
    assert processes_in(out) == []
