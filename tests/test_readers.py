# ---------------------------------------------------------------------------
# test_readers.py
# Readers check on small hand-written inputs
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from yoke import kit
from yoke.checks import readers
from yoke.checks.readers import (
    ICARUS_FLAGS,
    ReadersError,
    bench_text,
    icarus_commands,
    liberty_cells,
    main,
    mapped_cells,
    netlist_ports,
    run_icarus,
    run_opensta,
    run_opensta_annotation,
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
PAIR = CASES / "pair.v"
PAIR_SPEF = CASES / "pair.spef"
PAIR_SDF = CASES / "pair.sdf"
PAIR_MODELS = CASES / "pair.cells.v"
REPORTS_SCRIPT = Path(__file__).parents[1] / "sta" / "annotate_reports.tcl"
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


def corner_library(folder: Path, leave_out: str | None, cut: str | None = None) -> Path:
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


# ---------------------------------------------------------------------------
# SPEF and SDF of a netlist
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def samples_library(tmp_path_factory):
    return corner_library(tmp_path_factory.mktemp("samples") / "tt_025C_1v80", None)


def edited(source: Path, folder: Path, old: str, new: str = "") -> Path:
    """A copy of a case file with one passage replaced."""
    text = source.read_text()
    assert text.count(old) == 1
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path


def sdf_cell(instance: str) -> str:
    text = PAIR_SDF.read_text()
    start = text.rindex("\n  (CELL\n", 0, text.index(f"(INSTANCE {instance})")) + 1
    return text[start:text.index("\n  )\n", start) + 5]


def spef_net(name: str) -> str:
    text = PAIR_SPEF.read_text()
    start = text.index(f"*D_NET {name} ")
    return text[start:text.index("*END\n", start) + 5]


def annotation(library, tmp_path, netlist=PAIR, spef=PAIR_SPEF, sdf=PAIR_SDF):
    return run_opensta_annotation(library, netlist, "pair", spef, sdf, tmp_path / "sta")


def test_pair_spef_and_sdf_read_and_annotate(samples_library, tmp_path):
    problems, counts = annotation(samples_library, tmp_path)
    assert problems == []
    assert counts == {"nets": 3, "cell_arcs": 2, "net_arcs": 3, "checks": 0,
                      "IOPATH": 2, "INTERCONNECT": 3}
    assert run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path / "icarus") == []


def test_unknown_instance_fails_both_readers(samples_library, tmp_path):
    sdf = edited(PAIR_SDF, tmp_path, "(INSTANCE u2)", "(INSTANCE u9)")
    problems, counts = annotation(samples_library, tmp_path, sdf=sdf)
    assert any(problem.startswith("Warning") and "instance u9 not found" in problem
               for problem in problems)
    assert any("does not annotate delay u2/A -> u2/Y" in problem for problem in problems)
    assert counts == {}

    problems = run_icarus(PAIR, "pair", sdf, PAIR_MODELS, tmp_path / "icarus")
    assert any("SDF ERROR" in problem and "Unable to find u9" in problem for problem in problems)


def test_missing_iopath_fails_as_not_annotated(samples_library, tmp_path):
    sdf = edited(PAIR_SDF, tmp_path, sdf_cell("u2"))
    problems, _ = annotation(samples_library, tmp_path, sdf=sdf)
    assert any(problem.startswith("Error") and "does not annotate delay u2/A -> u2/Y" in problem
               for problem in problems)
    assert not any("u1/A -> u1/Y" in problem for problem in problems)


def test_missing_interconnect_fails_as_not_annotated(samples_library, tmp_path):
    sdf = edited(PAIR_SDF, tmp_path, "        (INTERCONNECT u1/Y u2/A (1.2:1.2:1.2) (1.1:1.1:1.1))\n")
    problems, _ = annotation(samples_library, tmp_path, sdf=sdf)
    assert any("does not annotate internal net u1/Y -> u2/A" in problem for problem in problems)

    sdf = edited(PAIR_SDF, tmp_path, "        (INTERCONNECT a u1/A (0.4:0.4:0.4) (0.3:0.3:0.3))\n")
    problems, _ = annotation(samples_library, tmp_path, sdf=sdf)
    assert any("does not annotate primary input net a -> u1/A" in problem for problem in problems)


