"""The channel router: joins contacts and gate pads on li1, met1 where li1
is full.

The cell is a grid. Columns, left to right, are the gate columns and the
diffusion slots between them (a slot broken in a row has a left, middle
and right column). Tracks, bottom to top, are the n-row contacts, the
n-side li1 lanes, the gate-pad track, the p-side li1 lanes and the p-row
contacts; as many lanes as the channel holds at the cell's pad height.

A net is a tree of li1 pieces: a trunk in one lane on each side, a stub
from each contact or pad to its trunk, and, when the net has terminals on
both sides of the pads, one vertical link through the pad track at a slot.
A link widens the two gate pitches around its slot (the compactor pays
for it), so the router minimizes links first. Two li1 pieces of different
nets may not sit on the same track at the same or a neighbouring column,
except beside a widened slot. Where li1 has no room a side of a net goes
to met1: a trunk over its diffusion row dropped onto each contact by an
mcon; an input on several gate columns may take a met1 trunk over the
pads. An unroutable net is named in the error.

The search is a depth-first search over each net's options, bounded by a
count of states, deterministic; its result is the plan with the fewest
links, then the fewest met1 pieces, then the shortest wire.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .canvas import Canvas
from .description import RAILS, Cell
from .placement import Placement
from .rules import FitError, Rules

MAX_STATES = 50_000


# ------------------------------------------------------------------ grid
@dataclass(frozen=True)
class Grid:
    """Columns and tracks of one placement at one pad height."""
    cols: tuple[tuple[str, int], ...]   # ("G", i) gate, ("S", j) slot, ("L"|"M"|"R", j) broken slot
    n_lanes: int
    p_lanes: int
    p_contacts: dict                    # column index -> net
    n_contacts: dict
    pads: dict                          # column index -> gate net
    pad_lanes: int = 1                  # met1 heights over the pads
    wire: float = 0.17                  # li1 wire width in the lanes

    @property
    def pad(self) -> int:
        return self.n_lanes + 1

    @property
    def top(self) -> int:
        return self.n_lanes + self.p_lanes + 2

    def n_tracks(self):
        return range(1, self.n_lanes + 1)

    def p_tracks(self):
        return range(self.pad + 1, self.top)

    def col(self, kind: str, i: int) -> int:
        return self.cols.index((kind, i))


def contacted(pl: Placement, cell: Cell) -> dict:
    """Which (row, slot, side) regions need a contact, and their net."""
    need = {}
    for row in ("p", "n"):
        regions = pl.regions(row)
        count: dict = {}
        for a, b in regions:
            for x in {a, b}:
                count[x] = count.get(x, 0) + 1
        for j, (a, b) in enumerate(regions):
            if a != b:
                need[(row, j, "L")] = a
                need[(row, j, "R")] = b
            elif a in RAILS or a not in pl.private or count[a] > 1 or j in (0, len(regions) - 1):
                need[(row, j, "S")] = a
    return need


def grid(pl: Placement, cell: Cell, n_lanes: int, p_lanes: int, pad_lanes: int = 1, wire: float = 0.17) -> Grid:
    need = contacted(pl, cell)
    broken = {j for (_, j, side) in need if side != "S"}
    cols = []
    ng = len(pl.columns)
    for j in range(ng + 1):
        cols += [("L", j), ("M", j), ("R", j)] if j in broken else [("S", j)]
        if j < ng:
            cols.append(("G", j))
    cols = tuple(cols)
    pc, nc = {}, {}
    for (row, j, side), net in need.items():
        kind = side if side != "S" else ("M" if j in broken else "S")
        (pc if row == "p" else nc)[cols.index((kind, j))] = net
    pads = {cols.index(("G", i)): c.gate for i, c in enumerate(pl.columns)}
    return Grid(cols, n_lanes, p_lanes, pc, nc, pads, pad_lanes, wire)


# ------------------------------------------------------------------ plan
@dataclass(frozen=True)
class Piece:
    """li1 'h' (track, c0, c1) or 'v' (col, t0, t1); met1 'row' (side, c0, c1,
    mcon columns) or 'padlane' (lane, c0, c1, mcon columns)."""
    kind: str
    a: int
    b: int
    c: int
    cols: tuple = ()


@dataclass
class NetRoute:
    net: str
    pieces: list = field(default_factory=list)


@dataclass
class Plan:
    grid: Grid
    routes: dict                      # net -> NetRoute
    wide: frozenset                   # slot columns a link crosses the pads at
    met1: int
    length: int

    def cost(self):
        return (len(self.wide), self.met1, self.length)


def _claims(piece: Piece) -> set:
    if piece.kind == "h":
        return {(piece.a, c) for c in range(min(piece.b, piece.c), max(piece.b, piece.c) + 1)}
    if piece.kind == "v":
        return {(t, piece.a) for t in range(min(piece.b, piece.c), max(piece.b, piece.c) + 1)}
    return set()


class _Board:
    """li1 claims per (track, column) and met1 spans, with the neighbour rule."""

    def __init__(self, g: Grid):
        self.g = g
        self.li: dict = {}
        self.m1: list = []       # (kind, lane, c0, c1, net)

    def fixed(self):
        g = self.g
        for c, net in g.n_contacts.items():
            self.li[(0, c)] = net
        for c, net in g.p_contacts.items():
            self.li[(g.top, c)] = net
        for c, net in g.pads.items():
            self.li[(g.pad, c)] = net

    def free(self, claims: set, net: str, wide: set) -> bool:
        for t, c in claims:
            for dc in (-1, 0, 1):
                other = self.li.get((t, c + dc))
                if other is None or other == net:
                    continue
                if dc and (c in wide or c + dc in wide):
                    continue
                return False
        return True

    def m1_free(self, kind, lane, c0, c1) -> bool:
        return all(not (k == kind and ln == lane and c0 - 2 <= b and a - 2 <= c1) for k, ln, a, b, _ in self.m1)


def _options(net: str, g: Grid, is_input: bool):
    """Every way to route one net, cheapest first: lists of Pieces."""
    P = sorted(c for c, n in g.p_contacts.items() if n == net)
    N = sorted(c for c, n in g.n_contacts.items() if n == net)
    G = sorted(c for c, n in g.pads.items() if n == net)
    slots = [c for c, (k, _) in enumerate(g.cols) if k in ("S", "M")]
    out = []
    if is_input:
        if len(G) < 2:
            return [[]]
        # pads on neighbouring gate columns join along the pad track
        gates = [c for c, (k, _) in enumerate(g.cols) if k == "G"]
        pos = [gates.index(c) for c in G]
        if pos == list(range(pos[0], pos[0] + len(pos))):
            out.append([Piece("h", g.pad, G[0], G[-1])])
        for t in list(g.n_tracks())[::-1] + list(g.p_tracks()):
            pieces = [Piece("h", t, G[0], G[-1])]
            pieces += [Piece("v", c, g.pad, t) for c in G]
            out.append(pieces)
        # one met1 height over the pads: the pads it crosses run on past it both ways
        for lane in range(g.pad_lanes):
            out.append([Piece("padlane", lane, G[0], G[-1], tuple(G))])
        return out
    pad_sides = [()] if not G else [("p",) * len(G), ("n",) * len(G)]
    # met1 over the pads: lands on the net's pads and, through a li1 link
    # at each of its contact columns, on its contacts
    joins = sorted(set(P) | set(N))
    if g.pad_lanes and len(G) + len(joins) > 1:
        for lane in range(g.pad_lanes):
            pieces = [Piece("v", c, 0 if c in N else g.pad, g.top if c in P else g.pad) for c in joins]
            cols = tuple(sorted(G + joins))
            out.append(pieces + [Piece("padlane", lane, cols[0], cols[-1], cols)])
    for sides in pad_sides:
        up = [c for c, s in zip(G, sides) if s == "p"]
        down = [c for c, s in zip(G, sides) if s == "n"]
        p_terms, n_terms = P + up, N + down
        # a link at a slot's middle, or at one of the net's own contacts
        # beside a diffusion break (the compactor moves that contact clear
        # of the gate pad beside it)
        own = sorted(c for c in set(P) | set(N) if g.cols[c][0] in ("L", "R"))
        links = [None] if not (p_terms and n_terms) else slots + own
        for link in links:
            for pm in _side_modes("p", P, up, link, g):
                for nm in _side_modes("n", N, down, link, g):
                    pieces = pm[1] + nm[1]
                    if link is not None:
                        lo = nm[0] if nm[0] is not None else 0
                        hi = pm[0] if pm[0] is not None else g.top
                        pieces.append(Piece("v", link, lo, hi))
                    out.append(pieces)
    return out


def _side_modes(side: str, contacts: list, pads: list, link, g: Grid):
    """(track the link meets, pieces) for one side of a net."""
    rowt = g.top if side == "p" else 0
    lanes = list(g.p_tracks()) if side == "p" else list(g.n_tracks())[::-1]
    terms = contacts + pads
    if not terms:
        yield (None if link is None else (g.pad + (1 if side == "p" else -1)), [])
        return
    # straight into the one contact at the link's column
    if not pads and contacts == [link]:
        yield (rowt, [])
    if link is None and len(terms) == 1:
        yield (None, [])
    # one li1 trunk in a lane
    for t in lanes:
        span = terms + ([link] if link is not None else [])
        if len(set(span)) < 2 and link is None:
            continue
        pieces = [Piece("h", t, min(span), max(span))]
        pieces += [Piece("v", c, t, rowt) for c in contacts]
        pieces += [Piece("v", c, g.pad, t) for c in pads]
        yield (t, pieces)
    # met1 over the row, the link meeting one of the contacts
    if not pads and len(contacts) > 1 and (link is None or link in contacts):
        yield (rowt if link is not None else None,
               [Piece("row", 0 if side == "n" else 1, contacts[0], contacts[-1], tuple(contacts))])


def _is_link(p: Piece, g: Grid) -> bool:
    """A li1 vertical at a slot column that reaches the pad track: it passes
    between two gate pads, so the compactor widens its slot."""
    return p.kind == "v" and g.cols[p.a][0] != "G" and min(p.b, p.c) <= g.pad <= max(p.b, p.c)


def _links(pieces, g: Grid) -> int:
    return sum(_is_link(p, g) for p in pieces)


def _met1(pieces) -> int:
    return sum(p.kind in ("row", "padlane") for p in pieces)


def _length(pieces) -> int:
    return sum(abs(p.c - p.b) for p in pieces)


def plan(cell: Cell, pl: Placement, g: Grid, budget: int = MAX_STATES) -> Plan:
    inputs = set(cell.inputs)
    nets = sorted({*g.p_contacts.values(), *g.n_contacts.values(), *g.pads.values()} - set(RAILS))
    # nets with most terminals first: they have the fewest ways through
    def terms(n):
        return sum(v == n for d in (g.p_contacts, g.n_contacts, g.pads) for v in d.values())
    nets.sort(key=lambda n: (-terms(n), n))
    board = _Board(g)
    board.fixed()
    opts = {n: sorted(_options(n, g, n in inputs), key=lambda ps: (_links(ps, g), _met1(ps), _length(ps)))
            for n in nets}
    trivial = [n for n in nets if opts[n] == [[]]]
    nets = [n for n in nets if opts[n] != [[]]]
    best: list = [None]
    states = [0]
    deepest = [0]
    chosen: dict = {}

    def rec(k: int, wide: frozenset):
        states[0] += 1
        deepest[0] = max(deepest[0], k)
        if states[0] > budget:
            return
        if best[0] is not None and len(wide) > best[0].cost()[0]:
            return
        if k == len(nets):
            if not _pins_reachable(chosen, g, inputs):
                return
            routes = {n: NetRoute(n, list(p)) for n, p in chosen.items()}
            routes.update({n: NetRoute(n, []) for n in trivial})
            m1 = sum(p.kind in ("row", "padlane") for ps in chosen.values() for p in ps)
            cand = Plan(g, routes, wide, m1, sum(_length(p) for p in chosen.values()))
            if best[0] is None or cand.cost() < best[0].cost():
                best[0] = cand
            return
        net = nets[k]
        for pieces in opts[net]:
            w = set(wide)
            for p in pieces:
                if _is_link(p, g):
                    w.add(p.a)
            claims = set().union(*(_claims(p) for p in pieces)) if pieces else set()
            # a link's own slot may not sit beside another link's
            if any(abs(a - b) == 1 for a in w for b in w if a != b):
                continue
            if not board.free(claims, net, w):
                continue
            # the new wide slots must not make earlier claims illegal: re-check is not needed,
            # widening only relaxes the neighbour rule
            m1 = [p for p in pieces if p.kind in ("row", "padlane")]
            if not all(board.m1_free(p.kind, p.a, p.b, p.c) for p in m1):
                continue
            # free() leaves only this net's own contacts and pads among the claims
            added = [key for key in claims if key not in board.li]
            for key in added:
                board.li[key] = net
            for p in m1:
                board.m1.append((p.kind, p.a, p.b, p.c, net))
            chosen[net] = pieces
            rec(k + 1, frozenset(w))
            del chosen[net]
            for p in m1:
                board.m1.remove((p.kind, p.a, p.b, p.c, net))
            for key in added:
                del board.li[key]

    rec(0, frozenset())
    if best[0] is None:
        stuck = nets[min(deepest[0], len(nets) - 1)]
        err = FitError(f"router: net {stuck} finds no route once {', '.join(nets[:deepest[0]]) or 'nothing'} "
                       f"{'is' if deepest[0] == 1 else 'are'} routed ({g.n_lanes}+{g.p_lanes} li1 lanes, "
                       f"{g.pad_lanes} met1 over the pads, {budget} states)")
        err.depth = deepest[0]
        raise err
    return best[0]


def _pins_reachable(chosen: dict, g: Grid, inputs: set) -> bool:
    """Every input's pin can take a via from above: an input whose pin lies
    on the pad track (its pad, or a bridge between its pads) may not sit
    under, or beside, another net's met1 trunk over the pads, which would
    leave no room for an mcon and its met1 there."""
    spans = [(p.b, p.c, net) for net, ps in chosen.items() for p in ps if p.kind == "padlane"]
    if not spans:
        return True
    for net in inputs:
        pieces = chosen.get(net, [])
        if any(p.kind == "padlane" for p in pieces):
            continue
        if any(p.kind == "h" and p.a != g.pad for p in pieces):
            continue                      # its pin is its trunk in an li1 lane
        cols = [c for c, n in g.pads.items() if n == net]
        cols += [c for p in pieces if p.kind == "h" for c in range(p.b, p.c + 1)]
        if any(c0 - 1 <= c <= c1 + 1 for c in cols for c0, c1, other in spans if other != net):
            return False
    return True


# ------------------------------------------------------------------ draw
def draw(cv: Canvas, p: Plan, xs: list[float], ys: dict, contacts: dict, pads: dict) -> dict:
    """Draw every route; return each net's pin shapes (layer, box): its
    largest li1 piece, and its met1 trunk if it has one.

    xs: x of each column; ys: track -> (y0, y1) li1 band; contacts and
    pads: column -> li1 box of the contact (per row: ("p"|"n", col)) or pad."""
    r = cv.rules
    g = p.grid
    hw = g.wire / 2
    pins: dict = {}
    for net, route in p.routes.items():
        boxes = []
        for pc in route.pieces:
            if pc.kind == "h":
                y0, y1 = ys[pc.a]
                boxes.append(cv.rect("li1", xs[pc.b] - hw, y0, xs[pc.c] + hw, y1))
            elif pc.kind == "v":
                lo, hi = min(pc.b, pc.c), max(pc.b, pc.c)
                y0 = _end(lo, pc.a, g, ys, contacts, pads, low=True)
                y1 = _end(hi, pc.a, g, ys, contacts, pads, low=False)
                boxes.append(cv.rect("li1", xs[pc.a] - hw, y0, xs[pc.a] + hw, y1))
            elif pc.kind == "row":
                boxes.append(("met1", _met1_row(cv, pc, xs, ys, contacts)))
            elif pc.kind == "padlane":
                boxes.append(("met1", _met1_pads(cv, pc, xs, ys, pads)))
        li = [b for b in boxes if b and b[0] != "met1"]
        trunk = [b[1] for b, pc in zip(boxes, route.pieces) if pc.kind == "padlane"]
        if trunk:
            # the met1 trunk over the pads is the pin, and the only one: a label
            # on one of its pads too would name a pad cut off from the trunk
            # like the trunk, and hide the open from extraction
            pins[net] = [("met1", trunk[0])]
            continue
        if li:
            pins[net] = [("li1", max(li, key=lambda b: (b[3] - b[1]) * (b[2] - b[0])))]
            continue
        own = [contacts[k] for k in contacts if _net_at(g, k) == net] + [pads[c] for c in pads if g.pads[c] == net]
        pins[net] = [("li1", max(own, key=lambda b: (b[3] - b[1]) * (b[2] - b[0])))]
    return pins


def _net_at(g: Grid, key) -> str:
    row, c = key
    return (g.p_contacts if row == "p" else g.n_contacts)[c]


def _end(t: int, col: int, g: Grid, ys, contacts, pads, low: bool) -> float:
    if t == 0:
        box = contacts[("n", col)]
        return box[1] if low else box[3]
    if t == g.top:
        box = contacts[("p", col)]
        return box[1] if low else box[3]
    if t == g.pad and col in pads:
        box = pads[col]
        return box[1] if low else box[3]
    y0, y1 = ys[t]
    return y0 if low else y1


def _met1_row(cv: Canvas, pc: Piece, xs, ys, contacts) -> tuple:
    """met1 over a diffusion row: on each of its contacts a patch over two
    mcons stacked along the contact (one where the contact is too short),
    joined by a line of met1's width at the middle. The line is no taller
    than it must be so that each other net's contact it passes over runs
    on past it both ways (a crossing, not a landing)."""
    from .devices import cut_column
    r = cv.rules
    half = r.mcon_size / 2
    y0, y1, ym = ys[("m1row", pc.a, pc.b)]
    row = "n" if pc.a == 0 else "p"
    for c in pc.cols:
        box = contacts[(row, c)]
        lo, hi = max(box[1], y0), min(box[3], y1)
        cuts = cut_column(cv, "mcon", xs[c], lo, hi, r.mcon_size, r.mcon_space)
        if not cuts:
            raise FitError(f"router: met1 over the {row} row misses the contact at x={xs[c]:.3f}")
        cv.rect("met1", xs[c] - half - r.met1_enc_mcon, cuts[0] - half - r.met1_enc_mcon_end,
                xs[c] + half + r.met1_enc_mcon, cuts[-1] + half + r.met1_enc_mcon_end)
    lh = max(r.met1_width, r.mcon_size + 2 * r.met1_enc_mcon) / 2
    return cv.rect("met1", xs[pc.b] - half - r.met1_enc_mcon, ym - lh, xs[pc.c] + half + r.met1_enc_mcon, ym + lh)


def _met1_pads(cv: Canvas, pc: Piece, xs, ys, pads) -> tuple:
    r = cv.rules
    half = r.mcon_size / 2
    y = ys[("m1pad", pc.a)]
    for c in pc.cols:
        cv.rect("mcon", xs[c] - half, y - half, xs[c] + half, y + half)
    ext = half + r.met1_enc_mcon_end
    enc = ys.get("m1_enc", r.met1_enc_mcon)
    return cv.rect("met1", xs[pc.b] - ext, y - half - enc, xs[pc.c] + ext, y + half + enc)


def npc_band(r: Rules) -> tuple[float, float]:
    """The npc band of every logic cell: the channel between the two
    diffusion windows, kept npc.4 (relaxed) from the gates, which end at the
    windows' inner edges."""
    pt = r.pitch
    return (r.snap(pt["ndiff_window_um"][1] + r.npc_space_gate), r.snap(pt["pdiff_window_um"][0] - r.npc_space_gate))


