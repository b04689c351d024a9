"""Stimulus and measurement: input edges on one pin with the other inputs
held, and DC states for leakage.

Every probe is its own instance of the cell with its own supply source
(VPWR and VPB, the supply a tap ties them to), input ramp and load, all in
one transient: input rises at T0, falls one window later. Every output of
the instance carries the probe's load (the Liberty contract: a table point's
load sits on every output). A window lasts the longest ramp plus SETTLE_NS;
each probe's outputs must be at a rail at both ends of its windows, else
the probe reports a problem instead of numbers.

Thresholds come from the Liberty being checked. A table's slew S (library
units) is a threshold-to-threshold time S * slew_derate_from_library of a
linear ramp; measured output transitions are divided by the derate.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ovis.description import PREFIX

from . import wave
from .logic import State
from .spice import BenchError, Corner, model_lines, run_deck, subckt_ports

T0_NS = 0.2
SETTLE_NS = 12.0
# Settled: within this fraction of VDD of a rail at both ends of a window.
RAIL = 0.02
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
# gmin: ngspice's 1e-12 S across every junction is itself pA, the size of
# a leakage state. chgtol: the default 1e-14 C is more than a 0.5 fF load
# holds; reltol 1e-4 keeps the steps on small loads short. tmax keeps the
# quiet parts of the window from being stepped over. klu: ngspice's KLU
# solver, 2.5-3x faster than its default SPARSE 1.3 on the full adder's
# decks, each figure within the bench's tolerances of the same decks on
# SPARSE; every figure the bench reports is made with it.
OPTIONS = ".option gmin=1e-16 reltol=1e-4 chgtol=1e-19 abstol=1e-14 klu"
TRAN = "tran 0.5p {stop:.6g}n 0 {tmax:.6g}p"
TMAX_PS = 20.0
PROBES_PER_DECK = 8

THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                   "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


@dataclass(frozen=True)
class Thresholds:
    pct: dict            # attribute -> value, THRESHOLD_ATTRS

    @classmethod
    def from_library(cls, attrs: dict) -> "Thresholds":
        missing = [a for a in THRESHOLD_ATTRS if a not in attrs]
        if missing:
            raise BenchError(f"Liberty lacks library attribute(s) {', '.join(missing)}: "
                             "the bench takes its thresholds from them")
        return cls({a: float(attrs[a]) for a in THRESHOLD_ATTRS})

    def delay_level(self, io: str, rising: bool) -> float:
        return self.pct[f"{io}_threshold_pct_{'rise' if rising else 'fall'}"] / 100

    def slew_levels(self, rising: bool) -> tuple[float, float]:
        e = "rise" if rising else "fall"
        return self.pct[f"slew_lower_threshold_pct_{e}"] / 100, self.pct[f"slew_upper_threshold_pct_{e}"] / 100

    def ramp(self, slew: float, rising: bool) -> float:
        """Rail-to-rail time of a linear ramp whose table slew is `slew`."""
        lo, hi = self.slew_levels(rising)
        return slew * self.pct["slew_derate_from_library"] / (hi - lo)


@dataclass(frozen=True)
class Probe:
    pin: str
    side: State
    slew: float     # ns
    load: float     # pF


@dataclass
class Swing:
    """What one output did over one input edge's window."""
    rising: bool | None        # None: the output stayed where it was
    delay: float | None        # ns
    transition: float | None   # ns, library units


@dataclass
class Edge:
    input_rising: bool
    swings: dict               # output -> Swing
    energy: float              # pJ drawn from VPWR+VPB over the window
    charge: float              # pC pushed into the pin by its driver over the window
    problem: str | None = None


@dataclass
class Run:
    vdd: float
    edges: dict                # Probe -> (Edge for input rise, Edge for input fall)
    leakage: dict              # State (all inputs) -> nW


def _ports(netlist: Path, subckt: str, cell) -> list[str]:
    """The subckt's ports, in the order its line gives them (the instance
    line follows it, each place wired by the port's name). A library cell's
    (named with the library's prefix) must be its description's ports,
    `cell.ports`, in any order (an extracted line follows the GDS's label
    order); a kit cell, here only to be compared with, has the kit's pin
    names in any case, taken by name."""
    ports = subckt_ports(netlist, subckt)
    if subckt.startswith(f"{PREFIX}_"):
        if sorted(ports) != sorted(cell.ports):
            raise BenchError(f"{netlist}: .subckt {subckt} ports {' '.join(ports)} are not the cell's "
                             f"ports {' '.join(cell.ports)}")
        return list(ports)
    need = {p.upper(): p for p in (*cell.inputs, *cell.outputs, *SUPPLIES)}
    got = [p.upper() for p in ports]
    if sorted(got) != sorted(need):
        raise BenchError(f"{netlist}: .subckt {subckt} ports {ports} are not the cell's "
                         f"{sorted(need.values())}")
    return [need[p] for p in got]


