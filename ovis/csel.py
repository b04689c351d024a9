"""The sign-off block: a 32-bit conditional-carry select network, written as
structural Verilog from CS-C0, X-gates and complementary X-gates.

Inputs are the conditional carries of 32 one-bit blocks, c0 (carry out of
bit i with carry-in 0: a&b) and c1 (with carry-in 1: a|b), and the carry-in.
CS-C0's never-happens rule holds at the ports: c0 implies c1. The outputs are
the 32 carries cy<k> (into bit k, k = 1..32; cy32 is the carry-out):
c[i+1] = c0[i] | (c1[i] & c[i]), c[0] = cin.

Shape: a Kogge-Stone tree of carry-select boxes. A node is a span of inputs:
a group (lo..hi, lo >= 0) is the pair (C0, C1) of that span, the carries of
the span for carry-in 0 and 1, and takes two cells (one per case, the
paper's CS-cin0 / CS-cin1 halves); a carry (lo = -1: the span starts at cin)
is one signal and one cell. A span splits into its top 2^k inputs
(2^k < length <= 2^(k+1)) and the rest. cin enters once, into bit 0
(c1 = c0[0] | c1[0] & cin): every other carry treats bit 0 with cin as one
input, so the carry-in port drives two cells, not one per tree level. A
carry whose Kogge-Stone low operand (the carry it selects on) lies FAR or
more bits below takes the nearest carry that keeps its Kogge-Stone depth
instead (depth 6 throughout): the low carries then feed fewer and nearer
users. Routed, the plain tree kept two to four nets (its longest spans) past
the spec's max_capacitance whatever the floorplan; this one none.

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

Load and drive, estimated in fF (see the constants): each receiving pin's
input capacitance and its share of wire, an output port's load. First, with
every cell at x1: a carry that leaves the block and also feeds the tree
leaves the tree to a copy of its driver, so a port and its wire to the
outline never share a net with the tree; then a signal past the spec's
max_fanout or past MAX_CAP_FF gives half its users to a copy of its driver
(inputs on nets with room, copied further up where a net has none). Output
drivers from inverted carries take turns over the three cells within each
drive (all three give the true carry from inverted ones, see
_output_cells). Drives: an
output driver is x4 (a port and its wire alone); a cell in the tree takes
its drive from its fanout, x1 up to two users, x2 three, x4 more. A net whose
estimate passes MAX_CAP_FF holds its heaviest user one drive smaller until
none does. The committed netlist is checked against the routed block by
OpenSTA at both corners (tests/test_15_signoff_spec.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

TOP = "csel32"
BITS = 32
DRIVES = (1, 2, 4)
FAR = 8              # bits: a carry's low operand this far away is replaced (see _carry_low)
# Load model, fF. The views' Liberty gives 3.0-3.4 fF for an x1 input and
# 12.4-14.4 fF for an x4 one (tt and ss): 3.5 per unit of drive. Wire, from a
# least-squares fit over the nets of a routed csel32 (15 rows, OpenRCX at max
# RC): 1.4 fF per receiving pin plus 0.14 fF per bit between the net's source
# and the pin's cell (residual spread 2 fF): 1.5 and 0.15, and a 3 fF margin
# under the spec's limit. Limits from the sign-off spec.
PIN_FF = 3.5
WIRE_PIN_FF = 1.5
WIRE_BIT_FF = 0.15


def _spec_limits() -> tuple[int, float, float]:
    from ovis.signoff.spec import Spec
    spec = Spec.load()
    return (int(spec.get("limits.max_fanout")), spec.get("limits.max_capacitance_pf") * 1e3,
            spec.get("io.output_load_pf") * 1e3)


MAX_FANOUT, SPEC_CAP_FF, PORT_FF = _spec_limits()
MARGIN_FF = 3.0      # the wire estimate is a fit: plan each net 3 fF under the spec's limit
MAX_CAP_FF = SPEC_CAP_FF - MARGIN_FF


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


def _top(lo: int, hi: int) -> int:
    """Kogge-Stone: the top 2^k inputs of a span (2^k < length <= 2^(k+1))."""
    n = hi - max(lo, 0) + 1
    k = 1
    while 2 * k < n:
        k *= 2
    return k


@cache
def _group_depth(lo: int, hi: int) -> int:
    if lo == hi:
        return 0
    k = _top(lo, hi)
    return 1 + max(_group_depth(hi - k + 1, hi), _group_depth(lo, hi - k))


@cache
def _ks_carry_depth(hi: int) -> int:
    if hi <= 0:
        return hi + 1                      # cin: 0, cy1: 1
    k = _top(-1, hi)
    return 1 + max(_group_depth(hi - k + 1, hi), _ks_carry_depth(hi - k))


@cache
def _carry_low(hi: int) -> int:
    """The top bit of a carry's low operand (the carry it selects on). Kogge-Stone,
    except that a low carry FAR or more bits below is replaced by the nearest
    one that keeps the carry's Kogge-Stone depth: the wire to it is shorter and
    the low carries feed fewer, nearer users."""
    j = hi - _top(-1, hi)
    if hi - j < FAR:
        return j
    depth = _ks_carry_depth(hi)
    for near in range(hi - 1, j, -1):
        if 1 + max(_group_depth(near + 1, hi), _carry_depth(near)) <= depth:
            return near
    return j


@cache
def _carry_depth(hi: int) -> int:
    if hi <= 0:
        return hi + 1
    j = _carry_low(hi)
    return 1 + max(_group_depth(j + 1, hi), _carry_depth(j))


def split(lo: int, hi: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """The two operands (high span, low span) of a node. cin sits inside bit 0
    (the span -1..0 is bit 0 and cin: the carry cy1); groups split Kogge-Stone
    fashion; carries as _carry_low says."""
    if (lo, hi) == (-1, 0):
        return (0, 0), (-1, -1)
    if lo == -1:
        j = _carry_low(hi)
        return (j + 1, hi), (-1, j)
    k = _top(lo, hi)
    return (hi - k + 1, hi), (lo, hi - k)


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
    bit: int = 0           # the node's top bit: where along the carry chain it works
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
    over: list[str] = field(default_factory=list)      # past MAX_CAP_FF by the estimate, x1 users only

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

    def load(self, net: str, users=None) -> float:
        """Estimated capacitance (fF): receiving pins, their wire (per pin and
        per bit between the net's source and the pin's cell), an output port."""
        users = users if users is not None else self.users()
        src = self.bit_of(net)
        pins = sum(PIN_FF * i.drive + WIRE_PIN_FF + WIRE_BIT_FF * abs(i.bit - src)
                   for i, _ in users.get(net, ()))
        return pins + (PORT_FF + WIRE_PIN_FF if net in self.outputs else 0.0)

    def bit_of(self, net: str) -> int:
        for i in self.instances:
            if i.out == net:
                return i.bit
        m = re.search(r"(\d+)\]?$", net)             # a port: c0[7], c1_n7; cin is bit 0
        return int(m.group(1)) if m else 0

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
                out.append(Instance(f"u_{_ident(y)}", "xgate", {"C0": h1, "C1": h0, "CIN": lo_sig}, y, node.hi))
            elif (node.lo, node.hi) in both:
                out.append(Instance(f"u_{_ident(y)}", "xgatec", {"G": h0, "P": h1, "CI": lo_sig}, y, node.hi))
            else:
                out.append(Instance(f"u_{_ident(y)}", "csc0", {"C0": h0, "C1": h1, "CIN": lo_sig}, y, node.hi))
    return out


def _drive_for(fanout: float) -> int:
    """x1 for up to two users, x2 for three, x4 beyond."""
    return 1 if fanout <= 2 else 2 if fanout <= 3 else 4


def _x1_load(net: Network, s: str, users) -> float:
    """A net's estimated load with every user at x1."""
    src = net.bit_of(s)
    return (sum(PIN_FF + WIRE_PIN_FF + WIRE_BIT_FF * abs(i.bit - src) for i, _ in users.get(s, ()))
            + (PORT_FF + WIRE_PIN_FF if s in net.outputs else 0.0))


