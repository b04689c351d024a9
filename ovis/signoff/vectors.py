"""Sign-off step (d): the extracted netlist and the Verilog model agree on
every legal vector and every transition between two legal vectors.

The sequence is an Eulerian circuit of the complete directed graph on the
legal vectors: each ordered pair (a, b), a != b, is one step, so every
transition the cell can see in use is applied exactly once, and no illegal
vector is ever applied (all inputs switch together).

The Verilog model alone is also run on every input vector, legal or not
(`model_findings`): on a never-happening vector it must give X, as the
datasheets and the README say; elsewhere the function.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from ovis.characterize import LOADS, SLEWS, SLEW_HIGH_PCT, SLEW_LOW_PCT, dut
from ovis.description import Cell
from ovis.signoff.ngspice import corner, model_header, simulate
from ovis.signoff.tools import ToolFailed, run

# A realistic environment: the hd tables' middle slew and middle load.
SLEW_NS = SLEWS[len(SLEWS) // 2]
LOAD_PF = LOADS[len(LOADS) // 2]
PERIOD_NS = 2.0
SAMPLE_AT = 0.9          # fraction of the period: Y has settled, inputs not yet moved


class VectorMismatch(AssertionError):
    pass


def euler_sequence(cell: Cell) -> list[dict[str, int]]:
    """Closed walk over all legal vectors using every ordered pair once
    (Hierholzer, smallest-index edge first, so always the same walk)."""
    vs = cell.vectors()
    n = len(vs)
    if n == 1:
        return vs[:]
    todo = {i: [j for j in range(n) if j != i] for i in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    assert len(walk) == n * (n - 1) + 1
    return [vs[i] for i in walk]


def _level(v: float, vdd: float) -> str:
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "X"


def spice_outputs(cell: Cell, drive: int, netlist: Path, seq: list[dict[str, int]], corner_name: str, workdir: Path,
                  load_pf: float = LOAD_PF, slew_ns: float = SLEW_NS, period_ns: float = PERIOD_NS) -> list[str]:
    """The outputs sampled near the end of each period of one transient of
    `netlist`: one string a period, a level per output in `cell.outputs`
    order, each output loaded with `load_pf`."""
    c = corner(corner_name)
    sub, ports = dut(netlist, cell, drive)
    nets = {p: p.lower() for p in (*cell.inputs, *cell.outputs)}
    nets.update({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"})
    ramp = slew_ns / (SLEW_HIGH_PCT - SLEW_LOW_PCT) * 100.0
    lines = [f"* OVIS vector test {cell.name} at {c.name}", model_header(c.name),
             f'.include "{Path(netlist).resolve()}"', f"vpwr vpwr 0 {c.vdd:g}",
             "xdut " + " ".join(nets[p] for p in ports) + f" {sub}",
             *(f"cload{k} {nets[o]} 0 {load_pf:g}p" for k, o in enumerate(cell.outputs))]
    for pin in cell.inputs:
        pts = [f"0 {seq[0][pin] * c.vdd:g}"]
        for k in range(1, len(seq)):
            if seq[k][pin] != seq[k - 1][pin]:
                t = k * period_ns
                pts += [f"{t:.6g}n {seq[k - 1][pin] * c.vdd:g}", f"{t + ramp:.6g}n {seq[k][pin] * c.vdd:g}"]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pts)})")
    stop = len(seq) * period_ns
    lines.append(f".tran 10p {stop:.6g}n 0 50p")
    for k in range(len(seq)):
        for m, o in enumerate(cell.outputs):
            lines.append(f".meas tran y{k}_{m} find v({nets[o]}) at={(k + SAMPLE_AT) * period_ns:.6g}n")
    lines += [".end", ""]
    r = simulate("\n".join(lines), workdir, f"vectors_{c.name}")
    return ["".join(_level(r[f"y{k}_{m}"], c.vdd) for m in range(len(cell.outputs))) for k in range(len(seq))]


def verilog_outputs(cell: Cell, drive: int, verilog: Path, seq: list[dict[str, int]], workdir: Path,
                    period_ns: float = PERIOD_NS) -> list[str]:
    """The outputs of the Verilog model (with its specify delays) at the
    same sample times, as spice_outputs gives them."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    regs = ", ".join(cell.inputs)
    conns = ", ".join(f".{p}({p})" for p in (*cell.outputs, *cell.inputs))
    outs = ", ".join(cell.outputs)
    body = []
    for k, v in enumerate(seq):
        body.append("        " + " ".join(f"{p} = 1'b{v[p]};" for p in cell.inputs))
        body.append(f"        #{SAMPLE_AT * period_ns:g} $display(\"OVIS_Y %0d %b\", {k}, {{{outs}}});")
        body.append(f"        #{(1 - SAMPLE_AT) * period_ns:g};")
    tb = "\n".join(["`timescale 1ns / 1ps", "module ovis_tb;", f"    reg {regs};", f"    wire {outs};",
                    f"    {cell.lib_name(drive)} dut ({conns});", "    initial begin", *body,
                    "        $display(\"OVIS_DONE\");", "        $finish;", "    end", "endmodule", ""])
    (workdir / "tb.v").write_text(tb)
    text = run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())],
               workdir, "iverilog.log")
    if not (workdir / "tb.vvp").exists() or "error" in text.lower():
        raise ToolFailed(f"iverilog: {text.strip()[:500]}")
    text = run(["vvp", "-n", "tb.vvp"], workdir, "vvp.log")
    if "OVIS_DONE" not in text:
        raise ToolFailed(f"vvp did not finish, see {workdir / 'vvp.log'}")
    got = {int(k): y.upper() for k, y in re.findall(r"^OVIS_Y (\d+) (\S+)$", text, re.M)}
    return [got[k] for k in range(len(seq))]


