"""A gate whose GDS input does not read cleanly fails, naming the file and
what is wrong with it.

Magic reads a stream cut short, prints `Error while reading cell ...:
Unexpected EOF.` and goes on: its DRC counts and its extraction nets what
it did read. The Magic wrapper fails on Magic's own read errors and on the
stream's first fault (`ovis.stream.fault`), each on its own; every gate that
reads a GDS through KLayout or gdstk goes through the same stream check
(KLayout reads a structure placed but never defined as an empty cell).

Case c-gds-truncated: the library GDS without its ENDLIB record.
"""
from __future__ import annotations

import struct
from pathlib import Path

import gdstk
import pytest

from ovis import stream
from ovis.bench.figures import boundary_area
from ovis.library import lef_text, write_cells_gds
from ovis.signoff import audit, klayout_drc, magic, merge, relaxed, rulecheck, vias
from ovis.signoff.tools import ToolFailed
from ovis.views.lef_check import check_lef

from conftest import cell_lvs

CASE = Path(__file__).parent / "fixtures" / "cases" / "c-gds-truncated"
CDL = Path(__file__).parent.parent / "cdl"
LAST, EARLY = "ovis_xgatec_4", "ovis_csc0_1"


@pytest.fixture(scope="module")
def lib_gds(run_dir) -> Path:
    return write_cells_gds(run_dir / "stream")


def _records(data: bytes):
    pos = 0
    while pos < len(data):
        n, t = struct.unpack(">HB", data[pos:pos + 3])
        yield pos, n, t
        pos += n


def _copy(lib_gds: Path, name: str, data: bytes) -> Path:
    out = lib_gds.parent / f"{name}.gds"
    out.write_bytes(data)
    return out


@pytest.fixture(scope="module")
def truncated(lib_gds) -> Path:
    """The case's input: the library stream without its last 4 bytes."""
    data = lib_gds.read_bytes()
    assert data[-8:] == bytes.fromhex("0004070000040400"), data[-8:].hex()  # ENDSTR, ENDLIB
    return _copy(lib_gds, "truncated", data[:-4])


@pytest.fixture(scope="module")
def cut_early(lib_gds) -> Path:
    """The stream cut inside a cell after EARLY (every record of EARLY whole)."""
    data = lib_gds.read_bytes()
    starts = {}
    for pos, n, t in _records(data):
        if t == 0x06:  # STRNAME
            starts[data[pos + 4:pos + n].rstrip(b"\0").decode()] = pos
    names = sorted(starts, key=starts.get)
    after = names[names.index(EARLY) + 1]
    middle = starts[after] + 200
    return _copy(lib_gds, "cut_early", data[:middle])


def test_case_gds_truncated(lib_gds, truncated, run_dir):
    """The case as written: the last cell is xgatec_4, Magic says 'Unexpected
    EOF.' at the byte where the stream ends, and the cell LVS that passed on
    that file now fails naming the file and Magic's error; the whole stream
    still matches."""
    assert (CASE / "README.md").is_file()
    data = lib_gds.read_bytes()
    names = [data[p + 4:p + n].rstrip(b"\0").decode() for p, n, t in _records(data) if t == 0x06]
    assert names[-1] == LAST, names
    work = run_dir / "stream" / "case"
    good = cell_lvs(lib_gds, LAST, CDL / f"{LAST}.cdl", work / "whole")
    assert good.match, good.reasons
    with pytest.raises(ToolFailed) as e:
        cell_lvs(truncated, LAST, CDL / f"{LAST}.cdl", work / "cut")
    msg = str(e.value)
    end = truncated.stat().st_size
    assert str(truncated.resolve()) in msg, msg
    assert f'Magic: Error while reading cell "{LAST}" (byte position {end}): Unexpected EOF.' in msg, msg
    assert f"stream: byte {end} " in msg and "the stream ends before ENDLIB" in msg, msg


STEPS = {"drc": lambda g, top, w: magic.drc(g, top, w),
         "extract_lvs": lambda g, top, w: magic.extract_lvs(g, top, w),
         "extract_rc": lambda g, top, w: magic.extract_rc(g, top, w)}


