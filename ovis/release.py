"""The release manifest against the build, and the rows it owes the
figures-not-met list.

`ovis/tech/release.toml` lists the first and the next release: cells with
their drives, blocks, tests, reports, corners, options, and the views every
cell owes. Nothing there says whether an item is built: this module derives
it from the repository and the build's committed outputs, by one criterion
per kind (stated in the manifest's header and in `_reasons_*` below), and
every item not built owes one row of FIGURES_NOT_MET.md:

    | <kind> <name> (<what>) | <release> release | not built: <reasons> | ovis/tech/release.toml |

`check` lists every disagreement between the list and the build, either
way: an item not built with no row, a row for an item that is built (or
that the manifest does not hold), a row whose text is not what the build
gives, a cell description the manifest does not list. Rows of other
owners (the width rows of ovis/widths.py) are left alone. Everything is
read from files under one root (the repository by default), so a copy of
the repository is judged the same way.
"""
from __future__ import annotations

import ast
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from .description import PREFIX, DescriptionError, parse

REPO = Path(__file__).resolve().parents[1]
MANIFEST = "ovis/tech/release.toml"   # relative to the root; also the rows' `where`
FIGURES = "FIGURES_NOT_MET.md"
COVERAGE = "ovis/tech/coverage.toml"  # checks CI runs on less than their ground; also their rows' `where`
KINDS = ("corner", "cell", "block", "test", "report", "option")
VIEWS = ("gds", "lef", "liberty", "verilog", "cdl")
IDENT = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# Keys each kind takes beyond id, release and what: (required, optional).
_KEYS = {
    "corner": ((), ()),
    "cell": (("drives",), ()),
    "block": ((), ("spec_top", "generator")),
    "test": (("function",), ()),
    "report": (("holds",), ()),
    "option": (("model",), ()),
}


def lib_names(cell: str, drives) -> str:
    """A cell's library names in a row: ovis_<cell>_<d>, or ovis_<cell>_{1,2,4}."""
    if len(drives) == 1:
        return f"{PREFIX}_{cell}_{drives[0]}"
    return f"{PREFIX}_{cell}_{{{','.join(str(d) for d in drives)}}}"


class ReleaseError(ValueError):
    """A malformed manifest: one line naming the cause."""


@dataclass(frozen=True)
class Item:
    kind: str
    id: str
    release: str
    what: str
    data: dict = field(default_factory=dict, compare=False)

    @property
    def name(self) -> str:
        """The item's name in a row: a cell by its library names."""
        return lib_names(self.id, self.data["drives"]) if self.kind == "cell" else self.id

    @property
    def figure(self) -> str:
        return f"{self.kind} {self.name} ({self.what})"


@dataclass(frozen=True)
class Manifest:
    releases: tuple[str, ...]          # in the manifest's order
    views: tuple[str, ...]
    items: tuple[Item, ...]            # by release, then kind (KINDS), then file order
    source: Path


@dataclass(frozen=True)
class Row:
    figure: str
    target: str
    measured: str
    where: str

    def line(self) -> str:
        return f"| {self.figure} | {self.target} | {self.measured} | {self.where} |"


def _fail(path: Path, msg: str) -> ReleaseError:
    return ReleaseError(" ".join(f"{path.name}: {msg}".split()))


def _text(value, what: str, path: Path) -> str:
    if not isinstance(value, str) or not value.strip():
        raise _fail(path, f"{what} must be a non-empty string, got {value!r}")
    if "|" in value or "\n" in value:
        raise _fail(path, f"{what} {value!r} holds '|' or a line break (it becomes a table cell)")
    return value.strip()


