#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty import (LibertyError, attribute, liberty_group, liberty_groups, library_group, lookup_table,
                     numbers, top_level, without_comments)

KIT_FOLDER = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_CELL = "sg13g2_dfrbp_1"
LOAD = 0.3
LIMIT = 1.2
ARCS = ("rising_edge", "falling_edge")
SLEW = "input_net_transition"
CAPACITANCE = "total_output_net_capacitance"

# 10 mV of supply, 5 C and a process step of 1 weigh alike
STEPS = {"process": 1.0, "voltage": 0.01, "temperature": 5.0}
NEAREST = 1.0

RULE = f"""\
Every cell whose name ends in _1 must drive Q nearly as strongly as the kit's
{KIT_CELL}. For each clocked arc on Q (rising_edge, falling_edge) and each
edge, the rise_transition and fall_transition at {LOAD:g} pF are read at every
point of the cell's own clock slew index, and each is divided by the
transition of {KIT_CELL} at the same clock slew and load. The kit table is
interpolated along its clock slew axis, and both tables along their load
axis where {LOAD:g} pF is not an index point. The worst of these ratios must be
at most {LIMIT:g}.

The kit library is the one in the kit folder nearest to the cell library in
nom_process, nom_voltage and nom_temperature. Each difference is counted in
steps of {STEPS["process"]:g} of process, {STEPS["voltage"] * 1000:g} mV and {STEPS["temperature"]:g} C, the steps are summed, and
the nearest kit library must lie within {NEAREST:g} step, with no other as near.

A file that cannot be read, a missing cell, pin, arc or table, an unparsed
value, a point off a table's axes, a library with no _1 cell, or a corner
with no kit library near it fails the check."""


class DriveError(Exception):
    pass


@dataclass
class Library:
    path: Path
    name: str
    body: str
    conditions: dict


@dataclass
class Row:
    cell: str
    library: str
    arc: str
    edge: str
    slew: float
    cell_value: float
    kit_value: float

    @property
    def ratio(self):
        return self.cell_value / self.kit_value

    @property
    def passes(self):
        return self.ratio <= LIMIT


# libraries and their conditions

