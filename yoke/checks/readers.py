# ---------------------------------------------------------------------------
# readers.py
# Readers check of libraries, SPEF and SDF
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ..errors import YokeError

ROOT = Path(__file__).resolve().parents[2]
STA_SCRIPT      = ROOT / "sta" / "readers.tcl"
ANNOTATE_SCRIPT = ROOT / "sta" / "annotate.tcl"
DEFAULT_TOP     = "compare_vote"
DEFAULT_WORK    = Path("build") / "readers"
STA_VARIABLES   = ("YOKE_LIBS", "YOKE_VERILOG", "YOKE_TOP", "YOKE_SPEF", "YOKE_SDF")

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
PARASITICS = re.compile(r"^parasitics (\d+) nets$")
ANNOTATED = re.compile(r"^annotated (\d+) cell arcs (\d+) net arcs (\d+) checks$")
SDF_ENTRY = re.compile(r"\(\s*(IOPATH|INTERCONNECT)\b")

# Icarus
ICARUS_FLAGS   = ("-gspecify", "-ginterconnect")
ICARUS_PROBLEM = re.compile(r"warning|error", re.IGNORECASE)
PORTS_PROBLEM  = re.compile(r"\bERROR\b|\bWarning\b")
BENCH_MODULE   = "yoke_readers_bench"
BENCH_INSTANCE = "dut"
BENCH_DONE     = "sdf_annotate returned"
FIRST_MODULE   = re.compile(r"^\s*(?:macromodule|module)\b", re.MULTILINE)
TIMESCALE      = re.compile(r"^\s*`timescale\b", re.MULTILINE)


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


