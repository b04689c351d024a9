"""The cell generator, in numbered steps:

  1. load the branch description          (description.load)
  2. place branches into two strips       (placement.place)
  3. plan the channel routes              (routing.plan)
  4. set column x positions from the rules and the route plan
  5. draw devices, poly, contacts         (devices)
  6. draw the routes                      (routing.draw)
  7. finish: rails, wells, implants, npc, pins, boundary

Each cell is a pure function of (description, drive, rule table). The
generator first draws with every rule at its relaxed value; when that does
not fit, it lowers rules one by one to their minimum and reports which.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import cache

import gdstk

from . import devices, placement, routing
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
    cv.rect("nwell", 0, nw0, width, h + ov)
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


# --------------------------------------------------------------------- BBL
def _lanes(r: Rules):
    """y bands of the channel: n trunk, gate pads, p trunk. The outer edge of
    a row's contact li1 is at most the window edge + li1 enclosure - diff
    enclosure."""
    pt = r.pitch
    reach = r.li1_enc_licon_end - r.diff_enc_licon_end
    n_top = pt["ndiff_window_um"][1] + max(reach, 0)
    p_bot = pt["pdiff_window_um"][0] - max(reach, 0)
    n_lane = (n_top + r.li1_space, n_top + r.li1_space + r.li1_width)
    p_lane = (p_bot - r.li1_space - r.li1_width, p_bot - r.li1_space)
    yc = pt["gate_pad_centre_um"]
    _, hh = devices.poly_head_extent(r)
    li_half = hh - r.poly_enc_licon_end + r.li1_enc_licon_end
    if yc - li_half - r.li1_space < n_lane[1] - 1e-9 or yc + li_half + r.li1_space > p_lane[0] + 1e-9:
        raise FitError("gate pads and trunk lanes do not fit the channel")
    # met1 lanes for input trunks: centred on the pads, then alternately
    # below and above, as long as the li1 drop to the lane keeps li1 spacing
    # from the trunk lanes
    pitch = r.mcon_size + 2 * r.met1_enc_mcon + r.met1_space
    lo = n_lane[1] + r.li1_space + r.mcon_size / 2
    hi = p_lane[0] - r.li1_space - r.mcon_size / 2
    met1 = [yc]
    for k in range(1, 8):
        for y in (yc - k * pitch, yc + k * pitch):
            if lo - 1e-9 <= y <= hi + 1e-9:
                met1.append(r.snap(y))
    return {"n": n_lane, "p": p_lane, "pad": (yc - hh, yc + hh), "pad_li": (yc - li_half, yc + li_half),
            "met1": met1}


def _columns(r: Rules, pl: placement.Placement, rp: routing.RoutePlan):
    """Gate centres and region centres, left to right, from the rules."""
    L = r.devices["gate_length_um"]
    hw, _ = devices.poly_head_extent(r)
    contacted = L + 2 * r.licon_space_gate + r.licon_size
    free = L + max(r.poly_space, r.diff_ext_gate)
    heads = 2 * hw + r.poly_space
    link = r.licon_size + 2 * r.li1_space + r.li1_width
    links = rp.link_regions()
    ng = len(pl.p.gates)
    gx = [0.0]
    for j in range(1, ng):
        c = pl.p.regions[j] is not None or pl.n.regions[j] is not None
        gap = max(contacted if c else free, heads, link if j in links else 0)
        gx.append(r.snap_up(gx[-1] + gap))
    end = L / 2 + r.licon_space_gate + r.licon_size / 2
    link_end = r.licon_size / 2 + r.li1_space + r.li1_width / 2
    left = gx[0] - max(end, link_end if 0 in links else 0)
    right = gx[-1] + max(end, link_end if ng in links else 0)
    rx = [r.snap(left)] + [r.snap((gx[j - 1] + gx[j]) / 2) for j in range(1, ng)] + [r.snap(right)]
    return gx, rx


def _bbl(cell: Cell, drive: int, r: Rules, strict: bool) -> Built:
    _check_plan(r)
    lanes = _lanes(r)
    pl = placement.place(cell, drive, r)
    rp = routing.plan(pl, len(lanes["met1"]))
    gx, rx = _columns(r, pl, rp)
    L = r.devices["gate_length_um"]
    hw, _ = devices.poly_head_extent(r)
    # cell outline: diffusion, poly heads and li1 keep half their spacing from each side edge
    dl = rx[0] - r.licon_size / 2 - r.diff_enc_licon
    dr = rx[-1] + r.licon_size / 2 + r.diff_enc_licon
    lo = min(dl - r.diff_space / 2, gx[0] - hw - r.poly_space / 2, rx[0] - r.li1_width / 2 - r.li1_space / 2)
    hi = max(dr + r.diff_space / 2, gx[-1] + hw + r.poly_space / 2, rx[-1] + r.li1_width / 2 + r.li1_space / 2)
    width = round(r.sites(hi - lo) * r.site, 6)
    shift = r.snap((width - (hi - lo)) / 2 - lo)
    gx = [x + shift for x in gx]
    rx = [x + shift for x in rx]
    dl, dr = dl + shift, dr + shift

    name = cell.lib_name(drive)
    cv = Canvas(name, r)
    singles: list[str] = []
    pt = r.pitch
    nwin, pwin = pt["ndiff_window_um"], pt["pdiff_window_um"]
    # diffusion: one rectangle per device, from the region centre before it to the one after;
    # nfets hug the top of their window and pfets the bottom, to keep the channel routes short
    rows = {}
    for key, row, kind in (("p", pl.p, "p"), ("n", pl.n, "n")):
        spans = []
        for i, w in enumerate(row.widths):
            y0, y1 = (pwin[0], pwin[0] + w) if kind == "p" else (nwin[1] - w, nwin[1])
            x0 = dl if i == 0 else rx[i]
            x1 = dr if i == len(row.widths) - 1 else rx[i + 1]
            cv.rect("diff", x0, y0, x1, y1)
            spans.append((y0, y1))
        conts = {}
        for j, net in enumerate(row.regions):
            if net is None:
                continue
            adj = [spans[k] for k in (j - 1, j) if 0 <= k < len(spans)]
            y0, y1 = max(a[0] for a in adj), min(a[1] for a in adj)
            conts[j] = devices.diff_contact(cv, rx[j], y0, y1, f"{key}{j}:{net}", strict, singles)
        rows[key] = (spans, conts)
    # poly: one line per gate column through both rows, a head in the pad lane
    pspans, pconts = rows["p"]
    nspans, nconts = rows["n"]
    pins: dict = {}
    yc = pt["gate_pad_centre_um"]
    pads = {}
    for i, g in enumerate(pl.p.gates):
        cv.rect("poly", gx[i] - L / 2, nspans[i][0] - r.poly_endcap, gx[i] + L / 2, pspans[i][1] + r.poly_endcap)
        head = devices.poly_head(cv, gx[i], yc, f"gate {g}", strict, singles)
        pads[i] = head.li1
        if len(rp.inputs[g]) == 1:
            pins[g] = [("li1", head.li1)]
    # npc opens the poly licons; one band across the whole cell at a fixed height
    _, hh = devices.poly_head_extent(r)
    band = hh - r.poly_enc_licon_end + r.npc_enc_polylicon
    cv.rect("npc", 0, yc - band, width, yc + band)
    # rails: each rail region's contact li1 runs straight to its rail
    for key, row, y in (("p", pl.p, r.height), ("n", pl.n, 0.0)):
        conts = rows[key][1]
        for j, net in enumerate(row.regions):
            if net in ("VPWR", "VGND"):
                c = conts[j].li1
                cv.rect("li1", c[0], min(c[1], y), c[2], max(c[3], y))
    pins.update(routing.draw(cv, rp, rx, pconts, nconts, lanes))
    pins.update(routing.draw_inputs(cv, rp, gx, pads, lanes["met1"]))
    for net in cell.inputs + (cell.output,):
        for layer, box in pins[net]:
            cv.pin(layer, net, box)
    _finish(cv, width, pins, bbl=True)
    return Built(cv.cell, name, width, r.height, pins, singles, r.report_minimum(),
                 notes={"gates": list(pl.p.gates), "gate_x": gx, "region_x": rx,
                        "p_regions": list(pl.p.regions),
                        "n_regions": list(pl.n.regions), "fingers": pl.fingers})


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
    draw = {"tap": _tap, "fill": _fill, "bbl": _bbl}[cell.kind]
    r = Rules()
    try:
        return r.fit(f"{cell.lib_name(drive)}", lambda rr: draw(cell, drive, rr, True), LOWERABLE)
    except FitError as err:
        if "takes only one licon" not in str(err):
            raise
    # Even at minimum some node takes one contact: draw it and report it.
    return draw(cell, drive, r, False)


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
