"""Issue 6 point 8, the reports: a datasheet per logic cell and every cell
and drive beside the kit cell of the same shape and drive
(reports/compare_kit.md), reported, not passed or failed.

Every figure in the committed reports is re-derived here, not read back:
the Liberty figures with the bench's own table lookup (ovis.bench.lookup,
not the reports' bilinear), the bench figures by a fresh bench run on fresh
Magic R+C extractions, the FO4 loads from the kit Liberty's text, the device
tables from the hand CDL's text. The checks are tight enough to catch a
factor of 2, rise and fall swapped, and a minimum reported for a maximum;
damaged copies of the reports show it. The pairing of cells and pins
(ovis/tech/kit_compare.toml) is checked against both netlists and both
functions, and damaged copies of it fail with one-line errors.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import FULL_BUILD
from ovis import library as lib
from ovis import reports as rep
from ovis.bench.check import CAPACITANCE, ENERGY, LEAKAGE, TIME, Tolerance, report_probes, simulate_cell
from ovis.bench.figures import at_point, boundary_area, cell_from_liberty, from_liberty
from ovis.kit import kit
from ovis.signoff import magic
from ovis.signoff.ngspice import corners
from ovis.views.liberty import read_liberty

LIBS = {c: lib.VIEWS / f"ovis__{c}.lib" for c in corners()}
COLUMNS = ("rise", "fall", "rise_tr", "fall_tr", "energy", "leakage", "area")
BENCH_TOL = (TIME, TIME, TIME, TIME, ENERGY, LEAKAGE, None)


def _logic():
    return [(c, d) for c, d, _ in lib.logic_cells()]


# ---- numbers as printed -------------------------------------------------------------

def _last_digit(text: str) -> float:
    mant, _, exp = text.lower().partition("e")
    dec = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** ((int(exp) if exp else 0) - dec)


def within(printed: str, value: float, tol: Tolerance | None) -> bool:
    """A printed figure against a fresh one: the rounding of the print
    (half its last digit), plus the bench tolerance where one is given."""
    allowed = _last_digit(printed) / 2 + 1e-12
    if tol is not None:
        allowed += max(tol.rel * abs(value), tol.floor)
    return abs(float(printed) - value) <= allowed


@pytest.mark.parametrize("printed,value,tol,ok", [
    # rounding only: half the last digit either way
    ("0.1957", 0.19574, None, True), ("0.1958", 0.19574, None, False), ("0.1956", 0.19574, None, False),
    ("0.009408", 0.009408, None, True), ("0.009409", 0.009408, None, False), ("0.009407", 0.009408, None, False),
    # relative limit (5% of 0.2 ns) plus half a digit, each side
    ("0.2100", 0.2, TIME, True), ("0.2101", 0.2, TIME, False), ("0.1900", 0.2, TIME, True),
    ("0.1899", 0.2, TIME, False),
    # floor (2 ps above 5% of 10 ps) plus half a digit, each side
    ("0.0120", 0.01, TIME, True), ("0.0121", 0.01, TIME, False), ("0.0080", 0.01, TIME, True),
    ("0.0079", 0.01, TIME, False),
])
def test_figure_check_fails_just_past_and_passes_just_inside(printed, value, tol, ok):
    assert within(printed, value, tol) is ok


# ---- reading the reports (independently of ovis.reports) ---------------------------------

def parse_compare(text: str) -> dict:
    """{"fo4": {kit: (pin, load text)}, "groups": {ours: {"kit", "load", "rows": {(cell, source): [texts]},
    "caps": {(cell, source): {pin: text}}}}}."""
    out = {"fo4": {}, "groups": {}}
    for m in re.finditer(r"^\| (\S+) \| ((?:\w+ [\d.]+, )*\w+ [\d.]+) \| (\w+) \| ([\d.]+) \|$", text, re.M):
        out["fo4"][m.group(1)] = (m.group(3), m.group(4))
    for sec in re.split(r"^### ", text, flags=re.M)[1:]:
        head = re.match(r"(\S+) beside (\S+)\n", sec)
        ours, kit_name = head.group(1), head.group(2)
        g = {"kit": kit_name, "load": re.search(r"^Load (\S+) pF \(FO4 of (\S+)\)", sec, re.M).groups(),
             "rows": {}, "caps": {}}
        order = []
        for m in re.finditer(r"^\| (\S+) \| (Liberty|bench) \|((?: \S+ \|){7})$", sec, re.M):
            g["rows"][(m.group(1), m.group(2))] = m.group(3).strip(" |").split(" | ")
            order.append((m.group(1), m.group(2)))
        for m in re.finditer(r"^\| (\w+) / (\w+) \|((?: \S+ \|){4})$", sec, re.M):
            for key, v in zip(order, m.group(3).strip(" |").split(" | ")):
                g["caps"].setdefault(key, {})[m.group(1) if key[0] == ours else m.group(2)] = v
        # a cell of several outputs: every arc, and each input's energy per edge
        g["arcs"], g["edge_energy"] = {}, {}
        for m in re.finditer(r"^\| (\w+<-\w+(?: \w+_unate)?) \| (\S+) \| (Liberty|bench) \|((?: \S+ \|){4})$",
                             sec, re.M):
            g["arcs"].setdefault((m.group(2), m.group(3)), {})[m.group(1)] = m.group(4).strip(" |").split(" | ")
        for m in re.finditer(r"^\| energy (\w+) / (\w+) \|((?: \S+ \|){4})$", sec, re.M):
            for key, v in zip(order, m.group(3).strip(" |").split(" | ")):
                g["edge_energy"].setdefault(key, {})[m.group(1) if key[0] == ours else m.group(2)] = v
        out["groups"][ours] = g
    return out


def kit_input_caps(kit_name: str, corner: str) -> dict[str, float]:
    """Input pin capacitances of a kit cell, from the kit Liberty's text."""
    text = kit().hd_liberty(corner).read_text()
    at = text.index(f'cell ("{kit_name}")')
    nxt = text.find('\n    cell ("', at + 1)
    body = text[at:nxt if nxt > 0 else None]
    caps = {}
    for m in re.finditer(r'\bpin \("(\w+)"\) \{(.*?)(?=\bpin \(|\Z)', body, re.S):
        if re.search(r'direction : "input"', m.group(2)):
            caps[m.group(1)] = float(re.search(r"^\s*capacitance : ([\d.eE+-]+);", m.group(2), re.M).group(1))
    return caps


