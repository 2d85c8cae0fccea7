# ---------------------------------------------------------------------------
# model.py
# Data classes shared by characteriser and writers
# ---------------------------------------------------------------------------
"""Every quantity is held in SI units (s, F, V, um^2 for area).

Writers convert to the library's units (ns, pF) on output.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff")
TEMPERATURE_RANGE = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        """The kit's corner name (tt_025C_1v80), with every further digit given.

        A temperature of 25.4 C is tt_025p4C_1v80 and a supply of 1.805 V is
        tt_025C_1v805, so that no two corners ever share an output folder.
        """
        whole, fraction = _digits(abs(self.temp))
        temp_text = (f"n{whole:02d}" if self.temp < 0 else f"{whole:03d}") + (f"p{fraction}" if fraction else "")
        whole, fraction = _digits(self.vdd)
        return f"{self.process}_{temp_text}C_{whole}v{fraction.ljust(2, '0')}"

    @property
    def extrapolated(self) -> bool:
        low, high = TEMPERATURE_RANGE
        return not low <= self.temp <= high


def _digits(value: float) -> tuple[int, str]:
    """Whole part and every fractional digit of a value, as typed."""
    text = np.format_float_positional(float(value), trim="-")
    whole, _, fraction = text.lstrip("-").partition(".")
    return int(whole), fraction


# ---------------------------------------------------------------------------
# Library conventions read from the kit header
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Conventions:
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    default_max_transition: float
    source: str = ""

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return value * unit_scale("1" + unit, "f")

    @property
    def slew_span(self) -> float:
        return self.slew_upper_rise - self.slew_lower_rise


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, suffix: str) -> float:
    """Scale of a Liberty unit string such as '1ns' or '1pf' in SI."""
    body = text.strip().strip('"').lower()
    if not body.endswith(suffix):
        raise ValueError(f"unit '{text}' does not end in '{suffix}'")
    body = body[: -len(suffix)]
    number = body.rstrip("fpnumk")
    prefix = body[len(number):]
    if prefix not in _PREFIX:
        raise ValueError(f"unit '{text}' has an unknown prefix")
    return float(number or 1.0) * _PREFIX[prefix]


# ---------------------------------------------------------------------------
# NLDM model
# ---------------------------------------------------------------------------


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str | None = None
    sdf_cond: str | None = None

    def tables(self) -> dict[str, Table]:
        return {
            "cell_rise": self.cell_rise,
            "cell_fall": self.cell_fall,
            "rise_transition": self.rise_transition,
            "fall_transition": self.fall_transition,
        }


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self) -> float:
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list[InputPin]
    outputs: list[OutputPin]
    arcs: list[TimingArc]


@dataclass
class Library:
    name: str
    corner: Corner
    conventions: Conventions
    cells: list[CellModel]
    extrapolated: bool = False
    generator: str = "yoke char"


# ---------------------------------------------------------------------------
# Multiple-voltage-threshold model
# ---------------------------------------------------------------------------


@dataclass
class ThresholdTable:
    """Crossing times of one side state and output edge.

    times[i, j, k] is the time from the input's 50% crossing to the
    output crossing ladder[k] of its swing, at slews[i] and loads[j].
    """

    related_pin: str
    pin: str
    side_state: dict[str, int]
    edge: str
    input_edge: str
    slews: np.ndarray
    loads: np.ndarray
    times: np.ndarray
    left_out: str | None = None


@dataclass
class ThresholdModel:
    """Threshold tables of one cell at one corner, with what they were built from.

    netlist is the SHA-256 of the cell's netlist text, and left_out holds
    the rows of the left-out list (leftout.Entry) that name this cell and
    corner, so that the model refuses what they leave out wherever it is
    read.
    """

    cell: str
    corner: Corner
    ladder: np.ndarray
    tables: list[ThresholdTable] = field(default_factory=list)
    format_version: int = 4
    crossing: str = "settled"
    netlist: str = ""
    left_out: list = field(default_factory=list)
