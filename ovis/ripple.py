"""A 4-bit ripple chain of the x1 full adder beside the kit's fa_1
(issue 7, item 3): CIN -> COUT3 and CIN -> SUM3 delay and energy per add at
tt and ss, in ps and in FO4. Reported, not passed or failed.

Method (the report repeats it):

* Chain. Four adders; CIN of bit 0 is a linear ramp of 50 ps 20-80 % slew
  (rail to rail 50/0.6 ps) from an ideal source; COUT of bit k drives CIN of
  bit k+1; COUT3 drives the CIN of a fifth adder (the next block's carry-in),
  whose A=1, B=0 make it propagate too, so its CIN sees the same Miller load
  as the chain's own. In the carry-select slice each ripple SUM drives one
  data input of the sum-select 2:1 mux; until our mux exists every SUM
  (the fifth adder's too) is loaded with the larger data-input capacitance
  of the kit's sky130_fd_sc_hd__mux2_1 (A0 or A1, `capacitance`, from the
  kit Liberty at the corner) and nothing else: no wire. A, B of every bit
  are held by ideal DC sources.
* Delay. A=1, B=0 in every bit (A^B = 1: each bit propagates, SUM = !CIN),
  CIN rises, settles, falls; 50 %-50 % from CIN0 to COUT3 and to SUM3 for
  each CIN edge, and the worst. The carry must ripple: every COUT_k must
  cross 50 % in that edge's direction, in bit order, and SUM3 after COUT2;
  otherwise the measurement raises RippleError naming the bit, never a
  number. Every output must sit at a rail, at its logic value, at the end
  of every window.
* Energy. Energy drawn from one source that feeds VPWR and VPB of the four
  chain adders (the fifth adder and the loads have their own), integrated
  over each CIN edge's window: rising, falling and their mean. Also the
  mean over N = 16 random adds: 17 random (A[3:0], B[3:0], CIN) vectors
  (numpy default_rng(SEED)), applied one after another a window apart with
  50 ps ramps; energy per add = total over the 16 windows / 16. The energy
  a driver of the input pins would take (VDD x the charge each ideal source
  pushes into its pin over a window where it rises) is given apart: a real
  driver pays it, and the two adders' input gates differ.
* Corners tt_025C_1v80 and ss_100C_1v60: the bench's corner reading and
  model lines (ovis.bench.spice), VDD and temperature from the name.
* Kit fa_1: cut from the kit GDS (ovis.reports.kit_cell_gds), extracted
  with our Magic R+C recipe (ovis.signoff.magic.extract_rc), same chain and
  loads. For comparison only.
* Kit Liberty: the STA sum over the four CIN -> COUT stages of fa_1, each
  at its real load (the next fa_1's CIN capacitance, for COUT3 the fifth
  adder's) and the slew the previous stage gives (bilinear lookup), for a
  rising and a falling CIN (pin rise or fall capacitance per edge, as STA
  takes them); CIN -> SUM3 is three carry stages then
  CIN -> SUM of bit 3 at the mux load. The kit Liberty keeps two SUM<-CIN
  arcs (positive and negative unate); A=1, B=0 makes it the negative one.
  Energy from the Liberty: per pair of edges, internal rise + fall energy
  of every switching arc (CIN -> COUT and CIN -> SUM of each bit) plus
  C V^2 of every switched load, halved to a mean per CIN edge. The kit's
  split between rise and fall internal power is not physical (fall_power
  goes negative at large loads), so only the mean is given.
* FO4: three kit inv_1 (extracted the same way) in a row, each driving
  four inv_1 (the next one and three dummies), the first from a 50 ps ramp;
  the middle stage's mean of rise and fall 50 %-50 % delay at tt; the
  same on the kit's own SPICE netlist of inv_1 (no layout parasitics) shows
  how much of the difference to the Liberty the extraction makes. The
  Liberty FO4 of inv_1: load 4 x its A pin's rise (fall) capacitance on
  a rising (falling) output, input slew the fixed point of the output
  transition at that load, mean of cell_rise and cell_fall there: 80.9 ps
  at tt, the issue's figure. Delays in FO4: bench figures in the bench's
  FO4 on the extraction, Liberty figures in the Liberty's FO4, both at tt
  (one yardstick for every corner).

Everything runs on the bench's own ngspice runner; nothing here comes from
ovis.characterize. One ngspice process at a time, one thread.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import wave
from .bench.probe import OPTIONS, RAIL, TMAX_PS
from .bench.spice import BenchError, Corner, model_lines, parse_corner, run_deck, subckt_ports
from .description import load

OURS = "ovis_fa_1"
KIT_FA = "sky130_fd_sc_hd__fa_1"
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_MUX = "sky130_fd_sc_hd__mux2_1"
MUX_PINS = ("A0", "A1")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
FO4_CORNER = "tt_025C_1v80"
FO4_KIT_ISSUE_PS = 80.9          # the issue's figure, reproduced from the Liberty below
BITS = 4
PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
INV_PORTS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
# A=1, B=0 in every bit: each bit propagates and SUM = !CIN.
PROPAGATE = tuple((1, 0) for _ in range(BITS))
PROPAGATE_STATE = "A&!B"          # the same, as a Liberty `when` names the side state of a CIN arc
SLEW_PS = 50.0                   # 20-80 % of the CIN0 ramp (and of every random input edge)
SLEW_LO, SLEW_HI = 0.2, 0.8
SEED, N_RANDOM = 2026, 16
T0_NS = 0.2
# One window per vector: four stages at ss plus settling fit with room;
# the rail check at each window's end proves it.
WINDOW_NS = {"tt": 4.0, "ss": 6.0, "ff": 4.0, "sf": 6.0, "fs": 6.0}
TRAN = "tran 0.5p {stop:.6g}n 0 {tmax:.6g}p"
FO4_FANOUT = 4
LAYOUT_SOURCE = f"Magic R+C extraction of `{OURS}` from the library GDS"
# Report digits; the test re-derives every figure within one unit of these.
PS_DIGITS, FJ_DIGITS, FO4_DIGITS = 1, 1, 2


class RippleError(RuntimeError):
    """The ripple study could not give a number: no layout, no ripple, an
    output off its rail or off its logic value."""


# ---- inputs ------------------------------------------------------------------------------

def mux_load(lib: dict) -> tuple[str, float]:
    """(pin, pF): the larger data-input capacitance of the kit's mux2_1."""
    pins = lib["cells"][KIT_MUX]["pins"]
    pin = max(MUX_PINS, key=lambda p: pins[p]["capacitance"])
    return pin, pins[pin]["capacitance"]


