# ---------------------------------------------------------------------------
# generate.py
# Cell netlists extracted from the kit netlist
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

HERE       = Path(__file__).resolve().parent
CELLS_TOML = HERE / "cells.toml"
KIT_PATH   = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HVT_PFET   = "sky130_fd_pr__pfet_01v8_hvt"
PLAIN_PFET = "sky130_fd_pr__pfet_01v8"
RULE       = "* " + "-" * 75


class GenerateError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------


def extract_subckt(text: str, name: str) -> str:
    """Lines from '.subckt NAME' to its '.ends', unchanged."""
    lines = text.splitlines()
    starts = [
        index
        for index, line in enumerate(lines)
        if _words(line)[:1] == [".subckt"] and line.split()[1:2] == [name]
    ]
    if not starts:
        raise GenerateError(f"subcircuit {name} not found in the kit netlist")
    if len(starts) > 1:
        raise GenerateError(f"subcircuit {name} appears {len(starts)} times in the kit netlist")

    start = starts[0]
    for index in range(start + 1, len(lines)):
        word = _words(lines[index])[:1]
        if word == [".ends"]:
            return "\n".join(lines[start:index + 1]) + "\n"
        if word == [".subckt"]:
            break
    raise GenerateError(f"subcircuit {name} has no .ends line")


def swap_pullup(subckt_text: str) -> str:
    """Replace the kit's hvt pull-up device with the plain pfet_01v8."""
    pattern = re.compile(rf"(?<![\w#]){HVT_PFET}(?![\w#])")
    swapped, count = pattern.subn(PLAIN_PFET, subckt_text)
    if count == 0:
        first = subckt_text.strip().splitlines()[0] if subckt_text.strip() else "(empty text)"
        raise GenerateError(f"no {HVT_PFET} device to replace in '{first}'")
    return swapped


def header(name: str, kit_text: str) -> str:
    notice = []
    for line in kit_text.splitlines():
        if line.strip() and not line.startswith("*"):
            break
        if line.startswith(("* Copyright", "* SPDX-License-Identifier")) and line not in notice:
            notice.append(line.rstrip())
    lines = [
        RULE,
        f"* {name}.spice",
        "* Generated cell netlist, do not edit",
        RULE,
        f"* Made by cells/generate.py from $PDK_ROOT/{KIT_PATH}",
        f"* with every hvt pull-up device replaced by {PLAIN_PFET}.",
        "* Change the generator and rerun it rather than editing this file.",
        *notice,
        "",
    ]
    return "\n".join(lines) + "\n"


def _words(line: str) -> list[str]:
    return line.lower().split()


# ---------------------------------------------------------------------------
# Cell names
# ---------------------------------------------------------------------------


def load_names(path: Path = CELLS_TOML) -> list[dict[str, str]]:
    if not path.is_file():
        raise GenerateError(f"cell list {path} not found")
    try:
        entries = tomllib.loads(path.read_text())["cell"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise GenerateError(f"cell list {path} is not readable: {error}") from error
    for entry in entries:
        for key in ("name", "short", "namesake"):
            if not isinstance(entry.get(key), str):
                raise GenerateError(f"cell list {path} has an entry without '{key}'")
    return entries


def resolve(names: list[str], entries: list[dict[str, str]]) -> list[dict[str, str]]:
    chosen = []
    for name in names:
        match = [entry for entry in entries if name in (entry["name"], entry["short"])]
        if not match:
            raise GenerateError(f"unknown cell '{name}'")
        chosen.append(match[0])
    return chosen


# ---------------------------------------------------------------------------
# Generation
# ---------------------------------------------------------------------------


def generate(names: list[str] | None, pdk_root: str | Path, out: str | Path) -> list[Path]:
    """Write one netlist per cell, or nothing when any cell fails."""
    entries = load_names()
    chosen = resolve(names, entries) if names else entries

    kit = Path(pdk_root) / KIT_PATH
    if not kit.is_file():
        raise GenerateError(f"kit netlist {kit} not found")
    kit_text = kit.read_text()

    texts = {}
    for entry in chosen:
        subckt = swap_pullup(extract_subckt(kit_text, entry["namesake"]))
        texts[entry["name"]] = header(entry["name"], kit_text) + subckt

    # Files are written only after every cell has been extracted, so a
    # refused cell leaves the output folder as it was.
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Extract the cell netlists from the kit netlist.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="short or full cell name")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root folder")
    parser.add_argument("--out", default=str(HERE), help="output folder")
    args = parser.parse_args(argv)

    if not args.pdk_root:
        print("generate.py: error: no --pdk-root given and PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        written = generate(args.cells, args.pdk_root, args.out)
    except GenerateError as error:
        print(f"generate.py: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
