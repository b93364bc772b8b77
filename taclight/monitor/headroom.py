# =============================================================================
# taclight/monitor/headroom.py
# Diode voltages at -40 C and resistors over temperature
# =============================================================================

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


RESISTORS = """* resistors over temperature
.param vdd = 0.9
Vx       x        0        {vdd}
XRX      x        0        0        sky130_fd_pr__res_xhigh_po W=0.35 L=342
Vh       h        0        {vdd}
XRH      h        0        0        sky130_fd_pr__res_high_po  W=0.35 L=342
.control
set num_threads = 1
op
let r_xhigh = -v(x) / i(vx)
let r_high = -v(h) / i(vh)
print r_xhigh r_high
.endc
.end
"""


def main():
    netlist = ROOT / "cells" / "monitor_bias" / "monitor_bias.spice"
    with tempfile.TemporaryDirectory() as folder:
        try:
            # Diodes at -40 C over the corners
            print(f"4/4 um diodes at 200 nA, {TEMP} C (make monitor-headroom)")
            print(f"{'corner':8s} {'pfet_01v8':>10s} {'pfet_lvt':>10s} {'nfet':>10s}  std + nfet")
            for process in bench.PROCESSES:
                text = bias.compose(DECK.read_text(), netlist, process, TEMP, VDD)
                found = bench.run(text, Path(folder) / process, NAMES)
                total = found["vsg_std"] + found["vgs_n"]
                print(f"{process:8s} {found['vsg_std']:10.3f} {found['vsg_lvt']:10.3f} {found['vgs_n']:10.3f}  {total:.3f}")

            # The resistor types over temperature, 0.35 by 342 um at tt
            print("0.35 by 342 um resistors at tt, 0.9 V across (make monitor-headroom)")
            print(f"{'temp':>6s} {'xhigh_po':>12s} {'high_po':>12s}")
            for temp in (-40, 27, 125):
                text = bias.compose(RESISTORS, netlist, "tt", temp, 0.9)
                found = bench.run(text, Path(folder) / f"r{temp}", ("r_xhigh", "r_high"))
                print(f"{temp:6d} {found['r_xhigh'] / 1e6:10.4f} M {found['r_high'] / 1e3:10.2f} k")
        except (bias.BiasError, bench.BenchError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
