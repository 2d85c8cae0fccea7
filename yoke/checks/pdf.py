# ---------------------------------------------------------------------------
# pdf.py
# Datasheet read back with pdftotext
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from ..datasheet import SECTIONS
from ..errors import YokeError


class PdfError(YokeError):
    pass


def page_texts(path: Path) -> list[str]:
    """Text of each page, as pdftotext reads it."""
    path = Path(path)
    if not path.is_file():
        raise PdfError(f"datasheet {path} not found; run yoke sheet BUILD --ro NETLIST first")
    tool = shutil.which("pdftotext")
    if tool is None:
        raise PdfError("pdftotext not found; install poppler-utils (apt-get install -y poppler-utils)")
    result = subprocess.run([tool, "-layout", str(path), "-"], capture_output=True, text=True)
    if result.returncode != 0:
        raise PdfError(f"pdftotext cannot read {path}: {result.stderr.strip() or f'status {result.returncode}'}")

    # pdftotext ends every page with a form feed, so the last piece is empty
    pages = result.stdout.split("\f")
    if pages and not pages[-1].strip():
        pages = pages[:-1]
    if not pages:
        raise PdfError(f"{path} holds no page")
    return pages


def misses(pages: list[str]) -> list[str]:
    """Section titles that no page holds, and pages without text."""
    found = []
    whole = " ".join(" ".join(page.split()) for page in pages)
    for number, title in enumerate(SECTIONS, start=1):
        if f"{number} {title}" not in whole:
            found.append(f"section {number} {title} is missing")
    for number, page in enumerate(pages, start=1):
        if not page.strip():
            found.append(f"page {number} holds no text")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yoke.checks.pdf",
                                     description="Datasheet read back: every section title and no empty page")
    parser.add_argument("pdf", type=Path, help="datasheet, such as build/sheet/datasheet.pdf")
    arguments = parser.parse_args(argv)
    try:
        pages = page_texts(arguments.pdf)
    except PdfError as error:
        print(f"pdf: {error}")
        return 1
    found = misses(pages)
    for miss in found:
        print(f"pdf: {arguments.pdf}: {miss}")
    print(f"pdf: {arguments.pdf}: {len(pages)} pages, {len(SECTIONS) - sum('section' in miss for miss in found)} "
          f"of {len(SECTIONS)} section titles, {sum('page' in miss for miss in found)} empty pages")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
