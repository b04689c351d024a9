"""Shared fixtures: one build folder per worker, the kit guard.

Without a known kit every test fails with a message that starts `nokit`;
none passes and none is skipped.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest
from _pytest.reports import TestReport

from ovis.kit import KitError, kit


def _kit_error() -> str | None:
    try:
        kit.cache_clear()
        kit()
    except KitError as err:
        return str(err)
    return None


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_protocol(item, nextitem):
    err = _kit_error()
    if err is None:
        return None
    item.ihook.pytest_runtest_logstart(nodeid=item.nodeid, location=item.location)
    rep = TestReport(item.nodeid, item.location, {}, "failed", err, "call", [])
    item.ihook.pytest_runtest_logreport(report=rep)
    item.ihook.pytest_runtest_logfinish(nodeid=item.nodeid, location=item.location)
    return True


@pytest.fixture(scope="session")
def run_dir(tmp_path_factory, worker_id) -> Path:
    """This worker's own run folder."""
    root = os.environ.get("OVIS_RUN_DIR")
    if root:
        d = Path(root) / worker_id
        d.mkdir(parents=True, exist_ok=True)
        return d
    return tmp_path_factory.mktemp(f"run_{worker_id}")


@pytest.fixture(scope="session")
def worker_id(request) -> str:
    return getattr(request.config, "workerinput", {}).get("workerid", "main")


@pytest.fixture(scope="session")
def library(run_dir):
    """The library built from source into this worker's run folder."""
    from ovis import library as lib
    out = run_dir / "build"
    views = run_dir / "views"
    reports = run_dir / "reports"
    made = lib.build_all(out, views=views, reports=reports, with_liberty=False)
    return {"out": out, "views": views, "reports": reports, **made}


@pytest.fixture(scope="session")
def full_build(run_dir) -> Path:
    """One complete build (views, every report, the layout's simulations)
    from the committed Liberty, per worker: the tests that use it carry the
    xdist group FULL_BUILD, so one worker makes it once."""
    from ovis import library as lib
    from ovis.signoff.ngspice import corners
    out = run_dir / "full_build"
    lib.build_all(out, liberty={c: lib.VIEWS / f"ovis__{c}.lib" for c in corners()})
    return out


FULL_BUILD = pytest.mark.xdist_group("full_build")
# The routed block (the `block` fixture below) likewise: its tests on one worker.
BLOCK = pytest.mark.xdist_group("block")


# ---------------------------------------------------------------- shared layouts
# Built once per worker and used by the files that check them (DRC, LVS and
# our own rule checks).
CASES = Path(__file__).parent / "cases"


def _block_top() -> str:
    from ovis.signoff.spec import Spec
    return Spec.load().top


BLOCK_TOP = _block_top()   # the sign-off spec names the block
# Floorplan per block: rows (odd, see TOOLCHAIN.md: well pins sticking out of
# the outline), utilisation, placement density, ports' spacing in tracks (None:
# place_pins' default), rounds of placing the ports again after the final
# global placement, and whether by annealing. csel32: a near-square 15 rows
# at 0.7 (75 x 92 um die) kept its spans short enough for the spec's
# max_capacitance. add48 has ~500 ports, each on one adder pin (14 fF), so a
# port's wire to the outline must stay under ~11 fF: the die near square
# (flatter, 17-19 rows, left 5-7 nets past the limit), the ports one track
# apart (at place_pins' default they do not fit the outline) and placed again
# for where their adders ended up. Nets past 25 fF at ss (max RC) on this
# netlist: 0 at 23 rows, 0.78 / 0.83, pins by annealing; 2 with the default
# pin matching, 3 at 0.80 / 0.85 (annealing), 14 at 0.80 / 0.85 (default).
BLOCK_ROWS, BLOCK_UTIL, BLOCK_DENSITY, BLOCK_PIN_TRACKS, BLOCK_REPIN, BLOCK_PIN_ANNEAL = {
    "csc0_chain": (3, 0.5, 0.55, None, 0, False), "add48": (23, 0.78, 0.83, 1, 1, True)}[BLOCK_TOP]


