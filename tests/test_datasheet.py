# ---------------------------------------------------------------------------
# test_datasheet.py
# Datasheet PDF of a small build
# ---------------------------------------------------------------------------

import contextlib
import csv
import hashlib
import io
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from matplotlib.figure import Figure

from yoke import cli, datasheet
from yoke.sheet import main, ring_table

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "sheet" / "built"
EXTRA = ROOT / "tests" / "cases" / "sheet" / "datasheet"
CELLS = ROOT / "cells"
RO = ROOT / "ring" / "ro11.v"
SPEF = ROOT / "ring" / "ro11.spef"
INV = CASE / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
NAND = EXTRA / "sky130_fd_sc_hd__nand3_1.lib"
NAMED = "nand3_1_A_B1C1_20ps_R500_Cn20f_Cf480f.json"

# Made-up periods of the ring in ps, Icarus and ngspice
PERIODS = {
    "tt_025C_1v60": (702.954, 731.226),
    "tt_025C_1v80": (577.482, 592.681),
    "tt_025C_1v95": (517.399, 525.771),
    "ss_025C_1v60": (837.581, 877.328),
    "ss_025C_1v80": (675.456, 697.813),
    "ff_025C_1v80": (522.420, 525.892),
}


def digest(path: Path) -> str:
    return "sha256 " + hashlib.sha256(path.read_bytes()).hexdigest()


def add_corner(build: Path, corner: str, periods: tuple[float, float]) -> None:
    """A built corner with its report, SDF and the ring check's result, as the check writes it."""
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    if not any(folder.glob("sky130_fd_sc_hd__*.lib")):
        shutil.copy(INV, folder)
    report = folder / "report.md"
    report.write_text(f"# Characterisation report, {corner}\n")
    sdf = folder / "ro11.sdf"
    sdf.write_text(f"(DELAYFILE (DESIGN \"ro11\") (PROCESS \"{corner[:2]}\"))\n")
    icarus, ngspice = periods
    result = {"corner": corner, "verdict": "pass", "netlist": str(RO), "netlist_digest": digest(RO),
              "build": str(folder), "report": str(report), "report_digest": digest(report), "commit": "0" * 40,
              "icarus_period_ps": icarus, "ngspice_period_ps": ngspice,
              "difference_pct": 100.0 * (icarus - ngspice) / ngspice, "hand_sum_ps": icarus,
              "spef": str(SPEF), "sdf": str(sdf), "sdf_digest": digest(sdf)}
    path = build / "ring" / corner / "ring.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


def make_build(tmp_path: Path, extra: dict | None = None) -> Path:
    build = tmp_path / "built"
    shutil.copytree(CASE, build)
    for corner in ("tt_025C_1v80", "ss_025C_1v60"):
        (build / corner).mkdir(exist_ok=True)
        shutil.copy(NAND, build / corner)
        shutil.copy(INV, build / corner)
        named = build / "wave" / corner / "named"
        named.mkdir(parents=True)
        shutil.copy(EXTRA / "named" / f"{corner}.{NAMED}", named / NAMED)
    for corner, periods in {**PERIODS, **(extra or {})}.items():
        add_corner(build, corner, periods)
    return build


def run(build: Path, out: Path, pending: Path = EXTRA / "pending") -> tuple[int, str, str]:
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = main(build, RO, out, cells=CELLS, pending=pending, left_out=EXTRA / "left_out", pdf=True)
    return status, printed.getvalue(), errors.getvalue()


def read_rows(path: Path) -> list[dict]:
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by yoke sheet")
    return list(csv.DictReader(lines[1:]))


def pdf_pages(path: Path) -> list[str]:
    """Text of each page, as pdftotext reads it; a missing pdftotext fails the test."""
    tool = shutil.which("pdftotext")
    assert tool is not None, "pdftotext not found; install poppler-utils (apt-get install -y poppler-utils)"
    text = subprocess.run([tool, str(path), "-"], capture_output=True, text=True, check=True).stdout
    return text.split("\f")


