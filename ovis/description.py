"""Cell descriptions: the data a cell is made from.

A logic cell is an ordered list of stages. Each stage drives one node, its
`output`, through a pull-up network from VPWR and a pull-down network from
VGND. A network is a series-parallel tree of devices:

    { gate = "C1", w = 1.00 }                       one device, W um at drive 1
    { series = [ ... ] }                            members in series, rail side first
    { parallel = [ ... ] }                          members joined at both ends

A gate is a cell input or the output of an earlier stage. A stage may say
`branch_based = true` (parallel branches of series devices, no node shared
between branches: Neve et al.'s BBL) and the parser checks that it is. A
stage with `scales_with_drive = false` keeps its x1 widths at every drive
(a cell whose drive is its output stages only). A
stage with `clocked = true` may leave its node floating (it holds its
charge); every other stage must be complementary: on every legal vector
exactly one of its networks conducts.

The older form, `[[pullup]]` and `[[pulldown]]` lists of branches with
`devices` listed from the rail side, is read as one branch-based stage
driving the cell's output.

Combinational cells give `function` (one output) or a `[cell.function]`
table (several outputs) in Liberty syntax; the parser evaluates the stages
switch by switch on every legal vector and compares. A cell with clocked
stages is a flop: it names its `clock` and gives `[cell.next_state]`, the
value each output takes at the rising clock edge; the parser runs a clock
cycle for every legal data vector, from an unknown state, and checks the
outputs take it then hold while the clock is high and while it is low.

Port order. Every view and netlist lists a cell's ports in one order,
`Cell.ports`: the inputs in description order, then the outputs in
description order, then VPWR VGND VPB VNB (logic cells); a tap or a filler
has VPWR VGND. The hand CDL's `.subckt` line, the Verilog module header,
the generator's pin labels (Magic's extracted `.subckt` line follows the
order of the labels in the GDS) and every deck that instantiates a cell by
position take it from here; the cell's LVS fails on any other order.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path
from typing import Union

CELL_DIR = Path(__file__).parent / "cells"
PREFIX = "ovis"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
RAILS = ("VPWR", "VGND")
# Supply pins in port order: a tap or filler has the rails, a logic cell its wells too.
SUPPLIES = {"logic": ("VPWR", "VGND", "VPB", "VNB"), "tap": RAILS, "fill": RAILS}


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    gate: str
    w: float


@dataclass(frozen=True)
class Series:
    parts: tuple          # rail side first


@dataclass(frozen=True)
class Parallel:
    parts: tuple


Network = Union[Device, Series, Parallel]


@dataclass(frozen=True)
class Stage:
    output: str
    pullup: Network
    pulldown: Network
    branch_based: bool = False
    clocked: bool = False
    scales: bool = True           # widths grow with the drive (False: the x1 widths at every drive)

    def drive_scale(self, drive: int) -> int:
        return drive if self.scales else 1


@dataclass(frozen=True)
class Branch:
    """One branch of a branch-based stage: series devices, rail side first."""
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                      # "logic", "tap" or "fill"
    doc: str
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    functions: tuple[tuple[str, str], ...] = ()    # (output, expression)
    never: tuple[str, ...] = ()
    drives: tuple[int, ...] = (1,)
    stages: tuple[Stage, ...] = ()
    clock: str | None = None
    next_state: tuple[tuple[str, str], ...] = ()
    width_sites: int | None = None  # fill cells only
    source: Path | None = field(default=None, compare=False)

    def lib_name(self, drive: int) -> str:
        return f"{PREFIX}_{self.name}_{drive}"

    @property
    def output(self) -> str | None:
        return self.outputs[0] if self.outputs else None

    @property
    def function(self) -> str | None:
        return dict(self.functions).get(self.output) if self.functions else None

    @property
    def sequential(self) -> bool:
        return self.clock is not None

    @property
    def internal(self) -> tuple[str, ...]:
        """Stage outputs that are not cell outputs."""
        return tuple(s.output for s in self.stages if s.output not in self.outputs)

    @property
    def supplies(self) -> tuple[str, ...]:
        """Supply pins in port order."""
        return SUPPLIES[self.kind]

    @property
    def ports(self) -> tuple[str, ...]:
        """The one port order of every view and positional netlist (module doc)."""
        return (*self.inputs, *self.outputs, *self.supplies)

    def evaluate(self, values: dict[str, int], output: str | None = None) -> int:
        """Value of an output's function (Liberty syntax: ! & | ^ and parentheses)."""
        return _eval(dict(self.functions)[output or self.output], values)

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

    def devices(self) -> list[tuple[str, str, Device]]:
        """Every device as (stage output, "p" or "n", device), in description order."""
        out = []
        for s in self.stages:
            for kind, net in (("p", s.pullup), ("n", s.pulldown)):
                out += [(s.output, kind, d) for d in leaves(net)]
        return out


