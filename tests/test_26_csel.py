"""The sign-off block's netlist (ovis/csel.py -> tests/cases/add48.v): a
48-bit adder, a 16-bit ripple-carry adder of full adders whose carry-out is
the carry-in of a carry-select part (full adders giving every bit's
conditional carries to the conditional-carry select network). Its shape, its
cells and drives, its loads, and its function under Icarus Verilog on the
library's own cell models (views/ovis.v) against behavioural addition (the
ripple's 16 sums and carry-out, the upper 32 carries and half-sums of
a + b + cin), over corner vectors and a fixed-seed set of random operands.
Gates: a netlist with one cell's two group pins swapped (each network cell),
one adder's COUT and SUM swapped, one adder's CIN on the other tie, two
chain adders' CIN and A swapped, and an input vector with one bit's ties
driven the wrong way (its adders then give C0 & !C1, the never-happening
input) must all be caught."""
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
CELLS = [f"ovis_{c}_{d}" for c in ("csc0", "xgate", "xgatec", "fa") for d in (1, 2, 4)]
CHAIN = [i for i in NET.instances if i.name.startswith("u_rfa_")]
ADDERS = [i for i in NET.instances if i.cell == "fa" and i not in CHAIN]   # the carry-select part's


def _cases():
    return csel.corner_vectors() + csel.legal_vectors(SEED, RANDOM)


def _inputs(net: csel.Network) -> dict[str, int]:
    return {n: (net.buses[n][0] + 1 if n in net.buses else 1) for n in net.inputs}


def _values(cases, net: csel.Network = NET) -> list[dict[str, int]]:
    return [csel.port_values(net, *c) for c in cases]


def _simulate(netlist: Path, workdir: Path, cases=None, net: csel.Network = NET,
              values=None) -> blocksim.SimResult:
    cases = cases if cases is not None else _cases()
    values = values if values is not None else _values(cases, net)
    return blocksim.simulate(netlist, MODELS, csel.TOP, _inputs(net), net.ripple + net.outputs + net.sums,
                             values, [csel.expected(net, *c) for c in cases], workdir)


def _mutant(run_dir: Path, name: str, inst: csel.Instance, old: str, new: str) -> Path:
    """The committed netlist with one instance's connection text replaced."""
    text = (CASES / f"{csel.TOP}.v").read_text()
    line = next(l for l in text.splitlines() if f" {inst.name} (" in l)
    assert old in line, (old, line)
    mutant = run_dir / "csel" / f"{name}.v"
    mutant.parent.mkdir(parents=True, exist_ok=True)
    mutant.write_text(text.replace(line, line.replace(old, new)))
    return mutant


def test_committed_netlist_is_the_generators():
    """tests/cases/add48.v is what `python -m ovis.csel` writes now."""
    assert (CASES / f"{csel.TOP}.v").read_text() == csel.verilog(NET)


