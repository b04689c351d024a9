"""An unknown or missing kit: every test says `nokit` and fails; none passes."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).parent


@pytest.mark.parametrize("env", [{"PDK": "nokit"}, {"PDK_ROOT": "/nonexistent/pdk"}], ids=["unknown", "missing"])
def test_without_kit_every_test_fails_with_nokit(env, tmp_path):
    e = {**os.environ, **env, "COLUMNS": "1000"}
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", "-rf",
                        "--basetemp", str(tmp_path / "t"), str(TESTS)],
                       capture_output=True, text=True, env=e, cwd=TESTS.parent)
    out = p.stdout + p.stderr
    tail = out.strip().splitlines()[-1]
    assert p.returncode != 0, tail
    failed = int(m.group(1)) if (m := re.search(r"(\d+) failed", tail)) else 0
    assert failed > 0 and not re.search(r"\d+ (passed|skipped|error)", tail), tail
    lines = [l for l in out.splitlines() if l.startswith("FAILED ")]
    assert len(lines) == failed, f"{len(lines)} FAILED lines for {failed} failures"
    assert all("nokit" in l for l in lines), [l for l in lines if "nokit" not in l][:3]


# Where the project names a kit (an assignment to PDK, a kit's folder under
# PDK_ROOT), the name is one that lies under $PDK_ROOT on this machine, or the
# made-up `nokit`. The pattern finds the three forms the project writes: a
# shell or make assignment, make's conditional one, and a Python dict entry.
_PDK_NAMED = __import__("re").compile(r"""\bPDK\b["']?\s*[:?]?=?\s*[:=]\s*["']?([A-Za-z][\w.-]*)""")


def _named_kits(text: str) -> set[str]:
    return {m.group(1) for m in _PDK_NAMED.finditer(text)}


def test_every_kit_named_lies_under_pdk_root():
    from ovis.kit import kit
    here = {p.name for p in kit().root.iterdir() if p.is_dir()} | {"nokit"}
    repo = TESTS.parent
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=repo,
                            capture_output=True, text=True, check=True).stdout.split()
    files = [repo / f for f in listed if (repo / f).is_file()]
    named = {}
    for p in files:
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        for n in _named_kits(text):
            named.setdefault(n, []).append(str(p.relative_to(repo)))
    assert "sky130A" in named, f"the scan found no kit name at all ({sorted(named)}): the pattern is broken"
    stray = {n: where for n, where in named.items() if n not in here}
    assert not stray, f"kits named that are not under {kit().root}: {stray}"


@pytest.mark.parametrize("line, name", [('PDK=nokit', "nokit"), ('{"PDK": "sky130A"}', "sky130A"),
                                        ("PDK       ?= sky130A", "sky130A"), ('PDK="${PDK:-x}"', None)])
def test_the_kit_name_scan_finds_assignments(line, name):
    assert _named_kits(line) == ({name} if name else set())
