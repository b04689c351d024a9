"""Issue 7, item 3: the 4-bit ripple chain of the x1 adder beside four kit
fa_1 and the kit Liberty (reports/ripple_fa.md), reported, not passed or
failed.

Every figure of the committed report is re-derived: a fresh bench run on a
fresh Magic R+C extraction of ovis_fa_1 from the library this session built
(never the schematic), and the Liberty figures again with the bench's own
table lookup (ovis.bench.lookup), not the module's. A missing adder layout
fails here with its cause; it is never skipped. Damaged chains must stop the
measurement with an error instead of giving a number.

A fresh run of the same module reproduces a fault in its arithmetic, so
every bench figure of the committed report (delays, energies, input pins,
products, carry stages, leakage, both bench FO4s, the FO4 units, and the
sentences under "Measured here" and in the Notes) is also checked against
an independent bench (tests/ripple_independent.py: its own decks, sources
and `.meas`, run by the characterizer's ngspice runner; shared with the
module are only the netlists, the models and the experiment's constants and
stimulus). The tolerances (DELAY_TOL, ENERGY_TOL, LEAKAGE_TOL below: 0.2 % of the
figure and one and a half units of its printed last digit) catch a factor
of 2 on every figure (the leakage per window is printed to three
significant digits in aJ, so the kit's tenth of an aJ is a figure too), and a swapped rise/fall pair or a worst taken as the better edge
wherever the pair's two values differ by more than one figure's room: today
every pair of delays and energies per CIN edge, ours and the kit's at both
corners (CLOSE_PAIRS, verified against the independent values below, is
empty; the closest, the kit's energy per CIN edge at ss_100C_1v60, is
0.5 fJ apart against a room of 0.4 fJ). The three carry stages after the
first (COUT0->COUT1 ... COUT2->COUT3) are within 0.1 % of one another, so
their order cannot be told.

The case c-ripple-energy-x2 (tests/fixtures/cases): a report whose energy
per random add was divided by 8 adds instead of 16 fails, each doubled
figure named.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import ripple_independent as ri
from conftest import FULL_BUILD
from ovis import library as lib
from ovis import ripple
from ovis.bench.lookup import value_at
from ovis.reports import kit_liberty

REPORT = lib.REPORTS / "ripple_fa.md"
# One unit of the report's last digit, per unit.
UNIT = {"ps": 10 ** -ripple.PS_DIGITS, "fJ": 10 ** -ripple.FJ_DIGITS, "FO4": 10 ** -ripple.FO4_DIGITS,
        "fJ.ns": 0.01}
# Float rounding at the last digit's half can flip it; one unit covers that.
TT = "tt_025C_1v80"
pytestmark = FULL_BUILD
# our Liberty: the committed one, which the report of the committed views quotes
LIBS = {c: lib.VIEWS / f"ovis__{c}.lib" for c in ripple.CORNERS}


@pytest.fixture(scope="module")
def fresh(full_build):
    """The study the complete build made afresh: a new bench run on a fresh
    extraction of ovis_fa_1 from its own library GDS, with our committed
    Liberty's figure."""
    from ovis.library import simulated_of
    s = ripple.with_liberty(simulated_of(full_build)["ripple"], LIBS)
    assert s.ours_source == ripple.LAYOUT_SOURCE, s.ours_source
    return s, ripple.report(s)


@pytest.fixture(scope="module")
def kit_fa(run_dir) -> Path:
    return ripple.kit_netlist(ripple.KIT_FA, run_dir / "ripple_kit")


def test_committed_report_is_of_the_layout():
    """The committed figures are of our layout's extraction, not a stand-in."""
    text = REPORT.read_text()
    m = re.search(r"^\*\*Ours:\*\* (.*)$", text, re.M)
    assert m, f"{REPORT}: no **Ours:** line"
    assert m.group(1) == ripple.LAYOUT_SOURCE, (
        f"{REPORT} was made from {m.group(1)!r}, not from the layout: refresh it with "
        "`python -m ovis.ripple OUT_DIR` once ovis_fa_1 is in the library")


