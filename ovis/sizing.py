"""Device sizes of the mirror full adder (ovis/cells/fa.toml), by sweep.

The widths are chosen for the lowest power-delay product on the CIN -> COUT
path, the one a ripple chain repeats, at the kit fa_1's FO4 load. The
layout is not final, so the bench is a schematic netlist of the adder with
two stated estimates in place of extraction:

- wiring (ESTIMATE.wire_ff) on COUT_N and SUM_N, each of which runs
  across the cell to the gates of another stage, and (series_ff) on every
  series node, a diffusion strip with at most a short li1 link;
- diffusion: every source and drain diff_um deep (area W x diff_um,
  perimeter W + 2 diff_um, as Magic counts it): between a contacted end
  (0.29 um in our layouts) and half a shared contacted strip (0.185 um).
  Without it the models see no junction at all, and wider would always be
  faster.
The sweep's best few are run again with each estimate halved and doubled
(SENSITIVITY): a choice that holds only for one guess is not a choice.

One instance per candidate runs the same vector sequence (SEQUENCE), one
input edge per slot, so edges of all instances in a deck are aligned and
several candidates share a deck (PER_DECK) without slowing each other.
Every slot's end checks COUT and SUM against the function, so a wrong
netlist fails instead of giving numbers.

Measures per candidate, tt corner, input slew 50 ps (20-80 %, a linear
ramp over slew / 0.6 rail to rail), COUT and SUM each loaded with the FO4
load read from the kit's Liberty:
- CIN -> COUT delay (50 %-50 %), both CIN edges, side states A=1 B=0 and
  A=0 B=1; the worst of the four;
- energy per CIN edge: what VPWR (and VPB, on the same source) delivers
  over each edge's slot, rise plus fall of each side state (a full cycle,
  so charge left on floating series nodes cancels), averaged over the four
  edges; it includes both loads' C VDD^2 / 2 (SUM toggles with CIN too);
- PDP = worst delay x energy per edge;
- for information: CIN pin capacitance (charge of the CIN source over its
  edge / VDD, mean of both edges, state A=0 B=1) and the worst A -> SUM
  delay over all four (B, CIN) states.
"""
from __future__ import annotations

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovis.characterize import OPTIONS, SLEW_HIGH_PCT, SLEW_LOW_PCT
from ovis.description import load
from ovis.reports import fo4, kit_liberty
from ovis.signoff.ngspice import corner, model_header, simulate

ROOT = Path(__file__).resolve().parent.parent
REPORT_NAME = "sizing_fa.md"
WORKDIR = ROOT / "build" / "sizing"

CORNER = "tt_025C_1v80"
KIT_CELL = "sky130_fd_sc_hd__fa_{}"
SLEW_NS = 0.05
FANOUT = 4
L_UM = 0.15
PER_DECK = 7
START_NS = 0.5
# One input edge per slot, long beside any delay here (the levels are
# checked at each slot's end); an edge's energy window is its whole slot.
SLOT_NS = 2.0


@dataclass(frozen=True)
class Estimate:
    wire_ff: float = 1.0     # COUT_N, SUM_N
    series_ff: float = 0.5   # each series node
    diff_um: float = 0.25    # diffusion depth of each source and drain


ESTIMATE = Estimate()
SENSITIVITY = (Estimate(0.5, 0.25), Estimate(2.0, 1.0), Estimate(diff_um=0.18), Estimate(diff_um=0.35))
TOP = 5


@dataclass(frozen=True)
class Sizing:
    """Widths in um at drive 1; each pair is (nfet, pfet) of one role."""
    carry_n: float       # carry mirror A, B devices
    carry_p: float
    cin_n: float         # carry mirror CIN devices (the late signal)
    cin_p: float
    sum_n: float         # sum mirror (A || B || CIN) - COUT_N branch
    sum_p: float
    stack_n: float       # sum mirror A - B - CIN three-stack
    stack_p: float
    inv_n: float         # COUT and SUM inverters
    inv_p: float

    def w(self, role: str, kind: str, drive: int = 1) -> float:
        return getattr(self, f"{role}_{kind}") * (drive if role == "inv" else 1)


