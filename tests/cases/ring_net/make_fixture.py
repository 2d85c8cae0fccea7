# ---------------------------------------------------------------------------
# make_fixture.py
# Cut inv_1 model and settled slews for the ring net test
# ---------------------------------------------------------------------------

"""Writes the ring net test's fixtures from a folder that yoke char wrote.

    python3 tests/cases/ring_net/make_fixture.py BUILD

BUILD holds the corner folder tt_025C_1v80 with nand3_1 and inv_1. The
inv_1 model keeps the slews and loads around the ring's nets, and
settled.json holds the slews at u_inv3/A on which yoke sdf settles. The
loads are kept whole, because the fit of the driver's own capacitance
reads the heavy loads at the fastest slew.
"""

from __future__ import annotations

import dataclasses
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from yoke import leftout, sdf                        # noqa: E402
from yoke.checks.wave import ring_nets               # noqa: E402
from yoke.mvtm import read_model, write_model         # noqa: E402

HERE    = Path(__file__).resolve().parent
CORNER  = "tt_025C_1v80"
CELL    = "sky130_fd_sc_hd__inv_1"
NET     = "n3"
SLEWS   = 3
ME      = "tests/cases/ring_net/make_fixture.py"


def main(build: Path) -> None:
    folder = build / CORNER
    model = read_model(folder / f"{CELL}.mvtm.json")
    tables = [dataclasses.replace(table, slews=table.slews[:SLEWS], times=table.times[:SLEWS]) for table in model.tables]
    write_model(dataclasses.replace(model, tables=tables), HERE / f"{CELL}.mvtm.json")

    entries = leftout.read(ROOT / "signoff" / "left_out", required=False)
    nets = ring_nets(folder, ROOT / "ring" / "ro11.v", ROOT / "ring" / "ro11.spef", ROOT / "cells", entries,
                     "signoff/left_out", sdf.INPUT_SLEW)
    net = next(net for net in nets if net.tree.name == NET)
    (HERE / "settled.json").write_text(json.dumps(
        {"written_by": ME, "corner": CORNER, "net": NET, "slews_ps": {edge: round(value * 1e12, 6) for edge, value
                                                                      in net.slews.items()}}, indent=2) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python3 {ME} BUILD")
    main(Path(sys.argv[1]))
