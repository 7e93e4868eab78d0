import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "drive.py"
CASES = ROOT / "tests" / "cases" / "drive"
CELLS = CASES / "cells.lib"
KIT_CASES = CASES / "kit"
COMMITTED = [ROOT / "lib" / corner / f"finch_pulse_{corner}.lib" for corner in ("tt_1p20V_27C", "ss_1p08V_125C")]

sys.path.insert(0, str(ROOT / "tools"))
import drive


def variant(folder, *changes, source=CELLS):
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / source.name
    path.write_text(text)
    return path


def rows_of(libraries, kit=KIT_CASES):
    pairs, rows, failures = drive.check(libraries, kit)
    assert not failures, failures
    return {(row.cell, row.arc, row.edge): row for row in rows}


def variant_rows(folder, *changes):
    return rows_of([variant(folder, *changes)])


def failures_of(libraries, kit=KIT_CASES):
    return drive.check(libraries, kit)[2]


def run(*words, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, words)], capture_output=True, text=True,
                          timeout=120, env=env)


# worst ratio over the clock slew points

def test_case_passes_and_picks_the_worst_slew_point():
    rows = rows_of([CELLS])
    assert len(rows) == 6

    # rise is worst at the first slew point and fall at the last
    rise, fall = rows["fp_good_1", "rising_edge", "rise"], rows["fp_good_1", "rising_edge", "fall"]
    assert (rise.slew, rise.cell_value, rise.kit_value) == pytest.approx((0.1, 1.1, 1.0))
    assert (fall.slew, fall.cell_value, fall.kit_value) == pytest.approx((0.5, 1.29, 1.2))
    assert rise.ratio == pytest.approx(1.1) and fall.ratio == pytest.approx(1.075)
    assert all(row.passes for row in rows.values())


def test_kit_is_interpolated_along_its_clock_slew_axis(tmp_path):
    # the kit's axis is 0.1 and 0.5 ns, so its value at 0.3 ns lies halfway
    rows = variant_rows(tmp_path, ("\"0.042, 1.3\"", "\"0.042, 1.38\""))
    middle = rows["fp_good_1", "rising_edge", "rise"]
    assert (middle.slew, middle.kit_value, middle.ratio) == pytest.approx((0.3, 1.2, 1.15))


@pytest.mark.parametrize("old, new, edge, slew, passes", [
    ("\"0.041, 1.1\"", "\"0.041, 1.1988\"", "rise", 0.1, True),
    ("\"0.041, 1.1\"", "\"0.041, 1.2012\"", "rise", 0.1, False),
    ("\"0.043, 1.5\"", "\"0.043, 1.6786\"", "rise", 0.5, True),
    ("\"0.043, 1.5\"", "\"0.043, 1.6814\"", "rise", 0.5, False),
    ("\"0.031, 0.84\"", "\"0.031, 0.9592\"", "fall", 0.1, True),
    ("\"0.031, 0.84\"", "\"0.031, 0.9608\"", "fall", 0.1, False),
    ("\"0.033, 1.29\"", "\"0.033, 1.4388\"", "fall", 0.5, True),
    ("\"0.033, 1.29\"", "\"0.033, 1.4412\"", "fall", 0.5, False),
], ids=["rise_first_inside", "rise_first_past", "rise_last_inside", "rise_last_past",
        "fall_first_inside", "fall_first_past", "fall_last_inside", "fall_last_past"])
def test_limit_on_either_edge_and_either_end_of_the_slew_axis(tmp_path, old, new, edge, slew, passes):
    rows = variant_rows(tmp_path, (old, new))
    changed = rows["fp_good_1", "rising_edge", edge]
    other = rows["fp_good_1", "rising_edge", "fall" if edge == "rise" else "rise"]
    assert changed.slew == pytest.approx(slew)
    assert changed.ratio == pytest.approx(1.199 if passes else 1.201, abs=2e-4)
    assert changed.passes == passes
    assert other.passes


def test_worst_point_moves_with_the_values(tmp_path):
    # the same excess at the first and at the last slew point, each picked where it stands
    first = variant_rows(tmp_path, ("\"0.041, 1.1\"", "\"0.041, 1.15\""))["fp_good_1", "rising_edge", "rise"]
    last = variant_rows(tmp_path, ("\"0.043, 1.5\"", "\"0.043, 1.61\""))["fp_good_1", "rising_edge", "rise"]
    assert (first.slew, first.ratio) == pytest.approx((0.1, 1.15))
    assert (last.slew, last.ratio) == pytest.approx((0.5, 1.15))


def test_every_clocked_arc_is_checked(tmp_path):
    rows = variant_rows(tmp_path, ("\"0.05, 0.82\", \"0.05, 1.02\", \"0.05, 1.22\"",
                                   "\"0.05, 0.82\", \"0.05, 1.02\", \"0.05, 1.45\""))
    assert not rows["fp_dual_1", "falling_edge", "fall"].passes
    assert rows["fp_dual_1", "rising_edge", "fall"].passes


