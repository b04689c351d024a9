"""The mirror full adder (two outputs, SUM non-unate in every input) through
the characterizer, the Liberty writer, reader, compare and lint, OpenSTA,
the Verilog model under Icarus, and the independent bench, with damages
each check must catch.

The netlist is the FA's R+C extraction (its layout must match the hand
schematic cdl/ovis_fa_1.cdl). A 4x4 grid keeps it short (four values per axis put the bench's interior
point between two interior ones)."""
from __future__ import annotations

import copy
import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from conftest import cell_lvs
from ovis import characterize as char
from ovis.bench import logic
from ovis.bench.check import TIMING, evaluate, judge, simulate_cell
from ovis.characterize import characterize, sensitizations, still_states
from ovis.description import load
from ovis.generator import build, write_gds
from ovis.signoff import magic
from ovis.signoff.sta_liberty import sta_problems
from ovis.views.liberty import compare, read_liberty, write_liberty
from ovis.views.liberty_lint import lint
from ovis.views.verilog import liberty_delays, read_specify, write_verilog

CDL = Path(__file__).parent.parent / "cdl" / "ovis_fa_1.cdl"
NAME = "ovis_fa_1"
TT = "tt_025C_1v80"
SLEWS = (0.0230506, 0.0531329, 0.122474, 0.282311)
LOADS = (0.00116639, 0.00272092, 0.0063473, 0.0148068)
POWER = ("rise_power", "fall_power")
# the adder characterized once, on one worker
pytestmark = pytest.mark.xdist_group("fa_liberty")


def fa_netlist(folder: Path) -> tuple[Path, str]:
    """The R+C extraction of the adder's layout, which must match the hand
    schematic: a layout that does not is a failure here, never a quiet run
    on the schematic."""
    built = build("fa", 1)
    gds = folder / "fa.gds"
    write_gds([built], gds)
    res = cell_lvs(gds, NAME, CDL, folder)
    assert res.match, f"the adder's layout does not match {CDL.name}: {res.summary()}"
    return magic.extract_rc(gds, NAME, folder / "pex"), "R+C extraction of the layout"


@pytest.fixture(scope="module")
def fa(run_dir):
    out = run_dir / "fa"
    cell = load("fa")
    net, what = fa_netlist(out)
    print(f"FA netlist: {what}: {net}")
    ch = characterize(cell, 1, net, TT, out / "char", SLEWS, LOADS)
    path = write_liberty(out / "views", TT, [ch], {NAME: 30.0})
    liberty = read_liberty(path)
    run = simulate_cell(cell, NAME, net, TT, liberty, out / "bench")
    return {"cell": cell, "net": net, "ch": ch, "path": path, "liberty": liberty, "run": run, "out": out}


def _arc(ch, output, pin, sense):
    arcs = [a for a in ch.arcs if (a.output, a.pin, a.sense) == (output, pin, sense)]
    assert len(arcs) == 1, arcs
    return arcs[0]


# ---- the characterization ------------------------------------------------------

def test_every_arc_of_every_output(fa):
    ch, cell = fa["ch"], fa["cell"]
    got = sorted((a.output, a.pin, a.sense) for a in ch.arcs)
    want = sorted([("COUT", p, "positive_unate") for p in cell.inputs]
                  + [("SUM", p, s) for p in cell.inputs for s in ("positive_unate", "negative_unate")])
    assert got == want
    # A -> COUT: the two states that sensitize it, both in the one table
    assert _arc(ch, "COUT", "A", "positive_unate").states == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]
    # SUM: positive where the other two agree, negative where they differ
    assert _arc(ch, "SUM", "A", "positive_unate").states == [{"B": 0, "CIN": 0}, {"B": 1, "CIN": 1}]
    assert _arc(ch, "SUM", "A", "negative_unate").states == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]
    for pin in cell.inputs:
        assert sensitizations(cell, pin, "COUT") == _arc(ch, "COUT", pin, "positive_unate").states
        assert sorted(map(str, sensitizations(cell, pin, "SUM"))) == sorted(
            map(str, [s for a in ch.arcs if (a.output, a.pin) == ("SUM", pin) for s in a.states]))


