"""Build the library: cells, views and reports, from the descriptions.

Everything is made under the build folder only. The committed views/ and
reports/ are refreshed from a finished build by `ovis.publish.refresh`
(`make views`), never by the build itself.
"""
from __future__ import annotations

import os
import pickle
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .characterize import characterize
from .description import Cell, all_cells
from .generator import Built, build, write_gds
from .rules import Rules
from . import widths
from .signoff import magic, relaxed
from .signoff.audit import audit
from .signoff.ngspice import corners
from .views import lef, lef_check
from .views.liberty import read_liberty, write_liberty
from .views.verilog import write_verilog

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "views"
REPORTS = REPO / "reports"
CDL = REPO / "cdl"
LIB_GDS = "ovis.gds"
SIMULATED = "simulated.pickle"   # the build's simulations of the layout, for its publish pass
LEF_NAME = "ovis.lef"
VERILOG_CORNER = "tt_025C_1v80"   # the corner whose delays the Verilog specify blocks carry


def cells() -> list[tuple[Cell, int, Built]]:
    return [(c, d, build(c.name, d)) for c in all_cells() for d in c.drives]


def logic_cells() -> list[tuple[Cell, int, Built]]:
    return [t for t in cells() if t[0].kind == "logic"]


def cdl_files() -> list[Path]:
    return [CDL / f"{b.name}.cdl" for _, _, b in cells()]


def write_cells_gds(out: Path) -> Path:
    path = out / "gds" / LIB_GDS
    write_gds([b for _, _, b in cells()], path)
    return path


def lef_text(database_microns: int | None = None) -> str:
    entries = [(b, c.kind, c.inputs, c.outputs) for c, _, b in cells()]
    return lef.library(entries, Rules(), database_microns)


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
    others = {b.name: round(b.width * b.height, 4) for c, _, b in cells() if c.kind != "logic"}

    # every (corner, cell) is its own job: OVIS_JOBS of them at a time
    jobs_list = [(corner, c, d, b) for corner in corners() for c, d, b in logic_cells()]

    def one(job):
        corner, c, d, b = job
        return characterize(c, d, nets[b.name], corner, out / "char" / corner / b.name)

    with ThreadPoolExecutor(jobs()) as pool:
        chars = list(pool.map(one, jobs_list))
    libs = {}
    for corner in corners():
        mine = [ch for (k, *_), ch in zip(jobs_list, chars) if k == corner]
        libs[corner] = write_liberty(out / "views", corner, mine, areas, taps=others)
    return libs


def _stage_dirs(out: Path, views: Path | None, reports: Path | None) -> tuple[Path, Path]:
    """The folders the build writes its views and reports to (default
    out/views, out/reports), emptied of an earlier build's files; never the
    committed ones."""
    stage = (Path(views or out / "views").resolve(), Path(reports or out / "reports").resolve())
    for d in stage:
        if d in ((REPO / "views").resolve(), (REPO / "reports").resolve()):
            raise ValueError(f"the build writes into its build folder only, not {d} (refresh it with `make views`)")
        d.mkdir(parents=True, exist_ok=True)
        for f in d.iterdir():
            if f.is_file():
                f.unlink()
    return stage


def build_all(out: Path, views: Path | None = None, reports: Path | None = None,
              with_liberty: bool = True, liberty: dict[str, Path] | None = None,
              simulated: dict | None = None) -> dict:
    """Build into `out` only (views and reports into out/views and
    out/reports unless `views`/`reports` name other folders). With
    `liberty` (corner -> .lib) those files are published instead of a new
    characterization; with `simulated` (what an earlier build of the same
    layout kept in its SIMULATED file) the reports take those simulations
    instead of new ones. A complete build ends by writing out/built.json,
    the list `make views` publishes from."""
    from . import reports as rep
    from .publish import MANIFEST, write_manifest
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / MANIFEST).unlink(missing_ok=True)
    stage_views, stage_reports = _stage_dirs(out, views, reports)
    views, reports = stage_views, stage_reports
    gds = write_cells_gds(out)
    (stage_views / LEF_NAME).write_text(lef_text())
    lef_check.require(stage_views / LEF_NAME, gds)
    (stage_reports / "contacts.md").write_text(contact_report(gds))
    logic_builts = [b for _, _, b in logic_cells()]
    measured = {b.name: relaxed.measure(gds, b.name) for b in logic_builts}
    (stage_reports / "widths.md").write_text(widths.table(logic_builts, {k: m.share for k, m in measured.items()}))
    (stage_reports / "relaxed.md").write_text(relaxed.report(gds, [b.name for b in logic_builts]))
    made = {"gds": gds, "lef": views / LEF_NAME}
    if with_liberty:
        libs = liberty if liberty is not None else characterize_all(gds, out)
        libs = {k: _staged(v, stage_views) for k, v in libs.items()}
        tt = read_liberty(libs[VERILOG_CORNER])
        described = list({c.name: c for c, _, _ in logic_cells()}.values())
        write_verilog(stage_views, described, tt,
                      taps=[c for c in all_cells() if c.kind != "logic"])
        logic = [(c, d) for c, d, _ in logic_cells()]
        for name in dict.fromkeys(c.name for c, _ in logic):
            (stage_reports / f"datasheet_{name}.md").write_text(rep.datasheet(name, libs, stage_views / "ovis.v"))
        # what is simulated on the layout alone (not the Liberty): made here
        # once, and kept for the publish pass and for builds given `simulated`
        from . import ripple, sizing
        sims = simulated
        if sims is None:
            # a fresh characterization has just extracted them; a build from given Liberty files has not
            nets = (extract_rc_all(gds, out) if liberty is not None else
                    {b.name: out / "pex" / b.name / f"{b.name}.rc.spice" for _, _, b in logic_cells()})
            sims = {"bench": rep.bench_rows(logic, libs, gds, nets, out / "bench", jobs()),
                    "ripple": ripple.layout_study(gds, out / "ripple"),
                    "sizing": sizing.study(out / "sizing")}
        with open(out / SIMULATED, "wb") as f:
            pickle.dump(sims, f)
        (stage_reports / "compare_kit.md").write_text(rep.compare_kit(logic, libs, sims["bench"]))
        (stage_reports / "ripple_fa.md").write_text(ripple.report(ripple.with_liberty(sims["ripple"], libs)))
        (stage_reports / "sizing_fa.md").write_text(sizing.report(*sims["sizing"]))
        made.update({f"lib_{k}": views / v.name for k, v in libs.items()})
        made["verilog"] = views / "ovis.v"
        write_manifest(out, {f.name: f for f in sorted(stage_views.iterdir()) if f.is_file()},
                       {f.name: f for f in sorted(stage_reports.iterdir()) if f.is_file()}, libs)
    return made


def simulated_of(out: Path) -> dict:
    """The simulations a build kept (bench rows, ripple chain, sizing sweep)."""
    with open(Path(out) / SIMULATED, "rb") as f:
        return pickle.load(f)


def _staged(lib: Path, folder: Path) -> Path:
    """The Liberty file in the build's views folder (copied there if it is elsewhere)."""
    dst = folder / Path(lib).name
    if Path(lib).resolve() != dst.resolve():
        shutil.copyfile(lib, dst)
    return dst
