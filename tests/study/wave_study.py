#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wave_study.py
# Candidate causes of the threshold method's error
# ---------------------------------------------------------------------------
"""Run with the corner folder of a characterisation, for example

    python3 tests/study/wave_study.py build/tt_025C_1v80 --cells cells/ --measured
    python3 tests/study/wave_study.py build/tt_025C_1v80 --cells cells/ --draws 12

Every variant is built here from the method's parts in yoke.driver, so the
product carries no option for any of them.
"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from yoke.cells import load_cells                                         # noqa: E402
from yoke.char import Characteriser                                       # noqa: E402
from yoke.checks.common import simulation                                 # noqa: E402
from yoke.checks.wave import allowed, draw_loads, parse                   # noqa: E402
from yoke.deck import node_name, states_of                                # noqa: E402
from yoke.driver import (Result, admissible, ceff_method, far_end, figures, find_root,  # noqa: E402
                         threshold_method)
from yoke.liberty import read_tables                                      # noqa: E402
from yoke.measure import LADDER, Waveform, ladder_times                   # noqa: E402
from yoke.mvtm import find_table, read_model                              # noqa: E402
from yoke.rc import WireSolver                                            # noqa: E402
from yoke.reference import Reference, measured                            # noqa: E402
from yoke.table import Table, railed                                       # noqa: E402
from yoke.wave import FIGURES, arc_of, slowest_state                      # noqa: E402

SLEW        = 20e-12
DENSE_TOP   = 0.6
OWN_SETTLED = 4.0
OWN_LOADS   = 6
OWN_SPAN    = (0.05, 0.5)
DRAW_SEED   = 7

# R, Cn and Cf swept one at a time about the specification's load
BASE = {"R": "500", "Cn": "20f", "Cf": "480f"}
SWEEP = {
    "R":  ["100", "250", "500", "1000", "2000"],
    "Cn": ["5f", "20f", "50f", "100f"],
    "Cf": ["120f", "480f", "1000f", "2000f"],
}
CELLS = (("sky130_fd_sc_hd__inv_8", "A"), ("sky130_fd_sc_hd__nand3_1", "A"))


# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    charge: str = "ends"
    first: str = "near"
    parts: int = 1
    own: str | float = 0.0
    slope: str = "central"


FORMER = Variant("former method")
PRODUCT = Variant("product")

VARIANTS = (
    FORMER,
    PRODUCT,
    Variant("charge: table current at trial Cd", charge="table"),
    Variant("charge: middle current", charge="middle"),
    Variant("ladder: 4 steps below 60%", parts=4),
    Variant("ladder: 16 steps below 60%", parts=16),
    Variant("first: total C", first="total"),
    Variant("first: least load", first="least"),
    Variant("first: balanced from the rail", first="balance"),
    Variant("own C per level", own="level"),
    Variant("own C, one per table", own="median"),
    Variant("own C 2 fF", own=2e-15),
    Variant("own C 4 fF", own=4e-15),
    Variant("own C 8 fF", own=8e-15),
    Variant("own C 16 fF", own=16e-15),
    Variant("own C, middle current", charge="middle", own="median"),
    Variant("own C, middle current, first balanced", charge="middle", first="balance", own="median"),
    Variant("own C, middle current, first balanced, segment slope", charge="middle", first="balance",
            own="median", slope="segment"),
    Variant("own C, middle current, first balanced, quadratic slope", charge="middle", first="balance",
            own="median", slope="quadratic"),
    Variant("middle current, first balanced, segment slope", charge="middle", first="balance",
            slope="segment"),
)

DRAWN = ("former method", "product", "charge: middle current", "own C, one per table",
         "own C, middle current", "own C, middle current, first balanced",
         "own C, middle current, first balanced, segment slope",
         "own C, middle current, first balanced, quadratic slope",
         "middle current, first balanced, segment slope")


# ---------------------------------------------------------------------------
# Parts of the variants
# ---------------------------------------------------------------------------


def held_table(source, times: np.ndarray, ladder: np.ndarray, vdd: float) -> Table:
    """A table of ladder times at the source's loads, read through the model's own lookup.

    The times are set alike at the source's first two slews, so that the
    lookup along slew gives them unchanged at the first.
    """
    slews = np.asarray(source.slews, dtype=float)[:2]
    held = dataclasses.replace(source, slews=slews, times=np.stack([times, times]))
    return Table(held, float(slews[0]), ladder, vdd)


def densified(table: Table, parts: int, top: float = DENSE_TOP) -> Table:
    """The same table with each ladder step below top cut into parts, times linear in V.

    The model's lookup splits each increment into equal parts, so the
    denser table gives the same times as the table at the model's levels.
    """
    if parts == 1:
        return table
    shares = table.levels / table.vdd
    levels = [shares[0]]
    for low, high in zip(shares[:-1], shares[1:]):
        count = parts if high <= top + 1e-9 else 1
        levels += list(np.linspace(low, high, count + 1)[1:])
    times = np.array([np.interp(levels, shares, row) for row in table.times])
    return held_table(table.source, times, np.array(levels), table.vdd)


class QuadraticTable(Table):
    """A table whose slope at a level is that of the parabola through it and its neighbours."""

    def slope(self, level: int, load: float) -> float:
        if level == 0 or level == self.levels.size - 1:
            return super().slope(level, load)
        before = self.time(level, load) - self.time(level - 1, load)
        after = self.time(level + 1, load) - self.time(level, load)
        low = (self.levels[level] - self.levels[level - 1]) / before
        high = (self.levels[level + 1] - self.levels[level]) / after
        return (low * after + high * before) / (before + after)


def quadratic(table: Table) -> Table:
    out = object.__new__(QuadraticTable)
    out.__dict__.update(table.__dict__)
    return out


def own_levels(table: Table) -> np.ndarray:
    """The driver's own output capacitance at every level, fitted at the table's fastest slew.

    Once the input has settled, dT/dV = (C + Cown) / I is a line in C, and
    the lightest loads that cross after it are fitted.
    """
    slew = float(table.source.slews[0])
    fast = Table(table.source, slew, table.levels / table.vdd, table.vdd)
    out = []
    for level in range(fast.levels.size):
        below = max(level - 1, 0)
        loads = np.array([load for load in fast.loads
                          if fast.time(below, load) > OWN_SETTLED * slew][:OWN_LOADS])
        if loads.size < 3:
            out.append(np.nan)
            continue
        inverse = np.array([1.0 / fast.slope(level, load) for load in loads])
        slope, intercept = np.polyfit(loads, inverse, 1)
        out.append(intercept / slope)
    values = np.array(out)
    known = np.isfinite(values)
    return np.interp(np.arange(values.size), np.flatnonzero(known), values[known])


def own_of(variant: Variant, table: Table) -> np.ndarray:
    count = table.levels.size
    if isinstance(variant.own, float):
        return np.full(count, variant.own)
    fitted = own_levels(table)
    if variant.own == "level":
        return fitted
    shares = table.levels / table.vdd
    inside = (shares >= OWN_SPAN[0]) & (shares <= OWN_SPAN[1])
    return np.full(count, float(np.median(fitted[inside])))


def table_voltage(table: Table, load: float, time: float) -> float:
    wave = table.waveform(load)
    return float(np.interp(time, wave.times, wave.volts))


def run_variant(variant: Variant, table: Table, network, far_node: int) -> Result:
    if variant is PRODUCT:
        return threshold_method(table, network, far_node)
    own = own_of(variant, table)
    if variant.parts > 1:
        shares = table.levels / table.vdd
        table = densified(table, variant.parts)
        own = np.interp(table.levels / table.vdd, shares, own)
    if variant.slope == "quadratic":
        table = quadratic(table)
    levels = table.levels
    loads = table.loads
    solver = WireSolver(network)

    def current(level: int, load: float) -> float:
        return (load + own[level]) * table.slope(level, load)

    def segment(level: int, load: float) -> float:
        rise = levels[level] - levels[level - 1]
        return (load + own[level]) * rise / (table.time(level, load) - table.time(level - 1, load))

    # first threshold
    if variant.first == "near":
        first = float(np.clip(network.capacitance[0], loads[0], loads[-1]))
    elif variant.first == "total":
        first = float(np.clip(network.total_capacitance, loads[0], loads[-1]))
    elif variant.first == "least":
        first = float(loads[0])
    else:
        def whole(load: float) -> float:
            start = table.time(0, load) - levels[0] / table.slope(0, load)
            _, absorbed = solver.advance(solver.rest(start, 0.0), table.time(0, load), levels[0])
            return load * levels[0] - absorbed
        first, failed, _ = find_root(np.vectorize(whole, otypes=[float]), loads)
        if failed:
            return Result(None, None, True, "no root at the first step")
    time = table.time(0, first)
    state = solver.rest(time - levels[0] / table.slope(0, first), 0.0)
    state, _ = solver.advance(state, time, levels[0])
    flowing = current(0, first)
    times = [time]
    steps = [first]

    # steps along the ladder
    for level in range(1, levels.size):
        target = levels[level]
        rise = target - levels[level - 1]
        share = 0.5 * (own[level - 1] + own[level])

        def balance(load: float) -> float:
            end = table.time(level, load)
            length = end - state.time
            if length <= 0.0:
                return -np.inf
            if variant.charge == "ends":
                driven = 0.5 * (flowing + current(level, load)) * length
            elif variant.charge == "table":
                driven = (load + own[level]) * (target - table_voltage(table, load, state.time))
            else:
                middle = table.load_at(level, levels[level - 1] + 0.5 * rise, state.time + 0.5 * length, load)
                middle_current = (middle + share) * rise / (table.time(level, middle)
                                                            - table.time(level - 1, middle))
                if variant.slope == "segment":
                    driven = length / 6.0 * (segment(level, steps[-1]) + 4.0 * middle_current
                                             + segment(level, load))
                else:
                    driven = length / 6.0 * (flowing + 4.0 * middle_current + current(level, load))
            _, absorbed = solver.advance(state, end, target)
            return driven - share * rise - absorbed

        root, failed, _ = find_root(np.vectorize(balance, otypes=[float]), admissible(table, level, state.time))
        if failed:
            return Result(None, None, True, f"no root at the {levels[level] / table.vdd:.0%} step", steps)
        end = table.time(level, root)
        state, _ = solver.advance(state, end, target)
        flowing = current(level, root)
        times.append(end)
        steps.append(root)

    near = railed(np.array(times), levels, table.vdd, table.slope(0, first),
                   table.slope(levels.size - 1, steps[-1]))
    far, _ = far_end(solver, near, far_node, table.vdd)
    return Result(near, far, False, "", steps)


# ---------------------------------------------------------------------------
# Tables measured at the study's slew
# ---------------------------------------------------------------------------


def measured_table(worker: Characteriser, state, edge: str, source, ladder: np.ndarray, vdd: float) -> Table:
    """Ladder times at exactly the study's slew, one transient per load of the model."""
    probe = f"v({node_name(state.pin)})"
    rows = []
    for load in source.loads:
        input_edge = "rise" if edge == state.output_edges()[0] else "fall"
        timing = worker.timing(SLEW, worker._estimate(state, SLEW, load), input_edge)
        vectors = worker.simulate(state, load, timing, [probe])
        rows.append(ladder_times(vectors["time"], vectors[probe], vdd, edge == "rise", timing.reference,
                                 timing.start, timing.stop, ladder))
    return held_table(source, np.array(rows), ladder, vdd)