def run_probes(cell, subckt: str, netlist: Path, corner: Corner, th: Thresholds, probes: list[Probe],
               states: list[dict], workdir: Path, name: str) -> Run:
    """Simulate every probe (both edges) and every DC state: the probes a few
    to a deck, all with one window, the states in a deck of their own."""
    vdd = corner.vdd
    order = _ports(netlist, subckt, cell)
    outs = cell.outputs
    probes = list(dict.fromkeys(probes))
    ramps = [max(th.ramp(p.slew, True), th.ramp(p.slew, False)) for p in probes] or [0.0]
    window = max(ramps) + SETTLE_NS
    t_rise, t_fall = T0_NS, T0_NS + window
    stop = T0_NS + 2 * window
    lines = [f"* OVIS bench: {subckt} at {corner.name}", *model_lines(corner),
             f'.include "{Path(netlist).resolve()}"', OPTIONS, f"vhi hi 0 {vdd:g}"]
    n_head = len(lines)

    def inst(tag: str, nets: dict) -> str:
        return f"x{tag} " + " ".join(nets[p] for p in order) + f" {subckt}"

    tran = []
    for k, p in enumerate(probes):
        r, f = th.ramp(p.slew, True), th.ramp(p.slew, False)
        nets = {q: ("hi" if v else "0") for q, v in p.side}
        nets.update({p.pin: f"in{k}", "VPWR": f"vp{k}", "VPB": f"vp{k}", "VGND": "0", "VNB": "0"})
        nets.update({o: f"y{n}_{k}" for n, o in enumerate(outs)})
        lines += [f"vp{k} vp{k} 0 {vdd:g}",
                  f"vin{k} in{k} 0 pwl(0 0 {t_rise:.9g}n 0 {t_rise + r:.9g}n {vdd:g} "
                  f"{t_fall:.9g}n {vdd:g} {t_fall + f:.9g}n 0)",
                  inst(f"p{k}", nets), *[f"cl{n}_{k} y{n}_{k} 0 {p.load:.9g}p" for n in range(len(outs))]]
        tran += [f"v(in{k})", *[f"v(y{n}_{k})" for n in range(len(outs))], f"i(vp{k})", f"i(vin{k})"]
    dc = []
    for m, v in enumerate(states):
        nets = {q: ("hi" if x else "0") for q, x in v.items()}
        nets.update({"VPWR": f"vl{m}", "VPB": f"vl{m}", "VGND": "0", "VNB": "0"})
        nets.update({o: f"y{n}_l{m}" for n, o in enumerate(outs)})
        lines += [f"vl{m} vl{m} 0 {vdd:g}", inst(f"l{m}", nets)]
        dc.append(f"i(vl{m})")
    # Probes run PROBES_PER_DECK to a deck (one deck of all steps every probe at
    # the pace of the fastest edge anywhere); every deck has the same window,
    # so the split changes no number. The DC states run in a deck of their own.
    head, body = lines[:n_head], lines[n_head:]
    per = 3 + len(outs)                       # lines (and waveforms) per probe above
    n_probe = len(probes)
    probe_lines, state_lines = body[:per * n_probe], body[per * n_probe:]
    dcv, _ = run_deck("\n".join(head + state_lines), workdir, f"{name}_dc", dc, [], "") if dc else ({}, {})
    out = Run(vdd=vdd, edges={}, leakage={})
    for m, v in enumerate(states):
        # a supply delivering current reads negative
        out.leakage[tuple(v.items())] = -vdd * dcv[f"i(vl{m})"] * 1e9
    for k0 in range(0, n_probe, PROBES_PER_DECK):
        ks = range(k0, min(k0 + PROBES_PER_DECK, n_probe))
        deck = head + [x for k in ks for x in probe_lines[per * k:per * (k + 1)]]
        _, w = run_deck("\n".join(deck), workdir, f"{name}_{k0 // PROBES_PER_DECK}", [],
                        [x for k in ks for x in tran[per * k:per * (k + 1)]], TRAN.format(stop=stop, tmax=TMAX_PS))
        t = w["time"] * 1e9
        for k in ks:
            p = probes[k]
            out.edges[p] = tuple(_edge(t, w, k, outs, rising, t0, window, vdd, th)
                                 for rising, t0 in ((True, t_rise), (False, t_fall)))
    return out


def _edge(t, w, k: int, outs, rising: bool, t0: float, window: float, vdd: float, th: Thresholds) -> Edge:
    vin = w[f"v(in{k})"]
    end = t0 + window
    # ns * A = nC; energy in pJ = V * nC * 1e3, charge in pC = nC * 1e3
    energy = -vdd * wave.integral(t, w[f"i(vp{k})"], t0, end) * 1e3
    charge = -wave.integral(t, w[f"i(vin{k})"], t0, end) * 1e3
    edge = Edge(rising, {}, energy, charge)
    for n, o in enumerate(outs):
        vy = w[f"v(y{n}_{k})"]
        y0, y1 = wave.at(t, vy, t0), wave.at(t, vy, end)
        for label, y in (("start", y0), ("end", y1)):
            if min(abs(y), abs(y - vdd)) > RAIL * vdd:
                edge.problem = f"output {o} at {y:.3g} V at the window's {label}, not at a rail"
                return edge
        if abs(y1 - y0) < vdd / 2:
            edge.swings[o] = Swing(None, None, None)
            continue
        out_rising = y1 > y0
        t_in = wave.crossing(t, vin, th.delay_level("input", rising) * vdd, rising, t0, end)
        t_out = wave.crossing(t, vy, th.delay_level("output", out_rising) * vdd, out_rising, t0, end)
        lo, hi = th.slew_levels(out_rising)
        first, second = (lo, hi) if out_rising else (hi, lo)
        t_a = wave.crossing(t, vy, first * vdd, out_rising, t0, end)
        t_b = wave.crossing(t, vy, second * vdd, out_rising, t0, end)
        if None in (t_in, t_out, t_a, t_b):
            edge.problem = f"a threshold crossing of {o} is missing"
            return edge
        edge.swings[o] = Swing(out_rising, t_out - t_in, (t_b - t_a) / th.pct["slew_derate_from_library"])
    return edge
