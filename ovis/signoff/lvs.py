"""Netgen LVS of a Magic-extracted netlist against the reference netlist.

netgen pairs ports by name, never by position: a `.subckt` line with two
ports swapped still matches. A netlist that instantiates the cell by
position from the hand CDL would be wired wrong, so a cell's LVS also
compares the reference's `.subckt` line with the cell's port order
(`lvs(..., ports=...)`), position by position, and keeps netgen's verdict
beside it.

The extraction's `.subckt` line is Magic's: it lists the ports in the order
the pin labels come in the GDS stream, which a lossless read and write of
the file may change (KLayout writes labels layer by layer). Its order says
nothing of the layout, so only its set of ports is held to the cell's:
every port there, no other. Every deck that instantiates an extracted cell
wires each port by its name.
"""
from __future__ import annotations

import json
import re
from collections.abc import Sequence
from pathlib import Path

from ovis.kit import kit
from ovis.signoff.results import LvsResult
from ovis.signoff.tools import run

MATCH = "Circuits match uniquely."
_PR = "sky130_fd_pr__"
# A kit CDL transistor line: M<name> d g s b <short model> params
_CDL_MOS = re.compile(r"^M(\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)((?:n|p)fet_\S+)", re.M | re.I)


def cdl_to_spice(cdl: Path, out: Path) -> Path:
    """Rewrite a kit CDL so netgen can compare it with Magic's netlist.

    Trap: the kit CDL draws transistors as M-devices with short model names
    (`nfet_01v8`); Magic writes X-instances of `sky130_fd_pr__nfet_01v8`.
    netgen never pairs the two, even with the kit setup. Renaming to
    X + full model name makes the kit CDL usable as an LVS reference.
    """
    text = Path(cdl).read_text()
    Path(out).write_text(_CDL_MOS.sub(lambda m: f"XM{m.group(1)}{_PR}{m.group(2)}", text))
    return Path(out)


def _q(p: Path | str) -> str:
    # Tcl braces keep paths with spaces or brackets literal.
    return "{" + str(p) + "}"


def _script(layout_spice: Path, layout_top: str, ref_spice: list[Path], ref_top: str,
            ref_verilog: Path | None, report: Path) -> str:
    lines = [f"set lay [readnet spice {_q(layout_spice)}]"]
    if ref_verilog is not None:
        # Routed block: the verilog holds the instances, the CDL files the
        # cells; both must go into the same netlist (the id from readnet).
        lines.append(f"set ref [readnet verilog {_q(ref_verilog)}]")
        rest = ref_spice
    else:
        lines.append(f"set ref [readnet spice {_q(ref_spice[0])}]")
        rest = ref_spice[1:]
    lines += [f"readnet spice {_q(p)} $ref" for p in rest]
    lines.append(f'lvs "$lay {{{layout_top}}}" "$ref {{{ref_top}}}" '
                 f"{_q(kit().netgen_setup)} {_q(report)} -json")
    return "\n".join(lines) + "\n"


def _last_final(text: str) -> str | None:
    # netgen prints a "Final result:" per sub-circuit, and "match uniquely"
    # for sub-cells even when the top fails: only the last one judges.
    lines = text.splitlines()
    hits = [i for i, l in enumerate(lines) if l.startswith("Final result:")]
    if not hits:
        return None
    i = hits[-1]
    verdict = lines[i][len("Final result:"):].strip()
    while not verdict and i + 1 < len(lines):
        i += 1
        verdict = lines[i].strip()
    return verdict


def _json_reasons(path: Path) -> list[str]:
    if not path.exists():
        return [f"netgen wrote no JSON report ({path.name})"]
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        return [f"netgen JSON report unreadable: {e}"]
    if not data:
        return ["netgen JSON report is empty"]
    last = data[-1]
    reasons = []
    for key in ("badnets", "badelements", "properties"):
        v = last.get(key)
        if v:
            reasons.append(f"{key}: {len(v)} group(s) in the top-level comparison")
    pins = last.get("pins") or [[], []]
    unmatched = [f"{a}<->{b}" for a, b in zip(*pins) if "(no matching pin)" in (a, b)] if len(pins) == 2 else []
    if unmatched:
        reasons.append("pins without partner: " + ", ".join(unmatched))
    dev = last.get("devices")
    if dev and len(dev) == 2 and sorted(map(tuple, dev[0])) != sorted(map(tuple, dev[1])):
        reasons.append(f"device counts differ: layout {dev[0]} vs reference {dev[1]}")
        short = {n for n, _ in dev[1]} & {n.removeprefix(_PR) for n, _ in dev[0] if n.startswith(_PR)}
        if short:
            reasons.append(f"reference uses the kit CDL's short model names ({', '.join(sorted(short))}): "
                           "convert it with cdl_to_spice()")
    nets = last.get("nets")
    if nets and len(nets) == 2 and nets[0] != nets[1]:
        reasons.append(f"net counts differ: layout {nets[0]} vs reference {nets[1]}")
    return reasons


