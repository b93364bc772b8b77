# =============================================================================
# taclight/checks/guard_ring.py
# Closed, contacted and implanted tap ring round a cell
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

from taclight.tech import layers, rules

SIDES = ("left", "bottom", "right", "top")

# Two pitches let one contact drop out of a row at minimum pitch.
# guard_ring spreads its rows at under two pitches, so its gaps stay
# below 510 nm.
CONTACT_PITCH = rules.LICON_SIZE + rules.LICON_SPACE
LICON_GAP     = 2 * CONTACT_PITCH

IMPLANTS = {"p+": "psdm", "n+": "nsdm"}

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


def strips(ring, hole):
    """Box of each side of the ring between the corners, which belong to no side."""
    outer, inner = ring.bbox(), hole.bbox()
    return {
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
    }


def along(side, box):
    """Span of a box along the length of a side."""
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


def covered(region, side, strip):
    """Merged spans, along the side, of the part of region in its strip."""
    spans = []
    for low, high in sorted(along(side, polygon.bbox()) for polygon in (region & kdb.Region(strip)).each()):
        if spans and low <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    return spans


def licon_gaps(ring, hole, licon):
    """Longest stretch of each side's strip without licon; None for a side with none."""
    contacts = licon & ring
    gaps = {}
    for side, strip in strips(ring, hole).items():
        spans = covered(contacts, side, strip)
        if not spans:
            gaps[side] = None
            continue
        start, stop = along(side, strip)
        reached = [start] + [high for _, high in spans]
        following = [low for low, _ in spans] + [stop]
        gaps[side] = max(low - high for high, low in zip(reached, following))
    return gaps


def ring_kind(ring, nwell):
    """p+ for a ring outside n-well, n+ for one inside, None for one across its edge."""
    if (ring & nwell).is_empty():
        return "p+"
    return "n+" if (ring - nwell).is_empty() else None


def bare_parts(bare, ring, hole):
    """Where bare tap lies, as phrases: length on each side, then the corners."""
    parts = []
    sides = strips(ring, hole)
    for side, strip in sides.items():
        length = sum(high - low for low, high in covered(bare, side, strip))
        if length:
            owner = "its" if parts else "the ring's"
            parts.append(f"{um(length)} of {owner} {side} side")
    corners = ring.merged(True, 0)
    for strip in sides.values():
        corners -= kdb.Region(strip)
    count = corners.interacting(bare).count()
    if count:
        parts.append(("a corner" if count == 1 else f"{count} corners") + ("" if parts else " of the ring"))
    return parts


def um(length):
    return f"{length / 1000:.3f} um"


def listing(parts):
    return parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def ring_faults(ring, hole, drawn):
    """Reasons one candidate ring fails on li1, licon or implant; empty when it holds."""
    faults = []
    if not closed_around(drawn["li1"] & ring, hole):
        faults.append("li1 does not cover the ring without a break")

    # licon along each side
    gaps = licon_gaps(ring, hole, drawn["licon1"])
    bare = [side for side in SIDES if gaps[side] is None]
    if bare:
        faults.append(f"no licon on the ring's {' or '.join(bare)} side")
    for side in SIDES:
        if gaps[side] is not None and gaps[side] > LICON_GAP:
            faults.append(f"licon gap of {um(gaps[side])} on the ring's {side} side "
                          f"(limit {um(LICON_GAP)}, two contact pitches)")

    # implant over the whole tap
    kind = ring_kind(ring, drawn["nwell"])
    if kind is None:
        faults.append("the ring lies partly in n-well")
        return faults
    implant = IMPLANTS[kind]
    about = f"({kind} ring, {'in' if kind == 'n+' else 'outside'} n-well)"
    uncovered = ring - drawn[implant]
    if (ring & drawn[implant]).is_empty():
        faults.append(f"no {implant} over the ring {about}")
    elif not uncovered.is_empty():
        faults.append(f"{implant} leaves {listing(bare_parts(uncovered, ring, hole))} bare {about}")
    return faults


def examine(layout, cell_name):
    """Failure reasons for one cell of a read layout, empty on a pass, and its gate count."""
    if not layout.has_cell(cell_name):
        raise GuardRingError(f"no cell {cell_name} in the GDS")
    cell = layout.cell(cell_name)
    tap = flat(layout, cell, "tap")
    drawn = {name: flat(layout, cell, name) for name in ("li1", "licon1", "psdm", "nsdm", "nwell")}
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
    reports = [ring_faults(ring, hole, drawn) for _, ring, hole in candidates]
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
    parser = argparse.ArgumentParser(description="Check that each cell sits in a closed, contacted and implanted guard ring.")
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