# ---------------------------------------------------------------------------
# Pin current of the ngspice run
# ---------------------------------------------------------------------------


def reached(wave: Waveform, share: float, vdd: float) -> float:
    """Settled crossing of a share of the swing, or NaN where the run ends short of it."""
    try:
        return wave.crossing(share, vdd)
    except ValueError:
        return float("nan")


def pin_check(table: Table, near: Waveform, far: Waveform, load, own: float) -> list[tuple]:
    """At each level: the Cd whose table time matches ngspice, ngspice's pin current and both models."""
    rows = []
    times = np.array([reached(near, share, table.vdd) for share in table.levels / table.vdd])
    for level in range(1, table.levels.size - 1):
        time = times[level]
        at = table.times[:, level]
        if not np.isfinite(times[level + 1]) or not at[0] <= time <= at[-1]:
            continue
        cd = float(np.interp(time, at, table.loads))
        actual = (table.levels[level + 1] - table.levels[level - 1]) / (times[level + 1] - times[level - 1])
        volts = np.interp(time, near.times, near.volts) - np.interp(time, far.times, far.volts)
        pin = load.near_capacitance * actual + volts / load.resistance
        plain = cd * table.slope(level, cd)
        corrected = (cd + own) * table.slope(level, cd) - own * actual
        rows.append((table.levels[level] / table.vdd, cd, pin, plain, corrected))
    return rows


