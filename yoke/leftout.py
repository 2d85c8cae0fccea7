# ---------------------------------------------------------------------------
# leftout.py
# Committed decisions to leave arcs out
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import YokeError
from .line import Ladder, LineError, PiLoad, parse_ladder, parse_line

CHECKS = ("playback", "wave", "liberty")
EDGES = ("rise", "fall")
_ERROR = re.compile(r"[-+]?\d+(?:\.\d+)?\s*(?:%|ps\b)")
_CORNER = re.compile(r"^(tt|ss|ff)_(n?\d{2,3}(?:p\d+)?)C_(\d)v(\d{2,})$")
_ARC = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*->[A-Za-z_][A-Za-z0-9_]*$")
_SLEW = re.compile(r"^(\d+(?:\.(\d+))?)ps$")
_SPEF = re.compile(r"^SPEF=([^\s,=]+)$")

# Key forms by check
FORMS = {
    "playback": "playback:CORNER:CELL:STATE:EDGE",
    "wave":     "wave:CORNER:CELL:ARC:EDGE:SLEW:LOAD",
    "liberty":  "liberty:CORNER:CELL:ARC",
}
WAVE_EXAMPLE = "wave:tt_025C_1v80:sky130_fd_sc_hd__inv_8:A->Y:fall:10ps:N=5,R=2000,C=3000f"


