"""LEF reader: the statements of a cell LEF that the check compares.

Reads SITE, UNITS DATABASE MICRONS, and each MACRO's CLASS, FOREIGN, ORIGIN,
SIZE, SYMMETRY, SITE, PINs (DIRECTION, USE, SHAPE, PORT LAYER/RECT/POLYGON)
and OBS (LAYER/RECT/POLYGON). Coordinates stay in microns as written; every
statement keeps its line number so a problem can point at it. Anything the
reader cannot place is a LefError naming the line.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


class LefError(ValueError):
    pass


TECH_BLOCKS = ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SPACING", "ARRAY", "BEGINEXT")


@dataclass
class Shape:
    layer: str
    points: tuple[tuple[float, float], ...]   # RECT as its two corners, POLYGON as its vertices
    line: int
    rect: bool = True


@dataclass
class Pin:
    name: str
    line: int
    direction: tuple[str, ...] = ()
    use: str | None = None
    shape: str | None = None
    shapes: list[Shape] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    line: int
    cls: tuple[str, ...] = ()
    foreign: tuple[str, ...] = ()
    origin: tuple[float, float] | None = None
    size: tuple[float, float] | None = None
    symmetry: tuple[str, ...] = ()
    site: str | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[Shape] = field(default_factory=list)
    lines: dict[str, int] = field(default_factory=dict)   # statement -> line number


@dataclass
class Site:
    name: str
    line: int
    cls: tuple[str, ...] = ()
    symmetry: tuple[str, ...] = ()
    size: tuple[float, float] | None = None


@dataclass
class Lef:
    path: Path
    version: str | None = None
    database_microns: int | None = None
    sites: dict[str, Site] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)


class _Tokens:
    def __init__(self, text: str, name: str):
        self.name = name
        self.toks: list[tuple[str, int]] = []
        for n, raw in enumerate(text.splitlines(), 1):
            # '#' starts a comment, except inside a quoted string (BUSBITCHARS "[]")
            line = raw if '"' in raw else raw.split("#", 1)[0]
            for t in line.replace(";", " ; ").split():
                self.toks.append((t, n))
        self.i = 0

    def more(self) -> bool:
        return self.i < len(self.toks)

    def line(self) -> int:
        return self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 0

    def next(self) -> tuple[str, int]:
        if not self.more():
            raise LefError(f"{self.name}: ends inside a statement or block (after line {self.line()})")
        t = self.toks[self.i]
        self.i += 1
        return t

    def statement(self) -> list[str]:
        """The tokens up to the closing ';' (not included)."""
        out = []
        while True:
            t, _ = self.next()
            if t == ";":
                return out
            out.append(t)

    def error(self, line: int, why: str) -> LefError:
        return LefError(f"{self.name}:{line}: {why}")


def _num(tk: _Tokens, v: str, line: int) -> float:
    try:
        return float(v)
    except ValueError:
        raise tk.error(line, f"{v!r} is not a number") from None


def _pair(tk: _Tokens, args: list[str], line: int, what: str, sep: str | None = None) -> tuple[float, float]:
    if sep:
        if len(args) != 3 or args[1] != sep:
            raise tk.error(line, f"{what} needs 'x {sep} y', found {' '.join(args)!r}")
        args = [args[0], args[2]]
    if len(args) != 2:
        raise tk.error(line, f"{what} needs two numbers, found {' '.join(args)!r}")
    return _num(tk, args[0], line), _num(tk, args[1], line)


def _geometry(tk: _Tokens, where: str) -> list[Shape]:
    """LAYER / RECT / POLYGON statements up to the block's END."""
    shapes, layer = [], None
    while True:
        t, n = tk.next()
        if t == "END":
            return shapes
        args = tk.statement()
        if t == "LAYER":
            if not args:
                raise tk.error(n, f"{where}: LAYER without a name")
            layer = args[0]
        elif t in ("RECT", "POLYGON"):
            if layer is None:
                raise tk.error(n, f"{where}: {t} before any LAYER")
            if args[:1] == ["MASK"]:
                args = args[2:]
            vals = [_num(tk, a, n) for a in args]
            if t == "RECT" and len(vals) != 4 or t == "POLYGON" and (len(vals) < 6 or len(vals) % 2):
                raise tk.error(n, f"{where}: {t} with {len(vals)} numbers")
            pts = tuple(zip(vals[0::2], vals[1::2]))
            if t == "RECT":
                (x0, y0), (x1, y1) = pts
                pts = ((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)))
            shapes.append(Shape(layer, pts, n, rect=t == "RECT"))
        elif t in ("WIDTH", "VIA", "CLASS", "DESIGNRULEWIDTH", "EXCEPTPGNET", "SPACING", "PATH"):
            continue   # not written by us; accepted, never compared
        else:
            raise tk.error(n, f"{where}: unexpected {t}")


