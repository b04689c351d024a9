"""`make library` writes into build/ only; `make views` refreshes the
committed views and reports, keeping a Liberty file whose figures moved only
within the 1% compare and rewriting one that moved beyond it or changed in
structure. Everything derived from the Liberty follows the one published."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import FULL_BUILD
from ovis import library as lib
from ovis.__main__ import main
from ovis.publish import MANIFEST, RefreshError, choose_liberty, liberty_moves, refresh
from ovis.reports import datasheet
from ovis.signoff.ngspice import corners
from ovis.views.liberty import compare, read_liberty
from ovis.views.verilog import liberty_delays, read_specify

TT = "ovis__tt_025C_1v80.lib"
# The measured figures of a cell: table values, pin capacitances, leakage (not the
# numbers in comments, such as the point a capacitance was measured at).
_FIGURE = re.compile(r'(values\s*\(.*?\)\s*;|\b(?:rise_|fall_)?capacitance\s*:\s*[-+\d.][^;]*;'
                     r'|\bvalue\s*:\s*[^;]+;|\bcell_leakage_power\s*:\s*[^;]+;)', re.S)
_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def scaled(text: str, factor: float) -> str:
    """The Liberty text with every measured figure of every cell times `factor`
    (the header, indices, areas and limits as they are)."""
    at = text.index('    cell ("')
    body = _FIGURE.sub(lambda m: _NUM.sub(lambda n: f"{float(n.group()) * factor:.10f}", m.group()),
                       text[at:])
    return text[:at] + body


def snapshot(*folders: Path) -> dict[Path, tuple[int, bytes]]:
    return {p: (p.stat().st_mtime_ns, p.read_bytes()) for f in folders for p in sorted(f.iterdir()) if p.is_file()}


@pytest.fixture
def committed(tmp_path) -> tuple[Path, Path]:
    """A copy of the committed views and reports to refresh."""
    views, reports = tmp_path / "views", tmp_path / "reports"
    shutil.copytree(lib.VIEWS, views)
    shutil.copytree(lib.REPORTS, reports)
    return views, reports


def test_scaling_moves_every_figure(tmp_path):
    """The damage below is what it says: every measured figure times the factor."""
    (tmp_path / TT).write_text(scaled((lib.VIEWS / TT).read_text(), 1.015))
    a, b = read_liberty(lib.VIEWS / TT)["cells"]["ovis_csc0_1"], read_liberty(tmp_path / TT)["cells"]["ovis_csc0_1"]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert b["timing"]["Y<-CIN"][table]["values"][3][3] == \
            pytest.approx(a["timing"]["Y<-CIN"][table]["values"][3][3] * 1.015, rel=1e-6)
    assert b["pins"]["CIN"]["capacitance"] == pytest.approx(a["pins"]["CIN"]["capacitance"] * 1.015, rel=1e-6)
    assert b["cell_leakage_power"] == pytest.approx(a["cell_leakage_power"] * 1.015, rel=1e-6)
    assert a["area"] == b["area"]


@pytest.mark.parametrize("factor,action", [(1.005, "keep"), (0.995, "keep"), (1.015, "rewrite"), (0.985, "rewrite")])
def test_liberty_kept_within_the_compare_rewritten_beyond(tmp_path, committed, factor, action):
    views, _ = committed
    fresh = tmp_path / "fresh" / TT
    fresh.parent.mkdir()
    fresh.write_text(scaled((views / TT).read_text(), factor))
    assert (compare(read_liberty(views / TT), read_liberty(fresh)) == []) == (action == "keep")
    chosen, decisions = choose_liberty(views, {"tt_025C_1v80": fresh})
    assert [d.action for d in decisions] == [action], decisions
    assert chosen["tt_025C_1v80"] == (views / TT if action == "keep" else fresh)


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"', 1), "structure"),
    (lambda t: re.sub(r'(pin \("CIN"\) \{\n)', r'\1            max_fanout : 4.0000000000;\n', t, count=1),
     "structure"),
    (lambda t: t.replace("nom_voltage : 1.8000000000", "nom_voltage : 1.8050000000"), "header"),
])
def test_structure_or_header_change_rewrites(tmp_path, committed, edit, why):
    """No figure moves, yet the file must be rewritten: an attribute, a
    pin's content, or a library-level value (0.3%, inside the 1%) changed."""
    views, _ = committed
    text = (views / TT).read_text()
    new = edit(text)
    assert new != text
    fresh = tmp_path / TT
    fresh.write_text(new)
    moves = liberty_moves(views / TT, fresh)
    assert len(moves) == 1 and why in moves[0], moves
    chosen, decisions = choose_liberty(views, {"tt_025C_1v80": fresh})
    assert decisions[0].action == "rewrite" and chosen["tt_025C_1v80"] == fresh


