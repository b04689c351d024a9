"""Issue 7, item 3: the 4-bit ripple chain of the x1 adder beside four kit
fa_1 and the kit Liberty (reports/ripple_fa.md), reported, not passed or
failed.

Every figure of the committed report is re-derived: a fresh bench run on a
fresh Magic R+C extraction of ovis_fa_1 from the library this session built
(never the schematic), and the Liberty figures again with the bench's own
table lookup (ovis.bench.lookup), not the module's. A missing adder layout
fails here with its cause; it is never skipped. Damaged chains must stop the
measurement with an error instead of giving a number.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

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
