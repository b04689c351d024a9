"""ngspice for the bench: its own corner reading, model lines, DUT ports,
deck runner and waveform reader.

Waveforms come back through `wrdata` files in the run folder (one time
column, named vectors), DC currents through `wrdata` after `op`; nothing is
taken from `.meas`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovis.kit import kit
from ovis.signoff.tools import run

# Behaviour the kit's models expect (HSPICE compatibility, no model checks);
# one OpenMP thread so parallel test workers do not fight for cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# Transistor part of the combined models (res/cap parameter files are needed:
# the fet models refer to sw_rdp and friends).
MODEL_FILES = ("parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
               "models_global.spice", "models_fet.spice")
# The kit names its Liberty corners <process>_<temperature>C_<volts>v<fraction>.
_CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")
_FATAL = ("error", "fatal", "timestep too small", "too many iterations", "singular matrix",
          "unknown subckt", "could not find", "no such vector", "unable to find")
# wrdata lines get long: split the vectors over files of this many columns.
COLUMNS = 48


class BenchError(RuntimeError):
    """The bench could not run: bad input, or ngspice stopped."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature_c: float
    vdd: float


def parse_corner(name: str) -> Corner:
    m = _CORNER.match(name)
    if not m:
        raise BenchError(f"corner {name!r} is not named <process>_<temp>C_<volts>v<fraction> "
                         "as the kit's Liberty corners are (e.g. tt_025C_1v80)")
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    vdd = int(m.group(4)) + int(m.group(5)) / 10 ** len(m.group(5))
    return Corner(name, m.group(1), temp, vdd)


def model_lines(c: Corner) -> list[str]:
    folder = kit().spice_models
    lines = [f"* models: {folder} at {c.process}, {c.temperature_c:g} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for f in MODEL_FILES:
        path = folder / f.format(process=c.process)
        if not path.exists():
            raise BenchError(f"kit model file {path} is missing (corner {c.name})")
        lines.append(f'.include "{path}"')
    # .temp only: tnom is the models' extraction temperature.
    lines.append(f".temp {c.temperature_c:g}")
    return lines


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Ports of `.subckt name` in the order the netlist gives them."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            found.append(tok[1])
            if tok[1].lower() == name.lower():
                return [t for t in tok[2:] if "=" not in t]
    raise BenchError(f"{netlist}: no .subckt {name} (found: {', '.join(found) or 'none'})")


def run_deck(deck: str, workdir: Path, name: str, dc: list[str], tran: list[str],
             tran_line: str) -> tuple[dict[str, float], dict[str, np.ndarray]]:
    """Run `deck` (circuit without analyses and without .end): the operating
    point, then the transient; return the DC values of `dc` and the sampled
    waveforms of `tran` (plus "time")."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    op_files, tr_files = [], []
    if dc:
        ctl.append("op")
        for k in range(0, len(dc), COLUMNS):
            op_files.append(f"{name}_op{k // COLUMNS}.txt")
            ctl.append(f"wrdata {op_files[-1]} " + " ".join(dc[k:k + COLUMNS]))
    if tran:
        ctl.append(tran_line)
        for k in range(0, len(tran), COLUMNS):
            tr_files.append(f"{name}_tran{k // COLUMNS}.txt")
            ctl.append(f"wrdata {tr_files[-1]} " + " ".join(tran[k:k + COLUMNS]))
    ctl += ["quit", ".endc", ".end", ""]
    for f in op_files + tr_files:
        (workdir / f).unlink(missing_ok=True)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck + "\n" + "\n".join(ctl))
    log = run(["ngspice", "-b", cir.name], workdir, f"{name}.log")
    for line in log.splitlines():
        low = line.lower()
        # ngspice echoes harmless "warning" lines; only stops are fatal.
        if any(w in low for w in _FATAL) and "warning" not in low:
            raise BenchError(f"ngspice {name}: {line.strip()} (see {workdir / (name + '.log')})")
    dcv: dict[str, float] = {}
    for f in op_files:
        names, data = _read(workdir / f, name)
        dcv.update({n: float(data[0, i]) for i, n in enumerate(names) if n != "time"})
    waves: dict[str, np.ndarray] = {}
    for f in tr_files:
        names, data = _read(workdir / f, name)
        waves.update({n: data[:, i] for i, n in enumerate(names)})
    missing = [v for v in dc + tran if v.lower() not in dcv and v.lower() not in waves]
    if missing:
        raise BenchError(f"ngspice {name}: no data for {', '.join(missing[:5])} (see {workdir / (name + '.log')})")
    return dcv, waves


def _read(path: Path, name: str) -> tuple[list[str], np.ndarray]:
    if not path.exists():
        raise BenchError(f"ngspice {name}: {path.name} was not written (see {path.parent / (name + '.log')})")
    with path.open() as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[1] != len(head):
        raise BenchError(f"{path}: {len(head)} names but {data.shape[1]} columns")
    return [h.lower() for h in head], data
