"""The release manifest (ovis/tech/release.toml) against the build: the
committed FIGURES_NOT_MET.md holds exactly the rows ovis/release.py derives,
no more and no fewer. Each criterion is shown on a copy of the repository
in which one item alone is made built or unbuilt, just past the criterion
and just inside it, and each way the list can be wrong (a row missing, a
row for something built, a wrong row) is caught on its own. A malformed
manifest stops the check with one line naming the cause."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from ovis import release, widths

REPO = release.REPO
FIGURES = release.FIGURES
# What the criteria read: descriptions, spec and corners, views, hand CDL,
# reports, the block netlists, the test files.
COPIED = ("ovis/cells", "ovis/tech", "views", "cdl", "reports", "tests/cases")

TSPC = "cell ovis_tspc_{1,2,4} (TSPC D flip-flop)"
CSC0 = "cell ovis_csc0_{1,2,4} (CS-C0, one-stage BBL carry select, Neve et al., TVLSI 2004, Fig. 2(a))"
XGATE = "cell ovis_xgate_{1,2,4} (X-gate, the OAI21 form of CS-C0, Neve et al., TVLSI 2004, Fig. 2(b))"
NAND2 = "cell ovis_nand2_{1,2,4} (two-input NAND)"


def _committed() -> str:
    return (REPO / FIGURES).read_text()


@pytest.fixture
def root(tmp_path) -> Path:
    """A copy of what the criteria read, in this test's own folder."""
    r = tmp_path / "repo"
    for rel in COPIED:
        shutil.copytree(REPO / rel, r / rel)
    for p in (REPO / "tests").glob("test_*.py"):
        shutil.copyfile(p, r / "tests" / p.name)
    shutil.copyfile(REPO / FIGURES, r / FIGURES)
    return r


def _edit(root: Path, rel: str, old: str, new: str) -> None:
    p = root / rel
    text = p.read_text()
    assert text.count(old) == 1, f"{rel}: {old!r} found {text.count(old)} times"
    p.write_text(text.replace(old, new))


def _edit_item(root: Path, ident: str, old: str, new: str) -> None:
    """Replace text inside one manifest item (from its id to the next table)."""
    p = root / release.MANIFEST
    text = p.read_text()
    start = text.index(f'id = "{ident}"\n')
    end = text.find("\n[", start)
    block = text[start:end]
    assert block.count(old) == 1, (ident, old, block)
    p.write_text(text[:start] + block.replace(old, new) + text[end:])


def _append_manifest(root: Path, toml: str) -> None:
    p = root / release.MANIFEST
    p.write_text(p.read_text() + "\n" + toml)


def _one(diffs: list[str], *words: str) -> str:
    assert len(diffs) == 1, diffs
    for w in words:
        assert w in diffs[0], (w, diffs[0])
    return diffs[0]


def _row(text: str, figure: str) -> str:
    return next(l for l in text.splitlines() if l.startswith(f"| {figure} |"))


def _without(text: str, line: str) -> str:
    assert text.count(line + "\n") == 1, line
    return text.replace(line + "\n", "")


# ------------------------------------------------------------ the real list
def test_committed_list_agrees_with_manifest_and_build():
    text = _committed()
    assert release.check(text) == []
    assert release.update(text) == text, "the committed rows are not the ones the build owes now"


def test_copy_is_judged_as_the_repository(root):
    """The copy the planted cases start from gives the same rows: every case
    below differs from the real list by its own edit only."""
    assert release.rows(root) == release.rows()
    assert release.check(_committed(), root) == []


def test_rows_keep_the_width_rows_apart():
    """Each module answers for its own rows: no release row reads as a width
    row, and removing a width row is the widths check's to find, not this one's."""
    text = _committed()
    mine = [l for l in release.rows().splitlines()]
    assert mine and all(l in text for l in mine)
    assert not any(widths.ROW.match(l) for l in mine)
    width_rows = [l for l in text.splitlines() if widths.ROW.match(l)]
    assert width_rows, "the list has no width rows to keep"
    assert release.check(_without(text, width_rows[0])) == []
    assert [l for l in release.update(text).splitlines() if widths.ROW.match(l)] == width_rows


