# ---------------------------------------------------------------------------
# cli.py
# The yoke command line
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from .jobs import available_cores
from .model import PROCESSES, Corner

PENDING: dict[str, str] = {}


# Temperatures (C) that the sky130 device models take. inv_1 at tt runs from
# -273 C up, and its operating point fails at 0 K. Above 348.2 C BSIM4 clamps
# the junction potential of pfet_01v8, PBS - TPB * (T - TNOM) = 0.6587 V -
# 2.0386 mV/K * (T - 30 C), at 0.01 V, which ngspice reports from 348.3 C on.
MODEL_TEMPERATURES = (-273.0, 348.2)

# Longest file name that Linux file systems take (NAME_MAX)
NAME_LIMIT = 255


def _cell_names(text: str | None) -> list[str] | None:
    """Names given to --cells, refusing an empty list and repeats."""
    if text is None:
        return None
    names = [name.strip() for name in text.split(",")]
    if not any(names):
        raise ValueError("--cells is empty; name at least one cell, or leave the option out for all")
    if not all(names):
        raise ValueError(f"--cells '{text}' has an empty name between its commas")
    return names


class CornerError(ValueError):
    pass


def _corner(process: str, vdd: float, temp: float, item: str | None = None) -> Corner:
    """One corner, checked as --corner, --vdd and --temp or as an item of --corners."""
    where = "" if item is None else f"--corners item '{item}': "
    supply = "--vdd" if item is None else "supply"
    heat = "--temp" if item is None else "temperature"
    if process not in PROCESSES:
        raise CornerError(f"{where}unknown corner '{process}'; expected one of {', '.join(PROCESSES)}")
    if not 0.0 < vdd <= 5.0:
        raise CornerError(f"{where}{supply} {vdd:g} V is not a supply this kit can take; give one above 0 V "
                          "and up to 5 V")
    if not math.isfinite(temp):
        raise CornerError(f"{where}{heat} {temp:g} C is not a temperature; give degrees Celsius "
                          "as a finite number")
    low, high = MODEL_TEMPERATURES
    if not low <= temp <= high:
        raise CornerError(f"{where}{heat} {temp:g} C lies outside {low:g} to {high:g} C, the temperatures "
                          "that the sky130 device models take; give one in that range")
    corner = Corner(process, vdd, temp)

    # The corner library's scratch file, yoke_CORNER.lib.tmp, is the longest
    # name that a run builds on the corner's name
    longest = len(f"yoke_{corner.name}.lib.tmp")
    if longest > NAME_LIMIT:
        raise CornerError(f"{where}{heat} {temp:g} C and {supply} {vdd:g} V name the corner "
                          f"{corner.name[:20]}... with every digit, and its files would need names of {longest} "
                          f"characters, more than the {NAME_LIMIT} that a file name may have; give both with fewer "
                          "digits")
    return corner


def corner_list(text: str) -> list[Corner]:
    """The corners of --corners, PROCESS:VDD:TEMP items separated by commas, each once."""
    items = [item.strip() for item in text.split(",")]
    if not any(items):
        raise CornerError("--corners is empty; give PROCESS:VDD:TEMP items separated by commas, such as "
                          "tt:1.6:25,ss:1.6:25")
    if not all(items):
        raise CornerError(f"--corners '{text}' has an empty item between its commas")
    corners = []
    named: dict[str, str] = {}
    for item in items:
        fields = item.split(":")
        if len(fields) != 3:
            raise CornerError(f"--corners item '{item}' has {len(fields)} field{'s' if len(fields) != 1 else ''}; "
                              "give PROCESS:VDD:TEMP, such as tt:1.6:25")
        process, supply, heat = (field.strip() for field in fields)
        try:
            vdd = float(supply)
        except ValueError:
            raise CornerError(f"--corners item '{item}': supply '{supply}' is not a number; give it in V, "
                              "such as 1.6") from None
        try:
            temp = float(heat)
        except ValueError:
            raise CornerError(f"--corners item '{item}': temperature '{heat}' is not a number; give it in C, "
                              "such as 25") from None
        corner = _corner(process, vdd, temp, item)
        if corner.name in named:
            earlier = named[corner.name]
            if earlier == item:
                raise CornerError(f"--corners gives '{item}' twice; give each corner once")
            raise CornerError(f"--corners items '{earlier}' and '{item}' both name the corner {corner.name} and "
                              "would share its folder; give each corner once")
        named[corner.name] = item
        corners.append(corner)
    return corners


