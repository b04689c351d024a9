"""LEF: the committed view is what the generator writes now, and every pin
lies on its own drawn shape."""
from __future__ import annotations

import difflib

from ovis.library import LEF_NAME, REPORTS, VIEWS
from ovis.views.lef_check import check_lef
from ovis.views.lef_read import read_lef


def test_committed_lef_equals_regenerated(library):
    fresh = library["lef"].read_text().splitlines()
    committed = (VIEWS / LEF_NAME).read_text().splitlines()
    diff = list(difflib.unified_diff(committed, fresh, "committed", "fresh", lineterm="", n=0))
    assert not diff, f"{len(diff)} diff lines; first: {diff[:8]}"


def test_lef_pins_on_their_shapes(library):
    pins = read_lef(library["lef"]).macros["ovis_csc0_1"].pins
    assert pins.keys() == {"C0", "C1", "CIN", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert check_lef(library["lef"], library["gds"]) == []


def test_moved_pin_is_caught(library, run_dir):
    text = library["lef"].read_text()
    (x0, y0), (x1, y1) = read_lef(library["lef"]).macros["ovis_csc0_1"].pins["CIN"].shapes[0].points
    pin = (x0, y0, x1, y1)
    old = "RECT " + " ".join(f"{v:.3f}" for v in pin) + " ;"
    moved = (pin[0] + 0.5, pin[1], pin[2] + 0.5, pin[3])
    new = "RECT " + " ".join(f"{v:.3f}" for v in moved) + " ;"
    # the same rectangle may stand in other macros: edit it in ovis_csc0_1's CIN pin only
    start = text.index("MACRO ovis_csc0_1\n")
    start = text.index("PIN CIN", start)
    assert text.find(old, start) < text.index("END CIN", start), old
    text = text[:start] + text[start:].replace(old, new, 1)
    bad = run_dir / "dmg" / "moved_pin.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    problems = check_lef(bad, library["gds"])
    # off its drawn shape, and the GDS pin shape it left is uncovered
    assert len(problems) == 2 and all(p.startswith("ovis_csc0_1 pin CIN li1") for p in problems), problems


def test_committed_contact_report_is_current(library):
    fresh = (library["reports"] / "contacts.md").read_text()
    assert fresh == (REPORTS / "contacts.md").read_text()
    assert "single contacts: none" in fresh.split("## ovis_csc0_1")[1].split("##")[0]


def test_committed_reports_follow_the_liberty():
    from ovis.library import logic_cells
    from ovis.reports import BENCH, compare_kit, datasheet, read_rows
    from ovis.signoff.ngspice import corners
    libs = {c: VIEWS / f"ovis__{c}.lib" for c in corners()}
    logic = [(c, d) for c, d, _ in logic_cells()]
    names = list(dict.fromkeys(c.name for c, _ in logic))
    for name in names:
        assert datasheet(name, libs, VIEWS / "ovis.v") == (REPORTS / f"datasheet_{name}.md").read_text(), name
    # the bench rows are simulations: tests/test_21_reports.py re-derives them
    compare = (REPORTS / "compare_kit.md").read_text()
    assert compare_kit(logic, libs, [r for r in read_rows(compare) if r.source == BENCH]) == compare
    assert "C0 & !C1" in (REPORTS / "datasheet_csc0.md").read_text()


def test_figures_not_met_list_is_one_table():
    from ovis.library import REPO
    head = "| figure | target | measured | where |"
    lists = [p for p in REPO.rglob("*.md") if not {".venv", "build"} & set(p.parts) and head in p.read_text()]
    assert [p.name for p in lists] == ["FIGURES_NOT_MET.md"], lists
    rows = [l for l in lists[0].read_text().splitlines() if l.startswith("|")]
    assert rows[0].startswith("| figure | target | measured | where |"), rows[:1]
    assert all(l.count("|") == 5 for l in rows), rows
