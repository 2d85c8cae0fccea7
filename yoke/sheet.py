# ---------------------------------------------------------------------------
# sheet.py
# Datasheet figures from Liberty and sign-off results
# ---------------------------------------------------------------------------

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import re
import struct
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .errors import YokeError
from .liberty import read_tables
from .model import Corner

DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CONFIG = "yoke"
CELL_GLOB      = "sky130_fd_sc_hd__*.lib"
MADE_BY        = "yoke sheet"

KINDS   = ("delay", "transition")
EDGES   = ("rise", "fall")
SENSES  = ("positive_unate", "negative_unate", "non_unate")
SOURCES = ("kit", "ngspice")

TABLE_CLASS = {
    "cell_rise":       ("delay", "rise"),
    "cell_fall":       ("delay", "fall"),
    "rise_transition": ("transition", "rise"),
    "fall_transition": ("transition", "fall"),
}
ITEM_TABLE   = {"delay": "cell_{edge}", "slew": "{edge}_transition"}
DELAY_TABLES = ("cell_rise", "cell_fall")

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
INDEX             = re.compile(r"^\d+ \d+$")

# Bin width and shown range of the error histograms, in percent
BIN_WIDTH    = {"kit": 2.5, "ngspice": 0.25}
SHOWN_LIMIT  = {"kit": 100.0, "ngspice": 10.0}
SOURCE_TITLE = {"kit": "against the kit's tables", "ngspice": "against direct ngspice runs"}

PICOSECOND = 1e-12
FEMTOFARAD = 1e-15

RING_FOLDER   = "ring"
RING_RESULT   = "ring.json"
RING_TABLE    = "ring_period.csv"
RING_MARKDOWN = "ring_period.md"
RING_HEADER   = ["corner", "extrapolated", "icarus_period_ps", "ngspice_period_ps", "difference_pct", "hand_sum_ps",
                 "left_out", "sdf", "build", "report", "commit"]

# The table's name before ring_period.csv, removed where an earlier run wrote it
OLD_RING_TABLE = "ring.csv"

DATASHEET   = "datasheet.pdf"
OWN_FOLDERS = ("histograms", "delay", "datasheet")

# Datasheet order of the corners: process, then supply, then temperature
PROCESS_ORDER = ("tt", "ss", "ff")
CORNER_NAME   = re.compile(r"^(tt|ss|ff)_(n?)(\d{2,3})(?:p(\d+))?C_(\d)v(\d{2,})$")


class SheetError(YokeError):
    """An input of the datasheet that is missing or cannot be read."""


class OutputError(SheetError):
    """An output folder that yoke sheet cannot use."""


@dataclass(frozen=True)
class Entry:
    source: str
    cell: str
    arc: str
    table: str
    point: str
    sense: str
    value_ps: float
    reference_ps: float

    @property
    def arc_class(self) -> tuple[str, str, str]:
        kind, edge = TABLE_CLASS[self.table]
        return kind, edge, self.sense

    @property
    def error_pct(self) -> float:
        return error_percent(self.value_ps, self.reference_ps)


@dataclass(frozen=True)
class Run:
    """One sign-off run, as its report names it."""
    report: str
    label: str
    digest: str

    @property
    def identity(self) -> str:
        return f"{self.label}, {self.report} ({self.digest})"


# ---------------------------------------------------------------------------
# Error, binning and summary
# ---------------------------------------------------------------------------


def error_percent(value: float, reference: float) -> float:
    # The kit holds a few negative delays (inv_8 at its slowest slews), so the
    # error is taken against the reference's magnitude to keep its sign readable.
    return 100.0 * (value - reference) / abs(reference)


def bin_index(error: float, width: float) -> int:
    """Bin of one error; bin k holds errors from k*width up to (k+1)*width."""
    return math.floor(error / width)


def bin_low(error: float, width: float) -> float:
    return bin_index(error, width) * width


def bin_counts(errors, width: float) -> dict[int, int]:
    counts: dict[int, int] = {}
    for error in errors:
        index = bin_index(error, width)
        counts[index] = counts.get(index, 0) + 1
    return counts


def median(values) -> float:
    ordered = sorted(values)
    if not ordered:
        raise SheetError("the median of no entries is undefined")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])