def read_manifest(path: Path) -> Manifest:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise _fail(path, f"no release manifest at {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise _fail(path, f"not valid TOML ({e})") from None
    unknown = sorted(set(data) - {"release", "view", *KINDS})
    if unknown:
        raise _fail(path, f"unknown table(s) {unknown}; a manifest holds release, view and {', '.join(KINDS)}")
    releases = data.get("release")
    if not isinstance(releases, dict) or not releases:
        raise _fail(path, "no [release.<name>] table")
    for r, body in releases.items():
        if not IDENT.match(r) or not isinstance(body, dict) or set(body) != {"what"}:
            raise _fail(path, f"[release.{r}] must be a plain name with `what` only")
        _text(body["what"], f"[release.{r}] what", path)
    views = []
    for v in _entries(data, "view", path):
        if set(v) != {"id", "what"}:
            raise _fail(path, f"a [[view]] takes id and what only, got {sorted(v)}")
        if v["id"] not in VIEWS:
            raise _fail(path, f"unknown view {v['id']!r}; views are {', '.join(VIEWS)}")
        if v["id"] in views:
            raise _fail(path, f"view {v['id']!r} listed twice")
        _text(v["what"], f"view {v['id']} what", path)
        views.append(v["id"])
    if not views:
        raise _fail(path, "no [[view]]: every cell owes its views")
    items = []
    for kind in KINDS:
        seen = set()
        for e in _entries(data, kind, path):
            items.append(_item(kind, e, releases, seen, path))
    order = {r: i for i, r in enumerate(releases)}
    items.sort(key=lambda it: order[it.release])   # stable: kind and file order kept within a release
    return Manifest(tuple(releases), tuple(views), tuple(items), path)


def _entries(data: dict, key: str, path: Path) -> list[dict]:
    got = data.get(key, [])
    if not isinstance(got, list) or not all(isinstance(e, dict) for e in got):
        raise _fail(path, f"{key} must be an array of tables ([[{key}]])")
    return got


def _item(kind: str, e: dict, releases: dict, seen: set, path: Path) -> Item:
    where = f"[[{kind}]] {e.get('id', '(no id)')!s}"
    ident = e.get("id")
    if not isinstance(ident, str) or not IDENT.match(ident):
        raise _fail(path, f"a [[{kind}]] needs an id, a plain name, got {ident!r}")
    if ident in seen:
        raise _fail(path, f"{where} listed twice")
    seen.add(ident)
    if e.get("release") not in releases:
        raise _fail(path, f"{where}: release {e.get('release')!r} is not one of {', '.join(releases)}")
    what = _text(e.get("what"), f"{where} what", path)
    required, optional = _KEYS[kind]
    missing = [k for k in required if k not in e]
    extra = sorted(set(e) - {"id", "release", "what", *required, *optional})
    if missing or extra:
        raise _fail(path, f"{where}: " + "; ".join(
            ([f"missing {missing}"] if missing else []) + ([f"unknown key(s) {extra}"] if extra else [])))
    data = {k: e[k] for k in (*required, *optional) if k in e}
    if kind == "cell":
        d = data["drives"]
        if (not isinstance(d, list) or not d or any(type(x) is not int or x < 1 for x in d)
                or len(set(d)) != len(d)):
            raise _fail(path, f"{where}: drives must be distinct positive integers, got {d!r}")
        data["drives"] = tuple(sorted(d))
    elif kind == "block":
        if ("spec_top" in data) == ("generator" in data):
            raise _fail(path, f"{where}: give exactly one of spec_top and generator")
        if "spec_top" in data and (not isinstance(data["spec_top"], str) or not IDENT.match(data["spec_top"])):
            raise _fail(path, f"{where}: spec_top must be a module name, got {data['spec_top']!r}")
        g = data.get("generator")
        if g is not None and (not isinstance(g, dict) or set(g) != {"source", "function"}
                              or not isinstance(g["source"], str) or not g["source"].endswith(".py")
                              or not isinstance(g["function"], str) or not IDENT.match(g["function"])):
            raise _fail(path, f"{where}: generator must be {{ source = \"<file>.py\", function = \"<name>\" }}, got {g!r}")
    elif kind == "test":
        f = data["function"]
        if not isinstance(f, str) or not IDENT.match(f) or not f.startswith("test_"):
            raise _fail(path, f"{where}: function must be a test function's name (test_...), got {f!r}")
    elif kind == "report":
        h = data["holds"]
        if not isinstance(h, list) or not h or any(not isinstance(x, dict) or set(x) != {"file", "text"} for x in h):
            raise _fail(path, f"{where}: holds must be a non-empty list of {{ file, text }}, got {h!r}")
        data["holds"] = tuple((_text(x["file"], f"{where} file", path), _text(x["text"], f"{where} text", path))
                              for x in h)
    elif kind == "option":
        data["model"] = _text(data["model"], f"{where} model", path)
    return Item(kind, ident, e["release"], what, data)


# ------------------------------------------------------------- the build
class Build:
    """What the repository under `root` holds, each file read once."""

    def __init__(self, root: Path, manifest: Manifest):
        self.root = Path(root)
        self.manifest = manifest

    def _read(self, rel: str) -> str | None:
        p = self.root / rel
        return p.read_text() if p.is_file() else None

    @cached_property
    def characterization_corners(self) -> set[str]:
        text = self._read("ovis/tech/corners.toml")
        return set(tomllib.loads(text)) if text is not None else set()

    def liberty_file(self, corner: str) -> str:
        return f"views/ovis__{corner}.lib"

    @cached_property
    def corners(self) -> tuple[str, ...]:
        """The manifest's corners that are built: those a cell's Liberty is owed at."""
        return tuple(it.id for it in self.manifest.items if it.kind == "corner" and not self.reasons(it))

    def _names(self, rel: str, pattern: str) -> set[str]:
        text = self._read(rel)
        return set() if text is None else set(re.findall(pattern, text, re.M))

    @cached_property
    def audited(self) -> set[str]:
        return self._names("reports/contacts.md", r"^## (\S+)\s*$")

    @cached_property
    def macros(self) -> set[str]:
        return self._names("views/ovis.lef", r"^MACRO\s+(\S+)\s*$")

    @cached_property
    def modules(self) -> set[str]:
        return self._names("views/ovis.v", r"^\s*module\s+(\w+)")

    def liberty_cells(self, corner: str) -> set[str]:
        return self._names(self.liberty_file(corner), r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)")

    def cdl(self, name: str) -> str | None:
        """The hand CDL of a cell, if it holds that cell's .subckt."""
        text = self._read(f"cdl/{name}.cdl")
        if text is None or not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.M | re.I):
            return None
        return text

    @cached_property
    def test_functions(self) -> set[str]:
        names = set()
        for p in sorted((self.root / "tests").glob("test_*.py")):
            names |= _functions(p.read_text(), p)
        return names

    @cached_property
    def spec_top(self) -> str | None:
        text = self._read("ovis/tech/signoff.toml")
        return None if text is None else tomllib.loads(text).get("design", {}).get("top")

    # ---- cells
    def description(self, cell: str):
        """(parsed description, None) or (None, why not)."""
        rel = f"ovis/cells/{cell}.toml"
        if not (self.root / rel).is_file():
            return None, f"no description {rel}"
        try:
            c = parse(self.root / rel)
        except DescriptionError:
            return None, f"its description {rel} does not parse"
        if c.name != cell:
            return None, f"{rel} describes {c.name}, not {cell}"
        return c, None

    def missing_views(self, names: list[str]) -> list[str]:
        """For each view not present for some of `names`: one phrase naming them."""
        out = []
        for view in self.manifest.views:
            if view == "liberty":
                for corner in self.corners:
                    have = self.liberty_cells(corner)
                    out += _lacking(names, have, f"no cell in {self.liberty_file(corner)}")
                continue
            have = {"gds": self.audited, "lef": self.macros, "verilog": self.modules}.get(view)
            if view == "cdl":
                have = {n for n in names if self.cdl(n) is not None}
            where = {"gds": "no audit of the drawn GDS in reports/contacts.md", "lef": "no MACRO in views/ovis.lef",
                     "verilog": "no module in views/ovis.v", "cdl": "no hand CDL cdl/<cell>.cdl with its .subckt"}[view]
            out += _lacking(names, have, where)
        return out

    @cached_property
    def built_cells(self) -> list[str]:
        """Cells of the cells folder with every view at every drive of their description."""
        out = []
        for p in sorted((self.root / "ovis/cells").glob("*.toml")):
            c, why = self.description(p.stem)
            if c is not None and not self.missing_views([c.lib_name(d) for d in c.drives]):
                out.append(c)
        return out

    # ---- the criteria
    def reasons(self, item: Item) -> list[str]:
        """Why the item is not built; empty when it is."""
        return getattr(self, f"_reasons_{item.kind}")(item)

    def _reasons_corner(self, item: Item) -> list[str]:
        out = []
        if item.id not in self.characterization_corners:
            out.append("not a characterization corner in ovis/tech/corners.toml")
        if self._read(self.liberty_file(item.id)) is None:
            out.append(f"no {self.liberty_file(item.id)}")
        return out

    def _reasons_cell(self, item: Item) -> list[str]:
        c, why = self.description(item.id)
        if c is None:
            return [why]
        out = []
        lacking = [d for d in item.data["drives"] if d not in c.drives]
        if lacking:
            out.append(f"drive(s) {', '.join(f'x{d}' for d in lacking)} not in its description")
        return out + self.missing_views([c.lib_name(d) for d in item.data["drives"] if d in c.drives])

    def _reasons_block(self, item: Item) -> list[str]:
        if "spec_top" in item.data:
            top, out = item.data["spec_top"], []
            if self.spec_top != top:
                out.append(f"the sign-off spec's top is {self.spec_top}, not {top}")
            net = self._read(f"tests/cases/{top}.v")
            if net is None or not re.search(rf"^\s*module\s+{re.escape(top)}\b", net, re.M):
                out.append(f"no netlist tests/cases/{top}.v defining module {top}")
            return out
        src, fn = item.data["generator"]["source"], item.data["generator"]["function"]
        text = self._read(src)
        if text is None:
            return [f"no generator {src}"]
        if fn not in _functions(text, self.root / src, top_level=True):
            return [f"{src} defines no function {fn}"]
        return []

    def _reasons_test(self, item: Item) -> list[str]:
        fn = item.data["function"]
        return [] if fn in self.test_functions else [f"no test function {fn} in tests/test_*.py"]

    def _reasons_report(self, item: Item) -> list[str]:
        out = []
        for rel, text in item.data["holds"]:
            body = self._read(rel)
            if body is None:
                if f"no {rel}" not in out:
                    out.append(f"no {rel}")
            elif text not in body:
                out.append(f"{rel} does not hold `{text}`")
        return out

    def _reasons_option(self, item: Item) -> list[str]:
        model = re.compile(rf"^[XM]\S*\s.*\b{re.escape(item.data['model'])}\b", re.M | re.I)
        for c in self.built_cells:
            if all(model.search(self.cdl(c.lib_name(d)) or "") for d in c.drives):
                return []
        return [f"no built cell whose hand CDL at every drive has a {item.data['model']} device"]


