# ---------------------------------------------------------------------------
# remeasure.py
# One crossing measured again with .meas
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..cells import CellSpec
from ..char import LEAD_TIME
from ..deck import State, cell_fields, node_name, source_name
from ..errors import YokeError
from ..model import Conventions, Corner
from ..ngspice import MeasureFailure, run_measure, template

# A fine fixed step, because the deck runs once and its .meas is the result
STEP_SHARE   = 0.005
MAX_STEP     = 0.2e-12
MIN_STEP     = 0.01e-12
WINDOW_SHARE = 8.0
MIN_WINDOW   = 200e-12
DRIVE_OHMS   = 20e3


class RemeasureError(YokeError, ValueError):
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


@dataclass(frozen=True)
class EdgeTiming:
    """Input ramp, step and stop time of one edge's deck, as the deck prints them (s)."""

    start: float
    end: float
    step: float
    stop: float


def edge_timing(conventions: Conventions, slew: float, load: float) -> EdgeTiming:
    """Ramp, step and stop, with the ramp and the window after it each a whole number of steps.

    After each corner of the input ngspice starts with a tenth of the step
    and doubles it, so its grid runs one and a half steps past the corner.
    A whole number of steps puts the next corner half a step off that grid.
    A corner that the grid meets but for round-off (138 ULPs short at
    1.1 ns) makes ngspice cut its step to nothing and stop, as it did at
    a22oi_1 A1->Y [A2=1,B1=0,B2=0], 650.7 ps and 0.1 fF, whose 1084.5 ps
    ramp was 5422.5 steps of 0.2 ps.
    """
    ramp = slew / conventions.slew_span
    start = float(f"{LEAD_TIME:.6e}")
    end = float(f"{LEAD_TIME + ramp:.6e}")
    target = min(max(STEP_SHARE * ramp, MIN_STEP), MAX_STEP)
    step = (end - start) / math.ceil((end - start) / target * (1.0 - 1e-9))
    window = max(WINDOW_SHARE * (ramp + DRIVE_OHMS * load), MIN_WINDOW)
    stop = end + math.ceil(window / step * (1.0 - 1e-9)) * step
    return EdgeTiming(start, end, float(f"{step:.12e}"), float(f"{stop:.12e}"))


def _label(cell: CellSpec, state: State, slew: float, load: float, what: str) -> str:
    return f"{cell.name} {state.label} slew {slew * 1e12:.2f} ps load {load * 1e15:.3f} fF {what}"


def _edge_deck(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
               state: State, slew: float, load: float, input_rising: bool,
               measures: list[str]) -> str:
    vdd = corner.vdd
    timing = edge_timing(conventions, slew, load)
    start, end = (0.0, vdd) if input_rising else (vdd, 0.0)

    # held inputs and the ramp
    sources = [f"V{source_name(pin)[1:]} {node_name(pin)} 0 dc {vdd * value:g}"
               for pin, value in state.side]
    sources.append(
        f"V{source_name(state.related_pin)[1:]} {node_name(state.related_pin)} 0 "
        f"pwl(0 {start:g} {timing.start:.6e} {start:g} {timing.end:.6e} {end:g})")

    return template("meas.sp").substitute(
        **cell_fields(cell, corner, models),
        sources="\n".join(sources),
        output=node_name(state.pin),
        load=f"{load:.6e}",
        step=f"{timing.step:.12e}",
        stop=f"{timing.stop:.12e}",
        measures="\n".join(measures),
    )


def deck_text(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
              state: State, slew: float, load: float, share: float, edge: str) -> str:
    """Deck of one input edge with the crossing as its only .meas."""
    _check_inputs(cell, state, slew, load, share, edge)
    vdd = corner.vdd

    # input edge that gives the requested output edge
    first_output, _ = state.output_edges()
    input_rising = first_output == edge
    if input_rising:
        input_level = conventions.input_threshold_rise * vdd
    else:
        input_level = conventions.input_threshold_fall * vdd
    output_level = share * vdd if edge == "rise" else (1.0 - share) * vdd

    measure = (f".meas tran crossing TRIG v({node_name(state.related_pin)}) VAL={input_level:.6g} "
               f"{'RISE' if input_rising else 'FALL'}=1 TARG v({node_name(state.pin)}) "
               f"VAL={output_level:.6g} {edge.upper()}=LAST")
    return _edge_deck(cell, corner, conventions, models, state, slew, load, input_rising, [measure])