# The CDL's devices: (number, drain, gate, source, role). "{x}" is the
# network's prefix of its series nodes (p or n), "{r}" its rail; each
# mirror's pull-down is its pull-up with nfets.
DEVICES = (
    (0, "{x}c1", "A", "{r}", "carry"),
    (1, "{x}c1", "B", "{r}", "carry"),
    (2, "COUT_N", "CIN", "{x}c1", "cin"),
    (3, "{x}c2", "A", "{r}", "carry"),
    (4, "COUT_N", "B", "{x}c2", "carry"),
    (5, "{x}s1", "A", "{r}", "sum"),
    (6, "{x}s1", "B", "{r}", "sum"),
    (7, "{x}s1", "CIN", "{r}", "sum"),
    (8, "SUM_N", "COUT_N", "{x}s1", "sum"),
    (9, "{x}s2", "A", "{r}", "stack"),
    (10, "{x}s3", "B", "{x}s2", "stack"),
    (11, "SUM_N", "CIN", "{x}s3", "stack"),
    (12, "COUT", "COUT_N", "{r}", "inv"),
    (13, "SUM", "SUM_N", "{r}", "inv"),
)
SERIES_NODES = [f"{x}{n}" for x in "pn" for n in ("c1", "c2", "s1", "s2", "s3")]
PORTS = load("fa").ports     # the adder's port order, as its CDL and layout


