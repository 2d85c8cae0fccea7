# ---------------------------------------------------------------------------
# datasheet.py
# Datasheet PDF from a build's own results
# ---------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_pdf import PdfPages
from matplotlib.cm import ScalarMappable
from matplotlib.collections import LineCollection
from matplotlib.colors import LogNorm
from matplotlib.figure import Figure
from matplotlib.font_manager import FontProperties
from matplotlib.lines import Line2D
from matplotlib.textpath import TextToPath
from matplotlib.ticker import FormatStrFormatter, LogLocator, MaxNLocator, NullLocator

from . import leftout
from .cells import CellError, _entries
from .model import TEMPERATURE_RANGE
from .sheet import (BIN_WIDTH, CELL_GLOB, EDGES, FEMTOFARAD, KINDS, MADE_BY, PICOSECOND, RING_FOLDER, RING_RESULT,
                    SENSES, SHOWN_LIMIT, SOURCE_TITLE, SOURCES, SheetError, _class_name, _file_digest,
                    _write_csv, arc_name, arc_senses, bin_counts, bin_index, built_corners, corner_of_name,
                    _shown_corner, error_percent, read_libraries, read_reference, read_report, summary)

PDF_NAME    = "datasheet.pdf"
DATA_FOLDER = "datasheet"
TITLE       = "Yoke sky130 cell datasheet"

SECTIONS = (
    "Cells and corners",
    "Ring period",
    "Delay against load",
    "Driver waveforms",
    "Error histograms",
    "Figures not met",
)

# A4 portrait, in inches
PAGE_WIDTH  = 8.27
PAGE_HEIGHT = 11.69
LEFT        = 0.75
RIGHT       = 0.75
TOP         = 0.75
BOTTOM      = 0.85
TEXT_WIDTH  = PAGE_WIDTH - LEFT - RIGHT
LEADING     = 1.3

BODY_SIZE    = 9.0
TABLE_SIZE   = 7.5
CAPTION_SIZE = 7.5
HEADING_SIZE = 13.0
FONT         = "DejaVu Sans"

RING_BOUND_PCT = 10.0
ARCS_PER_PAGE  = 8
WAVE_FOLDER    = "wave"
NAMED_FOLDER   = "named"
WAVE_FIGURES   = ("near_delay", "near_slew", "far_delay", "far_slew")
WAVE_METHODS   = ("method", "ceff", "ngspice")
METHOD_TITLE   = {"method": "threshold method", "ceff": "Ceff baseline", "ngspice": "ngspice"}
METHOD_STYLE   = {"method": ("-", "#1f5fa8"), "ceff": ("--", "#d07020"), "ngspice": (":", "black")}
PROCESS_COLOUR = {"tt": "#1f5fa8", "ss": "#c03030", "ff": "#2a8a3a"}
SHORT_PREFIX   = "sky130_fd_sc_hd__"


@dataclass
class CornerBuild:
    name: str
    folder: Path
    report: Path
    digest: str
    libraries: dict
    extrapolated: bool

    @property
    def shown(self) -> str:
        return f"{self.name} (extrapolated)" if self.extrapolated else self.name

    @property
    def run(self) -> str:
        return f"{self.report} ({self.digest[:19]})"


@dataclass
class NamedCase:
    path: Path
    corner: str
    cell: str
    arc: str
    state: str
    slew_ps: float
    load: str
    edges: dict
    made_by: str
    build: str
    report: str

    @property
    def title(self) -> str:
        return f"{short(self.cell)} {self.state} at {self.slew_ps:g} ps into {self.load}"


@dataclass
class Sources:
    """Everything the datasheet shows, read and checked before any file is written."""
    build: Path
    commit: str
    corners: list[CornerBuild]
    cells: list[dict]
    cells_path: Path
    ring_rows: list[list[str]]
    ring_spef: dict[str, str]
    ro: Path
    named: list[NamedCase]
    histogram_run: object
    histogram_corner: str
    classes: list[tuple]
    groups: dict
    reference_path: Path
    report_path: Path
    pending_path: Path
    pending: list[tuple[str, str]]
    left_out_path: Path
    left_out_rows: list[tuple[str, str]]
    left_out: list[leftout.Entry]


def short(cell: str) -> str:
    return cell[len(SHORT_PREFIX):] if cell.startswith(SHORT_PREFIX) else cell


def project_commit() -> str:
    from .checks.ring import project_commit as commit_of_checkout

    return commit_of_checkout()


# ---------------------------------------------------------------------------
# Reading the sources
# ---------------------------------------------------------------------------


def read_corners(build: Path) -> list[CornerBuild]:
    corners = []
    for name in built_corners(build):
        folder = build / name
        report = folder / "report.md"
        if not report.is_file():
            raise SheetError(f"corner folder {folder} holds no report.md, so the run that made {name} is not known; "
                             f"run yoke char for {name} again")
        corners.append(CornerBuild(name, folder, report, _file_digest(report), read_libraries(folder),
                                   corner_of_name(name).extrapolated))
    if not corners:
        raise SheetError(f"{build} holds no corner folder with {CELL_GLOB} files, so the datasheet has no cell")
    return corners


def read_cells(path: Path, corners: list[CornerBuild]) -> list[dict]:
    """cells.toml's entries of the cells built, in its own order."""
    try:
        entries = _entries(path)
    except CellError as error:
        raise SheetError(f"{error}; give the cells folder of the build with --cells") from None
    listed = {entry["name"] for entry in entries}
    for corner in corners:
        for cell in corner.libraries:
            if cell not in listed:
                raise SheetError(f"cell {cell} of {corner.folder} is not in {path}; give the cells folder that the "
                                 "build was made from with --cells")
    built = {cell for corner in corners for cell in corner.libraries}
    return [entry for entry in entries if entry["name"] in built]


def read_rows(path: Path, what: str) -> list[tuple[str, str]]:
    """Key and reason of every row of a pending or left-out list, as written."""
    if not path.is_file():
        raise SheetError(f"{what} {path} not found; give it with --{what.split()[0].replace('_', '-')}")
    rows = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        words = body.split(None, 1)
        if len(words) < 2:
            raise SheetError(f"{path} line {number}: row {words[0]} gives no reason")
        rows.append((words[0], words[1]))
    return rows


