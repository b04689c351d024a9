"""The tool check (.ci/tools.sh): every tool of the image present at a
version we know works, one line for each that is missing or too old; and
`make test` runs one pytest worker per usable core."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / ".ci" / "tools.sh"
BASE = ("cat", "grep", "head", "mktemp", "rm", "sed", "timeout")

# What each tool prints, in its own words, at the minimum version.
AT_MINIMUM = {
    "magic": "8.3.629",
    "netgen": "Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970",
    "ngspice": "******\n** ngspice-45 : Circuit level simulation program",
    "klayout": "KLayout 0.30",
    "openroad": "26Q2 ",
    "sta": "3.1.0",
    "yosys": "Yosys 0.69+post (git sha1 v0.69, Release)",
    "iverilog": "Icarus Verilog version 13.0 (stable) (v13_0)",
    "vvp": "Icarus Verilog runtime version 13.0 (stable) (v13_0)",
}


def _check(tmp_path: Path, prints: dict[str, str | None]) -> subprocess.CompletedProcess:
    """tools.sh with fake tools (None: not on PATH) and nothing else of ours on PATH."""
    fake = tmp_path / "bin"
    fake.mkdir(exist_ok=True)
    for tool, text in prints.items():
        if text is not None:
            p = fake / tool
            p.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n")
            p.chmod(0o755)
    # only the commands the script itself uses: /usr/bin also holds older
    # Debian builds of some tools (vvp 12, klayout) that must not be found
    base = tmp_path / "base"
    base.mkdir(exist_ok=True)
    for cmd in BASE:
        if not (base / cmd).exists():
            (base / cmd).symlink_to(shutil.which(cmd, path="/usr/bin:/bin"))
    env = {"PATH": f"{fake}:{base}", "HOME": str(tmp_path)}
    return subprocess.run(["/bin/bash", str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)


def test_real_tools_pass():
    p = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout == "", p.stdout + p.stderr


def test_all_at_minimum_pass(tmp_path):
    p = _check(tmp_path, AT_MINIMUM)
    assert p.returncode == 0 and p.stdout == "", p.stdout + p.stderr


@pytest.mark.parametrize("tool,text", [
    ("magic", "8.3.630"), ("magic", "8.4.0"), ("netgen", "Netgen 1.5.322 compiled"),
    ("ngspice", "** ngspice-46 : Circuit"), ("klayout", "KLayout 0.30.8"), ("klayout", "KLayout 1.0"),
    ("openroad", "26Q3"), ("openroad", "27Q1"), ("sta", "3.1.1"), ("yosys", "Yosys 0.70"),
    ("iverilog", "Icarus Verilog version 13.1 (devel)"),
])
def test_newer_passes(tmp_path, tool, text):
    p = _check(tmp_path, {**AT_MINIMUM, tool: text})
    assert p.returncode == 0 and p.stdout == "", p.stdout + p.stderr


@pytest.mark.parametrize("tool,text,shown", [
    ("magic", "8.3.628", "8.3.628"), ("magic", "8.2.999", "8.2.999"),
    ("netgen", "Netgen 1.5.320 compiled", "1.5.320"),
    ("ngspice", "** ngspice-44 : Circuit", "ngspice-44"),
    ("klayout", "KLayout 0.29.12", "0.29.12"),
    ("openroad", "26Q1", "26Q1"), ("openroad", "25Q4", "25Q4"),
    ("sta", "3.0.9", "3.0.9"), ("yosys", "Yosys 0.68+post", "0.68"),
    ("iverilog", "Icarus Verilog version 12.0 (stable)", "12.0"),
    ("vvp", "Icarus Verilog runtime version 12.0 (stable)", "12.0"),
])
def test_older_fails_with_one_line(tmp_path, tool, text, shown):
    p = _check(tmp_path, {**AT_MINIMUM, tool: text})
    lines = p.stdout.splitlines()
    assert p.returncode == 1 and len(lines) == 1, p.stdout + p.stderr
    assert lines[0].startswith(f"tools: {tool} ") and shown in lines[0] and "below the minimum" in lines[0], lines


MINIMUM = {"magic": "8.3.629", "netgen": "1.5.321", "ngspice": "45", "klayout": "0.30", "openroad": "26Q2",
           "sta": "3.1.0", "yosys": "0.69", "iverilog": "13.0", "vvp": "13.0"}


@pytest.mark.parametrize("tool", sorted(AT_MINIMUM))
def test_missing_fails_with_one_line(tmp_path, tool):
    p = _check(tmp_path, {**AT_MINIMUM, tool: None})
    want = f"tools: {tool} is missing (not on PATH; need {MINIMUM[tool]} or newer)"
    assert p.returncode == 1 and p.stdout.splitlines() == [want], p.stdout + p.stderr


def test_no_version_printed_fails(tmp_path):
    p = _check(tmp_path, {**AT_MINIMUM, "sta": "Segmentation fault"})
    lines = p.stdout.splitlines()
    assert p.returncode == 1 and len(lines) == 1 and lines[0].startswith("tools: sta ") \
        and "printed no version" in lines[0], p.stdout


def test_two_problems_two_lines(tmp_path):
    p = _check(tmp_path, {**AT_MINIMUM, "magic": None, "sta": "3.0.0"})
    assert p.returncode == 1 and len(p.stdout.splitlines()) == 2, p.stdout


def _make_dry_run(cores: list[int]) -> str:
    # a JOBS in the environment must not count either; nproc honours
    # OMP_NUM_THREADS, the Makefile must not
    env = {"PATH": os.environ["PATH"], "HOME": os.environ.get("HOME", "/"), "JOBS": "7", "OMP_NUM_THREADS": "1"}
    p = subprocess.run(["taskset", "-c", ",".join(map(str, cores)), "make", "-n", "test"],
                       capture_output=True, text=True, cwd=REPO, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    return next(l for l in p.stdout.splitlines() if "pytest" in l)


def test_one_worker_per_usable_core():
    cores = sorted(os.sched_getaffinity(0))
    assert " -n 1 " in _make_dry_run(cores[:1])
    line = _make_dry_run(cores)
    assert f" -n {len(cores)} " in line and "OVIS_JOBS=1" in line, line
