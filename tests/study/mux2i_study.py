#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mux2i_study.py
# Threshold method variants on the wave check's named cases
# ---------------------------------------------------------------------------
"""Run with the corner folder of a characterisation, for example

    python3 tests/study/mux2i_study.py build/tt_025C_1v80 --cells cells/

Every variant is built here from the method's parts in yoke.driver, so the
product carries no option for any of them.
"""

from __future__ import annotations

import argparse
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
from yoke.checks.wave import LOADS, NAMED, allowed, draw_loads, parse, seed_of  # noqa: E402
from yoke.deck import states_of                                           # noqa: E402
from yoke.liberty import read_tables                                      # noqa: E402
from yoke.driver import (OWN_LOADS, OWN_SETTLED, Result, admissible, far_end, figures,  # noqa: E402
                         find_root, first_step, own_capacitance, segment_current, step_balance,
                         threshold_method)
from yoke.measure import Waveform                                         # noqa: E402
from yoke.mvtm import find_table, read_model                              # noqa: E402
from yoke.rc import State, WireSolver                                     # noqa: E402
from yoke.reference import Reference, measured                            # noqa: E402
from yoke.table import Table, railed                                      # noqa: E402
from yoke.wave import FIGURES, arc_of, slowest_state, state_from          # noqa: E402

TOP         = 0.6
DENSE_REACH = 4.0
MUX_CASE    = 4

# Two drawn loads of the wave check's own draw, of the same kind, on which
# the product missed: cell, input pin and load as the check prints them
DRAWN = (
    ("sky130_fd_sc_hd__xor2_1",  "B", "R=4107,Cn=1.134f,Cf=6.943f"),
    ("sky130_fd_sc_hd__mux2i_1", "S", "R=3554,Cn=0.4963f,Cf=4.635f"),
)
CASES = tuple(NAMED) + tuple((cell, pin, None, text, None) for cell, pin, text in DRAWN)


# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    first: str = "balanced"
    charge: str = "simpson"
    own: str | float = 1.0
    substeps: int = 20
    top_parts: int = 1
    table: str = "model"


PRODUCT = Variant("product")

VARIANTS = (
    PRODUCT,
    Variant("solver: 5 substeps a segment", substeps=5),
    Variant("solver: 80 substeps a segment", substeps=80),
    Variant("own C: none", own=0.0),
    Variant("own C: half the fit", own=0.5),
    Variant("own C: twice the fit", own=2.0),
    Variant("own C: fitted per level", own="level"),
    Variant("own C: fitted per level above 60%", own="top"),
    Variant("charge: mean of the end currents", charge="trapezoid"),
    Variant("charge: current at the trial Cd", charge="end"),
    Variant("first: Cd = Cn, far nodes free", first="near"),
    Variant("first: Cd = least load", first="least"),
    Variant("first: far nodes lag as under a steady ramp", first="steady"),
    Variant("first: ngspice's lag of the far nodes (diagnostic)", first="lag"),
    Variant("first: ngspice's Cd and load state (diagnostic)", first="ngspice"),
    Variant("ladder: 4 steps a step above 60%", top_parts=4),
    Variant("ladder: 16 steps a step above 60%", top_parts=16),
    Variant("table: measured at the slew", table="measured"),
    Variant("table: measured at the slew, loads doubled", table="dense"),
)


# ---------------------------------------------------------------------------
# Parts of the variants
# ---------------------------------------------------------------------------


def own_per_level(table: Table) -> np.ndarray:
    """The product's fit of the driver's own capacitance, kept at every level instead of its median."""
    source = table.source
    slew = float(np.asarray(source.slews, dtype=float)[0])
    fastest = Table(source, slew, table.levels / table.vdd, table.vdd)
    values = np.full(fastest.levels.size, np.nan)
    for level in range(1, fastest.levels.size):
        loads = fastest.loads[fastest.axis_times(level - 1) > OWN_SETTLED * slew][:OWN_LOADS]
        if loads.size < 3:
            continue
        slope, intercept = np.polyfit(loads, 1.0 / fastest.slopes_of(level, loads), 1)
        values[level] = max(intercept / slope, 0.0)
    known = np.isfinite(values)
    return np.interp(np.arange(values.size), np.flatnonzero(known), values[known])