def test_built_items_owe_no_row_and_unbuilt_ones_do():
    """On the real repository: the cells, block, reports and corners that are
    built give no row; the unbuilt ones of each kind give theirs."""
    owed = {r.figure.split(" (")[0] for r in release.owed()}
    for built in ("cell ovis_csc0_{1,2,4}", "cell ovis_xgate_{1,2,4}", "cell ovis_xgatec_{1,2,4}",
                  "cell ovis_fa_{1,2,4}", "cell ovis_tap_1", "cell ovis_fill_1", "block add48",
                  "report compare_fa_1", "report compare_o21ai_1", "corner tt_025C_1v80", "corner ss_100C_1v60"):
        assert built not in owed, built
    for unbuilt in ("cell ovis_tspc_{1,2,4}", "cell ovis_tspcr_{1,2,4}", "cell ovis_clkbuf_{2,4}",
                    "block slice8", "block presum8", "test tspc_clock_slope_ss", "test tspc_hold_ss",
                    "report compare_dfxtp_1", "report lookahead_gains", "option hvt", "cell ovis_platch_{1,2,4}"):
        assert unbuilt in owed, unbuilt


# ------------------------------------------ the list wrong, one row alone
def test_missing_row_for_unbuilt_item_fails():
    text = _committed()
    _one(release.check(_without(text, _row(text, TSPC))), TSPC, "no description ovis/cells/tspc.toml", "no row")


def test_row_for_built_item_fails():
    text = _committed()
    row = f"| {CSC0} | first release | not built: no description ovis/cells/csc0.toml | {release.MANIFEST} |"
    _one(release.check(text + row + "\n"), CSC0, "is built")


def test_row_for_built_item_fails_whatever_its_place():
    """A row is this module's by its figure too: a built item's row does
    not escape by naming another place."""
    text = _committed()
    row = f"| {CSC0} | first release | not built: no description | reports/widths.md |"
    _one(release.check(text + row + "\n"), CSC0, "is built")


def test_wrong_row_fails():
    text = _committed()
    row = _row(text, TSPC)
    for old, new in (("no description ovis/cells/tspc.toml", "no description"),
                     ("first release", "next release")):
        _one(release.check(text.replace(row, row.replace(old, new))), TSPC, "says", "the build gives")


def test_row_twice_fails():
    text = _committed()
    _one(release.check(text + _row(text, TSPC) + "\n"), TSPC, "more than one row")


def test_row_naming_no_item_fails():
    row = f"| cell ovis_nokit_1 (no such cell) | first release | not built: no description | {release.MANIFEST} |"
    _one(release.check(_committed() + row + "\n"), "ovis_nokit_1", "names no item")


def test_row_of_wrong_shape_fails():
    """A row of three cells is no row: it is named, and the item it was
    meant for still owes one."""
    text = _committed()
    diffs = release.check(text.replace(_row(text, TSPC), f"| {TSPC} | first release | {release.MANIFEST} |"))
    assert len(diffs) == 2 and "not four cells" in diffs[0] and TSPC in diffs[1] and "no row" in diffs[1], diffs


def test_update_repairs_each_kind_of_wrong_row():
    text = _committed()
    broken = _without(text, _row(text, TSPC))
    broken += f"| {CSC0} | first release | not built: x | {release.MANIFEST} |\n"
    assert release.check(broken) != []
    assert release.check(release.update(broken)) == []


# --------------------------------------------- the manifest, copied and edited
def test_manifest_extra_unbuilt_cell_demands_a_row(root):
    _append_manifest(root, '[[cell]]\nid = "and3"\nrelease = "first"\nwhat = "three-input AND"\ndrives = [1, 2, 4]\n')
    _one(release.check(_committed(), root), "cell ovis_and3_{1,2,4} (three-input AND)",
         "no description ovis/cells/and3.toml", "no row")


def test_manifest_drive_a_built_cell_lacks_demands_a_row(root):
    _edit_item(root, "csc0", "drives = [1, 2, 4]", "drives = [1, 2, 4, 8]")
    _one(release.check(_committed(), root), "cell ovis_csc0_{1,2,4,8}", "drive(s) x8 not in its description",
         "no row")


def test_manifest_drives_within_the_description_pass(root):
    """Just inside: the manifest asks for fewer drives than the cell has."""
    _edit_item(root, "csc0", "drives = [1, 2, 4]", "drives = [1, 2]")
    assert release.check(_committed(), root) == []