def test_no_input_power_and_capacitance_falls_back(fa):
    """Every input edge toggles SUM: no input-pin table, and the capacitance
    is measured in the first state that toggles an output."""
    ch, cell = fa["ch"], fa["cell"]
    assert all(still_states(cell, p) == [] for p in cell.inputs)
    assert ch.input_power == {}
    for pin in cell.inputs:
        slew, load_, side = ch.capacitance_at[pin]
        assert side == {p: 0 for p in cell.inputs if p != pin}, side
        # the full grid's capacitance point, which this smaller grid holds
        assert (slew, load_) == (char.SLEWS[char.CAP_POINT[0]], char.LOADS[char.CAP_POINT[1]]) \
            and slew in SLEWS and load_ in LOADS
        rise, fall = ch.capacitance[pin]
        assert 0.001 < rise < 0.05 and 0.001 < fall < 0.05, ch.capacitance
    text = fa["path"].read_text()
    assert text.count("no internal_power: every legal edge of") == 3


def test_energy_is_booked_once(fa):
    """An edge that toggles COUT and SUM books its energy on COUT; SUM's
    negative_unate arcs (exactly those edges) carry 0, its positive ones the
    energy of edges that toggle SUM alone."""
    ch = fa["ch"]
    for pin in ("A", "B", "CIN"):
        neg, pos, cout = (_arc(ch, "SUM", pin, "negative_unate"), _arc(ch, "SUM", pin, "positive_unate"),
                          _arc(ch, "COUT", pin, "positive_unate"))
        assert [s for s, _ in neg.booked] == neg.states and {o for _, o in neg.booked} == {"COUT"}
        assert pos.booked == [] and cout.booked == []
        for t in POWER:
            assert all(v == 0.0 for row in getattr(neg, t) for v in row), (pin, t)
            # a rising edge into the largest load draws C V^2 / 2 more than it books
            assert max(max(r) for r in getattr(pos, t)) > 0.001 and max(max(r) for r in getattr(cout, t)) > 0.001


# ---- Liberty: lint, OpenSTA, compare ----------------------------------------------

def test_fa_liberty_lints_and_reads_clean(fa, run_dir):
    assert lint(fa["path"], {NAME: fa["cell"]}) == []
    assert sta_problems(fa["path"], run_dir / "fa" / "sta") == []


def _group(text: str, output: str, kind: str, pin: str, when: str | None) -> tuple[int, int]:
    """Span of the `kind` group of `output` related to `pin` (with that when)."""
    at = text.index(f'pin ("{output}")')
    while True:
        i = text.index(f"{kind} () {{", at)
        start = text.rindex("\n", 0, i) + 1
        depth, j = 0, text.index("{", i)
        while True:
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                break
            j += 1
        end = text.index("\n", j) + 1
        body = text[start:end]
        if f'related_pin : "{pin}"' in body and (when is None or f'when : "{when}"' in body):
            return start, end
        at = end


POS_A, NEG_A = "!B&!CIN|B&CIN", "!B&CIN|B&!CIN"


def _flip_sense(t):
    a, b = _group(t, "SUM", "timing", "A", POS_A)
    return t[:a] + t[a:b].replace('"positive_unate"', '"negative_unate"') + t[b:]


def _drop_negative(t):
    a, b = _group(t, "SUM", "timing", "A", NEG_A)
    return t[:a] + t[b:]


def _no_state_group(t):
    # a COUT<-A group whose when selects no state in which A toggles COUT
    a, b = _group(t, "COUT", "timing", "A", None)
    extra = t[a:b].replace('timing_type : "combinational";', 'timing_type : "combinational";\n'
                           '                when : "!B&!CIN";')
    return t[:b] + extra + t[b:]


