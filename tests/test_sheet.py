# ---------------------------------------------------------------------------
# test_sheet.py
# Datasheet histograms and delay plots on a small case
# ---------------------------------------------------------------------------

import contextlib
import csv
import hashlib
import io
import json
import shutil
from pathlib import Path

import pytest

from yoke import cli
from yoke.sheet import BIN_WIDTH, bin_index, main, median, summary

# The case holds two made-up Liberty files and a reference CSV and report.json
# cut down by hand to a few entries, in the formats of sign-off 1.6c.
CASE = Path(__file__).parent / "cases" / "sheet" / "built"
REFERENCE = Path("signoff") / "yoke" / "models" / "reference.tt_025C_1v80.csv"
REPORT = Path("signoff") / "yoke" / "report.json"
LAST_ITEM = "sky130_fd_sc_hd__xor2_1/tt_025C_1v80/slew/A-X@!B/fall/between"
KIT_ROWS = 7
DIRECT_ITEMS = 6


def read_rows(path: Path) -> list[dict]:
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by yoke sheet")
    return list(csv.DictReader(lines[1:]))


def copy_case(tmp_path: Path) -> Path:
    build = tmp_path / "built"
    shutil.copytree(CASE, build)
    return build


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("sheet")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = main(CASE, None, out)
    return status, out, printed.getvalue()


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------


def test_known_kit_entry_in_class_and_bin(sheet):
    status, out, _ = sheet
    assert status == 0

    # inv_1 A-Y cell_rise at index 0 0: own 57 ps, kit 50 ps, so +14%
    rows = read_rows(out / "histograms" / "delay_rise_negative_unate.kit.csv")
    row = next(row for row in rows if row["cell"] == "sky130_fd_sc_hd__inv_1" and row["point"] == "0 0")
    assert float(row["error_pct"]) == pytest.approx(14.0, abs=1e-7)
    assert bin_index(14.0, BIN_WIDTH["kit"]) == 5
    assert float(row["bin_low_pct"]) == 12.5


def test_known_direct_entries(sheet):
    _, out, _ = sheet

    # inv_1 A-Y rise: table 100.6 ps, ngspice 100 ps, so +0.6%
    rows = read_rows(out / "histograms" / "delay_rise_negative_unate.ngspice.csv")
    assert len(rows) == 1
    assert float(rows[0]["error_pct"]) == pytest.approx(0.6, abs=1e-7)
    assert float(rows[0]["bin_low_pct"]) == 0.5

    # xor2_1 A-X@B fall over side states 76.2 to 77.9 ps is held to the slower one
    rows = read_rows(out / "histograms" / "delay_fall_negative_unate.ngspice.csv")
    row = next(row for row in rows if row["arc"] == "A-X@B")
    assert float(row["ngspice_ps"]) == 77.9
    assert float(row["error_pct"]) == pytest.approx(100.0 * (77.0 - 77.9) / 77.9, abs=1e-4)


def test_class_counts_add_up(sheet):
    _, out, printed = sheet
    rows = read_rows(out / "classes.csv")
    counts = {"kit": 0, "ngspice": 0}
    for row in rows:
        counts[row["source"]] += int(row["count"])
    assert counts == {"kit": KIT_ROWS, "ngspice": DIRECT_ITEMS}
    assert len(printed.splitlines()) == len(rows) + 1
    assert (out / "histograms" / "transition_fall_positive_unate.kit.png").stat().st_size > 0


