"""The sign-off block add48: a 48-bit adder, written as structural Verilog
from full adders, CS-C0, X-gates and complementary X-gates.

Bits 0..15 are a ripple-carry adder of the library's full adders (_ripple):
16 adders in a CIN -> COUT chain, bit 0's CIN the port cin, each SUM a port
s_i, at x4 (a port on SUM; the mirrors keep their x1 widths, so the chain's
CIN loads are the same). Its carry-out rc16 is the carry-in of bits
16..47, a carry-select part (the previous block, add32): the conditional
carries of 32 one-bit blocks, c0 (carry out of bit i with carry-in 0: a&b)
and c1 (with carry-in 1: a|b), are each the COUT of a full adder on the
bit's operands with CIN held at 0 or at 1 (the paper's carry-select idea,
Neve et al., TVLSI 2004, Section III-A, with one-bit blocks), and the
conditional-carry select network below (csel32) turns them and the carry-in
into the 32 carries. So the 16 ripple stages are the block's critical path,
ahead of the six-level network (measured in ovis/tech/signoff.toml). The
network takes its carry-in in both polarities; the ripple's COUT is true
only, and its net is the chain's, so it drives one complementary X-gate used
as an inverter (G at 0, P at 1: Y = !CI; the library has no inverter) for the
inverted carry-in, a second one from that the true carry-in, a third the
output port c16 (the carry into bit 16: sum bit 16 = h_0 ^ c16).
In the network every one of its 62 leaves (a bit's
rail) is driven by a pair of adders, 124 (_adders; sizing copies a few). The
inverted rail needs no inverter: the full adder is self-dual,
maj(!a, !b, !c) = !maj(a, b, c), so adders on inverted operand ports with the
other CIN level give !c0 and !c1. CS-C0's never-happens rule (c0 implies c1)
holds by construction for every operand: maj(a, b, 0) <= maj(a, b, 1). The
library has no tie cell, so CIN levels are ports the testbench holds
(tie0_<k>, tie1_<k>, one CIN pin each by the load estimate, as are the
inverters' G and P); an operand port whose estimate passes the limit is
split the same way (<port>_p<k>, _split_ports), so each operand port drives
one adder pin. The adder with CIN at 0 also gives a ^ b on its SUM: one per
bit is the half-sum output h_<i> (sum bit 16 + i = h_i ^ carry into it; the
library has no XOR for it).

The network's outputs are the 32 carries cy<k> (into network bit k, bit
16 + k of the adder, k = 1..32; cy32 is the carry-out):
c[i+1] = c0[i] | (c1[i] & c[i]), c[0] = rc16, and h_0..h_31.

Shape: a Kogge-Stone tree of carry-select boxes. A node is a span of inputs:
a group (lo..hi, lo >= 0) is the pair (C0, C1) of that span, the carries of
the span for carry-in 0 and 1, and takes two cells (one per case, the
paper's CS-cin0 / CS-cin1 halves); a carry (lo = -1: the span starts at cin)
is one signal and one cell. A span splits into its top 2^k inputs
(2^k < length <= 2^(k+1)) and the rest. cin enters once, into bit 0
(c1 = c0[0] | c1[0] & cin): every other carry treats bit 0 with cin as one
input, so the carry-in nets drive a few cells, not one per tree level. A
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
input capacitance (pin_ff: the adder's from FA_PIN_FF) and its share of
wire, an output port's load, an input port's wire to the outline. First, with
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
estimate passes DOWNSIZE_FF (two fF under MAX_CAP_FF) holds its heaviest user one drive smaller until
none does. The committed netlist is checked against the routed block by
OpenSTA at both corners (tests/test_15_signoff_spec.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

TOP = "add48"
BITS = 32            # the carry-select part: bits 16..47 of the adder, network bits 0..31
RIPPLE = 16          # the ripple part: bits 0..15
WIDTH = RIPPLE + BITS
CARRY_OUT = f"rc{RIPPLE}"  # the ripple's carry-out (its last adder's COUT)
CARRY_IN = f"{CARRY_OUT}_t"  # the network's carry-in from it (inverted: rc16_n), see build
CARRY_PORT = f"c{RIPPLE}"  # the same carry as an output port
DRIVES = (1, 2, 4)
FAR = 8              # bits: a carry's low operand this far away is replaced (see _carry_low)
# Load model, fF. The views' Liberty gives 3.0-3.4 fF for an x1 input and
# 12.4-14.4 fF for an x4 one (tt and ss): 3.5 per unit of drive. Wire, from a
# least-squares fit over the nets of a routed csel32 (15 rows, OpenRCX at max
# RC): 1.4 fF per receiving pin plus 0.14 fF per bit between the net's source
# and the pin's cell (residual spread 2 fF): 1.5 and 0.15, planned MARGIN_FF
# under the spec's limit. Limits from the sign-off spec. The same fit over
# add32's 341 cell-driven nets (21 rows) gives 1.57 and 0.12: the model
# holds on average, but its spread is wider there (placement outliers up to
# 10 fF over the fit, where the adders sit between a net's cells).
# add48 (23 rows, max RC, 373 cell-driven nets) fits 1.59-1.70 and 0.13-0.18,
# and its worst nets are long spans (a carry copy two pins 12-16 bits away:
# 15 fF of wire against 2 fF by 0.15 a bit): 0.25 a bit.
PIN_FF = 3.5
WIRE_PIN_FF = 1.5
WIRE_BIT_FF = 0.25
# The full adder's pins, from its Liberty on its extracted layout
# (views/ovis__tt_025C_1v80.lib and ovis__ss_100C_1v60.lib, as characterized
# Dec 2026): the largest over x1/x2/x4 and both corners, rounded up to 0.1 fF
# (A 13.6-13.8, B 13.8-14.1, CIN 10.3-10.4). The mirrors keep their x1
# widths at every drive, so the pins hardly move with it.
# tests/test_26_csel.py reads the views' Liberty back against these.
FA_PIN_FF = {"A": 13.9, "B": 14.2, "CIN": 10.5}
# An input port's wire to the outline: the mean over add32's 168 input-port
# nets routed on 21 rows, OpenRCX at max RC (operands 4.2-4.8 fF, ties 5.3,
# cin 5.0; the longest 12-13 fF). With one receiving pin's own wire share
# (WIRE_PIN_FF) on top, a port with two adder pins (22.2 fF) passes
# MAX_CAP_FF; on the first routes such ports reached 25-29 fF.
WIRE_PORT_FF = 5.0


def pin_ff(cell: str, pin: str, drive: int) -> float:
    """Estimated input capacitance of one pin (fF)."""
    if cell == "fa":
        return FA_PIN_FF[pin]
    return PIN_FF * drive


def _spec_limits() -> tuple[int, float, float]:
    from ovis.signoff.spec import Spec
    spec = Spec.load()
    return (int(spec.get("limits.max_fanout")), spec.get("limits.max_capacitance_pf") * 1e3,
            spec.get("io.output_load_pf") * 1e3)


MAX_FANOUT, SPEC_CAP_FF, PORT_FF = _spec_limits()
# Plan each net 5 fF under the spec's limit: the wire estimate is a fit, and
# on add32 (21 rows, max RC) its outliers run 10-13 fF over it. With 3 fF the
# worst routed net reached 31 fF (an adder's output at bit 15, estimated 21);
# with 5 fF, 26.5 fF (estimated 13.7): 13 more cells.
MARGIN_FF = 5.0
MAX_CAP_FF = SPEC_CAP_FF - MARGIN_FF
# A net past this holds its heaviest user one drive smaller (_size): two more
# fF of margin than splitting, as a smaller drive costs no cell and no port
# (on add48, where the adders spread the network, nets planned at 18-20 fF
# routed at up to 26 fF; planned at 18 none passed 25).
DOWNSIZE_FF = MAX_CAP_FF - 2.0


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
            return (f"{CARRY_OUT}_n",) if self.inv else (CARRY_IN,)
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
    cell: str              # csc0 / xgate / xgatec / fa
    pins: dict[str, str]   # input pin -> net
    out: str               # Y; a full adder's COUT
    bit: int = 0           # the node's top bit: where along the carry chain it works
    drive: int = 1
    sum: str | None = None  # a full adder's SUM net (None: left open)

    @property
    def outputs(self) -> dict[str, str]:
        if self.cell != "fa":
            return {"Y": self.out}
        return {"COUT": self.out, "SUM": self.sum or ""}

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
    sums: list[str] = field(default_factory=list)      # half-sum output ports h<i> (full adders' SUM)
    ripple: list[str] = field(default_factory=list)    # the ripple's output ports: s_0..s_15, then c16
    port_bits: dict[str, int] = field(default_factory=dict)   # tie port -> the bit it sits at
    tight: list[str] = field(default_factory=list)     # single-pin input ports past MAX_CAP_FF by the estimate
    chain: list[str] = field(default_factory=list)     # the ripple's nets: operands, carries, sums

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
        pins = sum(pin_ff(i.cell, p, i.drive) + WIRE_PIN_FF + WIRE_BIT_FF * abs(i.bit - src)
                   for i, p in users.get(net, ()))
        return pins + self._port_ff(net)

    def _port_ff(self, net: str) -> float:
        """An output port's load and its wire; an input port's wire to the outline."""
        if net in self.outputs or net in self.sums or net in self.ripple:
            return PORT_FF + WIRE_PIN_FF
        return WIRE_PORT_FF if net in self.inputs else 0.0

    def bit_of(self, net: str) -> int:
        for i in self.instances:
            if i.out == net or i.sum == net:
                return i.bit
        if net in self.port_bits:
            return self.port_bits[net]
        m = re.search(r"(\d+)\]?$", net)             # a port: c0[7], c1_n7; cin is bit 0
        return int(m.group(1)) if m else 0

    def fanout(self, net: str, users=None) -> int:
        users = users if users is not None else self.users()
        return len(users.get(net, ())) + (1 if net in self.outputs or net in self.sums or net in self.ripple
                                          else 0)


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
    return (sum(pin_ff(i.cell, p, 1) + WIRE_PIN_FF + WIRE_BIT_FF * abs(i.bit - src)
                for i, p in users.get(s, ()))
            + net._port_ff(s))


def _copy(net: Network, s: str, depth: int = 0) -> str | None:
    """A new net with the same signal as s: a copy of s's driver whose inputs
    hang on nets with room for one more x1 input, copying further up where a
    net has none; a port without room gets a further port of its signal
    (<port>_p<k>, the flops outside drive each). None when that fails (the
    caller undoes what was added)."""
    drivers = {i.out: i for i in net.instances}
    d = drivers.get(s)
    if d is None and s in net.inputs and s not in TIES:
        base = re.sub(r"_p\d+$", "", s)
        k = 1
        while f"{base}_p{k}" in net.inputs:
            k += 1
        net.inputs.append(f"{base}_p{k}")
        net.port_bits[f"{base}_p{k}"] = net.bit_of(s)
        return f"{base}_p{k}"
    if d is None or depth > BITS or s in net.chain:
        return None     # a copy of a chain adder would load the chain
    pins = {}
    for pin, t in d.pins.items():
        extra = pin_ff(d.cell, pin, 1) + WIRE_PIN_FF + WIRE_BIT_FF * abs(d.bit - net.bit_of(t))
        if t in TIES or _x1_load(net, t, net.users()) + extra <= MAX_CAP_FF:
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
            count, dup, ports = len(net.instances), len(net.duplicated), len(net.inputs)
            new = _copy(net, out)
            if new is None:
                del net.instances[count:]
                del net.duplicated[dup:]
                del net.inputs[ports:]
                continue
            for inst, pin in users[out]:
                inst.pins[pin] = new
    stuck: set[str] = set(TIES)      # named and spread over ports by _ties, after sizing
    while True:
        users = net.users()
        # a net with one receiving pin cannot be split (the ripple's own nets stay
        # as they are: a copy of a chain adder would load the chain)
        over = sorted(n for n in users if n not in stuck and len(users[n]) > 1 and n not in net.chain and
                      (net.fanout(n, users) > MAX_FANOUT or _x1_load(net, n, users) > MAX_CAP_FF))
        if not over:
            return
        n = over[0]
        pins = sorted(users[n], key=lambda u: (u[0].name, u[1]))
        count, dup, ports = len(net.instances), len(net.duplicated), len(net.inputs)
        new = _copy(net, n)
        if new is None:
            del net.instances[count:]
            del net.duplicated[dup:]
            del net.inputs[ports:]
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
    is x4, and so is a full adder that drives a half-sum port (its SUM
    inverter scales with the drive); a cell inside the tree, adders too,
    takes its drive from its fanout (x1 up to two users, x2 three, x4 more).
    A net whose estimated load passes DOWNSIZE_FF holds its heaviest user one
    drive smaller, until none does. The tie placeholders are not nets yet
    (_ties spreads them over ports within the limits)."""
    _split(net)
    ceiling: dict[str, int] = {}
    for _ in range(len(DRIVES) * len(net.instances) + 1):
        users = net.users()
        for inst in net.instances:
            if ((inst.out in net.outputs and not users.get(inst.out)) or inst.sum in net.sums + net.ripple
                    or inst.out in net.ripple):
                want = DRIVES[-1]
            else:
                want = _drive_for(len(users.get(inst.out, ())))
            inst.drive = min(want, ceiling.get(inst.name, DRIVES[-1]))
        over = sorted(n for n in users if n not in TIES and net.load(n, users) > DOWNSIZE_FF
                      and any(u[0].drive > DRIVES[0] and u[0].cell != "fa" for u in users[n]))
        if not over:
            # nets still past the estimate with x1 users only: _split found no room to copy.
            # One receiving pin on an input port (an adder's 14 fF and the port's
            # wire) is beyond the netlist's reach: tight, left to the floorplan.
            past = sorted(n for n in users if n not in TIES and net.load(n, users) > MAX_CAP_FF)
            net.tight = [n for n in past if n in net.inputs and len(users[n]) == 1]
            net.over = [n for n in past if n not in net.tight]
            _output_cells(net)
            return
        cand = [u[0] for u in users[over[0]] if u[0].drive > DRIVES[0]]
        heavy = max(cand, key=lambda i: (i.drive, i.name))
        ceiling[heavy.name] = DRIVES[DRIVES.index(heavy.drive) - 1]
    raise ValueError("csel: sizing did not settle")