def _wrong_sense_group(t):
    # a COUT<-A group for negative_unate over the states that make A positive
    a, b = _group(t, "COUT", "timing", "A", None)
    extra = t[a:b].replace('"positive_unate";', '"negative_unate";\n                when : "!B&CIN|B&!CIN";')
    return t[:b] + extra + t[b:]


def _unbook(t):
    a, b = _group(t, "SUM", "internal_power", "B", "!A&CIN|A&!CIN")
    return t[:a] + re.sub(r" */\* energy booked on COUT for [^*]*\*/\n", "", t[a:b]) + t[b:]


def _input_power(t):
    i = t.index('related_ground_pin : "VGND";', t.index('pin ("A")')) + len('related_ground_pin : "VGND";')
    return t[:i] + ('\n            internal_power () {\n                /* output still: !B&!CIN */\n'
                    '                rise_power ("energy_in_4") {\n                    values("0.001, 0.001, 0.001, 0.001");\n'
                    '                }\n                fall_power ("energy_in_4") {\n'
                    '                    values("0.001, 0.001, 0.001, 0.001");\n                }\n            }') + t[i:]


LINT_DAMAGES = {
    # damage: (edit, the words of each finding, one list per finding)
    "SUM function": (lambda t: t.replace('function : "(A ^ B) ^ CIN"', 'function : "(A ^ B) | CIN"', 1),
                     [["function:", f"{NAME}/SUM", "A=0 B=1 CIN=1"]]),
    "SUM sense flipped": (_flip_sense, [["timing_sense:", f"{NAME}/SUM", f"SUM<-A when {POS_A}",
                                         "'negative_unate', function gives 'positive_unate'"]]),
    "SUM sense missing": (_drop_negative, [["arcs:", f"{NAME}/SUM", "timing SUM<-A: state !B&CIN in no when"],
                                           ["arcs:", f"{NAME}/SUM", "timing SUM<-A: state B&!CIN in no when"]]),
    "group for a sense no state gives": (_wrong_sense_group, [["timing_sense:", f"{NAME}/COUT",
                                                               f"COUT<-A when {NEG_A}", "function gives 'positive_unate'"]]),
    "group selecting no state": (_no_state_group, [["timing_sense:", "COUT<-A when !B&!CIN", "selects no state"],
                                                   ["arcs:", "timing COUT<-A when !B&!CIN states", "are []"]]),
    "energy not said to be booked": (_unbook, [["arcs:", f"{NAME}/SUM", "internal_power SUM<-B when", "booked"]]),
    "input power with no still state": (_input_power, [["input_power:", f"{NAME}/A", "present"]]),
}


