# ---------------------------------------------------------------------------
# test_cells.py
# Netlist generator, cell list, functions and arcs
# ---------------------------------------------------------------------------

import importlib.util
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yoke.cells import (
    CellError,
    CellSpec,
    derive_arcs,
    evaluate,
    function_pins,
    lef_area,
    load_cells,
    parse_function,
    resolve_name,
    truth_table,
)

ROOT      = Path(__file__).resolve().parents[1]
CELLS     = ROOT / "cells"
BAD       = ROOT / "tests" / "cases" / "cells_bad"
GENERATOR = CELLS / "generate.py"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF   = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SEVEN     = ["inv_1", "inv_8", "nand2_1", "nand3_1", "aoi22_1", "xor2_1", "mux2i_1"]


def load_generator():
    spec = importlib.util.spec_from_file_location("cell_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_generator(*args):
    return subprocess.run(
        [sys.executable, str(GENERATOR), *args], capture_output=True, text=True
    )


def pdk_root() -> str:
    return os.environ["PDK_ROOT"]


def spec(function: str, inputs: list[str], output: str = "Y") -> CellSpec:
    ports = [*inputs, "VGND", "VNB", "VPB", "VPWR", output]
    return CellSpec(
        name="case", short="case", namesake="case", ports=ports, inputs=inputs,
        outputs=[output], supplies=["VGND", "VNB", "VPB", "VPWR"],
        functions={output: function}, netlist_path=Path("case.spice"), netlist_text="",
    )


def cell(short: str) -> CellSpec:
    return load_cells(CELLS, [short])[0]


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

KIT_SNIPPET = """* header
.subckt sky130_fd_sc_hd__inv_12 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
+ Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__open A Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
"""


def test_extract_picks_exact_name_and_keeps_continuation():
    generator = load_generator()
    text = generator.extract_subckt(KIT_SNIPPET, "sky130_fd_sc_hd__inv_1")
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR"
    assert text.splitlines()[1] == "+ Y"
    assert text.splitlines()[-1] == ".ends"
    assert "inv_12" not in text

    wide = generator.extract_subckt(KIT_SNIPPET, "sky130_fd_sc_hd__inv_12")
    assert "pfet" not in wide and wide.count("\n") == 3


def test_extract_refuses_missing_or_open_subckt():
    generator = load_generator()
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_4 not found"):
        generator.extract_subckt(KIT_SNIPPET, "sky130_fd_sc_hd__inv_4")
    with pytest.raises(ValueError, match="no .ends"):
        generator.extract_subckt(KIT_SNIPPET, "sky130_fd_sc_hd__open")


def test_swap_pullup_changes_only_the_pfet_name():
    generator = load_generator()
    before = generator.extract_subckt(KIT_SNIPPET, "sky130_fd_sc_hd__inv_1")
    after = generator.swap_pullup(before)
    assert "pfet_01v8_hvt" not in after
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u" in after
    assert [line for line in after.splitlines() if "nfet" in line] == [
        line for line in before.splitlines() if "nfet" in line
    ]
    with pytest.raises(ValueError, match="pfet_01v8_hvt"):
        generator.swap_pullup(".subckt x A Y\nX0 A Y sky130_fd_pr__nfet_01v8\n.ends\n")


def test_generated_files_match_kit_and_are_committed(tmp_path):
    generator = load_generator()
    written = generator.generate(None, pdk_root(), tmp_path)
    assert len(written) == 7
    kit = (Path(pdk_root()) / KIT_SPICE).read_text()

    for path in written:
        text = path.read_text()
        assert text == (CELLS / path.name).read_text(), f"{path.name} differs from the committed file"
        assert text.startswith("* ")
        assert f"$PDK_ROOT/{KIT_SPICE}" in text and "do not edit" in text
        assert str(Path(pdk_root())) not in text

        name = path.stem
        kit_block = generator.extract_subckt(kit, name).splitlines()
        body = text[text.index(".subckt"):].splitlines()
        assert body[0] == kit_block[0], "port order changed"
        assert "sky130_fd_pr__pfet_01v8_hvt" not in text
        assert body.count("") == 0 and len(body) == len(kit_block)
        for mine, theirs in zip(body, kit_block):
            assert mine == theirs.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
        assert sum("pfet_01v8_hvt" in line for line in kit_block) == sum(
            "sky130_fd_pr__pfet_01v8 " in line for line in body
        ) > 0


def test_generator_accepts_short_and_full_names(tmp_path):
    result = run_generator("--pdk-root", pdk_root(), "--out", str(tmp_path), "aoi22_1", "sky130_fd_sc_hd__inv_1")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "sky130_fd_sc_hd__a22oi_1.spice", "sky130_fd_sc_hd__inv_1.spice",
    ]


