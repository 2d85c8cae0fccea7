# ---------------------------------------------------------------------------
# reference.py
# ngspice reference of a cell into an RC load
# ---------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import tempfile
from pathlib import Path

import numpy as np

from .cells import CellSpec
from .char import WINDOW_GROWTH, WINDOW_RETRIES, Characteriser, Estimate
from .deck import State, node_name
from .errors import YokeError
from .line import Ladder, PiLoad
from .measure import MeasureError, Waveform
from .model import Conventions, Corner
from .table import TableError

# Sections of the reference deck's general load: a ladder this long also
# holds a pi load and every shorter ladder, so one session serves them all
SECTIONS = 20

# Shares of the supply by which a reference node may miss a rail: while the
# input is still, and at any time. The input's coupling onto a lightly
# loaded output is real and took inv_8's output 28% of the supply past a
# rail at 10 ps at ss_n40C_1v60, so only a wild swing is refused.
STILL_MARGIN = 0.05
SWING_MARGIN = 0.5


class ReferenceError(YokeError):
    pass


def topology(load: PiLoad | Ladder) -> tuple:
    return ("pi",) if isinstance(load, PiLoad) else ("ladder", load.sections)


def sections_of(load: PiLoad | Ladder) -> int:
    return 1 if isinstance(load, PiLoad) else load.sections


def load_nodes(output: str, load: PiLoad | Ladder) -> list[str]:
    """Nodes of a load from the driving point to the far end."""
    return [output] + [f"n_w{index}" for index in range(1, sections_of(load) + 1)]


def load_lines(output: str, sections: int) -> str:
    """SPICE elements of the general load, a near capacitor and a ladder, with values set later by alter."""
    lines = [f"Cnear {output} 0 0"]
    for index in range(1, sections + 1):
        before = output if index == 1 else f"n_w{index - 1}"
        lines.append(f"Rw{index} {before} n_w{index} 1")
        lines.append(f"Cw{index} n_w{index} 0 0")
    return "\n".join(lines)


def alters(load: PiLoad | Ladder, sections: int) -> list[str]:
    """The load's values exactly as typed, for ngspice's own parser to read.

    Sections past the load's own keep no capacitance, so they carry no
    current and hang off its far end at its voltage.
    """
    typed = load.typed
    if isinstance(load, PiLoad):
        lines = [f"alter cnear = {typed['Cn']}", f"alter rw1 = {typed['R']}", f"alter cw1 = {typed['Cf']}"]
    else:
        lines = ["alter cnear = 0"]
        for index in range(1, load.sections + 1):
            lines.append(f"alter rw{index} = {{{typed['R']}/{typed['N']}}}")
            lines.append(f"alter cw{index} = {{{typed['C']}/{typed['N']}}}")
    for index in range(sections_of(load) + 1, sections + 1):
        lines += [f"alter rw{index} = 1", f"alter cw{index} = 0"]
    return lines


@dataclasses.dataclass
class Edges:
    """Near-end and far-end waveforms of both output edges, by output edge."""

    near: dict[str, Waveform]
    far: dict[str, Waveform]