def test_every_cell_at_every_drive():
    counts = NET.count()
    # the network alone was 249 cells; two adders per leaf of it come in front
    assert len(NET.instances) >= 300 and len(ADDERS) >= 16, (len(NET.instances), len(ADDERS))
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
    tree = [i for i in NET.instances if i.out not in NET.outputs + NET.ripple and i.cell != "fa"]
    outs = [i for i in NET.instances if i.out in NET.outputs]
    assert len(outs) == csel.BITS and not any(users.get(i.out) for i in outs)
    by_drive = {d: [len(users[i.out]) for i in tree if i.drive == d] for d in csel.DRIVES}
    means = [sum(v) / len(v) for v in by_drive.values() if v]
    assert len(means) >= 2 and means == sorted(means) and len(set(means)) == len(means), by_drive
    # the output drivers (a port and its wire each) are the heavier cells
    mean = lambda cells: sum(i.drive for i in cells) / len(cells)
    assert mean(outs) > mean(tree), (mean(outs), mean(tree))
    assert all(i.drive <= csel._drive_for(len(users[i.out])) for i in tree)
    # adders: x4 where a sum or half-sum port hangs on SUM, else as their COUT's fanout asks
    for i in ADDERS + CHAIN:
        want = csel.DRIVES[-1] if i.sum in NET.sums + NET.ripple else csel._drive_for(len(users[i.out]))
        assert i.drive == want, (i.name, i.drive, want)
    assert sorted(i.sum for i in ADDERS if i.sum) == sorted(NET.sums) and len(NET.sums) == csel.BITS
    assert NET.over == [], NET.over
    # Tight: an input port on one adder pin (14 fF) with its wire to the outline
    # passes the planning margin, and nothing in the netlist can split one pin;
    # each must still fit the spec's own limit by the estimate (the routed block
    # is checked by OpenSTA, tests/test_15_signoff_spec.py).
    assert all(t in NET.inputs and len(users[t]) == 1 for t in NET.tight), NET.tight
    assert all(NET.load(t, users) <= csel.SPEC_CAP_FF for t in NET.tight), max(NET.load(t, users) for t in NET.tight)
    worst_fanout = max(NET.fanout(s, users) for s in users)
    worst_load = max(NET.load(s, users) for s in users if s not in NET.tight)
    assert worst_fanout <= csel.MAX_FANOUT and worst_load <= csel.MAX_CAP_FF, (worst_fanout, worst_load)
    print(f"\nmean fanout by drive (tree) {[round(m, 2) for m in means]}; output drivers "
          f"{sorted((i.master for i in outs))}; worst fanout {worst_fanout}, worst estimate {worst_load:.1f} fF; "
          f"{len(NET.tight)} single-pin ports past the margin")


def test_adder_pins_are_the_liberty_ones():
    """csel's adder pin capacitances are the views' Liberty ones: none lower
    (the load estimate would be optimistic), none more than 0.3 fF higher
    (the constants are the largest over drives and corners, rounded up)."""
    spec = Spec.load()
    got = {}
    for c in spec.timed():
        text = c.liberty.read_text()
        for d in csel.DRIVES:
            m = re.search(rf'cell\s*\(\s*"?ovis_fa_{d}"?\s*\)(.*?)\n\s*cell\s*\(', text + "\ncell (", re.S)
            assert m, f"{c.liberty} has no ovis_fa_{d}"
            for pin in csel.FA_PIN_FF:
                pm = re.search(rf'pin\s*\(\s*"?{pin}"?\s*\)\s*\{{[^{{}}]*?\bcapacitance\s*:\s*([\d.]+)', m.group(1))
                assert pm, (c.name, d, pin)
                got.setdefault(pin, []).append(float(pm.group(1)) * 1e3)
    for pin, ff in csel.FA_PIN_FF.items():
        assert max(got[pin]) <= ff <= max(got[pin]) + 0.3, (pin, ff, got[pin])
    print("\nadder pins (fF, Liberty):", {p: (round(min(v), 2), round(max(v), 2)) for p, v in got.items()})


def test_ripple_chain():
    """The low 16 bits are a ripple-carry adder: adder i on ra_i, rb_i, its
    CIN the previous adder's COUT (bit 0: the cin port), SUM the port s_i, at
    x4 (a port on SUM). The last COUT is the carry-select part's carry-in:
    it reaches the network (the cells on the carry-in nets) only through the
    inverters, and the c16 port likewise."""
    assert [i.name for i in CHAIN] == [f"u_rfa_{k}" for k in range(csel.RIPPLE)]
    users = NET.users()
    for k, i in enumerate(CHAIN):
        assert i.pins == {"A": f"ra_{k}", "B": f"rb_{k}", "CIN": "cin" if k == 0 else CHAIN[k - 1].out}, i
        assert i.sum == f"s_{k}" and i.drive == csel.DRIVES[-1], i
        if k < csel.RIPPLE - 1:
            assert [(u.name, p) for u, p in users[i.out]] == [(CHAIN[k + 1].name, "CIN")], (i.out, users[i.out])
    assert CHAIN[-1].out == csel.CARRY_OUT
    inverters = {u.out: u for u in NET.instances if u.cell == "xgatec" and u.pins["G"].startswith("tie0_")
                 and u.pins["P"].startswith("tie1_")}
    assert all(u.out in inverters for u, _ in users[csel.CARRY_OUT]), users[csel.CARRY_OUT]
    # the network's carry-in nets (rc16_t, rc16_n and copies) come from the
    # inverters and reach the network's own cells
    carry_ins = [n for n in users if re.fullmatch(rf"{csel.CARRY_OUT}_[nt](_d\d+)?", n)]
    assert carry_ins and all(n in inverters for n in carry_ins), carry_ins
    assert {u.cell for n in carry_ins for u, _ in users[n] if u.out not in inverters} >= {"xgate", "xgatec"}
    assert csel.CARRY_PORT in inverters and "cin" in NET.inputs and users["cin"][0][0] is CHAIN[0]


