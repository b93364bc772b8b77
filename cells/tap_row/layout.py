# =============================================================================
# cells/tap_row/layout.py
# Test cell of the tap row primitive
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, device_row, tap_row
from taclight.primitives.command import main
from taclight.primitives.rows import BAND
from taclight.tech import rules as r
from taclight.tech import templates as t

CELL = "tap_row"
HERE = Path(__file__).resolve().parent
REQUIRED = {"substrate": ("length",), "nwell": ("length",), "nmos": ("w", "l"), "pmos": ("w", "l")}

# tap to the device diffusion it ties, and band to the next tap (nm)
TAP_CLEARANCE  = 400
BAND_CLEARANCE = 400


def tied_device(cell, x, y_tap, length, well, kind, size, drain, gate, body):
    """A tap row with a one-finger device above it whose source and body are the tap's net."""
    tap = tap_row(cell, x, y_tap, length, well)
    y_device = y_tap + t.TAP_HEIGHT + TAP_CLEARANCE
    nets, row = device_row(cell, x + (length - t.Mos(kind, size).length) // 2, y_device, kind,
                           size["w"], size["l"], 1, 0, nets={"S": body, "D": drain, "G": gate}, side="top")
    source_x = row.x + row.mos.region_x(0)
    track = nets[body][1]
    cell.drop(source_x, (track[1] + track[3]) // 2, (tap[1] + tap[3]) // 2)
    return tap, nets, row


def generate(sizes):
    cell = Cell(CELL)
    sub, well = sizes["substrate"], sizes["nwell"]

    # substrate tap with its nmos, then the well tap with its pmos above
    vnb, nmos, nrow = tied_device(cell, 0, 0, sub["length"], "substrate", "nmos", sizes["nmos"], "ND", "NG", "VNB")
    y_well = nrow.y + nrow.w + BAND + BAND_CLEARANCE
    vpb, pmos, prow = tied_device(cell, 0, y_well, well["length"], "nwell", "pmos", sizes["pmos"], "PD", "PG", "VPB")

    # one n-well over the well tap and the pmos
    top = prow.y + prow.w + r.NWELL_ENCLOSE_PDIFF
    bottom = y_well - r.snap((r.NWELL_WIDTH - t.TAP_HEIGHT) / 2 + 2)
    cell.box(-r.NWELL_ENCLOSE_NTAP, bottom, well["length"] + r.NWELL_ENCLOSE_NTAP, top, "nwell")

    for net, (layer, box) in (("ND", nmos["ND"]), ("NG", nmos["NG"]), ("PD", pmos["PD"]), ("PG", pmos["PG"])):
        cell.pin(net, layer, *box)
    cell.pin("VNB", "li1", *vnb)
    cell.pin("VPB", "li1", *vpb)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