def summary(errors) -> dict[str, float]:
    errors = list(errors)
    magnitudes = [abs(error) for error in errors]
    return {
        "count": len(errors),
        "median": median(errors),
        "median_abs": median(magnitudes),
        "worst_abs": max(magnitudes),
    }


# ---------------------------------------------------------------------------
# Liberty arcs
# ---------------------------------------------------------------------------


def arc_name(arc: dict) -> str:
    """Arc as sign-off names it (A-Y, or A-X@!B for a side state)."""
    name = f"{arc['related_pin']}-{arc['pin']}"
    return name if arc["when"] is None else f"{name}@{arc['when']}"


def read_libraries(folder: Path) -> dict[str, tuple[Path, dict]]:
    if not folder.is_dir():
        raise SheetError(f"corner folder {folder} not found")
    paths = sorted(folder.glob(CELL_GLOB))
    if not paths:
        raise SheetError(f"corner folder {folder} holds no {CELL_GLOB} file")

    libraries = {}
    for path in paths:
        try:
            cells = read_tables(path)
        except ValueError as error:
            raise SheetError(str(error)) from None
        for cell, content in cells.items():
            if cell in libraries:
                raise SheetError(f"cell {cell} is in both {libraries[cell][0]} and {path}")
            libraries[cell] = (path, content)
    return libraries


def arc_senses(libraries: dict) -> dict[tuple[str, str], str]:
    senses = {}
    for cell, (path, content) in libraries.items():
        for arc in content["arcs"]:
            key = (cell, arc_name(arc))
            if key in senses:
                raise SheetError(f"{path}: cell {cell} has two timing groups for arc {key[1]}")
            senses[key] = arc["sense"]
    return senses


def _sense(senses: dict, cell: str, arc: str, where: str) -> str:
    sense = senses.get((cell, arc))
    if sense is None:
        raise SheetError(f"{where}: no Liberty file of the corner has cell {cell} arc {arc}")
    if sense not in SENSES:
        raise SheetError(f"{where}: cell {cell} arc {arc} has timing sense {sense!r}")
    return sense


# ---------------------------------------------------------------------------
# Sign-off outputs
# ---------------------------------------------------------------------------