def ring_spef(build: Path, rows: list[list[str]]) -> dict[str, str]:
    """The SPEF of each checked corner's ring result."""
    found = {}
    for row in rows:
        corner, left = row[0], row[6]
        if left:
            continue
        path = build / RING_FOLDER / corner / RING_RESULT
        spef = json.loads(path.read_bytes()).get("spef")
        if not isinstance(spef, str) or not spef:
            raise SheetError(f"the ring result {path} names no SPEF; run python3 -m yoke.checks.ring at {corner} "
                             "again")
        found[corner] = spef
    return found


def read_named_case(path: Path, corner: str) -> NamedCase:
    from .checks.named import NamedError, read_named as read_record

    try:
        record = read_record(path)
    except NamedError as error:
        raise SheetError(f"{error}; run the wave check at {corner} again") from None
    if record["corner"] != corner:
        raise SheetError(f"{path} holds a case at {record['corner']}, not at {corner} whose folder it is in")

    edges = {}
    for edge in EDGES:
        body = record["edges"][edge]
        figures, waves = {}, {}
        for method in WAVE_METHODS:
            values = body["figures"][method]
            if values is None:
                figures[method] = body["method_reason"] if method == "method" else "no reason recorded"
                continue
            figures[method] = values
            for end in ("near", "far"):
                wave = np.asarray(body["waves"][f"{method}_{end}"], dtype=float)
                if np.any(np.diff(wave[:, 0]) < 0.0):
                    raise SheetError(f"{path}: wave {edge} {method}_{end} runs back in time")
                waves[f"{method}_{end}"] = wave
        edges[edge] = {"figures": figures, "waves": waves, "ceff_fF": body["ceff_fF"]}
    return NamedCase(path, corner, record["cell"], record["arc"], record["state"], record["slew_ps"], record["load"],
                     edges, record["made_by"], record["build"], record["report"])


def read_named(build: Path, corners: list[CornerBuild]) -> list[NamedCase]:
    """Every named case of the wave check at every corner, those it must hold first."""
    from .checks.wave import NAMED

    cases = []
    for corner in corners:
        folder = build / WAVE_FOLDER / corner.name / NAMED_FOLDER
        found = [read_named_case(path, corner.name) for path in sorted(folder.glob("*.json"))] \
            if folder.is_dir() else []
        rerun = (f"run python3 -m yoke.checks.wave {corner.folder} --cells cells/ --work {build / WAVE_FOLDER}, "
                 f"which keeps each named case's waveforms in {folder}")
        expected = []
        for cell, pin, slew, load, _ in NAMED:
            if cell not in corner.libraries:
                continue
            match = [case for case in found if case.cell == cell and case.arc.split("->")[0] == pin
                     and abs(case.slew_ps - slew / PICOSECOND) < 1e-6 and case.load == load]
            if not match:
                raise SheetError(f"no waveforms of the wave check's named case {short(cell)} {pin} at "
                                 f"{slew / PICOSECOND:g} ps into {load} at {corner.name}; {rerun}")
            if len(match) > 1:
                raise SheetError(f"{match[0].path} and {match[1].path} hold one named case")
            expected.append(match[0])
        cases += expected + [case for case in found if case not in expected]
    if not cases:
        raise SheetError(f"no corner of {build} holds a named case of the wave check (no corner has nand3_1, inv_8 or "
                         "mux2i_1), so the datasheet has no waveform to show")
    return cases


def class_groups(entries: list) -> tuple[list[tuple], dict]:
    groups: dict[tuple, dict[str, list]] = {}
    for entry in entries:
        groups.setdefault(entry.arc_class, {source: [] for source in SOURCES})[entry.source].append(entry)
    order = {name: k for k, name in enumerate(KINDS + EDGES + SENSES)}
    return sorted(groups, key=lambda key: [order[part] for part in key]), groups


def gather(build: Path, ro: Path, rows: list[list[str]], corner: str, config: str, cells: Path,
           pending: Path, left_out: Path) -> Sources:
    build = Path(build)
    corners = read_corners(build)
    cells_path = Path(cells) / "cells.toml"
    cell_entries = read_cells(cells_path, corners)

    # Histograms, as yoke sheet reads them
    own = next((item for item in corners if item.name == corner), None)
    if own is None:
        raise SheetError(f"corner folder {build / corner} not found, so the error histograms have no Liberty files")
    senses = arc_senses(own.libraries)
    signoff = build / "signoff" / config
    reference_path = signoff / "models" / f"reference.{corner}.csv"
    report_path = signoff / "report.json"
    run, direct = read_report(report_path, corner, senses, str(report_path))
    kit = read_reference(reference_path, senses)
    classes, groups = class_groups(kit + direct)

    try:
        entries = leftout.read(left_out)
    except leftout.LeftOutError as error:
        raise SheetError(str(error)) from None

    return Sources(
        build=build, commit=project_commit(), corners=corners, cells=cell_entries, cells_path=cells_path,
        ring_rows=rows, ring_spef=ring_spef(build, rows), ro=Path(ro), named=read_named(build, corners),
        histogram_run=run, histogram_corner=corner, classes=classes, groups=groups,
        reference_path=reference_path, report_path=report_path,
        pending_path=Path(pending), pending=read_rows(Path(pending), "pending list"),
        left_out_path=Path(left_out), left_out_rows=read_rows(Path(left_out), "left_out list"), left_out=entries)


# ---------------------------------------------------------------------------
# Text measure and wrap
# ---------------------------------------------------------------------------


_MEASURE = TextToPath()


@lru_cache(maxsize=None)
def _font(size: float, bold: bool) -> FontProperties:
    return FontProperties(family=FONT, size=size, weight="bold" if bold else "normal")


@lru_cache(maxsize=65536)
def text_width(text: str, size: float, bold: bool = False) -> float:
    """Width of a line of text in inches."""
    width, _, _ = _MEASURE.get_text_width_height_descent(text, _font(size, bold), ismath=False)
    return width / 72.0


def _pieces(word: str, width: float, size: float, bold: bool) -> list[str]:
    """A word too wide for a line, split after a slash or comma where it can be, else between characters."""
    pieces = []
    rest = word
    while text_width(rest, size, bold) > width:
        cut = 0
        for index in range(1, len(rest)):
            if text_width(rest[:index], size, bold) > width:
                break
            cut = index
        marks = [index + 1 for index in range(cut) if rest[index] in "/,;"]
        cut = marks[-1] if marks and marks[-1] > cut // 3 else max(cut, 1)
        pieces.append(rest[:cut])
        rest = rest[cut:]
    return pieces + [rest]