def subckt(s: Sizing, name: str, drive: int = 1, est: Estimate = ESTIMATE) -> str:
    """The adder with estimated diffusion and wiring (module doc)."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for kind, rail, body, model in (("p", "VPWR", "VPB", "pfet"), ("n", "VGND", "VNB", "nfet")):
        for i, d, g, src, role in DEVICES:
            w = s.w(role, kind, drive)
            a, p = w * est.diff_um, w + 2 * est.diff_um
            d, src = (t.format(x=kind, r=rail) for t in (d, src))
            lines.append(f"XM{kind.upper()}{i} {d} {g} {src} {body} sky130_fd_pr__{model}_01v8 "
                         f"w={w:.4g} l={L_UM} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
    lines += [f"cw{n} {n} VGND {est.wire_ff:g}f" for n in ("COUT_N", "SUM_N")]
    lines += [f"cw{n} {n} VGND {est.series_ff:g}f" for n in SERIES_NODES]
    return "\n".join(lines + [f".ends {name}", ""])


# (input, new value, what the slot measures). From A=1 B=0 CIN=0: the two
# CIN edge pairs, then A's edges in every (B, CIN) state.
INITIAL = {"A": 1, "B": 0, "CIN": 0}
SEQUENCE = (
    ("CIN", 1, "cin_r10"), ("CIN", 0, "cin_f10"),
    ("B", 1, None), ("A", 0, None),
    ("CIN", 1, "cin_r01"), ("CIN", 0, "cin_f01"),
    ("A", 1, "a_r10"), ("A", 0, "a_f10"),
    ("CIN", 1, None), ("A", 1, "a_r11"), ("A", 0, "a_f11"),
    ("B", 0, None), ("A", 1, "a_r01"), ("A", 0, "a_f01"),
    ("CIN", 0, None), ("A", 1, "a_r00"), ("A", 0, "a_f00"),
)


def _states():
    v = dict(INITIAL)
    for pin, value, tag in SEQUENCE:
        v = {**v, pin: value}
        yield pin, tag, dict(v)


def _pwl(pin: str, vdd: float, ramp: float) -> str:
    level = INITIAL[pin]
    pts = [f"0 {level * vdd:g}"]
    for k, (p, value, _) in enumerate(SEQUENCE):
        if p == pin:
            t = START_NS + k * SLOT_NS
            pts += [f"{t:.6g}n {level * vdd:g}", f"{t + ramp:.6g}n {value * vdd:g}"]
            level = value
    return f"pwl({' '.join(pts)})"


def deck(batch: list[tuple[int, Sizing, int, float]], vdd: float, est: Estimate = ESTIMATE) -> str:
    """One transient of (key, sizing, drive, load pF) instances."""
    ramp = SLEW_NS / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
    stop = START_NS + len(SEQUENCE) * SLOT_NS
    mid = vdd / 2
    out = [f"* OVIS mirror adder sizing at {CORNER}", model_header(CORNER), f".option {OPTIONS}",
           f"va a 0 {_pwl('A', vdd, ramp)}", f"vb b 0 {_pwl('B', vdd, ramp)}"]
    meas = []
    for key, s, drive, load in batch:
        k = f"_{key}"
        nets = {"A": "a", "B": "b", "CIN": f"cin{k}", "COUT": f"cout{k}", "SUM": f"sum{k}",
                "VPWR": f"vp{k}", "VGND": "0", "VPB": f"vp{k}", "VNB": "0"}
        out += [subckt(s, f"fa{k}", drive, est),
                f"vcin{k} cin{k} 0 {_pwl('CIN', vdd, ramp)}", f"vp{k} vp{k} 0 {vdd:g}",
                f"x{k} " + " ".join(nets[p] for p in PORTS) + f" fa{k}",
                f"clc{k} cout{k} 0 {load:.6g}p", f"cls{k} sum{k} 0 {load:.6g}p"]
        for n, (pin, tag, v) in enumerate(_states()):
            t0, t1 = START_NS + n * SLOT_NS, START_NS + (n + 1) * SLOT_NS
            meas += [f".meas tran vc{n}{k} find v(cout{k}) at={t1 - 0.01:.6g}n",
                     f".meas tran vs{n}{k} find v(sum{k}) at={t1 - 0.01:.6g}n"]
            if tag is None:
                continue
            edge = "rise" if v[pin] else "fall"
            src = f"cin{k}" if pin == "CIN" else "a"
            if pin == "CIN":
                # COUT follows CIN (positive unate) in both side states.
                meas += [f".meas tran d{tag}{k} trig v({src}) val={mid:g} td={t0:.6g}n {edge}=1 "
                         f"targ v(cout{k}) val={mid:g} td={t0:.6g}n {edge}=1",
                         f".meas tran q{tag}{k} integ i(vp{k}) from={t0:.6g}n to={t1:.6g}n",
                         f".meas tran c{tag}{k} integ i(vcin{k}) from={t0:.6g}n to={t1:.6g}n"]
            else:
                meas.append(f".meas tran d{tag}{k} trig v({src}) val={mid:g} td={t0:.6g}n {edge}=1 "
                            f"targ v(sum{k}) val={mid:g} td={t0:.6g}n cross=1")
    return "\n".join(out + [f".tran 10p {stop:.6g}n 0 200p", *meas, ".end", ""])


@dataclass(frozen=True)
class Result:
    sizing: Sizing
    drive: int
    load_pf: float
    delay_ps: float          # worst CIN -> COUT
    rise_ps: float           # worst COUT rise / fall from CIN
    fall_ps: float
    energy_fj: float         # per CIN edge
    cin_ff: float
    sum_ps: float            # worst A -> SUM

    @property
    def pdp(self) -> float:
        """fJ x ns."""
        return self.energy_fj * self.delay_ps * 1e-3


def _results(batch, r: dict[str, float], vdd: float) -> list[Result]:
    out = []
    for key, s, drive, load in batch:
        k = f"_{key}"
        for n, (_, _, v) in enumerate(_states()):
            want = {"c": int(v["A"] + v["B"] + v["CIN"] >= 2), "s": (v["A"] + v["B"] + v["CIN"]) % 2}
            for o in "cs":
                got = r[f"v{o}{n}{k}"]
                if abs(got - want[o] * vdd) > 0.1 * vdd:
                    raise RuntimeError(f"candidate {key} {s}: slot {n} {v}: {'COUT' if o == 'c' else 'SUM'} "
                                       f"is {got:.3f} V, want {want[o]}")
        g = lambda name: r[f"{name}{k}"]  # noqa: E731
        cin = [f"cin_{e}{st}" for st in ("10", "01") for e in "rf"]
        q = sum(g(f"q{t}") for t in cin)
        out.append(Result(
            sizing=s, drive=drive, load_pf=load,
            delay_ps=max(g(f"d{t}") for t in cin) * 1e12,
            rise_ps=max(g(f"dcin_r{st}") for st in ("10", "01")) * 1e12,
            fall_ps=max(g(f"dcin_f{st}") for st in ("10", "01")) * 1e12,
            energy_fj=-vdd * q / len(cin) * 1e15,
            cin_ff=(abs(g("ccin_r01")) + abs(g("ccin_f01"))) / 2 / vdd * 1e15,
            sum_ps=max(g(f"da_{e}{bc}") for bc in ("00", "01", "10", "11") for e in "rf") * 1e12))
    return out


def run(points: list[tuple[Sizing, int, float]], workdir: Path = WORKDIR, tag: str = "sweep",
        est: Estimate = ESTIMATE) -> list[Result]:
    """Simulate (sizing, drive, load) points, PER_DECK to a deck, as many
    decks at once as the library's jobs (one thread each)."""
    from .library import jobs
    vdd = corner(CORNER).vdd
    keyed = [(i, s, d, cl) for i, (s, d, cl) in enumerate(points)]
    batches = [keyed[k:k + PER_DECK] for k in range(0, len(keyed), PER_DECK)]

    def one(j: int) -> list[Result]:
        r = simulate(deck(batches[j], vdd, est), workdir, f"{tag}_{j}")
        return _results(batches[j], r, vdd)

    with ThreadPoolExecutor(jobs()) as pool:
        return [x for part in pool.map(one, range(len(batches))) for x in part]


