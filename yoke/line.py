# ---------------------------------------------------------------------------
# line.py
# Pi and RC ladder load parser
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from .errors import YokeError
from .rc import Network

# Powers of ten of the SPICE scale factors
SCALE = {
    "f":   -15,
    "p":   -12,
    "n":   -9,
    "u":   -6,
    "m":   -3,
    "k":   3,
    "meg": 6,
}

# Nothing may follow the scale factor, and units are not accepted. ngspice
# skips trailing letters and reads some as scale factors of its own (1mil is
# 25.4u there), while the reference deck writes each value as typed. Note
# that 1F is one femtofarad, as in SPICE.
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|[fpnumk])?", re.IGNORECASE | re.ASCII)
_WHOLE = re.compile(r"\d+", re.ASCII)

PI_KEYS = ("R", "Cn", "Cf")
LADDER_KEYS = ("N", "R", "C")
EXAMPLES = {"pi load": "R=500,Cn=20f,Cf=480f", "ladder": "N=10,R=2k,C=400f"}

# Sections of a ladder, a bound on the solver's dense matrices
MAX_SECTIONS = 100


# ngspice takes a zero resistor as 1e-12 ohm, and its reference into such a
# load rose to 2.29 V on a 1.8 V supply, so R=0 is refused
_LUMPED_REMEDY = ("which ngspice cannot simulate; give a positive R, or give one lumped load as "
                  "--line {} (all of it at the near end, where R carries no current)")


class LineError(YokeError, ValueError):
    pass


def lumped(capacitance: float) -> str:
    """A pi load that holds a capacitance (F) at the driving point alone."""
    return f"R=1,Cn={capacitance * 1e15:.6g}f,Cf=0"


# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class PiLoad:
    """Cn at the driving point, R to the far end, Cf at the far end (ohm, F)."""

    resistance: float
    near_capacitance: float
    far_capacitance: float
    text: str
    typed: dict[str, str] = field(compare=False)

    @property
    def far_node(self) -> int:
        return 1

    @property
    def total_capacitance(self) -> float:
        return self.near_capacitance + self.far_capacitance

    def network(self) -> Network:
        return Network(
            capacitance=(self.near_capacitance, self.far_capacitance),
            resistors=((0, 1, self.resistance),),
        )


@dataclass(frozen=True)
class Ladder:
    """N equal sections of the total R and C (ohm, F).

    Section k runs from node k-1 to node k and holds its capacitance at
    node k, so the driving point carries none and the far end is node N.
    """

    sections: int
    resistance: float
    capacitance: float
    text: str
    typed: dict[str, str] = field(compare=False)

    @property
    def far_node(self) -> int:
        return self.sections

    @property
    def total_capacitance(self) -> float:
        return self.capacitance

    def network(self) -> Network:
        resistance = self.resistance / self.sections
        capacitance = self.capacitance / self.sections
        return Network(
            capacitance=(0.0,) + (capacitance,) * self.sections,
            resistors=tuple((node - 1, node, resistance) for node in range(1, self.sections + 1)),
        )


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------


def parse_value(text: str, name: str = "value") -> float:
    """SPICE number with an optional scale factor, in SI units."""
    body = text.strip()
    if not body:
        raise LineError(f"{name} has no value")
    match = _NUMBER.fullmatch(body)
    if match is None:
        raise LineError(f"{name} value '{body}' is not a SPICE number (suffixes f, p, n, u, m, k, meg)")
    mantissa, exponent, scale = match.groups()

    # ngspice drops a scale factor that follows an exponent (5e-1k is 0.5),
    # so such a value is refused rather than read two ways
    if exponent is not None and scale:
        raise LineError(f"{name} value '{body}' has both an exponent and a scale factor; give one of them")

    # Scaled in the exponent so that 20f gives the float nearest 2e-14
    try:
        shift = int(exponent or 0) + (SCALE[scale.lower()] if scale else 0)
    except ValueError:
        raise LineError(f"{name} value '{body}' is out of range") from None
    value = float(f"{mantissa}e{shift}") + 0.0
    if not math.isfinite(value) or (value == 0.0 and float(mantissa) != 0.0):
        raise LineError(f"{name} value '{body}' is out of range")
    if value < 0.0:
        raise LineError(f"{name} value '{body}' is negative")
    return value


def _items(text: str, kind: str, keys: tuple[str, ...]) -> dict[str, str]:
    if not isinstance(text, str) or not text.strip():
        raise LineError(f"{kind} is empty, expected keys {', '.join(keys)}")
    typed: dict[str, str] = {}
    for item in text.split(","):
        if not item.strip():
            raise LineError(f"{kind} '{text}' has an empty item")
        if "=" not in item:
            raise LineError(f"item '{item.strip()}' of {kind} is not KEY=VALUE")
        key, value = (part.strip() for part in item.split("=", 1))
        if re.search(r"\s", value) and "=" in value:
            raise LineError(f"{kind} '{text}' separates its items with spaces; separate them with commas, "
                            f"such as {EXAMPLES[kind]}")
        if re.search(r"\s", value):
            raise LineError(f"{key} value '{value}' of {kind} holds a space; write the number and its scale "
                            "factor together, such as 20f")
        if key not in keys:
            raise LineError(f"unknown key '{key}' in {kind}, expected {', '.join(keys)}")
        if key in typed:
            raise LineError(f"key '{key}' is repeated in {kind}")
        typed[key] = value

    missing = [key for key in keys if key not in typed]
    if missing:
        raise LineError(f"{kind} lacks key {', '.join(repr(key) for key in missing)}")
    return typed


def parse_line(text: str) -> PiLoad:
    """Pi load such as R=500,Cn=20f,Cf=480f."""
    typed = _items(text, "pi load", PI_KEYS)
    values = {key: parse_value(typed[key], key) for key in PI_KEYS}
    if values["Cn"] == 0.0 and values["Cf"] == 0.0:
        raise LineError("Cn and Cf are both zero, so the pi load has no capacitance")
    if values["R"] == 0.0:
        raise LineError(f"pi load {text} has R=0, {_LUMPED_REMEDY.format(lumped(values['Cn'] + values['Cf']))}")
    return PiLoad(
        resistance=values["R"],
        near_capacitance=values["Cn"],
        far_capacitance=values["Cf"],
        text=text,
        typed=typed,
    )


def parse_ladder(text: str) -> Ladder:
    """RC ladder such as N=10,R=2k,C=400f."""
    typed = _items(text, "ladder", LADDER_KEYS)
    if not _WHOLE.fullmatch(typed["N"]) or not 1 <= int(typed["N"]) <= MAX_SECTIONS:
        raise LineError(f"N value '{typed['N']}' is not a whole number from 1 to {MAX_SECTIONS}")
    resistance = parse_value(typed["R"], "R")
    capacitance = parse_value(typed["C"], "C")
    if capacitance == 0.0:
        raise LineError("C is zero, so the ladder has no capacitance")
    if resistance == 0.0:
        raise LineError(f"ladder {text} has R=0, {_LUMPED_REMEDY.format(lumped(capacitance))}")
    return Ladder(
        sections=int(typed["N"]),
        resistance=resistance,
        capacitance=capacitance,
        text=text,
        typed=typed,
    )
