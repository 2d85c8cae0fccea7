# ---------------------------------------------------------------------------
# cache.py
# Measured crossing times, one file per arc
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import YokeError
from .measure import LADDER, MEASURE_VERSION
from .model import Conventions
from .ngspice import SPICEINIT

MAX_LOAD_SECTION = "max_load"

# Discarded entries named in the message of one file
NAMED_ENTRIES = 5


class CacheError(YokeError, ValueError):
    pass


class EntryError(ValueError):
    pass


@dataclass
class Point:
    """Ladder times of both output edges at one slew and load."""

    first: np.ndarray
    second: np.ndarray
    first_charge: float
    second_charge: float

    def checksum(self) -> str:
        values = np.concatenate([self.first, self.second, [self.first_charge, self.second_charge]])
        return hashlib.sha256(np.asarray(values, dtype="<f8").tobytes()).hexdigest()

    def to_json(self) -> dict:
        return {
            "first": [float(value) for value in self.first],
            "second": [float(value) for value in self.second],
            "first_charge": float(self.first_charge),
            "second_charge": float(self.second_charge),
            "sha256": self.checksum(),
        }

    @classmethod
    def from_json(cls, data) -> "Point":
        """A point read back, checked for shape, type and checksum; EntryError names what failed."""
        if not isinstance(data, dict):
            raise EntryError("is not an object")
        for name in ("first", "second", "first_charge", "second_charge", "sha256"):
            if name not in data:
                raise EntryError(f"has no {name}")
        times = {name: _ladder(data[name], name) for name in ("first", "second")}
        charges = {name: _number(data[name], f"{name} is not") for name in ("first_charge", "second_charge")}
        point = cls(times["first"], times["second"], charges["first_charge"], charges["second_charge"])
        if not isinstance(data["sha256"], str):
            raise EntryError("has no sha256 string")
        if data["sha256"] != point.checksum():
            raise EntryError("its sha256 does not match its values")
        return point


def _number(value, what: str) -> float:
    # JSON gives every written time as a float, so an int, a bool or a
    # string was not written by save
    if not isinstance(value, float) or not math.isfinite(value):
        raise EntryError(f"{what} a finite number ({value!r})")
    return value


def _ladder(values, name: str) -> np.ndarray:
    if not isinstance(values, list):
        raise EntryError(f"{name} is not a list of ladder times")
    if len(values) != LADDER.size:
        raise EntryError(f"{name} holds {len(values)} ladder times, not {LADDER.size}")
    return np.array([_number(value, f"{name} holds a value that is not") for value in values])


def cache_key(deck: str, simulator: str, stamp: str, ladder: np.ndarray = LADDER,
              conventions: Conventions | None = None) -> str:
    digest = hashlib.sha256()
    for part in (deck, SPICEINIT, simulator, stamp, json.dumps([float(x) for x in ladder]),
                 str(MEASURE_VERSION), repr(conventions)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def section_file(section: str) -> str:
    """File name of one arc's section, or of the maximum-load search."""
    if not section.strip():
        raise CacheError("a cache section needs a name")
    words = section.replace("->", "-to-").replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return re.sub(r"[^A-Za-z0-9=,.+-]+", "_", words).strip("_") + ".json"


class Cache:
    """Measured ladder times of one deck and one section, never waveforms.

    A section is one arc with all its side states, or the maximum-load
    search, so that arc jobs of one cell never write the same file.
    """

    def __init__(self, folder: Path | None, key: str, section: str):
        self.section = section
        self.path = None if folder is None else Path(folder) / key / section_file(section)
        self.points: dict[str, Point] = {}
        self.hits = 0
        if self.path is not None and self.path.is_file():
            self._read()

    def _read(self) -> None:
        """Every entry that passes its check; the rest are discarded, named and simulated afresh.

        A garbled file is discarded whole rather than refused, because it is
        read only when a job reaches its section, and a refusal there would
        leave the cell out after its other arcs had run.
        """
        try:
            data = json.loads(self.path.read_text())
            if not isinstance(data, dict):
                raise ValueError("it holds no object")
            if data.get("section") != self.section:
                raise ValueError(f"it holds section {data.get('section')!r}")
            if not isinstance(data.get("points"), dict):
                raise ValueError("it holds no points object")
        except (OSError, ValueError) as error:
            _warn(f"cache file {self.path} is garbled ({error}); discarded it, and its points are "
                  "simulated afresh")
            return

        failed = []
        for name, value in data["points"].items():
            try:
                self.points[name] = Point.from_json(value)
            except EntryError as error:
                failed.append(f"entry {name} {error}")
        if failed:
            what = "1 entry that failed its check, which is" if len(failed) == 1 else \
                f"{len(failed)} entries that failed their check, which are"
            named = "; ".join(failed[:NAMED_ENTRIES])
            if len(failed) > NAMED_ENTRIES:
                named += f"; and {len(failed) - NAMED_ENTRIES} more"
            _warn(f"cache file {self.path}: discarded {what} simulated afresh: {named}")

    def save(self) -> None:
        if self.path is None:
            return
        data = {"section": self.section,
                "points": {name: point.to_json() for name, point in sorted(self.points.items())}}

        # The scratch name carries the process, so two writers never share it
        scratch = self.path.with_name(f"{self.path.name}.{os.getpid()}.tmp")
        try:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            scratch.write_text(json.dumps(data))
            scratch.replace(self.path)
        except OSError as error:
            try:
                scratch.unlink(missing_ok=True)
            except OSError:
                pass
            raise CacheError(f"cannot write cache file {self.path} ({error.strerror or error}); "
                             "give another -o or run with --no-cache") from None


def _warn(text: str) -> None:
    print(f"yoke char: {text}", file=sys.stderr, flush=True)
