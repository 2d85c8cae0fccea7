# ---------------------------------------------------------------------------
# leftout.py
# Committed decisions to leave arcs out
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import YokeError

CHECKS = ("playback", "wave", "liberty")
EDGES = ("rise", "fall")
_ERROR = re.compile(r"[-+]?\d+(?:\.\d+)?\s*(?:%|ps\b)")
_CORNER = re.compile(r"^(tt|ss|ff)_(n?\d{2,3})C_(\d)v(\d{2})$")
_ARC = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*->[A-Za-z_][A-Za-z0-9_]*$")


class LeftOutError(YokeError, ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    """One side state or arc and output edge left out by one check at one corner.

    A liberty row names an arc whose miss leaves its cell out of the
    corner, and has no edge.
    """

    check: str
    corner: str
    cell: str
    state: str
    edge: str
    reason: str

    @property
    def key(self) -> str:
        if self.check == "liberty":
            return f"{self.check}:{self.corner}:{self.cell}:{self.state}"
        return f"{self.check}:{self.corner}:{self.cell}:{self.state}:{self.edge}"


def state_key(label: str) -> str:
    """A side state's label as it is written in a key, without spaces."""
    return label.replace(" ", "")


def parse(text: str, where: str) -> list[Entry]:
    entries = []
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        words = body.split(None, 1)
        fields = words[0].split(":")
        place = f"{where} line {number}"
        if fields[0] == "liberty":
            if len(fields) != 4:
                raise LeftOutError(f"{place}: key '{words[0]}' is not liberty:CORNER:CELL:ARC")
            fields.append("")
        elif len(fields) != 5:
            raise LeftOutError(f"{place}: key '{words[0]}' is not CHECK:CORNER:CELL:STATE:EDGE")
        check, corner, cell, state, edge = fields
        if check not in CHECKS:
            raise LeftOutError(f"{place}: check '{check}' is not one of {', '.join(CHECKS)}")
        if not _CORNER.match(corner):
            raise LeftOutError(f"{place}: '{corner}' is not a corner name such as tt_025C_1v80")
        if check == "liberty" and not _ARC.match(state):
            raise LeftOutError(f"{place}: '{state}' is not an arc such as A->Y")
        if check != "liberty" and edge not in EDGES:
            raise LeftOutError(f"{place}: edge '{edge}' is neither rise nor fall")
        if not cell or not state:
            raise LeftOutError(f"{place}: key '{words[0]}' names no cell or side state")
        reason = words[1].strip() if len(words) > 1 else ""
        if not _ERROR.search(reason):
            raise LeftOutError(f"{place}: the reason must give the measured error in % or ps")
        entry = Entry(check, corner, cell, state, edge, reason)
        if entry.key in seen:
            raise LeftOutError(f"{place}: {entry.key} is listed twice")
        seen.add(entry.key)
        entries.append(entry)
    return entries


def read(path: Path, required: bool = True) -> list[Entry]:
    path = Path(path)
    if not path.is_file():
        if required:
            raise LeftOutError(f"left-out list {path} not found")
        return []
    return parse(path.read_text(), str(path))


def keys(entries: list[Entry], check: str, corner: str, cell: str) -> set[tuple[str, str]]:
    """(side state or arc key, edge) of every entry of one check, corner and cell."""
    return {(entry.state, entry.edge) for entry in entries
            if entry.check == check and entry.corner == corner and entry.cell == cell}


def pending_keys(path: Path) -> set[str]:
    """Keys of the rows of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise LeftOutError(f"pending list {path} not found")
    found = set()
    for line in path.read_text().splitlines():
        body = line.strip()
        if body and not body.startswith("#"):
            found.add(body.split()[0])
    return found


def unmatched(entries: list[Entry], pending: set[str]) -> list[Entry]:
    """Entries whose row `left_out:KEY` is missing from the pending list."""
    return [entry for entry in entries if f"left_out:{entry.key}" not in pending]