# ------------------------------------------------------------- networks
def leaves(net: Network) -> list[Device]:
    if isinstance(net, Device):
        return [net]
    return [d for p in net.parts for d in leaves(p)]


def conducts(net: Network, values: dict, on: int):
    """True, False, or None (unknown) for a network whose devices are on
    when their gate is `on`; unknown gates give unknown devices."""
    if isinstance(net, Device):
        v = values.get(net.gate)
        return None if v is None else v == on
    results = [conducts(p, values, on) for p in net.parts]
    if isinstance(net, Series):
        if any(r is False for r in results):
            return False
        return None if any(r is None for r in results) else True
    if any(r is True for r in results):
        return True
    return None if any(r is None for r in results) else False


def branches(net: Network) -> tuple[Branch, ...] | None:
    """The network as parallel branches of series devices with no shared
    node, or None if it is not of that form."""
    def chain(n):
        if isinstance(n, Device):
            return (n,)
        if isinstance(n, Series) and all(isinstance(p, Device) for p in n.parts):
            return tuple(n.parts)
        return None
    parts = net.parts if isinstance(net, Parallel) else (net,)
    out = []
    for p in parts:
        c = chain(p)
        if c is None:
            return None
        out.append(Branch(c))
    return tuple(out)


def show(net: Network) -> str:
    """The network in the paper's notation: - for series, || for parallel."""
    if isinstance(net, Device):
        return f"{net.gate} {net.w:g}"
    sep = " - " if isinstance(net, Series) else " || "
    return "(" + sep.join(show(p) for p in net.parts) + ")"


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()])|(\S))")


def _eval(expr: str, values: dict[str, int]) -> int:
    """Liberty's boolean syntax by recursive descent: ! binds tightest,
    then ^, then &, then |; each binary operator is left-associative (a
    Python rewrite would read A ^ B ^ C as a chained comparison)."""
    toks = []
    for name, op, bad in _TOKEN.findall(expr):
        if bad:
            raise DescriptionError(f"expression {expr!r} has an unknown character {bad!r}")
        toks.append(name or op)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take() if peek() is not None else None
        if t == "!":
            return not atom()
        if t == "(":
            v = level(0)
            if peek() != ")":
                raise DescriptionError(f"expression {expr!r} has an unclosed parenthesis")
            take()
            return v
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise DescriptionError(f"expression {expr!r} is malformed near {t!r}")
        if t not in values:
            raise DescriptionError(f"expression {expr!r} names unknown pin {t!r}")
        return bool(values[t])

    ops = ("|", "&", "^")

    def level(k):
        if k == len(ops):
            return atom()
        v = level(k + 1)
        while peek() == ops[k]:
            take()
            w = level(k + 1)
            v = (v or w) if ops[k] == "|" else (v and w) if ops[k] == "&" else (v != w)
        return v

    v = level(0)
    if peek() is not None:
        raise DescriptionError(f"expression {expr!r} is malformed near {peek()!r}")
    return int(v)


# --------------------------------------------------------------- parsing
def _network(node, where: str, path: Path) -> Network:
    if isinstance(node, dict) and set(node) == {"gate", "w"}:
        w = node["w"]
        if not isinstance(w, (int, float)) or isinstance(w, bool) or w <= 0:
            raise DescriptionError(f"{path.name}: {where}: device {node['gate']} has width {w!r}")
        if not isinstance(node["gate"], str) or not NAME.match(node["gate"]):
            raise DescriptionError(f"{path.name}: {where}: gate {node['gate']!r} is not a plain name")
        return Device(node["gate"], float(w))
    if isinstance(node, dict) and len(node) == 1 and next(iter(node)) in ("series", "parallel"):
        key, parts = next(iter(node.items()))
        if not isinstance(parts, list) or not parts:
            raise DescriptionError(f"{path.name}: {where}: {key} needs a non-empty list")
        made = tuple(_network(p, f"{where}.{key}[{i}]", path) for i, p in enumerate(parts))
        if len(made) == 1:
            return made[0]
        return Series(made) if key == "series" else Parallel(made)
    raise DescriptionError(f"{path.name}: {where}: {node!r} is neither a device {{gate, w}} "
                           "nor a {series = [...]} or {parallel = [...]}")


def _legacy(data: dict, key: str, path: Path) -> Network | None:
    items = data.get(key, [])
    if not items:
        return None
    parts = []
    for i, b in enumerate(items):
        devs = b.get("devices")
        if not devs:
            raise DescriptionError(f"{path.name}: {key}[{i}] has no devices")
        for d in devs:
            if set(d) != {"gate", "w"}:
                raise DescriptionError(f"{path.name}: {key}[{i}] device {d} must have exactly gate and w")
        parts.append({"series": devs})
    return _network({"parallel": parts}, key, path)


