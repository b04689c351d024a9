"""Two via1 cuts at every met1-met2 connection of a routed block.

Three parts:

* `via_lef`: a two-cut met1-met2 VIA for the detailed router
  (`detailed_route_set_default_via`). The kit's tech LEF has only one-cut
  vias and GENERATE rules; the two-cut via is built from the same LEF's via
  layer (cut WIDTH, SPACING, ENCLOSURE BELOW/ABOVE): two cuts one pitch apart
  stacked along met2 (vertical), each metal enclosing them by the small
  enclosure at the sides and the large one at the ends.
* `double`: after routing, in the merged GDS, a connection the router left
  with one cut (pin access builds its candidates from one-cut vias only)
  gets a second cut one pitch away, with met1 and met2 patches around both,
  where the patches keep the LEF's minimum spacing to all other met1/met2
  (other nets, cell metal, pins; the block's other metal counts as another
  net even where it is not, which only makes the test stricter) and the new
  cut keeps the cut spacing to every other cut. Where no direction has room
  the connection is listed with its place, net and the reason.
* `count` and `gate`: the connections counted from the GDS itself. A
  connection is one merged polygon of met1 AND met2 that holds at least one
  via1 cut; its cuts are the cuts inside it. The gate passes when every
  connection has two or more cuts or is listed; a cut outside any
  met1/met2 overlap is a fault of its own.

Net names come from the DEF: the via points of its NETS and SPECIALNETS
routing. Places are in um, the cut centre for a single cut.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import klayout.db as kdb

from ovis.kit import kit
from ovis.rules import Rules
from ovis.stream import read_layout
from ovis.signoff.tools import ToolFailed

VIA_NAME = "ovis_M1M2_2CUT"
_R = Rules()
CUT = _R.layers["via"]
MET1 = (_R.layers["met1"], _R.layers["met1_pin"])
MET2 = (_R.layers["met2"], _R.layers["met2_pin"])


@dataclass(frozen=True)
class ViaRules:
    """The kit's via1 rules as its tech LEF states them (um)."""
    cut: float           # via WIDTH
    space: float         # via SPACING
    enc1: tuple[float, float]   # ENCLOSURE BELOW: (sides, ends) by met1
    enc2: tuple[float, float]   # ENCLOSURE ABOVE: by met2
    met1_space: float    # met1 SPACINGTABLE at width 0
    met2_space: float
    met1_width: float
    met2_width: float

    @property
    def pitch(self) -> float:
        return round(self.cut + self.space, 6)


def _block(text: str, layer: str) -> str:
    m = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S)
    if not m:
        raise ToolFailed(f"vias: no LAYER {layer} in the tech LEF")
    return m.group(1)


def _num(body: str, pattern: str, what: str) -> tuple[float, ...]:
    m = re.search(pattern, body, re.M)
    if not m:
        raise ToolFailed(f"vias: tech LEF has no {what}")
    return tuple(float(g) for g in m.groups())


def _overhangs(via: str, where: str) -> tuple[float, float]:
    """(sides, ends) of a via ENCLOSURE: LEF's two overhangs hold on either
    pair of opposite sides and come in no set order; the smaller goes to
    the sides, the larger to the ends."""
    pair = _num(via, rf"^\s*ENCLOSURE\s+{where}\s+([\d.]+)\s+([\d.]+)\s*;", f"via ENCLOSURE {where}")
    return min(pair), max(pair)


@cache
def rules(tlef: Path | None = None) -> ViaRules:
    text = Path(tlef or kit().hd_tlef).read_text()
    via = _block(text, "via")
    m1, m2 = _block(text, "met1"), _block(text, "met2")
    sp = r"^\s*SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+([\d.]+)"
    return ViaRules(
        cut=_num(via, r"^\s*WIDTH\s+([\d.]+)\s*;", "via WIDTH")[0],
        space=_num(via, r"^\s*SPACING\s+([\d.]+)\s*;", "via SPACING")[0],
        enc1=_overhangs(via, "BELOW"),
        enc2=_overhangs(via, "ABOVE"),
        met1_space=_num(m1, sp, "met1 SPACINGTABLE")[0],
        met2_space=_num(m2, sp, "met2 SPACINGTABLE")[0],
        met1_width=_num(m1, r"^\s*WIDTH\s+([\d.]+)\s*;", "met1 WIDTH")[0],
        met2_width=_num(m2, r"^\s*WIDTH\s+([\d.]+)\s*;", "met2 WIDTH")[0])


