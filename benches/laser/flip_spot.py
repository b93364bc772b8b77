# =============================================================================
# benches/laser/flip_spot.py
# Least laser strength at the slave node's p+ drain that flips Q
# =============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from taclight import bench                                  # noqa: E402
from taclight.laser import deck, junctions, model, spot     # noqa: E402

WIDTHS = (100e-9, 10e-9)
NODE   = "a_891_413"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Laser spot on the p+ drain of dfxtp_1's slave node: least flip strength.")
    parser.add_argument("--root", default=ROOT, type=Path)
    parser.add_argument("--out", type=Path, help="run folder (default: one a corner under build/laser)")
    parser.add_argument("--corner", default="tt,27,1.8", type=spot.corner,
                        help="process, temperature and supply, as tt,27,1.8")
    args = parser.parse_args(argv)
    out = args.out or ROOT / spot.folder("flip_spot", args.corner)
    try:
        cells = deck.row(args.root)

        # CLK 0 and Q 0: the slave holds the node low, and p+ current pushes it up
        (_, drain), = deck.find(cells, junctions.FLIPFLOP, NODE, "p")
        x0, y0 = drain.centre()
        weight = drain.weight(x0, y0)
        results = spot.search(cells, x0, y0, "flip", WIDTHS, out, clk=0, q=0, corner=args.corner)

    except (bench.BenchError, deck.DeckError, junctions.JunctionError, model.LaserError) as error:
        print(f"flip_spot: error: {error}", file=sys.stderr)
        return 1

    print(f"corner: {spot.corner_name(args.corner)}")
    print(f"flip_spot_x_um = {x0:.4g}")
    print(f"flip_spot_y_um = {y0:.4g}")
    print(f"slave_drain_weight_um2 = {weight:.5g}")
    for line in spot.figure_lines("flip", results, weight, "drain"):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
