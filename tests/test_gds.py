import json
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def build_folder():
    given = os.environ.get("FP_BUILD_DIR")
    return Path(given) if given else ROOT / "build" / "cmake"


@pytest.fixture(scope="module")
def program():
    path = build_folder() / "tests" / "gds_sample"
    if not path.is_file():
        pytest.fail(
            f"{path} is missing: build the CMake project into {build_folder()} "
            "or set FP_BUILD_DIR to the CMake build folder"
        )
    return path


def run_sample(program, folder):
    gds = folder / "sample.gds"
    listing = folder / "sample.json"
    subprocess.run([str(program), str(gds), str(listing)], check=True, timeout=60)
    return gds, listing


@pytest.fixture(scope="module")
def sample(program, tmp_path_factory):
    gds, listing = run_sample(program, tmp_path_factory.mktemp("gds_sample"))
    with open(listing) as stream:
        return gds, json.load(stream)


# normal forms

def outline(points):
    points = [tuple(int(v) for v in p) for p in points]
    if len(points) > 1 and points[0] == points[-1]:
        points.pop()
    doubled_area = sum(
        x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])
    )
    if doubled_area < 0:
        points.reverse()
    start = points.index(min(points))
    return tuple(points[start:] + points[:start])


def corners(box):
    x0, y0, x1, y1 = box
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def nm(value):
    # gdstk reads into doubles, so whole nanometres are checked before rounding
    rounded = round(float(value))
    assert abs(float(value) - rounded) < 1e-6, f"{value} is not a whole number of nm"
    return int(rounded)


def empty_content():
    return {"polygons": [], "paths": [], "labels": [], "instances": [], "unknown": []}


def sorted_content(content):
    return {key: sorted(values) for key, values in content.items()}


def listed(expected):
    cells = {}
    for cell in expected["cells"]:
        content = empty_content()
        for rect in cell["rects"]:
            content["polygons"].append((rect["layer"], rect["datatype"], outline(corners(rect["box"]))))
        for polygon in cell["polygons"]:
            content["polygons"].append((polygon["layer"], polygon["datatype"], outline(polygon["points"])))
        for path in cell["paths"]:
            points = tuple(tuple(p) for p in path["points"])
            content["paths"].append((path["layer"], path["datatype"], path["width"], "flush", points))
        for label in cell["labels"]:
            content["labels"].append((label["layer"], label["texttype"], label["text"], *label["at"]))
        for instance in cell["instances"]:
            content["instances"].append(
                (instance["cell"], instance["mirror_x"], instance["rotation"] % 360, *instance["offset"])
            )
        cells[cell["name"]] = sorted_content(content)
    return cells


def listed_placements(expected):
    placements = {}
    for cell in expected["cells"]:
        for instance in cell["instances"]:
            key = (cell["name"], instance["mirror_x"], instance["rotation"] % 360, *instance["offset"])
            placements[key] = sorted(
                (shape["layer"], shape["datatype"], outline(shape["points"])) for shape in instance["placed"]
            )
    return placements


# klayout.db

def klayout_layout(gds):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def klayout_placement(cell, instance):
    trans = instance.cplx_trans
    assert trans.mag == 1.0 and not instance.is_regular_array()
    rotation = round(trans.angle) % 360
    assert rotation % 90 == 0 and abs(trans.angle - round(trans.angle)) < 1e-9
    return (cell.name, trans.is_mirror(), rotation, trans.disp.x, trans.disp.y)


def klayout_content(layout):
    cells = {}
    for cell in layout.each_cell():
        content = empty_content()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    content["labels"].append((info.layer, info.datatype, text.string, text.x, text.y))
                elif shape.is_path():
                    path = shape.path
                    flush = path.bgn_ext == 0 and path.end_ext == 0 and not path.round
                    ends = "flush" if flush else f"ext {path.bgn_ext} {path.end_ext} round {path.round}"
                    points = tuple((p.x, p.y) for p in path.each_point())
                    content["paths"].append((info.layer, info.datatype, path.width, ends, points))
                elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    polygon = shape.polygon
                    assert polygon.holes() == 0
                    points = [(p.x, p.y) for p in polygon.each_point_hull()]
                    content["polygons"].append((info.layer, info.datatype, outline(points)))
                else:
                    content["unknown"].append((info.layer, info.datatype, str(shape)))
        for instance in cell.each_inst():
            placement = klayout_placement(layout.cell(instance.cell_index), instance)
            content["instances"].append(placement)
        cells[cell.name] = sorted_content(content)
    return cells


def test_klayout_database_unit(sample):
    gds, expected = sample
    layout = klayout_layout(gds)
    assert expected["database_unit_m"] == 1e-9
    assert layout.dbu == pytest.approx(0.001, rel=1e-12)