def _number(text, where: str, name: str) -> float:
    if isinstance(text, bool):
        raise SheetError(f"{where}: {name} {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SheetError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SheetError(f"{where}: {name} {text!r} is not finite")
    return value


def _reference(value: float, where: str, name: str) -> float:
    if value == 0.0:
        raise SheetError(f"{where}: {name} is zero, so no relative error can be taken")
    return value


def read_reference(path: Path, senses: dict) -> list[Entry]:
    if not path.is_file():
        raise SheetError(f"sign-off reference CSV {path} not found")
    with path.open(newline="", encoding="utf-8") as stream:
        rows = list(csv.reader(stream))
    if not rows:
        raise SheetError(f"{path} is empty")

    header = rows[0]
    missing = [name for name in REFERENCE_COLUMNS if name not in header]
    if missing:
        raise SheetError(f"{path} has no column {', '.join(missing)} (header {','.join(header)})")
    column = {name: header.index(name) for name in REFERENCE_COLUMNS}

    entries = []
    for line, row in enumerate(rows[1:], start=2):
        where = f"{path} line {line}"
        if len(row) != len(header):
            raise SheetError(f"{where} has {len(row)} fields, the header {len(header)}")
        field = {name: row[index].strip() for name, index in column.items()}
        if field["timing_type"] != "combinational":
            raise SheetError(f"{where}: timing_type {field['timing_type']!r} has no arc class")
        if field["table"] not in TABLE_CLASS:
            raise SheetError(f"{where}: table {field['table']!r} is not one of {', '.join(TABLE_CLASS)}")
        if not INDEX.match(field["index"]):
            raise SheetError(f"{where}: index {field['index']!r} is not two grid indices")
        own = _number(field["own_ps"], where, "own_ps")
        kit = _reference(_number(field["kit_ps"], where, "kit_ps"), where, "kit_ps")
        sense = _sense(senses, field["cell"], field["arc"], where)
        entries.append(Entry("kit", field["cell"], field["arc"], field["table"], field["index"],
                             sense, own, kit))
    if not entries:
        raise SheetError(f"{path} holds no entry")
    return entries


def _item_entry(item, number: int, path: Path, corner: str, senses: dict) -> Entry | None:
    if not isinstance(item, dict) or not isinstance(item.get("name"), str):
        raise SheetError(f"{path}: arcs item {number} has no name")
    name = item["name"]
    where = f"{path}: arcs item {number} ({name})"
    parts = name.split("/")
    carries_table = "table_ps" in item or "ngspice_ps" in item

    # Pin capacitance and the like are not table entries
    if len(parts) < 3 or parts[2] not in ITEM_TABLE:
        if carries_table:
            raise SheetError(f"{where} carries table_ps or ngspice_ps, but its name has no delay or slew")
        return None

    if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between"):
        raise SheetError(f"{where}: name is not CELL/CORNER/KIND/ARC/EDGE[/between]")
    cell, item_corner, kind, arc, edge = parts[:5]
    if item_corner != corner:
        return None
    if edge not in EDGES:
        raise SheetError(f"{where}: output edge {edge!r} is neither rise nor fall")
    for field in ("table_ps", "ngspice_ps"):
        if field not in item:
            raise SheetError(f"{where} has no {field}")

    table_ps = _number(item["table_ps"], where, "table_ps")
    spread = item["ngspice_ps"]
    if not isinstance(spread, list) or len(spread) != 2:
        raise SheetError(f"{where}: ngspice_ps {spread!r} is not a pair of side-state extremes")
    low, high = (_number(value, where, "ngspice_ps") for value in spread)
    if low > high:
        raise SheetError(f"{where}: ngspice_ps {spread!r} is not in rising order")

    # The tables hold the pointwise greatest of the side states, so the
    # direct run's reference is the upper end of the range.
    reference = _reference(high, where, "ngspice_ps")
    sense = _sense(senses, cell, arc, where)
    point = "between" if len(parts) == 6 else "grid"
    return Entry("ngspice", cell, arc, ITEM_TABLE[kind].format(edge=edge), point, sense,
                 table_ps, reference)


def read_report(path: Path, corner: str, senses: dict, shown: str | None = None) -> tuple[Run, list[Entry]]:
    if not path.is_file():
        raise SheetError(f"sign-off report {path} not found")
    text = path.read_bytes()
    try:
        report = json.loads(text)
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SheetError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise SheetError(f"{path} holds no report object")
    for field in ("name", "version", "verdict"):
        if not isinstance(report.get(field), str):
            raise SheetError(f"{path} has no {field}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise SheetError(f"{path} has no arcs check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list) or not items:
        raise SheetError(f"{path}: the arcs check has no items")

    entries = []
    for number, item in enumerate(items, start=1):
        entry = _item_entry(item, number, path, corner, senses)
        if entry is not None:
            entries.append(entry)
    if not entries:
        raise SheetError(f"{path}: the arcs check has no delay or slew item at corner {corner}")

    label = f"signoff {report['version']} run {report['name']}, verdict {report['verdict']}"
    run = Run(shown or str(path), label, "sha256 " + hashlib.sha256(text).hexdigest()[:12])
    return run, entries


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------


def _slug(arc: str) -> str:
    text = arc.replace("@", "_when_").replace("!", "not_").replace("&", "_and_").replace("|", "_or_")
    return re.sub(r"[^A-Za-z0-9_.-]", "_", text)


def _class_name(arc_class: tuple[str, str, str]) -> str:
    return " ".join(arc_class)


def _write_csv(path: Path, made_from: str, header: list[str], rows: list[list]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="", encoding="utf-8") as stream:
        stream.write(f"# made by {MADE_BY} from {made_from}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def _save(figure: Figure, path: Path, made_from: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=110, metadata={"Software": MADE_BY, "Source": made_from})


def _histogram(path: Path, arc_class, source: str, errors: list[float], run: Run) -> None:
    width = BIN_WIDTH[source]
    limit = SHOWN_LIMIT[source]
    counts = bin_counts(errors, width)
    stats = summary(errors)

    # Entries beyond the shown range stay in the CSV and are counted on the plot
    lowest, highest = bin_index(-limit, width), bin_index(limit, width) - 1
    below = sum(count for index, count in counts.items() if index < lowest)
    above = sum(count for index, count in counts.items() if index > highest)
    indices = list(range(max(min(counts), lowest), min(max(counts), highest) + 1))
    edges = [index * width for index in indices] + [(indices[-1] + 1) * width] if indices else []
    weights = [counts.get(index, 0) for index in indices]

    figure = Figure(figsize=(7.5, 4.5))
    axes = figure.add_subplot()
    if indices:
        centres = [(index + 0.5) * width for index in indices]
        axes.hist(centres, bins=edges, weights=weights, color="#4878a8", edgecolor="white", linewidth=0.4)
        axes.set_ylim(0, 1.3 * max(weights) + 0.5)
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.axvline(stats["median"], color="#c04040", linewidth=1.2, label=f"median {stats['median']:+.2f}%")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel(f"error {SOURCE_TITLE[source]} (%)")
    axes.set_ylabel(f"entries per {width:g}% bin")
    axes.set_title(f"{_class_name(arc_class)} {SOURCE_TITLE[source]}, {len(errors)} entries\n"
                   f"{run.label}, {run.report}, {run.digest}", fontsize=9)

    note = [f"median of magnitudes {stats['median_abs']:.2f}%", f"worst {stats['worst_abs']:.2f}%"]
    if below:
        note.append(f"{below} below {-limit:g}%")
    if above:
        note.append(f"{above} above {limit:g}%")
    axes.text(0.98, 0.96, "\n".join(note), transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "#b0b0b0", "boxstyle": "round,pad=0.3"})
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(axis="y", linewidth=0.3)
    figure.subplots_adjust(left=0.1, right=0.97, bottom=0.12, top=0.87)
    _save(figure, path, run.identity)


def _delay_plot(path: Path, cell: str, arc: dict, table_name: str, made_from: str) -> list[list]:
    table = arc["tables"][table_name]
    loads = np.asarray(table.loads) / FEMTOFARAD
    slews = np.asarray(table.slews) / PICOSECOND
    values = np.asarray(table.values) / PICOSECOND

    figure = Figure(figsize=(7.5, 5.0))
    axes = figure.add_subplot()
    colours = [colormaps["viridis"](k / max(len(slews) - 1, 1)) for k in range(len(slews))]
    for row, slew in enumerate(slews):
        axes.plot(loads, values[row], marker=".", markersize=4, linewidth=1.0,
                  color=colours[row], label=f"{slew:.4g} ps")
    axes.set_xscale("log")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel(f"{table_name} (ps)")
    axes.set_title(f"{cell} {arc_name(arc)} {table_name} ({arc['sense']})\n{made_from}", fontsize=10)
    axes.legend(title="input slew", fontsize=7, title_fontsize=8, ncol=2 if len(slews) > 10 else 1,
                loc="upper left")
    axes.grid(linewidth=0.3, which="both")
    figure.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.86)
    _save(figure, path, made_from)

    return [[f"{slew:.6g}", f"{load:.6g}", f"{values[row][column]:.6g}"]
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]


