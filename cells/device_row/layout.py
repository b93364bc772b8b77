# =============================================================================
# cells/device_row/layout.py
# Test cell of the device row primitive
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, device_row, tap_row
from taclight.primitives.command import main
from taclight.primitives.rows import BAND
from taclight.tech import rules as r
from taclight.tech import templates as t

CELL = "device_row"
HERE = Path(__file__).resolve().parent
REQUIRED = {"nmos": ("w", "l", "fingers", "dummies"), "pmos": ("w", "l", "fingers", "dummies")}

# clearances between the rows' outer shapes (nm)
TAP_CLEARANCE  = 300
BAND_CLEARANCE = r.NPC_SPACE + 30


def generate(sizes):
    cell = Cell(CELL)
    n, p = sizes["nmos"], sizes["pmos"]

    # substrate tap, nmos row, pmos row, well tap, from the bottom up
    y_ptap = 0
    y_nmos = y_ptap + t.TAP_HEIGHT + TAP_CLEARANCE + BAND
    nmos, nrow = device_row(cell, 0, y_nmos, "nmos", n["w"], n["l"], n["fingers"], n["dummies"],
                            nets={"S": "NS", "D": "ND", "G": "NG"}, side="top")
    y_pmos = y_nmos + nrow.w + BAND + BAND_CLEARANCE + BAND
    pmos, prow = device_row(cell, 0, y_pmos, "pmos", p["w"], p["l"], p["fingers"], p["dummies"],
                            nets={"S": "PS", "D": "PD", "G": "PG"}, side="bottom")
    y_ntap = y_pmos + prow.w + BAND + TAP_CLEARANCE
    length = max(nrow.length, prow.length)
    vnb = tap_row(cell, 0, y_ptap, length, "substrate")
    vpb = tap_row(cell, 0, y_ntap, length, "nwell")

    # one n-well over the pmos row and its tap
    cell.box(-r.NWELL_ENCLOSE_PDIFF, y_pmos - r.NWELL_ENCLOSE_PDIFF,
             length + r.NWELL_ENCLOSE_PDIFF, y_ntap + t.TAP_HEIGHT + r.NWELL_ENCLOSE_NTAP, "nwell")

    # pins
    for net, (layer, box) in list(nmos.items()) + list(pmos.items()):
        cell.pin(net, layer, *box)
    cell.pin("VNB", "li1", *vnb)
    cell.pin("VPB", "li1", *vpb)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