def fo4_load(drive: int = 1) -> tuple[str, float, float]:
    """(heaviest pin, its pF, FO4 load pF) of the kit fa at `drive`, from the kit's tt Liberty."""
    return fo4(kit_liberty(CORNER)["cells"][KIT_CELL.format(drive)], FANOUT)


# ---- the grid ------------------------------------------------------------

# Carry mirror n and p apart: with p held to its window, a narrower n
# balances COUT_N's edges (less drain on it) where a tied ratio cannot.
# No device below 0.65: a narrower diffusion takes one licon per contact
# (two need 2 x 0.17 + 0.19 + 2 x 0.06 = 0.65), and every node gets two.
CARRY_N = (0.65, 0.84, 1.00)
CARRY_P = (1.00, 1.40)
# The CIN devices as wide as the rest, or at the window.
CIN_WIDE = (1.00, 1.40)
# Sum mirror (branch n, p, three-stack n, p), p about 1.5 n so SUM's edges
# stay even: at the minimum, or as drawn so far (three-stack 1.5x wider for
# its third device). It sits on the carry path only as load on COUT_N.
SUM = {"small": (0.65, 0.65, 0.65, 1.00), "nominal": (0.65, 1.00, 0.95, 1.40)}
INVERTER = ((0.65, 1.00), (1.00, 1.40))
PLACEHOLDER = Sizing(0.65, 1.00, 0.65, 1.00, *SUM["nominal"], 0.65, 1.00)


def grid() -> list[Sizing]:
    out = []
    for cn, cp, wide, sm, (vn, vp) in itertools.product(CARRY_N, CARRY_P, (False, True), SUM, INVERTER):
        cin = CIN_WIDE if wide else (cn, cp)
        if wide and cin == (cn, cp):
            continue
        out.append(Sizing(cn, cp, *cin, *SUM[sm], vn, vp))
    return out


def sum_name(s: Sizing) -> str:
    return next(k for k, v in SUM.items() if v == (s.sum_n, s.sum_p, s.stack_n, s.stack_p))


def _row(i, x: Result, best: Result) -> str:
    s = x.sizing
    mark = " (chosen)" if s == best.sizing else " (placeholder)" if s == PLACEHOLDER else ""
    return (f"| {i} | {s.carry_n:.2f}/{s.carry_p:.2f} | {s.cin_n:.2f}/{s.cin_p:.2f} | {sum_name(s)} | "
            f"{s.inv_n:.2f}/{s.inv_p:.2f} | {x.delay_ps:.1f} | {x.rise_ps:.1f} / {x.fall_ps:.1f} | "
            f"{x.energy_fj:.2f} | {x.pdp:.3f}{mark} | {x.cin_ff:.2f} | {x.sum_ps:.1f} |")