def test_description_the_manifest_does_not_list_fails(root):
    shutil.copyfile(REPO / "tests/cases/descriptions/and2case.toml", root / "ovis/cells/and2case.toml")
    _one(release.check(_committed(), root), "and2case", "no item in ovis/tech/release.toml")


# --------------------------------------------- cells: built -> not built
def test_description_removed_demands_a_row(root):
    (root / "ovis/cells/csc0.toml").unlink()
    _one(release.check(_committed(), root), CSC0, "no description ovis/cells/csc0.toml", "no row")


def test_description_that_does_not_parse_demands_a_row(root):
    _edit(root, "ovis/cells/csc0.toml", 'function = "!(C0 | (C1 & CIN))"', 'function = "!(C0 & (C1 | CIN))"')
    _one(release.check(_committed(), root), CSC0, "does not parse", "no row")


def test_description_lacking_a_drive_demands_a_row(root):
    _edit(root, "ovis/cells/csc0.toml", "drives = [1, 2, 4]", "drives = [1, 2]")
    _one(release.check(_committed(), root), CSC0, "drive(s) x4 not in its description", "no row")


VIEW_DAMAGES = {
    "gds": ("reports/contacts.md", "## {name}\n", "## {name}_old\n", "no audit of the drawn GDS"),
    "lef": ("views/ovis.lef", "MACRO {name}\n", "MACRO {name}_old\n", "no MACRO in views/ovis.lef"),
    "liberty_tt": ("views/ovis__tt_025C_1v80.lib", 'cell ("{name}")', 'cell ("{name}_old")',
                   "no cell in views/ovis__tt_025C_1v80.lib"),
    "liberty_ss": ("views/ovis__ss_100C_1v60.lib", 'cell ("{name}")', 'cell ("{name}_old")',
                   "no cell in views/ovis__ss_100C_1v60.lib"),
    "verilog": ("views/ovis.v", "module {name} (", "module {name}_old (", "no module in views/ovis.v"),
    "cdl": ("cdl/{name}.cdl", ".subckt {name} ", ".subckt {name}_old ", "no hand CDL"),
}


@pytest.mark.parametrize("cell,name", [(XGATE, "ovis_xgate_2"), ("cell ovis_tap_1 (well and substrate tap)",
                                                                  "ovis_tap_1")], ids=["xgate_2", "tap_1"])
@pytest.mark.parametrize("view", list(VIEW_DAMAGES))
def test_one_view_of_one_drive_missing_demands_a_row(root, view, cell, name):
    rel, old, new, words = VIEW_DAMAGES[view]
    _edit(root, rel.format(name=name), old.format(name=name), new.format(name=name))
    _one(release.check(_committed(), root), cell, f"{words}", name, "no row")


def test_hand_cdl_file_removed_demands_a_row(root):
    (root / "cdl/ovis_xgate_4.cdl").unlink()
    _one(release.check(_committed(), root), XGATE, "no hand CDL", "ovis_xgate_4", "no row")


# ------------------------------------------ cells: not built -> built
NAND2_TOML = """[cell]
name = "nand2"
doc = "Two-input NAND"
inputs = ["A", "B"]
output = "Y"
function = "!(A & B)"
drives = [1, 2, 4]

[[stage]]
output = "Y"
pullup = { parallel = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] }
pulldown = { series = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }] }
"""


def _fake_nand2(root: Path, pfet: str = "sky130_fd_pr__pfet_01v8", skip: tuple[str, int] | None = None) -> None:
    """A nand2 with every view at every drive (but `skip`: (view, drive))."""
    (root / "ovis/cells/nand2.toml").write_text(NAND2_TOML)
    for d in (1, 2, 4):
        n = f"ovis_nand2_{d}"
        adds = {"gds": ("reports/contacts.md", f"\n## {n}\n- nodes audited: 5\n"),
                "lef": ("views/ovis.lef", f"\nMACRO {n}\nEND {n}\n"),
                "liberty_tt": ("views/ovis__tt_025C_1v80.lib", f'\n    cell ("{n}") {{\n    }}\n'),
                "liberty_ss": ("views/ovis__ss_100C_1v60.lib", f'\n    cell ("{n}") {{\n    }}\n'),
                "verilog": ("views/ovis.v", f"\nmodule {n} (Y, A, B);\nendmodule\n"),
                "cdl": (f"cdl/{n}.cdl", f".subckt {n} A B VGND VNB VPB VPWR Y\n"
                                        f"XMP0 Y A VPWR VPB {pfet} w=1.0 l=0.15\n.ends {n}\n")}
        for view, (rel, text) in adds.items():
            if skip == (view, d):
                continue
            p = root / rel
            p.write_text((p.read_text() if p.exists() else "") + text)


