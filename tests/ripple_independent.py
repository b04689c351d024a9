"""An independent bench for the ripple chain and the FO4 chain of
reports/ripple_fa.md (ovis/ripple.py), and the check of every bench figure
of that report against it.

Shared with ovis/ripple.py, on purpose, only what defines the experiment:
the extracted netlists (ripple.our_netlist / kit_netlist / kit_schematic
cut and extract them), the kit's transistor models, and the constants and
stimulus (ripple.random_vectors(), ripple.propagate_vectors(), T0_NS,
WINDOW_NS, SLEW_PS, SLEW_LO/HI, BITS, the port names, the mux load from the
kit Liberty). Nothing of the module's deck, runner, waveform reading or
arithmetic is used, nor ovis.bench.wave / ovis.bench.spice: the decks here
are written from scratch and run by the characterizer's runner
(ovis.signoff.ngspice.simulate, with its model_header and corner reading),
and every figure is an ngspice `.meas` (trig/targ at 50 % for delays, 20/80 %
for slews, integ of a source current for energies, avg of the supply current
before the first edge for leakage). One ngspice process at a time.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis import ripple   # the experiment's definition only (module doc)
from ovis.signoff.ngspice import corner as corner_of
from ovis.signoff.ngspice import model_header, simulate

# gmin: the default 1e-12 S per junction would pass pA, the size of the
# leakage figure; chgtol: the default 1e-14 C is more than a 2 fF SUM load
# holds; reltol 1e-4 keeps the steps short on the edges. klu: the solver the
# project's benches use now (SPARSE gives the same figures within 0.01 %,
# at twice the time). Max step 10 ps, half the module's 20 ps: the figures
# at 5, 10 and 20 ps agree within 0.015 % (FO4 input slews 0.05 %), so a
# finer step buys nothing and the coarser one would be the module's own.
OPTIONS = ".option gmin=1e-16 reltol=1e-4 chgtol=1e-19 abstol=1e-14 klu"
TSTEP_PS, TMAX_PS = 0.5, 10.0
# End-of-window reads of every output: this far before the next vector.
SETTLE_READ_NS = 0.01
# An output at its logic value sits within this fraction of VDD of its rail.
RAIL_FRACTION = 0.05
EDGES = ("rise", "fall")


class IndependentError(RuntimeError):
    """The independent bench could not give a number."""


# ---- netlist ---------------------------------------------------------------------------------

def subckt_line(netlist: Path, ports: tuple[str, ...]) -> tuple[str, list[str]]:
    """(name, ports as its .subckt line lists them) of the one subckt whose
    ports are `ports` in any order and case."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    seen = []
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            pins = [t for t in tok[2:] if "=" not in t]
            seen.append(tok[1])
            if sorted(p.upper() for p in pins) == sorted(p.upper() for p in ports):
                return tok[1], pins
    raise IndependentError(f"{netlist}: no .subckt with ports {' '.join(ports)} (subckts: {', '.join(seen)})")


def instance(tag: str, sub: tuple[str, list[str]], nets: dict[str, str]) -> str:
    name, pins = sub
    return f"x{tag} " + " ".join(nets[p.upper()] for p in pins) + f" {name}"


def ramp_ns() -> float:
    """Rail-to-rail time of a linear ramp whose SLEW_LO..SLEW_HI part takes SLEW_PS."""
    return ripple.SLEW_PS / (ripple.SLEW_HI - ripple.SLEW_LO) / 1e3


