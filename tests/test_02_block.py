"""Gate 1, second half: the sign-off spec's block (its cells and taps) placed
and routed on an odd number of rows, then DRC and LVS of the merged GDS."""
from __future__ import annotations

from conftest import BLOCK, BLOCK_ROWS as ROWS, BLOCK_TOP as TOP, CASES, verilog_cells
from ovis.library import cdl_files
from ovis.signoff import klayout_drc, lvs, magic

pytestmark = BLOCK
# The `block` fixture (tests/conftest.py) places and routes it once per worker.


def test_routed_without_violations(block):
    pnr, _, _ = block
    assert pnr.violations == 0, f"{pnr.violations} router violations, see {pnr.log}"
    assert pnr.rows == ROWS and pnr.rows % 2 == 1, pnr.rows
    want = verilog_cells(CASES / f"{TOP}.v")
    assert sum(want.values()) >= 20, want
    assert {m: pnr.count(m) for m in want} == want, pnr.cells
    assert pnr.count("ovis_tap_1") >= ROWS, pnr.cells


def test_block_magic_drc(block):
    _, merged, work = block
    res = magic.drc(merged.gds, TOP, work / "magic_drc")
    assert res.count == 0, res.summary()


def test_block_klayout_drc(block):
    _, merged, work = block
    res = klayout_drc.drc(merged.drc_gds, TOP, work / "klayout_drc")
    assert res.count == 0, res.summary()


def test_block_lvs(block):
    pnr, merged, work = block
    net = magic.extract_lvs(merged.gds, TOP, work / "lvs", flatten=True)
    res = lvs.lvs(net, TOP, cdl_files(), TOP, work / "lvs", ref_verilog=pnr.pwr_verilog)
    assert res.match, res.summary()
