"""Liberty view: one library per corner, written from characterization.

Units follow the kit's hd libraries so the two can be mixed in one flow:
time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA, leakage 1 nW;
internal-power tables are energies per transition in pF * V^2 = pJ.
Thresholds and slew derate are the kit's (see ovis.characterize).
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


def _templates(c: Characterization) -> tuple[str, str]:
    n, m = len(c.slews), len(c.loads)
    return f"delay_{n}x{m}", f"energy_{n}x{m}"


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
        d, e = _templates(c)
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
    d, e = _templates(c)
    P = "        "
    L = [f'    cell ("{c.cell}") {{']
    for expr in c.never:
        # The input pair never happens in use; both networks would conduct.
        # Liberty has no attribute for it, so it is stated here for readers
        # (read_liberty returns it) and enforced by the Verilog model's X.
        L.append(f'{P}/* ovis never : "{expr}" */')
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
        L += [f'{P}pin ("{pin}") {{', f'{P}    direction : "input";',
              f'{P}    capacitance : {_num((rise + fall) / 2)};',
              f'{P}    rise_capacitance : {_num(rise)};',
              f'{P}    fall_capacitance : {_num(fall)};',
              f'{P}    max_transition : {_num(max(c.slews))};',
              f'{P}    related_power_pin : "VPWR";', f'{P}    related_ground_pin : "VGND";', f'{P}}}']
    L += [f'{P}pin ("{c.output}") {{', f'{P}    direction : "output";',
          f'{P}    function : "{c.function}";',
          f'{P}    max_capacitance : {_num(max(c.loads))};',
          f'{P}    related_power_pin : "VPWR";', f'{P}    related_ground_pin : "VGND";']
    senses = {}
    for a in c.arcs:
        senses.setdefault(a.pin, set()).add(a.sense)
    Q = P + "    "
    for a in c.arcs:
        # One arc per pin unless the pin is non-unate; only then is the
        # sensitization a `when`, else it is a comment (the worst one kept).
        when = _when(a.when, c.inputs)
        cond = [f'{Q}    when : "{when}";'] if len(senses[a.pin]) > 1 else [f'{Q}    /* sensitized by {when} */']
        L += [f'{Q}timing () {{', f'{Q}    related_pin : "{a.pin}";',
              f'{Q}    timing_sense : "{a.sense}";', f'{Q}    timing_type : "combinational";', *cond]
        for t in TABLES:
            L += _table(t, d, c.slews, c.loads, getattr(a, t), Q + "    ")
        L.append(f'{Q}}}')
    for a in c.arcs:
        when = _when(a.when, c.inputs)
        cond = [f'{Q}    when : "{when}";'] if len(senses[a.pin]) > 1 else []
        L += [f'{Q}internal_power () {{', f'{Q}    related_pin : "{a.pin}";', *cond]
        for t in POWER:
            L += _table(t, e, c.slews, c.loads, getattr(a, t), Q + "    ")
        L.append(f'{Q}}}')
    L += [f'{P}}}', '    }']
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


def read_liberty(path: Path) -> dict:
    """Every number of a Liberty file written by write_liberty (and the kit's
    own, for comparison): cells -> area, leakage, pins, timing, power."""
    lib = _parse(Path(path).read_text())
    out = {"library": lib["args"][0], "attrs": dict(lib["attrs"]), "cells": {}}
    for g in lib["groups"]:
        if g["name"] == "operating_conditions":
            out["operating_conditions"] = {k: float(v) for k, v in g["attrs"].items() if k != "tree_type"}
    for cg in (g for g in lib["groups"] if g["name"] == "cell"):
        cell = {"area": float(cg["attrs"]["area"]), "never": [], "leakage": {},
                "cell_leakage_power": float(cg["attrs"].get("cell_leakage_power", 0.0)),
                "pg_pins": [], "pins": {}, "timing": {}, "power": {}}
        for com in cg["comments"]:
            m = re.match(r'ovis never\s*:\s*"(.*)"', com)
            if m:
                cell["never"].append(m.group(1))
        for g in cg["groups"]:
            if g["name"] == "leakage_power":
                cell["leakage"][g["attrs"].get("when", "")] = float(g["attrs"]["value"])
            elif g["name"] == "pg_pin":
                cell["pg_pins"].append(g["args"][0])
            elif g["name"] == "pin":
                pin = g["args"][0]
                p = {"direction": g["attrs"].get("direction")}
                for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                          "max_capacitance"):
                    if k in g["attrs"]:
                        p[k] = float(g["attrs"][k])
                if "function" in g["attrs"]:
                    p["function"] = g["attrs"]["function"]
                cell["pins"][pin] = p
                for t in g["groups"]:
                    if t["name"] == "timing":
                        arc = {"timing_sense": t["attrs"].get("timing_sense"), "when": t["attrs"].get("when")}
                        for com in t["comments"]:
                            m = re.match(r"sensitized by (\S+)", com)
                            if m and arc["when"] is None:
                                arc["when"] = m.group(1)
                        arc.update({s["name"]: _table_back(s) for s in t["groups"] if s["name"] in TABLES})
                        cell["timing"][_arc_key(pin, t)] = arc
                    elif t["name"] == "internal_power" and "related_pin" in t["attrs"]:
                        cell["power"][_arc_key(pin, t)] = {
                            s["name"]: _table_back(s) for s in t["groups"] if s["name"] in POWER}
        out["cells"][cg["args"][0]] = cell
    return out


# ---- comparing ------------------------------------------------------------

def _close(a: float, b: float, rel: float, absolute: float) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), absolute)


def compare(committed: dict, fresh: dict, rel: float = 0.01, abs_ns: float = 0.0005,
            abs_pf: float = 1e-5, abs_pj: float = 1e-4, abs_nw: float = 1e-5) -> list[str]:
    """Every figure of `fresh` that differs from `committed` beyond `rel` and
    beyond the absolute floor of its kind (0.5 ps for times; the other floors
    keep values that are themselves near zero, like a falling edge's
    internal energy, from failing on noise). One message per figure."""
    msgs = []
    cc, fc = committed["cells"], fresh["cells"]
    for name in sorted(set(cc) | set(fc)):
        if name not in fc or name not in cc:
            msgs.append(f"{name}: only in {'committed' if name in cc else 'fresh'} library")
            continue
        a, b = cc[name], fc[name]

        def num(what, x, y, floor):
            if not _close(x, y, rel, floor):
                msgs.append(f"{name} {what}: committed {x:.6g}, fresh {y:.6g}")

        num("area", a["area"], b["area"], 1e-6)
        if a["never"] != b["never"]:
            msgs.append(f"{name} never: committed {a['never']}, fresh {b['never']}")
        num("cell_leakage_power", a["cell_leakage_power"], b["cell_leakage_power"], abs_nw)
        for w in sorted(set(a["leakage"]) | set(b["leakage"])):
            if w not in a["leakage"] or w not in b["leakage"]:
                msgs.append(f"{name} leakage when {w}: missing on one side")
            else:
                num(f"leakage when {w}", a["leakage"][w], b["leakage"][w], abs_nw)
        for pin in sorted(set(a["pins"]) | set(b["pins"])):
            if pin not in a["pins"] or pin not in b["pins"]:
                msgs.append(f"{name} pin {pin}: missing on one side")
                continue
            pa, pb = a["pins"][pin], b["pins"][pin]
            for k in sorted(set(pa) | set(pb)):
                x, y = pa.get(k), pb.get(k)
                if isinstance(x, float) and isinstance(y, float):
                    num(f"pin {pin} {k}", x, y, abs_pf if "capacitance" in k else abs_ns)
                elif x != y:
                    msgs.append(f"{name} pin {pin} {k}: committed {x!r}, fresh {y!r}")
        for group, floor in (("timing", abs_ns), ("power", abs_pj)):
            for arc in sorted(set(a[group]) | set(b[group])):
                if arc not in a[group] or arc not in b[group]:
                    msgs.append(f"{name} {group} {arc}: missing on one side")
                    continue
                ta, tb = a[group][arc], b[group][arc]
                for t in sorted(set(ta) | set(tb)):
                    x, y = ta.get(t), tb.get(t)
                    if not isinstance(x, dict) or not isinstance(y, dict):
                        if x != y:
                            msgs.append(f"{name} {arc} {t}: committed {x!r}, fresh {y!r}")
                        continue
                    for ix in ("index_1", "index_2"):
                        if len(x[ix]) != len(y[ix]) or not all(_close(p, q, 1e-6, 0) for p, q in zip(x[ix], y[ix])):
                            msgs.append(f"{name} {arc} {t} {ix}: committed {x[ix]}, fresh {y[ix]}")
                    if len(x["values"]) != len(y["values"]):
                        continue
                    for i, (ra, rb) in enumerate(zip(x["values"], y["values"])):
                        for j, (p, q) in enumerate(zip(ra, rb)):
                            if not _close(p, q, rel, floor):
                                msgs.append(f"{name} {arc} {t}[{i}][{j}] (slew {x['index_1'][i]:g}, "
                                            f"load {x['index_2'][j]:g}): committed {p:.6g}, fresh {q:.6g}")
    return msgs
