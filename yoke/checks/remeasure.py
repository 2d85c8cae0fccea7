# ---------------------------------------------------------------------------
# remeasure.py
# One crossing measured again with .meas
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..cells import CellSpec
from ..char import LEAD_TIME, State, node_name, source_name
from ..model import Conventions, Corner
from ..ngspice import SimulationError, executable, prepare_folder, template

# A fine fixed step, because the deck runs once and its .meas is the result
STEP_SHARE   = 0.005
MAX_STEP     = 0.2e-12
MIN_STEP     = 0.01e-12
WINDOW_SHARE = 8.0
MIN_WINDOW   = 200e-12
DRIVE_OHMS   = 20e3

_FAILURE = re.compile(
    r"\berror\b|timestep too small|aborted|singular matrix|stepping failed|"
    r"could not find|unknown model|no such",
    re.IGNORECASE,
)
_MEASURE_FAILED = re.compile(r"^\s*\.meas\S*\s+tran\s+crossing\b.*\bfailed", re.IGNORECASE)
_RESULT = re.compile(r"^\s*crossing\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


class RemeasureError(ValueError):
    pass


def _check_inputs(cell: CellSpec, state: State, slew: float, load: float,
                  share: float, edge: str) -> None:
    if state.related_pin not in cell.inputs:
        raise RemeasureError(f"{cell.name} has no input {state.related_pin}")
    if state.pin not in cell.outputs:
        raise RemeasureError(f"{cell.name} has no output {state.pin}")
    held = {name for name, _ in state.side}
    expected = set(cell.inputs) - {state.related_pin}
    if held != expected:
        raise RemeasureError(
            f"{cell.name} {state.label}: side state holds {sorted(held)}, expected {sorted(expected)}")
    for name, value in state.side:
        if value not in (0, 1):
            raise RemeasureError(f"{cell.name} {state.label}: {name} is held at {value!r}, not 0 or 1")
    if state.sense not in ("positive_unate", "negative_unate"):
        raise RemeasureError(f"{cell.name} {state.label}: sense '{state.sense}' is not unate")
    if not slew > 0.0:
        raise RemeasureError(f"input slew {slew!r} s is not positive")
    if not load > 0.0:
        raise RemeasureError(f"load {load!r} F is not positive")
    if not 0.0 < share < 1.0:
        raise RemeasureError(f"threshold share {share!r} lies outside 0 to 1")
    if edge not in ("rise", "fall"):
        raise RemeasureError(f"output edge '{edge}' is neither rise nor fall")


def deck_text(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
              state: State, slew: float, load: float, share: float, edge: str) -> str:
    """Deck of one input edge with the crossing as its only .meas."""
    _check_inputs(cell, state, slew, load, share, edge)
    vdd = corner.vdd
    ramp = slew / conventions.slew_span

    # input edge that gives the requested output edge
    first_output, _ = state.output_edges()
    input_rising = first_output == edge
    if input_rising:
        start, end = 0.0, vdd
        input_level = conventions.input_threshold_rise * vdd
    else:
        start, end = vdd, 0.0
        input_level = conventions.input_threshold_fall * vdd
    output_level = share * vdd if edge == "rise" else (1.0 - share) * vdd

    # held inputs and the ramp
    sources = [f"V{source_name(pin)[1:]} {node_name(pin)} 0 dc {vdd * value:g}"
               for pin, value in state.side]
    sources.append(
        f"V{source_name(state.related_pin)[1:]} {node_name(state.related_pin)} 0 "
        f"pwl(0 {start:g} {LEAD_TIME:.6e} {start:g} {LEAD_TIME + ramp:.6e} {end:g})")

    window = max(WINDOW_SHARE * (ramp + DRIVE_OHMS * load), MIN_WINDOW)
    stop = LEAD_TIME + ramp + window
    step = min(max(STEP_SHARE * ramp, MIN_STEP), MAX_STEP)

    return template("meas.sp").substitute(
        cell=cell.name,
        corner=corner.name,
        models=models,
        process=corner.process,
        netlist=cell.netlist_text.strip(),
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        sources="\n".join(sources),
        ports=" ".join(node_name(pin) for pin in cell.ports),
        output=node_name(state.pin),
        load=f"{load:.6e}",
        step=f"{step:.4e}",
        stop=f"{stop:.6e}",
        input=node_name(state.related_pin),
        input_level=f"{input_level:.6g}",
        input_edge="RISE" if input_rising else "FALL",
        output_level=f"{output_level:.6g}",
        output_edge=edge.upper(),
    )


def remeasure(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
              folder: Path, state: State, slew: float, load: float, share: float,
              edge: str) -> float:
    """Time from the input's threshold crossing to the output's crossing of share.

    The share is taken of the output swing from its starting rail, as on
    the ladder, and the time may be negative.
    """
    folder = Path(folder)
    deck = deck_text(cell, corner, conventions, models, state, slew, load, share, edge)
    prepare_folder(folder)
    path = folder / f"{cell.name}.meas.sp"
    path.write_text(deck)

    result = subprocess.run([executable(), "-b", path.name], cwd=folder, capture_output=True,
                            text=True, check=False)
    output = result.stdout + result.stderr
    (folder / f"{cell.name}.meas.log").write_text(output)

    label = (f"{cell.name} {state.label} slew {slew * 1e12:.2f} ps load {load * 1e15:.3f} fF "
             f"{edge} {share:.0%}")
    measure_failures = [line.strip() for line in output.splitlines() if _MEASURE_FAILED.search(line)]
    if measure_failures:
        raise RemeasureError(f"{label}: the crossing measure failed ({measure_failures[0]})")
    failures = [line.strip() for line in output.splitlines() if _FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit status {result.returncode}"
        raise SimulationError(f"{label}: ngspice rejected {path.name} ({detail})")

    found = _RESULT.findall(output)
    if len(found) != 1:
        raise RemeasureError(f"{label}: ngspice printed {len(found)} results for the crossing, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise RemeasureError(f"{label}: the crossing measure failed ('{found[0]}')") from None