def test_fresh_run_reproduces_committed_figures(fresh):
    committed = ripple.read_figures(REPORT.read_text())
    got = ripple.read_figures(fresh[1])
    assert len(committed) >= 2 * 40, f"{REPORT}: only {len(committed)} figures read"
    assert sorted(committed) == sorted(got), (
        f"figures differ in kind: only committed {sorted(set(committed) - set(got))[:5]}, "
        f"only fresh {sorted(set(got) - set(committed))[:5]}")
    off = [(k, committed[k], got[k]) for k in committed if abs(committed[k] - got[k]) > UNIT[k[-1]] * 1.0001]
    assert not off, f"{len(off)} figures moved past one unit of their last digit, e.g. {off[:5]}"


def _liberty_chain(lib: dict, mux_cap: float, cell: str = ripple.KIT_FA, kit_lib: dict | None = None) -> dict:
    """A Liberty figure again (the kit's fa_1 or ours), with the bench's lookup."""
    c = lib["cells"][cell]
    vdd = lib["operating_conditions"]["voltage"]
    cin = c["pins"]["CIN"]
    mux = (kit_lib or lib)["cells"][ripple.KIT_MUX]["pins"]
    mux_pin = mux["A1"] if mux["A1"]["capacitance"] >= mux["A0"]["capacitance"] else mux["A0"]
    assert mux_pin["capacitance"] == mux_cap
    # picked by sense here without the module's helper: the kit has two SUM<-CIN groups
    carry = c["timing"]["COUT<-CIN"]
    # A=1, B=0: ours has an internal_power group per SUM sense, each naming its states
    pw = {k.split()[0]: g for k, g in c["power"].items() if not g.get("states") or "A&!B" in g["states"]}
    sarc = [a for k, a in c["timing"].items() if k.split()[0] == "SUM<-CIN" and a["timing_sense"] == "negative_unate"]
    assert len(sarc) == 1 and carry["timing_sense"] == "positive_unate", list(c["timing"])
    sarc = sarc[0]
    out, e_pj = {}, 0.0
    for cin_dir, sum_dir in (("rise", "fall"), ("fall", "rise")):
        slew, t = ripple.SLEW_PS / 1000, 0.0
        load = cin[f"{cin_dir}_capacitance"]
        for bit in range(4):
            e_pj += value_at(pw["COUT<-CIN"][f"{cin_dir}_power"], slew, cin["capacitance"])
            e_pj += value_at(pw["SUM<-CIN"][f"{sum_dir}_power"], slew, mux_cap)
            if bit == 3:
                out[f"sum3_{cin_dir}"] = (t + value_at(sarc[f"cell_{sum_dir}"], slew,
                                                       mux_pin[f"{sum_dir}_capacitance"])) * 1e3
            t += value_at(carry[f"cell_{cin_dir}"], slew, load)
            slew = value_at(carry[f"{cin_dir}_transition"], slew, load)
        out[f"cout3_{cin_dir}"] = t * 1e3
    out["energy_mean"] = (e_pj + 4 * (cin["capacitance"] + mux_cap) * vdd ** 2) / 2 * 1e3
    return out


@pytest.mark.parametrize("corner", ripple.CORNERS)
def test_liberty_figures_with_the_bench_lookup(fresh, corner):
    s, _ = fresh
    want = _liberty_chain(kit_liberty(corner), s.mux[corner][1])
    got = s.liberty[corner]
    assert sorted(want) == sorted(got)
    for k in want:
        assert abs(got[k] - want[k]) <= 1e-6 * abs(want[k]), (corner, k, got[k], want[k])
    # The carry really takes four stages: each later one is slower than the input ramp's.
    assert want["cout3_rise"] > 3 * ripple.SLEW_PS and want["sum3_rise"] > want["cout3_rise"] * 0.75
    # ours, from our Liberty, and within 10 % of the bench on the same extraction
    from ovis.views.liberty import read_liberty
    ours = _liberty_chain(read_liberty(LIBS[corner]), s.mux[corner][1], ripple.OURS, kit_liberty(corner))
    got = s.liberty_ours[corner]
    assert sorted(ours) == sorted(got)
    for k in ours:
        assert abs(got[k] - ours[k]) <= 1e-6 * abs(ours[k]), (corner, k, got[k], ours[k])
    for path, bench in (("cout3", s.ours[corner].cout3), ("sum3", s.ours[corner].sum3)):
        for e in ("rise", "fall"):
            assert abs(ours[f"{path}_{e}"] / bench[e] - 1) < 0.10, (corner, path, e, ours, bench)


