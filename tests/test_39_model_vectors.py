"""The committed Verilog models on every input vector, legal or not.

The README and the datasheets say that the model of a cell with a
never-happening input gives X for it (both networks conduct: the real
output is a ratio fight, not a logic value). The vector test
(tests/test_03_liberty.py) applies legal vectors only and the block's proof
never applies the pair, so this file runs each model of `views/ovis.v` alone
on all 2^n input vectors under Icarus Verilog and holds every output to
`ovis.signoff.vectors.model_expected`: X where a `never` condition of the
description holds, the function everywhere else.

Damaged copies of the committed models must fail, each naming the cell and
the vectors: the X of one drive's never branch written as 0 (and as 1),
and the never branch dropped. Known answers: the case c-verilog-never-x
(tests/fixtures/cases).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.description import all_cells
from ovis.reports import CompareError, datasheet
from ovis.signoff.ngspice import corners
from ovis.signoff.vectors import every_vector, model_expected, model_findings

MODELS = lib.VIEWS / "ovis.v"
CASE = Path(__file__).parent / "fixtures" / "cases" / "c-verilog-never-x" / "README.md"
LOGIC = [(c, d) for c in all_cells() if c.kind == "logic" for d in c.drives]
NEVER = [(c, d) for c, d in LOGIC if c.never]


def _module(text: str, name: str) -> str:
    m = re.search(rf"^module {name} \(.*?^endmodule$", text, re.M | re.S)
    assert m, f"no module {name}"
    return m.group(0)


def _damaged(tmp: Path, name: str, old: str, new: str) -> Path:
    """views/ovis.v with `old` replaced by `new` in module `name` only."""
    text = MODELS.read_text()
    mod = _module(text, name)
    assert mod.count(old) == 1, (name, old)
    path = tmp / "ovis.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(mod, mod.replace(old, new)))
    return path


def _case_rows() -> list[dict[str, str]]:
    """The case's table: input columns and the value Y must take."""
    lines = [l for l in CASE.read_text().splitlines() if l.startswith("|")]
    head = [h.strip() for h in lines[0].strip("|").split("|")]
    rows = [[x.strip() for x in l.strip("|").split("|")] for l in lines[2:]]
    return [dict(zip(head, r)) for r in rows]


def test_never_cells_exist():
    """The check below has something to hold: CS-C0 at every drive."""
    assert {c.lib_name(d) for c, d in NEVER} == {"ovis_csc0_1", "ovis_csc0_2", "ovis_csc0_4"}


@pytest.mark.parametrize("cell,drive", LOGIC, ids=[c.lib_name(d) for c, d in LOGIC])
def test_model_on_every_vector(run_dir, cell, drive):
    n, bad = model_findings(cell, drive, MODELS, run_dir / "model_vectors" / cell.lib_name(drive))
    assert n == 2 ** len(cell.inputs), n
    assert bad == [], f"{len(bad)} vector(s): {bad}"


def test_case_verilog_never_x(run_dir):
    """c-verilog-never-x: C0=1, C1=0 gives x at every drive; the legal
    vectors give !(C0 | (C1 & CIN))."""
    rows = _case_rows()
    assert len(rows) == 2 and all(r["Y (every drive)"] == "x" for r in rows), rows
    for cell, drive in NEVER:
        seq = every_vector(cell)
        n, bad = model_findings(cell, drive, MODELS, run_dir / "model_case" / cell.lib_name(drive))
        assert bad == [] and n == 8, bad
        for r in rows:
            v = {p: int(r[p]) for p in cell.inputs}
            assert v in seq and model_expected(cell, v) == r["Y (every drive)"].upper(), (r, cell.never)
        legal = [v for v in seq if cell.legal(v)]
        assert len(legal) == 6
        assert all(model_expected(cell, v) == str(int(not (v["C0"] or (v["C1"] and v["CIN"])))) for v in legal)


@pytest.mark.parametrize("value", ["1'b0", "1'b1"])
@pytest.mark.parametrize("name", ["ovis_csc0_1", "ovis_csc0_4"])
def test_never_branch_not_x_fails(run_dir, name, value):
    """One drive's never branch drives 0 (or 1) instead of X, the rest of
    the file unchanged: that drive fails on both never-happening vectors,
    named; the other drives pass."""
    path = _damaged(run_dir / "model_damage" / f"{name}_{value[-1]}", name, "? 1'bx :", f"? {value} :")
    for cell, drive in NEVER:
        lib_name = cell.lib_name(drive)
        _, bad = model_findings(cell, drive, path, run_dir / "model_damage" / f"{name}_{value[-1]}" / lib_name)
        if lib_name != name:
            assert bad == [], bad
            continue
        assert len(bad) == 2, bad
        for cin, line in enumerate(bad):
            assert line.startswith(f"{name}: C0=1 C1=0 CIN={cin}: model gives Y = {value[-1]}, must give X"), line


def test_never_branch_dropped_fails(run_dir):
    """The model written as the bare function (no never branch)."""
    text = _module(MODELS.read_text(), "ovis_csc0_2")
    line = next(l for l in text.splitlines() if "assign Y_int" in l)
    path = _damaged(run_dir / "model_damage" / "dropped", "ovis_csc0_2", line,
                    "    assign Y_int = (!(C0 | (C1 & CIN)));")
    cell = next(c for c, d in NEVER)
    _, bad = model_findings(cell, 2, path, run_dir / "model_damage" / "dropped" / "run")
    assert [b.split(":")[1].strip() for b in bad] == ["C0=1 C1=0 CIN=0", "C0=1 C1=0 CIN=1"], bad


def test_legal_vector_wrong_fails(run_dir):
    """The check holds the function too: CIN dropped from the function."""
    path = _damaged(run_dir / "model_damage" / "function", "ovis_csc0_1", ": (!(C0 | (C1 & CIN)))",
                    ": (!(C0 | C1))")
    cell = next(c for c, d in NEVER)
    _, bad = model_findings(cell, 1, path, run_dir / "model_damage" / "function" / "run")
    assert [b.split(":")[1].strip() for b in bad] == ["C0=0 C1=1 CIN=0"], bad


def test_datasheet_reads_the_model(run_dir):
    """The datasheet's sentence about the model is read from the model: a
    model that drives 0 on the never-happening vectors stops the datasheet."""
    libs = {c: lib.VIEWS / f"ovis__{c}.lib" for c in corners()}
    text = datasheet("csc0", libs, MODELS)
    assert "the Verilog model gives X on Y for each of them at every drive" in text
    path = _damaged(run_dir / "model_damage" / "datasheet", "ovis_csc0_2", "? 1'bx :", "? 1'b0 :")
    with pytest.raises(CompareError, match=r"ovis_csc0_2: C0=1 C1=0 CIN=0: model gives Y = 0, must give X"):
        datasheet("csc0", libs, path)