def _char(arguments) -> int:
    from .build import Request, run
    from .cells import CellError, resolve_name

    def fail(text: str) -> int:
        print(f"yoke char: {text}", file=sys.stderr)
        return 2

    single = [option for option, value in (("--corner", arguments.corner), ("--vdd", arguments.vdd),
                                           ("--temp", arguments.temp)) if value is not None]
    if arguments.corners is not None and single:
        return fail(f"--corners cannot be given with {', '.join(single)}; give either --corner, --vdd and --temp "
                    "for one corner, or --corners for a list")
    if arguments.corners is None and len(single) < 3:
        missing = [option for option in ("--corner", "--vdd", "--temp") if option not in single]
        named = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        return fail(f"{named} {'is' if len(missing) == 1 else 'are'} missing; give --corner, --vdd and --temp "
                    "for one corner, or --corners PROCESS:VDD:TEMP,... for a list")
    try:
        if arguments.corners is None:
            corner = _corner(arguments.corner, arguments.vdd, arguments.temp)
        else:
            corner = corner_list(arguments.corners)
    except CornerError as error:
        return fail(str(error))
    if arguments.cells.exists() and not arguments.cells.is_dir():
        return fail(f"{arguments.cells} is a file, not a folder; give the folder that holds cells.toml")
    if not arguments.cells.is_dir():
        return fail(f"cells folder {arguments.cells} not found")
    if arguments.jobs is None:
        arguments.jobs = available_cores()
    if arguments.jobs < 1:
        return fail("-j needs a positive count")
    try:
        names = _cell_names(arguments.cells_list)
        if names is not None:
            full = [resolve_name(name, arguments.cells) for name in names]
            repeated = sorted({name for name in full if full.count(name) > 1})
            if repeated:
                raise ValueError(f"--cells names {', '.join(repeated)} more than once")
    except (ValueError, CellError) as error:
        return fail(str(error))
    request = Request(arguments.cells, corner, arguments.out, names, arguments.jobs,
                      arguments.keep_going, not arguments.no_cache, left_out=arguments.left_out)
    return run(request)


def _wave(arguments) -> int:
    from .jobs import Interrupted
    from .wave import interruptible

    try:
        with interruptible():
            return _wave_run(arguments)
    except Interrupted as stop:
        print(f"yoke wave: stopped by {stop} before ngspice ran; nothing was written", file=sys.stderr)
        return 128 + stop.number