@pytest.mark.parametrize("step", sorted(STEPS))
@pytest.mark.parametrize("which", ["truncated", "cut_early"])
def test_every_magic_step_fails_on_a_cut_stream(request, step, which, run_dir):
    """Truncated at the end (top: the last cell) and inside the cell after
    csc0_1 (top: csc0_1, which Magic read whole): DRC, LVS extraction and
    R+C extraction each fail with Magic's read error and the stream's."""
    gds = request.getfixturevalue(which)
    top = LAST if which == "truncated" else EARLY
    with pytest.raises(ToolFailed) as e:
        STEPS[step](gds, top, run_dir / "stream" / f"{step}_{which}")
    msg = str(e.value)
    assert "\n" not in msg and str(gds.resolve()) in msg, msg
    assert "Magic: Error while reading cell" in msg and "stream: byte" in msg, msg


@pytest.mark.parametrize("step", sorted(STEPS))
def test_every_magic_step_takes_the_whole_stream(lib_gds, step, run_dir):
    """Just inside: the same file whole, and whole with zero padding after
    ENDLIB (a stream padded to a block), reads clean in every step."""
    padded = _copy(lib_gds, "padded", lib_gds.read_bytes() + bytes(2048 - lib_gds.stat().st_size % 2048))
    for gds in (lib_gds, padded):
        work = run_dir / "stream" / f"whole_{step}_{gds.stem}"
        STEPS[step](gds, EARLY, work)
        log = next(work.glob("magic_*.log")).read_text()
        assert magic.read_errors(log) == [] and stream.fault(gds) is None


def _garble(data: bytes, kind: str) -> bytes:
    """One fault Magic reads without a word, placed in the first BOUNDARY
    past the stream's middle."""
    recs = list(_records(data))
    pos = next(p for p, n, t in recs if t == 0x08 and p > len(data) // 2)
    b = bytearray(data)
    if kind == "odd_length":
        struct.pack_into(">H", b, pos, 5)
    elif kind == "zero_length":
        struct.pack_into(">H", b, pos, 0)
    elif kind == "no_endel":
        endel = next(p for p, n, t in recs if t == 0x11 and p > pos)
        del b[endel:endel + 4]
    elif kind == "trailing":
        b += bytes.fromhex("0008080000000000")
    return bytes(b)


@pytest.mark.parametrize("kind", ["odd_length", "zero_length", "no_endel", "trailing"])
def test_the_stream_term_fails_where_magic_is_silent(lib_gds, kind, run_dir):
    """Faults Magic reads without an error: the stream check alone fails the
    step (Magic's term passes, the stream's fails)."""
    gds = _copy(lib_gds, f"garble_{kind}", _garble(lib_gds.read_bytes(), kind))
    work = run_dir / "stream" / f"silent_{kind}"
    with pytest.raises(ToolFailed) as e:
        magic.drc(gds, LAST, work)
    msg = str(e.value)
    assert magic.read_errors((work / "magic_drc.log").read_text()) == [], "Magic now reports it: move the case"
    assert "Magic:" not in msg and "stream: byte" in msg, msg


def test_the_magic_term_fails_where_the_stream_is_whole(lib_gds, run_dir):
    """A whole stream with a shape on a layer Magic's tech does not read
    (200/7): the stream check passes, Magic's own read error fails the step."""
    lib = gdstk.read_gds(str(lib_gds))
    cell = next(c for c in lib.cells if c.name == LAST)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=200, datatype=7))
    gds = lib_gds.parent / "unknown_layer.gds"
    lib.write_gds(str(gds))
    assert stream.fault(gds) is None
    with pytest.raises(ToolFailed) as e:
        magic.drc(gds, LAST, run_dir / "stream" / "unknown_layer")
    msg = str(e.value)
    assert "Magic: Error while reading cell" in msg and "Unknown layer/datatype" in msg, msg
    assert "stream:" not in msg, msg


def test_a_structure_placed_but_never_defined_fails(run_dir):
    """A reference to a structure the file does not hold: Magic and KLayout
    both read it as an empty cell (Magic's DRC then counts 0); the stream
    check names it, for Magic and KLayout gates alike."""
    lib = gdstk.Library("ovis", unit=1e-6, precision=1e-9)
    top = lib.new_cell("ovis_top_ghost")
    ghost = gdstk.Cell("ovis_ghost")
    ghost.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    top.add(gdstk.Reference(ghost), gdstk.rectangle((0, 0), (5, 5), layer=68, datatype=20))
    gds = run_dir / "stream" / "ghost.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    assert "ovis_ghost is placed but never defined" in stream.fault(gds)
    with pytest.raises(ToolFailed, match="ovis_ghost"):
        magic.drc(gds, "ovis_top_ghost", run_dir / "stream" / "ghost")
    with pytest.raises(stream.StreamBroken, match="ovis_ghost is placed but never defined"):
        klayout_drc.drc(gds, "ovis_top_ghost", run_dir / "stream" / "ghost_klayout")