def lanes(r: Rules, n_lanes: int, p_lanes: int, pad_lanes: int = 1, tight: bool = False) -> dict | None:
    """y bands of the tracks for a split of the channel's lanes, or None
    when it does not fit: {track: (y0, y1)}, the pad centre, met1 heights.
    With two or more met1 heights over the pads, the pads' li1 runs on past each
    met1 trunk by li1's minimum width, so a trunk crossing another net's
    pad crosses it and does not end on it. `tight` draws the lanes at li1's
    minimum width and spacing (li.1, li.3), for a cell that needs more
    lanes than the relaxed values give, and with three or more met1 heights
    over the pads also met1's minimum spacing and mcon enclosure (m1.2,
    m1.4) there."""
    pt = r.pitch
    reach = max(r.li1_enc_licon_end - r.rule("diff_enc_licon_end").min, 0)
    n_top = pt["ndiff_window_um"][1] + reach
    p_bot = pt["pdiff_window_um"][0] - reach
    wire = r.rule("li1_width").min if tight else r.li1_width
    space = r.rule("li1_space").min if tight else r.li1_space
    step = wire + space
    from . import devices
    _, hh = devices.poly_head_extent(r)
    li_half = hh - r.poly_enc_licon_end + r.li1_enc_licon_end
    # three or more met1 heights over the pads fit the channel only at
    # met1's minimum spacing and mcon enclosure: `tight` lowers those too
    m1_tight = tight and pad_lanes >= 3
    m1_enc = r.rule("met1_enc_mcon").min if m1_tight else r.met1_enc_mcon
    m1_half = r.mcon_size / 2 + m1_enc
    m1_pitch = 2 * m1_half + (r.rule("met1_space").min if m1_tight else r.met1_space)
    # met1 heights over the pads, centred on the pad track
    m1_off = [r.snap_up(abs(k - (pad_lanes - 1) / 2) * m1_pitch) * (1 if k > (pad_lanes - 1) / 2 else -1)
              for k in range(pad_lanes)]
    if pad_lanes >= 2:
        li_half = max(li_half, r.snap_up(max(m1_off) + m1_half + r.rule("li1_width").min))
    lo = n_top + space + n_lanes * step + li_half
    hi = p_bot - space - p_lanes * step - li_half
    # the poly licons stay inside the npc band by licon.15
    cuts_half = hh - r.poly_enc_licon_end
    band = npc_band(r)
    lo = max(lo, band[0] + r.npc_enc_polylicon + cuts_half)
    hi = min(hi, band[1] - r.npc_enc_polylicon - cuts_half)
    if lo > hi + 1e-9:
        return None
    yc = r.snap(min(max(pt["gate_pad_centre_um"], lo), hi))
    if yc < lo - 1e-9:
        yc = r.snap_up(lo)
    bands = {}
    for k in range(n_lanes):
        y0 = n_top + space + k * step
        bands[1 + k] = (r.snap(y0), r.snap(y0 + wire))
    pad = n_lanes + 1
    bands[pad] = (r.snap(yc - li_half), r.snap(yc + li_half))
    for k in range(p_lanes):
        y1 = p_bot - space - k * step
        bands[pad + p_lanes - k] = (r.snap(y1 - wire), r.snap(y1))
    # met1 over the pads, one mcon on each pad of its net
    for k, off in enumerate(m1_off):
        bands[("m1pad", k)] = r.snap(yc + off)
    return {"bands": bands, "pad_centre": yc, "li_half": li_half, "pad_lanes": pad_lanes, "wire": wire,
            "tight": tight, "m1_enc": m1_enc, "lowered": _lowered(n_lanes + p_lanes, tight, m1_tight)}


def _lowered(li_lanes: int, tight: bool, m1_tight: bool) -> list[tuple[str, str]]:
    """(rule, where) for each rule a tight split draws at its minimum."""
    out = []
    if tight and li_lanes:
        out += [("li1_width", "the channel's li1 lanes"), ("li1_space", "the channel's li1 lanes")]
    if m1_tight:
        out += [("met1_space", "the met1 over the pads"), ("met1_enc_mcon", "the met1 over the pads")]
    return out
