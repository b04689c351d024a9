"""The stated DC tests of the cells with no logic: the tap and the filler.

Stated test: a row [tap, CS-C0, tap] whose wells have no connection but the
taps is extracted flat with ports VPWR, VGND, C0, C1, CIN, Y only. Every
pfet body must land on VPWR and every nfet body on VGND; then, with only
VPWR = 1.80 V and VGND = 0 V applied (tt, 25 C), at each legal input vector
the output is within 1% of its rail and VPWR draws under 10 nA. The same
row without taps must fail the body check: the check can fail. The
filler's test is stated below (`_fill_findings`).
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

import damage
import damage_rules

from ovis import arrays
from ovis.description import load
from ovis.generator import build, write_gds
from ovis.rules import Rules
from ovis.signoff import magic
from ovis.signoff.ngspice import model_header, simulate, subckt_ports

R = Rules()

PORTS = ["VPWR", "VGND", "C0", "C1", "CIN", "Y"]


def _row(run_dir, with_taps: bool):
    csc0, tap = build("csc0", 1), build("tap", 1)
    name = "ovis_t_tapdc" if with_taps else "ovis_t_notap"
    top = gdstk.Cell(name)
    cells = [tap, csc0, tap] if with_taps else [csc0]
    arrays.row_of(top, cells, 0.0, False, csc0.height)
    arrays.with_top_pins(top, csc0, tap.width if with_taps else 0.0, PORTS, Rules())
    gds = run_dir / "tap" / f"{name}.gds"
    write_gds([csc0, tap], gds, extra=[top])
    net = magic.extract_lvs(gds, name, run_dir / "tap" / name, flatten=True)
    return name, net


def _bodies(net):
    """(kind, body node) of every transistor in the netlist."""
    out = []
    for line in net.read_text().splitlines():
        t = line.split()
        if t and t[0][:1] in "Xx" and len(t) > 5 and "fet" in t[5]:
            out.append(("p" if "pfet" in t[5] else "n", t[4]))
    return out


def test_taps_tie_the_bodies(run_dir):
    name, net = _row(run_dir, True)
    _, ports = subckt_ports(net, name)
    assert set(PORTS) <= set(ports), ports
    bodies = _bodies(net)
    assert len(bodies) == 6, bodies
    wrong = [b for b in bodies if b[1] != ("VPWR" if b[0] == "p" else "VGND")]
    assert not wrong, f"bodies not tied by the taps: {wrong}"


def test_without_taps_the_body_check_fails(run_dir):
    name, net = _row(run_dir, False)
    bodies = _bodies(net)
    assert len(bodies) == 6
    assert any(b[1] != ("VPWR" if b[0] == "p" else "VGND") for b in bodies), bodies


def _dc(folder, net, sub, ports, tag) -> dict[str, float]:
    """Every legal vector of CS-C0 on its own copy of the netlist, VPWR =
    1.80 V and VGND = 0 V (tt): Y per vector (y<k>) and VPWR's total
    current (ivdd)."""
    cell, vdd = load("csc0"), 1.8
    lines = [f"* {tag}", model_header("tt_025C_1v80"), f'.include "{net}"',
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", "VSWEEP sweep 0 0"]
    vectors = cell.vectors()
    for k, v in enumerate(vectors):
        nodes = {p: f"{p}_{k}" for p in ports}
        nodes.update({"VPWR": "VPWR", "VGND": "VGND"})
        lines += [f"V{pin}_{k} {pin}_{k} 0 {vdd * val}" for pin, val in v.items()]
        lines.append(f"X{k} " + " ".join(nodes[p] for p in ports) + f" {sub}")
    # a two-point sweep of an unconnected source: .meas needs a sweep to read from
    lines.append(".dc VSWEEP 0 1 1")
    lines += [f".meas dc y{k} find v(Y_{k}) at=0" for k in range(len(vectors))]
    lines += [".meas dc ivdd find i(VPWR) at=0", ".end"]
    return simulate("\n".join(lines) + "\n", folder, tag)


def test_tap_dc_levels_and_leakage(run_dir):
    name, net = _row(run_dir, True)
    sub, ports = subckt_ports(net, name)
    cell, vdd = load("csc0"), 1.8
    res = _dc(run_dir / "tap" / "dc", net, sub, ports, "tapdc")
    for k, v in enumerate(cell.vectors()):
        want = vdd * cell.evaluate(v)
        got = res[f"y{k}"]
        assert abs(got - want) <= 0.01 * vdd, f"vector {v}: Y = {got:.4f} V, want {want} V"
    assert abs(res["ivdd"]) < 10e-9, f"VPWR draws {res['ivdd']:.3e} A"


# ------------------------------------------------------------------ the filler
# Stated test of the filler (a cell with no logic): in a row [tap, fill, fill,
# CS-C0] the tap's n-tap reaches CS-C0's pfet bodies through both fillers'
# nwell (the tap test's row has none between), the fillers join VPWR to
# VPWR and VGND to VGND and nothing else, and the row draws from VPWR what
# CS-C0 draws beside a tap. A filler without its nwell fails the first term,
# a filler whose met1 joins the rails fails the second.
FILL_CASE = Path(__file__).parent / "fixtures" / "cases" / "c-filler-dc"
FILL = "ovis_fill_1"


def _fill_row_gds(run_dir) -> tuple[str, Path]:
    csc0, tap, fill = build("csc0", 1), build("tap", 1), build("fill", 1)
    name = "ovis_t_filldc"
    top = gdstk.Cell(name)
    arrays.row_of(top, [tap, fill, fill, csc0], 0.0, False, csc0.height)
    arrays.with_top_pins(top, csc0, tap.width + 2 * fill.width, PORTS, Rules())
    gds = run_dir / "fill" / f"{name}.gds"
    write_gds([csc0, tap, fill], gds, extra=[top])
    return name, gds


def _damaged_fill(gds: Path, out: Path, what: str) -> Path:
    """The row with the filler master damaged: "no nwell" (its nwell gone
    from every layer Magic reads as nwell), or "rails joined" (a met1 strap
    from the VGND rail to the VPWR rail)."""
    ly = damage_rules.open_gds(gds)
    cell = ly.cell(FILL)
    if what == "no nwell":
        nwell = kdb.Region(cell.shapes(ly.layer(*R.layers["nwell"])))
        assert not nwell.is_empty() and damage.cut_conductor(ly, cell, "nwell", nwell)
    else:
        cell.shapes(ly.layer(*R.layers["met1"])).insert(kdb.Box(160, 0, 300, round(R.height * 1000)))
    damage.require_fab_metal(ly, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    damage.keep_label_order(gds, out)
    return out


def _fill_findings(run_dir, name: str, gds: Path, tag: str) -> dict[str, list[str]]:
    """The stated test's findings by term, empty when it passes: "bodies"
    (every pfet body on VPWR, every nfet body on VGND), "supplies" (VPWR and
    VGND two ports; at each legal vector Y within 1% of its rail and VPWR's
    current within 1% or 1 pA of CS-C0's beside a tap, `_row`)."""
    net = magic.extract_lvs(gds, name, run_dir / "fill" / tag, flatten=True)
    sub, ports = subckt_ports(net, name)
    bodies = _bodies(net)
    assert len(bodies) == 6, bodies
    found = {"bodies": [f"{k}fet body on {b}" for k, b in bodies if b != ("VPWR" if k == "p" else "VGND")],
             "supplies": []}
    missing = [p for p in PORTS if p not in ports]
    if missing:
        found["supplies"].append(f"ports {missing} are gone: joined to another net ({ports})")
        return found
    here = _dc(run_dir / "fill" / f"{tag}_dc", net, sub, ports, f"{tag}_dc")
    _, ref_net = _row(run_dir, True)
    ref_sub, ref_ports = subckt_ports(ref_net, "ovis_t_tapdc")
    ref = _dc(run_dir / "fill" / "ref_dc", ref_net, ref_sub, ref_ports, "ref_dc")
    vdd = 1.8
    for k, v in enumerate(load("csc0").vectors()):
        want = vdd * load("csc0").evaluate(v)
        if abs(here[f"y{k}"] - want) > 0.01 * vdd:
            found["supplies"].append(f"vector {v}: Y = {here[f'y{k}']:.4f} V, want {want} V")
    i, i_ref = abs(here["ivdd"]), abs(ref["ivdd"])
    if abs(i - i_ref) > max(0.01 * i_ref, 1e-12):
        found["supplies"].append(f"VPWR draws {i:.4e} A, CS-C0 beside a tap {i_ref:.4e} A")
    return found


def test_case_filler_dc(run_dir):
    """The intact row passes both terms: CS-C0's pfet bodies on VPWR through
    two fillers, nfet bodies on VGND, Y at its rail and VPWR's current that
    of CS-C0 beside a tap."""
    assert (FILL_CASE / "README.md").is_file()
    name, gds = _fill_row_gds(run_dir)
    assert _fill_findings(run_dir, name, gds, "intact") == {"bodies": [], "supplies": []}


def test_filler_without_nwell_fails_the_body_term(run_dir):
    name, gds = _fill_row_gds(run_dir)
    bad = _damaged_fill(gds, run_dir / "fill" / "no_nwell.gds", "no nwell")
    found = _fill_findings(run_dir, name, bad, "no_nwell")
    # the pfet bodies are left on CS-C0's own VPB, which then floats
    assert len(found["bodies"]) == 3 and all(f.startswith("pfet body on ") and f.endswith("VPB")
                                             for f in found["bodies"]), found


def test_filler_joining_the_rails_fails_the_supply_term(run_dir):
    name, gds = _fill_row_gds(run_dir)
    bad = _damaged_fill(gds, run_dir / "fill" / "joined.gds", "rails joined")
    found = _fill_findings(run_dir, name, bad, "joined")
    assert found["supplies"] and "are gone" in found["supplies"][0], found
