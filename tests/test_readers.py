# ---------------------------------------------------------------------------
# test_readers.py
# Readers check on small hand-written libraries
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from yoke import kit
from yoke.checks.readers import (
    ReadersError,
    liberty_cells,
    main,
    mapped_cells,
    run_opensta,
    run_yosys_map,
)
from yoke.merge import write_corner_library
from yoke.model import Corner

CASES = Path(__file__).parent / "cases" / "readers"
TINY = CASES / "tiny.lib"
BROKEN = CASES / "broken.lib"
WARNS = CASES / "warns.lib"
INV_ONLY = CASES / "inv_only.lib"
SMALL = CASES / "small.v"
TOP = "compare_vote"
SAMPLES = Path(__file__).parents[1] / "doc" / "samples" / "tt_025C_1v80"
LEFT_OUT = "sky130_fd_sc_hd__xor2_1"
THREE_CELLS = {
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nand3_1",
}


# ---------------------------------------------------------------------------
# Good library
# ---------------------------------------------------------------------------


def test_tiny_reads_maps_and_links(tmp_path):
    assert run_opensta([TINY], tmp_path) == []

    problems, counts = run_yosys_map(TINY, SMALL, TOP, tmp_path)
    assert problems == []
    assert set(counts) <= THREE_CELLS
    assert "sky130_fd_sc_hd__nand2_1" in counts
    assert sum(counts.values()) > 5

    assert run_opensta([TINY], tmp_path, netlist=tmp_path / "mapped.v", top=TOP) == []


# ---------------------------------------------------------------------------
# OpenSTA failures
# ---------------------------------------------------------------------------


def test_syntax_fault_fails_opensta(tmp_path):
    problems = run_opensta([BROKEN], tmp_path)
    assert any("syntax error" in problem for problem in problems)
    assert any("exited with status 1" in problem for problem in problems)


def test_dangling_related_pin_warns(tmp_path):
    problems = run_opensta([WARNS], tmp_path)
    assert any(problem.startswith("Warning") and "port D" in problem for problem in problems)


def test_good_library_beside_warning_library_fails(tmp_path):
    assert run_opensta([TINY, WARNS], tmp_path) != []
    assert run_opensta([WARNS, TINY], tmp_path) != []


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "nothere.lib"
    problems = run_opensta([TINY, missing], tmp_path)
    assert problems == [f"Liberty file {missing} does not exist"]

    problems, counts = run_yosys_map(missing, SMALL, TOP, tmp_path)
    assert problems == [f"Liberty file {missing} does not exist"]
    assert counts == {}


def test_unknown_top_fails_linking(tmp_path):
    problems, _ = run_yosys_map(TINY, SMALL, TOP, tmp_path)
    assert problems == []
    problems = run_opensta([TINY], tmp_path, netlist=tmp_path / "mapped.v", top="absent_top")
    assert any("absent_top" in problem for problem in problems)


def test_bad_arguments_raise(tmp_path):
    with pytest.raises(ReadersError, match="at least one"):
        run_opensta([], tmp_path)
    with pytest.raises(ReadersError, match="together"):
        run_opensta([TINY], tmp_path, netlist=SMALL)
    with pytest.raises(ReadersError, match="whitespace"):
        run_opensta([tmp_path / "two words.lib"], tmp_path)
    with pytest.raises(ReadersError, match="not a plain Verilog identifier"):
        run_yosys_map(TINY, SMALL, "top module", tmp_path)


# ---------------------------------------------------------------------------
# Yosys failures
# ---------------------------------------------------------------------------


def test_inverter_alone_fails_mapping(tmp_path):
    assert run_opensta([INV_ONLY], tmp_path) == []
    problems, counts = run_yosys_map(INV_ONLY, SMALL, TOP, tmp_path)
    assert any("ERROR" in problem for problem in problems)
    assert counts == {}


def test_garbled_design_fails(tmp_path):
    design = tmp_path / "garbled.v"
    design.write_text("module compare_vote (input a, output y);\n  assign y = ;\nendmodule\n")
    problems, _ = run_yosys_map(TINY, design, TOP, tmp_path)
    assert any("ERROR" in problem for problem in problems)

    problems, _ = run_yosys_map(TINY, tmp_path / "absent.v", TOP, tmp_path)
    assert problems == [f"design {tmp_path / 'absent.v'} does not exist"]


def test_foreign_cell_fails(tmp_path):
    design = tmp_path / "foreign.v"
    design.write_text(
        "(* blackbox *)\n"
        "module sky130_fd_sc_hd__buf_1 (input A, output X);\nendmodule\n"
        "module compare_vote (input a, input b, output y, output z);\n"
        "  assign y = ~(a & b);\n"
        "  sky130_fd_sc_hd__buf_1 keep (.A(a), .X(z));\n"
        "endmodule\n"
    )
    problems, counts = run_yosys_map(TINY, design, TOP, tmp_path)
    assert counts["sky130_fd_sc_hd__buf_1"] == 1
    assert any("sky130_fd_sc_hd__buf_1" in problem for problem in problems)


