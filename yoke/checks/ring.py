# ---------------------------------------------------------------------------
# ring.py
# Ring period from the SDF against the ngspice ring
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import YokeError
from ..sdf import models_path
from .common import corner_of
from .corners import (Job, left_out_reasons, pending_key, pending_misses, read_lists, ring_arcs, run_jobs,
                      workers)
from .readers import FIRST_MODULE, ICARUS_FLAGS, ICARUS_PROBLEM

ROOT         = Path(__file__).resolve().parents[2]
BENCH        = ROOT / "ring" / "tb_ro11.v"
BENCH_MODULE = "tb_ro11"
DEFAULT_WORK = Path("build") / "ring"
RESULT_NAME  = "ring.json"
START        = "u_nand"

BOUND_PCT   = 10.0
FIRST_CYCLE = 3
LAST_CYCLE  = 8
PERIODS     = 40

# Length of the testbench's +sdf string
SDF_PATH_LIMIT = 1024

# Every SDF value is a whole number of fs and the testbench runs at 1 fs, so
# Icarus places each edge exactly and its period equals the hand sum but for
# the printed digits. 1 fs is far below the smallest wire delay of the ring
# (43 fs), so a dropped or misread entry is caught.
HAND_BOUND_PS = 0.001

# Testbench's own figures against those taken from its printed edges
PRINT_BOUND_PS = 0.001

NUMBER       = r"\d+(?:\.\d{1,3})?"
IOPATH       = re.compile(rf"^\(IOPATH (\S+) (\S+) \(({NUMBER})\) \(({NUMBER})\)\)$")
INTERCONNECT = re.compile(rf"^\(INTERCONNECT (\S+) (\S+) \(({NUMBER})\) \(({NUMBER})\)\)$")
INSTANCE     = re.compile(r"^\(INSTANCE(?: ([^\s()]+))?\)$")
TIMESCALE    = re.compile(r"^\(TIMESCALE (\S+)\)$")
KEYWORD      = re.compile(r"\b(IOPATH|INTERCONNECT|INSTANCE|TIMESCALE|VOLTAGE|PROCESS|TEMPERATURE)\b")
CONDITION    = re.compile(r'^\((VOLTAGE|TEMPERATURE|PROCESS) (-?\d+(?:\.\d+)?|"\w+")\)$')
DELAYFILE    = re.compile(r"^\s*\(DELAYFILE\b")
QUOTED       = re.compile(r'"[^"]*"')
WRITTEN_FORM = "(IOPATH A Y (36.451) (27.592)), single values in ps, not below zero, with at most three decimals"

VERILOG_TIMESCALE = re.compile(r"`timescale\b")
TIMESCALE_VALUE   = re.compile(r"`timescale\s+(\d+)\s*([munpf]?s)\s*/\s*(\d+)\s*([munpf]?s)\b")
BENCH_FIGURE      = re.compile(r"^(rise_ps|fall_ps|period_ps|high_ps|en_ps)=(-?\d+(?:\.\d+)?)$")


class RingCheckError(YokeError):
    pass


@dataclass(frozen=True)
class Delays:
    """IOPATH and INTERCONNECT values of an SDF, rise then fall, in ps."""
    iopaths: dict[tuple[str, str, str], tuple[float, float]]
    interconnects: dict[tuple[str, str], tuple[float, float]]
    conditions: dict[str, str]


@dataclass(frozen=True)
class Stage:
    """One stage of the loop and the wire from its output to the next stage."""
    instance: str
    input: str
    output: str
    cell_ps: tuple[float, float]
    sink: str
    wire_ps: tuple[float, float]

    @property
    def driver(self) -> str:
        return f"{self.instance}/{self.output}"


@dataclass(frozen=True)
class IcarusRun:
    period_ps: float
    high_ps: float
    rises_ps: list[float]
    falls_ps: list[float]


# ---------------------------------------------------------------------------
# SDF
# ---------------------------------------------------------------------------


def _pair(match) -> tuple[float, float]:
    return float(match.group(3)), float(match.group(4))


