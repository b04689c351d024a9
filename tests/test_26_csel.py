"""The sign-off block's netlist (ovis/csel.py -> tests/cases/csel32.v): its
shape, its cells and drives, its loads, and its function under Icarus
Verilog on the library's own cell models (views/ovis.v) against the
behavioural carry chain, over corner vectors and a fixed-seed set of legal
random ones. Gates: a netlist with one cell's C0 and C1 pins swapped, and an
illegal input vector (C0 & !C1 at one bit), must both be caught."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ovis import csel
from ovis import library as lib
from ovis.signoff import blocksim
from ovis.signoff.spec import Spec

CASES = Path(__file__).parent / "cases"
NET = csel.build()
SEED, RANDOM = 2026, 3000
MODELS = lib.VIEWS / "ovis.v"
CELLS = [f"ovis_{c}_{d}" for c in ("csc0", "xgate", "xgatec") for d in (1, 2, 4)]


def _cases():
    return csel.corner_vectors() + csel.legal_vectors(SEED, RANDOM)


def _inputs(net: csel.Network) -> dict[str, int]:
    return {n: (net.buses[n][0] + 1 if n in net.buses else 1) for n in net.inputs}


def _simulate(netlist: Path, workdir: Path, cases=None, net: csel.Network = NET) -> blocksim.SimResult:
    cases = cases if cases is not None else _cases()
    return blocksim.simulate(netlist, MODELS, csel.TOP, _inputs(net), net.outputs,
                             [csel.port_values(net, *c) for c in cases],
                             [csel.expected(net, *c) for c in cases], workdir)


def test_committed_netlist_is_the_generators():
    """tests/cases/csel32.v is what `python -m ovis.csel` writes now."""
    assert (CASES / f"{csel.TOP}.v").read_text() == csel.verilog(NET)


def test_every_cell_at_every_drive():
    counts = NET.count()
    assert len(NET.instances) >= 200, len(NET.instances)
    assert set(counts) == set(CELLS), counts
    assert all(counts[c] >= 1 for c in CELLS), counts
    print(f"\n{len(NET.instances)} cells: {counts}; inputs {len(NET.inputs)} ports, "
          f"second drivers for {NET.duplicated}")


def test_drives_follow_fanout_within_the_limits():
    """Tree cells: mean fanout grows with the drive, and no cell is larger
    than its fanout asks (only smaller, where a net would pass the load
    estimate). Output drivers drive their port alone. Every signal within
    the spec's max_fanout and, by the estimate, within MAX_CAP_FF."""
    users = NET.users()
    spec = Spec.load()
    assert csel.MAX_FANOUT == spec.get("limits.max_fanout")
    assert csel.SPEC_CAP_FF == pytest.approx(spec.get("limits.max_capacitance_pf") * 1e3)
    tree = [i for i in NET.instances if i.out not in NET.outputs]
    outs = [i for i in NET.instances if i.out in NET.outputs]
    assert len(outs) == csel.BITS and not any(users.get(i.out) for i in outs)
    by_drive = {d: [len(users[i.out]) for i in tree if i.drive == d] for d in csel.DRIVES}
    means = [sum(v) / len(v) for v in by_drive.values() if v]
    assert len(means) >= 2 and means == sorted(means) and len(set(means)) == len(means), by_drive
    # the output drivers (a port and its wire each) are the heavier cells
    mean = lambda cells: sum(i.drive for i in cells) / len(cells)
    assert mean(outs) > mean(tree), (mean(outs), mean(tree))
    assert all(i.drive <= csel._drive_for(len(users[i.out])) for i in tree)
    assert NET.over == [], NET.over
    worst_fanout = max(NET.fanout(s, users) for s in users)
    worst_load = max(NET.load(s, users) for s in users)
    assert worst_fanout <= csel.MAX_FANOUT and worst_load <= csel.MAX_CAP_FF, (worst_fanout, worst_load)
    print(f"\nmean fanout by drive (tree) {[round(m, 2) for m in means]}; output drivers "
          f"{sorted((i.master for i in outs))}; worst fanout {worst_fanout}, worst estimate {worst_load:.1f} fF")


def test_function_on_the_library_models(run_dir):
    """Corner vectors plus a fixed-seed set of legal random vectors: every
    output equals the behavioural carry chain and is never X or Z."""
    text = MODELS.read_text()
    missing = [c for c in CELLS if not re.search(rf"^module {c}\b", text, re.M)]
    assert not missing, f"{MODELS} has no model for {missing}"
    res = _simulate(CASES / f"{csel.TOP}.v", run_dir / "csel" / "sim")
    assert res.vectors == len(csel.corner_vectors()) + RANDOM
    assert not res.mismatches and res.unknown == 0, res.summary()
    print(f"\n{res.vectors} vectors ({len(csel.corner_vectors())} corner, {RANDOM} random, seed {SEED}), "
          f"{len(NET.outputs)} outputs each: no mismatch")


@pytest.mark.parametrize("cell", ["csc0", "xgate", "xgatec"])
def test_swapped_pins_are_caught(run_dir, cell):
    """One cell of each kind with its two group pins swapped: the
    simulation reports mismatches (C0/C1 swapped in a CS-C0 also hits its
    never-happening vector: X)."""
    inst = next(i for i in NET.instances if i.cell == cell)
    a, b = list(inst.pins)[:2]
    text = (CASES / f"{csel.TOP}.v").read_text()
    line = next(l for l in text.splitlines() if f" {inst.name} (" in l)
    bad = line.replace(f".{a}({inst.pins[a]})", "@A@").replace(f".{b}({inst.pins[b]})", f".{a}({inst.pins[b]})")
    bad = bad.replace("@A@", f".{b}({inst.pins[a]})")
    assert bad != line
    mutant = run_dir / "csel" / f"swap_{cell}.v"
    mutant.parent.mkdir(parents=True, exist_ok=True)
    mutant.write_text(text.replace(line, bad))
    res = _simulate(mutant, run_dir / "csel" / f"swap_{cell}")
    assert res.mismatches, f"{inst.name}: pins {a}/{b} swapped and no mismatch"


def test_illegal_vector_is_caught(run_dir):
    """C0 = 1 with C1 = 0 at bit 3 (a never-happening input), every other
    bit propagating: some output is X or wrong, so the check is not blind
    to it."""
    legal = csel.corner_vectors()[:4]
    c0, c1, cin = 1 << 3, ((1 << csel.BITS) - 1) & ~(1 << 3), 0
    res = _simulate(CASES / f"{csel.TOP}.v", run_dir / "csel" / "illegal", legal + [(c0, c1, cin)])
    assert res.mismatches and {m.vector for m in res.mismatches} == {len(legal)}, res.summary()