def random_vectors(seed: int = SEED, n: int = N_RANDOM) -> list[tuple[tuple[tuple[int, int], ...], int]]:
    """n + 1 vectors ((A_k, B_k) per bit, CIN): n adds one after another."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(n + 1, 2 * BITS + 1))
    return [(tuple((int(r[2 * k]), int(r[2 * k + 1])) for k in range(BITS)), int(r[-1])) for r in bits]


def add(ab, cin: int) -> tuple[list[int], list[int]]:
    """(COUT_k, SUM_k) of the chain for bits (A_k, B_k) and carry-in."""
    couts, sums, c = [], [], cin
    for a, b in ab:
        sums.append(a ^ b ^ c)
        c = (a & b) | (c & (a | b))
        couts.append(c)
    return couts, sums


def our_netlist(work: Path, gds: Path | None = None) -> Path:
    """Magic R+C extraction of ovis_fa_1 from the library's GDS (written
    here when `gds` is None). No layout is an error naming the cause; there
    is no fall-back to the schematic."""
    from .signoff.magic import extract_rc
    from .stream import read_layout
    work = Path(work)
    if gds is None:
        from .library import write_cells_gds
        try:
            gds = write_cells_gds(work / "lib")
        except Exception as err:
            raise RippleError(f"the library GDS could not be written, so {OURS} has no layout to "
                              f"extract: {type(err).__name__}: {err}") from err
    gds = Path(gds)
    if not gds.exists():
        raise RippleError(f"{gds} does not exist: no library GDS to take {OURS} from")
    layout = read_layout(gds, "ripple")
    if not layout.has_cell(OURS):
        raise RippleError(f"{OURS} is not in the library GDS {gds}: the adder's layout is not in "
                          "the library yet, so there is no extraction of ours to simulate")
    return extract_rc(gds, OURS, work / "pex" / OURS)


def kit_netlist(name: str, work: Path) -> Path:
    """Magic R+C extraction (our recipe) of the kit cell cut from the kit GDS."""
    from .reports import kit_cell_gds
    from .signoff.magic import extract_rc
    folder = Path(work) / "kit" / name
    return extract_rc(kit_cell_gds(name, folder), name, folder / "pex")


def kit_schematic(name: str, work: Path) -> Path:
    """The kit's own SPICE netlist of `name` (libs.ref, no layout parasitics), alone in a file."""
    from .reports import kit_netlist as kit_spice
    text = re.sub(r"\n\+", " ", kit_spice().read_text())
    m = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RippleError(f"{kit_spice()}: no .subckt {name}")
    path = Path(work) / "kit" / f"{name}.schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(m.group(0) + "\n")
    return path