def read_sdf(path: Path) -> Delays:
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"SDF {path} not found; write it with yoke sdf")
    text = path.read_text(errors="replace")
    if not DELAYFILE.match(text):
        raise RingCheckError(f"{path} does not begin with (DELAYFILE, so it is not an SDF file")
    if text.count("(") != text.count(")"):
        raise RingCheckError(f"{path} holds {text.count('(')} opening and {text.count(')')} closing "
                             "brackets, so it is cut short or garbled; write it again with yoke sdf")

    iopaths: dict = {}
    interconnects: dict = {}
    instance = None
    timescale = None
    conditions: dict[str, str] = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = " ".join(raw.split())
        keyword = KEYWORD.search(QUOTED.sub('""', line))
        if keyword is None:
            continue
        where = f"{path} line {number}"
        kind = keyword.group(1)

        if kind == "TIMESCALE":
            match = TIMESCALE.match(line)
            if match is None or match.group(1) != "1ps":
                raise RingCheckError(f"{where}: '{line}' is not (TIMESCALE 1ps); the check reads every "
                                     "value in ps, as yoke sdf writes it")
            timescale = match.group(1)
            continue

        if kind in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            match = CONDITION.match(line)
            if match is None or match.group(1) != kind:
                raise RingCheckError(f"{where}: '{line}' is not ({kind} VALUE) with a single value")
            conditions[kind] = match.group(2).strip('"')
            continue

        if kind == "INSTANCE":
            match = INSTANCE.match(line)
            if match is None:
                raise RingCheckError(f"{where}: '{line}' is not (INSTANCE NAME) or (INSTANCE)")
            instance = match.group(1) or ""
            continue

        if instance is None:
            raise RingCheckError(f"{where}: {kind} comes before any (INSTANCE)")
        if kind == "IOPATH":
            match = IOPATH.match(line)
            if match is None:
                raise RingCheckError(f"{where}: '{line}' is not of the form {WRITTEN_FORM}")
            if not instance:
                raise RingCheckError(f"{where}: IOPATH in the design's own cell, which has no instance")
            key = (instance, match.group(1), match.group(2))
            if key in iopaths:
                raise RingCheckError(f"{where}: second IOPATH {key[1]} {key[2]} of {instance}")
            iopaths[key] = _pair(match)
        else:
            match = INTERCONNECT.match(line)
            if match is None:
                raise RingCheckError(f"{where}: '{line}' is not of the form "
                                     f"{WRITTEN_FORM.replace('IOPATH A Y', 'INTERCONNECT u_inv1/Y u_inv2/A')}")
            prefix = f"{instance}/" if instance else ""
            key = (prefix + match.group(1), prefix + match.group(2))
            if key in interconnects:
                raise RingCheckError(f"{where}: second INTERCONNECT from {key[0]} to {key[1]}")
            interconnects[key] = _pair(match)

    if timescale is None:
        raise RingCheckError(f"{path} gives no (TIMESCALE 1ps), so its values would be read in ns")
    if not iopaths:
        raise RingCheckError(f"{path} holds no IOPATH")
    return Delays(iopaths, interconnects, conditions)


def check_corner(delays: Delays, corner, path: Path) -> None:
    """Refuse an SDF written at another corner than the ngspice ring's."""
    wanted = {"PROCESS": corner.process, "VOLTAGE": corner.vdd, "TEMPERATURE": corner.temp}
    for name, value in wanted.items():
        given = delays.conditions.get(name)
        if given is None:
            raise RingCheckError(f"{path} gives no {name}, so its corner is not known")
        same = given == value if name == "PROCESS" else float(given) == value
        if not same:
            raise RingCheckError(f"{path} was written at {name} {given}, but the corner is {corner.name} "
                                 f"({name} {value}); write the SDF with yoke sdf --corner {corner.name}")


# ---------------------------------------------------------------------------
# Loop and hand calculation
# ---------------------------------------------------------------------------


def _pin(text: str) -> tuple[str, str]:
    instance, _, pin = text.rpartition("/")
    if not instance or not pin:
        raise RingCheckError(f"INTERCONNECT pin '{text}' is not INSTANCE/PIN")
    return instance, pin