def test_liberty_fo4_is_the_issues():
    """The Liberty recipe reproduces the issue's 80.9 ps for inv_1 at tt."""
    f = ripple.fo4_liberty(kit_liberty(TT))
    assert round(f["mean"], 1) == ripple.FO4_KIT_ISSUE_PS, f
    assert f["rise"] != f["fall"]


def test_sanity(fresh):
    s, _ = fresh
    fo4 = s.fo4_bench
    # the middle FO4 stage sees a real edge, slower than the 50 ps ramp at the chain's start
    assert max(fo4["in_slew_rise"], fo4["in_slew_fall"]) > ripple.SLEW_PS, fo4
    assert 0.5 < fo4["mean"] / s.fo4_liberty["mean"] < 2, (fo4, s.fo4_liberty)
    # Without layout parasitics the bench's FO4 method lands on the Liberty's figure,
    # and the extraction only adds delay.
    assert abs(s.fo4_schematic["mean"] / s.fo4_liberty["mean"] - 1) < 0.05, (s.fo4_schematic, s.fo4_liberty)
    assert fo4["mean"] > s.fo4_schematic["mean"], (fo4, s.fo4_schematic)
    for corner in ripple.CORNERS:
        for who, res in (("ours", s.ours[corner]), ("kit", s.kit[corner])):
            assert len(res.edges) == 2 and {e.cin_rising for e in res.edges} == {True, False}
            for e in res.edges:
                tag = (corner, who, e.cin_rising)
                assert e.cout3_ps > 3 * e.stage_ps[0], tag
                assert all(x > 0 for x in e.stage_ps) and abs(sum(e.stage_ps) - e.cout3_ps) < 1e-6, tag
                assert e.sum3_cross_ns > e.cout2_cross_ns, tag
                assert e.energy_fj > 0, tag
            assert res.random_fj > 0 and res.random_input_fj > 0, (corner, who)
        # the bench on the kit's extraction and the kit's Liberty agree within a factor of 2
        kit_worst = max(s.kit[corner].cout3.values())
        lib_worst = max(s.liberty[corner]["cout3_rise"], s.liberty[corner]["cout3_fall"])
        assert 0.5 < kit_worst / lib_worst < 2, (corner, kit_worst, lib_worst)
        assert s.liberty[corner]["energy_mean"] > 0


def test_random_vectors_are_fixed():
    a, b = ripple.random_vectors(), ripple.random_vectors()
    assert a == b and len(a) == ripple.N_RANDOM + 1
    # the run exercises both carry-in values and differing adds
    assert {v[1] for v in a} == {0, 1} and len(set(a)) > ripple.N_RANDOM // 2


@pytest.mark.parametrize("ab", [(0, 0), (1, 1)], ids=["kill", "generate"])
def test_no_ripple_is_an_error(kit_fa, run_dir, ab):
    """Bit 2 not propagating: the measurement must say the carry did not ripple."""
    vec = [(1, 0), (1, 0), ab, (1, 0)]
    cap = ripple.mux_load(kit_liberty(TT))[1]
    ch = ripple.simulate_chain(kit_fa, TT, ripple.propagate_vectors(vec), cap,
                               run_dir / "ripple_damage" / f"{ab[0]}{ab[1]}", "edges")
    with pytest.raises(ripple.RippleError, match="did not ripple.*COUT2"):
        ripple.ripple_edges(ch)