def test_register_left_unmapped_fails(tmp_path):
    design = tmp_path / "register.v"
    design.write_text(
        "module compare_vote (input clk, input a, input b, output reg q);\n"
        "  always @(posedge clk) q <= ~(a & b);\n"
        "endmodule\n"
    )
    problems, _ = run_yosys_map(TINY, design, TOP, tmp_path)
    assert any("unmapped register" in problem for problem in problems)


def test_design_without_library_cell_fails(tmp_path):
    design = tmp_path / "wire.v"
    design.write_text("module compare_vote (input a, output y);\n  assign y = a;\nendmodule\n")
    problems, counts = run_yosys_map(TINY, design, TOP, tmp_path)
    assert counts == {}
    assert any("uses no cell" in problem for problem in problems)


def test_netlist_census():
    text = (
        "module t(a, b, y);\n"
        "  sky130_fd_sc_hd__nand2_1 _1_ (\n    .A(a),\n    .B(b),\n    .Y(n)\n  );\n"
        "  sky130_fd_sc_hd__inv_1 _2_ (\n    .A(n),\n    .Y(y)\n  );\n"
        "  assign w = a;\n"
        "endmodule\n"
    )
    counts, leftovers = mapped_cells(text)
    assert counts == {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__inv_1": 1}
    assert leftovers == []

    counts, leftovers = mapped_cells(text.replace("  assign w = a;", "  assign w = ~a;"))
    assert leftovers == ["unmapped logic left in netlist: assign w = ~a;"]


# ---------------------------------------------------------------------------
# Corner library with a cell left out
# ---------------------------------------------------------------------------


def corner_library(folder: Path, leave_out: str, cut: str | None = None) -> Path:
    """The corner library of the Liberty samples without one cell, and one cell without its B arc if cut is given."""
    folder.mkdir()
    for path in SAMPLES.glob("*.lib"):
        if path.stem != leave_out:
            shutil.copy(path, folder)
    if cut is not None:
        path = folder / f"{cut}.lib"
        text = path.read_text()
        start = text.rfind("timing ()", 0, text.index('related_pin : "B"'))
        depth, end = 0, text.index("{", start)
        for end in range(end, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                break
        path.write_text(text[:start] + text[end + 1:])
        assert text.count("timing ()") - path.read_text().count("timing ()") == 1
    corner = Corner("tt", 1.8, 25.0)
    return write_corner_library(folder, corner, kit.read_conventions("tt", kit.pdk_root()))


def test_corner_library_without_a_left_out_cell_maps_and_links(tmp_path, capsys):
    library = corner_library(tmp_path / "tt_025C_1v80", LEFT_OUT)
    present = set(liberty_cells(library))
    assert LEFT_OUT not in present and len(present) == 6

    problems, counts = run_yosys_map(library, SMALL, TOP, tmp_path / "map")
    assert problems == []
    assert counts and set(counts) <= present

    assert main([str(library), "--design", str(SMALL), "--work", str(tmp_path / "work")]) == 0
    assert [line.split()[2] for line in capsys.readouterr().out.splitlines()[1:]] == ["pass"] * 3


def test_cell_without_one_of_its_arcs_aborts_abc(tmp_path):
    library = corner_library(tmp_path / "tt_025C_1v80", LEFT_OUT, cut="sky130_fd_sc_hd__nand2_1")
    assert run_opensta([library], tmp_path) == []
    problems, counts = run_yosys_map(library, SMALL, TOP, tmp_path / "map")
    assert any("ABC failed" in problem for problem in problems)
    assert counts == {}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def test_main_passes_tiny(tmp_path, capsys):
    assert main([str(TINY), "--design", str(SMALL), "--work", str(tmp_path)]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if "tiny.lib" in line]
    assert [row.split()[1:3] for row in rows] == [
        ["opensta", "pass"], ["yosys", "pass"], ["linked", "pass"],
    ]


def test_main_fails_on_any_bad_library(tmp_path, capsys):
    assert main([str(TINY), str(BROKEN), "--design", str(SMALL), "--work", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "broken.lib  opensta  fail" in output
    assert "tiny.lib    opensta  pass" in output


def test_main_names_missing_library(tmp_path, capsys):
    missing = tmp_path / "nothere.lib"
    assert main([str(TINY), str(missing), "--design", str(SMALL), "--work", str(tmp_path)]) == 1
    assert str(missing) in capsys.readouterr().err


def test_main_names_missing_design(tmp_path, capsys):
    missing = tmp_path / "absent.v"
    assert main([str(TINY), "--design", str(missing), "--work", str(tmp_path)]) == 1
    assert f"design {missing} does not exist" in capsys.readouterr().err


def test_main_refuses_missing_design(tmp_path, capsys):
    work = tmp_path / "work"
    with pytest.raises(SystemExit) as caught:
        main([str(TINY), "--work", str(work)])
    assert caught.value.code == 2
    assert "the following arguments are required: --design" in capsys.readouterr().err
    assert not work.exists()


def test_main_refuses_missing_library(tmp_path, capsys):
    work = tmp_path / "work"
    with pytest.raises(SystemExit) as caught:
        main(["--design", str(SMALL), "--work", str(work)])
    assert caught.value.code == 2
    assert "the following arguments are required: LIB" in capsys.readouterr().err
    assert not work.exists()