def ring_loop(delays: Delays, start: str = START) -> list[Stage]:
    """Stages of the loop through start, from start on, by the SDF's entries."""
    outputs = {output for (instance, _, output) in delays.iopaths if instance == start}
    if len(outputs) != 1:
        raise RingCheckError(f"the SDF gives {start} {len(outputs)} outputs in its IOPATHs, not one")
    output = outputs.pop()

    # Walk from start's output along the one wire and the one arc of each stage
    found = []
    instance = start
    limit = len(delays.iopaths) + 1
    while True:
        driver = f"{instance}/{output}"
        wires = [(sink, value) for (source, sink), value in delays.interconnects.items() if source == driver]
        if len(wires) != 1:
            raise RingCheckError(f"the SDF gives {len(wires)} INTERCONNECTs from {driver}; the loop needs "
                                 "exactly one from each stage's output")
        sink, wire = wires[0]
        next_instance, pin = _pin(sink)
        found.append((instance, output, sink, wire, next_instance, pin))
        if next_instance == start:
            break
        if len(found) >= limit:
            raise RingCheckError(f"the SDF's wires from {start}/{output} do not lead back to {start}")
        arcs = [(key[2], value) for key, value in delays.iopaths.items()
                if key[0] == next_instance and key[1] == pin]
        if len(arcs) != 1:
            raise RingCheckError(f"the SDF gives {len(arcs)} IOPATHs from {sink}; the loop needs exactly one")
        instance, output = next_instance, arcs[0][0]

    # Each stage's input is the sink of the wire before it
    stages = []
    for index, (instance, output, sink, wire, _, _) in enumerate(found):
        input_pin = _pin(found[index - 1][2])[1]
        cell = delays.iopaths.get((instance, input_pin, output))
        if cell is None:
            raise RingCheckError(f"the SDF gives no IOPATH {input_pin} {output} of {instance}, "
                                 "which closes the loop")
        stages.append(Stage(instance, input_pin, output, cell, sink, wire))
    if len(stages) % 2 == 0:
        raise RingCheckError(f"the loop through {start} has {len(stages)} stages; a ring of inverting "
                             "stages needs an odd count")

    # A half cycle of no delay would hold Icarus at one time for ever
    high = hand_high(stages)
    low = hand_period(stages) - high
    if not (high > 0.0 and low > 0.0):
        raise RingCheckError(f"the loop's delays give {start} a high time of {high:.3f} ps and a low time of "
                             f"{low:.3f} ps; both must be above zero")
    return stages


def hand_period(stages: list[Stage]) -> float:
    """Every stage makes one rise and one fall a period, wires included, in ps."""
    return sum(stage.cell_ps[0] + stage.cell_ps[1] + stage.wire_ps[0] + stage.wire_ps[1]
               for stage in stages)


def hand_high(stages: list[Stage]) -> float:
    """Time that the first stage's output stays high, in ps.

    Every stage inverts, so a rise at the first output falls at the second,
    rises at the third and so on, and returns as a rise that makes the first
    stage fall.
    """
    edge = 0
    total = stages[0].wire_ps[edge]
    for stage in stages[1:]:
        edge = 1 - edge
        total += stage.cell_ps[edge] + stage.wire_ps[edge]
    return total + stages[0].cell_ps[1]


# ---------------------------------------------------------------------------
# Period from edge times
# ---------------------------------------------------------------------------


def _cycles(rises: list[float]) -> list[float]:
    cycles = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if any(cycle <= 0.0 for cycle in cycles):
        raise RingCheckError("the rising edges are not in increasing time order")
    if len(cycles) < LAST_CYCLE:
        raise RingCheckError(f"only {len(cycles)} whole cycles were seen, and cycles {FIRST_CYCLE} to "
                             f"{LAST_CYCLE} are needed")
    return cycles


def mean_period(rises: list[float]) -> float:
    """Mean of cycles FIRST_CYCLE to LAST_CYCLE, from rising edge to rising edge."""
    cycles = _cycles(rises)[FIRST_CYCLE - 1:LAST_CYCLE]
    return sum(cycles) / len(cycles)


def mean_high(rises: list[float], falls: list[float]) -> float:
    """Mean high time over cycles FIRST_CYCLE to LAST_CYCLE."""
    _cycles(rises)
    highs = []
    for cycle in range(FIRST_CYCLE, LAST_CYCLE + 1):
        begin, end = rises[cycle - 1], rises[cycle]
        inside = [fall for fall in falls if begin < fall < end]
        if len(inside) != 1:
            raise RingCheckError(f"cycle {cycle} ({begin:.3f} to {end:.3f} ps) holds {len(inside)} falling "
                                 "edges, not one")
        highs.append(inside[0] - begin)
    return sum(highs) / len(highs)


def difference_pct(icarus_ps: float, ngspice_ps: float) -> float:
    if not ngspice_ps > 0.0:
        raise RingCheckError(f"the ngspice period of {ngspice_ps} ps is not above zero")
    return 100.0 * (icarus_ps - ngspice_ps) / ngspice_ps


def within_bound(icarus_ps: float, ngspice_ps: float, bound_pct: float = BOUND_PCT) -> bool:
    return abs(difference_pct(icarus_ps, ngspice_ps)) <= bound_pct