def _signal(port: str) -> str:
    """The signal a port carries (a port's further copies are <port>_p<k>)."""
    return re.sub(r"_p\d+$", "", port)


def test_conditional_carries_by_construction():
    """Every adder (copies too) gives one rail's c0 or c1 of its bit from that
    bit's operands, with CIN on a port held at the level that makes it the
    carry for carry-in 0 or 1: 0 for the true rail's c0, 1 for its c1; on the
    inverted rail (inverted operands, the adder self-dual) the other way. So
    c0 implies c1 for every operand; each leaf has both adders."""
    seen = set()
    for i in ADDERS:
        m = re.fullmatch(r"(c[01])_(n?)(\d+)((?:_d\d+)*)", i.out)
        assert m, i.out
        kind, inv, bit = m.group(1), m.group(2) == "n", int(m.group(3))
        seen.add((kind, inv, bit))
        ops = ("an", "bn") if inv else ("a", "b")
        assert [_signal(i.pins[p]) for p in "AB"] == [f"{o}_{bit}" for o in ops], i
        level = int(kind == "c1") ^ inv
        assert re.fullmatch(rf"tie{level}_\d+", i.pins["CIN"]), i
    assert {(k, v, b) for k in ("c0", "c1") for _, v, b in seen} == seen, "a leaf lacks c0 or c1"
    copies = [i for i in ADDERS if re.search(r"_d\d+$", i.out)]
    assert len(ADDERS) == len(seen) + len(copies), (len(ADDERS), len(seen), len(copies))


def test_reference_is_addition():
    """The expected outputs are a + b + cin (48-bit): the ripple's sum bits,
    then every half-sum XOR the carry into its bit (c16 for bit 16, cy<k>
    for bit 16 + k) gives the upper sum bits, and cy32 the carry out
    (Python's own addition)."""
    for a, b, cin in _cases()[:500]:
        exp = csel.expected(NET, a, b, cin)
        carries = [exp[csel.CARRY_PORT]] + [exp[o] ^ o.endswith("_n") for o in NET.outputs]
        total = a + b + cin
        low = sum(exp[f"s_{i}"] << i for i in range(csel.RIPPLE))
        high = sum((exp[f"h_{i}"] ^ carries[i]) << (csel.RIPPLE + i) for i in range(csel.BITS))
        assert low | high | (carries[csel.BITS] << csel.WIDTH) == total, (a, b, cin)


def test_function_on_the_library_models(run_dir):
    """Corner vectors plus a fixed-seed set of random operands: every carry
    and half-sum equals behavioural addition and is never X or Z."""
    text = MODELS.read_text()
    missing = [c for c in CELLS if not re.search(rf"^module {c}\b", text, re.M)]
    assert not missing, f"{MODELS} has no model for {missing}"
    res = _simulate(CASES / f"{csel.TOP}.v", run_dir / "csel" / "sim")
    assert res.vectors == len(csel.corner_vectors()) + RANDOM
    assert not res.mismatches and res.unknown == 0, res.summary()
    print(f"\n{res.vectors} vectors ({len(csel.corner_vectors())} corner, {RANDOM} random, seed {SEED}), "
          f"{len(NET.ripple) + len(NET.outputs) + len(NET.sums)} outputs each: no mismatch")


