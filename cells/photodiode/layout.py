# =============================================================================
# cells/photodiode/layout.py
# Test cell of the photodiode primitive
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, guard_ring, junction_size, photodiode
from taclight.primitives.command import main
from taclight.primitives.taps import RING_WIDTH
from taclight.tech import rules as r

CELL = "photodiode"
HERE = Path(__file__).resolve().parent
REQUIRED = {"pd2nw": ("area", "clearance"), "pw2nd": ("area", "clearance")}

# n-well diode on the left, substrate diode on the right
RING_SPACE = r.NWELL_ENCLOSE_NTAP + r.NWELL_SPACE_PTAP + r.IMPLANT_SPACE


def ringed_diode(cell, x, kind, size, net):
    """A photodiode inside the ring that ties its well or substrate side."""
    clearance = size["clearance"]
    width, length = junction_size(size["area"])
    inner = (x, 0, x + length + 2 * clearance, width + 2 * clearance)
    centre, _ = guard_ring(cell, inner, "n+" if kind == "p+nwell" else "p+")
    junction, li = photodiode(cell, x + clearance, clearance, size["area"], kind)
    cell.pin(net, "li1", *li)
    return centre, inner


def generate(sizes):
    cell = Cell(CELL)
    vpb, inner = ringed_diode(cell, 0, "p+nwell", sizes["pd2nw"], "PD")
    vnb, _ = ringed_diode(cell, inner[2] + 2 * RING_WIDTH + RING_SPACE, "n+psub", sizes["pw2nd"], "ND")

    half = r.LICON_SIZE // 2
    for net, (x0, y0, x1, y1) in (("VPB", vpb), ("VNB", vnb)):
        cell.pin(net, "li1", x0 - half, y0 - half, x1 + half, y0 + half)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
