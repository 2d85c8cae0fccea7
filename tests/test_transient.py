# ---------------------------------------------------------------------------
# test_transient.py
# A session transient against the same transient in batch
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yoke import kit
from yoke.cells import derive_arcs, load_cells
from yoke.char import Characteriser
from yoke.deck import node_name, source_name, states_of
from yoke.model import Corner
from yoke.ngspice import FAILURE, executable, prepare_folder, read_raw, version

CELLS  = Path(__file__).resolve().parents[1] / "cells"
CORNER = Corner("tt", 1.8, 25.0)

# inv_1 at the convergence test's heavy point, where the maximum step is
# longer than a twentieth of the ramp, so the forced points set the times
SLEW = 650.7e-12
LOAD = 3.54e-12

# The two differ by under 0.001 ps here, and by 69 ps when the session
# loses its forced points
BOUND = 0.01e-12


def pwl(values) -> str:
    return "pwl(" + " ".join(f"{value:.6e}" for value in values) + ")"


def batch_deck(worker: Characteriser, timings, probes: list[str]) -> str:
    """The session's deck with each edge's sources written out and run in turn."""
    state = states_of(derive_arcs(worker.cell)[0])[0]
    vdd = CORNER.vdd
    ramps = []
    for timing in timings:
        low, high = (0.0, vdd) if timing.rising else (vdd, 0.0)
        ramps.append([0.0, low, timing.start, low, timing.start + timing.ramp, high])

    def forced(timing) -> str:
        return " ".join(f"{value:.9e} 0" for value in np.concatenate([[0.0], timing.forced]))

    related = f"V{source_name(state.related_pin)[1:]} {node_name(state.related_pin)} 0"
    output = node_name(state.pin)
    deck = worker.deck.replace(f"{related} pwl(0 0)", f"{related} {pwl(ramps[0])}")
    deck = re.sub(rf"^(Cload_\w+ {output} 0) 1f$", rf"\g<1> {LOAD:.6e}", deck, flags=re.MULTILINE)
    deck = deck.replace("Vgrid ngrid 0 pwl(0 0)", f"Vgrid ngrid 0 pwl({forced(timings[0])})")

    control = ["set filetype=binary"]
    for index, (timing, ramp) in enumerate(zip(timings, ramps)):
        control += [f"alter @{source_name(state.related_pin)}[pwl] = [ {pwl(ramp)[4:-1]} ]",
                    f"alter @vgrid[pwl] = [ {forced(timing)} ]",
                    f"tran {timing.step:.17g} {timing.stop:.17g} 0 {timing.step:.17g}",
                    f"write edge{index}.raw " + " ".join(probes)]
    return deck.replace("\n.end\n", "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


@pytest.fixture(scope="module")
def worker(tmp_path_factory):
    root = kit.pdk_root()
    cell = load_cells(CELLS, ["inv_1"])[0]
    worker = Characteriser(cell, CORNER, kit.read_conventions("tt", root), kit.model_library(root),
                           tmp_path_factory.mktemp("session"), None, version(), kit.kit_stamp(root))
    yield worker
    worker.close()


def test_session_transient_equals_the_batch_deck(worker, tmp_path):
    state = states_of(derive_arcs(worker.cell)[0])[0]
    estimate = worker._estimate(state, SLEW, LOAD)
    timings = [worker.timing(SLEW, estimate, edge) for edge in ("rise", "fall")]
    assert all(timing.forced.size > 20 for timing in timings)
    output = f"v({node_name(state.pin)})"
    session = [worker.simulate(state, LOAD, timing, [output]) for timing in timings]

    prepare_folder(tmp_path)
    (tmp_path / "batch.sp").write_text(batch_deck(worker, timings, [output]))
    run = subprocess.run([executable(), "-b", "batch.sp"], cwd=tmp_path, capture_output=True, text=True)
    failures = [line for line in (run.stdout + run.stderr).splitlines() if FAILURE.search(line)]
    assert run.returncode == 0 and not failures, failures

    for index, (timing, vectors) in enumerate(zip(timings, session)):
        _, table = read_raw(tmp_path / f"edge{index}.raw")
        alone = worker.edge_times(state, timing, table[:, 0], table[:, 1])
        live = worker.edge_times(state, timing, vectors["time"], vectors[output])
        worst = int(np.argmax(np.abs(live - alone)))
        assert abs(live[worst] - alone[worst]) < BOUND, (
            f"{timing.input_edge} edge: {live[worst] * 1e12:.4f} ps in the session against "
            f"{alone[worst] * 1e12:.4f} ps in batch")
