"""Stage descriptions and the hand CDL written to them.

The hand CDL (cdl/, and the test cases' in tests/cases/) is checked against
the description by the generator's finger convention: at drive d each stage
has nf = max over the devices of both its networks of ceil(W*d / window)
(window: the pfet or nfet diffusion band of the rule table) and both
networks are drawn as nf parallel copies of the whole network, each device
W*d/nf wide on the 0.005 um grid, each copy with its own series nodes. The
CDL is reduced back to series-parallel networks, one per stage, and must
equal those copies; a switch-level run of the netlist must give the
function on every legal vector; its ports must be the LEF/Liberty pins,
in the description's port order (`Cell.ports`).

Malformed descriptions each give one line naming the file and the cause,
and a one-edit fix of each parses (the check's limit from both sides).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ovis.description import (CELL_DIR, Cell, DescriptionError, Device, Network, Series, Stage, _eval,
                              all_cells, branches, leaves, load, parse)
from ovis.rules import Rules, table
from ovis.views.lef_check import expected_pins
from ovis.views.lef_read import read_lef
from ovis.views.liberty import read_liberty

REPO = Path(__file__).resolve().parents[1]
CDL = REPO / "cdl"
VIEWS = REPO / "views"
CASES = Path(__file__).parent / "cases"
DESCRIPTIONS = CASES / "descriptions"
GRID = 0.005                      # device widths are drawn on the manufacturing grid
RAIL_VALUE = {"VPWR": 1, "VGND": 0}
BODY = {"p": "VPB", "n": "VNB"}
RAIL = {"p": "VPWR", "n": "VGND"}


# ------------------------------------------------------------ the CDL reader
@dataclass(frozen=True)
class Mos:
    name: str
    kind: str        # "p" or "n"
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Mos]
    comments: list[str]


def read_cdl(path: Path) -> Subckt:
    """The one .subckt of a hand CDL: ports, transistors, comment lines."""
    dev = table()["devices"]
    models = {dev["pfet"]: "p", dev["nfet"]: "n"}
    lines: list[tuple[int, str]] = []
    for i, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((i, raw))
    sub: Subckt | None = None
    comments: list[str] = []
    for i, line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].startswith("*"):
            comments.append(line)
        elif tok[0].lower() == ".subckt":
            assert sub is None, f"{path.name}:{i}: a second .subckt"
            sub = Subckt(tok[1], tok[2:], [], comments)
        elif tok[0].lower() == ".ends":
            assert sub is not None and tok[1:] in ([], [sub.name]), f"{path.name}:{i}: stray {line!r}"
        else:
            assert sub is not None and tok[0][0] in "XxMm", f"{path.name}:{i}: not a transistor line: {line!r}"
            params = dict(t.split("=", 1) for t in tok[6:])
            assert tok[5] in models and set(params) == {"w", "l"}, f"{path.name}:{i}: {line!r}"
            sub.devices.append(Mos(tok[0], models[tok[5]], *tok[1:6], float(params["w"]), float(params["l"]), i))
    assert sub is not None, f"{path.name}: no .subckt"
    return sub


# -------------------------------------------- series-parallel canonical forms
def _series(parts) -> tuple:
    flat = [q for p in parts for q in (p[1] if p[0] == "s" else (p,))]
    return flat[0] if len(flat) == 1 else ("s", tuple(flat))


def _parallel(parts) -> tuple:
    flat = [q for p in parts for q in (p[1] if p[0] == "p" else (p,))]
    return flat[0] if len(flat) == 1 else ("p", tuple(sorted(flat, key=repr)))


def _reverse(x: tuple) -> tuple:
    """The same network seen from its other end."""
    if x[0] == "d":
        return x
    if x[0] == "s":
        return _series([_reverse(p) for p in reversed(x[1])])
    return _parallel([_reverse(p) for p in x[1]])


def snap(w: float) -> float:
    return round(round(w / GRID) * GRID, 6)


def _described(net: Network, scale: float) -> tuple:
    if isinstance(net, Device):
        return ("d", net.gate, snap(net.w * scale))
    parts = [_described(p, scale) for p in net.parts]
    return _series(parts) if isinstance(net, Series) else _parallel(parts)


def _internal_nodes(net: Network) -> int:
    """Series nodes inside one copy of a network."""
    if isinstance(net, Device):
        return 0
    inner = sum(_internal_nodes(p) for p in net.parts)
    return inner + (len(net.parts) - 1 if isinstance(net, Series) else 0)


def _reduced(devs: list[Mos], rail: str, out: str) -> tuple | str:
    """The devices between `rail` and `out` as one series-parallel network,
    rail side first, or the reason they are not one."""
    edges = [(m.s, m.d, ("d", m.g, round(m.w, 6))) for m in devs]
    for a, b, x in edges:
        if a == b:
            return f"device with gate {x[1]} has both ends on {a}"
    while True:
        groups: dict[frozenset, list] = {}
        for e in edges:
            groups.setdefault(frozenset(e[:2]), []).append(e)
        merged = next((g for g in groups.values() if len(g) > 1), None)
        if merged:
            a, b = merged[0][:2]
            joined = _parallel([x if (u, v) == (a, b) else _reverse(x) for u, v, x in merged])
            edges = [e for e in edges if e not in merged or e is merged[0]]
            edges[edges.index(merged[0])] = (a, b, joined)
            continue
        degree: dict[str, list] = {}
        for e in edges:
            for n in e[:2]:
                degree.setdefault(n, []).append(e)
        joint = next((n for n, es in degree.items() if n not in (rail, out) and len(es) == 2), None)
        if joint is None:
            break
        e1, e2 = degree[joint]
        u, x1 = (e1[0], e1[2]) if e1[1] == joint else (e1[1], _reverse(e1[2]))
        v, x2 = (e2[1], e2[2]) if e2[0] == joint else (e2[0], _reverse(e2[2]))
        edges = [e for e in edges if e is not e1 and e is not e2] + [(u, v, _series([x1, x2]))]
    if len(edges) != 1 or set(edges[0][:2]) != {rail, out}:
        ends = sorted({n for e in edges for n in e[:2]} - {rail, out})
        return f"not one series-parallel network from {rail} to {out} (left: {len(edges)} edges, nodes {ends})"
    a, _, x = edges[0]
    return x if a == rail else _reverse(x)


# ------------------------------------------------------------- the checks
def fingers(cell: Cell, drive: int) -> dict[str, int]:
    """nf per stage output by the generator's finger convention."""
    pitch = table()["pitch"]
    window = {"p": pitch["pdiff_window_um"][1] - pitch["pdiff_window_um"][0],
              "n": pitch["ndiff_window_um"][1] - pitch["ndiff_window_um"][0]}
    out = {}
    for s in cell.stages:
        need = [math.ceil(round(d.w * s.drive_scale(drive) / window[k], 9))
                for k, net in (("p", s.pullup), ("n", s.pulldown)) for d in leaves(net)]
        out[s.output] = max(need)
    return out