def own_of(variant: Variant, table: Table) -> np.ndarray:
    fitted = own_capacitance(table)
    if variant.own == "level":
        return own_per_level(table)
    if variant.own == "top":
        return np.where(table.levels / table.vdd > TOP, own_per_level(table), fitted)
    return np.full(table.levels.size, float(variant.own) * fitted)


def split_top(source, ladder: np.ndarray, parts: int, top: float = TOP) -> tuple:
    """The model's table with each ladder step above top cut into parts, times linear in V.

    The lookup's cubics are homogeneous in the increments, so the new table
    gives the model's own times at the model's levels.
    """
    shares = [float(ladder[0])]
    for low, high in zip(ladder[:-1], ladder[1:]):
        count = parts if low >= top - 1e-9 else 1
        shares += list(np.linspace(low, high, count + 1)[1:])
    shares = np.array(shares)
    times = np.apply_along_axis(lambda row: np.interp(shares, ladder, row), -1, np.asarray(source.times))
    return dataclasses.replace(source, times=times), shares


def fixed_slew(source, slew: float, loads: np.ndarray, rows: np.ndarray):
    """A model table that holds measured ladder times at one slew only."""
    slews = np.array([slew * (1.0 - 1e-6), slew * (1.0 + 1e-6)])
    return dataclasses.replace(source, slews=slews, loads=np.asarray(loads, dtype=float),
                               times=np.stack([rows, rows]))


def steady_lag(network, slope: float) -> np.ndarray:
    """Voltages of the free nodes against the driving point under a ramp held long enough to settle."""
    count = network.nodes
    conductance = np.zeros((count, count))
    for first, second, value in network.resistors:
        conductance[first, first] += 1.0 / value
        conductance[second, second] += 1.0 / value
        conductance[first, second] -= 1.0 / value
        conductance[second, first] -= 1.0 / value
    capacitance = np.array(network.capacitance[1:])
    return -slope * np.linalg.solve(conductance[1:, 1:], capacitance)


def trial_balance(table: Table, solver: WireSolver, own: float, level: int, state, before: float, rule: str):
    """Driven less absorbed charge by an end-point rule of the table's current."""
    target = float(table.levels[level])
    rise = float(table.levels[level] - table.levels[level - 1])
    start = state.time

    def one(load: float) -> float:
        _, end = table.pair(level, load)
        if end <= start:
            return -np.inf
        last = segment_current(table, own, level, load)
        if rule == "trapezoid":
            driven = 0.5 * (segment_current(table, own, level, before) + last) * (end - start)
        else:
            driven = last * (end - start)
        return driven - own * rise - solver.charge(state, end, target)

    return lambda loads: np.array([one(float(load)) for load in np.atleast_1d(loads)])


def stepped(variant: Variant, table: Table, network, far_node: int, own: np.ndarray,
            start: tuple | None = None) -> Result:
    """The product's steps with one part replaced, as the variant names."""
    solver = WireSolver(network, variant.substeps)
    levels = table.levels
    loads = table.loads

    # First threshold
    if variant.first in ("balanced", "steady", "lag"):
        first, state, failed = first_step(table, solver)
        if failed:
            return Result(None, None, True, "no root at the first step")
        if variant.first == "steady":
            lag = steady_lag(network, table.slope(0, first))
            state = State(state.time, np.concatenate([[levels[0]], levels[0] + lag]))
        elif variant.first == "lag":
            state = State(state.time, np.asarray(start[2], dtype=float))
    elif variant.first == "ngspice":
        first, time, voltages = start
        if not loads[0] <= first <= loads[-1]:
            return Result(None, None, True, "ngspice's first time lies off the model's axis")
        state = State(time, np.asarray(voltages, dtype=float))
    else:
        first = float(loads[0]) if variant.first == "least" else float(network.capacitance[0])
        if not loads[0] <= first <= loads[-1]:
            first = float(loads[0])
        time = table.time(0, first)
        state, _ = solver.advance(solver.rest(time - levels[0] / table.slope(0, first), 0.0), time, levels[0])
    steps = [first]
    times = [state.time]

    # Steps along the ladder
    for level in range(1, levels.size):
        if variant.charge == "simpson":
            balance = step_balance(table, solver, float(own[level]), level, state, steps[-1])
        else:
            balance = trial_balance(table, solver, float(own[level]), level, state, steps[-1], variant.charge)
        root, failed, _ = find_root(balance, admissible(table, level, state.time))
        if failed:
            return Result(None, None, True, f"no root at the {table.share(level):.0%} step", steps)
        end = table.time(level, root)
        state, _ = solver.advance(state, end, levels[level])
        times.append(end)
        steps.append(root)

    near = railed(np.array(times), levels, table.vdd, table.slope(0, first), table.slope(levels.size - 1, steps[-1]))
    try:
        far, _ = far_end(solver, near, far_node, table.vdd)
    except ValueError as error:
        return Result(near, None, True, str(error), steps)
    return Result(near, far, False, "", steps)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------


