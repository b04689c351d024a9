"""The full adder's sizing sweep (reports/sizing_fa.md, ovis/sizing.py): its
chosen row is the lowest power-delay product of the table, it is the widths
the description draws, and its CIN -> COUT delays and energy per CIN edge
are re-derived by the independent bench (ovis.bench: its own deck,
stimulus and measurement) on the same netlist (the sweep's schematic with
its stated estimates) and models, at the same load and slew. A report that
claims half the delay, or half the energy, fails."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ovis import library as lib
from ovis import sizing
from ovis.bench.check import ENERGY, TIME, report_probes, simulate_cell
from ovis.bench.figures import at_point
from ovis.description import leaves, load
from ovis.views.liberty import read_liberty

REPORT = lib.REPORTS / "sizing_fa.md"
ROW = re.compile(r"^\| (\d+) \| ([\d.]+)/([\d.]+) \| ([\d.]+)/([\d.]+) \| (\w+) \| ([\d.]+)/([\d.]+) \| ([\d.]+) \| "
                 r"([\d.]+) / ([\d.]+) \| ([\d.]+) \| ([\d.]+)( \(chosen\))?", re.M)


def _rows(text: str) -> list[tuple]:
    """(rank, Sizing, worst ps, rise ps, fall ps, fJ per edge, PDP, chosen) of the candidates table."""
    table = text.split("## Candidates, by PDP")[1].split("\n## ")[0]
    out = []
    for m in ROW.finditer(table):
        g = m.groups()
        s = sizing.Sizing(float(g[1]), float(g[2]), float(g[3]), float(g[4]), *sizing.SUM[g[5]],
                          float(g[6]), float(g[7]))
        out.append((int(g[0]), s, *map(float, g[8:13]), g[13] is not None))
    return out


def _problems(text: str, fresh: dict) -> list[str]:
    (_, _, worst, rise, fall, energy, _, _), = [r for r in _rows(text) if r[-1]]
    bad = []
    for what, printed, value, tol in (("rise", rise, fresh["rise"], TIME), ("fall", fall, fresh["fall"], TIME),
                                      ("worst", worst, max(fresh["rise"], fresh["fall"]), TIME),
                                      ("energy", energy, fresh["energy"], ENERGY)):
        if not tol.ok(value, printed):
            bad.append(f"{what}: report {printed}, bench {value:.4g}")
    return bad


@pytest.fixture(scope="module")
def fresh(run_dir):
    """The chosen row on the bench: COUT<-CIN worst over its sensitizing
    states (ps), and the supply's energy per CIN edge (fJ)."""
    chosen, = [r for r in _rows(REPORT.read_text()) if r[-1]]
    net = run_dir / "sizing" / "fa.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(sizing.subckt(chosen[1], "ovis_fa_1"))
    cell = load("fa")
    liberty = read_liberty(lib.VIEWS / f"ovis__{sizing.CORNER}.lib")   # thresholds only
    load_pf = sizing.fo4_load(1)[2]
    slew = sizing.SLEW_NS
    run = simulate_cell(cell, "ovis_fa_1", net, sizing.CORNER, liberty, run_dir / "sizing" / "bench",
                        extra=report_probes(cell, slew, load_pf), entries=False)
    f = at_point(cell, run, slew, load_pf)
    arc = f.arcs["COUT<-CIN"]
    return {"rise": arc["cell_rise"] * 1e3, "fall": arc["cell_fall"] * 1e3, "energy": f.edge_energy["CIN"] * 1e3}


def test_chosen_row_is_the_lowest_pdp_and_the_drawn_widths():
    rows = _rows(REPORT.read_text())
    assert len(rows) >= 20, len(rows)
    chosen = [r for r in rows if r[-1]]
    assert len(chosen) == 1 and chosen[0][6] == min(r[6] for r in rows), chosen
    s = chosen[0][1]
    fa = load("fa")
    want = {"COUT_N": {"p": {s.carry_p, s.cin_p}, "n": {s.carry_n, s.cin_n}},
            "SUM_N": {"p": {s.sum_p, s.stack_p}, "n": {s.sum_n, s.stack_n}},
            "COUT": {"p": {s.inv_p}, "n": {s.inv_n}}, "SUM": {"p": {s.inv_p}, "n": {s.inv_n}}}
    for st in fa.stages:
        for kind, net in (("p", st.pullup), ("n", st.pulldown)):
            assert {d.w for d in leaves(net)} == want[st.output][kind], (st.output, kind)
    cin = [d.w for st in fa.stages if st.output == "COUT_N" for d in leaves(st.pulldown) if d.gate == "CIN"]
    assert cin == [s.cin_n], cin


def test_chosen_row_rederived_by_the_bench(fresh):
    text = REPORT.read_text()
    assert _problems(text, fresh) == []
    # damaged copies: the delay halved, the energy halved
    line = next(l for l in text.splitlines() if l.endswith("|") and "(chosen)" in l)
    cols = [c.strip() for c in line.strip("|").split("|")]
    for k, what in ((6, "rise"), (7, "energy")):
        bad = list(cols)
        if k == 6:
            r, f = bad[6].split(" / ")
            bad[6] = f"{float(r) / 2:.1f} / {f}"
        else:
            bad[k] = f"{float(bad[k]) / 2:.2f}"
        damaged = text.replace(line, "| " + " | ".join(bad) + " |", 1)
        found = _problems(damaged, fresh)
        assert [p.split(":")[0] for p in found] == [what], found
