"""Magic: full-style DRC, LVS extraction and RC extraction of a GDS cell."""
from __future__ import annotations

import re
from pathlib import Path

from ovis.kit import kit
from ovis.stream import fault
from ovis.signoff.results import DrcResult
from ovis.signoff.tools import ToolFailed, run

# Inputs go in through the environment: Magic's own options sit in $argv.
# The prelude proves the top cell came from the GDS: `load` of an unknown
# name silently creates an empty cell (or pulls a kit .mag of that name from
# Magic's search path) and DRC then reports 0.
_PRELUDE = r"""
set gds $env(OVIS_GDS)
set top $env(OVIS_TOP)
if {![file readable $gds]} { puts "OVIS_ERROR: cannot read $gds"; quit -noprompt }
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "OVIS_ERROR: cell $top is not in $gds (cells: [cellname list allcells])"
    quit -noprompt
}
load $top
# Without a selection `drc check` and extraction see nothing.
select top cell
if {[box width] <= 0 || [box height] <= 0} {
    puts "OVIS_ERROR: cell $top loaded empty"
    quit -noprompt
}
"""

_DRC = _PRELUDE + r"""
# The default style is the fast subset; full is the sign-off set.
drc style drc(full)
drc euclidean on
drc check
drc catchup
# `drc count total` only prints; `drc list count total` returns the number.
set n [drc list count total]
if {$n eq ""} { set n 0 }
puts "OVIS_COUNT: $n"
set um [cif scale out]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        set c {}
        foreach v $b { lappend c [format %.3f [expr {$v * $um}]] }
        puts "OVIS_ITEM\t$why\t[join $c { }]"
    }
}
puts "OVIS_DONE"
quit -noprompt
"""

_FLATTEN = r"""
# Block LVS may run on a flat copy. `-nolabels` would drop the ports.
flatten ovis_flat_tmp
load ovis_flat_tmp
cellname delete $top
cellname rename ovis_flat_tmp $top
load $top
select top cell
"""

_LVS = r"""
extract all
ext2spice lvs
ext2spice -o $env(OVIS_OUT)
puts "OVIS_DONE"
quit -noprompt
"""

_RC = r"""
extract do capacitance
extract do coupling
extract do resistance
extract do adjust
extract all
extresist tolerance 1
extresist all
ext2spice extresist on
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $env(OVIS_OUT)
puts "OVIS_DONE"
quit -noprompt
"""

_ITEM = re.compile(r"^OVIS_ITEM\t(.*)\t(\S+) (\S+) (\S+) (\S+)$", re.M)
# Magic moves off-grid input onto its grid and only says so in the log
# ("CIF file read warning: Input off lambda grid by 2/5; snapped to grid.",
# or "...; grid redefined."): DRC and extraction then see other geometry
# than was drawn.
_OFF_GRID = re.compile(r"^.*(off lambda grid|snapped to grid|grid redefined).*$", re.M | re.I)
_READING = re.compile(r'^Reading "([^"]+)"\.$', re.M)
# Magic's GDS reader reports what it could not read and reads on: a stream
# cut short ("Unexpected EOF."), a record it did not expect, a layer it has
# no type for, a structure placed but never defined (read as an empty cell).
# The indented line after some of them is part of the message.
_READ_ERROR = re.compile(r"^(Error while reading cell .*(?:\n[ \t]+\S.*)*"
                         r"|Cell .* is used but not defined.*"
                         r"|Cannot open .* to read GDS-II stream input.*"
                         r"|Don't know how to read GDS-II.*"
                         r"|Cannot read GDS.*)$", re.M)


def read_errors(text: str) -> list[str]:
    """Magic's GDS read errors in a log, each on one line."""
    return [" ".join(m.group(0).split()) for m in _READ_ERROR.finditer(text)]


def off_grid(text: str) -> str | None:
    """The first log line where Magic snapped input, with the cell it was reading."""
    hit = _OFF_GRID.search(text)
    if hit is None:
        return None
    cells = _READING.findall(text, 0, hit.start())
    cell = cells[-1] if cells else "?"
    return f"cell {cell}: {hit.group(0).strip()}"