def switch_level(cell: Cell, sub: Subckt, vec: dict[str, int]) -> tuple[dict[str, int], list[str]]:
    """Net values of the netlist at one input vector, and any net pulled to
    both rails. A net takes a rail's value when on devices join it to that
    rail and no device that is on, or whose gate is still unknown, can join
    it to the other; repeated until nothing changes (no stage order assumed)."""
    values: dict[str, int] = {**RAIL_VALUE, **vec}
    fixed = set(values)
    shorts: list[str] = []
    while True:
        def reach(rail: str, maybe: bool) -> set[str]:
            seen, todo = {rail}, [rail]
            while todo:
                n = todo.pop()
                if n != rail and n in fixed:
                    continue
                for m in sub.devices:
                    g = values.get(m.g)
                    on = (g == (1 if m.kind == "n" else 0)) if g is not None else maybe
                    if on and n in (m.d, m.s):
                        other = m.s if n == m.d else m.d
                        if other not in seen:
                            seen.add(other)
                            todo.append(other)
            return seen
        hi, lo = reach("VPWR", False), reach("VGND", False)
        hi_maybe, lo_maybe = reach("VPWR", True), reach("VGND", True)
        new = dict(values)
        for n in {m.d for m in sub.devices} | {m.s for m in sub.devices}:
            if n in fixed:
                continue
            if n in hi and n in lo:
                shorts.append(n)
            elif n in hi and n not in lo_maybe:
                new[n] = 1
            elif n in lo and n not in hi_maybe:
                new[n] = 0
        if new == values or shorts:
            return values, sorted(set(shorts))
        values = new


