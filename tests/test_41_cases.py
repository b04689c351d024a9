"""Every case with a known answer is run.

The cases filed with the project's faults sit in `../shared/cases/` beside
the project; each is copied as it is into tests/fixtures/cases/ (a fixture
from elsewhere), so that a clone without `../shared` runs them too; a GDS
input is kept as its bytes in hex (`<name>.gds.hex`, `conftest.case_gds`),
since the project commits no GDS. Each has
a test that reads its copy and checks its answer (CASES below). A case
without a test, a test that does not read its case, or a copy that differs
from the shared case (where `../shared/cases` stands beside the project)
fails here.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
FIXTURES = TESTS / "fixtures" / "cases"
SHARED = TESTS.parent.parent / "shared" / "cases"

# case -> the tests that run it (file, function)
CASES = {
    "c-fa-delay-halved": [("test_03_liberty.py", "test_case_fa_delay_halved")],
    "c-filler-dc": [("test_05_tap.py", "test_case_filler_dc"),
                    ("test_05_tap.py", "test_filler_without_nwell_fails_the_body_term")],
    "c-gds-truncated": [("test_42_stream.py", "test_case_gds_truncated"),
                        ("test_42_stream.py", "test_every_magic_step_fails_on_a_cut_stream"),
                        ("test_42_stream.py", "test_every_other_gds_reader_fails_on_the_cut_stream")],
    "c-lvs-label-order": [("test_36_ports.py", "test_case_lvs_label_order"),
                          ("test_36_ports.py", "test_case_rewritten_adder_simulates_by_name")],
    "c-minmax-moved-outputs": [("test_35_min_max.py", "test_case_minmax_moved_outputs"),
                               ("test_35_min_max.py", "test_most_moved_is_the_greatest_count")],
    "c-pin-shape-under-cut": [("test_10_gates.py", "test_case_pin_shape_under_cut_cell"),
                              ("test_10_gates.py", "test_case_pin_shape_under_cut_structures"),
                              ("test_10_gates.py", "test_deck_coverage_fact")],
    "c-ripple-energy-x2": [("test_29_ripple.py", "test_case_ripple_energy_x2")],
    "c-verilog-never-x": [("test_39_model_vectors.py", "test_case_verilog_never_x"),
                          ("test_39_model_vectors.py", "test_never_branch_not_x_fails")],
    "c-widths-readme": [("test_40_readme.py", "test_case_widths_readme")],
}


def _functions(path: Path) -> dict[str, ast.FunctionDef]:
    tree = ast.parse(path.read_text())
    return {n.name: n for n in tree.body if isinstance(n, ast.FunctionDef)}


def test_every_case_has_a_test():
    have = sorted(p.name for p in FIXTURES.iterdir() if p.is_dir())
    assert have == sorted(CASES), f"cases without a test: {sorted(set(have) - set(CASES))}; " \
                                  f"tests of no case: {sorted(set(CASES) - set(have))}"


@pytest.mark.parametrize("case", sorted(CASES))
def test_case_tests_exist_and_read_the_case(case):
    assert (FIXTURES / case / "README.md").is_file(), case
    for file, name in CASES[case]:
        path = TESTS / file
        funcs = _functions(path)
        assert name in funcs, f"{file} has no test {name} for {case}"
        # the file reads the case's copy (its folder named in the file)
        assert f'"{case}"' in path.read_text(), f"{file} does not name the case folder {case}"


def test_fixture_copies_are_the_shared_cases():
    """Where ../shared/cases stands beside the project, every case there is
    copied here byte for byte (a clean clone elsewhere runs the copies)."""
    if not SHARED.is_dir():
        assert sorted(CASES) == sorted(p.name for p in FIXTURES.iterdir() if p.is_dir())
        return
    shared = sorted(p.name for p in SHARED.iterdir() if p.is_dir() and p.name.startswith("c-"))
    missing = [c for c in shared if not (FIXTURES / c).is_dir()]
    assert not missing, f"shared cases not copied to tests/fixtures/cases: {missing}"
    for c in shared:
        for f in sorted(p for p in (SHARED / c).rglob("*") if p.is_file()):
            mine = FIXTURES / c / f.relative_to(SHARED / c)
            if f.suffix == ".gds":
                # kept as its bytes in hex (conftest.case_gds): the project commits no GDS
                hexed = mine.with_name(mine.name + ".hex")
                assert hexed.is_file() and bytes.fromhex(hexed.read_text()) == f.read_bytes(), \
                    f"{hexed} does not decode to {f}"
                continue
            assert mine.is_file() and mine.read_bytes() == f.read_bytes(), f"{mine} differs from {f}"