def fo4_load(kit_name: str) -> float:
    return 4 * max(kit_input_caps(kit_name, rep.point().corner).values())


# ---- the pairing ------------------------------------------------------------------------

def test_every_cell_and_drive_has_a_checked_pair():
    theirs = read_liberty(kit().hd_liberty(rep.point().corner))
    seen = set()
    for cell, d in _logic():
        pair = rep.pair_for(cell)
        rep.check_pair(cell, pair, d, theirs)
        assert pair.kit_cell(d) == f"sky130_fd_sc_hd__{pair.kit}_{d}"
        assert {q.ours for q in pair.pins} == set(cell.inputs) and all(q.why for q in pair.pins)
        seen.add(cell.name)
    assert "csc0" in seen


def _damaged(tmp_path: Path, edit=None) -> Path:
    text = rep.COMPARE.read_text()
    new = text if edit is None else edit(text)
    assert (new != text) == (edit is not None)
    path = tmp_path / "kit_compare.toml"
    path.write_text(new)
    return path


CSC0_PINS = ('{ ours = "C0", kit = "B1"', '{ ours = "CIN", kit = "A1"', '{ ours = "C1", kit = "A2"')


@pytest.mark.parametrize("edit,match", [
    # C0 and CIN trade kit pins: the functions differ on a legal vector
    (lambda t: t.replace(CSC0_PINS[0], '{ ours = "C0", kit = "A1"').replace(CSC0_PINS[1], '{ ours = "CIN", kit = "B1"'),
     "gives"),
    # CIN and C1 trade kit pins: the functions agree (A1, A2 commute), the places do not
    (lambda t: t.replace(CSC0_PINS[1], '{ ours = "CIN", kit = "A2"').replace(CSC0_PINS[2], '{ ours = "C1", kit = "A1"'),
     "claimed output side"),
    # a wrong place claimed for a right pairing
    (lambda t: t.replace('kit = "A1", network = "pulldown", place = "output side"',
                         'kit = "A1", network = "pulldown", place = "rail side"', 1), "claimed rail side"),
    # the right places, claimed in the wrong network
    (lambda t: t.replace('kit = "B1", network = "pulldown", place = "alone"',
                         'kit = "B1", network = "pullup", place = "alone"', 1), "in the pullup"),
])
def test_a_wrong_pairing_fails_with_one_line(tmp_path, edit, match):
    theirs = read_liberty(kit().hd_liberty(rep.point().corner))
    cell = rep.load("csc0")
    _, pairs = rep.read_compare(_damaged(tmp_path))   # the undamaged copy passes
    rep.check_pair(cell, rep.pair_for(cell, pairs), 1, theirs)
    _, pairs = rep.read_compare(_damaged(tmp_path, edit))
    with pytest.raises(rep.CompareError, match=match) as err:
        rep.check_pair(cell, rep.pair_for(cell, pairs), 1, theirs)
    assert "\n" not in str(err.value) and "csc0" in str(err.value)


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace('place = "alone"', 'place = "beside"', 1), "place 'beside'"),
    (lambda t: t.replace('network = "pulldown"', 'network = "pulltwo"', 1), "network 'pulltwo'"),
    (lambda t: t.replace(CSC0_PINS[1], '{ ours = "CIN", kit = "B1"'), "paired twice"),
    (lambda t: t.replace("fanout = 4", "fanout = 0"), "fanout"),
    (lambda t: t.replace('cell = "xgate"', 'cell = "csc0"'), "paired twice"),
])
def test_a_malformed_pairing_file_fails_with_one_line(tmp_path, edit, match):
    with pytest.raises(rep.CompareError, match=match) as err:
        rep.read_compare(_damaged(tmp_path, edit))
    assert "\n" not in str(err.value)