def check_cdl(cell: Cell, drive: int, path: Path) -> list[str]:
    """Every way the hand CDL differs from the description at `drive`, one
    line each, naming the device, stage or vector."""
    problems: list[str] = []
    sub = read_cdl(path)
    dev = table()["devices"]
    name = cell.lib_name(drive)
    if sub.name != name:
        problems.append(f"{path.name}: subckt {sub.name}, expected {name}")
    want_ports = list(cell.ports)
    if sub.ports != want_ports:
        problems.append(f"{path.name}: ports {' '.join(sub.ports)}, expected {' '.join(want_ports)}")
    head = " ".join(sub.comments)
    if "never derived from layout" not in head:
        problems.append(f"{path.name}: no comment saying it is never derived from layout")
    for o, expr in cell.functions:
        if f"{o} = {expr}" not in head:
            problems.append(f"{path.name}: no comment giving {o} = {expr}")

    for m in sub.devices:
        where = f"{path.name}:{m.line} {m.name}"
        if m.b != BODY[m.kind]:
            problems.append(f"{where}: body {m.b}, expected {BODY[m.kind]}")
        if abs(m.l - dev["gate_length_um"]) > 1e-9:
            problems.append(f"{where}: l={m.l}, expected {dev['gate_length_um']}")
        if RAIL[{"p": "n", "n": "p"}[m.kind]] in (m.d, m.s):
            problems.append(f"{where}: {m.kind}fet on {RAIL[{'p': 'n', 'n': 'p'}[m.kind]]}")

    # Channel-connected groups: each must hold exactly one stage output.
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n
    for m in sub.devices:
        ends = [n for n in (m.d, m.s) if n not in RAIL_VALUE]
        if not ends:
            problems.append(f"{path.name}:{m.line} {m.name}: both ends on rails")
            continue
        for n in ends:
            parent[find(n)] = find(ends[0])
    stage_of: dict[str, str] = {}
    outs = {s.output for s in cell.stages}
    for root in {find(n) for n in parent}:
        nets = {n for n in parent if find(n) == root}
        hit = nets & outs
        if len(hit) != 1:
            problems.append(f"{path.name}: channel-connected nets {sorted(nets)} hold stage outputs {sorted(hit)}")
        for n in nets:
            stage_of[n] = min(hit) if len(hit) == 1 else ""

    nf = fingers(cell, drive)
    for i, s in enumerate(cell.stages):
        where = f"{path.name}: stage {i + 1} ({s.output}) at x{drive}, nf={nf[s.output]}"
        scale = s.drive_scale(drive) / nf[s.output]
        mine = [m for m in sub.devices if stage_of.get(m.d if m.d not in RAIL_VALUE else m.s) == s.output]
        internal = {n for m in mine for n in (m.d, m.s)} - set(RAIL_VALUE) - {s.output}
        want_internal = nf[s.output] * (_internal_nodes(s.pullup) + _internal_nodes(s.pulldown))
        if len(internal) != want_internal:
            problems.append(f"{where}: {len(internal)} series nodes, expected {want_internal}")
        for kind, net in (("p", s.pullup), ("n", s.pulldown)):
            devs = [m for m in mine if m.kind == kind]
            want_n = nf[s.output] * len(leaves(net))
            if len(devs) != want_n:
                problems.append(f"{where}: {len(devs)} {kind}fets, expected {want_n}")
            for m in devs:
                allowed = {snap(d.w * scale) for d in leaves(net) if d.gate == m.g}
                if round(m.w, 6) not in allowed:
                    problems.append(f"{where}: {m.name} ({m.g}) w={m.w}, expected one of {sorted(allowed)}")
            for g in sorted({d.gate for d in leaves(net)} | {m.g for m in devs}):
                total = sum(m.w for m in devs if m.g == g)
                want = sum(d.w for d in leaves(net) if d.gate == g) * s.drive_scale(drive)
                # each finger is off by at most half a grid step
                if abs(total - want) > nf[s.output] * GRID / 2 + 1e-9:
                    problems.append(f"{where}: {kind}fets on {g} total {total:.4f} um, expected {want:.4f}")
            expect = _parallel([_described(net, scale)] * nf[s.output])
            got = _reduced(devs, RAIL[kind], s.output)
            if isinstance(got, str):
                problems.append(f"{where}: {kind}fets: {got}")
            elif got != expect:
                problems.append(f"{where}: {kind}fets form {got}, expected {expect}")

    for vec in cell.vectors():
        values, shorts = switch_level(cell, sub, vec)
        if shorts:
            problems.append(f"{path.name}: nets {shorts} pulled to both rails at {vec}")
            continue
        for o, expr in cell.functions:
            want = _eval(expr, vec)
            if values.get(o) != want:
                problems.append(f"{path.name}: {o}={values.get(o, 'X')} at {vec}, function gives {want}")
    return problems


