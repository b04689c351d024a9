"""Static timing of a block with OpenSTA (`sta -no_init -exit script.tcl`),
one run per corner of the sign-off spec (ovis/tech/signoff.toml).

The SDC is written from the spec (ovis.signoff.spec.sdc_text): a virtual
clock, input and output delays, input transition, output load, design-rule
limits and the corner's timing derates. The script reads the corner's
Liberty, the netlist, the SPEF of the corner's RC (when given) and the SDC,
then reports the setup and hold paths, the max_slew / max_capacitance /
max_fanout violators, the limits in force, and writes back the constraints
OpenSTA holds (`write_sdc`): OpenSTA has no report_timing_derate, and
write_sdc is its own statement of the derates it applies. Like the other
tools, OpenSTA's exit code means nothing: every figure is parsed.

Feed it the synthesised / hand netlist, not the routed `-include_pwr_gnd`
one: its power pins have no SPEF nets. The instance names are the DEF's, so
the SPEF annotates it (the annotation count is checked).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis.signoff.spec import Spec, read_sdc, sdc_text as spec_sdc
from ovis.signoff.tools import ToolFailed, run

_SCRIPT = r"""# OVIS OpenSTA run for %(top)s at %(corner)s, written from %(source)s.
proc ovis_fail {msg} { puts "OVIS_ERROR: $msg"; exit 1 }
if {[catch {read_liberty {%(liberty)s}} e]} { ovis_fail "read_liberty: $e" }
if {[catch {read_verilog {%(verilog)s}} e]} { ovis_fail "read_verilog: $e" }
if {[catch {link_design {%(top)s}} e]} { ovis_fail "link_design: $e" }
# A cell without a Liberty model links as a black box with a warning only.
set n 0
foreach inst [get_cells *] {
    incr n
    if {[get_property $inst is_hierarchical]} { continue }
    if {[catch {get_property $inst liberty_cell} lc] || $lc eq "" || $lc eq "NULL"} {
        ovis_fail "instance [get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell"
    }
}
if {$n == 0} { ovis_fail "no instances in %(top)s" }
puts "OVIS_INSTANCES $n"
if {[catch {read_sdc {%(sdc)s}} e]} { ovis_fail "read_sdc: $e" }
%(spef)s
puts "OVIS_SETUP"
report_checks -path_delay max -format full -fields {input_pin slew cap} -digits 6
puts "OVIS_HOLD"
report_checks -path_delay min -format full -fields {input_pin slew cap} -digits 6
puts "OVIS_VIOLATORS"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "OVIS_LIMITS"
report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits 6
puts "OVIS_NETS"
foreach net [get_nets *] { report_net -digits 6 [get_full_name $net] }
puts "OVIS_END_NETS"
write_sdc -digits 6 {%(used_sdc)s}
puts "OVIS_DONE"
exit
"""

_SPEF = r"""if {[catch {read_spef {%(spef)s}} e]} { ovis_fail "read_spef: $e" }
puts "OVIS_ANNOTATION"
report_parasitic_annotation -report_unannotated
puts "OVIS_END_ANNOTATION"
"""

_ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", re.M)
_REQUIRED = re.compile(r"^\s*(-?[\d.]+)\s+data required time\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", re.M)
_STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.M)
_ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
# A path line: ... <edge> <inst>/<pin> (<cell>)
_PIN = re.compile(r"[\^v] (\S+)/(\S+) \((\S+)\)\s*$")
_UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers", re.M)
# an instance pin connected to nothing in a structural netlist: `.SUM()`
_OPEN_PIN = re.compile(r"\.(\w+)\(\s*\)")
_INSTANCE = re.compile(r"^\s*\w+\s+(\S+)\s*\((.*)\);", re.M)


def open_pins(verilog: Path) -> set[str]:
    """inst/pin of every pin left open in a structural netlist."""
    return {f"{inst}/{pin}" for inst, conn in _INSTANCE.findall(Path(verilog).read_text())
            for pin in _OPEN_PIN.findall(conn)}


def unannotated_drivers(report: str, open_: set[str]) -> int:
    """Drivers without (full) parasitics in report_parasitic_annotation
    -report_unannotated, less output pins the netlist leaves open (no net,
    nothing to annotate: a full adder's unused SUM). Every other listed
    driver counts, so a net the SPEF misses is still caught."""
    found = {kind: int(n) for n, kind in _UNANNOTATED.findall(report)}
    if set(found) != {"unannotated", "partially unannotated"}:
        raise ToolFailed("sta: no parasitic annotation report")
    listed, part = [], None
    for line in report.splitlines():
        m = _UNANNOTATED.match(line)
        if m:
            part = m.group(2)
        elif part and line.strip():
            listed.append((part, line.strip()))
    if len(listed) != sum(found.values()):
        raise ToolFailed(f"sta: {len(listed)} drivers listed against {sum(found.values())} counted")
    return sum(1 for part, pin in listed if not (part == "unannotated" and pin in open_))
_WIRE_CAP = re.compile(r"^\s*Wire capacitance: (\S+?)(?:-(\S+))?\s*$", re.M)
# report_check_types sections, the name each check has in the spec
CHECKS = {"max slew": "limits.max_transition_ns", "max capacitance": "limits.max_capacitance_pf",
          "max fanout": "limits.max_fanout"}
_SECTION = re.compile(r"^(max slew|max capacitance|max fanout)\s*$", re.M)


@dataclass
class PathReport:
    arrival_ns: float
    required_ns: float
    slack_ns: float
    startpoint: str
    endpoint: str
    path_cells: list[tuple[str, str]] = field(default_factory=list)  # (instance, cell) in order

    @property
    def met(self) -> bool:
        return self.slack_ns >= 0


@dataclass
class StaResult:
    corner: str
    setup: PathReport
    hold: PathReport
    violations: dict[str, int]        # check name -> violating pins (report_check_types -violators)
    limits: dict[str, list]           # spec key -> limit values OpenSTA reports in force
    worst: dict[str, float]           # check name -> the worst pin's slew / capacitance / fanout
    sdc: Path                         # the SDC as written and read
    used_sdc: Path                    # OpenSTA's write_sdc: the constraints it holds
    unannotated: int | None           # drivers without (full) parasitics; None when no SPEF
    wire_cap_pf: float                # sum of report_net wire capacitance over all nets
    report: Path | None = None

    # The setup path, for callers that want one path.
    @property
    def arrival_ns(self) -> float:
        return self.setup.arrival_ns

    @property
    def slack_ns(self) -> float:
        return self.setup.slack_ns

    @property
    def path_cells(self) -> list[tuple[str, str]]:
        return self.setup.path_cells

    @property
    def met(self) -> bool:
        return self.setup.met and self.hold.met

    def readbacks(self) -> dict[str, dict[str, list]]:
        """What was used, by source: the SDC text, OpenSTA's write_sdc, and the
        limits report_check_types shows."""
        return {"sdc": read_sdc(self.sdc.read_text()),
                "sta write_sdc": read_sdc(self.used_sdc.read_text()),
                "sta report_check_types": self.limits}


def _section(text: str, start: str, end: str) -> str:
    i, j = text.find(start), text.find(end)
    if i < 0 or j < i:
        raise ToolFailed(f"sta: report section {start} missing")
    return text[i + len(start):j]


def _path(text: str, kind: str, log: Path) -> PathReport:
    """The path of least slack in a report_checks section: it holds one
    path per path group, listed group by group (without -sort_by_slack),
    so the first is not always the worst."""
    starts = [m.start() for m in _STARTPOINT.finditer(text)]
    if len(starts) > 1:
        paths = [_one_path(text[a:b], kind, log) for a, b in zip(starts, starts[1:] + [len(text)])]
        return min(paths, key=lambda p: p.slack_ns)
    return _one_path(text, kind, log)


def _one_path(text: str, kind: str, log: Path) -> PathReport:
    arr, req, slack = _ARRIVAL.search(text), _REQUIRED.search(text), _SLACK.search(text)
    if not arr or not req or not slack or "No paths found" in text or "Startpoint:" not in text:
        raise ToolFailed(f"sta: no {kind} path reported; see {log}")
    # The data path runs from the start point to the arrival line.
    body = text[text.index("Startpoint:"):arr.start()]
    cells: list[tuple[str, str]] = []
    for line in body.splitlines():
        m = _PIN.search(line)
        if m and (not cells or cells[-1][0] != m.group(1)):
            cells.append((m.group(1), m.group(3)))
    return PathReport(float(arr.group(1)), float(req.group(1)), float(slack.group(1)),
                      _STARTPOINT.search(text).group(1), _ENDPOINT.search(text).group(1), cells)


def _by_check(text: str) -> dict[str, str]:
    """report_check_types output split into its max slew / capacitance / fanout parts."""
    parts: dict[str, str] = {}
    heads = list(_SECTION.finditer(text))
    for k, m in enumerate(heads):
        stop = heads[k + 1].start() if k + 1 < len(heads) else len(text)
        parts[m.group(1)] = text[m.end():stop]
    return parts


def _limits(text: str) -> tuple[dict[str, list], dict[str, float]]:
    """The limit of each check and the worst pin's value, as
    report_check_types -verbose prints them."""
    limits: dict[str, list] = {}
    worst: dict[str, float] = {}
    for name, body in _by_check(text).items():
        for v in re.findall(rf"^{name}\s+(-?[\d.]+)\s*$", body, re.M):
            limits.setdefault(CHECKS[name], []).append(float(v))
        seen = re.findall(rf"^{name.split()[1]}\s+(-?[\d.]+)\s*$", body, re.M)
        if seen:
            worst[name] = max(float(v) for v in seen)
    return limits, worst


def _violations(violators: dict[str, str], verbose: str) -> dict[str, int]:
    """Violating pins per check: those -violators lists, and at least one
    where the verbose report flags the worst pin (see time_block)."""
    worst_bad = {name: "(VIOLATED)" in body for name, body in _by_check(verbose).items()}
    return {name: max(violators.get(name, "").count("(VIOLATED)"), int(worst_bad.get(name, False)))
            for name in CHECKS}


def time_block(liberty: Path | None, verilog: Path, top: str | None, workdir: Path,
               corner: str, spec: Spec | None = None, spef: Path | None = None,
               sdc_text: str | None = None) -> StaResult:
    """Time `top` at one spec corner. liberty/top default to the spec's; sdc_text
    replaces the SDC written from the spec (to time a set-up that is not it)."""
    spec = spec or Spec.load()
    liberty = Path(liberty) if liberty else spec.corner(corner).liberty
    top = top or spec.top
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for need in (liberty, verilog) + ((spef,) if spef else ()):
        if not Path(need).is_file():
            raise ToolFailed(f"sta: cannot read {need}")
    sdc = workdir / f"{top}.{corner}.sdc"
    sdc.write_text(spec_sdc(spec, corner) if sdc_text is None else sdc_text)
    used_sdc = workdir / f"{top}.{corner}.used.sdc"
    used_sdc.unlink(missing_ok=True)
    tcl = workdir / f"sta.{corner}.tcl"
    tcl.write_text(_SCRIPT % {
        "liberty": Path(liberty).resolve(), "verilog": Path(verilog).resolve(), "top": top,
        "corner": corner, "source": spec.source.name, "sdc": sdc, "used_sdc": used_sdc,
        "spef": _SPEF % {"spef": Path(spef).resolve()} if spef else ""})
    log_name = f"sta.{corner}.log"
    text = run(["sta", "-no_init", "-exit", str(tcl)], workdir, log_name)
    log = workdir / log_name
    err = re.search(r"^OVIS_ERROR: (.*)$", text, re.M)
    if err:
        raise ToolFailed(f"sta: {err.group(1)} (see {log})")
    # OpenSTA reports a problem it works around ("... not found. Creating black
    # box", an unknown SPEF net, a Liberty it half reads) as a Warning line only.
    bad = re.search(r"^((Error|Warning)\b.*)$", text, re.M)
    if bad:
        raise ToolFailed(f"sta: {bad.group(1)} (see {log})")
    if "OVIS_DONE" not in text or not used_sdc.is_file():
        raise ToolFailed(f"sta: script did not finish; see {log}")
    setup = _path(_section(text, "OVIS_SETUP", "OVIS_HOLD"), "setup", log)
    hold = _path(_section(text, "OVIS_HOLD", "OVIS_VIOLATORS"), "hold", log)
    violators = _by_check(_section(text, "OVIS_VIOLATORS", "OVIS_LIMITS"))
    verbose = _section(text, "OVIS_LIMITS", "OVIS_NETS")
    limits, worst = _limits(verbose)
    # -violators (like sta::max_*_violation_count) drops a violation smaller
    # than OpenSTA's fuzzy tolerance of 1e-15 in SI units: a max_capacitance
    # overshoot under 1 fF is not listed. The verbose report flags the worst
    # pin on its exact slack, so a check with any violation counts at least one.
    violations = _violations(violators, verbose)
    nets = _section(text, "OVIS_NETS", "OVIS_END_NETS")
    wire = sum(float(m.group(2) or m.group(1)) for m in _WIRE_CAP.finditer(nets))
    unannotated = None
    if spef:
        unannotated = unannotated_drivers(_section(text, "OVIS_ANNOTATION", "OVIS_END_ANNOTATION"),
                                          open_pins(verilog))
    return StaResult(corner, setup, hold, violations, limits, worst, sdc, used_sdc, unannotated, wire, log)
