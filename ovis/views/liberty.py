"""Liberty view: one library per corner, written from characterization.

Units follow the kit's hd libraries so the two can be mixed in one flow:
time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA, leakage 1 nW;
internal-power tables are energies per transition in pF * V^2 = pJ.
Thresholds and slew derate are the kit's (see ovis.characterize).

A cell with several outputs gets one output pin each, with its function,
max_transition and max_capacitance and its own timing and internal_power
groups, one per related pin and timing sense (a `when`, the OR of the
group's states, on the groups of a pin that drives the output in both
senses). A cell-level comment states the two conventions of such cells
(every output loaded at the table point; an edge's internal energy booked
on the first output it toggles) and each internal_power group names the
states whose energy is booked on another output (read back as "booked").
An input with no edge that leaves every output still has no input
internal_power group, and a comment says why.
"""
from __future__ import annotations

import re
from pathlib import Path

from ovis import characterize as ch
from ovis.characterize import Characterization
from ovis.signoff.ngspice import corner as corner_data

SUPPLY_PINS = {
    "VGND": ("primary_ground", "VNB"),
    "VNB": ("pwell", None),
    "VPB": ("nwell", None),
    "VPWR": ("primary_power", "VPB"),
}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def library_name(corner: str) -> str:
    return f"ovis__{corner}"


def _num(x: float) -> str:
    s = f"{x:.10f}"
    return "0.0000000000" if float(s) == 0 else s


def _row(xs) -> str:
    return '"' + ", ".join(_num(x) for x in xs) + '"'


def _when(state: dict[str, int], order) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in order if p in state)


def _table(kind: str, template: str, slews, loads, values, pad: str) -> list[str]:
    rows = (", \\\n" + pad + "        ").join(_row(r) for r in values)
    return [f'{pad}{kind} ("{template}") {{',
            f"{pad}    index_1({_row(slews)});",
            f"{pad}    index_2({_row(loads)});",
            f"{pad}    values({rows});",
            f"{pad}}}"]


def _templates(c: Characterization) -> tuple[str, str, str]:
    n, m = len(c.slews), len(c.loads)
    return f"delay_{n}x{m}", f"energy_{n}x{m}", f"energy_in_{n}"


def _states(states: list[dict[str, int]], order) -> str:
    return " | ".join(_when(s, order) for s in states)


def _table_1d(kind: str, template: str, slews, values, pad: str) -> list[str]:
    return [f'{pad}{kind} ("{template}") {{',
            f"{pad}    index_1({_row(slews)});",
            f"{pad}    values({_row(values)});",
            f"{pad}}}"]


