"""Refresh the committed views/ and reports/ from a finished build.

`make library` writes into build/ only; `make views` calls `refresh`, which
is the one place that writes the committed files. A Liberty file is
rewritten only when the fresh one differs beyond the Liberty compare
(`ovis.views.liberty.compare`: 1% or the absolute floor of each kind) or
in structure (its text with every number masked: a new cell, pin, arc or
attribute), or in the library header; otherwise the committed file stays as
it is, so a rebuild whose figures move in the last digits changes nothing.
Everything derived from the Liberty (Verilog delays, datasheet, kit
comparison) is then derived again from the Liberty that is published, so
the committed set always agrees with itself. LEF, Verilog and reports are
exact text: rewritten when different.

Nothing is written until every decision is made and every file is staged,
and each file is replaced whole (write to a temporary file, then rename).
"""
from __future__ import annotations

import json
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .views.liberty import compare, read_liberty

MANIFEST = "built.json"   # written last by a complete build: what refresh may publish

# A number standing alone (not part of a name like tt_025C_1v80 or ovis_csc0_1).
_NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


class RefreshError(RuntimeError):
    pass


@dataclass(frozen=True)
class Decision:
    name: str       # file name, e.g. ovis__tt_025C_1v80.lib
    action: str     # "new", "rewrite", "keep", "same"
    why: str        # one line: what moved, or why it stays

    def line(self) -> str:
        return f"{self.name}: {self.action} ({self.why})" if self.why else f"{self.name}: {self.action}"


def write_manifest(out: Path, views: dict[str, Path], reports: dict[str, Path],
                   liberty: dict[str, Path]) -> Path:
    path = Path(out) / MANIFEST
    data = {"views": {k: str(Path(v).resolve()) for k, v in views.items()},
            "reports": {k: str(Path(v).resolve()) for k, v in reports.items()},
            "liberty": {k: str(Path(v).resolve()) for k, v in liberty.items()}}
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)
    return path


def read_manifest(out: Path) -> dict[str, dict[str, Path]]:
    path = Path(out) / MANIFEST
    if not path.is_file():
        raise RefreshError(f"{out} holds no complete build (no {MANIFEST}): run `make library` first")
    data = json.loads(path.read_text())
    made = {kind: {k: Path(v) for k, v in data[kind].items()} for kind in ("views", "reports", "liberty")}
    gone = [str(p) for kind in made.values() for p in kind.values() if not p.is_file()]
    if gone:
        raise RefreshError(f"{out}: build incomplete, {len(gone)} file(s) listed in {MANIFEST} are missing"
                           f" (first {gone[0]})")
    return made


def _split_header(text: str) -> tuple[str, str]:
    """(library header up to the first cell, the cells)."""
    at = re.search(r"^\s*cell\s*\(", text, re.M)
    return (text, "") if at is None else (text[:at.start()], text[at.start():])


def liberty_moves(committed: Path, fresh: Path, rel: float = 0.01) -> list[str]:
    """Why `fresh` must replace `committed`; empty when it may stay.

    The header (units, voltages, thresholds, templates) must be the same
    text; the cells must have the same text with numbers masked (any new
    cell, pin, arc, when-state, function or attribute shows there); the
    numbers are judged by the Liberty compare at `rel`.
    """
    a, b = Path(committed).read_text(), Path(fresh).read_text()
    if a == b:
        return []
    (ha, ca), (hb, cb) = _split_header(a), _split_header(b)
    if ha != hb:
        line = next(i for i, (x, y) in enumerate(zip(ha.splitlines() + [""], hb.splitlines() + [""])) if x != y)
        return [f"library header differs at line {line + 1}"]
    ma, mb = _NUMBER.sub("#", ca), _NUMBER.sub("#", cb)
    if ma != mb:
        line = next(i for i, (x, y) in enumerate(zip(ma.splitlines() + [""], mb.splitlines() + [""])) if x != y)
        return [f"structure differs at line {ha.count(chr(10)) + line + 1}"]
    return compare(read_liberty(committed), read_liberty(fresh), rel=rel)


def choose_liberty(committed_dir: Path, fresh: dict[str, Path]) -> tuple[dict[str, Path], list[Decision]]:
    """Per corner, the Liberty to publish: the committed one when the fresh
    one moves only within the compare, else the fresh one."""
    chosen, decisions = {}, []
    for corner, path in fresh.items():   # in the given order: reports list corners so
        old = Path(committed_dir) / path.name
        if not old.is_file():
            chosen[corner], d = path, Decision(path.name, "new", "")
        else:
            moves = liberty_moves(old, path)
            if moves:
                chosen[corner] = path
                more = f" and {len(moves) - 1} more" if len(moves) > 1 else ""
                d = Decision(path.name, "rewrite", f"{moves[0]}{more}")
            elif old.read_text() == path.read_text():
                chosen[corner], d = old, Decision(path.name, "same", "")
            else:
                chosen[corner], d = old, Decision(path.name, "keep", "figures within the 1% compare")
        decisions.append(d)
    return chosen, decisions


