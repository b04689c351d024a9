"""Input states found by brute force over every input vector the cell's
description calls legal: which side states let a pin toggle the output
(and with which sense), which leave the output still."""
from __future__ import annotations

import itertools
import re

State = tuple[tuple[str, int], ...]   # side inputs, in the cell's input order


def legal_vectors(cell) -> list[dict[str, int]]:
    out = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        if cell.legal(v):
            out.append(v)
    return out


def _sides(cell, pin: str):
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = {**side, pin: 0}, {**side, pin: 1}
        if cell.legal(lo) and cell.legal(hi):
            yield tuple(side.items()), cell.evaluate(lo), cell.evaluate(hi)


def sensitizing(cell, pin: str) -> dict[str, list[State]]:
    """timing_sense -> side states under which `pin` alone moves the output."""
    out: dict[str, list[State]] = {}
    for side, lo, hi in _sides(cell, pin):
        if lo != hi:
            out.setdefault("positive_unate" if hi > lo else "negative_unate", []).append(side)
    return out


def still(cell, pin: str) -> list[State]:
    """Side states under which an edge on `pin` leaves the output still."""
    return [side for side, lo, hi in _sides(cell, pin) if lo == hi]


def when_text(state: State) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state)


def parse_when(text: str, inputs: tuple[str, ...]) -> dict[str, int]:
    """A product of literals (`A&!B`, `A & !B`, `A*B'` is not Liberty) as pin values."""
    out = {}
    for lit in filter(None, (x.strip() for x in text.split("&"))):
        m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", lit)
        if not m or m.group(2) not in inputs:
            raise ValueError(f"when {text!r}: {lit!r} is not a literal of an input ({', '.join(inputs)})")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def state_of(values: dict[str, int], inputs: tuple[str, ...], pin: str | None = None) -> State:
    return tuple((p, values[p]) for p in inputs if p != pin and p in values)
