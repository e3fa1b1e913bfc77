# ---------------------------------------------------------------
# test_rule_check.py  layout/rule_check.py on drawn rule cases
# ---------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

RULES = [
    "lu_b_violations",
    "metal1_wide_space_violations",
    "metal2_5_wide_space_violations",
    "metal_10um_space_violations",
    "topmetal2_wide_space_violations",
]

# case: the rule that must fire and its count; every other rule reads 0
VIOLATIONS = {
    "lu_b_far":           ("lu_b_violations", 1),
    "lu_b_margin":        ("lu_b_violations", 1),
    "lu_b_diagonal":      ("lu_b_violations", 1),
    "lu_b_tie_in_nwell":  ("lu_b_violations", 1),
    "lu_b_partial":       ("lu_b_violations", 1),
    "m1_wide":            ("metal1_wide_space_violations", 1),
    "m1_wide_both_sides": ("metal1_wide_space_violations", 2),
    "m1_wide_pair":       ("metal1_wide_space_violations", 1),
    "m1_run_just_long":   ("metal1_wide_space_violations", 1),
    "m3_wide":            ("metal2_5_wide_space_violations", 1),
    "m3_run_just_long":   ("metal2_5_wide_space_violations", 1),
    "m2_10um":            ("metal_10um_space_violations", 1),
    "tm2_wide":           ("topmetal2_wide_space_violations", 1),
    "tm2_wide_pair":      ("topmetal2_wide_space_violations", 1),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)],
                   cwd=ROOT, check=True, timeout=60)
    return folder


def run(gds, *extra):
    command = [sys.executable, str(SCRIPT), str(gds), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def checked(gds, *extra):
    result = run(gds, *extra)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values)[:len(RULES)] == RULES
    return values


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rule_check:" in result.stderr


def test_clean_case_reads_zero(cases):
    values = checked(cases / "rule_clean.gds")

    assert all(values[rule] == 0 for rule in RULES), values
    assert values["nplus_area_um2"] == pytest.approx(12.0)   # the NWell tap is not N+ FET
    assert values["ptap_area_um2"] == pytest.approx(4.0)


def test_short_run_case_is_clean(cases):
    values = checked(cases / "rule_short_run.gds")

    assert all(values[rule] == 0 for rule in RULES), values


@pytest.mark.parametrize("case", sorted(VIOLATIONS))
def test_violation_caught_by_its_rule_only(cases, case):
    rule, count = VIOLATIONS[case]
    values = checked(cases / f"rule_{case}.gds")

    assert values[rule] == count
    assert all(values[other] == 0 for other in RULES if other != rule), values


def test_named_cell(cases):
    assert checked(cases / "rule_m1_wide.gds", "--cell", "TOP")[
        "metal1_wide_space_violations"] == 1


def test_cell_from_netlist(cases, tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt TOP a b\n.ends TOP\n")
    assert checked(cases / "rule_m1_wide.gds", "--netlist", str(netlist))[
        "metal1_wide_space_violations"] == 1


def test_netlist_naming_another_cell(cases, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sha_core a b\n.ends\n")
    assert_refused(run(cases / "rule_clean.gds", "--netlist", str(netlist)))


def test_netlist_without_subcircuit(cases, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing here\n")
    assert_refused(run(cases / "rule_clean.gds", "--netlist", str(netlist)))


def test_missing_gds(tmp_path):
    assert_refused(run(tmp_path / "nowhere.gds"))


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert_refused(run(empty))


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a GDS stream\n" * 20)
    assert_refused(run(garbled))


def test_truncated_gds(cases, tmp_path):
    whole = (cases / "rule_clean.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert_refused(run(cut))


def test_missing_cell(cases):
    assert_refused(run(cases / "rule_clean.gds", "--cell", "SHA_CORE"))


def write_layout(path, cells, shapes=True):
    layout = db.Layout()
    for name in cells:
        cell = layout.create_cell(name)
        if shapes:
            cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_layout_without_cells(tmp_path):
    assert_refused(run(write_layout(tmp_path / "none.gds", [])))


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_layout(tmp_path / "two.gds", ["A", "B"])
    assert_refused(run(gds))
    assert checked(gds, "--cell", "B")["metal1_wide_space_violations"] == 0


def test_cell_without_shapes(tmp_path):
    assert_refused(run(write_layout(tmp_path / "bare.gds", ["TOP"], shapes=False)))


def test_instances_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("PAIR")
    metal1 = layout.layer(8, 0)
    child.shapes(metal1).insert(db.DBox(0, 0, 3, 0.5))
    child.shapes(metal1).insert(db.DBox(0, 0.7, 3, 0.9))      # 0.2 um off
    for y in (0, 10):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, y)))
    layout.write(str(tmp_path / "hier.gds"))

    assert checked(tmp_path / "hier.gds")["metal1_wide_space_violations"] == 2