class Captured(Reference):
    """A reference session that keeps the waveform of every node of the load."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.nodes: dict[str, list[Waveform]] = {}

    def _edge(self, timing, vectors, probes, edge, vdd):
        inside = vectors["time"] >= timing.start
        time = vectors["time"][inside] - timing.reference
        self.nodes[edge] = [Waveform(time, vectors[probe][inside] if edge == "rise" else vdd - vectors[probe][inside])
                            for probe in probes]
        return Reference._edge(timing, vectors, probes, edge, vdd)


def ngspice_start(table: Table, nodes: list[Waveform]) -> tuple[float, float, np.ndarray]:
    """Cd, time and node voltages of ngspice's run where its near end crosses the first level."""
    time = nodes[0].crossing(table.share(0), table.vdd)
    times = table.axis_times(0)
    cd = float(np.exp(np.interp(time, times, np.log(table.loads)))) if times[0] <= time <= times[-1] else np.nan
    voltages = [table.levels[0]] + [float(np.interp(time, node.times, node.volts)) for node in nodes[1:]]
    return cd, time, np.array(voltages)


def measured_rows(worker: Characteriser, state, slew: float, loads: np.ndarray) -> dict[str, np.ndarray]:
    """Ladder times of both output edges at exactly one slew, one pair of transients a load."""
    rows = {edge: [] for edge in state.output_edges()}
    for load in loads:
        point = worker.point(state, slew, float(load))
        for edge, times in zip(state.output_edges(), (point.first, point.second)):
            rows[edge].append(times)
    return {edge: np.array(values) for edge, values in rows.items()}


def excursion(wave: Waveform) -> tuple[float, float]:
    """Furthest voltage past the starting rail, against the swing, and its time."""
    index = int(np.argmin(wave.volts))
    return float(wave.volts[index]), float(wave.times[index])


def lookup_error(table: Table, loads: np.ndarray, rows: np.ndarray, total: float) -> tuple[float, float]:
    """Least and greatest of the measured less the model's ladder times, at the model's loads up to the reach."""
    near = loads <= DENSE_REACH * total
    difference = rows[near] - table.times[near]
    return float(difference.min()), float(difference.max())


# ---------------------------------------------------------------------------
# One named case
# ---------------------------------------------------------------------------


def shares(got: dict, truth: dict) -> dict[str, float]:
    return {name: abs(got[name] - truth[name]) / allowed(truth[name]) for name in FIGURES}


def drawn_state(cell, model, folder: Path, pin: str, text: str) -> tuple:
    """Side state and slew that the wave check's draw gave a load, found by drawing again."""
    pins = read_tables(folder / f"{cell.name}.lib")[cell.name]["pins"]
    for arc in arc_of(cell, pin):
        states = states_of(arc)
        seed = seed_of(cell.name, f"{arc.related_pin}->{arc.pin} {arc.sense}")
        rng = np.random.default_rng(seed + 1)
        slews = next(table.slews for table in model.tables if table.related_pin == arc.related_pin)
        for slew, drawn in draw_loads(LOADS, pins[arc.pin]["max_capacitance"], slews, seed):
            state = states[int(rng.integers(len(states)))]
            if drawn == text:
                return state, slew
    raise ValueError(f"{cell.name} {pin}: the wave check's draw holds no load {text}")