def every_vector(cell: Cell) -> list[dict[str, int]]:
    """Every input vector, legal or not, in binary order of `cell.inputs`."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def model_expected(cell: Cell, v: dict[str, int]) -> str:
    """What the model must give on `v`, a level per output: X on a
    never-happening vector (both networks conduct), else the function."""
    if not cell.legal(v):
        return "X" * len(cell.outputs)
    return "".join(str(cell.evaluate(v, o)) for o in cell.outputs)


def model_findings(cell: Cell, drive: int, verilog: Path, workdir: Path) -> tuple[int, list[str]]:
    """The Verilog model of `cell` at `drive` on every input vector, legal
    or not (Icarus Verilog, specify delays on): (vectors applied, one line
    per vector where an output is not what `model_expected` says, naming
    the cell, the vector, what the model gave and what it must give)."""
    seq = every_vector(cell)
    got = verilog_outputs(cell, drive, verilog, seq, workdir)
    name = cell.lib_name(drive)
    outs = ", ".join(cell.outputs)
    bad = [f"{name}: {' '.join(f'{p}={v[p]}' for p in cell.inputs)}: model gives {outs} = {g}, "
           f"must give {model_expected(cell, v)}"
           + ("" if cell.legal(v) else f" (never-happening: {', '.join(cell.never)})")
           for v, g in zip(seq, got) if g != model_expected(cell, v)]
    return len(seq), bad


def vector_test(cell: Cell, drive: int, netlist: Path, verilog: Path, corner_name: str, workdir: Path,
                load_pf: float = LOAD_PF) -> int:
    """Run the walk through SPICE and Verilog; raise on the first vector
    where SPICE, Verilog and the function disagree. Returns vectors checked."""
    seq = euler_sequence(cell)
    workdir = Path(workdir)
    spice = spice_outputs(cell, drive, netlist, seq, corner_name, workdir / f"spice_{corner_name}", load_pf)
    vlog = verilog_outputs(cell, drive, verilog, seq, workdir / "verilog")
    for k, v in enumerate(seq):
        want = "".join(str(cell.evaluate(v, o)) for o in cell.outputs)
        if not (spice[k] == vlog[k] == want):
            prev = f" after {seq[k - 1]}" if k else ""
            raise VectorMismatch(f"{cell.lib_name(drive)} at {corner_name}: vector {k} {v}{prev}: "
                                 f"function {want}, spice {spice[k]}, verilog {vlog[k]} "
                                 f"({', '.join(cell.outputs)})")
    return len(seq)
