"""The channel router: joins the branches on li1 (met1 carries the rails).

The channel between the rows holds, from the bottom: the n-side trunk
lane, the gate-pad lane, the p-side trunk lane, all on li1. A net with
contacts in both rows gets a trunk on each side and one vertical link
through the pad lane at a chosen region; the placer widens the two gates
around that region so the link clears the pads on either side.

An input that drives several gate columns (fingers) is joined on met1:
one horizontal met1 trunk per input in a met1 lane across the pad lane,
dropped onto each pad by an mcon. met1 crosses every li1 route freely;
trunks share a lane only where their spans do not overlap.

Planning works on region indices, before any x is known, because the link
position changes the column widths.
"""
from __future__ import annotations

from dataclasses import dataclass

from .canvas import Canvas
from .placement import Placement
from .rules import FitError


@dataclass(frozen=True)
class NetPlan:
    net: str
    p_terms: tuple[int, ...]
    n_terms: tuple[int, ...]
    link: int | None          # region index of the vertical link, if both rows are touched


@dataclass(frozen=True)
class RoutePlan:
    nets: tuple[NetPlan, ...]
    inputs: dict              # input net -> gate column indices
    input_lanes: dict         # input net on several columns -> met1 lane index

    def link_regions(self) -> set[int]:
        return {n.link for n in self.nets if n.link is not None}


def _span(idx) -> int:
    return max(idx) - min(idx) if idx else 0


def plan(placement: Placement, met1_lanes: int, rails=("VPWR", "VGND")) -> RoutePlan:
    p, n = placement.p, placement.n
    signal = sorted({r for r in p.regions + n.regions if r and r not in rails})
    nets = []
    for net in signal:
        pt = tuple(i for i, r in enumerate(p.regions) if r == net)
        nt = tuple(i for i, r in enumerate(n.regions) if r == net)
        link = None
        if pt and nt:
            link = min(sorted(set(pt) | set(nt)),
                       key=lambda j: (_span(pt + (j,)) + _span(nt + (j,)), not (j in pt and j in nt), j))
        nets.append(NetPlan(net, pt, nt, link))
    # One trunk lane a side: trunks of different nets on a side must not overlap.
    for side in ("p_terms", "n_terms"):
        spans = []
        for np_ in nets:
            idx = getattr(np_, side) + ((np_.link,) if np_.link is not None else ())
            if len(set(idx)) > 1:
                spans.append((min(idx), max(idx), np_.net))
        spans.sort()
        for a, b in zip(spans, spans[1:]):
            if b[0] <= a[1]:
                raise FitError(f"router: trunks of {a[2]} and {b[2]} overlap in the {side[0]}-side lane")
    inputs = {}
    for i, g in enumerate(p.gates):
        inputs.setdefault(g, []).append(i)
    # left-edge lane assignment of the met1 input trunks
    lane_end: list[int] = []
    lanes = {}
    for g, cols in sorted(((g, c) for g, c in inputs.items() if len(c) > 1), key=lambda t: (t[1][0], t[0])):
        for k, end in enumerate(lane_end):
            if end < cols[0]:
                lane_end[k] = cols[-1]
                lanes[g] = k
                break
        else:
            if len(lane_end) == met1_lanes:
                raise FitError(f"router: input {g} finds no free met1 lane ({met1_lanes} lanes)")
            lanes[g] = len(lane_end)
            lane_end.append(cols[-1])
    return RoutePlan(tuple(nets), {g: tuple(c) for g, c in inputs.items()}, lanes)


def draw(cv: Canvas, rp: RoutePlan, xs: list[float], pcont: dict, ncont: dict, lanes: dict) -> dict:
    """Draw trunks, stubs and links; return each signal net's li1 pin box (its link or trunk)."""
    r = cv.rules
    hw = r.li1_width / 2
    pins = {}
    for np_ in rp.nets:
        link = () if np_.link is None else (np_.link,)
        boxes = []
        for terms, cont, lane in ((np_.p_terms, pcont, lanes["p"]), (np_.n_terms, ncont, lanes["n"])):
            idx = sorted(set(terms + link))
            if len(idx) < 2 or not terms:
                continue
            y0, y1 = lane
            boxes.append(cv.rect("li1", xs[idx[0]] - hw, y0, xs[idx[-1]] + hw, y1))
            for j in terms:   # stub from each contact to the trunk
                c = cont[j].li1
                cv.rect("li1", xs[j] - hw, min(c[1], y0), xs[j] + hw, max(c[3], y1))
        if np_.link is not None:
            j = np_.link
            ptop = pcont[j].li1[3] if j in np_.p_terms else lanes["p"][1]
            nbot = ncont[j].li1[1] if j in np_.n_terms else lanes["n"][0]
            boxes.append(cv.rect("li1", xs[j] - hw, nbot, xs[j] + hw, ptop))
        if not boxes:
            cont = pcont if np_.p_terms else ncont
            boxes.append(cont[(np_.p_terms or np_.n_terms)[0]].li1)
        pins[np_.net] = [("li1", max(boxes, key=lambda b: (b[3] - b[1]) * (b[2] - b[0])))]
    return pins


def draw_inputs(cv: Canvas, rp: RoutePlan, gx: list[float], pads: dict, lane_y: list[float]) -> dict:
    """met1 trunks joining the pads of inputs on several gate columns; return
    each such input's met1 trunk as an extra pin shape."""
    r = cv.rules
    half = r.mcon_size / 2
    pins = {}
    for g, k in rp.input_lanes.items():
        y = lane_y[k]
        cols = rp.inputs[g]
        for i in cols:
            pad = pads[i]
            cv.rect("li1", pad[0], min(pad[1], y - half), pad[2], max(pad[3], y + half))
            cv.rect("mcon", gx[i] - half, y - half, gx[i] + half, y + half)
        ext = half + r.met1_enc_mcon_end
        box = cv.rect("met1", gx[cols[0]] - ext, y - half - r.met1_enc_mcon,
                      gx[cols[-1]] + ext, y + half + r.met1_enc_mcon)
        pins[g] = [("met1", box)]
    return pins