def test_generator_refuses_unknown_cell_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = run_generator("--pdk-root", pdk_root(), "--out", str(out), "inv_1", "nor9_1")
    assert result.returncode == 2
    assert "nor9_1" in result.stderr
    assert not out.exists()


def test_generator_refuses_kit_path_of_unknown_kit(tmp_path):
    out = tmp_path / "out"
    result = run_generator("--pdk-root", str(tmp_path / "nokit"), "--out", str(out))
    assert result.returncode == 2
    assert "nokit" in result.stderr and "not found" in result.stderr
    assert not out.exists()


# ---------------------------------------------------------------------------
# Boolean functions
# ---------------------------------------------------------------------------

OPERATORS = [
    ("A&B", lambda a, b: a & b),
    ("A*B", lambda a, b: a & b),
    ("A|B", lambda a, b: a | b),
    ("A+B", lambda a, b: a | b),
    ("A^B", lambda a, b: a ^ b),
    ("!A", lambda a, b: 1 - a),
    ("A'", lambda a, b: 1 - a),
    ("!(A|B)", lambda a, b: 1 - (a | b)),
    ("!A|B", lambda a, b: (1 - a) | b),
    ("(A&B)'", lambda a, b: 1 - (a & b)),
    ("A & 1", lambda a, b: a),
    ("B | 0", lambda a, b: b),
    ("0", lambda a, b: 0),
    ("1", lambda a, b: 1),
]


@pytest.mark.parametrize("function, reference", OPERATORS)
def test_evaluate_operators(function, reference):
    for a, b in itertools.product((0, 1), repeat=2):
        assert evaluate(function, {"A": a, "B": b}) == reference(a, b), (function, a, b)


def test_evaluate_precedence():
    # Or binds loosest, then and, then xor
    assert evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("A&B|C", {"A": 0, "B": 1, "C": 1}) == 1
    assert evaluate("A&B^C", {"A": 0, "B": 1, "C": 1}) == 0
    assert evaluate("A^B&C", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("!A&B", {"A": 0, "B": 0}) == 0


@pytest.mark.parametrize(
    "function", ["", "   ", "A&", "(A&B", "A&B)", "A B", "A&&B", "A$B", "2&A", "!", "()", "A!"]
)
def test_evaluate_refuses_garbled(function):
    with pytest.raises(CellError):
        evaluate(function, {"A": 1, "B": 0})


def test_evaluate_refuses_missing_pin_and_bad_level():
    with pytest.raises(CellError, match="C"):
        evaluate("A&C", {"A": 1, "B": 0})
    with pytest.raises(CellError, match="B"):
        evaluate("A&B", {"A": 1, "B": 2})


def test_parse_tree_and_pins():
    assert parse_function("A ^ B & C") == ("and", ("xor", ("pin", "A"), ("pin", "B")), ("pin", "C"))
    assert parse_function("A' + 1") == ("or", ("not", ("pin", "A")), ("const", 1))
    assert function_pins("(!A1&S) | (!A0&!S)") == ["A1", "S", "A0"]


@pytest.mark.parametrize(
    "function, message",
    [
        ("A$B", "function 'A$B' has an unsupported character '$' at 1"),
        ("  ", "function '  ' is empty"),
        ("!(A", "function '!(A' has an unclosed bracket at 1"),
        ("(A))", "function '(A))' closes a bracket at 3 that was never opened"),
        ("(A B)", "function '(A B)' has an unexpected 'B' at 3"),
        ("A&2", "function 'A&2' has constant 2"),
    ],
)
def test_parse_messages_name_the_function(function, message):
    with pytest.raises(CellError, match=re.escape(message)):
        parse_function(function)


def test_truth_table_binary_order():
    rows = truth_table(cell("nand2_1"))
    assert [vector for vector, _ in rows] == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1},
    ]
    assert [outputs["Y"] for _, outputs in rows] == [1, 1, 1, 0]

    rows = truth_table(spec("A&!B", ["A", "B"]))
    assert [outputs["Y"] for _, outputs in rows] == [0, 0, 1, 0]
    rows = truth_table(spec("!A&B", ["A", "B"]))
    assert [outputs["Y"] for _, outputs in rows] == [0, 1, 0, 0]


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------


