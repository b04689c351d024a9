"""Liberty lint: what a Liberty file must say about our cells, checked
against the cell descriptions rather than against another Liberty.

Each finding is one line that names the rule, the cell and pin (or
`library`) and the attribute. The rules:

- units: time 1ns, capacitance 1pf, voltage 1V, current 1mA, leakage 1nW
  (the kit's hd libraries, so the two mix in one flow);
- voltage_map: every supply named by a pg_pin is mapped, power and well
  supplies to the operating conditions' voltage, grounds to 0; nom_voltage
  equals it too;
- thresholds: delay at 50%, slew 20%-80%, slew_derate_from_library 1;
- pg_pin: one per supply of the description with its pg_type (VPWR
  primary_power, VGND primary_ground, VPB nwell, VNB pwell), no others;
- pins: the signal pins and their directions are the description's;
- related_pins: related_power_pin / related_ground_pin on every signal pin,
  naming a primary_power / primary_ground pg_pin;
- function: each output's function equals the description's on every legal
  input vector (our own evaluator of Liberty expressions below, not the
  description's);
- timing_sense: each arc's sense equals the unateness of its output's
  function over legal vector pairs (under the arc's `when`, if any); an arc
  whose `when` selects no sensitizing state has a sense no state gives and
  is an error; a sense some state gives with no arc of its own is the
  `arcs` rule's "in no when";
- arcs: for every output, a timing and an internal_power group for every
  input that can toggle that output between legal vectors and for no other
  pin; the states listed in the group's comment are exactly the
  sensitizing ones (under its `when`); an internal_power group names the
  states whose energy is booked on another output, and those are exactly
  its states that also toggle an earlier output, booked on the first such
  (the convention of ovis.characterize);
- output_limits: max_transition and max_capacitance on each output, inside
  the index range of its tables;
- leakage: one leakage_power group per legal input state, each `when`
  selecting a legal state;
- input_power: an input internal_power group (rise and fall) on every input
  that has a legal toggle leaving every output still, listing exactly those
  states; none on an input without.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from ovis.characterize import DELAY_PCT, SLEW_DERATE, SLEW_HIGH_PCT, SLEW_LOW_PCT, still_states
from ovis.description import Cell, all_cells
from ovis.views.liberty import _when, read_liberty

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
CAP_UNIT = (1.0, "pf")
THRESHOLDS = {
    **{f"{k}_threshold_pct_{e}": DELAY_PCT for k in ("input", "output") for e in ("rise", "fall")},
    **{f"slew_lower_threshold_pct_{e}": SLEW_LOW_PCT for e in ("rise", "fall")},
    **{f"slew_upper_threshold_pct_{e}": SLEW_HIGH_PCT for e in ("rise", "fall")},
    "slew_derate_from_library": SLEW_DERATE,
}
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
POWERED = ("primary_power", "nwell", "backup_power", "internal_power")   # at VDD; the rest at 0


class ExpressionError(ValueError):
    pass


# ---- Liberty boolean expressions -------------------------------------------

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.rstrip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m or m.end() == pos:
            raise ExpressionError(f"Liberty expression {expr!r}: cannot read {expr[pos:]!r}")
        out.append(m.group(m.lastindex))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value of a Liberty function/when expression. Operators by precedence,
    highest first (as Liberty and OpenSTA's parser bind them): postfix ',
    prefix !, ^, then AND as & or * or juxtaposition, then OR as | or +."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def starts_operand(t):
        return t is not None and t not in ("'", "&", "*", "|", "+", "^", ")")

    def unary() -> int:
        t = take() if peek() is not None else None
        if t is None:
            raise ExpressionError(f"Liberty expression {expr!r}: ends early")
        if t == "!":
            v = 1 - unary()
        elif t == "(":
            v = disj()
            if peek() != ")":
                raise ExpressionError(f"Liberty expression {expr!r}: missing ')'")
            take()
        elif t in ("0", "1"):
            v = int(t)
        elif re.match(r"[A-Za-z_]", t):
            if t not in values:
                raise ExpressionError(f"Liberty expression {expr!r}: unknown pin {t!r}")
            v = int(bool(values[t]))
        else:
            raise ExpressionError(f"Liberty expression {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xor() -> int:
        v = unary()
        while peek() == "^":
            take()
            v ^= unary()
        return v

    def conj() -> int:
        v = xor()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            v &= xor()
        return v

    def disj() -> int:
        v = conj()
        while peek() in ("|", "+"):
            take()
            v |= conj()
        return v

    v = disj()
    if pos != len(toks):
        raise ExpressionError(f"Liberty expression {expr!r}: unexpected {toks[pos]!r}")
    return v


# ---- the rules ---------------------------------------------------------------

def descriptions() -> dict[str, Cell]:
    """Liberty cell name -> description, for every cell and drive."""
    return {c.lib_name(d): c for c in all_cells() for d in c.drives}


def _pairs(cell: Cell, pin: str, output: str | None = None):
    """(side, lo value, hi value) of `output` for every legal toggle of `pin`."""
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = {**side, pin: 0}, {**side, pin: 1}
        if cell.legal(lo) and cell.legal(hi):
            yield side, cell.evaluate(lo, output), cell.evaluate(hi, output)


def _senses(cell: Cell, pin: str, when: str | None, output: str | None = None) -> set[str]:
    out = set()
    for side, lo, hi in _pairs(cell, pin, output):
        if when and not evaluate(when, {**side, pin: 0}):
            continue
        if hi != lo:
            out.add("positive_unate" if hi > lo else "negative_unate")
    return out


def _owner(cell: Cell, pin: str, side: dict[str, int]) -> str:
    """The first output (description order) that `pin` toggles under `side`."""
    lo, hi = {**side, pin: 0}, {**side, pin: 1}
    return next(o for o in cell.outputs if cell.evaluate(lo, o) != cell.evaluate(hi, o))


def _arc_when(key: str) -> str | None:
    """The `when` of an arc from its key (read_liberty keeps it there for
    timing and internal_power groups alike)."""
    return key.partition(" when ")[2] or None


def _arc_pin(key: str) -> tuple[str, str]:
    out, rest = key.split("<-", 1)
    return out, rest.split(" ")[0]


def lint(path: Path, cells: dict[str, Cell] | None = None) -> list[str]:
    """Every finding for the Liberty file at `path`; [] when clean."""
    lib = read_liberty(path)
    cells = descriptions() if cells is None else cells
    found: list[str] = []
    say = found.append
    h = lib["header"]

    for k, want in UNITS.items():
        if h.get(k) != want:
            say(f"units: library {k}: {h.get(k)!r}, expected {want!r}")
    cap = [x.strip().strip('"') for x in h.get("capacitive_load_unit", "").split(",")]
    if len(cap) != 2 or _float(cap[0]) != CAP_UNIT[0] or cap[1].lower() != CAP_UNIT[1]:
        say(f"units: library capacitive_load_unit: {h.get('capacitive_load_unit')!r}, expected 1, pf")

    for k, want in THRESHOLDS.items():
        if _float(h.get(k)) != want:
            say(f"thresholds: library {k}: {h.get(k)!r}, expected {want:g}")

    vdd = lib.get("operating_conditions", {}).get("voltage")
    if vdd is None:
        say("voltage_map: library operating_conditions: no voltage")
    else:
        if _float(h.get("nom_voltage")) != vdd:
            say(f"voltage_map: library nom_voltage: {h.get('nom_voltage')!r}, operating voltage {vdd:g}")
        # Our supplies by name (their pg_type is the pg_pin rule's); others by their pg_type.
        kinds = {}
        for c in lib["cells"].values():
            for pg, attrs in c["pg_pin_attrs"].items():
                net = attrs.get("voltage_name", pg)
                kinds.setdefault(net, PG_TYPES.get(net, attrs.get("pg_type")))
        for net, kind in sorted(kinds.items()):
            want = vdd if kind in POWERED else 0.0
            got = lib["voltage_map"].get(net)
            if got is None:
                say(f"voltage_map: library voltage_map {net}: missing, expected {want:g} ({kind})")
            elif abs(got - want) > 1e-9:
                say(f"voltage_map: library voltage_map {net}: {got:g}, expected {want:g} ({kind})")

    for name in sorted(set(cells) - set(lib["cells"])):
        say(f"cells: {name}: described but not in the library")
    for name, c in sorted(lib["cells"].items()):
        cell = cells.get(name)
        if cell is None:
            say(f"cells: {name}: in the library but no description")
            continue
        found += _cell(name, c, cell)
    return found


def _holds(expr: str, v: dict[str, int]) -> bool:
    try:
        return bool(evaluate(expr, v))
    except ExpressionError:
        return False


def _float(s) -> float | None:
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


def _output(name: str, c: dict, cell: Cell, out: str) -> list[str]:
    """The rules of one output pin: function, senses, arcs, limits."""
    found: list[str] = []
    say = found.append
    y = c["pins"][out]
    fn = y.get("function")
    if fn is None:
        say(f"function: {name}/{out} function: missing")
    else:
        for v in cell.vectors():
            try:
                got = evaluate(fn, v)
            except ExpressionError as e:
                say(f"function: {name}/{out} function: {e}")
                break
            if got != cell.evaluate(v, out):
                at = " ".join(f"{k}={x}" for k, x in v.items())
                say(f"function: {name}/{out} function {fn!r}: {got} at {at}, description gives {cell.evaluate(v, out)}")
                break

    sensitizable = {p for p in cell.inputs if _senses(cell, p, None, out)}
    arcs = {k: a for k, a in c["timing"].items() if _arc_pin(k)[0] == out}
    power = {k: a for k, a in c["power"].items() if _arc_pin(k)[0] == out}
    for k, a in sorted(arcs.items()):
        p = _arc_pin(k)[1]
        if p not in sensitizable:
            continue
        when = _arc_when(k)
        senses = _senses(cell, p, when, out)
        expect = senses.pop() if len(senses) == 1 else "non_unate" if senses else None
        if expect is None:
            say(f"timing_sense: {name}/{out} timing {k} timing_sense: {a.get('timing_sense')!r}, "
                f"but its when selects no state in which {p} toggles {out}")
        elif a.get("timing_sense") != expect:
            say(f"timing_sense: {name}/{out} timing {k} timing_sense: {a.get('timing_sense')!r}, "
                f"function gives {expect!r}")

    for group, have in (("timing", arcs), ("internal_power", power)):
        related = {_arc_pin(k)[1] for k in have}
        for p in sorted(sensitizable - related):
            say(f"arcs: {name}/{out} {group} {out}<-{p}: missing, {p} toggles {out} on legal vectors")
        for p in sorted(related - sensitizable):
            say(f"arcs: {name}/{out} {group} {out}<-{p}: present, but {p} cannot toggle {out} on legal vectors")
        for k, a in sorted(have.items()):
            p = _arc_pin(k)[1]
            if p not in sensitizable:
                continue
            when = _arc_when(k)
            sides = [s for s, lo, hi in _pairs(cell, p, out) if lo != hi
                     and (not when or evaluate(when, {**s, p: 0}))]
            listed = a.get("states", [])
            expect = [_when(s, cell.inputs) for s in sides]
            if sorted(listed) != sorted(expect):
                say(f"arcs: {name}/{out} {group} {k} states: lists {listed}, sensitizing states are {expect}")
            if group == "internal_power":
                owners = {_when(s, cell.inputs): _owner(cell, p, s) for s in sides}
                booked = {w: o for w, o in owners.items() if o != out}
                if a.get("booked", {}) != booked:
                    say(f"arcs: {name}/{out} {group} {k} booked: energy of {a.get('booked', {})} said to be "
                        f"booked on another output, the first toggling output is that of {booked}")
        for p in sorted(sensitizable & related):
            # Arcs carrying a `when` must together cover every sensitizing state.
            keys = [k for k in have if _arc_pin(k)[1] == p]
            if all("when " in k for k in keys):
                for s in (s for s, lo, hi in _pairs(cell, p, out) if lo != hi):
                    if not any(evaluate(_arc_when(k), {**s, p: 0}) for k in keys):
                        say(f"arcs: {name}/{out} {group} {out}<-{p}: state {_when(s, cell.inputs)} in no when")

    for k in ("max_transition", "max_capacitance"):
        if k not in y:
            say(f"output_limits: {name}/{out} {k}: missing")
            continue
        axis = "index_1" if k == "max_transition" else "index_2"
        top = min((max(t[axis]) for a in arcs.values() for t in a.values()
                   if isinstance(t, dict) and t.get(axis)), default=None)
        if y[k] <= 0 or (top is not None and y[k] > top + 1e-12):
            say(f"output_limits: {name}/{out} {k}: {y[k]:g} outside (0, {top:g}] of its tables")

    return found


def _cell(name: str, c: dict, cell: Cell) -> list[str]:
    found: list[str] = []
    say = found.append
    pg = c["pg_pin_attrs"]
    for net in cell.supplies:
        if net not in pg:
            say(f"pg_pin: {name}/{net}: missing")
        elif pg[net].get("pg_type") != PG_TYPES[net]:
            say(f"pg_pin: {name}/{net} pg_type: {pg[net].get('pg_type')!r}, expected {PG_TYPES[net]!r}")
    for net in sorted(set(pg) - set(cell.supplies)):
        say(f"pg_pin: {name}/{net}: not a supply of the cell")

    pins = c["pins"]
    want = {p: "input" for p in cell.inputs}
    for o in cell.outputs:
        want[o] = "output"
    for p in sorted(set(want) | set(pins)):
        if p not in pins:
            say(f"pins: {name}/{p}: missing")
        elif p not in want:
            say(f"pins: {name}/{p}: not a pin of the description")
        elif pins[p].get("direction") != want[p]:
            say(f"pins: {name}/{p} direction: {pins[p].get('direction')!r}, expected {want[p]!r}")

    for p, attrs in sorted(pins.items()):
        for k, kinds in (("related_power_pin", ("primary_power",)), ("related_ground_pin", ("primary_ground",))):
            ref = attrs.get(k)
            if ref is None:
                say(f"related_pins: {name}/{p} {k}: missing")
            elif pg.get(ref, {}).get("pg_type") not in kinds:
                say(f"related_pins: {name}/{p} {k}: {ref!r} is not a {kinds[0]} pg_pin of the cell")

    # A cell with a never-happening input pair is for hand placement only
    # (synthesis would use it where the pair occurs); every other cell stays usable.
    if cell.never and not c.get("dont_use"):
        say(f"dont_use: {name}: missing, but the cell has never-happening inputs {list(cell.never)}")
    elif c.get("dont_use") and not cell.never:
        say(f"dont_use: {name}: set, but the cell has no never-happening input")

    if cell.kind != "logic":
        return found
    for out in cell.outputs:
        if out in pins:
            found += _output(name, c, cell, out)

    # One leakage_power group per legal input state, none for a state that never happens.
    whens = list(c["leakage"])
    for v in cell.vectors():
        hits = [w for w in whens if w and _holds(w, v)]
        if len(hits) != 1:
            say(f"leakage: {name} leakage_power when {_when(v, cell.inputs)}: {len(hits)} groups {hits}, expected 1")
    for w in whens:
        if not any(_holds(w, v) for v in cell.vectors()):
            say(f"leakage: {name} leakage_power when {w!r}: no legal state")

    for p in cell.inputs:
        if p not in pins:
            continue
        ip = pins[p].get("internal_power")
        states = [_when(s, cell.inputs) for s in still_states(cell, p)]
        if states and (ip is None or not {"rise_power", "fall_power"} <= set(ip)):
            say(f"input_power: {name}/{p} internal_power: missing (rise and fall), output still under {states}")
        elif not states and ip is not None:
            say(f"input_power: {name}/{p} internal_power: present, but no legal toggle leaves "
                f"{', '.join(cell.outputs)} still")
        elif ip is not None and sorted(ip.get("states", [])) != sorted(states):
            say(f"input_power: {name}/{p} internal_power states: lists {ip.get('states')}, "
                f"output-still states are {states}")
    return found
