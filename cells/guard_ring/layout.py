# =============================================================================
# cells/guard_ring/layout.py
# Test cell of the guard ring primitive
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, device_row, guard_ring
from taclight.primitives.command import main
from taclight.primitives.taps import RING_WIDTH
from taclight.tech import rules as r

CELL = "guard_ring"
HERE = Path(__file__).resolve().parent
REQUIRED = {"nmos": ("w", "l", "clearance"), "pmos": ("w", "l", "clearance")}

# p+ ring on the left, n+ ring in its n-well on the right
RING_SPACE = r.NWELL_ENCLOSE_NTAP + r.NWELL_SPACE_PTAP + r.IMPLANT_SPACE


def ringed_device(cell, x, kind, size, drain, gate, body):
    """A one-finger device inside a ring whose net is the device's source and body."""
    clearance = size["clearance"]
    part = Cell("part")
    device_row(part, 0, 0, kind, size["w"], size["l"], 1, 0, nets={"S": body, "D": drain, "G": gate})
    left, bottom, right, top = part.bbox()
    inner = (x, 0, x + right - left + 2 * clearance, top - bottom + 2 * clearance)
    centre, _ = guard_ring(cell, inner, "p+" if kind == "nmos" else "n+")
    nets, row = device_row(cell, x + clearance - left, clearance - bottom, kind, size["w"], size["l"], 1, 0,
                           nets={"S": body, "D": drain, "G": gate}, side="top")
    track = nets[body][1]
    cell.drop(row.x + row.mos.region_x(0), (track[1] + track[3]) // 2, centre[1])
    return centre, nets, inner


def generate(sizes):
    cell = Cell(CELL)
    n, p = sizes["nmos"], sizes["pmos"]
    vnb, nmos, inner = ringed_device(cell, 0, "nmos", n, "ND", "NG", "VNB")
    vpb, pmos, _ = ringed_device(cell, inner[2] + 2 * RING_WIDTH + RING_SPACE, "pmos", p, "PD", "PG", "VPB")

    # pins on the bottom side of each ring, the devices' nets on their own shapes
    half = r.LICON_SIZE // 2
    for net, (x0, y0, x1, y1) in (("VNB", vnb), ("VPB", vpb)):
        cell.pin(net, "li1", x0 - half, y0 - half, x1 + half, y0 + half)
    for net, (layer, box) in (("ND", nmos["ND"]), ("NG", nmos["NG"]), ("PD", pmos["PD"]), ("PG", pmos["PG"])):
        cell.pin(net, layer, *box)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