def _copy(net: Network, s: str, depth: int = 0) -> str | None:
    """A new net with the same signal as s: a copy of s's driver whose inputs
    hang on nets with room for one more x1 input, copying further up where a
    net has none. None when that reaches a port without room (the caller
    undoes what was added)."""
    drivers = {i.out: i for i in net.instances}
    d = drivers.get(s)
    if d is None or depth > BITS:
        return None
    pins = {}
    for pin, t in d.pins.items():
        extra = PIN_FF + WIRE_PIN_FF + WIRE_BIT_FF * abs(d.bit - net.bit_of(t))
        if _x1_load(net, t, net.users()) + extra <= MAX_CAP_FF:
            pins[pin] = t
        else:
            t2 = _copy(net, t, depth + 1)
            if t2 is None:
                return None
            pins[pin] = t2
    k = 1 + sum(1 for t in net.duplicated if t == s)
    copy = Instance(f"{d.name}_d{k}", d.cell, pins, f"{_ident(s)}_d{k}", d.bit)
    net.instances.append(copy)
    net.duplicated.append(s)
    return copy.out


def _split(net: Network) -> None:
    """With every cell x1: a carry that is an output and also feeds the tree
    leaves the tree to a copy of its driver (the port and its wire to the
    outline stay off the tree's long nets); then a signal past the spec's
    max_fanout or past MAX_CAP_FF gives half its users to a copy (_copy)."""
    for out in net.outputs:
        users = net.users()
        if users.get(out):
            count, dup = len(net.instances), len(net.duplicated)
            new = _copy(net, out)
            if new is None:
                del net.instances[count:]
                del net.duplicated[dup:]
                continue
            for inst, pin in users[out]:
                inst.pins[pin] = new
    stuck: set[str] = set()
    while True:
        users = net.users()
        over = sorted(n for n in users if n not in stuck and
                      (net.fanout(n, users) > MAX_FANOUT or _x1_load(net, n, users) > MAX_CAP_FF))
        if not over:
            return
        n = over[0]
        pins = sorted(users[n], key=lambda u: (u[0].name, u[1]))
        count, dup = len(net.instances), len(net.duplicated)
        new = _copy(net, n)
        if new is None:
            del net.instances[count:]
            del net.duplicated[dup:]
            stuck.add(n)
            continue
        for inst, pin in pins[len(pins) // 2:]:
            inst.pins[pin] = new


ROTATION = ("xgate", "csc0", "xgatec")


def _output_cells(net: Network) -> None:
    """Output drivers from inverted carries take turns over the three cells,
    in order of bit within each drive: from inverted carries all three give
    the true carry, the X-gate exactly (its OAI21), CS-C0 and the
    complementary X-gate on legal vectors (with C0/G <- nC1, C1/P <- nC0,
    CIN/CI <- n-carry they compute C1 & (C0 | CIN); CS-C0's never-happening
    pins C0 & !C1 are then !C1 & C0, which legal carries never give). Their
    inputs load the same (the views' pin capacitances agree within 10%)."""
    users = net.users()
    drivers = sorted((i for i in net.instances if i.out in net.outputs and not users.get(i.out)
                      and i.cell == "xgate"), key=lambda i: (i.drive, i.bit))
    for d in DRIVES:
        group = [i for i in drivers if i.drive == d]
        for k, inst in enumerate(group):
            cell = ROTATION[k % len(ROTATION)]
            nc1, nc0, lo = inst.pins["C0"], inst.pins["C1"], inst.pins["CIN"]
            inst.cell = cell
            inst.pins = ({"C0": nc1, "C1": nc0, "CIN": lo} if cell != "xgatec"
                         else {"G": nc1, "P": nc0, "CI": lo})


def _size(net: Network) -> None:
    """Drives. An output driver (a port and its wire alone, after _split)
    is x4; a cell inside the tree takes its drive from its fanout (x1 up to
    two users, x2 three, x4 more). A net whose estimated load passes
    MAX_CAP_FF holds its heaviest user one drive smaller, until none does."""
    _split(net)
    ceiling: dict[str, int] = {}
    for _ in range(len(DRIVES) * len(net.instances) + 1):
        users = net.users()
        for inst in net.instances:
            if inst.out in net.outputs and not users.get(inst.out):
                want = DRIVES[-1]
            else:
                want = _drive_for(len(users.get(inst.out, ())))
            inst.drive = min(want, ceiling.get(inst.name, DRIVES[-1]))
        over = sorted(n for n in users if net.load(n, users) > MAX_CAP_FF
                      and any(u[0].drive > DRIVES[0] for u in users[n]))
        if not over:
            # nets still past the estimate with x1 users only: _split found no room to copy
            net.over = sorted(n for n in users if net.load(n, users) > MAX_CAP_FF)
            _output_cells(net)
            return
        cand = [u[0] for u in users[over[0]] if u[0].drive > DRIVES[0]]
        heavy = max(cand, key=lambda i: (i.drive, i.name))
        ceiling[heavy.name] = DRIVES[DRIVES.index(heavy.drive) - 1]
    raise ValueError("csel: sizing did not settle")


def build() -> Network:
    inv = output_polarity()
    made = _nodes(inv)
    outputs = [Node(-1, i, inv[i]).signals()[0] for i in range(BITS)]
    leaves = sorted((n for n, ops in made.items() if ops is None and n.hi >= 0), key=lambda n: (n.inv, n.hi))
    # The true rails are buses c0[31:0], c1[31:0] when every bit is used, else scalars c0_<i>.
    true_bits = {n.hi for n in leaves if not n.inv}
    full = true_bits == set(range(BITS))
    buses = {"c0": (BITS - 1, 0), "c1": (BITS - 1, 0)} if full else {}
    scalars = [] if full else [s.replace("[", "_").rstrip("]") for n in leaves if not n.inv for s in n.signals()]
    scalars += [s for n in leaves if n.inv for s in n.signals()]
    cins = [Node(-1, -1, v).signals()[0] for v in (False, True) if Node(-1, -1, v) in made]
    cells = _cells(made)
    if not full:
        for inst in cells:
            inst.pins = {p: re.sub(r"^(c[01])\[(\d+)\]$", r"\1_\2", n) for p, n in inst.pins.items()}
    net = Network(cells, cins + list(buses) + scalars, outputs, buses)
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
    with cin 1 (the carry stops there); a kill or generate at each Kogge-Stone
    span edge (every 2^k bits)."""
    full = (1 << BITS) - 1
    out = [(0, 0, 0), (0, 0, 1), (0, full, 0), (0, full, 1), (full, full, 0), (full, full, 1)]
    for b in range(BITS):
        out.append((1 << b, full, 0))                       # generate at b, propagate elsewhere
        out.append((0, full & ~(1 << b), 1))                # kill at b, propagate elsewhere
    for k in (2, 4, 8, 16):
        for s in range(0, BITS, k):
            span = ((1 << k) - 1) << s
            out.append((0, full & ~span, 1))                # a whole aligned span kills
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
    v = {}
    for name in net.inputs:
        if name in ("cin", "cin_n"):
            v[name] = cin ^ (name == "cin_n")
        elif name in ("c0", "c1"):
            v[name] = c0 if name == "c0" else c1
        else:
            m = re.fullmatch(r"(c[01])_(n?)(\d+)", name)
            if not m:
                raise ValueError(f"csel: no rule for port {name}")
            word = c0 if m.group(1) == "c0" else c1
            v[name] = ((word >> int(m.group(3))) & 1) ^ (m.group(2) == "n")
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
