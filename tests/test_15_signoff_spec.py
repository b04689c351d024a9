"""Gate: one sign-off spec (ovis/tech/signoff.toml) drives the block's
extraction and timing, and what the tools actually used is read back and
compared with it value by value.

The routed block (conftest `block`) is extracted with OpenRCX at each RC
corner the spec names and timed with OpenSTA at each corner that has a
Liberty, with that corner's SPEF. Read-backs: the SDC text as written,
OpenSTA's write_sdc (its own statement of the clock, delays, loads, derates
and limits it holds), report_check_types (the limits in force), OpenRCX's log
(the rule file, merge resistance and coupling threshold it used).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import BLOCK

from ovis.signoff import rcx, sta
from ovis.signoff.ngspice import corners as characterized
from ovis.signoff.spec import (DERATE_KEYS, IO_KEYS, LIMIT_KEYS, CLOCK_KEYS, Spec, SpecError,
                               rcx_mismatches, sdc_text, sta_mismatches)

pytestmark = BLOCK

CASES = Path(__file__).parent / "cases"
SPEC = Spec.load()
VERILOG = CASES / f"{SPEC.top}.v"
TIMED = [c.name for c in SPEC.timed()]


def logic_depth(verilog: Path) -> int:
    """Cells on the longest port-to-port path of a structural netlist (a
    cell drives Y, a full adder COUT and SUM; an open pin is no net)."""
    drivers = {}
    for master, pins in re.findall(r"^\s*(ovis_\w+)\s+\S+\s*\((.*)\);", verilog.read_text(), re.M):
        conn = {p: n for p, n in re.findall(r"\.(\w+)\(([^)]*)\)", pins) if n}
        outs = [conn.pop(p) for p in ("Y", "COUT", "SUM") if p in conn]
        assert outs, f"{master}: no output pin"
        for y in outs:
            drivers[y] = list(conn.values())
    memo: dict[str, int] = {}

    def depth(net: str) -> int:
        if net not in drivers:
            return 0
        if net not in memo:
            memo[net] = 1 + max(depth(n) for n in drivers[net])
        return memo[net]

    return max(depth(n) for n in drivers)


DEPTH = logic_depth(VERILOG)


@pytest.fixture(scope="module")
def extracted(block, library, run_dir):
    pnr, _, _ = block
    return {rc: rcx.extract(pnr.def_file, library["lef"], run_dir / "signoff" / "rcx", rc, SPEC)
            for rc in SPEC.rc_names()}


@pytest.fixture(scope="module")
def timed(extracted, run_dir):
    return {c.name: sta.time_block(None, VERILOG, None, run_dir / "signoff" / "sta", c.name, SPEC,
                                   spef=extracted[c.rc].spef)
            for c in SPEC.timed()}


def _time(spec: Spec, corner: str, extracted, folder: Path, sdc: str | None = None) -> sta.StaResult:
    return sta.time_block(None, VERILOG, None, folder, corner, spec,
                          spef=extracted[SPEC.corner(corner).rc].spef, sdc_text=sdc)


# ---- the spec itself ------------------------------------------------------

def test_spec_pairs_corners_with_rc():
    pairs = {c.name: (c.rc, c.present) for c in SPEC.corners()}
    assert pairs == {"tt_025C_1v80": ("nom", True), "ss_100C_1v60": ("max", True),
                     "ff_100C_1v95": ("min", False)}, pairs
    for c in SPEC.timed():
        assert c.liberty.is_file(), f"{c.name}: no Liberty {c.liberty}"
        assert c.name in characterized(), f"{c.name} is not a characterization corner"
    # "where present": the day an ff Liberty lands, the spec must time it.
    for c in SPEC.corners():
        if not c.present:
            lib = c.liberty or (SPEC.corner("tt_025C_1v80").liberty.parent / f"ovis__{c.name}.lib")
            assert not lib.exists(), f"{lib} exists: set corner.{c.name} present and give its derates"
    for rc in ("min", "nom", "max"):
        rules = SPEC.rc_rules(rc)
        assert rules.is_file(), rules
        assert rules.name == f"rules.openrcx.sky130A.{rc}.calibre", rules


def test_spec_errors_are_one_line(tmp_path):
    bad = tmp_path / "bad.toml"
    period = f"period_ns = {SPEC.get('clock.period_ns')}"
    assert period in SPEC.source.read_text()
    bad.write_text(SPEC.source.read_text().replace(period, period.replace("= ", "= -")))
    with pytest.raises(SpecError, match=r"clock.period_ns must be > 0"):
        Spec.load(bad)
    bad.write_text(SPEC.source.read_text().replace('rc = "max"', 'rc = "worst"'))
    with pytest.raises(SpecError, match=r"corner.ss_100C_1v60.rc = 'worst' is not an \[rc.\*\] entry"):
        Spec.load(bad)
    with pytest.raises(SpecError, match=r"max_fanout must be a whole number"):
        SPEC.replaced("limits.max_fanout", 6.5)
    with pytest.raises(SpecError, match=r"early <= 1 <= late"):
        SPEC.replaced("corner.tt_025C_1v80.derate.cell_late", 0.99)
    with pytest.raises(SpecError, match=r"cannot read"):
        Spec.load(tmp_path / "none.toml")


def test_open_outputs_are_not_missing_parasitics(tmp_path):
    """A driver the netlist leaves open (an adder's unused SUM) has no net to
    annotate; any other unannotated driver still counts, one past is caught."""
    net = tmp_path / "n.v"
    net.write_text("module t (a, y);\n  ovis_fa_1 u1 (.A(a), .B(a), .CIN(a), .COUT(y), .SUM());\nendmodule\n")
    assert sta.open_pins(net) == {"u1/SUM"}
    report = "Found {n} unannotated drivers.\n{pins}Found 0 partially unannotated drivers.\n"
    assert sta.unannotated_drivers(report.format(n=1, pins=" u1/SUM\n"), sta.open_pins(net)) == 0
    assert sta.unannotated_drivers(report.format(n=2, pins=" u1/SUM\n u1/COUT\n"), sta.open_pins(net)) == 1
    with pytest.raises(Exception, match="listed against"):
        sta.unannotated_drivers(report.format(n=2, pins=" u1/SUM\n"), sta.open_pins(net))


# ---- what the tools used equals the spec ----------------------------------

@pytest.mark.parametrize("rc", SPEC.rc_names())
def test_extraction_used_the_spec(extracted, rc):
    res = extracted[rc]
    assert rcx_mismatches(SPEC, rc, res.used) == []
    assert res.nets > 0 and res.total_cap_pf > 0 and res.total_res_ohm > 0, res
    print(f"\nrc {rc}: {res.nets} nets, {res.total_cap_pf * 1e3:.2f} fF, {res.total_res_ohm:.1f} ohm "
          f"({Path(res.used['rc.rules'][0]).name})")


def test_rc_corners_are_ordered(extracted):
    """The three rule files give min < nom < max on this block, for C and for R."""
    cap = [extracted[rc].total_cap_pf for rc in ("min", "nom", "max")]
    res = [extracted[rc].total_res_ohm for rc in ("min", "nom", "max")]
    assert cap == sorted(cap) and len(set(cap)) == 3, cap
    assert res == sorted(res) and len(set(res)) == 3, res


@pytest.mark.parametrize("corner", TIMED)
def test_sta_used_the_spec(timed, extracted, corner):
    res = timed[corner]
    assert sta_mismatches(SPEC, corner, res.readbacks()) == []
    # The SPEF of this corner's RC was read in full: every driver annotated and
    # OpenSTA's wire capacitance summed over all nets equals that SPEF's total.
    spef = extracted[SPEC.corner(corner).rc]
    assert res.unannotated == 0, res.report
    assert abs(res.wire_cap_pf - spef.total_cap_pf) <= 1e-6 * spef.nets, (res.wire_cap_pf, spef.total_cap_pf)


@pytest.mark.parametrize("corner", TIMED)
def test_block_meets_the_spec(timed, extracted, corner):
    res = timed[corner]
    cells = [c for _, c in res.setup.path_cells]
    # the setup path runs through the library's cells, more than one and no more
    # than the netlist is deep (in a carry tree the worst path need not be the
    # deepest: a long wire or a heavy load on a shorter one can cost more)
    assert 2 <= len(cells) <= DEPTH and all(c.startswith("ovis_") for c in cells), (DEPTH, res.setup.path_cells)
    assert res.setup.met, f"{corner}: setup slack {res.setup.slack_ns} ns, see {res.report}"
    assert res.hold.met, f"{corner}: hold slack {res.hold.slack_ns} ns, see {res.report}"
    assert res.violations == {"max slew": 0, "max capacitance": 0, "max fanout": 0}, res.violations
    assert set(res.worst) == set(sta.CHECKS), res.worst
    x = extracted[SPEC.corner(corner).rc]
    print(f"\n{corner} (rc {x.rc}): setup arrival {res.setup.arrival_ns:.3f} ns slack "
          f"{res.setup.slack_ns:.3f} ns ({res.setup.startpoint} -> {res.setup.endpoint}, "
          f"{len(res.setup.path_cells)} cells); hold arrival {res.hold.arrival_ns:.3f} ns slack "
          f"{res.hold.slack_ns:.3f} ns; worst {res.worst}; wire {res.wire_cap_pf * 1e3:.2f} fF")


# ---- the compare fails when one value used differs ----------------------

def _step(key: str) -> float:
    if key == "limits.max_fanout":
        return 1
    return 0.001   # 1 ps, 1 fF, or 0.001 of a derate


def _spec_key(key: str, corner: str) -> str:
    return f"corner.{corner}.{key}" if key.startswith("derate.") else key


_ONE_OFF = [(k, c) for k in CLOCK_KEYS + IO_KEYS + LIMIT_KEYS for c in TIMED[:1]] + \
           [(k, c) for k in DERATE_KEYS for c in TIMED]


@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("key,corner", _ONE_OFF, ids=[f"{c}-{k}" for k, c in _ONE_OFF])
def test_one_value_off_is_caught(extracted, run_dir, key, corner, sign):
    """An SDC written from a spec with one value one step off: exactly one
    message, naming that value, seen in the SDC and in OpenSTA's own report."""
    skey = _spec_key(key, corner)
    wrong = SPEC.replaced(skey, SPEC.get(skey) + sign * _step(key))
    res = _time(wrong, corner, extracted, run_dir / "signoff" / "one_off" / corner / f"{key}{sign:+d}")
    msgs = sta_mismatches(SPEC, corner, res.readbacks())
    assert len(msgs) == 1 and msgs[0].startswith(f"{corner}: {key}:"), msgs
    assert "sdc has" in msgs[0] and "sta write_sdc has" in msgs[0], msgs
    if key in LIMIT_KEYS:
        assert "sta report_check_types has" in msgs[0], msgs


def test_clock_name_off_is_caught(extracted, run_dir):
    corner = TIMED[0]
    res = _time(SPEC.replaced("design.clock", "vclk2"), corner, extracted, run_dir / "signoff" / "name")
    msgs = sta_mismatches(SPEC, corner, res.readbacks())
    assert len(msgs) == 1 and msgs[0].startswith(f"{corner}: design.clock:"), msgs


@pytest.mark.parametrize("key", DERATE_KEYS)
def test_missing_derate_is_caught(extracted, run_dir, key):
    corner = TIMED[-1]
    kind, edge = key.split(".")[1].split("_")
    lines = sdc_text(SPEC, corner).splitlines(keepends=True)
    kept = [l for l in lines if not (l.startswith("set_timing_derate") and f"-{edge} -{kind}_delay" in l)]
    assert len(kept) == len(lines) - 1
    res = _time(SPEC, corner, extracted, run_dir / "signoff" / "no_derate" / key, "".join(kept))
    msgs = sta_mismatches(SPEC, corner, res.readbacks())
    assert msgs == [f"{corner}: {key}: spec {SPEC.get(_spec_key(key, corner))}; sdc has none; "
                    f"sta write_sdc has none"], msgs


def test_stray_constraint_is_caught(extracted, run_dir):
    corner = TIMED[0]
    sdc = sdc_text(SPEC, corner) + "set_timing_derate -late -clock 1.1\n"
    res = _time(SPEC, corner, extracted, run_dir / "signoff" / "stray", sdc)
    msgs = sta_mismatches(SPEC, corner, res.readbacks())
    assert len(msgs) == 2 and all("constraint(s) the spec does not set" in m for m in msgs), msgs


def test_limit_looser_than_liberty_is_caught(extracted, run_dir):
    """OpenSTA applies the tighter of the SDC and the Liberty (1.5 ns): a spec
    limit above the Liberty's is not what is in force, and the tool says so."""
    corner = TIMED[0]
    loose = SPEC.replaced("limits.max_transition_ns", 1.6)
    res = _time(loose, corner, extracted, run_dir / "signoff" / "loose")
    msgs = sta_mismatches(loose, corner, res.readbacks())
    assert msgs == [f"{corner}: limits.max_transition_ns: spec 1.6; sta report_check_types has 1.5"], msgs


def test_rc_file_swapped_is_caught(block, library, run_dir):
    """The ss corner's RC (max) extracted with the nom rule file."""
    pnr, _, _ = block
    rc = SPEC.corner("ss_100C_1v60").rc
    wrong = SPEC.replaced(f"rc.{rc}.rules", SPEC.get("rc.nom.rules"))
    res = rcx.extract(pnr.def_file, library["lef"], run_dir / "signoff" / "rc_swapped", rc, wrong)
    msgs = rcx_mismatches(SPEC, rc, res.used)
    assert len(msgs) == 1 and msgs[0].startswith(f"rc {rc}: rc.rules:") and ".nom.calibre" in msgs[0], msgs


@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("key,step", [("extraction.max_res_ohm", 1.0),
                                      ("extraction.coupling_threshold_ff", 0.01)])
def test_extraction_setting_off_is_caught(block, library, run_dir, key, step, sign):
    pnr, _, _ = block
    rc = SPEC.rc_names()[0]
    wrong = SPEC.replaced(key, SPEC.get(key) + sign * step)
    res = rcx.extract(pnr.def_file, library["lef"], run_dir / "signoff" / f"{key}{sign:+d}", rc, wrong)
    msgs = rcx_mismatches(SPEC, rc, res.used)
    assert len(msgs) == 1 and msgs[0].startswith(f"rc {rc}: {key}:"), msgs


# ---- the derates act (OpenSTA has no report_timing_derate) ---------------

@pytest.mark.parametrize("corner", TIMED)
def test_derates_act_on_the_paths(timed, extracted, run_dir, corner):
    """Timed again with every derate 1: the setup path's delay shrinks by a
    factor between the cell and net late derates, the hold path's grows by one
    between the early derates."""
    flat = SPEC
    for key in DERATE_KEYS:
        flat = flat.replaced(_spec_key(key, corner), 1.0)
    plain = _time(flat, corner, extracted, run_dir / "signoff" / "underated")
    der = timed[corner]
    d = SPEC.corner(corner).derate
    io = SPEC.data["io"]
    for path, base, delay, lo, hi in (
            (der.setup, plain.setup, io["input_delay_max_ns"], d["net_late"], d["cell_late"]),
            (der.hold, plain.hold, io["input_delay_min_ns"], d["cell_early"], d["net_early"])):
        assert (path.startpoint, path.endpoint) == (base.startpoint, base.endpoint), (path, base)
        ratio = (path.arrival_ns - delay) / (base.arrival_ns - delay)
        assert min(lo, hi) - 1e-4 <= ratio <= max(lo, hi) + 1e-4, (corner, ratio, lo, hi)


# ---- the timing and limit gates, each side ------------------------------

@pytest.mark.parametrize("corner", TIMED)
@pytest.mark.parametrize("side,delta", [("past", -0.001), ("inside", +0.001)])
def test_setup_gate(timed, extracted, run_dir, corner, side, delta):
    """The period moved to 1 ps short of / past what the setup path needs."""
    slack = timed[corner].setup.slack_ns
    spec = SPEC.replaced("clock.period_ns", round(SPEC.get("clock.period_ns") - slack + delta, 6))
    res = _time(spec, corner, extracted, run_dir / "signoff" / "setup_gate" / side)
    assert res.setup.met == (side == "inside"), res.setup
    assert abs(res.setup.slack_ns - delta) <= 2e-6, res.setup


@pytest.mark.parametrize("corner", TIMED)
@pytest.mark.parametrize("side,delta", [("past", -0.001), ("inside", +0.001)])
def test_hold_gate(timed, extracted, run_dir, corner, side, delta):
    """The capturing flop's hold requirement (-output_delay_min) raised to 1 ps
    past / short of the hold path's arrival."""
    slack = timed[corner].hold.slack_ns
    key = "io.output_delay_min_ns"
    spec = SPEC.replaced(key, round(SPEC.get(key) - slack + delta, 6))
    res = _time(spec, corner, extracted, run_dir / "signoff" / "hold_gate" / side)
    assert res.hold.met == (side == "inside"), res.hold
    assert abs(res.hold.slack_ns - delta) <= 2e-6, res.hold


@pytest.mark.parametrize("corner", TIMED)
@pytest.mark.parametrize("check,key,step", [("max slew", "limits.max_transition_ns", 0.001),
                                            ("max capacitance", "limits.max_capacitance_pf", 0.0001)])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_limit_gate(timed, extracted, run_dir, corner, check, key, step, side):
    """The limit set one step below / above the block's worst pin: the counted
    violations go from >= 1 to 0."""
    worst = timed[corner].worst[check]
    limit = round(worst - step if side == "past" else worst + step, 6)
    res = _time(SPEC.replaced(key, limit), corner, extracted, run_dir / "signoff" / "limit_gate" / key / side)
    assert (res.violations[check] >= 1) == (side == "past"), (limit, res.violations)
    others = {k: v for k, v in res.violations.items() if k != check}
    assert others == {k: 0 for k in others}, res.violations


@pytest.mark.parametrize("side", ["past", "inside"])
def test_fanout_gate(timed, extracted, run_dir, side):
    """The limit one thousandth below the block's worst fanout (written into
    the SDC by hand since the spec takes whole numbers) flags a driver; a
    limit equal to it flags none."""
    corner = TIMED[0]
    worst = timed[corner].worst["max fanout"]
    assert worst == int(worst) and 1 <= worst <= SPEC.get("limits.max_fanout"), timed[corner].worst
    limit = round(worst - 0.001, 3) if side == "past" else int(worst)
    sdc = sdc_text(SPEC, corner).replace(f"set_max_fanout {float(SPEC.get('limits.max_fanout'))}",
                                         f"set_max_fanout {limit}")
    assert f"set_max_fanout {limit}" in sdc
    res = _time(SPEC, corner, extracted, run_dir / "signoff" / "fanout_gate" / side, sdc)
    drivers = res.violations["max fanout"]
    assert (drivers >= 1) == (side == "past"), res.violations


# ---- the README's figures of the routed block -----------------------------------------
def _stage_delays(report: Path) -> list[float]:
    """Delay of each ripple stage CIN -> COUT on the setup path (u_rfa_k,
    k >= 1), ns, from the report's path listing."""
    text = Path(report).read_text()
    body = text[text.index("OVIS_SETUP"):]
    body = body[:body.index("data arrival time")]
    rows = re.findall(r"^\s*(?:[\d.]+\s+)?[\d.]+\s+([\d.]+)\s+[\d.]+\s+[v^]\s+(\S+)/(\w+) \(", body, re.M)
    out = []
    for k, (delay, inst, pin) in enumerate(rows):
        if inst.startswith("u_rfa_") and pin == "COUT" and k and rows[k - 1][1:] == (inst, "CIN"):
            out.append(float(delay))
    return out


def test_readme_block_figures(block, timed):
    """The README's figures of the routed block are this run's: die,
    utilization, router verdict, the worst paths, hold, worst net, slew,
    fanout and the ripple's stage delays (printed to the README's digits)."""
    from conftest import BLOCK_UTIL
    from readme_figures import NUM, figures, floats
    pnr, _, _ = block
    log = pnr.log.read_text()
    die = re.search(r"IFP-0100\] Die BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)", log)
    util = re.search(r"IFP-0104\] Effective utilization:\s*([\d.]+)", log)
    assert die and util, pnr.log
    w, h = floats(rf"die {NUM} x {NUM} um")
    assert (w, h) == (float(die.group(3)) - float(die.group(1)), float(die.group(4)) - float(die.group(2))), die.groups()
    assert floats(rf"asked for a utilization of {NUM}") == [BLOCK_UTIL]
    assert floats(rf"reports an effective utilization of {NUM}") == [float(util.group(1))]
    assert int(figures(r"one thread, (\d+) violations")[0]) == pnr.violations
    tt, ss = (timed[c] for c in TIMED)
    got = floats(rf"arrives at {NUM} ns at tt \(slack {NUM} ns\) and {NUM} ns at ss \(slack {NUM} ns at the "
                 rf"{NUM} ns period\)")
    want = [round(tt.setup.arrival_ns, 2), round(tt.setup.slack_ns, 2), round(ss.setup.arrival_ns, 2),
            round(ss.setup.slack_ns, 2), SPEC.get("clock.period_ns")]
    assert got == want, (got, want)
    assert floats(rf"hold slack {NUM} / {NUM} ns") == [round(tt.hold.slack_ns, 2), round(ss.hold.slack_ns, 2)]
    net = floats(rf"worst net {NUM} / {NUM} fF \(a carry copy's, against the {NUM} fF limit\)")
    assert net == [round(tt.worst["max capacitance"] * 1e3, 1), round(ss.worst["max capacitance"] * 1e3, 1),
                   round(SPEC.get("limits.max_capacitance_pf") * 1e3, 3)], net
    slew = floats(rf"worst slew {NUM} / {NUM} ns, fanout {NUM}")
    assert slew == [round(tt.worst["max slew"], 2), round(ss.worst["max slew"], 2),
                    max(tt.worst["max fanout"], ss.worst["max fanout"])], slew
    stages = _stage_delays(ss.report)
    assert len(stages) == 15, stages
    assert floats(rf"CIN -> COUT {NUM} to {NUM} ns each at ss") == [round(min(stages), 2), round(max(stages), 2)], stages
    # `ra_0` through the 16 ripple stages, the inverters and five network cells, at both corners
    for res in (tt, ss):
        cells = [i for i, _ in res.setup.path_cells]
        assert res.setup.startpoint == "ra_0" and cells[:16] == [f"u_rfa_{k}" for k in range(16)], cells
        assert cells[16:18] == ["u_rc16_n", "u_rc16_t"] and len(cells) == 16 + 2 + 5, cells
