"""Bad input gets a clear one-line error naming the cause."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ovis import generator
from ovis.description import DescriptionError, load, parse
from ovis.rules import FitError, Rules, TABLE, table

CASES = Path(__file__).parent / "cases" / "descriptions"


@pytest.mark.parametrize("case,cause", [
    ("unknown_gate", r"gates \['B'\] are not inputs"),
    ("wrong_function", r"stages give Y=1 but function gives 0 at \{'A': 0, 'B': 1\}"),
    ("no_pulldown", r"needs at least one pullup and one pulldown"),
    ("not_toml", r"not valid TOML"),
])
def test_malformed_description(case, cause):
    with pytest.raises(DescriptionError) as e:
        parse(CASES / f"{case}.toml")
    msg = str(e.value)
    assert "\n" not in msg and re.search(cause, msg), msg
    assert msg.startswith(f"{case}.toml"), msg


def test_narrow_nfet_is_refused():
    cell = parse(CASES / "narrow_nfet.toml")
    with pytest.raises(FitError, match=r"below the 0.42 um minimum"):
        generator._logic(cell, 1, Rules(), True)


def test_rule_that_cannot_fit_the_pitch(tmp_path):
    text = TABLE.read_text().replace("ndiff_window_um = [0.40, 1.40]", "ndiff_window_um = [0.40, 2.20]")
    assert text != TABLE.read_text()
    bad = tmp_path / "tight.toml"
    bad.write_text(text)
    with pytest.raises(FitError) as e:
        generator._check_plan(Rules(bad))
    assert "difftap.9" in str(e.value) and "cannot fit the pitch" in str(e.value), e.value


def test_relaxed_below_minimum_is_refused(tmp_path):
    text = TABLE.read_text().replace("relaxed = 0.25 }\npoly_space_diff", "relaxed = 0.20 }\npoly_space_diff")
    assert text != TABLE.read_text()
    bad = tmp_path / "low.toml"
    bad.write_text(text)
    with pytest.raises(FitError, match=r"poly_space \(poly.2\): relaxed 0.2 is below the kit minimum 0.21"):
        table(bad)


def test_unknown_drive_is_refused():
    with pytest.raises(FitError, match="drive 3 is not among"):
        generator.build("csc0", 3)


def test_build_reports_one_line_and_writes_nothing(tmp_path):
    """A failing build names the cause on one line and leaves no half-written output."""
    env_py = (f"import sys, ovis.library as L; from pathlib import Path;"
              f"L.REPORTS = Path({str(tmp_path / 'reports')!r}); L.VIEWS = Path({str(tmp_path / 'views')!r});"
              f"import ovis.description as D; D.CELL_DIR = Path({str(CASES)!r});"
              f"from ovis.__main__ import main; sys.exit(main(['build', {str(tmp_path / 'out')!r}]))")
    p = subprocess.run([sys.executable, "-c", env_py], capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("ovis: "), p.stderr
    written = [x for x in tmp_path.rglob("*") if x.is_file()]
    assert written == [], written


def test_every_described_cell_parses():
    for name in ("csc0", "tap", "fill"):
        assert load(name).name == name


def test_unroutable_net_is_named():
    """The X-gate x4 with no li1 lane and no met1 over the pads: its inputs
    on three gate columns each cannot be joined; the error names the net the
    router could not place."""
    from ovis import placement, routing
    cell, r = load("xgate"), Rules()
    pl = placement.candidates(cell, 4, r)[0]
    with pytest.raises(FitError) as e:
        routing.plan(cell, pl, routing.grid(pl, cell, 0, 0, pad_lanes=0))
    msg = str(e.value)
    assert "\n" not in msg and re.match(r"router: net (\w+) finds no route", msg), msg
    stuck = re.match(r"router: net (\w+)", msg).group(1)
    assert stuck in cell.inputs + ("Y",) or stuck.startswith("_"), msg