def hand_misses(icarus: IcarusRun, period_ps: float, high_ps: float) -> list[str]:
    """The Icarus period and high time against the hand sums from the same SDF."""
    misses = []
    for name, simulated, hand in (("period", icarus.period_ps, period_ps), ("high time", icarus.high_ps, high_ps)):
        if abs(simulated - hand) > HAND_BOUND_PS:
            misses.append(f"the Icarus {name} {simulated:.4f} ps is {simulated - hand:+.4f} ps from the hand sum "
                          f"{hand:.3f} ps, past {HAND_BOUND_PS} ps, so the SDF was read wrongly")
    return misses


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------


def _timescales(path: Path, what: str) -> None:
    text = path.read_text(errors="replace")
    for found in VERILOG_TIMESCALE.finditer(text):
        value = TIMESCALE_VALUE.match(text, found.start())
        line = text[found.start():].partition("\n")[0].strip()
        if value is None:
            raise RingCheckError(f"the `timescale of {what} {path} cannot be read ({line})")
        if value.groups() != ("1", "ps", "1", "fs"):
            raise RingCheckError(f"{what} {path}: {line}; the ring check needs 1ps/1fs, because Icarus "
                                 "applies the SDF's ps values in the module's unit; write the cell models "
                                 "again with yoke sdf")


def _tools() -> tuple[str, str]:
    # vvp is taken beside iverilog, because a vvp of another release cannot
    # run what iverilog compiled.
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RingCheckError("Icarus Verilog (iverilog) is not on PATH")
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.is_file():
        raise RingCheckError(f"no vvp beside {iverilog}")
    return iverilog, str(vvp)


def parse_bench(lines: list[str]) -> IcarusRun:
    """Figures that the testbench printed, held against its printed edges."""
    rises, falls, figures = [], [], {}
    for line in lines:
        match = BENCH_FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "rise_ps":
            rises.append(value)
        elif name == "fall_ps":
            falls.append(value)
        else:
            figures[name] = value
    for name in ("period_ps", "high_ps"):
        if name not in figures:
            raise RingCheckError(f"the testbench printed no {name}")

    period = mean_period(rises)
    high = mean_high(rises, falls)
    for name, value in (("period_ps", period), ("high_ps", high)):
        if abs(figures[name] - value) > PRINT_BOUND_PS:
            raise RingCheckError(f"the testbench printed {name}={figures[name]:.4f}, but its edges give "
                                 f"{value:.4f} ps")
    return IcarusRun(period, high, rises, falls)


def run_icarus(netlist: Path, sdf: Path, cell_models: Path, work: Path, expected_ps: float,
               periods: int = PERIODS, hold: bool = False) -> IcarusRun:
    netlist, sdf, cell_models = (Path(path).resolve() for path in (netlist, sdf, cell_models))
    if len(str(sdf)) > SDF_PATH_LIMIT:
        raise RingCheckError(f"SDF path {sdf} is longer than the testbench's {SDF_PATH_LIMIT} characters")
    iverilog, vvp = _tools()
    for path, what in ((netlist, "netlist"), (sdf, "SDF"), (cell_models, "cell models"), (BENCH, "testbench")):
        if not path.is_file():
            raise RingCheckError(f"{what} {path} not found")

    # Cell models set the unit that the netlist after them takes
    text = cell_models.read_text(errors="replace")
    module = FIRST_MODULE.search(text)
    if module is None:
        raise RingCheckError(f"cell models {cell_models} hold no module")
    if not VERILOG_TIMESCALE.search(text, 0, module.start()):
        raise RingCheckError(f"cell models {cell_models} give no `timescale before their first module")
    _timescales(cell_models, "cell models")
    _timescales(netlist, "netlist")

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / f"{BENCH_MODULE}.vvp"
    if compiled.exists():
        compiled.unlink()
    plusargs = [f"+sdf={sdf}", f"+expected_ps={expected_ps:.3f}", f"+periods={periods}"]
    commands = [
        [iverilog, *ICARUS_FLAGS, "-s", BENCH_MODULE, "-o", str(compiled),
         str(cell_models), str(netlist), str(BENCH)],
        [vvp, "-n", str(compiled), *plusargs, *(["+hold"] if hold else [])],
    ]

    # Compile and run
    log, problems, lines = [], [], []
    for command in commands:
        tool = Path(command[0]).name
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        log.append("$ " + " ".join(command) + "\n" + result.stdout)
        lines = [line.strip() for line in result.stdout.splitlines()]
        problems += [f"{tool}: {line}" for line in lines if ICARUS_PROBLEM.search(line)]
        if result.returncode != 0:
            problems.append(f"{tool} exited with status {result.returncode}")
        if problems or not compiled.is_file():
            break
    (work / "icarus.log").write_text("".join(log))
    if problems:
        raise RingCheckError("; ".join(problems) + f" (log in {work / 'icarus.log'})")
    return parse_bench(lines)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------


