"""Where the process kit and its per-tool set-up live.

Every check that touches the kit goes through `kit()`, so a missing or
unknown kit fails the same way everywhere: a KitError whose text starts
with `nokit`.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import cache
from pathlib import Path

SUPPORTED = ("sky130A",)


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def tech(self) -> Path:
        return self.root / self.name / "libs.tech"

    @property
    def ref(self) -> Path:
        return self.root / self.name / "libs.ref"

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.name}_setup.tcl"

    @property
    def klayout_drc(self) -> Path:
        return self.tech / "klayout" / "drc" / f"{self.name}_mr.drc"

    @property
    def spice_models(self) -> Path:
        """The transistor-only subset of the combined models (see TOOLCHAIN.md)."""
        return self.tech / "combined" / "continuous"

    @property
    def hd(self) -> Path:
        return self.ref / "sky130_fd_sc_hd"

    @property
    def hd_tlef(self) -> Path:
        return self.hd / "techlef" / "sky130_fd_sc_hd__nom.tlef"

    @property
    def hd_gds(self) -> Path:
        return self.hd / "gds" / "sky130_fd_sc_hd.gds"

    def hd_liberty(self, corner: str) -> Path:
        return self.hd / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


@cache
def kit() -> Kit:
    root = os.environ.get("PDK_ROOT")
    name = os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("nokit: PDK_ROOT is not set")
    if name not in SUPPORTED:
        raise KitError(f"nokit: PDK={name!r} is not a kit OVIS knows (known: {', '.join(SUPPORTED)})")
    k = Kit(Path(root), name)
    for need in (k.magicrc, k.netgen_setup, k.klayout_drc, k.spice_models / "models_fet.spice", k.hd_tlef):
        if not need.exists():
            raise KitError(f"nokit: {need} is missing")
    return k