def test_spef_missing_a_net_fails_as_not_annotated(samples_library, tmp_path):
    spef = edited(PAIR_SPEF, tmp_path, spef_net("*3"))
    problems, counts = annotation(samples_library, tmp_path, spef=spef)
    assert any("has no parasitics for the net driven by u1/Y" in problem for problem in problems)
    assert "OpenSTA exited with status 1" in problems
    assert counts == {}

    spef = edited(PAIR_SPEF, tmp_path, spef_net("*1"))
    problems, _ = annotation(samples_library, tmp_path, spef=spef)
    assert any("has no parasitics for the net driven by a" in problem for problem in problems)


def test_spef_missing_a_sink_fails(samples_library, tmp_path):
    net = spef_net("*3")
    cut = (net.replace("*I *5:A I *D sky130_fd_sc_hd__inv_1\n", "")
              .replace("3 *5:A 0.25\n", "").replace("2 *3:1 *5:A 30.0\n", ""))
    spef = edited(PAIR_SPEF, tmp_path, net, cut)
    problems, _ = annotation(samples_library, tmp_path, spef=spef)
    assert any("leaves u2/A off the net driven by u1/Y" in problem for problem in problems)
    assert "OpenSTA exited with status 1" in problems


def test_spef_naming_an_unknown_instance_warns(samples_library, tmp_path):
    spef = edited(PAIR_SPEF, tmp_path, "*5 u2", "*5 u8")
    problems, _ = annotation(samples_library, tmp_path, spef=spef)
    assert any(problem.startswith("Warning") and "u8" in problem for problem in problems)


def test_net_without_driver_fails(samples_library, tmp_path):
    netlist = edited(PAIR, tmp_path, "endmodule",
                     "  wire n2, open;\n"
                     "  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(open));\nendmodule")
    problems, _ = annotation(samples_library, tmp_path, netlist=netlist)
    assert any("net n2 of pair has no driver" in problem for problem in problems)
    assert "OpenSTA exited with status 1" in problems


def test_garbled_sdf_fails_both_readers(samples_library, tmp_path):
    sdf = edited(PAIR_SDF, tmp_path, "(IOPATH A Y (35.2:35.2:35.2)", "(IOPATH A Y 35.2:35.2:35.2")
    problems, counts = annotation(samples_library, tmp_path, sdf=sdf)
    assert any("read_sdf" in problem and "syntax error" in problem for problem in problems)
    assert counts == {}

    problems = run_icarus(PAIR, "pair", sdf, PAIR_MODELS, tmp_path / "icarus")
    assert any(problem.startswith("vvp: SDF ERROR") for problem in problems)


def test_garbled_spef_fails(samples_library, tmp_path):
    spef = edited(PAIR_SPEF, tmp_path, "*CONN\n*I *4:Y O", "*CONN\n*I *4:Y")
    problems, counts = annotation(samples_library, tmp_path, spef=spef)
    assert any("read_spef" in problem for problem in problems)
    assert counts == {}


def test_missing_files_fail(samples_library, tmp_path):
    absent = tmp_path / "absent"
    for name, keyword in (("netlist", "netlist"), ("spef", "SPEF"), ("sdf", "SDF")):
        problems, counts = annotation(samples_library, tmp_path, **{name: absent})
        assert problems == [f"{keyword} {absent} does not exist"]
        assert counts == {}

    for arguments, keyword in (((absent, "pair", PAIR_SDF, PAIR_MODELS), "netlist"),
                               ((PAIR, "pair", absent, PAIR_MODELS), "SDF"),
                               ((PAIR, "pair", PAIR_SDF, absent), "cell models")):
        assert run_icarus(*arguments, tmp_path) == [f"{keyword} {absent} does not exist"]


def test_missing_tools_fail(samples_library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    problems, _ = annotation(samples_library, tmp_path)
    assert problems == ["OpenSTA (sta) is not on PATH"]
    problems = run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert problems == ["Icarus Verilog (iverilog) is not on PATH"]


# ---------------------------------------------------------------------------
# SDF in Icarus
# ---------------------------------------------------------------------------


def test_icarus_runs_with_both_flags(tmp_path):
    assert set(ICARUS_FLAGS) == {"-gspecify", "-ginterconnect"}
    compile_command, run_command = icarus_commands("/opt/bin/iverilog", ["a.v"], tmp_path / "b.vvp")
    assert "-gspecify" in compile_command and "-ginterconnect" in compile_command
    assert run_command[0] == "/opt/bin/vvp"

    assert run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path) == []
    first = (tmp_path / "icarus.log").read_text().splitlines()[0].split()
    assert first[1].endswith("iverilog") and "-gspecify" in first and "-ginterconnect" in first


