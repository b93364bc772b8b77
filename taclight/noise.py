# =============================================================================
# taclight/noise.py
# Noise integrals and increment statistics for the noise bench
# =============================================================================

import math
from pathlib import Path

BLOCKS = 20

# 8-point Gauss-Legendre nodes and weights on [-1, 1]
GAUSS_NODES = (-0.9602898564975363, -0.7966664774136267, -0.5255324099163290, -0.1834346424956498,
               0.1834346424956498, 0.5255324099163290, 0.7966664774136267, 0.9602898564975363)
GAUSS_WEIGHTS = (0.1012285362903763, 0.2223810344533745, 0.3137066458778873, 0.3626837833783620,
                 0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763)


class NoiseError(Exception):
    pass


# -----------------------------------------------------------------------------
# Files written by the deck
# -----------------------------------------------------------------------------

def number(word, where):
    """A finite float, or NoiseError naming where the word came from."""
    try:
        value = float(word)
    except ValueError:
        raise NoiseError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {word} is not finite")
    return value


def read_columns(path, names, least=2):
    """Named columns of a wrdata file with a header line; the first name must ascend."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty file")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)} in header '{' '.join(lines[0])}'")
    columns = {name: [] for name in names}
    places = {name: header.index(name.lower()) for name in names}
    for row, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise NoiseError(f"{path}: line {row} has {len(words)} fields, the header {len(header)}")
        for name, place in places.items():
            columns[name].append(number(words[place], f"{path}: line {row}"))
    if len(lines) - 1 < least:
        raise NoiseError(f"{path}: {len(lines) - 1} rows, at least {least} needed")
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise NoiseError(f"{path}: {names[0]} is not in ascending order")
    return columns


def read_row(path, names):
    """The one row of a wrdata file of single values, by name."""
    columns = read_columns(path, names, least=1)
    rows = len(columns[names[0]])
    if rows != 1:
        raise NoiseError(f"{path}: {rows} rows, one expected")
    return {name: column[0] for name, column in columns.items()}


# -----------------------------------------------------------------------------
# Spectral integral
# -----------------------------------------------------------------------------

def power_law_integral(f0, f1, s0, s1):
    """Integral of a density that is a power law from (f0, s0) to (f1, s1); straight if one is zero."""
    if s0 <= 0 or s1 <= 0 or f0 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(exponent + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)


def power_law_value(f, f0, f1, s0, s1):
    """Density at f on the same interpolant as power_law_integral."""
    if s0 <= 0 or s1 <= 0 or f0 <= 0:
        return s0 + (s1 - s0) * (f - f0) / (f1 - f0)
    return s0 * (f / f0) ** (math.log(s1 / s0) / math.log(f1 / f0))


def cosine_integral(f0, f1, s0, s1, omega):
    """Integral of S(f) cos(omega f) with S straight from (f0, s0) to (f1, s1), in closed form."""
    width = f1 - f0
    slope = (s1 - s0) / width
    return (s1 * math.sin(omega * f1) - s0 * math.sin(omega * f0)) / omega \
        + slope * (math.cos(omega * f1) - math.cos(omega * f0)) / omega ** 2


def weighted_integral(freqs, density, period):
    """Integral of S(f) 4 sin^2(pi f T) df over the grid, for a one-sided density S.

    S is a power law between neighbouring points. A segment narrower than
    1 / (2 pi T) holds under a sixth of the weight's period, so the product is
    integrated there by 8-point Gauss-Legendre. On a wider segment the weight
    is written as 2 - 2 cos(2 pi f T): the first term is integrated exactly,
    the second in closed form with S straight across the segment. That term
    is of the order of S / (pi T) whatever the width, so where the grid is
    coarse against the period the weight takes its mean, 2.
    """
    if len(freqs) != len(density):
        raise NoiseError(f"{len(freqs)} frequencies but {len(density)} densities")
    if len(freqs) < 2:
        raise NoiseError("a spectrum needs at least two points")
    if not period > 0:
        raise NoiseError(f"period {period} is not positive")
    omega = 2 * math.pi * period
    total = 0.0
    for f0, f1, s0, s1 in zip(freqs, freqs[1:], density, density[1:]):
        if not f1 > f0:
            raise NoiseError(f"frequencies {f0} and {f1} are not ascending")
        if s0 < 0 or s1 < 0:
            raise NoiseError(f"negative density near {f0} Hz")
        if omega * (f1 - f0) <= 1:
            middle, half = 0.5 * (f0 + f1), 0.5 * (f1 - f0)
            for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
                f = middle + half * node
                total += weight * half * power_law_value(f, f0, f1, s0, s1) \
                    * 4 * math.sin(math.pi * f * period) ** 2
        else:
            total += 2 * power_law_integral(f0, f1, s0, s1) - 2 * cosine_integral(f0, f1, s0, s1, omega)
    return total


# -----------------------------------------------------------------------------
# Increments of a transient
# -----------------------------------------------------------------------------

def resample(times, values, step):
    """Values on a uniform grid from the first time, by straight lines between samples."""
    if len(times) != len(values):
        raise NoiseError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2 or not times[-1] > times[0]:
        raise NoiseError("a transient needs at least two distinct times")
    if not step > 0:
        raise NoiseError(f"step {step} is not positive")
    count = int((times[-1] - times[0]) / step) + 1
    grid, index = [], 0
    for point in range(count):
        t = times[0] + point * step
        while index < len(times) - 2 and times[index + 1] <= t:
            index += 1
        t0, t1 = times[index], times[index + 1]
        if t1 > t0:
            grid.append(values[index] + (values[index + 1] - values[index]) * (t - t0) / (t1 - t0))
        else:
            grid.append(values[index + 1])
    return grid


def variance(samples):
    """Sample variance about the mean."""
    if len(samples) < 2:
        raise NoiseError("a variance needs at least two samples")
    mean = sum(samples) / len(samples)
    return sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1)


def increments(times, values, lag, step):
    """Every overlapping increment over the lag, on a uniform grid of the given step."""
    if not lag > 0:
        raise NoiseError(f"lag {lag} is not positive")
    per_lag = round(lag / step)
    if per_lag < 1 or abs(per_lag * step - lag) > 1e-6 * lag:
        raise NoiseError(f"lag {lag:g} s is not a whole number of {step:g} s steps")
    grid = resample(times, values, step)
    if len(grid) <= 2 * per_lag:
        raise NoiseError(f"a run of {times[-1] - times[0]:g} s holds under two lags of {lag:g} s")
    return [later - earlier for earlier, later in zip(grid, grid[per_lag:])]


def increment_variance(times, values, lag, step):
    """Variance of the overlapping increments of a transient over the lag."""
    return variance(increments(times, values, lag, step))


def increment_spread(times, values, lag, step, blocks=BLOCKS):
    """Relative standard error of increment_variance, from the scatter of contiguous blocks."""
    steps = increments(times, values, lag, step)
    size = len(steps) // blocks
    if size < 2 * round(lag / step):
        raise NoiseError(f"{len(steps)} increments are too few for {blocks} blocks")
    estimates = [variance(steps[block * size:(block + 1) * size]) for block in range(blocks)]
    mean = sum(estimates) / blocks
    if not mean > 0:
        raise NoiseError("the increments have no variance")
    return math.sqrt(variance(estimates) / blocks) / mean