def description_of(cell: str):
    """The description of `ovis_<name>_<drive>`: the library's <name>, or
    else the test cases' (tests/cases/descriptions)."""
    from ovis.description import CELL_DIR, PREFIX, load, parse
    base = cell.removeprefix(f"{PREFIX}_").rsplit("_", 1)[0]
    if (CELL_DIR / f"{base}.toml").exists():
        return load(base)
    return parse(CASES / "descriptions" / f"{base}.toml")


def ports_of(cell: str) -> tuple[str, ...]:
    """The port order of `ovis_<name>_<drive>` (its description's)."""
    return description_of(cell).ports


def cell_lvs(gds: Path, cell: str, cdl: Path, work: Path, ports: tuple[str, ...] | None = None):
    """Magic extraction of `cell` in `gds` against the reference `cdl`
    (Netgen), the reference's `.subckt` line against the cell's port order
    and the extraction's ports against the cell's, as a set (`ports`, else
    its description's)."""
    from ovis.signoff import lvs, magic
    return lvs.lvs(magic.extract_lvs(gds, cell, work / "ext"), cell, [cdl], cell, work / "lvs",
                   ports=ports or ports_of(cell))


def case_gds(name: Path, work: Path) -> Path:
    """A case's GDS input, kept in tests/fixtures as `<name>.hex` (its bytes
    in hex, 32 a line: the project commits no GDS), written byte for byte
    into `work`."""
    hexed = name.with_name(name.name + ".hex")
    out = Path(work) / name.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(bytes.fromhex(hexed.read_text()))
    return out


def verilog_cells(path: Path) -> dict[str, int]:
    """master -> instances in a structural netlist."""
    import re
    masters = re.findall(r"^\s*(ovis_\w+)\s+\S+\s*\(", Path(path).read_text(), re.M)
    return {m: masters.count(m) for m in sorted(set(masters))}


@pytest.fixture(scope="session")
def layouts(run_dir):
    """CS-C0 between taps, and a 5 x 3 abutment array, rows alternately flipped,
    with CS-C0 beside itself in both orientations."""
    from ovis import arrays
    from ovis.generator import build, write_gds
    csc0, tap, fill = build("csc0", 1), build("tap", 1), build("fill", 1)
    row = [tap, csc0, csc0, fill, csc0, tap]
    tops = [arrays.between_taps("ovis_t_between", csc0, tap),
            arrays.abutment_array("ovis_t_array", [row, row, row])]
    gds = run_dir / "cell" / "layouts.gds"
    write_gds([csc0, tap, fill], gds, extra=tops)
    return gds


@pytest.fixture(scope="session")
def drives(run_dir):
    """CS-C0 at x2 and x4, each in a 3-row abutment array between taps."""
    from ovis import arrays, generator
    from ovis.description import parse
    cell = parse(CASES / "csc0_drives.toml")
    tap = generator.build("tap", 1)
    out = {}
    for d in (2, 4):
        b = generator.generate(cell, d)
        gds = run_dir / "drives" / f"csc0_{d}.gds"
        generator.write_gds([b, tap], gds, extra=[arrays.abutment_array(f"ovis_t_arr{d}", [[tap, b, b, tap]] * 3)])
        out[d] = (b, gds)
    return out


@pytest.fixture(scope="session")
def block(library, run_dir):
    """The sign-off spec's block (tests/cases/<top>.v, with taps) placed and
    routed on BLOCK_ROWS rows with the two-cut via1 as the router's default,
    merged to GDS with second cuts added where there is room, once per
    worker: (pnr, merged, folder)."""
    from ovis.signoff.merge import merge
    from ovis.signoff.pnr import place_and_route
    top = BLOCK_TOP
    work = run_dir / "block"
    pnr = place_and_route(CASES / f"{top}.v", top, library["lef"], work,
                          BLOCK_ROWS, threads=1, util=BLOCK_UTIL, density=BLOCK_DENSITY,
                          pin_tracks=BLOCK_PIN_TRACKS, repin=BLOCK_REPIN, pin_anneal=BLOCK_PIN_ANNEAL)
    merged = merge(pnr.def_file, top, library["lef"], library["gds"], work)
    return pnr, merged, work
