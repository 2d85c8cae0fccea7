# ---------------------------------------------------------------------------
# report.py
# Characterisation report of one corner
# ---------------------------------------------------------------------------

from __future__ import annotations

import resource
from pathlib import Path

from .char import CAUSES, CellResult
from .model import Corner

CAUSE_TITLES = {
    "base":    "Base grid and midpoints",
    "liberty": "Liberty tables",
    "ladder":  "Ladder times on the Liberty loads",
    "below":   "Ladder times below the Liberty loads",
    "above":   "Ladder times above the Liberty loads",
}


def peak_memory_mb() -> float:
    """Peak resident memory of this process and of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) / 1024.0


def _seconds(value: float | None) -> str:
    return "" if value is None else f"{value:.1f}"


def write_report(path: Path, corner: Corner, results: list[CellResult], written: list[str],
                 corner_library: Path | None, finished: list, jobs: int, seconds: float,
                 cached: bool, left_out: Path | None = None,
                 library_reason: str = "a cell failed", others: list[Corner] = ()) -> None:
    lines = [f"# Characterisation report, {corner.name}", ""]
    lines.append(
        f"Made by `yoke char` at process {corner.process}, {corner.vdd:g} V and {corner.temp:g} C "
        f"with {jobs} worker{'s' if jobs != 1 else ''}"
        + ("" if cached else " and no cache") + ".")
    if others:
        names = [other.name for other in others]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        lines.append(f"The jobs of this corner ran in one pool with those of {listed}, so the wall time "
                     "and peak memory below are those of the whole run.")
    if corner.extrapolated:
        lines.append("The temperature lies outside -40 to 125 C, so the models are extrapolated.")
    lines.append("")

    # CPU time of each job, ngspice included, summed per cell. A job that
    # counted none leaves its cell's sum and the total blank.
    cpu: dict[str, float | None] = {}
    for _, job in finished:
        own = job.stats.get("cpu_seconds")
        sum_so_far = cpu.get(job.cell, 0.0)
        cpu[job.cell] = None if own is None or sum_so_far is None else sum_so_far + own
    total_cpu = None if not cpu or None in cpu.values() else sum(cpu.values())

    # cells
    lines += ["## 1 Cells", "", "The table below gives the work done for each cell.", ""]
    lines.append("| Cell | Jobs | Transients | Points reused | Model loads | max_capacitance (fF) "
                 "| Longest job (s) | CPU time (s) | Written |")
    lines.append("|---|---|---|---|---|---|---|---|---|")
    total_transients = 0
    total_loads = 0
    for result in results:
        stats = result.stats
        total_transients += stats.get("transients", 0)
        total_loads += stats.get("model_loads", 0)
        maximum = stats.get("max_capacitance")
        lines.append(
            f"| {result.cell} | {stats.get('jobs', 1)} | {stats.get('transients', 0)} "
            f"| {stats.get('cache_hits', 0)} "
            f"| {stats.get('model_loads', 0)} | {'' if maximum is None else f'{maximum * 1e15:.2f}'} "
            f"| {stats.get('seconds', 0.0):.1f} | {_seconds(cpu.get(result.cell))} "
            f"| {'yes' if result.cell in written else 'no'} |")
    lines.append("")
    spent = "" if total_cpu is None else f" and {total_cpu:.1f} CPU-seconds of jobs (ngspice included)"
    lines.append(f"In all, {total_transients} transients and {total_loads} model loads ran in "
                 f"{seconds:.1f} s of wall time{spent}, with a peak resident memory of "
                 f"{peak_memory_mb():.0f} MB for one process.")
    lines.append("")

    # jobs
    lines += ["## 2 Jobs", "",
              "A job is a whole cell, or one arc of a split cell with all its side states. "
              "The table below gives each job in the order of the plan.", ""]
    lines.append("| Job | Transients | Points reused | Model loads | Time (s) | CPU time (s) |")
    lines.append("|---|---|---|---|---|---|")
    for _, job in finished:
        stats = job.stats
        lines.append(f"| {job.label} | {stats.get('transients', 0)} | {stats.get('cache_hits', 0)} "
                     f"| {stats.get('model_loads', 0)} | {stats.get('seconds', 0.0):.1f} "
                     f"| {_seconds(stats.get('cpu_seconds'))} |")
    lines.append("")

    # refinement
    lines += ["## 3 Refinement", "",
              "The table below gives each arc's final grid and its worst error between grid "
              "points, as a share of the bound of 5% or 2 ps, for the Liberty tables (loads up "
              "to max_capacitance) and for every ladder time of every side state (every load "
              "of the threshold model). Skipped midpoints are those of cells that had met the rule "
              "twice along every axis that their splits moved, which were not simulated.", ""]
    lines.append("| Cell | Arc | Slews | Loads | Model loads | Rounds | Skipped midpoints | Liberty share "
                 "| Where | Ladder share | Where |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        for item in result.stats.get("refinement", []):
            lines.append(f"| {result.cell} | {item['arc']} | {item['slews']} | {item['loads']} "
                         f"| {item['model_loads']} | {item['rounds']} | {item.get('skipped_centres', 0)} "
                         f"| {item['worst_ratio']:.2f} | {item['where']} "
                         f"| {item['ladder_ratio']:.2f} | {item['ladder_where']} |")
    lines.append("")

    # cost by cause
    lines += ["## 4 Transients by cause", "",
              "The table below counts the transients that each cell's refinement ran, by the cause of "
              "the point that needed them. A point of a split row or column counts for the table and "
              "load interval whose miss asked for the split. Other transients are those of the maximum "
              "load search, and points taken from the cache are not counted.", ""]
    lines.append("| Cell | " + " | ".join(CAUSE_TITLES[cause] for cause in CAUSES) + " | Other | Total |")
    lines.append("|---|" + "---|" * (len(CAUSES) + 2))
    for result in results:
        spent = dict.fromkeys(CAUSES, 0)
        for item in result.stats.get("refinement", []):
            for cause in CAUSES:
                spent[cause] += item.get("transients", {}).get(cause, 0)
        total = result.stats.get("transients", 0)
        lines.append(f"| {result.cell} | " + " | ".join(str(spent[cause]) for cause in CAUSES)
                     + f" | {total - sum(spent.values())} | {total} |")
    lines.append("")

    # left out
    lines += ["## 5 Left out", ""]
    if left_out is None:
        lines += ["No left-out list was read, so the threshold models carry no left-out rows.", ""]
    else:
        lines += [f"The left-out list {left_out} was read, and its playback and wave rows of each cell at "
                  f"{corner.name} are written into that cell's threshold model.", ""]
    whole = [(result.cell, miss.arc, miss.reason) for result in results if result.cell not in written
             for miss in result.misses if miss.edge is None]
    whole += [(result.cell, "", failure) for result in results if result.cell not in written
              for failure in result.failures]
    ladders = [(result.cell, miss.arc, miss.edge, miss.reason) for result in results if result.cell in written
               for miss in result.misses if miss.edge is not None]
    if whole:
        lines += ["The cells below were left out of the corner whole, with no Liberty file, threshold model or "
                  "Verilog model, so the corner library does not hold them. Sign-off needs the pending row "
                  "given for each.", "",
                  "| Cell | Arc | Reason | Pending row |", "|---|---|---|---|"]
        lines += [f"| {cell} | {arc} | {reason} | yoke:liberty:{cell}/{corner.name}/present |"
                  for cell, arc, reason in whole]
        lines.append("")
    if ladders:
        lines += ["The side states and edges below were marked as left out of the threshold model.", "",
                  "| Cell | Side state | Edge | Reason |", "|---|---|---|---|"]
        lines += [f"| {cell} | {arc} | {edge} | {reason} |" for cell, arc, edge, reason in ladders]
        lines.append("")
    if not whole and not ladders:
        lines += ["Nothing was left out.", ""]
    lines.append("The corner library was " + (f"written to {corner_library.name}." if corner_library
                                              else f"not written, because {library_reason}."))
    path.write_text("\n".join(lines) + "\n")