def wrap(text: str, width: float, size: float, bold: bool = False) -> list[str]:
    """Lines of a text at most width inches wide; every character of the text is kept.

    A line is measured as the sum of its words and spaces, each measured
    once, which is within kerning of the whole line, so 2% is kept spare.
    """
    room = 0.98 * width
    space = text_width(" ", size, bold)
    lines: list[str] = []
    line, used = "", 0.0
    for word in text.split():
        length = text_width(word, size, bold)
        if length > room:
            if line:
                lines.append(line)
            *whole, line = _pieces(word, room, size, bold)
            lines += whole
            used = text_width(line, size, bold)
            continue
        if line and used + space + length > room:
            lines.append(line)
            line, used = word, length
        elif line:
            line, used = f"{line} {word}", used + space + length
        else:
            line, used = word, length
    if line:
        lines.append(line)
    return lines or [""]


# ---------------------------------------------------------------------------
# Page layout
# ---------------------------------------------------------------------------


class Document:
    """Pages of A4 filled from the top, each with a footer naming the run."""

    def __init__(self, pdf: PdfPages, footer: str, data: Path):
        self.pdf = pdf
        self.footer = footer
        self.data = data
        self.figure: Figure | None = None
        self.y = TOP
        self.pages = 0
        self.figures = 0
        self.tables = 0
        self.section = ""

    # Pages
    def _open(self) -> None:
        self.figure = Figure(figsize=(PAGE_WIDTH, PAGE_HEIGHT))
        self.y = TOP
        self.pages += 1

    def close_page(self) -> None:
        if self.figure is None:
            return
        # Section and page above, the run below
        for x, text, align in ((LEFT, f"{TITLE}, {self.section}", "left"),
                               (PAGE_WIDTH - RIGHT, f"page {self.pages}", "right")):
            self.figure.text(x / PAGE_WIDTH, 1.0 - 0.45 / PAGE_HEIGHT, text, fontsize=6.5, color="#505050",
                             ha=align, va="top", parse_math=False, family=FONT)
        for number, line in enumerate(wrap(self.footer, TEXT_WIDTH, 6.5)):
            self.figure.text(LEFT / PAGE_WIDTH, (0.55 - number * 0.12) / PAGE_HEIGHT, line, fontsize=6.5,
                             color="#505050", ha="left", va="bottom", parse_math=False, family=FONT)
        self.pdf.savefig(self.figure)
        self.figure = None

    def room(self, height: float) -> None:
        if self.figure is None or self.y + height > PAGE_HEIGHT - BOTTOM:
            self.close_page()
            self._open()

    def fraction(self, x: float, y: float) -> tuple[float, float]:
        return x / PAGE_WIDTH, 1.0 - y / PAGE_HEIGHT

    # Text
    def _line(self, text: str, x: float, size: float, bold: bool = False, colour: str = "black") -> None:
        self.figure.text(*self.fraction(x, self.y), text, fontsize=size, fontweight="bold" if bold else "normal",
                         color=colour, va="top", ha="left", parse_math=False, family=FONT)

    def paragraph(self, text: str, size: float = BODY_SIZE, bold: bool = False, indent: float = 0.0,
                  after: float = 0.1, keep: float = 0.0, colour: str = "black") -> None:
        lead = size * LEADING / 72.0
        lines = wrap(text, TEXT_WIDTH - indent, size, bold)
        self.room(min(len(lines), 3) * lead + keep)
        for line in lines:
            self.room(lead)
            self._line(line, LEFT + indent, size, bold, colour)
            self.y += lead
        self.y += after

    def heading(self, number: int, title: str, new_page: bool = True) -> None:
        if new_page:
            self.close_page()
        self.section = f"{number} {title}"
        self.room(1.8)
        if self.y > TOP:
            self.y += 0.15
        self._line(self.section, LEFT, HEADING_SIZE, bold=True)
        self.y += HEADING_SIZE * LEADING / 72.0 + 0.08

    def title(self, text: str) -> None:
        self.room(1.0)
        self._line(text, LEFT, 18.0, bold=True)
        self.y += 0.45

    def caption(self, text: str) -> None:
        self.paragraph(text, size=CAPTION_SIZE, colour="#303030", after=0.18)

    def _rule(self, width: float = 0.6) -> None:
        left, y = self.fraction(LEFT, self.y)
        right, _ = self.fraction(LEFT + TEXT_WIDTH, self.y)
        self.figure.add_artist(Line2D([left, right], [y, y], linewidth=width, color="black",
                                      transform=self.figure.transFigure))

    # Tables
    def table(self, name: str, header: list[str], rows: list[list[str]], widths: list[float], source: str,
              intro: str, csv_header: list[str] | None = None, csv_rows: list[list] | None = None,
              size: float = TABLE_SIZE) -> str:
        """A numbered table with its introducing sentence, source line and CSV; returns its label."""
        self.tables += 1
        label = f"Table {self.tables}"
        stem = f"table_{self.tables:02d}_{name}"
        lead = size * LEADING / 72.0
        pad = 0.05
        columns = [width * TEXT_WIDTH for width in widths]

        def cells(row, bold=False):
            return [wrap(str(text), column - 2 * pad, size, bold) for text, column in zip(row, columns)]

        wrapped_header = cells(header, bold=True)
        head_height = max(len(lines) for lines in wrapped_header) * lead + 2 * pad
        wrapped = [cells(row) for row in rows]
        heights = [max(len(lines) for lines in row) * lead + 2 * pad for row in wrapped]

        self.paragraph(intro.replace("TABLE", label), keep=head_height + (heights[0] if heights else 0) + 0.2)

        def draw_header():
            self._rule(0.8)
            self._row(wrapped_header, columns, lead, pad, size, bold=True)
            self.y += head_height
            self._rule(0.5)

        self.room(head_height + (heights[0] if heights else 0))
        draw_header()
        for row, height in zip(wrapped, heights):
            if self.y + height > PAGE_HEIGHT - BOTTOM:
                self._rule(0.8)
                self.room(PAGE_HEIGHT)
                draw_header()
            self._row(row, columns, lead, pad, size)
            self.y += height
        self._rule(0.8)
        self.y += 0.06
        csv_name = f"{DATA_FOLDER}/{stem}.csv"
        self.caption(f"{label}. {source} Data in {csv_name}.")
        _write_csv(self.data / f"{stem}.csv", f"{label} of {PDF_NAME}; {source}", csv_header or header,
                   csv_rows if csv_rows is not None else rows)
        return label

    def _row(self, row: list[list[str]], columns: list[float], lead: float, pad: float, size: float,
             bold: bool = False) -> None:
        x = LEFT
        top = self.y
        for lines, column in zip(row, columns):
            for number, line in enumerate(lines):
                self.y = top + pad + number * lead
                self._line(line, x + pad, size, bold)
            x += column
        self.y = top

    # Figures
    def next_figure(self) -> str:
        return f"Figure {self.figures + 1}"

    def figure_block(self, name: str, height: float, draw, caption: str, header: list[str], rows: list[list]) -> str:
        """A numbered figure drawn by draw(figure, left, bottom, width, height) in page fractions."""
        self.figures += 1
        label = f"Figure {self.figures}"
        stem = f"figure_{self.figures:02d}_{name}"
        csv_name = f"{DATA_FOLDER}/{stem}.csv"
        text = f"{label}. {caption} Data in {csv_name}."
        lines = len(wrap(text, TEXT_WIDTH, CAPTION_SIZE))
        self.room(height + 0.1 + lines * CAPTION_SIZE * LEADING / 72.0)
        left, top = self.fraction(LEFT, self.y)
        draw(self.figure, left, top - height / PAGE_HEIGHT, TEXT_WIDTH / PAGE_WIDTH, height / PAGE_HEIGHT)
        self.y += height + 0.08
        self.caption(text)
        _write_csv(self.data / f"{stem}.csv", f"{label} of {PDF_NAME}; {caption}", header, rows)
        return label


