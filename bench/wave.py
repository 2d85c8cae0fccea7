#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wave.py
# Time of the threshold method against ngspice
# ---------------------------------------------------------------------------
"""Time the threshold method on drawn nets and the ngspice runs it replaces.

    python3 bench/wave.py build/tt_025C_1v80 [--cell inv_1] [--nets 100] [--spice 10]
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from yoke import kit  # noqa: E402
from yoke.cells import load_cells  # noqa: E402
from yoke.checks.wave import draw_loads, parse  # noqa: E402
from yoke.driver import threshold_method  # noqa: E402
from yoke.liberty import read_tables  # noqa: E402
from yoke.mvtm import find_table, read_model  # noqa: E402
from yoke.ngspice import version  # noqa: E402
from yoke.reference import Reference  # noqa: E402
from yoke.table import Table  # noqa: E402
from yoke.wave import arc_of, slowest_state  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", type=Path)
    parser.add_argument("--cell", default="inv_1")
    parser.add_argument("--nets", type=int, default=100)
    parser.add_argument("--spice", type=int, default=10, help="nets also run in ngspice")
    arguments = parser.parse_args()

    cell = load_cells(ROOT / "cells", [arguments.cell])[0]
    model = read_model(arguments.build / f"{cell.name}.mvtm.json")
    maximum = read_tables(arguments.build / f"{cell.name}.lib")[cell.name]["pins"][cell.outputs[0]]["max_capacitance"]
    arcs = arc_of(cell, cell.inputs[0])
    slews = model.tables[0].slews
    nets = [(slew, parse(text)) for slew, text in draw_loads(arguments.nets, maximum, slews, 1)]

    method_seconds = []
    method_cpu = 0.0
    failed = 0
    for slew, load in nets:
        state = slowest_state(model, arcs, slew, load.total_capacitance)
        table = find_table(model, state.related_pin, state.pin, state.output_edges()[0], dict(state.side))
        started, cpu = time.perf_counter(), time.process_time()
        result = threshold_method(Table(table, slew, model.ladder, model.corner.vdd), load.network(), load.far_node)
        method_seconds.append(time.perf_counter() - started)
        method_cpu += time.process_time() - cpu
        failed += result.failed

    root = kit.pdk_root()
    conventions = kit.read_conventions(model.corner.process, root)
    spice_seconds = []
    loads_seconds = []
    session = None
    for slew, load in nets[: arguments.spice]:
        state = slowest_state(model, arcs, slew, load.total_capacitance)
        if session is None:
            started = time.perf_counter()
            session = Reference(cell, model.corner, conventions, kit.model_library(root),
                                Path("/tmp/yoke-bench-wave") / cell.name, version(), kit.kit_stamp(root),
                                state.pin)
            session.worker.open()
            loads_seconds.append(time.perf_counter() - started)
        started = time.perf_counter()
        session.run(state, slew, load, 5e-9, 1e-10)
        spice_seconds.append(time.perf_counter() - started)
    if session is not None:
        session.close()

    print(f"cell            {cell.name}")
    print(f"method          {len(nets)} nets, {1e3 * sum(method_seconds) / len(nets):.1f} ms a net, "
          f"slowest {1e3 * max(method_seconds):.1f} ms, {failed} failed, "
          f"{1e3 * method_cpu / len(nets):.1f} ms of CPU a net")
    print(f"ngspice         {len(spice_seconds)} nets, {1e3 * sum(spice_seconds) / max(len(spice_seconds), 1):.0f} ms "
          f"a net in a live session, and {sum(loads_seconds) / max(len(loads_seconds), 1):.1f} s to load the models")
    return 0


if __name__ == "__main__":
    sys.exit(main())
