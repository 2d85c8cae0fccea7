# ---------------------------------------------------------------------------
# test_liberty.py
# Liberty writer, reader and OpenSTA read
# ---------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yoke.liberty import format_library, library_name, read_tables, write_library
from yoke.model import (CellModel, Conventions, Corner, InputPin, Library, OutputPin,
                        Table, TimingArc)

CASES = Path(__file__).parent / "cases"

CONVENTIONS = Conventions(
    input_threshold_rise=0.5, input_threshold_fall=0.5,
    output_threshold_rise=0.5, output_threshold_fall=0.5,
    slew_lower_rise=0.2, slew_lower_fall=0.2, slew_upper_rise=0.8, slew_upper_fall=0.8,
    slew_derate=1.0, time_unit="1ns", voltage_unit="1V", current_unit="1mA",
    pulling_resistance_unit="1kohm", leakage_power_unit="1nW",
    capacitive_load_unit=(1.0, "pf"), default_max_transition=1.5e-9,
)


# ---------------------------------------------------------------------------
# Synthetic library
# ---------------------------------------------------------------------------


def made_up_table(offset_ps, slews, loads):
    # Unequal slopes in both axes, so every entry differs
    values = offset_ps * 1e-12 + 0.37 * slews[:, None] + 2.1e3 * loads[None, :] \
        + 1.7e-14 * np.arange(slews.size)[:, None] * np.arange(loads.size)[None, :]
    return Table(slews=slews, loads=loads, values=values)


def made_up_arc(related, pin, sense, offset, slews, loads, when=None, sdf_cond=None):
    return TimingArc(
        related_pin=related, pin=pin, sense=sense,
        cell_rise=made_up_table(offset + 30.01, slews, loads),
        cell_fall=made_up_table(offset + 20.02, slews, loads),
        rise_transition=made_up_table(offset + 40.03, slews, loads),
        fall_transition=made_up_table(offset + 25.04, slews, loads),
        when=when, sdf_cond=sdf_cond,
    )


def made_up_library(temp=25.0):
    inv_slews = np.array([0.01, 0.1, 1.5]) * 1e-9
    inv_loads = np.array([0.5, 3.0, 12.0, 40.0]) * 1e-15
    xor_slews = np.array([0.01, 0.05, 0.3, 1.5]) * 1e-9
    xor_loads = np.array([0.5, 5.0, 30.0]) * 1e-15
    inverter = CellModel(
        name="test_inv", area=3.7536,
        inputs=[InputPin("A", 2.31e-15, 2.17e-15)],
        outputs=[OutputPin("Y", "!A", 40e-15)],
        arcs=[made_up_arc("A", "Y", "negative_unate", 0.0, inv_slews, inv_loads)],
    )
    xor = CellModel(
        name="test_xor", area=8.7584,
        inputs=[InputPin("B", 4.42e-15, 4.61e-15), InputPin("A", 4.03e-15, 4.19e-15)],
        outputs=[OutputPin("X", "(A^B)", 30e-15)],
        arcs=[
            made_up_arc("A", "X", "positive_unate", 5.0, xor_slews, xor_loads, "!B", "B == 1'b0"),
            made_up_arc("A", "X", "negative_unate", 6.0, xor_slews, xor_loads, "B", "B == 1'b1"),
            made_up_arc("B", "X", "positive_unate", 7.0, xor_slews, xor_loads, "!A", "A == 1'b0"),
            made_up_arc("B", "X", "negative_unate", 8.0, xor_slews, xor_loads, "A", "A == 1'b1"),
        ],
    )
    corner = Corner("tt", 1.8, temp)
    return Library(name=library_name(corner), corner=corner, conventions=CONVENTIONS,
                   cells=[inverter, xor], extrapolated=corner.extrapolated)


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------


def test_written_library_reads_back_equal(tmp_path):
    library = made_up_library()
    path = tmp_path / "lib" / "made_up.lib"
    write_library(library, path)
    cells = read_tables(path)
    assert sorted(cells) == ["test_inv", "test_xor"]

    for cell in library.cells:
        read = cells[cell.name]
        assert read["area"] == pytest.approx(cell.area, abs=1e-7)
        for pin in cell.inputs:
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert read["pins"][pin.name][key] == pytest.approx(getattr(pin, key), abs=1e-19)
        for pin in cell.outputs:
            assert read["pins"][pin.name]["max_capacitance"] == pytest.approx(pin.max_capacitance, abs=1e-19)
            assert read["pins"][pin.name]["function"] == pin.function

        assert len(read["arcs"]) == len(cell.arcs)
        for arc in cell.arcs:
            match = [entry for entry in read["arcs"]
                     if (entry["related_pin"], entry["sense"], entry["when"])
                     == (arc.related_pin, arc.sense, arc.when)]
            assert len(match) == 1
            for name, table in arc.tables().items():
                got = match[0]["tables"][name]
                np.testing.assert_allclose(got.slews, table.slews, rtol=0, atol=1e-16)
                np.testing.assert_allclose(got.loads, table.loads, rtol=0, atol=1e-19)
                np.testing.assert_allclose(got.values, table.values, rtol=0, atol=1e-16)


