# ---------------------------------------------------------------------------
# test_failed_run.py
# Rejected decks and bad command lines write nothing
# ---------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
REJECTED = ROOT / "tests" / "cases" / "rejected"
CELL     = "sky130_fd_sc_hd__inv_1"


def char(cells: Path, out: Path, *extra: str, corner: str = "tt", vdd: str = "1.8"):
    return subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(cells), "--corner", corner, "--vdd", vdd,
         "--temp", "25", "-o", str(out), *extra],
        cwd=ROOT, capture_output=True, text=True)


def test_rejected_deck_writes_no_value(tmp_path):
    out = tmp_path / "build"
    result = char(REJECTED, out)
    assert result.returncode == 1, result.stderr
    assert f"yoke char: {CELL}" in result.stderr
    assert "sky130_fd_pr__nfet_nokit" in result.stderr

    for pattern in ("*.lib", "*.mvtm.json", "*.v"):
        assert list(out.rglob(pattern)) == []
    for path in (out / "cache").rglob("*.json"):
        assert json.loads(path.read_text())["points"] == {}
    # The models were read once before ngspice rejected the cell, and no
    # transient ran and no max_capacitance was written
    report = (out / "tt_025C_1v80" / "report.md").read_text()
    assert f"| {CELL} | 1 | 0 | 0 | 1 |  |" in report
    assert "not written, because a cell failed" in report


@pytest.fixture
def earlier(tmp_path):
    out = tmp_path / "build"
    path = out / "tt_025C_1v80" / f"{CELL}.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (earlier) { }\n")
    os.utime(path, (1_000_000, 1_000_000))
    return out, path


def assert_untouched(out: Path, path: Path) -> None:
    assert sorted(out.rglob("*")) == [path.parent, path]
    assert path.read_text() == "library (earlier) { }\n"
    assert path.stat().st_mtime == 1_000_000


def test_missing_cells_folder_exits_2(tmp_path, earlier):
    out, path = earlier
    missing = tmp_path / "absent"
    result = char(missing, out)
    assert result.returncode == 2
    assert f"cells folder {missing} not found" in result.stderr
    assert_untouched(out, path)


def test_unknown_corner_exits_2(earlier):
    out, path = earlier
    result = char(REJECTED, out, corner="nokit")
    assert result.returncode == 2
    assert "unknown corner 'nokit'" in result.stderr
    assert_untouched(out, path)


def test_supply_of_zero_exits_2(earlier):
    out, path = earlier
    result = char(ROOT / "cells", out, "--cells", "inv_1", vdd="0")
    assert result.returncode == 2, result.stderr
    assert "--vdd" in result.stderr
    assert_untouched(out, path)


@pytest.mark.parametrize("extra", [(), ("--keep-going",)])
def test_refused_cell_keeps_no_earlier_model(tmp_path, extra):
    out = tmp_path / "build"
    corner = out / "tt_025C_1v80"
    (corner / "verilog").mkdir(parents=True)
    earlier = [corner / f"{CELL}.lib", corner / f"{CELL}.mvtm.json", corner / "verilog" / f"{CELL}.v",
               corner / "yoke_tt_025C_1v80.lib"]
    for path in earlier:
        path.write_text("earlier\n")

    result = char(REJECTED, out, *extra)
    assert result.returncode == 1, result.stderr
    assert [path for path in earlier if path.exists()] == []
    assert (f"yoke char: removed the earlier models of {CELL}, because this run refused it, so the corner "
            f"library holds no {CELL}: {earlier[0]}, {earlier[1]}, {earlier[2]}") in result.stderr
    why = "no cell of the corner has models" if extra else "a cell failed; run again with --keep-going"
    assert f"yoke char: removed the earlier corner library {earlier[3]}, because {why}" in result.stderr