def test_delay_plot_per_arc_and_table(sheet):
    _, out, _ = sheet
    names = {path.name for path in (out / "delay").rglob("*.png")}
    assert len(names) == 6
    assert "A-X_when_not_B.cell_fall.png" in names

    rows = read_rows(out / "delay" / "sky130_fd_sc_hd__inv_1" / "A-Y.cell_rise.csv")
    assert len(rows) == 4
    assert float(rows[0]["cell_rise_ps"]) == pytest.approx(15.0, abs=1e-6)
    assert float(rows[3]["cell_rise_ps"]) == pytest.approx(1380.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Median and worst
# ---------------------------------------------------------------------------


def test_median_in_both_orders():
    assert median([1.0, 9.0, 4.0]) == 4.0
    assert median([4.0, 9.0, 1.0]) == 4.0
    assert median([2.0, 10.0, 3.0, 4.0]) == 3.5
    assert median([4.0, 3.0, 10.0, 2.0]) == 3.5


def test_worst_in_both_orders():
    assert summary([-7.0, 5.0])["worst_abs"] == 7.0
    assert summary([5.0, -7.0])["worst_abs"] == 7.0
    assert summary([5.0, -7.0, 1.0])["median_abs"] == 5.0


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------


def test_report_without_arcs_fails(tmp_path, capsys):
    build = copy_case(tmp_path)
    report = json.loads((build / REPORT).read_text())
    del report["checks"]["arcs"]
    (build / REPORT).write_text(json.dumps(report))

    assert main(build, None, tmp_path / "sheet") == 1
    error = capsys.readouterr().err
    assert error.startswith("yoke sheet: ")
    assert "report.json has no arcs check" in error


@pytest.mark.parametrize("target, old, new, message", [
    (REFERENCE, ",80.4,", ",8O.4,", "line 5: own_ps '8O.4' is not a number"),
    (REFERENCE, ",kit_ps", ",kit", "has no column kit_ps"),
    (REPORT, '"table_ps": 42.4, ', "", f"arcs item 7 ({LAST_ITEM}) has no table_ps"),
])
def test_garbled_input_fails(tmp_path, capsys, target, old, new, message):
    build = copy_case(tmp_path)
    text = (build / target).read_text()
    assert old in text
    (build / target).write_text(text.replace(old, new, 1))

    assert main(build, None, tmp_path / "sheet") == 1
    assert message in capsys.readouterr().err


def test_missing_reference_fails(tmp_path, capsys):
    build = copy_case(tmp_path)
    (build / REFERENCE).unlink()

    assert main(build, None, tmp_path / "sheet") == 1
    assert f"reference CSV {build / REFERENCE} not found" in capsys.readouterr().err
    assert not (tmp_path / "sheet").exists()


def test_ring_table_needs_its_netlist(tmp_path, capsys):
    assert main(CASE, tmp_path / "ro", tmp_path / "sheet") == 1
    assert capsys.readouterr().err == f"yoke sheet: ring netlist {tmp_path / 'ro'} (--ro) not found\n"
    assert not (tmp_path / "sheet").exists()


# ---------------------------------------------------------------------------
# Output folder
# ---------------------------------------------------------------------------


def run_quietly(out: Path) -> int:
    with contextlib.redirect_stdout(io.StringIO()):
        return main(CASE, None, out)


def test_second_run_replaces_only_its_own_files(tmp_path):
    out = tmp_path / "sheet"
    assert run_quietly(out) == 0
    stale = out / "delay" / "sky130_fd_sc_hd__gone" / "A-Y.cell_rise.csv"
    stale.parent.mkdir()
    shutil.copy(out / "classes.csv", stale)
    beside = out / "notes.txt"
    beside.write_text("kept\n")

    assert run_quietly(out) == 0
    assert not stale.parent.exists()
    assert beside.read_text() == "kept\n"
    assert len(list((out / "delay").rglob("*.png"))) == 6


@pytest.mark.parametrize("name", ["delay/mine.png", "histograms/mine.csv", "delay/extra/mine.txt", "classes.csv"])
def test_folder_with_other_files_is_refused_and_kept(tmp_path, capsys, name):
    out = tmp_path / "sheet"
    assert run_quietly(out) == 0
    foreign = out / name
    foreign.parent.mkdir(parents=True, exist_ok=True)
    foreign.write_text("a file of somebody else\n")
    before = sorted(path for path in out.rglob("*"))

    assert main(CASE, None, out) == 1
    assert f"yoke sheet: {foreign} was not written by yoke sheet" in capsys.readouterr().err
    assert sorted(path for path in out.rglob("*")) == before
    assert foreign.read_text() == "a file of somebody else\n"


def test_output_that_is_a_file_is_refused_and_kept(tmp_path, capsys):
    out = tmp_path / "sheet"
    out.write_text("kept\n")

    assert main(CASE, None, out) == 2
    assert capsys.readouterr().err == (f"yoke sheet: -o {out} names a file, not a folder; give a folder for the "
                                       f"histograms and delay plots (the default is {CASE / 'sheet'})\n")
    assert out.read_text() == "kept\n"


def test_output_under_a_file_is_refused(tmp_path, capsys):
    holder = tmp_path / "notes.txt"
    holder.write_text("kept\n")
    out = holder / "sheet"

    assert main(CASE, None, out) == 2
    assert capsys.readouterr().err == (f"yoke sheet: -o {out} cannot be made, because {holder} is a file, not a "
                                       "folder; give a folder whose parents are folders\n")
    assert holder.read_text() == "kept\n"


def test_output_that_cannot_be_written_is_refused(capsys):
    # /proc takes no new folder, even for root
    out = Path("/proc/yoke_sheet/sheet")
    assert main(CASE, None, out) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"yoke sheet: -o {out} cannot be written (")
    assert error.endswith("); give a folder that can be written\n")


