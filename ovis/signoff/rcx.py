"""Parasitic extraction of a routed block with OpenRCX (`extract_parasitics`
in openroad), one SPEF per RC corner of the sign-off spec.

The script is written from the spec (rule file, merge resistance, coupling
threshold). What OpenRCX actually used is read back from its own log lines:
RCX-0435 names the rule file it read, RCX-0436 the merge resistance, RCX-0440
the coupling threshold. The totals come from the SPEF it wrote.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ovis.kit import kit
from ovis.signoff.spec import Spec
from ovis.signoff.tools import ToolFailed, run

_SCRIPT = """# OVIS OpenRCX run for RC corner {rc}, written from {source}.
read_lef {{{tlef}}}
read_lef {{{lef}}}
read_def {{{def_file}}}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {{{rules}}} -max_res {max_res} -coupling_threshold {coupling}
write_spef {{{spef}}}
puts "OVIS_DONE"
exit
"""

_RULES = re.compile(r"\[INFO RCX-0435\] Reading extraction model file (\S+) \.\.\.")
_MAX_RES = re.compile(r"\[INFO RCX-0436\] RC segment generation \S+ \(max_merge_res ([\d.]+)\)")
_COUPLING = re.compile(r"\[INFO RCX-0440\] Coupling threshhold is ([\d.]+) fF")
_NETS = re.compile(r"\[INFO RCX-0443\] (\d+) nets finished")
_ERROR = re.compile(r"^(\[ERROR [A-Z]+-\d+\].*|Error: .*)$", re.M)


@dataclass
class RcxResult:
    rc: str
    spef: Path
    log: Path
    used: dict[str, list]     # spec key -> values read from OpenRCX's log
    nets: int                 # D_NET entries in the SPEF
    total_cap_pf: float       # sum of D_NET totals (ground + coupling, each net's share)
    total_res_ohm: float      # sum of every *RES element


def spef_totals(spef: Path) -> tuple[int, float, float]:
    text = Path(spef).read_text()
    if not re.search(r"^\*C_UNIT 1 PF$", text, re.M) or not re.search(r"^\*R_UNIT 1 OHM$", text, re.M):
        raise ToolFailed(f"rcx: {spef} is not in PF / OHM units")
    caps = [float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", text, re.M)]
    res = 0.0
    for sec in re.findall(r"^\*RES\n(.*?)^\*END", text, re.M | re.S):
        res += sum(float(line.split()[-1]) for line in sec.strip().splitlines())
    return len(caps), sum(caps), res


def extract(def_file: Path, lef: Path, workdir: Path, rc: str, spec: Spec | None = None) -> RcxResult:
    spec = spec or Spec.load()
    workdir = Path(workdir).resolve() / rc
    workdir.mkdir(parents=True, exist_ok=True)
    rules = spec.rc_rules(rc)
    for need in (def_file, lef, rules):
        if not Path(need).is_file():
            raise ToolFailed(f"rcx: cannot read {need}")
    spef = workdir / f"{spec.top}.{rc}.spef"
    spef.unlink(missing_ok=True)
    ext = spec.data["extraction"]
    tcl = workdir / "rcx.tcl"
    tcl.write_text(_SCRIPT.format(rc=rc, source=spec.source.name, tlef=kit().hd_tlef,
                                  lef=Path(lef).resolve(), def_file=Path(def_file).resolve(),
                                  rules=rules, max_res=ext["max_res_ohm"],
                                  coupling=ext["coupling_threshold_ff"], spef=spef))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], workdir, "rcx.log")
    log = workdir / "rcx.log"
    err = _ERROR.search(text)
    if err:
        raise ToolFailed(f"rcx: {err.group(1)} (see {log})")
    if "OVIS_DONE" not in text or not spef.is_file():
        raise ToolFailed(f"rcx: no SPEF written for {rc}; see {log}")
    used = {"rc.rules": [str(Path(p).resolve()) for p in _RULES.findall(text)],
            "extraction.max_res_ohm": [float(x) for x in _MAX_RES.findall(text)],
            "extraction.coupling_threshold_ff": [float(x) for x in _COUPLING.findall(text)]}
    nets, cap, res = spef_totals(spef)
    finished = [int(n) for n in _NETS.findall(text)]
    if not finished or finished[-1] != nets or nets == 0:
        raise ToolFailed(f"rcx: OpenRCX finished {finished} nets, SPEF has {nets}; see {log}")
    return RcxResult(rc, spef, log, used, nets, cap, res)