# ---------------------------------------------------------------------------
# Sweep about the specification's load
# ---------------------------------------------------------------------------


def error_ratio(value: float, truth: float) -> float:
    return (value - truth) / allowed(truth)


def row_of(cell: str, edge: str, key: str, text: str, name: str, result: Result, truth: dict, vdd: float):
    row = {"cell": cell, "edge": edge, "sweep": key, "load": text, "variant": name}
    if result.failed:
        row.update({figure: "failed" for figure in FIGURES})
        row["worst"] = "inf"
        return row
    got = figures(result, vdd)
    row.update({figure: f"{100 * (got[figure] - truth[figure]) / truth[figure]:+.2f}" for figure in FIGURES})
    row["worst"] = f"{max(abs(error_ratio(got[figure], truth[figure])) for figure in FIGURES):.3f}"
    return row


def swept_cell(task: tuple) -> tuple[list[dict], list[dict], list[str]]:
    (cell_name, pin), setting = task
    cell = load_cells(setting["cells"], [cell_name])[0]
    model = read_model(setting["build"] / f"{cell.name}.mvtm.json")
    vdd = model.corner.vdd
    simulated = simulation(model.corner)
    state = slowest_state(model, arc_of(cell, pin), SLEW, 500e-15)
    sources = {edge: find_table(model, state.related_pin, state.pin, edge, dict(state.side))
               for edge in state.output_edges()}
    tables = {edge: Table(source, SLEW, model.ladder, vdd) for edge, source in sources.items()}
    notes = []
    for edge, table in tables.items():
        fitted = own_levels(table)
        notes.append(f"{cell.name} {edge}: own C per level " + " ".join(f"{value * 1e15:.2f}" for value in fitted)
                     + f" fF, one per table {own_of(Variant('', own='median'), table)[0] * 1e15:.2f} fF")

    exact = {}
    if setting["measured"]:
        worker = Characteriser(cell, model.corner, simulated["conventions"], simulated["models"],
                               setting["work"] / cell.name / "dense", None, simulated["simulator"],
                               simulated["stamp"])
        dense = np.unique(np.round(np.concatenate([np.arange(0.01, DENSE_TOP, 0.01), LADDER]), 4))
        try:
            for edge, source in sources.items():
                exact[edge] = (measured_table(worker, state, edge, source, LADDER, vdd),
                               measured_table(worker, state, edge, source, dense, vdd))
        finally:
            worker.close()

    session = Reference(cell, model.corner, simulated["conventions"], simulated["models"],
                        setting["work"] / cell.name / "pi", simulated["simulator"], simulated["stamp"],
                        state.pin)
    rows, pins = [], []
    try:
        for key, values in SWEEP.items():
            for value in values:
                typed = dict(BASE, **{key: value})
                text = f"R={typed['R']},Cn={typed['Cn']},Cf={typed['Cf']}"
                load = parse(text)
                network = load.network()
                ceff = {edge: ceff_method(table, network, load.far_node) for edge, table in tables.items()}
                settle = max(float(result.far.times[-1]) for result, _ in ceff.values())
                transition = max(figures(result, vdd)["near_slew"] for result, _ in ceff.values())
                edges = session.run(state, SLEW, load, settle, transition)
                for edge, table in tables.items():
                    truth = measured(edges, edge, vdd)
                    candidates = [(variant.name, variant, table) for variant in VARIANTS]
                    if edge in exact:
                        candidates += [("measured ladder at 20 ps", FORMER, exact[edge][0]),
                                       ("measured 1% ladder to 60% at 20 ps", FORMER, exact[edge][1])]
                    for name, variant, used in candidates:
                        result = run_variant(variant, used, network, load.far_node)
                        rows.append(row_of(cell.name, edge, key, text, name, result, truth, vdd))
                    rows.append(row_of(cell.name, edge, key, text, "Ceff baseline", ceff[edge][0], truth, vdd))
                    if text == "R=500,Cn=20f,Cf=480f" and key == "R":
                        own = own_of(Variant("", own="median"), table)[0]
                        for share, cd, current, plain, corrected in pin_check(
                                table, edges.near[edge], edges.far[edge], load, own):
                            pins.append({"cell": cell.name, "edge": edge, "share": f"{share:.2f}",
                                         "cd_fF": f"{cd * 1e15:.2f}", "ngspice_uA": f"{current * 1e6:.1f}",
                                         "cd_slope_uA": f"{plain * 1e6:.1f}",
                                         "with_own_uA": f"{corrected * 1e6:.1f}"})
    finally:
        session.close()
    return rows, pins, notes


