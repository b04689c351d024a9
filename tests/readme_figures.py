"""Figures the README quotes, read back from its text, for the tests that
hold each to its source (reports, the block's netlist, the Liberty, the
routed block's tools). A pattern that does not match exactly once is an
error: a sentence reworded without its test is caught, not skipped."""
from __future__ import annotations

import re
from pathlib import Path

README = Path(__file__).resolve().parents[1] / "README.md"


def text() -> str:
    return README.read_text()


def figures(pattern: str, source: str | None = None) -> tuple[str, ...]:
    """The groups of the one match of the regular expression `pattern` (a
    space in it matches any run of spaces and line breaks) in the README (or
    `source`)."""
    body = text() if source is None else source
    pat = re.compile(pattern.replace(" ", r"\s+"))
    hits = list(pat.finditer(body))
    assert len(hits) == 1, f"README: {len(hits)} matches of {pattern!r} (want exactly one)"
    return hits[0].groups()


def floats(pattern: str, source: str | None = None) -> list[float]:
    return [float(x) for x in figures(pattern, source)]


NUM = r"([-\d.]+)"