def test_klayout_cells_and_shapes(sample):
    gds, expected = sample
    layout = klayout_layout(gds)
    assert layout.meta_info_value("libname") == expected["library"]
    read = klayout_content(layout)
    want = listed(expected)
    assert sorted(read) == sorted(want)
    for name in want:
        for key in ("polygons", "paths", "labels", "unknown"):
            assert read[name][key] == want[name][key], f"{name} {key}"


def test_klayout_instances(sample):
    gds, expected = sample
    read = klayout_content(klayout_layout(gds))
    want = listed(expected)
    for name in want:
        assert read[name]["instances"] == want[name]["instances"], name
    mirrored = [i for i in read["fp_sample_top"]["instances"] if i[1]]
    assert len(mirrored) == 3


def test_klayout_placed_shapes(sample):
    import klayout.db as kdb

    gds, expected = sample
    layout = klayout_layout(gds)
    want = listed_placements(expected)
    read = {}
    for parent in layout.each_cell():
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            key = (parent.name,) + klayout_placement(child, instance)[1:]
            shapes = []
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                for shape in child.shapes(index).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons):
                    moved = shape.polygon.transformed(instance.trans)
                    points = [(p.x, p.y) for p in moved.each_point_hull()]
                    shapes.append((info.layer, info.datatype, outline(points)))
            read[key] = sorted(shapes)
    assert len(want) == 7
    assert read == want


# gdstk

def gdstk_library(gds):
    import gdstk

    return gdstk.read_gds(str(gds), unit=1e-9)


def gdstk_placement(reference):
    assert reference.magnification == 1.0
    assert reference.repetition.size == 0
    degrees = math.degrees(reference.rotation)
    assert abs(degrees - round(degrees)) < 1e-9
    rotation = round(degrees) % 360
    assert rotation % 90 == 0
    x, y = reference.origin
    return (reference.cell_name, bool(reference.x_reflection), rotation, nm(x), nm(y))


def gdstk_content(library):
    cells = {}
    for cell in library.cells:
        content = empty_content()
        for polygon in cell.polygons:
            points = [(nm(x), nm(y)) for x, y in polygon.points]
            content["polygons"].append((polygon.layer, polygon.datatype, outline(points)))
        for path in cell.paths:
            assert len(path.layers) == 1
            widths = {nm(w) for row in path.widths() for w in row}
            assert len(widths) == 1
            points = tuple((nm(x), nm(y)) for x, y in path.spine())
            content["paths"].append(
                (path.layers[0], path.datatypes[0], widths.pop(), path.ends[0], points)
            )
        for label in cell.labels:
            x, y = label.origin
            content["labels"].append((label.layer, label.texttype, label.text, nm(x), nm(y)))
        for reference in cell.references:
            content["instances"].append(gdstk_placement(reference))
        cells[cell.name] = sorted_content(content)
    return cells


def test_gdstk_database_unit(sample):
    import gdstk

    gds, expected = sample
    user_unit, database_unit = gdstk.gds_units(str(gds))
    assert database_unit == pytest.approx(expected["database_unit_m"], rel=1e-12)
    assert database_unit == pytest.approx(1e-9, rel=1e-12)
    assert user_unit == pytest.approx(1e-6, rel=1e-12)


def test_gdstk_cells_and_shapes(sample):
    gds, expected = sample
    library = gdstk_library(gds)
    assert library.name == expected["library"]
    read = gdstk_content(library)
    want = listed(expected)
    assert sorted(read) == sorted(want)
    for name in want:
        for key in ("polygons", "paths", "labels"):
            assert read[name][key] == want[name][key], f"{name} {key}"


def test_gdstk_instances(sample):
    gds, expected = sample
    read = gdstk_content(gdstk_library(gds))
    want = listed(expected)
    for name in want:
        assert read[name]["instances"] == want[name]["instances"], name
    mirrored = [i for i in read["fp_sample_top"]["instances"] if i[1]]
    assert len(mirrored) == 3


def test_gdstk_placed_shapes(sample):
    gds, expected = sample
    library = gdstk_library(gds)
    want = listed_placements(expected)
    read = {}
    for parent in library.cells:
        for reference in parent.references:
            key = (parent.name,) + gdstk_placement(reference)[1:]
            shapes = []
            for polygon in reference.get_polygons(include_paths=False, depth=0):
                points = [(nm(x), nm(y)) for x, y in polygon.points]
                shapes.append((polygon.layer, polygon.datatype, outline(points)))
            read[key] = sorted(shapes)
    assert len(want) == 7
    assert read == want


# output

def test_sample_is_repeatable(program, tmp_path):
    written = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        written.append(run_sample(program, folder)[0])
    assert written[0].read_bytes() == written[1].read_bytes()
