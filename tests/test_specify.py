# ---------------------------------------------------------------------------
# test_specify.py
# Specify delays against their corner's Liberty tables
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from yoke.checks.specify import ROUNDING_NS, SpecifyError, check_cell, check_corner, main, specify_paths
from yoke.liberty import read_tables

SAMPLES = Path(__file__).resolve().parents[1] / "doc" / "samples" / "ss_025C_1v60"
NAND3   = "sky130_fd_sc_hd__nand3_1"


def ranges() -> dict[tuple[str, str], tuple[float, float]]:
    """Least and greatest cell_rise and cell_fall of each input of nand3_1, in ns."""
    arcs = read_tables(SAMPLES / f"{NAND3}.lib")[NAND3]["arcs"]
    found = {}
    for arc in arcs:
        for name in ("cell_rise", "cell_fall"):
            values = np.asarray(arc["tables"][name].values, dtype=float) * 1e9
            found[(arc["related_pin"], name)] = (float(values.min()), float(values.max()))
    return found


def model(folder: Path, delays: dict[str, tuple[float, float]], extra: str = "", timescale: str = "1ns/1ps") -> Path:
    paths = "\n".join(f"    ({pin} => Y) = ({rise:.6f}, {fall:.6f});" for pin, (rise, fall) in delays.items())
    text = (f"`timescale {timescale}\n\nmodule {NAND3} (Y, A, B, C);\n  input A;\n  input B;\n  input C;\n"
            f"  output Y;\n\n  assign Y = ~(A & B & C);\n\n  specify\n{paths}\n{extra}  endspecify\nendmodule\n")
    path = folder / "verilog" / f"{NAND3}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def middle_delays() -> dict[str, tuple[float, float]]:
    found = ranges()
    return {pin: tuple(0.5 * sum(found[(pin, name)]) for name in ("cell_rise", "cell_fall")) for pin in "ABC"}


def test_middle_delays_pass(tmp_path):
    assert check_cell(SAMPLES / f"{NAND3}.lib", model(tmp_path, middle_delays())) == []


@pytest.mark.parametrize("end, step, passes", [
    ("high", +0.9 * ROUNDING_NS, True), ("high", +1.1 * ROUNDING_NS, False),
    ("low", -0.9 * ROUNDING_NS, True), ("low", -1.1 * ROUNDING_NS, False),
])
@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_delay_just_past_each_end_of_its_table(tmp_path, end, step, passes, name):
    low, high = ranges()[("B", name)]
    delays = middle_delays()
    value = (high if end == "high" else low) + step
    rise, fall = delays["B"]
    delays["B"] = (value, fall) if name == "cell_rise" else (rise, value)
    misses = check_cell(SAMPLES / f"{NAND3}.lib", model(tmp_path, delays))
    assert (misses == []) is passes
    if not passes:
        assert f"B->Y: specify {name}" in misses[0]


def test_missing_and_extra_paths_are_misses(tmp_path):
    delays = middle_delays()
    del delays["C"]
    misses = check_cell(SAMPLES / f"{NAND3}.lib", model(tmp_path, delays, extra="    (A => Z) = (0.1, 0.1);\n"))
    assert any("C->Y: no specify path" in miss for miss in misses)
    assert any("A->Z: specify path" in miss and "no Liberty arc" in miss for miss in misses)


@pytest.mark.parametrize("extra, message", [
    ("    (A => Y) = (0.1);\n", "is not a specify path"),
    ("    (A => Y) = (0.1, 0.2);\n", "given twice"),
])
def test_garbled_or_repeated_path_is_refused(tmp_path, extra, message):
    path = model(tmp_path, middle_delays(), extra=extra)
    with pytest.raises(SpecifyError, match=message):
        specify_paths(path)


def test_model_in_another_time_unit_is_refused(tmp_path):
    with pytest.raises(SpecifyError, match="timescale 1ns"):
        specify_paths(model(tmp_path, middle_delays(), timescale="1ps/1fs"))


def test_missing_model_and_empty_folder_fail(tmp_path, capsys):
    with pytest.raises(SpecifyError, match="not found"):
        specify_paths(tmp_path / "none.v")
    with pytest.raises(SpecifyError, match="no per-cell Liberty"):
        check_corner(tmp_path)

    shutil.copy(SAMPLES / f"{NAND3}.lib", tmp_path / f"{NAND3}.lib")
    assert main([str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().out


def test_corner_folder_passes_and_counts_its_cells(tmp_path, capsys):
    shutil.copy(SAMPLES / f"{NAND3}.lib", tmp_path / f"{NAND3}.lib")
    model(tmp_path, middle_delays())
    assert main([str(tmp_path)]) == 0
    assert "1 cells, 0 specify delays outside their tables" in capsys.readouterr().out
