"""LVS compares W and L (netgen's kit setup: 1% tolerance on each), one
device of one cell of each family: CS-C0, the X-gates, the full adder.

The damage is drawn: a copy of the cell's GDS with one device's diffusion
edge or gate edge moved on the 5 nm grid (tests/damage.py, device_size),
against the unchanged hand CDL. W just past 1% each way fails with a
property error and just inside each way passes, at the grid values
nearest the limit on each side. L has no legal value within 1% of 0.15 um:
one grid step is 3.3%, so L is planted one step each way (0.155, 0.145)
and both fail. 0.145 also breaks poly.1a: in the flow's order (Magic DRC,
KLayout DRC, then LVS) Magic DRC catches it first (poly.1a, with poly.4
where the narrowed gate steps back to the drawn poly), KLayout's deck
flags poly.1a too, and LVS reports the property error.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import damage
from conftest import cell_lvs
from ovis.generator import build, write_gds
from ovis.library import CDL
from ovis.signoff import klayout_drc, magic

TAP = "ovis_tap_1"
# cell -> (description, gate, row, the hand CDL's device on that gate and row, its W um)
DEVICES = {
    "ovis_csc0_1": ("csc0", "C0", "n", "XMN0", 0.65),
    "ovis_xgate_1": ("xgate", "C1", "p", "XMP0", 1.00),
    "ovis_fa_1": ("fa", "SUM_N", "p", "XMP13", 1.40),
}
# (cell, W change um, LVS matches): the grid values nearest 1% on each side.
# 0.65: 0.66 (+1.54%) and 0.64 (-1.54%) past, 0.655 (+0.77%) and 0.645 (-0.77%) inside.
# 1.00: 1.015 and 0.985 (1.5%) past, 1.005 and 0.995 (0.5%) inside; 1.01 and
#   0.99 sit on the limit itself, where netgen's verdict depends on which W it
#   divides by (measured: 0.99 fails, 1.01 passes), so neither is a case.
# 1.40: 1.415 (+1.07%) and 1.385 (-1.07%) past, 1.41 and 1.39 (0.71%) inside.
W_CASES = [
    ("ovis_csc0_1", +0.010, False), ("ovis_csc0_1", +0.005, True), ("ovis_csc0_1", 0.0, True),
    ("ovis_csc0_1", -0.005, True), ("ovis_csc0_1", -0.010, False),
    ("ovis_xgate_1", +0.015, False), ("ovis_xgate_1", +0.005, True), ("ovis_xgate_1", 0.0, True),
    ("ovis_xgate_1", -0.005, True), ("ovis_xgate_1", -0.015, False),
    ("ovis_fa_1", +0.015, False), ("ovis_fa_1", +0.010, True), ("ovis_fa_1", 0.0, True),
    ("ovis_fa_1", -0.010, True), ("ovis_fa_1", -0.015, False),
]
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def cells(run_dir) -> dict:
    path = run_dir / "lvsprop" / "cells.gds"
    builts = {name: build(d[0], 1) for name, d in DEVICES.items()}
    write_gds([*builts.values(), build("tap", 1)], path)
    return {"gds": path, **builts}


def _copy(cells, run_dir, name: str, tag: str, dw: float = 0.0, dl: float = 0.0) -> Path:
    _, g, row, _, _ = DEVICES[name]
    b = cells[name]
    x = b.notes["gate_x"][b.notes["gates"].index(g)]
    return damage.device_size(cells["gds"], name, TAP, x, row, run_dir / "lvsprop" / f"{name}_{tag}.gds",
                              "ovis_d", dw=dw, dl=dl)


def _extracted(work: Path, name: str) -> str:
    return (work / "ext" / f"{name}.lvs.spice").read_text()


def test_the_devices_are_the_cdls():
    """Each damaged device is the one the CDL names, of the W stated, and
    its gate is used once in its row."""
    for name, (_, g, row, dev, w) in DEVICES.items():
        line = re.search(rf"^{dev} (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__{row}fet_01v8 w=(\S+) l=0.15$",
                         (CDL / f"{name}.cdl").read_text(), re.M)
        assert line and line.group(2) == g and float(line.group(5)) == w, (name, dev)
        assert build(DEVICES[name][0], 1).notes["gates"].count(g) == 1, (name, g)


@pytest.mark.parametrize("name,dw,match", W_CASES, ids=[f"{n}-{dw:+.3f}" for n, dw, _ in W_CASES])
def test_lvs_width_tolerance(cells, run_dir, name, dw, match):
    w = DEVICES[name][4]
    assert (abs(dw) / w > TOLERANCE) != match, "a case must sit strictly on one side of the limit"
    gds = _copy(cells, run_dir, name, f"w{dw:+.3f}", dw=dw)
    work = run_dir / "lvsprop" / f"{name}_w{dw:+.3f}"
    res = cell_lvs(gds, name, CDL / f"{name}.cdl", work)
    drawn = [float(v) for v in re.findall(r"\bw=(\S+)", _extracted(work, name))]
    assert any(abs(v - (w + dw)) < 1e-9 for v in drawn), f"no device of W {w + dw:g} in the extraction: {drawn}"
    assert res.match == match, f"W {w:g} -> {w + dw:g} ({dw / w:+.2%}): {res.summary()}"
    if not match:
        assert res.reasons[0].startswith("property errors were found"), res.reasons
        assert not any(r.startswith(("final result", "port order")) for r in res.reasons), res.reasons


# No legal L lies within 1% of 0.15 um on the 5 nm grid (0.155 is +3.3%,
# 0.145 -3.3%): L has no "just inside" case but the drawn 0.15 itself (the
# W cases' unchanged copies), and one grid step each way must fail.
@pytest.mark.parametrize("dl", [+0.005, -0.005])
@pytest.mark.parametrize("name", sorted(DEVICES))
def test_lvs_length_one_grid_step(cells, run_dir, name, dl):
    gds = _copy(cells, run_dir, name, f"l{dl:+.3f}", dl=dl)
    work = run_dir / "lvsprop" / f"{name}_l{dl:+.3f}"
    res = cell_lvs(gds, name, CDL / f"{name}.cdl", work)
    lengths = [float(v) for v in re.findall(r"\bl=(\S+)", _extracted(work, name))]
    assert any(abs(v - (0.15 + dl)) < 1e-9 for v in lengths), lengths
    assert not res.match and res.reasons[0].startswith("property errors were found"), res.summary()
    assert not any(r.startswith(("final result", "port order")) for r in res.reasons), res.reasons


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_short_gate_fails_drc_first(cells, run_dir, name):
    """L = 0.145: Magic DRC, the first check of the flow, flags poly.1a;
    KLayout's deck flags it too (LVS: test_lvs_length_one_grid_step)."""
    gds = _copy(cells, run_dir, name, "l-0.005", dl=-0.005)
    m = magic.drc(gds, "ovis_d", run_dir / "lvsprop" / f"{name}_l-0.005_magic")
    k = klayout_drc.drc(gds, "ovis_d", run_dir / "lvsprop" / f"{name}_l-0.005_klayout")
    assert any("poly.1a" in i[0] for i in m.items), m.summary()
    assert any("poly.1a" in i[0] for i in k.items), k.summary()
    # the unchanged copy is clean in both
    twin = _copy(cells, run_dir, name, "twin")
    assert magic.drc(twin, "ovis_d", run_dir / "lvsprop" / f"{name}_twin_magic").count == 0
    assert klayout_drc.drc(twin, "ovis_d", run_dir / "lvsprop" / f"{name}_twin_klayout").count == 0