# ------------------------------------------------------------- hand CDL
def _hand_cdl() -> list[tuple[Cell, int, Path]]:
    out = [(c, d, CDL / f"{c.lib_name(d)}.cdl") for c in all_cells() if c.kind == "logic" for d in c.drives]
    and2 = parse(DESCRIPTIONS / "and2case.toml")
    return out + [(and2, 1, CASES / f"{and2.lib_name(1)}.cdl")]


def test_every_logic_cell_and_drive_has_hand_cdl():
    have = {p.name for p in CDL.glob("*.cdl")}
    want = {p.name for c, d, p in _hand_cdl() if p.parent == CDL}
    assert want - have == set(), sorted(want - have)
    assert {"ovis_csc0_1.cdl", "ovis_csc0_2.cdl", "ovis_csc0_4.cdl", "ovis_xgate_1.cdl", "ovis_xgate_2.cdl",
            "ovis_xgate_4.cdl", "ovis_xgatec_1.cdl", "ovis_xgatec_2.cdl", "ovis_xgatec_4.cdl"} <= want


@pytest.mark.parametrize("cell,drive,path", _hand_cdl(), ids=lambda x: x.name if isinstance(x, Path) else None)
def test_hand_cdl_matches_description(cell, drive, path):
    problems = check_cdl(cell, drive, path)
    assert problems == [], "\n".join(problems)


def test_finger_counts():
    """The convention itself, at the numbers the hand CDL was written to."""
    csc0, xgate, xgatec = load("csc0"), load("xgate"), load("xgatec")
    for c in (csc0, xgate, xgatec):
        assert [fingers(c, d)["Y"] for d in (1, 2, 4)] == [1, 2, 3], c.name
    # just inside and just past one window: 1.40 um of pfet is one finger, 1.405 two
    def inv(wp: float, wn: float) -> Cell:
        return Cell("inv", "logic", "", ("A",), ("Y",), (("Y", "!A"),),
                    stages=(Stage("Y", Device("A", wp), Device("A", wn)),))
    assert fingers(inv(1.40, 0.65), 1)["Y"] == 1 and fingers(inv(1.405, 0.65), 1)["Y"] == 2
    assert fingers(inv(0.70, 1.00), 1)["Y"] == 1 and fingers(inv(0.70, 1.005), 1)["Y"] == 2


def test_ports_are_the_lef_and_liberty_pins():
    """CDL ports = the pins the LEF check and the Liberty lint ask of the
    description, and = the committed LEF and Liberty pins where a macro is
    published."""
    lef = read_lef(VIEWS / "ovis.lef").macros
    libs = [read_liberty(p)["cells"] for p in sorted(VIEWS.glob("*.lib"))]
    published = 0
    for cell, drive, path in _hand_cdl():
        ports = set(read_cdl(path).ports)
        assert ports == set(expected_pins(cell)), path.name
        name = cell.lib_name(drive)
        if name in lef:
            published += 1
            assert ports == set(lef[name].pins), (path.name, sorted(lef[name].pins))
            for lib in libs:
                assert ports == set(lib[name]["pins"]) | set(lib[name]["pg_pins"]), path.name
    assert published >= 1 and libs