def test_a_cell_without_pair_or_with_other_pins_is_refused(tmp_path):
    cell = rep.load("csc0")
    _, pairs = rep.read_compare(_damaged(tmp_path, lambda t: t.replace('cell = "csc0"', 'cell = "csc9"')))
    with pytest.raises(rep.CompareError, match="no \\[\\[pair\\]\\] for cell csc0"):
        rep.pair_for(cell, pairs)
    _, pairs = rep.read_compare(_damaged(tmp_path, lambda t: t.replace(CSC0_PINS[2], '{ ours = "CX", kit = "A2"')))
    with pytest.raises(rep.CompareError, match="inputs are"):
        rep.pair_for(cell, pairs)


def test_a_cdl_with_the_stack_turned_fails_the_place_check(tmp_path):
    """Our side of the place check reads the hand CDL: CIN moved to the rail
    end of the pull-down stack is seen."""
    cell = rep.load("csc0")
    text = (rep.CDL_DIR / "ovis_csc0_1.cdl").read_text()
    turned = text.replace("XMN1 pd2 C1 VGND", "XMN1 pd2 CIN VGND").replace("XMN2 Y CIN pd2", "XMN2 Y C1 pd2")
    assert turned != text
    cdl = tmp_path / "ovis_csc0_1.cdl"
    cdl.write_text(turned)
    theirs = read_liberty(kit().hd_liberty(rep.point().corner))
    with pytest.raises(rep.CompareError, match="ovis_csc0_1.cdl has CIN rail side"):
        rep.check_pair(cell, rep.pair_for(cell), 1, theirs, ours_net=cdl)


# ---- FO4 loads ------------------------------------------------------------------------------

def fo4_problems(compare: str, sheets: dict[str, str]) -> list[str]:
    bad = []
    parsed = parse_compare(compare)
    for cell, d in _logic():
        kit_name = rep.pair_for(cell).kit_cell(d)
        want = fo4_load(kit_name)
        pin, printed = parsed["fo4"][kit_name]
        caps = kit_input_caps(kit_name, rep.point().corner)
        if caps[pin] != max(caps.values()) or not within(printed, want, None):
            bad.append(f"FO4 table {kit_name}: {pin} {printed}, want {want:.6f}")
        g = parsed["groups"][cell.lib_name(d)]
        if g["kit"] != kit_name or g["load"][1] != kit_name or not within(g["load"][0], want, None):
            bad.append(f"group {cell.lib_name(d)}: beside {g['kit']} at {g['load']}, want {kit_name} {want:.6f}")
        for corner in LIBS:
            m = re.search(rf"^### {cell.lib_name(d)} at {corner}\n\nLoad (\S+) pF \(FO4 of (\S+)\)",
                          sheets[cell.name], re.M)
            if m is None or m.group(2) != kit_name or not within(m.group(1), want, None):
                bad.append(f"datasheet {cell.lib_name(d)} {corner}: {m and m.groups()}, want {want:.6f}")
    return bad


def _sheets() -> dict[str, str]:
    return {c.name: (lib.REPORTS / f"datasheet_{c.name}.md").read_text() for c, _ in _logic()}


def test_fo4_load_is_four_times_the_kit_pin_capacitance():
    compare = (lib.REPORTS / "compare_kit.md").read_text()
    sheets = _sheets()
    assert fo4_problems(compare, sheets) == []
    # the definition the report states, and its numbers for the x1 cells
    assert "4 x the largest `capacitance` among the kit cell's input pins" in compare
    caps = kit_input_caps("sky130_fd_sc_hd__a21oi_1", rep.point().corner)
    assert caps == {"A1": 0.002352, "A2": 0.002321, "B1": 0.002323}
    # damaged: the smallest pin, the mean, FO2 and FO8 in place of 4 x the largest
    kit_name = "sky130_fd_sc_hd__a21oi_1"
    right = f"{4 * max(caps.values()):.6f}"
    for wrong in (4 * min(caps.values()), 4 * sum(caps.values()) / 3, 2 * max(caps.values()), 8 * max(caps.values())):
        bad = compare.replace(f"| A1 | {right} |", f"| A1 | {wrong:.6f} |")
        assert bad != compare
        assert any(p.startswith(f"FO4 table {kit_name}") for p in fo4_problems(bad, sheets))
        bad = compare.replace(f"Load {right} pF", f"Load {wrong:.6f} pF", 1)
        assert any(p.startswith("group ovis_csc0_1") for p in fo4_problems(bad, sheets))


