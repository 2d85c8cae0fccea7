# ---------------------------------------------------------------------------
# liberty.py
# Liberty writer and table reader
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .model import CellModel, Corner, Library, Table, TimingArc, unit_scale

SENSES         = ("positive_unate", "negative_unate", "non_unate")
TABLE_NAMES    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DECIMALS       = 7
INDENT         = "  "
_NAME          = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def library_name(corner: Corner, cell: str | None = None) -> str:
    name = f"yoke_{corner.name}"
    return name if cell is None else f"{name}__{cell}"


# ---------------------------------------------------------------------------
# Number formatting
# ---------------------------------------------------------------------------


def _number(value: float) -> str:
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"value {value!r} is not finite")
    text = f"{value:.{DECIMALS}f}"
    if float(text) == 0.0:
        text = f"{0.0:.{DECIMALS}f}"
    return text


def _row(values) -> str:
    return ", ".join(_number(value) for value in values)


def _percent(fraction: float, name: str) -> str:
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"conventions {name} = {float(fraction)!r} is not a fraction between 0 and 1")
    return _number(100.0 * fraction)


# ---------------------------------------------------------------------------
# Model checks
# ---------------------------------------------------------------------------


def _check_axis(axis: np.ndarray, where: str) -> None:
    if axis.ndim != 1 or axis.size < 1:
        raise ValueError(f"{where} is empty or not one-dimensional")
    if not np.all(np.isfinite(axis)) or np.any(axis <= 0.0):
        raise ValueError(f"{where} holds a value that is not finite and positive: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0.0):
        raise ValueError(f"{where} is not strictly increasing: {axis.tolist()}")


def _check_table(table: Table, where: str) -> None:
    slews = np.asarray(table.slews, dtype=float)
    loads = np.asarray(table.loads, dtype=float)
    values = np.asarray(table.values, dtype=float)
    _check_axis(slews, f"{where} slew axis")
    _check_axis(loads, f"{where} load axis")
    if values.shape != (slews.size, loads.size):
        raise ValueError(
            f"{where} values have shape {values.shape}, expected ({slews.size}, {loads.size})"
        )
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{where} holds a value that is not finite")


def _check_name(name: str, where: str) -> None:
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"{where} name {name!r} is not a plain identifier")


def _check_cell(cell: CellModel) -> None:
    _check_name(cell.name, "cell")
    if not np.isfinite(cell.area) or cell.area <= 0.0:
        raise ValueError(f"cell {cell.name}: area {float(cell.area)!r} must be positive")

    inputs = [pin.name for pin in cell.inputs]
    outputs = [pin.name for pin in cell.outputs]
    for name in inputs + outputs:
        _check_name(name, f"cell {cell.name} pin")
    if len(set(inputs + outputs)) != len(inputs + outputs):
        raise ValueError(f"cell {cell.name}: pin names repeat in {inputs + outputs}")
    if not outputs:
        raise ValueError(f"cell {cell.name} has no output pin")

    for pin in cell.inputs:
        for kind in ("rise_capacitance", "fall_capacitance"):
            value = getattr(pin, kind)
            if not np.isfinite(value) or value <= 0.0:
                raise ValueError(f"cell {cell.name} pin {pin.name}: {kind} {float(value)!r} must be positive")
    for pin in cell.outputs:
        if not pin.function.strip():
            raise ValueError(f"cell {cell.name} pin {pin.name} has no function")
        if not np.isfinite(pin.max_capacitance) or pin.max_capacitance <= 0.0:
            raise ValueError(
                f"cell {cell.name} pin {pin.name}: max_capacitance {float(pin.max_capacitance)!r} must be positive"
            )

    seen = set()
    for arc in cell.arcs:
        where = f"cell {cell.name} arc {arc.related_pin}->{arc.pin}"
        if arc.related_pin not in inputs:
            raise ValueError(f"{where}: related pin {arc.related_pin} is not an input")
        if arc.pin not in outputs:
            raise ValueError(f"{where}: pin {arc.pin} is not an output")
        if arc.sense not in SENSES:
            raise ValueError(f"{where}: timing sense {arc.sense!r} is not one of {SENSES}")
        if (arc.when is None) != (arc.sdf_cond is None):
            raise ValueError(f"{where}: when and sdf_cond must be set together")
        key = (arc.related_pin, arc.pin, arc.sense, arc.when)
        if key in seen:
            raise ValueError(f"{where}: timing group repeats (sense {arc.sense}, when {arc.when})")
        seen.add(key)
        for name, table in arc.tables().items():
            _check_table(table, f"{where} {name}")


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------