def _adders(leaves: list[Node]) -> tuple[list[Instance], list[str], list[str]]:
    """Two full adders per leaf (a bit's rail): the bit's conditional carries
    from its operands with CIN held at 0 and at 1. True rail:
    c0 = maj(a, b, 0) = a & b, c1 = maj(a, b, 1) = a | b. Inverted rail, from
    the inverted operands: the adder is self-dual, so maj(!a, !b, 1) = !(a & b)
    = !c0 and maj(!a, !b, 0) = !(a | b) = !c1. c0 implies c1 on both rails
    whatever the operands: CS-C0's never-happening input cannot arise. The SUM
    of the adder with CIN at 0 is a ^ b on either rail (!a ^ !b = a ^ b): the
    bit's half-sum, one per bit (the true rail's where it has one); the other
    SUM stays open. CIN is a placeholder tie net until _ties names the ports.
    Returns (adders, operand ports, half-sum ports)."""
    adders, ports, sums = [], [], {}
    for n in sorted(leaves, key=lambda n: (n.inv, n.hi)):
        i = n.hi
        x, y = (f"an_{i}", f"bn_{i}") if n.inv else (f"a_{i}", f"b_{i}")
        ports += [x, y]
        c0, c1 = (f"c0_n{i}", f"c1_n{i}") if n.inv else (f"c0_{i}", f"c1_{i}")
        zero = Instance(f"u_fa_{c1 if n.inv else c0}", "fa", {"A": x, "B": y, "CIN": "tie0"},
                        c1 if n.inv else c0, i)
        one = Instance(f"u_fa_{c0 if n.inv else c1}", "fa", {"A": x, "B": y, "CIN": "tie1"},
                       c0 if n.inv else c1, i)
        if i not in sums:
            zero.sum = sums[i] = f"h_{i}"
        adders += [zero, one]
    missing = set(range(BITS)) - set(sums)
    if missing:
        raise ValueError(f"csel: no adder for bits {sorted(missing)}")
    return adders, ports, [sums[i] for i in range(BITS)]