def test_inverter_has_one_negative_arc():
    arcs = derive_arcs(cell("inv_1"))
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.related_pin, arc.pin, arc.sense) == ("A", "Y", "negative_unate")
    assert arc.side_states == [{}] and arc.when is None and arc.sdf_cond is None


def test_nand3_side_states():
    arcs = derive_arcs(cell("nand3_1"))
    assert [arc.related_pin for arc in arcs] == ["A", "B", "C"]
    assert arcs[0].side_states == [{"B": 1, "C": 1}]
    assert arcs[2].side_states == [{"A": 1, "B": 1}]
    assert all(arc.sense == "negative_unate" and arc.when is None for arc in arcs)


def test_aoi22_three_side_states():
    arcs = derive_arcs(cell("aoi22_1"))
    assert [arc.related_pin for arc in arcs] == ["A1", "A2", "B1", "B2"]
    assert arcs[0].side_states == [
        {"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0},
    ]
    assert all(len(arc.side_states) == 3 and arc.sense == "negative_unate" for arc in arcs)


def test_xor_splits_by_sense():
    arcs = derive_arcs(cell("xor2_1"))
    summary = [(arc.related_pin, arc.sense, arc.when, arc.sdf_cond) for arc in arcs]
    assert summary == [
        ("A", "negative_unate", "B", "B == 1'b1"),
        ("A", "positive_unate", "!B", "B == 1'b0"),
        ("B", "negative_unate", "A", "A == 1'b1"),
        ("B", "positive_unate", "!A", "A == 1'b0"),
    ]


def test_xnor_reverses_the_xor_senses():
    arcs = derive_arcs(spec("(A&B)|(!A&!B)", ["A", "B"]))
    assert [(arc.sense, arc.when) for arc in arcs[:2]] == [
        ("negative_unate", "!B"), ("positive_unate", "B"),
    ]


def test_mux2i_select_has_two_arcs():
    arcs = derive_arcs(cell("mux2i_1"))
    assert [(arc.related_pin, arc.sense, len(arc.side_states)) for arc in arcs] == [
        ("A0", "negative_unate", 2), ("A1", "negative_unate", 2),
        ("S", "negative_unate", 1), ("S", "positive_unate", 1),
    ]
    assert (arcs[2].when, arcs[2].sdf_cond) == ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1")
    assert (arcs[3].when, arcs[3].sdf_cond) == ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0")


def test_plain_mux_reverses_the_select_states():
    arcs = derive_arcs(spec("(A0&!S)|(A1&S)", ["A0", "A1", "S"]))
    select = [arc for arc in arcs if arc.related_pin == "S"]
    assert [(arc.sense, arc.side_states) for arc in select] == [
        ("negative_unate", [{"A0": 1, "A1": 0}]), ("positive_unate", [{"A0": 0, "A1": 1}]),
    ]
    assert [arc.sense for arc in arcs if arc.related_pin != "S"] == ["positive_unate"] * 2


def test_several_states_join_into_one_condition():
    arcs = derive_arcs(spec("A^B^C", ["A", "B", "C"]))
    negative, positive = arcs[0], arcs[1]
    assert negative.side_states == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert negative.when == "(!B&C)|(B&!C)"
    assert negative.sdf_cond == "(B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)"
    assert positive.when == "(!B&!C)|(B&C)"
    for arc in arcs:
        for state in arc.side_states:
            assert evaluate(arc.when, state) == 1


def test_input_without_effect_has_no_arc():
    arcs = derive_arcs(spec("!A", ["A", "B"]))
    assert [arc.related_pin for arc in arcs] == ["A"]
    assert arcs[0].side_states == [{"B": 0}, {"B": 1}]


# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------


def test_load_all_seven():
    cells = load_cells(CELLS)
    assert [spec.short for spec in cells] == SEVEN
    aoi = cells[4]
    assert aoi.name == "sky130_fd_sc_hd__a22oi_1" and aoi.namesake == aoi.name
    assert aoi.ports == ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert aoi.inputs == ["A1", "A2", "B1", "B2"] and aoi.outputs == ["Y"]
    assert aoi.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert aoi.netlist_path == CELLS / "sky130_fd_sc_hd__a22oi_1.spice"
    assert ".subckt sky130_fd_sc_hd__a22oi_1" in aoi.netlist_text
    assert cells[5].functions == {"X": "(A&!B)|(!A&B)"}


def test_load_named_cells_in_given_order():
    assert [c.short for c in load_cells(CELLS, ["aoi22_1", "sky130_fd_sc_hd__inv_1"])] == ["aoi22_1", "inv_1"]
    assert [c.short for c in load_cells(CELLS, ["inv_1", "aoi22_1"])] == ["inv_1", "aoi22_1"]
    with pytest.raises(CellError, match="nor9_1"):
        load_cells(CELLS, ["inv_1", "nor9_1"])
    with pytest.raises(CellError, match="empty"):
        load_cells(CELLS, [])


def test_functions_match_kit_truth():
    # Written functions against the expected gate behaviour
    expected = {
        "inv_8": lambda v: 1 - v["A"],
        "nand3_1": lambda v: 1 - (v["A"] & v["B"] & v["C"]),
        "aoi22_1": lambda v: 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"])),
        "xor2_1": lambda v: v["A"] ^ v["B"],
        "mux2i_1": lambda v: 1 - (v["A1"] if v["S"] else v["A0"]),
    }
    for short, reference in expected.items():
        for vector, outputs in truth_table(cell(short)):
            assert list(outputs.values()) == [reference(vector)], (short, vector)


def test_resolve_name():
    assert resolve_name("aoi22_1", CELLS) == "sky130_fd_sc_hd__a22oi_1"
    assert resolve_name("sky130_fd_sc_hd__a22oi_1", CELLS) == "sky130_fd_sc_hd__a22oi_1"
    assert resolve_name("inv_8", load_cells(CELLS)) == "sky130_fd_sc_hd__inv_8"
    assert resolve_name("inv_1", [{"name": "full_inv", "short": "inv_1"}]) == "full_inv"
    with pytest.raises(CellError, match="a22oi_1"):
        resolve_name("a22oi_1", CELLS)
    with pytest.raises(CellError, match="nokit"):
        resolve_name("inv_1", BAD / "nokit")


@pytest.mark.parametrize(
    "case, message",
    [
        ("nokit", "cell folder .*nokit not found"),
        ("no_toml", "cells.toml not found"),
        ("garbled_toml", "does not parse"),
        ("missing_netlist", "sky130_fd_sc_hd__inv_1.spice of cell inv_1 not found"),
        ("wrong_ports", "ports Y VGND VNB VPB VPWR A"),
        ("wrong_name", "defines sky130_fd_sc_hd__inv_2"),
        ("unknown_pin", "names Z"),
        ("garbled_function", "unclosed"),
    ],
)
def test_load_refuses_bad_folder(case, message):
    with pytest.raises(CellError, match=message):
        load_cells(BAD / case)


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------


def test_kit_area_of_inv_1():
    text = (Path(pdk_root()) / KIT_LEF).read_text()
    block = text[text.index("MACRO sky130_fd_sc_hd__inv_1\n"):]
    width, height = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block).groups())
    area = lef_area("sky130_fd_sc_hd__inv_1", pdk_root())
    assert area > 0
    assert area == pytest.approx(width * height, rel=1e-12, abs=0.0)


