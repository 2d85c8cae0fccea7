#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sdf.py
# Time of yoke sdf on the ring
# ---------------------------------------------------------------------------
"""Time yoke sdf on the ring, with its rounds and the time of each net.

    python3 bench/sdf.py [--build build] [--corner tt_025C_1v80] [--spef ring/ro11.spef] [--runs 3]
"""

from __future__ import annotations

import argparse
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import yoke.sdf  # noqa: E402
from yoke.sdf import Annotator, annotate, cell_models_text, prepare, sdf_text  # noqa: E402
from yoke.spef import read_spef  # noqa: E402

BUDGET = 2.0


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--netlist", type=Path, default=ROOT / "ring" / "ro11.v")
    parser.add_argument("--spef", type=Path, default=ROOT / "ring" / "ro11.spef")
    parser.add_argument("--runs", type=int, default=3, help="runs of the whole command")
    arguments = parser.parse_args()

    # Whole command, as a user runs it
    walls, cpus = [], []
    with tempfile.TemporaryDirectory(prefix="yoke-bench-sdf-") as folder:
        command = [sys.executable, "-m", "yoke", "sdf", str(arguments.netlist), "--spef", str(arguments.spef),
                   "-o", str(Path(folder) / "ro11.sdf"), "--corner", arguments.corner, "--build",
                   str(arguments.build), "--cells", str(ROOT / "cells")]
        for _ in range(arguments.runs):
            before, started = children_cpu(), time.perf_counter()
            result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
            walls.append(time.perf_counter() - started)
            cpus.append(children_cpu() - before)
            if result.returncode != 0:
                print(result.stdout + result.stderr, end="")
                print(f"yoke sdf exited with status {result.returncode}")
                return 1

    # Steps in this process, with the time of each net
    started = time.perf_counter()
    spef = read_spef(arguments.spef)
    read = time.perf_counter() - started
    started = time.perf_counter()
    design = prepare(arguments.netlist, spef, arguments.corner, arguments.build, ROOT / "cells",
                     input_slew=yoke.sdf.INPUT_SLEW, spef_path=arguments.spef)
    prepared = time.perf_counter() - started

    spent: dict[str, float] = {}
    net = Annotator.net

    def timed(self, stage, slews):
        begun = time.perf_counter()
        try:
            return net(self, stage, slews)
        finally:
            spent[stage.net] = spent.get(stage.net, 0.0) + time.perf_counter() - begun

    Annotator.net = timed
    started, cpu = time.perf_counter(), time.process_time()
    annotation = annotate(design, yoke.sdf.INPUT_SLEW)
    annotated, annotated_cpu = time.perf_counter() - started, time.process_time() - cpu
    Annotator.net = net
    started = time.perf_counter()
    sdf_text(design, annotation)
    cell_models_text(design.verilog, [str(path) for path in design.verilog])
    written = time.perf_counter() - started

    rounds = annotation.rounds
    print(f"yoke sdf on {arguments.netlist.name} with {arguments.spef.name} at {arguments.corner}, "
          f"{len(design.stages)} nets")
    for number, (change, where) in enumerate(annotation.changes, start=1):
        print(f"  round {number:2d}: largest slew change {change * 1e12:9.3f} ps ({where})")
    print(f"  settled in {rounds} rounds")
    print()
    print(f"  {'net':6s} {'ms a round':>11s}")
    for stage in design.stages:
        print(f"  {stage.net:6s} {spent[stage.net] * 1e3 / rounds:11.2f}")
    computed = [stage.net for stage in design.stages if stage.instance is not None]
    per_net = sum(spent[name] for name in computed) / (len(computed) * rounds)
    print(f"  {len(computed)} nets with a driving cell: {per_net * 1e3:.2f} ms a net and round on average")
    print()
    print(f"  SPEF read          {read:8.3f} s")
    print(f"  netlist and models {prepared:8.3f} s (Yosys included)")
    print(f"  rounds             {annotated:8.3f} s ({annotated_cpu:.3f} s of CPU)")
    print(f"  SDF and cell models{written:8.3f} s")
    print()
    print(f"  whole command: {statistics.median(walls):.3f} s of wall time (median of {len(walls)}: "
          f"{', '.join(f'{value:.3f}' for value in walls)}), {statistics.median(cpus):.3f} s of CPU, "
          f"against {BUDGET:g} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
