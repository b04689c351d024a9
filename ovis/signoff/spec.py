"""The sign-off spec (ovis/tech/signoff.toml): corners, constraints, limits.

The spec is the single source: the SDC is written here from it, the OpenRCX
and OpenSTA scripts take their values from it, and `compare` judges what the
tools report they used against it. Values are addressed by dotted keys
("clock.period_ns", "derate.cell_late", "rc.rules"), the same keys the
read-back parsers below produce, so one mismatch message names one value.
"""
from __future__ import annotations

import copy
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ovis.kit import kit
from ovis.library import VIEWS

SPEC = Path(__file__).resolve().parents[1] / "tech" / "signoff.toml"

CLOCK_KEYS = ("clock.period_ns", "clock.setup_uncertainty_ns", "clock.hold_uncertainty_ns")
IO_KEYS = ("io.input_delay_max_ns", "io.input_delay_min_ns", "io.output_delay_max_ns",
           "io.output_delay_min_ns", "io.input_transition_ns", "io.output_load_pf")
LIMIT_KEYS = ("limits.max_transition_ns", "limits.max_capacitance_pf", "limits.max_fanout")
DERATE_KEYS = ("derate.cell_early", "derate.cell_late", "derate.net_early", "derate.net_late")
# What an SDC (ours or OpenSTA's write_sdc) must carry for one corner.
SDC_KEYS = ("design.clock",) + CLOCK_KEYS + IO_KEYS + LIMIT_KEYS + DERATE_KEYS
# What OpenRCX's log must show for one RC corner.
RC_KEYS = ("rc.rules", "extraction.max_res_ohm", "extraction.coupling_threshold_ff")

# Read-backs print 6 decimals (write_sdc -digits 6, report_check_types -digits 6):
# a value agrees when it is equal to that resolution.
TOLERANCE = 1e-6


class SpecError(ValueError):
    """The spec file is malformed (one line naming the cause)."""


@dataclass(frozen=True)
class Corner:
    name: str
    rc: str
    present: bool
    liberty: Path | None
    derate: dict[str, float] | None


def _need(data: dict, where: str, keys: tuple[str, ...], kind=(int, float)) -> None:
    for k in keys:
        if k not in data:
            raise SpecError(f"sign-off spec: [{where}] has no {k}")
        v = data[k]
        if kind is str:
            if not isinstance(v, str) or not v:
                raise SpecError(f"sign-off spec: {where}.{k} must be a non-empty string, got {v!r}")
        elif isinstance(v, bool) or not isinstance(v, kind) or not math.isfinite(v):
            raise SpecError(f"sign-off spec: {where}.{k} must be a number, got {v!r}")


