# ---------------------------------------------------------------------------
# cache.py
# Measured crossing times, one file per arc
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import YokeError
from .measure import LADDER, MEASURE_VERSION
from .model import Conventions
from .ngspice import SPICEINIT

MAX_LOAD_SECTION = "max_load"


class CacheError(YokeError, ValueError):
    pass


@dataclass
class Point:
    """Ladder times of both output edges at one slew and load."""

    first: np.ndarray
    second: np.ndarray
    first_charge: float
    second_charge: float

    def to_json(self) -> dict:
        return {
            "first": [float(value) for value in self.first],
            "second": [float(value) for value in self.second],
            "first_charge": self.first_charge,
            "second_charge": self.second_charge,
        }

    @classmethod
    def from_json(cls, data: dict) -> "Point":
        return cls(np.array(data["first"]), np.array(data["second"]),
                   float(data["first_charge"]), float(data["second_charge"]))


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
            try:
                data = json.loads(self.path.read_text())
                if data.get("section") != section:
                    raise ValueError(f"it holds section {data.get('section')!r}")
                self.points = {name: Point.from_json(value) for name, value in data["points"].items()}
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise CacheError(f"cache file {self.path} is garbled ({error}); "
                                 "remove it or run with --no-cache") from None

    def save(self) -> None:
        if self.path is None:
            return
        self.path.parent.mkdir(parents=True, exist_ok=True)
        data = {"section": self.section,
                "points": {name: point.to_json() for name, point in sorted(self.points.items())}}

        # The scratch name carries the process, so two writers never share it
        scratch = self.path.with_name(f"{self.path.name}.{os.getpid()}.tmp")
        scratch.write_text(json.dumps(data))
        scratch.replace(self.path)
