"""The LEF against the layout and the descriptions (ovis.views.lef_check).

The committed and the fresh LEF pass on the fresh GDS; each damaged copy
fails with the one line that names its damage. Damage sits just past the
limit: 0.005 um (one manufacturing-grid step) off, while the exact value
(the undamaged LEF) passes. The same check passes on the GDS rewritten with
a 0.0005 um database unit and a LEF with UNITS DATABASE MICRONS 2000.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from ovis.library import LEF_NAME, VIEWS, lef_text
from ovis.rules import Rules
from ovis.views.lef_check import check_lef
from ovis.views.lef_read import LefError, read_lef

CSC0, TAP, FILL = "ovis_csc0_1", "ovis_tap_1", "ovis_fill_1"
R = Rules()
STEP = R.grid   # 0.005 um


def _rect(box) -> str:
    return "RECT " + " ".join(f"{v:.3f}" for v in box) + " ;"


def _pin_box(lef: Path, macro: str, pin: str) -> tuple[float, ...]:
    (x0, y0), (x1, y1) = read_lef(lef).macros[macro].pins[pin].shapes[0].points
    return (x0, y0, x1, y1)


def _size(lef: Path, macro: str) -> tuple[float, float]:
    return read_lef(lef).macros[macro].size


def _edit(text: str, start: str, old: str, new: str, end: str | None = None) -> str:
    """Replace the first `old` after the line `start`, which must come before `end`
    (default: the END of the block `start` opens)."""
    i = text.index(start + "\n")
    name = start.split()[-1]
    stop = text.index(end or f"END {name}\n", i)
    j = text.index(old, i)
    assert j < stop, f"damage: {old!r} not inside {start!r}"
    return text[:j] + new + text[j + len(old):]


@pytest.fixture(scope="module")
def lef(library) -> Path:
    return library["lef"]


@pytest.fixture(scope="module")
def damage(library, run_dir):
    folder = run_dir / "lef_dmg"
    folder.mkdir(parents=True, exist_ok=True)

    def write(name: str, text: str) -> list[str]:
        path = folder / f"{name}.lef"
        path.write_text(text)
        return check_lef(path, library["gds"])
    return write


def _one(problems: list[str], *words: str) -> None:
    assert len(problems) == 1, problems
    for w in words:
        assert w in problems[0], (w, problems)


# --------------------------------------------------------------- passing
def test_committed_and_fresh_lef_pass(library):
    assert check_lef(VIEWS / LEF_NAME, library["gds"]) == []
    assert check_lef(library["lef"], library["gds"]) == []


def test_every_described_cell_is_a_macro(lef):
    from ovis.description import all_cells
    want = {c.lib_name(d) for c in all_cells() for d in c.drives}
    assert {CSC0, TAP, FILL, "ovis_xgate_4", "ovis_xgatec_2"} <= want
    assert set(read_lef(lef).macros) == want


# ------------------------------------------------------------------ SIZE
def test_size_off_by_one_site(lef, damage):
    w, h = _size(lef, CSC0)
    text = lef.read_text()
    bad = _edit(text, f"MACRO {CSC0}", f"SIZE {w:.3f} BY {h:.3f} ;", f"SIZE {w + R.site:.3f} BY {h:.3f} ;")
    _one(damage("size_site", bad), f"{CSC0} SIZE", f"expected {w:.3f} BY {h:.3f} (prBoundary)",
         f"found {w + R.site:.3f} BY {h:.3f}", "at (0.000 0.000")


@pytest.mark.parametrize("dw,dh", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_size_off_by_one_grid_step(lef, damage, dw, dh):
    w, h = _size(lef, CSC0)
    text = lef.read_text()
    found = f"{w + dw:.3f} BY {h + dh:.3f}"
    bad = _edit(text, f"MACRO {CSC0}", f"SIZE {w:.3f} BY {h:.3f} ;", f"SIZE {found} ;")
    _one(damage(f"size_{dw}_{dh}", bad), f"{CSC0} SIZE", f"expected {w:.3f} BY {h:.3f}", f"found {found}")


def test_prboundary_not_whole_sites(library, run_dir):
    """The GDS side: a prBoundary one grid step wider is not whole sites, and
    the LEF SIZE no longer equals it; one site wider only breaks the SIZE."""
    for extra, lines in ((STEP, 2), (R.site, 1)):
        ly = kdb.Layout()
        ly.read(str(library["gds"]))
        shapes = ly.cell(CSC0).shapes(ly.layer(*R.layers["prboundary"]))
        box = next(iter(shapes.each())).box
        shapes.clear()
        shapes.insert(kdb.Box(box.left, box.bottom, box.right + round(extra / ly.dbu), box.top))
        gds = run_dir / "lef_dmg" / f"prboundary_{extra}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(gds))
        problems = check_lef(library["lef"], gds)
        assert len(problems) == lines, problems
        assert f"{CSC0} SIZE: expected {(box.width() * ly.dbu + extra):.3f} BY" in problems[-1], problems
        if lines == 2:
            assert problems[0].startswith(f"{CSC0} GDS prBoundary: expected a whole number of 0.460 sites"), problems


# ------------------------------------------------------- SITE, CLASS, SYMMETRY
def test_macro_names_another_site(lef, damage):
    bad = _edit(lef.read_text(), f"MACRO {CSC0}", "SITE ovis_core ;", "SITE unithd ;")
    _one(damage("site", bad), f"{CSC0} SITE: expected ovis_core, found unithd")


@pytest.mark.parametrize("field,old,new", [("SIZE", "SIZE 0.460 BY 5.440", "SIZE 0.465 BY 5.440"),
                                           ("SIZE", "SIZE 0.460 BY 5.440", "SIZE 0.460 BY 5.435"),
                                           ("SYMMETRY", "SYMMETRY Y ;", "SYMMETRY X Y ;"),
                                           ("CLASS", "CLASS CORE ;", "CLASS PAD ;")])
def test_site_definition_follows_the_rule_table(lef, damage, field, old, new):
    bad = _edit(lef.read_text(), "SITE ovis_core", old, new)
    _one(damage(f"site_{field}_{new.split()[-2]}", bad), f"SITE ovis_core {field}: expected")


@pytest.mark.parametrize("macro,cls,want", [(TAP, "CORE", "CORE WELLTAP"), (FILL, "CORE", "CORE SPACER"),
                                            (CSC0, "CORE WELLTAP", "CORE")])
def test_wrong_class(lef, damage, macro, cls, want):
    have = read_lef(lef).macros[macro].cls
    bad = _edit(lef.read_text(), f"MACRO {macro}", f"CLASS {' '.join(have)} ;", f"CLASS {cls} ;")
    _one(damage(f"class_{macro}", bad), f"{macro} CLASS: expected {want} (", f"found {cls} [")


@pytest.mark.parametrize("sym", ["X", "Y", "X Y R90"])
def test_wrong_symmetry(lef, damage, sym):
    bad = _edit(lef.read_text(), f"MACRO {CSC0}", "SYMMETRY X Y ;", f"SYMMETRY {sym} ;")
    _one(damage(f"sym_{sym.replace(' ', '')}", bad), f"{CSC0} SYMMETRY: expected X Y, found {sym} [")


# ------------------------------------------------------------ pins: data
def test_input_as_output(lef, damage):
    bad = _edit(lef.read_text(), "  PIN C0", "DIRECTION INPUT ;", "DIRECTION OUTPUT ;")
    _one(damage("dir", bad), f"{CSC0} pin C0 DIRECTION: expected INPUT, found OUTPUT")


def test_output_as_input(lef, damage):
    bad = _edit(lef.read_text(), "  PIN Y", "DIRECTION OUTPUT ;", "DIRECTION INPUT ;")
    _one(damage("dir_y", bad), f"{CSC0} pin Y DIRECTION: expected OUTPUT, found INPUT")


@pytest.mark.parametrize("pin,old,new", [("VGND", "USE GROUND", "USE POWER"), ("VPB", "USE POWER", "USE GROUND"),
                                         ("VNB", "DIRECTION INOUT", "DIRECTION INPUT"),
                                         ("C1", "USE SIGNAL", "USE CLOCK")])
def test_wrong_use_or_direction(lef, damage, pin, old, new):
    bad = _edit(lef.read_text(), f"  PIN {pin}", old, new)   # the first PIN block of that name: csc0
    what = old.split()[0]
    _one(damage(f"use_{pin}", bad), f"{CSC0} pin {pin} {what}: expected {old.split()[1]}, found {new.split()[1]}")


def test_missing_rail_abutment(lef, damage):
    bad = _edit(lef.read_text(), "  PIN VPWR", "    SHAPE ABUTMENT ;\n", "")
    _one(damage("abut", bad), f"{CSC0} pin VPWR SHAPE: expected ABUTMENT, found none")


def test_pin_missing(lef, damage):
    text = lef.read_text()
    i = text.index("  PIN CIN\n")
    j = text.index("  END CIN\n", i) + len("  END CIN\n")
    _one(damage("missing", text[:i] + text[j:]), f"{CSC0} pin CIN: expected INPUT SIGNAL (description)",
         "found no such PIN")


def test_extra_pin(lef, damage):
    box = _pin_box(lef, CSC0, "C0")
    extra = ("  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
             f"        {_rect(box)}\n    END\n  END D\n")
    bad = _edit(lef.read_text(), f"MACRO {CSC0}", "  PIN Y\n", extra + "  PIN Y\n")
    _one(damage("extra", bad), f"{CSC0} pin D: expected pins C0 C1 CIN VGND VNB VPB VPWR Y (description)",
         "found extra PIN D")


def test_supply_pin_on_a_tap(lef, damage):
    """The tap and the fill have VPWR and VGND only: a VPB pin is one too many."""
    extra = ("  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n"
             "        RECT 0.000 2.400 0.920 5.440 ;\n    END\n  END VPB\n")
    bad = _edit(lef.read_text(), f"MACRO {TAP}", "  PIN VPWR\n", extra + "  PIN VPWR\n")
    _one(damage("tap_vpb", bad), f"{TAP} pin VPB: expected pins VGND VPWR (description)")


# ---------------------------------------------------------- pins: shapes
def _move(lef: Path, pin: str, new) -> str:
    old = _pin_box(lef, CSC0, pin)
    return _edit(lef.read_text(), f"  PIN {pin}", _rect(old), _rect(new))


@pytest.mark.parametrize("side", range(4))
def test_pin_grown_past_its_shape(lef, damage, side):
    """The input pad is exactly the pin: one grid step more on any side is off the drawn li1."""
    box = list(_pin_box(lef, CSC0, "CIN"))
    strip = list(box)
    box[side] += -STEP if side < 2 else STEP
    strip[side], strip[(side + 2) % 4] = box[side], strip[side]
    strip = [min(strip[0], strip[2]), min(strip[1], strip[3]), max(strip[0], strip[2]), max(strip[1], strip[3])]
    _one(damage(f"grown_{side}", _move(lef, "CIN", box)),
         f"{CSC0} pin CIN li1 shape: expected inside drawn li1 of net CIN",
         "outside it, in (" + " ".join(f"{v:.3f}" for v in strip) + ")")


def test_pin_moved_off_its_shape(lef, damage):
    x0, y0, x1, y1 = _pin_box(lef, CSC0, "CIN")
    problems = damage("moved", _move(lef, "CIN", (x0 + STEP, y0, x1 + STEP, y1)))
    assert len(problems) == 2, problems
    assert problems[0].startswith(f"{CSC0} pin CIN li1 shape: expected inside drawn li1 of net CIN"), problems
    assert problems[1].startswith(f"{CSC0} pin CIN li1: expected LEF shapes covering the GDS pin shape"), problems
    assert f"at ({x0:.3f} {y0:.3f} {x0 + STEP:.3f} {y1:.3f})" in problems[1], problems


def test_pin_on_another_nets_shape(lef, damage):
    problems = damage("other_net", _move(lef, "CIN", _pin_box(lef, CSC0, "C1")))
    assert len(problems) == 2, problems
    assert problems[0].startswith(f"{CSC0} pin CIN li1 shape: expected on drawn li1 labelled CIN, "
                                  "found labels ['C1'] there"), problems
    assert problems[1].startswith(f"{CSC0} pin CIN li1: expected LEF shapes covering the GDS pin shape"), problems


@pytest.mark.parametrize("side", range(4))
def test_gds_pin_not_covered(lef, damage, side):
    """A LEF pin shrunk by one grid step on any side leaves that strip of the GDS pin uncovered."""
    box = list(_pin_box(lef, "ovis_csc0_1", "Y"))
    box[side] += STEP if side < 2 else -STEP
    _one(damage(f"shrunk_{side}", _move(lef, "Y", box)),
         f"{CSC0} pin Y li1: expected LEF shapes covering the GDS pin shape", "0.005 x" if side % 2 == 0 else "x 0.005")


def test_rail_pin_not_covered(lef, damage):
    bad = _edit(lef.read_text(), f"MACRO {TAP}", "RECT 0.000 5.200 0.920 5.680 ;", "RECT 0.000 5.200 0.915 5.680 ;")
    _one(damage("rail", bad), f"{TAP} pin VPWR met1: expected LEF shapes covering", "at (0.915 5.200 0.920 5.680)")


def test_pwell_pin_reaching_into_nwell(lef, damage):
    x0, y0, x1, y1 = _pin_box(lef, CSC0, "VNB")
    _one(damage("vnb", _move(lef, "VNB", (x0, y0, x1, y1 + STEP))),
         f"{CSC0} pin VNB pwell shape: expected inside the cell body outside nwell of net VNB")


# ------------------------------------------------------------------- OBS
def test_obs_rect_removed(lef, damage):
    obs = read_lef(lef).macros[CSC0].obs
    s = obs[len(obs) // 2]
    (x0, y0), (x1, y1) = s.points
    bad = _edit(lef.read_text(), f"MACRO {CSC0}", f"      {_rect((x0, y0, x1, y1))}\n", "")
    _one(damage("obs_removed", bad), f"{CSC0} OBS li1: expected cover on drawn metal that is not a pin",
         f"at ({x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f})")


@pytest.mark.parametrize("side", range(4))
def test_obs_rect_past_the_metal(lef, damage, side):
    """An OBS rect grown by one grid step on any side reaches past the drawn li1."""
    obs = read_lef(lef).macros[CSC0].obs
    # a contact column standing on the li1 rail: free on its left, right and top; the rail's underside is free
    rail = next(s for s in obs if s.points[0][1] < 0)
    column = next(s for s in obs if s.points[0][1] == rail.points[1][1])
    (x0, y0), (x1, y1) = (rail if side == 1 else column).points
    box = [x0, y0, x1, y1]
    box[side] += -STEP if side < 2 else STEP
    bad = _edit(lef.read_text(), f"MACRO {CSC0}", _rect((x0, y0, x1, y1)), _rect(box))
    _one(damage(f"obs_grown_{side}", bad), f"{CSC0} OBS li1: expected only on drawn li1, found OBS off the metal")


def test_obs_where_no_metal_is(lef, damage):
    obs = "  OBS\n    LAYER met1 ;\n      RECT 0.100 2.000 0.300 2.500 ;\n"
    bad = _edit(lef.read_text(), f"MACRO {TAP}", "  OBS\n", obs)
    _one(damage("obs_met1", bad), f"{TAP} OBS met1: expected only on drawn met1", "at (0.100 2.000 0.300 2.500)")


# ----------------------------------------------------------------- grids
def test_off_grid_number(lef, damage):
    x0, y0, x1, y1 = _pin_box(lef, CSC0, "Y")
    bad = _edit(lef.read_text(), "  PIN Y", _rect((x0, y0, x1, y1)),
                f"RECT {x0:.3f} {y0:.3f} {x1 + 0.001:.3f} {y1:.3f} ;")
    problems = damage("off_grid", bad)
    line = read_lef(lef).macros[CSC0].pins["Y"].shapes[0].line
    assert problems[0] == (f"{CSC0} pin Y li1 shape: expected a multiple of the manufacturing grid 0.005, "
                           f"found {x1 + 0.001:.3f} [off_grid.lef:{line}]"), problems
    # and the 0.001 um it reaches past the drawn li1
    assert len(problems) == 2 and f"um2 outside it, in ({x1:.3f} {y0:.3f} {x1 + 0.001:.3f}" in problems[1], problems


# ----------------------------------------------------- database units
@pytest.fixture(scope="module")
def gds_half_nm(library, run_dir) -> Path:
    """The library GDS rewritten with a 0.0005 um database unit."""
    lib = gdstk.read_gds(str(library["gds"]))
    lib.precision = 5e-10
    out = run_dir / "lef_dbu" / "ovis_0p5nm.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    ly = kdb.Layout()
    ly.read(str(out))
    assert ly.dbu == pytest.approx(0.0005)
    bnd = kdb.Region(ly.cell(CSC0).shapes(ly.layer(*R.layers["prboundary"]))).bbox()
    assert bnd.width() == round(_size(library["lef"], CSC0)[0] / 0.0005)
    return out


def test_half_nm_gds_and_2000_lef_pass(library, gds_half_nm, run_dir):
    lef2000 = run_dir / "lef_dbu" / "ovis_2000.lef"
    lef2000.write_text(lef_text(database_microns=2000))
    assert read_lef(lef2000).database_microns == 2000
    assert check_lef(lef2000, gds_half_nm) == []
    assert check_lef(library["lef"], gds_half_nm) == []
    assert check_lef(lef2000, library["gds"]) == []


def test_half_nm_gds_still_catches_a_grid_step(library, gds_half_nm, run_dir):
    w, h = _size(library["lef"], CSC0)
    bad = run_dir / "lef_dbu" / "size.lef"
    bad.write_text(_edit(library["lef"].read_text(), f"MACRO {CSC0}", f"SIZE {w:.3f} BY", f"SIZE {w + STEP:.3f} BY"))
    _one(check_lef(bad, gds_half_nm), f"{CSC0} SIZE: expected {w:.3f} BY {h:.3f}")
    x0, y0, x1, y1 = _pin_box(library["lef"], CSC0, "CIN")
    bad.write_text(_move(library["lef"], "CIN", (x0, y0, x1 + STEP, y1)))
    _one(check_lef(bad, gds_half_nm), f"{CSC0} pin CIN li1 shape: expected inside drawn li1")


def test_lef_database_grid_coarser_than_its_numbers(library, run_dir):
    lef100 = run_dir / "lef_dbu" / "ovis_100.lef"
    lef100.parent.mkdir(parents=True, exist_ok=True)
    lef100.write_text(lef_text(database_microns=100))   # a 0.01 um grid: 0.005 steps are off it
    problems = check_lef(lef100, library["gds"])
    assert problems and all("expected a multiple of the LEF DATABASE MICRONS 0.010" in p for p in problems), problems


# ------------------------------------------------------------- bad input
def test_bad_lef_is_one_line_error(lef, run_dir):
    text = lef.read_text()
    folder = run_dir / "lef_dmg"
    folder.mkdir(parents=True, exist_ok=True)
    cases = {"truncated": (text[:text.index(f"END {TAP}")], "ends inside a statement or block"),
             "no_by": (text.replace("SIZE 0.920 BY 5.440", "SIZE 0.920 5.440"), r"ovis\.lef:\d+: SIZE needs 'x BY y'"),
             "twice": (text.replace("  PIN C1\n", "  PIN C0\n", 1).replace("  END C1\n", "  END C0\n", 1),
                       "PIN C0 defined twice"),
             "word": (text.replace("RECT 0.000 5.200 0.920", "RECT 0.000 5.2x0 0.920"), "'5.2x0' is not a number")}
    for name, (bad, why) in cases.items():
        path = folder / "ovis.lef"
        path.write_text(bad)
        with pytest.raises(LefError, match=why) as err:
            read_lef(path)
        assert "\n" not in str(err.value), name
    with pytest.raises(LefError, match="no such LEF file"):
        check_lef(folder / "absent.lef", folder / "absent.gds")


def test_build_refuses_a_wrong_lef(library, lef, run_dir):
    """The build runs the check on the LEF it writes: a mismatch stops it with one line."""
    from ovis.views.lef_check import LefCheckFailed, require
    require(lef, library["gds"])
    bad = run_dir / "lef_dmg" / "require.lef"
    bad.write_text(_edit(lef.read_text(), f"MACRO {TAP}", "CLASS CORE WELLTAP ;", "CLASS CORE ;"))
    one_line = r"require\.lef: 1 problem\(s\) against ovis\.gds; first: ovis_tap_1 CLASS"
    with pytest.raises(LefCheckFailed, match=one_line):
        require(bad, library["gds"])


def test_site_block_missing(lef, damage):
    text = lef.read_text()
    i = text.index("SITE ovis_core\n")
    j = text.index("END ovis_core\n") + len("END ovis_core\n")
    _one(damage("no_site", text[:i] + text[j:]), "SITE ovis_core definition: expected a SITE block, found SITE none")


def test_reader_reads_the_kit_lef():
    """The reader on a LEF we did not write: the kit's hd library."""
    from ovis.kit import kit
    kit_lef = read_lef(kit().hd / "lef" / "sky130_fd_sc_hd.lef")
    assert len(kit_lef.macros) == 437
    m = kit_lef.macros["sky130_fd_sc_hd__a21oi_1"]
    assert (m.cls, m.size, m.symmetry, m.site) == (("CORE",), (1.84, 2.72), ("X", "Y", "R90"), "unithd")
    assert {p.name: (p.direction, p.use) for p in m.pins.values()} == {
        "A1": (("INPUT",), "SIGNAL"), "A2": (("INPUT",), "SIGNAL"), "B1": (("INPUT",), "SIGNAL"),
        "Y": (("OUTPUT",), "SIGNAL"), "VPWR": (("INOUT",), "POWER"), "VPB": (("INOUT",), "POWER"),
        "VGND": (("INOUT",), "GROUND"), "VNB": (("INOUT",), "GROUND")}
    assert kit_lef.macros["sky130_fd_sc_hd__tapvpwrvgnd_1"].cls == ("CORE", "WELLTAP")
    assert kit_lef.macros["sky130_fd_sc_hd__fill_1"].cls == ("CORE", "SPACER")
    with pytest.raises(LefError, match="LAYER is a technology LEF block"):
        read_lef(kit().hd_tlef)