def _subckt(netlist: Path, ports: tuple[str, ...]) -> tuple[str, list[str]]:
    """(name, the order its line gives) of the netlist's subckt with exactly
    `ports`, in any order: instances wire each place by the port's name."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    names = [t.split()[1] for t in text.splitlines() if t.split()[:1] and t.split()[0].lower() == ".subckt"]
    for n in names:
        got = subckt_ports(netlist, n)
        if sorted(p.upper() for p in got) == sorted(ports):
            return n, [p.upper() for p in got]
    raise RippleError(f"{netlist}: no .subckt with ports {' '.join(ports)} (found: {', '.join(names) or 'none'})")


# ---- simulation ----------------------------------------------------------------------------

def _ramp_ns() -> float:
    return SLEW_PS / (SLEW_HI - SLEW_LO) / 1000


def _pwl(values: list[int], t0: float, window: float, vdd: float) -> str:
    """Source holding values[0] from t=0 and taking values[k] at t0 + (k-1) window."""
    r = _ramp_ns()
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = t0 + (k - 1) * window
            pts += [(t, values[k - 1] * vdd), (t + r, values[k] * vdd)]
    return "pwl(" + " ".join(f"{t:.9g}n {v:g}" for t, v in pts) + ")"


@dataclass
class Chain:
    """Waveforms of one chain run: vectors[0] at t=0, vectors[k] from the start of window k."""
    corner: Corner
    vectors: list
    window: float
    t: np.ndarray
    w: dict
    sources: list[str]             # input sources (chain pins) whose charge is counted apart


def simulate_chain(netlist: Path, corner: str, vectors: list, mux_cap: float, workdir: Path,
                   name: str) -> Chain:
    """The four-adder chain plus the fifth adder, each vector a window long;
    every adder's ports wired by name, ours as the kit's."""
    sub, order = _subckt(netlist, PORTS)
    c = parse_corner(corner)
    vdd = c.vdd
    window = WINDOW_NS[c.process]
    lines = [f"* OVIS ripple: {sub} x{BITS} at {corner}", *model_lines(c),
             f'.include "{Path(netlist).resolve()}"', OPTIONS,
             f"vp vp 0 {vdd:g}", f"vq vq 0 {vdd:g}"]
    sources = []
    for k in range(BITS + 1):
        nets = {"VGND": "0", "VNB": "0", "COUT": f"c{k}", "SUM": f"s{k}",
                "CIN": "cin0" if k == 0 else f"c{k - 1}"}
        if k < BITS:
            nets.update({"VPWR": "vp", "VPB": "vp", "A": f"a{k}", "B": f"b{k}"})
            for pin, j in (("a", 0), ("b", 1)):
                vals = [v[0][k][j] for v in vectors]
                lines.append(f"v{pin}{k} {pin}{k} 0 {_pwl(vals, T0_NS, window, vdd)}")
                sources.append(f"v{pin}{k}")
        else:
            # the next block's carry-in: propagating, its own supply, not counted
            nets.update({"VPWR": "vq", "VPB": "vq", "A": "vq", "B": "0"})
        lines.append(f"x{k} " + " ".join(nets[p] for p in order) + f" {sub}")
        lines.append(f"cs{k} s{k} 0 {mux_cap:.9g}p")
    lines.append(f"vcin cin0 0 {_pwl([v[1] for v in vectors], T0_NS, window, vdd)}")
    sources.append("vcin")
    stop = T0_NS + (len(vectors) - 1) * window
    tran = (["v(cin0)"] + [f"v(c{k})" for k in range(BITS)] + [f"v(s{k})" for k in range(BITS)]
            + ["i(vp)"] + [f"i({s})" for s in sources])
    _, w = run_deck("\n".join(lines), workdir, name, [], tran, TRAN.format(stop=stop, tmax=TMAX_PS))
    ch = Chain(c, vectors, window, w["time"] * 1e9, w, sources)
    _check_settled(ch)
    return ch


def _check_settled(ch: Chain) -> None:
    """Every output at a rail and at its logic value at the end of every window."""
    vdd = ch.corner.vdd
    for k, (ab, cin) in enumerate(ch.vectors):
        # just before the next vector starts (vector 0 holds from the operating point)
        end = T0_NS + k * ch.window - 0.01
        couts, sums = add(ab, cin)
        for label, vals in (("c", couts), ("s", sums)):
            for bit, want in enumerate(vals):
                v = wave.at(ch.t, ch.w[f"v({label}{bit})"], end)
                if abs(v - want * vdd) > RAIL * vdd:
                    out = "COUT" if label == "c" else "SUM"
                    raise RippleError(f"{ch.corner.name}: {out}{bit} at {v:.3g} V at {end:.3g} ns (vector {k}), "
                                      f"not at its logic value {want}: not settled or wrong function")


def _energy_fj(ch: Chain, start: float, stop: float) -> float:
    # ns x A = nC; fJ = V x nC x 1e6; a supply delivering current reads negative
    return -ch.corner.vdd * wave.integral(ch.t, ch.w["i(vp)"], start, stop) * 1e6


def _input_fj(ch: Chain, k: int) -> float:
    """VDD x charge pushed into the chain's input pins by the sources rising in window k."""
    start, stop = T0_NS + (k - 1) * ch.window, T0_NS + k * ch.window
    prev, cur = ch.vectors[k - 1], ch.vectors[k]
    total = 0.0
    for s in ch.sources:
        if s == "vcin":
            rises = cur[1] > prev[1]
        else:
            bit, j = int(s[2:]), 0 if s[1] == "a" else 1
            rises = cur[0][bit][j] > prev[0][bit][j]
        if rises:
            total += -ch.corner.vdd * wave.integral(ch.t, ch.w[f"i({s})"], start, stop) * 1e6
    return total


@dataclass
class Edge:
    cin_rising: bool
    cout3_ps: float
    sum3_ps: float
    stage_ps: list[float]          # CIN0 -> COUT0, COUT0 -> COUT1, ...
    cout2_cross_ns: float
    sum3_cross_ns: float
    energy_fj: float
    input_fj: float


def ripple_edges(ch: Chain) -> list[Edge]:
    """The two CIN edges of a propagate run (vectors: CIN 0, 1, 0): delays
    and energy; RippleError when the carry does not ripple through every bit."""
    vdd = ch.corner.vdd
    out = []
    for k in (1, 2):
        rising = ch.vectors[k][1] > ch.vectors[k - 1][1]
        if ch.vectors[k][1] == ch.vectors[k - 1][1] or ch.vectors[k][0] != ch.vectors[k - 1][0]:
            raise RippleError("a ripple edge is a CIN change with A and B held")
        start, stop = T0_NS + (k - 1) * ch.window, T0_NS + k * ch.window
        edge = "rising" if rising else "falling"
        t_in = wave.crossing(ch.t, ch.w["v(cin0)"], vdd / 2, rising, start, stop)
        times, prev = [], t_in
        for bit in range(BITS):
            tc = wave.crossing(ch.t, ch.w[f"v(c{bit})"], vdd / 2, rising, start, stop)
            if tc is None:
                raise RippleError(f"{ch.corner.name}: the carry did not ripple on a {edge} CIN: COUT{bit} did not "
                                  f"switch (A, B of bit {bit} = {ch.vectors[k][0][bit]}, propagate needs A^B = 1)")
            if tc <= prev:
                raise RippleError(f"{ch.corner.name}: the carry did not ripple on a {edge} CIN: COUT{bit} switched "
                                  f"at {tc:.4g} ns, before its carry-in")
            times.append(tc)
            prev = tc
        sum_rising = ch.vectors[k][1] < ch.vectors[k - 1][1]   # SUM3 = !CIN when bit 3 propagates
        ts = wave.crossing(ch.t, ch.w[f"v(s{BITS - 1})"], vdd / 2, sum_rising, start, stop)
        if ts is None or ts <= times[BITS - 2]:
            raise RippleError(f"{ch.corner.name}: the carry did not ripple on a {edge} CIN: SUM{BITS - 1} "
                              f"{'did not switch' if ts is None else 'settled before COUT' + str(BITS - 2)}")
        stages = [(b - a) * 1e3 for a, b in zip([t_in] + times[:-1], times)]
        out.append(Edge(rising, (times[-1] - t_in) * 1e3, (ts - t_in) * 1e3, stages, times[BITS - 2], ts,
                        _energy_fj(ch, start, stop), _input_fj(ch, k)))
    return out