def test_wrong_outputs_are_an_error(kit_fa, run_dir):
    """COUT and SUM swapped inside the cell (the ports keep their names): the
    outputs miss their logic values and the run stops."""
    swap = {"COUT": "SUM", "SUM": "COUT"}
    lines = kit_fa.read_text().splitlines()
    body = [x if x.lower().startswith(".subckt") else re.sub(r"\b(COUT|SUM)\b", lambda m: swap[m.group(1)], x)
            for x in lines]
    assert body != lines
    bad = run_dir / "ripple_damage" / "swapped.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text("\n".join(body) + "\n")
    cap = ripple.mux_load(kit_liberty(TT))[1]
    with pytest.raises(ripple.RippleError, match="not at its logic value"):
        ripple.simulate_chain(bad, TT, ripple.propagate_vectors(), cap, run_dir / "ripple_damage" / "swap", "edges")


def test_missing_layout_is_an_error(run_dir):
    """A library GDS without the adder is an error naming the cause, never a schematic run."""
    from ovis.generator import build, write_gds
    gds = run_dir / "ripple_nofa" / "nofa.gds"
    write_gds([build("tap", 1)], gds)
    with pytest.raises(ripple.RippleError, match="ovis_fa_1 is not in the library GDS"):
        ripple.our_netlist(run_dir / "ripple_nofa", gds)


# ---- the committed report against an independent bench ---------------------------------------
#
# Measured (tests/ripple_independent.py against a fresh run of ovis.ripple on
# the same extractions, both on KLU): every delay, slew, energy and leakage
# within 0.015 % of the module's unrounded value (FO4 input slews 0.05 %);
# the same bench on ngspice's SPARSE solver, or at a max step of 5 or 20 ps
# instead of 10, moves them by no more than that either. Against the
# committed report every figure lands within half a unit of its printed
# digit. So each figure is allowed 0.2 % of its value (four times the worst
# measured difference), and one and a half units of its printed last digit
# (Figure.printed_room: the report's rounding, and the one unit by which
# `make views` keeps a report whose decimals moved no more); a factor of 2
# (or a half) is hundreds of times past it.
DELAY_TOL = 0.002      # delays and 20-80 % slews: 50 % crossings (trig/targ), FO4 ratios get twice it
ENERGY_TOL = 0.002     # supply and input-pin energies: integrals of a source current over windows
# Leakage: a DC supply current times the window; its figures have three
# decimals of fJ, so their printed digits dominate.
LEAKAGE_TOL = 0.002
TOL = {"delay": DELAY_TOL, "energy": ENERGY_TOL, "leakage": LEAKAGE_TOL}
# The fresh module run and the independent bench share netlist, models and
# solver: nothing may drift between them, so 0.2 % (four times the worst
# measured 0.05 %) is all they are allowed.
FRESH_TOL = {"delay": 0.002, "energy": 0.002, "leakage": 0.002}
OURS_COL, KIT_COL = ri.OURS_BENCH, ri.KIT_BENCH
# (corner, column, row, row): the rise/fall pairs closer than a figure's room,
# which a swap would not move past it (module doc): none today
CLOSE_PAIRS: set = set()


@pytest.fixture(scope="module")
def independent(run_dir) -> ri.Bench:
    """The independent bench for both corners, both adders and both FO4s,
    once per worker (every test here is in the FULL_BUILD group, so on one
    worker), on netlists extracted afresh from the library GDS."""
    work = run_dir / "ripple_independent"
    gds = lib.write_cells_gds(work / "lib")
    return ri.bench(work / "sim", ripple.our_netlist(work, gds), ripple.kit_netlist(ripple.KIT_FA, work),
                    ripple.kit_netlist(ripple.KIT_INV, work), ripple.kit_schematic(ripple.KIT_INV, work))


def _scope(f: ri.Figure) -> str:
    return next((c for c in ripple.CORNERS if c in f.where), "FO4")


def _failed(text: str, b: ri.Bench, tol: dict = TOL) -> dict[str, str]:
    """Place -> failure line of every figure off its independent value."""
    return {line.split(": ", 1)[0]: line for line in ri.failures(text, b, tol)}


