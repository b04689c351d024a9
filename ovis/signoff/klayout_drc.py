"""KLayout DRC with the kit's `_mr` deck, counted through klayout.rdb."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from ovis.kit import kit
from ovis.stream import read_layout
from ovis.signoff.results import Box, DrcResult
from ovis.signoff.tools import ToolFailed, run, thread_budget


def _bbox(value: rdb.RdbItemValue) -> kdb.DBox | None:
    # Values come back in um (D-types); edge pairs and edges have bboxes too.
    for test, get in ((value.is_box, value.box), (value.is_polygon, value.polygon),
                      (value.is_edge_pair, value.edge_pair), (value.is_edge, value.edge),
                      (value.is_path, value.path)):
        if test():
            return get().bbox()
    return None


def _to_top(db: rdb.ReportDatabase, cell_id: int, seen: tuple[int, ...] = ()) -> list[kdb.DCplxTrans]:
    """The placements of a report cell in the top cell that the report
    records. The deck files a marker it finds inside a subcell under that
    cell, in the cell's own coordinates (a gap between two cells of one row
    lands in each of them), and records the cell's placements as references;
    where several placements share the marker's context it may record only
    one of them."""
    refs = [r for r in db.cell_by_id(cell_id).each_reference() if r.parent_cell_id not in seen + (cell_id,)]
    if not refs:
        return [kdb.DCplxTrans()]
    return [up * r.trans for r in refs for up in _to_top(db, r.parent_cell_id, seen + (cell_id,))]


def _items(db: rdb.ReportDatabase) -> list[tuple[str, Box]]:
    """(rule, box in the top cell's um) per marker and placement."""
    out = []
    placed: dict[int, list[kdb.DCplxTrans]] = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        box = kdb.DBox()
        for v in item.each_value():
            b = _bbox(v)
            if b is not None:
                box += b
        if box.empty():
            out.append((name, (0.0, 0.0, 0.0, 0.0)))
            continue
        if item.cell_id() not in placed:
            placed[item.cell_id()] = _to_top(db, item.cell_id())
        for t in placed[item.cell_id()]:
            b = t * box
            out.append((name, (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))))
    return out


# The kit deck as it is, then the thread count its engine ran with, so the
# log shows what the deck used. The deck runs threads(4) unless given thr.
_WRAPPER = """# OVIS: the kit deck, then its engine's thread count.
# %include {deck}
log("OVIS_THREADS: #{{threads}}")
"""


def drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise ToolFailed(f"klayout drc: cannot read {gds}")
    # The deck runs on any top name without complaint: check it exists.
    layout = read_layout(gds, "klayout drc")
    if not layout.has_cell(top):
        raise ToolFailed(f"klayout drc: cell {top} is not in {gds}")
    # Absolute path: a relative one is resolved against the GDS folder.
    report = workdir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    deck = workdir / "kit_drc.drc"
    deck.write_text(_WRAPPER.format(deck=Path(kit().klayout_drc).resolve()))
    threads = thread_budget()
    # feol/beol default off: without them the deck checks almost nothing.
    log = run(["klayout", "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
              workdir, "klayout_drc.log")
    used = re.findall(r"^OVIS_THREADS: (\d+)$", log, re.M)
    if used != [str(threads)]:
        raise ToolFailed(f"klayout drc: deck ran with threads {used or 'unknown'}, asked {threads}, "
                         f"see {workdir / 'klayout_drc.log'}")
    # A missing report still exits 0.
    if not report.exists():
        raise ToolFailed(f"klayout drc: no report written, see {workdir / 'klayout_drc.log'}")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    items = _items(db)
    return DrcResult(db.num_items(), items, report)
