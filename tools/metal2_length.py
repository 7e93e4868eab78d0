#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "src" / "rules" / "sg13g2_rules.h"
METAL2 = (10, 0)


class LayoutError(Exception):
    pass


def wire_width(rules=RULES):
    """Mn.a of the kit, in um, from the rules header."""
    try:
        text = Path(rules).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {rules}: {error.strerror}")
    found = re.search(r"constexpr double mn_a = ([0-9.]+);", text)
    if not found or float(found.group(1)) <= 0:
        raise LayoutError(f"{rules} gives no Metal2 width (mn_a)")
    return float(found.group(1))


def metal2_length(gds, width):
    """Cell name and its Metal2 length in um: the merged area over the wire width."""
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    index = layout.find_layer(*METAL2)
    if index is None:
        return top.name, 0.0
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    area = region.area() * layout.dbu * layout.dbu
    return top.name, area / width


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Metal2 length of each cell: merged Metal2 (10/0) area over the Mn.a wire width")
    parser.add_argument("gds", nargs="+", help="layouts, one cell each")
    parser.add_argument("--rules", default=str(RULES), help="rules header that gives mn_a")
    args = parser.parse_args(argv)
    try:
        width = wire_width(args.rules)
        rows = [metal2_length(gds, width) for gds in args.gds]
    except LayoutError as error:
        print(f"metal2_length: {error}", file=sys.stderr)
        return 1
    print("| cell | Metal2 (um) |")
    print("|---|---|")
    for name, length in rows:
        print(f"| {name} | {length:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
