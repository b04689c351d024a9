"""The GDSII stream read record by record, before any gate trusts a reader
with it.

Magic reads a stream cut short, a record of the wrong length or a
reference to a structure the file never defines, prints an error or nothing
in its log, and goes on: DRC then counts, and extraction nets, what it did
read (a cell cut off, or a subcell read as empty). KLayout refuses some of
these and reads others with a warning. This walk follows the stream's
grammar (Calma, GDSII Stream Format Manual, Release 6.0: record header,
data types, library, structure and element syntax) and names the first
place where it is broken, so a gate that depends on a reader's leniency
fails instead.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb


class StreamBroken(ValueError):
    """A GDS file that is not a whole stream, or that a reader refused."""

# record type -> (name, data type). Data types: 0 none, 1 bit array,
# 2 two-byte integer, 3 four-byte integer, 4 four-byte real, 5 eight-byte
# real, 6 ASCII string.
RECORDS = {
    0x00: ("HEADER", 2), 0x01: ("BGNLIB", 2), 0x02: ("LIBNAME", 6), 0x03: ("UNITS", 5),
    0x04: ("ENDLIB", 0), 0x05: ("BGNSTR", 2), 0x06: ("STRNAME", 6), 0x07: ("ENDSTR", 0),
    0x08: ("BOUNDARY", 0), 0x09: ("PATH", 0), 0x0A: ("SREF", 0), 0x0B: ("AREF", 0),
    0x0C: ("TEXT", 0), 0x0D: ("LAYER", 2), 0x0E: ("DATATYPE", 2), 0x0F: ("WIDTH", 3),
    0x10: ("XY", 3), 0x11: ("ENDEL", 0), 0x12: ("SNAME", 6), 0x13: ("COLROW", 2),
    0x15: ("NODE", 0), 0x16: ("TEXTTYPE", 2), 0x17: ("PRESENTATION", 1),
    0x19: ("STRING", 6), 0x1A: ("STRANS", 1), 0x1B: ("MAG", 5), 0x1C: ("ANGLE", 5),
    0x1F: ("REFLIBS", 6), 0x20: ("FONTS", 6), 0x21: ("PATHTYPE", 2),
    0x22: ("GENERATIONS", 2), 0x23: ("ATTRTABLE", 6), 0x24: ("STYPTABLE", 6),
    0x25: ("STRTYPE", 2), 0x26: ("ELFLAGS", 1), 0x27: ("ELKEY", 3), 0x2A: ("NODETYPE", 2),
    0x2B: ("PROPATTR", 2), 0x2C: ("PROPVALUE", 6), 0x2D: ("BOX", 0), 0x2E: ("BOXTYPE", 2),
    0x2F: ("PLEX", 3), 0x30: ("BGNEXTN", 3), 0x31: ("ENDEXTN", 3), 0x32: ("TAPENUM", 2),
    0x33: ("TAPECODE", 2), 0x34: ("STRCLASS", 1), 0x36: ("FORMAT", 2), 0x37: ("MASK", 6),
    0x38: ("ENDMASKS", 0), 0x39: ("LIBDIRSIZE", 2), 0x3A: ("SRFNAME", 6), 0x3B: ("LIBSECUR", 2),
}
# Bytes per item of each data type: a record's data is a whole number of items.
_ITEM = {0: 0, 1: 2, 2: 2, 3: 4, 4: 4, 5: 8, 6: 2}
_ELEMENTS = {"BOUNDARY", "PATH", "SREF", "AREF", "TEXT", "NODE", "BOX"}
# What may stand inside an element, between its first record and ENDEL.
_IN_ELEMENT = {"ELFLAGS", "PLEX", "LAYER", "DATATYPE", "WIDTH", "XY", "SNAME", "COLROW",
               "TEXTTYPE", "PRESENTATION", "STRING", "STRANS", "MAG", "ANGLE", "PATHTYPE",
               "NODETYPE", "PROPATTR", "PROPVALUE", "BOXTYPE", "BGNEXTN", "ENDEXTN"}
_LIBRARY_HEAD = {"REFLIBS", "FONTS", "ATTRTABLE", "GENERATIONS", "FORMAT", "MASK",
                 "ENDMASKS", "LIBDIRSIZE", "SRFNAME", "LIBSECUR"}
# Elements that place a structure, and those that hold geometry.
_NEEDS = {"BOUNDARY": ("LAYER", "DATATYPE", "XY"), "PATH": ("LAYER", "DATATYPE", "XY"),
          "SREF": ("SNAME", "XY"), "AREF": ("SNAME", "COLROW", "XY"),
          "TEXT": ("LAYER", "TEXTTYPE", "XY", "STRING"), "NODE": ("LAYER", "NODETYPE", "XY"),
          "BOX": ("LAYER", "BOXTYPE", "XY")}


def _string(data: bytes) -> str:
    return data.rstrip(b"\0").decode("ascii", "replace")


def fault(gds: Path) -> str | None:
    """The first place where `gds` breaks the stream format, as
    "byte B (record R, cell C): what", or None when it reads whole: every
    record of a known type with data of its type's size, the library,
    structure and element syntax, one ENDLIB at the end (only zero padding
    after it), every structure named once and every placed structure
    defined."""
    try:
        data = Path(gds).read_bytes()
    except OSError as e:
        return f"cannot read the file: {e.strerror}"
    return fault_of(data)


def fault_of(data: bytes) -> str | None:
    """`fault` of a stream held in memory."""
    size = len(data)
    pos, number, cell = 0, 0, ""
    state = "header"  # header, bgnlib, libname, library, strname, structure, element, end
    element, seen = "", set()
    defined: dict[str, int] = {}
    placed: dict[str, tuple[int, int, str]] = {}

    def at(what: str) -> str:
        return f"byte {pos} (record {number}, cell {cell or '-'}): {what}"

    while True:
        if state == "end":
            tail = data[pos:]
            if tail.strip(b"\0"):
                return at(f"{len(tail)} bytes after ENDLIB that are not padding")
            break
        if pos == size:
            return at("the stream ends before ENDLIB")
        if pos + 4 > size:
            return at(f"a record header cut off ({size - pos} of 4 bytes)")
        length = int.from_bytes(data[pos:pos + 2], "big")
        rtype, dtype = data[pos + 2], data[pos + 3]
        if rtype not in RECORDS:
            return at(f"unknown record type {rtype}")
        name, want = RECORDS[rtype]
        if length < 4 or length % 2:
            return at(f"{name} record of length {length} (a record is an even number of bytes, at least 4)")
        if pos + length > size:
            return at(f"{name} record of {length} bytes cut off at the end of the file ({size - pos} left)")
        if dtype != want:
            return at(f"{name} record with data type {dtype}, not {want}")
        body = data[pos + 4:pos + length]
        item = _ITEM[want]
        if (item == 0 and body) or (item and len(body) % item):
            return at(f"{name} record with {len(body)} data bytes, not a whole number of its items")

        if state == "header":
            if name != "HEADER":
                return at(f"{name} where the stream must begin with HEADER")
            state = "bgnlib"
        elif state == "bgnlib":
            if name != "BGNLIB":
                return at(f"{name} where BGNLIB must follow HEADER")
            state = "libname"
        elif state == "libname":
            if name != "LIBNAME":
                return at(f"{name} where LIBNAME must follow BGNLIB")
            state = "library"
        elif state == "library":
            if name == "BGNSTR":
                if "UNITS" not in seen:
                    return at("BGNSTR before UNITS")
                state, cell = "strname", ""
            elif name == "ENDLIB":
                if "UNITS" not in seen:
                    return at("ENDLIB before UNITS")
                state, cell = "end", ""
            elif name == "UNITS" and "UNITS" not in seen:
                seen.add("UNITS")
            elif name not in _LIBRARY_HEAD or "UNITS" in seen:
                return at(f"{name} between structures")
        elif state == "strname":
            if name != "STRNAME":
                return at(f"{name} where STRNAME must follow BGNSTR")
            cell = _string(body)
            if cell in defined:
                return at(f"structure {cell} defined a second time (first at byte {defined[cell]})")
            defined[cell] = pos
            state = "structure"
        elif state == "structure":
            if name in _ELEMENTS:
                element, seen_in = name, set()
                state = "element"
            elif name == "ENDSTR":
                state = "library"
            elif name != "STRCLASS":
                return at(f"{name} inside structure {cell}, outside any element")
        elif state == "element":
            if name == "ENDEL":
                missing = [r for r in _NEEDS[element] if r not in seen_in]
                if missing:
                    return at(f"{element} without {', '.join(missing)}")
                state = "structure"
            elif name in _IN_ELEMENT:
                seen_in.add(name)
                if name == "SNAME":
                    placed.setdefault(_string(body), (pos, number, cell))
                elif name == "XY" and element in ("BOUNDARY", "PATH") and len(body) < (32 if element == "BOUNDARY" else 16):
                    return at(f"{element} with {len(body) // 8} points")
            else:
                return at(f"{name} inside a {element} element (ENDEL missing)")
        pos += length
        number += 1

    for name, (pos, number, cell) in placed.items():
        if name not in defined:
            return at(f"structure {name} is placed but never defined")
    return None


def require_whole(gds: Path, who: str) -> None:
    """Raise StreamBroken naming `who`, `gds` and the stream's first fault."""
    found = fault(gds)
    if found is not None:
        raise StreamBroken(f"{who}: {Path(gds).resolve()} is not a whole GDS stream: {found}")


def read_layout(gds: Path, who: str) -> kdb.Layout:
    """`gds` in KLayout, once it is a whole stream. KLayout reads a reference
    to a structure the file never defines as an empty cell, without a word."""
    require_whole(gds, who)
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise StreamBroken(f"{who}: KLayout refuses {Path(gds).resolve()}: {e}") from None
    return layout
