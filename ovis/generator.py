"""The cell generator, in numbered steps:

  1. load the branch description          (description.load)
  2. place branches into two strips       (placement.place)
  3. plan the channel routes              (routing.plan)
  4. set column x positions from the rules and the route plan
  5. draw devices, poly, contacts         (devices)
  6. draw the routes                      (routing.draw)
  7. finish: rails, wells, implants, npc, pins, boundary; the pin labels
     last, in the cell's port order (Magic's extracted `.subckt` line
     follows the order of the labels in the GDS)

Each cell is a pure function of (description, drive, rule table). The
generator first draws with every rule at its relaxed value; when that does
not fit, it lowers rules one by one to their minimum and reports which.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass, field
from functools import cache

import gdstk

from . import compaction, devices, placement, routing
from .canvas import Canvas
from .description import Cell, load
from .rules import FitError, Rules

# Rules the generator may lower, in the order it lowers them.
LOWERABLE = ["diff_enc_licon_end", "licon_space", "licon_space_gate", "poly_space", "li1_space",
             "poly_enc_licon_end", "li1_enc_licon_end"]


@dataclass
class Built:
    cell: gdstk.Cell
    name: str
    width: float
    height: float
    pins: dict                      # net -> list of (layer, box)
    singles: list[str]              # nodes that could get only one contact
    at_minimum: list[str]           # rules met only at their kit minimum
    notes: dict = field(default_factory=dict)


# ------------------------------------------------------------------ common
def _finish(cv: Canvas, width: float, pins: dict, bbl: bool, li1_rails: bool = True):
    """Rails, wells, implants and boundary: the same profile in every cell,
    so any two cells abut in either orientation."""
    r, pt = cv.rules, cv.rules.pitch
    h = r.height
    half_m1, half_li = pt["rail_width_um"] / 2, pt["li1_rail_width_um"] / 2
    for net, y in (("VGND", 0.0), ("VPWR", h)):
        box = cv.rect("met1", 0, y - half_m1, width, y + half_m1)
        if li1_rails:
            cv.rect("li1", 0, y - half_li, width, y + half_li)
        x = pt["rail_mcon_pitch_um"] / 2
        while li1_rails and x + r.mcon_size / 2 <= width:
            cv.rect("mcon", x - r.mcon_size / 2, y - r.mcon_size / 2, x + r.mcon_size / 2, y + r.mcon_size / 2)
            x += pt["rail_mcon_pitch_um"]
        cv.pin("met1", net, box)
        pins.setdefault(net, []).append(("met1", box))
    nw0, ov = pt["nwell_bottom_um"], pt["nwell_overhang_um"]
    # past the side edges too, as past the top: a cell that ends a row (no
    # tap or filler beyond it) still encloses its pfets by difftap.8
    cv.rect("nwell", -ov, nw0, width + ov, h + ov)
    ie, iov = pt["implant_edge_um"], pt["implant_overhang_um"]
    if bbl:
        cv.rect("nsdm", 0, -iov, width, ie)
        cv.rect("psdm", 0, ie, width, h + iov)
    vpb = (0, nw0, width, h)
    vnb = (0, 0, width, nw0)
    if bbl:
        cv.pin("nwell", "VPB", vpb)
        cv.pin("pwell", "VNB", vnb)
        pins["VPB"] = [("nwell", vpb)]
        pins["VNB"] = [("pwell", vnb)]
    cv.rect("prboundary", 0, 0, width, h)


def _check_plan(r: Rules):
    """The fixed vertical plan of the rule table must meet the rules."""
    pt = r.pitch
    nwin, pwin = pt["ndiff_window_um"], pt["pdiff_window_um"]
    nw0 = pt["nwell_bottom_um"]
    need = [
        (nw0 - nwin[1], r.ndiff_space_nwell, "ndiff_space_nwell"),
        (pwin[0] - nw0, r.nwell_enc_pdiff, "nwell_enc_pdiff"),
        (pt["implant_edge_um"] - nwin[1], r.implant_enc_diff, "implant_enc_diff"),
        (pwin[0] - pt["implant_edge_um"], r.implant_enc_diff, "implant_enc_diff"),
        (r.height - pwin[1] + pt["nwell_overhang_um"], r.nwell_enc_pdiff, "nwell_enc_pdiff"),
    ]
    for have, want, name in need:
        if have < want - 1e-9:
            raise FitError(f"rule {name} ({r.rule(name).kit}) cannot fit the pitch: {have:.3f} < {want}")


# ------------------------------------------------------------------- logic
# (n-side li1 lanes, p-side li1 lanes, met1 heights over the pads)
LANE_SPLITS = tuple((n, p, m) for m in (1, 2) for n, p in ((1, 1), (2, 1), (1, 2), (2, 0), (0, 2), (0, 1),
                                                            (1, 0), (3, 0), (0, 3), (0, 0)))
# Tried only when no split above routes: each met1 height over the pads
# lengthens every pad's li1 and lands on each pad with a single mcon.
MORE_SPLITS = tuple((n, p, m) for m in (3, 4) for n, p in ((0, 0), (1, 0), (0, 1)))
MAX_PLACEMENTS = 48


@dataclass
class Choice:
    placement: placement.Placement
    plan: routing.Plan
    sites: int
    lanes: dict
    bound: int
    columns: compaction.Columns | None = None

    def cost(self):
        return (self.placement.breaks, self.sites, self.plan.met1, len(self.plan.wide),
                self.lanes["tight"], self.plan.length)


def choose(cell: Cell, drive: int, r: Rules) -> Choice:
    """Steps 2-4: every placement with the fewest breaks, each lane split of
    the channel, the router's plan and the compactor's width; the narrowest
    wins, then the one with least met1, fewest links, relaxed lanes and the
    shortest wire."""
    best = None
    errors = []
    ranked = []
    for pl in placement.candidates(cell, drive, r)[:MAX_PLACEMENTS]:
        # no route can make a placement narrower than its all-minimum width without links
        ranked.append((compaction.floor_sites(pl, routing.grid(pl, cell, 0, 0), r), len(ranked), pl))
    ranked.sort(key=lambda t: t[:2])
    for splits in (LANE_SPLITS, MORE_SPLITS):
        if best is None:
            best = _choose_among(cell, ranked, splits, r, errors)
    if best is None:
        # the split where the router got furthest names the net that stopped it
        why = max(errors)[2] if errors else "no lane split fits the channel"
        raise FitError(f"{cell.lib_name(drive)}: {why}")
    best.columns = compaction.compact(best.placement, best.plan, r)
    return best


_PLANS: dict = {}


def _plan(cell: Cell, pl: placement.Placement, g: routing.Grid) -> routing.Plan:
    """The router's plan, once per placement and lane split: it reads only
    the grid's columns and tracks, not the wire width or the rules, so a
    tight split and the narrow-li1 pass reuse it."""
    key = (cell, pl.columns, g.n_lanes, g.p_lanes, g.pad_lanes)
    if key not in _PLANS:
        try:
            _PLANS[key] = routing.plan(cell, pl, g)
        except FitError as err:
            _PLANS[key] = err
    got = _PLANS[key]
    if isinstance(got, FitError):
        raise got
    return dataclasses.replace(got, grid=g)


def _choose_among(cell: Cell, ranked: list, splits, r: Rules, errors: list) -> Choice | None:
    best = None
    for floor, _, pl in ranked:
        if best is not None and floor > best.sites:
            break
        for (n_l, p_l, m_l), tight in itertools.product(splits, (False, True)):
            ys = routing.lanes(r, n_l, p_l, m_l, tight)
            if ys is None:
                continue
            g = routing.grid(pl, cell, n_l, p_l, m_l, ys["wire"])
            try:
                plan = _plan(cell, pl, g)
            except FitError as err:
                errors.append((getattr(err, "depth", 0), len(errors), str(err)))
                continue
            c = Choice(pl, plan, compaction.compact_sites(pl, plan, r), ys, compaction.bound(pl, g, r))
            if best is None or c.cost() < best.cost():
                best = c
    return best


def _logic(cell: Cell, drive: int, r: Rules, strict: bool) -> Built:
    _check_plan(r)
    ch = choose(cell, drive, r)
    # li1 over contacts and pads and in the lanes at its relaxed width, unless
    # that costs a site: then at its minimum, for the whole cell, and listed
    if "li1_width" not in r.at_minimum and r.li1_width > r.rule("li1_width").min:
        narrow = Rules()
        narrow.at_minimum = set(r.at_minimum) | {"li1_width"}
        other = choose(cell, drive, narrow)
        if other.columns.sites < ch.columns.sites:
            r, ch = narrow, other
    pl, plan, cols, g = ch.placement, ch.plan, ch.columns, ch.plan.grid
    xs, width, v = cols.xs, cols.width, cols.values
    L = r.devices["gate_length_um"]
    lic = r.licon_size
    name = cell.lib_name(drive)
    cv = Canvas(name, r)
    singles: list[str] = []
    at_min: list[str] = list(cols.lowered)
    if "li1_width" in r.at_minimum:
        k = r.rule("li1_width")
        at_min.append(f"li1_width ({k.kit}) = {k.min} at every contact, pad and lane of the cell")
    for rule, where in ch.lanes["lowered"]:
        k = r.rule(rule)
        at_min.append(f"{rule} ({k.kit}) = {k.min} at {where}")
    pt = r.pitch
    nwin, pwin = pt["ndiff_window_um"], pt["pdiff_window_um"]
    gcol = [g.col("G", i) for i in range(len(pl.columns))]
    gx = [xs[c] for c in gcol]
    ng = len(gcol)

    def slot_cols(j):
        return [c for c, (k, jj) in enumerate(g.cols) if k != "G" and jj == j]

    # diffusion: each device from the contact (or slot centre) on its left to the one on its right;
    # nfets hug the top of their window and pfets the bottom, to keep the channel routes short
    contacts: dict = {}
    spans = {"p": [], "n": []}
    for row, cont in (("p", g.p_contacts), ("n", g.n_contacts)):
        for i, col in enumerate(pl.columns):
            w = getattr(col, row)[2]
            y0, y1 = (pwin[0], pwin[0] + w) if row == "p" else (nwin[1] - w, nwin[1])
            spans[row].append((y0, y1))
            xl = _diff_end(xs, g, cont, slot_cols(i), "left", v, r, i)
            xr = _diff_end(xs, g, cont, slot_cols(i + 1), "right", v, r, i + 1)
            # beside a narrower device on shared diffusion the wider one runs
            # on past its gate by poly.7 at its full width
            if compaction.step(pl, i, row) and getattr(pl.columns[i - 1], row)[2] < w:
                xl = min(xl, gx[i] - L / 2 - v("diff_ext_gate", ("step", i)))
            if compaction.step(pl, i + 1, row) and getattr(pl.columns[i + 1], row)[2] < w:
                xr = max(xr, gx[i] + L / 2 + v("diff_ext_gate", ("step", i + 1)))
            cv.rect("diff", xl, y0, xr, y1)
        for c, net in cont.items():
            j = g.cols[c][1]
            kind = g.cols[c][0]
            near = []
            if j > 0 and kind != "R":
                near.append(spans[row][j - 1])
            if j < ng and kind != "L":
                near.append(spans[row][j])
            y0, y1 = max(a[0] for a in near), min(a[1] for a in near)
            node = net if not net.startswith("_") else "internal"
            contacts[(row, c)] = devices.diff_contact(cv, xs[c], y0, y1, f"{row}:{node}", False, singles, at_min).li1
    # poly: one line per gate column through both rows, a head on the pad track
    yc = ch.lanes["pad_centre"]
    pads = {}
    for i, col in enumerate(pl.columns):
        cv.rect("poly", gx[i] - L / 2, spans["n"][i][0] - r.poly_endcap, gx[i] + L / 2, spans["p"][i][1] + r.poly_endcap)
        head = devices.poly_head(cv, gx[i], yc, f"gate {col.gate}", strict, singles,
                                 side_enc=v("poly_enc_licon", ("gate", i)))
        pads[gcol[i]] = head.li1
        li_half = ch.lanes["li_half"]
        if head.li1[3] - head.li1[1] < 2 * li_half - 1e-9:
            pads[gcol[i]] = cv.rect("li1", head.li1[0], yc - li_half, head.li1[2], yc + li_half)
    # npc opens the poly licons: one band across the whole cell at the same
    # height in every cell (whatever its pad height), so abutted cells never
    # leave a step in it
    npc0, npc1 = routing.npc_band(r)
    cv.rect("npc", 0, npc0, width, npc1)
    # rails: each rail region's contact li1 runs straight to its rail
    for row, cont, y in (("p", g.p_contacts, r.height), ("n", g.n_contacts, 0.0)):
        for c, net in cont.items():
            if net in ("VPWR", "VGND"):
                b = contacts[(row, c)]
                cv.rect("li1", b[0], min(b[1], y), b[2], max(b[3], y))
    ys = dict(ch.lanes["bands"])
    ys["m1_enc"] = ch.lanes["m1_enc"]
    ys.update(_met1_rows(plan, contacts, r))
    pins = routing.draw(cv, plan, xs, ys, contacts, pads)
    for net in cell.inputs + cell.outputs:
        for layer, box in pins[net]:
            cv.pin(layer, net, box)
    _finish(cv, width, pins, bbl=True)
    pins = {k: v for k, v in pins.items() if k in cell.inputs + cell.outputs + ("VPWR", "VGND", "VPB", "VNB")}
    return Built(cv.cell, name, width, r.height, pins, singles, at_min,
                 notes={"gates": list(pl.gates), "gate_x": gx, "columns": list(g.cols), "x": xs,
                        "p_contacts": {c: n for c, n in g.p_contacts.items()},
                        "n_contacts": {c: n for c, n in g.n_contacts.items()},
                        "fingers": pl.fingers, "device_w": [(c.p[2], c.n[2]) for c in pl.columns],
                        "breaks": pl.breaks, "sites": cols.sites, "bound_sites": ch.bound,
                        "links": sorted(plan.wide), "met1": plan.met1, "lanes": (g.n_lanes, g.p_lanes),
                        "routes": {n: [(p.kind, p.a, p.b, p.c, p.cols) for p in rt.pieces] for n, rt in plan.routes.items()},
                        "pad_centre": yc, "bands": {k: v for k, v in ch.lanes["bands"].items()
                                                    if isinstance(k, int)},
                        "m1pad": {k[1]: v for k, v in ch.lanes["bands"].items()
                                  if isinstance(k, tuple) and k[0] == "m1pad"}})


def _diff_end(xs, g, cont, cols, side, v, r, j):
    """x where a device's diffusion ends on one side: at the slot's contact
    or centre, or past the contact at a break or a row end."""
    lic = r.licon_size
    own = [c for c in cols if c in cont and g.cols[c][0] in (("S", "M", "R") if side == "left" else ("S", "M", "L"))]
    # at a break the device's own side contact is L (right end of the left device) or R
    if side == "left":
        brk = [c for c in cols if g.cols[c][0] == "R" and c in cont]
        if brk:
            return xs[brk[0]] - lic / 2 - v("diff_enc_licon", j)
    else:
        brk = [c for c in cols if g.cols[c][0] == "L" and c in cont]
        if brk:
            return xs[brk[0]] + lic / 2 + v("diff_enc_licon", j)
    mid = [c for c in cols if g.cols[c][0] in ("S", "M")]
    x = xs[mid[0]]
    end = (side == "left" and j == 0) or (side == "right" and j == len([k for k in g.cols if k[0] == "G"]))
    if end:
        return x - lic / 2 - v("diff_enc_licon", j) if side == "left" else x + lic / 2 + v("diff_enc_licon", j)
    return x


def _met1_rows(plan, contacts, r) -> dict:
    """y span of the mcons under each met1 trunk over a row, and the height
    of its line: the span is the part every contact it lands on shares,
    clear of the rail, at most two mcons tall; the line sits as near its
    middle as it can while each other net's contact it passes over runs on
    past it both ways by li1's minimum width (a crossing, not a landing)."""
    out = {}
    clear = r.pitch["rail_width_um"] / 2 + r.met1_space + r.met1_enc_mcon
    two = 2 * r.mcon_size + r.mcon_space
    lh = max(r.met1_width, r.mcon_size + 2 * r.met1_enc_mcon) / 2
    beyond = r.rule("li1_width").min
    for route in plan.routes.values():
        for pc in route.pieces:
            if pc.kind != "row":
                continue
            row = "n" if pc.a == 0 else "p"
            boxes = [contacts[(row, c)] for c in pc.cols]
            lo, hi = max(b[1] for b in boxes), min(b[3] for b in boxes)
            if row == "n":
                lo = max(lo, clear)
            else:
                hi = min(hi, r.height - clear)
            if hi - lo < r.mcon_size - 1e-9:
                raise FitError(f"router: no met1 height over the {row} row lands on every contact of {route.net}")
            if hi - lo > two:
                mid = (lo + hi) / 2
                lo, hi = mid - two / 2, mid + two / 2
            lo, hi = r.snap(lo), r.snap(hi)
            crossed = []
            for (rw, c), box in contacts.items():
                net = plan.grid.n_contacts.get(c) if rw == "n" else plan.grid.p_contacts.get(c)
                if rw != row or not pc.b < c < pc.c or net == route.net:
                    continue
                # a rail's contact runs on to its rail
                y0, y1 = (0.0, box[3]) if net == "VGND" else (box[1], r.height) if net == "VPWR" else box[1:4:2]
                crossed.append((y0, y1))
            mid = r.snap((lo + hi) / 2)
            steps = round((hi - lo) / r.grid)
            heights = sorted((r.snap(lo + k * r.grid) for k in range(steps + 1)), key=lambda y: (abs(y - mid), y))
            ok = [y for y in heights
                  if all(y - lh >= y0 + beyond - 1e-9 and y + lh <= y1 - beyond + 1e-9
                         or y - lh >= y1 - 1e-9 or y + lh <= y0 + 1e-9 for y0, y1 in crossed)]
            if not ok:
                raise FitError(f"router: the met1 trunk of {route.net} over the {row} row cannot cross "
                               "another net's contact cleanly")
            out[("m1row", pc.a, pc.b)] = (lo, hi, ok[0])
    return out