def _grid(figure: Figure, rect: tuple, rows: int, columns: int, top: float = 0.3, bottom: float = 0.4,
          left: float = 0.5, right: float = 0.0, gap_x: float = 0.5, gap_y: float = 0.55) -> list:
    """Axes in a grid inside a rectangle of page fractions; margins and gaps in inches."""
    x0, y0, width, height = rect
    width *= PAGE_WIDTH
    height *= PAGE_HEIGHT
    cell_width = (width - left - right - (columns - 1) * gap_x) / columns
    cell_height = (height - top - bottom - (rows - 1) * gap_y) / rows
    axes = []
    for row in range(rows):
        for column in range(columns):
            x = x0 * PAGE_WIDTH + left + column * (cell_width + gap_x)
            y = y0 * PAGE_HEIGHT + bottom + (rows - 1 - row) * (cell_height + gap_y)
            axes.append(figure.add_axes([x / PAGE_WIDTH, y / PAGE_HEIGHT, cell_width / PAGE_WIDTH,
                                         cell_height / PAGE_HEIGHT]))
    return axes


def _heading_text(figure: Figure, rect: tuple, text: str, marked: bool) -> None:
    x0, y0, width, height = rect
    figure.text(x0 + width / 2, y0 + height, text, fontsize=8, ha="center", va="top", parse_math=False,
                color="#c00000" if marked else "black", family=FONT)


def _small(axes, size: float = 6.5) -> None:
    axes.tick_params(labelsize=size, length=2.5, pad=1.5)
    axes.grid(linewidth=0.3, color="#d0d0d0")
    for spine in axes.spines.values():
        spine.set_linewidth(0.5)


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------


def _build_text(sources: Sources) -> str:
    return f"build {sources.build.resolve()}"


def _marked(corner: str) -> str:
    """A corner name of a list, marked when it is extrapolated; a name of another form is shown as written."""
    try:
        extrapolated = corner_of_name(corner).extrapolated
    except SheetError:
        return corner
    return f"{corner} (extrapolated)" if extrapolated else corner


def _corner_runs(corners: list[CornerBuild], table: str) -> str:
    return _paths("runs", [(corner.name, str(corner.report)) for corner in corners]) + f" as {table} gives them"


def cells_section(document: Document, sources: Sources) -> None:
    corners = sources.corners
    document.paragraph(
        f"Yoke characterises the sky130_fd_sc_hd cells below in ngspice, each from its own transistor netlist, and "
        f"writes their Liberty tables, threshold models and Verilog models. Every number of this datasheet comes "
        f"from the {_build_text(sources)}, read by yoke sheet at commit {sources.commit}, and each figure and table "
        "names the files it was taken from.")

    # Cells
    rows, data = [], []
    for entry in sources.cells:
        cell = entry["name"]
        present = [corner for corner in corners if cell in corner.libraries]
        content = present[0].libraries[cell][1]
        areas = {corner.libraries[cell][1]["area"] for corner in present}
        if len(areas) > 1:
            raise SheetError(f"cell {cell} has the areas {sorted(areas)} at different corners")
        arcs = [arc_name(arc) for arc in content["arcs"]]
        function = ", ".join(f"{pin} = {text}" for pin, text in entry["functions"].items())
        built = "every corner built" if len(present) == len(corners) else \
            ", ".join(corner.shown for corner in present)
        rows.append([short(cell), function, f"{content['area']:g}", "; ".join(arcs), f"{len(present)} ({built})"])
        data.append([cell, function, f"{content['area']:.6g}", " ".join(arcs),
                     " ".join(corner.name for corner in present)])
    corner_table = f"Table {document.tables + 2}"
    document.table(
        "cells", ["Cell", "Function", "Area (um2)", "Arcs", "Corners"], rows, [0.1, 0.22, 0.1, 0.33, 0.25],
        f"From the Liberty files of each corner folder of the {_build_text(sources)} "
        f"({_corner_runs(corners, corner_table)}) and {sources.cells_path}, yoke sheet at commit {sources.commit}.",
        f"The cells built are given in TABLE with the function that {sources.cells_path} states for each, and the "
        "area and timing arcs of its Liberty files. An arc is named by its input and output pin, with the side "
        "state after @ where the Liberty file holds one timing group for each.",
        ["cell", "function", "area_um2", "arcs", "corners"], data)

    # Corners
    rows, data = [], []
    for corner in corners:
        model = corner_of_name(corner.name)
        cells = ", ".join(short(cell) for cell in corner.libraries)
        rows.append([corner.shown, model.process, f"{model.vdd:.2f}", f"{model.temp:g}", cells,
                     f"{corner.report} ({corner.digest[:19]})"])
        data.append([corner.name, model.process, f"{model.vdd:g}", f"{model.temp:g}",
                     "yes" if corner.extrapolated else "no", " ".join(corner.libraries), str(corner.report),
                     corner.digest])
    low, high = TEMPERATURE_RANGE
    document.table(
        "corners", ["Corner", "Process", "Supply (V)", "Temp. (C)", "Cells", "Run (report.md)"], rows,
        [0.17, 0.09, 0.09, 0.09, 0.25, 0.31],
        f"From the corner folders of the {_build_text(sources)} and their report.md files, yoke sheet at commit "
        f"{sources.commit}.",
        f"The corners built are given in TABLE, each with the report.md of the yoke char run that made it. A "
        f"corner marked extrapolated lies outside {low:g} to {high:g} C and is marked so on every figure.",
        ["corner", "process", "vdd_v", "temp_c", "extrapolated", "cells", "report", "report_digest"], data)

    # Left out
    digest = _file_digest(sources.left_out_path)
    if not sources.left_out:
        document.paragraph(f"{sources.left_out_path} ({digest[:19]}) leaves nothing out of the corners built.")
        return
    rows = [[entry.check, _marked(entry.corner), short(entry.cell), entry.state, entry.edge,
             ", ".join(part for part in (entry.slew, entry.load) if part), entry.reason]
            for entry in sources.left_out]
    document.table(
        "left_out", ["Check", "Corner", "Cell", "Arc", "Edge", "Slew, load", "Measured error and reason"], rows,
        [0.07, 0.13, 0.09, 0.1, 0.06, 0.17, 0.38],
        f"From {sources.left_out_path} ({digest[:19]}), yoke sheet at commit {sources.commit}; Sec. 6 gives its "
        "rows word for word.",
        f"What {sources.left_out_path} leaves out of the models and checks is given in TABLE, one row of the list "
        "each. A wave row excuses the wave check's miss into its one load and slew, a playback row takes its side "
        "state and edge out of the threshold model, and a liberty row leaves its cell out of the corner.",
        ["check", "corner", "cell", "arc", "edge", "slew", "load", "reason"],
        [[entry.check, entry.corner, entry.cell, entry.state, entry.edge, entry.slew, entry.load, entry.reason]
         for entry in sources.left_out])