def _damaged(tmp_path: Path, path: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert old in text, (path.name, old)
    out = tmp_path / path.name
    out.write_text(text.replace(old, new, 1))
    return out


@pytest.mark.parametrize("cell,drive,cdl,old,new,words", [
    ("xgate", 4, "ovis_xgate_4", "XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.335",
     "XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.330", "XMP1_1 (C0) w=1.33, expected one of [1.335]"),
    ("xgate", 4, "ovis_xgate_4", "XMN2_2 Y CIN pd1_2 VNB sky130_fd_pr__nfet_01v8 w=0.865 l=0.15\n", "",
     "8 nfets, expected 9"),
    # the two copies share their pull-up series node
    ("csc0", 2, "ovis_csc0_2", "XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2_1 Y CIN pu2_1",
     "XMP1_1 pu2_0 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2_1 Y CIN pu2_0", "3 series nodes, expected 4"),
    ("csc0", 2, "ovis_csc0_2", "XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2_1 Y CIN pu2_1",
     "XMP1_1 pu2_0 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2_1 Y CIN pu2_0",
     "pfets form ('p', (('d', 'C1', 1.0), ('d', 'C1', 1.0), ('s', (('p', (('d', 'C0', 1.0), ('d', 'C0', 1.0))), "
     "('p', (('d', 'CIN', 1.0), ('d', 'CIN', 1.0)))))))"),
    # a series node left with one device
    ("csc0", 2, "ovis_csc0_2", "XMP2_1 Y CIN pu2_1", "XMP2_1 Y CIN pu2_0", "nets ['pu2_1'] hold stage outputs []"),
    # a bridge between the copies' series nodes
    ("csc0", 2, "ovis_csc0_2", ".ends", "XMPB pu2_0 C1 pu2_1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends",
     "pfets: not one series-parallel network from VPWR to Y (left: 6 edges, nodes ['pu2_0', 'pu2_1'])"),
    ("csc0", 1, "ovis_csc0_1", "XMP1 pu2 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2 Y CIN",
     "XMP1 pu2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nXMP2 Y C0", "pfets form"),
    ("xgatec", 1, "ovis_xgatec_1", "XMN0 Y G VGND VNB", "XMN0 Y G VGND VPWR", "body VPWR, expected VNB"),
    ("xgatec", 1, "ovis_xgatec_1", "XMP0 pu1 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
     "XMP0 pu1 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18", "l=0.18, expected 0.15"),
    ("xgatec", 2, "ovis_xgatec_2", ".subckt ovis_xgatec_2 G P CI", ".subckt ovis_xgatec_2 P G CI",
     "ports P G CI Y VPWR VGND VPB VNB, expected G P CI Y VPWR VGND VPB VNB"),
    ("xgate", 1, "ovis_xgate_1", "XMN0 pd1 C1 VGND", "XMN0 pd1 C0 VGND",
     "Y=X at {'C0': 0, 'C1': 1, 'CIN': 1}, function gives 0"),
    ("xgate", 1, "ovis_xgate_1", "XMN1 Y C0 pd1 VNB", "XMN1 Y C0 VGND VNB", "pulled to both rails at"),
    ("xgate", 1, "ovis_xgate_1", "never derived from layout", "from the layout", "never derived from layout"),
    ("and2case", 1, "ovis_and2case_1", "XMN1 N A pd1 VNB", "XMN1 N A VGND VNB",
     "nets ['N'] pulled to both rails at {'A': 1, 'B': 0}"),
    ("and2case", 1, "ovis_and2case_1", "XMP2 Y N VPWR", "XMP2 Y A VPWR", "(Y) at x1, nf=1: pfets form"),
])
def test_damaged_cdl_is_caught(tmp_path, cell, drive, cdl, old, new, words):
    desc = parse(DESCRIPTIONS / "and2case.toml") if cell == "and2case" else load(cell)
    src = (CASES if cell == "and2case" else CDL) / f"{cdl}.cdl"
    problems = check_cdl(desc, drive, _damaged(tmp_path, src, old, new))
    assert any(words in p for p in problems), "\n".join(problems) or "no problem found"


def test_four_copies_at_drive_four_are_caught(tmp_path):
    """x4 as four copies of the x1 devices has the right total width but
    the wrong finger count and widths: the convention says three copies."""
    text = (CDL / "ovis_csc0_1.cdl").read_text().replace("ovis_csc0_1", "ovis_csc0_4")
    lines = text.splitlines()
    devices = [l for l in lines if l.startswith("X")]
    copies = [re.sub(r"^(\S+)", rf"\1_{k}", re.sub(r"\b(pu2|pd2)\b", rf"\1_{k}", l))
              for k in range(4) for l in devices]
    out = tmp_path / "ovis_csc0_4.cdl"
    out.write_text("\n".join([l for l in lines if not l.startswith(("X", ".ends"))] + copies + [".ends"]) + "\n")
    problems = check_cdl(load("csc0"), 4, out)
    assert any("12 pfets, expected 9" in p for p in problems), problems
    assert any("w=1.0, expected one of [1.335]" in p for p in problems), problems
    assert not any("total" in p for p in problems), problems
    assert not any("Y=" in p for p in problems), problems


# ------------------------------------------------- stage descriptions
def test_legacy_branches_read_as_the_stage_form():
    legacy, stage = parse(CASES / "csc0_drives.toml"), load("csc0")
    assert legacy.stages == stage.stages
    assert len(legacy.stages) == 1 and legacy.stages[0].branch_based
    for net in ("pullup", "pulldown"):
        assert branches(getattr(legacy.stages[0], net)) == branches(getattr(stage.stages[0], net))
    assert (legacy.inputs, legacy.outputs, legacy.functions, legacy.never, legacy.drives) == \
           (stage.inputs, stage.outputs, stage.functions, stage.never, stage.drives)


def test_described_cells_parse():
    names = {c.name for c in all_cells()}
    assert {"csc0", "xgate", "xgatec", "tap", "fill"} <= names, names
    assert {p.stem for p in CELL_DIR.glob("*.toml")} == names


def test_mirror_full_adder():
    fa = parse(DESCRIPTIONS / "mirror_fa.toml")
    assert len(fa.devices()) == 28 and len(fa.stages) == 4
    assert [s.output for s in fa.stages] == ["CON", "SN", "CO", "S"]
    assert set(fa.outputs) == {"CO", "S"} and fa.internal == ("CON", "SN")
    for v in fa.vectors():
        total = v["A"] + v["B"] + v["CI"]
        assert (fa.evaluate(v, "S"), fa.evaluate(v, "CO")) == (total % 2, total // 2), v


def test_mirror_full_adder_with_a_wrong_device_is_refused(tmp_path):
    """One nfet of the sum mirror gated by B instead of CI: with A = B = 1
    and CI = 0 that stack conducts while the pull-up does, and the parser
    names the stage and the vector."""
    text = (DESCRIPTIONS / "mirror_fa.toml").read_text()
    old = '{ gate = "B", w = 0.95 }, { gate = "CI", w = 0.95 }'
    assert old in text
    bad = tmp_path / "mirror_fa.toml"
    bad.write_text(text.replace(old, '{ gate = "B", w = 0.95 }, { gate = "B", w = 0.95 }'))
    with pytest.raises(DescriptionError, match=r"^mirror_fa.toml: stage 2 \(SN\): both networks conduct at "
                                                r"\{'A': 1, 'B': 1, 'CI': 0\}$"):
        parse(bad)


def test_tspc_flop():
    ff = parse(DESCRIPTIONS / "tspc_dff.toml")
    assert ff.sequential and ff.clock == "CLK" and ff.next_state == (("Q", "D"),)
    assert len(ff.devices()) == 11 and [s.clocked for s in ff.stages] == [True, True, True, False]


def _swap_stages(text: str) -> str:
    head, first, second = text.split("[[stage]]")
    return head + "[[stage]]" + second.rstrip("\n") + "\n\n[[stage]]" + first


# case, cause, fix (a function of the text) that makes it parse
MALFORMED = [
    ("branch_shares_node", r"stage 1 \(Y\) says branch_based but its pulldown \(C1 0.65 - \(C0 0.65 \|\| CIN 0.65\)\) "
                           r"shares a node between branches",
     lambda t: t.replace("branch_based = true\n", "")),
    ("later_stage_gate", r"stage 1 \(Y\) pullup: gates \['N'\] are outputs of this or a later stage", _swap_stages),
    ("both_conduct", r"stage 2 \(Y\): both networks conduct at \{'A': 1, 'B': 1\}",
     lambda t: t.replace('function = "A | !B"', 'function = "A | !B"\nnever = ["A & B"]')),
    ("neither_conducts", r"stage 1 \(Y\): neither network conducts at \{'A': 0, 'B': 1\}",
     lambda t: t.replace("pullup = { series", "pullup = { parallel")),
    ("stage_function", r"stages give Y=0 but function gives 1 at \{'A': 0, 'B': 1\}",
     lambda t: t.replace('function = "A | B"', 'function = "A & B"')),
    ("missing_function_entry", r"\[cell.function\] must give exactly the outputs \['Y', 'Z'\]",
     lambda t: t.replace('Y = "!A"', 'Y = "!A"\nZ = "A"')),
    ("flop_no_hold", r"flop output Q does not hold 0 with clock 1 when the data go from \{'D': 0\} to \{'D': 1\}",
     None),
    ("unknown_stage_key", r"stage 1 \(Y\) has unknown keys \['drive'\]", lambda t: t.replace("drive = 2\n", "")),
    ("scales_not_bool", r"stage 1 \(Y\): scales_with_drive must be true or false, not 1",
     lambda t: t.replace("scales_with_drive = 1", "scales_with_drive = false")),
    ("device_without_w", r"stage 1 \(Y\) pulldown: \{'gate': 'A'\} is neither a device \{gate, w\}",
     lambda t: t.replace('{ gate = "A" }', '{ gate = "A", w = 0.65 }')),
]


@pytest.mark.parametrize("case,cause,fix", MALFORMED, ids=[m[0] for m in MALFORMED])
def test_malformed_stage_description(tmp_path, case, cause, fix):
    with pytest.raises(DescriptionError) as e:
        parse(DESCRIPTIONS / f"{case}.toml")
    msg = str(e.value)
    assert "\n" not in msg and re.match(rf"{case}\.toml: {cause}", msg), msg
    if fix is None:
        return
    fixed = tmp_path / f"{case}.toml"
    text = (DESCRIPTIONS / f"{case}.toml").read_text()
    assert fix(text) != text
    fixed.write_text(fix(text))
    assert parse(fixed).stages


def test_stage_that_keeps_its_widths():
    """scales_with_drive = false: the same devices at every drive, and a
    stage that scales beside it still grows."""
    from ovis.placement import stage_edges
    fa = load("fa")
    fixed = [s for s in fa.stages if not s.scales]
    grows = [s for s in fa.stages if s.scales]
    assert fixed and grows
    for s in fixed:
        widths = [sorted(e.w for e in stage_edges(s, d, Rules())[0]) for d in fa.drives]
        assert all(w == widths[0] for w in widths), (s.output, widths)
    for s in grows:
        total = [sum(e.w for e in stage_edges(s, d, Rules())[0]) for d in fa.drives]
        assert total[-1] > total[0] * 3.9, (s.output, total)


def test_flop_check_limits(tmp_path):
    """The hold check, both sides: the TSPC flop holds (tspc_dff parses) and
    the same first stage without its clock device follows D with the clock
    high."""
    text = (DESCRIPTIONS / "tspc_dff.toml").read_text()
    old = 'pullup = { series = [{ gate = "D", w = 1.00 }, { gate = "CLK", w = 1.00 }] }'
    assert old in text
    parse(DESCRIPTIONS / "tspc_dff.toml")
    bad = tmp_path / "tspc_dff.toml"
    bad.write_text(text.replace(old, 'pullup = { gate = "D", w = 1.00 }'))
    with pytest.raises(DescriptionError, match=r"^tspc_dff.toml: flop output Q does not hold 1 with clock 1 "):
        parse(bad)