def step_run(netlist: Path, spef: Path, cells: Path, corner, work: Path):
    """The ngspice ring at the step that its first run finds."""
    from ..ring import run_ring

    return run_ring(netlist, spef, cells, corner, Path(work) / "step")


def quarter_run(netlist: Path, spef: Path, cells: Path, corner, work: Path, step: float, window: float):
    """The same deck and window at a quarter of the step, the run whose period the check takes."""
    from ..ring import QUARTER, run_ring

    return run_ring(netlist, spef, cells, corner, Path(work) / "quarter", QUARTER, step=step, window=window)


def ngspice_delays(run, stages: list[Stage]) -> list[tuple[tuple[float, float], tuple[float, float]]]:
    """Each loop stage's delay and the delay of its wire, rise then fall, in ps."""
    rows = []
    for stage in stages:
        if stage.instance not in run.stages:
            raise RingCheckError(f"the ngspice ring gave no delay of stage {stage.instance}")
        wire = (stage.driver, stage.sink)
        if wire not in run.wires:
            raise RingCheckError(f"the ngspice ring gave no delay of the wire from {wire[0]} to {wire[1]}")
        rows.append((tuple(value * 1e12 for value in run.stages[stage.instance]),
                     tuple(value * 1e12 for value in run.wires[wire])))
    return rows


# ---------------------------------------------------------------------------
# Report and result
# ---------------------------------------------------------------------------


