"""Input states found by brute force over every input vector the cell's
description calls legal: which side states let a pin toggle each output
(and with which sense), which leave every output still, which outputs one
edge toggles."""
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
    """(side, {output: (lo, hi)}) for every legal toggle of `pin`."""
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = {**side, pin: 0}, {**side, pin: 1}
        if cell.legal(lo) and cell.legal(hi):
            yield tuple(side.items()), {o: (cell.evaluate(lo, o), cell.evaluate(hi, o)) for o in cell.outputs}


def sensitizing(cell, pin: str, output: str | None = None) -> dict[str, list[State]]:
    """timing_sense -> side states under which `pin` alone moves `output`
    (the first output if None)."""
    output = output or cell.outputs[0]
    out: dict[str, list[State]] = {}
    for side, v in _sides(cell, pin):
        lo, hi = v[output]
        if lo != hi:
            out.setdefault("positive_unate" if hi > lo else "negative_unate", []).append(side)
    return out


def still(cell, pin: str) -> list[State]:
    """Side states under which an edge on `pin` leaves every output still."""
    return [side for side, v in _sides(cell, pin) if all(lo == hi for lo, hi in v.values())]


def moved(cell, pin: str, side: State) -> list[str]:
    """The outputs an edge on `pin` toggles under `side`, in the cell's output order."""
    values = dict(side)
    lo, hi = {**values, pin: 0}, {**values, pin: 1}
    return [o for o in cell.outputs if cell.evaluate(lo, o) != cell.evaluate(hi, o)]


def most_moved(cell, pin: str, states: list[State]) -> int:
    """The most outputs an edge on `pin` toggles over `states`: a cycle of
    an arc's edges switches that many loads in its worst state."""
    return max(len(moved(cell, pin, s)) for s in states)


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


def parse_cover(text: str, inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """A sum of products (`B&!C|!B&C`, as the Liberty's `when` of a pin
    with both senses) as one dict of pin values per product."""
    return [parse_when(term, inputs) for term in text.split("|")]


def in_cover(cover: list[dict[str, int]], values: dict[str, int], pin: str | None = None) -> bool:
    """Whether `values` (the pin itself left out) satisfy some product."""
    return any(all(values.get(p, v) == v for p, v in term.items() if p != pin) for term in cover)


def state_of(values: dict[str, int], inputs: tuple[str, ...], pin: str | None = None) -> State:
    return tuple((p, values[p]) for p in inputs if p != pin and p in values)