def write_liberty(folder: Path, corner: str, cells: list[Characterization], areas: dict[str, float],
                  taps: dict[str, float] | None = None) -> Path:
    """Write `ovis__<corner>.lib` in folder. `areas` maps Liberty cell name
    to um^2 (the layout's, passed in); `taps` maps tap cell names to area."""
    cd = corner_data(corner)
    for c in cells:
        if c.corner != corner:
            raise ValueError(f"{c.cell} was characterized at {c.corner}, not {corner}")
        if c.cell not in areas:
            raise ValueError(f"no area given for {c.cell}")
    vdd = cd.vdd
    L = [f'library ("{library_name(corner)}") {{',
         '    /* OVIS branch-based cells. Internal power: energy per output transition',
         '       (pJ), VPWR energy minus C_load*VDD^2/2 on each edge, as the kit does. */',
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    current_unit : "1mA";',
         '    leakage_power_unit : "1nW";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit (1.0000000000, "pf");',
         f'    default_operating_conditions : "{corner}";',
         f'    nom_process : 1.0000000000;',
         f'    nom_temperature : {_num(cd.temperature_c)};',
         f'    nom_voltage : {_num(vdd)};',
         f'    operating_conditions ("{corner}") {{',
         f'        process : 1.0000000000;',
         f'        temperature : {_num(cd.temperature_c)};',
         f'        voltage : {_num(vdd)};',
         '        tree_type : "balanced_tree";',
         '    }',
         f'    input_threshold_pct_rise : {_num(ch.DELAY_PCT)};',
         f'    input_threshold_pct_fall : {_num(ch.DELAY_PCT)};',
         f'    output_threshold_pct_rise : {_num(ch.DELAY_PCT)};',
         f'    output_threshold_pct_fall : {_num(ch.DELAY_PCT)};',
         f'    slew_lower_threshold_pct_rise : {_num(ch.SLEW_LOW_PCT)};',
         f'    slew_lower_threshold_pct_fall : {_num(ch.SLEW_LOW_PCT)};',
         f'    slew_upper_threshold_pct_rise : {_num(ch.SLEW_HIGH_PCT)};',
         f'    slew_upper_threshold_pct_fall : {_num(ch.SLEW_HIGH_PCT)};',
         f'    slew_derate_from_library : {_num(ch.SLEW_DERATE)};',
         '    default_cell_leakage_power : 0.0000000000;',
         '    default_input_pin_cap : 0.0000000000;',
         '    default_output_pin_cap : 0.0000000000;',
         '    default_max_transition : 1.5000000000;',
         '    default_fanout_load : 1.0000000000;',
         '    default_inout_pin_cap : 0.0000000000;',
         '    default_leakage_power_density : 0.0000000000;']
    for net in SUPPLY_PINS:
        L.append(f'    voltage_map ("{net}", {_num(0.0 if net in ("VGND", "VNB") else vdd)});')
    seen = set()
    for c in cells:
        d, e, ei = _templates(c)
        if d in seen:
            continue
        seen.add(d)
        L += [f'    lu_table_template ("{d}") {{',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "total_output_net_capacitance";',
              f'        index_1({_row(c.slews)});',
              f'        index_2({_row(c.loads)});',
              '    }',
              f'    power_lut_template ("{e}") {{',
              '        variable_1 : "input_transition_time";',
              '        variable_2 : "total_output_net_capacitance";',
              f'        index_1({_row(c.slews)});',
              f'        index_2({_row(c.loads)});',
              '    }',
              f'    power_lut_template ("{ei}") {{',
              '        variable_1 : "input_transition_time";',
              f'        index_1({_row(c.slews)});',
              '    }']
    for c in cells:
        L += _cell(c, areas[c.cell])
    for name, area in sorted((taps or {}).items()):
        L += [f'    cell ("{name}") {{',
              '        /* well and substrate tie: supplies only, no logic pins */',
              f'        area : {_num(area)};',
              '        cell_leakage_power : 0.0000000000;']
        for net in ("VGND", "VPWR"):
            L += [f'        pg_pin ("{net}") {{',
                  f'            pg_type : "{SUPPLY_PINS[net][0]}";',
                  f'            voltage_name : "{net}";',
                  '        }']
        L.append('    }')
    L.append('}')
    path = Path(folder) / f"{library_name(corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def _cell(c: Characterization, area: float) -> list[str]:
    d, e, ei = _templates(c)
    P = "        "
    Q = P + "    "
    L = [f'    cell ("{c.cell}") {{']
    for expr in c.never:
        # The input pair never happens in use; both networks would conduct.
        # Liberty has no attribute for it, so it is stated here for readers
        # (read_liberty returns it) and enforced by the Verilog model's X.
        L.append(f'{P}/* ovis never : "{expr}" */')
    if c.never:
        # A synthesis tool reads only the function: it would use the cell
        # wherever that function fits, including on the pair above, where
        # both networks conduct from VPWR to VGND. Placed by hand only.
        L += [f'{P}/* dont_use: a never-happening input pair (above) shorts the supplies; */',
              f'{P}/* instantiate by hand where that pair cannot occur */',
              f'{P}dont_use : true;']
    if len(c.outputs) > 1:
        # Conventions a reader needs to use the tables right (ovis.characterize).
        L += [f'{P}/* several outputs: every output carries the table point\'s load while any is measured; */',
              f'{P}/* an edge toggling several outputs books its internal energy on the first of '
              f'{", ".join(c.outputs)} it toggles, 0 on the others */']
    L.append(f'{P}area : {_num(area)};')
    for state, p in c.leakage:
        L += [f'{P}leakage_power () {{', f'{P}    value : {_num(p)};',
              f'{P}    when : "{_when(state, c.inputs)}";', f'{P}}}']
    L.append(f'{P}cell_leakage_power : {_num(c.leakage_avg)};')
    for net, (kind, bias) in SUPPLY_PINS.items():
        L += [f'{P}pg_pin ("{net}") {{', f'{P}    pg_type : "{kind}";', f'{P}    voltage_name : "{net}";']
        if bias:
            L.append(f'{P}    related_bias_pin : "{bias}";')
        else:
            L.append(f'{P}    physical_connection : "device_layer";')
        L.append(f'{P}}}')
    for pin in c.inputs:
        rise, fall = c.capacitance[pin]
        slew, load, side = c.capacitance_at[pin]
        L += [f'{P}pin ("{pin}") {{', f'{P}    direction : "input";',
              # How the figures below were measured, for an independent bench (ovis.characterize).
              f'{P}    /* capacitance: input charge / VDD over the edge, slew {_num(slew)} ns, '
              f'load {_num(load)} pF, side {_when(side, c.inputs)} */',
              f'{P}    capacitance : {_num((rise + fall) / 2)};',
              f'{P}    rise_capacitance : {_num(rise)};',
              f'{P}    fall_capacitance : {_num(fall)};',
              f'{P}    max_transition : {_num(max(c.slews))};',
              f'{P}    related_power_pin : "VPWR";', f'{P}    related_ground_pin : "VGND";']
        ip = c.input_power.get(pin)
        if not ip:
            # No table, not a zero one: the lint and the bench both check that no state exists.
            L.append(f'{P}    /* no internal_power: every legal edge of {pin} toggles an output; '
                     'its energy is in the output arcs */')
        if ip:
            L += [f'{P}    internal_power () {{',
                  f'{Q}    /* output still: {_states(ip.states, c.inputs)} */',
                  f'{Q}    /* output load: {_num(ip.load)} pF */',
                  *_table_1d("rise_power", ei, c.slews, ip.rise_power, Q + "    "),
                  *_table_1d("fall_power", ei, c.slews, ip.fall_power, Q + "    "),
                  f'{P}    }}']
        L.append(f'{P}}}')
    outputs = c.outputs or (c.output,)
    functions = dict(c.functions) or {c.output: c.function}
    for o in outputs:
        L += [f'{P}pin ("{o}") {{', f'{P}    direction : "output";',
              f'{P}    function : "{functions[o]}";',
              # Every load and every driven slew stays inside the tables.
              f'{P}    max_capacitance : {_num(max(c.loads))};',
              f'{P}    max_transition : {_num(max(c.slews))};',
              f'{P}    related_power_pin : "VPWR";', f'{P}    related_ground_pin : "VGND";']
        arcs = [a for a in c.arcs if (a.output or c.output) == o]
        senses = {}
        for a in arcs:
            senses.setdefault(a.pin, set()).add(a.sense)
        for group in ("timing", "internal_power"):
            for a in arcs:
                # One arc per pin and sense; only a non-unate pin's arcs carry a
                # `when` (the OR of their states). The tables are the worst of
                # the states listed in the comment.
                states = _states(a.states, c.inputs)
                cond = [f'{Q}    when : "{states.replace(" ", "")}";'] if len(senses[a.pin]) > 1 else []
                L += [f'{Q}{group} () {{', f'{Q}    /* sensitized by {states} */', f'{Q}    related_pin : "{a.pin}";']
                if group == "timing":
                    L += [f'{Q}    timing_sense : "{a.sense}";', f'{Q}    timing_type : "combinational";', *cond]
                    for t in TABLES:
                        L += _table(t, d, c.slews, c.loads, getattr(a, t), Q + "    ")
                else:
                    owners = {}
                    for state, owner in a.booked:
                        owners.setdefault(owner, []).append(state)
                    for owner, sts in owners.items():
                        # The edge toggles `owner` too; its energy is counted there once (ovis.characterize).
                        L.append(f'{Q}    /* energy booked on {owner} for {_states(sts, c.inputs)} */')
                    L += cond
                    for t in POWER:
                        L += _table(t, e, c.slews, c.loads, getattr(a, t), Q + "    ")
                L.append(f'{Q}}}')
        L.append(f'{P}}}')
    L.append('    }')
    return L


