"""Routed DEF -> GDS: ORFS's def2stream.py under `klayout -zz`, with our cells.

The platform's sky130hd.lyt names a single `merged.lef`; a copy of it, made in
the work folder (never in the repository), lists the kit's hd tech LEF and
our cell LEF instead. def2stream prints success lines but its exit code is not
a verdict: both lines must be present.

The routed top cell carries its I/O pins (DEF PINS) on datatype 16 only. Magic
reads the pin layer as metal, KLayout's DRC deck does not: `drc_gds` is a
separate copy with the top cell's metal pin shapes also on datatype 20.

With `second_cuts` (the default) every met1-met2 connection the router left
with one cut gets a second one where the metal has room (ovis.signoff.vias);
both GDS files carry them, and `vias` says what was added and what was not.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ovis.kit import kit
from ovis.stream import read_layout
from ovis.signoff import vias as via_step
from ovis.signoff.tools import ToolFailed, run

OK_LINES = ("All LEF cells have matching GDS/OAS cells", "No orphan cells")
# li1, met1..met5: pin datatype 16 -> drawing 20 (top cell only).
_METALS = (67, 68, 69, 70, 71, 72)


@dataclass
class MergeResult:
    gds: Path        # for Magic DRC / extraction
    drc_gds: Path    # for KLayout DRC: top-level pins also on drawing
    log: Path
    vias: "via_step.Doubled | None" = None   # second cuts added / listed


def _flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def write_lyt(workdir: Path, lefs: list[Path]) -> Path:
    src = _flow_home() / "platforms" / "sky130hd" / "sky130hd.lyt"
    text = src.read_text()
    entries = "".join(f"<lef-files>{Path(l).resolve()}</lef-files>" for l in lefs)
    new, n = re.subn(r"<lef-files>[^<]*</lef-files>", entries, text, count=1)
    if n != 1:
        raise ToolFailed(f"merge: no <lef-files> entry in {src}")
    # The base path of the original points into the platform; ours are absolute.
    new = re.sub(r"<base-path>[^<]*</base-path>", f"<base-path>{workdir}</base-path>", new)
    out = workdir / "ovis_merge.lyt"
    out.write_text(new)
    return out


def pins_to_drawing(gds: Path, top: str, out: Path) -> Path:
    layout = read_layout(gds, "merge")
    cell = layout.cell(top)
    if cell is None:
        raise ToolFailed(f"merge: cell {top} not in {gds}")
    for layer in _METALS:
        pin = layout.find_layer(layer, 16)
        if pin is None:
            continue
        draw = layout.layer(layer, 20)
        cell.shapes(draw).insert(cell.shapes(pin))
    layout.write(str(out))
    return out


def merge(def_file: Path, top: str, lef: Path, cell_gds: Path, workdir: Path,
          second_cuts: bool = True) -> MergeResult:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for need in (def_file, lef, cell_gds):
        if not Path(need).is_file():
            raise ToolFailed(f"merge: cannot read {need}")
    lyt = write_lyt(workdir, [kit().hd_tlef, Path(lef)])
    out = workdir / f"{top}.gds"
    out.unlink(missing_ok=True)
    text = run(["klayout", "-zz",
                "-rd", f"design_name={top}",
                "-rd", f"in_def={Path(def_file).resolve()}",
                "-rd", f"in_files={Path(cell_gds).resolve()}",
                "-rd", "seal_file=",
                "-rd", f"out_file={out}",
                "-rd", f"tech_file={lyt}",
                "-rd", "layer_map=",
                "-r", str(_flow_home() / "util" / "def2stream.py")],
               workdir, "merge.log")
    log = workdir / "merge.log"
    missing = [l for l in OK_LINES if l not in text]
    # KLayout's DEF reader only warns about what it drops (a via it does not
    # know is left out, its cuts and metal with it): a warning is a failure.
    if missing or "[ERROR]" in text or re.search(r"^Warning", text, re.M) or not out.exists():
        errs = [l for l in text.splitlines() if "ERROR" in l or l.startswith("Warning")][:5]
        raise ToolFailed(f"merge: missing {missing}, errors {errs}; see {log}")
    doubled = None
    if second_cuts:
        doubled = via_step.double(out, top, def_file, out)
    drc_gds = pins_to_drawing(out, top, workdir / f"{top}.drc.gds")
    return MergeResult(out, drc_gds, log, doubled)