def project_commit() -> str:
    """HEAD of the project's checkout, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
        if head.returncode != 0 or not re.fullmatch(r"[0-9a-f]{40}", head.stdout.strip()):
            return "unknown"
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError:
        return "unknown"
    commit = head.stdout.strip()
    if status.returncode != 0:
        return "unknown"
    return f"{commit}+modified" if status.stdout.strip() else commit


def _digest(path: Path) -> str:
    return "sha256 " + hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stage_table(stages: list[Stage], measured) -> list[str]:
    header = (f"{'stage':<9} {'arc':<6} {'SDF rise':>9} {'fall':>8} {'ngspice rise':>13} {'fall':>8}   "
              f"{'wire to':<10} {'SDF rise':>9} {'fall':>7} {'ngspice rise':>13} {'fall':>7}   (ps)")
    lines = [header]
    for stage, (cell, wire) in zip(stages, measured):
        lines.append(f"{stage.instance:<9} {stage.input + '->' + stage.output:<6} "
                     f"{stage.cell_ps[0]:9.3f} {stage.cell_ps[1]:8.3f} {cell[0]:13.3f} {cell[1]:8.3f}   "
                     f"{stage.sink:<10} {stage.wire_ps[0]:9.3f} {stage.wire_ps[1]:7.3f} "
                     f"{wire[0]:13.3f} {wire[1]:7.3f}")
    cells = [sum(stage.cell_ps[edge] for stage in stages) for edge in (0, 1)]
    wires = [sum(stage.wire_ps[edge] for stage in stages) for edge in (0, 1)]
    measured_cells = [sum(cell[edge] for cell, _ in measured) for edge in (0, 1)]
    measured_wires = [sum(wire[edge] for _, wire in measured) for edge in (0, 1)]
    lines.append(f"{'sum':<9} {'':<6} {cells[0]:9.3f} {cells[1]:8.3f} {measured_cells[0]:13.3f} "
                 f"{measured_cells[1]:8.3f}   {'':<10} {wires[0]:9.3f} {wires[1]:7.3f} "
                 f"{measured_wires[0]:13.3f} {measured_wires[1]:7.3f}")
    return lines


def write_result(path: Path, result: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(result, indent=2) + "\n")
    partial.replace(path)


def _run_figures(run) -> dict:
    return {"period_ps": run.period * 1e12, "cycles_ps": [cycle * 1e12 for cycle in run.cycles],
            "step_ps": run.step * 1e12, "cpu_s": run.cpu}


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------


@dataclass
class CornerCheck:
    """One corner folder, from its inputs to its verdict."""
    folder: Path
    corner: object
    report: Path
    reasons: list[str] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    pending: Path | None = None
    sdf: Path | None = None
    cell_models: Path | None = None
    stages: list[Stage] | None = None
    icarus: IcarusRun | None = None
    failure: str | None = None
    result: dict | None = None
    seconds: float = 0.0
    cpu: float = 0.0

    @property
    def name(self) -> str:
        return self.corner.name

    @property
    def verdict(self) -> str:
        if self.reasons:
            return "fail" if self.misses else "left out"
        return "fail" if self.failure or self.misses or self.result is None else self.result["verdict"]


def sdf_of(folder: Path, corner: str, netlist: Path, sdf_dir: Path | None) -> Path:
    """A corner's SDF, SDF_DIR/CORNER/NAME.sdf, where SDF_DIR is the corner folder's parent by default."""
    return (Path(folder).parent if sdf_dir is None else Path(sdf_dir)) / corner / f"{Path(netlist).stem}.sdf"


def gather(arguments) -> list[CornerCheck]:
    """Every corner's inputs, refused before anything runs."""
    if (arguments.sdf or arguments.cell_models) and len(arguments.builds) != 1:
        raise RingCheckError(f"--sdf and --cell-models name the files of one corner, but {len(arguments.builds)} "
                             "corner folders were given; give --sdf-dir, under which each corner's SDF is "
                             "CORNER/NAME.sdf")
    if arguments.jobs is not None and arguments.jobs < 1:
        raise RingCheckError(f"-j {arguments.jobs} is not a count of workers; give 1 or more")
    for path, what in ((arguments.netlist, "netlist"), (arguments.spef, "SPEF")):
        if not path.is_file():
            raise RingCheckError(f"{what} {path} not found")
    if not (arguments.cells / "cells.toml").is_file():
        raise RingCheckError(f"{arguments.cells} holds no cells.toml")

    checks: list[CornerCheck] = []
    for folder in arguments.builds:
        corner = corner_of(folder)
        if folder.name != corner.name:
            raise RingCheckError(f"corner folder {folder} holds the threshold models of {corner.name}; the sheet "
                                 "finds a ring result by its folder's name, so give the folder that yoke char wrote")
        if any(check.name == corner.name for check in checks):
            raise RingCheckError(f"corner {corner.name} is given twice")
        report = folder / "report.md"
        if not report.is_file():
            raise RingCheckError(f"corner folder {folder} holds no report.md, by which the ring table names the "
                                 f"run that made it; run yoke char for {corner.name} again")
        checks.append(CornerCheck(folder, corner, report))

    # Corners that cannot hold the ring
    entries, listed, pending, pending_path = read_lists(arguments.cells, arguments.left_out, arguments.pending)
    with tempfile.TemporaryDirectory(prefix="yoke-ring-") as scratch:
        arcs = ring_arcs(arguments.netlist, arguments.spef, arguments.cells, Path(scratch))
    for check in checks:
        check.reasons = left_out_reasons(check.folder, arcs, entries, listed)
        check.misses = pending_misses(check.name, check.reasons, pending, pending_path)
        if check.misses and not check.reasons:
            raise RingCheckError(check.misses[0])
        check.pending = pending_path

    # SDF and cell models of the others
    for check in checks:
        if check.reasons:
            continue
        check.sdf = arguments.sdf or sdf_of(check.folder, check.name, arguments.netlist, arguments.sdf_dir)
        check.cell_models = arguments.cell_models or models_path(check.sdf)
        if not check.sdf.is_file():
            raise RingCheckError(f"SDF {check.sdf} of {check.name} not found; write it with yoke sdf "
                                 f"{arguments.netlist} --spef {arguments.spef} --corner {check.name} -o {check.sdf}")
        if not check.cell_models.is_file():
            raise RingCheckError(f"cell models {check.cell_models} of {check.name} not found; yoke sdf writes "
                                 "them beside the SDF")
        delays = read_sdf(check.sdf)
        check_corner(delays, check.corner, check.sdf)
        check.stages = ring_loop(delays)
    return checks


def ngspice_jobs(check: CornerCheck, arguments) -> Job:
    """The corner's first ngspice run, whose step and window its quarter-step run takes."""
    work = arguments.work / check.name / "ngspice"
    common = (arguments.netlist, arguments.spef, arguments.cells, check.corner, work)

    def quarter(first) -> list[Job]:
        return [Job(check.name, "quarter", quarter_run, (*common, first.step, first.window))]

    return Job(check.name, "step", step_run, common, then=quarter)