def period_points(rows: list[list[str]]) -> dict[tuple[str, float], list[tuple]]:
    """Checked corners by process and temperature, each as (supply, Icarus, ngspice, corner, extrapolated)."""
    lines: dict[tuple[str, float], list[tuple]] = {}
    for row in rows:
        corner, extrapolated, icarus, ngspice, *_ = row
        if row[6]:
            continue
        model = corner_of_name(corner)
        lines.setdefault((model.process, model.temp), []).append(
            (model.vdd, float(icarus), float(ngspice), corner, extrapolated == "yes"))
    for points in lines.values():
        points.sort()
    return lines


def period_figure(figure: Figure, rect: tuple, rows: list[list[str]], design: str) -> None:
    """The ring period against supply, one line per process and temperature, in a rectangle of page fractions."""
    left, bottom, width, height = rect
    axes = figure.add_axes([left + 0.1 * width, bottom + 0.1 * height, 0.62 * width, 0.85 * height])
    lines = period_points(rows)
    order = {process: k for k, process in enumerate(("tt", "ss", "ff"))}
    for (process, temp), points in sorted(lines.items(), key=lambda item: (order[item[0][0]], item[0][1])):
        colour = PROCESS_COLOUR[process]
        supply = np.array([point[0] for point in points])
        icarus = np.array([point[1] for point in points])
        ngspice = np.array([point[2] for point in points])
        extrapolated = any(point[4] for point in points)
        name = f"{process}, {temp:g} C" + (" (extrapolated)" if extrapolated else "")
        low, high = ngspice * (1 - RING_BOUND_PCT / 100), ngspice * (1 + RING_BOUND_PCT / 100)
        if len(points) > 1:
            axes.fill_between(supply, low, high, color=colour, alpha=0.12, linewidth=0)
        else:
            axes.vlines(supply, low, high, color=colour, alpha=0.3, linewidth=6.0)
        axes.plot(supply, ngspice, ":", color=colour, linewidth=1.0, marker="x", markersize=4,
                  label=f"{name}, ngspice")
        axes.plot(supply, icarus, "-", color=colour, linewidth=1.4, marker="s" if extrapolated else "o",
                  markersize=4, label=f"{name}, Icarus")
        for vdd, value, _, corner, marked in points:
            if marked:
                axes.plot([vdd], [value], marker="o", markersize=10, markerfacecolor="none", color="#c00000")
                axes.annotate(f"{corner}\n(extrapolated)", (vdd, value), xytext=(6, 6), textcoords="offset points",
                              fontsize=6.5, color="#c00000")
    axes.set_xlabel("supply (V)", fontsize=8)
    axes.set_ylabel(f"period of {design} (ps)", fontsize=8)
    _small(axes, 7)
    axes.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0,
                title=f"band: ngspice period +-{RING_BOUND_PCT:g}%", title_fontsize=6.5)


def _paths(what: str, pairs: list[tuple[str, str]]) -> str:
    """Files of several corners, as one pattern in CORNER where they follow one."""
    patterns = {path.replace(corner, "CORNER") for corner, path in pairs}
    if len(patterns) == 1:
        return f"{what} {patterns.pop()}"
    return f"{what} " + ", ".join(f"{path} ({corner})" for corner, path in pairs)


