"""Branch descriptions: the data a BBL cell is made from.

A cell is parallel branches of series devices. Pull-up branches run from
VPWR to the output, pull-down branches from VGND to the output; devices in
a branch are listed from the rail side. Widths are given for drive 1.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

CELL_DIR = Path(__file__).parent / "cells"
PREFIX = "ovis"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    gate: str
    w: float


@dataclass(frozen=True)
class Branch:
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                      # "bbl", "tap" or "fill"
    doc: str
    inputs: tuple[str, ...] = ()
    output: str | None = None
    function: str | None = None
    never: tuple[str, ...] = ()
    drives: tuple[int, ...] = (1,)
    pullup: tuple[Branch, ...] = ()
    pulldown: tuple[Branch, ...] = ()
    width_sites: int | None = None  # fill cells only
    source: Path | None = field(default=None, compare=False)

    def lib_name(self, drive: int) -> str:
        return f"{PREFIX}_{self.name}_{drive}"

    @property
    def supplies(self) -> tuple[str, ...]:
        return ("VGND", "VNB", "VPB", "VPWR") if self.kind == "bbl" else ("VGND", "VPWR")

    def evaluate(self, values: dict[str, int]) -> int:
        """Value of `function` (Liberty syntax: ! & | ^ and parentheses)."""
        return _eval(self.function, values)

    def legal(self, values: dict[str, int]) -> bool:
        return not any(_eval(expr, values) for expr in self.never)

    def vectors(self) -> list[dict[str, int]]:
        """Every legal input vector, in binary order of `inputs`."""
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            v = dict(zip(self.inputs, bits))
            if self.legal(v):
                out.append(v)
        return out

    def sensitizations(self, pin: str) -> list[dict[str, int]]:
        """Side-input values under which `pin` alone toggles the output,
        keeping both end vectors legal."""
        found = []
        others = [p for p in self.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            lo, hi = {**side, pin: 0}, {**side, pin: 1}
            if self.legal(lo) and self.legal(hi) and self.evaluate(lo) != self.evaluate(hi):
                found.append(side)
        return found


def _eval(expr: str, values: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = {k: bool(v) for k, v in values.items()}
    for tok in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", py):
        if tok not in names and tok not in ("not", "and", "or"):
            raise DescriptionError(f"expression {expr!r} names unknown pin {tok!r}")
    return int(bool(eval(py, {"__builtins__": {}}, names)))  # noqa: S307 - names are checked above


def _branches(data: dict, key: str, path: Path) -> tuple[Branch, ...]:
    out = []
    for i, b in enumerate(data.get(key, [])):
        devs = b.get("devices")
        if not devs:
            raise DescriptionError(f"{path.name}: {key}[{i}] has no devices")
        items = []
        for d in devs:
            if set(d) != {"gate", "w"}:
                raise DescriptionError(f"{path.name}: {key}[{i}] device {d} must have exactly gate and w")
            if not isinstance(d["w"], (int, float)) or d["w"] <= 0:
                raise DescriptionError(f"{path.name}: {key}[{i}] device {d['gate']} has width {d['w']!r}")
            items.append(Device(str(d["gate"]), float(d["w"])))
        out.append(Branch(tuple(items)))
    return tuple(out)


def parse(path: Path) -> Cell:
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(f"{path.name}: not valid TOML ({e})") from None
    head = data.get("cell")
    if not isinstance(head, dict) or "name" not in head:
        raise DescriptionError(f"{path.name}: missing [cell] name")
    name = head["name"]
    if not NAME.match(name):
        raise DescriptionError(f"{path.name}: cell name {name!r} is not a plain identifier")
    kind = head.get("kind", "bbl")
    drives = tuple(head.get("drives", [1]))
    if not drives or any(not isinstance(d, int) or d < 1 for d in drives):
        raise DescriptionError(f"{path.name}: drives must be positive integers, got {drives}")
    if kind == "tap":
        return Cell(name=name, kind=kind, doc=head.get("doc", ""), drives=drives, source=path)
    if kind == "fill":
        sites = head.get("width_sites")
        if not isinstance(sites, int) or sites < 1:
            raise DescriptionError(f"{path.name}: a fill cell needs width_sites, a positive integer")
        return Cell(name=name, kind=kind, doc=head.get("doc", ""), drives=drives, width_sites=sites, source=path)
    if kind != "bbl":
        raise DescriptionError(f"{path.name}: unknown cell kind {kind!r}")
    inputs = tuple(head.get("inputs", []))
    output = head.get("output")
    if not inputs or not output:
        raise DescriptionError(f"{path.name}: a BBL cell needs inputs and output")
    cell = Cell(
        name=name, kind=kind, doc=head.get("doc", ""), inputs=inputs, output=output,
        function=head.get("function"), never=tuple(head.get("never", [])), drives=drives,
        pullup=_branches(data, "pullup", path), pulldown=_branches(data, "pulldown", path), source=path,
    )
    if not cell.pullup or not cell.pulldown:
        raise DescriptionError(f"{path.name}: needs at least one pullup and one pulldown branch")
    gates = {d.gate for b in cell.pullup + cell.pulldown for d in b.devices}
    if gates - set(inputs):
        raise DescriptionError(f"{path.name}: gates {sorted(gates - set(inputs))} are not inputs")
    if set(inputs) - gates:
        raise DescriptionError(f"{path.name}: inputs {sorted(set(inputs) - gates)} drive no gate")
    if not cell.function:
        raise DescriptionError(f"{path.name}: a BBL cell needs a function")
    _check_networks(cell, path)
    return cell


def _conducts(branches: tuple[Branch, ...], values: dict[str, int], on: int) -> bool:
    return any(all(values[d.gate] == on for d in b.devices) for b in branches)


def _check_networks(cell: Cell, path: Path) -> None:
    """The branches must compute `function` on every legal vector."""
    for v in cell.vectors():
        up = _conducts(cell.pullup, v, 0)
        down = _conducts(cell.pulldown, v, 1)
        want = cell.evaluate(v)
        if up == down or int(up) != want:
            raise DescriptionError(
                f"{path.name}: branches give {'X' if up == down else int(up)} but function gives {want} at {v}")


@cache
def load(name: str) -> Cell:
    path = CELL_DIR / f"{name}.toml"
    if not path.exists():
        raise DescriptionError(f"no cell description {path}")
    return parse(path)


def all_cells() -> list[Cell]:
    return [load(p.stem) for p in sorted(CELL_DIR.glob("*.toml"))]
