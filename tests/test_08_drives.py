"""Drive is a parameter: CS-C0 at x2 and x4 (fingered branches, met1 input
trunks) comes out clean in both DRCs and in LVS against hand CDL."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import cell_lvs
from ovis import generator
from ovis.signoff import klayout_drc, magic
from ovis.signoff.audit import audit

CDL = Path(__file__).resolve().parents[1] / "cdl"


@pytest.mark.parametrize("d", [2, 4])
def test_drive_drc(drives, run_dir, d):
    b, gds = drives[d]
    m = magic.drc(gds, f"ovis_t_arr{d}", run_dir / "drives" / f"magic{d}")
    k = klayout_drc.drc(gds, f"ovis_t_arr{d}", run_dir / "drives" / f"klayout{d}")
    assert m.count == 0, m.summary()
    assert k.count == 0, k.summary()


@pytest.mark.parametrize("d", [2, 4])
def test_drive_lvs(drives, run_dir, d):
    b, gds = drives[d]
    res = cell_lvs(gds, b.name, CDL / f"{b.name}.cdl", run_dir / "drives" / f"lvs{d}")
    assert res.match, res.summary()


@pytest.mark.parametrize("d", [2, 4])
def test_drive_contacts(drives, d):
    """Diffusion and poly nodes keep two licons; the met1 input drops onto
    the pads, one mcon each, are the only single contacts (one per pad a
    met1 trunk over the pads lands on)."""
    b, gds = drives[d]
    a = audit(gds, b.name)
    assert not a.errors, a.summary()
    drops = sum(len(cols) for pieces in b.notes["routes"].values()
                for kind, _, _, _, cols in pieces if kind == "padlane")
    assert len(a.singles) == drops and all(s.startswith("mcon junction") for s in a.singles), (drops, a.summary())
    assert b.width > generator.build("csc0", 1).width
