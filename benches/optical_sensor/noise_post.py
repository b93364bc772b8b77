# =============================================================================
# benches/optical_sensor/noise_post.py
# Noise figures from the files of the noise bench
# =============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from taclight.noise import (NoiseError, increment_spread, increment_variance, read_columns,  # noqa: E402
                            read_row, weighted_integral)

# Each grid step is a tenth of the sample time, so that increments sample
# every phase of the sources' sample-and-hold steps.
STEPS_PER_SAMPLE = 10
SPECTRUM_POINTS = 100
STATIC_POINTS = 1000
SOURCES = ("sv_md", "sv_ms", "sv_mp")


def figures(folder):
    """Noise figures of one run, by name."""
    point = read_row(folder / "noise_point.txt", ("sn_dark", "trip", "period", "lag", "nt"))
    spectrum = read_columns(folder / "noise_spectrum.txt", ("frequency", "sv") + SOURCES, SPECTRUM_POINTS)
    static = read_columns(folder / "noise_static.txt", ("time", "v(xdut.SN)"), STATIC_POINTS)
    freqs, density = spectrum["frequency"], spectrum["sv"]

    # Change of SN over one reset period, against the dark margin
    margin = point["trip"] - point["sn_dark"]
    change = weighted_integral(freqs, density, point["period"])
    if not change > 0:
        raise NoiseError(f"the spectral integral over {point['period']:g} s is {change}")

    # Increments at the short lag, transient against spectrum
    step = point["nt"] / STEPS_PER_SAMPLE
    lag = round(point["lag"] / step) * step
    times, values = static["time"], static["v(xdut.SN)"]
    transient = increment_variance(times, values, lag, step)
    expected = weighted_integral(freqs, density, lag)
    if not expected > 0:
        raise NoiseError(f"the spectral integral at {lag:g} s is {expected}")
    spread = increment_spread(times, values, lag, step)
    placed = [sum(column) for column in zip(*(spectrum[name] for name in SOURCES))]

    ratio = math.sqrt(transient / expected)
    return {
        "margin_ratio": margin / math.sqrt(change),
        "rms_10us_mv": math.sqrt(change) * 1e3,
        "transient_ratio": ratio,
        "transient_ratio_sigma": ratio * spread / 2,
        "independent_increments": 2 / spread ** 2,
        "source_share": weighted_integral(freqs, placed, lag) / expected,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        values = figures(folder)
    except NoiseError as error:
        print(f"error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