def ring_section(document: Document, sources: Sources) -> None:
    design = sources.ro.stem
    rows = sources.ring_rows
    document.paragraph(
        f"The ring oscillator {design} ({sources.ro}) has eleven inverting stages, a nand3_1 and ten inv_1. Its "
        "period is predicted by Icarus from the SDF that yoke sdf writes at each corner and held to the "
        f"transistor-level ring in ngspice within {RING_BOUND_PCT:g}%. The hand sum adds the SDF's cell and wire "
        "delays of the loop.")

    # Period table
    shown, data = [], []
    for row in rows:
        corner, extrapolated, icarus, ngspice, difference, hand, left, sdf, build, report, commit = row
        name = f"{corner} (extrapolated)" if extrapolated == "yes" else corner
        if left:
            shown.append([name, "left out", "", "", "", left])
        else:
            shown.append([name, icarus, ngspice, f"{float(difference):+.3f}%", hand, ""])
        data.append(row[:7] + [sources.ring_spef.get(corner, "")] + row[7:])
    table = document.table(
        "ring_period", ["Corner", "Icarus (ps)", "ngspice (ps)", "Difference", "Hand sum (ps)", "Left out"], shown,
        [0.2, 0.11, 0.11, 0.12, 0.12, 0.34],
        f"From the ring check's {RING_FOLDER}/CORNER/{RING_RESULT} of the {_build_text(sources)} for {sources.ro}; "
        "the SDF, SPEF, report.md and commit of each row are given in the table that follows.",
        f"The period of {design} at every corner built is given in TABLE, in the order of process, supply and "
        "temperature. The difference is Icarus against ngspice, in % of the ngspice period. A left-out corner "
        "gives the reason in place of its periods.",
        ["corner", "extrapolated", "icarus_period_ps", "ngspice_period_ps", "difference_pct", "hand_sum_ps",
         "left_out", "spef", "sdf", "build", "report", "commit"], data)

    runs = [[_shown_corner(row), row[7] or "none (left out)", sources.ring_spef.get(row[0], "none (left out)"),
             row[9], row[10]] for row in rows]
    document.table(
        "ring_runs", ["Corner", "SDF", "SPEF", "report.md", "Ring check commit"], runs,
        [0.16, 0.24, 0.2, 0.24, 0.16],
        f"From the ring check's {RING_FOLDER}/CORNER/{RING_RESULT} of the {_build_text(sources)}, yoke sheet at "
        f"commit {sources.commit}.",
        f"The runs behind each row of {table} are given in TABLE: the SDF and SPEF that the ring check read, the "
        "report.md of the corner's yoke char run and the commit of the ring check.")

    # Period against supply
    lines = period_points(rows)
    if not lines:
        raise SheetError("every corner of the ring table is left out, so the period has no point to plot")
    points = [[corner, process, f"{vdd:g}", f"{temp:g}", "yes" if marked else "no", f"{icarus:.3f}",
               f"{ngspice:.3f}", f"{ngspice * (1 - RING_BOUND_PCT / 100):.3f}",
               f"{ngspice * (1 + RING_BOUND_PCT / 100):.3f}"]
              for (process, temp), line in lines.items() for vdd, icarus, ngspice, corner, marked in line]
    left_out = [row[0] for row in rows if row[6]]
    label = document.next_figure()
    document.paragraph(f"{label} plots the period against supply for each process, Icarus beside ngspice, with "
                       f"the band of {RING_BOUND_PCT:g}% about the ngspice period that the ring check holds.",
                       keep=3.6)
    checked = [row for row in rows if not row[6]]
    runs = ", ".join([_paths("SDF", [(row[0], row[7]) for row in checked]),
                      _paths("SPEF", [(row[0], sources.ring_spef[row[0]]) for row in checked]),
                      _paths("corner run", [(row[0], row[9]) for row in checked]),
                      _paths("ring check commit", [(row[0], row[10]) for row in checked])])
    note = f" Left out and not plotted: {', '.join(left_out)}." if left_out else ""
    document.figure_block(
        "period_supply", 3.4, lambda figure, *rect: period_figure(figure, rect, rows, design),
        f"Period of {design} against supply.{note} From the ring check's results in the {_build_text(sources)}, "
        f"with {runs}; yoke sheet at commit {sources.commit}.",
        ["corner", "process", "vdd_v", "temp_c", "extrapolated", "icarus_period_ps", "ngspice_period_ps",
         "bound_low_ps", "bound_high_ps"], points)


def _delay_page(figure: Figure, rect: tuple, arcs: list, corner: CornerBuild) -> None:
    slews = [slew for _, arc in arcs for slew in arc["tables"]["cell_rise"].slews]
    norm = LogNorm(min(slews) / PICOSECOND, max(slews) / PICOSECOND)
    colours = colormaps["viridis"]
    rows = math.ceil(len(arcs) / 2)
    axes_list = _grid(figure, rect, rows, 2, right=0.75, gap_x=0.55)
    for axes, (cell, arc) in zip(axes_list, arcs):
        # One collection a table, because a page holds hundreds of lines
        for table_name, style in (("cell_rise", "solid"), ("cell_fall", "dashed")):
            table = arc["tables"][table_name]
            loads = np.asarray(table.loads) / FEMTOFARAD
            values = np.asarray(table.values) / PICOSECOND
            slews = np.asarray(table.slews) / PICOSECOND
            axes.add_collection(LineCollection([np.column_stack([loads, row]) for row in values],
                                               colors=colours(norm(slews)), linestyles=style, linewidths=0.7))
        axes.set_xscale("log")
        axes.xaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axes.xaxis.set_minor_locator(NullLocator())
        axes.autoscale_view()
        axes.set_title(f"{short(cell)} {arc_name(arc)} ({arc['sense'].replace('_', ' ')})", fontsize=7, pad=2)
        axes.set_xlabel("load (fF)", fontsize=6.5, labelpad=1)
        axes.set_ylabel("delay (ps)", fontsize=6.5, labelpad=1)
        _small(axes)
    for axes in axes_list[len(arcs):]:
        axes.set_visible(False)

    # One slew scale for the page
    x0, y0, width, height = rect
    bar = figure.add_axes([x0 + width - 0.3 / PAGE_WIDTH, y0 + 0.4 / PAGE_HEIGHT, 0.1 / PAGE_WIDTH,
                           height - 0.7 / PAGE_HEIGHT])
    figure.colorbar(ScalarMappable(norm, colours), cax=bar)
    bar.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    bar.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    bar.yaxis.set_minor_locator(NullLocator())
    bar.set_ylabel("input slew (ps)", fontsize=6.5)
    bar.tick_params(labelsize=6, which="both")
    _heading_text(figure, rect, f"{corner.shown}: cell_rise solid, cell_fall dashed", corner.extrapolated)


def delay_section(document: Document, sources: Sources) -> None:
    document.paragraph(
        "The delay of every arc is plotted against load at each input slew of its tables, cell_rise and cell_fall "
        f"together, {ARCS_PER_PAGE} arcs a page, for each corner built. The colour of a line gives its input slew "
        "and the load axis is logarithmic.", keep=1.0)
    for corner in sources.corners:
        arcs = [(cell, arc) for cell, (_, content) in sorted(corner.libraries.items()) for arc in content["arcs"]]
        pages = [arcs[start:start + ARCS_PER_PAGE] for start in range(0, len(arcs), ARCS_PER_PAGE)]
        for number, page in enumerate(pages, start=1):
            rows = []
            for cell, arc in page:
                for table_name in ("cell_rise", "cell_fall"):
                    table = arc["tables"][table_name]
                    for row, slew in enumerate(table.slews):
                        for column, load in enumerate(table.loads):
                            rows.append([corner.name, cell, arc_name(arc), table_name, f"{slew / PICOSECOND:.6g}",
                                         f"{load / FEMTOFARAD:.6g}", f"{table.values[row][column] / PICOSECOND:.6g}"])
            files = ", ".join(sorted({str(corner.libraries[cell][0]) for cell, _ in page}))
            document.figure_block(
                f"delay_{corner.name}_{number}", 0.35 + 2.05 * math.ceil(len(page) / 2),
                lambda figure, *rect, page=page: _delay_page(figure, rect, page, corner),
                f"Delay against load at {corner.shown}, arcs {ARCS_PER_PAGE * (number - 1) + 1} to "
                f"{ARCS_PER_PAGE * (number - 1) + len(page)} of {len(arcs)}. From {files} of the "
                f"{_build_text(sources)}, run {corner.run}; yoke sheet at commit {sources.commit}.",
                ["corner", "cell", "arc", "table", "slew_ps", "load_ff", "delay_ps"], rows)


