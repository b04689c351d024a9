"""Every signal pin of every logic cell can be reached by the router.

Each cell at each drive is placed and routed alone (its pins to block ports)
on three rows with the block flow (ovis.signoff.pnr): OpenROAD's pin access
must find an access point for every pin (else DRT-0073 ends the run) and the
router must end with 0 violations. Gate: a copy of the LEF where CS-C0's
C0 pin carries a met1 strip over its C1 li1 pin (no mcon can land on C1
without shorting to C0, the way a pin gets buried) must fail on C1.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ovis.library import logic_cells
from ovis.signoff.pnr import place_and_route
from ovis.signoff.tools import ToolFailed

CELLS = [(c, d, b.name) for c, d, b in logic_cells()]


def _netlist(path: Path, cell, name: str) -> Path:
    ins, outs = list(cell.inputs), list(cell.outputs)
    ports = [f"i_{p}" for p in ins] + [f"o_{p}" for p in outs]
    conns = [f".{p}(i_{p})" for p in ins] + [f".{p}(o_{p})" for p in outs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"module one ({', '.join(ports)});\n"
                    + "".join(f"  input i_{p};\n" for p in ins) + "".join(f"  output o_{p};\n" for p in outs)
                    + f"  {name} u ({', '.join(conns)});\n"
                    + "endmodule\n")
    return path


@pytest.mark.parametrize("cell,drive,name", CELLS, ids=[n for _, _, n in CELLS])
def test_every_pin_reached(library, run_dir, cell, drive, name):
    work = run_dir / "pin_access" / name
    pnr = place_and_route(_netlist(work / "one.v", cell, name), "one", library["lef"], work, 3)
    assert pnr.violations == 0 and pnr.count(name) == 1, (pnr.violations, pnr.cells)


def _bury(lef: str, macro: str, victim: str, over: str) -> str:
    """Give pin `over` of `macro` a met1 strip across the li1 of pin `victim`."""
    body = lef[lef.index(f"MACRO {macro}\n"):lef.index(f"END {macro}\n")]
    pin = body[body.index(f"  PIN {victim}\n"):body.index(f"  END {victim}\n")]
    x0, y0, x1, y1 = (float(v) for v in re.search(r"LAYER li1 ;\s+RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", pin).groups())
    size = re.search(r"SIZE ([\d.]+) BY", body).group(1)
    ym = (y0 + y1) / 2
    strip = f"      LAYER met1 ;\n        RECT 0.000 {ym - 0.2:.3f} {size} {ym + 0.2:.3f} ;\n"
    pin_over = body[body.index(f"  PIN {over}\n"):body.index(f"  END {over}\n")]
    new_over = pin_over.replace("    END\n", strip + "    END\n", 1)
    return lef.replace(body, body.replace(pin_over, new_over))


def test_buried_pin_is_caught(library, run_dir):
    cell, _, name = next(t for t in CELLS if t[2] == "ovis_csc0_1")
    work = run_dir / "pin_access" / "buried"
    work.mkdir(parents=True, exist_ok=True)
    lef = work / "buried.lef"
    lef.write_text(_bury(Path(library["lef"]).read_text(), name, "C1", "C0"))
    with pytest.raises(ToolFailed, match=r"DRT-0073\] No access point for u/C1 "):
        place_and_route(_netlist(work / "one.v", cell, name), "one", lef, work, 3)