class Reference:
    """A live ngspice session of one cell driving pi loads and ladders of up to sections sections."""

    def __init__(self, cell: CellSpec, corner: Corner, conventions: Conventions, models: Path,
                 folder: Path, simulator: str, stamp: str, pin: str, sections: int = SECTIONS):
        self.sections = sections
        self.output = node_name(pin)
        self.worker = Characteriser(cell, corner, conventions, models, folder, None, simulator, stamp,
                                    deck="wave.sp", loads=load_lines(self.output, sections))

    def close(self) -> None:
        self.worker.close()

    def kill(self) -> None:
        """End the ngspice run at once, for a run that is being abandoned."""
        if self.worker.session is not None:
            self.worker.session.kill()
            self.worker.session = None

    def run(self, state: State, slew: float, load: PiLoad | Ladder, settle: float,
            transition: float) -> Edges:
        """Both output edges into the load, each from DC, with windows from an expected settling time."""
        if sections_of(load) > self.sections:
            raise ReferenceError(f"load {load.text} has {sections_of(load)} sections, more than the "
                                 f"{self.sections} of the session's deck")
        worker = self.worker
        vdd = worker.corner.vdd
        ramp = slew / worker.conventions.slew_span
        span = ramp + settle
        first_estimate = Estimate(first_window(settle, transition), transition, 0.0, span, span / 50.0)
        probes = [f"v({node})" for node in load_nodes(self.output, load)]
        label = f"{worker.cell.name} {state.label} into {load.text}"
        near, far = {}, {}
        for input_edge, edge in zip(("rise", "fall"), state.output_edges()):
            estimate, failure = first_estimate, None
            for _ in range(WINDOW_RETRIES + 1):
                timing = worker.timing(slew, estimate, input_edge)
                vectors = worker.simulate(state, None, timing, probes, alters(load, self.sections))
                check_rails(vectors, probes, vdd, timing.start, label)
                try:
                    near[edge], far[edge] = self._edge(timing, vectors, probes, edge, vdd)
                    near[edge].crossing(0.8, vdd)
                    far[edge].crossing(0.8, vdd)
                    break
                except (MeasureError, TableError) as error:
                    failure = error
                    estimate = dataclasses.replace(estimate, window=estimate.window * WINDOW_GROWTH)
            else:
                raise ReferenceError(f"{label}: {failure} after {WINDOW_RETRIES} longer windows")
        return Edges(near, far)

    @staticmethod
    def _edge(timing, vectors: dict, probes: list[str], edge: str, vdd: float) -> tuple[Waveform, Waveform]:
        """Near-end and far-end waveforms of one output edge, from its input's threshold crossing."""
        time = vectors["time"]
        inside = time >= timing.start
        waves = []
        for probe in (probes[0], probes[-1]):
            volts = vectors[probe][inside]
            waves.append(Waveform(time[inside] - timing.reference, volts if edge == "rise" else vdd - volts))
        return waves[0], waves[1]


def first_window(settle: float, transition: float) -> float:
    """The window (s) of a reference's first transient, from the expected settling time and transition."""
    return max(3.0 * settle, 4.0 * transition, 30e-12)


def longest_window(settle: float, transition: float) -> float:
    """The window (s) of a reference's last transient, after every longer window was tried."""
    return first_window(settle, transition) * WINDOW_GROWTH ** WINDOW_RETRIES


def check_rails(vectors: dict, probes: list[str], vdd: float, still: float, label: str) -> None:
    """Refuse a reference whose nodes miss the rails, from time zero to still and at any time."""
    time = np.asarray(vectors["time"], dtype=float)
    before = time <= still
    if not before.any():
        raise ReferenceError(f"{label}: ngspice's waveforms hold no time point before the input moves")
    still_worst = swing_worst = None
    for probe in probes:
        volts = np.asarray(vectors[probe], dtype=float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise ReferenceError(f"{label}: ngspice's {probe} does not hold a finite voltage at every "
                                 "time point, so the reference is wrong and no figures are given")
        quiet = volts[before]
        missing = np.minimum(np.abs(quiet), np.abs(quiet - vdd))
        index = int(np.argmax(missing))
        if still_worst is None or missing[index] > still_worst[0]:
            still_worst = (float(missing[index]), probe, float(quiet[index]), float(time[before][index]))
        for value in (float(volts.min()), float(volts.max())):
            beyond = max(-value, value - vdd)
            if swing_worst is None or beyond > swing_worst[0]:
                swing_worst = (beyond, probe, value)

    missing, probe, value, at = still_worst
    if missing > STILL_MARGIN * vdd:
        raise ReferenceError(
            f"{label}: ngspice's {probe} sits at {value:.3f} V at {at * 1e12:.1f} ps, before the input "
            f"moves, more than {STILL_MARGIN:.0%} of the {vdd:.2f} V supply from either rail, so the "
            "reference is wrong and no figures are given")
    beyond, probe, value = swing_worst
    if beyond > SWING_MARGIN * vdd:
        raise ReferenceError(
            f"{label}: ngspice's {probe} reaches {value:.3f} V, past the {-SWING_MARGIN * vdd:.3f} to "
            f"{(1.0 + SWING_MARGIN) * vdd:.3f} V that a {vdd:.2f} V supply and a {SWING_MARGIN:.0%} "
            "margin allow, so the reference is wrong and no figures are given")


def run_folder(out: Path) -> Path:
    """A fresh folder under out for one run's deck and waveforms, so that runs can share out."""
    out.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=out))


def measured(edges: Edges, edge: str, vdd: float) -> dict[str, float]:
    out = {}
    for name, wave in (("near", edges.near[edge]), ("far", edges.far[edge])):
        out[f"{name}_delay"] = wave.crossing(0.5, vdd)
        out[f"{name}_slew"] = wave.crossing(0.8, vdd) - wave.crossing(0.2, vdd)
    return out