# ---- reading back ---------------------------------------------------------

_TOKEN = re.compile(r'/\*(.*?)\*/|"((?:[^"\\]|\\.)*)"|([{}();:,])|\\\n|([^\s{}();:,"]+)', re.S)


def _parse(text: str):
    """Liberty as nested groups: (name, args, attrs list, children list, comments)."""
    toks = []
    for m in _TOKEN.finditer(text):
        if m.group(1) is not None:
            toks.append(("comment", m.group(1).strip()))
        elif m.group(2) is not None:
            toks.append(("str", m.group(2)))
        elif m.group(3) is not None:
            toks.append(("p", m.group(3)))
        elif m.group(4) is not None:
            toks.append(("word", m.group(4)))
    pos = 0

    def args_from(at):
        """Words and strings of a parenthesised list starting at `at`; returns them and the index after ')'."""
        items = []
        while toks[at] != ("p", ")"):
            if toks[at][0] in ("str", "word"):
                items.append(toks[at][1])
            at += 1
        return items, at + 1

    def group(name, args):
        nonlocal pos
        g = {"name": name, "args": args, "attrs": {}, "complex": {}, "groups": [], "comments": []}
        while pos < len(toks):
            kind, val = toks[pos]
            if kind == "comment":
                g["comments"].append(val)
                pos += 1
                continue
            if (kind, val) == ("p", "}"):
                pos += 1
                return g
            key = val
            pos += 1
            kind, val = toks[pos]
            if (kind, val) == ("p", ":"):
                pos += 1
                g["attrs"][key] = toks[pos][1]
                pos += 1
                if toks[pos] == ("p", ";"):
                    pos += 1
            elif (kind, val) == ("p", "("):
                items, pos = args_from(pos + 1)
                if toks[pos] == ("p", "{"):
                    pos += 1
                    g["groups"].append(group(key, items))
                else:
                    if toks[pos] == ("p", ";"):
                        pos += 1
                    g["complex"].setdefault(key, []).append(items)
            else:
                raise ValueError(f"Liberty: unexpected {val!r} after {key!r}")
        return g

    # top level: library (name) { ... }
    while toks[pos][0] == "comment":
        pos += 1
    key = toks[pos][1]
    args, pos = args_from(pos + 2)
    pos += 1
    return group(key, args)


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def _table_back(g) -> dict:
    # A table without its own index takes the template's; scalar tables
    # (kit cells with one value) have none. Only values are always present.
    ix = lambda k: _floats(g["complex"][k][0][0]) if k in g["complex"] else []  # noqa: E731
    return {"index_1": ix("index_1"), "index_2": ix("index_2"),
            "values": [_floats(r) for r in g["complex"]["values"][0]]}


