import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "metal2_length.py"

spec = importlib.util.spec_from_file_location("metal2_length", TOOL)
metal2_length = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metal2_length)


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True, timeout=60)


def lengths(output):
    return {name: float(value) for name, value in re.findall(r"^\| (\w+) \| ([0-9.]+) \|$", output, re.M)}


# a made-up cell, shapes in nm on a 1 nm grid
def write_cell(path, shapes, name="t_metal2", child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    if child:
        cell = layout.create_cell("t_child")
        for (layer, datatype), box in child:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(10000, 0))))
    layout.write(str(path))
    return path


def test_overlap_is_counted_once(tmp_path):
    # 3.0 and 2.0 um overlapping by 0.5 um, and 1.0 um on its own
    gds = write_cell(tmp_path / "two.gds", [
        ((10, 0), (0, 0, 3000, 200)),
        ((10, 0), (2500, 0, 4500, 200)),
        ((10, 0), (0, 1000, 200, 2000)),
    ])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert lengths(result.stdout) == {"t_metal2": pytest.approx(5.5, abs=0.005)}


def test_pieces_apart_add_up(tmp_path):
    gds = write_cell(tmp_path / "apart.gds", [
        ((10, 0), (0, 0, 3000, 200)),
        ((10, 0), (3410, 0, 5410, 200)),
    ])
    assert lengths(run(gds).stdout) == {"t_metal2": pytest.approx(5.0, abs=0.005)}


def test_only_drawn_metal2_of_the_whole_cell(tmp_path):
    # Metal1, a Metal2 pin and Metal2 text do not count; Metal2 of a placed child does
    gds = write_cell(tmp_path / "layers.gds", [
        ((10, 0), (0, 0, 1000, 200)),
        ((8, 0), (0, 1000, 5000, 1160)),
        ((10, 2), (0, 0, 1000, 200)),
        ((10, 25), (0, 0, 1000, 200)),
    ], child=[((10, 0), (0, 0, 200, 1500))])
    assert lengths(run(gds).stdout) == {"t_metal2": pytest.approx(2.5, abs=0.005)}


def test_cell_without_metal2(tmp_path):
    gds = write_cell(tmp_path / "none.gds", [((8, 0), (0, 0, 1000, 160))])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert lengths(result.stdout) == {"t_metal2": 0.0}


def test_every_file_gets_a_row(tmp_path):
    a = write_cell(tmp_path / "a.gds", [((10, 0), (0, 0, 1000, 200))], name="t_a")
    b = write_cell(tmp_path / "b.gds", [((10, 0), (0, 0, 2000, 200))], name="t_b")
    assert lengths(run(a, b).stdout) == {"t_a": pytest.approx(1.0), "t_b": pytest.approx(2.0)}


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "no_such.gds")
    assert result.returncode != 0
    assert "no_such.gds: no such file" in result.stderr
    assert "|" not in result.stdout


def test_text_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result = run(garbled)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_cut_file_fails(tmp_path):
    whole = write_cell(tmp_path / "whole.gds", [((10, 0), (0, 0, 3000, 200))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:-40])
    result = run(cut)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("t_one", "t_two"):
        layout.create_cell(name).shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 1000, 200))
    layout.write(str(tmp_path / "two_tops.gds"))
    result = run(tmp_path / "two_tops.gds")
    assert result.returncode != 0
    assert "2 top cells" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_cell(tmp_path / "good.gds", [((10, 0), (0, 0, 1000, 200))])
    result = run(good, tmp_path / "no_such.gds")
    assert result.returncode != 0


def test_rules_without_metal2_width_fail(tmp_path):
    rules = tmp_path / "rules.h"
    rules.write_text(metal2_length.RULES.read_text().replace("constexpr double mn_a = ", "constexpr double mn_x = "))
    gds = write_cell(tmp_path / "one.gds", [((10, 0), (0, 0, 1000, 200))])
    result = run(gds, "--rules", rules)
    assert result.returncode != 0
    assert "mn_a" in result.stderr


def test_width_is_the_kit_rule():
    assert metal2_length.wire_width() == 0.2


# the generator's own figure

def test_cellgen_reports_the_same_length(tmp_path):
    given = os.environ.get("FP_BUILD_DIR")
    cellgen = (Path(given) if given else ROOT / "build" / "cmake") / "src" / "apps" / "cellgen"
    assert cellgen.is_file(), f"{cellgen} is missing: build the CMake project first"
    gds = tmp_path / "fp_cpsff_1.gds"
    made = subprocess.run([str(cellgen), "fp_cpsff_1", "--schematic", str(ROOT / "cells" / "fp_cpsff_1.spice"),
                           "--gds", str(gds)], capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    reported = float(re.search(r"([0-9.]+) um of Metal2", made.stdout).group(1))
    measured = lengths(run(gds).stdout)["fp_cpsff_1"]
    assert measured == pytest.approx(reported, abs=0.05)