def measure(check: CornerCheck, ledger) -> tuple:
    """Both ngspice runs of a corner and the loop's delays from the finer one."""
    from ..ring import check_convergence

    errors = ledger.errors(check.name)
    if errors:
        raise RingCheckError("; ".join(errors))
    runs = [ledger.outcomes.get((check.name, name)) for name in ("step", "quarter")]
    if any(run is None for run in runs):
        raise RingCheckError("the quarter-step run did not run")
    first, second = (run.result for run in runs)
    check_convergence(first, second)
    return first, second, ngspice_delays(second, check.stages)


def corner_lines(check: CornerCheck, netlist: Path, first, second, measured) -> list[str]:
    hand = hand_period(check.stages)
    high = hand_high(check.stages)
    icarus = check.icarus
    ngspice = second.period * 1e12
    difference = difference_pct(icarus.period_ps, ngspice)
    return [
        f"ring: {netlist} at {check.name}, SDF {check.sdf}",
        f"ring: hand sum of {len(check.stages)} stages   {hand:9.3f} ps, high time {high:.3f} ps",
        f"ring: Icarus period          {icarus.period_ps:9.3f} ps, high time {icarus.high_ps:.3f} ps, "
        f"{icarus.period_ps - hand:+.4f} ps from the hand sum (bound {HAND_BOUND_PS} ps)",
        f"ring: ngspice period         {ngspice:9.3f} ps (step {second.step * 1e12:.3f} ps; "
        f"{first.period * 1e12:.3f} ps at step {first.step * 1e12:.3f} ps)",
        f"ring: Icarus against ngspice {difference:+9.3f} %  (bound {BOUND_PCT:g}%)",
        "",
        *stage_table(check.stages, measured),
        "",
    ]


def provenance(check: CornerCheck, arguments) -> dict:
    return {
        "netlist":        str(arguments.netlist),
        "netlist_digest": _digest(arguments.netlist),
        "build":          str(check.folder),
        "report":         str(check.report),
        "report_digest":  _digest(check.report),
        "commit":         project_commit(),
    }


