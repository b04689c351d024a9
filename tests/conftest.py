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


BLOCK_ROWS = 3   # odd: see TOOLCHAIN.md (well pins sticking out of the outline)


@pytest.fixture(scope="session")
def block(library, run_dir):
    """The sign-off spec's block (a CS-C0 chain with taps) placed and routed on
    BLOCK_ROWS rows and merged to GDS, once per worker: (pnr, merged, folder)."""
    from ovis.signoff.merge import merge
    from ovis.signoff.pnr import place_and_route
    from ovis.signoff.spec import Spec
    top = Spec.load().top
    work = run_dir / "block"
    pnr = place_and_route(Path(__file__).parent / "cases" / f"{top}.v", top, library["lef"], work,
                          BLOCK_ROWS, threads=1)
    merged = merge(pnr.def_file, top, library["lef"], library["gds"], work)
    return pnr, merged, work