def _quoted(text: str) -> str:
    if '"' in text or "\n" in text:
        raise ValueError(f"text {text!r} cannot be quoted in Liberty")
    return f'"{text}"'


def _arc_order(arc: TimingArc):
    return (arc.pin, arc.related_pin, arc.sense, arc.when or "")


def _grid_key(table: Table) -> tuple[str, str]:
    return _row(table.slews), _row(table.loads)


def _templates(library: Library, time_scale: float, cap_scale: float) -> dict:
    grids: dict[tuple[str, str], str] = {}
    for cell in library.cells:
        for arc in sorted(cell.arcs, key=_arc_order):
            for name in TABLE_NAMES:
                table = getattr(arc, name)
                key = _grid_key(_scaled(table, time_scale, cap_scale))
                # Name by content, so that per-cell files merge into one
                # corner library without clashing names
                if key not in grids:
                    digest = hashlib.sha256("|".join(key).encode()).hexdigest()[:10]
                    grids[key] = f"yoke_{len(table.slews)}x{len(table.loads)}_{digest}"
    return grids


def _scaled(table: Table, time_scale: float, cap_scale: float) -> Table:
    return Table(
        slews=np.asarray(table.slews, dtype=float) / time_scale,
        loads=np.asarray(table.loads, dtype=float) / cap_scale,
        values=np.asarray(table.values, dtype=float) / time_scale,
    )


def _table_lines(name: str, table: Table, template: str, depth: int) -> list[str]:
    pad = INDENT * depth
    inner = INDENT * (depth + 1)
    rows = [f'{inner}{INDENT}"{_row(row)}"' for row in table.values]
    lines = [
        f"{pad}{name} ({_quoted(template)}) {{",
        f'{inner}index_1 ("{_row(table.slews)}");',
        f'{inner}index_2 ("{_row(table.loads)}");',
        f"{inner}values ( \\",
    ]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{inner});", f"{pad}}}"]
    return lines


def _cell_lines(cell: CellModel, grids: dict, time_scale: float, cap_scale: float) -> list[str]:
    one, two, three, four = (INDENT * depth for depth in (1, 2, 3, 4))
    lines = [f"{one}cell ({_quoted(cell.name)}) {{", f"{two}area : {_number(cell.area)};"]

    # Supply pins
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                       ("VPB", "nwell"), ("VNB", "pwell")):
        lines += [
            f"{two}pg_pin ({_quoted(name)}) {{",
            f"{three}pg_type : {_quoted(kind)};",
            f"{three}voltage_name : {_quoted(name)};",
            f"{two}}}",
        ]

    # Input pins
    for pin in sorted(cell.inputs, key=lambda pin: pin.name):
        lines += [
            f"{two}pin ({_quoted(pin.name)}) {{",
            f'{three}direction : "input";',
            f"{three}capacitance : {_number(pin.capacitance / cap_scale)};",
            f"{three}rise_capacitance : {_number(pin.rise_capacitance / cap_scale)};",
            f"{three}fall_capacitance : {_number(pin.fall_capacitance / cap_scale)};",
            f'{three}related_power_pin : "VPWR";',
            f'{three}related_ground_pin : "VGND";',
            f"{two}}}",
        ]

    # Output pins and their timing groups
    for pin in sorted(cell.outputs, key=lambda pin: pin.name):
        lines += [
            f"{two}pin ({_quoted(pin.name)}) {{",
            f'{three}direction : "output";',
            f"{three}function : {_quoted(pin.function)};",
            f"{three}max_capacitance : {_number(pin.max_capacitance / cap_scale)};",
            f'{three}related_power_pin : "VPWR";',
            f'{three}related_ground_pin : "VGND";',
        ]
        for arc in sorted((arc for arc in cell.arcs if arc.pin == pin.name), key=_arc_order):
            lines += [
                f"{three}timing () {{",
                f"{four}related_pin : {_quoted(arc.related_pin)};",
                f"{four}timing_sense : {_quoted(arc.sense)};",
                f'{four}timing_type : "combinational";',
            ]
            if arc.when is not None:
                lines += [
                    f"{four}when : {_quoted(arc.when)};",
                    f"{four}sdf_cond : {_quoted(arc.sdf_cond)};",
                ]
            for name in TABLE_NAMES:
                table = _scaled(getattr(arc, name), time_scale, cap_scale)
                lines += _table_lines(name, table, grids[_grid_key(table)], 4)
            lines.append(f"{three}}}")
        lines.append(f"{two}}}")

    lines.append(f"{one}}}")
    return lines