def leakage_fj(ch: Chain) -> float:
    """Leakage energy of the four adders over one window, in the state
    before the first edge (the operating point holds until T0)."""
    return -ch.corner.vdd * wave.at(ch.t, ch.w["i(vp)"], T0_NS / 2) * ch.window * 1e6


def random_energy(ch: Chain) -> tuple[float, float]:
    """(cells fJ per add, input pins fJ per add) over the random run."""
    n = len(ch.vectors) - 1
    cells = _energy_fj(ch, T0_NS, T0_NS + n * ch.window) / n
    pins = sum(_input_fj(ch, k) for k in range(1, n + 1)) / n
    return cells, pins


def propagate_vectors(ab=PROPAGATE) -> list:
    return [(tuple(ab), 0), (tuple(ab), 1), (tuple(ab), 0)]


# ---- FO4 -----------------------------------------------------------------------------------

def fo4_bench(inv_net: Path, workdir: Path, corner: str = FO4_CORNER) -> dict:
    """Middle stage of three FO4 inverters: rise, fall and mean delay (ps), and its input slews."""
    sub, order = _subckt(inv_net, INV_PORTS)
    c = parse_corner(corner)
    vdd, window = c.vdd, WINDOW_NS[c.process]
    lines = [f"* OVIS FO4: {sub} at {corner}", *model_lines(c), f'.include "{Path(inv_net).resolve()}"', OPTIONS,
             f"vp vp 0 {vdd:g}", f"vin n0 0 {_pwl([0, 1, 0], T0_NS, window, vdd)}"]

    def inv(tag, a, y):
        nets = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp"}
        return f"x{tag} " + " ".join(nets[p] for p in order) + f" {sub}"

    for s in (1, 2, 3):
        lines.append(inv(f"s{s}", f"n{s - 1}", f"n{s}"))
        first_dummy = 1 if s < 3 else 0          # the next stage is one of the four
        for d in range(first_dummy, FO4_FANOUT):
            lines.append(inv(f"d{s}_{d}", f"n{s}", f"o{s}_{d}"))
    stop = T0_NS + 2 * window
    _, w = run_deck("\n".join(lines), workdir, "fo4", [], ["v(n1)", "v(n2)"], TRAN.format(stop=stop, tmax=TMAX_PS))
    t = w["time"] * 1e9
    out = {}
    for k, in_rising in ((1, False), (2, True)):       # n1 falls in window 1, rises in window 2
        start, stop_k = T0_NS + (k - 1) * window, T0_NS + k * window
        ti = wave.crossing(t, w["v(n1)"], vdd / 2, in_rising, start, stop_k)
        to = wave.crossing(t, w["v(n2)"], vdd / 2, not in_rising, start, stop_k)
        a = wave.crossing(t, w["v(n1)"], (SLEW_LO if in_rising else SLEW_HI) * vdd, in_rising, start, stop_k)
        b = wave.crossing(t, w["v(n1)"], (SLEW_HI if in_rising else SLEW_LO) * vdd, in_rising, start, stop_k)
        if None in (ti, to, a, b):
            raise RippleError(f"FO4 at {corner}: a threshold crossing is missing in window {k}")
        key = "fall" if in_rising else "rise"       # named by the middle stage's output
        out[key] = (to - ti) * 1e3
        out[f"in_slew_{key}"] = (b - a) * 1e3
    out["mean"] = fo4_mean(out["rise"], out["fall"])
    return out


def fo4_mean(rise: float, fall: float) -> float:
    """FO4 is the mean of the two edges' delays (neither the faster nor the slower)."""
    return (rise + fall) / 2


def fo4_liberty(lib: dict) -> dict:
    """inv_1's FO4 from the Liberty as STA takes it: the load is 4 x the A
    pin's rise_capacitance on a rising output and 4 x its fall_capacitance
    on a falling one; the input slew of each edge is the fixed point of the
    FO4 output transition; FO4 is the mean of cell_rise and cell_fall (ps).
    This gives the issue's 80.9 ps at tt (4 x `capacitance` for both edges
    gives 80.3 ps)."""
    from .reports import bilinear
    c = lib["cells"][KIT_INV]
    arc, pin = c["timing"]["Y<-A"], c["pins"]["A"]
    l_r, l_f = FO4_FANOUT * pin["rise_capacitance"], FO4_FANOUT * pin["fall_capacitance"]
    s_r = s_f = SLEW_PS / 1000
    for _ in range(50):      # a contraction: settles within a few steps
        s_r, s_f = bilinear(arc["rise_transition"], s_f, l_r), bilinear(arc["fall_transition"], s_r, l_f)
    rise, fall = bilinear(arc["cell_rise"], s_f, l_r) * 1e3, bilinear(arc["cell_fall"], s_r, l_f) * 1e3
    return {"load_rise_pf": l_r, "load_fall_pf": l_f, "slew_rise_ps": s_r * 1e3, "slew_fall_ps": s_f * 1e3,
            "rise": rise, "fall": fall, "mean": fo4_mean(rise, fall)}


# ---- Liberty chain ---------------------------------------------------------------------------

def arc(lcell: dict, name: str, sense: str, cell: str = KIT_FA) -> dict:
    """The timing arc `name` ("OUT<-IN") of that sense. The kit's fa_1 has a
    positive- and a negative-unate SUM<-CIN group with no `when`; the
    project's reader keys such twins "OUT<-IN <sense>" (ours carry a `when`
    and are keyed "OUT<-IN when ...")."""
    found = [a for k, a in lcell["timing"].items() if k.split()[0] == name and a.get("timing_sense") == sense]
    if len(found) != 1:
        have = [(k, a.get("timing_sense")) for k, a in lcell["timing"].items() if k.split()[0] == name]
        raise RippleError(f"{cell} Liberty: no single {sense} arc {name} (found {have}); "
                          "A=1, B=0 needs COUT<-CIN positive_unate and SUM<-CIN negative_unate")
    return found[0]