def swept(arguments) -> int:
    tasks = [(cell, {"cells": arguments.cells, "build": arguments.build, "work": arguments.work,
                     "measured": arguments.measured}) for cell in CELLS]
    with ProcessPoolExecutor(max_workers=len(tasks), mp_context=multiprocessing.get_context("fork")) as pool:
        parts = list(pool.map(swept_cell, tasks))
    rows = [row for part in parts for row in part[0]]
    pins = [row for part in parts for row in part[1]]
    for part in parts:
        print("\n".join(part[2]))
    write(arguments.work / "variants.csv", rows)
    write(arguments.work / "pin_current.csv", pins)
    summarise(rows)
    return 0


# ---------------------------------------------------------------------------
# Drawn loads on every cell
# ---------------------------------------------------------------------------


def drawn_cell(task: tuple) -> list[dict]:
    name, setting = task
    cell = load_cells(setting["cells"], [name])[0]
    model = read_model(setting["build"] / f"{cell.name}.mvtm.json")
    vdd = model.corner.vdd
    pins = read_tables(setting["build"] / f"{cell.name}.lib")[cell.name]["pins"]
    simulated = simulation(model.corner)
    variants = [variant for variant in VARIANTS if variant.name in DRAWN]
    sessions = {}
    rows = []
    try:
        for pin in cell.inputs:
            for arc in arc_of(cell, pin):
                states = states_of(arc)
                key = f"{arc.related_pin}->{arc.pin} {arc.sense}"
                seed = DRAW_SEED * 2**32 + sum(map(ord, cell.name + key))
                rng = np.random.default_rng(seed + 1)
                slews = next(table.slews for table in model.tables if table.related_pin == arc.related_pin)
                for slew, text in draw_loads(setting["count"], pins[arc.pin]["max_capacitance"], slews, seed):
                    state = states[int(rng.integers(len(states)))]
                    load = parse(text)
                    shape = "session"
                    if shape not in sessions:
                        sessions[shape] = Reference(cell, model.corner, simulated["conventions"],
                                                    simulated["models"], setting["work"] / cell.name,
                                                    simulated["simulator"], simulated["stamp"], state.pin)
                    tables = {edge: Table(find_table(model, state.related_pin, state.pin, edge, dict(state.side)),
                                          slew, model.ladder, vdd) for edge in state.output_edges()}
                    results = {(edge, variant.name): run_variant(variant, table, load.network(), load.far_node)
                               for edge, table in tables.items() for variant in variants}
                    done = [result for result in results.values() if not result.failed]
                    settle = max([float(result.far.times[-1]) for result in done] or [2e-9])
                    transition = max([figures(result, vdd)["near_slew"] for result in done] or [1e-12])
                    edges = sessions[shape].run(state, slew, load, settle, transition)
                    for (edge, variant), result in results.items():
                        rows.append(row_of(cell.name, edge, key, f"{text} at {slew * 1e12:.2f} ps", variant,
                                           result, measured(edges, edge, vdd), vdd))
    finally:
        for session in sessions.values():
            session.close()
    return rows


