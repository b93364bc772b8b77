# =============================================================================
# taclight/checks/cell_size.py
# Row cell boundary against the specification's size rows
# =============================================================================
#
# python -m taclight.checks.cell_size GDS CELL LIMITS
#
# Stands in for signoff's width and height rows, which measure the bounding
# box of every drawn layer and so take in the rail and n-well overhang.

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from taclight.tech import layers
from taclight.tech.grids import SITE_WIDTH


class SizeCheckError(Exception):
    pass


def limits(path, cell):
    """{'width': max um, 'height': max um} from the spec rows of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise SizeCheckError(f"{path}: limits file not found")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SizeCheckError(f"{path}: not valid TOML ({error})") from None
    found = {}
    for row in rows:
        for size in ("width", "height"):
            if row.get("figure") == f"{cell}.{size}_um" and "max" in row:
                found[size] = float(row["max"])
    missing = {"width", "height"} - set(found)
    if missing:
        raise SizeCheckError(f"{path}: no {' or '.join(sorted(missing))} row for {cell}")
    return found


def boundary(gds, cell):
    """The cell's prBoundary as a klayout.db.Box in nm."""
    gds = Path(gds)
    if not gds.is_file():
        raise SizeCheckError(f"{gds}: GDS not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SizeCheckError(f"{gds}: cannot read ({error})") from None
    if not layout.has_cell(cell):
        raise SizeCheckError(f"{gds}: no cell {cell}")
    index = layout.find_layer(*layers.GDS["prBoundary"])
    top = layout.cell(cell)
    boxes = [] if index is None else [shape.bbox() for shape in top.shapes(index).each()]
    if len(boxes) != 1 or not boxes[0].area():
        raise SizeCheckError(f"{gds}: {cell} needs exactly one prBoundary box, found {len(boxes)}")
    return boxes[0].transformed(kdb.ICplxTrans(layout.dbu / 0.001))


def check(gds, cell, limits_file):
    """List of failures; empty when the boundary meets both rows and lies on the site grid."""
    bound, wanted = boundary(gds, cell), limits(limits_file, cell)
    width, height = bound.width() / 1000, bound.height() / 1000
    failures = []
    if width > wanted["width"] + 1e-9:
        failures.append(f"width {width:g} um is over {wanted['width']:g} um")
    if height > wanted["height"] + 1e-9:
        failures.append(f"height {height:g} um is over {wanted['height']:g} um")
    if bound.left != 0 or bound.bottom != 0 or bound.width() % SITE_WIDTH:
        failures.append(f"boundary {bound} is not a whole number of {SITE_WIDTH} nm sites from the origin")
    return failures, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a row cell's boundary against its size rows.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("limits")
    args = parser.parse_args(argv)
    try:
        failures, width, height = check(args.gds, args.cell, args.limits)
    except SizeCheckError as error:
        print(f"cell_size: FAIL {args.cell}: {error}")
        return 1
    for failure in failures:
        print(f"cell_size: FAIL {args.cell}: {failure}")
    if not failures:
        print(f"cell_size: PASS {args.cell}: boundary {width:g} um x {height:g} um")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
