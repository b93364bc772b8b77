# =============================================================================
# benches/monitor/ring_post.py
# Oscillator figures from the waveforms of startup.sp (readout) and ring.sp
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from taclight.monitor.rings import (RING_SIGNALS, STARTUP_SIGNALS, read,  # noqa: E402
                                    ring_figures, startup_figures)
from taclight.monitor.settle import SettleError  # noqa: E402

MODES = {"startup": (STARTUP_SIGNALS, startup_figures), "ring": (RING_SIGNALS, ring_figures)}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: ring_post.py startup|ring", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    signals, figures_of = MODES[argv[1]]
    try:
        figures = figures_of(read(folder / f"{argv[1]}.txt", signals), vdd)
    except SettleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
