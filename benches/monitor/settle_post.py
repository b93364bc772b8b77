# =============================================================================
# benches/monitor/settle_post.py
# Start-up and supply-step figures from the bias benches' waveforms
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from taclight.monitor.settle import (STARTUP_SIGNALS, SettleError, read_waveforms,  # noqa: E402
                                     startup_figures, step_figures)

# the supply step of benches/monitor/supply_step.sp
STEP_TIME = 15e-6


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bias_startup", "supply_step"):
        print("usage: settle_post.py bias_startup|supply_step", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_waveforms(folder / f"{argv[1]}.txt", STARTUP_SIGNALS)
        if argv[1] == "bias_startup":
            figures = startup_figures(columns)
        else:
            figures = step_figures(columns, STEP_TIME)
    except SettleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