def read_library(path):
    try:
        text = without_comments(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DriveError(f"{path}: cannot be read ({error})") from None
    try:
        body = library_group(text)
        name = re.search(r"library\s*\(\s*\"?([^\")]*?)\"?\s*\)", text).group(1)
        conditions = {key: single(body, f"nom_{key}") for key in STEPS}
    except LibertyError as error:
        raise DriveError(f"{path}: {error}") from None
    return Library(Path(path), name, body, conditions)


def single(body, name):
    values = numbers(attribute(body, name), name)
    if len(values) != 1 or not math.isfinite(values[0]):
        raise LibertyError(f"{name} is not one number")
    return values[0]


def distance(ours, theirs):
    return sum(abs(ours[key] - theirs[key]) / step for key, step in STEPS.items())


def describe(conditions):
    return (f"process {conditions['process']:g}, {conditions['voltage']:g} V, "
            f"{conditions['temperature']:g} C")


def nearest(library, kits):
    if not kits:
        raise DriveError(f"{library.name}: no kit library to compare with")
    ranked = sorted(kits, key=lambda kit: distance(library.conditions, kit.conditions))
    best = distance(library.conditions, ranked[0].conditions)
    if best > NEAREST + 1e-9:
        raise DriveError(f"{library.name} ({describe(library.conditions)}) has no kit library: the nearest, "
                         f"{ranked[0].name} ({describe(ranked[0].conditions)}), lies {best:.2f} steps away")
    if len(ranked) > 1 and math.isclose(distance(library.conditions, ranked[1].conditions), best, abs_tol=1e-9):
        raise DriveError(f"{library.name}: {ranked[0].name} and {ranked[1].name} lie equally near")
    return ranked[0]


def kit_libraries(folder):
    paths = sorted(Path(folder).glob("*.lib"))
    if not paths:
        raise DriveError(f"{folder}: no kit library")
    return [read_library(path) for path in paths]


# transitions at the load

def ascending(axis, what):
    if any(b <= a for a, b in zip(axis, axis[1:])) or not all(map(math.isfinite, axis)):
        raise DriveError(f"{what}: the axis {axis} does not increase")


def interpolate(axis, values, point, what):
    ascending(axis, what)
    tolerance = 1e-9 * max(abs(point), 1.0)
    if point < axis[0] - tolerance or point > axis[-1] + tolerance:
        raise DriveError(f"{what}: {point:g} lies off the axis {axis[0]:g} to {axis[-1]:g}")
    for k, value in enumerate(axis):
        if abs(value - point) <= tolerance:
            return values[k]
    k = next(k for k, value in enumerate(axis) if value > point)
    share = (point - axis[k - 1]) / (axis[k] - axis[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def at_load(library, arc, group, where):
    """Clock slew index and the transition at LOAD for each of its points."""
    what = f"{where} {group}"
    try:
        variables, first, second, rows = lookup_table(library.body, arc, group)
    except LibertyError as error:
        raise DriveError(f"{what}: {error}") from None
    if variables == (CAPACITANCE, SLEW):
        first, second, rows = second, first, [list(column) for column in zip(*rows)]
    elif variables != (SLEW, CAPACITANCE):
        raise DriveError(f"{what}: the template indexes {variables[0]} and {variables[1]}")
    ascending(first, what)
    values = [interpolate(second, row, LOAD, what) for row in rows]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DriveError(f"{what}: a transition at {LOAD} pF is not above zero")
    return first, values


def clocked_arcs(library, cell_name):
    where = f"{library.name} {cell_name}"
    try:
        cell = liberty_group(library.body, rf"cell\s*\(\s*\"?{re.escape(cell_name)}\"?\s*\)")
        pin = liberty_group(cell, r"pin\s*\(\s*\"?Q\"?\s*\)")
        arcs = {}
        for timing in liberty_groups(pin, r"timing\s*\(\s*\)"):
            kind = attribute(timing, "timing_type")
            if kind in ARCS:
                if kind in arcs:
                    raise LibertyError(f"two {kind} arcs on Q")
                arcs[kind] = timing
    except LibertyError as error:
        raise DriveError(f"{where}: {error}") from None
    if not arcs:
        raise DriveError(f"{where}: no rising_edge or falling_edge arc on Q")
    return arcs


def cell_names(library):
    names = re.findall(r"(?<!\w)cell\s*\(\s*\"?(\w+)\"?\s*\)", top_level(library.body))
    drawn = [name for name in names if name.endswith("_1")]
    if not drawn:
        raise DriveError(f"{library.path}: no cell whose name ends in _1")
    return drawn


# the check

def reference(kit):
    arcs = clocked_arcs(kit, KIT_CELL)
    if "rising_edge" not in arcs:
        raise DriveError(f"{kit.name} {KIT_CELL}: no rising_edge arc on Q")
    where = f"{kit.name} {KIT_CELL}"
    return {edge: at_load(kit, arcs["rising_edge"], f"{edge}_transition", where) for edge in ("rise", "fall")}


def worst(library, kit, kit_curves, cell_name, arc_name, arc, edge):
    where = f"{library.name} {cell_name} {arc_name}"
    slews, values = at_load(library, arc, f"{edge}_transition", where)
    kit_slews, kit_values = kit_curves[edge]
    rows = [Row(cell_name, library.name, arc_name, edge, slew, value,
                interpolate(kit_slews, kit_values, slew, f"{kit.name} {KIT_CELL} {edge}_transition"))
            for slew, value in zip(slews, values)]
    return max(rows, key=lambda row: row.ratio)


def check_library(library, kits):
    kit = nearest(library, kits)
    kit_curves = reference(kit)
    rows = []
    for cell_name in cell_names(library):
        for arc_name, arc in clocked_arcs(library, cell_name).items():
            rows += [worst(library, kit, kit_curves, cell_name, arc_name, arc, edge) for edge in ("rise", "fall")]
    return kit, rows


def check(paths, kit_folder):
    """The kit library of each project library, the rows checked and the reason of every failure to check."""
    try:
        kits = kit_libraries(kit_folder)
    except DriveError as error:
        return [], [], [str(error)]
    pairs, rows, failures = [], [], []
    for path in paths:
        try:
            library = read_library(path)
            kit, found = check_library(library, kits)
        except DriveError as error:
            failures.append(str(error))
            continue
        pairs.append((library, kit))
        rows += found
    return pairs, rows, failures


def report(pairs, rows, failures):
    for library, kit in pairs:
        print(f"{library.name} ({describe(library.conditions)}) against {kit.name} ({describe(kit.conditions)})")
    print(f"{'cell':<16} {'library':<28} {'arc':<12} {'edge':<5} {'slew ns':>8} {'cell ns':>9} "
          f"{'kit ns':>9} {'ratio':>8}  result")
    for row in rows:
        print(f"{row.cell:<16} {row.library:<28} {row.arc:<12} {row.edge:<5} {row.slew:8.4g} "
              f"{row.cell_value:9.4f} {row.kit_value:9.4f} {row.ratio:8.4f}  {'pass' if row.passes else 'FAIL'}")
    for failure in failures:
        print(f"FAIL {failure}")
    passed = sum(row.passes for row in rows)
    failed = len(rows) - passed + len(failures)
    print(f"drive: {passed} rows pass, {failed} fail")
    return failed == 0 and passed > 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bounds the output drive of every _1 cell.", epilog=RULE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("libraries", nargs="+", type=Path, help="the project's Liberty files")
    parser.add_argument("--kit", type=Path, help="folder of the kit's Liberty files "
                        "(default $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib)")
    arguments = parser.parse_args(argv)
    kit_folder = arguments.kit
    if kit_folder is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("FAIL PDK_ROOT is not set and no --kit was given")
            return 1
        kit_folder = Path(root) / KIT_FOLDER
    return 0 if report(*check(arguments.libraries, kit_folder)) else 1


if __name__ == "__main__":
    sys.exit(main())