def _wave_axes(figure: Figure, rect: tuple, case: NamedCase, corner: CornerBuild) -> None:
    axes_list = _grid(figure, rect, len(EDGES), 2)
    for row, edge in enumerate(EDGES):
        body = case.edges[edge]
        for column, end in enumerate(("near", "far")):
            axes = axes_list[2 * row + column]
            failed = []
            for method in WAVE_METHODS:
                wave = body["waves"].get(f"{method}_{end}")
                style, colour = METHOD_STYLE[method]
                if wave is None:
                    failed.append(f"{METHOD_TITLE[method]} failed: {body['figures'][method]}")
                    continue
                axes.plot(wave[:, 0], wave[:, 1], style, color=colour, linewidth=1.0, label=METHOD_TITLE[method])

            # Up to 1.6 times ngspice's 80% time at this end
            reference = body["figures"]["ngspice"]
            start = min(float(body["waves"][f"ngspice_{end}"][0, 0]), 0.0)
            axes.set_xlim(start, 1.6 * (reference[f"{end}_delay"] + 0.5 * reference[f"{end}_slew"]))
            if failed:
                note = "\n".join(line for text in failed for line in wrap(text, 2.6, 6.0))
                axes.text(0.03, 0.97, note, transform=axes.transAxes, fontsize=6.0, va="top", ha="left",
                          color="#c00000", parse_math=False,
                          bbox={"facecolor": "white", "edgecolor": "#c00000", "linewidth": 0.5, "pad": 2.0})
            axes.set_title(f"output {edge}, {end} end", fontsize=7.5, pad=2)
            axes.set_xlabel("time from the input's 50% point (ps)", fontsize=6.5, labelpad=1)
            axes.set_ylabel("volts from the starting rail (V)", fontsize=6.5, labelpad=1)
            axes.legend(fontsize=6, loc="lower right")
            _small(axes)
    _heading_text(figure, rect, f"{case.title} at {corner.shown}", corner.extrapolated)


def wave_section(document: Document, sources: Sources) -> None:
    document.paragraph(
        "The near-end and far-end waveforms of the threshold method, the Ceff baseline and ngspice are overlaid for "
        "each named case of the wave check at each corner, from the check's own runs, with each method's delay and "
        "slew and its error against ngspice in the table under the figure. The threshold method is held to 5% or "
        "2 ps of ngspice, whichever is larger, and the Ceff baseline is not gated.", keep=1.0)
    by_name = {corner.name: corner for corner in sources.corners}
    for case in sources.named:
        corner = by_name[case.corner]
        run = (f"From {case.path}, written by {case.made_by} on the corner folder {case.build} ({case.report}), "
               f"of the {_build_text(sources)} at {corner.shown}, run {corner.run}; yoke sheet at commit "
               f"{sources.commit}.")
        rows = []
        for edge in EDGES:
            for name, wave in case.edges[edge]["waves"].items():
                rows += [[edge, name, f"{time:.6g}", f"{volts:.6g}"] for time, volts in wave]
        document.room(8.3)
        figure = document.figure_block(
            f"wave_{case.corner}_{case.path.stem}", 5.0,
            lambda page, *rect, case=case: _wave_axes(page, rect, case, corner),
            f"Waveforms of {case.title} at {corner.shown}. {run}", ["edge", "wave", "t_ps", "v"], rows)

        shown, data = [], []
        for edge in EDGES:
            body = case.edges[edge]
            reference = body["figures"]["ngspice"]
            for method in WAVE_METHODS:
                values = body["figures"][method]
                title = METHOD_TITLE[method] + (f" ({body['ceff_fF']:.2f} fF)" if method == "ceff" else "")
                if isinstance(values, str):
                    shown.append([edge, title, f"failed: {values}", "", "", ""])
                    data.append([edge, method, "", "", "", "", "", "", "", "", values])
                    continue
                cells = []
                numbers = []
                for name in WAVE_FIGURES:
                    if method == "ngspice":
                        cells.append(f"{values[name]:.2f}")
                        numbers += [f"{values[name]:.4f}", ""]
                    else:
                        difference = error_percent(values[name], reference[name])
                        cells.append(f"{values[name]:.2f} ({difference:+.2f}%)")
                        numbers += [f"{values[name]:.4f}", f"{difference:.4f}"]
                shown.append([edge, title, *cells])
                data.append([edge, method, *numbers, ""])
        document.table(
            f"wave_{case.corner}_{case.path.stem}", ["Edge", "Method", "Near delay (ps)", "Near slew (ps)",
                                                     "Far delay (ps)", "Far slew (ps)"], shown,
            [0.07, 0.21, 0.18, 0.18, 0.18, 0.18], run,
            f"The delay and slew of each method in {figure} are given in TABLE, each method's error against "
            "ngspice in brackets, with the Ceff baseline's effective capacitance.",
            ["edge", "method", *[f"{name}_{part}" for name in WAVE_FIGURES for part in ("ps", "error_pct")],
             "failed"], data)