HEAD = ("| {} | carry n/p | CIN n/p | sum mirror | inverter n/p | CIN->COUT ps | COUT rise / fall ps"
        " | energy fJ/edge | PDP fJ ns | CIN pin fF | A->SUM ps |\n"
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
CHOICES = {"carry n": ("carry_n",), "carry p": ("carry_p",), "CIN devices": ("cin_n", "cin_p"),
           "sum mirror": ("sum_n", "sum_p", "stack_n", "stack_p"), "inverters": ("inv_n", "inv_p")}


def _changed(a: Sizing, b: Sizing) -> list[str]:
    return [k for k, f in CHOICES.items() if any(getattr(a, x) != getattr(b, x) for x in f)]


# Why the chosen row wins, in words, for the sizing it was written for;
# the figures are the run's own, in the tables.
WHY_FOR = Sizing(0.65, 1.40, 1.00, 1.40, *SUM["small"], 1.00, 1.40)
WHY = (
    "Why: each load takes C VDD^2 / 2 per edge, about 70 % of the energy, so across the grid the"
    " energy moves far less than the delay (the spans above): the PDP is won on delay, and each width"
    " grows while it buys delay. The output inverters go to the window (1.00/1.40, the widest"
    " without fingers): they alone drive the FO4 load. The CIN devices go to the window too: CIN is the"
    " late signal, its devices are the only carry devices that switch on this path and they sit next to"
    " COUT_N; they add CIN pin capacitance, which the previous COUT of a chain drives, but a fifth of its"
    " FO4 load. The carry mirror's A and B pfets go to the window but their nfets stay at 0.65: COUT_N's"
    " rise through two pfets in series is the slow edge, and a narrower nfet takes drain off COUT_N"
    " until the two edges balance. The sum mirror is on this path only as load on COUT_N and as energy"
    " while SUM toggles, so it takes the small option, at the price of a slower A -> SUM (not the path a"
    " chain repeats). The lead over the runner-up is small; the sensitivity table shows whether it holds"
    " when the wiring and diffusion guesses move.")


def report(results: list[Result], drives: list[Result], sens: dict[Estimate, list[Result]],
           loads: dict[int, tuple[str, float, float]]) -> str:
    ranked = sorted(results, key=lambda x: x.pdp)
    best = ranked[0]
    s, e = best.sizing, ESTIMATE
    ref = next(x for x in results if x.sizing == PLACEHOLDER)
    pin, cap, load = loads[1]
    vdd = corner(CORNER).vdd
    kit_cin = kit_liberty(CORNER)["cells"][KIT_CELL.format(1)]["pins"]["CIN"]["capacitance"]
    pct = lambda a, b: 100.0 * (a / b - 1)  # noqa: E731
    near = [x for x in ranked if len(_changed(x.sizing, s)) == 1]
    held = [k for k, rs in sens.items() if min(rs, key=lambda x: x.pdp).sizing == s]
    lines = [
        "# Device sizes of the mirror full adder (ovis_fa)", "",
        "Made by the library build (ovis/sizing.py; alone: `python -m ovis.sizing OUT`); the widths in ovis/cells/fa.toml and",
        "cdl/ovis_fa_{1,2,4}.cdl are the chosen row.", "",
        "## Method", "",
        "- Objective: the lowest power-delay product on the CIN -> COUT path (the path a ripple chain repeats).",
        f"- Corner {CORNER} (the kit's transistor-only model subset, loaded as ovis/signoff/ngspice.py does);"
        f" input slew {SLEW_NS * 1e3:g} ps 20-80 %, a linear ramp over slew / 0.6 rail to rail.",
        f"- Load: {FANOUT} x the largest input pin capacitance of {KIT_CELL.format(1)} in the kit's"
        f" {CORNER} Liberty ({pin} = {cap:.6f} pF) = {load:.6f} pF, on COUT and on SUM.",
        "- Netlist: the hand schematic (cdl/ovis_fa_1.cdl) with, since the layout is not final, a fixed"
        f" estimate of wiring: {e.wire_ff:g} fF on COUT_N and SUM_N (each crosses the cell to the gates of"
        f" another stage), {e.series_ff:g} fF on each series node (diffusion and at most a short li1 link);"
        f" and of diffusion: every source and drain {e.diff_um:g} um deep (area W x {e.diff_um:g},"
        f" perimeter W + {2 * e.diff_um:g}), between a contacted end (0.29 um) and half a shared strip"
        " (0.185 um). The schematic models have no junction area otherwise, and wider would always be faster.",
        "- Delay: 50 %-50 %, CIN rising and falling, side states A=1 B=0 and A=0 B=1; the worst of the four.",
        f"- Energy per CIN edge: charge VPWR (and VPB) delivers over each edge's {SLOT_NS:g} ns window x VDD,"
        " rise plus fall in each side state (a full cycle), averaged over the four edges. It includes both"
        f" loads' C VDD^2 / 2 (SUM toggles with CIN): {load * vdd * vdd * 1e3:.1f} fJ, the same for every"
        " candidate.",
        "- PDP = worst delay x energy per edge (fJ x ns).",
        "- For information: CIN pin capacitance (CIN source charge over an edge / VDD, mean of both edges,"
        " A=0 B=1) and the worst A -> SUM delay over the four (B, CIN) states.",
        "- Grid: carry mirror A, B devices n in " + ", ".join(f"{n:.2f}" for n in CARRY_N) + ", p in "
        + ", ".join(f"{p:.2f}" for p in CARRY_P) +
        f"; CIN devices the same or {CIN_WIDE[0]:.2f}/{CIN_WIDE[1]:.2f}; sum mirror (branch n/p, three-stack"
        " n/p) " + "; ".join(f"{k} {v[0]:.2f}/{v[1]:.2f}, {v[2]:.2f}/{v[3]:.2f}" for k, v in SUM.items()) +
        "; output inverters (x1) " + ", ".join(f"{n:.2f}/{p:.2f}" for n, p in INVERTER) +
        f": {len(results)} candidates. L = {L_UM} um throughout; widths in um.", "",
        "## Candidates, by PDP", "",
        HEAD.format("#"), *(_row(i + 1, x, best) for i, x in enumerate(ranked)), "",
        "## Chosen", "",
        f"Carry mirror A, B devices n {s.carry_n:.2f} / p {s.carry_p:.2f}, CIN devices n {s.cin_n:.2f} /"
        f" p {s.cin_p:.2f}; sum mirror branch n {s.sum_n:.2f} / p {s.sum_p:.2f}, three-stack"
        f" n {s.stack_n:.2f} / p {s.stack_p:.2f}; output inverters n {s.inv_n:.2f} / p {s.inv_p:.2f} at x1."
        f" CIN -> COUT {best.delay_ps:.1f} ps worst, {best.energy_fj:.2f} fJ per edge, PDP {best.pdp:.3f} fJ ns;"
        f" CIN pin {best.cin_ff:.2f} fF (the kit fa_1's Liberty: {kit_cin * 1e3:.2f} fF); A -> SUM"
        f" {best.sum_ps:.1f} ps. Against the placeholder sizing (all 0.65/1.00, sum three-stack 0.95/1.40):"
        f" delay {pct(best.delay_ps, ref.delay_ps):+.1f} %, energy {pct(best.energy_fj, ref.energy_fj):+.1f} %,"
        f" PDP {pct(best.pdp, ref.pdp):+.1f} %. Across the grid: delay {min(x.delay_ps for x in results):.1f}"
        f" to {max(x.delay_ps for x in results):.1f} ps, energy {min(x.energy_fj for x in results):.2f}"
        f" to {max(x.energy_fj for x in results):.2f} fJ per edge.", "",
        WHY if s == WHY_FOR else f"The reasons were written for {WHY_FOR}; the sweep now picks another: revisit.",
        "", "The chosen row with one choice changed (PDP against the chosen):", "",
        HEAD.format("changed"),
        *(_row(", ".join(_changed(x.sizing, s)) + f" ({pct(x.pdp, best.pdp):+.1f} %)", x, best) for x in near), "",
        "## Sensitivity to the estimates", "",
        f"The sweep's best {TOP} (columns, in the sweep's order) rerun with other wiring and diffusion"
        " estimates: PDP fJ ns, rank under that estimate in brackets.", "",
        "| estimate | " + " | ".join(f"#{i + 1}" for i in range(TOP)) + " |",
        "| --- |" + " --- |" * TOP,
        *(f"| wire {k.wire_ff:g} fF, series {k.series_ff:g} fF, diffusion {k.diff_um:g} um | "
          + " | ".join(f"{x.pdp:.3f} ({sorted(rs, key=lambda y: y.pdp).index(x) + 1})" for x in rs) + " |"
          for k, rs in {ESTIMATE: ranked[:TOP], **sens}.items()), "",
        f"The chosen row stays first under {len(held)} of {len(sens)} other estimates"
        + "".join(f"; with wire {k.wire_ff:g} fF, series {k.series_ff:g} fF, diffusion {k.diff_um:g} um"
                  f" the sweep's #{rs.index(w) + 1} leads it by"
                  f" {pct(rs[0].pdp, w.pdp):.1f} %"
                  for k, rs in sens.items() if k not in held
                  for w in [min(rs, key=lambda x: x.pdp)]) + ".", "",
        "## Drives", "",
        "x2 and x4 scale the two output inverters only; both mirrors keep the x1 widths, so A, B and CIN"
        " load a chain the same at every drive. The chosen sizing at each drive (inverter fingers simulated"
        " as one device of the total width), loaded with the FO4 load of the kit fa of that drive:", "",
        "| drive | kit cell, FO4 load pF | CIN->COUT ps | COUT rise / fall ps | energy fJ/edge | PDP fJ ns"
        " | A->SUM ps |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *(f"| {x.drive} | {KIT_CELL.format(x.drive)}, {x.load_pf:.6f} | {x.delay_ps:.1f} |"
          f" {x.rise_ps:.1f} / {x.fall_ps:.1f} | {x.energy_fj:.2f} | {x.pdp:.3f} | {x.sum_ps:.1f} |" for x in drives),
        "",
        "The x1 carry mirror drives the larger inverters' gates, so COUT_N slows as the drive grows; the kit"
        " fa's FO4 load barely grows with its drive (its inputs stay alike). Against x1: "
        + "; ".join(f"x{x.drive} CIN -> COUT {pct(x.delay_ps, drives[0].delay_ps):+.1f} % at a load"
                    f" {pct(x.load_pf, drives[0].load_pf):+.1f} % larger" for x in drives[1:]) + ".",
        "",
    ]
    return "\n".join(lines)


def study(workdir: Path = WORKDIR) -> tuple:
    """The sweep, the sensitivity of its best few and the chosen sizing at
    each drive: what `report` takes."""
    loads = {d: fo4_load(d) for d in (1, 2, 4)}
    results = run([(s, 1, loads[1][2]) for s in grid()], workdir)
    top = [x.sizing for x in sorted(results, key=lambda x: x.pdp)[:TOP]]
    sens = {e: run([(s, 1, loads[1][2]) for s in top], workdir, tag=f"sens{i}", est=e)
            for i, e in enumerate(SENSITIVITY)}
    drives = run([(top[0], d, loads[d][2]) for d in (1, 2, 4)], workdir, tag="drives")
    return results, drives, sens, loads


def main(argv: list[str] | None = None) -> int:
    """`python -m ovis.sizing [OUT]`: the sweep's report into OUT (default
    build/reports; the library build makes it too, and `make views`
    publishes it)."""
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else ROOT / "build" / "reports"
    out.mkdir(parents=True, exist_ok=True)
    path = out / REPORT_NAME
    path.write_text(report(*study()))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