def _shown(path: Path, build: Path) -> str:
    try:
        return str(Path(build.name) / path.relative_to(build))
    except ValueError:
        return str(path)


def made_here(path: Path) -> bool:
    """Whether a file carries the stamp that yoke sheet puts in its CSV and PNG files."""
    try:
        if path.suffix == ".csv":
            with path.open(encoding="utf-8") as stream:
                return stream.readline().startswith(f"# made by {MADE_BY} ")
        if path.suffix == ".md":
            with path.open(encoding="utf-8") as stream:
                return stream.readline().startswith(f"<!-- made by {MADE_BY} ")
        if path.suffix == ".png":
            return _png_text(path).get("Software") == MADE_BY
        if path.suffix == ".pdf":
            from .datasheet import pdf_made_here

            return pdf_made_here(path)
    except (OSError, UnicodeDecodeError, ValueError):
        return False
    return False


def _png_text(path: Path) -> dict[str, str]:
    """The tEXt chunks of a PNG file ahead of its image data."""
    found = {}
    with path.open("rb") as stream:
        if stream.read(8) != b"\x89PNG\r\n\x1a\n":
            return found
        while True:
            head = stream.read(8)
            if len(head) < 8:
                return found
            length, kind = struct.unpack(">I4s", head)
            if kind in (b"IDAT", b"IEND"):
                return found
            body = stream.read(length)
            stream.read(4)
            if kind == b"tEXt" and b"\0" in body:
                key, _, value = body.partition(b"\0")
                found[key.decode("latin-1")] = value.decode("latin-1")


