#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py
# Wall time and memory of yoke char
# ---------------------------------------------------------------------------
"""Run yoke char afresh and print its wall time, CPU time, work and peak memory.

    python3 bench/characterise.py -j 8 [--cells inv_1,nand2_1] [--corners tt:1.6:25,ss:1.6:25] [-o /tmp/bench]

Memory is the largest sum of resident memory over the command's whole
process tree (workers and ngspice included), sampled every 0.2 s. CPU time
is user and system time of the whole tree, as the kernel counts it for
children that were waited for. The CPU time of each corner is the sum over
its jobs that its report.md gives, each counted in its worker with ngspice
included, so the tree's time passes their sum by the planning and writing
of the main process.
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
sys.path.insert(0, str(ROOT))

from yoke.cli import CornerError, corner_list  # noqa: E402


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
    parser.add_argument("--corners", default="tt:1.8:25",
                        help="PROCESS:VDD:TEMP items separated by commas (default tt:1.8:25)")
    parser.add_argument("-o", "--out", type=Path, default=Path("/tmp/yoke-bench"))
    arguments = parser.parse_args()
    try:
        corners = corner_list(arguments.corners)
    except CornerError as error:
        print(error, file=sys.stderr)
        return 2

    shutil.rmtree(arguments.out, ignore_errors=True)
    command = [sys.executable, "-m", "yoke", "char", str(ROOT / "cells"), "--corners", arguments.corners,
               "-o", str(arguments.out), "--no-cache", "-j", str(arguments.jobs)]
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

    # work and CPU time of each corner from its report
    rows = []
    for corner in corners:
        report = (arguments.out / corner.name / "report.md").read_text()
        totals = re.search(r"In all, (\d+) transients and (\d+) model loads ran in [\d.]+ s of wall time "
                           r"and ([\d.]+) CPU-seconds of jobs", report)
        if totals is None:
            print(f"report.md of {corner.name} gives no totals with CPU time", file=sys.stderr)
            return 1
        rows.append((corner.name, int(totals[1]), int(totals[2]), float(totals[3])))

    print(f"workers      {arguments.jobs}")
    print(f"cells        {arguments.cells or 'all'}")
    print(f"corners      {len(corners)}")
    print(f"wall time    {wall:.1f} s")
    print(f"CPU time     {cpu:.1f} s over the process tree")
    print(f"transients   {sum(row[1] for row in rows)}")
    print(f"model loads  {sum(row[2] for row in rows)}")
    print(f"peak memory  {peak / 2**20:.0f} MB over the process tree")
    print()
    print(f"{'corner':<16} {'transients':>10} {'model loads':>11} {'CPU (s)':>9}")
    for name, transients, loads, seconds in rows:
        print(f"{name:<16} {transients:>10} {loads:>11} {seconds:>9.1f}")
    print(f"{'all corners':<16} {sum(row[1] for row in rows):>10} {sum(row[2] for row in rows):>11} "
          f"{sum(row[3] for row in rows):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