# ---- Liberty figures, re-derived by the bench's lookup ------------------------------------------------

def _liberty_fresh(group: str, cell_name: str, load: float):
    pt = rep.point()
    liberty = read_liberty(LIBS[pt.corner]) if cell_name == group else read_liberty(kit().hd_liberty(pt.corner))
    f = from_liberty(liberty["cells"][cell_name], liberty["operating_conditions"]["voltage"], pt.slew, load)
    return (f.worst_rise, f.worst_fall, f.worst_rise_transition, f.worst_fall_transition, f.energy, f.leakage,
            f.area), f.caps, f


def compare_problems(text: str, fresh: dict, source: str) -> list[str]:
    """Every figure of the rows of `source`, against fresh[(group, cell)] =
    ((rise, fall, rise_tr, fall_tr, energy, leakage, area), {pin: pF})."""
    bad = []
    parsed = parse_compare(text)
    for group, g in parsed["groups"].items():
        for (cell_name, src), cols in g["rows"].items():
            if src != source:
                continue
            values, caps, fig = fresh[(group, cell_name)]
            tols = BENCH_TOL if source == rep.BENCH else (None,) * 7
            for col, printed, value, tol in zip(COLUMNS, cols, values, tols):
                if not within(printed, value, tol):
                    bad.append(f"{group} {cell_name} {src} {col}: report {printed}, fresh {value:.6g}")
            tol = CAPACITANCE if source == rep.BENCH else None
            for pin, printed in g["caps"][(cell_name, src)].items():
                if not within(printed, caps[pin], tol):
                    bad.append(f"{group} {cell_name} {src} pin {pin}: report {printed}, fresh {caps[pin]:.6g}")
            # the arc and energy tables of a cell of several outputs
            if len(rep.load(group.split("_")[1]).outputs) > 1:
                arcs = g["arcs"].get((cell_name, src), {})
                if sorted(arcs) != sorted(fig.arcs):
                    bad.append(f"{group} {cell_name} {src} arcs: report {sorted(arcs)}, fresh {sorted(fig.arcs)}")
                for name, cols in arcs.items():
                    for t, printed in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), cols):
                        value = fig.arcs.get(name, {}).get(t, float("nan"))
                        if not within(printed, value, TIME if source == rep.BENCH else None):
                            bad.append(f"{group} {cell_name} {src} {name} {t}: report {printed}, fresh {value:.6g}")
                for pin, printed in g["edge_energy"].get((cell_name, src), {}).items():
                    value = fig.edge_energy[pin]
                    if not within(printed, value, ENERGY if source == rep.BENCH else None):
                        bad.append(f"{group} {cell_name} {src} energy {pin}: report {printed}, fresh {value:.6g}")
                if sorted(g["edge_energy"].get((cell_name, src), {})) != sorted(fig.edge_energy):
                    bad.append(f"{group} {cell_name} {src} energy pins: {sorted(g['edge_energy'])}")
    return bad


def _liberty_fresh_all(text: str) -> dict:
    parsed = parse_compare(text)
    return {(group, cell_name): _liberty_fresh(group, cell_name, fo4_load(g["kit"]))
            for group, g in parsed["groups"].items() for cell_name, _ in g["rows"]}


def _row_line(text: str, cell_name: str, source: str, group: str = "ovis_csc0_1") -> str:
    sec = text.split(f"### {group} beside ")[1].split("\n### ")[0]
    return next(line for line in sec.splitlines() if line.startswith(f"| {cell_name} | {source} |"))


def _damage_row(text: str, cell_name: str, source: str, change, group: str = "ovis_csc0_1") -> str:
    line = _row_line(text, cell_name, source, group)
    cols = line.strip("|").split("|")
    cols = [c.strip() for c in cols]
    new = "| " + " | ".join(change(cols)) + " |"
    assert new != line
    return text.replace(line, new, 1)


def _swap(cols, a, b):
    cols = list(cols)
    cols[a], cols[b] = cols[b], cols[a]
    return cols


def _set(cols, k, value):
    cols = list(cols)
    cols[k] = value
    return cols


