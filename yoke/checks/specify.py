# ---------------------------------------------------------------------------
# specify.py
# Specify delays against their corner's Liberty tables
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ..errors import YokeError
from ..liberty import read_tables

# Half of the last of the four decimals that yoke char writes, in ns
ROUNDING_NS = 0.5e-4

_PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>[^)]*)\)\s*)?\(\s*(?P<related>\w+)\s*=>\s*(?P<pin>\w+)\s*\)\s*="
                   r"\s*\(\s*(?P<rise>[-+0-9.eE]+)\s*,\s*(?P<fall>[-+0-9.eE]+)\s*\)\s*;\s*$")
_TIMESCALE = re.compile(r"^\s*`timescale\s+1ns\s*/\s*\d+[munpf]?s\s*$")


class SpecifyError(YokeError):
    pass


def specify_paths(path: Path) -> dict[tuple[str, str, str | None], tuple[float, float]]:
    """Rise and fall delays in ns of every specify path of a cell model, keyed by input, output and condition."""
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"Verilog model {path} not found; run yoke char for its corner")
    lines = path.read_text().splitlines()
    if not any(_TIMESCALE.match(line) for line in lines):
        raise SpecifyError(f"{path}: no `timescale 1ns line, so its delays cannot be read in ns")
    paths = {}
    inside = False
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text == "specify":
            inside = True
            continue
        if text == "endspecify":
            inside = False
            continue
        if not inside or not text:
            continue
        match = _PATH.match(line)
        if match is None:
            raise SpecifyError(f"{path} line {number}: '{text}' is not a specify path of the form (A => Y) = (rise, fall);")
        key = (match["related"], match["pin"], match["condition"].strip() if match["condition"] else None)
        if key in paths:
            raise SpecifyError(f"{path} line {number}: path {key[0]} => {key[1]} is given twice")
        paths[key] = (float(match["rise"]), float(match["fall"]))
    if inside:
        raise SpecifyError(f"{path}: specify block is not closed")
    if not paths:
        raise SpecifyError(f"{path}: no specify path")
    return paths


def check_cell(liberty: Path, verilog: Path) -> list[str]:
    """Every arc's specify delays inside the range of its cell_rise and cell_fall tables; returns the misses."""
    tables = read_tables(liberty)
    if len(tables) != 1:
        raise SpecifyError(f"{liberty} holds {len(tables)} cells, not one")
    cell, data = next(iter(tables.items()))
    paths = specify_paths(verilog)
    misses = []
    seen = set()
    for arc in data["arcs"]:
        key = (arc["related_pin"], arc["pin"], arc["sdf_cond"] if arc["when"] is not None else None)
        label = f"{cell} {key[0]}->{key[1]}" + (f" when {key[2]}" if key[2] else "")
        if key not in paths:
            misses.append(f"{label}: no specify path in {verilog}")
            continue
        seen.add(key)
        for name, delay in zip(("cell_rise", "cell_fall"), paths[key]):
            values = np.asarray(arc["tables"][name].values, dtype=float) * 1e9
            low, high = values.min() - ROUNDING_NS, values.max() + ROUNDING_NS
            if not low <= delay <= high:
                misses.append(f"{label}: specify {name} {delay:.4f} ns lies outside its table's "
                              f"{values.min():.4f} to {values.max():.4f} ns")
    for key in sorted(set(paths) - seen, key=str):
        misses.append(f"{cell} {key[0]}->{key[1]}: specify path in {verilog} has no Liberty arc")
    return misses


def check_corner(folder: Path) -> tuple[int, list[str]]:
    """Cells checked and misses of one corner folder."""
    folder = Path(folder)
    libraries = sorted(folder.glob("sky130_fd_sc_hd__*.lib"))
    if not libraries:
        raise SpecifyError(f"{folder} holds no per-cell Liberty file (sky130_fd_sc_hd__*.lib)")
    misses = []
    for liberty in libraries:
        misses += check_cell(liberty, folder / "verilog" / f"{liberty.stem}.v")
    return len(libraries), misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.specify",
                                     description="Specify delays of each corner's Verilog models against its Liberty")
    parser.add_argument("folders", nargs="+", type=Path, help="corner folders, such as build/ss_025C_1v60")
    arguments = parser.parse_args(argv)

    status = 0
    for folder in arguments.folders:
        try:
            cells, misses = check_corner(folder)
        except (SpecifyError, ValueError) as error:
            print(f"specify: {error}")
            status = 1
            continue
        for miss in misses:
            print(f"specify: {folder.name}: {miss}")
        if misses:
            status = 1
        print(f"specify: {folder.name}: {cells} cells, {len(misses)} specify delays outside their tables")
    return status


if __name__ == "__main__":
    sys.exit(main())