def source(name: str, node: str, levels: list[int], vdd: float, window: float) -> str:
    """Ideal source at levels[0] from t=0 (the operating point), moving to
    levels[k] by a linear ramp that starts at T0 + (k-1) window."""
    if len(set(levels)) == 1:
        return f"{name} {node} 0 dc {levels[0] * vdd:g}"
    pts = [f"0 {levels[0] * vdd:g}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = ripple.T0_NS + (k - 1) * window
            pts += [f"{t:.9g}n {levels[k - 1] * vdd:g}", f"{t + ramp_ns():.9g}n {levels[k] * vdd:g}"]
    return f"{name} {node} 0 pwl({' '.join(pts)})"


def logic(ab, cin: int) -> tuple[list[int], list[int]]:
    """(COUT_k, SUM_k) for bits (A_k, B_k) and a carry-in: what every
    output must read at the end of a window."""
    couts, sums = [], []
    for a, b in ab:
        sums.append((a + b + cin) % 2)
        cin = int(a + b + cin >= 2)
        couts.append(cin)
    return couts, sums


# ---- the chain -------------------------------------------------------------------------------

def chain_deck(netlist: Path, corner: str, vectors: list, mux_pf: float) -> tuple[list[str], dict]:
    """Four adders from one measured supply `vdd4`, the fifth (propagating,
    A=1, B=0, its own supply) on COUT3, every SUM on the mux load; A, B and
    CIN0 from ideal sources following `vectors`. Returns the netlist lines
    (no analysis) and {input source: levels}."""
    c = corner_of(corner)
    vdd, window = c.vdd, ripple.WINDOW_NS[c.process]
    sub = subckt_line(netlist, ripple.PORTS)
    lines = [f"* independent ripple chain: {sub[0]} x{ripple.BITS} + 1 at {corner}", model_header(corner),
             f'.include "{Path(netlist).resolve()}"', OPTIONS,
             f"vdd4 vdd4 0 dc {vdd:g}", f"vdd5 vdd5 0 dc {vdd:g}"]
    inputs = {}
    for k in range(ripple.BITS + 1):
        last = k == ripple.BITS
        nets = {"A": "vdd5" if last else f"a{k}", "B": "0" if last else f"b{k}",
                "CIN": "cin0" if k == 0 else f"c{k - 1}", "COUT": f"c{k}", "SUM": f"s{k}",
                "VPWR": "vdd5" if last else "vdd4", "VPB": "vdd5" if last else "vdd4", "VGND": "0", "VNB": "0"}
        lines.append(instance(str(k), sub, nets))
        lines.append(f"cmux{k} s{k} 0 {mux_pf:.9g}p")
        if not last:
            inputs[f"va{k}"] = (f"a{k}", [v[0][k][0] for v in vectors])
            inputs[f"vb{k}"] = (f"b{k}", [v[0][k][1] for v in vectors])
    inputs["vcin"] = ("cin0", [v[1] for v in vectors])
    lines += [source(s, node, lv, vdd, window) for s, (node, lv) in inputs.items()]
    return lines, {s: lv for s, (_, lv) in inputs.items()}


def end_reads(vectors: list, window: float) -> list[tuple[str, str, int]]:
    """(.meas line, its name, the logic value) for every output at the end of every window."""
    out = []
    for k, (ab, cin) in enumerate(vectors):
        t = ripple.T0_NS + k * window - SETTLE_READ_NS
        couts, sums = logic(ab, cin)
        for bit in range(ripple.BITS):
            for label, want in (("c", couts[bit]), ("s", sums[bit])):
                name = f"end_{label}{bit}_{k}"
                out.append((f".meas tran {name} find v({label}{bit}) at={t:.9g}n", name, want))
    return out


def run(lines: list[str], meas: list[str], stop_ns: float, workdir: Path, name: str) -> dict[str, float]:
    deck = lines + [f".tran {TSTEP_PS:g}p {stop_ns:.9g}n 0 {TMAX_PS:g}p", *meas, ".end", ""]
    return simulate("\n".join(deck), workdir, name)


def check_rails(r: dict, reads, vdd: float, what: str) -> None:
    for _, name, want in reads:
        v = r[name]
        if abs(v - want * vdd) > RAIL_FRACTION * vdd:
            raise IndependentError(f"{what}: {name} reads {v:.3g} V, not its logic value {want}")


@dataclass
class Adder:
    """One adder's chain at one corner: ps and fJ."""
    cout3: dict = field(default_factory=dict)        # CIN edge -> CIN0 -> COUT3
    sum3: dict = field(default_factory=dict)         # CIN edge -> CIN0 -> SUM3
    stages: dict = field(default_factory=dict)       # CIN edge -> [CIN0->COUT0, COUT0->COUT1, ...]
    energy: dict = field(default_factory=dict)       # CIN edge -> fJ over its window
    per_add: float = math.nan                        # fJ per random add
    pins_per_add: float = math.nan                   # fJ per random add into rising input pins
    leak: float = math.nan                           # fJ per window, propagate state, CIN = 0


def adder(netlist: Path, corner: str, mux_pf: float, workdir: Path) -> Adder:
    """Delays and energies of the propagate run and the random run."""
    c = corner_of(corner)
    vdd, window, half = c.vdd, ripple.WINDOW_NS[c.process], f"{c.vdd / 2:.9g}"
    out = Adder()
    what = f"{Path(netlist).name} at {corner}"

    # propagate run: CIN 0 -> 1 -> 0, A=1, B=0 in every bit
    vectors = ripple.propagate_vectors()
    lines, _ = chain_deck(netlist, corner, vectors, mux_pf)
    meas, reads = [], end_reads(vectors, window)
    edges = {}
    for k in range(1, len(vectors)):
        if vectors[k][0] != vectors[k - 1][0] or vectors[k][1] == vectors[k - 1][1]:
            raise IndependentError("a propagate run must change CIN alone between windows")
        e = "rise" if vectors[k][1] > vectors[k - 1][1] else "fall"
        o = "fall" if e == "rise" else "rise"              # SUM = !CIN when the bit propagates
        t0 = ripple.T0_NS + (k - 1) * window
        edges[e] = t0
        trig = f"trig v(cin0) val={half} td={t0:.9g}n {e}=1"
        meas += [f".meas tran cout3_{e} {trig} targ v(c{ripple.BITS - 1}) val={half} td={t0:.9g}n {e}=1",
                 f".meas tran sum3_{e} {trig} targ v(s{ripple.BITS - 1}) val={half} td={t0:.9g}n {o}=1",
                 f".meas tran q_{e} integ i(vdd4) from={t0:.9g}n to={t0 + window:.9g}n"]
        for bit in range(ripple.BITS):
            node = "cin0" if bit == 0 else f"c{bit - 1}"
            meas.append(f".meas tran stage{bit}_{e} trig v({node}) val={half} td={t0:.9g}n {e}=1 "
                        f"targ v(c{bit}) val={half} td={t0:.9g}n {e}=1")
        # when each COUT and SUM3 cross: the carry must ripple inside the window
        meas += [f".meas tran t_c{bit}_{e} when v(c{bit})={half} td={t0:.9g}n {e}=1" for bit in range(ripple.BITS)]
        meas.append(f".meas tran t_s3_{e} when v(s{ripple.BITS - 1})={half} td={t0:.9g}n {o}=1")
    # the operating point holds until T0: its supply current is the leakage
    meas.append(f".meas tran i_leak avg i(vdd4) from={ripple.T0_NS / 4:.9g}n to={ripple.T0_NS * 3 / 4:.9g}n")
    meas += [m for m, _, _ in reads]
    r = run(lines, meas, ripple.T0_NS + (len(vectors) - 1) * window, workdir, "propagate")
    check_rails(r, reads, vdd, what)
    for e, t0 in edges.items():
        times = [r[f"t_c{bit}_{e}"] * 1e9 for bit in range(ripple.BITS)]
        t_s3 = r[f"t_s3_{e}"] * 1e9
        if not (t0 < times[0] and all(a < b for a, b in zip(times, times[1:])) and times[-1] < t0 + window
                and times[-2] < t_s3 < t0 + window):
            raise IndependentError(f"{what}: CIN {e}: the carry did not ripple in bit order inside the window "
                                   f"(COUT crossings {times} ns, SUM3 {t_s3} ns, window from {t0} ns)")
        out.cout3[e] = r[f"cout3_{e}"] * 1e12
        out.sum3[e] = r[f"sum3_{e}"] * 1e12
        out.stages[e] = [r[f"stage{bit}_{e}"] * 1e12 for bit in range(ripple.BITS)]
        # A s = C, fJ = V C 1e15; ngspice reads a source's current into its + node, so a supply's is negative
        out.energy[e] = -vdd * r[f"q_{e}"] * 1e15
    out.leak = -vdd * r["i_leak"] * window * 1e-9 * 1e15

    # random run: each vector a window, one add per window after the first
    vectors = ripple.random_vectors()
    adds = len(vectors) - 1
    lines, inputs = chain_deck(netlist, corner, vectors, mux_pf)
    reads = end_reads(vectors, window)
    t_end = ripple.T0_NS + adds * window
    meas = [f".meas tran q_all integ i(vdd4) from={ripple.T0_NS:.9g}n to={t_end:.9g}n"]
    pins = []
    for k in range(1, len(vectors)):
        t0 = ripple.T0_NS + (k - 1) * window
        for s, lv in inputs.items():
            if lv[k] > lv[k - 1]:
                pins.append(f"qin_{s}_{k}")
                meas.append(f".meas tran {pins[-1]} integ i({s}) from={t0:.9g}n to={t0 + window:.9g}n")
    meas += [m for m, _, _ in reads]
    r = run(lines, meas, t_end, workdir, "random")
    check_rails(r, reads, vdd, what)
    out.per_add = -vdd * r["q_all"] * 1e15 / adds
    out.pins_per_add = sum(-vdd * r[p] * 1e15 for p in pins) / adds
    return out


# ---- FO4 -------------------------------------------------------------------------------------

FO4_FANOUT = 4


def fo4(inv_netlist: Path, workdir: Path, corner: str = ripple.FO4_CORNER) -> dict:
    """Three inverters in a row, each driving four (the next and three
    dummies), the first from a SLEW_PS ramp up and back down; the middle
    stage's delays (named by its output edge), their mean, and its input's
    20-80 % slew at each output edge (ps)."""
    c = corner_of(corner)
    vdd, window = c.vdd, ripple.WINDOW_NS[c.process]
    sub = subckt_line(inv_netlist, ("A", "Y", "VGND", "VNB", "VPB", "VPWR"))
    lines = [f"* independent FO4: {sub[0]} at {corner}", model_header(corner),
             f'.include "{Path(inv_netlist).resolve()}"', OPTIONS, f"vdd vdd 0 dc {vdd:g}",
             source("vin", "n0", [0, 1, 0], vdd, window)]
    def inv(tag: str, a: str, y: str) -> str:
        return instance(tag, sub, {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"})

    for s in (1, 2, 3):
        lines.append(inv(f"s{s}", f"n{s - 1}", f"n{s}"))
        # the next stage is one of the four loads; the last stage drives four dummies
        dummies = FO4_FANOUT - 1 if s < 3 else FO4_FANOUT
        lines += [inv(f"d{s}_{d}", f"n{s}", f"dummy{s}_{d}") for d in range(dummies)]
    meas = []
    lo, hi, half = (f"{x * vdd:.9g}" for x in (ripple.SLEW_LO, ripple.SLEW_HI, 0.5))
    for k, out_edge in ((1, "rise"), (2, "fall")):   # n0 rises in window 1: n1 falls, n2 rises
        t0 = ripple.T0_NS + (k - 1) * window
        in_edge = "fall" if out_edge == "rise" else "rise"
        first, second = (hi, lo) if in_edge == "fall" else (lo, hi)
        meas += [f".meas tran d_{out_edge} trig v(n1) val={half} td={t0:.9g}n {in_edge}=1 "
                 f"targ v(n2) val={half} td={t0:.9g}n {out_edge}=1",
                 f".meas tran s_{out_edge} trig v(n1) val={first} td={t0:.9g}n {in_edge}=1 "
                 f"targ v(n1) val={second} td={t0:.9g}n {in_edge}=1"]
    r = run(lines, meas, ripple.T0_NS + 2 * window, workdir, "fo4")
    out = {e: r[f"d_{e}"] * 1e12 for e in EDGES}
    out.update({f"in_slew_{e}": r[f"s_{e}"] * 1e12 for e in EDGES})
    out["mean"] = (out["rise"] + out["fall"]) / 2
    return out


# ---- everything the report simulates ---------------------------------------------------------

@dataclass
class Bench:
    ours: dict = field(default_factory=dict)          # corner -> Adder
    kit: dict = field(default_factory=dict)
    fo4_extraction: dict = field(default_factory=dict)
    fo4_schematic: dict = field(default_factory=dict)


def mux_pf(corner: str) -> float:
    """The SUM load, as the experiment defines it: the larger data-input
    `capacitance` of the kit's mux2_1 at the corner (pF)."""
    from ovis.reports import kit_liberty
    pins = kit_liberty(corner)["cells"][ripple.KIT_MUX]["pins"]
    return max(pins[p]["capacitance"] for p in ripple.MUX_PINS)


def bench(work: Path, ours: Path, kit_fa: Path, kit_inv: Path, kit_inv_schematic: Path,
          corners=ripple.CORNERS) -> Bench:
    work = Path(work)
    b = Bench()
    for c in corners:
        b.ours[c] = adder(ours, c, mux_pf(c), work / c / "ours")
        b.kit[c] = adder(kit_fa, c, mux_pf(c), work / c / "kit")
    b.fo4_extraction = fo4(kit_inv, work / "fo4_extraction")
    b.fo4_schematic = fo4(kit_inv_schematic, work / "fo4_schematic")
    return b


# ---- the committed report against the independent bench --------------------------------------

OURS_BENCH, OURS_LIB, KIT_BENCH = "ours (bench)", "ours (Liberty)", f"{ripple.KIT_FA} (bench)"
PRINTED_UNITS = 1.5
PATHS = {"CIN->COUT3": "cout3", "CIN->SUM3": "sum3"}


@dataclass
class Figure:
    """One bench figure of the report beside its independent value."""
    where: str                  # corner | column | row (or sentence)
    unit: str
    independent: float
    allowed: float              # from the tolerance of its kind, in the figure's unit
    committed: str | None       # as printed; None: not where the report should hold it
    problem: str | None = None  # why the figure cannot be compared at all

    def printed_room(self) -> float:
        """One and a half units of the printed last digit: half a unit of
        the report's own rounding, and one unit that `make views` lets a
        committed report keep when a fresh build moves its decimals by no
        more (ovis.publish.last_digit_only)."""
        if self.committed is None or "." not in self.committed:
            return PRINTED_UNITS
        return PRINTED_UNITS * 10 ** -len(self.committed.split(".")[1])

    def failure(self) -> str | None:
        if self.problem:
            return f"{self.where}: {self.problem}"
        if self.committed is None:
            return f"{self.where}: not found in the report (independent {self.independent:.6g} {self.unit})"
        c = float(self.committed)
        room = self.allowed + self.printed_room() * (1 + 1e-9)
        if abs(c - self.independent) <= room:
            return None
        rel = f"{100 * (c / self.independent - 1):+.1f} %, " if self.independent and self.unit != "%" else ""
        return (f"{self.where}: committed {self.committed} {self.unit}, independent {self.independent:.6g} "
                f"{self.unit} ({rel}off by {abs(c - self.independent):.4g}, allowed {room:.4g})")


def _sections(text: str) -> dict[str, list[str]]:
    out, name = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            out[name] = []
        elif name is not None:
            out[name].append(line)
    return out


def _table(lines: list[str]) -> dict[str, list[str]]:
    """Row label -> cells after the label, of the section's table."""
    rows = {}
    for line in lines:
        if line.startswith("| ") and line.rstrip().endswith("|") and not line.startswith("| ---"):
            cells = [c.strip() for c in line.strip()[1:-1].split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def _numbers(cell: str | None, unit: str) -> list[str]:
    if cell is None:
        return []
    return re.findall(rf"(-?\d+(?:\.\d+)?) {re.escape(unit)}(?![\w.])", cell)


def _pct(a: float, b: float) -> float:
    return 100 * (a / b - 1)


def figures(text: str, b: Bench, tol: dict) -> list[Figure]:
    """Every bench-simulated figure of the report `text`, each beside its
    value from the independent bench `b`. `tol`: relative tolerance per
    kind, "delay" (delays and slews), "energy" and "leakage". A ratio of
    two figures is allowed the sum of its parts' tolerances; a percentage
    of a ratio r, 100 r (tolerance of r) points. A figure the report should
    hold and does not is a Figure with committed None."""
    td, te, tl = tol["delay"], tol["energy"], tol["leakage"]
    sec = _sections(text)
    figs: list[Figure] = []

    def fig(where, unit, value, rel, printed, points=None):
        figs.append(Figure(where, unit, value, rel * abs(value) if points is None else points, printed))

    def first(found: list[str], k: int = 0) -> str | None:
        return found[k] if len(found) > k else None

    # FO4 on the bench: inv_1's extraction (the yardstick of every bench delay) and its SPICE netlist
    fo4_rows = _table(sec.get("FO4", []))
    for label, f in (("bench, inv_1 extraction", b.fo4_extraction),
                     ("bench, inv_1 kit SPICE netlist (no layout parasitics)", b.fo4_schematic)):
        cells = fo4_rows.get(label, [None] * 4)
        for col, key in ((0, "rise"), (1, "fall"), (2, "mean")):
            fig(f"FO4 | {label} | {key}", "ps", f[key], td, first(_numbers(cells[col], "ps")))
        slews = _numbers(cells[3], "ps")
        fig(f"FO4 | {label} | input slew at output rise", "ps", f["in_slew_rise"], td, first(slews, 0))
        fig(f"FO4 | {label} | input slew at output fall", "ps", f["in_slew_fall"], td, first(slews, 1))
    fo4 = b.fo4_extraction["mean"]

    for corner in b.ours:
        lines = sec.get(corner, [])
        body = "\n".join(lines)
        m = re.search(r"the bench FO4 on the extraction, (\d+\.\d+) ps", body)
        fig(f"{corner} | SUM load sentence | bench FO4", "ps", fo4, td, m and m.group(1))
        rows = _table(lines)
        head = rows.get("figure", [])
        col = {name: head.index(name) if name in head else None for name in (OURS_BENCH, OURS_LIB, KIT_BENCH)}

        def cell(row: str, name: str) -> str | None:
            cells, k = rows.get(row), col[name]
            return cells[k] if cells is not None and k is not None and k < len(cells) else None

        checked = {"figure"}
        for name, r in ((OURS_BENCH, b.ours[corner]), (KIT_BENCH, b.kit[corner])):
            where = f"{corner} | {name} |"
            for path, key in PATHS.items():
                d = getattr(r, key)
                for e, value in (("rise", d["rise"]), ("fall", d["fall"]), ("worst", max(d.values()))):
                    row = f"{path} {e}"
                    checked.add(row)
                    c = cell(row, name)
                    fig(f"{where} {row}", "ps", value, td, first(_numbers(c, "ps")))
                    fig(f"{where} {row} in FO4", "FO4", value / fo4, 2 * td, first(_numbers(c, "FO4")))
            for e in ("rise", "fall"):
                row = f"energy, CIN {e}"
                fig(f"{where} {row}", "fJ", r.energy[e], te, first(_numbers(cell(row, name), "fJ")))
            mean = (r.energy["rise"] + r.energy["fall"]) / 2
            fig(f"{where} energy, CIN edge mean", "fJ", mean, te,
                first(_numbers(cell("energy, CIN edge mean", name), "fJ")))
            fig(f"{where} energy per random add", "fJ", r.per_add, te,
                first(_numbers(cell("energy per random add", name), "fJ")))
            fig(f"{where} input pins per random add", "fJ", r.pins_per_add, te,
                first(_numbers(cell("input pins per random add", name), "fJ")))
            row = "worst CIN->COUT3 x energy per add"
            fig(f"{where} {row}", "fJ.ns", max(r.cout3.values()) * r.per_add / 1e3, td + te,
                first(_numbers(cell(row, name), "fJ.ns")))
        checked |= {"energy, CIN rise", "energy, CIN fall", "energy, CIN edge mean", "energy per random add",
                    "input pins per random add", "worst CIN->COUT3 x energy per add"}
        # our Liberty's delays are given in the bench FO4 too: the Liberty's ps over the bench's FO4
        for path in PATHS:
            for e in ("rise", "fall", "worst"):
                c = cell(f"{path} {e}", OURS_LIB)
                ps = _numbers(c, "ps")
                if ps:
                    fig(f"{corner} | {OURS_LIB} | {path} {e} in FO4", "FO4", float(ps[0]) / fo4, td,
                        first(_numbers(c, "FO4")))
        for row in rows:
            if row not in checked:
                figs.append(Figure(f"{corner} | {row}", "", math.nan, 0, None,
                                   "a table row this check does not know: its figures are not re-derived"))
        m = re.search(r"^Carry stages on a rising CIN[^:]*: ours ([^;]+); kit (.+?)\.?$", body, re.M)
        for who, r, k in (("ours", b.ours[corner], 1), ("kit", b.kit[corner], 2)):
            printed = [x.strip() for x in m.group(k).split("/")] if m else []
            for bit, value in enumerate(r.stages["rise"]):
                stage = f"{'CIN0' if bit == 0 else f'COUT{bit - 1}'}->COUT{bit}"
                fig(f"{corner} | carry stages, {who} | {stage} on a rising CIN", "ps", value, td,
                    printed[bit] if bit < len(printed) else None)

    notes = "\n".join(sec.get("Notes", []))
    m = re.search(r"SPICE netlist of inv_1 gives (\d+\.\d+) ps .*? layout (\d+\.\d+) ps \(([-+]\d+) %\)", notes)
    fs, fx = b.fo4_schematic["mean"], fo4
    fig("Notes | FO4 sentence | inv_1 kit SPICE netlist", "ps", fs, td, m and m.group(1))
    fig("Notes | FO4 sentence | inv_1 extraction", "ps", fx, td, m and m.group(2))
    fig("Notes | FO4 sentence | extraction over SPICE netlist", "%", _pct(fx, fs), 0, m and m.group(3),
        points=100 * fx / fs * 2 * td)
    for corner in b.ours:
        m = re.search(rf"{re.escape(corner)} \([\d.]+ ns\) ours (\d+(?:\.\d+)?) aJ, kit (\d+(?:\.\d+)?) aJ", notes)
        for who, r, k in (("ours", b.ours[corner], 1), ("kit", b.kit[corner], 2)):
            fig(f"Notes | leakage per window | {corner} {who}", "aJ", r.leak * 1e3, tl, m and m.group(k))

    claim = "\n".join(sec.get(next((s for s in sec if s.startswith("The paper's claim")), ""), []))
    for corner in b.ours:
        o, k = b.ours[corner], b.kit[corner]
        m = re.search(rf"^- {re.escape(corner)}: our 4-bit ripple takes (\d+\.\d+) fJ per add against "
                      r"(\d+\.\d+) fJ for four kit fa_1 \(([-+]\d+) %\), worst CIN->COUT3 (\d+\.\d+) ps against "
                      r"(\d+\.\d+) ps \(([-+]\d+) %\), product ([-+]\d+) %; input pins (\d+\.\d+) against "
                      r"(\d+\.\d+) fJ per add\.$", claim, re.M)
        g = (lambda i: m.group(i)) if m else (lambda i: None)
        where = f"{corner} | Measured here |"
        do, dk = max(o.cout3.values()), max(k.cout3.values())
        fig(f"{where} ours energy per add", "fJ", o.per_add, te, g(1))
        fig(f"{where} kit energy per add", "fJ", k.per_add, te, g(2))
        fig(f"{where} energy per add, ours against kit", "%", _pct(o.per_add, k.per_add), 0, g(3),
            points=100 * o.per_add / k.per_add * 2 * te)
        fig(f"{where} ours worst CIN->COUT3", "ps", do, td, g(4))
        fig(f"{where} kit worst CIN->COUT3", "ps", dk, td, g(5))
        fig(f"{where} worst CIN->COUT3, ours against kit", "%", _pct(do, dk), 0, g(6), points=100 * do / dk * 2 * td)
        ratio = (do * o.per_add) / (dk * k.per_add)
        fig(f"{where} product, ours against kit", "%", 100 * (ratio - 1), 0, g(7), points=100 * ratio * 2 * (td + te))
        fig(f"{where} ours input pins per add", "fJ", o.pins_per_add, te, g(8))
        fig(f"{where} kit input pins per add", "fJ", k.pins_per_add, te, g(9))
    return figs


def failures(text: str, b: Bench, tol: dict) -> list[str]:
    """One line per figure of the report off its independent value."""
    return [f for f in (x.failure() for x in figures(text, b, tol)) if f]


def agreement(text: str, b: Bench, tol: dict) -> str:
    """Every figure beside its independent value and their difference: what
    the tolerances were set from (the tests print it)."""
    out = []
    for f in figures(text, b, tol):
        if f.problem or f.committed is None:
            out.append(f"{f.where}: {f.problem or 'not found'}")
            continue
        c = float(f.committed)
        diff = (f"{c - f.independent:+.3f} points" if f.unit == "%" else
                f"{100 * (c / f.independent - 1):+.3f} %" if f.independent else f"{c - f.independent:+.3g}")
        out.append(f"{f.where}: {f.committed} {f.unit} against {f.independent:.6g} ({diff}, "
                   f"allowed {f.allowed + f.printed_room():.4g})")
    return "\n".join(out)


def to_json(b: Bench) -> str:
    import json
    from dataclasses import asdict
    return json.dumps(asdict(b), indent=1)


def from_json(text: str) -> Bench:
    import json
    d = json.loads(text)
    return Bench({c: Adder(**v) for c, v in d["ours"].items()}, {c: Adder(**v) for c, v in d["kit"].items()},
                 d["fo4_extraction"], d["fo4_schematic"])
