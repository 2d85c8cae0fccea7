# ---------------------------------------------------------------------------
# test_pdf_check.py
# Datasheet read back with pdftotext
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from matplotlib.backends.backend_pdf import PdfPages
from matplotlib.figure import Figure

from yoke.checks.pdf import PdfError, main, misses, page_texts
from yoke.datasheet import SECTIONS


def pdf_of(path: Path, pages: list[str]) -> Path:
    with PdfPages(path) as document:
        for text in pages:
            figure = Figure(figsize=(8.27, 11.69))
            if text:
                figure.text(0.1, 0.9, text)
            document.savefig(figure)
    return path


def titles() -> list[str]:
    return [f"{number} {title}" for number, title in enumerate(SECTIONS, start=1)]


def test_every_title_on_a_page_of_its_own_passes(tmp_path, capsys):
    path = pdf_of(tmp_path / "sheet.pdf", titles())
    assert misses(page_texts(path)) == []
    assert main([str(path)]) == 0
    assert "6 pages, 6 of 6 section titles, 0 empty pages" in capsys.readouterr().out


@pytest.mark.parametrize("missing", range(len(SECTIONS)))
def test_missing_section_title_fails(tmp_path, missing):
    pages = [title for number, title in enumerate(titles()) if number != missing]
    found = misses(page_texts(pdf_of(tmp_path / "sheet.pdf", pages)))
    assert found == [f"section {titles()[missing]} is missing"]


def test_title_without_its_number_is_missing(tmp_path):
    pages = titles()
    pages[2] = SECTIONS[2]
    assert misses(page_texts(pdf_of(tmp_path / "sheet.pdf", pages))) == [f"section {titles()[2]} is missing"]


def test_empty_page_fails(tmp_path, capsys):
    path = pdf_of(tmp_path / "sheet.pdf", titles()[:3] + [""] + titles()[3:])
    assert misses(page_texts(path)) == ["page 4 holds no text"]
    assert main([str(path)]) == 1
    assert "page 4 holds no text" in capsys.readouterr().out


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    with pytest.raises(PdfError, match="not found"):
        page_texts(tmp_path / "none.pdf")
    garbled = tmp_path / "garbled.pdf"
    garbled.write_text("%PDF-1.4 not a document\n")
    with pytest.raises(PdfError, match="cannot read|holds no page"):
        page_texts(garbled)
    assert main([str(garbled)]) == 1
