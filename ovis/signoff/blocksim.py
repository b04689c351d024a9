"""A block's structural netlist simulated with Icarus Verilog against
expected outputs, on the cells' own Verilog models (views/ovis.v).

Each vector is applied to every input at once and the outputs are sampled
one period later (the models carry their specify delays, so the period must
exceed the block's depth times a cell delay). A vector fails when any output
differs from the expected bit or is X or Z (the CS-C0 model drives X on its
never-happening input). vvp's exit code is not a verdict: the testbench
prints one line per vector and a closing line, and all are parsed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ovis.signoff.tools import ToolFailed, run

PERIOD_NS = 10.0   # far above six cell delays of ~0.2 ns


@dataclass
class Mismatch:
    vector: int
    output: str
    want: int
    got: str     # '0', '1', 'x' or 'z'


@dataclass
class SimResult:
    vectors: int
    mismatches: list[Mismatch]
    unknown: int          # outputs sampled as X or Z
    log: Path

    def summary(self, limit: int = 5) -> str:
        first = "; ".join(f"vector {m.vector} {m.output}: want {m.want} got {m.got}"
                          for m in self.mismatches[:limit])
        return (f"{len(self.mismatches)} mismatches ({self.unknown} X/Z) over {self.vectors} vectors"
                + (f": {first}" if first else "") + f" (see {self.log})")


def _port_decl(name: str, width: int, kind: str) -> str:
    return f"    {kind} {'[%d:0] ' % (width - 1) if width > 1 else ''}{name};"


def simulate(netlist: Path, models: Path, top: str, inputs: dict[str, int], outputs: list[str],
             vectors: list[dict[str, int]], expected: list[dict[str, int]], workdir: Path,
             period_ns: float = PERIOD_NS) -> SimResult:
    """inputs: port -> width; vectors: port -> value (an int, bit i = port[i]);
    expected: output port -> 0/1, one dict per vector."""
    if len(vectors) != len(expected) or not vectors:
        raise ValueError(f"blocksim: {len(vectors)} vectors against {len(expected)} expected rows")
    for need in (netlist, models):
        if not Path(need).is_file():
            raise ToolFailed(f"blocksim: cannot read {need}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for old in ("tb.vvp", "vvp.log"):
        (workdir / old).unlink(missing_ok=True)
    order = list(inputs)
    total = sum(inputs.values())
    # One memory word per vector: the inputs concatenated in `order`, first port highest.
    words = []
    for v in vectors:
        missing = set(order) - set(v)
        if missing:
            raise ValueError(f"blocksim: vector {len(words)} has no value for {sorted(missing)}")
        word = 0
        for name in order:
            word = (word << inputs[name]) | (v[name] & ((1 << inputs[name]) - 1))
        words.append(f"{word:0{(total + 3) // 4}x}")
    (workdir / "vectors.hex").write_text("\n".join(words) + "\n")
    concat = ", ".join(order)
    outs = ", ".join(outputs)
    tb = ["`timescale 1ns / 1ps", "module ovis_blocksim_tb;",
          *[_port_decl(n, w, "reg") for n, w in inputs.items()],
          *[_port_decl(n, 1, "wire") for n in outputs],
          f"    reg [{total - 1}:0] mem [0:{len(vectors) - 1}];",
          "    integer k;",
          f"    {top} dut ({', '.join(f'.{p}({p})' for p in order + outputs)});",
          "    initial begin",
          '        $readmemh("vectors.hex", mem);',
          f"        for (k = 0; k < {len(vectors)}; k = k + 1) begin",
          f"            {{{concat}}} = mem[k];",
          f"            #{period_ns:g} $display(\"OVIS_V %0d %b\", k, {{{outs}}});",
          "        end",
          '        $display("OVIS_DONE");',
          "        $finish;",
          "    end",
          "endmodule", ""]
    (workdir / "tb.v").write_text("\n".join(tb))
    text = run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v",
                str(Path(netlist).resolve()), str(Path(models).resolve())], workdir, "iverilog.log")
    if not (workdir / "tb.vvp").exists() or re.search(r"error|warning", text, re.I):
        raise ToolFailed(f"blocksim: iverilog: {text.strip()[:500]} (see {workdir / 'iverilog.log'})")
    text = run(["vvp", "-n", "tb.vvp"], workdir, "vvp.log")
    log = workdir / "vvp.log"
    if "OVIS_DONE" not in text:
        raise ToolFailed(f"blocksim: vvp did not finish; see {log}")
    got = {int(k): bits for k, bits in re.findall(r"^OVIS_V (\d+) (\S+)$", text, re.M)}
    if sorted(got) != list(range(len(vectors))):
        raise ToolFailed(f"blocksim: {len(got)} of {len(vectors)} vectors reported; see {log}")
    mism, unknown = [], 0
    for k, want in enumerate(expected):
        bits = got[k].lower()
        if len(bits) != len(outputs):
            raise ToolFailed(f"blocksim: vector {k} printed {len(bits)} bits for {len(outputs)} outputs")
        for name, b in zip(outputs, bits):
            if b in "xz":
                unknown += 1
            if b != str(want[name]):
                mism.append(Mismatch(k, name, want[name], b))
    return SimResult(len(vectors), mism, unknown, log)
