"""The README's figures agree with what they describe.

Blocks written from reports (`ovis/readme.py`: the widths paragraph from
reports/widths.md, the kit Liberty against the bench from
reports/compare_kit.md) must equal what their reports give, and no phrase
of theirs may be typed elsewhere in the README. Figures of the sign-off
block's netlist and of the Liberty are read back here (tests/readme_figures)
and held to tests/cases/add48.v and views/; those of the routed block's tools
(router log, STA, via census) are held to a run by the tests that route it
(tests/test_15_signoff_spec.py, tests/test_27_vias.py). Known answers: the
case c-widths-readme (tests/fixtures/cases).
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import BLOCK_ROWS, CASES
from ovis import readme
from ovis import library as lib
from ovis.signoff.ngspice import corners
from ovis.views.liberty import read_liberty
from readme_figures import NUM, figures, floats, text

REPO = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "fixtures" / "cases" / "c-widths-readme" / "README.md"
# The sentence the README held when the case was filed.
OLD_WIDTHS = ("Every cell today is one site above its bound, and each is a row of `FIGURES_NOT_MET.md` (a test "
              "keeps the list and the build equal).")
OLD_KIT = "(the kit's tt Liberty is about 18-20% faster on rising outputs than that bench says)"


@pytest.fixture
def root(tmp_path) -> Path:
    """A copy of the README and the reports its blocks come from."""
    r = tmp_path / "repo"
    (r / "reports").mkdir(parents=True)
    shutil.copyfile(REPO / "README.md", r / "README.md")
    for name in ("widths.md", "compare_kit.md"):
        shutil.copyfile(REPO / "reports" / name, r / "reports" / name)
    return r


def test_readme_blocks_agree_with_their_reports():
    assert readme.check(text()) == []


def _case_table() -> dict[str, tuple[int, int, int]]:
    lines = [l for l in CASE.read_text().splitlines() if l.startswith("| ovis_")]
    return {c: (int(s), int(b), int(o)) for c, s, b, o in
            ([x.strip() for x in l.strip("|").split("|")] for l in lines)}


def test_case_widths_readme(root):
    """c-widths-readme: the README's widths agree with the table; the
    sentence it held when the case was filed fails, typed in place of the
    block or beside it."""
    want = _case_table()
    rows = {f"{f}_{d}": (s, b, s - b) for f, d, s, b, _ in readme.width_rows((REPO / "reports" / "widths.md").read_text())}
    assert rows == want, "reports/widths.md is not the case's table"
    block = readme.widths_block(REPO)
    for cell, (_, _, over) in want.items():
        fam, d = cell.rsplit("_", 1)
        word = {1: "one site", 3: "three sites", 4: "four sites"}[over]
        hit = re.search(rf"by {word} ([^;.]*)", block.replace("\n", " "))
        assert hit and (f"`{cell}`" in hit.group(1) or re.search(rf"`{fam}_{{[\d,]*\b{d}\b[\d,]*}}`", hit.group(1))), \
            (cell, over, block)
    readme_path = root / "README.md"
    body = readme_path.read_text()
    a, b = readme._mark("widths")
    i, j = body.index(a), body.index(b) + len(b)
    readme_path.write_text(body[:i] + OLD_WIDTHS + body[j:])
    found = readme.check(readme_path.read_text(), root)
    assert any(f.startswith("README: no block widths") for f in found), found
    assert any("'one site above its bound' typed outside the block widths" in f for f in found), found
    readme_path.write_text(body + "\n" + OLD_WIDTHS + "\n")
    found = readme.check(readme_path.read_text(), root)
    assert len(found) == 1 and "'one site above its bound' typed outside" in found[0], found


def test_widths_block_follows_its_report(root):
    """One cell's width moved in the report: the block is stale until written again."""
    rep = root / "reports" / "widths.md"
    rep.write_text(rep.read_text().replace("| ovis_fa_4 | 24 | 20 | 4 |", "| ovis_fa_4 | 23 | 20 | 3 |"))
    found = readme.check((root / "README.md").read_text(), root)
    assert len(found) == 1 and "block widths differs from its report" in found[0] and "`ovis_fa_{1,2,4}`" in found[0], found
    readme.write(root)
    assert readme.check((root / "README.md").read_text(), root) == []