def flat(text: str) -> str:
    return " ".join(text.split())


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    build = make_build(folder, {"tt_130C_1v80": (640.0, 655.0)})
    out = folder / "sheet"
    status, printed, errors = run(build, out)
    assert (status, errors) == (0, "")
    return build, out, printed


# ---------------------------------------------------------------------------
# Sections and figures
# ---------------------------------------------------------------------------


def test_pdf_holds_the_six_sections_in_order(sheet):
    _, out, printed = sheet
    lines = [line.strip() for line in "\n".join(pdf_pages(out / "datasheet.pdf")).splitlines()]
    titles = [f"{number} {title}" for number, title in enumerate(datasheet.SECTIONS, start=1)]
    assert [line for line in lines if line in titles] == titles
    assert "datasheet.pdf (" in printed


def test_period_point_at_tt_1v80_equals_the_table(sheet):
    build, out, _ = sheet
    table = next(row for row in read_rows(out / "ring_period.csv") if row["corner"] == "tt_025C_1v80")

    figure = Figure()
    datasheet.period_figure(figure, (0.0, 0.0, 1.0, 1.0), ring_table(build, RO), "ro11")
    line = next(line for line in figure.axes[0].get_lines() if line.get_label() == "tt, 25 C, Icarus")
    points = dict(zip(line.get_xdata(), line.get_ydata()))
    assert points[1.8] == pytest.approx(float(table["icarus_period_ps"]), abs=1e-6)

    data = next(path for path in (out / "datasheet").glob("figure_*_period_supply.csv"))
    row = next(row for row in read_rows(data) if row["corner"] == "tt_025C_1v80")
    assert float(row["icarus_period_ps"]) == pytest.approx(float(table["icarus_period_ps"]), abs=1e-6)
    assert float(row["bound_low_ps"]) == pytest.approx(0.9 * float(table["ngspice_period_ps"]), abs=1e-3)


def test_extrapolated_corner_is_marked_wherever_it_appears(sheet):
    _, out, _ = sheet
    pages = [flat(page) for page in pdf_pages(out / "datasheet.pdf")]
    showing = [page for page in pages if "tt_130C_1v80" in page]
    assert len(showing) >= 3
    for page in showing:
        assert "tt_130C_1v80 (extrapolated)" in page
    assert any("Delay against load at tt_130C_1v80 (extrapolated)" in page for page in pages)
    assert any("tt, 130 C (extrapolated), Icarus" in page for page in pages)
    row = next(row for row in read_rows(next((out / "datasheet").glob("figure_*_period_supply.csv")))
               if row["corner"] == "tt_130C_1v80")
    assert row["extrapolated"] == "yes"


