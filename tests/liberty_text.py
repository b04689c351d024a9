"""Editing a Liberty file's text for damaged copies: the span of a group."""
from __future__ import annotations


def span(text: str, head: str, start: int = 0, stop: int | None = None) -> tuple[int, int]:
    """Start and end (after its closing brace and newline) of the first group
    whose header line holds `head`, searched in text[start:stop]."""
    i = text.index(head, start, len(text) if stop is None else stop)
    i = text.rindex("\n", 0, i) + 1
    depth, j = 0, text.index("{", i)
    while True:
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return i, text.index("\n", j) + 1
        j += 1
