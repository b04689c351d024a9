"""Build the library: cells, views and reports, from the descriptions.

Everything is made under the build folder first; only when every step has
succeeded are the small views (LEF, Liberty, Verilog) and short reports
copied into the repository, so a failing build leaves nothing half-written.
"""
from __future__ import annotations

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .characterize import characterize
from .description import Cell, all_cells
from .generator import Built, build, write_gds
from .rules import Rules
from .signoff import magic
from .signoff.audit import audit
from .signoff.ngspice import corners
from .views import lef
from .views.liberty import read_liberty, write_liberty
from .views.verilog import write_verilog

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "views"
REPORTS = REPO / "reports"
CDL = REPO / "cdl"
LIB_GDS = "ovis.gds"
LEF_NAME = "ovis.lef"
VERILOG_CORNER = "tt_025C_1v80"   # the corner whose delays the Verilog specify blocks carry


def cells() -> list[tuple[Cell, int, Built]]:
    return [(c, d, build(c.name, d)) for c in all_cells() for d in c.drives]


def logic_cells() -> list[tuple[Cell, int, Built]]:
    return [t for t in cells() if t[0].kind == "bbl"]


def cdl_files() -> list[Path]:
    return [CDL / f"{b.name}.cdl" for _, _, b in cells()]


def write_cells_gds(out: Path) -> Path:
    path = out / "gds" / LIB_GDS
    write_gds([b for _, _, b in cells()], path)
    return path


def lef_text() -> str:
    entries = [(b, c.kind, c.inputs, (c.output,) if c.output else ()) for c, _, b in cells()]
    return lef.library(entries, Rules())


def contact_report(gds: Path) -> str:
    lines = ["# Contact report", "",
             "Nodes that could get only one contact (generator) or that have one (audit of the GDS).",
             "Rules each cell meets only at the kit minimum are listed too.", ""]
    for c, d, b in cells():
        a = audit(gds, b.name)
        lines.append(f"## {b.name}")
        lines.append(f"- nodes audited: {a.nodes}")
        lines.append(f"- single contacts: {', '.join(b.singles + a.singles) or 'none'}")
        lines.append(f"- uncontacted nodes: {', '.join(a.errors) or 'none'}")
        lines.append(f"- rules at minimum: {', '.join(b.at_minimum) or 'none'}")
        lines.append("")
    return "\n".join(lines)


def jobs() -> int:
    """Parallel simulator runs: never more than the cores, one thread each."""
    return max(1, min(len(os.sched_getaffinity(0)), int(os.environ.get("OVIS_JOBS", "2"))))


def extract_rc_all(gds: Path, out: Path) -> dict[str, Path]:
    return {b.name: magic.extract_rc(gds, b.name, out / "pex" / b.name) for _, _, b in logic_cells()}


def characterize_all(gds: Path, out: Path) -> dict[str, Path]:
    """Liberty per corner from ngspice on the R+C extraction; returns corner -> .lib path."""
    nets = extract_rc_all(gds, out)
    areas = {b.name: round(b.width * b.height, 4) for _, _, b in logic_cells()}
    others = {b.name: round(b.width * b.height, 4) for c, _, b in cells() if c.kind != "bbl"}

    def one(corner: str) -> Path:
        chars = [characterize(c, d, nets[b.name], corner, out / "char" / corner / b.name)
                 for c, d, b in logic_cells()]
        return write_liberty(out / "views", corner, chars, areas, taps=others)

    with ThreadPoolExecutor(jobs()) as pool:
        libs = dict(zip(corners(), pool.map(one, corners())))
    return libs


def build_all(out: Path, views: Path | None = None, reports: Path | None = None,
              with_liberty: bool = True) -> dict:
    from . import reports as rep
    views = views or VIEWS
    reports = reports or REPORTS
    out.mkdir(parents=True, exist_ok=True)
    stage_views, stage_reports = out / "views", out / "reports"
    for d in (stage_views, stage_reports):
        d.mkdir(parents=True, exist_ok=True)
    gds = write_cells_gds(out)
    (stage_views / LEF_NAME).write_text(lef_text())
    (stage_reports / "contacts.md").write_text(contact_report(gds))
    made = {"gds": gds, "lef": views / LEF_NAME}
    if with_liberty:
        libs = characterize_all(gds, out)
        tt = read_liberty(libs[VERILOG_CORNER])
        write_verilog(stage_views, [c for c, _, _ in logic_cells()], tt,
                      taps=[c for c in all_cells() if c.kind != "bbl"])
        (stage_reports / "datasheet_csc0.md").write_text(rep.datasheet("csc0", libs))
        nets = {b.name: out / "pex" / b.name / f"{b.name}.rc.spice" for _, _, b in logic_cells()}
        rows = rep.bench_rows("csc0", libs, gds, nets, out / "bench")
        (stage_reports / "compare_kit.md").write_text(rep.compare_kit("csc0", libs, rows))
        made.update({f"lib_{k}": views / v.name for k, v in libs.items()})
        made["verilog"] = views / "ovis.v"
    views.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    for src, dst in ((stage_views, views), (stage_reports, reports)):
        for f in sorted(src.iterdir()):
            shutil.copyfile(f, dst / f.name)
    return made
