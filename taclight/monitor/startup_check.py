# =============================================================================
# taclight/monitor/startup_check.py
# Bias start-up at three corners, failing on the leakage state
# =============================================================================

import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from taclight import bench
from taclight.monitor import bias, settle

# The corners where the hold-out stayed off (125 C) and where headroom is least (-40 C, 1.62 V)
POINTS = (("tt", 125, 1.62), ("ss", -40, 1.62), ("fs", 125, 1.62))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m taclight.monitor.startup_check NETLIST", file=sys.stderr)
        return 2
    netlist = argv[0]
    with tempfile.TemporaryDirectory() as folder:
        jobs = [("bias_startup", Path(folder) / f"{process}_{temp}_{vdd}", netlist, process, temp, vdd)
                for process, temp, vdd in POINTS]
        workers = min(len(jobs), len(os.sched_getaffinity(0)))
        try:
            with ProcessPoolExecutor(max_workers=workers) as pool:
                results = list(pool.map(bias.run_point, jobs))
        except (bias.BiasError, bench.BenchError, settle.SettleError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    for (_, process, temp, vdd), figures in results:
        print(f"bias start-up at {process}, {temp} C, {vdd} V: settled within 0.5 % after "
              f"{figures['bias_settle_us']:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
