# ---------------------------------------------------------------------------
# named.py
# Waveform files of the wave check's named cases
# ---------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import os
from pathlib import Path

import numpy as np

from ..cells import CellSpec
from ..deck import State
from ..errors import YokeError
from ..line import Ladder, PiLoad
from ..measure import LADDER, Waveform
from ..model import Corner
from ..reference import Edges, measured
from ..wave import FIGURES, EdgeReport, picture_name, wave_key

MADE_BY     = "python3 -m yoke.checks.wave"
THIN_POINTS = 400
EDGES       = ("rise", "fall")
ENDS        = ("near", "far")
METHODS     = ("method", "ceff", "ngspice")
WAVES       = tuple(f"{method}_{end}" for method in METHODS for end in ENDS)
TOP_KEYS    = ("cell", "arc", "state", "slew_ps", "load", "corner", "vdd", "edges", "made_by", "build", "report")
EDGE_KEYS   = ("figures", "method_reason", "ceff_fF", "waves")

# Thinning keeps the two points around every ladder crossing, so the
# ngspice figures of a thin wave equal the measured ones to rounding (s)
KEPT_WITHIN = 1e-15


class NamedError(YokeError):
    pass


# ---------------------------------------------------------------------------
# Thinning
# ---------------------------------------------------------------------------


def thin(wave: Waveform, vdd: float, points: int = THIN_POINTS) -> Waveform:
    """At most points of a waveform, spread along its drawn length, with both points around every ladder crossing.

    The two points on either side of each settled ladder crossing are
    kept, so the crossings read from the thin wave are those of the whole
    one. A level that the wave does not settle past keeps no pair.
    """
    times, volts = wave.times, wave.volts
    size = times.size
    if size <= points:
        return wave
    kept = {0, size - 1}
    for level in LADDER * vdd:
        short = volts < level
        if not short.any() or short[-1]:
            continue
        last = size - 1 - int(np.argmax(short[::-1]))
        kept.update((last, last + 1))
    spare = points - len(kept)
    if spare < 0:
        raise NamedError(f"the {len(kept)} points around the ladder crossings exceed the {points} points allowed")

    # The rest spread evenly along the curve in time and swing, so that a
    # fast edge and a long settling tail are both drawn
    span = float(times[-1] - times[0])
    if not span > 0.0:
        raise NamedError(f"the waveform spans {span * 1e12:g} ps, so it cannot be thinned")
    steps = np.hypot(np.diff(times) / span, np.diff(volts) / vdd)
    length = np.concatenate([[0.0], np.cumsum(steps)])
    marks = np.linspace(0.0, length[-1], spare)
    kept.update(int(index) for index in np.clip(np.searchsorted(length, marks), 0, size - 1))
    order = np.array(sorted(kept))
    return Waveform(times[order], volts[order])


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------


def named_path(work: Path, cell: CellSpec, state: State, slew: float, load: PiLoad | Ladder) -> Path:
    """WORK/named/STEM.json, the stem being that of the wave command's picture."""
    return work / "named" / Path(picture_name(cell, state, slew, load)).with_suffix(".json").name