def summary_lines(checks: list[CornerCheck]) -> list[str]:
    lines = [f"ring: {'corner':<14} {'Icarus ps':>10} {'ngspice ps':>11} {'difference':>11} {'hand sum ps':>12}"
             f"  {'verdict':<9} {'time s':>7} {'ngspice CPU s':>14}"]
    for check in checks:
        result = check.result or {}
        if "icarus_period_ps" in result:
            figures = (f"{result['icarus_period_ps']:>10.3f} {result['ngspice_period_ps']:>11.3f} "
                       f"{result['difference_pct']:>+10.3f}% {result['hand_sum_ps']:>12.3f}")
        else:
            figures = f"{'-':>10} {'-':>11} {'-':>11} {'-':>12}"
        lines.append(f"ring: {check.name:<14} {figures}  {check.verdict:<9} {check.seconds:7.1f} {check.cpu:14.1f}")
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.ring",
                                     description="Ring period from the SDF in Icarus against the ngspice ring")
    parser.add_argument("builds", type=Path, nargs="+", metavar="build",
                        help="corner folders, such as build/tt_025C_1v80 build/ss_025C_1v60")
    parser.add_argument("--netlist", type=Path, required=True, help="ring netlist, such as ring/ro11.v")
    parser.add_argument("--spef", type=Path, required=True, help="SPEF of the ring")
    parser.add_argument("--sdf-dir", type=Path, default=None,
                        help="folder with each corner's SDF as CORNER/NAME.sdf (default: the corner folder's parent)")
    parser.add_argument("--sdf", type=Path, default=None, help="SDF of the one corner given, in place of --sdf-dir")
    parser.add_argument("--cell-models", type=Path, default=None,
                        help="cell models of the one corner given (default: NAME.cells.v beside its SDF)")
    parser.add_argument("--cells", type=Path, required=True, help="folder with cells.toml and netlists")
    parser.add_argument("--left-out", type=Path, default=None,
                        help="committed list of left-out arcs (default: signoff/left_out beside the cells folder)")
    parser.add_argument("--pending", type=Path, default=None,
                        help="pending list (default: signoff/pending beside the cells folder)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: every core)")
    parser.add_argument("--work", type=Path, default=DEFAULT_WORK, help="folder for runs and CORNER/ring.json")
    arguments = parser.parse_args(argv)
    began = time.perf_counter()

    # Inputs of every corner
    try:
        checks = gather(arguments)
    except (YokeError, ValueError, OSError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 2

    # A result from an earlier run must not outlive a failed one
    for check in checks:
        (arguments.work / check.name / RESULT_NAME).unlink(missing_ok=True)

    # Left-out corners
    for check in checks:
        if not check.reasons:
            continue
        print(f"ring: {check.name} is left out of the ring check, because")
        for reason in check.reasons:
            print(f"ring:   {reason}")
        if check.misses:
            continue
        check.result = {"corner": check.name, "verdict": "left out", "left_out": check.reasons,
                        "pending": pending_key(check.name), **provenance(check, arguments)}
        write_result(arguments.work / check.name / RESULT_NAME, check.result)
        print(f"ring: {check.name} stands on {check.pending} as {pending_key(check.name)}")

    # Icarus, a fraction of a second a corner
    running = [check for check in checks if not check.reasons]
    for check in running:
        started = time.perf_counter()
        try:
            check.icarus = run_icarus(arguments.netlist, check.sdf, check.cell_models,
                                      arguments.work / check.name / "icarus", hand_period(check.stages))
        except RingCheckError as error:
            check.failure = f"Icarus: {error}"
        check.seconds += time.perf_counter() - started

    # ngspice, every corner's runs in one pool
    jobs = [ngspice_jobs(check, arguments) for check in running if check.icarus is not None]
    ledger = run_jobs(jobs, workers(arguments.jobs, len(jobs)))

    # Verdicts
    for check in running:
        check.seconds += ledger.seconds(check.name)
        if check.failure is not None:
            continue
        try:
            first, second, measured = measure(check, ledger)
        except YokeError as error:
            check.failure = f"ngspice ring: {error}"
            continue
        check.cpu = first.cpu + second.cpu
        for line in corner_lines(check, arguments.netlist, first, second, measured):
            print(line)

        hand = hand_period(check.stages)
        high = hand_high(check.stages)
        ngspice = second.period * 1e12
        difference = difference_pct(check.icarus.period_ps, ngspice)
        misses = hand_misses(check.icarus, hand, high)
        if not within_bound(check.icarus.period_ps, ngspice):
            misses.append(f"the Icarus period {check.icarus.period_ps:.3f} ps is {difference:+.3f}% from the ngspice "
                          f"period {ngspice:.3f} ps, past the bound of {BOUND_PCT:g}%")
        check.misses = misses
        check.result = {
            "corner":            check.name,
            "verdict":           "fail" if misses else "pass",
            "icarus_period_ps":  check.icarus.period_ps,
            "icarus_high_ps":    check.icarus.high_ps,
            "ngspice_period_ps": ngspice,
            "difference_pct":    difference,
            "bound_pct":         BOUND_PCT,
            "hand_sum_ps":       hand,
            "hand_high_ps":      high,
            "hand_bound_ps":     HAND_BOUND_PS,
            "ngspice_runs":      [_run_figures(first), _run_figures(second)],
            "stages": [
                {"instance": stage.instance, "arc": f"{stage.input}-{stage.output}", "sdf_ps": list(stage.cell_ps),
                 "ngspice_ps": list(cell), "wire": [stage.driver, stage.sink], "sdf_wire_ps": list(stage.wire_ps),
                 "ngspice_wire_ps": list(wire)}
                for stage, (cell, wire) in zip(check.stages, measured)
            ],
            "spef":              str(arguments.spef),
            "sdf":               str(check.sdf),
            "sdf_digest":        _digest(check.sdf),
            "cell_models":       str(check.cell_models),
            **provenance(check, arguments),
        }
        path = arguments.work / check.name / RESULT_NAME
        write_result(path, check.result)
        for miss in misses:
            print(f"ring: {check.name}: {miss}", file=sys.stderr)
        print(f"ring: {check.result['verdict']} at {check.name}, result in {path}")
        print()

    # Every corner's verdict
    for check in checks:
        if check.failure is not None:
            print(f"ring: fail at {check.name}, {check.failure}", file=sys.stderr)
        elif check.reasons and check.misses:
            print(f"ring: fail at {check.name}, {check.misses[0]}", file=sys.stderr)
    print("\n".join(summary_lines(checks)))
    failed = [check.name for check in checks if check.verdict == "fail"]
    left = [check.name for check in checks if check.verdict == "left out"]
    checked = sum(not check.reasons for check in checks)
    print(f"ring: {'fail at ' + ', '.join(failed) if failed else 'pass'}; {checked} of {len(checks)} corners checked"
          + (f", {', '.join(left)} left out" if left else "") + f", {time.perf_counter() - began:.1f} s in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