@pytest.mark.parametrize("damage", sorted(LINT_DAMAGES))
def test_lint_finds_fa_damage(fa, damage, tmp_path):
    edit, words = LINT_DAMAGES[damage]
    text = fa["path"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(edit(text))
    assert bad.read_text() != text
    found = lint(bad, {NAME: fa["cell"]})
    assert len(found) == len(words), found
    for w in words:
        assert sum(all(x in f for x in w) for f in found) == 1, (w, found)


def test_compare_sees_booking_and_second_output(fa, tmp_path):
    lib = fa["liberty"]
    assert compare(lib, copy.deepcopy(lib)) == []
    moved = copy.deepcopy(lib)
    moved["cells"][NAME]["timing"][f"SUM<-A when {NEG_A}"]["cell_rise"]["values"][2][2] *= 1.02
    found = compare(lib, moved)
    assert len(found) == 1 and f"SUM<-A when {NEG_A} cell_rise[2][2]" in found[0], found
    bad = tmp_path / "unbooked.lib"
    bad.write_text(_unbook(fa["path"].read_text()))
    found = compare(lib, read_liberty(bad))
    assert len(found) == 1 and "SUM<-B" in found[0] and "booked" in found[0], found


# ---- Verilog ---------------------------------------------------------------------

def test_verilog_model_compiles_and_computes(fa, tmp_path):
    v = write_verilog(tmp_path, [dataclasses.replace(fa["cell"], drives=(1,))], fa["liberty"])
    spec = read_specify(v)[NAME]
    assert set(spec) == {f"{o}<-{p}" for o in ("COUT", "SUM") for p in ("A", "B", "CIN")}
    assert spec == liberty_delays(fa["liberty"], NAME)
    # SUM's path covers both senses with the slower of each output edge
    t = fa["liberty"]["cells"][NAME]["timing"]
    i = j = len(SLEWS) // 2
    worst = [max(t[f"SUM<-A when {w}"][k]["values"][i][j] for w in (POS_A, NEG_A)) for k in ("cell_rise", "cell_fall")]
    assert spec["SUM<-A"] == (pytest.approx(worst[0], abs=1e-9), pytest.approx(worst[1], abs=1e-9))
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join([
        "`timescale 1ns / 1ps", "module tb;", "    reg a, b, cin;", "    wire cout, sum;", "    integer k;",
        f"    {NAME} dut (.COUT(cout), .SUM(sum), .A(a), .B(b), .CIN(cin));",
        "    initial begin",
        "        for (k = 0; k < 8; k = k + 1) begin",
        "            {a, b, cin} = k; #2;",
        '            $display("OVIS %0d %b %b", k, cout, sum);',
        "        end", "    end", "endmodule", ""]))
    sim = tmp_path / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(v), str(tb)], capture_output=True, text=True)
    assert comp.returncode == 0 and comp.stderr.strip() == "", comp.stderr
    out = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True).stdout
    rows = re.findall(r"OVIS (\d) (\S) (\S)", out)
    assert len(rows) == 8, out
    for k, cout, s in rows:
        a, b, c = (int(k) >> 2) & 1, (int(k) >> 1) & 1, int(k) & 1
        assert (cout, s) == (str(int(a + b + c >= 2)), str((a + b + c) & 1)), (k, cout, s)


# ---- the independent bench --------------------------------------------------------

def test_bench_passes_every_entry(fa):
    cell, lib, run = fa["cell"], fa["liberty"], fa["run"]
    results, found = evaluate(cell, NAME, TT, lib, run)
    assert found == [], "\n".join(map(str, found))
    arcs = lib["cells"][NAME]["timing"]
    assert len(arcs) == 9
    timing = [r for r in results if r.table in TIMING + POWER]
    assert len(timing) == 18 * len(arcs)
    assert not [r for r in results if r.table.startswith("internal_power ")]
    assert len([r for r in results if r.table.endswith("_capacitance")]) == 6
    assert len([r for r in results if r.table == "leakage_power"]) == 8
    # every table of a two-state group was judged against both states
    assert all(len(r.per_state) == 2 for r in timing), [r for r in timing if len(r.per_state) != 2]


def _worst_spread(results):
    """The SUM (table, arc) at the interior point whose states lie furthest apart."""
    cands = [r for r in results if r.arc.startswith("SUM<-") and r.table in TIMING and r.point.startswith("interior")]
    return max(cands, key=lambda r: max(r.per_state.values()) / min(r.per_state.values()))