def test_cells_not_named_1_are_left_out():
    rows = rows_of([CELLS])
    assert {cell for cell, _, _ in rows} == {"fp_good_1", "fp_dual_1"}


def test_template_with_the_load_first_is_read_by_its_variables():
    # the same figures as fp_good_1, transposed under a template that indexes the load first
    rows = rows_of([CASES / "load_first.lib"])
    rise, fall = rows["fp_swapped_1", "rising_edge", "rise"], rows["fp_swapped_1", "rising_edge", "fall"]
    assert (rise.slew, rise.cell_value, rise.ratio) == pytest.approx((0.1, 1.1, 1.1))
    assert (fall.slew, fall.cell_value, fall.ratio) == pytest.approx((0.5, 1.29, 1.075))


def test_load_between_index_points_is_interpolated():
    assert drive.interpolate([0.01, 0.5], [0.1, 2.06], 0.3, "case") == pytest.approx(1.26)
    assert drive.interpolate([0.01, 0.3], [0.1, 2.0], 0.3, "case") == pytest.approx(2.0)
    with pytest.raises(drive.DriveError, match="off the axis"):
        drive.interpolate([0.01, 0.25], [0.1, 2.0], 0.3, "case")
    with pytest.raises(drive.DriveError, match="does not increase"):
        drive.interpolate([0.3, 0.01], [2.0, 0.1], 0.3, "case")


# the kit corner nearest in process, voltage and temperature

def corner(name, voltage, temperature, process=1.0):
    return drive.Library(Path(name), name, "", dict(process=process, voltage=voltage, temperature=temperature))


@pytest.mark.parametrize("kits, ours, expected", [
    ([(1.2, 25.0), (1.2, 30.0)], (1.2, 26.0), 0), ([(1.2, 25.0), (1.2, 30.0)], (1.2, 29.0), 1),
    ([(1.2, 27.0), (1.21, 27.0)], (1.203, 27.0), 0), ([(1.2, 27.0), (1.21, 27.0)], (1.207, 27.0), 1)],
    ids=["cooler", "warmer", "lower", "higher"])
@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_nearest_kit_corner_in_either_order(kits, ours, expected, order):
    named = [corner(f"kit{k}", *conditions) for k, conditions in enumerate(kits)]
    assert drive.nearest(corner("ours", *ours), named[::order]).name == f"kit{expected}"


@pytest.mark.parametrize("voltage, temperature, process, inside", [
    (1.2, 29.99, 1.0, True), (1.2, 30.01, 1.0, False), (1.2099, 25.0, 1.0, True), (1.2101, 25.0, 1.0, False),
    (1.2, 25.0, 1.99, True), (1.2, 25.0, 2.01, False)],
    ids=["temperature_inside", "temperature_past", "voltage_inside", "voltage_past", "process_inside",
         "process_past"])
def test_kit_corner_must_lie_within_one_step(voltage, temperature, process, inside):
    kits = [corner("kit", 1.2, 25.0), corner("far", 1.5, 125.0)]
    ours = corner("ours", voltage, temperature, process)
    if inside:
        assert drive.nearest(ours, kits).name == "kit"
    else:
        with pytest.raises(drive.DriveError, match="has no kit library"):
            drive.nearest(ours, kits)


def test_kit_corners_equally_near_fail():
    with pytest.raises(drive.DriveError, match="equally near"):
        drive.nearest(corner("ours", 1.2, 27.0), [corner("below", 1.2, 25.0), corner("above", 1.2, 29.0)])


def test_kit_file_nearest_to_each_library_is_taken(tmp_path):
    # kit_slow.lib sorts first, so the tt case takes the last kit file and the ss case the first
    slow = variant(tmp_path, ("library (drive_cells)", "library (drive_cells_ss)"),
                   ("nom_temperature : 27;", "nom_temperature : 125;"), ("nom_voltage : 1.2;", "nom_voltage : 1.08;"))
    pairs, rows, failures = drive.check([CELLS, slow], KIT_CASES)
    assert not failures, failures
    assert [(library.name, kit.name) for library, kit in pairs] == [("drive_cells", "kit_typ"),
                                                                    ("drive_cells_ss", "kit_slow")]
    kit_values = {(row.library, row.cell, row.arc, row.edge): row.kit_value for row in rows}
    assert len(kit_values) == 12
    for (library, cell, arc, edge), value in kit_values.items():
        if library == "drive_cells_ss":
            assert value == pytest.approx(2 * kit_values["drive_cells", cell, arc, edge])


# every input that cannot be read fails

