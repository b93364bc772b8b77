# =============================================================================
# taclight/monitor/headroom.py
# PMOS and NMOS diode voltages at -40 C over corners
# =============================================================================

import os
import sys
import tempfile
from pathlib import Path

from taclight import bench
from taclight.monitor import bias

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "monitor" / "headroom.sp"
NAMES = ("vsg_std", "vsg_lvt", "vgs_n")
TEMP = -40
VDD = 1.62


def main():
    netlist = ROOT / "cells" / "monitor_bias" / "monitor_bias.spice"
    print(f"4/4 um diodes at 200 nA, {TEMP} C (make monitor-headroom)")
    print(f"{'corner':8s} {'pfet_01v8':>10s} {'pfet_lvt':>10s} {'nfet':>10s}  std + nfet")
    with tempfile.TemporaryDirectory() as folder:
        for process in bench.PROCESSES:
            try:
                text = bias.compose(DECK.read_text(), netlist, process, TEMP, VDD)
                figures = bench.run(text, Path(folder) / process, NAMES)
            except (bias.BiasError, bench.BenchError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            total = figures["vsg_std"] + figures["vgs_n"]
            print(f"{process:8s} {figures['vsg_std']:10.3f} {figures['vsg_lvt']:10.3f} {figures['vgs_n']:10.3f}  {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
