"""NLDM characterization of one cell at one corner, in one ngspice session.

Every table point is its own instance of the cell with its own input ramp,
load and VPWR source, all switching in the same transient: one process per
corner instead of hundreds. Thresholds follow the kit's hd Liberty header:
delay at 50% of VDD on input and output, transition 20%-80%,
slew_derate_from_library 1.0 (an index value is the 20-80 time itself, so a
linear ramp spans slew / 0.6 from rail to rail).

Internal power (energy per transition, pJ) follows the kit's hd convention:
the energy drawn from VPWR (and VPB, on the same source) over the edge's
window, minus C_load * VDD^2 / 2 on BOTH edges. A tool adds the load's
switching energy (C V^2 / 2 per toggle) itself; over a full cycle the two
edges then sum to exactly what VPWR delivered. With this convention falling
edges into large loads are negative, as in the kit.

Leakage (nW) is VDD * I(VPWR) at the DC operating point of each legal input
state, with gmin lowered: ngspice's default 1e-12 S across every junction
adds pA-level currents as large as the leakage itself.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis.description import Cell
from ovis.signoff.ngspice import SimulationError, corner, model_header, simulate, subckt_ports

# The kit's hd index values (sky130_fd_sc_hd__*.lib, del_1_7_7): ns and pF.
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00116639, 0.00272092, 0.0063473, 0.0148068, 0.034541, 0.0805764)

DELAY_PCT = 50.0
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20.0, 80.0
SLEW_DERATE = 1.0

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
START_NS = 0.1        # first edge; the transient begins at the DC point
SETTLE_NS = 20.0      # after a ramp ends, long enough for the slowest output to settle


@dataclass
class Arc:
    pin: str
    sense: str                      # "negative_unate" or "positive_unate"
    when: dict[str, int]            # side inputs of the simulated sensitization
    cell_rise: list[list[float]]    # [slew][load], ns; "rise" is the output edge
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]]   # pJ per output rise, convention in the module doc
    fall_power: list[list[float]]


@dataclass
class Characterization:
    cell: str                       # Liberty name, e.g. ovis_csc0_1
    corner: str
    vdd: float
    temperature_c: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    function: str
    output: str
    inputs: tuple[str, ...]
    never: tuple[str, ...]
    arcs: list[Arc] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # pin: (rise, fall) pF
    leakage: list[tuple[dict[str, int], float]] = field(default_factory=list)  # (state, nW)

    @property
    def leakage_avg(self) -> float:
        return sum(p for _, p in self.leakage) / len(self.leakage)


def dut(netlist: Path, cell: Cell, drive: int) -> tuple[str, list[str]]:
    """The subckt to simulate and its ports in Magic's order, named as the
    description names them. The subckt is the cell's Liberty name, or the
    file's only subckt (a stand-in netlist under another name)."""
    netlist = Path(netlist)
    try:
        name, ports = subckt_ports(netlist, cell.lib_name(drive))
    except SimulationError:
        names = re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)
        if len(names) != 1:
            raise
        name, ports = subckt_ports(netlist, names[0])
    need = {p.upper(): p for p in (*cell.inputs, cell.output, *SUPPLIES)}
    got = [p.upper() for p in ports]
    missing = sorted(set(need) - set(got))
    extra = sorted(set(got) - set(need))
    if missing or extra:
        raise SimulationError(f"{netlist}: subckt {name} ports {ports} do not match the cell "
                              f"(missing {missing}, unknown {extra})")
    return name, [need[p] for p in got]


def _instance(tag: str, sub: str, order: list[str], nets: dict[str, str]) -> str:
    return f"x{tag} " + " ".join(nets[p] for p in order) + f" {sub}"


def _side(value: int) -> str:
    return "vhi" if value else "0"