@pytest.mark.parametrize("scope", ["FO4", *ripple.CORNERS])
def test_committed_bench_figures_against_independent_bench(independent, scope):
    """Every bench figure of the committed report of this corner (FO4: the
    two bench FO4s and the Notes' FO4 sentence), one failure line each."""
    text = REPORT.read_text()
    figs = [f for f in ri.figures(text, independent, TOL) if _scope(f) == scope]
    assert len(figs) >= (13 if scope == "FO4" else 62), f"{scope}: only {len(figs)} figures compared"
    print(ri.agreement(text, independent, TOL))
    off = [x for x in (f.failure() for f in figs) if x]
    assert not off, f"{REPORT}, {len(off)} figure(s) off the independent bench:\n" + "\n".join(off)


def test_every_bench_figure_is_compared(independent):
    """The check reads every number of the report's bench columns (and the
    FO4 of our Liberty's, which is in the bench FO4), none left out."""
    text = REPORT.read_text()
    table = ripple.read_figures(text)
    head = {c: [x.strip() for x in re.search(rf"## {c}\n.*?^\| figure \|(.*)\|$", text, re.M | re.S)
                .group(1).split("|")] for c in ripple.CORNERS}
    want = 0
    for (section, row, col, _, unit) in table:
        if section == "FO4":
            want += row.startswith("bench,")
        elif section in head:
            name = head[section][col - 1]
            want += name in (OURS_COL, KIT_COL) or (name == ri.OURS_LIB and unit == "FO4")
    figs = ri.figures(text, independent, TOL)
    in_tables = ("bench,", "ours (", ripple.KIT_FA)      # the FO4 table's bench rows, the corners' columns
    got = sum(1 for f in figs if " | " in f.where and f.where.split(" | ")[1].startswith(in_tables))
    assert got == want, f"{REPORT}: {want} numbers in the bench tables, {got} compared"
    assert not [f for f in figs if f.problem], [f.problem for f in figs if f.problem]


@pytest.mark.parametrize("corner", ripple.CORNERS)
def test_fresh_study_against_independent_bench(fresh, independent, corner):
    """The module's fresh study on this build, figure by figure, against the
    independent bench on the same netlists: nothing may drift between them."""
    figs = [f for f in ri.figures(fresh[1], independent, FRESH_TOL) if _scope(f) in (corner, "FO4")]
    off = [x for x in (f.failure() for f in figs) if x]
    assert not off, f"fresh ovis.ripple study, {len(off)} figure(s) off the independent bench:\n" + "\n".join(off)


# ---- damaged copies of the committed report --------------------------------------------------

def _rows(text: str, section: str):
    """(line index, cells) of the section's table rows, header first."""
    sec = None
    for i, line in enumerate(text.split("\n")):
        if line.startswith("## "):
            sec = line[3:].strip()
        elif sec == section and line.startswith("| ") and not line.startswith("| ---"):
            yield i, [c.strip() for c in line.strip()[1:-1].split("|")]


def _cell(text: str, section: str, row: str, col: str) -> str:
    rows = dict((c[0], c) for _, c in _rows(text, section))
    return rows[row][rows["figure"].index(col)]


def _set_cell(text: str, section: str, row: str, col: str, new: str) -> str:
    lines = text.split("\n")
    rows = {c[0]: (i, c) for i, c in _rows(text, section)}
    i, cells = rows[row]
    cells[rows["figure"][1].index(col)] = new
    lines[i] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines)


def _num(cell: str, unit: str) -> float:
    return float(re.match(rf"(-?\d+\.\d+) {re.escape(unit)}\b", cell).group(1))


