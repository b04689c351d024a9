"""Results every check hands back: a number and the places it failed."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

Box = tuple[float, float, float, float]  # x0, y0, x1, y1 in um


@dataclass
class DrcResult:
    count: int
    items: list[tuple[str, Box]] = field(default_factory=list)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self, first: int = 5) -> str:
        if self.count == 0:
            return "0 DRC errors"
        places = "; ".join(
            f"{rule} at ({(b[0] + b[2]) / 2:.3f}, {(b[1] + b[3]) / 2:.3f})"
            for rule, b in self.items[:first]
        )
        more = f" (+{len(self.items) - first} more)" if len(self.items) > first else ""
        return f"{self.count} DRC errors: {places}{more}"


@dataclass
class LvsResult:
    match: bool
    reasons: list[str]
    report: Path

    def summary(self) -> str:
        return "LVS match" if self.match else "LVS fail: " + "; ".join(self.reasons)