def format_library(library: Library) -> str:
    conventions = library.conventions
    corner = library.corner
    _check_name(library.name, "library")
    if library.extrapolated != corner.extrapolated:
        raise ValueError(
            f"library {library.name}: extrapolated flag {library.extrapolated} disagrees "
            f"with corner {corner.name} at {corner.temp} C"
        )
    if not library.cells:
        raise ValueError(f"library {library.name} holds no cell")
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise ValueError(f"library {library.name}: cell names repeat in {names}")
    for cell in library.cells:
        _check_cell(cell)

    time_scale = conventions.time_scale
    cap_scale = conventions.capacitance_scale
    volt_scale = unit_scale(conventions.voltage_unit, "v")
    max_transition = conventions.default_max_transition / time_scale
    if not np.isfinite(max_transition) or max_transition <= 0.0:
        raise ValueError(f"default_max_transition {float(conventions.default_max_transition)!r} must be positive")
    if not np.isfinite(corner.vdd) or corner.vdd <= 0.0:
        raise ValueError(f"corner {corner.name}: vdd {float(corner.vdd)!r} must be positive")
    vdd = corner.vdd / volt_scale
    load_value, load_unit = conventions.capacitive_load_unit
    grids = _templates(library, time_scale, cap_scale)
    one, two = INDENT, INDENT * 2

    # Generated-file notes
    lines = [f"/* Generated by {library.generator} from its own ngspice runs. Do not edit this file. */"]
    if library.extrapolated:
        lines.append(
            f"/* Corner {corner.name} lies outside -40 to 125 C, so every table is extrapolated. */"
        )

    # Header
    lines += [
        f"library ({_quoted(library.name)}) {{",
        f'{one}technology ("cmos");',
        f'{one}delay_model : "table_lookup";',
        f"{one}time_unit : {_quoted(conventions.time_unit)};",
        f"{one}voltage_unit : {_quoted(conventions.voltage_unit)};",
        f"{one}current_unit : {_quoted(conventions.current_unit)};",
        f"{one}pulling_resistance_unit : {_quoted(conventions.pulling_resistance_unit)};",
        f"{one}leakage_power_unit : {_quoted(conventions.leakage_power_unit)};",
        f"{one}capacitive_load_unit ({_number(load_value)}, {_quoted(load_unit)});",
    ]
    for name in ("input_threshold", "output_threshold"):
        for edge in ("rise", "fall"):
            value = getattr(conventions, f"{name}_{edge}")
            lines.append(f"{one}{name}_pct_{edge} : {_percent(value, f'{name}_{edge}')};")
    for name in ("lower", "upper"):
        for edge in ("rise", "fall"):
            value = getattr(conventions, f"slew_{name}_{edge}")
            lines.append(f"{one}slew_{name}_threshold_pct_{edge} : {_percent(value, f'slew_{name}_{edge}')};")
    lines += [
        f"{one}slew_derate_from_library : {_number(conventions.slew_derate)};",
        f"{one}default_max_transition : {_number(max_transition)};",
        f"{one}nom_process : {_number(1.0)};",
        f"{one}nom_voltage : {_number(vdd)};",
        f"{one}nom_temperature : {_number(corner.temp)};",
        f"{one}operating_conditions ({_quoted(corner.name)}) {{",
        f"{two}process : {_number(1.0)};",
        f"{two}voltage : {_number(vdd)};",
        f"{two}temperature : {_number(corner.temp)};",
        f"{one}}}",
        f"{one}default_operating_conditions : {_quoted(corner.name)};",
    ]
    for name, volts in (("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0)):
        lines.append(f"{one}voltage_map ({_quoted(name)}, {_number(volts)});")

    # Table templates
    for (slews, loads), template in grids.items():
        lines += [
            f"{one}lu_table_template ({_quoted(template)}) {{",
            f'{two}variable_1 : "input_net_transition";',
            f'{two}variable_2 : "total_output_net_capacitance";',
            f'{two}index_1 ("{slews}");',
            f'{two}index_2 ("{loads}");',
            f"{one}}}",
        ]

    # Cells
    for cell in library.cells:
        lines += _cell_lines(cell, grids, time_scale, cap_scale)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(library: Library, path) -> None:
    text = format_library(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------


def _text(group, key: str, where: str, required: bool = True) -> str | None:
    values = group.get_attributes(key)
    if not values:
        if required:
            raise ValueError(f"{where} has no {key}")
        return None
    if len(values) > 1:
        raise ValueError(f"{where} has {len(values)} {key} attributes")
    value = values[0]
    return str(getattr(value, "value", value))


def _float(group, key: str, where: str) -> float:
    text = _text(group, key, where)
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{where}: {key} {text!r} is not a number") from None


def _array(group, key: str, where: str) -> np.ndarray:
    values = group.get_attributes(key)
    if len(values) != 1:
        raise ValueError(f"{where} needs exactly one {key}, found {len(values)}")
    rows = []
    for item in values[0]:
        text = str(getattr(item, "value", item)).replace("\\\n", "")
        try:
            rows.append([float(field) for field in text.split(",")])
        except ValueError:
            raise ValueError(f"{where}: {key} row {text!r} is not a list of numbers") from None
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{where}: {key} rows differ in length")
    return np.array(rows, dtype=float)


def _read_table(group, where: str, time_scale: float, cap_scale: float) -> Table:
    slews = _array(group, "index_1", where)
    loads = _array(group, "index_2", where)
    values = _array(group, "values", where)
    if slews.shape[0] != 1 or loads.shape[0] != 1:
        raise ValueError(f"{where}: an index holds more than one row")
    table = Table(slews=slews[0] * time_scale, loads=loads[0] * cap_scale, values=values * time_scale)
    _check_table(table, where)
    return table


def _read_pin(pin, where: str, cap_scale: float) -> dict:
    direction = _text(pin, "direction", where)
    if direction == "input":
        return {
            "direction": direction,
            **{key: _float(pin, key, where) * cap_scale
               for key in ("capacitance", "rise_capacitance", "fall_capacitance")},
        }
    if direction == "output":
        return {
            "direction": direction,
            "function": _text(pin, "function", where),
            "max_capacitance": _float(pin, "max_capacitance", where) * cap_scale,
        }
    raise ValueError(f"{where}: direction {direction!r} is neither input nor output")


def _read_arc(timing, pin_name: str, where: str, time_scale: float, cap_scale: float) -> dict:
    related = _text(timing, "related_pin", where)
    where = f"{where} from {related}"
    tables = {}
    for name in TABLE_NAMES:
        groups = timing.get_groups(name)
        if len(groups) != 1:
            raise ValueError(f"{where} needs exactly one {name} table, found {len(groups)}")
        tables[name] = _read_table(groups[0], f"{where} {name}", time_scale, cap_scale)
    return {
        "related_pin": related,
        "pin": pin_name,
        "sense": _text(timing, "timing_sense", where),
        "when": _text(timing, "when", where, required=False),
        "sdf_cond": _text(timing, "sdf_cond", where, required=False),
        "tables": tables,
    }


def read_tables(path) -> dict:
    """Cells, pin capacitances and timing tables of a Liberty file, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"Liberty file {path} not found")
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except Exception as error:
        raise ValueError(f"Liberty file {path} does not parse ({error})") from None
    if library.group_name != "library":
        raise ValueError(f"Liberty file {path} holds no library group")

    try:
        time_scale = unit_scale(_text(library, "time_unit", str(path)), "s")
        load_unit = library.get_attributes("capacitive_load_unit")
        if len(load_unit) != 1 or len(load_unit[0]) != 2:
            raise ValueError("capacitive_load_unit is missing or garbled")
        value, unit = load_unit[0]
        cap_scale = float(value) * unit_scale("1" + str(getattr(unit, "value", unit)), "f")

        cells = {}
        for cell in library.get_groups("cell"):
            name = str(getattr(cell.args[0], "value", cell.args[0]))
            where = f"cell {name}"
            pins = {}
            arcs = []
            for pin in cell.get_groups("pin"):
                pin_name = str(getattr(pin.args[0], "value", pin.args[0]))
                pin_where = f"{where} pin {pin_name}"
                pins[pin_name] = _read_pin(pin, pin_where, cap_scale)
                for timing in pin.get_groups("timing"):
                    arcs.append(_read_arc(timing, pin_name, pin_where, time_scale, cap_scale))
            cells[name] = {"area": _float(cell, "area", where), "pins": pins, "arcs": arcs}
    except ValueError as error:
        raise ValueError(f"Liberty file {path}: {error}") from None
    if not cells:
        raise ValueError(f"Liberty file {path} holds no cell")
    return cells