def _magic(script: str, gds: Path, top: str, workdir: Path, name: str, out: str = "") -> str:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    env = {"OVIS_GDS": str(Path(gds).resolve()), "OVIS_TOP": top, "OVIS_OUT": out}
    # cwd is the output folder so .ext and spice land there (no `extract path`).
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit().magicrc), tcl.name],
               workdir, f"{name}.log", env=env)
    # What Magic could not read decides before anything it then did: a cell
    # cut off may still load, check and extract, only smaller.
    said, broken = read_errors(text), fault(gds)
    if said or broken:
        parts = [f"Magic: {said[0]}" + (f" (+{len(said) - 1} more)" if len(said) > 1 else "")] if said else []
        parts += [f"stream: {broken}"] if broken else []
        raise ToolFailed(f"magic {name}: {Path(gds).resolve()} does not read cleanly: {'; '.join(parts)}")
    err = re.search(r"^OVIS_ERROR: (.*)$", text, re.M)
    if err:
        raise ToolFailed(f"magic {name}: {err.group(1)}")
    snapped = off_grid(text)
    if snapped:
        raise ToolFailed(f"magic {name}: off-grid input in {gds}, {snapped}")
    if "OVIS_DONE" not in text:
        raise ToolFailed(f"magic {name}: script did not finish, see {workdir / (name + '.log')}")
    return text


def drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    text = _magic(_DRC, gds, top, workdir, "magic_drc")
    count = int(re.search(r"^OVIS_COUNT: (\d+)", text, re.M).group(1))
    items = [(m.group(1), tuple(float(m.group(i)) for i in range(2, 6)))
             for m in _ITEM.finditer(text)]
    # The total counts error regions, listall gives boxes; never let a
    # non-empty list hide behind a 0.
    if count == 0 and items:
        count = len(items)
    return DrcResult(count, items, Path(workdir).resolve() / "magic_drc.log")


def extract_lvs(gds: Path, top: str, workdir: Path, flatten: bool = False) -> Path:
    """Device netlist for LVS: subckt `top`, X-devices with full model names."""
    out = Path(workdir).resolve() / f"{top}.lvs.spice"
    out.unlink(missing_ok=True)
    _magic(_PRELUDE + (_FLATTEN if flatten else "") + _LVS, gds, top, workdir,
           "magic_extract_lvs", out.name)
    if not out.exists():
        raise ToolFailed(f"magic extract_lvs: {out} was not written")
    return out


def extract_rc(gds: Path, top: str, workdir: Path) -> Path:
    """Netlist with extracted R and C (extresist) for simulation."""
    out = Path(workdir).resolve() / f"{top}.rc.spice"
    out.unlink(missing_ok=True)
    _magic(_PRELUDE + _RC, gds, top, workdir, "magic_extract_rc", out.name)
    if not out.exists():
        raise ToolFailed(f"magic extract_rc: {out} was not written")
    out.write_text(canonical_capacitors(out.read_text()))
    return out


_CAP_LINE = re.compile(r"^C\d+ (\S+) (\S+) (\S+)$")


def canonical_capacitors(text: str) -> str:
    """The netlist with each run of capacitor lines sorted by nodes and
    value and numbered again in that order, each value in fF rounded to the
    aF. Magic writes the coupling capacitors in an order that changes from
    run to run (the same set each time), and sums some of them in an order
    that moves their last digit (0.03787f, then 0.03788f); ngspice's results
    follow both in the last digits, and the committed reports quote them to
    those digits."""
    lines = text.split("\n")
    out, run = [], []

    def value(v: str) -> str:
        if v.endswith("f"):
            try:
                return f"{round(float(v[:-1]), 3):.3f}f"
            except ValueError:
                return v
        return v

    def flush():
        for k, m in enumerate(sorted(run, key=lambda m: (m.group(1), m.group(2), value(m.group(3))))):
            out.append(f"C{len(caps) + k} {m.group(1)} {m.group(2)} {value(m.group(3))}")
        caps.extend(run)
        run.clear()

    caps: list = []
    for line in lines:
        m = _CAP_LINE.match(line)
        if m:
            run.append(m)
            continue
        flush()
        out.append(line)
    flush()
    return "\n".join(out)