def _build_with(tmp_path: Path, factor: float, full_build: Path) -> Path:
    """A complete build whose tt Liberty is the committed one times `factor`
    (the others as committed): the publish path without characterization,
    and with the layout's simulations of the complete build (the same
    layout; its Liberty does not enter them)."""
    given = tmp_path / "given"
    given.mkdir()
    libs = {}
    for c in corners():
        name = f"ovis__{c}.lib"
        text = (lib.VIEWS / name).read_text()
        (given / name).write_text(scaled(text, factor) if name == TT else text)
        libs[c] = given / name
    out = tmp_path / "build"
    lib.build_all(out, liberty=libs, simulated=lib.simulated_of(full_build))
    assert (out / MANIFEST).is_file()
    return out


@FULL_BUILD
def test_refresh_within_tolerance_changes_nothing(tmp_path, committed, full_build):
    views, reports = committed
    before = snapshot(views, reports)
    repo_before = snapshot(lib.VIEWS, lib.REPORTS)
    out = _build_with(tmp_path, 1.005, full_build)
    assert snapshot(lib.VIEWS, lib.REPORTS) == repo_before, "the build wrote into the repository"
    assert (out / "views" / TT).read_text() != (views / TT).read_text()
    decisions = {d.name: d.action for d in refresh(out, views, reports)}
    assert decisions[TT] == "keep", decisions
    assert set(decisions.values()) <= {"keep", "same"}, decisions
    assert snapshot(views, reports) == before


@FULL_BUILD
def test_refresh_beyond_tolerance_rewrites_and_derives(tmp_path, committed, full_build):
    views, reports = committed
    out = _build_with(tmp_path, 1.015, full_build)
    decisions = {d.name: d for d in refresh(out, views, reports)}
    assert decisions[TT].action == "rewrite" and "ovis_csc0_1" in decisions[TT].why, decisions[TT]
    assert (views / TT).read_text() == (out / "views" / TT).read_text()
    # the Verilog delays and the datasheet follow the rewritten Liberty
    assert decisions["ovis.v"].action == "rewrite" and decisions["datasheet_csc0.md"].action == "rewrite"
    assert read_specify(views / "ovis.v")["ovis_csc0_1"] == liberty_delays(read_liberty(views / TT), "ovis_csc0_1")
    libs = {c: views / f"ovis__{c}.lib" for c in corners()}
    assert datasheet("csc0", libs, views / "ovis.v") == (reports / "datasheet_csc0.md").read_text()
    # the untouched corner and the LEF stay byte for byte
    assert decisions["ovis__ss_100C_1v60.lib"].action == "same" and decisions["ovis.lef"].action == "same"


def test_refresh_without_complete_build_writes_nothing(tmp_path, committed, monkeypatch, capsys):
    views, reports = committed
    before = snapshot(views, reports)
    out = tmp_path / "half"
    lib.build_all(out, with_liberty=False)          # views and reports staged, no Liberty: not complete
    with pytest.raises(RefreshError, match="no complete build"):
        refresh(out, views, reports)
    monkeypatch.setattr(lib, "VIEWS", views)
    monkeypatch.setattr(lib, "REPORTS", reports)
    assert main(["refresh", str(out)]) == 1
    err = [l for l in capsys.readouterr().err.splitlines() if l.strip()]
    assert len(err) == 1 and err[0].startswith("ovis: RefreshError:"), err
    assert snapshot(views, reports) == before


def test_build_refuses_to_write_the_committed_views(tmp_path):
    before = snapshot(lib.VIEWS, lib.REPORTS)
    with pytest.raises(ValueError, match="build folder only"):
        lib.build_all(tmp_path / "out", views=lib.REPO / "views", with_liberty=False)
    assert snapshot(lib.VIEWS, lib.REPORTS) == before


@FULL_BUILD
def test_refresh_refuses_a_build_from_other_sources(tmp_path, committed, full_build):
    views, reports = committed
    before = snapshot(views, reports)
    out = _build_with(tmp_path, 1.0, full_build)
    lef = out / "views" / lib.LEF_NAME
    lef.write_text(lef.read_text().replace("SIZE ", "SIZE  ", 1))
    with pytest.raises(RefreshError, match="not from the current sources"):
        refresh(out, views, reports)
    assert snapshot(views, reports) == before


@pytest.mark.parametrize("fresh,kept", [
    ("| a | 0.2951 | 12 |", True),        # one unit of the last digit
    ("| a | 0.2949 | 12 |", True),
    ("| a | 0.2952 | 12 |", False),       # two units: a real move
    ("| a | 0.29510 | 12 |", False),      # another printed form is another text
    ("| b | 0.2950 | 12 |", False),       # the words changed
])
def test_report_kept_only_for_a_last_digit_move(fresh, kept):
    from ovis.publish import last_digit_only
    assert last_digit_only("| a | 0.2950 | 12 |", fresh) is kept