class Spec:
    """A checked sign-off spec. `replaced` makes a copy with one value changed
    (what a wrong set-up would use), for the gate tests."""

    def __init__(self, data: dict, source: Path | str = SPEC):
        self.data = data
        self.source = Path(source)
        self._check()

    @classmethod
    def load(cls, path: Path = SPEC) -> "Spec":
        path = Path(path)
        if not path.is_file():
            raise SpecError(f"sign-off spec: cannot read {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as err:
            raise SpecError(f"sign-off spec: {path.name}: {err}") from None
        return cls(data, path)

    # ---- checks -------------------------------------------------------
    def _check(self) -> None:
        d = self.data
        for sect in ("design", "clock", "io", "limits", "extraction", "rc", "corner"):
            if not isinstance(d.get(sect), dict):
                raise SpecError(f"sign-off spec: no [{sect}] section")
        _need(d["design"], "design", ("top", "clock"), str)
        for keys in (CLOCK_KEYS, IO_KEYS, LIMIT_KEYS, RC_KEYS[1:]):
            sect = keys[0].split(".")[0]
            _need(d[sect], sect, tuple(k.split(".")[1] for k in keys))
        if d["clock"]["period_ns"] <= 0:
            raise SpecError(f"sign-off spec: clock.period_ns must be > 0, got {d['clock']['period_ns']}")
        for k in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
            if d["limits"][k] <= 0:
                raise SpecError(f"sign-off spec: limits.{k} must be > 0, got {d['limits'][k]}")
        # OpenSTA prints fanout limits as whole numbers: a fraction could not be read back.
        if d["limits"]["max_fanout"] != int(d["limits"]["max_fanout"]):
            raise SpecError(f"sign-off spec: limits.max_fanout must be a whole number, "
                            f"got {d['limits']['max_fanout']}")
        for name, rc in d["rc"].items():
            _need(rc, f"rc.{name}", ("rules",), str)
        if not d["corner"]:
            raise SpecError("sign-off spec: no [corner.*] entries")
        for name, c in d["corner"].items():
            _need(c, f"corner.{name}", ("rc",), str)
            if c["rc"] not in d["rc"]:
                raise SpecError(f"sign-off spec: corner.{name}.rc = {c['rc']!r} is not an [rc.*] entry")
            if c.get("present", True):
                _need(c, f"corner.{name}", ("liberty",), str)
                if not isinstance(c.get("derate"), dict):
                    raise SpecError(f"sign-off spec: corner.{name} has no derate table")
                _need(c["derate"], f"corner.{name}.derate", tuple(k.split(".")[1] for k in DERATE_KEYS))
                der = c["derate"]
                if not (0 < der["cell_early"] <= 1 <= der["cell_late"]
                        and 0 < der["net_early"] <= 1 <= der["net_late"]):
                    raise SpecError(f"sign-off spec: corner.{name}.derate must have early <= 1 <= late, "
                                    f"got {der}")

    # ---- views ----------------------------------------------------------
    @property
    def top(self) -> str:
        return self.data["design"]["top"]

    def corner(self, name: str) -> Corner:
        c = self.data["corner"].get(name)
        if c is None:
            raise SpecError(f"sign-off spec: no corner {name!r} (have {', '.join(self.data['corner'])})")
        present = c.get("present", True)
        return Corner(name, c["rc"], present, VIEWS / c["liberty"] if present else None,
                      dict(c["derate"]) if present else None)

    def corners(self) -> list[Corner]:
        """Every corner the spec names, timed or not."""
        return [self.corner(n) for n in self.data["corner"]]

    def timed(self) -> list[Corner]:
        """The corners STA runs at: those whose Liberty exists (present)."""
        return [c for c in self.corners() if c.present]

    def rc_names(self) -> list[str]:
        """RC corners some STA corner pairs with, in spec order."""
        seen = []
        for c in self.corners():
            if c.rc not in seen:
                seen.append(c.rc)
        return seen

    def rc_rules(self, rc: str) -> Path:
        if rc not in self.data["rc"]:
            raise SpecError(f"sign-off spec: no rc corner {rc!r}")
        return (kit().tech / self.data["rc"][rc]["rules"]).resolve()

    def get(self, key: str):
        node = self.data
        for part in key.split("."):
            node = node[part]
        return node

    def replaced(self, key: str, value) -> "Spec":
        """A copy with the dotted `key` set to `value` (checked like the file)."""
        data = copy.deepcopy(self.data)
        parts = key.split(".")
        node = data
        for part in parts[:-1]:
            node = node[part]
        if parts[-1] not in node:
            raise SpecError(f"sign-off spec: no value {key}")
        node[parts[-1]] = value
        return Spec(data, self.source)

    # ---- what each corner must use ---------------------------------------
    def sdc_values(self, corner: str) -> dict[str, object]:
        c = self.corner(corner)
        if not c.present:
            raise SpecError(f"sign-off spec: corner {corner} is not timed (present = false)")
        vals: dict[str, object] = {"design.clock": self.data["design"]["clock"]}
        for key in CLOCK_KEYS + IO_KEYS + LIMIT_KEYS:
            vals[key] = self.get(key)
        for key in DERATE_KEYS:
            vals[key] = c.derate[key.split(".")[1]]
        return vals

    def rc_values(self, rc: str) -> dict[str, object]:
        return {"rc.rules": str(self.rc_rules(rc)),
                "extraction.max_res_ohm": self.data["extraction"]["max_res_ohm"],
                "extraction.coupling_threshold_ff": self.data["extraction"]["coupling_threshold_ff"]}


def _num(v: float) -> str:
    return repr(float(v)) if not float(v).is_integer() else f"{float(v):.1f}"


def sdc_text(spec: Spec, corner: str) -> str:
    """The SDC of one STA corner, every value from the spec."""
    v = spec.sdc_values(corner)
    clk = v["design.clock"]
    g = lambda key: _num(v[key])  # noqa: E731
    lines = [
        f"# OVIS sign-off SDC for {spec.top} at {corner}, written from {spec.source.name}.",
        "# Virtual clock: the block is combinational between flops outside it.",
        f"create_clock -name {clk} -period {g('clock.period_ns')}",
        f"set_clock_uncertainty -setup {g('clock.setup_uncertainty_ns')} [get_clocks {clk}]",
        f"set_clock_uncertainty -hold {g('clock.hold_uncertainty_ns')} [get_clocks {clk}]",
        f"set_input_delay -max {g('io.input_delay_max_ns')} -clock {clk} [all_inputs]",
        f"set_input_delay -min {g('io.input_delay_min_ns')} -clock {clk} [all_inputs]",
        f"set_output_delay -max {g('io.output_delay_max_ns')} -clock {clk} [all_outputs]",
        f"set_output_delay -min {g('io.output_delay_min_ns')} -clock {clk} [all_outputs]",
        f"set_input_transition {g('io.input_transition_ns')} [all_inputs]",
        f"set_load {g('io.output_load_pf')} [all_outputs]",
        f"set_max_transition {g('limits.max_transition_ns')} [current_design]",
        f"set_max_capacitance {g('limits.max_capacitance_pf')} [current_design]",
        f"set_max_fanout {g('limits.max_fanout')} [current_design]",
    ]
    for key in DERATE_KEYS:
        kind, edge = key.split(".")[1].split("_")
        lines.append(f"set_timing_derate -{edge} -{kind}_delay -data {g(key)}")
    return "\n".join(lines) + "\n"


# ---- read-back ----------------------------------------------------------
_TOKEN = re.compile(r"\[[^\]]*\]|\{[^}]*\}|\S+")
_ARG_FLAGS = {"-name", "-period", "-clock", "-waveform", "-add"}
_IGNORED = {"current_design", "set_units"}


def _isnum(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_sdc(text: str) -> dict[str, list]:
    """Values an SDC sets, by spec key: ours (`sdc_text`) and OpenSTA's
    `write_sdc` output alike. A command the spec has no key for comes back
    under "unexpected" so a stray constraint cannot go unseen."""
    got: dict[str, list] = {}

    def put(key, value):
        got.setdefault(key, []).append(value)

    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = _TOKEN.findall(line)
        cmd, rest = toks[0], toks[1:]
        flags, args, nums = set(), {}, []
        # set_timing_derate's -clock is a flag (clock paths), not a clock name.
        arg_flags = _ARG_FLAGS - {"-clock"} if cmd == "set_timing_derate" else _ARG_FLAGS
        i = 0
        while i < len(rest):
            t = rest[i]
            if t in arg_flags and i + 1 < len(rest):
                args[t] = rest[i + 1].strip("{}")
                i += 2
                continue
            if t.startswith("-") and not _isnum(t):
                flags.add(t)
            elif _isnum(t):
                nums.append(float(t))
            i += 1
        if cmd in _IGNORED:
            continue
        if cmd == "create_clock":
            put("design.clock", args.get("-name"))
            if "-period" in args and _isnum(args["-period"]):
                put("clock.period_ns", float(args["-period"]))
            continue
        if len(nums) != 1:
            put("unexpected", line)
            continue
        val = nums[0]
        both = not ({"-min", "-max", "-setup", "-hold"} & flags)
        if cmd == "set_clock_uncertainty":
            if "-setup" in flags or both:
                put("clock.setup_uncertainty_ns", val)
            if "-hold" in flags or both:
                put("clock.hold_uncertainty_ns", val)
        elif cmd in ("set_input_delay", "set_output_delay"):
            side = "input" if cmd == "set_input_delay" else "output"
            for mm in ("max", "min"):
                if f"-{mm}" in flags or both:
                    put(f"io.{side}_delay_{mm}_ns", val)
        elif cmd == "set_input_transition":
            put("io.input_transition_ns", val)
        elif cmd == "set_load":
            put("io.output_load_pf", val)
        elif cmd == "set_max_transition":
            put("limits.max_transition_ns", val)
        elif cmd == "set_max_capacitance":
            put("limits.max_capacitance_pf", val)
        elif cmd == "set_max_fanout":
            put("limits.max_fanout", val)
        elif cmd == "set_timing_derate":
            if "-clock" in flags or "-cell_check" in flags:
                put("unexpected", line)
                continue
            kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
            edges = [e for e in ("early", "late") if f"-{e}" in flags]
            for k in kinds:
                for e in edges:
                    put(f"derate.{k}_{e}", val)
        else:
            put("unexpected", line)
    return got


def _agrees(want, got) -> bool:
    if isinstance(want, str) or isinstance(got, str):
        return want == got
    return abs(float(got) - float(want)) <= TOLERANCE * max(1.0, abs(float(want)))


def compare(expected: dict[str, object], readbacks: dict[str, tuple[tuple[str, ...], dict[str, list]]],
            where: str = "") -> list[str]:
    """One message per spec value that some read-back does not show as the spec
    says. `readbacks` maps a source name to (the keys it must carry, what it
    carried). A key the source carries more than once must agree every time."""
    msgs = []
    for key, want in expected.items():
        wrong = []
        for source, (keys, got) in readbacks.items():
            if key not in keys:
                continue
            vals = got.get(key, [])
            if not vals:
                wrong.append(f"{source} has none")
            else:
                bad = sorted({str(v) for v in vals if not _agrees(want, v)})
                if bad:
                    wrong.append(f"{source} has {', '.join(bad)}")
        if wrong:
            msgs.append(f"{where}{key}: spec {want}; " + "; ".join(wrong))
    for source, (keys, got) in readbacks.items():
        stray = got.get("unexpected", [])
        if stray:
            msgs.append(f"{where}{source}: {len(stray)} constraint(s) the spec does not set, "
                        f"first: {stray[0]}")
    return msgs


# The read-backs of one STA corner and the spec keys each must show.
STA_SOURCES = {"sdc": SDC_KEYS, "sta write_sdc": SDC_KEYS, "sta report_check_types": LIMIT_KEYS}


def sta_mismatches(spec: Spec, corner: str, readbacks: dict[str, dict[str, list]]) -> list[str]:
    """What an STA run at `corner` used (StaResult.readbacks()) against the spec."""
    missing = set(STA_SOURCES) - set(readbacks)
    if missing:
        raise SpecError(f"sign-off spec: no read-back from {', '.join(sorted(missing))}")
    return compare(spec.sdc_values(corner),
                   {src: (keys, readbacks[src]) for src, keys in STA_SOURCES.items()}, f"{corner}: ")


def rcx_mismatches(spec: Spec, rc: str, used: dict[str, list]) -> list[str]:
    """What OpenRCX's log says it used for RC corner `rc` against the spec."""
    return compare(spec.rc_values(rc), {"openrcx log": (RC_KEYS, used)}, f"rc {rc}: ")