def test_compare_kit_liberty_rows_are_rederived():
    text = (lib.REPORTS / "compare_kit.md").read_text()
    fresh = _liberty_fresh_all(text)
    parsed = parse_compare(text)
    assert sorted(parsed["groups"]) == sorted(c.lib_name(d) for c, d in _logic())
    for group, g in parsed["groups"].items():
        assert list(g["rows"]) == [(group, rep.LIBERTY), (group, rep.BENCH), (g["kit"], rep.LIBERTY),
                                   (g["kit"], rep.BENCH)], g["rows"].keys()
        assert all(len(g["caps"][k]) == 3 for k in g["rows"]), g["caps"]
    assert compare_problems(text, fresh, rep.LIBERTY) == []
    # damaged copies: our worst rise x2; our rise and fall swapped; the kit's
    # fastest arc in place of its slowest
    ours = "ovis_csc0_1"
    values = fresh[(ours, ours)][0]
    assert values[0] > 1.2 * values[1], values     # rise and fall differ enough to tell apart
    bad = _damage_row(text, ours, rep.LIBERTY, lambda c: _set(c, 2, f"{2 * float(c[2]):.4f}"))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.LIBERTY)] == [f"{ours} {ours} Liberty rise"]
    bad = _damage_row(text, ours, rep.LIBERTY, lambda c: _swap(c, 2, 3))
    assert len(compare_problems(bad, fresh, rep.LIBERTY)) == 2
    kit_name = parsed["groups"][ours]["kit"]
    lk = read_liberty(kit().hd_liberty(rep.point().corner))["cells"][kit_name]
    from ovis.bench.lookup import value_at
    fastest = min(value_at(a["cell_rise"], rep.point().slew, fo4_load(kit_name)) for a in lk["timing"].values())
    bad = _damage_row(text, kit_name, rep.LIBERTY, lambda c: _set(c, 2, f"{fastest:.4f}"))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.LIBERTY)] == \
        [f"{ours} {kit_name} Liberty rise"]


# ---- the datasheets ---------------------------------------------------------------------------

def datasheet_problems(cell, text: str) -> list[str]:
    """Every figure of a datasheet against our Liberty (bench lookup), every
    device row against the hand CDL's text."""
    bad = []
    pt = rep.point()
    for d in cell.drives:
        name = cell.lib_name(d)
        kit_name = rep.pair_for(cell).kit_cell(d)
        load = fo4_load(kit_name)
        # devices, from the CDL's own lines: name d g s b model w= l=
        cdl = (rep.CDL_DIR / f"{name}.cdl").read_text()
        want = [(t[0], t[5], t[2], t[1], t[3], float(re.search(r"\bw=(\S+)", line).group(1)),
                 float(re.search(r"\bl=(\S+)", line).group(1)))
                for line in cdl.splitlines() if re.match(r"^[XM]\w*\s", line, re.I) for t in [line.split()]]
        sec = text.split(f"### {name}\n")[1].split("\n### ")[0] if f"### {name}\n" in text else ""
        got = [(*g[:5], float(g[5]), float(g[6])) for g in
               re.findall(r"^\| (\w+) \| (\S+) \| (\w+) \| (\w+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \|$", sec, re.M)]
        if not want or got != want:
            bad.append(f"{name} devices: datasheet {got}, CDL {want}")
        for corner, path in LIBS.items():
            liberty = read_liberty(path)
            lc = liberty["cells"][name]
            f = from_liberty(lc, liberty["operating_conditions"]["voltage"], pt.slew, load)
            m = re.search(rf"^### {name} at {corner}\n(.*?)(?=^### |\Z)", text, re.S | re.M)
            if m is None:
                bad.append(f"{name} {corner}: no section")
                continue
            sec = m.group(1)
            head = re.search(r"Area (\S+) um\^2, leakage (\S+) nW, energy per output rise \+ fall (\S+) pJ", sec)
            for what, printed, value in zip(("area", "leakage", "energy"), head.groups(),
                                            (f.area, f.leakage, f.energy)):
                if not within(printed, value, None):
                    bad.append(f"{name} {corner} {what}: datasheet {printed}, Liberty {value:.6g}")
            worst = re.search(r"cell_rise (\S+) ns, cell_fall (\S+) ns, rise_transition (\S+) ns, "
                              r"fall_transition (\S+) ns\.", sec).groups()
            for what, printed, value in zip(("worst cell_rise", "worst cell_fall", "worst rise_transition",
                                             "worst fall_transition"), worst,
                                            (f.worst_rise, f.worst_fall, f.worst_rise_transition,
                                             f.worst_fall_transition)):
                if not within(printed, value, None):
                    bad.append(f"{name} {corner} {what}: datasheet {printed}, Liberty {value:.6g}")
            arcs = re.findall(r"^\| (\w+<-\w+(?: \w+_unate)?) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|$", sec, re.M)
            if sorted(a[0] for a in arcs) != sorted(f.arcs):
                bad.append(f"{name} {corner} arcs: {[a[0] for a in arcs]}, Liberty {sorted(f.arcs)}")
            for key, *vals in arcs:
                for t, printed in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), vals):
                    value = f.arcs.get(key, {}).get(t, float("nan"))
                    if not within(printed, value, None):
                        bad.append(f"{name} {corner} {key} {t}: datasheet {printed}, Liberty {value:.6g}")
            pins = re.findall(r"^\| (\w+) \| (\S+) \| (\S+) \| (\S+) \| [^|]+ \|$", sec, re.M)
            if sorted(p[0] for p in pins) != sorted(cell.inputs):
                bad.append(f"{name} {corner} pins: {[p[0] for p in pins]}")
            for pin, *vals in pins:
                for t, printed in zip(("capacitance", "rise_capacitance", "fall_capacitance"), vals):
                    if not within(printed, lc["pins"][pin][t], None):
                        bad.append(f"{name} {corner} {pin} {t}: datasheet {printed}, Liberty {lc['pins'][pin][t]}")
    return bad