def check_out(out: Path, build: Path) -> None:
    """Refuse an output folder that is a file or lies under one, without making it."""
    if os.path.lexists(out) and not out.is_dir():
        raise OutputError(f"-o {out} names a file, not a folder; give a folder for the histograms and delay "
                          f"plots (the default is {build / 'sheet'})")
    existing = out
    while not os.path.lexists(existing) and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise OutputError(f"-o {out} cannot be made, because {existing} is a file, not a folder; give a folder "
                          "whose parents are folders")


def make_out(out: Path) -> None:
    """Make the output folder and write a probe in it, refusing a folder that cannot be written.

    Folders made here are removed again when the probe fails, so a
    refused -o leaves nothing behind.
    """
    made = []
    folder = out
    while not os.path.lexists(folder) and folder != folder.parent:
        made.append(folder)
        folder = folder.parent
    try:
        out.mkdir(parents=True, exist_ok=True)
        probe = out / f".probe.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        for folder in made:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        raise OutputError(f"-o {out} cannot be written ({error.strerror or error}); give a folder that can be "
                          "written") from None


def clear_own_files(out: Path) -> None:
    """Remove what an earlier yoke sheet wrote under out, and refuse a folder holding other files.

    The check runs over every file before any is removed, so a refused
    folder is left exactly as it was.
    """
    for name in OWN_FOLDERS:
        if os.path.lexists(out / name) and (not (out / name).is_dir() or (out / name).is_symlink()):
            raise OutputError(f"{out / name} is not a folder, where yoke sheet writes its {name} folder; "
                              "move it or give another -o")
    tables = ("classes.csv", RING_TABLE, RING_MARKDOWN, OLD_RING_TABLE, DATASHEET)
    for name in tables:
        if (out / name).is_dir() and not (out / name).is_symlink():
            raise OutputError(f"{out / name} is a folder, where yoke sheet writes {name}; "
                              "move it or give another -o")
    owned = []
    inside = [path for name in OWN_FOLDERS for path in (out / name).rglob("*")]
    for path in [*(out / name for name in tables), *inside]:
        if path.is_dir() or not (path.exists() or path.is_symlink()):
            continue
        if path.is_symlink() or not made_here(path):
            raise SheetError(f"{path} was not written by yoke sheet, which would remove or overwrite it; "
                             "move it or give another -o")
        owned.append(path)
    for path in owned:
        path.unlink()
    for folder in OWN_FOLDERS:
        for path in sorted((out / folder).rglob("*"), key=lambda path: len(path.parts), reverse=True):
            if path.is_dir() and not any(path.iterdir()):
                path.rmdir()


# ---------------------------------------------------------------------------
# Ring period table
# ---------------------------------------------------------------------------


def built_corners(build: Path) -> list[str]:
    """Corner folders of a build, as the Liberty files in them show, in datasheet order."""
    if not build.is_dir():
        raise SheetError(f"build folder {build} not found")
    names = [folder.name for folder in build.iterdir() if folder.is_dir() and any(folder.glob(CELL_GLOB))]
    return sorted(names, key=corner_order)


def corner_of_name(name: str) -> Corner:
    """The corner that a folder's name gives, such as tt_025C_1v80."""
    match = CORNER_NAME.match(name)
    corner = None
    if match is not None:
        process, negative, whole, fraction, volts, hundredths = match.groups()
        temp = float(f"{whole}.{fraction or 0}") * (-1.0 if negative else 1.0)
        corner = Corner(process, float(f"{volts}.{hundredths}"), temp)
    if corner is None or corner.name != name:
        raise SheetError(f"corner folder {name} holds Liberty files, but its name is not a corner name such as "
                         "tt_025C_1v80 or ss_n40C_1v60; move it out of the build folder")
    return corner