class LeftOutError(YokeError, ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    """One decision to leave something out at one corner.

    A playback row names a side state and output edge, a wave row an arc
    and output edge into one load at one input slew, and a liberty row an
    arc whose miss leaves its cell out of the corner.
    """

    check: str
    corner: str
    cell: str
    state: str
    edge: str
    reason: str
    slew: str = ""
    load: str = ""

    @property
    def key(self) -> str:
        fields = [self.check, self.corner, self.cell, self.state]
        if self.check != "liberty":
            fields.append(self.edge)
        if self.check == "wave":
            fields += [self.slew, self.load]
        return ":".join(fields)

    @property
    def slew_seconds(self) -> float:
        return float(self.slew[:-2]) * 1e-12

    def shape(self) -> PiLoad | Ladder:
        if spef_net(self.load):
            raise LeftOutError(f"wave row {self.key} names net {spef_net(self.load)} of the ring's SPEF, whose "
                               "resistance the row does not give, so it sets no resistance band; such a row "
                               "excuses only the wave check's miss on that net")
        return parse_load(self.load)

    def same_slew(self, slew: float) -> bool:
        """A slew (s) that prints as this row's slew at the row's own digits."""
        number = self.slew[:-2]
        digits = len(number.partition(".")[2])
        return float(f"{slew * 1e12:.{digits}f}") == float(number)

    def excuses(self, cell: str, arc: str, edge: str, slew: float, load: str) -> bool:
        """Whether this wave row lists one miss of the wave check, by its load's values and slew."""
        if not (self.check == "wave" and self.cell == cell and self.state == arc and self.edge == edge
                and self.same_slew(slew)):
            return False
        if spef_net(self.load) or spef_net(load):
            return self.load == load
        return values_of(self.shape()) == values_of(parse_load(load))


def state_key(label: str) -> str:
    """A side state's label as it is written in a key, without spaces."""
    return label.replace(" ", "")


# ---------------------------------------------------------------------------
# Loads and slews of wave rows
# ---------------------------------------------------------------------------


def spef_net(text: str) -> str:
    """The net that a ring net's load names (SPEF=n3), or nothing for a typed load."""
    match = _SPEF.match(text)
    return match.group(1) if match else ""


def parse_load(text: str) -> PiLoad | Ladder:
    """A load as the wave check prints it, a pi load or a ladder, told apart by the key N."""
    names = {item.partition("=")[0].strip() for item in text.split(",")}
    return parse_ladder(text) if "N" in names else parse_line(text)


def values_of(load: PiLoad | Ladder) -> tuple:
    if isinstance(load, Ladder):
        return ("ladder", load.sections, load.resistance, load.capacitance)
    return ("pi", load.resistance, load.near_capacitance, load.far_capacitance)


def _slew(text: str, place: str) -> str:
    if text.startswith("-"):
        raise LeftOutError(f"{place}: input slew '{text}' is negative; give the slew of the missed load in ps, "
                           "such as 10ps")
    match = _SLEW.match(text)
    if match is None:
        raise LeftOutError(f"{place}: input slew '{text}' is not a time in ps with its unit, such as 10ps or "
                           "37.18ps")
    if float(match.group(1)) == 0.0:
        raise LeftOutError(f"{place}: input slew '{text}' is zero; give the slew of the missed load in ps")
    return text


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------


def _entry(fields: list[str], reason: str, place: str) -> Entry:
    check = fields[0]
    if check not in CHECKS:
        raise LeftOutError(f"{place}: check '{check}' is not one of {', '.join(CHECKS)}")
    key = ":".join(fields)
    if check == "wave" and len(fields) == 5:
        raise LeftOutError(f"{place}: wave row {key} names no load and input slew; a wave row now needs the "
                           f"load that missed and its input slew, as {FORMS['wave']} (such as {WAVE_EXAMPLE})")
    if len(fields) != FORMS[check].count(":") + 1:
        form = "CHECK:CORNER:CELL:STATE:EDGE" if check == "playback" else FORMS[check]
        raise LeftOutError(f"{place}: key '{key}' is not {form}")
    corner, cell, state = fields[1:4]
    if not _CORNER.match(corner):
        raise LeftOutError(f"{place}: '{corner}' is not a corner name such as tt_025C_1v80")
    if not cell or not state:
        raise LeftOutError(f"{place}: key '{key}' names no cell or side state")
    if check in ("wave", "liberty") and not _ARC.match(state):
        raise LeftOutError(f"{place}: '{state}' is not an arc such as A->Y")
    edge = "" if check == "liberty" else fields[4]
    if check != "liberty" and edge not in EDGES:
        raise LeftOutError(f"{place}: edge '{edge}' is neither rise nor fall")
    slew = load = ""
    if check == "wave":
        slew = _slew(fields[5], place)
        load = fields[6]
        try:
            if not spef_net(load):
                parse_load(load)
        except LineError as error:
            raise LeftOutError(f"{place}: load '{load}' is not a load as the wave check prints it "
                               f"(R=...,Cn=...f,Cf=...f, N=...,R=...,C=...f or SPEF=NET): {error}") from None
    if not _ERROR.search(reason):
        raise LeftOutError(f"{place}: the reason must give the measured error in % or ps")
    return Entry(check, corner, cell, state, edge, reason, slew, load)


def _identity(entry: Entry) -> tuple:
    """What tells two rows apart, with a wave row's load and slew by value."""
    if entry.check != "wave":
        return (entry.key,)
    load = entry.load if spef_net(entry.load) else values_of(entry.shape())
    return (entry.check, entry.corner, entry.cell, entry.state, entry.edge, entry.slew_seconds, load)


def parse(text: str, where: str) -> list[Entry]:
    entries = []
    seen = {}
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        words = body.split(None, 1)
        place = f"{where} line {number}"
        entry = _entry(words[0].split(":"), words[1].strip() if len(words) > 1 else "", place)
        identity = _identity(entry)
        if identity in seen:
            raise LeftOutError(f"{place}: {entry.key} is listed twice (line {seen[identity]})")
        seen[identity] = number
        entries.append(entry)
    return entries


def read(path: Path, required: bool = True) -> list[Entry]:
    path = Path(path)
    if path.is_dir():
        raise LeftOutError(f"{path} is a folder, not a left-out list file; give the file that lists the rows, "
                           "such as signoff/left_out")
    if not path.is_file():
        if required:
            raise LeftOutError(f"left-out list {path} not found")
        return []
    return parse(path.read_text(), str(path))


def keys(entries: list[Entry], check: str, corner: str, cell: str) -> set[tuple[str, str]]:
    """(side state or arc key, edge) of every entry of one check, corner and cell."""
    return {(entry.state, entry.edge) for entry in entries
            if entry.check == check and entry.corner == corner and entry.cell == cell}


def rows(entries: list[Entry], check: str, corner: str) -> list[Entry]:
    return [entry for entry in entries if entry.check == check and entry.corner == corner]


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