def test_fake_built_cell_makes_its_row_stale(root):
    _fake_nand2(root)
    assert NAND2 not in release.rows(root)
    _one(release.check(_committed(), root), NAND2, "is built")


@pytest.mark.parametrize("view", list(VIEW_DAMAGES))
def test_fake_cell_lacking_one_view_keeps_a_row(root, view):
    """Just outside: every view but one, at one drive: the row stays, with that reason."""
    _fake_nand2(root, skip=(view, 2))
    rel, _, _, words = VIEW_DAMAGES[view]
    _one(release.check(_committed(), root), NAND2, "says", words, "ovis_nand2_2")


def test_option_needs_a_built_cell_with_the_model_at_every_drive(root):
    _fake_nand2(root, pfet="sky130_fd_pr__pfet_01v8_hvt")
    diffs = release.check(_committed(), root)
    assert len(diffs) == 2 and NAND2 in diffs[0] and "option hvt" in diffs[1], diffs
    assert all("is built" in d for d in diffs), diffs


def test_option_with_the_model_at_some_drives_only_is_not_built(root):
    _fake_nand2(root, pfet="sky130_fd_pr__pfet_01v8_hvt")
    _edit(root, "cdl/ovis_nand2_4.cdl", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
    _one(release.check(_committed(), root), NAND2, "is built")


def test_option_with_a_cell_short_of_a_view_is_not_built(root):
    _fake_nand2(root, pfet="sky130_fd_pr__pfet_01v8_hvt", skip=("lef", 1))
    _one(release.check(_committed(), root), NAND2, "says", "no MACRO")


# ----------------------------------------------------------------- blocks
def test_block_not_the_spec_top_demands_a_row(root):
    _edit(root, "ovis/tech/signoff.toml", 'top = "add48"', 'top = "csc0_chain"')
    _one(release.check(_committed(), root), "block add48", "the sign-off spec's top is csc0_chain, not add48",
         "no row")


def test_block_without_its_netlist_demands_a_row(root):
    (root / "tests/cases/add48.v").unlink()
    _one(release.check(_committed(), root), "block add48", "no netlist tests/cases/add48.v", "no row")


def test_generator_defining_the_function_makes_the_row_stale(root):
    (root / "ovis").mkdir(exist_ok=True)
    (root / "ovis/slice.py").write_text("def tile(cells):\n    return cells\n")
    _one(release.check(_committed(), root), "block slice8", "is built")


@pytest.mark.parametrize("source", ["tile = None\n", "class Slice:\n    def tile(self):\n        pass\n",
                                    "def tiles():\n    pass\n"])
def test_generator_without_the_top_level_function_keeps_a_row(root, source):
    (root / "ovis/slice.py").write_text(source)
    _one(release.check(_committed(), root), "block slice8", "says", "ovis/slice.py defines no function tile")


# ------------------------------------------------------------------ tests
def test_test_function_defined_makes_the_row_stale(root):
    (root / "tests/test_99_tspc.py").write_text("def test_tspc_hold_ss():\n    assert True\n")
    _one(release.check(_committed(), root), "test tspc_hold_ss", "is built")


@pytest.mark.parametrize("source", ['NAME = "test_tspc_hold_ss"\n', "def test_tspc_hold_s():\n    pass\n",
                                    "test_tspc_hold_ss = None\n"])
def test_test_function_only_named_keeps_the_row(root, source):
    (root / "tests/test_99_tspc.py").write_text(source)
    assert release.check(_committed(), root) == []


def test_test_function_outside_a_test_file_keeps_the_row(root):
    (root / "tests/helpers_tspc.py").write_text("def test_tspc_hold_ss():\n    pass\n")
    assert release.check(_committed(), root) == []


def test_manifest_test_item_is_judged_by_the_test_files(root):
    """A test item naming a function these tests define is built; one letter
    off, it owes a row."""
    item = ('[[test]]\nid = "release_list"\nrelease = "first"\nwhat = "the list agrees"\n'
            'function = "test_committed_list_agrees_with_manifest_and_build"\n')
    _append_manifest(root, item)
    assert release.check(_committed(), root) == []
    _edit_item(root, "release_list", "and_build", "and_builds")
    _one(release.check(_committed(), root), "test release_list", "no test function", "no row")


# ---------------------------------------------------------------- reports
def test_report_text_gone_demands_a_row(root):
    _edit(root, "reports/compare_kit.md", "### ovis_xgate_1 beside sky130_fd_sc_hd__o21ai_1",
          "### ovis_xgate_1 beside sky130_fd_sc_hd__o21ai_2")
    _one(release.check(_committed(), root), "report compare_o21ai_1", "does not hold", "no row")


def test_report_file_gone_demands_a_row(root):
    (root / "reports/ripple_fa.md").unlink()
    _one(release.check(_committed(), root), "report compare_fa_1", "no reports/ripple_fa.md", "no row")


def test_report_text_written_makes_the_row_stale(root):
    p = root / "reports/compare_kit.md"
    p.write_text(p.read_text() + "\n### ovis_tspc_1 beside sky130_fd_sc_hd__dfxtp_1\n")
    _one(release.check(_committed(), root), "report compare_dfxtp_1", "is built")


def test_report_holding_part_of_its_texts_keeps_a_row(root):
    (root / "reports/lookahead_fa.md").write_text("| FA+CS-C2 | 1.0 |\n")
    _one(release.check(_committed(), root), "report lookahead_gains", "says",
         "reports/lookahead_fa.md does not hold `FA+X-BBL`")
    (root / "reports/lookahead_fa.md").write_text("| FA+CS-C2 | 1.0 |\n| FA+X-BBL | 0.8 |\n")
    _one(release.check(_committed(), root), "report lookahead_gains", "is built")


# ---------------------------------------------------------------- corners
def test_corner_liberty_gone_demands_one_row(root):
    """The corner owes the row; its cells owe Liberty only at corners that are built."""
    (root / "views/ovis__tt_025C_1v80.lib").unlink()
    _one(release.check(_committed(), root), "corner tt_025C_1v80", "no views/ovis__tt_025C_1v80.lib", "no row")


def test_corner_not_characterized_demands_a_row(root):
    _edit(root, "ovis/tech/corners.toml", "[ss_100C_1v60]", "[ss_100C_1v65]")
    _one(release.check(_committed(), root), "corner ss_100C_1v60", "not a characterization corner", "no row")


def _add_ff(root: Path) -> None:
    p = root / "ovis/tech/corners.toml"
    p.write_text(p.read_text() + '\n[ff_100C_1v95]\nprocess = "ff"\ntemperature_c = 100\nvdd = 1.95\n')
    tt = (root / "views/ovis__tt_025C_1v80.lib").read_text()
    (root / "views/ovis__ff_100C_1v95.lib").write_text(tt.replace("tt_025C_1v80", "ff_100C_1v95"))


def test_corner_built_makes_its_row_stale(root):
    _add_ff(root)
    _one(release.check(_committed(), root), "corner ff_100C_1v95", "is built")


def test_corner_built_owes_every_cell_its_liberty(root):
    """Once built, a corner's Liberty must hold every cell: one cell short of
    it at ff alone owes a row."""
    _add_ff(root)
    _edit(root, "views/ovis__ff_100C_1v95.lib", 'cell ("ovis_fa_4")', 'cell ("ovis_fa_4_old")')
    diffs = release.check(_committed(), root)
    assert len(diffs) == 2, diffs
    assert "corner ff_100C_1v95" in diffs[0] and "is built" in diffs[0], diffs
    assert "cell ovis_fa_{1,2,4}" in diffs[1] and "no cell in views/ovis__ff_100C_1v95.lib: ovis_fa_4" in diffs[1]


# --------------------------------------------------------- the derivation
def test_rows_follow_the_copy_not_a_list(root):
    """Whole-list flip: a copy whose cells folder holds no csc0 and a built
    nand2 gives rows that differ from the real ones by exactly those two."""
    (root / "ovis/cells/csc0.toml").unlink()
    _fake_nand2(root)
    real = set(release.rows().splitlines())
    copy = set(release.rows(root).splitlines())
    assert {l.split(" | ")[0] for l in real - copy} == {f"| {NAND2}"}
    assert {l.split(" | ")[0] for l in copy - real} == {f"| {CSC0}"}
    fixed = release.update(_committed(), root)
    assert release.check(fixed, root) == []
    assert NAND2 not in fixed and CSC0 in fixed


# ---------------------------------------------------- a malformed manifest
MALFORMED = [
    ("not toml", lambda t: t + "\n[[cell]\n", "not valid TOML"),
    ("unknown table", lambda t: t + '\n[[macro]]\nid = "x"\n', "unknown table(s) ['macro']"),
    ("no release", lambda t: t.replace("[release.first]", "[stage.first]").replace("[release.next]", "[stage.next]"),
     "unknown table(s) ['stage']"),
    ("unknown release", lambda t: t.replace('id = "csc0"\nrelease = "first"', 'id = "csc0"\nrelease = "third"'),
     "release 'third' is not one of first, next"),
    ("a built flag", lambda t: t.replace('id = "csc0"\nrelease = "first"', 'id = "csc0"\nbuilt = true\nrelease = "first"'),
     "unknown key(s) ['built']"),
    ("no drives", lambda t: t.replace('Fig. 2(a)"\ndrives = [1, 2, 4]', 'Fig. 2(a)"'), "[[cell]] csc0: missing ['drives']"),
    ("drive zero", lambda t: t.replace('Fig. 2(a)"\ndrives = [1, 2, 4]', 'Fig. 2(a)"\ndrives = [0, 1]'),
     "drives must be distinct positive integers"),
    ("drive twice", lambda t: t.replace('Fig. 2(a)"\ndrives = [1, 2, 4]', 'Fig. 2(a)"\ndrives = [1, 1]'),
     "drives must be distinct positive integers"),
    ("id twice", lambda t: t.replace('id = "xgate"\n', 'id = "csc0"\n'), "[[cell]] csc0 listed twice"),
    ("no id", lambda t: t.replace('id = "xgate"\n', ''), "a [[cell]] needs an id"),
    ("unknown view", lambda t: t.replace('id = "cdl"', 'id = "spef"'), "unknown view 'spef'"),
    ("no view", lambda t: t.replace("[[view]]", "[[viewx]]"), "unknown table(s) ['viewx']"),
    ("pipe in what", lambda t: t.replace('what = "two-input NOR"', 'what = "two-input NOR | OR"'), "holds '|'"),
    ("empty what", lambda t: t.replace('what = "two-input NOR"', 'what = " "'), "what must be a non-empty string"),
    ("block with both", lambda t: t.replace('spec_top = "add48"', 'spec_top = "add48"\ngenerator = { source = "a.py", function = "f" }'),
     "give exactly one of spec_top and generator"),
    ("generator not python", lambda t: t.replace('source = "ovis/slice.py"', 'source = "ovis/slice"'),
     "generator must be"),
    ("empty holds", lambda t: t.replace('holds = [{ file = "reports/compare_kit.md", text = "### ovis_xgate_1 beside '
                                        'sky130_fd_sc_hd__o21ai_1" }]', "holds = []"), "holds must be a non-empty list"),
    ("test not a test", lambda t: t.replace('function = "test_tspc_hold_ss"', 'function = "tspc_hold_ss"'),
     "function must be a test function's name"),
]


@pytest.mark.parametrize("edit,words", [(e, w) for _, e, w in MALFORMED], ids=[n for n, _, _ in MALFORMED])
def test_malformed_manifest_is_one_line_naming_the_cause(root, edit, words):
    p = root / release.MANIFEST
    before = p.read_text()
    after = edit(before)
    assert after != before, "the edit found nothing to change"
    p.write_text(after)
    with pytest.raises(release.ReleaseError) as err:
        release.check(_committed(), root)
    msg = str(err.value)
    assert "\n" not in msg and msg.startswith("release.toml: ") and words in msg, msg


def test_missing_manifest_is_one_line(root):
    (root / release.MANIFEST).unlink()
    with pytest.raises(release.ReleaseError, match=r"^release\.toml: no release manifest at \S+$"):
        release.rows(root)


# ---- reduced checks (ovis/tech/coverage.toml) ------------------------------------

FA_COMPARE = "check fresh-Liberty compare of ovis_fa_{1,2,4}"
# A reduction planted in a copy (none stands in the repository today).
PLANTED = ('\n[[reduced]]\ncheck = "fresh-Liberty compare"\ncells = ["fa"]\nslew_rows = [0, 3, 6]\n'
           'full = "every entry"\nkept = "slew rows 0, 3 and 6 of 7"\nreason = "budget"\n')


def _planted(root: Path) -> str:
    """The copy's coverage file with PLANTED added, and the list with the row it owes."""
    p = root / release.COVERAGE
    p.write_text(p.read_text() + PLANTED)
    (row,) = [r for r in release.owed(root) if r.where == release.COVERAGE]
    text = (root / FIGURES).read_text() + row.line() + "\n"
    (root / FIGURES).write_text(text)
    assert release.check(text, root) == []
    return text


def test_no_check_is_reduced_today():
    """ovis/tech/coverage.toml names no reduced check, and the list holds no
    row of one: the full adders' fresh compare runs its whole grid."""
    assert release.reduced() == []
    assert release.reduced_for("fresh-Liberty compare", "fa") is None
    assert [l for l in _committed().splitlines() if l.startswith("| check ")] == []


def test_reduced_compare_owes_its_row_and_the_test_reads_it(root):
    _planted(root)
    cut = release.reduced_for("fresh-Liberty compare", "fa", root)
    assert cut is not None and cut["slew_rows"] == [0, 3, 6]
    assert release.reduced_for("fresh-Liberty compare", "csc0", root) is None
    row = _row((root / FIGURES).read_text(), FA_COMPARE)
    assert row.endswith(f"| {release.COVERAGE} |") and "slew rows 0, 3 and 6 of 7" in row, row


def test_reduced_check_removed_leaves_a_stale_row(root):
    text = _planted(root)
    p = root / release.COVERAGE
    p.write_text(p.read_text().replace(PLANTED, ""))
    _one(release.check(text, root), FA_COMPARE, "names no such reduced check")


def test_reduced_check_added_demands_a_row(root):
    p = root / release.COVERAGE
    p.write_text(p.read_text() + '\n[[reduced]]\ncheck = "bench"\ncells = ["csc0"]\nfull = "all"\n'
                 'kept = "some"\nreason = "budget"\n')
    _one(release.check((root / FIGURES).read_text(), root), "check bench of ovis_csc0_{1,2,4}", "no row")


def test_reduced_row_with_other_text_is_wrong(root):
    text = _planted(root)
    row = _row(text, FA_COMPARE)
    bad = text.replace(row, row.replace("slew rows 0, 3 and 6", "slew rows 0, 3, 5 and 6"))
    _one(release.check(bad, root), FA_COMPARE, "the build gives")


@pytest.mark.parametrize("entry,words", [
    ('[[reduced]]\ncheck = "x"\ncells = ["fa"]\nfull = "a"\nkept = "b"\n', "lacks reason"),
    ('[[reduced]]\ncheck = "x"\ncells = ["nokit_cell"]\nfull = "a"\nkept = "b"\nreason = "c"\n', "no description"),
    ('[[reduced]]\ncheck = "x | y"\ncells = ["fa"]\nfull = "a"\nkept = "b"\nreason = "c"\n', "'|'"),
    ('[[reduced]\n', "cannot be read"),
])
def test_malformed_coverage_is_one_line(root, entry, words):
    p = root / release.COVERAGE
    p.write_text(p.read_text() + "\n" + entry)
    with pytest.raises(release.ReleaseError) as e:
        release.check((root / FIGURES).read_text(), root)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("coverage.toml:") and words in msg, msg


def _unowned(text: str) -> list[str]:
    items = {it.figure for it in release.manifest().items}
    return [line for _, row, line in release._table_rows(text)
            if not widths.ROW.match(line) and not release._mine(row, line, items)]


def test_every_row_of_the_list_is_derived():
    """No row stands in the list that neither the width check nor the
    release check answers for: a row typed in by hand is never judged."""
    assert _unowned(_committed()) == []
    typed = "| some figure | 1 | 2 | reports/x.md |"
    assert _unowned(_committed() + typed + "\n") == [typed]
