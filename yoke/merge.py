# ---------------------------------------------------------------------------
# merge.py
# Corner library made from the per-cell Liberty files
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

from .errors import YokeError
from .liberty import library_name
from .model import Conventions, Corner

_GROUP = re.compile(r"(lu_table_template|cell)\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{")
_LIBRARY = re.compile(r"library\s*\(\s*\"?([^\")]+)\"?\s*\)")


class MergeError(YokeError, ValueError):
    pass


def _close(text: str, start: int, path: Path) -> int:
    """Index just past the brace that closes the group opened before start."""
    depth = 1
    index = start
    quoted = False
    while index < len(text):
        char = text[index]
        if quoted:
            if char == "\\":
                index += 1
            elif char == '"':
                quoted = False
        elif char == '"':
            quoted = True
        elif text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise MergeError(f"{path}: comment is not closed")
            index = end + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise MergeError(f"{path}: group is not closed")


def split_library(path: Path) -> tuple[str, dict[str, str], dict[str, str]]:
    """Header text, templates and cell groups of one library file."""
    text = path.read_text()
    match = _LIBRARY.search(text)
    if match is None:
        raise MergeError(f"{path}: no library group")
    header_end = None
    templates: dict[str, str] = {}
    cells: dict[str, str] = {}
    position = match.end()
    while True:
        found = _GROUP.search(text, position)
        if found is None:
            break
        line_start = text.rfind("\n", 0, found.start()) + 1
        end = _close(text, found.end(), path)
        if header_end is None:
            header_end = line_start
        kind, name = found.group(1), found.group(2)
        (templates if kind == "lu_table_template" else cells)[name] = text[line_start:end] + "\n"
        position = end
    if header_end is None or not cells:
        raise MergeError(f"{path}: no cell group")
    return text[:header_end], templates, cells


def write_corner_library(folder: Path, corner: Corner, conventions: Conventions) -> Path | None:
    """Every per-cell library of the corner in one file, the templates merged."""
    sources = sorted(path for path in Path(folder).glob("*.lib")
                     if not path.name.startswith("yoke_"))
    if not sources:
        return None
    header = None
    templates: dict[str, str] = {}
    cells: dict[str, str] = {}
    for path in sources:
        text, own_templates, own_cells = split_library(path)
        if header is None:
            header = _LIBRARY.sub(f'library ("{library_name(corner)}")', text, count=1)
        for name, body in own_templates.items():
            if name in templates and templates[name] != body:
                raise MergeError(f"{path}: template {name} differs from the one of an earlier cell")
            templates[name] = body
        for name, body in own_cells.items():
            if name in cells:
                raise MergeError(f"{path}: cell {name} is already in another file")
            cells[name] = body
    target = Path(folder) / f"{library_name(corner)}.lib"
    body = header + "".join(templates[name] for name in sorted(templates)) \
        + "".join(cells[name] for name in sorted(cells)) + "}\n"
    scratch = target.with_name(target.name + ".tmp")
    scratch.write_text(body)
    scratch.replace(target)
    return target