def _lacking(names: list[str], have: set[str], where: str) -> list[str]:
    gone = [n for n in names if n not in have]
    return [f"{where}: {', '.join(gone)}"] if gone else []


def _functions(text: str, path: Path, top_level: bool = False) -> set[str]:
    try:
        tree = ast.parse(text, filename=str(path))
    except SyntaxError as e:
        raise ReleaseError(f"{path.name}: does not parse as Python ({e.msg}, line {e.lineno})") from None
    nodes = tree.body if top_level else ast.walk(tree)
    return {n.name for n in nodes if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}


# ------------------------------------------------------------- the rows
def manifest(root: Path = REPO) -> Manifest:
    return read_manifest(Path(root) / MANIFEST)


def owed(root: Path = REPO) -> list[Row]:
    """One row per item the build does not produce yet, in manifest order."""
    m = manifest(root)
    b = Build(root, m)
    out = []
    for it in m.items:
        why = b.reasons(it)
        if why:
            out.append(Row(it.figure, f"{it.release} release", "not built: " + "; ".join(why), MANIFEST))
    return out + _coverage_rows(root)


@dataclass(frozen=True)
class Reduced:
    """A check CI runs on less than its whole ground (ovis/tech/coverage.toml)."""
    check: str
    cells: tuple[str, ...]
    full: str
    kept: str
    reason: str
    data: dict = field(default_factory=dict, compare=False)

    def figure(self, root: Path) -> str:
        names = [lib_names(c, parse(Path(root) / "ovis/cells" / f"{c}.toml").drives) for c in self.cells]
        return f"check {self.check} of {', '.join(names)}"


