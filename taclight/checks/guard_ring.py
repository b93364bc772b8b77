# =============================================================================
# taclight/checks/guard_ring.py
# Closed tap ring and li1 around every gate of a cell
# =============================================================================
#
# python -m taclight.checks.guard_ring GDS CELL [CELL ...]
#
# Exit status 0 when every named cell passes, 1 when a ring fails, 2 when the
# input cannot be used.

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from taclight.tech import layers

SIDES = ("left", "bottom", "right", "top")

# First record of every GDS stream: length 6, HEADER, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"


class GuardRingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read(gds_path):
    """The whole GDS as a klayout.db.Layout."""
    path = Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"{path}: GDS not found")
    layout = kdb.Layout()
    try:
        # klayout.db also reads OASIS, DXF and CIF, so the GDS HEADER record is checked first
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise GuardRingError(f"{path}: cannot read (not a GDS stream)")
        layout.read(str(path))
    except GuardRingError:
        raise
    except Exception as error:
        raise GuardRingError(f"{path}: cannot read ({error})") from None
    return layout


def flat(layout, cell, name):
    """Merged region of one drawing layer, flattened through every subcell."""
    # Minimum coherence keeps shapes that meet only at a corner apart, so a
    # ring joined at one point is not taken as closed
    index = layout.find_layer(*layers.GDS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged(True, 0)


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def holes(polygon):
    """Each hole of a polygon as a filled klayout.db.Region."""
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def closed_around(region, hole):
    """True when some merged polygon of region has a hole holding all of hole."""
    for polygon in region.merged(True, 0).each():
        for inner in holes(polygon):
            if (hole - inner).is_empty():
                return True
    return False


def bare_sides(ring, hole, licon):
    """Sides of the ring whose strip, corners left out, holds no licon."""
    outer, inner = ring.bbox(), hole.bbox()
    strips = {
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
    }
    contacts = licon & ring
    return [side for side in SIDES if (contacts & kdb.Region(strips[side])).is_empty()]


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def ring_faults(ring, hole, li1, licon):
    """Reasons one candidate ring fails on li1 or licon; empty when it holds."""
    faults = []
    if not closed_around(li1 & ring, hole):
        faults.append("li1 does not cover the ring without a break")
    sides = bare_sides(ring, hole, licon)
    if sides:
        faults.append(f"no licon on the ring's {' or '.join(sides)} side")
    return faults


def examine(layout, cell_name):
    """Failure reasons for one cell of a read layout, empty on a pass, and its gate count."""
    if not layout.has_cell(cell_name):
        raise GuardRingError(f"no cell {cell_name} in the GDS")
    cell = layout.cell(cell_name)
    tap = flat(layout, cell, "tap")
    li1 = flat(layout, cell, "li1")
    licon = flat(layout, cell, "licon1")
    gates = (flat(layout, cell, "poly") & flat(layout, cell, "diff")).merged()
    count = gates.count()

    # Candidate rings, innermost hole first
    candidates, most = [], None
    for polygon in tap.each():
        for hole in holes(polygon):
            held = gates.inside(hole).count()
            most = held if most is None else max(most, held)
            if held == count:
                candidates.append((hole.area(), kdb.Region(polygon), hole))
    if not candidates:
        around = f" around its {plural(count, 'gate')}" if count else ""
        best = f" (the best hole holds {most})" if count and most is not None else ""
        return [f"no closed tap ring{around}{best}"], count
    candidates.sort(key=lambda candidate: candidate[0])

    # First clean candidate wins, otherwise the one with fewest faults
    reports = [ring_faults(ring, hole, li1, licon) for _, ring, hole in candidates]
    return min(reports, key=len), count


def line(cell, faults, count):
    """The one output line for a cell."""
    if faults:
        return f"guard ring: {cell}: FAIL {'; '.join(faults)}"
    return f"guard ring: {cell}: pass (ring around {plural(count, 'gate')}, li1 closed)"


def check(gds_path, cell, lines=None):
    """Failure messages for one cell of a GDS, empty on a pass; the output line also goes to lines."""
    layout = read(gds_path)
    try:
        faults, count = examine(layout, cell)
    except GuardRingError as error:
        raise GuardRingError(f"{gds_path}: {error}") from None
    if lines is not None:
        lines.append(line(cell, faults, count))
    return [line(cell, faults, count)] if faults else []


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that each cell sits in a closed tap and li1 guard ring.")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="cell")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        lines = []
        # Any fault inside the check ends as unusable input, never as a pass
        try:
            failures = check(args.gds, cell, lines)
        except GuardRingError as error:
            print(f"guard ring: {cell}: FAIL {error}")
            status = 2
            continue
        except Exception as error:
            print(f"guard ring: {cell}: FAIL check could not run ({type(error).__name__}: {error})")
            status = 2
            continue
        print(lines[0])
        if failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
