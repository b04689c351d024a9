"""Liberty: the lint against the descriptions, the compare's gates, and
OpenSTA's own reading, on the committed views and on damaged copies of
them (edits of the text, each aimed at one rule)."""
from __future__ import annotations

import copy
import re

import pytest

from liberty_text import span
from ovis import library as lib
from ovis.signoff.ngspice import corners
from ovis.signoff.sta_liberty import sta_problems
from ovis.views.liberty import compare, read_liberty
from ovis.views.liberty_lint import ExpressionError, evaluate, lint

CELL = "ovis_csc0_1"
TT = lib.VIEWS / "ovis__tt_025C_1v80.lib"
LIBS = [lib.VIEWS / f"ovis__{c}.lib" for c in corners()]


# ---- editing the text ---------------------------------------------------------

_span = span     # tests/liberty_text.py


def _from(text: str, start_at: str | int | None) -> int:
    return text.index(start_at) if isinstance(start_at, str) else start_at or 0


def _in_group(text: str, head: str, old: str, new: str, start_at: str | int | None = None) -> str:
    """Replace the first `old` inside the group `head` (optionally the one
    after `start_at`, a text or an offset) with `new`."""
    a, b = _span(text, head, _from(text, start_at))
    body = text[a:b]
    assert old in body, (head, old)
    return text[:a] + body.replace(old, new, 1) + text[b:]


def _drop_group(text: str, head: str, start_at: str | int | None = None) -> str:
    a, b = _span(text, head, _from(text, start_at))
    return text[:a] + text[b:]