def _stages(data: dict, outputs: tuple[str, ...], path: Path) -> tuple[Stage, ...]:
    if "stage" in data and ("pullup" in data or "pulldown" in data):
        raise DescriptionError(f"{path.name}: give either [[stage]] or [[pullup]]/[[pulldown]], not both")
    if "stage" not in data:
        up, down = _legacy(data, "pullup", path), _legacy(data, "pulldown", path)
        if up is None or down is None:
            raise DescriptionError(f"{path.name}: needs at least one pullup and one pulldown branch")
        return (Stage(outputs[0] if outputs else "Y", up, down, branch_based=True),)
    out = []
    for i, s in enumerate(data["stage"]):
        where = f"stage {i + 1}"
        if not isinstance(s, dict) or not isinstance(s.get("output"), str):
            raise DescriptionError(f"{path.name}: {where} needs an output node name")
        extra = set(s) - {"output", "pullup", "pulldown", "branch_based", "clocked", "scales_with_drive", "doc"}
        if extra:
            raise DescriptionError(f"{path.name}: {where} ({s['output']}) has unknown keys {sorted(extra)}")
        where = f"stage {i + 1} ({s['output']})"
        if "pullup" not in s or "pulldown" not in s:
            raise DescriptionError(f"{path.name}: {where} needs a pullup and a pulldown network")
        out.append(Stage(s["output"], _network(s["pullup"], f"{where} pullup", path),
                         _network(s["pulldown"], f"{where} pulldown", path),
                         bool(s.get("branch_based", False)), bool(s.get("clocked", False)),
                         _flag(s, "scales_with_drive", True, where, path)))
    return tuple(out)


def _flag(s: dict, key: str, default: bool, where: str, path: Path) -> bool:
    value = s.get(key, default)
    if not isinstance(value, bool):
        raise DescriptionError(f"{path.name}: {where}: {key} must be true or false, not {value!r}")
    return value


def _expressions(head: dict, key: str, outputs: tuple[str, ...], path: Path) -> tuple[tuple[str, str], ...]:
    value = head.get(key)
    if value is None:
        return ()
    if isinstance(value, str):
        if len(outputs) != 1:
            raise DescriptionError(f"{path.name}: a cell with outputs {list(outputs)} gives {key} as a table")
        return ((outputs[0], value),)
    if not isinstance(value, dict) or set(value) != set(outputs):
        raise DescriptionError(f"{path.name}: [cell.{key}] must give exactly the outputs {list(outputs)}")
    return tuple((o, value[o]) for o in outputs)