def test_datasheets_are_rederived():
    cells = {c.name: c for c, _ in _logic()}
    assert {p.name for p in lib.REPORTS.glob("datasheet_*.md")} == {f"datasheet_{n}.md" for n in cells}
    for name, cell in cells.items():
        text = (lib.REPORTS / f"datasheet_{name}.md").read_text()
        assert datasheet_problems(cell, text) == [], name
    # damaged copies: an arc's delay x2, an arc's rise and fall swapped, a
    # device's width, the fastest arc quoted as the worst
    cell, text = cells["csc0"], (lib.REPORTS / "datasheet_csc0.md").read_text()
    row = re.search(r"^\| Y<-C0 \| (\S+) \| (\S+) \| .*$", text, re.M)
    rise, fall = row.group(1), row.group(2)
    assert float(rise) > 1.2 * float(fall)
    for new in (row.group(0).replace(f"| {rise} |", f"| {2 * float(rise):.4f} |", 1),
                row.group(0).replace(f"| {rise} | {fall} |", f"| {fall} | {rise} |", 1)):
        bad = datasheet_problems(cell, text.replace(row.group(0), new, 1))
        assert bad and all("Y<-C0" in p for p in bad), bad
    dev = "| XMN0 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.65 |"
    assert dev in text
    bad = datasheet_problems(cell, text.replace(dev, dev.replace("0.65", "1.3")))
    assert len(bad) == 1 and bad[0].startswith("ovis_csc0_1 devices"), bad
    worst = re.search(r"Worst over the arcs: cell_rise (\S+) ns", text)
    fastest = min(re.findall(r"^\| Y<-\S+ \| (\S+) \|", text.split("### ovis_csc0_1 at ")[1], re.M), key=float)
    assert float(fastest) < float(worst.group(1)) / 1.2
    bad = datasheet_problems(cell, text.replace(worst.group(0), f"Worst over the arcs: cell_rise {fastest} ns", 1))
    assert len(bad) == 1 and "worst cell_rise" in bad[0], bad


def test_datasheets_state_the_logic():
    cells = {c.name: c for c, _ in _logic()}
    for name, cell in cells.items():
        text = (lib.REPORTS / f"datasheet_{name}.md").read_text()
        shape = rep.pair_for(cell).shape
        if cell.never:
            assert "**Inputs that never happen:**" in text and all(f"`{n}`" in text for n in cell.never)
            assert "both networks conduct" in text and f"{shape} on its legal vectors" in text
        else:
            assert "**No input is excluded:**" in text and f"**A complete {shape}:**" in text
    assert "`C0 & !C1`" in (lib.REPORTS / "datasheet_csc0.md").read_text()
    if "xgate" in cells:
        text = (lib.REPORTS / "datasheet_xgate.md").read_text()
        assert "**Equals ovis_csc0 on its legal vectors:**" in text and "**A complete OAI21:**" in text


def test_switch_level_reads_the_cdl():
    """The never-happening vectors of CS-C0 make both networks conduct, and
    no other vector does; a CDL without the C0 pull-down no longer fights."""
    cell = rep.load("csc0")
    devs = rep.subckt_devices(rep.CDL_DIR / "ovis_csc0_1.cdl", "ovis_csc0_1")
    table = rep.switch_table(devs, cell)
    fights = [v for v, up, down in table if up and down]
    assert fights == [v for v, _, _ in table if not cell.legal(v)] and len(fights) == 2
    assert all(up != down and int(up) == cell.evaluate(v) for v, up, down in table if cell.legal(v))
    fewer = [m for m in devs if m.name != "XMN0"]
    assert not any(up and down for _, up, down in rep.switch_table(fewer, cell))