def charge_deck_text(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                     state: State, slew: float, load: float, input_edge: str) -> str:
    """Deck of one input edge that integrates the current of the input's source."""
    _check_inputs(cell, state, slew, load, 0.5, "rise")
    if input_edge not in ("rise", "fall"):
        raise RemeasureError(f"input edge '{input_edge}' is neither rise nor fall")
    measure = (f".meas tran charge INTEG i({source_name(state.related_pin)}) "
               f"FROM={LEAD_TIME:.6e} TO={edge_timing(conventions, slew, load).stop:.12e}")
    return _edge_deck(cell, corner, conventions, models, state, slew, load,
                      input_edge == "rise", [measure])


def transition_deck_text(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                         state: State, slew: float, load: float, edge: str) -> str:
    """Deck of one input edge that measures the output's slew thresholds."""
    _check_inputs(cell, state, slew, load, 0.5, edge)
    vdd = corner.vdd
    first_output, _ = state.output_edges()
    if edge == "rise":
        levels = (conventions.slew_lower_rise * vdd, conventions.slew_upper_rise * vdd)
    else:
        levels = (conventions.slew_upper_fall * vdd, conventions.slew_lower_fall * vdd)
    sense = edge.upper()
    output = node_name(state.pin)
    measure = (f".meas tran transition TRIG v({output}) VAL={levels[0]:.6g} {sense}=LAST "
               f"TARG v({output}) VAL={levels[1]:.6g} {sense}=LAST")
    return _edge_deck(cell, corner, conventions, models, state, slew, load,
                      first_output == edge, [measure])


def _measure(deck: str, folder: Path, name: str, label: str) -> float:
    try:
        return run_measure(deck, folder, name, label)
    except MeasureFailure as error:
        raise RemeasureError(str(error)) from None


def remeasure(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
              folder: Path, state: State, slew: float, load: float, share: float,
              edge: str) -> float:
    """Time from the input's threshold crossing to the output's crossing of share.

    The share is taken of the output swing from its starting rail, as on
    the ladder, and the time may be negative.
    """
    deck = deck_text(cell, corner, conventions, models, state, slew, load, share, edge)
    label = _label(cell, state, slew, load, f"{edge} {share:.0%}")
    return _measure(deck, folder, "crossing", label)


def recharge(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
             folder: Path, state: State, slew: float, load: float, input_edge: str) -> float:
    """Charge that the input's source delivers over one edge, over the swing."""
    deck = charge_deck_text(cell, corner, conventions, models, state, slew, load, input_edge)
    label = _label(cell, state, slew, load, f"input {input_edge}")
    integral = _measure(deck, folder, "charge", label)

    # The branch current flows into the source's positive node, so a rising
    # input draws a negative integral.
    delivered = -integral if input_edge == "rise" else integral
    return delivered / corner.vdd


def retransition(cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                 folder: Path, state: State, slew: float, load: float, edge: str) -> float:
    """Output transition between the library's slew thresholds."""
    deck = transition_deck_text(cell, corner, conventions, models, state, slew, load, edge)
    label = _label(cell, state, slew, load, f"{edge} transition")
    return _measure(deck, folder, "transition", label)


def replay(cell: str, corner: Corner, folder: Path, values: list[float], level: float,
           rising: bool) -> float:
    """Last crossing of a level by a played-back PWL waveform, by .meas.

    values holds time and voltage pairs as the playback check alters them
    into its model source.
    """
    if len(values) < 4 or len(values) % 2:
        raise RemeasureError(f"{cell}: a PWL waveform needs time and value pairs, got {len(values)} numbers")
    times = values[0::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RemeasureError(f"{cell}: the PWL waveform's times do not increase")
    stop = times[-1]
    deck = template("replay.sp").substitute(
        cell=cell,
        corner=corner.name,
        values=" ".join(f"{value:.9e}" for value in values),
        step=f"{min(stop / 1000.0, 1e-12):.4e}",
        stop=f"{stop:.9e}",
        level=f"{level:.9g}",
        sense="RISE" if rising else "FALL",
    )
    return _measure(deck, folder, "crossing", f"{cell} played waveform {'rising' if rising else 'falling'} "
                    f"through {level:.4g} V")
