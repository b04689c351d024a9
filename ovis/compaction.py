"""Compaction: x positions of gate columns and contacts from the rules.

Each gate pitch is the largest of the needs of what lies between the two
gates: per row a contacted slot (licon.11 on both sides of the licon), a
shared uncontacted slot (poly.2) or a diffusion break (two contacts,
licon.5a and difftap.3); between the poly heads (poly.2 with licon.8); and
a routing link through the pads (li.3 on both sides). Every term is a rule
instance with a place (its slot). Drawing at relaxed everywhere gives the
widest cell; when that costs a site over the all-minimum width, instances
are lowered to their minimum one at a time, the one that gains most
first, until the cell is as few sites as at minimum. The lowered
instances are reported by place.

`bound` gives the project's lower bound on the width of a placement: the
same sums with every rule at its minimum and only the terms no layout can
avoid (devices, contacts and diffusion ends), no heads, pads or links.
"""
from __future__ import annotations

from dataclasses import dataclass

from .placement import Placement
from .routing import Grid, Plan
from .rules import Rules


@dataclass
class Columns:
    xs: list[float]            # x of every grid column
    width: float
    sites: int
    lowered: list[str]         # "rule (kit) = min at place"
    edge_lo: float
    edge_hi: float
    values: object = None      # rule value per (rule, place), as drawn


class _Values:
    """Rule values per instance: relaxed unless (rule, place) is lowered."""

    def __init__(self, r: Rules, lowered=(), all_min=False):
        self.r, self.lowered, self.all_min, self.used = r, set(lowered), all_min, set()

    def __call__(self, name: str, place) -> float:
        self.used.add((name, place))
        rule = self.r.rule(name)
        return rule.min if self.all_min or (name, place) in self.lowered else getattr(self.r, name)


def _layout(pl: Placement, g: Grid, wide: frozenset, r: Rules, v: _Values, floor_only=False):
    L = r.devices["gate_length_um"]
    lic = r.licon_size
    pad = max(lic, r.li1_width)      # li1 over a contact or a gate pad
    ng = len(pl.columns)
    slot_kind = {}          # slot j -> {"p": kind, "n": kind}
    for c, (k, j) in enumerate(g.cols):
        if k == "G":
            continue
        d = slot_kind.setdefault(j, {"p": "free", "n": "free"})
        for row, cont in (("p", g.p_contacts), ("n", g.n_contacts)):
            if c in cont:
                d[row] = "break" if k in ("L", "R") else ("contact" if d[row] != "break" else "break")
    wide_slots = {g.cols[c][1] for c in wide if g.cols[c][0] in ("S", "M")}
    wide_cols = {g.cols[c] for c in wide}

    def head(i):             # half width of gate i's poly head
        return lic / 2 + v("poly_enc_licon", ("gate", i))

    def contact_off(j):      # gate centre to licon centre
        return L / 2 + v("licon_space_gate", j) + lic / 2

    def break_off(j, side):
        """Gate centre to the licon centre of a break's contact; a link on
        that contact keeps li.3 from the gate's pad."""
        off = contact_off(j)
        if not floor_only and (side, j) in wide_cols:
            off = max(off, pad / 2 + v("li1_space", ("link", j)) + g.wire / 2)
        return off

    def pitch(j):
        needs = []
        for row in ("p", "n"):
            k = slot_kind[j][row]
            if k == "contact":
                needs.append(2 * contact_off(j))
            elif k == "break":
                needs.append(break_off(j, "L") + break_off(j, "R") + 2 * (lic / 2 + v("diff_enc_licon", j))
                             + v("diff_space", j))
            else:
                needs.append(L + v("poly_space", j))
            if k != "break" and step(pl, j, row):
                # the wider device's diffusion runs poly.7 past its gate at
                # full width; the narrower gate's poly keeps poly.4 from it
                needs.append(L + v("diff_ext_gate", ("step", j)) + v("poly_space_diff", ("step", j)))
        if not floor_only:
            needs.append(head(j - 1) + head(j) + v("poly_space", ("head", j)))
            needs.append(pad + v("li1_space", ("pad", j)))
            if j in wide_slots:
                needs.append(2 * (pad / 2 + v("li1_space", ("link", j)) + g.wire / 2))
        return max(needs)

    gx = [0.0]
    for j in range(1, ng):
        gx.append(r.snap_up(gx[-1] + pitch(j)))
    # slot columns
    xs = []
    for c, (k, j) in enumerate(g.cols):
        if k == "G":
            xs.append(gx[j])
            continue
        if j == 0:
            off = contact_off(0)
            if not floor_only and 0 in wide_slots:
                off = max(off, pad / 2 + v("li1_space", ("link", 0)) + g.wire / 2)
            xs.append(r.snap(gx[0] - off))
        elif j == ng:
            off = contact_off(ng)
            if not floor_only and ng in wide_slots:
                off = max(off, pad / 2 + v("li1_space", ("link", ng)) + g.wire / 2)
            xs.append(r.snap(gx[-1] + off))
        elif k == "L":
            xs.append(r.snap(gx[j - 1] + break_off(j, "L")))
        elif k == "R":
            xs.append(r.snap(gx[j] - break_off(j, "R")))
        else:
            xs.append(r.snap((gx[j - 1] + gx[j]) / 2))
    # outline: diffusion, heads and li1 keep half their spacing from each side edge
    x0, x1 = xs[0], xs[-1]
    lo = [x0 - lic / 2 - v("diff_enc_licon", 0) - v("diff_space", 0) / 2]
    hi = [x1 + lic / 2 + v("diff_enc_licon", ng) + v("diff_space", ng) / 2]
    if not floor_only:
        lo += [gx[0] - head(0) - v("poly_space", ("head", 0)) / 2,
               x0 - max(pad, g.wire) / 2 - v("li1_space", 0) / 2]
        hi += [gx[-1] + head(ng - 1) + v("poly_space", ("head", ng)) / 2,
               x1 + max(pad, g.wire) / 2 + v("li1_space", ng) / 2]
    return xs, min(lo), max(hi)