def _rederive(text: str, corner: str) -> str:
    """The product rows and the "Measured here" line of `corner` formed again
    from the table's printed figures, as ovis.ripple forms them."""
    f = {}
    for who, col in (("o", OURS_COL), ("k", KIT_COL)):
        f[f"d{who}"] = _num(_cell(text, corner, "CIN->COUT3 worst", col), "ps")
        f[f"e{who}"] = _num(_cell(text, corner, "energy per random add", col), "fJ")
        f[f"i{who}"] = _num(_cell(text, corner, "input pins per random add", col), "fJ")
        text = _set_cell(text, corner, "worst CIN->COUT3 x energy per add", col,
                         f"{f[f'd{who}'] * f[f'e{who}'] / 1e3:.2f} fJ.ns")
    do, dk, eo, ek = f["do"], f["dk"], f["eo"], f["ek"]
    line = (f"- {corner}: our 4-bit ripple takes {eo:.1f} fJ per add against {ek:.1f} fJ for four kit fa_1 "
            f"({100 * (eo / ek - 1):+.0f} %), worst CIN->COUT3 {do:.1f} ps against {dk:.1f} ps "
            f"({100 * (do / dk - 1):+.0f} %), product {100 * (do * eo / (dk * ek) - 1):+.0f} %; input pins "
            f"{f['io']:.1f} against {f['ik']:.1f} fJ per add.")
    text, n = re.subn(rf"^- {re.escape(corner)}: our 4-bit ripple takes .*$", lambda _: line, text, flags=re.M)
    assert n == 1, f"{REPORT}: no single Measured-here line for {corner}"
    return text


def _fo4(text: str) -> float:
    m = re.search(r"^\| bench, inv_1 extraction \| [\d.]+ ps \| [\d.]+ ps \| ([\d.]+) ps", text, re.M)
    return float(m.group(1))


def _energy_x2(text: str) -> str:
    """c-ripple-energy-x2: the random run's total divided by 8 adds, not 16:
    every "energy per random add" doubled, and what the module forms from
    it: each product row doubled too, the sentences under "Measured here"
    quoting the doubled figures (their percentages compare two doubled
    figures, so they stay). The module's own damaged figures: tt ours 174.9
    -> 349.8 fJ, kit 103.0 -> 206.0; ss 140.1 -> 280.2, 80.9 -> 161.9;
    products 147.40 -> 294.81, 164.92 -> 329.85, 171.41 -> 342.82, 217.64 ->
    435.29 fJ.ns; doubled here from the printed digits, within one unit of
    those."""
    for c in ripple.CORNERS:
        pair = []
        for col in (OURS_COL, KIT_COL):
            e = _num(_cell(text, c, "energy per random add", col), "fJ")
            p = _num(_cell(text, c, "worst CIN->COUT3 x energy per add", col), "fJ.ns")
            text = _set_cell(text, c, "energy per random add", col, f"{2 * e:.1f} fJ")
            text = _set_cell(text, c, "worst CIN->COUT3 x energy per add", col, f"{2 * p:.2f} fJ.ns")
            pair.append(f"{2 * e:.1f}")
        text, n = re.subn(rf"^(- {re.escape(c)}: our 4-bit ripple takes )[\d.]+( fJ per add against )[\d.]+( fJ )",
                          lambda m: f"{m.group(1)}{pair[0]}{m.group(2)}{pair[1]}{m.group(3)}", text, flags=re.M)
        assert n == 1, f"{REPORT}: no single Measured-here line for {c}"
    return text


ROW_X2 = ("energy per random add", "worst CIN->COUT3 x energy per add")


def test_committed_report_passes_the_independent_check(independent):
    off = ri.failures(REPORT.read_text(), independent, TOL)
    assert not off, "\n".join(off)


CASE = Path(__file__).parent / "fixtures" / "cases" / "c-ripple-energy-x2" / "README.md"


def _case_tables() -> list[dict[str, tuple[float, ...]]]:
    """The case's two tables (committed, damaged): corner -> (ours fJ per
    add, kit fJ per add, ours fJ.ns, kit fJ.ns)."""
    tables, cur = [], None
    for line in CASE.read_text().splitlines():
        if line.startswith("| corner |"):
            cur = {}
            tables.append(cur)
        elif cur is not None and line.startswith("| ") and not line.startswith("| ---"):
            cells = [x.strip() for x in line.strip("|").split("|")]
            cur[cells[0]] = tuple(float(x) for x in cells[1:])
    assert len(tables) == 2 and all(set(t) == set(ripple.CORNERS) for t in tables), tables
    return tables


