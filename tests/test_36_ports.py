"""One port order per cell (`Cell.ports`: inputs, outputs, then VPWR VGND
VPB VNB; a tap or filler VPWR VGND) in every hand-written view, and an LVS
that fails when the schematic does not keep it.

netgen pairs ports by name, so a `.subckt` line out of order still
"matches uniquely"; the cell's LVS (conftest.cell_lvs) also compares the
reference's `.subckt` line with the port order, position by position.
Damaged copies, one cell of each family (CS-C0, the X-gates, the full
adder), each failing that LVS with netgen's own verdict still a match: two
inputs swapped in the CDL's `.subckt` line, an input swapped with an output,
VPWR and VGND swapped. The undamaged cells pass.

The extraction's `.subckt` line follows the order of the labels in the GDS
stream (Magic), which a lossless read and write of the file changes: its
order is not judged, only its set of ports. A GDS with its labels written in
another order, or read and written again by KLayout (the case
c-lvs-label-order, every logic cell), gets the same verdict as the
original, and a CDL with two ports swapped still fails on both. Every deck
that instantiates an extracted cell wires its ports by name: the vector
test on an adder extracted with its labels reversed passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from conftest import CASES, cell_lvs, description_of
from ovis import library, sizing
from ovis.bench.probe import _ports as bench_ports
from ovis.bench.spice import BenchError
from ovis.characterize import dut
from ovis.description import Cell, all_cells, load
from ovis.generator import Built, FitError, _labels_in_port_order, build, write_gds
from ovis.library import CDL, VERILOG_CORNER, VIEWS
from ovis.ripple import PORTS, RippleError, _subckt
from ovis.signoff import magic
from ovis.signoff.lvs import subckt_ports
from ovis.signoff.ngspice import SimulationError
from ovis.views.liberty import read_liberty
from ovis.views.verilog import write_verilog

FAMILIES = ("ovis_csc0_1", "ovis_xgate_1", "ovis_xgatec_1", "ovis_fa_1")
LIB_NAMES = [c.lib_name(d) for c in all_cells() for d in c.drives]


_cell = description_of


@pytest.fixture(scope="module")
def gds(run_dir) -> Path:
    """Every cell of the library, as the generator writes them."""
    return library.write_cells_gds(run_dir / "ports")


# ------------------------------------------------------------------ the order
def test_port_order_is_inputs_outputs_then_supplies():
    assert load("fa").ports == ("A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB")
    assert load("xgatec").ports == ("G", "P", "CI", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert load("tap").ports == load("fill").ports == ("VPWR", "VGND")
    for c in all_cells():
        assert c.ports == (*c.inputs, *c.outputs, *c.supplies), c.name


def _verilog_ports(text: str, module: str) -> list[str]:
    m = re.search(rf"^module {module} \((.*?)^\);", text, re.M | re.S)
    assert m, f"no module {module}"
    body = "\n".join(l for l in m.group(1).splitlines() if not l.strip().startswith("`"))
    return [p.strip() for p in body.split(",") if p.strip()]


@pytest.fixture(scope="module")
def verilog(run_dir) -> str:
    """The Verilog writer's output, on the committed Liberty's delays."""
    cells = all_cells()
    path = write_verilog(run_dir / "ports" / "views", [c for c in cells if c.kind == "logic"],
                         read_liberty(VIEWS / f"ovis__{VERILOG_CORNER}.lib"),
                         taps=[c for c in cells if c.kind != "logic"])
    return path.read_text()


@pytest.mark.parametrize("name", LIB_NAMES)
def test_cdl_verilog_and_extraction_agree(gds, verilog, run_dir, name):
    want = list(_cell(name).ports)
    assert subckt_ports(CDL / f"{name}.cdl", name) == want, f"{name}.cdl"
    assert _verilog_ports(verilog, name) == want, "Verilog module header"
    net = magic.extract_lvs(gds, name, run_dir / "ports" / "ext" / name)
    # Magic's line follows the labels' order in the stream: the same ports, in an order not judged
    assert sorted(subckt_ports(net, name)) == sorted(want), "Magic's extracted .subckt line"


def test_labels_of_a_net_with_several_pins_keep_their_order():
    """Labels rewritten in port order; a net's two labels stay in their drawn
    order, so its first label (the one Magic names the port by) is the same."""
    cell = Cell("t", "logic", "", ("A", "B"), ("Y",))
    gc = gdstk.Cell("ovis_t_1")
    gc.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    drawn = [("VGND", 0), ("Y", 1), ("A", 2), ("VNB", 3), ("B", 4), ("A", 5), ("VPWR", 6), ("VPB", 7)]
    gc.add(*[gdstk.Label(t, (x, 0)) for t, x in drawn])
    b = _labels_in_port_order(Built(gc, "ovis_t_1", 1.0, 1.0, {}, [], []), cell)
    assert [(lb.text, lb.origin[0]) for lb in b.cell.labels] == [
        ("A", 2), ("A", 5), ("B", 4), ("Y", 1), ("VPWR", 6), ("VGND", 0), ("VPB", 7), ("VNB", 3)]
    assert len(b.cell.polygons) == 1
    gc.remove(*[lb for lb in gc.labels if lb.text == "VPB"])
    with pytest.raises(FitError, match=r"missing \['VPB'\]"):
        _labels_in_port_order(b, cell)


# ---------------------------------------------------------------- LVS
@pytest.fixture(scope="module")
def family(run_dir) -> Path:
    """One cell of each family, between taps as the generator writes them."""
    path = run_dir / "ports" / "family.gds"
    write_gds([build(_cell(n).name, 1) for n in FAMILIES] + [build("tap", 1)], path)
    return path


@pytest.mark.parametrize("name", FAMILIES)
def test_cells_in_port_order_pass(family, run_dir, name):
    res = cell_lvs(family, name, CDL / f"{name}.cdl", run_dir / "ports" / "lvs" / name)
    assert res.match and res.reasons == [], res.summary()


def _swapped(ports: list[str], i: int, j: int) -> list[str]:
    out = list(ports)
    out[i], out[j] = out[j], out[i]
    return out


def _pairs(name: str) -> dict[str, tuple[int, int]]:
    c = _cell(name)
    k = len(c.inputs)
    return {"two inputs": (0, 1), "input and output": (k - 1, k),
            "VPWR and VGND": (c.ports.index("VPWR"), c.ports.index("VGND"))}


def _reason(name: str, what: str, got: list[str], want: list[str], k: int) -> str:
    return (f"port order: {name}: {what} lists {' '.join(got)}, the cell's port order is {' '.join(want)}; "
            f"position {k + 1} holds {got[k]}, not {want[k]}")


@pytest.mark.parametrize("kind", ["two inputs", "input and output", "VPWR and VGND"])
@pytest.mark.parametrize("name", FAMILIES)
def test_cdl_subckt_line_out_of_order_fails(family, run_dir, name, kind):
    """Only the CDL's `.subckt` line changes; netgen alone still matches (no
    reason of its own), the port order check fails and says where."""
    want = list(_cell(name).ports)
    i, j = _pairs(name)[kind]
    bad = _swapped(want, i, j)
    text = (CDL / f"{name}.cdl").read_text()
    head = f".subckt {name} {' '.join(want)}\n"
    assert text.count(head) == 1, head
    cdl = run_dir / "ports" / "cdl" / kind.replace(" ", "_") / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(text.replace(head, f".subckt {name} {' '.join(bad)}\n"))
    res = cell_lvs(family, name, cdl, run_dir / "ports" / "lvs_cdl" / kind.replace(" ", "_") / name)
    assert not res.match
    assert res.reasons == [_reason(name, f"the reference's .subckt line ({name}.cdl)", bad, want, i)], res.reasons


# Labels written in another order than the generator's: (cell, order of the labels by port name).
LABEL_ORDERS = {
    "ovis_csc0_1": "reversed",
    "ovis_xgate_1": ("C0", "C1", "CIN", "Y", "VGND", "VPWR", "VPB", "VNB"),
    "ovis_fa_1": ("B", "A", "CIN", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB"),
}


def _relabelled(src: Path, name: str, order: list[str], out: Path) -> Path:
    """`src` with the labels of `name` written in `order` (by port name),
    shapes and label places unchanged."""
    lib = gdstk.read_gds(str(src))
    (c,) = [c for c in lib.cells if c.name == name]
    labels = list(c.labels)
    assert sorted(lb.text for lb in labels) == sorted(order)
    c.remove(*labels)
    c.add(*sorted(labels, key=lambda lb: order.index(lb.text)))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("name", sorted(LABEL_ORDERS))
def test_layout_labels_in_another_order_pass(family, run_dir, name):
    """The same shapes and labels, the labels written in another order: the
    extracted `.subckt` line follows them, and the cell's LVS still matches
    (the layout is the same)."""
    want = list(_cell(name).ports)
    order = want[::-1] if LABEL_ORDERS[name] == "reversed" else list(LABEL_ORDERS[name])
    path = _relabelled(family, name, order, run_dir / "ports" / "labels" / f"{name}.gds")
    res = cell_lvs(path, name, CDL / f"{name}.cdl", run_dir / "ports" / "lvs_labels" / name)
    assert res.match and res.reasons == [], res.summary()
    net = run_dir / "ports" / "lvs_labels" / name / "ext" / f"{name}.lvs.spice"
    assert subckt_ports(net, name) == order, "the case is not exercised: Magic kept the generator's order"


def test_layout_missing_a_port_fails(family, run_dir):
    """The extraction's ports are held as a set: a cell whose VPB label is
    gone lacks a port and fails, named."""
    name = "ovis_xgate_1"
    lib = gdstk.read_gds(str(family))
    (c,) = [c for c in lib.cells if c.name == name]
    c.remove(*[lb for lb in c.labels if lb.text == "VPB"])
    path = run_dir / "ports" / "nolabel" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    res = cell_lvs(path, name, CDL / f"{name}.cdl", run_dir / "ports" / "lvs_nolabel" / name)
    assert not res.match
    assert any(r.startswith(f"ports: {name}: the extraction ({name}.lvs.spice) lists ") and r.endswith("lacks VPB")
               for r in res.reasons), res.reasons


def test_port_set_names_what_differs():
    from ovis.signoff.lvs import port_set
    want = ["A", "B", "Y", "VPWR", "VGND"]
    assert port_set("c", want, ["Y", "B", "A", "VGND", "VPWR"], "x") is None
    assert port_set("c", want, ["A", "B", "Y", "VPWR"], "x").endswith("lacks VGND")
    assert port_set("c", want, want + ["Z"], "x").endswith("has besides Z")
    assert port_set("c", want, want + ["A"], "x").endswith("repeats A")


# ---------------------------------------------- c-lvs-label-order, every cell
@pytest.fixture(scope="module")
def rewritten(gds, run_dir) -> Path:
    """The library GDS read and written once by KLayout, nothing else done."""
    import klayout.db as kdb
    out = run_dir / "ports" / "rewritten" / "ovis.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.write(str(out))
    return out


LOGIC_NAMES = [n for n in LIB_NAMES if _cell(n).kind == "logic"]
CASE = Path(__file__).parent / "fixtures" / "cases" / "c-lvs-label-order" / "README.md"


def test_case_names_the_rewrite_done_here():
    """The case's input is what the `rewritten` fixture makes, and its failing
    cell is one this file checks."""
    text = CASE.read_text()
    assert "ly = Layout(); ly.read(src); ly.write(dst)" in text and "`ovis_fa_1`" in text
    assert "ovis_fa_1" in LOGIC_NAMES


@pytest.mark.parametrize("name", LOGIC_NAMES)
def test_case_lvs_label_order(gds, rewritten, run_dir, name):
    """c-lvs-label-order: the library GDS and its KLayout rewrite get the same
    verdict, a match; a CDL with the first two ports swapped fails on both."""
    want = list(_cell(name).ports)
    text = (CDL / f"{name}.cdl").read_text()
    head = f".subckt {name} {' '.join(want)}\n"
    assert text.count(head) == 1, head
    bad = _swapped(want, 0, 1)
    cdl = run_dir / "ports" / "case_cdl" / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(text.replace(head, f".subckt {name} {' '.join(bad)}\n"))
    orders = {}
    for tag, path in (("original", gds), ("rewritten", rewritten)):
        work = run_dir / "ports" / "case" / tag / name
        res = cell_lvs(path, name, CDL / f"{name}.cdl", work)
        assert res.match and res.reasons == [], f"{tag}: {res.summary()}"
        orders[tag] = subckt_ports(work / "ext" / f"{name}.lvs.spice", name)
        res = cell_lvs(path, name, cdl, run_dir / "ports" / "case_bad" / tag / name)
        assert not res.match
        assert res.reasons == [_reason(name, f"the reference's .subckt line ({name}.cdl)", bad, want, 0)], \
            (tag, res.reasons)
    if name == "ovis_fa_1":
        # the cell: KLayout's stream lists its labels in another order
        assert orders["rewritten"] != orders["original"], orders


def test_case_rewritten_adder_simulates_by_name(rewritten, run_dir):
    """The adder extracted from the rewritten GDS, whose `.subckt` line is
    not the port order, goes through the vector test (every legal vector
    and transition against the function and the Verilog model): the deck
    wires its ports by name."""
    from ovis.signoff.vectors import vector_test
    name = "ovis_fa_1"
    net = magic.extract_rc(rewritten, name, run_dir / "ports" / "rc_rewritten")
    assert subckt_ports(net, name) != list(_cell(name).ports), "the case is not exercised"
    cell = _cell(name)
    legal = len(cell.vectors())
    n = vector_test(cell, 1, net, VIEWS / "ovis.v", "tt_025C_1v80", run_dir / "ports" / "vectors_rewritten")
    assert n == legal * (legal - 1) + 1


# ---------------------------------------------------- positional netlists
def _copy_with_head(src: Path, name: str, ports: list[str], out: Path, rename: str | None = None) -> Path:
    text = src.read_text()
    head = re.search(rf"^\.subckt {name} .*$", text, re.M)
    assert head, name
    new = f".subckt {rename or name} {' '.join(ports)}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(head.group(0), new).replace(f".ends {name}", f".ends {rename or name}"))
    return out


def test_characterizer_wires_ports_by_name(tmp_path):
    """The characterizer's decks (and the vector test's, through the same
    `dut`) take the subckt line's own order and wire each place by the
    port's name; a netlist without one of the cell's ports, or with one
    more, is refused."""
    from ovis.characterize import _instance
    o21ai = Cell("o21ai", "logic", "", ("A1", "A2", "B1"), ("Y",), (("Y", "!((A1 | A2) & B1)"),))
    net = CASES / "o21ai_stand_in.spice"
    assert dut(net, o21ai, 1) == ("o21ai_stand_in", list(o21ai.ports))
    other = _swapped(list(o21ai.ports), 4, 5)
    moved = _copy_with_head(net, "o21ai_stand_in", other, tmp_path / "o21ai.spice")
    sub, order = dut(moved, o21ai, 1)
    assert order == other
    nets = {p: p.lower() for p in o21ai.ports}
    assert _instance("t", sub, order, nets) == "xt a1 a2 b1 y vgnd vpwr vpb vnb o21ai_stand_in"
    for ports in (list(o21ai.ports)[:-1], [*o21ai.ports, "X"]):
        bad = _copy_with_head(net, "o21ai_stand_in", ports, tmp_path / f"o21ai_{len(ports)}.spice")
        with pytest.raises(SimulationError, match="are not the cell's ports A1 A2 B1 Y VPWR VGND VPB VNB"):
            dut(bad, o21ai, 1)


def test_bench_wires_ports_by_name(tmp_path):
    """The bench (its own code) takes the subckt line's order for our cells
    and for the kit's alike; our cell must have exactly its ports."""
    cell = load("csc0")
    cdl = CDL / "ovis_csc0_1.cdl"
    assert bench_ports(cdl, "ovis_csc0_1", cell) == list(cell.ports)
    swapped = _swapped(list(cell.ports), 0, 3)
    moved = _copy_with_head(cdl, "ovis_csc0_1", swapped, tmp_path / "csc0.cdl")
    assert bench_ports(moved, "ovis_csc0_1", cell) == swapped
    short = _copy_with_head(cdl, "ovis_csc0_1", list(cell.ports)[:-1], tmp_path / "short.cdl")
    with pytest.raises(BenchError, match="are not the cell's ports C0 C1 CIN Y VPWR VGND VPB VNB"):
        bench_ports(short, "ovis_csc0_1", cell)
    kit = _copy_with_head(cdl, "ovis_csc0_1", swapped, tmp_path / "kit.cdl", rename="sky130_fd_sc_hd__t_1")
    assert bench_ports(kit, "sky130_fd_sc_hd__t_1", cell) == swapped