def _pairs(wave: Waveform | None, what: str) -> list[list[float]] | None:
    if wave is None:
        return None
    times = np.asarray(wave.times, dtype=float)
    volts = np.asarray(wave.volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 2:
        raise NamedError(f"the {what} wave holds {times.size} times and {volts.size} voltages, not two or more "
                         "of each in pairs")
    return [[time * 1e12, volt] for time, volt in zip(times.tolist(), volts.tolist())]


def _in_ps(values: dict[str, float] | None) -> dict[str, float] | None:
    return None if values is None else {name: values[name] * 1e12 for name in FIGURES}


def edge_record(report: EdgeReport, vdd: float) -> dict:
    """One output edge: the figures of the three methods in ps, the method's failure and the waves."""
    if len(report.spice) != 2:
        raise NamedError(f"output {report.edge} carries no ngspice waveforms of its near and far ends")
    near, far = (thin(wave, vdd) for wave in report.spice)
    kept = measured(Edges({report.edge: near}, {report.edge: far}), report.edge, vdd)
    moved = max(FIGURES, key=lambda name: abs(kept[name] - report.reference[name]))
    if abs(kept[moved] - report.reference[moved]) > KEPT_WITHIN:
        raise NamedError(f"thinning moved the ngspice {moved.replace('_', ' ')} of output {report.edge} from "
                         f"{report.reference[moved] * 1e12:.4f} ps to {kept[moved] * 1e12:.4f} ps")
    waves = {}
    for method, result in (("method", report.method), ("ceff", report.ceff)):
        for end in ENDS:
            wave = None if result.failed else getattr(result, end)
            waves[f"{method}_{end}"] = _pairs(wave, f"{method} {end}-end")
    waves["ngspice_near"] = _pairs(near, "ngspice near-end")
    waves["ngspice_far"] = _pairs(far, "ngspice far-end")
    return {"figures": {"method": _in_ps(report.figures("method", vdd)), "ceff": _in_ps(report.figures("ceff", vdd)),
                        "ngspice": _in_ps(report.reference)},
            "method_reason": report.method.reason if report.method.failed else "",
            "ceff_fF": report.effective * 1e15,
            "waves": waves}


def named_record(cell: CellSpec, state: State, slew: float, load: PiLoad | Ladder, reports: list[EdgeReport],
                 corner: Corner, build: Path) -> dict:
    """The record of one named case, checked as read_named checks it."""
    record = {"cell": cell.name, "arc": wave_key(state), "state": state.label, "slew_ps": round(slew * 1e12, 6),
              "load": load.text, "corner": corner.name, "vdd": corner.vdd,
              "edges": {report.edge: edge_record(report, corner.vdd) for report in reports},
              "made_by": MADE_BY, "build": str(build), "report": str(build / "report.md")}
    check_record(record, f"{cell.name} {state.label} into {load.text}")
    return record


def write_named(path: Path, record: dict) -> None:
    """Write a record under a scratch name and rename it whole, so that a reader never sees half a file."""
    try:
        text = json.dumps(record, allow_nan=False) + "\n"
    except ValueError as error:
        raise NamedError(f"{path.name}: {error}") from None
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        scratch.write_text(text, encoding="utf-8")
        os.replace(scratch, path)
    finally:
        scratch.unlink(missing_ok=True)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------


def _keys(value, keys: tuple[str, ...], where: str) -> dict:
    if not isinstance(value, dict):
        raise NamedError(f"{where} is not an object")
    missing = [key for key in keys if key not in value]
    if missing:
        raise NamedError(f"{where} lacks {', '.join(missing)}")
    extra = [key for key in value if key not in keys]
    if extra:
        raise NamedError(f"{where} holds {', '.join(map(str, extra))}, which the named case file does not have")
    return value


def _number(value, where: str, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NamedError(f"{where} is {value!r}, not a finite number")
    if positive and not value > 0.0:
        raise NamedError(f"{where} is {value!r}, not above zero")
    return float(value)


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise NamedError(f"{where} is {value!r}, not a text")
    return value


def _wave(value, where: str) -> None:
    if not isinstance(value, list) or len(value) < 2:
        raise NamedError(f"{where} is not a list of two or more [t_ps, v] pairs")
    for number, pair in enumerate(value):
        if not isinstance(pair, list) or len(pair) != 2:
            raise NamedError(f"{where} item {number} is {pair!r}, not a [t_ps, v] pair")
        _number(pair[0], f"{where} item {number} time")
        _number(pair[1], f"{where} item {number} voltage")


def check_record(record, where: str) -> None:
    """Refuse a named case record that lacks a key, holds a stray one, or whose values are not of the schema."""
    _keys(record, TOP_KEYS, where)
    for key in ("cell", "arc", "state", "load", "corner", "made_by", "build", "report"):
        _text(record[key], f"{where}: {key}")
    _number(record["slew_ps"], f"{where}: slew_ps", positive=True)
    _number(record["vdd"], f"{where}: vdd", positive=True)
    edges = _keys(record["edges"], EDGES, f"{where}: edges")
    for edge in EDGES:
        own = f"{where}: edges.{edge}"
        entry = _keys(edges[edge], EDGE_KEYS, own)
        figures = _keys(entry["figures"], METHODS, f"{own}.figures")
        reason = entry["method_reason"]
        if not isinstance(reason, str):
            raise NamedError(f"{own}.method_reason is {reason!r}, not a text")
        _number(entry["ceff_fF"], f"{own}.ceff_fF", positive=True)
        waves = _keys(entry["waves"], WAVES, f"{own}.waves")
        for method in METHODS:
            values = figures[method]
            if values is None and method == "ngspice":
                raise NamedError(f"{own}.figures.ngspice is null, and a named case is written only with ngspice's")
            if values is not None:
                _keys(values, FIGURES, f"{own}.figures.{method}")
                for name in FIGURES:
                    _number(values[name], f"{own}.figures.{method}.{name}")
            for end in ENDS:
                wave = waves[f"{method}_{end}"]
                if (wave is None) != (values is None):
                    raise NamedError(f"{own}.waves.{method}_{end} is {'null' if wave is None else 'given'} while "
                                     f"the {method} figures are {'null' if values is None else 'given'}")
                if wave is not None:
                    _wave(wave, f"{own}.waves.{method}_{end}")
        if (figures["method"] is None) != bool(reason):
            raise NamedError(f"{own}: a failed method needs its reason in method_reason and a method that ran has "
                             f"none, but the figures are {'null' if figures['method'] is None else 'given'} and the "
                             f"reason is {reason!r}")


def read_named(path: Path) -> dict:
    """A named case file of the wave check, refused with its name if it does not hold the schema."""
    path = Path(path)
    try:
        record = json.loads(path.read_bytes())
    except FileNotFoundError:
        raise NamedError(f"{path}: no such named case file; run python3 -m yoke.checks.wave on its corner") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NamedError(f"{path}: not a readable JSON file ({error})") from None
    check_record(record, str(path))
    return record