def _klayout_gates(run_dir):
    lef = run_dir / "stream" / "ovis.lef"
    lef.write_text(lef_text())
    w = run_dir / "stream"
    return {
        "klayout_drc": lambda g, top: klayout_drc.drc(g, top, w / f"kl_{g.stem}"),
        "rulecheck": lambda g, top: rulecheck.check(g, top),
        "audit": lambda g, top: audit.audit(g, top),
        "relaxed": lambda g, top: relaxed.measure(g, top),
        "vias": lambda g, top: vias.count(g, top),
        "merge_pins": lambda g, top: merge.pins_to_drawing(g, top, w / f"pins_{g.stem}.gds"),
        "lef_check": lambda g, top: check_lef(lef, g),
        "bench_area": lambda g, top: boundary_area(g, top),
    }


GATES = ["klayout_drc", "rulecheck", "audit", "relaxed", "vias", "merge_pins", "lef_check", "bench_area"]


@pytest.mark.parametrize("gate", GATES)
def test_every_other_gds_reader_fails_on_the_cut_stream(lib_gds, truncated, cut_early, gate, run_dir):
    """The KLayout and gdstk readers: the whole stream reads; the case's
    stream and the early cut each fail naming the file and the fault. The
    bench, which shares no code with the flow, reads with gdstk, which
    refuses a stream cut short on its own."""
    fn = _klayout_gates(run_dir)[gate]
    fn(lib_gds, EARLY)
    for gds, top in ((truncated, LAST), (cut_early, EARLY)):
        with pytest.raises(ValueError) as e:
            fn(gds, top)
        msg = str(e.value)
        assert str(gds.resolve()) in msg, msg
        if gate == "bench_area":
            assert "does not read" in msg, msg
        else:
            assert isinstance(e.value, stream.StreamBroken) and "is not a whole GDS stream: byte" in msg, msg


@pytest.mark.parametrize("kind, says", [
    ("odd_length", "BOUNDARY record of length 5"),
    ("zero_length", "BOUNDARY record of length 0"),
    ("no_endel", "ENDEL missing"),
    ("trailing", "8 bytes after ENDLIB that are not padding"),
])
def test_stream_fault_names_the_place(lib_gds, kind, says):
    data = lib_gds.read_bytes()
    gds = _copy(lib_gds, f"fault_{kind}", _garble(data, kind))
    found = stream.fault(gds)
    assert found is not None and says in found and found.startswith("byte "), found


def test_stream_fault_at_every_cut(run_dir):
    """A small stream (tap and filler) cut after every record but the last,
    and one byte into every record: each cut is a fault at or before it."""
    from ovis.generator import build, write_gds
    gds = run_dir / "stream" / "small.gds"
    write_gds([build("tap", 1), build("fill", 1)], gds)
    data = gds.read_bytes()
    assert stream.fault_of(data) is None
    recs = list(_records(data))
    for pos, n, t in recs[:-1]:
        for cut in (pos + 1, pos + n):
            found = stream.fault_of(data[:cut])
            assert found is not None, f"a stream cut at byte {cut} of {len(data)} passes"
            assert int(found.split()[1]) <= cut, found


def test_a_stream_from_another_writer_is_whole():
    """The kit's library stream (written by another tool) reads whole: the
    check follows the format, not our writer's habits."""
    from ovis.kit import kit
    assert stream.fault(kit().hd_gds) is None


def test_magic_read_errors_are_read_whole():
    log = ('Reading "ovis_fa_4".\n'
           'Error while reading cell "ovis_fa_4" (byte position 80010): Unexpected record type in input: \n'
           '    Expected ENDSTR record but got 127.\n'
           'Reading "ovis_fill_1".\n'
           'Cell ovis_ghost couldn\'t be read\n')
    assert magic.read_errors(log) == [
        'Error while reading cell "ovis_fa_4" (byte position 80010): Unexpected record type in input: '
        'Expected ENDSTR record but got 127.']
    assert magic.read_errors('Reading "ovis_fa_4".\nDRC style is now "drc(full)"\n') == []
