"""NLDM characterization of one cell at one corner, in one ngspice session.

Every table point is its own instance of the cell with its own input ramp,
load and VPWR source, all switching in the same transient: one process per
corner instead of hundreds. Thresholds follow the kit's hd Liberty header:
delay at 50% of VDD on input and output, transition 20%-80%,
slew_derate_from_library 1.0 (an index value is the 20-80 time itself, so a
linear ramp spans slew / 0.6 from rail to rail).

Several outputs. A cell may have several outputs (the full adder: COUT and
SUM). Every input -> output arc of every output is characterized, over every
side-input state that sensitizes that arc and edge. At a table point
(slew, load) EVERY output carries that load, the measured one and the others
alike, so an instance serves every output it toggles and the tables of one
output were taken with its siblings loaded as heavily as itself.

Timing groups per sense. Where an input is positive unate into an output
under some side states and negative under others (SUM of the full adder in
every input), the arc gets one positive_unate and one negative_unate timing
group, each the worst over the side states that give its sense, each with a
`when` naming those states, as the kit's sky130_fd_sc_hd__fa_1 does, rather
than one non_unate group: with a sense STA knows which output edge follows
which input edge (input rise -> output rise under positive_unate), while
non_unate pairs every input edge with both output edges, which is
pessimistic (the slower of the two output edges for both) and cannot be
checked against a simulation edge by edge.

Internal power (energy per transition, pJ) follows the kit's hd convention:
the energy drawn from VPWR (and VPB, on the same source) over the edge's
window, minus C_load * VDD^2 / 2 on BOTH edges for every output that the
edge toggles. A tool adds each toggling load's switching energy
(C V^2 / 2 per toggle) itself; over a full cycle the two edges then sum to
exactly what VPWR delivered. With this convention falling edges into large
loads are negative, as in the kit.

One edge, several toggling outputs. A single input edge may toggle several
outputs (A rising with B=1, CIN=0 toggles COUT and SUM), and a tool adds
the internal power of every output that toggles. The edge's internal
energy (supply energy minus C V^2 / 2 of every toggling output) is
therefore booked ONCE: on the arc of the first output, in the cell's output
order, that the edge toggles; the arcs of the other outputs that the same
edge toggles carry 0 for that state (their load's C V^2 / 2 is still added
by the tool). For the full adder the states in which an input toggles
COUT are exactly those in which it is negative unate into SUM, so
COUT's groups hold the whole energy of those edges and SUM's negative_unate
internal_power groups are 0; SUM's positive_unate groups hold the energy of
the edges that toggle SUM alone. A group's comment names the states whose
energy is booked on another output. Any other split (half each, by stage)
would need supply currents the extracted netlist does not separate.

Every table holds, entry by entry, the WORST (largest) value over all the
side-input states that sensitize the arc and edge: one timing and one
internal_power group per (output, pin, timing sense), whose comment lists
the states.

Input-pin internal power (pJ, 1-D over input slew, every output loaded
with loads[CAP_POINT[1]]) is the energy drawn from VPWR (and VPB) over the
window of an input edge that leaves EVERY output still, entry-wise max over
every legal side state in which the pin toggles between two legal vectors
and no output changes. Nothing is subtracted: no load switches.
"rise_power" is the input's rising edge. A pin with no such state (every
input of the full adder: each edge toggles SUM) gets no table: all its
energy is in the output arcs, and a table measured in any other state would
count an output's switching twice.

The window of every edge, output arc or input-only, is the same: it opens
when the input ramp starts (START_NS for the rising edge, START_NS + half
for the falling one) and lasts half = max(slews) / 0.6 + SETTLE_NS, whatever
the edge's own slew. Ramps start at 0 V (rising) or VDD (falling) at the
window's start and are linear over slew / 0.6.

Pin capacitance (rise / fall, pF) is the magnitude of the charge the input
source delivers over the rising / falling edge's window, divided by VDD, at
input slew slews[CAP_POINT[0]] and load loads[CAP_POINT[1]] on every
output, in the FIRST side state (binary order of the other inputs, first
input most significant) under which the pin toggles some output; a pin that
toggles no output in any legal state uses the first output-still state
instead. For a one-output cell that is the first state of
Cell.sensitizations(pin). The Liberty states the slew, load and state in a
comment.

Leakage (nW) is VDD * I(VPWR) at the DC operating point of each legal input
state, with gmin lowered: ngspice's default 1e-12 S across every junction
adds pA-level currents as large as the leakage itself.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis.description import Cell
from ovis.signoff.ngspice import SimulationError, corner, model_header, simulate, subckt_ports

# The kit's hd index values (sky130_fd_sc_hd__*.lib, del_1_7_7): ns and pF.
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00116639, 0.00272092, 0.0063473, 0.0148068, 0.034541, 0.0805764)

DELAY_PCT = 50.0
OPTIONS = "gmin=1e-15 chgtol=1e-18 trtol=3"
# ngspice's KLU sparse solver (compiled in; SPARSE 1.3 is the default): the
# decks of the full adder run 2.5-3x faster. Measured when the solver
# changed, against the same decks on SPARSE: every entry of every logic cell
# at both corners within the Liberty compare (1% or 0.5 ps) but five
# transitions at the two smallest loads, up to 1.8% (0.8 ps), inside the 2%
# that OPTIONS held against a 1 ps-step reference, and one leakage state of
# ovis_csc0_4, 1.1% of 1.0 pW.
SOLVER = "klu"
UNITS_PER_RUN = 7        # cell instances per ngspice deck (one slew row of a table)
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20.0, 80.0
SLEW_DERATE = 1.0
# Input capacitance comes from the input ramp's charge at this table point.
CAP_POINT = (3, 3)

START_NS = 0.1        # first edge; the transient begins at the DC point
# After a ramp ends: long enough for the slowest output to settle. The x4
# cells then still draw a slow tail from VPWR (internal nodes settling, some
# 20 nW for ~10 ns), so an edge's energy grows with its window by about 1%;
# the window is the length the independent bench uses (ramp + 12 ns), whose
# check on every probe is that the output has settled by then.
SETTLE_NS = 12.0


@dataclass
class Arc:
    pin: str
    sense: str                      # "negative_unate" or "positive_unate"
    states: list[dict[str, int]]    # side inputs of every sensitization; tables hold their max
    cell_rise: list[list[float]]    # [slew][load], ns; "rise" is the output edge
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]]   # pJ per output rise, convention in the module doc
    fall_power: list[list[float]]
    output: str = ""                # the output this arc drives
    # States whose internal energy is booked on another output's arc (0 here), with that output.
    booked: list[tuple[dict[str, int], str]] = field(default_factory=list)


@dataclass
class InputPower:
    """Energy of an input edge that leaves every output still (pJ per slew)."""
    pin: str
    states: list[dict[str, int]]    # side inputs of every output-still toggle; values hold their max
    load: float                     # pF on every output meanwhile
    rise_power: list[float]         # input rising edge
    fall_power: list[float]


@dataclass
class Characterization:
    cell: str                       # Liberty name, e.g. ovis_csc0_1
    corner: str
    vdd: float
    temperature_c: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    function: str                   # of the first output
    output: str                     # the first output
    inputs: tuple[str, ...]
    never: tuple[str, ...]
    arcs: list[Arc] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # pin: (rise, fall) pF
    capacitance_at: dict[str, tuple[float, float, dict[str, int]]] = field(default_factory=dict)  # slew, load, side
    input_power: dict[str, InputPower] = field(default_factory=dict)
    leakage: list[tuple[dict[str, int], float]] = field(default_factory=list)  # (state, nW)
    outputs: tuple[str, ...] = ()                   # every output, in the description's order
    functions: tuple[tuple[str, str], ...] = ()     # (output, function)

    def __post_init__(self):
        if not self.outputs:
            self.outputs = (self.output,)
        if not self.functions:
            self.functions = ((self.output, self.function),)

    @property
    def leakage_avg(self) -> float:
        return sum(p for _, p in self.leakage) / len(self.leakage)


def dut(netlist: Path, cell: Cell, drive: int) -> tuple[str, list[str]]:
    """The subckt to simulate and its ports in the order its `.subckt` line
    gives them, which must be the cell's ports (`Cell.ports`), in any
    order: the decks wire each port by its name (`_instance`). An extracted
    line lists them in the order of the GDS's labels, which says nothing of
    the layout. The subckt is the cell's Liberty name, or the file's only
    subckt (a stand-in netlist under another name)."""
    netlist = Path(netlist)
    try:
        name, ports = subckt_ports(netlist, cell.lib_name(drive))
    except SimulationError:
        names = re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)
        if len(names) != 1:
            raise
        name, ports = subckt_ports(netlist, names[0])
    if sorted(ports) != sorted(cell.ports):
        raise SimulationError(f"{netlist}: subckt {name} ports {' '.join(ports)} are not the cell's "
                              f"ports {' '.join(cell.ports)}")
    return name, list(ports)


def _instance(tag: str, sub: str, order: list[str], nets: dict[str, str]) -> str:
    # `order` is the subckt line's own: each place gets the net of that port's name
    return f"x{tag} " + " ".join(nets[p] for p in order) + f" {sub}"


def _side(value: int) -> str:
    return "vhi" if value else "0"


def _toggles(cell: Cell, pin: str):
    """(side, {output: (lo value, hi value)}) for every side state under
    which `pin` toggles between two legal vectors, binary order."""
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = {**side, pin: 0}, {**side, pin: 1}
        if cell.legal(lo) and cell.legal(hi):
            yield side, {o: (cell.evaluate(lo, o), cell.evaluate(hi, o)) for o in cell.outputs}


def sensitizations(cell: Cell, pin: str, output: str) -> list[dict[str, int]]:
    """Side-input values under which `pin` alone toggles `output`, both end
    vectors legal (Cell.sensitizations for any output)."""
    return [side for side, v in _toggles(cell, pin) if v[output][0] != v[output][1]]


def still_states(cell: Cell, pin: str) -> list[dict[str, int]]:
    """Side-input values under which `pin` toggles between two legal
    vectors and every output stays where it is (input-pin power)."""
    return [side for side, v in _toggles(cell, pin) if all(lo == hi for lo, hi in v.values())]


def _max_grid(grids: list[list[list[float]]]) -> list[list[float]]:
    return [[max(g[i][j] for g in grids) for j in range(len(grids[0][0]))] for i in range(len(grids[0]))]


def _max_row(rows: list[list[float]]) -> list[float]:
    return [max(r[i] for r in rows) for i in range(len(rows[0]))]


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def worst_of_states(arcs: list[Arc]) -> Arc:
    """One arc (output, pin, sense) from one Arc per side state: every table
    entry the worst (largest) over the states, whichever was found first;
    the states and the bookings listed in the order given."""
    a = arcs[0]
    return Arc(pin=a.pin, sense=a.sense, output=a.output, states=[s for x in arcs for s in x.states],
               booked=[b for x in arcs for b in x.booked],
               **{t: _max_grid([getattr(x, t) for x in arcs]) for t in TABLES})


def characterize(cell: Cell, drive: int, netlist: Path, corner_name: str, workdir: Path,
                 slews: tuple[float, ...] = SLEWS, loads: tuple[float, ...] = LOADS) -> Characterization:
    c = corner(corner_name)
    vdd = c.vdd
    sub, order = dut(netlist, cell, drive)
    ramp_max = max(slews) / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
    half = ramp_max + SETTLE_NS
    t_rise, t_fall = START_NS, START_NS + half
    stop = START_NS + 2 * half
    # CAP_POINT's slew and load wherever they stand in the grid given (a
    # sub-grid of the full one keeps them), else the grid's last point.
    ci, cj = (axis.index(full[k]) if full[k] in axis else min(k, len(axis) - 1)
              for axis, full, k in ((tuple(slews), SLEWS, CAP_POINT[0]), (tuple(loads), LOADS, CAP_POINT[1])))
    cap_load = loads[cj]
    outs = cell.outputs
    ynet = {o: f"y{k}_" for k, o in enumerate(outs)}   # output net prefix, instance tag appended

    lines = [f"* OVIS characterization {cell.lib_name(drive)} at {c.name}", model_header(c.name),
             f'.include "{Path(netlist).resolve()}"',
             # gmin: see the module doc. chgtol: the default 1e-14 C exceeds a
             # 0.5 fF load's whole charge, so the step control ignored the
             # fast small-load edges; with trtol=3 and a 1 ps-step reference
             # every delay and slew agreed within 2%, at half the steps of tmax=20p.
             f".option {OPTIONS} {SOLVER}",
             f"vhi vhi 0 {vdd:g}"]
    units: list[tuple[list[str], list[str]]] = []   # (netlist lines, .meas lines) per instance
    vin = lambda lv: f"{lv * vdd / 100:.6g}"  # noqa: E731

    # Every side state under which a pin toggles some output is simulated
    # once per table point; each output it toggles is measured there, and
    # each table entry keeps the worst state (one arc per output, pin, sense).
    plans = []      # (pin, side, {output: sense} of the outputs it toggles)
    for pin in cell.inputs:
        for side, v in _toggles(cell, pin):
            moved = {o: "positive_unate" if hi > lo else "negative_unate" for o, (lo, hi) in v.items() if lo != hi}
            if moved:
                plans.append((pin, side, moved))
    if not plans:
        raise SimulationError(f"{cell.name}: no input can toggle an output legally")
    # Input edges that leave every output still, one load, every slew.
    stills = [(pin, side) for pin in cell.inputs for side in still_states(cell, pin)]
    # Where the pin capacitance is measured: first state toggling an output, else first still one.
    cap_side = {}
    for pin in cell.inputs:
        sens = [side for p, side, _ in plans if p == pin]
        still = still_states(cell, pin)
        if not sens and not still:
            raise SimulationError(f"{cell.name}: input {pin} never toggles between two legal vectors")
        cap_side[pin] = ("a", sens[0]) if sens else ("s", still[0])

    def bench(t: str, pin: str, side: dict, ramp: float, cl: float) -> None:
        nets = {p: _side(v) for p, v in side.items()}
        nets.update({pin: f"in{t}", "VPWR": f"vp{t}", "VPB": f"vp{t}", "VGND": "0", "VNB": "0"})
        nets.update({o: f"{ynet[o]}{t}" for o in outs})
        units.append(([], []))
        units[-1][0].extend([
            f"vp{t} vp{t} 0 {vdd:g}",
            f"vin{t} in{t} 0 pwl(0 0 {t_rise:.6g}n 0 {t_rise + ramp:.6g}n {vdd:g} "
            f"{t_fall:.6g}n {vdd:g} {t_fall + ramp:.6g}n 0)",
            _instance(t, sub, order, nets),
            # every output carries the table point's load (module doc)
            *[f"cl{k}_{t} {ynet[o]}{t} 0 {cl:.6g}p" for k, o in enumerate(outs)],
        ])

    def window(key: str, what: str, t: str, t0: float) -> str:
        return f".meas tran {key}{t} integ i({what}{t}) from={t0:.6g}n to={t0 + half:.6g}n"

    for a, (pin, side, moved) in enumerate(plans):
        for i, s in enumerate(slews):
            ramp = s / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
            for j, cl in enumerate(loads):
                t = f"{a}_{i}_{j}"
                bench(t, pin, side, ramp, cl)
                mid = vin(DELAY_PCT)
                meas = units[-1][1]
                for iedge, t0 in (("rise", t_rise), ("fall", t_fall)):
                    meas.append(window(f"q{iedge}", "vp", t, t0))
                    if (i, j) == (ci, cj) and cap_side[pin] == ("a", side):
                        meas.append(window(f"c{iedge}", "vin", t, t0))
                for k, o in enumerate(outs):
                    if o not in moved:
                        continue
                    # Input rising edge first: the output's edge follows the sense.
                    first = "rise" if moved[o] == "positive_unate" else "fall"
                    second = "fall" if first == "rise" else "rise"
                    y = f"{ynet[o]}{t}"
                    for iedge, oedge in (("rise", first), ("fall", second)):
                        o_from, o_to = (SLEW_LOW_PCT, SLEW_HIGH_PCT) if oedge == "rise" else (SLEW_HIGH_PCT, SLEW_LOW_PCT)
                        meas += [
                            f".meas tran d{k}{oedge}{t} trig v(in{t}) val={mid} {iedge}=1 targ v({y}) val={mid} {oedge}=1",
                            f".meas tran s{k}{oedge}{t} trig v({y}) val={vin(o_from)} {oedge}=1 "
                            f"targ v({y}) val={vin(o_to)} {oedge}=1",
                        ]
    for b, (pin, side) in enumerate(stills):
        for i, s in enumerate(slews):
            t = f"s{b}_{i}"
            bench(t, pin, side, s / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0, cap_load)
            meas = units[-1][1]
            for iedge, t0 in (("rise", t_rise), ("fall", t_fall)):
                meas.append(window(f"q{iedge}", "vp", t, t0))
                if i == ci and cap_side[pin] == ("s", side):
                    meas.append(window(f"c{iedge}", "vin", t, t0))

    states = cell.vectors()
    leak: tuple[list[str], list[str]] = ([], [])
    for m, v in enumerate(states):
        nets = {p: _side(x) for p, x in v.items()}
        nets.update({"VPWR": f"vl{m}", "VPB": f"vl{m}", "VGND": "0", "VNB": "0"})
        nets.update({o: f"{ynet[o]}l{m}" for o in outs})
        leak[0].extend([f"vl{m} vl{m} 0 {vdd:g}", _instance(f"l{m}", sub, order, nets)])
        # The transient starts from the operating point: its t=0 value is the DC solution.
        leak[1].append(f".meas tran leak{m} find i(vl{m}) at=0")
    units.append(leak)

    # Instances run UNITS_PER_RUN to a deck, one deck after another: in one
    # transient every instance's edges set the time step of all of them, so
    # one deck of all grew with the square of their number (a x4 cell took a
    # quarter of an hour a corner). Each instance is independent, so the
    # results are those of one deck.
    r: dict[str, float] = {}
    for k in range(0, len(units), UNITS_PER_RUN):
        chunk = units[k:k + UNITS_PER_RUN]
        body = [x for u in chunk for x in u[0]]
        meas = [x for u in chunk for x in u[1]]
        deck = lines + body + [f".tran 10p {stop:.6g}n 0 200p", *meas, ".end", ""]
        r.update(simulate("\n".join(deck), Path(workdir), f"char_{c.name}_{k // UNITS_PER_RUN}"))

    out = Characterization(cell=cell.lib_name(drive), corner=c.name, vdd=vdd, temperature_c=c.temperature_c,
                           slews=tuple(slews), loads=tuple(loads), function=cell.function,
                           output=cell.output, inputs=cell.inputs, never=cell.never,
                           outputs=outs, functions=tuple(cell.functions))
    grid = lambda f: [[f(i, j) for j in range(len(loads))] for i in range(len(slews))]  # noqa: E731
    ns, pj = 1e9, 1e12
    # i(v) is the current into the source's + node: a supply delivering is negative.
    energy = lambda q: -vdd * q * pj  # noqa: E731
    groups: dict[tuple[str, str, str], list[Arc]] = {}
    for a, (pin, side, moved) in enumerate(plans):
        g = lambda key, i, j, a=a: r[f"{key}{a}_{i}_{j}"]  # noqa: E731
        # every toggling output's load switches: C V^2 / 2 each, on both edges
        half_cv2 = lambda j: 0.5 * loads[j] * vdd * vdd * len(moved)  # noqa: E731
        # the edge's internal energy goes to the first toggling output only (module doc)
        owner = next(o for o in outs if o in moved)
        up = {o: "qrise" if sense == "positive_unate" else "qfall" for o, sense in moved.items()}
        down = {o: "qfall" if q == "qrise" else "qrise" for o, q in up.items()}
        for k, o in enumerate(outs):
            if o not in moved:
                continue
            if o == owner:
                power = lambda q, i, j: energy(g(q, i, j)) - half_cv2(j)  # noqa: E731
            else:
                power = lambda q, i, j: 0.0  # noqa: E731
            groups.setdefault((o, pin, moved[o]), []).append(Arc(
                pin=pin, sense=moved[o], states=[dict(side)], output=o,
                booked=[] if o == owner else [(dict(side), owner)],
                cell_rise=grid(lambda i, j, k=k: g(f"d{k}rise", i, j) * ns),
                cell_fall=grid(lambda i, j, k=k: g(f"d{k}fall", i, j) * ns),
                rise_transition=grid(lambda i, j, k=k: g(f"s{k}rise", i, j) * ns),
                fall_transition=grid(lambda i, j, k=k: g(f"s{k}fall", i, j) * ns),
                # the window is the input edge's: the one that makes o rise, then fall
                rise_power=grid(lambda i, j, power=power, q=up[o]: power(q, i, j)),
                fall_power=grid(lambda i, j, power=power, q=down[o]: power(q, i, j)),
            ))
        if cap_side[pin] == ("a", side):
            # Charge the ramp pushes into the pin over each edge, per volt.
            out.capacitance[pin] = (abs(r[f"crise{a}_{ci}_{cj}"]) / vdd * pj,
                                    abs(r[f"cfall{a}_{ci}_{cj}"]) / vdd * pj)
    for key in sorted(groups, key=lambda x: (outs.index(x[0]), cell.inputs.index(x[1]), x[2])):
        out.arcs.append(worst_of_states(groups[key]))
    for b, (pin, side) in enumerate(stills):
        rise = [energy(r[f"qrises{b}_{i}"]) for i in range(len(slews))]
        fall = [energy(r[f"qfalls{b}_{i}"]) for i in range(len(slews))]
        if pin in out.input_power:
            ip = out.input_power[pin]
            ip.states.append(dict(side))
            ip.rise_power = _max_row([ip.rise_power, rise])
            ip.fall_power = _max_row([ip.fall_power, fall])
        else:
            out.input_power[pin] = InputPower(pin, [dict(side)], cap_load, rise, fall)
        if cap_side[pin] == ("s", side):
            out.capacitance[pin] = (abs(r[f"crises{b}_{ci}"]) / vdd * pj, abs(r[f"cfalls{b}_{ci}"]) / vdd * pj)
    for pin in cell.inputs:
        out.capacitance_at[pin] = (slews[ci], cap_load, dict(cap_side[pin][1]))
    out.leakage = [(v, -vdd * r[f"leak{m}"] * 1e9) for m, v in enumerate(states)]
    return out