def power(lcell: dict, name: str, state: str, cell: str = KIT_FA) -> dict:
    """The internal_power group of arc `name` for side state `state`: the
    only one (the kit's), or the one whose states hold it (ours: a group
    per sense)."""
    found = [g for k, g in lcell["power"].items() if k.split()[0] == name]
    if len(found) > 1:
        found = [g for g in found if state in g.get("states", [])]
    if len(found) != 1:
        raise RippleError(f"{cell} Liberty: no single internal_power group {name} for {state}")
    return found[0]


def liberty_chain(lib: dict, mux_cap: float, cell: str = KIT_FA, kit_lib: dict | None = None) -> dict:
    """A Liberty's figure for the chain (the kit's fa_1 in the kit's, or ours
    in ours; the mux from `kit_lib`, default `lib`): STA sum per CIN edge
    (ps) and the mean energy per CIN edge (fJ). Delay loads per edge as STA
    takes them (the next CIN's and the mux pin's rise or fall capacitance);
    energy loads are the pins' `capacitance` (the bench's mux load is
    `mux_cap`)."""
    from .reports import bilinear
    c = lib["cells"][cell]
    kit_lib = kit_lib or lib
    vdd = lib["operating_conditions"]["voltage"]
    cin, mux = c["pins"]["CIN"], kit_lib["cells"][KIT_MUX]["pins"][mux_load(kit_lib)[0]]
    carry, s_arc = arc(c, "COUT<-CIN", "positive_unate", cell), arc(c, "SUM<-CIN", "negative_unate", cell)
    # A=1, B=0 in every bit: the side state of both CIN arcs
    p_carry, p_sum = power(c, "COUT<-CIN", PROPAGATE_STATE, cell), power(c, "SUM<-CIN", PROPAGATE_STATE, cell)
    out = {}
    energy_pj = 0.0
    for rising in (True, False):
        e, o = ("rise", "fall") if rising else ("fall", "rise")      # COUT follows CIN, SUM = !CIN
        l_c, l_s = cin[f"{e}_capacitance"], mux[f"{o}_capacitance"]
        slew, t, slews = SLEW_PS / 1000, 0.0, []
        for bit in range(BITS):
            slews.append(slew)
            t += bilinear(carry[f"cell_{e}"], slew, l_c)
            slew = bilinear(carry[f"{e}_transition"], slew, l_c)
            if bit == BITS - 2:
                t_cout2, slew_cin3 = t, slew
        t_sum = t_cout2 + bilinear(s_arc[f"cell_{o}"], slew_cin3, l_s)
        out[f"cout3_{e}"], out[f"sum3_{e}"] = t * 1e3, t_sum * 1e3
        for sl in slews:
            energy_pj += bilinear(p_carry[f"{e}_power"], sl, cin["capacitance"])
            energy_pj += bilinear(p_sum[f"{o}_power"], sl, mux_cap)
    # every COUT and SUM load charged once per pair of edges
    energy_pj += BITS * (cin["capacitance"] + mux_cap) * vdd * vdd
    out["energy_mean"] = energy_pj / 2 * 1e3
    return out


# ---- the study -------------------------------------------------------------------------------

@dataclass
class Result:
    """One adder at one corner."""
    edges: list[Edge]
    random_fj: float
    random_input_fj: float
    leak_fj: float                 # per window, propagate state with CIN = 0

    @property
    def cout3(self) -> dict:
        return {("rise" if e.cin_rising else "fall"): e.cout3_ps for e in self.edges}

    @property
    def sum3(self) -> dict:
        return {("rise" if e.cin_rising else "fall"): e.sum3_ps for e in self.edges}


@dataclass
class Study:
    ours_source: str
    mux: dict = field(default_factory=dict)               # corner -> (pin, pF)
    ours: dict = field(default_factory=dict)              # corner -> Result
    kit: dict = field(default_factory=dict)
    liberty: dict = field(default_factory=dict)
    liberty_ours: dict = field(default_factory=dict)      # corner -> our Liberty's figure, when given
    fo4_bench: dict = field(default_factory=dict)          # on the Magic R+C extraction
    fo4_schematic: dict = field(default_factory=dict)      # on the kit's SPICE netlist
    fo4_liberty: dict = field(default_factory=dict)


def simulate_adder(netlist: Path, corner: str, mux_cap: float, workdir: Path) -> Result:
    ch = simulate_chain(netlist, corner, propagate_vectors(), mux_cap, workdir, "edges")
    edges = ripple_edges(ch)
    rnd = simulate_chain(netlist, corner, random_vectors(), mux_cap, workdir, "random")
    cells, pins = random_energy(rnd)
    return Result(edges, cells, pins, leakage_fj(ch))


def study(work: Path, ours: Path, ours_source: str, corners=CORNERS, our_liberty: dict | None = None) -> Study:
    """Every figure of the report; `ours` is a netlist with a subckt of PORTS;
    `our_liberty` (corner -> Liberty path) adds our Liberty's figure."""
    from .reports import kit_liberty
    work = Path(work)
    s = Study(ours_source)
    kit_fa = kit_netlist(KIT_FA, work)
    kit_inv = kit_netlist(KIT_INV, work)
    for corner in corners:
        lib = kit_liberty(corner)
        s.mux[corner] = mux_load(lib)
        cap = s.mux[corner][1]
        s.ours[corner] = simulate_adder(ours, corner, cap, work / "sim" / corner / "ours")
        s.kit[corner] = simulate_adder(kit_fa, corner, cap, work / "sim" / corner / "kit")
        s.liberty[corner] = liberty_chain(lib, cap)
    s.fo4_bench = fo4_bench(kit_inv, work / "sim" / "fo4")
    s.fo4_schematic = fo4_bench(kit_schematic(KIT_INV, work), work / "sim" / "fo4_schematic")
    s.fo4_liberty = fo4_liberty(kit_liberty(FO4_CORNER))
    return with_liberty(s, our_liberty) if our_liberty else s