@pytest.mark.parametrize("changes, message", [
    ([("\"0.041, 1.1\"", "\"0.041, 1.1x\"")], "not a list of numbers"),
    ([("nom_voltage : 1.2;", "nom_voltage : 1,2;")], "nom_voltage is not one number"),
    ([("time_unit : \"1ns\";", "time_unit : \"1ps\";")], "time unit"),
    ([("cell (fp_good_1) {\n    pin (Q) {", "cell (fp_good_1) {\n    pin (QN) {")], "found 0 times"),
    ([("        fall_transition (fp_delay) {\n          values ( \\\n            \"0.031",
       "        fall_power (fp_delay) {\n          values ( \\\n            \"0.031")], "fall_transition found 0"),
    ([("variable_1 : input_net_transition;", "variable_1 : input_transition_time;")], "the template indexes"),
    ([("index_2 (\"0.01, 0.3\");", "index_2 (\"0.01, 0.25\");")], "off the axis"),
    ([("index_1 (\"0.1, 0.3, 0.5\");", "index_1 (\"0.1, 0.3, 0.55\");")], "off the axis"),
    ([("\"0.043, 1.5\"", "\"0.043\"")], "does not fit its indexes"),
    ([("\"0.041, 1.1\"", "\"0.041, 0\"")], "not above zero"),
    ([("timing_type : falling_edge;", "timing_type : rising_edge;")], "two rising_edge arcs"),
    ([("cell (fp_good_1)", "cell (fp_good_2)"), ("cell (fp_dual_1)", "cell (fp_dual_2)")], "no cell whose name"),
    ([("nom_temperature : 27;", "nom_temperature : 150;")], "has no kit library"),
    ([("  cell (fp_weak_2) {", "  cell (fp_weak_2) {{")], "not closed"),
], ids=["garbled_value", "garbled_voltage", "unit", "no_pin", "no_table", "template", "short_load_axis",
        "slew_off_kit_axis", "short_row", "zero", "double_arc", "no_cell", "no_kit_corner", "unclosed"])
def test_garbled_or_missing_cell_input_fails(tmp_path, changes, message):
    failures = failures_of([variant(tmp_path, *changes)])
    assert len(failures) == 1 and message in failures[0], failures


@pytest.mark.parametrize("changes, message", [
    ([("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_2)")], "found 0 times"),
    ([("timing_type : rising_edge;", "timing_type : falling_edge;")], "no rising_edge arc"),
    ([("\"0.6, 1.4\"", "\"0.6, 1.4.0\"")], "not a list of numbers"),
], ids=["no_kit_cell", "no_kit_arc", "garbled_kit_value"])
def test_garbled_or_missing_kit_input_fails(tmp_path, changes, message):
    kit = tmp_path / "kit"
    kit.mkdir()
    variant(kit, *changes, source=KIT_CASES / "kit_typ.lib")
    shutil.copy(KIT_CASES / "kit_slow.lib", kit)
    failures = failures_of([CELLS], kit)
    assert len(failures) == 1 and message in failures[0], failures


def test_missing_files_fail(tmp_path):
    assert "cannot be read" in failures_of([tmp_path / "nosuch.lib"])[0]
    (tmp_path / "empty").mkdir()
    assert failures_of([CELLS], tmp_path / "empty") == [f"{tmp_path / 'empty'}: no kit library"]


def test_command_prints_each_row_and_fails_on_any(tmp_path):
    passing = run("--kit", KIT_CASES, CELLS)
    assert passing.returncode == 0, passing.stdout + passing.stderr
    assert "fp_good_1        drive_cells                  rising_edge  rise       0.1    1.1000    1.0000   " \
           "1.1000  pass" in passing.stdout
    assert passing.stdout.splitlines()[-1] == "drive: 6 rows pass, 0 fail"

    failing = run("--kit", KIT_CASES, variant(tmp_path, ("\"0.041, 1.1\"", "\"0.041, 1.25\"")))
    assert failing.returncode == 1
    assert "1.2500  FAIL" in failing.stdout and failing.stdout.splitlines()[-1] == "drive: 5 rows pass, 1 fail"

    missing = run("--kit", KIT_CASES, CELLS, tmp_path / "nosuch.lib")
    assert missing.returncode == 1 and "FAIL" in missing.stdout and "drive: 6 rows pass, 1 fail" in missing.stdout

    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    unset = run(CELLS, env=environment)
    assert unset.returncode == 1 and "PDK_ROOT is not set" in unset.stdout

    assert "at most 1.2." in run("--help").stdout


# the committed libraries against the kit

def test_committed_libraries_pass_against_the_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    result = run(*COMMITTED)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "finch_pulse_tt_1p20V_27C (process 1, 1.2 V, 27 C) against sg13g2_stdcell_typ_1p20V_25C" in result.stdout
    assert "finch_pulse_ss_1p08V_125C (process 1, 1.08 V, 125 C) against sg13g2_stdcell_slow_1p08V_125C" \
        in result.stdout
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("fp_cpsff_1 ")]
    assert sorted((row[1], row[3], row[-1]) for row in rows) == [
        ("finch_pulse_ss_1p08V_125C", "fall", "pass"), ("finch_pulse_ss_1p08V_125C", "rise", "pass"),
        ("finch_pulse_tt_1p20V_27C", "fall", "pass"), ("finch_pulse_tt_1p20V_27C", "rise", "pass")]
