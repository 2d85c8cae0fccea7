# ---------------------------------------------------------------------------
# cli.py
# The yoke command line
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .model import PROCESSES, Corner

PENDING = {
    "wave": "driver waveform computation",
    "sdf": "SDF back-annotation",
    "sheet": "the datasheet",
}


def _char(arguments) -> int:
    from .build import Request, run

    if arguments.corner not in PROCESSES:
        print(f"yoke char: unknown corner '{arguments.corner}'; expected one of {', '.join(PROCESSES)}",
              file=sys.stderr)
        return 2
    if not arguments.cells.is_dir():
        print(f"yoke char: cells folder {arguments.cells} not found", file=sys.stderr)
        return 2
    if not 0.0 < arguments.vdd <= 5.0:
        print(f"yoke char: --vdd {arguments.vdd:g} V is not a supply this kit can take", file=sys.stderr)
        return 2
    if arguments.jobs < 1:
        print("yoke char: -j needs a positive count", file=sys.stderr)
        return 2
    corner = Corner(arguments.corner, arguments.vdd, arguments.temp)
    names = None
    if arguments.cells_list:
        names = [name for name in arguments.cells_list.split(",") if name]
    request = Request(arguments.cells, corner, arguments.out, names, arguments.jobs,
                      arguments.keep_going, not arguments.no_cache)
    return run(request)


def _pending(arguments) -> int:
    print(f"yoke {arguments.command}: {PENDING[arguments.command]} is not built yet "
          "(listed in signoff/pending)", file=sys.stderr)
    return 2


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="yoke", description="Cell characterisation and timing models")
    commands = top.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells at one corner")
    char.add_argument("cells", type=Path, help="folder with cells.toml and the cell netlists")
    char.add_argument("--corner", required=True, help="process corner: tt, ss or ff")
    char.add_argument("--vdd", type=float, required=True, help="supply in V")
    char.add_argument("--temp", type=float, required=True, help="temperature in C")
    char.add_argument("-o", "--out", type=Path, default=Path("build"), help="output folder")
    char.add_argument("--cells", dest="cells_list", default="", help="comma-separated cell names")
    char.add_argument("-j", "--jobs", type=int, default=1, help="worker processes")
    char.add_argument("--keep-going", action="store_true", help="write what succeeded after a failure")
    char.add_argument("--no-cache", action="store_true", help="simulate every point afresh")
    char.set_defaults(handler=_char)

    for name, text in PENDING.items():
        command = commands.add_parser(name, help=f"{text} (not built yet)")
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(handler=_pending)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