def _f(x: float) -> str:
    return f"{x:.3f}"


def via_lef(path: Path, r: ViaRules | None = None) -> Path:
    """The two-cut via, cuts stacked along met2 (vertical), centred on the origin."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"VIA {VIA_NAME} DEFAULT"]
    last = None
    for layer, x0, y0, x1, y1 in _via_rects(r or rules()):
        if layer != last:
            lines.append(f"  LAYER {layer} ;")
            last = layer
        lines.append(f"    RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;")
    lines += [f"END {VIA_NAME}", "", "END LIBRARY", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


def _via_rects(r: ViaRules) -> list[tuple[str, float, float, float, float]]:
    h = r.cut / 2
    c = r.pitch / 2
    out = [("via", -h, -c - h, h, -c + h), ("via", -h, c - h, h, c + h)]
    for layer, (side, end) in (("met1", r.enc1), ("met2", r.enc2)):
        out.append((layer, -h - side, -c - h - end, h + side, c + h + end))
    return out


def def_via(dbu: int, r: ViaRules | None = None) -> str:
    """The same via as a DEF VIAS entry (in DEF units)."""
    rects = _via_rects(r or rules())
    lines = [f"    - {VIA_NAME}"]
    for layer, x0, y0, x1, y1 in rects:
        lines.append(f"      + RECT {layer} ( {round(x0 * dbu)} {round(y0 * dbu)} ) "
                     f"( {round(x1 * dbu)} {round(y1 * dbu)} )")
    lines[-1] += " ;"
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- DEF via points
def def_via_points(def_file: Path) -> list[tuple[float, float, str, str]]:
    """(x um, y um, net, via) for every via in the DEF's NETS and SPECIALNETS routing."""
    text = Path(def_file).read_text()
    unit = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not unit:
        raise ToolFailed(f"vias: no UNITS in {def_file}")
    dbu = float(unit.group(1))
    out = []
    for sect in ("SPECIALNETS", "NETS"):
        m = re.search(rf"^{sect} \d+ ;(.*?)^END {sect}", text, re.M | re.S)
        if not m:
            continue
        for stmt in m.group(1).split(";"):
            toks = stmt.replace("(", " ( ").replace(")", " ) ").split()
            if len(toks) < 2 or toks[0] != "-":
                continue
            net = toks[1]
            x = y = None
            routing = after_point = False
            k = 2
            while k < len(toks):
                t = toks[k]
                if t == "(":
                    j = toks.index(")", k)
                    vals = toks[k + 1:j]
                    if routing and len(vals) >= 2 and all(re.fullmatch(r"-?\d+|\*", v) for v in vals[:2]):
                        x = x if vals[0] == "*" else int(vals[0])
                        y = y if vals[1] == "*" else int(vals[1])
                        after_point = x is not None and y is not None
                    k = j + 1
                    continue
                if t in ("ROUTED", "FIXED", "COVER", "NEW", "SHIELD"):
                    routing, after_point = True, False
                    x = y = None      # a new path: its first point is absolute
                elif t == "+":
                    # "+ SHAPE x" / "+ MASK n" / "+ STYLE n" belong to the path; other "+" end it
                    if k + 1 < len(toks) and toks[k + 1] in ("SHAPE", "MASK", "STYLE"):
                        k += 3
                        continue
                    routing = after_point = False
                elif t == "RECT":
                    after_point = False
                elif after_point and re.fullmatch(r"[A-Za-z_][\w$.\-]*", t):
                    out.append((x / dbu, y / dbu, net, t))
                    after_point = False
                k += 1
    return out


# ---------------------------------------------------------------- layout
def _region(layout: kdb.Layout, cell: kdb.Cell, layers) -> kdb.Region:
    reg = kdb.Region()
    for ld in layers if isinstance(layers[0], tuple) else (layers,):
        li = layout.find_layer(*ld)
        if li is not None:
            reg.insert(kdb.Region(cell.begin_shapes_rec(li)))
    return reg.merged()


@dataclass
class Connection:
    x: float          # um: the cut centre for one cut, else the cuts' bounding-box centre
    y: float
    cuts: int
    net: str = "?"
    added: bool = False

    def place(self) -> str:
        return f"({self.x:.3f}, {self.y:.3f}) {self.net}"


@dataclass
class ViaCount:
    connections: list[Connection]
    loose_cuts: list[tuple[float, float]]      # via1 cuts outside every met1/met2 overlap

    @property
    def single(self) -> list[Connection]:
        return [c for c in self.connections if c.cuts < 2]

    @property
    def multi(self) -> int:
        return sum(1 for c in self.connections if c.cuts >= 2)


