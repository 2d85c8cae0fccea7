#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# root_scan.py
# Steps without a root over light lumped loads
# ---------------------------------------------------------------------------
"""Run with the corner folder of a characterisation, for example

    python3 tests/study/root_scan.py build/tt_025C_1v80 --cells cells/
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wave_study import FORMER, PRODUCT, run_variant                       # noqa: E402
from yoke.cells import load_cells                                         # noqa: E402
from yoke.deck import states_of                                           # noqa: E402
from yoke.table import Table                                              # noqa: E402
from yoke.mvtm import find_table, read_model                              # noqa: E402
from yoke.rc import Network                                               # noqa: E402
from yoke.wave import arc_of                                              # noqa: E402

LOADS = np.geomspace(0.5e-15, 3e-15, 40)
SLEWS = np.linspace(100e-12, 300e-12, 30)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Steps without a root over light lumped loads")
    parser.add_argument("build", type=Path)
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--cell", default="nand3_1")
    parser.add_argument("--pin", default="A")
    arguments = parser.parse_args(argv)

    cell = load_cells(arguments.cells, [arguments.cell])[0]
    model = read_model(arguments.build / f"{cell.name}.mvtm.json")
    vdd = model.corner.vdd
    state = states_of(arc_of(cell, arguments.pin)[0])[0]
    for variant in (FORMER, PRODUCT):
        failed = []
        points = 0
        for edge in state.output_edges():
            source = find_table(model, state.related_pin, state.pin, edge, dict(state.side))
            for slew in SLEWS:
                table = Table(source, float(slew), model.ladder, vdd)
                for load in LOADS:
                    points += 1
                    result = run_variant(variant, table, Network((float(load),), ()), 0)
                    if result.failed:
                        failed.append(f"{edge} {slew * 1e12:.2f} ps {load * 1e15:.3f} fF: {result.reason}")
        print(f"{variant.name}: {len(failed)} of {points} points without a root")
        for line in failed[:5]:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