def _run_sta(sta: str, script: Path, values: dict, workdir, log_name: str):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    for name in STA_VARIABLES:
        environment.pop(name, None)
    environment.update(values)

    command = [sta, "-no_init", "-no_splash", "-exit", str(script)]
    result = subprocess.run(
        command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (workdir / log_name).write_text(result.stdout)

    # Output lines
    lines = result.stdout.splitlines()
    problems = [line.strip() for line in lines if STA_PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"OpenSTA exited with status {result.returncode}")
    return lines, problems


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

    values = {"YOKE_LIBS": " ".join(str(path) for path in lib_paths)}
    if netlist_path is not None:
        values["YOKE_VERILOG"] = str(netlist_path)
        values["YOKE_TOP"] = top
    log_name = "opensta_linked.log" if netlist_path is not None else "opensta.log"
    lines, problems = _run_sta(sta, STA_SCRIPT, values, workdir, log_name)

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


def run_opensta_annotation(libs, netlist, top, spef, sdf, workdir) -> tuple[list[str], dict]:
    if isinstance(libs, (str, os.PathLike)):
        libs = [libs]
    libs = list(libs)
    if not libs:
        raise ReadersError("run_opensta_annotation needs at least one Liberty file")
    lib_paths = [_tool_path(lib, "Liberty") for lib in libs]
    netlist_path = _tool_path(netlist, "netlist")
    spef_path = _tool_path(spef, "SPEF")
    sdf_path = _tool_path(sdf, "SDF")
    _check_top(top)

    problems = []
    sta = shutil.which("sta")
    if sta is None:
        problems.append("OpenSTA (sta) is not on PATH")
    if not ANNOTATE_SCRIPT.is_file():
        problems.append(f"OpenSTA script {ANNOTATE_SCRIPT} is missing")
    for path in lib_paths:
        if not path.is_file():
            problems.append(f"Liberty file {path} does not exist")
    for path, what in ((netlist_path, "netlist"), (spef_path, "SPEF"), (sdf_path, "SDF")):
        if not path.is_file():
            problems.append(f"{what} {path} does not exist")
    if problems:
        return problems, {}

    values = {
        "YOKE_LIBS":    " ".join(str(path) for path in lib_paths),
        "YOKE_VERILOG": str(netlist_path),
        "YOKE_TOP":     top,
        "YOKE_SPEF":    str(spef_path),
        "YOKE_SDF":     str(sdf_path),
    }
    lines, problems = _run_sta(sta, ANNOTATE_SCRIPT, values, workdir, "opensta_annotated.log")

    # Confirmation lines
    stripped = [line.strip() for line in lines]
    for path in lib_paths:
        if f"read {path}" not in stripped:
            problems.append(f"OpenSTA did not confirm reading {path}")
    if f"linked {top}" not in stripped:
        problems.append(f"OpenSTA did not confirm linking {top}")
    counts = {}
    for line in stripped:
        parasitics = PARASITICS.match(line)
        if parasitics:
            counts["nets"] = int(parasitics.group(1))
        annotated = ANNOTATED.match(line)
        if annotated:
            counts["cell_arcs"], counts["net_arcs"], counts["checks"] = map(int, annotated.groups())
    if "nets" not in counts:
        problems.append(f"OpenSTA did not confirm reading {spef_path}")
    if "cell_arcs" not in counts:
        problems.append(f"OpenSTA did not confirm annotating {top} from {sdf_path}")
    if problems:
        return problems, {}

    # SDF entries
    text = sdf_path.read_text(errors="replace")
    for kind in ("IOPATH", "INTERCONNECT"):
        counts[kind] = sum(1 for entry in SDF_ENTRY.findall(text) if entry == kind)
    return problems, counts


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------


def netlist_ports(netlist, top, workdir) -> tuple[list[str], list[tuple[str, str, int]]]:
    """Ports of the netlist's top module as Yosys reads them: name, direction and width."""
    netlist_path = _tool_path(netlist, "netlist")
    _check_top(top)
    yosys = shutil.which("yosys")
    if yosys is None:
        return ["Yosys (yosys) is not on PATH"], []
    if not netlist_path.is_file():
        return [f"netlist {netlist_path} does not exist"], []

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ports_file = (workdir / "ports.json").resolve()
    if ports_file.exists():
        ports_file.unlink()
    script = workdir / "ports.ys"
    script.write_text(f"read_verilog {netlist_path}\nwrite_json {ports_file}\n")
    result = subprocess.run(
        [yosys, "-s", str(script.resolve())], cwd=workdir, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (workdir / "ports.log").write_text(result.stdout)

    problems = [f"Yosys on {netlist_path.name}: {line.strip()}"
                for line in result.stdout.splitlines() if PORTS_PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"Yosys exited with status {result.returncode} reading {netlist_path}")
    if problems:
        return problems, []
    try:
        modules = json.loads(ports_file.read_text())["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return [f"Yosys wrote no readable port list for {netlist_path}: {error}"], []
    if top not in modules:
        return [f"netlist {netlist_path} has no module {top}"], []

    ports = []
    for name, port in modules[top].get("ports", {}).items():
        direction = port.get("direction")
        if direction not in ("input", "output", "inout"):
            return [f"port {name} of {top} has direction {direction!r}"], []
        ports.append((name, direction, len(port.get("bits", []))))
    return [], ports


def _verilog_name(name: str) -> str:
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def bench_text(top: str, ports, sdf: Path) -> str:
    """Testbench that instantiates the top with every port connected and annotates it."""
    # Every port is connected, because Icarus finds no net for an
    # INTERCONNECT from or to a port that is left open or at the root.
    sdf_text = os.fspath(sdf).replace("\\", "\\\\")
    lines = ["`timescale 1ns/1ps", "", f"module {BENCH_MODULE};"]
    connections = []
    for name, direction, width in ports:
        kind = "reg " if direction == "input" else "wire"
        bits = f"[{width - 1}:0] " if width > 1 else ""
        lines.append(f"  {kind} {bits}{_verilog_name(name)};")
        connections.append(f".{_verilog_name(name)}({_verilog_name(name)})")
    lines += [
        "",
        f"  {top} {BENCH_INSTANCE} ({', '.join(connections)});",
        "",
        "  initial begin",
        f"    $sdf_annotate(\"{sdf_text}\", {BENCH_INSTANCE});",
        f"    $display(\"{BENCH_DONE}\");",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def icarus_commands(iverilog: str, sources, compiled: Path) -> tuple[list[str], list[str]]:
    vvp = str(Path(iverilog).with_name("vvp"))
    compile_command = [iverilog, *ICARUS_FLAGS, "-s", BENCH_MODULE, "-o", str(compiled),
                       *(str(source) for source in sources)]
    return compile_command, [vvp, "-n", str(compiled)]


def run_icarus(netlist, top, sdf, cell_models, workdir) -> list[str]:
    netlist_path = _tool_path(netlist, "netlist")
    sdf_path = _tool_path(sdf, "SDF")
    models_path = _tool_path(cell_models, "cell models")
    _check_top(top)

    # Tools
    # vvp is taken beside iverilog, because a vvp of another release cannot
    # run what iverilog compiled.
    problems = []
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        problems.append("Icarus Verilog (iverilog) is not on PATH")
    elif not Path(iverilog).with_name("vvp").is_file():
        problems.append(f"no vvp beside {iverilog}")
    for path, what in ((netlist_path, "netlist"), (sdf_path, "SDF"), (models_path, "cell models")):
        if not path.is_file():
            problems.append(f"{what} {path} does not exist")
    if problems:
        return problems

    # Cell models without a timescale would take Icarus's default unit of
    # 1 s for their specify delays, and Icarus says nothing of it.
    text = models_path.read_text(errors="replace")
    module = FIRST_MODULE.search(text)
    if module is None:
        return [f"cell models {models_path} hold no module"]
    if not TIMESCALE.search(text, 0, module.start()):
        return [f"cell models {models_path} give no `timescale before their first module"]

    workdir = Path(workdir).resolve()
    problems, ports = netlist_ports(netlist_path, top, workdir)
    if problems:
        return problems

    # Testbench
    bench = workdir / "bench.v"
    bench.write_text(bench_text(top, ports, sdf_path))
    compiled = workdir / "bench.vvp"
    if compiled.exists():
        compiled.unlink()
    commands = icarus_commands(iverilog, [models_path, netlist_path, bench], compiled)

    # Compile and run
    log = []
    for command in commands:
        tool = Path(command[0]).name
        result = subprocess.run(
            command, cwd=workdir, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        log.append("$ " + " ".join(command) + "\n" + result.stdout)
        lines = [line.strip() for line in result.stdout.splitlines()]
        problems += [f"{tool}: {line}" for line in lines if ICARUS_PROBLEM.search(line)]
        if result.returncode != 0:
            problems.append(f"{tool} exited with status {result.returncode}")
        if not compiled.is_file():
            problems.append(f"iverilog wrote no {compiled.name}")
            break
        if tool == "vvp" and BENCH_DONE not in lines:
            problems.append("vvp did not confirm that $sdf_annotate returned")
    (workdir / "icarus.log").write_text("".join(log))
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


ANNOTATION_OPTIONS = (
    ("netlist",     "--netlist"),
    ("top",         "--top"),
    ("spef",        "--spef"),
    ("sdf",         "--sdf"),
    ("cell_models", "--cell-models"),
)


def _annotation_options(parser, arguments) -> bool:
    given = [option for name, option in ANNOTATION_OPTIONS if getattr(arguments, name) is not None]
    if not given:
        return False
    absent = [option for name, option in ANNOTATION_OPTIONS if getattr(arguments, name) is None]
    if absent:
        parser.error(f"{' '.join(given)} given without {' '.join(absent)}, "
                     f"which the SPEF and SDF readers need as well")
    if len(arguments.libs) != 1:
        parser.error(f"an SDF belongs to one corner, so --sdf takes exactly one LIB, "
                     f"not {len(arguments.libs)}")
    return True


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m yoke.checks.readers",
        description="Read corner libraries with OpenSTA, map a design with Yosys, and read "
                    "a netlist's SPEF and SDF with OpenSTA and Icarus.",
    )
    parser.add_argument("libs", nargs="+", metavar="LIB", help="Liberty file")
    parser.add_argument("--design", required=True, help="Verilog design to map")
    parser.add_argument("--design-top", default=DEFAULT_TOP, help="top module of the design")
    parser.add_argument("--work", default=str(DEFAULT_WORK), help="folder for logs and netlists")
    group = parser.add_argument_group(
        "annotation", "Read a netlist's SPEF and SDF with OpenSTA and annotate it in Icarus.")
    group.add_argument("--netlist", help="gate-level netlist of the SPEF and SDF")
    group.add_argument("--top", help="top module of the netlist")
    group.add_argument("--spef", help="SPEF of the netlist")
    group.add_argument("--sdf", help="SDF of the netlist")
    group.add_argument("--cell-models", help="Verilog cell models with specify blocks")
    arguments = parser.parse_args(argv)

    # Argument checks
    annotate = _annotation_options(parser, arguments)
    named = [(lib, "Liberty file") for lib in arguments.libs]
    named += [(arguments.design, "design"), (arguments.work, "work folder")]
    if annotate:
        named += [(arguments.netlist, "netlist"), (arguments.spef, "SPEF"),
                  (arguments.sdf, "SDF"), (arguments.cell_models, "cell models")]
    try:
        for path, what in named:
            _tool_path(path, what)
        _check_top(arguments.design_top)
        if annotate:
            _check_top(arguments.top)
    except ReadersError as error:
        parser.error(str(error))

    # Input files
    missing = [(path, what) for path, what in named
               if what != "work folder" and not Path(path).is_file()]
    if missing:
        for path, what in missing:
            print(f"readers: {what} {path} does not exist", file=sys.stderr)
        return 1

    libs = [Path(lib) for lib in arguments.libs]
    rows = []
    findings = []
    summaries = []

    def record(source, step, problems, passed):
        rows.append((str(source), step, "fail" if problems else "pass", _detail(problems, passed)))
        findings.extend(f"{source} {step}: {problem}" for problem in problems)

    try:
        for lib, folder in zip(libs, _work_folders(libs, Path(arguments.work))):

            # Library alone
            problems = run_opensta([lib], folder)
            record(lib, "opensta", problems, "read with no warning")

            # Mapping
            top = arguments.design_top
            problems, counts = run_yosys_map(lib, arguments.design, top, folder)
            census = ", ".join(f"{name} {counts[name]}" for name in sorted(counts))
            record(lib, "yosys", problems, census)

            # Mapped netlist
            mapped = folder / "mapped.v"
            if problems or not mapped.is_file():
                problems = ["no usable mapped netlist from Yosys"]
            else:
                problems = run_opensta([lib], folder, netlist=mapped, top=top)
            record(lib, "linked", problems, f"{top} linked and timed")

        if annotate:
            top, sdf = arguments.top, arguments.sdf
            folder = Path(arguments.work) / "annotation"

            # SPEF and SDF in OpenSTA
            problems, counts = run_opensta_annotation(
                libs, arguments.netlist, top, arguments.spef, sdf, folder)
            record(libs[0], "annotated", problems, f"{top} SPEF and SDF, every arc annotated")
            if problems:
                summaries.append(f"readers: OpenSTA failed on {top}'s SPEF and SDF: "
                                 f"{_detail(problems, '')}")
            else:
                summaries.append(
                    f"readers: OpenSTA read {top}'s SPEF ({counts['nets']} nets) and SDF "
                    f"({counts['IOPATH']} IOPATH, {counts['INTERCONNECT']} INTERCONNECT), "
                    f"every arc annotated ({counts['cell_arcs']} cell arcs, "
                    f"{counts['net_arcs']} net arcs)")

            # SDF in Icarus
            problems = run_icarus(arguments.netlist, top, sdf, arguments.cell_models, folder)
            record(sdf, "icarus", problems, f"{top} annotated with no SDF warning")
            if problems:
                summaries.append(f"readers: Icarus failed to annotate {top} from {sdf}: "
                                 f"{_detail(problems, '')}")
            else:
                summaries.append(f"readers: Icarus annotated {top} from {sdf} with no SDF warning")
    except ReadersError as error:
        print(f"readers: {error}", file=sys.stderr)
        return 2

    # Result table
    header = ("input", "step", "result", "detail")
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(3)]
    for row in [header] + rows:
        print("  ".join(row[column].ljust(widths[column]) for column in range(3)) + "  " + row[3])
    for summary in summaries:
        print(summary)
    for finding in findings:
        print(finding, file=sys.stderr)
    return 1 if any(row[2] == "fail" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