def test_sum_table_of_the_fastest_state_fails(fa):
    """The SUM group whose states differ most, characterized under its
    fastest state only (the other made never-happening): the bench must
    reject those tables."""
    cell, lib, run = fa["cell"], fa["liberty"], fa["run"]
    results, _ = evaluate(cell, NAME, TT, lib, run)
    r = _worst_spread(results)
    fast_when = min(r.per_state, key=r.per_state.get)
    slow_when = max(r.per_state, key=r.per_state.get)
    assert r.per_state[slow_when] > 1.06 * r.per_state[fast_when], r.per_state
    pin = r.arc.split("<-")[1].split(" ")[0]
    slow = logic.parse_when(slow_when, cell.inputs)
    # the slow state's vector with the pin low never happens: the state is gone, the fast one stays
    never = " & ".join([f"!{pin}"] + [p if v else f"!{p}" for p, v in slow.items()])
    fast = dataclasses.replace(cell, never=(never,))
    sense = lib["cells"][NAME]["timing"][r.arc]["timing_sense"]
    assert [logic.when_text(s) for s in logic.sensitizing(fast, pin, "SUM")[sense]] == [fast_when]
    ch = characterize(fast, 1, fa["net"], TT, fa["out"] / "char_fast", SLEWS, LOADS)
    arc = _arc(ch, "SUM", pin, sense)
    bad = copy.deepcopy(lib)
    for t in TIMING:
        bad["cells"][NAME]["timing"][r.arc][t]["values"] = getattr(arc, t)
    found = judge(cell, NAME, TT, bad, run)
    assert found and all(f.kind == "value" and f.arc == r.arc for f in found), found
    assert (r.table, r.point) in {(f.table, f.point) for f in found}, found
    assert all(f.table_value < f.simulated for f in found), found


def test_sum_sense_flipped_fails(fa):
    cell, lib, run = fa["cell"], fa["liberty"], fa["run"]
    pos, neg = f"SUM<-A when {POS_A}", f"SUM<-A when {NEG_A}"
    # the sense alone flipped: the group's states give the other sense
    bad = copy.deepcopy(lib)
    bad["cells"][NAME]["timing"][pos]["timing_sense"] = "negative_unate"
    found = judge(cell, NAME, TT, bad, run)
    assert sorted({(f.kind, f.arc, f.table) for f in found}) == [
        ("coverage", "SUM<-A", "positive_unate"), ("coverage", pos, "")], found
    # the two groups' tables swapped (each sense holding the other's figures)
    bad = copy.deepcopy(lib)
    t = bad["cells"][NAME]["timing"]
    for k in TIMING:
        t[pos][k], t[neg][k] = t[neg][k], t[pos][k]
    found = judge(cell, NAME, TT, bad, run)
    assert found and all(f.kind == "value" and f.arc in (pos, neg) for f in found), found
    assert {("cell_rise", pos), ("cell_rise", neg)} <= {(f.table, f.arc) for f in found}, found


def test_energy_booked_twice_fails(fa):
    """SUM's negative_unate energy set to what COUT books for the same edges:
    a tool adding both outputs would count it twice; the bench says so."""
    cell, lib, run = fa["cell"], fa["liberty"], fa["run"]
    bad = copy.deepcopy(lib)
    p = bad["cells"][NAME]["power"]
    for t in POWER:
        p[f"SUM<-A when {NEG_A}"][t] = copy.deepcopy(p["COUT<-A"][t])
    found = judge(cell, NAME, TT, bad, run)
    assert found and all(f.kind == "value" and f.arc == f"SUM<-A when {NEG_A}" for f in found), found
    assert {f.table for f in found} == set(POWER), found


def test_booking_list_is_checked_by_the_bench(fa):
    """The states a SUM group says are booked on COUT must be the ones in
    which COUT toggles too: dropping one, or naming a wrong one, fails."""
    cell, lib, run = fa["cell"], fa["liberty"], fa["run"]
    key = f"SUM<-A when {NEG_A}"
    assert lib["cells"][NAME]["power"][key]["booked"] == {"!B&CIN": "COUT", "B&!CIN": "COUT"}
    for booked in ({"!B&CIN": "COUT"}, {"!B&CIN": "COUT", "B&!CIN": "SUM"}):
        bad = copy.deepcopy(lib)
        bad["cells"][NAME]["power"][key]["booked"] = booked
        found = judge(cell, NAME, TT, bad, run)
        assert [(f.kind, f.arc, f.table) for f in found] == [("states", key, "internal_power booked")], found
    bad = copy.deepcopy(lib)
    bad["cells"][NAME]["power"][f"SUM<-A when {POS_A}"]["booked"] = {"B&CIN": "COUT"}
    found = judge(cell, NAME, TT, bad, run)
    assert [(f.kind, f.table) for f in found] == [("states", "internal_power booked")], found
