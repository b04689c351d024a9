"""The sign-off block: a 32-bit conditional-carry select network, written as
structural Verilog from CS-C0, X-gates and complementary X-gates.

Inputs are the conditional carries of 32 one-bit blocks, c0[i] (carry out of
bit i with carry-in 0: a&b) and c1[i] (with carry-in 1: a|b), and the
carry-in. CS-C0's never-happens rule holds at the ports: c0[i] implies c1[i].
The outputs are the 32 carries cy<k> (into bit k, k = 1..32; cy32 is the
carry-out): c[i+1] = c0[i] | (c1[i] & c[i]), c[0] = cin.

Shape (the paper's 64-bit adder with 8-bit pre-sums, Sections III and V,
cut to 32 bits): four 8-bit sections. Inside a section, Kogge-Stone groups
give the section's conditional carries for every bit (its carries for
section carry-in 0 and 1, what the paper's pre-sum adders CS-cin0 and
CS-cin1 need); across the sections a Kogge-Stone over the section groups and
cin gives the section carries c8, c16, c24, c32; every other carry is then
selected by its section's carry-in (one carry-select cell per bit). Section 0
sees cin directly and is a plain Kogge-Stone. A node is a span of inputs: a
group (lo..hi, lo >= 0) is the pair (C0, C1) of that span and takes two cells
(one per carry-in case); a carry (lo = -1, the span includes cin) is one
signal and one cell.

Polarity. Every cell inverts. With true carries a CS-C0 gives an inverted
carry; with inverted carries an X-gate gives a true one:
C0 | (C1 & CIN) = !(nC0 & (nC1 | nCIN)), the X-gate's OAI21 with its C1 pin
on nC0, C0 on nC1, CIN on nCIN. So a node's operands must come in one
polarity. Counting a true input as 1 and an inverted one as 2, a node's
count mod 3 is 1 when the node is true and 2 when it is inverted, and 0
cannot occur: from a single rail there is no span of 3, 6, 9 ... inputs,
and with every carry wanted only the ripple can be built. Here each node is
built in the polarity its users ask for; a node used in both is built twice,
and the inputs it reaches come in both rails (ports *_n). The output
polarities are chosen by coordinate descent (fixed order, from all true) to
need the fewest nodes.

Cells. Nodes from true operands are CS-C0 (the paper's one-stage BBL carry
select); nodes from inverted operands are X-gates (the exact OAI21 above). A
node built in both polarities is a dual-rail pair, and its true-operand half
is the complementary X-gate (AOI21, G <- C0, P <- C1, CI <- carry: exactly
!(C0 | (C1 & CI))), the De Morgan complement of the X-gate on the other rail.

Load and drive, in units of one x1 input (about 3.3 fF; an x2 input is 2, an
x4 input 4; an output port 3, the spec's 0.01 pF). A signal with more than
MAX_FANOUT pins (ports count one) or more than MAX_LOAD units gets a second
driver (same inputs) that takes half its users: the spec's max_fanout is 6,
and 6 units (~20 fF) leave ~5 fF of wire under its 0.025 pF. Then drives
grow from x1, the signal with the most load per drive first, while load per
drive exceeds EFFORT and the larger cell's inputs keep every net it hangs on
within MAX_LOAD: x1 drives up to 2 units, x2 up to 4, x4 the rest.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

TOP = "csel32"
BITS = 32
SECTION = 8
PORT_LOAD = 3        # units: the spec's 0.01 pF output load ~ three x1 inputs
MAX_FANOUT = 6       # pins + ports per signal: the spec's max_fanout
MAX_LOAD = 6         # units per signal (~20 fF, ~5 fF left for wire under 0.025 pF)
EFFORT = 2           # units of load per unit of drive before a cell grows
DRIVES = (1, 2, 4)


@dataclass(frozen=True)
class Node:
    lo: int     # -1: the span includes cin (a carry)
    hi: int
    inv: bool   # the node's signals are inverted

    @property
    def carry(self) -> bool:
        return self.lo == -1

    def signals(self) -> tuple[str, ...]:
        """Net names: a carry is one net, a group two (C0, C1)."""
        n = "_n" if self.inv else ""
        if self.lo == -1 and self.hi == -1:
            return (f"cin{n}",)
        if self.carry:
            return (f"cy{self.hi + 1}{n}",)
        if self.lo == self.hi:     # a port: true rails are buses, the inverted rails scalars
            if self.inv:
                return (f"c0_n{self.hi}", f"c1_n{self.hi}")
            return (f"c0[{self.hi}]", f"c1[{self.hi}]")
        return (f"k{self.hi}_{self.lo}_c0{n}", f"k{self.hi}_{self.lo}_c1{n}")


def _ks(lo: int, hi: int, unit: int = 1) -> tuple[tuple[int, int], tuple[int, int]]:
    """Kogge-Stone: the top unit*2^k inputs (2^k < length/unit <= 2^(k+1)) and the rest."""
    n = (hi - lo + 1) // unit
    k = 1
    while 2 * k < n:
        k *= 2
    return (hi - unit * k + 1, hi), (lo, hi - unit * k)


def split(lo: int, hi: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """The two operands (high span, low span) of a node."""
    if lo == -1:
        if hi < SECTION - 1:                 # section 0: Kogge-Stone with cin
            return _ks(lo, hi)
        start = hi - hi % SECTION
        if hi % SECTION != SECTION - 1:      # carry-select by the section's carry-in
            return (start, hi), (-1, start - 1)
        # a section carry: Kogge-Stone over (cin + whole sections), cin one unit
        n = hi // SECTION + 2
        k = 1
        while 2 * k < n:
            k *= 2
        return (hi - SECTION * k + 1, hi), (-1, hi - SECTION * k)
    if lo % SECTION == 0 and (hi + 1) % SECTION == 0 and hi - lo + 1 > SECTION:
        return _ks(lo, hi, SECTION)          # whole sections
    return _ks(lo, hi)                       # inside a section


def _nodes(inv: list[bool]) -> dict[Node, tuple[Node, Node] | None]:
    """Every node the 32 carries need at the given output polarities:
    node -> (high operand, low operand), None for an input."""
    made: dict[Node, tuple[Node, Node] | None] = {}

    def need(lo: int, hi: int, v: bool) -> Node:
        node = Node(lo, hi, v)
        if node not in made:
            if lo == hi:
                made[node] = None
            else:
                (a, b), (c, d) = split(lo, hi)
                made[node] = (need(a, b, not v), need(c, d, not v))
        return node

    for i in range(BITS):
        need(-1, i, inv[i])
    return made


def _count(made: dict) -> int:
    return sum(1 if n.carry else 2 for n, ops in made.items() if ops is not None)


def output_polarity() -> list[bool]:
    """Coordinate descent in a fixed order from all outputs true."""
    inv = [False] * BITS
    best = _count(_nodes(inv))
    better = True
    while better:
        better = False
        for i in range(BITS):
            inv[i] = not inv[i]
            n = _count(_nodes(inv))
            if n < best:
                best, better = n, True
            else:
                inv[i] = not inv[i]
    return inv


@dataclass
class Instance:
    name: str
    cell: str              # csc0 / xgate / xgatec
    pins: dict[str, str]   # input pin -> net
    out: str
    drive: int = 1

    @property
    def master(self) -> str:
        return f"ovis_{self.cell}_{self.drive}"


@dataclass
class Network:
    instances: list[Instance]
    inputs: list[str]                  # scalar and bus port names
    outputs: list[str]                 # cy1..cy32, each with its polarity suffix
    buses: dict[str, tuple[int, int]] = field(default_factory=dict)   # name -> (msb, lsb)
    duplicated: list[str] = field(default_factory=list)                # signals given a second driver

    def count(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for inst in self.instances:
            out[inst.master] = out.get(inst.master, 0) + 1
        return dict(sorted(out.items()))

    def users(self) -> dict[str, list[tuple[Instance, str]]]:
        u: dict[str, list[tuple[Instance, str]]] = {}
        for inst in self.instances:
            for pin, net in inst.pins.items():
                u.setdefault(net, []).append((inst, pin))
        return u

    def load(self, net: str, users=None) -> int:
        users = users if users is not None else self.users()
        return sum(i.drive for i, _ in users.get(net, ())) + (PORT_LOAD if net in self.outputs else 0)

    def fanout(self, net: str, users=None) -> int:
        users = users if users is not None else self.users()
        return len(users.get(net, ())) + (1 if net in self.outputs else 0)


def _cells(made: dict) -> list[Instance]:
    both = {(n.lo, n.hi) for n, ops in made.items() if ops is not None and Node(n.lo, n.hi, not n.inv) in made}
    out = []
    for node, ops in sorted(made.items(), key=lambda t: (t[0].hi, t[0].lo, t[0].inv)):
        if ops is None:
            continue
        hi, lo = ops
        h0, h1 = hi.signals()
        for lo_sig, y in zip(lo.signals(), node.signals()):
            if not node.inv:      # inverted operands: X-gate, C1 pin <- nC0, C0 pin <- nC1
                out.append(Instance(f"u_{_ident(y)}", "xgate", {"C0": h1, "C1": h0, "CIN": lo_sig}, y))
            elif (node.lo, node.hi) in both:
                out.append(Instance(f"u_{_ident(y)}", "xgatec", {"G": h0, "P": h1, "CI": lo_sig}, y))
            else:
                out.append(Instance(f"u_{_ident(y)}", "csc0", {"C0": h0, "C1": h1, "CIN": lo_sig}, y))
    return out


def _split_fanout(net: Network) -> None:
    """A second driver for each signal past MAX_FANOUT or MAX_LOAD (at x1)."""
    while True:
        users = net.users()
        drivers = {i.out: i for i in net.instances}
        over = sorted(s for s in users if s in drivers and
                      (net.fanout(s, users) > MAX_FANOUT or
                       len(users[s]) + (PORT_LOAD if s in net.outputs else 0) > MAX_LOAD))
        if not over:
            return
        s = over[0]
        d = drivers[s]
        k = sum(1 for t in net.duplicated if t == s) + 1
        twin = Instance(f"{d.name}_d{k}", d.cell, dict(d.pins), f"{_ident(s)}_d{k}")
        for inst, pin in sorted(users[s], key=lambda t: t[0].name)[len(users[s]) // 2:]:
            inst.pins[pin] = twin.out
        net.instances.append(twin)
        net.duplicated.append(s)


def _size(net: Network) -> None:
    """Grow drives where load per drive is largest, within MAX_LOAD on every input net."""
    while True:
        users = net.users()
        grow = sorted((i for i in net.instances if i.drive < DRIVES[-1]
                       and net.load(i.out, users) > EFFORT * i.drive),
                      key=lambda i: (-net.load(i.out, users) / i.drive, i.name))
        for inst in grow:
            inst.drive *= 2
            if all(net.load(s, users) <= MAX_LOAD for s in inst.pins.values()):
                break
            inst.drive //= 2
        else:
            return


def build() -> Network:
    inv = output_polarity()
    made = _nodes(inv)
    outputs = [Node(-1, i, inv[i]).signals()[0] for i in range(BITS)]
    leaves = sorted((n for n, ops in made.items() if ops is None and n.hi >= 0), key=lambda n: (n.inv, n.hi))
    buses = {"c0": (BITS - 1, 0), "c1": (BITS - 1, 0)}
    true_bits = {n.hi for n in leaves if not n.inv}
    if true_bits != set(range(BITS)):
        raise ValueError(f"csel: true rails of bits {sorted(set(range(BITS)) - true_bits)} unused")
    scalars = [s for n in leaves if n.inv for s in n.signals()]
    cins = [Node(-1, -1, v).signals()[0] for v in (False, True) if Node(-1, -1, v) in made]
    net = Network(_cells(made), cins + list(buses) + scalars, outputs, buses)
    _split_fanout(net)
    _size(net)
    return net


def _ident(net: str) -> str:
    return re.sub(r"\W", "_", net)


def verilog(net: Network | None = None, top: str = TOP) -> str:
    net = net or build()
    counts = ", ".join(f"{m} {n}" for m, n in net.count().items())
    L = [f"// Generated by ovis/csel.py; do not edit (python -m ovis.csel rewrites it).",
         f"// 32-bit conditional-carry select network, 8-bit sections; {len(net.instances)} cells:",
         f"// {counts}.",
         "// Inputs: c0[i]/c1[i], the carries of bit i for carry-in 0/1 (c0[i] implies c1[i]), cin;",
         "// *_n: the same signals inverted. Outputs cy<k>[_n]: the carry into bit k (cy32 out).",
         "// Signal ports only; power pins are connected by OpenROAD's global connections.",
         f"module {top} ({', '.join(net.inputs + net.outputs)});"]
    for name in net.inputs:
        if name in net.buses:
            msb, lsb = net.buses[name]
            L.append(f"  input [{msb}:{lsb}] {name};")
        else:
            L.append(f"  input {name};")
    L += [f"  output {name};" for name in net.outputs]
    L += [f"  wire {i.out};" for i in net.instances if i.out not in net.outputs]
    for i in net.instances:
        pins = ", ".join(f".{p}({n})" for p, n in i.pins.items())
        L.append(f"  {i.master} {i.name} ({pins}, .Y({i.out}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def reference(c0: int, c1: int, cin: int) -> list[int]:
    """The 32 true carries c[1..32] for bit vectors c0, c1 (ints) and cin."""
    out, c = [], cin
    for i in range(BITS):
        c = ((c0 >> i) & 1) | (((c1 >> i) & 1) & c)
        out.append(c)
    return out


def corner_vectors() -> list[tuple[int, int, int]]:
    """(c0, c1, cin) cases that exercise the long paths: all kill / propagate /
    generate with either carry-in; one generate at each bit under propagates
    (the carry runs from it to the top); one kill at each bit in propagates
    with cin 1 (the carry stops there); the section edges."""
    full = (1 << BITS) - 1
    out = [(0, 0, 0), (0, 0, 1), (0, full, 0), (0, full, 1), (full, full, 0), (full, full, 1)]
    for b in range(BITS):
        out.append((1 << b, full, 0))                       # generate at b, propagate elsewhere
        out.append((0, full & ~(1 << b), 1))                # kill at b, propagate elsewhere
    for s in range(0, BITS, SECTION):
        sec = ((1 << SECTION) - 1) << s
        out.append((0, full & ~sec, 1))                     # a whole section kills
        out.append((1 << s, full, 0))                       # generate at a section's low bit
    return out


def legal_vectors(seed: int, count: int) -> list[tuple[int, int, int]]:
    """Random (c0, c1, cin), each bit kill / propagate / generate with equal
    chance (c0 implies c1: never C0 & !C1), fixed seed."""
    import random
    rng = random.Random(seed)
    out = []
    for _ in range(count):
        c0 = c1 = 0
        for b in range(BITS):
            k = rng.randrange(3)
            c0 |= (k == 2) << b
            c1 |= (k >= 1) << b
        out.append((c0, c1, rng.randrange(2)))
    return out


def port_values(net: Network, c0: int, c1: int, cin: int) -> dict[str, int]:
    """Every input port's value for one case (the *_n ports inverted)."""
    v = {"c0": c0, "c1": c1}
    for name in net.inputs:
        if name in ("cin", "cin_n"):
            v[name] = cin ^ (name == "cin_n")
        elif name not in v:
            m = re.fullmatch(r"(c[01])_n(\d+)", name)
            if not m:
                raise ValueError(f"csel: no rule for port {name}")
            word = c0 if m.group(1) == "c0" else c1
            v[name] = 1 - ((word >> int(m.group(2))) & 1)
    return v


def expected(net: Network, c0: int, c1: int, cin: int) -> dict[str, int]:
    ref = reference(c0, c1, cin)
    return {o: ref[k] ^ o.endswith("_n") for k, o in enumerate(net.outputs)}


CASE = Path(__file__).resolve().parents[1] / "tests" / "cases" / f"{TOP}.v"

if __name__ == "__main__":
    import sys
    dest = Path(sys.argv[1]) if len(sys.argv) > 1 else CASE
    net = build()
    dest.write_text(verilog(net))
    print(f"{dest}: {len(net.instances)} cells {net.count()}")
