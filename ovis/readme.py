"""The README's figures that come from committed reports, written from them.

A figure typed into the README goes stale the day its report is made again
(a sentence once said every cell was one site above its bound while the
full adders were three and four). So the README's paragraphs that quote
reports are blocks written here from those reports, between the marks

    <!-- ovis.readme: NAME -->
    ...
    <!-- /ovis.readme: NAME -->

and `check` (run by tests/test_40_readme.py) fails while a block differs
from what its report gives, while a block is missing, or while the README
states outside a block what a block states (a phrase of `OUTSIDE`).
`python -m ovis.readme --write` writes the blocks again. Figures the README
quotes from the routed block's tools (STA, the router's log, the via
census) are held to a run of those tools by the tests that run them
(tests/test_15_signoff_spec.py, tests/test_27_vias.py); figures of the
block's netlist and of the Liberty are held to tests/cases/add48.v and
views/ by tests/test_40_readme.py.
"""
from __future__ import annotations

import re
import sys
from collections.abc import Callable
from pathlib import Path

from .rules import Rules

REPO = Path(__file__).resolve().parents[1]
README = "README.md"
REPORTS = "reports"

_ROW = re.compile(r"^\| (ovis_\w+?)_(\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \|")
_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


class ReadmeError(RuntimeError):
    pass


def _sites(n: int) -> str:
    return f"{_WORDS.get(n, str(n))} site{'s' if n != 1 else ''}"


def width_rows(text: str) -> list[tuple[str, int, int, int, int]]:
    """(family, drive, sites, bound, links) per cell of reports/widths.md."""
    out = []
    for line in text.splitlines():
        m = _ROW.match(line)
        if m:
            fam, d, sites, bound, over, links = m.groups()
            if int(sites) - int(bound) != int(over):
                raise ReadmeError(f"reports/widths.md: {fam}_{d}: over {over} is not {sites} - {bound}")
            out.append((fam, int(d), int(sites), int(bound), int(links)))
    if not out:
        raise ReadmeError("reports/widths.md: no cell rows")
    return out


def _names(fam: str, drives: list[int]) -> str:
    return f"`{fam}_{drives[0]}`" if len(drives) == 1 else f"`{fam}_{{{','.join(map(str, drives))}}}`"