def drawn(arguments) -> int:
    names = [cell.name for cell in load_cells(arguments.cells, None)]
    setting = {"cells": arguments.cells, "build": arguments.build, "work": arguments.work / "drawn",
               "count": arguments.draws}
    with ProcessPoolExecutor(max_workers=len(names), mp_context=multiprocessing.get_context("fork")) as pool:
        rows = [row for part in pool.map(drawn_cell, [(name, setting) for name in names]) for row in part]
    write(arguments.work / "drawn.csv", rows)
    summarise(rows)
    return 0


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------


def write(path: Path, rows: list[dict]) -> None:
    if not rows:
        return
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def summarise(rows: list[dict]) -> None:
    """Worst share of the bound and count of misses per cell, edge and variant."""
    groups: dict[tuple, list[float]] = {}
    for row in rows:
        groups.setdefault((row["cell"], row["edge"], row["variant"]), []).append(float(row["worst"]))
    for (cell, edge, variant), values in groups.items():
        misses = sum(value > 1.0 for value in values)
        print(f"{cell:28s} {edge:4s} {variant:56s} worst {max(values):6.2f}  misses {misses} of {len(values)}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Candidate causes of the threshold method's error")
    parser.add_argument("build", type=Path, help="corner folder, such as build/tt_025C_1v80")
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/study"))
    parser.add_argument("--measured", action="store_true", help="also measure the tables at the study's slew")
    parser.add_argument("--draws", type=int, default=0, help="loads drawn per arc on every cell instead")
    arguments = parser.parse_args(argv)
    arguments.work.mkdir(parents=True, exist_ok=True)
    return drawn(arguments) if arguments.draws else swept(arguments)


if __name__ == "__main__":
    sys.exit(main())