def _end(tk: _Tokens, name: str, what: str) -> None:
    t, n = tk.next()
    if t != name:
        raise tk.error(n, f"END {t} closes {what} {name}")


def _pin(tk: _Tokens, name: str, line: int, macro: str) -> Pin:
    pin = Pin(name, line)
    while True:
        t, n = tk.next()
        if t == "END":
            _end(tk, name, "PIN")
            return pin
        if t == "PORT":
            pin.shapes += _geometry(tk, f"{macro}/{name} PORT")
            continue
        args = tk.statement()
        if t == "DIRECTION":
            pin.direction = tuple(args)
        elif t == "USE":
            pin.use = args[0] if args else None
        elif t == "SHAPE":
            pin.shape = args[0] if args else None


def _macro(tk: _Tokens, name: str, line: int) -> Macro:
    m = Macro(name, line)
    while True:
        t, n = tk.next()
        if t == "END":
            _end(tk, name, "MACRO")
            return m
        if t == "PIN":
            pname, _ = tk.next()
            if pname in m.pins:
                raise tk.error(n, f"MACRO {name}: PIN {pname} defined twice")
            m.pins[pname] = _pin(tk, pname, n, name)
            continue
        if t == "OBS":
            m.lines.setdefault("OBS", n)
            m.obs += _geometry(tk, f"{name} OBS")
            continue
        args = tk.statement()
        m.lines[t] = n
        if t == "CLASS":
            m.cls = tuple(args)
        elif t == "FOREIGN":
            m.foreign = tuple(args)
        elif t == "ORIGIN":
            m.origin = _pair(tk, args, n, "ORIGIN")
        elif t == "SIZE":
            m.size = _pair(tk, args, n, "SIZE", sep="BY")
        elif t == "SYMMETRY":
            m.symmetry = tuple(args)
        elif t == "SITE":
            m.site = args[0] if args else None


def _site(tk: _Tokens, name: str, line: int) -> Site:
    s = Site(name, line)
    while True:
        t, n = tk.next()
        if t == "END":
            _end(tk, name, "SITE")
            return s
        args = tk.statement()
        if t == "CLASS":
            s.cls = tuple(args)
        elif t == "SYMMETRY":
            s.symmetry = tuple(args)
        elif t == "SIZE":
            s.size = _pair(tk, args, n, "SIZE", sep="BY")


def _units(tk: _Tokens, lef: Lef) -> None:
    while True:
        t, n = tk.next()
        if t == "END":
            _end(tk, "UNITS", "UNITS")
            return
        args = tk.statement()
        if t == "DATABASE":
            if len(args) != 2 or args[0] != "MICRONS" or not args[1].isdigit() or int(args[1]) < 1:
                raise tk.error(n, f"UNITS DATABASE needs 'MICRONS n', found {' '.join(args)!r}")
            lef.database_microns = int(args[1])


def read_lef(path: Path) -> Lef:
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    tk = _Tokens(path.read_text(), path.name)
    lef = Lef(path)
    while tk.more():
        t, n = tk.next()
        if t in ("MACRO", "SITE"):
            name, _ = tk.next()
            table = lef.macros if t == "MACRO" else lef.sites
            if name in table:
                raise tk.error(n, f"{t} {name} defined twice")
            table[name] = _macro(tk, name, n) if t == "MACRO" else _site(tk, name, n)
        elif t == "UNITS":
            _units(tk, lef)
        elif t == "END":
            what, m = tk.next()
            if what != "LIBRARY":
                raise tk.error(m, f"END {what} outside any block")
            if tk.more():
                raise tk.error(tk.line(), "text after END LIBRARY")
        elif t == "PROPERTYDEFINITIONS":
            while tk.more() and tk.toks[tk.i][0] != "END":
                tk.statement()
            tk.next()
            _end(tk, "PROPERTYDEFINITIONS", "PROPERTYDEFINITIONS")
        elif t in TECH_BLOCKS:
            raise tk.error(n, f"{t} is a technology LEF block; this reader reads cell LEFs")
        else:   # VERSION, BUSBITCHARS, DIVIDERCHAR, NOWIREEXTENSIONATPIN, ...: one statement each
            args = tk.statement()
            if t == "VERSION":
                lef.version = args[0] if args else None
    return lef