def with_liberty(s: Study, our_liberty: dict) -> Study:
    """The study with our Liberty's figure (corner -> Liberty path): the one
    part of the report that follows the Liberty, not the simulation."""
    from .reports import kit_liberty
    from .views.liberty import read_liberty
    out = dataclasses.replace(s, liberty_ours={})
    for corner in s.ours:
        lib = kit_liberty(corner)
        out.liberty_ours[corner] = liberty_chain(read_liberty(our_liberty[corner]), s.mux[corner][1], OURS, lib)
    return out


# ---- the report ------------------------------------------------------------------------------

def _ps(v: float, fo4: float) -> str:
    return f"{v:.{PS_DIGITS}f} ps ({v / fo4:.{FO4_DIGITS}f} FO4)"


def _fj(v: float) -> str:
    return f"{v:.{FJ_DIGITS}f} fJ"


def report(s: Study) -> str:
    fo4 = s.fo4_bench["mean"]
    fb, fl, fs = s.fo4_bench, s.fo4_liberty, s.fo4_schematic
    fo4_lib = fl["mean"]
    lines = [
        "# Ripple chain of four full adders",
        "",
        "Issue 7, item 3: a 4-bit ripple chain of the x1 adder beside four kit "
        f"`{KIT_FA}` in the same chain and loads, and beside the kit Liberty's figure. "
        "Reported, not passed or failed; written by `python -m ovis.ripple OUT_DIR` "
        "(method in full: the module doc of `ovis/ripple.py`).",
        "",
        f"**Ours:** {s.ours_source}",
        "",
        *([] if s.ours_source == LAYOUT_SOURCE else
          ["**Not the layout:** the stand-in has no wiring parasitics, so its delays and energies are "
           "lower than the layout's will be; the kit columns are extractions of the kit's layout.", ""]),
        "## Method",
        "",
        f"- Chain: four adders, CIN0 a linear ramp of {SLEW_PS:g} ps (20-80 %) from an ideal source, "
        "COUT of bit k to CIN of bit k+1, COUT3 to the CIN of a fifth adder (propagating, own supply, "
        "not counted). Every SUM is loaded with the larger data-input capacitance of the kit's "
        f"`{KIT_MUX}` from the kit Liberty at the corner (the sum-select mux of the carry-select slice, "
        "until ours exists) and nothing else (no wire). A and B are ideal DC sources.",
        "- Delay: A=1, B=0 in every bit (each bit propagates; SUM = !CIN); CIN rises, then falls; "
        "50 %-50 % from CIN0 to COUT3 and to SUM3; rise/fall name the CIN edge (COUT3 follows CIN, "
        "SUM3 is opposite). Every COUT must switch in bit order and SUM3 after COUT2, else the "
        "measurement stops with an error; every output must end each window at its logic value.",
        "- Energy: drawn from the one source feeding VPWR and VPB of the four chain adders, over each "
        f"CIN edge's window (rise, fall, mean); and per add over {N_RANDOM} random adds "
        f"({N_RANDOM + 1} random (A[3:0], B[3:0], CIN) vectors, numpy default_rng({SEED}), one window "
        f"each, {SLEW_PS:g} ps ramps): total / {N_RANDOM}. Apart: the energy drivers of the input pins "
        "would take (VDD x charge each rising ideal source pushes into its pin).",
        "- Kit fa_1: cut from the kit GDS and extracted with our Magic R+C recipe; same chain, loads "
        "and bench (ovis.bench.spice). For comparison only.",
        "- Our Liberty: the same STA sum and Liberty energy on our Liberty of the build (it is "
        "characterized on our extraction, so its delays are in the bench FO4); its SUM<-CIN and "
        "internal_power groups are taken for the side state A=1, B=0 (the edge's internal energy is "
        "booked on COUT there).",
        "- Kit Liberty: STA sum over the four CIN->COUT stages at each stage's real load (the next "
        "fa_1's CIN capacitance; COUT3 the fifth adder's) with the propagated slew (bilinear); "
        "CIN->SUM3 is three carry stages then CIN->SUM (negative unate for A=1, B=0) at the mux "
        "load. Energy: internal rise + fall energy of every switching CIN arc plus C V^2 of every "
        "load, halved per CIN edge; the kit's rise/fall split of internal power is not physical "
        "(fall_power goes negative at large loads), so only the mean. Random-add energy from the "
        "Liberty: not given (it needs every arc's toggles over every vector, not a table lookup).",
        f"- FO4: kit `{KIT_INV}` (extracted the same way), three in a row each driving four inv_1 "
        f"(the next and three dummies), first from a {SLEW_PS:g} ps ramp; the middle stage's mean of "
        f"rise and fall delay at {FO4_CORNER}. Liberty: load 4 x the A pin's rise_capacitance on a "
        "rising output and 4 x its fall_capacitance on a falling one (as STA takes them), input slew "
        "the fixed point of the FO4 output transition, mean of cell_rise and cell_fall there. FO4 "
        "units below: each source in its own FO4 at tt (bench figures in the bench FO4 on the "
        "extraction, Liberty figures in the Liberty FO4), the same yardstick at every corner.",
        "",
        "## FO4",
        "",
        "| source | rise | fall | mean | input slew 20-80 % at output rise / fall |",
        "| --- | --- | --- | --- | --- |",
        f"| bench, inv_1 extraction | {fb['rise']:.{PS_DIGITS}f} ps | {fb['fall']:.{PS_DIGITS}f} ps | "
        f"{fb['mean']:.{PS_DIGITS}f} ps | {fb['in_slew_rise']:.{PS_DIGITS}f} ps / {fb['in_slew_fall']:.{PS_DIGITS}f} ps |",
        f"| bench, inv_1 kit SPICE netlist (no layout parasitics) | {fs['rise']:.{PS_DIGITS}f} ps | "
        f"{fs['fall']:.{PS_DIGITS}f} ps | {fs['mean']:.{PS_DIGITS}f} ps | {fs['in_slew_rise']:.{PS_DIGITS}f} ps / "
        f"{fs['in_slew_fall']:.{PS_DIGITS}f} ps |",
        f"| kit Liberty | {fl['rise']:.{PS_DIGITS}f} ps | {fl['fall']:.{PS_DIGITS}f} ps | "
        f"{fl['mean']:.{PS_DIGITS}f} ps | {fl['slew_fall_ps']:.{PS_DIGITS}f} ps / {fl['slew_rise_ps']:.{PS_DIGITS}f} ps |",
        "",
        f"The issue quotes {FO4_KIT_ISSUE_PS} ps from the kit Liberty; the recipe above gives "
        f"{fl['mean']:.{PS_DIGITS}f} ps (loads {fl['load_rise_pf'] * 1e3:.3f} fF rising, "
        f"{fl['load_fall_pf'] * 1e3:.3f} fF falling).",
        "",
    ]
    for corner in s.ours:
        o, k, lb = s.ours[corner], s.kit[corner], s.liberty[corner]
        pin, cap = s.mux[corner]
        lines += [f"## {corner}", "",
                  f"SUM load: `{KIT_MUX}` {pin}, {cap * 1e3:.3f} fF. Delays in ps and in FO4 "
                  f"(bench columns and our Liberty's: the bench FO4 on the extraction, {fo4:.{PS_DIGITS}f} ps; "
                  f"the kit's Liberty column: the Liberty FO4, {fo4_lib:.{PS_DIGITS}f} ps).", "",
                  f"| figure | ours (bench) | ours (Liberty) | {KIT_FA} (bench) | {KIT_FA} (Liberty) |",
                  "| --- | --- | --- | --- | --- |"]
        lo = s.liberty_ours.get(corner)

        def ours_lib(f) -> str:
            return f(lo) if lo else "—"
        for path, get, lkey in (("CIN->COUT3", lambda r: r.cout3, "cout3"), ("CIN->SUM3", lambda r: r.sum3, "sum3")):
            for e in ("rise", "fall"):
                lines.append(f"| {path} {e} | {_ps(get(o)[e], fo4)} | "
                             f"{ours_lib(lambda x: _ps(x[f'{lkey}_{e}'], fo4))} | {_ps(get(k)[e], fo4)} | "
                             f"{_ps(lb[f'{lkey}_{e}'], fo4_lib)} |")
            lines.append(f"| {path} worst | {_ps(max(get(o).values()), fo4)} | "
                         f"{ours_lib(lambda x: _ps(max(x[f'{lkey}_rise'], x[f'{lkey}_fall']), fo4))} | "
                         f"{_ps(max(get(k).values()), fo4)} | "
                         f"{_ps(max(lb[f'{lkey}_rise'], lb[f'{lkey}_fall']), fo4_lib)} |")
        oe = {("rise" if e.cin_rising else "fall"): e for e in o.edges}
        ke = {("rise" if e.cin_rising else "fall"): e for e in k.edges}
        for e in ("rise", "fall"):
            lines.append(f"| energy, CIN {e} | {_fj(oe[e].energy_fj)} | — | {_fj(ke[e].energy_fj)} | — |")
        mo = (oe["rise"].energy_fj + oe["fall"].energy_fj) / 2
        mk = (ke["rise"].energy_fj + ke["fall"].energy_fj) / 2
        lines.append(f"| energy, CIN edge mean | {_fj(mo)} | {ours_lib(lambda x: _fj(x['energy_mean']))} | "
                     f"{_fj(mk)} | {_fj(lb['energy_mean'])} |")
        lines.append(f"| energy per random add | {_fj(o.random_fj)} | — | {_fj(k.random_fj)} | — |")
        lines.append(f"| input pins per random add | {_fj(o.random_input_fj)} | — | {_fj(k.random_input_fj)} | — |")
        po = max(o.cout3.values()) * o.random_fj / 1e3
        pk = max(k.cout3.values()) * k.random_fj / 1e3
        lines.append(f"| worst CIN->COUT3 x energy per add | {po:.2f} fJ.ns | — | {pk:.2f} fJ.ns | — |")
        lines.append("")
        st_o = " / ".join(f"{x:.{PS_DIGITS}f}" for x in oe["rise"].stage_ps)
        st_k = " / ".join(f"{x:.{PS_DIGITS}f}" for x in ke["rise"].stage_ps)
        lines += [f"Carry stages on a rising CIN (CIN0->COUT0 / ... / COUT2->COUT3, ps): ours {st_o}; "
                  f"kit {st_k}.", ""]
    lines += ["## Notes", "",
              f"- FO4: the bench on the kit's own SPICE netlist of inv_1 gives {fs['mean']:.{PS_DIGITS}f} ps "
              f"against the Liberty's {fl['mean']:.{PS_DIGITS}f} ps; on the Magic R+C extraction of the kit's "
              f"layout {fb['mean']:.{PS_DIGITS}f} ps ({100 * (fb['mean'] / fs['mean'] - 1):+.0f} %): the kit's "
              "Liberty does not carry the layout parasitics our recipe extracts. Bench and Liberty delays are "
              "therefore each given in their own FO4.",
              "- The kit's Liberty figures sit beside its own layout's extraction on the same bench; "
              "TOOLCHAIN.md already measured kit cells simulating slower on rising outputs than their "
              "Liberty says. The Liberty energy (internal power plus C V^2) is well below the bench's "
              "energy of the same chain: the kit's internal power tables do not add up to the supply "
              "energy of a multi-output cell whose both outputs switch.",
              "- Energies include the leakage of the four adders over each window; in the propagate "
              "state with CIN = 0 it is, per window: " + "; ".join(
                  # three significant digits in aJ: the kit's is a tenth of an aJ, which a
                  # fixed 0.001 fJ would print as 0 (a figure no check could hold)
                  f"{c} ({WINDOW_NS[parse_corner(c).process]:g} ns) ours {s.ours[c].leak_fj * 1e3:.3g} aJ, "
                  f"kit {s.kit[c].leak_fj * 1e3:.3g} aJ" for c in s.ours) + ".",
              "- The kit's fa_1 has a positive- and a negative-unate SUM<-CIN timing group with no "
              "`when`; A=1, B=0 makes SUM = !CIN, so the negative-unate one is used (picked by its "
              "sense, an error if it is not there once).",
              ""]
    lines += _claim(s)
    return "\n".join(lines) + "\n"