# ---- bench figures, re-derived by a fresh bench run -------------------------------------------------

@pytest.fixture(scope="module")
def fresh_bench(library, run_dir):
    """Every row group simulated again: our cell on a fresh extraction of
    the library GDS, the kit cell on a fresh extraction of its own GDS, at
    the point and the FO4 load taken from the kit Liberty's text."""
    pt = rep.point()
    ours_lib = read_liberty(LIBS[pt.corner])
    theirs_lib = read_liberty(kit().hd_liberty(pt.corner))
    out, figs = {}, {}
    for cell, d in _logic():
        name = cell.lib_name(d)
        kit_name = rep.pair_for(cell).kit_cell(d)
        load = fo4_load(kit_name)
        folder = run_dir / "r21" / "pex" / name
        net = magic.extract_rc(library["gds"], name, folder)
        run = simulate_cell(cell, name, net, pt.corner, ours_lib, run_dir / "r21" / name,
                            extra=report_probes(cell, pt.slew, load), entries=False)
        figs[(name, name)] = (at_point(cell, run, pt.slew, load), boundary_area(library["gds"], name))
        if (kit_name, load) not in out:
            folder = run_dir / "r21" / "pex" / kit_name
            gds = rep.kit_cell_gds(kit_name, folder)
            knet = magic.extract_rc(gds, kit_name, folder)
            kc = cell_from_liberty(kit_name, theirs_lib["cells"][kit_name])
            krun = simulate_cell(kc, kit_name, knet, pt.corner, theirs_lib, run_dir / "r21" / kit_name,
                                 extra=report_probes(kc, pt.slew, load), entries=False)
            out[(kit_name, load)] = (at_point(kc, krun, pt.slew, load), boundary_area(gds, kit_name))
        figs[(name, kit_name)] = out[(kit_name, load)]
    return {k: ((f.worst_rise, f.worst_fall, f.worst_rise_transition, f.worst_fall_transition, f.energy,
                 f.leakage, area), f.caps, f) for k, (f, area) in figs.items()}


def test_compare_kit_bench_rows_are_rederived(fresh_bench):
    text = (lib.REPORTS / "compare_kit.md").read_text()
    fresh = fresh_bench
    assert compare_problems(text, fresh, rep.BENCH) == []
    # damaged copies of our bench row: worst fall x2; rise and fall
    # transitions swapped; the fastest arc's rise in place of the slowest
    ours = "ovis_csc0_1"
    values, _, fig = fresh_bench[(ours, ours)]
    bad = _damage_row(text, ours, rep.BENCH, lambda c: _set(c, 3, f"{2 * float(c[3]):.4f}"))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.BENCH)] == [f"{ours} {ours} bench fall"]
    assert values[2] > 1.2 * values[3], values
    bad = _damage_row(text, ours, rep.BENCH, lambda c: _swap(c, 4, 5))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.BENCH)] == \
        [f"{ours} {ours} bench rise_tr", f"{ours} {ours} bench fall_tr"]
    fastest = min(a["cell_rise"] for a in fig.arcs.values())
    assert fastest < values[0] / 1.2, (fastest, values[0])
    bad = _damage_row(text, ours, rep.BENCH, lambda c: _set(c, 2, f"{fastest:.4f}"))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.BENCH)] == [f"{ours} {ours} bench rise"]
    # and the kit's bench row: its energy x2, its lightest pin in place of its heaviest
    kit_name = parse_compare(text)["groups"][ours]["kit"]
    bad = _damage_row(text, kit_name, rep.BENCH, lambda c: _set(c, 6, f"{2 * float(c[6]):.5f}"))
    assert [p.split(":")[0] for p in compare_problems(bad, fresh, rep.BENCH)] == [f"{ours} {kit_name} bench energy"]


@FULL_BUILD
def test_build_writes_every_report(full_build):
    """`make library` (build_all) writes a datasheet per logic cell and the
    comparison; from the committed Liberty they are the committed reports."""
    out = full_build
    made = {p.name for p in (out / "reports").iterdir()}
    names = {c.name for c, _ in _logic()}
    simulated = {"compare_kit.md", "ripple_fa.md", "sizing_fa.md"}
    assert made == {"contacts.md", "widths.md", "relaxed.md"} | simulated | {f"datasheet_{n}.md" for n in names}
    for n in sorted(made - {"contacts.md"} - simulated):
        assert (out / "reports" / n).read_text() == (lib.REPORTS / n).read_text(), n
    # the comparison's bench rows and the ripple chain are simulated afresh
    # on fresh Magic extractions, which differ in the last digit of a
    # coupling capacitor from run to run: the same text with every number
    # masked, and each number within 0.1% or one unit of its last printed digit
    num = re.compile(r"(?<![\w.])-?\d+\.\d+(?![\w.])")
    for n in sorted(simulated):
        fresh, committed = (out / "reports" / n).read_text(), (lib.REPORTS / n).read_text()
        assert num.sub("#", fresh) == num.sub("#", committed), n
        for a, b in zip(num.findall(fresh), num.findall(committed)):
            unit = 10 ** -len(b.split(".")[1])
            assert abs(float(a) - float(b)) <= max(1e-3 * abs(float(b)), unit) + 1e-12, (n, a, b)