def corner_order(name: str) -> tuple:
    corner = corner_of_name(name)
    return PROCESS_ORDER.index(corner.process), corner.vdd, corner.temp


def _text(result: dict, name: str, where: str) -> str:
    value = result.get(name)
    if not isinstance(value, str) or not value:
        raise SheetError(f"{where} has no {name}")
    return value


def _file_digest(path: Path) -> str:
    return "sha256 " + hashlib.sha256(path.read_bytes()).hexdigest()


def read_ring(path: Path, folder: Path, digest: str, ro: Path) -> list[str]:
    """One row of the ring table from the ring check's result at a corner."""
    corner = folder.name
    rerun = f"run python3 -m yoke.checks.ring on {folder} with --work {path.parent.parent}"
    if not path.is_file():
        raise SheetError(f"no ring result {path} for the built corner {corner}; {rerun}")
    try:
        result = json.loads(path.read_bytes())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SheetError(f"{path} is not JSON ({error}); run the ring check at {corner} again") from None
    if not isinstance(result, dict):
        raise SheetError(f"{path} holds no ring result object")
    if result.get("corner") != corner:
        raise SheetError(f"{path} holds the ring at corner {result.get('corner')!r}, not {corner}")
    verdict = _text(result, "verdict", str(path))
    if verdict not in ("pass", "left out"):
        raise SheetError(f"the ring check at {corner} ended in {verdict!r} ({path}), and the sheet shows no "
                         "period that failed its check")
    if result.get("netlist_digest") != digest:
        raise SheetError(f"{path} was made from {result.get('netlist')!r}, whose content differs from --ro {ro}; "
                         f"run the ring check at {corner} on {ro}")

    # The run of yoke char that made the corner, by its report
    report = folder / "report.md"
    if not report.is_file():
        raise SheetError(f"corner folder {folder} holds no report.md, so the run that made {corner} is not known; "
                         f"run yoke char for {corner} again")
    if result.get("report_digest") != _file_digest(report):
        raise SheetError(f"the ring result {path} at {corner} was made from another build of the corner than "
                         f"{folder}, whose report.md differs from the one it names; {rerun}")
    build = _text(result, "build", str(path))
    shown_report = _text(result, "report", str(path))
    commit = _text(result, "commit", str(path))
    extrapolated = "yes" if corner_of_name(corner).extrapolated else "no"

    if verdict == "left out":
        reasons = result.get("left_out")
        if not isinstance(reasons, list) or not reasons or not all(isinstance(item, str) and item
                                                                   for item in reasons):
            raise SheetError(f"{path} leaves {corner} out without a reason")
        return [corner, extrapolated, "", "", "", "", "; ".join(reasons), "", build, shown_report, commit]

    # The SDF that the periods were taken from
    sdf = Path(_text(result, "sdf", str(path)))
    if not sdf.is_file() or result.get("sdf_digest") != _file_digest(sdf):
        state = "is gone" if not sdf.is_file() else "has been written again since"
        raise SheetError(f"the ring result {path} at {corner} was made from the SDF {sdf}, which {state}; {rerun}")

    icarus = _number(result.get("icarus_period_ps"), str(path), "icarus_period_ps")
    ngspice = _number(result.get("ngspice_period_ps"), str(path), "ngspice_period_ps")
    difference = _number(result.get("difference_pct"), str(path), "difference_pct")
    hand = _number(result.get("hand_sum_ps"), str(path), "hand_sum_ps")
    for value, name in ((icarus, "icarus_period_ps"), (ngspice, "ngspice_period_ps"), (hand, "hand_sum_ps")):
        if value <= 0.0:
            raise SheetError(f"{path}: {name} {value} ps is not above zero")
    if abs(difference - error_percent(icarus, ngspice)) > 1e-6:
        raise SheetError(f"{path}: difference_pct {difference} does not follow from its two periods "
                         f"({error_percent(icarus, ngspice):.6f}%)")
    return [corner, extrapolated, f"{icarus:.3f}", f"{ngspice:.3f}", f"{difference:.3f}", f"{hand:.3f}", "",
            str(sdf), build, shown_report, commit]


