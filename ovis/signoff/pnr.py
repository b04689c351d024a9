"""Block place and route with a plain OpenROAD script (pnr.tcl).

OpenROAD does not signal router violations by its exit code: the pass is the
LAST `DRT-0199 Number of violations = N` line with N == 0. The number of rows
is read back from the DEF's ROW lines, the instance counts from its
COMPONENTS, so a test checks what was written, not what was asked for.

With `two_cut` (the default) the router's met1-met2 via is a two-cut via
(ovis.signoff.vias.via_lef), read from a LEF in the work folder and set with
`detailed_route_set_default_via`; the router's own list of defaults
(DRT-0167) must name it. The DEF it writes names that via, which neither the
kit's tech LEF nor the cell LEF defines: its definition is added to the
DEF's VIAS section, so the DEF reads with those two LEFs alone (merge,
OpenRCX).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ovis.kit import kit
from ovis.rules import Rules
from ovis.signoff import vias
from ovis.signoff.tools import ToolFailed, run

SCRIPT = Path(__file__).with_name("pnr.tcl")
_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
_STAGE = re.compile(r"^OVIS_STAGE (\S+) ([\d.]+)$", re.M)
_ERROR = re.compile(r"^(OVIS_ERROR: .*|\[ERROR [A-Z]+-\d+\].*|Error: .*)$", re.M)
_DEFAULT_VIA = re.compile(r"^\s*default via: (\S+)", re.M)


@dataclass
class PnrResult:
    def_file: Path
    pwr_verilog: Path          # write_verilog -include_pwr_gnd: LVS reference
    rows: int                  # ROW lines in the DEF
    cells: dict[str, int]      # master -> instance count (DEF COMPONENTS)
    violations: int            # last DRT-0199
    stages: dict[str, float] = field(default_factory=dict)  # seconds per stage
    log: Path | None = None
    default_vias: list[str] = field(default_factory=list)  # DRT-0167: the router's vias per cut layer

    def count(self, master: str) -> int:
        return self.cells.get(master, 0)


def def_rows(def_file: Path) -> int:
    return sum(1 for l in Path(def_file).read_text().splitlines() if l.startswith("ROW "))


def def_components(def_file: Path) -> dict[str, int]:
    text = Path(def_file).read_text()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ToolFailed(f"pnr: no COMPONENTS section in {def_file}")
    counts: dict[str, int] = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1), re.M):
        counts[master] = counts.get(master, 0) + 1
    return counts


def place_and_route(verilog: Path, top: str, lef: Path, workdir: Path, rows: int,
                    threads: int = 1, util: float = 0.5, density: float = 0.55,
                    tap: str = "ovis_tap_1", fill: str = "ovis_fill_1",
                    site: str = "ovis_core", two_cut: bool = True,
                    pin_tracks: int | None = None, repin: int = 0,
                    pin_anneal: bool = False) -> PnrResult:
    if rows < 1 or rows % 2 == 0:
        # An even count puts the same rail on top and bottom edges and hides
        # well pins that stick out of the outline (see TOOLCHAIN.md).
        raise ValueError(f"rows must be odd and positive, got {rows}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    def_file = workdir / f"{top}.def"
    pwr_v = workdir / f"{top}.pwr.v"
    for old in (def_file, pwr_v):
        old.unlink(missing_ok=True)
    for need in (verilog, lef):
        if not Path(need).is_file():
            raise ToolFailed(f"pnr: cannot read {need}")
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pitch = Rules().pitch
    env = {
        "OVIS_TLEF": str(kit().hd_tlef), "OVIS_LEF": str(Path(lef).resolve()),
        "OVIS_VERILOG": str(Path(verilog).resolve()), "OVIS_TOP": top,
        "OVIS_ROWS": str(rows), "OVIS_UTIL": str(util), "OVIS_DENSITY": str(density),
        "OVIS_THREADS": str(threads), "OVIS_SITE": site, "OVIS_TAP": tap, "OVIS_FILL": fill,
        # ports at least this many routing tracks apart (None: place_pins' default)
        "OVIS_PIN_TRACKS": "" if pin_tracks is None else str(pin_tracks),
        # rounds of placing the ports again after the final global placement
        # (from the second round, each after one more global placement)
        "OVIS_REPIN": str(repin),
        # those rounds with place_pins' annealing (its fixed default seed)
        "OVIS_PIN_ANNEAL": "1" if pin_anneal else "0",
        "OVIS_TRACKS": f"{flow}/platforms/sky130hd/make_tracks.tcl",
        "OVIS_DEF": str(def_file), "OVIS_PWR_V": str(pwr_v),
        # tap distance and rail width come from the rule table, like the cells'
        "OVIS_TAP_DISTANCE": str(pitch["tap_distance_um"]),
        "OVIS_RAIL_WIDTH": str(pitch["rail_width_um"]),
        # OpenROAD is an OpenMP build: cap it to the threads asked for.
        "OMP_NUM_THREADS": str(threads),
    }
    if two_cut:
        env["OVIS_VIA_LEF"] = str(vias.via_lef(workdir / "ovis_vias.lef"))
        env["OVIS_DEFAULT_VIA"] = vias.VIA_NAME
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
               workdir, "openroad.log", env=env)
    log = workdir / "openroad.log"
    stages = {m.group(1): float(m.group(2)) for m in _STAGE.finditer(text)}
    err = _ERROR.search(text)
    if err:
        raise ToolFailed(f"pnr: {err.group(1)} (see {log})")
    if "OVIS_DONE" not in text or not def_file.exists() or not pwr_v.exists():
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise ToolFailed(f"pnr: script did not finish ({tail}); see {log}")
    viol = _VIOL.findall(text)
    if not viol:
        raise ToolFailed(f"pnr: no DRT-0199 line, detailed_route did not report; see {log}")
    violations = int(viol[-1])
    if violations:
        raise ToolFailed(f"pnr: detailed_route left {violations} violations "
                         f"(see {def_file.with_suffix('.drc.rpt')})")
    defaults = _DEFAULT_VIA.findall(text)
    if two_cut:
        if vias.VIA_NAME not in defaults:
            raise ToolFailed(f"pnr: the router did not take {vias.VIA_NAME} as a default via "
                             f"(DRT-0167 lists {defaults}); see {log}")
        add_def_via(def_file)
    return PnrResult(def_file, pwr_v, def_rows(def_file), def_components(def_file),
                     violations, stages, log, defaults)


def add_def_via(def_file: Path, r: vias.ViaRules | None = None) -> None:
    """Define the two-cut via in the DEF's VIAS section (made if missing)."""
    text = Path(def_file).read_text()
    if re.search(rf"^\s*- {vias.VIA_NAME}\b", text, re.M):
        return
    dbu = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    body = vias.def_via(dbu, r)
    m = re.search(r"^VIAS (\d+) ;\n", text, re.M)
    if m:
        text = (text[:m.start()] + f"VIAS {int(m.group(1)) + 1} ;\n" + body + text[m.end():])
    else:
        m = re.search(r"^(COMPONENTS \d+ ;)", text, re.M)
        if not m:
            raise ToolFailed(f"pnr: no COMPONENTS in {def_file}")
        text = text[:m.start()] + f"VIAS 1 ;\n{body}END VIAS\n\n" + text[m.start():]
    Path(def_file).write_text(text)