def test_area_picks_exact_macro():
    case_root = str(BAD / "pdk")
    assert lef_area("sky130_fd_sc_hd__inv_1", case_root) == pytest.approx(1.38 * 2.72, abs=1e-9)
    assert lef_area("sky130_fd_sc_hd__inv_12", case_root) == pytest.approx(5.52 * 2.72, abs=1e-9)
    assert lef_area("sky130_fd_sc_hd__inv_2", case_root) == pytest.approx(1.84 * 2.72, abs=1e-9)
    assert lef_area("case_thin", case_root) == pytest.approx(0.001 * 2.72, abs=1e-9)


@pytest.mark.parametrize(
    "macro, message",
    [
        ("case_flat", "size of 0.0 by 2.72"),
        ("case_nosize", "no SIZE"),
        ("case_garbled", "garbled SIZE"),
        ("sky130_fd_sc_hd__inv_4", "no macro sky130_fd_sc_hd__inv_4"),
    ],
)
def test_area_refuses_bad_macro(macro, message):
    with pytest.raises(CellError, match=message):
        lef_area(macro, str(BAD / "pdk"))


def test_area_refuses_missing_kit(monkeypatch, tmp_path):
    with pytest.raises(CellError, match="nokit"):
        lef_area("sky130_fd_sc_hd__inv_1", str(tmp_path / "nokit"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CellError, match="PDK_ROOT"):
        lef_area("sky130_fd_sc_hd__inv_1")