def test_folders_made_for_a_failed_probe_are_removed(tmp_path, monkeypatch, capsys):
    write_text = Path.write_text

    def refuse_probe(self, *arguments, **options):
        if self.name.startswith(".probe."):
            raise PermissionError(13, "Permission denied")
        return write_text(self, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", refuse_probe)
    out = tmp_path / "made" / "sheet"
    assert main(CASE, None, out) == 2
    assert capsys.readouterr().err == (f"yoke sheet: -o {out} cannot be written (Permission denied); give a "
                                       "folder that can be written\n")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, kind", [("histograms", "file"), ("delay", "file"), ("classes.csv", "folder")])
def test_file_or_folder_in_the_place_of_an_output_is_refused(tmp_path, capsys, name, kind):
    out = tmp_path / "sheet"
    out.mkdir()
    if kind == "file":
        (out / name).write_text("kept\n")
        expected = f"{out / name} is not a folder, where yoke sheet writes its {name} folder"
    else:
        (out / name).mkdir()
        expected = f"{out / name} is a folder, where yoke sheet writes classes.csv"
    before = sorted(out.rglob("*"))

    assert main(CASE, None, out) == 2
    assert capsys.readouterr().err == f"yoke sheet: {expected}; move it or give another -o\n"
    assert sorted(out.rglob("*")) == before


def test_command_line_refuses_an_output_file(tmp_path, capsys):
    out = tmp_path / "sheet.png"
    out.write_text("kept\n")
    assert cli.main(["sheet", str(CASE), "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"yoke sheet: -o {out} names a file, not a folder")
    assert "Not a directory" not in error
    assert out.read_text() == "kept\n"


# ---------------------------------------------------------------------------
# Ring period table over corners
# ---------------------------------------------------------------------------


RO = Path(__file__).parents[1] / "ring" / "ro11.v"


def digest(path: Path) -> str:
    return "sha256 " + hashlib.sha256(path.read_bytes()).hexdigest()


def ring_corner(build: Path, corner: str, periods=(500.0, 510.0), left_out: str | None = None) -> None:
    """A built corner with its report and the ring check's result, as the check writes it."""
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    if not any(folder.glob("sky130_fd_sc_hd__*.lib")):
        (folder / "sky130_fd_sc_hd__inv_1.lib").write_text('library ("inv_1") { }\n')
    report = folder / "report.md"
    report.write_text(f"# Characterisation report, {corner}\n")
    result = {"corner": corner, "netlist": str(RO), "netlist_digest": digest(RO), "build": str(folder),
              "report": str(report), "report_digest": digest(report), "commit": "0" * 40}
    if left_out is not None:
        result.update(verdict="left out", left_out=[left_out], pending=f"ring:liberty:{corner}/present")
    else:
        sdf = build / "sdf" / corner / "ro11.sdf"
        sdf.parent.mkdir(parents=True, exist_ok=True)
        sdf.write_text(f"(DELAYFILE (DESIGN \"ro11\") (PROCESS \"{corner[:2]}\"))\n")
        icarus, ngspice = periods
        result.update(verdict="pass", icarus_period_ps=icarus, ngspice_period_ps=ngspice,
                      difference_pct=100.0 * (icarus - ngspice) / ngspice, hand_sum_ps=icarus, sdf=str(sdf),
                      sdf_digest=digest(sdf))
    path = build / "ring" / corner / "ring.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


@pytest.fixture
def corners(tmp_path):
    build = copy_case(tmp_path)
    for corner, periods in (("ff_025C_1v95", (470.0, 472.0)), ("tt_130C_1v80", (600.0, 590.0)),
                            ("tt_125C_1v80", (598.0, 589.0)), ("ss_025C_1v95", (597.811, 612.748)),
                            ("tt_025C_1v80", (577.482, 592.681)), ("ss_025C_1v60", (837.0, 877.0)),
                            ("tt_n40C_1v80", (560.0, 575.0))):
        ring_corner(build, corner, periods)
    return build


def test_ring_table_rows_in_corner_order_with_the_extrapolated_mark(corners, tmp_path, capsys):
    assert main(corners, RO, tmp_path / "sheet") == 0
    rows = read_rows(tmp_path / "sheet" / "ring_period.csv")
    assert [(row["corner"], row["extrapolated"]) for row in rows] == [
        ("tt_n40C_1v80", "no"), ("tt_025C_1v80", "no"), ("tt_125C_1v80", "no"), ("tt_130C_1v80", "yes"),
        ("ss_025C_1v60", "no"), ("ss_025C_1v95", "no"), ("ff_025C_1v95", "no")]
    assert rows[1]["icarus_period_ps"] == "577.482" and rows[1]["difference_pct"] == "-2.564"
    assert rows[1]["report"] == str(corners / "tt_025C_1v80" / "report.md")

    markdown = (tmp_path / "sheet" / "ring_period.md").read_text()
    assert "| tt_130C_1v80 (extrapolated) | 600.000 | 590.000 | +1.695% | 600.000 |" in markdown
    assert "| tt_125C_1v80 | 598.000 |" in markdown
    assert "A corner marked extrapolated lies outside -40 to 125 C." in markdown
    printed = capsys.readouterr().out
    assert printed.index("tt_130C_1v80 (extrapolated)") < printed.index("ss_025C_1v60 ")


def test_left_out_corner_is_a_row_that_says_why(corners, tmp_path):
    reason = "sky130_fd_sc_hd__nand3_1 A->Y fall of u_nand is left out at ss_025C_1v60: near delay -6.20%"
    ring_corner(corners, "ss_025C_1v60", left_out=reason)
    assert main(corners, RO, tmp_path / "sheet") == 0
    row = next(row for row in read_rows(tmp_path / "sheet" / "ring_period.csv") if row["corner"] == "ss_025C_1v60")
    assert row["left_out"] == reason
    assert [row[name] for name in ("icarus_period_ps", "ngspice_period_ps", "difference_pct", "hand_sum_ps",
                                   "sdf")] == [""] * 5
    assert f"| ss_025C_1v60 | left out: {reason} | | | |" in (tmp_path / "sheet" / "ring_period.md").read_text()


def test_markdown_holds_every_row_of_the_csv(corners, tmp_path):
    ring_corner(corners, "ss_025C_1v60", left_out="nand3_1 is missing from the corner library, 12.5% off")
    assert main(corners, RO, tmp_path / "sheet") == 0
    rows = read_rows(tmp_path / "sheet" / "ring_period.csv")
    lines = [line for line in (tmp_path / "sheet" / "ring_period.md").read_text().splitlines()
             if line.startswith("| ") and not line.startswith("| Corner ")]
    assert len(lines) == len(rows) == 7
    for row, line in zip(rows, lines):
        assert line.startswith(f"| {row['corner']} ")
        shown = [row[name] for name in ("icarus_period_ps", "ngspice_period_ps", "hand_sum_ps", "left_out", "sdf",
                                        "build", "report", "commit") if row[name]]
        if row["difference_pct"]:
            shown.append(f"{float(row['difference_pct']):+.3f}%")
        assert all(value in line for value in shown), (row, line)


def test_built_corner_without_its_result_is_named(corners, tmp_path, capsys):
    (corners / "ring" / "ss_025C_1v95" / "ring.json").unlink()
    assert main(corners, RO, tmp_path / "sheet") == 1
    assert f"no ring result {corners / 'ring' / 'ss_025C_1v95' / 'ring.json'} for the built corner ss_025C_1v95;" \
        in capsys.readouterr().err
    assert not (tmp_path / "sheet" / "ring_period.csv").exists()


def test_result_of_a_rebuilt_corner_is_refused(corners, tmp_path, capsys):
    (corners / "ss_025C_1v60" / "report.md").write_text("# Characterisation report, ss_025C_1v60, again\n")
    assert main(corners, RO, tmp_path / "sheet") == 1
    assert "at ss_025C_1v60 was made from another build of the corner" in capsys.readouterr().err


def test_result_of_another_sdf_is_refused(corners, tmp_path, capsys):
    (corners / "sdf" / "ff_025C_1v95" / "ro11.sdf").write_text("(DELAYFILE (DESIGN \"ro11\"))\n")
    assert main(corners, RO, tmp_path / "sheet") == 1
    assert "at ff_025C_1v95 was made from the SDF" in capsys.readouterr().err


def test_corner_folder_named_as_no_corner_is_refused(corners, tmp_path, capsys):
    (corners / "nokit").mkdir()
    (corners / "nokit" / "sky130_fd_sc_hd__inv_1.lib").write_text('library ("inv_1") { }\n')
    assert main(corners, RO, tmp_path / "sheet") == 1
    assert "corner folder nokit holds Liberty files, but its name is not a corner name" in capsys.readouterr().err
