# =============================================================================
# cells/matched_pair/layout.py
# Test cell of the matched pair primitive, common centroid
# =============================================================================

import sys
from pathlib import Path

from taclight.primitives import Cell, guard_ring, matched_pair
from taclight.primitives.command import main
from taclight.tech import rules as r
from taclight.tech import templates as t

CELL = "matched_pair"
HERE = Path(__file__).resolve().parent
REQUIRED = {"pair": ("w", "l", "units", "pattern", "dummies"), "ring": ("clearance",)}

# rows join on met2, sources and drains right of the rows
JOIN_OFFSET = 600
JOIN_PITCH  = 460


def generate(sizes, name=CELL):
    cell = Cell(name)
    p, clearance = sizes["pair"], sizes["ring"]["clearance"]
    x0, y0 = 0, 0
    nets, rows = matched_pair(cell, x0, y0, "nmos", p["w"], p["l"], p["units"], p["pattern"], p["dummies"])
    right = x0 + rows[0].length
    half = r.M2_WIDTH // 2
    pins = {}

    def centre_y(box):
        return (box[1] + box[3]) // 2

    # each net's pieces in the two rows out to one met2 line
    for k, net in enumerate(("S", "DA", "DB")):
        if len(nets[net]) == 1:
            pins[net] = nets[net][0]
            continue
        join_x = right + JOIN_OFFSET + k * JOIN_PITCH
        ys = []
        for layer, box in nets[net]:
            cell.box(box[2], box[1], join_x, box[3], "met1")
            cell.via(t.via_met1_met2, join_x, centre_y(box), axis="x")
            ys.append(centre_y(box))
        pins[net] = ("met2", (join_x - half, min(ys), join_x + half, max(ys)))
        cell.box(*pins[net][1], "met2")

    # the GB straps overlap in x, so their join rises straight over the rows
    pins["GA"] = nets["GA"][0]
    pins["GB"] = nets["GB"][0]
    if len(nets["GB"]) > 1:
        join_x = max(box[0] for _, box in nets["GB"]) + r.LICON_SIZE + r.LI_ENCLOSE_LICON_1D
        ys = []
        for layer, box in nets["GB"]:
            cell.via(t.via_li1_met2, join_x, centre_y(box), axis="x")
            ys.append(centre_y(box))
        pins["GB"] = ("met2", (join_x - half, min(ys), join_x + half, max(ys)))
        cell.box(*pins["GB"][1], "met2")

    # guard ring round everything drawn so far
    left, bottom, right, top = cell.bbox()
    inner = (left - clearance, bottom - clearance, right + clearance, top + clearance)
    ring, _ = guard_ring(cell, inner, "p+")

    # pins
    for net, (layer, box) in pins.items():
        cell.pin(net, layer, *box)
    half = r.LICON_SIZE // 2
    cell.pin("VNB", "li1", ring[0] - half, ring[1] - half, ring[2] + half, ring[1] + half)
    return cell


if __name__ == "__main__":
    sys.exit(main(CELL, generate, REQUIRED, HERE))
