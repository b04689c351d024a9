"""LEF check: every macro against its GDS cell and its cell description.

The LEF is read in full (lef_read) and compared, macro by macro, with the
layout (klayout.db, in the GDS file's own database unit) and with the
description (kind, inputs, outputs):

  site      the LEF's SITE is the rule table's (name, width x height, CLASS CORE, SYMMETRY Y)
  SIZE      equals the cell's prBoundary, which is whole sites wide and one site high
  SITE      the macro names the rule table's site
  CLASS     CORE for logic, CORE WELLTAP for the tap, CORE SPACER for fill (LEF 5.8, as the kit's hd)
  SYMMETRY  X Y: rows flip about X, cells mirror about Y; no R90
  pins      the description's inputs + outputs + supplies of the cell kind, no more, no fewer;
            inputs INPUT SIGNAL, outputs OUTPUT SIGNAL, VPWR/VPB INOUT POWER,
            VGND/VNB INOUT GROUND, SHAPE ABUTMENT on the rails only
  shapes    each LEF pin shape lies on one drawn shape that carries its own label (pwell:
            inside the prBoundary and outside nwell, with the VNB label there); every GDS
            pin-purpose shape is covered by the LEF shapes of its net
  OBS       covers every drawn li1/met1/met2 that is not a GDS pin shape, and no OBS lies
            outside drawn metal of its layer
  grid      every LEF number is on the manufacturing grid, the LEF database grid and the GDS grid

Each problem is one line: macro, what, expected, found, and where (um).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..description import Cell, all_cells
from ..rules import Rules
from ..stream import read_layout
from .lef_read import Lef, Macro, Pin, Shape, read_lef


class LefCheckFailed(ValueError):
    """The LEF disagrees with the GDS or the descriptions."""

ROUTING = ("li1", "met1", "met2")          # layers whose drawn metal must be pin or OBS
PIN_LAYERS = ROUTING + ("nwell", "pwell")  # LEF layer names; each has <name>_pin/_label in the rule table
CLASS = {"logic": ("CORE",), "tap": ("CORE", "WELLTAP"), "fill": ("CORE", "SPACER")}
SYMMETRY = ("X", "Y")
SUPPLY = {"VPWR": ("INOUT", "POWER"), "VPB": ("INOUT", "POWER"),
          "VGND": ("INOUT", "GROUND"), "VNB": ("INOUT", "GROUND")}
ABUTMENT = ("VPWR", "VGND")


def described() -> dict[str, Cell]:
    """Macro name -> description, for every described cell and drive."""
    return {c.lib_name(d): c for c in all_cells() for d in c.drives}


def expected_pins(cell: Cell) -> dict[str, tuple[str, str]]:
    """Pin -> (DIRECTION, USE) the description asks for."""
    pins = {p: ("INPUT", "SIGNAL") for p in cell.inputs}
    pins.update({o: ("OUTPUT", "SIGNAL") for o in cell.outputs})
    pins.update({s: SUPPLY[s] for s in cell.supplies})
    return pins


def _f(v: float) -> str:
    """Three decimals as the LEF writes them, four when the value needs them."""
    return f"{v:.3f}" if abs(v - round(v, 3)) < 1e-9 else f"{v:.4f}"


def _at_origin(xy: tuple[str, ...]) -> bool:
    try:
        return all(float(v) == 0 for v in xy)
    except ValueError:
        return False


class _Check:
    def __init__(self, lef: Lef, ly: kdb.Layout, r: Rules):
        self.lef, self.ly, self.r = lef, ly, r
        self.dbu = ly.dbu
        self.problems: list[str] = []

    # -- units ---------------------------------------------------------
    def u(self, v: float) -> int:
        return round(v / self.dbu)

    def um(self, v: int) -> float:
        return round(v * self.dbu, 6)

    def box_text(self, b: kdb.Box) -> str:
        return "(" + " ".join(_f(self.um(v)) for v in (b.left, b.bottom, b.right, b.top)) + ")"

    def add(self, macro: str, what: str, expected: str, found: str, where: str = "", line: int | None = None):
        at = f" at {where}" if where else ""
        ln = f" [{self.lef.path.name}:{line}]" if line else ""
        self.problems.append(f"{macro} {what}: expected {expected}, found {found}{at}{ln}")

    def off_grid(self, v: float) -> str | None:
        """Which grid a LEF number misses, if any."""
        grids = [("manufacturing grid", self.r.grid), ("GDS database unit", self.dbu)]
        if self.lef.database_microns:
            grids.append(("LEF DATABASE MICRONS", 1 / self.lef.database_microns))
        for name, g in grids:
            if abs(v / g - round(v / g)) > 1e-6:
                return f"{name} {_f(g)}"
        return None

    def region(self, shapes: list[Shape]) -> kdb.Region:
        reg = kdb.Region()
        for s in shapes:
            if s.rect:
                (x0, y0), (x1, y1) = s.points
                reg.insert(kdb.Box(self.u(x0), self.u(y0), self.u(x1), self.u(y1)))
            else:
                reg.insert(kdb.Polygon([kdb.Point(self.u(x), self.u(y)) for x, y in s.points]))
        return reg

    def shape_box(self, s: Shape) -> str:
        return self.box_text(self.region([s]).bbox())

    # -- GDS -------------------------------------------------------------
    def layer(self, name: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.ly.layer(*self.r.layers[name]))).merged()

    def labels(self, name: str) -> list[tuple[str, kdb.Point]]:
        out = []
        for it in self.cell.begin_shapes_rec(self.ly.layer(*self.r.layers[f"{name}_label"])):
            # the iterator object is reused at each step: take the point while it is current
            if it.shape().is_text():
                t = it.shape().text
                out.append((t.string, it.trans() * kdb.Point(t.x, t.y)))
        return out

    def gds_pins(self, m: Macro) -> dict[tuple[str, str], kdb.Region]:
        """(net, layer) -> the GDS pin-purpose shapes there, named by the label inside each."""
        out: dict[tuple[str, str], kdb.Region] = {}
        for name in PIN_LAYERS:
            if f"{name}_pin" not in self.r.layers:
                continue
            texts = self.labels(name)
            for poly in self.layer(f"{name}_pin").each():
                nets = sorted({s for s, p in texts if poly.inside(p)})
                if len(nets) != 1:
                    self.add(m.name, f"GDS {name} pin shape", "one label", f"{nets or 'none'}",
                             self.box_text(poly.bbox()))
                    continue
                out.setdefault((nets[0], name), kdb.Region()).insert(poly)
        return out

    # -- the checks ----------------------------------------------------
    def site(self) -> None:
        name = self.r.pitch["site_name"]
        s = self.lef.sites.get(name)
        if s is None:
            self.add(f"SITE {name}", "definition", "a SITE block", f"SITE {sorted(self.lef.sites) or 'none'}")
            return
        want = (self.u(self.r.site), self.u(self.r.height))
        if s.size is None or tuple(self.u(v) for v in s.size) != want:
            self.add(f"SITE {name}", "SIZE", f"{_f(self.r.site)} BY {_f(self.r.height)} (rule table pitch)",
                     " BY ".join(_f(v) for v in s.size) if s.size else "none", line=s.line)
        if s.cls != ("CORE",):
            self.add(f"SITE {name}", "CLASS", "CORE", " ".join(s.cls) or "none", line=s.line)
        if s.symmetry != ("Y",):
            self.add(f"SITE {name}", "SYMMETRY", "Y", " ".join(s.symmetry) or "none", line=s.line)

    def macro(self, m: Macro, cell: Cell) -> None:
        self.cell = self.ly.cell(m.name)
        self.outline(m)
        if tuple(m.cls) != CLASS[cell.kind]:
            self.add(m.name, "CLASS", f"{' '.join(CLASS[cell.kind])} ({cell.kind} cell)",
                     " ".join(m.cls) or "none", line=m.lines.get("CLASS", m.line))
        if tuple(sorted(m.symmetry)) != SYMMETRY:
            self.add(m.name, "SYMMETRY", " ".join(SYMMETRY), " ".join(m.symmetry) or "none",
                     line=m.lines.get("SYMMETRY", m.line))
        site = self.r.pitch["site_name"]
        if m.site != site:
            self.add(m.name, "SITE", site, m.site or "none", line=m.lines.get("SITE", m.line))
        if m.foreign[:1] != (m.name,) or not _at_origin(m.foreign[1:3]):
            self.add(m.name, "FOREIGN", f"{m.name} at the origin", " ".join(m.foreign) or "none",
                     line=m.lines.get("FOREIGN", m.line))
        self.grid(m)
        want = expected_pins(cell)
        for p in sorted(set(want) - set(m.pins)):
            why = f"{cell.kind} cell supply" if p in SUPPLY else "description"
            self.add(m.name, f"pin {p}", f"{' '.join(want[p])} ({why})", "no such PIN", line=m.line)
        for p in sorted(set(m.pins) - set(want)):
            self.add(m.name, f"pin {p}", f"pins {' '.join(sorted(want))} (description)", f"extra PIN {p}",
                     line=m.pins[p].line)
        for p in sorted(set(m.pins) & set(want)):
            self.pin(m, m.pins[p], want[p])
        self.coverage(m, set(want))
        self.obs(m)

    def outline(self, m: Macro) -> None:
        bnd = self.layer("prboundary")
        boxes = list(bnd.each())
        if len(boxes) != 1 or not boxes[0].is_box():
            self.add(m.name, "GDS prBoundary", "one rectangle", f"{len(boxes)} polygon(s)")
            return
        b = boxes[0].bbox()
        site, h = self.u(self.r.site), self.u(self.r.height)
        if b.width() % site or b.width() == 0 or b.height() != h:
            self.add(m.name, "GDS prBoundary", f"a whole number of {_f(self.r.site)} sites BY {_f(self.r.height)}",
                     f"{_f(self.um(b.width()))} BY {_f(self.um(b.height()))}", self.box_text(b))
        size = tuple(self.u(v) for v in m.size) if m.size else None
        if size != (b.width(), b.height()):
            self.add(m.name, "SIZE", f"{_f(self.um(b.width()))} BY {_f(self.um(b.height()))} (prBoundary)",
                     " BY ".join(_f(v) for v in m.size) if m.size else "none", self.box_text(b),
                     line=m.lines.get("SIZE", m.line))
        origin = tuple(self.u(v) for v in m.origin) if m.origin else None
        if origin != (-b.left, -b.bottom):
            self.add(m.name, "ORIGIN", f"{_f(self.um(-b.left))} {_f(self.um(-b.bottom))} (prBoundary corner)",
                     " ".join(_f(v) for v in m.origin) if m.origin else "none", self.box_text(b),
                     line=m.lines.get("ORIGIN", m.line))

    def grid(self, m: Macro) -> None:
        numbers = [("SIZE", v, m.lines.get("SIZE")) for v in (m.size or ())]
        numbers += [("ORIGIN", v, m.lines.get("ORIGIN")) for v in (m.origin or ())]
        for what, shapes in [(f"pin {p.name}", p.shapes) for p in m.pins.values()] + [("OBS", m.obs)]:
            numbers += [(f"{what} {s.layer} shape", v, s.line) for s in shapes for pt in s.points for v in pt]
        for what, v, line in numbers:
            missed = self.off_grid(v)
            if missed:
                self.add(m.name, what, f"a multiple of the {missed}", _f(v), line=line)

    def pin(self, m: Macro, pin: Pin, want: tuple[str, str]) -> None:
        where = pin.line
        if pin.direction != (want[0],):
            self.add(m.name, f"pin {pin.name} DIRECTION", want[0], " ".join(pin.direction) or "none", line=where)
        if pin.use != want[1]:
            self.add(m.name, f"pin {pin.name} USE", want[1], pin.use or "none", line=where)
        shape = "ABUTMENT" if pin.name in ABUTMENT else None
        if pin.shape != shape:
            self.add(m.name, f"pin {pin.name} SHAPE", shape or "none", pin.shape or "none", line=where)
        if not pin.shapes:
            self.add(m.name, f"pin {pin.name} PORT", "at least one shape", "none", line=where)
        for s in pin.shapes:
            self.on_own_net(m, pin.name, s)

    def on_own_net(self, m: Macro, net: str, s: Shape) -> None:
        what = f"pin {net} {s.layer} shape"
        if s.layer not in PIN_LAYERS:
            self.add(m.name, what, f"a layer of {', '.join(PIN_LAYERS)}", s.layer, self.shape_box(s), s.line)
            return
        if s.layer == "pwell":   # pwell is not drawn: the body is the cell outline outside nwell
            holders = (self.layer("prboundary") - self.layer("nwell")).merged()
            drawn = "the cell body outside nwell"
        else:
            holders = self.layer(s.layer)
            drawn = f"drawn {s.layer}"
        rect = self.region([s])
        owner = [p for p in holders.each() if (rect - kdb.Region(p)).is_empty()]
        if not owner:
            off = rect - holders
            self.add(m.name, what, f"inside {drawn} of net {net}",
                     f"{off.area() * self.dbu ** 2:.6f} um2 outside it, in {self.box_text(off.bbox())}",
                     self.shape_box(s), s.line)
            return
        nets = sorted({t for t, p in self.labels(s.layer) if owner[0].inside(p)})
        if nets != [net]:
            self.add(m.name, what, f"on {drawn} labelled {net}", f"labels {nets or 'none'} there",
                     self.shape_box(s), s.line)

    def coverage(self, m: Macro, want: set[str]) -> None:
        """Every GDS pin shape lies under the LEF shapes of its own net."""
        for (net, layer), reg in sorted(self.gds_pins(m).items()):
            if net not in want:
                self.add(m.name, f"GDS {layer} pin {net}", "a net of the description", net,
                         self.box_text(reg.bbox()))
                continue
            if net not in m.pins:
                continue   # reported once as a missing PIN
            lef = self.region([s for s in m.pins[net].shapes if s.layer == layer])
            for poly in (reg - lef).merged().each():
                self.add(m.name, f"pin {net} {layer}",
                         f"LEF shapes covering the GDS pin shape {self.box_text(reg.bbox())}",
                         f"{_f(self.um(poly.bbox().width()))} x {_f(self.um(poly.bbox().height()))} um uncovered",
                         self.box_text(poly.bbox()), m.pins[net].line)

    def obs(self, m: Macro) -> None:
        for s in m.obs:
            if s.layer not in ROUTING:
                self.add(m.name, "OBS layer", f"one of {', '.join(ROUTING)}", s.layer, self.shape_box(s), s.line)
        for layer in ROUTING:
            drawn = self.layer(layer)
            pins = self.layer(f"{layer}_pin") if f"{layer}_pin" in self.r.layers else kdb.Region()
            obs = self.region([s for s in m.obs if s.layer == layer])
            line = m.lines.get("OBS", m.line)
            for poly in ((drawn - pins) - obs).merged().each():
                self.add(m.name, f"OBS {layer}", "cover on drawn metal that is not a pin",
                         "drawn metal without OBS", self.box_text(poly.bbox()), line)
            for poly in (obs - drawn).merged().each():
                culprit = next((s.line for s in m.obs if s.layer == layer
                                and not (self.region([s]) & kdb.Region(poly)).is_empty()), line)
                self.add(m.name, f"OBS {layer}", f"only on drawn {layer}", "OBS off the metal",
                         self.box_text(poly.bbox()), culprit)


def check_lef(lef: Path, gds: Path, cells: dict[str, Cell] | None = None, r: Rules | None = None) -> list[str]:
    """Problems of `lef` against `gds` and the descriptions (macro -> Cell;
    default: every described cell and drive). Empty when all agree."""
    cells = described() if cells is None else cells
    r = r or Rules()
    parsed = read_lef(lef)
    ly = read_layout(gds, "lef check")
    ck = _Check(parsed, ly, r)
    ck.site()
    for name in sorted(set(cells) - set(parsed.macros)):
        ck.add(name, "MACRO", "a MACRO for the described cell", "none")
    for name, m in sorted(parsed.macros.items()):
        if name not in cells:
            ck.add(name, "MACRO", f"one of the described cells {sorted(cells)}", "a MACRO without description",
                   line=m.line)
        elif not ly.has_cell(name):
            ck.add(name, "MACRO", f"a cell {name} in {Path(gds).name}", "no such GDS cell", line=m.line)
        else:
            ck.macro(m, cells[name])
    return ck.problems


def require(lef: Path, gds: Path) -> None:
    """Raise LefCheckFailed, one line, when check_lef finds anything."""
    problems = check_lef(lef, gds)
    if problems:
        raise LefCheckFailed(f"{Path(lef).name}: {len(problems)} problem(s) against {Path(gds).name}; "
                             f"first: {problems[0]}")