def test_extracted_capacitors_come_in_one_order():
    """Magic writes the same coupling capacitors in an order that changes
    from run to run; the bench figures the reports quote follow that order
    in their last digits, so the extraction is put in one order."""
    from ovis.signoff.magic import canonical_capacitors
    head = ".subckt top A B Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR0 Y Y.n0 25.8\n"
    caps = ["C0 A B 0.09f", "C1 A Y 0.01f", "C2 B Y 0.2f"]
    one = head + "\n".join(caps) + "\n.ends\n"
    other = head + "\n".join(["C0 B Y 0.2f", "C1 A B 0.09f", "C2 A Y 0.01f"]) + "\n.ends\n"
    assert canonical_capacitors(other) == canonical_capacitors(one) == one.replace("0.09f", "0.090f") \
        .replace("0.01f", "0.010f").replace("0.2f", "0.200f")
    moved = one.replace("0.09f", "0.08f")
    assert canonical_capacitors(moved) != canonical_capacitors(one)
    # values are rounded to the aF: half an aF either way of a rounding edge
    assert canonical_capacitors(one.replace("0.09f", "0.0904f")) == canonical_capacitors(one)
    assert canonical_capacitors(one.replace("0.09f", "0.0906f")) != canonical_capacitors(one)


# ---- our bench rows against our Liberty rows ---------------------------------------------------

def _bench_against_liberty(text: str) -> list[str]:
    """Every figure of our cells' bench rows against the same cell's Liberty
    row (the characterizer's tables, which the bench checks entry by entry),
    within the bench's tolerances: one line per figure past them."""
    rows = {(r.group, r.cell, r.source): r for r in rep.read_rows(text)}
    out = []
    for (group, cell, source), b in sorted(rows.items()):
        if source != rep.BENCH or cell != group:
            continue
        lib_row = rows[(group, cell, rep.LIBERTY)]
        for col, tol in zip(COLUMNS, BENCH_TOL):
            if tol is not None and not tol.ok(getattr(b, col), getattr(lib_row, col)):
                out.append(f"{cell} {col}: bench {getattr(b, col)}, Liberty {getattr(lib_row, col)}")
        for (pin, v), (_, w) in zip(b.caps, lib_row.caps):
            if not CAPACITANCE.ok(v, w):
                out.append(f"{cell} pin {pin} capacitance: bench {v}, Liberty {w}")
        for arc, arc_l in zip(b.arcs, lib_row.arcs):
            for k, t in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), 1):
                if not TIME.ok(arc[k], arc_l[k]):
                    out.append(f"{cell} {arc[0]} {t}: bench {arc[k]}, Liberty {arc_l[k]}")
        for (pin, v), (_, w) in zip(b.edge_energy, lib_row.edge_energy):
            if not ENERGY.ok(v, w):
                out.append(f"{cell} energy per {pin} edge: bench {v}, Liberty {w}")
    return out


def test_our_bench_rows_agree_with_our_liberty_rows():
    """The bench rows of the report come from ovis.bench.figures, which also
    makes the kit's bench rows; its fresh run (above) shares that code. Our
    cells' bench rows are held to our Liberty rows, which the characterizer
    made by other code, within the bench's tolerances: a fault of the figure
    code (an energy doubled, rise for fall, the fastest arc for the worst)
    shows in our rows and fails here, named."""
    text = (lib.REPORTS / "compare_kit.md").read_text()
    rows = rep.read_rows(text)
    ours = sorted({r.group for r in rows})
    assert len(ours) == 12 and all(any(r.cell == g and r.source == rep.BENCH for r in rows) for g in ours), ours
    assert _bench_against_liberty(text) == []
    cell = "ovis_fa_2"
    for col, how in ((6, lambda c: _set(c, 6, f"{2 * float(c[6]):.5f}")), (3, lambda c: _set(c, 3, f"{float(c[3]) / 2:.4f}"))):
        bad = _damage_row(text, cell, rep.BENCH, how, group=cell)
        found = _bench_against_liberty(bad)
        assert len(found) == 1 and found[0].startswith(f"{cell} {COLUMNS[col - 2]}:"), found