def run_case(task: tuple) -> dict:
    index, setting = task
    name, pin, slew, text, held = CASES[index]
    cell = load_cells(setting["cells"], [name])[0]
    model = read_model(setting["build"] / f"{cell.name}.mvtm.json")
    vdd = model.corner.vdd
    simulated = simulation(model.corner)
    load = parse(text)
    network = load.network()
    arcs = arc_of(cell, pin)
    if slew is None:
        state, slew = drawn_state(cell, model, setting["build"], pin, text)
    elif held:
        state = state_from(arcs, held)
    else:
        state = slowest_state(model, arcs, slew, load.total_capacitance)
    sources = {edge: find_table(model, state.related_pin, state.pin, edge, dict(state.side))
               for edge in state.output_edges()}
    tables = {edge: Table(source, slew, model.ladder, vdd) for edge, source in sources.items()}
    work = setting["work"] / f"case{index}"

    # Reference with the product's windows, as the wave check sets them
    products = {edge: threshold_method(table, network, load.far_node) for edge, table in tables.items()}
    settle = max(float(result.far.times[-1]) for result in products.values())
    transition = max(figures(result, vdd)["near_slew"] for result in products.values())
    session = Captured(cell, model.corner, simulated["conventions"], simulated["models"], work / "reference",
                       simulated["simulator"], simulated["stamp"], state.pin)
    try:
        edges = session.run(state, slew, load, settle, transition)
        nodes = dict(session.nodes)
    finally:
        session.close()

    # Tables measured at the case's slew, on the model's loads and with their midpoints
    loads = np.asarray(sources[state.output_edges()[0]].loads, dtype=float)
    middles = np.sqrt(loads[:-1] * loads[1:])
    middles = middles[middles <= DENSE_REACH * load.total_capacitance]
    dense_loads = np.sort(np.concatenate([loads, middles]))
    worker = Characteriser(cell, model.corner, simulated["conventions"], simulated["models"], work / "table",
                           None, simulated["simulator"], simulated["stamp"])
    try:
        rows = measured_rows(worker, state, slew, dense_loads)
    finally:
        worker.close()
    on_axis = np.isin(dense_loads, loads)

    out = {"case": f"{cell.short} {state.label} at {slew * 1e12:.4g} ps into {text}", "edges": {}}
    for edge, table in tables.items():
        truth = measured(edges, edge, vdd)
        start = ngspice_start(table, nodes[edge])
        results = {}
        for variant in VARIANTS:
            used = table
            own = own_of(variant, table)
            if variant.top_parts > 1:
                source, ladder = split_top(sources[edge], model.ladder, variant.top_parts)
                used = Table(source, slew, ladder, vdd)
                own = np.full(ladder.size, own[0])
            elif variant.table == "measured":
                used = Table(fixed_slew(sources[edge], slew, loads, rows[edge][on_axis]), slew, model.ladder, vdd)
            elif variant.table == "dense":
                used = Table(fixed_slew(sources[edge], slew, dense_loads, rows[edge]), slew, model.ladder, vdd)
            if variant is PRODUCT:
                result = threshold_method(table, network, load.far_node)
            else:
                result = stepped(variant, used, network, load.far_node, own, start)
            if result.failed:
                results[variant.name] = {"failed": result.reason}
                continue
            got = figures(result, vdd)
            results[variant.name] = {"figures": got, "shares": shares(got, truth), "dynamic": result.dynamic}
        implied = [float(np.exp(np.interp(nodes[edge][0].crossing(level / vdd, vdd), table.axis_times(k),
                                          np.log(table.loads))))
                   if table.axis_times(k)[0] <= nodes[edge][0].crossing(level / vdd, vdd) <= table.axis_times(k)[-1]
                   else np.nan for k, level in enumerate(table.levels)]
        out["edges"][edge] = {"truth": truth, "results": results, "start": start, "implied": implied,
                              "own": own_capacitance(table), "own_levels": own_per_level(table),
                              "excursion": [excursion(node) for node in (nodes[edge][0], nodes[edge][-1])],
                              "lookup": lookup_error(table, loads, rows[edge][on_axis], load.total_capacitance),
                              "loads": table.loads,
                              "levels": table.levels / vdd}
    return out


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------


