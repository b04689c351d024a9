"""Single-item cases: every check that runs over many items fails when
exactly one item lies just past its limit while all the others pass, and
passes when that same item lies just inside; and it reports every failing
item, not the first only.

The item moved is, on purpose, not the first the check meets: the last cell
in the check's order (ovis_xgatec_4, last by name and last logic cell in the
Liberty), its last arc, table, entry, pin and leakage state, the second
corner (ss) as well as the first, and a middle cell of the other family (the
full adder, several outputs). A check that stops at its first item, or looks
at one corner, cell or table only, fails here.

Checks and their items:
- the Liberty compare (ovis.views.liberty.compare; and, over both corners,
  ovis.publish.choose_liberty): cells, corners, tables, table entries, pins,
  leakage states; each term of its verdict: 1% and the floor of the figure's
  kind;
- the Liberty lint (ovis.views.liberty_lint.lint), on both committed files:
  cells, pins, arcs, tables, leakage states;
- the independent bench (ovis.bench.check), on one fresh simulation of the
  last cell at ss: arcs, tables, entries, pins, leakage states, the corner's
  operating conditions, and which cell it judges; each term of each
  tolerance (relative and floor);
- the LEF check (ovis.views.lef_check): macros, pins, layers (li1, met1,
  nwell, pwell) and OBS per layer.
"""
from __future__ import annotations

import copy
import shutil
from collections import Counter

import klayout.db as kdb
import pytest

from liberty_text import span
from ovis import library as lib
from ovis.bench import logic
from ovis.bench.check import CAPACITANCE, ENERGY, LEAKAGE, TIME, TIMING, evaluate, judge, plan, simulate_cell
from ovis.bench.lookup import value_at
from ovis.bench.spice import parse_corner
from ovis.publish import choose_liberty, liberty_moves
from ovis.rules import Rules
from ovis.signoff import magic
from ovis.signoff.ngspice import corners
from ovis.views.lef_check import check_lef
from ovis.views.lef_read import read_lef
from ovis.views.liberty import compare, read_liberty
from ovis.views.liberty_lint import lint

TT, SS = corners()
LIBS = {c: lib.VIEWS / f"ovis__{c}.lib" for c in corners()}
FIRST, LAST = "ovis_csc0_1", "ovis_xgatec_4"
MIDDLE = "ovis_fa_2"          # several outputs, neither first nor last
LOGIC = [b.name for _, _, b in lib.logic_cells()]


def test_the_items_chosen_are_not_the_first():
    """LAST is last in every order the checks walk (names sorted; the
    Liberty's and the LEF's file order among logic cells), FIRST first."""
    names = sorted(read_liberty(LIBS[TT])["cells"])
    assert names[0] == FIRST and names[-1] == LAST, names
    assert LOGIC[0] == FIRST and LOGIC[-1] == LAST, LOGIC
    assert MIDDLE in LOGIC[1:-1]
    macros = list(read_lef(lib.VIEWS / lib.LEF_NAME).macros)
    assert macros[0] == FIRST and macros[-1] == LAST, macros


# ---- Liberty text: groups of a copy ------------------------------------------------

_span = span     # tests/liberty_text.py


def _group(text: str, *path: str) -> tuple[int, int]:
    """The span reached by nesting: each head searched inside the previous
    group. A head `timing () related P` is the timing group whose
    related_pin is P (likewise for internal_power)."""
    a, b = 0, len(text)
    for head in path:
        if " related " in head:
            kind, pin = head.split(" related ")
            at = a
            while True:
                x, y = _span(text, kind, at, b)
                if f'related_pin : "{pin}"' in text[x:y]:
                    a, b = x, y
                    break
                at = y
        else:
            a, b = _span(text, head, a, b)
    return a, b


def _in(text: str, span: tuple[int, int], old: str, new: str) -> str:
    """The first `old` inside `span` replaced by `new`."""
    a, b = span
    body = text[a:b]
    assert old in body, (old, body[:200])
    i = body.index(old)
    return text[:a] + body[:i] + new + body[i + len(old):] + text[b:]


def _drop(text: str, span: tuple[int, int]) -> str:
    return text[:span[0]] + text[span[1]:]


def _leakage(text: str, name: str, when: str) -> tuple[int, int]:
    """The leakage_power group of cell `name` whose `when` is `when`."""
    a, b = _group(text, _cell(name))
    i = text.index(f'when : "{when}";', a, b)
    return _span(text, "leakage_power ()", text.rindex("leakage_power ()", a, i), b)


def _cell(name: str) -> str:
    return f'cell ("{name}")'


def _nudged(text: str, span: tuple[int, int], key: str, delta: float) -> str:
    """The number of the first `key : x` or the last of the first `key("...")`
    inside `span`, moved by `delta` and printed as the writer prints (10
    decimals): one printed digit is 1e-10."""
    a, b = span
    i = text.index(key, a, b)
    if text[i + len(key):].startswith("("):
        close = text.index('")', i)
        j = text.rindex(",", i, close) + 1
        num, end = text[j:close], close
    else:
        j = text.index(":", i) + 1
        end = text.index(";", j)
        num = text[j:end]
    return text[:j] + f" {float(num) + delta:.10f}" + text[end:]