def test_case_ripple_energy_x2(independent):
    """c-ripple-energy-x2 on a copy of the committed report: the energy per
    add of ours and of the kit at both corners and the product rows fail,
    each named, and nothing else does (the ratios under "Measured here" do
    not move: both columns doubled). The case's committed figures are the
    report's (within one unit of their last digit) and its damaged ones
    are what the damage here gives."""
    text = REPORT.read_text()
    bad = _energy_x2(text)
    committed, damaged = ripple.read_figures(text), ripple.read_figures(bad)
    was, doubled = _case_tables()
    for c in ripple.CORNERS:
        keys = [(c, "energy per random add", 1, 0, "fJ"), (c, "energy per random add", 3, 0, "fJ"),
                (c, "worst CIN->COUT3 x energy per add", 1, 0, "fJ.ns"),
                (c, "worst CIN->COUT3 x energy per add", 3, 0, "fJ.ns")]
        for k, unit_room in zip(keys, (0.1, 0.1, 0.02, 0.02)):
            i = keys.index(k)
            assert abs(committed[k] - was[c][i]) <= unit_room + 1e-9, (k, committed[k], was[c][i])
            assert abs(damaged[k] - doubled[c][i]) <= 2 * unit_room + 1e-9, (k, damaged[k], doubled[c][i])
    for c in ripple.CORNERS:
        for col in (1, 3):
            key = (c, "energy per random add", col, 0, "fJ")
            assert abs(damaged[key] - 2 * committed[key]) <= 0.1 + 1e-9, (key, committed[key], damaged[key])
            key = (c, "worst CIN->COUT3 x energy per add", col, 0, "fJ.ns")
            assert abs(damaged[key] - 2 * committed[key]) <= 0.01 + 1e-9, (key, committed[key], damaged[key])
    failed = _failed(bad, independent)
    want = {f"{c} | {col} | {row}" for c in ripple.CORNERS for col in (OURS_COL, KIT_COL) for row in ROW_X2}
    want |= {f"{c} | Measured here | {who} energy per add" for c in ripple.CORNERS for who in ("ours", "kit")}
    assert set(failed) == want, (f"missed: {sorted(want - set(failed))}; "
                                 f"flagged besides: {sorted(set(failed) - want)}")
    # the independent bench's own figure: on the committed one, far below the damaged one
    key = (TT, "energy per random add", 1, 0, "fJ")
    ours = independent.ours[TT].per_add
    assert abs(ours / committed[key] - 1) < 0.01, (f"{TT} ours energy per random add: independent "
                                                  f"{ours:.2f} fJ, committed {committed[key]} fJ")
    assert ours < 0.55 * damaged[key], (f"{TT} ours energy per random add: independent {ours:.2f} fJ, "
                                        f"damaged {damaged[key]} fJ")


def _swap(text: str, corner: str, col: str, a: str, b: str) -> str:
    ca, cb = _cell(text, corner, a, col), _cell(text, corner, b, col)
    return _set_cell(_set_cell(text, corner, a, col, cb), corner, b, col, ca)


def test_halved_delay_is_caught(independent):
    text = REPORT.read_text()
    row, d = "CIN->COUT3 rise", _num(_cell(REPORT.read_text(), TT, "CIN->COUT3 rise", OURS_COL), "ps")
    bad = _set_cell(text, TT, row, OURS_COL, f"{d / 2:.1f} ps ({d / 2 / _fo4(text):.2f} FO4)")
    assert set(_failed(bad, independent)) == {f"{TT} | {OURS_COL} | {row}", f"{TT} | {OURS_COL} | {row} in FO4"}


def test_swapped_rise_and_fall_is_caught(independent):
    bad = _swap(REPORT.read_text(), TT, KIT_COL, "CIN->COUT3 rise", "CIN->COUT3 fall")
    assert set(_failed(bad, independent)) == {f"{TT} | {KIT_COL} | CIN->COUT3 {e}{u}"
                                              for e in ("rise", "fall") for u in ("", " in FO4")}