def test_pending_section_holds_every_row_word_for_word(sheet):
    _, out, _ = sheet
    pages = pdf_pages(out / "datasheet.pdf")
    start = next(number for number, page in enumerate(pages) if "6 Figures not met" in page)
    text = flat(" ".join(pages[start:]))
    rows = [line.split(None, 1) for line in (EXTRA / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert len(rows) == 4
    for key, reason in rows:
        assert f"{key} {flat(reason)}" in text, key
    assert [[row["key"], row["reason"]] for row in read_rows(out / "datasheet" / "pending.csv")] == \
        [[key, reason.strip()] for key, reason in rows]


def test_failed_method_is_said_on_its_page(sheet):
    _, out, _ = sheet
    pages = [flat(page) for page in pdf_pages(out / "datasheet.pdf")]
    page = next(page for page in pages if "nand3_1 A->Y [B=1,C=1] at 20 ps into R=500,Cn=20f,Cf=480f at "
                "ss_025C_1v60" in page)
    assert "threshold method failed: Cd beyond the model's load axis at the 35% step" in page


def test_every_figure_and_table_has_its_csv(sheet):
    _, out, _ = sheet
    text = flat(" ".join(pdf_pages(out / "datasheet.pdf")))
    named = set(re.findall(r"Data in datasheet/(\S+\.csv)", text))
    written = {path.name for path in (out / "datasheet").iterdir()}
    assert named and named == written


def test_second_run_replaces_the_pdf_and_keeps_a_foreign_one(sheet, tmp_path):
    build, out, _ = sheet
    copy = tmp_path / "sheet"
    shutil.copytree(out, copy)
    assert run(build, copy)[0] == 0
    assert (copy / "datasheet.pdf").read_bytes() == (out / "datasheet.pdf").read_bytes()

    (copy / "datasheet.pdf").write_bytes(b"%PDF-1.4 of another tool\n")
    status, _, errors = run(build, copy)
    assert status == 1
    assert f"{copy / 'datasheet.pdf'} was not written by yoke sheet" in errors
    assert (copy / "datasheet.pdf").read_bytes() == b"%PDF-1.4 of another tool\n"


def test_command_line_writes_the_pdf_unless_told_not_to(tmp_path):
    build = make_build(tmp_path)
    arguments = ["sheet", str(build), "--ro", str(RO), "--cells", str(CELLS), "--pending", str(EXTRA / "pending"),
                 "--left-out", str(EXTRA / "left_out")]
    with contextlib.redirect_stdout(io.StringIO()):
        assert cli.main([*arguments, "-o", str(tmp_path / "without"), "--no-pdf"]) == 0
        assert cli.main([*arguments, "-o", str(tmp_path / "with")]) == 0
    assert (tmp_path / "without" / "ring_period.csv").is_file()
    assert not (tmp_path / "without" / "datasheet.pdf").exists()
    assert (tmp_path / "with" / "datasheet.pdf").read_bytes().startswith(b"%PDF")


# ---------------------------------------------------------------------------
# Missing sources
# ---------------------------------------------------------------------------


def test_missing_named_case_is_named(tmp_path):
    build = make_build(tmp_path)
    (build / "wave" / "ss_025C_1v60" / "named" / NAMED).unlink()
    status, _, errors = run(build, tmp_path / "sheet")
    assert status == 1
    assert errors.startswith("yoke sheet: no waveforms of the wave check's named case nand3_1 A at 20 ps into "
                             "R=500,Cn=20f,Cf=480f at ss_025C_1v60; run python3 -m yoke.checks.wave")
    assert not (tmp_path / "sheet").exists()


@pytest.mark.parametrize("missing, message", [
    ("signoff/yoke/report.json", "sign-off report {build}/signoff/yoke/report.json not found"),
    ("ring/ss_025C_1v80/ring.json", "no ring result {build}/ring/ss_025C_1v80/ring.json for the built corner "
                                    "ss_025C_1v80"),
    ("pending", "pending list {build}/pending not found"),
])
def test_missing_source_run_is_named(tmp_path, missing, message):
    build = make_build(tmp_path)
    pending = build / "pending"
    shutil.copy(EXTRA / "pending", pending)
    (build / missing).unlink()
    status, _, errors = run(build, tmp_path / "sheet", pending)
    assert status == 1
    assert message.format(build=build) in errors
    assert not (tmp_path / "sheet").exists()


def test_garbled_wave_is_refused(tmp_path):
    build = make_build(tmp_path)
    path = build / "wave" / "tt_025C_1v80" / "named" / NAMED
    case = json.loads(path.read_text())
    case["edges"]["rise"]["waves"]["ngspice_far"][3] = [37.9]
    path.write_text(json.dumps(case))
    status, _, errors = run(build, tmp_path / "sheet")
    assert status == 1
    assert f"{path}: edges.rise.waves.ngspice_far item 3 is [37.9], not a [t_ps, v] pair; run the wave check at " \
        "tt_025C_1v80 again" in errors