TIES = ("tie0", "tie1")


def _ties(net: Network) -> None:
    """Name the tie ports: the testbench holds tie0_<k> at 0 and tie1_<k> at 1
    (the library has no tie cell). Adders in bit order share a port while its
    estimated load stays within MAX_CAP_FF and its fanout within MAX_FANOUT.
    An input port's net also runs to the outline (WIRE_PORT_FF). Two CIN
    pins a port: three (25.7 fF) pass the estimate, and measured 26-30 fF
    with three on the first route."""
    for tie in TIES:
        users = sorted(((i, p) for i in net.instances for p, n in i.pins.items() if n == tie),
                       key=lambda u: (u[0].bit, u[0].name, u[1]))
        group: list[Instance] = []
        groups = [group]
        for inst in users:
            trial = group + [inst]
            load = WIRE_PORT_FF + sum(pin_ff(u.cell, p, u.drive) + WIRE_PIN_FF
                                      + WIRE_BIT_FF * abs(u.bit - trial[0][0].bit) for u, p in trial)
            if group and (len(trial) > MAX_FANOUT or load > MAX_CAP_FF):
                group = [inst]
                groups.append(group)
            else:
                group.append(inst)
        for k, g in enumerate(groups):
            port = f"{tie}_{k}"
            net.inputs.append(port)
            net.port_bits[port] = g[0][0].bit
            for inst, pin in g:
                inst.pins[pin] = port


