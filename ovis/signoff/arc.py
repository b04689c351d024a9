"""Spot check of the Liberty tables: one arc at a point off the grid.

A bench of its own (one instance, fine time step), not the table bench, so
a fault shared by the table bench and its measures cannot confirm itself.
The simulated values must match the bilinear interpolation of the tables
within 5% or 2 ps, whichever is larger.
"""
from __future__ import annotations

import math
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from ovis.characterize import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, dut
from ovis.description import Cell
from ovis.signoff.ngspice import corner, model_header, simulate

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REL, ABS_NS = 0.05, 0.002


@dataclass
class ArcCheck:
    table: str
    slew: float
    load: float
    simulated: float   # ns
    interpolated: float

    @property
    def ok(self) -> bool:
        return abs(self.simulated - self.interpolated) <= max(REL * abs(self.interpolated), ABS_NS)

    def __str__(self) -> str:
        return (f"{self.table} at slew {self.slew:.6g} ns, load {self.load:.6g} pF: simulated "
                f"{self.simulated:.6g}, table {self.interpolated:.6g} ({'ok' if self.ok else 'FAIL'})")


def bilinear(table: dict, x: float, y: float) -> float:
    """Interpolate (or extrapolate from the edge cell) as STA tools do."""
    xs, ys, v = table["index_1"], table["index_2"], table["values"]

    def cell_of(axis, val):
        return min(max(bisect_right(axis, val) - 1, 0), len(axis) - 2)

    i, j = cell_of(xs, x), cell_of(ys, y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def off_grid(table: dict) -> tuple[float, float]:
    """Geometric middle of the grid cell right above the centre point: as
    far from every index value as the table allows."""
    xs, ys = table["index_1"], table["index_2"]
    i, j = len(xs) // 2, len(ys) // 2
    return math.sqrt(xs[i] * xs[i + 1]), math.sqrt(ys[j] * ys[j + 1])


def _parse_when(when: str) -> dict[str, int]:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&") if t}


def check_arc(cell: Cell, drive: int, netlist: Path, corner_name: str, liberty: dict, pin: str,
              workdir: Path, slew: float | None = None, load: float | None = None) -> list[ArcCheck]:
    """Simulate `pin` -> output at (slew, load) (default: off_grid) and
    compare the four timing tables of that arc. Returns every comparison."""
    name = cell.lib_name(drive)
    arcs = {k: a for k, a in liberty["cells"][name]["timing"].items() if k.split(" ")[0] == f"{cell.output}<-{pin}"}
    if not arcs:
        raise KeyError(f"{name}: no timing arc from {pin} in {liberty['library']}")
    key, arc = sorted(arcs.items())[0]
    if slew is None or load is None:
        slew, load = off_grid(arc["cell_rise"])
    side = _parse_when(arc["when"]) if arc.get("when") else cell.sensitizations(pin)[0]
    side.pop(pin, None)
    sense = arc["timing_sense"]

    c = corner(corner_name)
    vdd = c.vdd
    sub, ports = dut(netlist, cell, drive)
    nets = {p: ("vhi" if v else "0") for p, v in side.items()}
    nets.update({pin: "in", cell.output: "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"})
    ramp = slew / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
    t1 = 0.1
    t2 = t1 + ramp + 20.0
    stop = t2 + ramp + 20.0
    first = "rise" if sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    lv = lambda pct: f"{pct * vdd / 100:.6g}"  # noqa: E731
    lines = [f"* OVIS arc check {name} {pin} at {c.name}", model_header(c.name),
             f'.include "{Path(netlist).resolve()}"',
             f"vpwr vpwr 0 {vdd:g}", f"vhi vhi 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {t1:g}n 0 {t1 + ramp:.6g}n {vdd:g} {t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0)",
             "xdut " + " ".join(nets[p] for p in ports) + f" {sub}",
             f"cload y 0 {load:.6g}p",
             ".option chgtol=1e-18",
             f".tran 1p {stop:.6g}n 0 2p"]
    for iedge, oedge in (("rise", first), ("fall", second)):
        lo, hi = (SLEW_LOW_PCT, SLEW_HIGH_PCT) if oedge == "rise" else (SLEW_HIGH_PCT, SLEW_LOW_PCT)
        lines += [f".meas tran cell_{oedge} trig v(in) val={lv(DELAY_PCT)} {iedge}=1 "
                  f"targ v(y) val={lv(DELAY_PCT)} {oedge}=1",
                  f".meas tran {oedge}_transition trig v(y) val={lv(lo)} {oedge}=1 targ v(y) val={lv(hi)} {oedge}=1"]
    lines += [".end", ""]
    r = simulate("\n".join(lines), Path(workdir), f"arc_{name}_{pin}_{c.name}")
    return [ArcCheck(t, slew, load, r[t] * 1e9, bilinear(arc[t], slew, load)) for t in TABLES]