def characterize(cell: Cell, drive: int, netlist: Path, corner_name: str, workdir: Path,
                 slews: tuple[float, ...] = SLEWS, loads: tuple[float, ...] = LOADS) -> Characterization:
    c = corner(corner_name)
    vdd = c.vdd
    sub, order = dut(netlist, cell, drive)
    ramp_max = max(slews) / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
    # Input capacitance comes from the input ramp's charge at the grid's
    # middle point: (3, 3) on the kit's 7x7 grid.
    cap_point = (len(slews) // 2, len(loads) // 2)
    half = ramp_max + SETTLE_NS
    t_rise, t_fall = START_NS, START_NS + half
    stop = START_NS + 2 * half

    lines = [f"* OVIS characterization {cell.lib_name(drive)} at {c.name}", model_header(c.name),
             f'.include "{Path(netlist).resolve()}"',
             # gmin: see the module doc. chgtol: the default 1e-14 C exceeds a
             # 0.5 fF load's whole charge, so the step control ignored the
             # fast small-load edges; with trtol=3 and a 1 ps-step reference
             # every delay and slew agreed within 2%, at half the steps of tmax=20p.
             ".option gmin=1e-15 chgtol=1e-18 trtol=3",
             f"vhi vhi 0 {vdd:g}"]
    meas = []
    vin = lambda lv: f"{lv * vdd / 100:.6g}"  # noqa: E731

    # Every sensitization of every pin is simulated; the table keeps the
    # slowest per timing sense (one arc per pin and sense).
    plans = []
    for pin in cell.inputs:
        for k, side in enumerate(cell.sensitizations(pin)):
            lo, hi = cell.evaluate({**side, pin: 0}), cell.evaluate({**side, pin: 1})
            sense = "positive_unate" if hi > lo else "negative_unate"
            plans.append((pin, k, side, sense))
    if not plans:
        raise SimulationError(f"{cell.name}: no input can toggle the output legally")

    for a, (pin, k, side, sense) in enumerate(plans):
        # Input rising edge first: the output's edge follows the sense.
        out_first = "rise" if sense == "positive_unate" else "fall"
        out_second = "fall" if out_first == "rise" else "rise"
        for i, s in enumerate(slews):
            ramp = s / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
            for j, cl in enumerate(loads):
                t = f"{a}_{i}_{j}"
                nets = {p: _side(v) for p, v in side.items()}
                nets.update({pin: f"in{t}", cell.output: f"y{t}", "VPWR": f"vp{t}", "VPB": f"vp{t}",
                             "VGND": "0", "VNB": "0"})
                lines += [
                    f"vp{t} vp{t} 0 {vdd:g}",
                    f"vin{t} in{t} 0 pwl(0 0 {t_rise:.6g}n 0 {t_rise + ramp:.6g}n {vdd:g} "
                    f"{t_fall:.6g}n {vdd:g} {t_fall + ramp:.6g}n 0)",
                    _instance(t, sub, order, nets),
                    f"cl{t} y{t} 0 {cl:.6g}p",
                ]
                mid = vin(DELAY_PCT)
                for n, (iedge, oedge, t0) in enumerate((("rise", out_first, t_rise), ("fall", out_second, t_fall))):
                    o_from, o_to = (SLEW_LOW_PCT, SLEW_HIGH_PCT) if oedge == "rise" else (SLEW_HIGH_PCT, SLEW_LOW_PCT)
                    meas += [
                        f".meas tran d{oedge}{t} trig v(in{t}) val={mid} {iedge}=1 targ v(y{t}) val={mid} {oedge}=1",
                        f".meas tran s{oedge}{t} trig v(y{t}) val={vin(o_from)} {oedge}=1 "
                        f"targ v(y{t}) val={vin(o_to)} {oedge}=1",
                        f".meas tran q{oedge}{t} integ i(vp{t}) from={t0:.6g}n to={t0 + half:.6g}n",
                    ]
                    if (i, j) == cap_point:
                        meas.append(f".meas tran c{iedge}{t} integ i(vin{t}) from={t0:.6g}n to={t0 + half:.6g}n")

    states = cell.vectors()
    for m, v in enumerate(states):
        nets = {p: _side(x) for p, x in v.items()}
        nets.update({cell.output: f"yl{m}", "VPWR": f"vl{m}", "VPB": f"vl{m}", "VGND": "0", "VNB": "0"})
        lines += [f"vl{m} vl{m} 0 {vdd:g}", _instance(f"l{m}", sub, order, nets)]
        # The transient starts from the operating point: its t=0 value is the DC solution.
        meas.append(f".meas tran leak{m} find i(vl{m}) at=0")

    lines += [f".tran 10p {stop:.6g}n 0 200p", *meas, ".end", ""]
    r = simulate("\n".join(lines), Path(workdir), f"char_{c.name}")

    out = Characterization(cell=cell.lib_name(drive), corner=c.name, vdd=vdd, temperature_c=c.temperature_c,
                           slews=tuple(slews), loads=tuple(loads), function=cell.function,
                           output=cell.output, inputs=cell.inputs, never=cell.never)
    grid = lambda f: [[f(i, j) for j in range(len(loads))] for i in range(len(slews))]  # noqa: E731
    ns, pj = 1e9, 1e12
    best: dict[tuple[str, str], tuple[float, Arc]] = {}
    for a, (pin, k, side, sense) in enumerate(plans):
        g = lambda key, i, j, a=a: r[f"{key}{a}_{i}_{j}"]  # noqa: E731
        half_cv2 = lambda j: 0.5 * loads[j] * vdd * vdd  # noqa: E731
        arc = Arc(
            pin=pin, sense=sense, when=dict(side),
            cell_rise=grid(lambda i, j: g("drise", i, j) * ns),
            cell_fall=grid(lambda i, j: g("dfall", i, j) * ns),
            rise_transition=grid(lambda i, j: g("srise", i, j) * ns),
            fall_transition=grid(lambda i, j: g("sfall", i, j) * ns),
            # i(v) is the current into the source's + node: a supply delivering is negative.
            rise_power=grid(lambda i, j: -vdd * g("qrise", i, j) * pj - half_cv2(j)),
            fall_power=grid(lambda i, j: -vdd * g("qfall", i, j) * pj - half_cv2(j)),
        )
        worst = sum(map(sum, arc.cell_rise)) + sum(map(sum, arc.cell_fall))
        if (pin, sense) not in best or worst > best[(pin, sense)][0]:
            best[(pin, sense)] = (worst, arc)
        ci, cj = cap_point
        if cell.sensitizations(pin)[0] == side:
            # Charge the ramp pushes into the pin over each edge, per volt.
            out.capacitance[pin] = (abs(r[f"crise{a}_{ci}_{cj}"]) / vdd * pj,
                                    abs(r[f"cfall{a}_{ci}_{cj}"]) / vdd * pj)
    out.arcs = [best[key][1] for key in sorted(best, key=lambda x: (cell.inputs.index(x[0]), x[1]))]
    out.leakage = [(v, -vdd * r[f"leak{m}"] * 1e9) for m, v in enumerate(states)]
    return out
