"""Cell widths: whole sites, at or above the project's lower bound, and
every cell above its bound is a row of FIGURES_NOT_MET.md (no row missing,
none stale, none with the wrong numbers)."""
from __future__ import annotations

import dataclasses
import math

import pytest

from ovis import widths
from ovis.library import logic_cells
from ovis.rules import Rules

R = Rules()


def _builts():
    return [b for _, _, b in logic_cells()]


def _bound_by_hand(b) -> int:
    """The bound from the rule table's minima and the drawn cell's slots,
    summed here without the compactor: per gap between two gates the wider
    row need (contacted: licon.11 both sides of a licon; uncontacted:
    poly.2; broken: two contacts, licon.5a and difftap.3), and at each end a
    contact, its diffusion enclosure and half the diffusion spacing."""
    m = {k: R.rule(k).min for k in ("licon_space_gate", "poly_space", "diff_enc_licon", "diff_space",
                                    "diff_ext_gate", "poly_space_diff")}
    L, lic = R.devices["gate_length_um"], R.licon_size
    cols = b.notes["columns"]
    contacted = set(b.notes["p_contacts"]) | set(b.notes["n_contacts"])
    gates = [i for i, (k, _) in enumerate(cols) if k == "G"]
    contact = L + 2 * m["licon_space_gate"] + lic
    total = 0.0
    for a, c in zip(gates, gates[1:]):
        between = range(a + 1, c)
        need = []
        for row in ("p_contacts", "n_contacts"):
            here = [k for k in between if k in b.notes[row]]
            kinds = {cols[k][0] for k in here}
            if kinds & {"L", "R"}:
                need.append(contact + 2 * (lic / 2 + m["diff_enc_licon"]) + m["diff_space"])
            elif here:
                need.append(contact)
            else:
                need.append(L + m["poly_space"])
            # shared diffusion that changes width: the wider device runs poly.7
            # past its gate, and the narrower gate keeps poly.4 from it
            k = {"p_contacts": 0, "n_contacts": 1}[row]
            wa, wc = b.notes["device_w"][gates.index(a)][k], b.notes["device_w"][gates.index(c)][k]
            if not kinds & {"L", "R"} and abs(wa - wc) > 1e-9:
                need.append(L + m["diff_ext_gate"] + m["poly_space_diff"])
        total += math.ceil(max(need) / R.grid - 1e-6) * R.grid
    end = L / 2 + m["licon_space_gate"] + lic + m["diff_enc_licon"] + m["diff_space"] / 2
    assert any(k in contacted for k in range(0, gates[0])), "a row end without a contact"
    return max(1, math.ceil((total + 2 * end) / R.site - 1e-6))


@pytest.mark.parametrize("b", _builts(), ids=lambda b: b.name)
def test_width_is_whole_sites_at_or_above_bound(b):
    n = b.notes
    assert b.width == pytest.approx(n["sites"] * R.site, abs=1e-9), (b.name, b.width, n["sites"])
    assert n["sites"] >= n["bound_sites"], f"{b.name}: {n['sites']} sites is below its own bound {n['bound_sites']}"
    assert n["bound_sites"] == _bound_by_hand(b), b.name


def test_figures_list_holds_every_cell_above_its_bound():
    text = widths.figures_file().read_text()
    assert widths.check(text, _builts()) == []


def _fake(name, bound, sites):
    return dataclasses.replace(_builts()[0], name=name,
                               notes={**_builts()[0].notes, "bound_sites": bound, "sites": sites})


def test_check_catches_missing_stale_and_wrong_rows():
    at = _fake("ovis_at_1", 5, 5)          # at its bound: owes no row
    over = _fake("ovis_over_1", 5, 6)      # one site past: owes one
    row = "| width of ovis_over_1 | 5 sites (bound) | 6 sites | reports/widths.md |"
    head = "| figure | target | measured | where |\n| --- | --- | --- | --- |\n"
    assert widths.check(head + row, [at, over]) == []
    missing = widths.check(head, [at, over])
    assert len(missing) == 1 and "ovis_over_1" in missing[0] and "no row" in missing[0], missing
    stale = widths.check(head + row + "\n| width of ovis_at_1 | 5 sites (bound) | 5 sites | x |", [at, over])
    assert len(stale) == 1 and "ovis_at_1" in stale[0], stale
    wrong = widths.check(head + row.replace("6 sites", "7 sites"), [at, over])
    assert len(wrong) == 1 and "7 sites" in wrong[0], wrong
    assert widths.rows([at, over]) == row


def test_widths_report_rows(library):
    text = (library["reports"] / "widths.md").read_text()
    for b in _builts():
        line = next(x for x in text.splitlines() if x.startswith(f"| {b.name} |"))
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert int(cells[1]) == b.notes["sites"] and int(cells[2]) == b.notes["bound_sites"], line
        assert 0.5 < float(cells[-1]) <= 1.0, line
