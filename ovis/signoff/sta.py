"""Static timing of a block with OpenSTA (`sta -no_init -exit script.tcl`).

The SDC uses a virtual clock: every input arrives at 0 after it, every output
is required `period` after it, so the worst path is the longest
input-to-output combinational path. Like the other tools, OpenSTA's exit code
means nothing: the script prints markers and the result is parsed.

Feed it the synthesised / hand netlist, not the routed `-include_pwr_gnd`
one: taps and fillers have no Liberty cell and would fail the link check.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis.signoff.tools import ToolFailed, run

_SCRIPT = r"""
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
report_checks -path_delay max -format full -fields {input_pin slew cap} -digits 4
puts "OVIS_DONE"
exit
"""

_SDC = """# OVIS: virtual clock, combinational in -> out paths.
create_clock -name vclk -period %(period)g
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition %(slew)g [all_inputs]
set_load %(load)g [all_outputs]
"""

_ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", re.M)
_REQUIRED = re.compile(r"^\s*(-?[\d.]+)\s+data required time\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", re.M)
_STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.M)
_ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
# A path line: ... <edge> <inst>/<pin> (<cell>)
_PIN = re.compile(r"[\^v] (\S+)/(\S+) \((\S+)\)\s*$")


@dataclass
class StaResult:
    arrival_ns: float             # worst path's data arrival time
    slack_ns: float
    startpoint: str
    endpoint: str
    path_cells: list[tuple[str, str]] = field(default_factory=list)  # (instance, cell) in order
    report: Path | None = None

    @property
    def met(self) -> bool:
        return self.slack_ns >= 0


def time_block(liberty: Path, verilog: Path, top: str, workdir: Path, sdc_period_ns: float,
               input_slew_ns: float = 0.05, output_load_pf: float = 0.005) -> StaResult:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for need in (liberty, verilog):
        if not Path(need).is_file():
            raise ToolFailed(f"sta: cannot read {need}")
    sdc = workdir / f"{top}.sdc"
    sdc.write_text(_SDC % {"period": sdc_period_ns, "slew": input_slew_ns, "load": output_load_pf})
    tcl = workdir / "sta.tcl"
    tcl.write_text(_SCRIPT % {"liberty": Path(liberty).resolve(), "verilog": Path(verilog).resolve(),
                              "top": top, "sdc": sdc})
    text = run(["sta", "-no_init", "-exit", str(tcl)], workdir, "sta.log")
    log = workdir / "sta.log"
    err = re.search(r"^OVIS_ERROR: (.*)$", text, re.M)
    if err:
        raise ToolFailed(f"sta: {err.group(1)} (see {log})")
    # OpenSTA writes "Error 1398: ..." / "Warning 198: ... not found. Creating black box".
    bad = re.search(r"^(Error\b.*|Warning\b.*(not found|black box).*)$", text, re.M | re.I)
    if bad:
        raise ToolFailed(f"sta: {bad.group(1)} (see {log})")
    if "OVIS_DONE" not in text:
        raise ToolFailed(f"sta: script did not finish; see {log}")
    arr = _ARRIVAL.findall(text)
    slack = _SLACK.search(text)
    if not arr or not slack or "No paths found" in text:
        raise ToolFailed(f"sta: no path reported; see {log}")
    # The data path runs from the start point to the arrival line.
    body = text[text.index("Startpoint:"):_ARRIVAL.search(text).start()]
    cells: list[tuple[str, str]] = []
    for line in body.splitlines():
        m = _PIN.search(line)
        if m and (not cells or cells[-1][0] != m.group(1)):
            cells.append((m.group(1), m.group(3)))
    return StaResult(float(arr[0]), float(slack.group(1)), _STARTPOINT.search(text).group(1),
                     _ENDPOINT.search(text).group(1), cells, log)