def _open(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not Path(gds).is_file():
        raise ToolFailed(f"vias: cannot read {gds}")
    layout = read_layout(gds, "vias")
    cell = layout.cell(top)
    if cell is None:
        raise ToolFailed(f"vias: no cell {top} in {gds}")
    return layout, cell


def _nets(points):
    """Via points binned on a 2 um grid for lookup by box."""
    grid: dict[tuple[int, int], list] = {}
    for x, y, net, via in points:
        grid.setdefault((int(x // 2), int(y // 2)), []).append((x, y, net))
    return grid


def _net_at(grid, box: kdb.DBox) -> str:
    names = set()
    for gx in range(int(box.left // 2), int(box.right // 2) + 1):
        for gy in range(int(box.bottom // 2), int(box.top // 2) + 1):
            for x, y, net in grid.get((gx, gy), ()):
                if box.left - 1e-6 <= x <= box.right + 1e-6 and box.bottom - 1e-6 <= y <= box.top + 1e-6:
                    names.add(net)
    return "/".join(sorted(names)) or "?"


def _connections(layout: kdb.Layout, cell: kdb.Cell, points) -> ViaCount:
    cuts = _region(layout, cell, CUT)
    overlap = (_region(layout, cell, MET1) & _region(layout, cell, MET2)).merged()
    grid = _nets(points)
    conns, covered = [], kdb.Region()
    for poly in overlap.interacting(cuts).each():
        inside = cuts.inside(kdb.Region(poly))
        n = inside.count()
        if n == 0:
            continue
        covered.insert(inside)
        bb = inside.bbox().to_dtype(layout.dbu)
        conns.append(Connection(round(bb.center().x, 4), round(bb.center().y, 4), n,
                                _net_at(grid, kdb.Region(poly).bbox().to_dtype(layout.dbu))))
    loose = [(round(b.center().x, 4), round(b.center().y, 4))
             for b in (p.bbox().to_dtype(layout.dbu) for p in (cuts - covered).each())]
    conns.sort(key=lambda c: (c.y, c.x))
    return ViaCount(conns, loose)


def count(gds: Path, top: str, def_file: Path | None = None) -> ViaCount:
    layout, cell = _open(gds, top)
    points = def_via_points(def_file) if def_file else []
    return _connections(layout, cell, points)


# ---------------------------------------------------------------- second cuts
@dataclass
class Doubled:
    gds: Path
    before: ViaCount
    after: ViaCount
    added: list[Connection] = field(default_factory=list)
    no_room: list[tuple[Connection, str]] = field(default_factory=list)   # (connection, why)

    @property
    def listed(self) -> list[tuple[float, float]]:
        return [(c.x, c.y) for c, _ in self.no_room]


def _new_marks(before: kdb.EdgePairs, after: kdb.EdgePairs, zone: kdb.Region) -> bool:
    """A violation marker near the patch that was not there before (markers
    drawn 1 dbu wide so that collinear edge pairs still have an area)."""
    return not (after.polygons(1).interacting(zone) - before.polygons(1)).is_empty()


def _try(layout, cut: kdb.Box, dx: int, dy: int, cuts: kdb.Region, m1: kdb.Region, m2: kdb.Region,
         r: ViaRules) -> tuple[kdb.Box, kdb.Box, kdb.Box] | str:
    """The second cut and the two patches for one direction, or why not."""
    dbu = layout.dbu
    second = cut.moved(dx, dy)
    pair = cut + second                     # bounding box of both cuts
    vertical = dx == 0

    def patch(enc: tuple[float, float]) -> kdb.Box:
        side, end = (round(e / dbu) for e in enc)
        return pair.enlarged(side, end) if vertical else pair.enlarged(end, side)

    p1, p2 = patch(r.enc1), patch(r.enc2)
    near = kdb.Region(second).sized(round(r.space / dbu))
    if not (cuts & near).is_empty():
        return "cut spacing"
    for name, reg, p, space, width in (("met1", m1, p1, r.met1_space, r.met1_width),
                                       ("met2", m2, p2, r.met2_space, r.met2_width)):
        s = round(space / dbu)
        own = reg.interacting(kdb.Region(cut))
        others = reg - own
        grown = (own + kdb.Region(p)).merged()
        if not (grown & others).is_empty():
            return f"{name} overlap"
        if not grown.separation_check(others, s).is_empty():
            return f"{name} spacing"
        zone = kdb.Region(p).sized(s)
        if _new_marks(own.space_check(s), grown.space_check(s), zone):
            return f"{name} notch"
        w = round(width / dbu)
        if _new_marks(own.width_check(w), grown.width_check(w), zone):
            return f"{name} width"
    return second, p1, p2


def double(gds: Path, top: str, def_file: Path | None, out: Path, r: ViaRules | None = None) -> Doubled:
    """Add a second cut to every one-cut connection that has room; write `out`."""
    r = r or rules()
    layout, cell = _open(gds, top)
    points = def_via_points(def_file) if def_file else []
    before = _connections(layout, cell, points)
    dbu = layout.dbu
    cuts = _region(layout, cell, CUT)
    m1, m2 = _region(layout, cell, MET1), _region(layout, cell, MET2)
    li_cut = layout.layer(*CUT)
    li_m1, li_m2 = layout.layer(*MET1[0]), layout.layer(*MET2[0])
    pitch = round(r.pitch / dbu)
    added, no_room = [], []
    for conn in before.single:
        x, y = round(conn.x / dbu), round(conn.y / dbu)
        found = [b for b in cuts.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).each()]
        if len(found) != 1:
            no_room.append((conn, "cut not found"))
            continue
        cut = found[0].bbox()
        reasons = []
        # along met2 first (the router's own two-cut via), then along met1
        for dx, dy in ((0, pitch), (0, -pitch), (pitch, 0), (-pitch, 0)):
            res = _try(layout, cut, dx, dy, cuts, m1, m2, r)
            if isinstance(res, str):
                reasons.append(res)
                continue
            second, p1, p2 = res
            cell.shapes(li_cut).insert(second)
            cell.shapes(li_m1).insert(p1)
            cell.shapes(li_m2).insert(p2)
            cuts.insert(second)
            m1 = (m1 + kdb.Region(p1)).merged()
            m2 = (m2 + kdb.Region(p2)).merged()
            added.append(Connection(conn.x, conn.y, 2, conn.net, True))
            break
        else:
            no_room.append((conn, ", ".join(dict.fromkeys(reasons))))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    after = _connections(layout, cell, points)
    return Doubled(out, before, after, added, no_room)


# ---------------------------------------------------------------- the gate
@dataclass
class ViaGate:
    count: ViaCount
    unlisted: list[Connection]      # one-cut connections not in the list
    stale: list[tuple[float, float]]  # listed places with no one-cut connection

    @property
    def ok(self) -> bool:
        return not self.unlisted and not self.count.loose_cuts

    def summary(self) -> str:
        c = self.count
        s = (f"{len(c.connections)} met1-met2 connections: {c.multi} with two or more cuts, "
             f"{len(c.single)} with one ({len(c.single) - len(self.unlisted)} listed)")
        if self.unlisted:
            s += "; not listed: " + "; ".join(u.place() for u in self.unlisted[:10])
        if c.loose_cuts:
            s += f"; {len(c.loose_cuts)} via1 cuts outside met1/met2: {c.loose_cuts[:5]}"
        return s


def gate(count: ViaCount, listed: list[tuple[float, float]], tol: float = 0.0025) -> ViaGate:
    """Every one-cut connection must be listed (by place, within half a grid step)."""
    def hit(c: Connection, p) -> bool:
        return abs(c.x - p[0]) <= tol and abs(c.y - p[1]) <= tol
    unlisted = [c for c in count.single if not any(hit(c, p) for p in listed)]
    stale = [p for p in listed if not any(hit(c, p) for c in count.single)]
    return ViaGate(count, unlisted, stale)


def report(top: str, d: Doubled, g: ViaGate) -> str:
    lines = [f"# met1-met2 vias of {top}", "",
             f"- connections: {len(d.after.connections)}",
             f"- two or more cuts: {d.after.multi} (the router's: {d.before.multi}; second cuts added: {len(d.added)})",
             f"- one cut, listed (no room for a second): {len(d.no_room)}",
             f"- one cut, not listed: {len(g.unlisted)}", ""]
    if d.no_room:
        lines += ["| x um | y um | net | why no second cut |", "| --- | --- | --- | --- |"]
        lines += [f"| {c.x:.3f} | {c.y:.3f} | {c.net} | {why} |" for c, why in d.no_room]
        lines.append("")
    if d.added:
        lines += ["Second cuts added at: " + "; ".join(c.place() for c in d.added), ""]
    return "\n".join(lines)
