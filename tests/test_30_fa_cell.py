"""The mirror full adder at x1, x2 and x4 (issue 7): each in a 3-row
abutment array between taps through both DRC decks and our rule checks, LVS
against its hand CDL, no kit cell equal to it (XOR), and the contact audit
(every diffusion and poly node two licons; the only single cuts are the
mcons of the met1 trunks over the pads, one per pad or link they land on). Damages, each caught by its check:
A and CIN swapped (LVS), the COUT_N wire into the sum stage cut (LVS), one
of two licons on COUT_N gone (audit)."""
from __future__ import annotations

from pathlib import Path

import pytest

import damage
from conftest import cell_lvs
from ovis import arrays, generator
from ovis.description import parse
from ovis.generator import write_gds
from ovis.rules import Rules
from ovis.signoff import klayout_drc, magic, rulecheck
from ovis.signoff.audit import audit
from ovis.signoff.xor import equal_kit_cells

CASES = Path(__file__).parent / "cases"
CDL = Path(__file__).resolve().parents[1] / "cdl"
R = Rules()
DRIVES = (1, 2, 4)


@pytest.fixture(scope="module")
def fa(run_dir):
    tap = generator.build("tap", 1)
    out = {}
    for d in DRIVES:
        b = generator.build("fa", d)
        gds = run_dir / "fa" / f"fa_{d}.gds"
        write_gds([b, tap], gds, extra=[arrays.abutment_array(f"ovis_t_fa{d}", [[tap, b, b, tap]] * 3)])
        out[d] = (b, gds)
    return out



@pytest.mark.parametrize("d", DRIVES)
def test_fa_drc_and_rules(fa, run_dir, d):
    b, gds = fa[d]
    top = f"ovis_t_fa{d}"
    m = magic.drc(gds, top, run_dir / "fa" / f"magic{d}")
    k = klayout_drc.drc(gds, top, run_dir / "fa" / f"klayout{d}")
    ours = rulecheck.check(gds, top)
    assert (m.count, k.count, ours.count) == (0, 0, 0), (m.summary(), k.summary(), ours.summary())


@pytest.mark.parametrize("d", DRIVES)
def test_facell_lvs(fa, run_dir, d):
    b, gds = fa[d]
    res = cell_lvs(gds, b.name, CDL / f"{b.name}.cdl", run_dir / "fa" / f"lvs{d}")
    assert res.match, res.summary()


@pytest.mark.parametrize("d", DRIVES)
def test_fa_contacts(fa, d):
    b, gds = fa[d]
    a = audit(gds, b.name)
    assert not a.errors and not b.singles, (b.singles, a.summary())
    drops = sum(len(cols) for pieces in b.notes["routes"].values()
                for kind, _, _, _, cols in pieces if kind == "padlane")
    assert len(a.singles) == drops and all(s.startswith("mcon junction") for s in a.singles), (drops, a.summary())


@pytest.mark.parametrize("d", DRIVES)
def test_fa_equals_no_kit_cell(fa, d):
    """Drawn by the generator: no kit cell (fa_1/2/4 included) is the same
    layout on diff, tap, poly, li1 and met1."""
    b, gds = fa[d]
    assert equal_kit_cells(gds, b.name) == [], b.name


def test_fa_mirrors_keep_their_widths(fa):
    """The drive scales the output inverters only: the mirrors are the same
    devices at every drive, so the cells differ by the inverters' fingers."""
    gates = {d: fa[d][0].notes["gates"] for d in DRIVES}
    for d in DRIVES:
        assert gates[d].count("COUT_N") == 1 + d and gates[d].count("SUM_N") == d, (d, gates[d])
        assert [g for g in gates[d] if g in ("A", "B", "CIN")] == [g for g in gates[1] if g in ("A", "B", "CIN")]
    assert fa[1][0].width < fa[2][0].width < fa[4][0].width


# ------------------------------------------------------------------ damages
def test_fa_with_a_and_cin_swapped_failscell_lvs(run_dir):
    swapped = generator.generate(parse(CASES / "descriptions" / "fa_swapped.toml"), 1)
    assert swapped.name == "ovis_fa_1"
    gds = run_dir / "fa" / "swapped.gds"
    write_gds([swapped], gds)
    res = cell_lvs(gds, swapped.name, CDL / "ovis_fa_1.cdl", run_dir / "fa" / "swapped")
    assert not res.match, "LVS matched a full adder with A and CIN swapped"


def _cout_n(b):
    """COUT_N's met1 trunk over the pads: (lane, columns it lands on)."""
    (lane, cols), = [(a, cols) for kind, a, _, _, cols in b.notes["routes"]["COUT_N"] if kind == "padlane"]
    return lane, cols


def test_fa_cout_n_wire_into_sum_stage_cut_failscell_lvs(fa, run_dir):
    b, gds = fa[1]
    lane, cols = _cout_n(b)
    xs, gates = b.notes["x"], b.notes["gates"]
    gcols = [c for c, (k, _) in enumerate(b.notes["columns"]) if k == "G"]
    sum_gate = gcols[gates.index("COUT_N")]       # the sum mirror's COUT_N devices come first
    link = cols[0]
    assert link < sum_gate and sum_gate in cols, (cols, sum_gate)
    # the trunk between the carry mirror's output and the sum stage's gate
    x = R.snap((xs[link] + xs[sum_gate]) / 2)
    y = b.notes["m1pad"][lane]
    cut = [("met1", (x - 0.05, y - 0.2, x + 0.05, y + 0.2))]
    bad = damage.edit(gds, b.name, "ovis_tap_1", run_dir / "fa" / "cout_n_cut.gds", "ovis_dc", cut=cut)
    assert cell_lvs(gds, b.name, CDL / "ovis_fa_1.cdl", run_dir / "fa" / "cut_twin").match
    res = cell_lvs(bad, b.name, CDL / "ovis_fa_1.cdl", run_dir / "fa" / "cut")
    assert not res.match, "LVS matched a full adder whose COUT_N no longer reaches the sum stage"


def test_fa_one_licon_gone_on_cout_n_is_a_single(fa, run_dir):
    b, gds = fa[1]
    col = next(c for c, n in b.notes["n_contacts"].items() if n == "COUT_N")
    win = R.pitch["ndiff_window_um"]
    before = audit(gds, b.name)
    assert not any("licon" in s for s in before.singles) and not before.errors, before.summary()
    bad, removed = damage.remove_cuts(gds, b.name, "ovis_tap_1", b.notes["x"][col], win[0], win[1],
                                      run_dir / "fa" / "half.gds", "ovis_dh", keep=1)
    assert removed == 1
    a = audit(bad, b.name)
    licon = [s for s in a.singles if "1 licon" in s]
    assert len(licon) == 1 and not a.errors, a.summary()