def subckt_ports(netlist: Path, name: str) -> list[str] | None:
    """Ports of `.subckt name` in `netlist` in the order its line gives
    them (continuation lines joined), or None when it has no such subckt."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    return None


def port_order(cell: str, want: Sequence[str], got: Sequence[str], what: str) -> str | None:
    """One line naming the cell, both orders and the first position where
    `got` (the ports of `what`) leaves `want`; None when they are equal."""
    want, got = list(want), list(got)
    if got == want:
        return None
    k = next((i for i, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
    have = got[k] if k < len(got) else "nothing"
    need = want[k] if k < len(want) else "nothing"
    return (f"port order: {cell}: {what} lists {' '.join(got)}, the cell's port order is "
            f"{' '.join(want)}; position {k + 1} holds {have}, not {need}")


def port_set(cell: str, want: Sequence[str], got: Sequence[str], what: str) -> str | None:
    """One line naming the cell and the ports `what` lacks or has besides
    the cell's (order aside); None when it has exactly the cell's ports."""
    lack = [p for p in want if p not in got]
    extra = [p for p in got if p not in want]
    dup = sorted({p for p in got if list(got).count(p) > 1})
    if not (lack or extra or dup):
        return None
    parts = ([f"lacks {' '.join(lack)}"] if lack else []) + ([f"has besides {' '.join(extra)}"] if extra else []) \
        + ([f"repeats {' '.join(dup)}"] if dup else [])
    return (f"ports: {cell}: {what} lists {' '.join(got)}; against the cell's ports {' '.join(want)} it "
            + ", ".join(parts))


def _port_reasons(layout_spice: Path, layout_top: str, ref_spice: list[Path], ref_top: str,
                  ports: Sequence[str]) -> list[str]:
    reasons = []
    got = subckt_ports(layout_spice, layout_top)
    if got is None:
        reasons.append(f"ports: {layout_top}: the extraction {Path(layout_spice).name} has no .subckt {layout_top}")
    else:
        reasons.append(port_set(layout_top, ports, got, f"the extraction ({Path(layout_spice).name})"))
    refs = [(p, subckt_ports(p, ref_top)) for p in ref_spice]
    refs = [(p, r) for p, r in refs if r is not None]
    if not refs:
        reasons.append(f"port order: {ref_top}: no reference netlist has a .subckt {ref_top}")
    for p, r in refs[:1]:
        reasons.append(port_order(ref_top, ports, r, f"the reference's .subckt line ({Path(p).name})"))
    return [r for r in reasons if r]


def lvs(layout_spice: Path, layout_top: str, ref_spice: list[Path], ref_top: str,
        workdir: Path, ref_verilog: Path | None = None, ports: Sequence[str] | None = None) -> LvsResult:
    """netgen's verdict; with `ports` (a cell's port order) also the
    reference's `.subckt` line, position by position, and the extraction's
    ports as a set (module doc)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    inputs = [Path(layout_spice), *map(Path, ref_spice)] + ([Path(ref_verilog)] if ref_verilog else [])
    report = workdir / f"{layout_top}.lvs.txt"
    report_json = report.with_suffix(".json")
    for old in (report, report_json):
        old.unlink(missing_ok=True)
    missing = [str(p) for p in inputs if not p.exists()]
    if not ref_spice and ref_verilog is None:
        return LvsResult(False, ["no reference netlist given"], report)
    if missing:
        return LvsResult(False, [f"missing input {m}" for m in missing], report)

    script = workdir / "netgen_lvs.tcl"
    script.write_text(_script(Path(layout_spice).resolve(), layout_top,
                              [Path(p).resolve() for p in ref_spice], ref_top,
                              Path(ref_verilog).resolve() if ref_verilog else None, report))
    log = run(["netgen", "-batch", "source", str(script)], workdir, "netgen_lvs.log")

    reasons: list[str] = []
    text = report.read_text(errors="replace") if report.exists() else ""
    if not text:
        reasons.append(f"netgen wrote no report; log tail: {' | '.join(log.strip().splitlines()[-3:])}")
    else:
        verdict = _last_final(text)
        if verdict is None:
            reasons.append("no 'Final result:' line in the report")
        elif verdict != MATCH:
            reasons.append(f"final result: {verdict}")
        if "Property errors were found." in text:
            reasons.append("property errors were found (W/L or other parameters differ)")
        if "(no matching pin)" in text:
            reasons.append("a pin has no matching pin")
        reasons += _json_reasons(report_json)
    if ports is None and ref_verilog is None:
        # a cell's LVS without its port order would pass a .subckt line with
        # two ports swapped (netgen pairs by name): not a verdict to give
        reasons.append(f"port order: {layout_top}: no port order given for the cell's LVS")
    elif ports is not None:
        reasons += _port_reasons(Path(layout_spice), layout_top, [Path(p) for p in ref_spice], ref_top, ports)
    # Keep the reasons distinct but in order.
    reasons = list(dict.fromkeys(reasons))
    return LvsResult(not reasons, reasons, report)