def _replace(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


def _timing(text: str, pin: str, kind: str = "timing ()") -> tuple[int, int]:
    """Span of the `kind` group of output Y related to `pin`."""
    y = text.index('pin ("Y")', text.index(f'cell ("{CELL}")'))
    at = y
    while True:
        a, b = _span(text, kind, at)
        if f'related_pin : "{pin}"' in text[a:b]:
            return a, b
        at = b


def _extra_arc(text: str) -> str:
    a, b = _timing(text, "C0")
    copy_ = text[a:b].replace('related_pin : "C0"', 'related_pin : "C2"')
    return text[:b] + copy_ + text[b:]


def _drop_arc(text: str) -> str:
    a, b = _timing(text, "C0")
    return text[:a] + text[b:]


def _arc_states(text: str) -> str:
    a, b = _timing(text, "C1")
    body = text[a:b].replace("sensitized by !C0&CIN", "sensitized by !C0&CIN | C0&CIN")
    return text[:a] + body + text[b:]


def _sense(text: str) -> str:
    a, b = _timing(text, "C1")
    body = text[a:b].replace('"negative_unate"', '"positive_unate"')
    return text[:a] + body + text[b:]


IN_CELL = f'cell ("{CELL}")'
DAMAGES = {
    # rule: (edit, words the one finding must hold)
    "units time": (lambda t: _replace(t, 'time_unit : "1ns"', 'time_unit : "1ps"'), ["units:", "time_unit"]),
    "units cap": (lambda t: _replace(t, '"pf")', '"ff")'), ["units:", "capacitive_load_unit"]),
    "voltage_map": (lambda t: _replace(t, 'voltage_map ("VPB", 1.8000000000)', 'voltage_map ("VPB", 1.7000000000)'),
                    ["voltage_map:", "VPB", "1.7"]),
    "voltage_map ground": (lambda t: _replace(t, 'voltage_map ("VNB", 0.0000000000)', 'voltage_map ("VNB", 0.1)'),
                           ["voltage_map:", "VNB"]),
    "nom_voltage": (lambda t: _replace(t, "nom_voltage : 1.8000000000", "nom_voltage : 1.6"),
                    ["voltage_map:", "nom_voltage"]),
    "threshold slew": (lambda t: _replace(t, "slew_upper_threshold_pct_rise : 80.0000000000",
                                          "slew_upper_threshold_pct_rise : 70"),
                       ["thresholds:", "slew_upper_threshold_pct_rise"]),
    "threshold delay": (lambda t: _replace(t, "input_threshold_pct_fall : 50.0000000000",
                                           "input_threshold_pct_fall : 40"),
                        ["thresholds:", "input_threshold_pct_fall"]),
    "slew derate": (lambda t: _replace(t, "slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.5"),
                    ["thresholds:", "slew_derate_from_library"]),
    "pg_type": (lambda t: _in_group(t, 'pg_pin ("VPB")', '"nwell"', '"pwell"', IN_CELL),
                ["pg_pin:", f"{CELL}/VPB", "pg_type"]),
    "pg_pin missing": (lambda t: _drop_group(t, 'pg_pin ("VNB")', IN_CELL), ["pg_pin:", f"{CELL}/VNB", "missing"]),
    "direction": (lambda t: _in_group(t, 'pin ("C0")', '"input"', '"output"', IN_CELL),
                  ["pins:", f"{CELL}/C0", "direction"]),
    "related_ground_pin": (lambda t: _in_group(t, 'pin ("C1")', 'related_ground_pin : "VGND";', "", IN_CELL),
                           ["related_pins:", f"{CELL}/C1", "related_ground_pin"]),
    "related_power_pin": (lambda t: _in_group(t, 'pin ("Y")', 'related_power_pin : "VPWR"',
                                              'related_power_pin : "VGND"', IN_CELL),
                          ["related_pins:", f"{CELL}/Y", "related_power_pin"]),
    "function": (lambda t: _replace(t, 'function : "!(C0 | (C1 & CIN))"', 'function : "!(C0 | (C1 | CIN))"'),
                 ["function:", f"{CELL}/Y", "C0=0 C1=0 CIN=1"]),
    "timing_sense": (_sense, ["timing_sense:", f"{CELL}/Y", "Y<-C1", "negative_unate"]),
    "arc missing": (_drop_arc, ["arcs:", f"{CELL}/Y", "timing Y<-C0: missing"]),
    "arc extra": (_extra_arc, ["arcs:", f"{CELL}/Y", "timing Y<-C2: present"]),
    "arc states": (_arc_states, ["arcs:", "timing Y<-C1 states", "C0&CIN"]),
    "max_transition": (lambda t: _in_group(t, 'pin ("Y")', "max_transition : 1.5000000000;", "", IN_CELL),
                       ["output_limits:", f"{CELL}/Y", "max_transition: missing"]),
    "max_capacitance": (lambda t: _in_group(t, 'pin ("Y")', "max_capacitance : 0.0805764000",
                                            "max_capacitance : 0.1", IN_CELL),
                        ["output_limits:", f"{CELL}/Y", "max_capacitance: 0.1 outside"]),
    "input power": (lambda t: _drop_group(t, "internal_power ()", t.index('pin ("C1")', t.index(IN_CELL))),
                    ["input_power:", f"{CELL}/C1", "missing"]),
    "leakage missing": (lambda t: _drop_group(t, "leakage_power ()", t.index(IN_CELL)),
                        ["leakage:", CELL, "when !C0&!C1&!CIN: 0 groups"]),
    "leakage illegal": (lambda t: _replace(t, "        leakage_power () {\n", "        leakage_power () {\n"
                                           '            value : 1.0;\n            when : "C0&!C1&!CIN";\n'
                                           "        }\n        leakage_power () {\n"),
                        ["leakage:", CELL, "'C0&!C1&!CIN': no legal state"]),
    "input power states": (lambda t: _replace(t, "output still: !C0&!C1 | C0&C1", "output still: !C0&!C1"),
                           ["input_power:", f"{CELL}/CIN", "states"]),
    # CS-C0 has a never-happening pair: synthesis must not use it (one drive
    # of three unmarked is enough to fail); the X-gates are complete and stay usable
    "dont_use missing": (lambda t: _in_group(t, 'cell ("ovis_csc0_4")', "dont_use : true;", ""),
                         ["dont_use:", "ovis_csc0_4", "missing", "C0 & !C1"]),
    "dont_use extra": (lambda t: _in_group(t, 'cell ("ovis_xgate_2")', "area :", "dont_use : true;\n        area :"),
                       ["dont_use:", "ovis_xgate_2", "no never-happening input"]),
}


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_liberty_lints_clean(path):
    assert lint(path) == []


@pytest.mark.parametrize("rule", sorted(DAMAGES))
def test_lint_finds_damage(rule, tmp_path):
    edit, words = DAMAGES[rule]
    text = TT.read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(edit(text))
    found = lint(bad)
    assert len(found) == 1, found
    assert all(w in found[0] for w in words), (words, found)


@pytest.mark.parametrize("fn", ["!(C1 & (C0 | CIN))",     # differs only on the never-happening C0&!C1
                                "(C0 + C1 CIN)'", "!C0 & !(C1*CIN)", "!C0 !(C1 & CIN)"])
def test_function_equal_on_legal_vectors_passes(fn, tmp_path):
    bad = tmp_path / "same.lib"
    bad.write_text(_replace(TT.read_text(), 'function : "!(C0 | (C1 & CIN))"', f'function : "{fn}"'))
    assert lint(bad) == []


@pytest.mark.parametrize("expr,want", [
    ("A B", 0), ("A B'", 1), ("A'", 0), ("!A + B", 0), ("A*C", 1), ("A & !B & C", 1),
    ("A ^ C", 0), ("A ^ B & C", 1), ("!(A ^ B) | C'", 0), ("(A | B) (B | C)", 1), ("0 + 1", 1), ("B''", 0)])
def test_liberty_expression(expr, want):
    assert evaluate(expr, {"A": 1, "B": 0, "C": 1}) == want


@pytest.mark.parametrize("expr", ["A &", "(A | B", "A | D", "A $ B", "A )"])
def test_bad_expression_is_an_error(expr):
    with pytest.raises(ExpressionError):
        evaluate(expr, {"A": 1, "B": 0, "C": 1})


# ---- compare: the 1% gate and the 0.5 ps floor ---------------------------------

@pytest.fixture(scope="module")
def tt():
    return read_liberty(TT)


def _largest(table: dict) -> tuple[int, int]:
    v = table["values"]
    return max(((i, j) for i in range(len(v)) for j in range(len(v[0]))), key=lambda ij: abs(v[ij[0]][ij[1]]))


FIGURES = {
    # name: (path to the number in a read_liberty dict, words of the failure)
    "cell_rise": (lambda c: ("timing", "Y<-CIN", "cell_rise"), "Y<-CIN cell_rise["),
    "fall_transition": (lambda c: ("timing", "Y<-C0", "fall_transition"), "Y<-C0 fall_transition["),
    "rise_power": (lambda c: ("power", "Y<-C1", "rise_power"), "Y<-C1 rise_power["),
}


def _move_table(liberty, where, factor=None, to=None, shift=None):
    group, arc, table = where
    t = liberty["cells"][CELL][group][arc][table]
    i, j = _largest(t)
    if to is not None:
        t["values"][i][j] = to
    if factor is not None:
        t["values"][i][j] *= factor
    if shift is not None:
        t["values"][i][j] += shift
    return f"[{i}][{j}]"


@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_compare_table_gate(tt, figure, factor, fails):
    where, words = FIGURES[figure]
    moved = copy.deepcopy(tt)
    at = _move_table(moved, where(tt), factor=factor)
    value = tt["cells"][CELL][where(tt)[0]][where(tt)[1]][where(tt)[2]]
    assert 0.011 * abs(_get(value, at)) > (0.0005 if where(tt)[0] == "timing" else 0.0001), "figure too small"
    problems = compare(tt, moved)
    if fails:
        assert len(problems) == 1 and words + at[1:] in problems[0], problems
    else:
        assert problems == []


def _get(table, at):
    i, j = map(int, re.findall(r"\d+", at))
    return table["values"][i][j]


@pytest.mark.parametrize("kind", ["rise_capacitance", "leakage", "area", "cell_leakage_power"])
@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_compare_figure_gate(tt, kind, factor, fails):
    moved = copy.deepcopy(tt)
    c = moved["cells"][CELL]
    if kind == "rise_capacitance":
        c["pins"]["CIN"]["rise_capacitance"] *= factor
        words = "pin CIN rise_capacitance"
    elif kind == "leakage":
        w = max(c["leakage"], key=lambda k: c["leakage"][k])
        assert 0.009 * c["leakage"][w] > 1e-5, "leakage below the floor"
        c["leakage"][w] *= factor
        words = f"leakage when {w}"
    else:
        c[kind] *= factor
        words = kind
    problems = compare(tt, moved)
    if fails:
        assert len(problems) == 1 and words in problems[0], problems
    else:
        assert problems == []


@pytest.mark.parametrize("shift,fails", [(0.0006, True), (-0.0006, True), (0.0004, False), (-0.0004, False)])
def test_compare_floor_on_small_delay(tt, shift, fails):
    """A 10 ps value: 1% is 0.1 ps, so the 0.5 ps floor is the gate."""
    base = copy.deepcopy(tt)
    arc = base["cells"][CELL]["timing"]["Y<-C0"]["cell_fall"]
    arc["values"][0][0] = 0.010
    moved = copy.deepcopy(base)
    moved["cells"][CELL]["timing"]["Y<-C0"]["cell_fall"]["values"][0][0] += shift
    problems = compare(base, moved)
    if fails:
        assert len(problems) == 1 and "Y<-C0 cell_fall[0][0]" in problems[0], problems
    else:
        assert problems == []


def test_compare_input_power_table(tt):
    moved = copy.deepcopy(tt)
    moved["cells"][CELL]["pins"]["CIN"]["internal_power"]["fall_power"]["values"][0][3] *= 1.2
    problems = compare(tt, moved)
    assert len(problems) == 1 and "pin CIN internal_power fall_power[0][3] (slew 0.122474)" in problems[0], problems


TEXT_CHANGES = {
    # what: (edit, words of the one difference)
    "time_unit": (lambda t: _replace(t, 'time_unit : "1ns"', 'time_unit : "1ps"'), "library time_unit"),
    "nom_temperature": (lambda t: _replace(t, "nom_temperature : 25.0000000000", "nom_temperature : 25.1"),
                        "library nom_temperature"),
    "operating voltage": (lambda t: _replace(t, "        voltage : 1.8000000000", "        voltage : 1.81"),
                          "library operating_conditions tt_025C_1v80 voltage"),
    "voltage_map": (lambda t: _replace(t, 'voltage_map ("VPWR", 1.8000000000)', 'voltage_map ("VPWR", 1.79)'),
                    "library voltage_map VPWR"),
    "threshold": (lambda t: _replace(t, "slew_lower_threshold_pct_fall : 20.0000000000",
                                     "slew_lower_threshold_pct_fall : 10"), "library slew_lower_threshold_pct_fall"),
    "slew derate": (lambda t: _replace(t, "slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.6"),
                    "library slew_derate_from_library"),
    "default": (lambda t: _replace(t, "default_max_transition : 1.5000000000", "default_max_transition : 1.4"),
                "library default_max_transition"),
    "template": (lambda t: _in_group(t, 'lu_table_template ("delay_7x7")', "input_net_transition",
                                     "total_output_net_capacitance"), "library lu_table_template delay_7x7 variable_1"),
    "pg_type": (lambda t: _in_group(t, 'pg_pin ("VNB")', '"pwell"', '"nwell"', IN_CELL), "pg_pin VNB pg_type"),
    "voltage_name": (lambda t: _in_group(t, 'pg_pin ("VPWR")', 'voltage_name : "VPWR"', 'voltage_name : "VPB"', IN_CELL),
                     "pg_pin VPWR voltage_name"),
    "related_bias_pin": (lambda t: _in_group(t, 'pg_pin ("VGND")', 'related_bias_pin : "VNB"',
                                             'related_bias_pin : "VPB"', IN_CELL), "pg_pin VGND related_bias_pin"),
    "direction": (lambda t: _in_group(t, 'pin ("C1")', '"input"', '"inout"', IN_CELL), "pin C1 direction"),
    "function": (lambda t: _replace(t, '"!(C0 | (C1 & CIN))"', '"!(C0 | C1 & CIN)"'), "pin Y function"),
    "related_power_pin": (lambda t: _in_group(t, 'pin ("CIN")', 'related_power_pin : "VPWR"',
                                              'related_power_pin : "VPB"', IN_CELL), "pin CIN related_power_pin"),
    "max_transition": (lambda t: _in_group(t, 'pin ("Y")', "max_transition : 1.5000000000", "max_transition : 1.2",
                                           IN_CELL), "pin Y max_transition"),
    "capacitance_at": (lambda t: _replace(t, "side !C0&C1 */", "side C0&C1 */"), "pin CIN capacitance_at"),
}


@pytest.mark.parametrize("what", sorted(TEXT_CHANGES))
def test_compare_declared_data(tt, what, tmp_path):
    edit, words = TEXT_CHANGES[what]
    bad = tmp_path / "bad.lib"
    bad.write_text(edit(TT.read_text()))
    problems = compare(tt, read_liberty(bad))
    assert len(problems) == 1 and words in problems[0], problems


# ---- the contract the independent bench reads -------------------------------

def test_read_back_contract(tt):
    c = tt["cells"][CELL]
    cin = c["pins"]["CIN"]
    assert cin["capacitance_at"] == {"slew": 0.122474, "load": 0.0063473, "when": "!C0&C1"}
    ip = cin["internal_power"]
    assert ip["states"] == ["!C0&!C1", "C0&C1"]
    for edge in ("rise_power", "fall_power"):
        assert ip[edge]["index_2"] == [] and len(ip[edge]["values"]) == 1 and len(ip[edge]["values"][0]) == 7
    assert c["pins"]["Y"]["max_transition"] == 1.5 and c["pins"]["Y"]["max_capacitance"] == 0.0805764
    assert c["timing"]["Y<-CIN"]["states"] == ["!C0&C1"] and c["timing"]["Y<-CIN"]["when"] == "!C0&C1"


# ---- OpenSTA reads every Liberty without a word ----------------------------------

@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_opensta_reads_liberty_clean(path, run_dir):
    assert sta_problems(path, run_dir / "sta_read" / path.stem) == []


@pytest.mark.parametrize("damage,word", [
    ("missing value", "Warning"), ("syntax", "Error")])
def test_opensta_reports_damage(damage, word, run_dir, tmp_path):
    text = TT.read_text()
    if damage == "missing value":
        i = text.index('values("') + len('values("')
        text = text[:i] + text[text.index(",", i) + 2:]
    else:
        text = text.replace("area : ", "area ; ", 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    problems = sta_problems(bad, run_dir / "sta_read" / f"bad_{damage.replace(' ', '_')}")
    assert len(problems) >= 1 and all(p.startswith(word) for p in problems), problems


def test_dont_use_exactly_on_cells_with_never_happening_inputs():
    """Both committed Liberty files: dont_use on every drive of a cell with a
    never-happening input pair, on no other cell (read back, not from the text)."""
    described = {c.lib_name(d): c for c in lib.all_cells() for d in c.drives}
    for path in LIBS:
        cells = read_liberty(path)["cells"]
        marked = sorted(n for n, c in cells.items() if c["dont_use"])
        want = sorted(n for n, c in described.items() if c.never)
        assert want and marked == want, (path.name, marked, want)


def test_compare_sees_dont_use_dropped(tt, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(_in_group(TT.read_text(), 'cell ("ovis_csc0_2")', "dont_use : true;", ""))
    msgs = compare(tt, read_liberty(bad))
    assert msgs == ["ovis_csc0_2 dont_use: committed True, fresh False"], msgs