def _replace(src: Path, dst: Path) -> None:
    tmp = dst.with_name(f".{dst.name}.tmp")
    shutil.copyfile(src, tmp)
    os.replace(tmp, dst)


_DECIMAL = re.compile(r"(?<![\w.])-?\d+\.\d+(?![\w.])")


def last_digit_only(committed: str, fresh: str) -> bool:
    """The same text but for decimals that differ by at most one unit of
    their last printed digit: what a report re-simulated on a fresh Magic
    extraction (whose coupling capacitors vary in their last digit from run
    to run) changes by, and no more."""
    if _DECIMAL.sub("#", committed) != _DECIMAL.sub("#", fresh):
        return False
    for a, b in zip(_DECIMAL.findall(committed), _DECIMAL.findall(fresh)):
        places = len(a.split(".")[1])
        if places != len(b.split(".")[1]) or abs(float(a) - float(b)) > 10.0 ** -places * (1 + 1e-9):
            return False
    return True


def publish(staged: dict[str, Path], target: Path, tolerant: bool = False) -> list[Decision]:
    """Write each staged file into target when its text differs (all
    decisions first, then the writes); with `tolerant`, a file whose
    decimals moved by one unit of their last digit only is kept."""
    target = Path(target)
    plan = []
    for name, src in sorted(staged.items()):
        dst = target / name
        if not dst.is_file():
            plan.append((src, dst, Decision(name, "new", "")))
        elif tolerant and dst.read_bytes() != Path(src).read_bytes() and \
                last_digit_only(dst.read_text(), Path(src).read_text()):
            plan.append((None, dst, Decision(name, "keep", "decimals moved by one unit of their last digit")))
        elif dst.read_bytes() != Path(src).read_bytes():
            plan.append((src, dst, Decision(name, "rewrite", "text differs")))
        else:
            plan.append((None, dst, Decision(name, "same", "")))
    target.mkdir(parents=True, exist_ok=True)
    for src, dst, _ in plan:
        if src is not None:
            _replace(src, dst)
    return [d for _, _, d in plan]


def refresh(out: Path, views: Path, reports: Path) -> list[Decision]:
    """Publish the build in `out` into the committed `views` and `reports`.

    The Liberty files are chosen first (kept or rewritten); the build's
    views and reports are then made again from the chosen Liberty (no new
    characterization, and the build's own simulations of the layout) in out/publish, and that set is written where it
    differs. Files in views/ or reports/ that the build does not make are
    left alone and named.
    """
    from .library import build_all, simulated_of
    out = Path(out).resolve()
    made = read_manifest(out)
    libs, lib_decisions = choose_liberty(views, made["liberty"])
    stage = out / "publish"
    if stage.exists():
        shutil.rmtree(stage)
    # the layout's simulations are the build's (checked below to be of the
    # current sources); only what follows the Liberty is made again
    build_all(stage, liberty=libs, simulated=simulated_of(out))
    again = read_manifest(stage)
    if set(again["views"]) != set(made["views"]) or set(again["reports"]) != set(made["reports"]):
        raise RefreshError("publish pass made other files than the build: "
                           f"{sorted(set(again['views']) ^ set(made['views']))}"
                           f"{sorted(set(again['reports']) ^ set(made['reports']))}")
    # The publish pass makes everything but the Liberty from the sources as
    # they are now: a build made from other sources must not be mixed in.
    from .library import LEF_NAME
    if again["views"][LEF_NAME].read_bytes() != made["views"][LEF_NAME].read_bytes():
        raise RefreshError(f"the build in {out} is not from the current sources (its {LEF_NAME} differs):"
                           " run `make library` again")
    lib_names = {p.name for p in libs.values()}
    decided = {d.name: d for d in lib_decisions}
    out_lines = []
    for d in publish(again["views"], views) + publish(again["reports"], reports, tolerant=True):
        out_lines.append(decided.get(d.name, d) if d.name in lib_names else d)
    for folder, names in ((views, again["views"]), (reports, again["reports"])):
        for extra in sorted(p.name for p in Path(folder).iterdir() if p.is_file()):
            if extra not in names:
                out_lines.append(Decision(extra, "left", "not made by this build"))
    return out_lines
