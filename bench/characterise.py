#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py
# Wall time and memory of yoke char
# ---------------------------------------------------------------------------
"""Run yoke char afresh and print its wall time, CPU time, work and peak memory.

    python3 bench/characterise.py -j 8 [--cells inv_1,nand2_1] [-o /tmp/bench]

Memory is the largest sum of resident memory over the command's whole
process tree (workers and ngspice included), sampled every 0.2 s. CPU time
is user and system time of the whole tree, as the kernel counts it for
children that were waited for.
"""

from __future__ import annotations

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PAGE = 4096


def tree_rss(root: int) -> int:
    """Resident bytes of a process and all its descendants."""
    parents: dict[int, int] = {}
    resident: dict[int, int] = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            pages = int((entry / "statm").read_text().split()[1])
        except (OSError, ValueError, IndexError):
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        parents[int(entry.name)] = int(fields[1])
        resident[int(entry.name)] = pages * PAGE
    total = 0
    stack = [root]
    while stack:
        pid = stack.pop()
        total += resident.get(pid, 0)
        stack.extend(child for child, parent in parents.items() if parent == pid)
    return total


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, required=True)
    parser.add_argument("--cells", default=None)
    parser.add_argument("-o", "--out", type=Path, default=Path("/tmp/yoke-bench"))
    arguments = parser.parse_args()

    shutil.rmtree(arguments.out, ignore_errors=True)
    command = [sys.executable, "-m", "yoke", "char", str(ROOT / "cells"), "--corner", "tt",
               "--vdd", "1.8", "--temp", "25", "-o", str(arguments.out), "--no-cache",
               "-j", str(arguments.jobs)]
    if arguments.cells:
        command += ["--cells", arguments.cells]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL)
    peak = 0
    while process.poll() is None:
        peak = max(peak, tree_rss(process.pid))
        time.sleep(0.2)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if process.returncode != 0:
        print(f"yoke char exited with status {process.returncode}", file=sys.stderr)
        return 1

    report = (arguments.out / "tt_025C_1v80" / "report.md").read_text()
    totals = re.search(r"In all, (\d+) transients and (\d+) model loads", report)
    if totals is None:
        print("report.md gives no totals", file=sys.stderr)
        return 1
    print(f"workers      {arguments.jobs}")
    print(f"cells        {arguments.cells or 'all'}")
    print(f"wall time    {wall:.1f} s")
    print(f"CPU time     {cpu:.1f} s")
    print(f"transients   {totals[1]}")
    print(f"model loads  {totals[2]}")
    print(f"peak memory  {peak / 2**20:.0f} MB over the process tree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
