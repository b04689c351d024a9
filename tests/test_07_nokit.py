"""An unknown or missing kit: every test says `nokit` and fails; none passes."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).parent


@pytest.mark.parametrize("env", [{"PDK": "gf180mcuD"}, {"PDK_ROOT": "/nonexistent/pdk"}], ids=["unknown", "missing"])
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