def test_kit_speed_block_follows_its_report(root):
    """The kit's Liberty against the bench, cell by cell from the report;
    the range once typed by hand fails beside the block."""
    rows = readme.kit_rows((REPO / "reports" / "compare_kit.md").read_text())
    assert len(rows) == 9 and all(v[0] > 0 and v[1] > 0 for v in rows.values()), rows
    block = readme.kit_speed_block(REPO)
    for cell, (lib_ns, bench_ns) in rows.items():
        assert f"{cell.removeprefix('sky130_fd_sc_hd__')} {100 * (lib_ns / bench_ns - 1):+.1f}%" in block.replace("\n", " ")
    body = (root / "README.md").read_text()
    (root / "README.md").write_text(body + "\nthe kit's tt Liberty is about 18-20% faster on rising outputs\n")
    found = readme.check((root / "README.md").read_text(), root)
    assert len(found) == 1 and "typed outside the block kit-speed" in found[0], found
    rep = root / "reports" / "compare_kit.md"
    old = next(l for l in rep.read_text().splitlines() if l.startswith("| sky130_fd_sc_hd__fa_4 | bench |"))
    nums = old.split(" | ")
    nums[2] = f"{float(nums[2]) * 2:.4f}"
    rep.write_text(rep.read_text().replace(old, " | ".join(nums)))
    (root / "README.md").write_text(body)
    found = readme.check(body, root)
    assert len(found) == 1 and "block kit-speed differs" in found[0], found


def test_missing_block_cannot_be_written(root):
    body = (root / "README.md").read_text()
    a, b = readme._mark("kit-speed")
    (root / "README.md").write_text(body.replace(a, ""))
    with pytest.raises(readme.ReadmeError, match="no block kit-speed"):
        readme.write(root)


# ---- the sign-off block's netlist --------------------------------------------------------
NET = CASES / "add48.v"