# --------------------------------------------------------------------- tap
def _tap(cell: Cell, drive: int, r: Rules, strict: bool) -> Built:
    """n-tap in the nwell to VPWR, p-tap to VGND. The implant is striped
    across the full width (p around the p-tap, n around the n-tap) with no
    stripe edge on the side edges where a neighbour changes implant the
    other way, so no checkerboard corner forms on abutment."""
    _check_plan(r)
    pt = r.pitch
    h = r.height
    tw = r.licon_size + 2 * r.diff_enc_licon
    tw = max(tw, r.tap_width)
    width = round(r.sites(tw + r.diff_space) * r.site, 6)
    name = cell.lib_name(drive)
    cv = Canvas(name, r)
    singles: list[str] = []
    x0 = r.snap((width - tw) / 2)
    pwin, nwin = pt["ptap_window_um"], pt["ntap_window_um"]
    ptap = devices.tap(cv, x0, x0 + tw, pwin[0], pwin[1], "VGND", singles)
    ntap = devices.tap(cv, x0, x0 + tw, nwin[0], nwin[1], "VPWR", singles)
    cv.rect("li1", ptap.li1[0], 0, ptap.li1[2], ptap.li1[3])
    cv.rect("li1", ntap.li1[0], ntap.li1[1], ntap.li1[2], h)
    enc, iov, ie = r.implant_enc_tap, pt["implant_overhang_um"], pt["implant_edge_um"]
    stripes = [("nsdm", -iov, pwin[0] - enc), ("psdm", pwin[0] - enc, pwin[1] + enc),
               ("nsdm", pwin[1] + enc, ie), ("psdm", ie, nwin[0] - enc),
               ("nsdm", nwin[0] - enc, nwin[1] + enc), ("psdm", nwin[1] + enc, h + iov)]
    for layer, y0, y1 in stripes:
        if y1 - y0 < r.implant_width - 1e-9:
            raise FitError(f"rule implant_width ({r.rule('implant_width').kit}) cannot fit the tap's "
                           f"{layer} stripe at y={y0:.3f}: {y1 - y0:.3f} < {r.implant_width}")
        cv.rect(layer, 0, y0, width, y1)
    if nwin[0] - pt["nwell_bottom_um"] < r.nwell_enc_ntap or pt["nwell_bottom_um"] - pwin[1] < r.ptap_space_nwell:
        raise FitError("tap windows do not keep the well rules (difftap.10/11)")
    pins: dict = {}
    _finish(cv, width, pins, bbl=False)
    return Built(cv.cell, name, width, h, pins, singles, r.report_minimum())


