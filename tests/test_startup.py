# ---------------------------------------------------------------------------
# test_startup.py
# Yoke's ngspice start-up against the kit's own
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from yoke import kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import Characteriser
from yoke.checks.remeasure import deck_text
from yoke.deck import states_of
from yoke.model import Corner
from yoke.ngspice import FAILURE, SPICEINIT, executable, version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("ff", 1.95, 25.0)

# inv_1 A->Y cell_rise at 10 ps into 197.04 fF at ff_025C_1v95, where
# pfet_01v8 takes another model bin without ngbehavior=hsa and the session
# comes out 4.98% slow
SLEW = 10e-12
LOAD = 197.04e-15

# The two runs differ only in their deck and time steps
BOUND = 0.005


def kit_spinit() -> Path:
    return kit.kit_folder(kit.pdk_root()) / "libs.tech" / "ngspice" / "spinit"


def settings(text: str) -> list[str]:
    """The set commands of a start-up file, one per line, without comments."""
    lines = (line.strip() for line in text.splitlines())
    return [" ".join(line.split()) for line in lines if line and not line.startswith(("*", "#"))]


def test_run_folder_start_up_holds_every_setting_of_the_kit():
    ours = settings(SPICEINIT)
    missing = [line for line in settings(kit_spinit().read_text()) if line not in ours]
    assert not missing, f"{kit_spinit()} sets {missing}, which Yoke's .spiceinit lacks"
    assert "set num_threads=1" in ours


def test_settings_skip_comments_and_blank_lines():
    assert settings("* kit\n\nset ngbehavior=hsa\n#x\n  set   ng_nomodcheck \n") == \
        ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_session_cell_rise_at_ff_agrees_with_a_run_under_the_kit_start_up(tmp_path):
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["inv_1"])[0]
    conventions = kit.read_conventions(CORNER.process, root)
    models = kit.model_library(root)
    state = states_of(derive_arcs(cell)[0])[0]

    # Yoke's own session
    worker = Characteriser(cell, CORNER, conventions, models, tmp_path / "session", None, version(),
                           kit.kit_stamp(root))
    try:
        session = worker.nldm(state, [SLEW], [LOAD])["cell_rise"][0, 0]
    finally:
        worker.close()

    # a batch deck in a folder that holds the kit's start-up file alone
    folder = tmp_path / "kit"
    folder.mkdir()
    shutil.copyfile(kit_spinit(), folder / ".spiceinit")
    (folder / "rise.sp").write_text(deck_text(cell, CORNER, conventions, models, state, SLEW, LOAD, 0.5, "rise"))
    run = subprocess.run([executable(), "-b", "rise.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    assert run.returncode == 0 and not failures, failures
    found = re.findall(r"^\s*crossing\s*=\s*(\S+)", output, re.IGNORECASE | re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    direct = float(found[0])

    assert abs(session / direct - 1.0) < BOUND, (
        f"cell_rise {session * 1e12:.2f} ps in Yoke's session against {direct * 1e12:.2f} ps "
        f"under the kit's start-up ({(session / direct - 1.0) * 100:+.2f}%)")
