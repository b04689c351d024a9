"""ngspice in batch mode: model header per corner, one session, .meas results.

The header loads only the transistor part of the kit's combined models
(TOOLCHAIN.md): the same numbers as the full library in a fraction of the
load time. Every run is one ngspice process on one thread, so results are
repeatable bit for bit and parallel test workers do not fight for cores.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from ovis.kit import kit
from ovis.signoff.tools import ToolFailed, run

CORNERS = Path(__file__).resolve().parent.parent / "tech" / "corners.toml"

# The kit's own ngspice behaviour (HSPICE compatibility, no model checks);
# num_threads caps the OpenMP device evaluation that ngspice-45 enables.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(ToolFailed):
    """ngspice stopped, or a .meas did not find its crossing."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature_c: float
    vdd: float


@cache
def corner(name: str) -> Corner:
    data = tomllib.loads(CORNERS.read_text())
    if name not in data:
        raise KeyError(f"unknown corner {name!r} (known: {', '.join(data)})")
    c = data[name]
    return Corner(name, c["process"], float(c["temperature_c"]), float(c["vdd"]))


def corners() -> list[str]:
    return list(tomllib.loads(CORNERS.read_text()))


def model_header(name: str) -> str:
    """Models, temperature for one corner. Supply values are the caller's."""
    c = corner(name)
    lib = kit().spice_models
    # res/cap parameter files are needed even for transistors only: the fet
    # models refer to sw_rdp and friends.
    files = [f"parameters_fet_{c.process}.spice", "parameters_res_nom.spice",
             "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"]
    lines = [f"* corner {c.name}: {c.process} {c.temperature_c:g} C {c.vdd:g} V",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{lib / f}"' for f in files]
    # Only .temp: tnom is the models' extraction temperature, setting it to
    # the corner would cancel all temperature scaling.
    lines += [f".temp {c.temperature_c:g}"]
    return "\n".join(lines) + "\n"


def subckt_ports(netlist: Path, name: str | None = None) -> tuple[str, list[str]]:
    """(name, ports) of a .subckt in netlist, the first one unless `name`.

    Magic writes ports in its own order, so benches must read it, never
    assume it. Continuation lines ('+') are followed; parameters dropped.
    """
    text = Path(netlist).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            found.append((tok[1], ports))
            if name is None or tok[1] == name:
                return tok[1], ports
    have = ", ".join(n for n, _ in found) or "none"
    raise SimulationError(f"{netlist}: no .subckt {name or ''} (subckts: {have})")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)
# ngspice reports a missed crossing in two shapes, depending on the measure.
_FAILED = (re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed", re.M | re.I),
           re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+).*failed!", re.M | re.I),
           re.compile(r"^Error: measure\s+(\S+)", re.M | re.I))
_FATAL = ("error:", "fatal", "simulation interrupted", "too many iterations without convergence",
          "timestep too small", "no such vector", "could not find", "unknown subckt",
          "unable to find definition")


def simulate(deck: str, workdir: Path, name: str = "bench") -> dict[str, float]:
    """Run `deck` (a full netlist ending in .end) once; return every .meas.

    Any failed measure or any ngspice error raises SimulationError naming it,
    so a missing crossing can never be read as a number.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    log = f"{name}.log"
    text = run(["ngspice", "-b", cir.name], workdir, log)
    wanted = [m.group(1).lower() for m in re.finditer(r"^\s*\.meas\w*\s+\w+\s+(\S+)", deck, re.M | re.I)]
    failed = sorted({m.group(1).lower() for pat in _FAILED for m in pat.finditer(text)} & set(wanted))
    if failed:
        raise SimulationError(f"ngspice {name}: measure(s) failed: {', '.join(failed[:10])}"
                              f"{' ...' if len(failed) > 10 else ''} (see {workdir / log})")
    low = text.lower()
    for word in _FATAL:
        if word in low:
            line = next(ln for ln in text.splitlines() if word in ln.lower())
            raise SimulationError(f"ngspice {name}: {line.strip()} (see {workdir / log})")
    found = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}
    missing = [w for w in wanted if w not in found]
    if missing:
        raise SimulationError(f"ngspice {name}: no result for measure(s) {', '.join(missing[:10])}"
                              f" (see {workdir / log})")
    return {w: found[w] for w in wanted}