# -------------------------------------------------------------------- fill
def _fill(cell: Cell, drive: int, r: Rules, strict: bool) -> Built:
    """Rails, nwell and the implant profile only: keeps wells and implants
    continuous across gaps the placer leaves in a row."""
    _check_plan(r)
    width = round(cell.width_sites * r.site, 6)
    cv = Canvas(cell.lib_name(drive), r)
    pins: dict = {}
    # no li1 rail: a one-site rail would hang on a single mcon, and the met1 rail carries the supply
    _finish(cv, width, pins, bbl=False, li1_rails=False)
    pt = r.pitch
    cv.rect("nsdm", 0, -pt["implant_overhang_um"], width, pt["implant_edge_um"])
    cv.rect("psdm", 0, pt["implant_edge_um"], width, r.height + pt["implant_overhang_um"])
    return Built(cv.cell, cell.lib_name(drive), width, r.height, pins, [], r.report_minimum())


# ------------------------------------------------------------------ driver
@cache
def build(name: str, drive: int = 1) -> Built:
    return generate(load(name), drive)


def generate(cell: Cell, drive: int = 1) -> Built:
    if drive not in cell.drives:
        raise FitError(f"{cell.name}: drive {drive} is not among the described drives {list(cell.drives)}")
    if cell.kind == "logic":
        # rules are relaxed or lowered instance by instance inside (compaction, contacts)
        return _labels_in_port_order(_logic(cell, drive, Rules(), False), cell)
    draw = {"tap": _tap, "fill": _fill}[cell.kind]
    r = Rules()
    try:
        return _labels_in_port_order(
            r.fit(f"{cell.lib_name(drive)}", lambda rr: draw(cell, drive, rr, True), LOWERABLE), cell)
    except FitError as err:
        if "takes only one licon" not in str(err):
            raise
    # Even at minimum some node takes one contact: draw it and report it.
    return _labels_in_port_order(draw(cell, drive, r, False), cell)


def _labels_in_port_order(b: Built, cell: Cell) -> Built:
    """Write the pin labels again, last and in `cell.ports` order; a net's
    several labels keep their drawn order. Shapes are left as drawn."""
    rank = {p: k for k, p in enumerate(cell.ports)}
    labels = list(b.cell.labels)
    stray = sorted({lb.text for lb in labels} - set(rank))
    missing = [p for p in cell.ports if p not in {lb.text for lb in labels}]
    if stray or missing:
        raise FitError(f"{b.name}: pin labels {sorted({lb.text for lb in labels})} are not the ports "
                       f"{list(cell.ports)} (unknown {stray}, missing {missing})")
    b.cell.remove(*labels)
    b.cell.add(*sorted(labels, key=lambda lb: rank[lb.text]))
    return b


def write_gds(builts: list[Built], path, top: str | None = None, extra: list[gdstk.Cell] = ()) -> None:
    lib = gdstk.Library("ovis", unit=1e-6, precision=1e-9)
    for b in builts:
        lib.add(b.cell)
    for c in extra:
        lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    lib.write_gds(tmp)
    tmp.replace(path)