@pytest.mark.parametrize("cell", ["csc0", "xgate", "xgatec"])
def test_swapped_pins_are_caught(run_dir, cell):
    """One cell of each kind with its two group pins swapped: the
    simulation reports mismatches (C0/C1 swapped in a CS-C0 also hits its
    never-happening vector: X)."""
    inst = next(i for i in NET.instances if i.cell == cell)
    a, b = list(inst.pins)[:2]
    old = f".{a}({inst.pins[a]}), .{b}({inst.pins[b]})"
    mutant = _mutant(run_dir, f"swap_{cell}", inst, old, f".{a}({inst.pins[b]}), .{b}({inst.pins[a]})")
    res = _simulate(mutant, run_dir / "csel" / f"swap_{cell}")
    assert res.mismatches, f"{inst.name}: pins {a}/{b} swapped and no mismatch"


def test_adder_outputs_swapped_are_caught(run_dir):
    """An adder's COUT and SUM nets swapped (its inputs are symmetric, so a
    swap of A, B or CIN is no fault)."""
    inst = next(i for i in ADDERS if i.sum)
    old = f".COUT({inst.out}), .SUM({inst.sum})"
    mutant = _mutant(run_dir, "swap_fa", inst, old, f".COUT({inst.sum}), .SUM({inst.out})")
    res = _simulate(mutant, run_dir / "csel" / "swap_fa")
    assert res.mismatches, f"{inst.name}: COUT/SUM swapped and no mismatch"


def test_adder_on_the_wrong_tie_is_caught(run_dir):
    """One c0 adder's CIN moved to a tie1 port: its c0 becomes a | b."""
    inst = next(i for i in ADDERS if i.out.startswith("c0_") and not i.out.startswith("c0_n"))
    one = next(p for p in NET.inputs if p.startswith("tie1_"))
    mutant = _mutant(run_dir, "wrong_tie", inst, f".CIN({inst.pins['CIN']})", f".CIN({one})")
    res = _simulate(mutant, run_dir / "csel" / "wrong_tie")
    assert res.mismatches, f"{inst.name}: CIN on {one} and no mismatch"


def test_illegal_vector_is_caught(run_dir):
    """Bit 3's ties driven the wrong way (tie0 port of its c0 adder at 1, tie1
    port of its c1 adder at 0) with a_3 = 1, b_3 = 0 and every other bit
    propagating: the adders give c0 = 1, c1 = 0 (never-happening); some output
    of that vector is X or wrong, and only of that vector, so the check is
    not blind to it."""
    by_out = {i.out: i for i in ADDERS}
    legal = csel.corner_vectors()[:4]
    full = (1 << csel.WIDTH) - 1
    case = (full, 0, 0)
    values = _values(legal + [case])
    values[-1][by_out["c0_3"].pins["CIN"]] = 1
    values[-1][by_out["c1_3"].pins["CIN"]] = 0
    res = _simulate(CASES / f"{csel.TOP}.v", run_dir / "csel" / "illegal", legal + [case], values=values)
    assert res.mismatches and {m.vector for m in res.mismatches} == {len(legal)}, res.summary()


def test_ripple_miswired_is_caught(run_dir):
    """Two chain adders' CIN and A swapped (bit 4's CIN takes ra_9, bit 9's A
    the carry into bit 4): the chain is broken, the simulation must see it."""
    lo, hi = CHAIN[4], CHAIN[9]
    text = (CASES / f"{csel.TOP}.v").read_text()
    for inst, old, new in ((lo, f".CIN({lo.pins['CIN']})", f".CIN({hi.pins['A']})"),
                           (hi, f".A({hi.pins['A']})", f".A({lo.pins['CIN']})")):
        line = next(l for l in text.splitlines() if f" {inst.name} (" in l)
        assert old in line, (old, line)
        text = text.replace(line, line.replace(old, new))
    mutant = run_dir / "csel" / "ripple_swap.v"
    mutant.parent.mkdir(parents=True, exist_ok=True)
    mutant.write_text(text)
    res = _simulate(mutant, run_dir / "csel" / "ripple_swap")
    assert res.mismatches, "chain adders 4 and 9: CIN and A swapped and no mismatch"
