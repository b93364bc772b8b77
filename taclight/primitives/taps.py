# =============================================================================
# taclight/primitives/taps.py
# Tap row and guard ring
# =============================================================================

import klayout.db as kdb

from taclight.primitives.cell import region
from taclight.tech import rules as r
from taclight.tech import templates as t

RING_WIDTH = t.TAP_HEIGHT
RING_KINDS = {"p+": ("psdm", None), "n+": ("nsdm", "nwell")}
CONTACT_PITCH = r.LICON_SIZE + r.LICON_SPACE


# -----------------------------------------------------------------------------
# Tap row
# -----------------------------------------------------------------------------

def tap_row(cell, x, y, length, well):
    """A contacted tap stripe: substrate (p+) or n-well (n+, with its well).

    Returns the li1 box of the stripe.
    """
    if well not in ("substrate", "nwell"):
        raise ValueError(f"tap row: '{well}' is neither substrate nor nwell")
    kind = "ptap" if well == "substrate" else "ntap"
    tap = t.Tap(kind, {"length": length})
    cell.place(t.ptap if kind == "ptap" else t.ntap, x, y, params={"length": length})
    (x0, y0), (x1, y1) = tap.shapes()[1]["TAP"].xy.tolist()
    return x + x0, y + y0, x + x1, y + y1


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------

def ring_positions(start, stop, pitch=CONTACT_PITCH):
    """Contact centres from start to stop inclusive, evenly spread at no less than pitch."""
    count = max(1, (stop - start) // pitch)
    step = (stop - start) / count
    return sorted({r.snap(start + k * step) for k in range(count + 1)})


def guard_ring(cell, inner, kind):
    """Closed tap ring whose hole is the box inner (x0, y0, x1, y1).

    p+ rings tie the substrate, n+ rings the n-well, which is drawn round the
    ring. Returns the ring's centre-line box and the li1 ring region.
    """
    if kind not in RING_KINDS:
        raise ValueError(f"guard ring: unknown kind '{kind}' (kinds: {', '.join(RING_KINDS)})")
    x0, y0, x1, y1 = (r.check_grid(value, "guard ring edge") for value in inner)
    if min(x1 - x0, y1 - y0) < max(r.DIFF_SPACE, 2 * CONTACT_PITCH):
        raise ValueError(f"guard ring: hole {x1 - x0} x {y1 - y0} nm is too small")
    implant, well = RING_KINDS[kind]
    width, half = RING_WIDTH, r.LICON_SIZE // 2

    def annulus(grow_out, grow_in):
        outer = kdb.Box(x0 - width - grow_out, y0 - width - grow_out, x1 + width + grow_out, y1 + width + grow_out)
        hole = kdb.Box(x0 + grow_in, y0 + grow_in, x1 - grow_in, y1 - grow_in)
        return kdb.Region(outer) - kdb.Region(hole)

    # laygo2 draws rectangles only, so the ring, a polygon with a hole, is drawn with klayout.db
    cell.polygon("tap", annulus(0, 0))
    cell.polygon(implant, annulus(r.IMPLANT_ENCLOSE_DIFF, r.IMPLANT_ENCLOSE_DIFF))
    if well:
        grow = r.NWELL_ENCLOSE_NTAP + width
        cell.polygon(well, kdb.Region(kdb.Box(x0 - grow, y0 - grow, x1 + grow, y1 + grow)))

    # Contacts keep one pitch clear of the corners. A corner contact has li1
    # and tap beyond it on two opposite sides only, which li.5 and licon.7 refuse.
    cx0, cy0, cx1, cy1 = x0 - width // 2, y0 - width // 2, x1 + width // 2, y1 + width // 2
    inset = CONTACT_PITCH
    centres = {(x, y) for x in ring_positions(cx0 + inset, cx1 - inset) for y in (cy0, cy1)}
    centres |= {(x, y) for y in ring_positions(cy0 + inset, cy1 - inset) for x in (cx0, cx1)}
    contacts = region(*[(x - half, y - half, x + half, y + half) for x, y in sorted(centres)])
    cell.polygon("licon1", contacts)
    li = kdb.Region(kdb.Box(cx0 - half, cy0 - half, cx1 + half, cy1 + half)) - \
        kdb.Region(kdb.Box(cx0 + half, cy0 + half, cx1 - half, cy1 - half))
    cell.polygon("li1", li)
    return (cx0, cy0, cx1, cy1), li