def test_a_hundredth_of_a_picosecond_survives(tmp_path):
    library = made_up_library()
    arc = library.cells[0].arcs[0]
    arc.cell_rise.values[1, 2] += 0.01e-12
    path = tmp_path / "fine.lib"
    write_library(library, path)
    read = read_tables(path)["test_inv"]["arcs"][0]["tables"]["cell_rise"]
    assert read.values[1, 2] == pytest.approx(arc.cell_rise.values[1, 2], abs=1e-16)


def test_output_order_does_not_follow_input_order():
    library = made_up_library()
    shuffled = made_up_library()
    shuffled.cells[1].arcs.reverse()
    shuffled.cells[1].inputs.reverse()
    assert format_library(library) == format_library(shuffled)


# ---------------------------------------------------------------------------
# Header, conditions and extrapolation
# ---------------------------------------------------------------------------


def test_header_and_when_arc():
    text = format_library(made_up_library())
    assert text.splitlines()[0].startswith("/* Generated by yoke char")
    assert "extrapolated" not in text
    assert 'library ("yoke_tt_025C_1v80") {' in text
    assert "slew_lower_threshold_pct_rise : 20.0000000;" in text
    assert "default_max_transition : 1.5000000;" in text
    assert text.count("lu_table_template (") == 2

    timing = text[text.index('related_pin : "A";\n        timing_sense : "positive_unate"'):]
    timing = timing[:timing.index("cell_rise")]
    assert 'when : "!B";' in timing
    assert "sdf_cond : \"B == 1'b0\";" in timing


def test_extrapolated_corner_is_marked():
    text = format_library(made_up_library(temp=150.0))
    assert "outside -40 to 125 C" in text.splitlines()[1]


def test_extrapolated_flag_must_match_corner():
    library = dataclasses.replace(made_up_library(temp=150.0), extrapolated=False)
    with pytest.raises(ValueError, match="extrapolated"):
        format_library(library)


def test_library_names():
    corner = Corner("ss", 1.6, -40.0)
    assert library_name(corner) == "yoke_ss_n40C_1v60"
    assert library_name(corner, "sky130_fd_sc_hd__inv_1") == "yoke_ss_n40C_1v60__sky130_fd_sc_hd__inv_1"


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------


def test_threshold_just_past_one_refused():
    library = made_up_library()
    library.conventions = dataclasses.replace(CONVENTIONS, slew_upper_rise=1.0)
    with pytest.raises(ValueError, match="slew_upper_rise"):
        format_library(library)


def test_threshold_in_percent_refused():
    library = made_up_library()
    library.conventions = dataclasses.replace(CONVENTIONS, input_threshold_rise=50.0)
    with pytest.raises(ValueError, match="input_threshold_rise"):
        format_library(library)


def test_table_shape_mismatch_refused():
    library = made_up_library()
    arc = library.cells[0].arcs[0]
    arc.fall_transition.values = arc.fall_transition.values[:, :-1]
    with pytest.raises(ValueError, match="test_inv arc A->Y fall_transition values have shape"):
        format_library(library)


def test_non_increasing_axis_refused():
    library = made_up_library()
    arc = library.cells[0].arcs[0]
    arc.cell_rise = Table(arc.cell_rise.slews[::-1].copy(), arc.cell_rise.loads, arc.cell_rise.values)
    with pytest.raises(ValueError, match="cell_rise slew axis is not strictly increasing"):
        format_library(library)


def test_not_finite_value_refused():
    library = made_up_library()
    library.cells[0].arcs[0].cell_fall.values[0, 0] = np.nan
    with pytest.raises(ValueError, match="cell_fall holds a value that is not finite"):
        format_library(library)


def test_arc_to_unknown_pin_refused():
    library = made_up_library()
    library.cells[0].arcs[0].related_pin = "B"
    with pytest.raises(ValueError, match="related pin B is not an input"):
        format_library(library)


def test_missing_file_refused(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(ValueError, match="absent.lib not found"):
        read_tables(missing)


def test_garbled_file_refused():
    with pytest.raises(ValueError, match="liberty_garbled.lib does not parse"):
        read_tables(CASES / "liberty_garbled.lib")


def test_garbled_values_row_refused(tmp_path):
    path = tmp_path / "row.lib"
    write_library(made_up_library(), path)
    text = re.sub(r'(values \( \\\n\s+")0\.', r"\g<1>0.x", path.read_text(), count=1)
    assert "0.x" in text
    path.write_text(text)
    with pytest.raises(ValueError, match="row.lib.*is not a list of numbers"):
        read_tables(path)


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------


def run_sta(tmp_path, liberty):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nputs yoke_read_done\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def test_opensta_reads_without_warning(tmp_path):
    path = tmp_path / "made_up.lib"
    write_library(made_up_library(temp=150.0), path)
    code, lines = run_sta(tmp_path, path)
    assert code == 0
    assert "yoke_read_done" in lines
    assert [line for line in lines if "Warning" in line or "Error" in line] == []


def test_opensta_check_catches_a_broken_file(tmp_path):
    code, lines = run_sta(tmp_path, CASES / "liberty_garbled.lib")
    assert any("Warning" in line or "Error" in line for line in lines) or code != 0
