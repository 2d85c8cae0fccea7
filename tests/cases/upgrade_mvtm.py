# ---------------------------------------------------------------------------
# upgrade_mvtm.py
# Rewrites a format 3 threshold model in format 4
# ---------------------------------------------------------------------------
"""Format 4 adds the SHA-256 of the cell's netlist and the left-out rows.

The tables are kept as they are. The netlist is taken from the cells
folder as it is now, so a model is upgraded only while its cell's netlist
is the one it was built from, and the rows of the left-out list are
written as yoke char writes them.

    python3 tests/cases/upgrade_mvtm.py tests/cases/inv_8_fall_cut.mvtm.json
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yoke import leftout                                                    # noqa: E402
from yoke.build import mark_left_out                                        # noqa: E402
from yoke.cells import load_cells                                           # noqa: E402
from yoke.mvtm import FORMAT_VERSION, _model, netlist_digest, write_model  # noqa: E402


def upgrade(path: Path, out: Path, cells: Path, entries: list) -> None:
    data = json.loads(path.read_text(encoding="utf-8"))
    if data.get("format_version") != 3:
        raise SystemExit(f"{path}: format_version {data.get('format_version')!r} is not 3")
    cell = load_cells(cells, [data["cell"]])[0]
    data.update(format_version=FORMAT_VERSION, netlist=netlist_digest(cell.netlist_text), left_out=[])
    model = _model(data)
    write_model(mark_left_out(model, entries, model.corner), out)


def main() -> int:
    parser = argparse.ArgumentParser(description="rewrite format 3 threshold models in format 4")
    parser.add_argument("models", nargs="+", type=Path, help="format 3 model files")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder with cells.toml")
    parser.add_argument("--left-out", type=Path, default=None, help="left-out list whose rows go in")
    parser.add_argument("-o", "--out", type=Path, default=None, help="folder for the rewritten files "
                                                                       "(default: in place)")
    arguments = parser.parse_args()
    entries = leftout.read(arguments.left_out) if arguments.left_out else []
    for path in arguments.models:
        upgrade(path, (arguments.out / path.name) if arguments.out else path, arguments.cells, entries)
    return 0


if __name__ == "__main__":
    sys.exit(main())
