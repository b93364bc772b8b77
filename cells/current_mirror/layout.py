# =============================================================================
# cells/current_mirror/layout.py
# Test cell of the current mirror primitive, inside a guard ring
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, current_mirror, guard_ring
from taclight.primitives.command import main
from taclight.tech import rules as r
from taclight.tech import templates as t

CELL = "current_mirror"
HERE = Path(__file__).resolve().parent
REQUIRED = {"mirror": ("w", "l", "units", "ratio", "dummies"), "ring": ("clearance",)}

# the gate joins the input drain on met2 left of the row
JOIN_OFFSET = 600


def generate(sizes):
    cell = Cell(CELL)
    m, clearance = sizes["mirror"], sizes["ring"]["clearance"]
    x0, y0 = JOIN_OFFSET, 0
    nets, row = current_mirror(cell, x0, y0, "nmos", m["w"], m["l"], m["units"], m["ratio"], m["dummies"],
                               nets={"S": "VGND", "DA": "IN", "DB": "OUT", "G": "GATE"})

    # gate strap and input track out to one met2 join
    join_x = x0 - JOIN_OFFSET
    _, track = nets["IN"]
    _, strap = nets["GATE"]
    track_y, strap_y = (track[1] + track[3]) // 2, (strap[1] + strap[3]) // 2
    cell.box(join_x, track[1], track[0], track[3], "met1")
    cell.box(join_x, strap[1], strap[0], strap[3], "li1")
    cell.via(t.via_met1_met2, join_x, track_y, axis="x")
    cell.via(t.via_li1_met2, join_x, strap_y, axis="x")
    half = r.M2_WIDTH // 2
    cell.box(join_x - half, track_y, join_x + half, strap_y, "met2")

    # guard ring round everything drawn so far
    left, bottom, right, top = cell.bbox()
    inner = (left - clearance, bottom - clearance, right + clearance, top + clearance)
    ring, _ = guard_ring(cell, inner, "p+")

    # pins
    cell.pin("IN", "met2", join_x - half, track_y, join_x + half, strap_y)
    for net in ("OUT", "VGND"):
        layer, box = nets[net]
        cell.pin(net, layer, *box)
    half = r.LICON_SIZE // 2
    cell.pin("VNB", "li1", ring[0] - half, ring[1] - half, ring[2] + half, ring[1] + half)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