def test_worst_as_the_better_edge_is_caught(independent):
    """The kit's worst CIN->COUT3 at ss taken as its better (rising) edge,
    and the product and sentences formed from it: each of them fails."""
    c = "ss_100C_1v60"
    text = REPORT.read_text()
    bad = _rederive(_set_cell(text, c, "CIN->COUT3 worst", KIT_COL, _cell(text, c, "CIN->COUT3 rise", KIT_COL)), c)
    assert set(_failed(bad, independent)) == {
        f"{c} | {KIT_COL} | CIN->COUT3 worst", f"{c} | {KIT_COL} | CIN->COUT3 worst in FO4",
        f"{c} | {KIT_COL} | worst CIN->COUT3 x energy per add", f"{c} | Measured here | kit worst CIN->COUT3",
        f"{c} | Measured here | worst CIN->COUT3, ours against kit", f"{c} | Measured here | product, ours against kit"}


PAIRS = (("CIN->COUT3 rise", "CIN->COUT3 fall"), ("CIN->SUM3 rise", "CIN->SUM3 fall"),
         ("energy, CIN rise", "energy, CIN fall"))


def test_every_pair_apart_is_caught_swapped(independent):
    """Each rise/fall pair of the bench columns swapped, and each worst
    replaced by the better edge, on copies of the committed report: caught,
    named, wherever the pair is more than twice the tolerance apart; the
    pairs closer than that are exactly CLOSE_PAIRS (the module doc)."""
    text = REPORT.read_text()
    close, missed = set(), []
    for c in ripple.CORNERS:
        for col, r in ((OURS_COL, independent.ours[c]), (KIT_COL, independent.kit[c])):
            value = {"CIN->COUT3": r.cout3, "CIN->SUM3": r.sum3, "energy, CIN": r.energy}
            for a, b in PAIRS:
                path = a.rsplit(" ", 1)[0]
                x, y = value[path]["rise"], value[path]["fall"]
                tol = ENERGY_TOL if path.startswith("energy") else DELAY_TOL
                # a swap moves each figure by |x - y|: caught past its room (ps and fJ print one decimal)
                if abs(x - y) <= tol * max(x, y) + ri.PRINTED_UNITS * 0.1:
                    close.add((c, col, a, b))
                    continue
                damaged = {"swapped": _swap(text, c, col, a, b)}
                if not path.startswith("energy"):
                    better = a if x < y else b
                    damaged["worst as the better edge"] = _rederive(
                        _set_cell(text, c, f"{path} worst", col, _cell(text, c, better, col)), c)
                for how, bad in damaged.items():
                    rows = (a, b) if how == "swapped" else (f"{path} worst",)
                    failed = _failed(bad, independent)
                    if not all(f"{c} | {col} | {row}" in failed for row in rows):
                        missed.append(f"{c} | {col} | {a} / {b} ({x:.1f} / {y:.1f}), {how}: "
                                      f"flagged only {sorted(failed)}")
    assert not missed, "\n".join(missed)
    assert close == CLOSE_PAIRS, f"pairs within twice the tolerance: {sorted(close)}, documented {sorted(CLOSE_PAIRS)}"


def test_factor_of_two_is_caught_on_every_figure(independent):
    """Each compared figure of the committed report doubled, and halved, at
    its printed digits: each fails alone; no figure is printed as zero
    (which would leave nothing to double)."""
    missed, zero = [], []
    for f in ri.figures(REPORT.read_text(), independent, TOL):
        digits = len(f.committed.split(".")[1]) if "." in f.committed else 0
        if round(float(f.committed), digits) == 0:
            zero.append(f.where)
            continue
        for factor in (2, 0.5):
            printed = f"{float(f.committed) * factor:+.{digits}f}" if f.unit == "%" else \
                f"{float(f.committed) * factor:.{digits}f}"
            if ri.Figure(f.where, f.unit, f.independent, f.allowed, printed).failure() is None:
                missed.append(f"{f.where}: {f.committed} x {factor} = {printed} {f.unit} passes")
    assert not missed, "\n".join(missed)
    assert zero == [], zero