def _arc_key(out: str, g) -> str:
    key = f"{out}<-{g['attrs']['related_pin']}"
    if "when" in g["attrs"]:
        key += f" when {g['attrs']['when']}"
    return key


# Pin attributes read as numbers; every other simple pin attribute is kept as text.
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
               "min_capacitance", "min_transition", "max_fanout", "fanout_load")


def _comment_states(comments: list[str], head: str) -> list[str]:
    for com in comments:
        m = re.match(rf"{head}\s*:?\s*(.*)$", com, re.S)
        if m:
            return [s.strip() for s in m.group(1).split("|") if s.strip()]
    return []


def _header(lib) -> dict[str, str]:
    """Library-level data flattened to `what -> text`: simple and complex
    attributes, operating conditions, templates (compared as a whole)."""
    h = {k: v for k, v in lib["attrs"].items()}
    for k, rows in lib["complex"].items():
        if k == "voltage_map":
            h.update({f"voltage_map {r[0]}": r[1] for r in rows})
        else:
            h[k] = " | ".join(", ".join(r) for r in rows)
    for g in lib["groups"]:
        if g["name"] == "cell":
            continue
        what = f"{g['name']} {' '.join(g['args'])}"
        h.update({f"{what} {k}": v for k, v in g["attrs"].items()})
        h.update({f"{what} {k}": " | ".join(", ".join(r) for r in rows) for k, rows in g["complex"].items()})
    return h