_REDUCED_KEYS = ("check", "cells", "full", "kept", "reason")


def reduced(root: Path = REPO) -> list[Reduced]:
    """Every reduced check, as the tests that run them read it."""
    path = Path(root) / COVERAGE
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise _fail(path, f"cannot be read: {err}") from None
    out = []
    for k, e in enumerate(data.get("reduced", [])):
        if not isinstance(e, dict):
            raise _fail(path, f"[[reduced]] entry {k + 1} is not a table")
        missing = [key for key in _REDUCED_KEYS if key not in e]
        if missing:
            raise _fail(path, f"[[reduced]] entry {k + 1} lacks {', '.join(missing)}")
        if not e["cells"] or not all(isinstance(c, str) and IDENT.match(c) for c in e["cells"]):
            raise _fail(path, f"[[reduced]] entry {k + 1}: cells must be description names")
        for c in e["cells"]:
            if not (Path(root) / "ovis/cells" / f"{c}.toml").exists():
                raise _fail(path, f"[[reduced]] entry {k + 1}: no description ovis/cells/{c}.toml")
        texts = {key: " ".join(str(e[key]).split()) for key in ("check", "full", "kept", "reason")}
        if any("|" in t for t in texts.values()):
            raise _fail(path, f"[[reduced]] entry {k + 1}: '|' would break the table")
        out.append(Reduced(texts["check"], tuple(e["cells"]), texts["full"], texts["kept"], texts["reason"],
                           {key: v for key, v in e.items() if key not in _REDUCED_KEYS}))
    return out


def reduced_for(check: str, cell: str, root: Path = REPO) -> dict | None:
    """The reduction of `check` for the description `cell` (its extra keys,
    e.g. slew_rows), or None when the check runs in full on it."""
    hits = [r.data for r in reduced(root) if r.check == check and cell in r.cells]
    if len(hits) > 1:
        raise ReleaseError(f"{COVERAGE}: {check} is reduced for {cell} more than once")
    return hits[0] if hits else None