def _split_ports(net: Network) -> None:
    """An input port whose estimated load passes MAX_CAP_FF shares its pins,
    in bit order, with further ports of the same signal (<port>_p<k>): the
    flops outside drive each. Before sizing, so that the network's copies
    find the room they did with one port a signal."""
    users = net.users()
    for port in list(net.inputs):
        pins = sorted(users.get(port, ()), key=lambda u: (u[0].bit, u[0].name, u[1]))
        src = net.bit_of(port)
        groups, load = [[]], WIRE_PORT_FF
        for inst, pin in pins:
            extra = pin_ff(inst.cell, pin, 1) + WIRE_PIN_FF + WIRE_BIT_FF * abs(inst.bit - src)
            if groups[-1] and load + extra > MAX_CAP_FF:
                groups.append([])
                load = WIRE_PORT_FF
            groups[-1].append((inst, pin))
            load += extra
        at = net.inputs.index(port)
        for k, group in enumerate(groups[1:], 1):
            copy = f"{port}_p{k}"
            net.inputs.insert(at + k, copy)
            net.port_bits[copy] = src
            for inst, pin in group:
                inst.pins[pin] = copy


def _ripple() -> tuple[list[Instance], list[str], list[str], dict[str, int]]:
    """The 16-bit ripple-carry adder: adder i on ra_i, rb_i and the carry into
    bit i (cin at bit 0), COUT the carry into bit i + 1 (rc<i+1>; the last one
    is CARRY_OUT, the network's carry-in), SUM s_i. Its bits sit below the
    network's bit 0 (bit i - 16) for the wire estimate. Returns (adders,
    input ports, output ports, port bits)."""
    adders, ports, bits = [], ["cin"], {"cin": -RIPPLE}
    for i in range(RIPPLE):
        cin = "cin" if i == 0 else f"rc{i}"
        cout = f"rc{i + 1}"
        adders.append(Instance(f"u_rfa_{i}", "fa", {"A": f"ra_{i}", "B": f"rb_{i}", "CIN": cin}, cout,
                               i - RIPPLE, sum=f"s_{i}"))
        ports += [f"ra_{i}", f"rb_{i}"]
        bits.update({f"ra_{i}": i - RIPPLE, f"rb_{i}": i - RIPPLE})
    return adders, ports, [f"s_{i}" for i in range(RIPPLE)] + [CARRY_PORT], bits


