# ---------------------------------------------------------------------------
# errors.py
# Base error class of the yoke package
# ---------------------------------------------------------------------------

from __future__ import annotations


class YokeError(Exception):
    """Every error that Yoke raises on purpose derives from this class."""
