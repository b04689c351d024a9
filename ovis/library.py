"""Build the library: cells, views and reports, from the descriptions.

GDS and everything the sign-off tools write go under the build folder;
the small views (LEF, Liberty, Verilog) and short reports are written into
the repository, where tests compare them with a fresh build.
"""
from __future__ import annotations

from pathlib import Path

from .description import Cell, all_cells
from .generator import Built, build, write_gds
from .rules import Rules
from .signoff.audit import audit
from .views import lef

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "views"
REPORTS = REPO / "reports"
CDL = REPO / "cdl"
LIB_GDS = "ovis.gds"
LEF_NAME = "ovis.lef"


def cells() -> list[tuple[Cell, int, Built]]:
    return [(c, d, build(c.name, d)) for c in all_cells() for d in c.drives]


def logic_cells() -> list[tuple[Cell, int, Built]]:
    return [t for t in cells() if t[0].kind == "bbl"]


def by_kind(kind: str) -> Built:
    for c, _, b in cells():
        if c.kind == kind:
            return b
    raise KeyError(f"no {kind} cell in the library")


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


def build_all(out: Path, views: Path = VIEWS, reports: Path = REPORTS) -> dict:
    """Everything that does not need a simulator: GDS, LEF, contact report."""
    out.mkdir(parents=True, exist_ok=True)
    gds = write_cells_gds(out)
    views.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    (views / LEF_NAME).write_text(lef_text())
    (reports / "contacts.md").write_text(contact_report(gds))
    return {"gds": gds, "lef": views / LEF_NAME}
