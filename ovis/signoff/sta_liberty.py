"""OpenSTA's own reading of a Liberty file: every Warning and Error line.

`sta -no_init -exit script.tcl` with only `read_liberty`: OpenSTA prints a
line "Warning NNNN: file line N, ..." for each problem it tolerates and
"Error ..." for what stops it; its exit code says nothing. A Liberty is clean
for OpenSTA when the script finishes and no such line was printed.
"""
from __future__ import annotations

import re
from pathlib import Path

from ovis.signoff.tools import ToolFailed, run

_SCRIPT = """if {[catch {read_liberty {%s}} e]} { puts "Error: read_liberty: $e" }
puts OVIS_DONE
exit
"""
_PROBLEM = re.compile(r"^.*\b(Warning|Error)\b.*$", re.M)


def sta_problems(liberty: Path, workdir: Path) -> list[str]:
    """The Warning/Error lines OpenSTA prints while reading `liberty`."""
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise ToolFailed(f"sta: cannot read {liberty}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read_liberty.tcl"
    tcl.write_text(_SCRIPT % liberty)
    text = run(["sta", "-no_init", "-exit", str(tcl)], workdir, "read_liberty.log")
    problems = [m.group(0).strip() for m in _PROBLEM.finditer(text)]
    if "OVIS_DONE" not in text and not problems:
        raise ToolFailed(f"sta: script did not finish; see {workdir / 'read_liberty.log'}")
    return problems