def _wave_run(arguments) -> int:
    from . import kit, leftout
    from .cells import CellError, load_cells
    from .jobs import Interrupted
    from .line import LineError, parse_ladder, parse_line
    from .mvtm import ModelError, served_model
    from .ngspice import SimulationError, version
    from .reference import Reference, ReferenceError, run_folder, sections_of
    from .wave import (WaveError, arc_of, check_load, check_out, check_resistance, check_slew, compute,
                       left_out_edges, picture_name, plot, report_lines, slowest_state, state_from)

    def fail(text: str) -> int:
        print(f"yoke wave: {text}", file=sys.stderr)
        return 2

    if (arguments.line is None) == (arguments.ladder is None):
        return fail("give exactly one load, --line R=...,Cn=...,Cf=... or --ladder N=...,R=...,C=...")
    try:
        slew = _seconds(arguments.slew)
        load = parse_line(arguments.line) if arguments.line is not None else parse_ladder(arguments.ladder)
        check_out(arguments.out)
        cell = load_cells(arguments.cells, [arguments.cell])[0]
        model = served_model(arguments.build, arguments.corner, cell)
        arcs = arc_of(cell, arguments.pin)
        check_slew(model, arcs, slew)
        check_load(model, arcs, load)
        state = state_from(arcs, arguments.state) if arguments.state else \
            slowest_state(model, arcs, slew, load.total_capacitance)
        check_resistance(model, state, slew, load)

        # The model's own rows apply wherever it is read, and a list given
        # or found beside the cells folder adds its rows to them
        listed = arguments.left_out or arguments.cells.parent / "signoff" / "left_out"
        entries = leftout.read(listed, required=arguments.left_out is not None)
        own = (model.left_out, f"the threshold model {arguments.build / arguments.corner / cell.name}.mvtm.json")
        left_out = left_out_edges(entries, arguments.corner, cell.name, state, load, str(listed), also=(own,))
        root = kit.pdk_root()
        conventions = kit.read_conventions(model.corner.process, root)
        library = kit.model_library(root)
        simulator, stamp = version(), kit.kit_stamp(root)
    except (LineError, CellError, ModelError, WaveError, leftout.LeftOutError, kit.KitError) as error:
        return fail(str(error))
    except (ValueError, SimulationError) as error:
        print(f"yoke wave: {error}", file=sys.stderr)
        return 1

    # Each run simulates in its own folder, so that runs into one -o folder
    # keep their decks apart; a failed run's folder is kept to be looked at
    try:
        folder = run_folder(arguments.out)
    except OSError as error:
        return fail(f"cannot write to -o {arguments.out} ({error.strerror or error}); give a folder that can "
                    "be written")
    try:
        reference = Reference(cell, model.corner, conventions, library, folder, simulator, stamp,
                              state.pin, sections_of(load))
        try:
            reports = compute(model, state, slew, load, reference)
        except BaseException:
            reference.kill()
            raise
        finally:
            reference.close()

        print("\n".join(report_lines(cell.name, state, slew, load, reports, model.corner.vdd, left_out,
                                     model.corner)))

        # The picture is drawn in the run folder and moved in whole, so that
        # a run of the same case at the same time never leaves half a file
        picture = arguments.out / picture_name(cell, state, slew, load)
        plot(folder / picture.name, cell.name, state, load, reports, model.corner.vdd, model.corner)
        os.replace(folder / picture.name, picture)
        shutil.rmtree(folder)
    except (ValueError, SimulationError, ReferenceError) as error:
        print(f"yoke wave: {error} (run folder {folder} kept)", file=sys.stderr)
        return 1
    except Interrupted as stop:
        shutil.rmtree(folder, ignore_errors=True)
        print(f"yoke wave: stopped by {stop}; its ngspice run was ended and its run folder {folder} was removed",
              file=sys.stderr)
        return 128 + stop.number
    print(f"yoke wave: waveforms in {picture}")
    return 1 if any(report.method.failed for report in reports if report.edge not in left_out) else 0


def _seconds(text: str) -> float:
    from .line import SCALE, LineError, parse_value

    number = text.strip()
    if re.search(r"\s", number):
        raise LineError(f"--slew '{text}' holds a space; write the number and its scale factor together, "
                        "such as 20p or 20ps")
    seconds = number[-1:].lower() == "s"
    if seconds:
        number = number[:-1]
    value = parse_value(number, "--slew")
    if not seconds and not number.lower().endswith(tuple(SCALE)):
        raise LineError(f"--slew {text} has no unit; give it in seconds with a scale factor, such as 20p")
    if not value > 0.0:
        raise LineError(f"--slew {text} must be a positive time, such as 20p")
    return value


def _joined_slew(argv: list[str]) -> list[str]:
    """--slew and a negative value as one word, which argparse would take for an option otherwise."""
    joined = []
    for word in argv:
        if joined and len(joined[-1]) > 3 and "--slew".startswith(joined[-1]) and re.match(r"-\.?\d", word):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


def _sheet(arguments) -> int:
    from .sheet import main as sheet

    return sheet(arguments.build, arguments.ro, arguments.out, arguments.corner, arguments.config, arguments.cells,
                 arguments.pending, arguments.left_out, pdf=not arguments.no_pdf)


def _sdf(arguments) -> int:
    from .sdf import run

    return run(arguments.netlist, arguments.spef, arguments.out, arguments.corner, arguments.build,
               arguments.cells, arguments.left_out, arguments.input_slew)