def _claim(s: Study) -> list[str]:
    out = ["## The paper's claim (Neve et al., TVLSI 2004, Section V-A, Table V)", "",
           "Claimed: in the 4-bit blocks of the carry-select adder, 28-transistor CMOS full adders in "
           "a ripple configuration, with a carry-lookahead circuit for the block carry (FA+X-BBL, "
           "FA+X-gates), have the best energy efficiency; FA+CMOS, FA+CS-C2 and the carry-select "
           "4-bit block of half-adders and multiplexers (CSA+CS-C2) have a power-delay product about "
           "25-30 % higher (1.5 V, 25 C, 1 GHz, fan-out 4 inverters). Table V's numbers are not in "
           "the text we hold.", "",
           "Measured here:", ""]
    for corner in s.ours:
        o, k = s.ours[corner], s.kit[corner]
        do, dk = max(o.cout3.values()), max(k.cout3.values())
        po, pk = do * o.random_fj, dk * k.random_fj
        out.append(f"- {corner}: our 4-bit ripple takes {o.random_fj:.{FJ_DIGITS}f} fJ per add against "
                   f"{k.random_fj:.{FJ_DIGITS}f} fJ for four kit fa_1 ({100 * (o.random_fj / k.random_fj - 1):+.0f} %), "
                   f"worst CIN->COUT3 {do:.{PS_DIGITS}f} ps against {dk:.{PS_DIGITS}f} ps "
                   f"({100 * (do / dk - 1):+.0f} %), product {100 * (po / pk - 1):+.0f} %; input pins "
                   f"{o.random_input_fj:.{FJ_DIGITS}f} against {k.random_input_fj:.{FJ_DIGITS}f} fJ per add.")
    out += ["",
            "What this does and does not show: both chains are of 28-transistor adders (ours the "
            "mirror adder; the kit's fa_1 extraction has 28 devices too), so the comparison is of "
            "sizing and layout, not of the paper's alternatives. The paper's claim compares a ripple block with lookahead against a block of "
            "half-adders and multiplexers; neither the lookahead nor that carry-select block has been "
            "built or simulated here, so the claim is neither confirmed nor refuted by these figures.",
            ""]
    return out