def test_icarus_without_interconnect_flag_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(readers, "ICARUS_FLAGS", ("-gspecify",))
    problems = run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert any("-ginterconnect" in problem for problem in problems)

    monkeypatch.setattr(readers, "ICARUS_FLAGS", ())
    problems = run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert any("warning: Omitting $sdf_annotate()" in problem for problem in problems)


def test_bench_connects_every_port(tmp_path):
    problems, ports = netlist_ports(PAIR, "pair", tmp_path)
    assert problems == []
    assert sorted(ports) == [("a", "input", 1), ("y", "output", 1)]

    text = bench_text("pair", ports + [("bus", "input", 4)], Path("/x/pair.sdf"))
    assert "  reg  a;" in text and "  wire y;" in text and "  reg  [3:0] bus;" in text
    assert "  pair dut (.a(a), .y(y), .bus(bus));" in text
    assert '$sdf_annotate("/x/pair.sdf", dut);' in text

    run_icarus(PAIR, "pair", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert "pair dut (.a(a), .y(y));" in (tmp_path / "bench.v").read_text()


def test_unknown_top_fails_icarus(tmp_path):
    problems = run_icarus(PAIR, "absent_top", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert problems == [f"netlist {PAIR} has no module absent_top"]


def test_garbled_netlist_fails_the_icarus_step(tmp_path):
    netlist = edited(PAIR, tmp_path, ".Y(n1));", ".Y(n1))")
    problems = run_icarus(netlist, "pair", PAIR_SDF, PAIR_MODELS, tmp_path)
    assert any("ERROR" in problem for problem in problems)


def test_cell_models_without_timescale_fail(tmp_path):
    models = edited(PAIR_MODELS, tmp_path, "`timescale 1ns/1ps\n")
    problems = run_icarus(PAIR, "pair", PAIR_SDF, models, tmp_path)
    assert problems == [f"cell models {models} give no `timescale before their first module"]


def test_cell_model_without_the_arc_fails(tmp_path):
    models = edited(PAIR_MODELS, tmp_path, "    (A => Y) = (0.0931, 0.0681);\n")
    problems = run_icarus(PAIR, "pair", PAIR_SDF, models, tmp_path)
    assert any("SDF" in problem for problem in problems)


# ---------------------------------------------------------------------------
# Report parsers
# ---------------------------------------------------------------------------


def parse_report(tmp_path, procedure: str, text: str) -> subprocess.CompletedProcess:
    (tmp_path / "report.txt").write_text(text)
    script = tmp_path / "parse.tcl"
    script.write_text(
        f"source {REPORTS_SCRIPT}\n"
        f"set text [read [open {tmp_path / 'report.txt'}]]\n"
        f"puts \"result [{procedure} $text case]\"\n"
    )
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


PARASITICS_GOOD = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
TABLE_GOOD = (
    "                        Not\n"
    "Delay type      Total    Annotated   Annotated\n"
    "------------------------------------------------\n"
    "cell arcs           2           2           0\n"
    "constant arcs                   0           0\n"
    "------------------------------------------------\n"
    "                    2           2           0\n"
    "\n"
    "Unannotated Arcs\n"
)


def test_report_parsers_read_good_reports(tmp_path):
    result = parse_report(tmp_path, "annotate_parasitics", PARASITICS_GOOD)
    assert (result.returncode, result.stdout) == (0, "result 0\n")
    result = parse_report(tmp_path, "annotate_table", TABLE_GOOD)
    assert result.returncode == 0
    assert result.stdout == "result {{{cell arcs} 2 2 0} {{constant arcs} {} 0 0} {total 2 2 0}} {}\n"


@pytest.mark.parametrize("procedure, text, message", [
    ("annotate_parasitics", PARASITICS_GOOD + "Parasitics: none\n", "line not understood"),
    ("annotate_parasitics", "Found 0 unannotated drivers.\n", "no count of partially unannotated"),
    ("annotate_parasitics", PARASITICS_GOOD.replace("Found 0 u", "Found 1 u"),
     "counts 1 unannotated drivers but names 0"),
    ("annotate_table", TABLE_GOOD.replace("2           2           0\n", "2           two         0\n", 1),
     "line not understood"),
    ("annotate_table", TABLE_GOOD.replace("                    2           2           0\n", ""),
     "no total row"),
    ("annotate_table", TABLE_GOOD.replace("Unannotated Arcs\n", ""), "no list of arcs"),
    ("annotate_table", TABLE_GOOD.replace("2           0\n", "1           1\n", 1),
     "counts 1 arcs not annotated but names 0"),
])
def test_report_parsers_fail_on_unread_layouts(tmp_path, procedure, text, message):
    result = parse_report(tmp_path, procedure, text)
    assert result.returncode == 1
    assert result.stdout.startswith("Error: ") and message in result.stdout


def test_report_parser_names_what_is_not_annotated(tmp_path):
    text = (PARASITICS_GOOD.replace("Found 0 p", "Found 1 p")
            + " u1/Y\n  u2/A\n  y\n").replace("Found 0 u", "Found 1 u")
    text = text.replace("drivers.\nFound 1 p", "drivers.\n a\nFound 1 p")
    result = parse_report(tmp_path, "annotate_parasitics", text)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "Error: SPEF case has no parasitics for the net driven by a",
        "Error: SPEF case leaves u2/A off the net driven by u1/Y",
        "Error: SPEF case leaves y off the net driven by u1/Y",
        "result 3",
    ]


# ---------------------------------------------------------------------------
# Command line with SPEF and SDF
# ---------------------------------------------------------------------------


def annotation_arguments(library, work, sdf=PAIR_SDF) -> list[str]:
    return [str(library), "--design", str(SMALL), "--work", str(work),
            "--netlist", str(PAIR), "--top", "pair", "--spef", str(PAIR_SPEF),
            "--sdf", str(sdf), "--cell-models", str(PAIR_MODELS)]


def test_main_reads_spef_and_sdf(samples_library, tmp_path, capsys):
    assert main(annotation_arguments(samples_library, tmp_path)) == 0
    output = capsys.readouterr().out.splitlines()
    assert [line.split()[1:3] for line in output[1:6]] == [
        ["opensta", "pass"], ["yosys", "pass"], ["linked", "pass"],
        ["annotated", "pass"], ["icarus", "pass"],
    ]
    assert output[6:] == [
        "readers: OpenSTA read pair's SPEF (3 nets) and SDF (2 IOPATH, 3 INTERCONNECT), "
        "every arc annotated (2 cell arcs, 3 net arcs)",
        f"readers: Icarus annotated pair from {PAIR_SDF} with no SDF warning",
    ]
    assert (tmp_path / "annotation" / "bench.v").is_file()


def test_main_fails_on_a_bad_sdf(samples_library, tmp_path, capsys):
    sdf = edited(PAIR_SDF, tmp_path, "(INSTANCE u2)", "(INSTANCE u9)")
    assert main(annotation_arguments(samples_library, tmp_path / "work", sdf)) == 1
    captured = capsys.readouterr()
    assert "readers: OpenSTA failed on pair's SPEF and SDF: Warning 195" in captured.out
    assert f"readers: Icarus failed to annotate pair from {sdf}: vvp: SDF ERROR" in captured.out
    assert "instance u9 not found" in captured.err


def test_main_names_missing_sdf(samples_library, tmp_path, capsys):
    absent = tmp_path / "absent.sdf"
    assert main(annotation_arguments(samples_library, tmp_path, absent)) == 1
    assert f"readers: SDF {absent} does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("drop", ["--netlist", "--top", "--spef", "--sdf", "--cell-models"])
def test_main_refuses_an_incomplete_option_set(tmp_path, capsys, drop):
    arguments = annotation_arguments(TINY, tmp_path / "work")
    index = arguments.index(drop)
    del arguments[index:index + 2]
    with pytest.raises(SystemExit) as caught:
        main(arguments)
    assert caught.value.code == 2
    assert f"given without {drop}, which the SPEF and SDF readers need" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_main_refuses_bad_annotation_arguments(tmp_path, capsys):
    work = tmp_path / "work"
    arguments = annotation_arguments(TINY, work)
    cases = [
        ([str(TINY)] + arguments, "--sdf takes exactly one LIB, not 2"),
        ([item if item != "pair" else "pair top" for item in arguments],
         "not a plain Verilog identifier"),
        ([item if item != str(PAIR_SDF) else str(tmp_path / "a b.sdf") for item in arguments],
         "holds whitespace"),
    ]
    for case, message in cases:
        with pytest.raises(SystemExit) as caught:
            main(case)
        assert caught.value.code == 2
        assert message in capsys.readouterr().err
    assert not work.exists()