def worst_of(entry: dict) -> float:
    return np.inf if "failed" in entry else max(entry["shares"].values())


def summarise(cases: list[dict]) -> None:
    print("\nworst share of the bound, both edges, by variant and named case")
    print(f"{'variant':52s}" + "".join(f" {index:>6d}" for index in range(len(cases))))
    for variant in VARIANTS:
        values = [max(worst_of(edge["results"][variant.name]) for edge in case["edges"].values()) for case in cases]
        print(f"{variant.name:52s}" + "".join(f" {value:6.2f}" for value in values))
    for index, case in enumerate(cases):
        print(f"  case {index}: {case['case']}")
        for edge, data in case["edges"].items():
            for name, entry in data["results"].items():
                if "failed" in entry:
                    print(f"    {edge}, {name}: failed, {entry['failed']}")

    for case in cases[MUX_CASE:]:
        detail(case)
    mux = cases[MUX_CASE]
    print(f"\n{mux['case']}: own C per level (fF), " + "; ".join(
        f"{edge} " + " ".join(f"{value * 1e15:.2f}" for value in data["own_levels"])
        for edge, data in mux["edges"].items()))
    print(f"\n{mux['case']}: Cd at each threshold (fF), the product's, ngspice's implied and the axis interval")
    for edge, data in mux["edges"].items():
        loads = data["loads"]
        dynamic = data["results"][PRODUCT.name]["dynamic"]
        print(f"  output {edge}; ngspice's excursion past the starting rail: "
              + ", ".join(f"{end} {volts * 1e3:+.1f} mV at {time * 1e12:.2f} ps"
                          for end, (volts, time) in zip(("near", "far"), data["excursion"])))
        print(f"  output {edge}; ngspice's first level: Cd {data['start'][0] * 1e15:.3f} fF at "
              f"{data['start'][1] * 1e12:.2f} ps, node voltages "
              + " ".join(f"{value:+.4f}" for value in data["start"][2]) + " V")
        for share, cd, implied in zip(data["levels"], dynamic, data["implied"]):
            high = min(int(np.searchsorted(loads, cd)), loads.size - 1)
            print(f"    {share:5.2f}  {cd * 1e15:7.3f}  {implied * 1e15:7.3f}   "
                  f"{loads[max(high - 1, 0)] * 1e15:.3f} to {loads[high] * 1e15:.3f}")


def detail(case: dict) -> None:
    print(f"\n{case['case']}: figures (ps) and errors")
    for edge, data in case["edges"].items():
        truth = data["truth"]
        print(f"  output {edge}, own C {data['own'] * 1e15:.3f} fF, measured less model times "
              f"{data['lookup'][0] * 1e12:+.2f} to {data['lookup'][1] * 1e12:+.2f} ps, ngspice "
              + ", ".join(f"{name} {truth[name] * 1e12:.2f}" for name in FIGURES))
        for variant in VARIANTS:
            entry = data["results"][variant.name]
            if "failed" in entry:
                print(f"    {variant.name:52s} failed: {entry['failed']}")
                continue
            got = entry["figures"]
            print(f"    {variant.name:52s} " + "  ".join(
                f"{got[name] * 1e12:7.2f} ({100 * (got[name] - truth[name]) / truth[name]:+.2f}%)" for name in FIGURES)
                + f"  worst {worst_of(entry):.2f}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Threshold method variants on the wave check's named cases")
    parser.add_argument("build", type=Path, help="corner folder, such as build/tt_025C_1v80")
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/mux2i_study"))
    parser.add_argument("-j", "--jobs", type=int, default=len(CASES))
    arguments = parser.parse_args(argv)
    arguments.work.mkdir(parents=True, exist_ok=True)
    setting = {"cells": arguments.cells, "build": arguments.build, "work": arguments.work}
    tasks = [(index, setting) for index in range(len(CASES))]
    with ProcessPoolExecutor(max_workers=arguments.jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        cases = list(pool.map(run_case, tasks))
    summarise(cases)
    return 0


if __name__ == "__main__":
    sys.exit(main())
