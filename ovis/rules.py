"""The rule table: one data file gives every dimension the generator draws.

Each rule has the kit's minimum and a relaxed value. A `Rules` object hands
out relaxed values unless a rule has been lowered to its minimum for the
cell at hand; `fit` lowers rules only when a relaxed layout does not fit,
and remembers which, so each cell can report what it met only at minimum.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

TABLE = Path(__file__).parent / "tech" / "sky130a.toml"


class FitError(ValueError):
    """A rule (or a set of them) cannot fit the bit pitch even at minimum."""


@dataclass(frozen=True)
class Rule:
    name: str
    kit: str
    min: float
    relaxed: float


@cache
def table(path: Path = TABLE) -> dict:
    data = tomllib.loads(path.read_text())
    for key in ("grid", "pitch", "layers", "devices", "rules"):
        if key not in data:
            raise FitError(f"rule table {path.name} has no [{key}]")
    for name, r in data["rules"].items():
        if not {"kit", "min", "relaxed"} <= set(r):
            raise FitError(f"rule {name} in {path.name} needs kit, min and relaxed")
        if r["relaxed"] < r["min"]:
            raise FitError(f"rule {name} ({r['kit']}): relaxed {r['relaxed']} is below the kit minimum {r['min']}")
    return data


class Rules:
    def __init__(self, path: Path = TABLE):
        data = table(path)
        self.grid = data["grid"]["manufacturing_grid_um"]
        self.pitch = data["pitch"]
        self.layers = {k: tuple(v) for k, v in data["layers"].items()}
        self.devices = data["devices"]
        self._rules = {n: Rule(n, r["kit"], r["min"], r["relaxed"]) for n, r in data["rules"].items()}
        self.at_minimum: set[str] = set()

    # -- values -------------------------------------------------------
    def __getattr__(self, name: str) -> float:
        rules = self.__dict__.get("_rules", {})
        if name not in rules:
            raise AttributeError(f"no rule named {name!r} in the rule table")
        r = rules[name]
        return r.min if name in self.at_minimum else r.relaxed

    def rule(self, name: str) -> Rule:
        return self._rules[name]

    def names(self) -> list[str]:
        return list(self._rules)

    @property
    def height(self) -> float:
        return self.snap(self.pitch["height_tracks"] * self.pitch["track_um"])

    @property
    def site(self) -> float:
        return self.pitch["site_width_um"]

    # -- grid ---------------------------------------------------------
    def snap(self, x: float) -> float:
        return round(round(x / self.grid) * self.grid, 6)

    def snap_up(self, x: float) -> float:
        return round(math.ceil(x / self.grid - 1e-6) * self.grid, 6)

    def sites(self, width: float) -> int:
        return max(1, math.ceil(width / self.site - 1e-6))

    # -- fitting --------------------------------------------------------
    def fit(self, what: str, attempt, lowerable: list[str]):
        """Run `attempt(self)`; while it raises FitError, lower the next rule
        of `lowerable` to its minimum and try again."""
        pending = [n for n in lowerable if n not in self.at_minimum]
        while True:
            try:
                return attempt(self)
            except FitError as err:
                if not pending:
                    raise FitError(f"{what}: {err} (even with {', '.join(lowerable)} at minimum)") from None
                self.at_minimum.add(pending.pop(0))

    def report_minimum(self) -> list[str]:
        return [f"{n} ({self._rules[n].kit}) = {self._rules[n].min}" for n in sorted(self.at_minimum)]