def test_ripple_wires_our_adder_by_name(tmp_path):
    cdl = CDL / "ovis_fa_1.cdl"
    order = list(load("fa").ports)
    assert _subckt(cdl, PORTS) == ("ovis_fa_1", order)
    moved = _copy_with_head(cdl, "ovis_fa_1", _swapped(order, 2, 3), tmp_path / "fa.cdl")
    assert _subckt(moved, PORTS) == ("ovis_fa_1", ["A", "B", "COUT", "CIN", "SUM", "VPWR", "VGND", "VPB", "VNB"])
    short = _copy_with_head(cdl, "ovis_fa_1", order[:-1], tmp_path / "short.cdl")
    with pytest.raises(RippleError, match="no .subckt with ports"):
        _subckt(short, PORTS)


def test_sizing_deck_wires_each_port_by_its_place():
    """The sweep writes its own adder subckt in the port order and each
    instance's nets in the same order."""
    s = sizing.Sizing(0.65, 1.4, 1.0, 1.4, 0.65, 0.65, 0.65, 1.0, 1.0, 1.4)
    sub = sizing.subckt(s, "fa_t")
    assert sub.splitlines()[0] == ".subckt fa_t " + " ".join(load("fa").ports)
    deck = sizing.deck([(0, s, 1, 0.005)], 1.8)
    (inst,) = [l for l in deck.splitlines() if l.startswith("x_0 ")]
    nets = dict(zip(load("fa").ports, inst.split()[1:-1]))
    assert nets == {"A": "a", "B": "b", "CIN": "cin_0", "COUT": "cout_0", "SUM": "sum_0",
                    "VPWR": "vp_0", "VGND": "0", "VPB": "vp_0", "VNB": "0"}, inst


def test_cell_lvs_without_its_port_order_is_no_verdict(family, run_dir):
    """A cell's LVS called without the port order cannot pass: it would not
    see a `.subckt` line out of order (netgen pairs by name)."""
    from ovis.signoff import lvs
    name = FAMILIES[0]
    net = magic.extract_lvs(family, name, run_dir / "ports" / "noorder" / "ext")
    res = lvs.lvs(net, name, [CDL / f"{name}.cdl"], name, run_dir / "ports" / "noorder" / "lvs")
    assert not res.match and res.reasons == [f"port order: {name}: no port order given for the cell's LVS"], \
        res.reasons
