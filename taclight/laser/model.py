# =============================================================================
# taclight/laser/model.py
# Spot profile, junction weight, bias factor and pulse shape
# =============================================================================

import math

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

# Spot profile alpha(d) = beta exp(-d^2 / c1) + gamma exp(-d^2 / c2), d in um.
# c1 puts alpha at 0.5 at 0.5 um from the centre (a 1 um spot).
BETA         = 1.0
GAMMA        = 0.0
C1_UM2       = 0.25 / math.log(2.0)
C2_UM2       = 1.0
SPOT_UM      = 1.0

# Reverse-bias factor, 1 at 1.8 V of reverse bias
BIAS_K       = 0.3
BIAS_REF_V   = 1.8

# Pulse shape, unit amplitude
RISE_S       = 1e-9
TAIL_S       = 1e-9
TAIL_SPAN    = 12
TAIL_STEP_S  = 0.1e-9

# Searches
JUNCTION_CEILING_A = 1e-3
TOTAL_CEILING_A    = 1.0


class LaserError(Exception):
    pass


# -----------------------------------------------------------------------------
# Spot
# -----------------------------------------------------------------------------

def alpha(distance_um):
    """Relative photocurrent density at a distance from the spot centre."""
    d2 = distance_um * distance_um
    return BETA * math.exp(-d2 / C1_UM2) + GAMMA * math.exp(-d2 / C2_UM2)


def spot_integral():
    """Integral of alpha over the whole plane, in um2."""
    return BETA * math.pi * C1_UM2 + GAMMA * math.pi * C2_UM2


def _gaussian_box(rect, x0, y0, c):
    x1, y1, x2, y2 = rect
    root = math.sqrt(c)
    along_x = math.erf((x2 - x0) / root) - math.erf((x1 - x0) / root)
    along_y = math.erf((y2 - y0) / root) - math.erf((y1 - y0) / root)
    return math.pi * c / 4.0 * along_x * along_y


def area(rects, x0, y0):
    """A_j: integral of alpha over a union of non-overlapping rectangles, in um2.

    rects holds (x1, y1, x2, y2) in um with x1 < x2 and y1 < y2.
    """
    if not rects:
        raise LaserError("a junction needs at least one rectangle")
    total = 0.0
    for rect in rects:
        x1, y1, x2, y2 = rect
        if not (x1 < x2 and y1 < y2):
            raise LaserError(f"rectangle {rect} is empty or reversed")
        total += BETA * _gaussian_box(rect, x0, y0, C1_UM2)
        if GAMMA:
            total += GAMMA * _gaussian_box(rect, x0, y0, C2_UM2)
    return total


def out_of_reach(areas):
    """True where the spot's largest A_j is below the floor of the searches.

    At the flip ceiling (1 mA in the largest junction) such a spot would put
    more than 1 A of photocurrent into the silicon under it.
    """
    return max(areas, default=0.0) < floor_area()


def floor_area():
    """Largest A_j below which a spot is out of reach, in um2."""
    return spot_integral() * JUNCTION_CEILING_A / TOTAL_CEILING_A


def ceiling(areas):
    """Strength in A/um2 at which the spot's largest junction carries 1 mA at 1.8 V.

    A spot below the floor gets the ceiling of the floor, the highest of any spot.
    """
    return JUNCTION_CEILING_A / max(max(areas, default=0.0), floor_area())


# -----------------------------------------------------------------------------
# Bias and time
# -----------------------------------------------------------------------------

def bias_factor(reverse_v):
    """g(V): continuous, never zero, 1 at 1.8 V; forward bias keeps the 0 V value."""
    return (1.0 + BIAS_K * max(reverse_v, 0.0)) / (1.0 + BIAS_K * BIAS_REF_V)


def pulse(t, start, width):
    """P(t): a 1 ns linear rise, the flat width, then an exponential tail of 1 ns.

    The tail is the falling edge; there is no linear fall before it.
    """
    if width <= 0.0:
        raise LaserError(f"pulse width {width} s must be positive")
    if t <= start:
        return 0.0
    if t < start + RISE_S:
        return (t - start) / RISE_S
    end = start + RISE_S + width
    if t <= end:
        return 1.0
    return math.exp(-(t - end) / TAIL_S)


def pulse_end(start, width):
    """Time at which the flat top ends and the tail begins."""
    if width <= 0.0:
        raise LaserError(f"pulse width {width} s must be positive")
    return start + RISE_S + width


def charge(width):
    """Integral of P(t) in s, for unit amplitude."""
    return RISE_S / 2.0 + width + TAIL_S


def pulse_points(start, width):
    """PWL points of P(t): the rise, the flat top and the tail sampled every 0.1 ns."""
    end = pulse_end(start, width)
    points = [(0.0, 0.0), (start, 0.0), (start + RISE_S, 1.0), (end, 1.0)]
    steps = round(TAIL_SPAN * TAIL_S / TAIL_STEP_S)
    for step in range(1, steps + 1):
        t = end + step * TAIL_STEP_S
        points.append((t, math.exp(-(t - end) / TAIL_S)))
    points.append((end + steps * TAIL_STEP_S + TAIL_STEP_S, 0.0))
    return points


def points_charge(points):
    """Trapezoid integral of PWL points, in s."""
    return sum((t2 - t1) * (p1 + p2) / 2.0 for (t1, p1), (t2, p2) in zip(points, points[1:]))