def _instances() -> list[tuple[str, str, dict[str, str]]]:
    return [(m, i, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
            for m, i, pins in re.findall(r"^\s*(ovis_\w+)\s+(\S+)\s*\((.*)\);", NET.read_text(), re.M)]


def test_block_netlist_figures():
    insts = _instances()
    count = lambda m: sum(1 for x, _, _ in insts if x == m)  # noqa: E731
    total, adders, each = (int(x) for x in figures(r"(\d+) cells: (\d+) adders \((\d+) each at x1, x2, x4;"))
    assert total == len(insts) and adders == sum(count(f"ovis_fa_{d}") for d in (1, 2, 4))
    assert all(count(f"ovis_fa_{d}") == each for d in (1, 2, 4))
    g = [int(x) for x in figures(r"(\d+) network and inverter cells \(csc0 (\d+)/(\d+)/(\d+), xgate "
                                 r"(\d+)/(\d+)/(\d+), xgatec (\d+)/(\d+)/(\d+) at x1/x2/x4\)")]
    got = [count(f"ovis_{c}_{d}") for c in ("csc0", "xgate", "xgatec") for d in (1, 2, 4)]
    assert g == [sum(got), *got] and total == adders + sum(got), (g, got)
    ports = re.findall(r"^\s*(input|output)\s+(\w+);", NET.read_text(), re.M)
    n_in, ties, n_out = (int(x) for x in figures(r"(\d+) input ports \((\d+) of them ties\) and (\d+) outputs"))
    assert n_in == sum(1 for k, _ in ports if k == "input") and n_out == sum(1 for k, _ in ports if k == "output")
    assert ties == sum(1 for k, p in ports if k == "input" and p.startswith("tie"))
    (chain,) = figures(r"(\d+) `ovis_fa_4` in a CIN -> COUT chain")
    assert int(chain) == sum(1 for m, i, _ in insts if i.startswith("u_rfa_") and m == "ovis_fa_4")
    assert int(figures(r"routes it on (\d+) rows with taps")[0]) == BLOCK_ROWS


def test_block_inverters_and_ports():
    """The ripple's carry-out into the network: the inverter X-gates and the
    ports that drive other than one adder pin, as the README tells them."""
    insts = _instances()
    figures(r"it drives two complementary X-gates used as inverters \(G held at 0, P at 1\), two copies of the "
            r"inverted carry-in for its load; the first of them drives two more, which give the true carry-in of "
            r"the network and the port `c16`")
    carry = next(p["COUT"] for m, i, p in insts if i == "u_rfa_15")
    inverters = [(i, p) for m, i, p in insts if m.startswith("ovis_xgatec_")
                 and p["G"].startswith("tie0_") and p["P"].startswith("tie1_")]
    first = [(i, p) for i, p in inverters if p["CI"] == carry]
    assert len(first) == 2, first
    second = [(i, p) for i, p in inverters if p["CI"] == first[0][1]["Y"]]
    assert len(second) == 2 and "c16" in {p["Y"] for _, p in second}, second
    assert len(inverters) == 4, inverters
    # every input port but four drives one adder pin; the four hold the inverters, each on two
    (but,) = figures(r"every input port but (\w+) drives one adder pin")
    uses: dict[str, list[tuple[str, str]]] = {}
    for m, i, p in insts:
        for pin, net in p.items():
            uses.setdefault(net, []).append((m, pin))
    inputs = re.findall(r"^\s*input\s+(\w+);", NET.read_text(), re.M)
    other = [n for n in inputs if not (len(uses.get(n, [])) == 1 and uses[n][0][0].startswith("ovis_fa_"))]
    assert len(other) == {"four": 4}[but], other
    assert all(len(uses[n]) == 2 and all(m.startswith("ovis_xgatec_") and pin in "GP" for m, pin in uses[n])
               for n in other), {n: uses[n] for n in other}


def test_block_vectors():
    from ovis import csel
    import test_26_csel as t26
    rnd, corner_vectors = (int(x) for x in figures(r"(\d+) random and (\d+) corner vectors"))
    assert rnd == t26.RANDOM and corner_vectors == len(csel.corner_vectors())


def _caps(names: list[str], pins: tuple[str, ...] | None = None) -> list[float]:
    out = []
    for c in corners():
        cells = read_liberty(lib.VIEWS / f"ovis__{c}.lib")["cells"]
        for n in names:
            out += [p["capacitance"] * 1e3 for k, p in cells[n]["pins"].items()
                    if p.get("direction") == "input" and (pins is None or k in pins)]
    return out


def test_adder_and_network_pin_capacitances():
    """The adder's pins from CIN's least to B's greatest, the network's x1
    inputs, and the ratio the README draws from them."""
    cin, b = floats(rf"adder's pins are {NUM} \(CIN\) to {NUM} fF \(B\)")
    fa = [f"ovis_fa_{d}" for d in (1, 2, 4)]
    assert round(min(_caps(fa, ("CIN",))), 1) == cin and round(max(_caps(fa, ("B",))), 1) == b
    assert min(_caps(fa)) == min(_caps(fa, ("CIN",))) and max(_caps(fa)) == max(_caps(fa, ("B",)))
    lo, hi = floats(rf"a network input \({NUM} to {NUM} fF at x1\)")
    net = _caps(["ovis_csc0_1", "ovis_xgate_1", "ovis_xgatec_1"])
    assert (round(min(net), 1), round(max(net), 1)) == (lo, hi), (min(net), max(net))
    words = {"three": 3, "four": 4, "five": 5}
    r_lo, r_hi = (words[w] for w in figures(r"Liberty, (\w+) to (\w+) times a network input"))
    assert math.floor(min(_caps(fa)) / max(net)) == r_lo and math.ceil(max(_caps(fa)) / min(net)) == r_hi


def _all():
    from ovis.description import all_cells
    return [(c, d) for c in all_cells() for d in c.drives]


def test_abutment_runs_between_taps():
    """The abutment layout's runs between taps, as the README bounds them."""
    from types import SimpleNamespace
    from ovis import arrays
    from ovis.rules import Rules
    from ovis.views.lef_read import read_lef
    import test_25_abutment as t25
    (reach,) = floats(rf"would take a run of cells past {NUM} um")
    assert reach == t25.REACH
    # the cells as test_25 lines them up, each as wide as its LEF macro
    macros = read_lef(lib.VIEWS / lib.LEF_NAME).macros
    built = [SimpleNamespace(name=b, width=macros[b].size[0]) for b in (x.lib_name(d) for x, d in _all())]
    tap = next(b for b in built if b.name == "ovis_tap_1")
    runs, run = [], 0.0
    for b in arrays.with_taps(arrays.every_pair(built), tap, reach):
        run = 0.0 if b.name == tap.name else run + b.width
        runs.append(run)
    widest = max(b.width for b in built)
    assert reach < max(runs) <= max(reach, 2 * widest) + 1e-9 and max(runs) / 2 <= Rules().pitch["tap_distance_um"]