def _series(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def widths_block(root: Path = REPO) -> str:
    """How far each cell is above its bound, and what the bound leaves out."""
    rows = width_rows((Path(root) / REPORTS / "widths.md").read_text())
    by_over: dict[int, dict[str, list[int]]] = {}
    links: dict[int, dict[str, list[int]]] = {}
    for fam, d, sites, bound, n_links in rows:
        by_over.setdefault(sites - bound, {}).setdefault(fam, []).append(d)
        links.setdefault(n_links, {}).setdefault(fam, []).append(d)
    over = [f"by {_sites(k)} " + _series([_names(f, ds) for f, ds in sorted(v.items())])
            for k, v in sorted(by_over.items()) if k > 0]
    at = by_over.get(0, {})
    parts = [f"Each cell takes whole sites; `reports/widths.md` puts its width beside a lower bound computed"
             " from the rule table and its placement (every rule at minimum; devices, contacts and diffusion"
             " ends only — no poly heads or routing links)."]
    if over:
        parts.append(("Every cell today is above its bound: " if not at else "Above its bound: ")
                     + "; ".join(over) + ". Each cell above its bound is a row of `FIGURES_NOT_MET.md` (a test"
                     " keeps the list and the build equal).")
    if at:
        parts.append("At its bound: " + _series([_names(f, ds) for f, ds in sorted(at.items())]) + ".")
    link_text = "; ".join(_series([_names(f, ds) for f, ds in sorted(v.items())]) + f" {_WORDS.get(k, k)}"
                          for k, v in sorted(links.items()))
    r = Rules()
    lic, m = r.rule("licon_size").min, lambda n: r.rule(n).min  # noqa: E731
    head = lic + 2 * m("poly_enc_licon") + m("poly_space")
    contacted = r.devices["gate_length_um"] + 2 * m("licon_space_gate") + lic
    parts.append("What the bound leaves out is what costs those sites: the poly heads at the pad height (head"
                 f" pitch {head:.2f} um against a contacted pitch of {contacted:.2f} um, each at the rule table's"
                 " minimum) and the routing links through the pad"
                 f" track (`reports/widths.md`, column links: {link_text}); the compactor lowers a rule to its"
                 " minimum wherever that saves a site.")
    return "\n".join(_wrap(" ".join(parts)))


def kit_rows(text: str) -> dict[str, tuple[float, float]]:
    """kit cell -> (worst rise from its Liberty, worst rise on the bench), ns,
    from reports/compare_kit.md (a kit cell compared in two groups must read
    the same in both)."""
    from .reports import BENCH, LIBERTY, read_rows
    got: dict[str, dict[str, float]] = {}
    for r in read_rows(text):
        if r.cell.startswith("ovis_"):
            continue
        seen = got.setdefault(r.cell, {})
        if r.source in seen and seen[r.source] != r.rise:
            raise ReadmeError(f"reports/compare_kit.md: {r.cell} {r.source} worst rise {seen[r.source]} and "
                              f"{r.rise} in two groups")
        seen[r.source] = r.rise
    out = {}
    for cell, s in sorted(got.items()):
        if set(s) != {LIBERTY, BENCH}:
            raise ReadmeError(f"reports/compare_kit.md: {cell} lacks a {LIBERTY} or {BENCH} row")
        out[cell] = (s[LIBERTY], s[BENCH])
    if not out:
        raise ReadmeError("reports/compare_kit.md: no kit rows")
    return out


def kit_speed_block(root: Path = REPO) -> str:
    """How the kit's tt Liberty stands against the bench on the kit's own
    extraction, worst rising output, cell by cell."""
    rows = kit_rows((Path(root) / REPORTS / "compare_kit.md").read_text())
    each = [f"{c.removeprefix('sky130_fd_sc_hd__')} {100 * (lib / bench - 1):+.1f}%"
            for c, (lib, bench) in rows.items()]
    faster = [c for c, (lib, bench) in rows.items() if lib < bench]
    slower = [c for c, (lib, bench) in rows.items() if lib > bench]
    text = ("On the worst rising output the kit's tt Liberty against that bench on the kit's own extraction"
            f" (`reports/compare_kit.md`): {', '.join(each)}; the Liberty is the faster for {len(faster)} of the"
            f" {len(rows)} kit cells" + (f" and the slower for {len(slower)}." if slower else "."))
    return "\n".join(_wrap(text))


def _wrap(text: str, width: int = 76) -> list[str]:
    lines, cur = [], ""
    for word in text.split():
        if cur and len(cur) + 1 + len(word) > width:
            lines.append(cur)
            cur = word
        else:
            cur = f"{cur} {word}" if cur else word
    return lines + ([cur] if cur else [])


BLOCKS: dict[str, Callable[[Path], str]] = {"widths": widths_block, "kit-speed": kit_speed_block}

# Phrases that state what a block states: found outside every block, they
# are a figure typed by hand.
OUTSIDE = {
    "widths": re.compile(r"\b(?:one|two|three|four|five|six|\d+) sites? (?:above|over|below) (?:its|their|the) bound",
                         re.I),
    "kit-speed": re.compile(r"\bkit'?s? (?:tt )?Liberty is (?:about )?[\d.]+(?:-[\d.]+)?% (?:faster|slower)", re.I),
}


def _mark(name: str) -> tuple[str, str]:
    return f"<!-- ovis.readme: {name} -->", f"<!-- /ovis.readme: {name} -->"


def _span(text: str, name: str) -> tuple[int, int] | None:
    """(start, end) of the block's body in text, or None."""
    a, b = _mark(name)
    i, j = text.find(a), text.find(b)
    if i < 0 or j < i or text.count(a) != 1 or text.count(b) != 1:
        return None
    return i + len(a) + 1, j


def check(text: str, root: Path = REPO) -> list[str]:
    """Every block that is missing or differs from its report, and every
    phrase of a block's kind typed outside the blocks; one line each."""
    out = []
    outside = text
    for name, make in BLOCKS.items():
        span = _span(text, name)
        want = make(root) + "\n"
        if span is None:
            out.append(f"README: no block {name} (between {' and '.join(_mark(name))}); it must read: {want[:120]}...")
            continue
        got = text[span[0]:span[1]]
        if got != want:
            line = text[:span[0]].count("\n") + 1
            out.append(f"README line {line}: block {name} differs from its report; it must read: {want.strip()}")
        outside = outside.replace(got, "")
    for name, pat in OUTSIDE.items():
        for m in pat.finditer(outside):
            line = outside[:m.start()].count("\n") + 1
            out.append(f"README: '{m.group(0)}' typed outside the block {name} (near line {line}): "
                       f"state it in the block, written from its report")
    return out


def write(root: Path = REPO) -> Path:
    """Write every block again from its report (a block must stand in the README)."""
    path = Path(root) / README
    text = path.read_text()
    for name, make in BLOCKS.items():
        span = _span(text, name)
        if span is None:
            raise ReadmeError(f"{README}: no block {name}: put {' and '.join(_mark(name))} where it belongs")
        text = text[:span[0]] + make(root) + "\n" + text[span[1]:]
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if args not in ([], ["--write"]):
        print("usage: python -m ovis.readme [--write]", file=sys.stderr)
        return 2
    if args:
        write()
    bad = check((REPO / README).read_text())
    for line in bad:
        print(line)
    if not bad:
        print(f"{README}: every block agrees with its report")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
