"""Running the external sign-off tools, one thread each."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path


class ToolMissing(RuntimeError):
    pass


class ToolFailed(RuntimeError):
    """The tool could not do the job (input not loaded, no report written)."""


# Threads are capped because checks run in parallel under pytest-xdist;
# ngspice and OpenROAD are OpenMP builds that would take every core.
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


def thread_budget() -> int:
    """Threads one multi-threaded tool run may take: OVIS_THREADS if set,
    else 1, never more than the cores this process may run on."""
    cores = len(os.sched_getaffinity(0))
    raw = os.environ.get("OVIS_THREADS", "").strip()
    if not raw:
        return 1
    if not raw.isdigit() or int(raw) < 1:
        raise ValueError(f"OVIS_THREADS={raw!r}: not a whole number of threads >= 1")
    return min(int(raw), cores)


def require(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise ToolMissing(f"{tool}: not found on PATH")
    return path


def run(cmd: list[str], cwd: Path, log_name: str, env: dict | None = None,
        stdin: str | None = None, timeout: float | None = None) -> str:
    """Run cmd in cwd; stdout+stderr go to cwd/log_name and are returned.

    The exit code is not judged here: none of these tools uses it to report
    violations, and Magic exits non-zero on harmless Tk noise.
    """
    require(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = {**os.environ, **ONE_THREAD, **(env or {})}
    proc = subprocess.run(
        [str(c) for c in cmd], cwd=cwd, env=full_env, input=stdin,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        errors="replace", timeout=timeout,
        stdin=None if stdin is not None else subprocess.DEVNULL,
    )
    (cwd / log_name).write_text(proc.stdout)
    return proc.stdout
