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
_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)


class MergeError(YokeError, ValueError):
    """A library that cannot be merged, with the file at fault."""

    def __init__(self, text: str, path: Path):
        super().__init__(text)
        self.path = Path(path)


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
                raise MergeError(f"{path}: comment is not closed", path)
            index = end + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise MergeError(f"{path}: group is not closed", path)


def split_library(path: Path) -> tuple[str, dict[str, str], dict[str, str]]:
    """Header text, templates and cell groups of one library file."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"{path} cannot be read as text ({error})", path) from None
    match = _LIBRARY.search(text)
    if match is None:
        raise MergeError(f"{path}: no library group", path)

    # A file cut after a whole cell group still holds every group that it
    # opened but the library's own, so the library group is closed first
    opening = text.find("{", match.end())
    if opening < 0 or text[match.end():opening].strip():
        raise MergeError(f"{path}: library group has no body", path)
    library_end = _close(text, opening + 1, path)
    if _COMMENT.sub("", text[library_end:]).strip():
        raise MergeError(f"{path}: text follows the library group", path)
    text = text[:library_end]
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
        raise MergeError(f"{path}: no cell group", path)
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
                raise MergeError(f"{path}: template {name} differs from the one of an earlier cell", path)
            templates[name] = body
        for name, body in own_cells.items():
            if name in cells:
                raise MergeError(f"{path}: cell {name} is already in another file", path)
            cells[name] = body
    target = Path(folder) / f"{library_name(corner)}.lib"
    body = header + "".join(templates[name] for name in sorted(templates)) \
        + "".join(cells[name] for name in sorted(cells)) + "}\n"
    scratch = target.with_name(target.name + ".tmp")
    try:
        scratch.write_text(body)
        scratch.replace(target)
    except OSError as error:
        scratch.unlink(missing_ok=True)
        raise MergeError(f"{target} cannot be written ({error.strerror or error})", target) from None
    return target
