# =============================================================================
# benches/laser/alarm_spot.py
# Least laser strength at the photodiode that raises the alarm
# =============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from taclight import bench                                  # noqa: E402
from taclight.laser import deck, junctions, model, spot     # noqa: E402

WIDTHS = (100e-9, 10e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Laser spot on the centre of the MS source: least alarm strength.")
    parser.add_argument("--root", default=ROOT, type=Path)
    parser.add_argument("--out", type=Path, help="run folder (default: one a corner under build/laser)")
    parser.add_argument("--corner", default="tt,27,1.8", type=spot.corner,
                        help="process, temperature and supply, as tt,27,1.8")
    args = parser.parse_args(argv)
    out = args.out or ROOT / spot.folder("alarm_spot", args.corner)
    try:
        cells = deck.row(args.root)

        # spot on the photodiode, the p+ source of MS on SN
        (_, photodiode), = deck.find(cells, junctions.SENSOR, "sn", "p")
        x0, y0 = photodiode.centre()
        weight = photodiode.weight(x0, y0)
        results = spot.search(cells, x0, y0, "alarm", WIDTHS, out, corner=args.corner)
    except (bench.BenchError, deck.DeckError, junctions.JunctionError, model.LaserError) as error:
        print(f"alarm_spot: error: {error}", file=sys.stderr)
        return 1

    print(f"corner: {spot.corner_name(args.corner)}")
    print(f"alarm_spot_x_um = {x0:.4g}")
    print(f"alarm_spot_y_um = {y0:.4g}")
    print(f"ms_source_weight_um2 = {weight:.5g}")
    for line in spot.figure_lines("alarm", results, weight, "ms"):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