def _histogram_page(figure: Figure, rect: tuple, sources: Sources, source: str) -> None:
    classes = sources.classes
    axes_list = _grid(figure, rect, math.ceil(len(classes) / 3), 3, top=0.2, gap_x=0.45)
    width_pct = BIN_WIDTH[source]
    limit = SHOWN_LIMIT[source]
    for axes, arc_class in zip(axes_list, classes):
        errors = [entry.error_pct for entry in sources.groups[arc_class][source]]
        counts = bin_counts(errors, width_pct)
        lowest, highest = bin_index(-limit, width_pct), bin_index(limit, width_pct) - 1
        indices = [index for index in range(max(min(counts), lowest), min(max(counts), highest) + 1)]
        if indices:
            heights = [counts.get(index, 0) for index in indices]
            axes.bar([(index + 0.5) * width_pct for index in indices], heights, width=width_pct, color="#4878a8",
                     edgecolor="white", linewidth=0.3)
            axes.set_ylim(0, 1.35 * max(heights) + 0.5)
        stats = summary(errors)
        axes.axvline(0.0, color="black", linewidth=0.5)
        axes.axvline(stats["median"], color="#c04040", linewidth=1.0)
        outside = sum(count for index, count in counts.items() if index < lowest or index > highest)
        note = f"n={stats['count']}, median {stats['median']:+.2f}%" + (f"\n{outside} beyond +-{limit:g}%"
                                                                         if outside else "")
        axes.text(0.97, 0.95, note, transform=axes.transAxes, ha="right", va="top", fontsize=6, parse_math=False,
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.0})
        axes.set_title(_class_name(arc_class), fontsize=7, pad=2)
        axes.set_xlabel("error (%)", fontsize=6.5, labelpad=1)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        _small(axes)
    for axes in axes_list[len(classes):]:
        axes.set_visible(False)


def histogram_section(document: Document, sources: Sources) -> None:
    run = sources.histogram_run
    corner = next(item for item in sources.corners if item.name == sources.histogram_corner)
    document.paragraph(
        f"The error of every Liberty table entry at {corner.shown} is binned per arc class (table kind, output edge "
        "and timing sense), against the kit's tables and against sign-off's direct ngspice runs. Both sets come "
        "from sign-off's own report, so the datasheet makes no comparison of its own.")
    summaries, data = [], []
    for arc_class in sources.classes:
        for source in SOURCES:
            stats = summary(entry.error_pct for entry in sources.groups[arc_class][source])
            summaries.append([_class_name(arc_class), source, str(stats["count"]), f"{stats['median']:+.2f}",
                              f"{stats['median_abs']:.2f}", f"{stats['worst_abs']:.2f}"])
            data.append([*arc_class, source, stats["count"], f"{stats['median']:.4f}", f"{stats['median_abs']:.4f}",
                         f"{stats['worst_abs']:.4f}"])
    made = (f"From {sources.reference_path} and the arcs items of {run.identity}, for the {_build_text(sources)} at "
            f"{corner.shown}, run {corner.run}; yoke sheet at commit {sources.commit}.")
    document.table(
        "classes", ["Arc class", "Against", "Entries", "Median (%)", "Median of magnitudes (%)", "Worst (%)"],
        summaries, [0.32, 0.12, 0.1, 0.13, 0.2, 0.13], made,
        "The median error of each arc class is given in TABLE, against the kit's tables (kit) and against the "
        "direct runs (ngspice).",
        ["kind", "edge", "sense", "source", "count", "median_pct", "median_abs_pct", "worst_abs_pct"], data)
    for source in SOURCES:
        rows = []
        for arc_class in sources.classes:
            for index, count in sorted(bin_counts([entry.error_pct for entry in sources.groups[arc_class][source]],
                                                  BIN_WIDTH[source]).items()):
                rows.append([*arc_class, f"{index * BIN_WIDTH[source]:g}", f"{(index + 1) * BIN_WIDTH[source]:g}",
                             count])
        document.figure_block(
            f"histograms_{source}", 0.3 + 2.0 * math.ceil(len(sources.classes) / 3),
            lambda figure, *rect, source=source: _histogram_page(figure, rect, sources, source),
            f"Error {SOURCE_TITLE[source]} per arc class at {corner.shown}, in bins of {BIN_WIDTH[source]:g}% shown "
            f"to +-{SHOWN_LIMIT[source]:g}%, with the median in red. {made}",
            ["kind", "edge", "sense", "bin_low_pct", "bin_high_pct", "count"], rows)


def rows_section(document: Document, sources: Sources) -> None:
    document.paragraph(
        f"Every figure that is not met yet and every part not built yet stands on {sources.pending_path}, and "
        f"every decision to leave something out stands on {sources.left_out_path}. The rows of both lists are "
        "given below word for word, each key followed by its reason.")
    for path, rows, name in ((sources.pending_path, sources.pending, "pending"),
                             (sources.left_out_path, sources.left_out_rows, "left_out")):
        digest = _file_digest(path)
        document.paragraph(f"{path} ({digest[:19]}), {len(rows)} rows:", bold=True, keep=0.6, after=0.06)
        for key, reason in rows:
            document.paragraph(key, size=8.0, bold=True, after=0.0, keep=0.15)
            document.paragraph(reason, size=8.0, indent=0.25, after=0.08)
        _write_csv(document.data / f"{name}.csv", f"{path} ({digest}), word for word", ["key", "reason"],
                   [list(row) for row in rows])
        document.caption(f"Rows of {path}, yoke sheet at commit {sources.commit}. Data in {DATA_FOLDER}/{name}.csv.")


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------


def write(sources: Sources, out: Path) -> int:
    """Write the PDF and the CSV of each figure and table; returns the page count."""
    data = out / DATA_FOLDER
    data.mkdir(parents=True, exist_ok=True)
    path = out / PDF_NAME
    partial = out / f".{PDF_NAME}.{os.getpid()}"
    footer = f"{TITLE}, made by {MADE_BY} from {_build_text(sources)} at commit {sources.commit}"
    # No creation date, so that the same build gives the same file
    metadata = {"Title": TITLE, "Creator": MADE_BY, "Subject": f"{_build_text(sources)}, commit {sources.commit}",
                "CreationDate": None}
    try:
        with matplotlib.rc_context({"pdf.fonttype": 42, "font.family": FONT}):
            with PdfPages(partial, metadata=metadata) as pdf:
                document = Document(pdf, footer, data)
                document.title(TITLE)
                for number, (title, draw) in enumerate(zip(SECTIONS, (cells_section, ring_section, delay_section,
                                                                      wave_section, histogram_section,
                                                                      rows_section)), start=1):
                    document.heading(number, title, new_page=number > 1)
                    draw(document, sources)
                document.close_page()
        partial.replace(path)
    finally:
        if partial.exists():
            partial.unlink()
    return document.pages


def pdf_made_here(path: Path) -> bool:
    """Whether a PDF names yoke sheet as its creator."""
    with path.open("rb") as stream:
        return b"/Creator (" + MADE_BY.encode() + b")" in stream.read()