def parse(path: Path) -> Cell:
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(f"{path.name}: not valid TOML ({e})") from None
    head = data.get("cell")
    if not isinstance(head, dict) or "name" not in head:
        raise DescriptionError(f"{path.name}: missing [cell] name")
    name = head["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise DescriptionError(f"{path.name}: cell name {name!r} is not a plain identifier")
    kind = head.get("kind", "logic")
    kind = "logic" if kind == "bbl" else kind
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
    if kind != "logic":
        raise DescriptionError(f"{path.name}: unknown cell kind {kind!r}")
    inputs = tuple(head.get("inputs", []))
    outputs = head.get("outputs", [head["output"]] if "output" in head else [])
    outputs = tuple(outputs)
    if not inputs or not outputs:
        raise DescriptionError(f"{path.name}: a logic cell needs inputs and outputs")
    for n in inputs + outputs:
        if not isinstance(n, str) or not NAME.match(n) or n in RAILS:
            raise DescriptionError(f"{path.name}: pin {n!r} is not a plain signal name")
    if len(set(inputs + outputs)) != len(inputs + outputs):
        raise DescriptionError(f"{path.name}: a pin is named twice in {list(inputs + outputs)}")
    stages = _stages(data, outputs, path)
    cell = Cell(name=name, kind=kind, doc=head.get("doc", ""), inputs=inputs, outputs=outputs,
                functions=_expressions(head, "function", outputs, path), never=tuple(head.get("never", [])),
                drives=drives, stages=stages, clock=head.get("clock"),
                next_state=_expressions(head, "next_state", outputs, path), source=path)
    _check_structure(cell, path)
    if cell.sequential:
        _check_flop(cell, path)
    else:
        if not cell.functions:
            raise DescriptionError(f"{path.name}: a logic cell needs a function")
        _check_function(cell, path)
    return cell


def _check_structure(cell: Cell, path: Path) -> None:
    known = set(cell.inputs)
    used: set[str] = set()
    for i, s in enumerate(cell.stages):
        where = f"stage {i + 1} ({s.output})"
        if s.output in known or s.output in RAILS:
            raise DescriptionError(f"{path.name}: {where} drives {s.output}, which is already an input or a stage output")
        for kind, net in (("pullup", s.pullup), ("pulldown", s.pulldown)):
            gates = {d.gate for d in leaves(net)}
            if gates - known:
                bad = sorted(gates - known)
                if all(g in set(cell.inputs) | {t.output for t in cell.stages} for g in bad):
                    raise DescriptionError(f"{path.name}: {where} {kind}: gates {bad} are outputs of this or a later stage")
                raise DescriptionError(f"{path.name}: gates {bad} are not inputs")
            used |= gates
            if s.branch_based and branches(net) is None:
                raise DescriptionError(f"{path.name}: {where} says branch_based but its {kind} {show(net)} "
                                       "shares a node between branches")
        known.add(s.output)
    if set(cell.inputs) - used:
        raise DescriptionError(f"{path.name}: inputs {sorted(set(cell.inputs) - used)} drive no gate")
    missing = [o for o in cell.outputs if o not in {s.output for s in cell.stages}]
    if missing:
        raise DescriptionError(f"{path.name}: outputs {missing} are driven by no stage")
    dangling = [s.output for s in cell.stages if s.output not in cell.outputs and s.output not in used]
    if dangling:
        raise DescriptionError(f"{path.name}: stage outputs {dangling} drive no gate and are not cell outputs")
    if cell.clock is not None:
        if cell.clock not in cell.inputs:
            raise DescriptionError(f"{path.name}: clock {cell.clock!r} is not an input")
        if not cell.next_state:
            raise DescriptionError(f"{path.name}: a flop needs [cell.next_state]")
    elif any(s.clocked for s in cell.stages):
        raise DescriptionError(f"{path.name}: clocked stages need a clock input named in [cell] clock")


def _settle(cell: Cell, values: dict, state: dict, path: Path, vector: dict) -> dict:
    """One pass through the stages in order; a clocked stage with neither
    network on keeps `state`. Returns the node values."""
    v = dict(values)
    for i, s in enumerate(cell.stages):
        up, down = conducts(s.pullup, v, 0), conducts(s.pulldown, v, 1)
        where = f"stage {i + 1} ({s.output})"
        if up is True and down is True:
            raise DescriptionError(f"{path.name}: {where}: both networks conduct at {vector}")
        if up is True:
            v[s.output] = 1
        elif down is True:
            v[s.output] = 0
        elif up is False and down is False:
            if not s.clocked:
                raise DescriptionError(f"{path.name}: {where}: neither network conducts at {vector}")
            v[s.output] = state.get(s.output)
        else:
            v[s.output] = None
    return v


def _check_function(cell: Cell, path: Path) -> None:
    """The stages must compute each function on every legal vector."""
    for vec in cell.vectors():
        got = _settle(cell, vec, {}, path, vec)
        for o, _ in cell.functions:
            want = cell.evaluate(vec, o)
            if got[o] != want:
                raise DescriptionError(
                    f"{path.name}: stages give {o}={'X' if got[o] is None else got[o]} but function gives {want} at {vec}")


def _check_flop(cell: Cell, path: Path) -> None:
    """From an unknown state, clock low then high with each legal data
    vector: each output must take next_state at the edge, and hold while the
    data change with the clock high and then low."""
    clk = cell.clock
    data = [p for p in cell.inputs if p != clk]
    vecs = [dict(zip(data, bits)) for bits in itertools.product((0, 1), repeat=len(data))]
    vecs = [v for v in vecs if cell.legal({**v, clk: 0}) and cell.legal({**v, clk: 1})]
    for vec in vecs:
        state: dict = {}
        for level in (0, 1):
            state = _settle(cell, {**vec, clk: level}, state, path, {**vec, clk: level})
        want = {o: _eval(e, vec) for o, e in cell.next_state}
        for o, w in want.items():
            if state[o] != w:
                raise DescriptionError(f"{path.name}: flop gives {o}={'X' if state[o] is None else state[o]} "
                                       f"after the clock edge with {vec}, next_state gives {w}")
        for level in (1, 0):
            for other in vecs:
                state = _settle(cell, {**other, clk: level}, state, path, {**other, clk: level})
                for o, w in want.items():
                    if state[o] != w:
                        raise DescriptionError(f"{path.name}: flop output {o} does not hold {w} with clock "
                                               f"{level} when the data go from {vec} to {other}")


@cache
def load(name: str) -> Cell:
    path = CELL_DIR / f"{name}.toml"
    if not path.exists():
        raise DescriptionError(f"no cell description {path}")
    return parse(path)


def all_cells() -> list[Cell]:
    return [load(p.stem) for p in sorted(CELL_DIR.glob("*.toml"))]