def build() -> Network:
    inv = output_polarity()
    made = _nodes(inv)
    outputs = [Node(-1, i, inv[i]).signals()[0] for i in range(BITS)]
    leaves = [n for n, ops in made.items() if ops is None and n.hi >= 0]
    cins = [Node(-1, -1, v).signals()[0] for v in (False, True) if Node(-1, -1, v) in made]
    cells = _cells(made)
    # the leaves are the adders' outputs now: wires c0_<i>, c1_<i>, c0_n<i>, c1_n<i>
    for inst in cells:
        inst.pins = {p: re.sub(r"^(c[01])\[(\d+)\]$", r"\1_\2", n) for p, n in inst.pins.items()}
    if not set(cins) <= {CARRY_IN, f"{CARRY_OUT}_n"}:
        raise ValueError(f"csel: the network wants carry-ins {cins}")
    adders, operands, sums = _adders(leaves)
    chain, rports, routs, rbits = _ripple()
    # The ripple's COUT is true only and its net is the chain's (its adder cannot
    # be copied, so the net has no room for the network's users and their
    # copies): it drives one complementary X-gate used as an inverter (G at 0,
    # P at 1: Y = !CI; the library has no inverter), which gives the network's
    # inverted carry-in; a second inverter from that the true one, a third the
    # c16 port. These nets are the network's own: sizing and copies treat them
    # like any other.
    inv = lambda name, ci: Instance(f"u_{name}", "xgatec", {"G": "tie0", "P": "tie1", "CI": ci}, name, -1)
    inverters = [inv(f"{CARRY_OUT}_n", CARRY_OUT), inv(CARRY_IN, f"{CARRY_OUT}_n"),
                 inv(CARRY_PORT, f"{CARRY_OUT}_n")]
    net = Network(chain + inverters + adders + cells, rports + operands, outputs, sums=sums, ripple=routs,
                  port_bits=rbits)
    net.chain = rports + [i.out for i in chain] + [i.sum for i in chain]
    _split_ports(net)
    _size(net)
    _ties(net)
    return net