# ---- the Liberty compare: one figure of the last cell ------------------------------

@pytest.fixture(scope="module")
def liberties():
    return {c: read_liberty(p) for c, p in LIBS.items()}


def _last_arc(cell: dict) -> str:
    return sorted(cell["timing"])[-1]


def _last_input(cell: dict) -> str:
    return sorted(p for p, v in cell["pins"].items() if v["direction"] == "input")[-1]


def _table(cell: dict, where: tuple[str, ...]) -> dict:
    node = cell
    for k in where:
        node = node[k]
    return node


# Tables of the last cell: of its last arc in the compare's order (arcs
# sorted by name), a delay, a transition and an output power table, and the
# input power of its last input pin; the entry moved is each table's last.
TABLES = {
    "delay": lambda c: ("timing", _last_arc(c), "cell_rise"),
    "transition": lambda c: ("timing", _last_arc(c), "rise_transition"),
    "output power": lambda c: ("power", _last_arc(c), "rise_power"),
    "input power": lambda c: ("pins", _last_input(c), "internal_power", "fall_power"),
}
FLOORS = {"timing": 0.0005, "power": 0.0001}   # the compare's abs_ns and abs_pj


def _words(where: tuple[str, ...], i: int, j: int) -> str:
    if where[0] == "pins":
        return f"{LAST} pin {where[1]} internal_power {where[3]}[{i}][{j}]"
    return f"{LAST} {where[1]} {where[2]}[{i}][{j}]"


@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
@pytest.mark.parametrize("kind", sorted(TABLES))
@pytest.mark.parametrize("corner", corners())
def test_compare_last_entry_of_last_table_of_last_cell(liberties, corner, kind, factor, fails):
    """The last entry of the table moved 1.1% either way: one message naming
    it; 0.9% either way: none (the 1% term governs there: its floor is below
    1% of the value)."""
    base = liberties[corner]
    where = TABLES[kind](base["cells"][LAST])
    moved = copy.deepcopy(base)
    t = _table(moved["cells"][LAST], where)
    i, j = len(t["values"]) - 1, len(t["values"][-1]) - 1
    floor = FLOORS["timing" if where[0] == "timing" else "power"]
    assert floor < 0.009 * abs(t["values"][i][j]), (kind, t["values"][i][j])
    t["values"][i][j] *= factor
    problems = compare(base, moved)
    if fails:
        assert len(problems) == 1 and problems[0].startswith(_words(where, i, j)), problems
    else:
        assert problems == [], problems


FLOOR_CASES = {
    # kind: (where in the cell, the compare's floor for it, a planted base value)
    "delay": (lambda c: ("timing", _last_arc(c), "cell_fall"), 0.0005, 0.010),
    "output power": (lambda c: ("power", _last_arc(c), "fall_power"), 0.0001, 0.001),
    "input power": (lambda c: ("pins", _last_input(c), "internal_power", "rise_power"), 0.0001, 0.001),
}


@pytest.mark.parametrize("shift,fails", [(1.2, True), (-1.2, True), (0.8, False), (-0.8, False)])
@pytest.mark.parametrize("kind", sorted(FLOOR_CASES))
@pytest.mark.parametrize("corner", corners())
def test_compare_floor_on_one_entry(liberties, corner, kind, shift, fails):
    """The last entry set to a small value in both copies (1% of it is a
    tenth of the floor), then moved by 1.2 floors either way: one message;
    0.8 floors: none. The floor is the gate there, on that entry alone."""
    where_of, floor, small = FLOOR_CASES[kind]
    base = copy.deepcopy(liberties[corner])
    where = where_of(base["cells"][LAST])
    t = _table(base["cells"][LAST], where)
    i, j = len(t["values"]) - 1, len(t["values"][-1]) - 1
    t["values"][i][j] = small
    assert 0.01 * small < 0.7 * floor
    moved = copy.deepcopy(base)
    _table(moved["cells"][LAST], where)["values"][i][j] += shift * floor
    problems = compare(base, moved)
    if fails:
        assert len(problems) == 1 and problems[0].startswith(_words(where, i, j)), problems
    else:
        assert problems == [], problems


def _last_when(c: dict) -> str:
    return sorted(c["leakage"])[-1]


# Single figures of the last cell: (where it sits, the message's first words, the compare's floor for it)
FIGURES = {
    "capacitance of the last pin": (("pins", "P", "rise_capacitance"), "pin P rise_capacitance", 1e-5),
    "fall capacitance of the last pin": (("pins", "P", "fall_capacitance"), "pin P fall_capacitance", 1e-5),
    "max_capacitance of the output": (("pins", "Y", "max_capacitance"), "pin Y max_capacitance", 1e-5),
    "leakage of the last state": (("leakage", None), "leakage when ", 1e-5),
    "cell leakage": (("cell_leakage_power",), "cell_leakage_power", 1e-5),
    "area": (("area",), "area", 1e-6),
}