def _pin_back(g) -> dict:
    p = {k: float(v) if k in PIN_NUMBERS else v for k, v in g["attrs"].items()}
    p.setdefault("direction", None)
    for com in g["comments"]:
        m = re.match(r"capacitance: .*slew (\S+) ns, load (\S+) pF, side (\S*)", com)
        if m:
            p["capacitance_at"] = {"slew": float(m.group(1)), "load": float(m.group(2)), "when": m.group(3)}
    for t in g["groups"]:
        if t["name"] == "internal_power" and "related_pin" not in t["attrs"] and "internal_power" not in p:
            ip = {s["name"]: _table_back(s) for s in t["groups"] if s["name"] in POWER}
            ip["states"] = _comment_states(t["comments"], "output still")
            for com in t["comments"]:
                m = re.match(r"output load: (\S+) pF", com)
                if m:
                    ip["load"] = float(m.group(1))
            p["internal_power"] = ip
    return p


def read_liberty(path: Path) -> dict:
    """Every number of a Liberty file written by write_liberty (and the kit's
    own, for comparison): library header, cells -> area, leakage, pg_pins,
    pins, timing, power."""
    lib = _parse(Path(path).read_text())
    out = {"library": lib["args"][0], "attrs": dict(lib["attrs"]), "header": _header(lib),
           "voltage_map": {r[0]: float(r[1]) for r in lib["complex"].get("voltage_map", [])},
           "templates": {}, "cells": {}}
    for g in lib["groups"]:
        if g["name"] == "operating_conditions":
            out["operating_conditions"] = {k: float(v) for k, v in g["attrs"].items() if k != "tree_type"}
            out["operating_conditions_name"] = g["args"][0]
        elif g["name"] in ("lu_table_template", "power_lut_template"):
            out["templates"][g["args"][0]] = {
                "kind": g["name"], **g["attrs"],
                **{k: _floats(rows[0][0]) for k, rows in g["complex"].items() if k.startswith("index_")}}
    for cg in (g for g in lib["groups"] if g["name"] == "cell"):
        cell = {"area": float(cg["attrs"]["area"]), "never": [], "leakage": {},
                "dont_use": str(cg["attrs"].get("dont_use", "false")).strip('"').lower() == "true",
                "cell_leakage_power": float(cg["attrs"].get("cell_leakage_power", 0.0)),
                "pg_pins": [], "pg_pin_attrs": {}, "pins": {}, "timing": {}, "power": {}}
        for com in cg["comments"]:
            m = re.match(r'ovis never\s*:\s*"(.*)"', com)
            if m:
                cell["never"].append(m.group(1))
        for g in cg["groups"]:
            if g["name"] == "leakage_power":
                cell["leakage"][g["attrs"].get("when", "")] = float(g["attrs"]["value"])
            elif g["name"] == "pg_pin":
                cell["pg_pins"].append(g["args"][0])
                cell["pg_pin_attrs"][g["args"][0]] = dict(g["attrs"])
            elif g["name"] == "pin":
                pin = g["args"][0]
                cell["pins"][pin] = _pin_back(g)
                for t in g["groups"]:
                    if "related_pin" not in t["attrs"]:
                        continue
                    states = _comment_states(t["comments"], "sensitized by")
                    if t["name"] == "timing":
                        arc = {"timing_sense": t["attrs"].get("timing_sense"),
                               "when": t["attrs"].get("when") or ("|".join(states) or None), "states": states}
                        arc.update({s["name"]: _table_back(s) for s in t["groups"] if s["name"] in TABLES})
                        key = _arc_key(pin, t)
                        if key in cell["timing"] or f"{key} {arc['timing_sense']}" in cell["timing"]:
                            # Two groups of one pin told apart by sense only (the kit's fa
                            # SUM arcs carry no `when`): keep both, each keyed by its sense.
                            first = cell["timing"].pop(key, None)
                            if first is not None:
                                cell["timing"][f"{key} {first['timing_sense']}"] = first
                            key = f"{key} {arc['timing_sense']}"
                        cell["timing"][key] = arc
                    elif t["name"] == "internal_power":
                        entry = {"states": states,
                                 **{s["name"]: _table_back(s) for s in t["groups"] if s["name"] in POWER}}
                        booked = {}
                        for com in t["comments"]:
                            m = re.match(r"energy booked on (\S+) for (.*)$", com, re.S)
                            if m:
                                booked.update({w.strip(): m.group(1) for w in m.group(2).split("|") if w.strip()})
                        if booked:
                            entry["booked"] = booked
                        cell["power"][_arc_key(pin, t)] = entry
        out["cells"][cg["args"][0]] = cell
    return out