def _ident(net: str) -> str:
    return re.sub(r"\W", "_", net)


def verilog(net: Network | None = None, top: str = TOP) -> str:
    net = net or build()
    counts = ", ".join(f"{m} {n}" for m, n in net.count().items())
    outs = net.ripple + net.outputs + net.sums
    L = [f"// Generated by ovis/csel.py; do not edit (python -m ovis.csel rewrites it).",
         f"// 48-bit adder: a 16-bit ripple-carry adder of full adders (bits 0..15) whose carry-out",
         f"// c16 is the carry-in of a 32-bit carry-select part (bits 16..47: full adders give each",
         f"// bit's conditional carries, a conditional-carry select network the carries); {len(net.instances)} cells:",
         f"// {counts}.",
         "// Inputs: cin the carry-in, ra_<i>/rb_<i> operand bits i = 0..15; a_<i>/b_<i> operand bits",
         "// 16 + i, an_<i>/bn_<i> the same inverted (bits whose inverted rail the network uses);",
         "// tie0_<k>/tie1_<k> held at 0/1; <port>_p<k>: a further port of the same signal (each",
         "// port's load within the limits).",
         "// Outputs: s_<i> sum bit i (i = 0..15), c16 the carry into bit 16, cy<k>[_n] the carry into",
         "// bit 16 + k (cy32 out), h_<i> = a_i ^ b_i (sum bit 16 + i = h_i ^ carry into it).",
         "// Signal ports only; power pins are connected by OpenROAD's global connections.",
         f"module {top} ({', '.join(net.inputs + outs)});"]
    L += [f"  input {name};" for name in net.inputs]
    L += [f"  output {name};" for name in outs]
    L += [f"  wire {i.out};" for i in net.instances if i.out not in net.outputs + net.ripple]
    for i in net.instances:
        pins = ", ".join(f".{p}({n})" for p, n in list(i.pins.items()) + list(i.outputs.items()))
        L.append(f"  {i.master} {i.name} ({pins});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def reference(a: int, b: int, cin: int) -> list[int]:
    """The WIDTH carries c[1..48] of a + b + cin (48-bit operands)."""
    out, c = [], cin
    for i in range(WIDTH):
        x, y = (a >> i) & 1, (b >> i) & 1
        c = (x & y) | ((x | y) & c)
        out.append(c)
    return out


def corner_vectors() -> list[tuple[int, int, int]]:
    """48-bit (a, b, cin) cases that exercise the long paths: all kill /
    propagate / generate with either carry-in (propagate everywhere with cin
    1: the carry runs through all 48 bits, the 16 ripple stages and the
    network); one generate at each bit under propagates (the carry runs from
    it to the top); one kill at each bit in propagates with cin 1 (the carry
    stops there); a kill at each Kogge-Stone span edge of the network (every
    2^k bits above bit 16). Each case twice: propagating bits as a=1, b=0
    and as a=0, b=1."""
    full = (1 << WIDTH) - 1
    kgp = [(0, 0, 0), (0, 0, 1), (0, full, 0), (0, full, 1), (full, full, 0), (full, full, 1)]
    for b in range(WIDTH):
        kgp.append((1 << b, full, 0))                       # generate at b, propagate elsewhere
        kgp.append((0, full & ~(1 << b), 1))                # kill at b, propagate elsewhere
    for k in (2, 4, 8, 16):
        for s in range(0, BITS, k):
            span = ((1 << k) - 1) << (RIPPLE + s)
            kgp.append((0, full & ~span, 1))                # a whole aligned span kills
    # generate bits are c0 (both operands 1), propagate bits c1 & !c0 (one operand 1)
    return [(c1, c0, cin) for c0, c1, cin in kgp] + [(c0, c1, cin) for c0, c1, cin in kgp]


def legal_vectors(seed: int, count: int) -> list[tuple[int, int, int]]:
    """Random 48-bit (a, b, cin), each bit kill / propagate / generate with
    equal chance, a propagate as a=1 or b=1 with equal chance; fixed seed.
    Every operand pair is legal: c0 implies c1 by construction (_adders)."""
    import random
    rng = random.Random(seed)
    out = []
    for _ in range(count):
        a = b = 0
        for bit in range(WIDTH):
            k = rng.randrange(3)
            if k == 2:
                a |= 1 << bit
                b |= 1 << bit
            elif k == 1:
                if rng.randrange(2):
                    a |= 1 << bit
                else:
                    b |= 1 << bit
        out.append((a, b, rng.randrange(2)))
    return out


def port_values(net: Network, a: int, b: int, cin: int) -> dict[str, int]:
    """Every input port's value for one 48-bit case (ra/rb bits 0..15, a/b
    and the inverted an/bn bits 16..47, ties at their level)."""
    v = {}
    for port in net.inputs:
        name = re.sub(r"_p\d+$", "", port)      # a port's further copies carry its value
        if name == "cin":
            v[port] = cin
            continue
        m = re.fullmatch(r"r([ab])_(\d+)", name)
        if m:
            v[port] = ((a if m.group(1) == "a" else b) >> int(m.group(2))) & 1
            continue
        m = re.fullmatch(r"(a|b|an|bn)_(\d+)", name)
        if m:
            word = a if m.group(1)[0] == "a" else b
            v[port] = ((word >> (RIPPLE + int(m.group(2)))) & 1) ^ (len(m.group(1)) == 2)
            continue
        m = re.fullmatch(r"tie([01])_\d+", name)
        if not m:
            raise ValueError(f"csel: no rule for port {port}")
        v[port] = int(m.group(1))
    return v


def expected(net: Network, a: int, b: int, cin: int) -> dict[str, int]:
    """The ripple's sum bits and c16; the network's carries in their port's
    polarity (cy<k>: the carry into bit 16 + k); the half-sums a ^ b of bits
    16..47."""
    ref = reference(a, b, cin)
    total = a + b + cin
    out = {f"s_{i}": (total >> i) & 1 for i in range(RIPPLE)}
    out[CARRY_PORT] = ref[RIPPLE - 1]
    out.update({o: ref[RIPPLE + k] ^ o.endswith("_n") for k, o in enumerate(net.outputs)})
    out.update({h: ((a ^ b) >> (RIPPLE + int(h.split("_")[1]))) & 1 for h in net.sums})
    return out


CASE = Path(__file__).resolve().parents[1] / "tests" / "cases" / f"{TOP}.v"

if __name__ == "__main__":
    import sys
    dest = Path(sys.argv[1]) if len(sys.argv) > 1 else CASE
    net = build()
    dest.write_text(verilog(net))
    print(f"{dest}: {len(net.instances)} cells {net.count()}")