def ring_table(build: Path, ro: Path) -> list[list[str]]:
    if not ro.is_file():
        raise SheetError(f"ring netlist {ro} (--ro) not found")
    digest = "sha256 " + hashlib.sha256(ro.read_bytes()).hexdigest()
    corners = built_corners(build)
    if not corners:
        raise SheetError(f"{build} holds no corner folder with {CELL_GLOB} files, so no ring period can be shown")
    return [read_ring(build / RING_FOLDER / corner / RING_RESULT, build / corner, digest, ro) for corner in corners]


def _shown_corner(row: list[str]) -> str:
    return f"{row[0]} (extrapolated)" if row[1] == "yes" else row[0]


def ring_lines(rows: list[list[str]]) -> list[str]:
    lines = [f"{'corner':<27} {'Icarus ps':>10} {'ngspice ps':>11} {'difference':>11} {'hand sum ps':>12}"]
    for row in rows:
        corner, _, icarus, ngspice, difference, hand, left_out, sdf, build, report, commit = row
        if left_out:
            lines.append(f"{_shown_corner(row):<27} left out: {left_out}")
        else:
            lines.append(f"{_shown_corner(row):<27} {icarus:>10} {ngspice:>11} {float(difference):>+10.3f}% "
                         f"{hand:>12}")
    for corner, *_, sdf, build, report, commit in rows:
        lines.append(f"{corner}: " + (f"SDF {sdf}, " if sdf else "") + f"corner folder {build}, {report}, "
                     f"commit {commit}")
    return lines