def _coverage_rows(root: Path) -> list[Row]:
    return [Row(r.figure(root), r.full, f"reduced: {r.kept}; {r.reason}", COVERAGE) for r in reduced(root)]


def rows(root: Path = REPO) -> str:
    """The rows the list owes, to stand in FIGURES_NOT_MET.md."""
    return "\n".join(r.line() for r in owed(root))


def _table_rows(text: str) -> list[tuple[int, Row | None, str]]:
    """(line index, row or None if it has not four cells, line) for every
    table line of the list other than the header and its rule."""
    out = []
    for i, line in enumerate(text.splitlines()):
        s = line.strip()
        if not s.startswith("|") or re.match(r"^\|\s*figure\s*\|", s) or re.match(r"^\|[\s:|-]+\|$", s):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        out.append((i, Row(*cells) if len(cells) == 4 else None, s))
    return out


def _mine(row: Row | None, line: str, figures: set[str]) -> bool:
    """A row this module answers for: it names the manifest as its place, or
    a manifest item as its figure."""
    if row is None:
        return MANIFEST in line or COVERAGE in line
    return row.where in (MANIFEST, COVERAGE) or row.figure in figures


def check(figures_text: str, root: Path = REPO) -> list[str]:
    """Every disagreement between the list and the build, one line each."""
    m = manifest(root)
    want = {r.figure: r for r in owed(root)}
    items = {it.figure: it for it in m.items}
    out, seen = [], set()
    for _, row, line in _table_rows(figures_text):
        if not _mine(row, line, set(items)):
            continue
        if row is None:
            out.append(f"row `{line}` is not four cells: figure, target, measured, where")
            continue
        if row.figure in seen:
            out.append(f"{row.figure}: more than one row in {FIGURES}")
            continue
        seen.add(row.figure)
        if row.figure not in want:
            if row.figure in items:
                out.append(f"{row.figure}: has a row in {FIGURES} but is built")
            elif row.where == COVERAGE:
                out.append(f"{row.figure}: has a row in {FIGURES} but {COVERAGE} names no such reduced check")
            else:
                out.append(f"{row.figure}: has a row in {FIGURES} but names no item of {MANIFEST}")
        elif row != want[row.figure]:
            w = want[row.figure]
            out.append(f"{row.figure}: {FIGURES} says `{row.target} | {row.measured} | {row.where}`; "
                       f"the build gives `{w.target} | {w.measured} | {w.where}`")
    for fig, w in want.items():
        if fig not in seen:
            out.append(f"{fig}: {w.measured} and has no row in {FIGURES}")
    # a cell the library builds belongs to a release: the manifest is the whole truth
    listed = {it.id for it in m.items if it.kind == "cell"}
    for p in sorted((Path(root) / "ovis/cells").glob("*.toml")):
        if p.stem not in listed:
            out.append(f"cell {p.stem}: has a description ovis/cells/{p.name} but no item in {MANIFEST}")
    return out


def update(figures_text: str, root: Path = REPO) -> str:
    """The list with this module's rows replaced by the rows owed now (after
    the other rows of the table, which stay as they are)."""
    items = {it.figure for it in manifest(root).items}
    lines = figures_text.splitlines()
    drop = {i for i, row, line in _table_rows(figures_text) if _mine(row, line, items)}
    kept = [l for i, l in enumerate(lines) if i not in drop]
    table = [i for i, l in enumerate(kept) if l.strip().startswith("|")]
    if not table:
        raise ReleaseError(f"{FIGURES}: no table `| figure | target | measured | where |` to hold the rows")
    at = table[-1] + 1
    new = [r.line() for r in owed(root)]
    return "\n".join(kept[:at] + new + kept[at:]) + "\n"


def main(argv: list[str] | None = None) -> int:
    """`python -m ovis.release`: print the rows owed; `--write`: put them in
    FIGURES_NOT_MET.md in place of the old ones."""
    args = list(sys.argv[1:] if argv is None else argv)
    if args not in ([], ["--write"]):
        print("usage: python -m ovis.release [--write]", file=sys.stderr)
        return 2
    try:
        if args:
            path = REPO / FIGURES
            path.write_text(update(path.read_text()))
            left = check(path.read_text())
            print("\n".join(left) if left else f"{FIGURES}: rows agree with {MANIFEST} and the build")
            return 1 if left else 0
        print(rows())
    except (ReleaseError, OSError) as err:
        print(f"ovis.release: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