def _figure(c: dict, where) -> tuple[dict, str]:
    """The dict holding the figure and its key."""
    if where[0] == "leakage":
        return c["leakage"], _last_when(c)
    if where[0] == "pins":
        return c["pins"][where[1]], where[2]
    return c, where[0]


@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
@pytest.mark.parametrize("figure", sorted(FIGURES))
@pytest.mark.parametrize("corner", corners())
def test_compare_one_figure_relative(liberties, corner, figure, factor, fails):
    where, words, floor = FIGURES[figure]
    base = liberties[corner]
    assert _last_input(base["cells"][LAST]) == "P"
    moved = copy.deepcopy(base)
    holder, key = _figure(moved["cells"][LAST], where)
    assert floor < 0.009 * abs(holder[key]), (figure, holder[key])
    holder[key] *= factor
    problems = compare(base, moved)
    if fails:
        assert len(problems) == 1 and problems[0].startswith(f"{LAST} {words}"), problems
        if where[0] == "leakage":
            assert problems[0].startswith(f"{LAST} leakage when {key}:"), problems
    else:
        assert problems == [], problems


@pytest.mark.parametrize("shift,fails", [(1.2, True), (-1.2, True), (0.8, False), (-0.8, False)])
@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_compare_one_figure_floor(liberties, figure, shift, fails):
    """Each figure's floor on that figure alone: set to ten floors in both
    copies (1% of it is a tenth of the floor), then moved by 1.2 floors
    either way: one message; 0.8 floors: none."""
    where, words, floor = FIGURES[figure]
    base = copy.deepcopy(liberties[SS])
    holder, key = _figure(base["cells"][LAST], where)
    holder[key] = 10 * floor
    moved = copy.deepcopy(base)
    holder, key = _figure(moved["cells"][LAST], where)
    holder[key] += shift * floor
    problems = compare(base, moved)
    if fails:
        assert len(problems) == 1 and problems[0].startswith(f"{LAST} {words}"), problems
    else:
        assert problems == [], problems


def test_compare_last_cell_missing(liberties):
    fresh = copy.deepcopy(liberties[SS])
    del fresh["cells"][LAST]
    assert compare(liberties[SS], fresh) == [f"{LAST}: only in committed library"]


def test_compare_reports_every_item_not_the_first(liberties):
    """One entry of the first cell's first table and the last cell's last
    entry, each 2% off: two messages, one for each."""
    base = liberties[SS]
    moved = copy.deepcopy(base)
    first = moved["cells"][FIRST]["timing"][sorted(moved["cells"][FIRST]["timing"])[0]]["cell_fall"]
    first["values"][0][0] *= 1.02
    last = moved["cells"][LAST]["timing"][_last_arc(moved["cells"][LAST])]["rise_transition"]
    last["values"][-1][-1] *= 1.02
    problems = compare(base, moved)
    assert len(problems) == 2, problems
    assert problems[0].startswith(f"{FIRST} ") and "cell_fall[0][0]" in problems[0], problems
    assert problems[1].startswith(f"{LAST} ") and "rise_transition[6][6]" in problems[1], problems


# ---- the compare over both corners: only one corner's file differs ------------------

def _last_number_moved(text: str, name: str, factor: float) -> tuple[str, float, float]:
    """The text with the last table entry of cell `name` (the last number of
    its last values group) times `factor`, printed as the writer prints."""
    a, b = _span(text, _cell(name))
    k = text.rindex("values(", a, b)
    end = text.index(");", k)
    q = text.rindex(",", k, end) + 1
    close = text.index('"', q)
    old = float(text[q:close])
    new = f" {old * factor:.10f}"
    return text[:q] + new + text[close:], old, float(new)


