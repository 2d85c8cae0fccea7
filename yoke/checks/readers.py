# ---------------------------------------------------------------------------
# readers.py
# OpenSTA and Yosys readers check for corner libraries
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ..errors import YokeError

ROOT = Path(__file__).resolve().parents[2]
STA_SCRIPT = ROOT / "sta" / "readers.tcl"
DEFAULT_TOP = "compare_vote"
DEFAULT_WORK = Path("build") / "readers"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
UNSAFE_PATH = re.compile(r"[\s\"';{}\[\]$]")
STA_PROBLEM = re.compile(r"\b(Warning|Error|WARNING|ERROR)\b")
YOSYS_PROBLEM = re.compile(r"\bERROR\b|ABC: Error")
LIBERTY_CELL = re.compile(r"\bcell\s*\(\s*\"?([^\"()\s]+)\"?\s*\)")
VERILOG_KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "reg",
    "assign", "always", "initial", "begin", "end", "if", "else", "case",
    "endcase", "parameter", "localparam", "genvar", "generate", "endgenerate",
}
INSTANCE = re.compile(
    r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(?:#|(?:\\\S+|[A-Za-z_][\w$]*)\s*\()"
)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;\s*$")
LOGIC_OPERATOR = re.compile(r"[~&|^?!+*<>%-]")


class ReadersError(YokeError, ValueError):
    """Arguments that the readers check cannot use."""


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------


def _tool_path(path: str | os.PathLike, what: str) -> Path:
    # Both tools split their scripts on whitespace, so a path that would be
    # split is refused here rather than read as two files.
    text = os.fspath(path)
    if not text:
        raise ReadersError(f"{what} path is empty")
    if UNSAFE_PATH.search(text):
        raise ReadersError(f"{what} path '{text}' holds whitespace, quotes or Tcl characters")
    return Path(text).resolve()


def _check_top(top: str) -> str:
    if not isinstance(top, str) or not IDENTIFIER.fullmatch(top):
        raise ReadersError(f"top module name '{top}' is not a plain Verilog identifier")
    return top


def liberty_cells(lib: str | os.PathLike) -> list[str]:
    text = Path(lib).read_text(errors="replace")
    return LIBERTY_CELL.findall(text)


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------


def run_opensta(libs, workdir, netlist=None, top=None) -> list[str]:
    if isinstance(libs, (str, os.PathLike)):
        libs = [libs]
    libs = list(libs)
    if not libs:
        raise ReadersError("run_opensta needs at least one Liberty file")
    if (netlist is None) != (top is None):
        raise ReadersError("run_opensta needs netlist and top together")

    lib_paths = [_tool_path(lib, "Liberty") for lib in libs]
    netlist_path = _tool_path(netlist, "netlist") if netlist is not None else None
    if top is not None:
        _check_top(top)

    problems = []
    sta = shutil.which("sta")
    if sta is None:
        problems.append("OpenSTA (sta) is not on PATH")
    if not STA_SCRIPT.is_file():
        problems.append(f"OpenSTA script {STA_SCRIPT} is missing")
    for path in lib_paths:
        if not path.is_file():
            problems.append(f"Liberty file {path} does not exist")
    if netlist_path is not None and not netlist_path.is_file():
        problems.append(f"netlist {netlist_path} does not exist")
    if problems:
        return problems

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["YOKE_LIBS"] = " ".join(str(path) for path in lib_paths)
    environment.pop("YOKE_VERILOG", None)
    environment.pop("YOKE_TOP", None)
    if netlist_path is not None:
        environment["YOKE_VERILOG"] = str(netlist_path)
        environment["YOKE_TOP"] = top

    command = [sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    result = subprocess.run(
        command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )

    log_name = "opensta_linked.log" if netlist_path is not None else "opensta.log"
    (workdir / log_name).write_text(result.stdout)

    # Output lines
    lines = result.stdout.splitlines()
    problems = [line.strip() for line in lines if STA_PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"OpenSTA exited with status {result.returncode}")

    # Confirmation lines
    # The script prints one line per finished step, so an early exit that
    # printed nothing is still caught.
    stripped = {line.strip() for line in lines}
    for path in lib_paths:
        if f"read {path}" not in stripped:
            problems.append(f"OpenSTA did not confirm reading {path}")
    if netlist_path is not None and f"linked {top}" not in stripped:
        problems.append(f"OpenSTA did not confirm linking {top}")
    return problems


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------


def mapped_cells(netlist_text: str) -> tuple[dict[str, int], list[str]]:
    counts: dict[str, int] = {}
    leftovers = []
    for line in netlist_text.splitlines():
        assign = ASSIGN.match(line)
        if assign:
            if LOGIC_OPERATOR.search(assign.group(2)):
                leftovers.append(f"unmapped logic left in netlist: {line.strip()}")
            continue
        if re.match(r"^\s*always\b", line):
            leftovers.append(f"unmapped register left in netlist: {line.strip()}")
            continue
        instance = INSTANCE.match(line)
        if instance is None:
            continue
        cell_type = instance.group(1)
        if cell_type in VERILOG_KEYWORDS:
            continue
        cell_type = cell_type.lstrip("\\")
        counts[cell_type] = counts.get(cell_type, 0) + 1
    return counts, leftovers


def run_yosys_map(lib, design, top, workdir) -> tuple[list[str], dict]:
    lib_path = _tool_path(lib, "Liberty")
    design_path = _tool_path(design, "design")
    _check_top(top)

    problems = []
    yosys = shutil.which("yosys")
    if yosys is None:
        problems.append("Yosys (yosys) is not on PATH")
    if not lib_path.is_file():
        problems.append(f"Liberty file {lib_path} does not exist")
    if not design_path.is_file():
        problems.append(f"design {design_path} does not exist")
    if problems:
        return problems, {}

    library_cells = set(liberty_cells(lib_path))
    if not library_cells:
        return [f"Liberty file {lib_path} defines no cell"], {}

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    mapped = (workdir / "mapped.v").resolve()
    if mapped.exists():
        mapped.unlink()
    script = workdir / "map.ys"
    script.write_text(
        f"read_verilog {design_path}\n"
        f"synth -top {top} -flatten\n"
        f"abc -liberty {lib_path} -script \"+strash;dch;map\"\n"
        f"opt_clean\n"
        f"stat -liberty {lib_path}\n"
        f"write_verilog -noattr {mapped}\n"
    )

    # Short private TMPDIR
    # ABC hangs when TMPDIR is long, so the directory stays directly under
    # /tmp. It is private because Yosys caches the converted library there,
    # keyed on path and a one-second mtime, and a library rewritten within
    # that second would otherwise be mapped from the stale cache.
    scratch = tempfile.mkdtemp(prefix="yoke", dir="/tmp")
    environment = dict(os.environ)
    environment["TMPDIR"] = scratch
    try:
        result = subprocess.run(
            [yosys, "-s", str(script.resolve())], cwd=workdir, env=environment,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True,
        )
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    (workdir / "yosys.log").write_text(result.stdout)

    # Log and exit status
    problems = [line.strip() for line in result.stdout.splitlines()
                if YOSYS_PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"Yosys exited with status {result.returncode}")
    if not mapped.is_file():
        problems.append(f"Yosys wrote no mapped netlist {mapped}")
        return problems, {}

    # Mapped cells
    counts, leftovers = mapped_cells(mapped.read_text())
    problems.extend(leftovers)
    for cell_type in sorted(counts):
        if cell_type not in library_cells:
            problems.append(f"cell {cell_type} ({counts[cell_type]}) is not in {lib_path.name}")
    if not any(cell_type in library_cells for cell_type in counts):
        problems.append(f"mapped netlist uses no cell of {lib_path.name}")
    return problems, counts


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def _work_folders(libs: list[Path], work: Path) -> list[Path]:
    folders = []
    seen: dict[str, int] = {}
    for lib in libs:
        stem = lib.stem
        seen[stem] = seen.get(stem, 0) + 1
        name = stem if seen[stem] == 1 else f"{stem}_{seen[stem]}"
        folders.append(work / name)
    return folders


def _detail(problems: list[str], passed: str) -> str:
    if not problems:
        return passed
    if len(problems) == 1:
        return problems[0]
    return f"{problems[0]} (and {len(problems) - 1} more)"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m yoke.checks.readers",
        description="Read corner libraries with OpenSTA and map a design with Yosys.",
    )
    parser.add_argument("libs", nargs="+", metavar="LIB", help="Liberty file")
    parser.add_argument("--design", required=True, help="Verilog design to map")
    parser.add_argument("--top", default=DEFAULT_TOP, help="top module of the design")
    parser.add_argument("--work", default=str(DEFAULT_WORK), help="folder for logs and netlists")
    arguments = parser.parse_args(argv)

    libs = [Path(lib) for lib in arguments.libs]
    missing = [str(lib) for lib in libs if not lib.is_file()]
    if missing:
        for name in missing:
            print(f"readers: Liberty file {name} does not exist", file=sys.stderr)
        return 1
    if not Path(arguments.design).is_file():
        print(f"readers: design {arguments.design} does not exist", file=sys.stderr)
        return 1

    rows = []
    findings = []
    failed = False
    try:
        for lib, folder in zip(libs, _work_folders(libs, Path(arguments.work))):
            steps = []

            # Library alone
            problems = run_opensta([lib], folder)
            steps.append(("opensta", problems, "read with no warning"))

            # Mapping
            problems, counts = run_yosys_map(lib, arguments.design, arguments.top, folder)
            census = ", ".join(f"{name} {counts[name]}" for name in sorted(counts))
            steps.append(("yosys", problems, census))

            # Mapped netlist
            mapped = folder / "mapped.v"
            if problems or not mapped.is_file():
                problems = ["no usable mapped netlist from Yosys"]
            else:
                problems = run_opensta([lib], folder, netlist=mapped, top=arguments.top)
            steps.append(("linked", problems, f"{arguments.top} linked and timed"))

            for step, problems, passed in steps:
                result = "fail" if problems else "pass"
                failed = failed or bool(problems)
                rows.append((str(lib), step, result, _detail(problems, passed)))
                findings.extend(f"{lib} {step}: {problem}" for problem in problems)
    except ReadersError as error:
        print(f"readers: {error}", file=sys.stderr)
        return 1

    # Result table
    header = ("library", "step", "result", "detail")
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(3)]
    for row in [header] + rows:
        print("  ".join(row[column].ljust(widths[column]) for column in range(3)) + "  " + row[3])
    for finding in findings:
        print(finding, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