def _pending(arguments) -> int:
    print(f"yoke {arguments.command}: {PENDING[arguments.command]} is not built yet "
          "(listed in signoff/pending)", file=sys.stderr)
    return 2


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="yoke", description="Cell characterisation and timing models")
    commands = top.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells at one corner or a list of corners")
    char.add_argument("cells", type=Path, help="folder with cells.toml and the cell netlists")
    char.add_argument("--corner", default=None, help="process corner: tt, ss or ff")
    char.add_argument("--vdd", type=float, default=None, help="supply in V")
    char.add_argument("--temp", type=float, default=None, help="temperature in C")
    char.add_argument("--corners", default=None,
                      help="corners of one run, PROCESS:VDD:TEMP items separated by commas, such as "
                           "tt:1.6:25,ss:1.6:25 (instead of --corner, --vdd and --temp)")
    char.add_argument("-o", "--out", type=Path, default=Path("build"), help="output folder")
    char.add_argument("--cells", dest="cells_list", default=None, help="comma-separated cell names")
    char.add_argument("-j", "--jobs", type=int, default=None,
                      help="worker processes (default: the cores this process may use)")
    char.add_argument("--keep-going", action="store_true", help="write what succeeded after a failure")
    char.add_argument("--no-cache", action="store_true", help="simulate every point afresh")
    char.add_argument("--left-out", type=Path, default=None,
                      help="committed list of arcs left out (default: CELLS/../signoff/left_out, if present)")
    char.set_defaults(handler=_char)

    wave = commands.add_parser("wave", help="driver waveforms into an RC load, three ways")
    wave.add_argument("cell", help="cell name, short (nand3_1) or full")
    wave.add_argument("pin", help="input pin whose arc drives the load")
    wave.add_argument("--slew", required=True, help="input slew, 20 to 80%%, with its scale factor, such as 20p")
    wave.add_argument("--line", default=None, help="pi load, such as R=500,Cn=20f,Cf=480f")
    wave.add_argument("--ladder", default=None, help="RC ladder, such as N=10,R=2k,C=400f")
    wave.add_argument("--corner", default="tt_025C_1v80", help="corner folder name")
    wave.add_argument("--state", default=None, help="side state, such as B=1,C=1 (default: the slowest)")
    wave.add_argument("--cells", type=Path, default=Path("cells"), help="folder with cells.toml")
    wave.add_argument("--build", type=Path, default=Path("build"), help="folder that yoke char wrote")
    wave.add_argument("--left-out", type=Path, default=None, help="committed list of left-out arcs")
    wave.add_argument("-o", "--out", type=Path, default=Path("build/wave"), help="folder for the picture")
    wave.set_defaults(handler=_wave)

    sheet = commands.add_parser("sheet", help="datasheet figures from a build folder")
    sheet.add_argument("build", type=Path, help="build folder that yoke char and signoff wrote")
    sheet.add_argument("--ro", type=Path, default=None,
                       help="ring netlist, such as ring/ro11.v, whose period table to write from the ring check")
    sheet.add_argument("-o", "--out", type=Path, default=None, help="output folder (default BUILD/sheet)")
    sheet.add_argument("--corner", default="tt_025C_1v80", help="corner folder name")
    sheet.add_argument("--config", default="yoke", help="sign-off configuration name")
    sheet.add_argument("--cells", type=Path, default=Path("cells"), help="folder with cells.toml (default cells/)")
    sheet.add_argument("--pending", type=Path, default=None,
                       help="pending list (default: signoff/pending beside the cells folder)")
    sheet.add_argument("--left-out", type=Path, default=None,
                       help="committed list of left-out arcs (default: signoff/left_out beside the cells folder)")
    sheet.add_argument("--no-pdf", action="store_true", help="with --ro, write the ring period table without the "
                       "datasheet PDF")
    sheet.set_defaults(handler=_sheet)

    sdf = commands.add_parser("sdf", help="SDF of a netlist and its SPEF from the threshold method")
    sdf.add_argument("netlist", type=Path, help="flat Verilog netlist of library cells")
    sdf.add_argument("--spef", type=Path, required=True, help="SPEF of the netlist's wires")
    sdf.add_argument("-o", "--out", type=Path, required=True,
                     help="SDF file; the cell models go beside it as NAME.cells.v")
    sdf.add_argument("--corner", default="tt_025C_1v80", help="corner folder name")
    sdf.add_argument("--build", type=Path, default=Path("build"), help="folder that yoke char wrote")
    sdf.add_argument("--cells", type=Path, default=Path("cells"), help="folder with cells.toml")
    sdf.add_argument("--left-out", type=Path, default=None, help="committed list of left-out arcs")
    sdf.add_argument("--input-slew", default="20p",
                     help="slew, 20 to 80%%, at the input ports and the first round's input pins, with its scale "
                          "factor (default 20p); it must lie on the threshold models' slew axes")
    sdf.set_defaults(handler=_sdf)

    for name, text in PENDING.items():
        command = commands.add_parser(name, help=f"{text} (not built yet)")
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(handler=_pending)
    return top


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["wave"]:
        argv = _joined_slew(argv)
    arguments = parser().parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