@pytest.mark.parametrize("factor,fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
@pytest.mark.parametrize("moved_corner", corners())
def test_compare_over_both_corners_one_file_differs(tmp_path, moved_corner, factor, fails):
    """Both committed Liberty files against a fresh pair in which only one
    corner's file has one entry (the last cell's last) moved: that corner,
    and only it, is rewritten past 1% and kept inside; the other is the same."""
    committed = tmp_path / "committed"
    committed.mkdir()
    fresh = {}
    for corner, path in LIBS.items():
        shutil.copyfile(path, committed / path.name)
        f = tmp_path / "fresh" / corner / path.name
        f.parent.mkdir(parents=True)
        text = path.read_text()
        if corner == moved_corner:
            text, old, new = _last_number_moved(text, LAST, factor)
            assert old != 0 and abs(new / old - factor) < 1e-6, (old, new)
        f.write_text(text)
        fresh[corner] = f
    moves = liberty_moves(committed / LIBS[moved_corner].name, fresh[moved_corner])
    _, decisions = choose_liberty(committed, fresh)
    got = {d.name: d for d in decisions}
    assert set(got) == {p.name for p in LIBS.values()}
    for corner, path in LIBS.items():
        d = got[path.name]
        if corner != moved_corner:
            assert d.action == "same", d
        elif fails:
            assert len(moves) == 1 and moves[0].startswith(f"{LAST} ") and "[6][6]" in moves[0], moves
            assert (d.action, d.why) == ("rewrite", moves[0]), d
        else:
            assert moves == [] and d.action == "keep", (moves, d)


# ---- the Liberty lint: one damaged item in a copy of each committed file -------------

def _pin(name: str, pin: str) -> tuple[str, ...]:
    return _cell(name), f'pin ("{pin}")'


LINT = {
    # what: (edit of the text, words the one finding starts with)
    "last cell missing": (lambda t: _drop(t, _group(t, _cell(LAST))),
                          f"cells: {LAST}: described but not in the library"),
    "input pin direction": (lambda t: _in(t, _group(t, *_pin(LAST, "P")), '"input"', '"output"'),
                            f"pins: {LAST}/P direction: 'output', expected 'input'"),
    "related_ground_pin of the last input": (
        lambda t: _in(t, _group(t, *_pin(LAST, "CI")), '            related_ground_pin : "VGND";\n', ""),
        f"related_pins: {LAST}/CI related_ground_pin: missing"),
    "timing_sense of the last arc": (
        lambda t: _in(t, _group(t, *_pin(LAST, "Y"), "timing () related P"), '"negative_unate"', '"positive_unate"'),
        f"timing_sense: {LAST}/Y timing Y<-P timing_sense: 'positive_unate'"),
    "states of the last arc": (
        lambda t: _in(t, _group(t, *_pin(LAST, "Y"), "timing () related P"),
                      "sensitized by !G&CI */", "sensitized by !G&CI | G&CI */"),
        f"arcs: {LAST}/Y timing Y<-P states: lists"),
    "one arc of one output of the adder": (
        lambda t: _drop(t, _group(t, *_pin(MIDDLE, "COUT"), "timing () related CIN")),
        f"arcs: {MIDDLE}/COUT timing COUT<-CIN: missing"),
    "function of the adder's second output": (
        lambda t: _in(t, _group(t, *_pin(MIDDLE, "SUM")), 'function : "(A ^ B) ^ CIN"',
                      'function : "(A ^ B) | CIN"'),
        f"function: {MIDDLE}/SUM function '(A ^ B) | CIN': 1 at "),
    "input power states of the last input": (
        lambda t: _in(t, _group(t, *_pin(LAST, "CI"), "internal_power ()"),
                      "output still: !G&!P | G&!P | G&P", "output still: !G&!P | G&P"),
        f"input_power: {LAST}/CI internal_power states"),
    "input power of the last input": (
        lambda t: _drop(t, _group(t, *_pin(LAST, "CI"), "internal_power ()")),
        f"input_power: {LAST}/CI internal_power: missing"),
    "last leakage state": (
        lambda t: _drop(t, _leakage(t, LAST, "G&P&CI")),
        f"leakage: {LAST} leakage_power when G&P&CI: 0 groups"),
    # output_limits: just past by one printed digit (1e-10); equal passes (the committed file)
    "max_capacitance one digit past": (
        lambda t: _nudged(t, _group(t, *_pin(LAST, "Y")), "max_capacitance", 1e-10),
        f"output_limits: {LAST}/Y max_capacitance: "),
    "max_transition one digit past": (
        lambda t: _nudged(t, _group(t, *_pin(LAST, "Y")), "max_transition", 1e-10),
        f"output_limits: {LAST}/Y max_transition: "),
    "one table's loads one digit short": (
        lambda t: _nudged(t, _group(t, *_pin(LAST, "Y"), "timing () related P", "fall_transition ("), "index_2",
                          -1e-10),
        f"output_limits: {LAST}/Y max_capacitance: "),
    "one table's slews one digit short": (
        lambda t: _nudged(t, _group(t, *_pin(LAST, "Y"), "timing () related P", "fall_transition ("), "index_1",
                          -1e-10),
        f"output_limits: {LAST}/Y max_transition: "),
}


@pytest.fixture(scope="module")
def clean_lint():
    """Findings of each committed file as it stands (none, as
    tests/test_13_liberty_lint.py requires): a damage must add exactly one."""
    return {c: lint(p) for c, p in LIBS.items()}


def _one_more(found: list[str], clean: list[str]) -> list[str]:
    """The findings the damage added; none of the clean file's may vanish."""
    assert not Counter(clean) - Counter(found), (clean, found)
    return list((Counter(found) - Counter(clean)).elements())


@pytest.mark.parametrize("what", sorted(LINT))
@pytest.mark.parametrize("corner", corners())
def test_lint_one_item_damaged(clean_lint, tmp_path, corner, what):
    edit, words = LINT[what]
    text = LIBS[corner].read_text()
    bad = tmp_path / LIBS[corner].name
    bad.write_text(edit(text))
    assert bad.read_text() != text
    added = _one_more(lint(bad), clean_lint[corner])
    assert len(added) == 1 and added[0].startswith(words), (words, added)
    if words.startswith("output_limits"):
        assert " outside (0, " in added[0], added


def test_lint_reports_every_item_not_the_first(clean_lint, tmp_path):
    """The first cell's first input and the last cell's last input, each
    turned into an output: two findings, one for each."""
    text = LIBS[SS].read_text()
    text = _in(text, _group(text, *_pin(FIRST, "C0")), '"input"', '"output"')
    text = _in(text, _group(text, *_pin(LAST, "P")), '"input"', '"output"')
    bad = tmp_path / "two.lib"
    bad.write_text(text)
    added = _one_more(lint(bad), clean_lint[SS])
    assert len(added) == 2, added
    assert added[0].startswith(f"pins: {FIRST}/C0 direction") and added[1].startswith(f"pins: {LAST}/P direction"), added


# ---- the bench: one fresh simulation of the last cell at the second corner ---------

def _described(name: str):
    return next(c for c, _, b in lib.logic_cells() if b.name == name)


# The bench's tests share one simulation: on one worker.
BENCH = pytest.mark.xdist_group("single_item_bench")


@pytest.fixture(scope="module")
def bench(library, run_dir):
    """ovis_xgatec_4 at ss, simulated once against the committed Liberty:
    (description, Liberty, run, results). The Liberty passes it whole."""
    cell = _described(LAST)
    liberty = read_liberty(LIBS[SS])
    work = run_dir / "single_item"
    net = magic.extract_rc(library["gds"], LAST, work / "pex" / LAST)
    run = simulate_cell(cell, LAST, net, SS, liberty, work / "bench")
    results, found = evaluate(cell, LAST, SS, liberty, run)
    assert found == [], "\n".join(map(str, found))
    return cell, liberty, run, results


KINDS = {
    # kind: (which results, their tolerance)
    "timing": (lambda r: r.table in TIMING, TIME),
    "output energy": (lambda r: r.table in ("rise_power", "fall_power"), ENERGY),
    "input energy": (lambda r: r.table.startswith("internal_power "), ENERGY),
    "capacitance": (lambda r: r.table.endswith("_capacitance"), CAPACITANCE),
    "leakage": (lambda r: r.table == "leakage_power", LEAKAGE),
    "cell leakage": (lambda r: r.table == "cell_leakage_power", LEAKAGE),
}


def _on_grid(r) -> bool:
    """A point that is one entry of its table (a grid corner), or a scalar."""
    return not r.point.startswith("interior")


def _last_where(results, kind: str, relative: bool):
    """The last result of `kind` on the grid where the relative term governs
    by a margin (or the floor does); None when there is none."""
    take, tol = KINDS[kind]
    for r in reversed(results):
        if take(r) and _on_grid(r):
            rel = tol.rel * abs(r.simulated)
            if (relative and rel > 1.5 * tol.floor) or (not relative and rel < 0.7 * tol.floor):
                return r
    return None


def _set(liberty: dict, r, target: float) -> dict:
    """A copy whose one entry behind result `r` reads `target`, nothing else moved."""
    bad = copy.deepcopy(liberty)
    c = bad["cells"][LAST]
    if r.table == "leakage_power":
        c["leakage"][r.arc.removeprefix("leakage when ")] = target
    elif r.table == "cell_leakage_power":
        c["cell_leakage_power"] = target
    elif r.table.endswith("_capacitance"):
        c["pins"][r.arc.removeprefix("pin ")][r.table] = target
    else:
        if r.table.startswith("internal_power "):
            t = c["pins"][r.arc.removeprefix("pin ")]["internal_power"][r.table.split()[1]]
        else:
            t = c["power" if r.table.endswith("_power") else "timing"][r.arc][r.table]
        i = t["index_1"].index(r.at[0])
        if t["index_2"]:
            t["values"][i][t["index_2"].index(r.at[1])] = target
        else:
            t["values"][0][i] = target
        assert value_at(t, *r.at) == pytest.approx(target, abs=1e-15)
    return bad


def _only(found, r) -> None:
    assert [(f.kind, f.arc, f.table, f.point) for f in found] == [("value", r.arc, r.table, r.point)], \
        "\n".join(map(str, found))


@BENCH
@pytest.mark.parametrize("kind", sorted(KINDS))
def test_bench_one_entry_relative(bench, kind):
    """The last entry of its kind where the relative term governs, set just
    past it either way (6% timing, 11% the rest): one finding naming it;
    just inside (4%, 9%): none."""
    cell, liberty, run, results = bench
    r = _last_where(results, kind, relative=True)
    assert r is not None, kind
    of_kind = [x for x in results if KINDS[kind][0](x)]
    assert len(of_kind) == 1 or r is not of_kind[0], "the first of its kind"
    s = r.simulated
    past, inside = (1.06, 1.04) if KINDS[kind][1] is TIME else (1.11, 1.09)
    for factor, fails in ((past, True), (2 - past, True), (inside, False), (2 - inside, False)):
        found = judge(cell, LAST, SS, _set(liberty, r, s * factor), run)
        if fails:
            _only(found, r)
            assert found[0].table_value == pytest.approx(s * factor), found
        else:
            assert found == [], (factor, "\n".join(map(str, found)))


def _planted(cell, liberty, run, r, target: float):
    """A copy of the run in which every state the entry behind `r` was
    simulated in measured `target` (where no real entry of the library has
    a value small enough for the floor to govern)."""
    run = copy.deepcopy(run)
    if r.table == "leakage_power":
        (when,) = r.per_state
        vec = next(v for v in run.leakage if logic.when_text(v) == when)
        run.leakage[vec] = target
        return run
    entries, _ = plan(cell, LAST, parse_corner(SS), liberty)
    (entry,) = [e for e in entries if (e.result.arc, e.result.table, e.result.point) == (r.arc, r.table, r.point)]
    for state, probe in entry.probes:
        value = r.per_state[logic.when_text(state)]
        if r.table.endswith("_capacitance"):
            edge = run.edges[probe][0 if r.table.startswith("rise") else 1]
            edge.charge *= target / value
            continue
        field = "delay" if r.table.startswith("cell_") else "transition"
        out = r.arc.split("<-")[0]
        swings = [e.swings[out] for e in run.edges[probe] if getattr(e.swings[out], field) == value]
        assert len(swings) == 1, (r, swings)
        setattr(swings[0], field, target)
    return run


# kind: the value planted where no entry of the cell is small enough
SMALL = {"timing": 0.010, "capacitance": 2e-6, "leakage": 1e-4}


@BENCH
@pytest.mark.parametrize("kind", ["timing", "output energy", "capacitance", "leakage"])
def test_bench_one_entry_floor(bench, kind):
    """The floor of each tolerance on one entry (the last of its kind): a
    real one where the floor governs by a margin, else the last on the grid
    with the bench's measurement of it (in a copy of the run) set small.
    Table moved 1.2 floors either way: one finding; 0.8 floors: none."""
    cell, liberty, run, results = bench
    tol = KINDS[kind][1]
    r = _last_where(results, kind, relative=False)
    if r is None:
        r = next(x for x in reversed(results) if KINDS[kind][0](x) and _on_grid(x))
        run = _planted(cell, liberty, run, r, SMALL[kind])
        again, _ = evaluate(cell, LAST, SS, liberty, run)
        (r,) = [x for x in again if (x.arc, x.table, x.point) == (r.arc, r.table, r.point)]
        assert r.simulated == pytest.approx(SMALL[kind]), r
    assert tol.rel * abs(r.simulated) < 0.7 * tol.floor, r
    s = r.simulated
    for shift, fails in ((1.2, True), (-1.2, True), (0.8, False), (-0.8, False)):
        found = judge(cell, LAST, SS, _set(liberty, r, s + shift * tol.floor), run)
        if fails:
            _only(found, r)
        else:
            assert found == [], (shift, "\n".join(map(str, found)))


@BENCH
def test_bench_reports_every_entry_not_the_first(bench):
    """The first entry on the grid and the last (the last leakage state),
    both 20% off: two findings, one for each."""
    cell, liberty, run, results = bench
    grid = [r for r in results if _on_grid(r) and r.table != "cell_leakage_power"]
    first, last = grid[0], grid[-1]
    assert first.table in TIMING and last.table == "leakage_power", (first, last)
    bad = _set(_set(liberty, first, first.simulated * 1.2), last, last.simulated * 1.2)
    found = judge(cell, LAST, SS, bad, run)
    assert [(f.arc, f.table, f.point) for f in found] == [(first.arc, first.table, first.point),
                                                          (last.arc, last.table, last.point)], found


@BENCH
def test_bench_judges_its_own_cell_only(bench):
    """Every other cell's tables, capacitances and leakage doubled: the last
    cell still passes; its own entry alone moved fails."""
    cell, liberty, run, results = bench
    bad = copy.deepcopy(liberty)
    for name, c in bad["cells"].items():
        if name == LAST:
            continue
        for group in ("timing", "power"):
            for arc in c[group].values():
                for t in arc.values():
                    if isinstance(t, dict) and "values" in t:
                        t["values"] = [[2 * v for v in row] for row in t["values"]]
        for p in c["pins"].values():
            for k in ("rise_capacitance", "fall_capacitance"):
                if k in p:
                    p[k] *= 2
        c["leakage"] = {w: 2 * v for w, v in c["leakage"].items()}
    assert judge(cell, LAST, SS, bad, run) == []
    r = _last_where(results, "timing", relative=True)
    _only(judge(cell, LAST, SS, _set(bad, r, r.simulated * 1.06), run), r)


@BENCH
@pytest.mark.parametrize("shift,fails", [(2e-6, True), (-2e-6, True), (0.5e-6, False), (-0.5e-6, False)])
@pytest.mark.parametrize("what", ["voltage", "temperature"])
def test_bench_corner_one_term(bench, what, shift, fails):
    """The Liberty's operating conditions against the corner's name, one
    quantity at a time, just past the 1e-6 the bench allows and just inside."""
    cell, liberty, run, _ = bench
    bad = copy.deepcopy(liberty)
    bad["operating_conditions"][what] += shift
    found = judge(cell, LAST, SS, bad, run)
    if fails:
        assert [(f.kind, f.table) for f in found] == [("corner", what)], found
    else:
        assert found == [], found


# ---- the LEF check: one macro, one pin, one layer -----------------------------------

R = Rules()
STEP = R.grid


def _f(v: float) -> str:
    return f"{v:.3f}" if abs(v - round(v, 3)) < 1e-9 else f"{v:.4f}"


def _rect(box) -> str:
    return "RECT " + " ".join(_f(v) for v in box) + " ;"


def _macro_span(text: str, macro: str) -> tuple[int, int]:
    a = text.index(f"MACRO {macro}\n")
    return a, text.index(f"END {macro}\n", a)


def _at_line(text: str, s, new: str | None) -> str:
    """The LEF text with the line of shape `s` (a RECT) rewritten as `new`
    (a box), or removed (None)."""
    lines = text.splitlines(keepends=True)
    old = lines[s.line - 1]
    assert old.strip() == _rect(_box(s)), (s.line, old)
    lines[s.line - 1] = "" if new is None else old.replace(_rect(_box(s)), _rect(new))
    return "".join(lines)


def _box(s) -> list[float]:
    (x0, y0), (x1, y1) = s.points
    return [x0, y0, x1, y1]


def _layer_region(m, layer: str) -> kdb.Region:
    """Every LEF shape of the macro on `layer` (pins and OBS), in nm: where
    the check passes, this is the drawn metal."""
    reg = kdb.Region()
    shapes = [s for p in m.pins.values() for s in p.shapes] + list(m.obs)
    for s in shapes:
        if s.layer == layer:
            x0, y0, x1, y1 = (round(v * 1000) for v in _box(s))
            reg.insert(kdb.Box(x0, y0, x1, y1))
    return reg.merged()


def _side(box: list[float], side: int, d: float) -> list[float]:
    """The box with one side (0 left, 1 bottom, 2 right, 3 top) moved out by d."""
    out = list(box)
    out[side] += -d if side < 2 else d
    return out


def _strip(box: list[float], side: int) -> kdb.Box:
    """The one-step strip outside `box` on `side`, in nm."""
    x0, y0, x1, y1 = (round(v * 1000) for v in box)
    s = round(STEP * 1000)
    return [kdb.Box(x0 - s, y0, x0, y1), kdb.Box(x0, y0 - s, x1, y0),
            kdb.Box(x1, y0, x1 + s, y1), kdb.Box(x0, y1, x1, y1 + s)][side]


@pytest.fixture(scope="module")
def lef_data(library):
    lef = library["lef"]
    assert check_lef(lef, library["gds"]) == []
    return lef, read_lef(lef), library["gds"]


def _check(tmp_path, text: str, gds) -> list[str]:
    path = tmp_path / "damaged.lef"
    path.write_text(text)
    return check_lef(path, gds)


PINS = [(LAST, "Y"), (LAST, "P"), (LAST, "VPWR"), (MIDDLE, "SUM")]


@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("macro,pin", PINS, ids=[f"{m}-{p}" for m, p in PINS])
def test_lef_one_pin_shrunk_one_step(lef_data, tmp_path, macro, pin, side):
    """One pin of one macro one grid step short of its GDS pin shape on one
    side: one finding naming that macro, pin and layer (the exact shape is
    the committed one, which passes)."""
    lef, parsed, gds = lef_data
    (s,) = parsed.macros[macro].pins[pin].shapes
    box = _box(s)
    short = _side(box, side, -STEP)
    found = _check(tmp_path, _at_line(lef.read_text(), s, short), gds)
    assert len(found) == 1 and found[0].startswith(
        f"{macro} pin {pin} {s.layer}: expected LEF shapes covering the GDS pin shape"), found


@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("macro,pin", PINS, ids=[f"{m}-{p}" for m, p in PINS])
def test_lef_one_pin_grown_one_step(lef_data, tmp_path, macro, pin, side):
    """One pin shape one grid step longer on one side: one finding where that
    step leaves the drawn metal of its layer, none where the metal goes on
    under it (the limit is the drawn metal, not the pin shape)."""
    lef, parsed, gds = lef_data
    m = parsed.macros[macro]
    (s,) = m.pins[pin].shapes
    box = _box(s)
    on_metal = (kdb.Region(_strip(box, side)) - _layer_region(m, s.layer)).is_empty()
    found = _check(tmp_path, _at_line(lef.read_text(), s, _side(box, side, STEP)), gds)
    if on_metal:
        # metal touching the pin's own is of its net (else the two nets would be one)
        assert found == [], found
    else:
        assert len(found) == 1 and found[0].startswith(
            f"{macro} pin {pin} {s.layer} shape: expected inside drawn {s.layer} of net {pin}"), found


def test_lef_some_pin_side_is_off_the_metal(lef_data):
    """The grown cases above include steps off the metal on li1 and on met1."""
    _, parsed, _ = lef_data
    off = set()
    for macro, pin in PINS:
        m = parsed.macros[macro]
        (s,) = m.pins[pin].shapes
        if any((kdb.Region(_strip(_box(s), k)) & _layer_region(m, s.layer)).is_empty() for k in range(4)):
            off.add(s.layer)
    assert off >= {"li1", "met1"}, off


def test_lef_pwell_pin_of_last_macro_one_step_into_nwell(lef_data, tmp_path):
    lef, parsed, gds = lef_data
    (s,) = parsed.macros[LAST].pins["VNB"].shapes
    box = _box(s)
    found = _check(tmp_path, _at_line(lef.read_text(), s, _side(box, 3, STEP)), gds)
    assert len(found) == 1 and found[0].startswith(
        f"{LAST} pin VNB pwell shape: expected inside the cell body outside nwell of net VNB"), found


def _alone(m, s) -> bool:
    """No other shape of the macro on its layer overlaps OBS rect `s`."""
    reg = kdb.Region()
    for o in m.obs:
        if o is not s and o.layer == s.layer:
            reg.insert(kdb.Box(*(round(v * 1000) for v in _box(o))))
    for p in m.pins.values():
        for o in p.shapes:
            if o.layer == s.layer:
                reg.insert(kdb.Box(*(round(v * 1000) for v in _box(o))))
    own = kdb.Region(kdb.Box(*(round(v * 1000) for v in _box(s))))
    return (own & reg).is_empty()


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_lef_one_obs_rect_removed(lef_data, tmp_path, layer):
    """The last OBS rect of one layer of the last macro that no other shape
    overlaps, removed: one finding on that layer, at that rect."""
    lef, parsed, gds = lef_data
    m = parsed.macros[LAST]
    s = next(o for o in reversed(m.obs) if o.layer == layer and _alone(m, o))
    box = _box(s)
    found = _check(tmp_path, _at_line(lef.read_text(), s, None), gds)
    where = "(" + " ".join(_f(v) for v in box) + ")"
    assert len(found) == 1 and found[0].startswith(
        f"{LAST} OBS {layer}: expected cover on drawn metal that is not a pin") and where in found[0], found


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_lef_one_obs_rect_one_step_off_the_metal(lef_data, tmp_path, layer):
    """One OBS rect of one layer of the last macro grown one grid step on a
    side where no metal of that layer is: one finding on that layer."""
    lef, parsed, gds = lef_data
    m = parsed.macros[LAST]
    metal = _layer_region(m, layer)
    s, side = next((o, k) for o in reversed(m.obs) if o.layer == layer for k in range(4)
                   if (kdb.Region(_strip(_box(o), k)) & metal).is_empty())
    box = _box(s)
    found = _check(tmp_path, _at_line(lef.read_text(), s, _side(box, side, STEP)), gds)
    assert len(found) == 1 and found[0].startswith(
        f"{LAST} OBS {layer}: expected only on drawn {layer}, found OBS off the metal"), found


def test_lef_obs_on_met1_over_li1_only(lef_data, tmp_path):
    """An li1 OBS rect of the last macro repeated on met1, where that macro
    draws li1 but no met1: one finding, on met1 alone (li1 still passes)."""
    lef, parsed, gds = lef_data
    m = parsed.macros[LAST]
    met1 = _layer_region(m, "met1")
    s = next(o for o in reversed(m.obs) if o.layer == "li1"
             and (kdb.Region(kdb.Box(*(round(v * 1000) for v in _box(o)))) & met1).is_empty())
    box = _box(s)
    text = lef.read_text()
    a, b = _macro_span(text, LAST)
    end_obs = text.index("\n  END\n", text.index("  OBS\n", a, b)) + 1
    text = text[:end_obs] + f"    LAYER met1 ;\n      {_rect(box)}\n" + text[end_obs:]
    found = _check(tmp_path, text, gds)
    where = "(" + " ".join(_f(v) for v in box) + ")"
    assert len(found) == 1 and found[0].startswith(
        f"{LAST} OBS met1: expected only on drawn met1, found OBS off the metal") and where in found[0], found


def test_lef_reports_every_macro_not_the_first(lef_data, tmp_path):
    """The first macro's first pin and the last macro's last pin each one
    step short: two findings, one for each."""
    lef, parsed, gds = lef_data
    text = lef.read_text()
    for macro in (FIRST, LAST):
        m = parsed.macros[macro]
        pin = sorted(p for p in m.pins if p not in ("VPB", "VNB"))[-1 if macro == LAST else 0]
        (s,) = m.pins[pin].shapes
        text = _at_line(text, s, _side(_box(s), 2, -STEP))
    found = _check(tmp_path, text, gds)
    assert len(found) == 2 and found[0].startswith(f"{FIRST} pin ") and found[1].startswith(f"{LAST} pin Y "), found