# ---- comparing ------------------------------------------------------------

def _close(a: float, b: float, rel: float, absolute: float) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), absolute)


def _as_float(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


def compare(committed: dict, fresh: dict, rel: float = 0.01, abs_ns: float = 0.0005,
            abs_pf: float = 1e-5, abs_pj: float = 1e-4, abs_nw: float = 1e-5) -> list[str]:
    """Every figure of `fresh` that differs from `committed` beyond `rel` and
    beyond the absolute floor of its kind (0.5 ps for times; the other floors
    keep values that are themselves near zero, like a falling edge's
    internal energy, from failing on noise). One message per figure.

    Measured figures (tables, capacitances, leakage, area) get that
    tolerance; declared data (library header: units, thresholds, nominal and
    operating conditions, voltage_map, templates, defaults; pg_pins; pin
    direction, function, related pins; table indices; the states a table
    was made from) must be equal."""
    msgs = []

    def same_text(what, x, y):
        fx, fy = _as_float(x), _as_float(y)
        equal = _close(fx, fy, 1e-9, 0) if fx is not None and fy is not None else x == y
        if not equal:
            msgs.append(f"{what}: committed {x!r}, fresh {y!r}")

    ha, hb = committed.get("header", {}), fresh.get("header", {})
    for k in sorted(set(ha) | set(hb)):
        if k not in ha or k not in hb:
            msgs.append(f"library {k}: only in {'committed' if k in ha else 'fresh'} library")
        else:
            same_text(f"library {k}", ha[k], hb[k])

    cc, fc = committed["cells"], fresh["cells"]
    for name in sorted(set(cc) | set(fc)):
        if name not in fc or name not in cc:
            msgs.append(f"{name}: only in {'committed' if name in cc else 'fresh'} library")
            continue
        a, b = cc[name], fc[name]

        def num(what, x, y, floor):
            if not _close(x, y, rel, floor):
                msgs.append(f"{name} {what}: committed {x:.6g}, fresh {y:.6g}")

        def table(what, x, y, floor):
            for ix in ("index_1", "index_2"):
                if len(x[ix]) != len(y[ix]) or not all(_close(p, q, 1e-6, 0) for p, q in zip(x[ix], y[ix])):
                    msgs.append(f"{name} {what} {ix}: committed {x[ix]}, fresh {y[ix]}")
            if [len(r) for r in x["values"]] != [len(r) for r in y["values"]]:
                msgs.append(f"{name} {what} values: shape differs")
                return
            for i, (ra, rb) in enumerate(zip(x["values"], y["values"])):
                for j, (p, q) in enumerate(zip(ra, rb)):
                    if not _close(p, q, rel, floor):
                        if x["index_2"]:
                            at = f"slew {x['index_1'][i]:g}, load {x['index_2'][j]:g}"
                        else:   # a 1-D table: one row over index_1
                            at = f"slew {x['index_1'][j]:g}" if x["index_1"] else "scalar"
                        msgs.append(f"{name} {what}[{i}][{j}] ({at}): committed {p:.6g}, fresh {q:.6g}")

        def entries(what, x, y, floor):
            """Two dicts of tables and declared data, key by key."""
            for k in sorted(set(x) | set(y)):
                p, q = x.get(k), y.get(k)
                if isinstance(p, dict) and isinstance(q, dict) and "values" in p and "values" in q:
                    table(f"{what} {k}", p, q, floor)
                elif isinstance(p, float) and isinstance(q, float):
                    same_text(f"{name} {what} {k}", p, q)
                elif p != q:
                    msgs.append(f"{name} {what} {k}: committed {p!r}, fresh {q!r}")

        num("area", a["area"], b["area"], 1e-6)
        if a["never"] != b["never"]:
            msgs.append(f"{name} never: committed {a['never']}, fresh {b['never']}")
        if a.get("dont_use") != b.get("dont_use"):
            msgs.append(f"{name} dont_use: committed {a.get('dont_use')}, fresh {b.get('dont_use')}")
        num("cell_leakage_power", a["cell_leakage_power"], b["cell_leakage_power"], abs_nw)
        for w in sorted(set(a["leakage"]) | set(b["leakage"])):
            if w not in a["leakage"] or w not in b["leakage"]:
                msgs.append(f"{name} leakage when {w}: missing on one side")
            else:
                num(f"leakage when {w}", a["leakage"][w], b["leakage"][w], abs_nw)
        if a["pg_pins"] != b["pg_pins"]:
            msgs.append(f"{name} pg_pins: committed {a['pg_pins']}, fresh {b['pg_pins']}")
        pa_, pb_ = a.get("pg_pin_attrs", {}), b.get("pg_pin_attrs", {})
        for pg in sorted(set(pa_) & set(pb_)):
            for k in sorted(set(pa_[pg]) | set(pb_[pg])):
                if pa_[pg].get(k) != pb_[pg].get(k):
                    msgs.append(f"{name} pg_pin {pg} {k}: committed {pa_[pg].get(k)!r}, fresh {pb_[pg].get(k)!r}")
        for pin in sorted(set(a["pins"]) | set(b["pins"])):
            if pin not in a["pins"] or pin not in b["pins"]:
                msgs.append(f"{name} pin {pin}: missing on one side")
                continue
            pa, pb = a["pins"][pin], b["pins"][pin]
            for k in sorted(set(pa) | set(pb)):
                x, y = pa.get(k), pb.get(k)
                if x is None or y is None:
                    msgs.append(f"{name} pin {pin} {k}: only in {'fresh' if x is None else 'committed'} library")
                elif isinstance(x, float) and isinstance(y, float):
                    num(f"pin {pin} {k}", x, y, abs_pf if "capacitance" in k else abs_ns)
                elif isinstance(x, dict) and isinstance(y, dict):
                    entries(f"pin {pin} {k}", x, y, abs_pj)
                elif x != y:
                    msgs.append(f"{name} pin {pin} {k}: committed {x!r}, fresh {y!r}")
        for group, floor in (("timing", abs_ns), ("power", abs_pj)):
            for arc in sorted(set(a[group]) | set(b[group])):
                if arc not in a[group] or arc not in b[group]:
                    msgs.append(f"{name} {group} {arc}: missing on one side")
                    continue
                entries(arc, a[group][arc], b[group][arc], floor)
    return msgs