# ---- reading a report back -------------------------------------------------------------------

_NUM = re.compile(r"(-?\d+\.\d+) (ps|fJ\.ns|fJ)(?: \((-?\d+\.\d+) FO4\))?")


def read_figures(text: str) -> dict:
    """(section, row label, column, k-th number in the cell, unit) -> value
    for every number in the report's tables."""
    out, section = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            section = line[3:].strip()
            continue
        if section is None or not (line.startswith("| ") and line.endswith(" |")):
            continue
        cells = [c.strip() for c in line[1:-1].split("|")]
        for col, cell in enumerate(cells[1:], 1):
            for j, n in enumerate(_NUM.finditer(cell)):
                out[(section, cells[0], col, j, n.group(2))] = float(n.group(1))
                if n.group(3) is not None:
                    out[(section, cells[0], col, j, "FO4")] = float(n.group(3))
    return out


# ---- entry points ----------------------------------------------------------------------------

def layout_study(gds: Path, work: Path) -> Study:
    """The study of ovis_fa_1's extraction from the library GDS, without our
    Liberty's figure (with_liberty adds it)."""
    return study(Path(work), our_netlist(Path(work), gds), LAYOUT_SOURCE)


def write_report(out_dir: Path, gds: Path | None = None, netlist: Path | None = None,
                 work: Path | None = None, liberty: dict | None = None) -> Path:
    """Write out_dir/ripple_fa.md. Ours is the Magic R+C extraction of
    ovis_fa_1 from the library GDS `gds` (written here when None), or, only
    when `netlist` is given, that netlist (a stand-in, named as such in the
    report); `liberty` (corner -> path, default the committed views) gives
    our Liberty's figure. Work files go under `work` (default out_dir/ripple)."""
    out_dir = Path(out_dir)
    work = Path(work) if work else out_dir / "ripple"
    if netlist is not None:
        ours, src = Path(netlist), f"stand-in netlist `{Path(netlist).name}` (not the layout's extraction)"
        _subckt(ours, PORTS)
    else:
        ours = our_netlist(work, gds)
        src = LAYOUT_SOURCE
    if liberty is None:
        from .library import VIEWS
        liberty = {c: VIEWS / f"ovis__{c}.lib" for c in CORNERS}
    s = study(work, ours, src, our_liberty=liberty)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "ripple_fa.md"
    path.write_text(report(s))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ovis.ripple", description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path, help="folder the report is written into")
    ap.add_argument("--gds", type=Path, help="library GDS holding ovis_fa_1 (default: write it)")
    ap.add_argument("--netlist", type=Path, help="stand-in netlist for ours (the report says so)")
    a = ap.parse_args(argv)
    try:
        path = write_report(a.out, gds=a.gds, netlist=a.netlist)
    except (RippleError, BenchError) as err:
        print(f"ovis.ripple: {' '.join(str(err).split())}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