def step(pl: Placement, j: int, row: str) -> bool:
    """The devices on both sides of slot j share diffusion at different widths."""
    if j <= 0 or j >= len(pl.columns):
        return False
    a, b = getattr(pl.columns[j - 1], row), getattr(pl.columns[j], row)
    return a[1] == b[0] and abs(a[2] - b[2]) > 1e-9


def _place(name, place) -> str:
    if isinstance(place, tuple):
        what, j = place
        return {"gate": f"the head of gate {j}", "head": f"the heads beside slot {j}",
                "pad": f"the pads beside slot {j}", "link": f"the link at slot {j}",
                "step": f"the diffusion step at slot {j}"}[what]
    return f"slot {place}"


def compact_sites(pl: Placement, plan: Plan, r: Rules) -> int:
    """The sites `compact` will reach: the all-minimum width of the plan."""
    _, lo, hi = _layout(pl, plan.grid, plan.wide, r, _Values(r, all_min=True))
    return r.sites(hi - lo)


def greatest_gain(trials) -> tuple[float, object] | None:
    """(gain, instance) of the rule instance whose lowering narrows the cell
    most, the first of equal gains (trials in the compactor's order); None
    when none narrows it."""
    best = None
    for inst, gain in trials:
        if gain > 1e-9 and (best is None or gain > best[0] + 1e-9):
            best = (gain, inst)
    return best


def compact(pl: Placement, plan: Plan, r: Rules) -> Columns:
    g = plan.grid

    def run(v):
        xs, lo, hi = _layout(pl, g, plan.wide, r, v)
        return xs, lo, hi, r.sites(hi - lo)

    floor = _Values(r, all_min=True)
    *_, sites_min = run(floor)
    lowered: list = []
    v = _Values(r)
    xs, lo, hi, sites = run(v)
    instances = sorted(v.used, key=str)
    while sites > sites_min:
        def gains():
            for inst in instances:
                if inst in lowered or r.rule(inst[0]).min == getattr(r, inst[0]):
                    continue
                _, tlo, thi, _ = run(_Values(r, lowered + [inst]))
                yield inst, (hi - lo) - (thi - tlo)
        best = greatest_gain(gains())
        if best is None:      # no single instance gains: lower every one still relaxed
            lowered = [i for i in instances]
        else:
            lowered.append(best[1])
        v = _Values(r, lowered)
        xs, lo, hi, sites = run(v)
        if best is None:
            break
    width = round(sites * r.site, 6)
    shift = r.snap((width - (hi - lo)) / 2 - lo)
    xs = [round(x + shift, 6) for x in xs]
    text = [f"{n} ({r.rule(n).kit}) = {r.rule(n).min} at {_place(n, p)}" for n, p in lowered
            if r.rule(n).min != getattr(r, n)]
    return Columns(xs, width, sites, text, lo + shift, hi + shift, v)


def bound(pl: Placement, g: Grid, r: Rules) -> int:
    """Fewest sites any layout of this placement can take: every rule at
    its minimum, only the devices, contacts and diffusion ends counted."""
    xs, lo, hi = _layout(pl, g, frozenset(), r, _Values(r, all_min=True), floor_only=True)
    return r.sites(hi - lo)


def floor_sites(pl: Placement, g: Grid, r: Rules) -> int:
    """Sites of a placement with every rule at minimum and no link: no plan
    of the router makes it narrower."""
    xs, lo, hi = _layout(pl, g, frozenset(), r, _Values(r, all_min=True))
    return r.sites(hi - lo)
