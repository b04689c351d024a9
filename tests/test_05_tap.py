"""The tap's DC test.

Stated test: a row [tap, CS-C0, tap] whose wells have no connection but the
taps is extracted flat with ports VPWR, VGND, C0, C1, CIN, Y only. Every
pfet body must land on VPWR and every nfet body on VGND; then, with only
VPWR = 1.80 V and VGND = 0 V applied (tt, 25 C), at each legal input vector
the output is within 1% of its rail and VPWR draws under 10 nA. The same
row without taps must fail the body check: the check can fail.
"""
from __future__ import annotations

import gdstk
import pytest

from ovis import arrays
from ovis.description import load
from ovis.generator import build, write_gds
from ovis.rules import Rules
from ovis.signoff import magic
from ovis.signoff.ngspice import model_header, simulate, subckt_ports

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


def test_tap_dc_levels_and_leakage(run_dir):
    name, net = _row(run_dir, True)
    sub, ports = subckt_ports(net, name)
    cell = load("csc0")
    vdd = 1.8
    lines = ["* tap DC test", model_header("tt_025C_1v80"), f'.include "{net}"',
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
    deck = "\n".join(lines) + "\n"
    res = simulate(deck, run_dir / "tap" / "dc", "tapdc")
    for k, v in enumerate(vectors):
        want = vdd * cell.evaluate(v)
        got = res[f"y{k}"]
        assert abs(got - want) <= 0.01 * vdd, f"vector {v}: Y = {got:.4f} V, want {want} V"
    assert abs(res["ivdd"]) < 10e-9, f"VPWR draws {res['ivdd']:.3e} A"