def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def ring_markdown(rows: list[list[str]], made_from: str, design: str) -> str:
    lines = [f"<!-- made by {MADE_BY} from {made_from} -->", "",
             f"The period of {design} at every corner built is given in the table below, from Icarus on the "
             "corner's SDF and from the transistor-level ring in ngspice, with the hand sum of the SDF's stage "
             "delays.", "",
             "| Corner | Icarus (ps) | ngspice (ps) | Difference | Hand sum (ps) | Run |",
             "|---|---:|---:|---:|---:|---|"]
    for row in rows:
        corner, _, icarus, ngspice, difference, hand, left_out, sdf, build, report, commit = row
        run = _cell(f"{build}, {report}, commit {commit}" + (f", SDF {sdf}" if sdf else ""))
        if left_out:
            lines.append(f"| {_shown_corner(row)} | left out: {_cell(left_out)} | | | | {run} |")
        else:
            lines.append(f"| {_shown_corner(row)} | {icarus} | {ngspice} | {float(difference):+.3f}% | {hand} | "
                         f"{run} |")
    if any(row[1] == "yes" for row in rows):
        lines += ["", "A corner marked extrapolated lies outside -40 to 125 C."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def build_sheet(build: Path, out: Path, corner: str = DEFAULT_CORNER,
                config: str = DEFAULT_CONFIG) -> list[str]:
    """Write the delay plots and error histograms, and return the class lines."""
    signoff = build / "signoff" / config
    libraries = read_libraries(build / corner)
    senses = arc_senses(libraries)
    reference_path = signoff / "models" / f"reference.{corner}.csv"
    report_path = signoff / "report.json"
    run, direct = read_report(report_path, corner, senses, _shown(report_path, build))
    kit = read_reference(reference_path, senses)

    # Entries by class and source
    groups: dict[tuple, dict[str, list[Entry]]] = {}
    for entry in kit + direct:
        groups.setdefault(entry.arc_class, {source: [] for source in SOURCES})[entry.source].append(entry)
    order = {name: k for k, name in enumerate(KINDS + EDGES + SENSES)}
    classes = sorted(groups, key=lambda key: [order[part] for part in key])
    for arc_class in classes:
        for source in SOURCES:
            if not groups[arc_class][source]:
                raise SheetError(f"class {_class_name(arc_class)} has no entry {SOURCE_TITLE[source]}, "
                                 "though it has some against the other source")

    make_out(out)
    clear_own_files(out)

    # Histograms and their entries
    made_from = {
        "kit": f"{_shown(reference_path, build)} of {run.identity}",
        "ngspice": f"arcs items of {run.identity}",
    }
    summaries = []
    lines = []
    for arc_class in classes:
        for source in SOURCES:
            entries = groups[arc_class][source]
            width = BIN_WIDTH[source]
            errors = [entry.error_pct for entry in entries]
            stem = f"{'_'.join(arc_class)}.{source}"
            rows = [[entry.cell, entry.arc, entry.table, entry.point, f"{entry.value_ps:.6g}",
                     f"{entry.reference_ps:.6g}", f"{error:.4f}", f"{bin_low(error, width):g}"]
                    for entry, error in zip(entries, errors)]
            header = ["cell", "arc", "table", "point", "table_ps", f"{source}_ps", "error_pct", "bin_low_pct"]
            _write_csv(out / "histograms" / f"{stem}.csv", made_from[source], header, rows)
            _histogram(out / "histograms" / f"{stem}.png", arc_class, source, errors, run)

            stats = summary(errors)
            summaries.append([*arc_class, source, stats["count"], f"{stats['median']:.4f}",
                              f"{stats['median_abs']:.4f}", f"{stats['worst_abs']:.4f}"])
            lines.append(f"{arc_class[0]:<10} {arc_class[1]:<4} {arc_class[2]:<14}  {source:<7}  "
                         f"n={stats['count']:>5}  median {stats['median']:+7.2f}%  "
                         f"worst {stats['worst_abs']:8.2f}%")

    _write_csv(out / "classes.csv", run.identity,
               ["kind", "edge", "sense", "source", "count", "median_pct", "median_abs_pct", "worst_abs_pct"],
               summaries)

    # Delay against load
    for cell, (path, content) in sorted(libraries.items()):
        for arc in content["arcs"]:
            for table_name in DELAY_TABLES:
                stem = out / "delay" / cell / f"{_slug(arc_name(arc))}.{table_name}"
                rows = _delay_plot(Path(f"{stem}.png"), cell, arc, table_name, _shown(path, build))
                _write_csv(Path(f"{stem}.csv"), _shown(path, build),
                           ["slew_ps", "load_ff", f"{table_name}_ps"], rows)
    return lines


def main(build: Path, ro: Path | None, out: Path | None = None,
         corner: str = DEFAULT_CORNER, config: str = DEFAULT_CONFIG, cells: Path | None = None,
         pending: Path | None = None, left_out: Path | None = None, pdf: bool = False) -> int:
    """Write the sheet's figures, and with ro the ring period table and, with pdf, the datasheet PDF."""
    build = Path(build)
    out = build / "sheet" if out is None else Path(out)
    cells = Path("cells") if cells is None else Path(cells)
    signoff = cells.parent / "signoff"
    pages = None
    try:
        check_out(out, build)
        rows = ring_table(build, Path(ro)) if ro is not None else None
        sources = None
        if rows is not None and pdf:
            from . import datasheet

            sources = datasheet.gather(build, Path(ro), rows, corner, config, cells,
                                       signoff / "pending" if pending is None else Path(pending),
                                       signoff / "left_out" if left_out is None else Path(left_out))
        lines = build_sheet(build, out, corner, config)
        if rows is not None:
            made_from = f"the ring check's {RING_FOLDER}/CORNER/{RING_RESULT} for {ro}"
            _write_csv(out / RING_TABLE, made_from, RING_HEADER, rows)
            (out / RING_MARKDOWN).write_text(ring_markdown(rows, made_from, Path(ro).stem),
                                                  encoding="utf-8")
            lines += ring_lines(rows)
        if sources is not None:
            pages = datasheet.write(sources, out)
    except OutputError as error:
        print(f"yoke sheet: {error}", file=sys.stderr)
        return 2
    except (SheetError, OSError) as error:
        print(f"yoke sheet: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if ro is None:
        written = "the delay plots and error histograms"
    elif pages is None:
        written = "the delay plots, error histograms and ring period table"
    else:
        written = f"the delay plots, error histograms, ring period table and {DATASHEET} ({pages} pages)"
    print(f"yoke sheet: wrote {written} under {out}")
    return 0
