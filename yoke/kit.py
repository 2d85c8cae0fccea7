# ---------------------------------------------------------------------------
# kit.py
# Process kit paths and Liberty header conventions
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import YokeError
from .model import PROCESSES, Conventions

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

# One named header per process. The kit's ss files disagree on
# default_max_transition (1.5, 5 and 10 ns), so the file is never searched for.
HEADER_FILES = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Attributes that must agree between the three headers
SHARED_ATTRIBUTES = (
    "input_threshold_rise",
    "input_threshold_fall",
    "output_threshold_rise",
    "output_threshold_fall",
    "slew_lower_rise",
    "slew_lower_fall",
    "slew_upper_rise",
    "slew_upper_fall",
    "slew_derate",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)


class KitError(YokeError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------


def pdk_root(root: str | os.PathLike | None = None) -> Path:
    text = root if root is not None else os.environ.get("PDK_ROOT")
    if not text:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(text)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT folder {path} does not exist")
    return path


def kit_folder(root: Path, kit: str = KIT) -> Path:
    folder = root / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit} not found under {root}")
    return folder


def model_library(root: Path, kit: str = KIT) -> Path:
    path = kit_folder(root, kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"device model library {path} not found")
    unreadable = _unreadable(str(path))
    if unreadable:
        raise KitError(f"the device model library {path} holds {unreadable}, which ngspice's .lib cannot read "
                       f"even when quoted; point PDK_ROOT at a link without spaces or quotes to {root}")
    return path


# ngspice's .lib ends its file name at white space or a quote, whether the
# name is quoted in double or single quotes or not at all
UNREADABLE = {" ": "a space", "\t": "a tab", "'": "a single quote", '"': "a double quote"}


def _unreadable(text: str) -> str | None:
    for char in text:
        if char in UNREADABLE:
            return UNREADABLE[char]
        if char.isspace():
            return f"white space ({char!r})"
    return None


def header_path(process: str, root: Path, kit: str = KIT) -> Path:
    if process not in HEADER_FILES:
        raise KitError(f"unknown process '{process}'; expected one of {', '.join(PROCESSES)}")
    return kit_folder(root, kit) / "libs.ref" / LIBRARY / "lib" / HEADER_FILES[process]


def kit_stamp(root: Path, kit: str = KIT) -> str:
    """Version stamp of the kit, taken from its nodeinfo.json."""
    path = kit_folder(root, kit) / ".config" / "nodeinfo.json"
    if not path.is_file():
        raise KitError(f"kit version stamp {path} not found")
    return hashlib.sha256(path.read_bytes()).hexdigest()


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

_CELL_GROUP = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def header_text(path: Path) -> str:
    """Library text before the first cell group, closed so that it parses."""
    if not path.is_file():
        raise KitError(f"kit Liberty file {path} not found")
    with open(path, encoding="utf-8", errors="replace") as stream:
        chunks = []
        for line in stream:
            if _CELL_GROUP.match(line):
                break
            chunks.append(line)
        else:
            raise KitError(f"kit Liberty file {path} holds no cell group")
    return "".join(chunks) + "}\n"


def _number(library, name: str, path: Path) -> float:
    value = library[name]
    if value is None:
        raise KitError(f"{path}: header has no {name}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} '{value}' is not a number") from None


def _text(library, name: str, path: Path) -> str:
    value = library[name]
    if value is None:
        raise KitError(f"{path}: header has no {name}")
    return str(value).strip('"')


def _fraction(library, name: str, path: Path) -> float:
    percent = _number(library, name, path)
    if not 0.0 < percent < 100.0:
        raise KitError(f"{path}: {name} {percent} lies outside 0 to 100%")
    return percent / 100.0


def read_header(path: Path) -> Conventions:
    try:
        library = parse_liberty(header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: header does not parse ({error})") from None

    unit = library["capacitive_load_unit"]
    try:
        load_unit = (float(unit[0]), str(unit[1]).strip('"').lower())
    except (TypeError, ValueError, IndexError):
        raise KitError(f"{path}: capacitive_load_unit '{unit}' is garbled") from None

    conventions = Conventions(
        input_threshold_rise=_fraction(library, "input_threshold_pct_rise", path),
        input_threshold_fall=_fraction(library, "input_threshold_pct_fall", path),
        output_threshold_rise=_fraction(library, "output_threshold_pct_rise", path),
        output_threshold_fall=_fraction(library, "output_threshold_pct_fall", path),
        slew_lower_rise=_fraction(library, "slew_lower_threshold_pct_rise", path),
        slew_lower_fall=_fraction(library, "slew_lower_threshold_pct_fall", path),
        slew_upper_rise=_fraction(library, "slew_upper_threshold_pct_rise", path),
        slew_upper_fall=_fraction(library, "slew_upper_threshold_pct_fall", path),
        slew_derate=_number(library, "slew_derate_from_library", path),
        time_unit=_text(library, "time_unit", path),
        voltage_unit=_text(library, "voltage_unit", path),
        current_unit=_text(library, "current_unit", path),
        pulling_resistance_unit=_text(library, "pulling_resistance_unit", path),
        leakage_power_unit=_text(library, "leakage_power_unit", path),
        capacitive_load_unit=load_unit,
        default_max_transition=0.0,
        source=str(path),
    )
    try:
        scale = conventions.time_scale
        conventions.capacitance_scale
    except ValueError as error:
        raise KitError(f"{path}: {error}") from None
    maximum = _number(library, "default_max_transition", path) * scale
    if maximum <= 0.0:
        raise KitError(f"{path}: default_max_transition must be positive")

    for kind in ("rise", "fall"):
        lower = getattr(conventions, f"slew_lower_{kind}")
        upper = getattr(conventions, f"slew_upper_{kind}")
        if not lower < upper:
            raise KitError(f"{path}: slew thresholds for {kind} are not ordered ({lower}, {upper})")
    if conventions.slew_lower_rise != conventions.slew_lower_fall or \
            conventions.slew_upper_rise != conventions.slew_upper_fall:
        raise KitError(f"{path}: rise and fall slew thresholds differ, which Yoke does not support")

    return Conventions(**{**conventions.__dict__, "default_max_transition": maximum})


def read_conventions(process: str, root: Path, kit: str = KIT) -> Conventions:
    """Conventions of the process, after checking that all three headers agree."""
    headers = {name: read_header(header_path(name, root, kit)) for name in HEADER_FILES}
    first_name, first = next(iter(headers.items()))
    for name, other in headers.items():
        for attribute in SHARED_ATTRIBUTES:
            if getattr(other, attribute) != getattr(first, attribute):
                raise KitError(
                    f"{attribute} differs between {HEADER_FILES[first_name]} "
                    f"({getattr(first, attribute)}) and {HEADER_FILES[name]} "
                    f"({getattr(other, attribute)})"
                )
    if process not in headers:
        raise KitError(f"unknown process '{process}'; expected one of {', '.join(PROCESSES)}")
    return headers[process]
