# =============================================================================
# taclight/monitor/rings.py
# Oscillator figures from the monitor benches' waveforms
# =============================================================================

from taclight.monitor.settle import SettleError, read_waveforms

# Columns that benches/monitor/startup.sp and ring.sp write
STARTUP_SIGNALS = ("iptat", "iconst", "v(xdut.vring)", "v(xdut.vgn)", "vgp_drop",
                   "v(out_ptat)", "v(out_const)", "isupply")
RING_SIGNALS = ("v(out_ptat)", "v(out_const)", "v(out_t0)", "v(out_t1)", "v(out_t2)",
                "v(xdut.vring)", "v(xdut.vgn)", "vgp_drop",
                "v(xdut.xrc.y2)", "v(xdut.xrc.y3)", "v(xdut.xrc.y4)", "v(xdut.xrc.y5)", "isupply",
                "vds_n", "vdsat_n", "vds_p", "vdsat_p")

# The segments of ring.sp: (name, start, end) in seconds; each starts at a MODE change
SEGMENTS = (("both", 0.0, 14e-6), ("n", 14e-6, 23e-6), ("p", 23e-6, 32e-6), ("both2", 32e-6, 38e-6))

# Time after a MODE change that the counter's user blanks, and the settling
# band that the bench holds the run to within it
BLANK = 3e-6
BLANK_BAND = 0.005

# A run fails if its last three periods differ by more than this
SPREAD_LIMIT = 0.01
# The twin rings of ring.sp follow the cell's drives through a 1 us filter and
# may still drift after a MODE change; they are held to this, and each
# sensitivity is the difference of two twins behind the same filter
TWIN_SPREAD_LIMIT = 0.03

# Band and hold of the start-up figure
STARTUP_BAND = 0.01
STARTUP_HOLD = 3

# Steps of the twin rings (benches/monitor/ring.sp, params delta and dring)
DELTA_MV = 5.0
DRING_MV = 20.0

# Window of the external counters
WINDOW = 1e-3


class RingError(SettleError):
    pass


# -----------------------------------------------------------------------------
# Crossings and periods
# -----------------------------------------------------------------------------

def crossings(times, values, level, rising=True):
    """Interpolated times at which values cross level, rising or falling."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            t0, t1 = times[index], times[index + 1]
            found.append(t0 + (level - before) * (t1 - t0) / (after - before))
    return found


def periods(times, values, level, start, end):
    """(start, period) of each whole cycle between start and end, rising edges."""
    edges = [time for time in crossings(times, values, level) if start <= time <= end]
    return [(a, b - a) for a, b in zip(edges, edges[1:])]


def steady_period(times, values, level, start, end, least_start=None, name="output", limit=None):
    """Mean of the last three periods before end and their spread (fraction).

    The last three cycles must begin at or after least_start (the blanking) and
    differ by no more than SPREAD_LIMIT, or the run fails.
    """
    cycles = periods(times, values, level, start, end)
    if least_start is not None:
        cycles = [cycle for cycle in cycles if cycle[0] >= least_start]
    if len(cycles) < 3:
        raise RingError(f"{name}: {len(cycles)} whole cycles between {start * 1e6:.2f} and "
                        f"{end * 1e6:.2f} us, three are needed")
    last = [period for _, period in cycles[-3:]]
    mean = sum(last) / 3
    spread = (max(last) - min(last)) / mean
    limit = SPREAD_LIMIT if limit is None else limit
    if spread > limit:
        raise RingError(f"{name}: the last three periods differ by {spread:.2%}, more than "
                        f"{limit:.0%} ({', '.join(f'{p * 1e9:.2f}' for p in last)} ns)")
    return mean, spread


def settle_after(times, values, level, start, end, band, name="output"):
    """Time from start after which the mean of every two consecutive periods
    stays within band of the final period (the mean of the last four), with
    at least three such pairs after it.

    Pairs, because a ring disturbed by a MODE change can carry an alternation
    of its odd and even periods that decays over microseconds; it cancels in a
    count, and a single period would show it as unsettled.
    """
    cycles = periods(times, values, level, start, end)
    if len(cycles) < 5:
        raise RingError(f"{name}: {len(cycles)} whole cycles after {start * 1e6:.2f} us, five are needed")
    final = sum(period for _, period in cycles[-4:]) / 4
    pairs = [(a[0], (a[1] + b[1]) / 2) for a, b in zip(cycles, cycles[1:])]
    outside = [index for index, (_, period) in enumerate(pairs) if abs(period / final - 1) > band]
    first = outside[-1] + 1 if outside else 0
    if len(pairs) - first < 3:
        raise RingError(f"{name}: not settled within {band:.1%} of its period before "
                        f"{end * 1e6:.2f} us")
    return pairs[first][0] - start


def count_error(times, values, level, start, end, blank, window=None):
    """Error of a count started blank after start, as a fraction of a window.

    The time that the cycles from start + blank to end lose or gain against
    the final period (the mean of the last four), over the window: the part of
    a count's error that the MODE change leaves after the blanking.
    """
    window = window or WINDOW
    cycles = periods(times, values, level, start, end)
    if len(cycles) < 4:
        raise RingError(f"{len(cycles)} whole cycles after {start * 1e6:.2f} us, four are needed")
    final = sum(period for _, period in cycles[-4:]) / 4
    return sum(period - final for begin, period in cycles if begin >= start + blank) / window


def mean_between(times, values, start, end):
    """Time average of values between start and end (trapezoids)."""
    total = span = 0.0
    for index in range(len(times) - 1):
        t0, t1 = max(times[index], start), min(times[index + 1], end)
        if t1 <= t0:
            continue
        v0, v1 = values[index], values[index + 1]
        slope = (v1 - v0) / (times[index + 1] - times[index])
        a = v0 + slope * (t0 - times[index])
        b = v0 + slope * (t1 - times[index])
        total += (a + b) / 2 * (t1 - t0)
        span += t1 - t0
    if span <= 0:
        raise RingError(f"no samples between {start * 1e6:.2f} and {end * 1e6:.2f} us")
    return total / span


def edge_share(times, stages, level, start, end, driven):
    """Share of a mode's period taken by its driven edge, from the mid-swing
    delays of the stages whose inputs and outputs are given in order.

    A stage's falling delay runs from its input's rising crossing to the
    nearest falling crossing of its output, and the rising delay the other way
    round; a delay can be negative where the other device is so strong that
    the output crosses before the input does. driven is 'fall' (footers,
    MODE n) or 'rise' (headers, MODE p).
    """
    if driven not in ("fall", "rise"):
        raise RingError(f"driven edge '{driven}' is neither fall nor rise")
    delays = {"fall": [], "rise": []}
    for source, target in zip(stages, stages[1:]):
        for edge, rising_in in (("fall", True), ("rise", False)):
            inputs = [t for t in crossings(times, source, level, rising_in) if start <= t <= end][-3:]
            outputs = crossings(times, target, level, not rising_in)
            if len(inputs) < 3 or not outputs:
                raise RingError(f"fewer than three edges between {start * 1e6:.2f} and {end * 1e6:.2f} us")
            for t in inputs:
                nearest = min(outputs, key=lambda o: abs(o - t))
                delays[edge].append(nearest - t)
    fall = sum(delays["fall"]) / len(delays["fall"])
    rise = sum(delays["rise"]) / len(delays["rise"])
    if fall + rise <= 0:
        raise RingError("the stage delays add up to no time")
    return (fall if driven == "fall" else rise) / (fall + rise)


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def startup_figures(columns, vdd):
    """readout figures of benches/monitor/startup.sp: start-up, periods, counts, supply current."""
    times = columns["time"]
    level = vdd / 2
    end = times[-1]
    figures = {}
    for ring in ("ptat", "const"):
        values = columns[f"v(out_{ring})"]
        period, spread = steady_period(times, values, level, 0.0, end, name=f"OUT_{ring.upper()}")
        cycles = periods(times, values, level, 0.0, end)
        outside = [index for index, (_, p) in enumerate(cycles) if abs(p / period - 1) > STARTUP_BAND]
        first = outside[-1] + 1 if outside else 0
        if len(cycles) - first < STARTUP_HOLD:
            raise RingError(f"OUT_{ring.upper()}: not within {STARTUP_BAND:.0%} of its final period for "
                            f"{STARTUP_HOLD} cycles before the run ends at {end * 1e6:.2f} us")
        figures[f"{ring}_startup_us"] = cycles[first][0] * 1e6
        figures[f"{ring}_period_ns"] = period * 1e9
        figures[f"{ring}_spread_pct"] = spread * 100
        figures[f"{ring}_count_1ms"] = WINDOW / period
    figures["startup_us"] = max(figures["ptat_startup_us"], figures["const_startup_us"])
    # mean supply current over the last whole PTAT cycles (both rings running)
    cycles = periods(times, columns["v(out_ptat)"], level, 0.0, end)[-3:]
    figures["supply_current_ua"] = mean_between(times, columns["isupply"], cycles[0][0],
                                                cycles[-1][0] + cycles[-1][1]) * 1e6
    figures["vring_v"] = mean_between(times, columns["v(xdut.vring)"], cycles[0][0], end)
    return figures


def ring_figures(columns, vdd):
    """Figures of benches/monitor/ring.sp: periods, spreads, blanking, shares, sensitivities."""
    times = columns["time"]
    level = vdd / 2
    figures = {}
    segment = {name: (start, end) for name, start, end in SEGMENTS}
    if times[-1] < SEGMENTS[-1][2] * 0.999:
        raise RingError(f"the run ends at {times[-1] * 1e6:.2f} us, before {SEGMENTS[-1][2] * 1e6:.0f} us")

    # MODE both at the end of the start-up segment and after the return
    for name in ("both", "both2"):
        start, end = segment[name]
        blank = None if name == "both" else start + BLANK
        for ring in ("ptat", "const"):
            values = columns[f"v(out_{ring})"]
            period, spread = steady_period(times, values, level, start, end, blank, f"OUT_{ring.upper()} {name}")
            figures[f"{name}_{ring}_period_ns"] = period * 1e9
            figures[f"{name}_{ring}_spread_pct"] = spread * 100
            if name == "both2":
                figures[f"blank_both_{ring}_us"] = settle_after(times, values, level, start, end, BLANK_BAND,
                                                                f"OUT_{ring.upper()} {name}") * 1e6
                figures[f"count_error_both_{ring}_pct"] = count_error(times, values, level, start, end, BLANK) * 100
    # MODE n and p on the constant-current ring and, where the run has them, the twins
    twins = "v(out_t0)" in columns
    for mode in ("n", "p"):
        start, end = segment[mode]
        for ring in ("const", "t0", "t1", "t2") if twins else ("const",):
            values = columns[f"v(out_{ring})"]
            period, spread = steady_period(times, values, level, start, end, start + BLANK, f"OUT_{ring.upper()} {mode}",
                                           SPREAD_LIMIT if ring == "const" else TWIN_SPREAD_LIMIT)
            figures[f"{mode}_{ring}_period_ns"] = period * 1e9
            figures[f"{mode}_{ring}_spread_pct"] = spread * 100
        figures[f"blank_{mode}_us"] = settle_after(times, columns["v(out_const)"], level, start, end, BLANK_BAND,
                                                   f"OUT_CONST {mode}") * 1e6
        figures[f"count_error_{mode}_pct"] = count_error(times, columns["v(out_const)"], level, start, end, BLANK) * 100
        figures[f"count_error_{mode}_unblanked_pct"] = count_error(times, columns["v(out_const)"], level, start, end,
                                                                   0.0) * 100
        if twins:
            t0 = figures[f"{mode}_t0_period_ns"]
            figures[f"{mode}_vring_pct_mv"] = (figures[f"{mode}_t1_period_ns"] / t0 - 1) * 100 / DRING_MV
            figures[f"{mode}_drive_pct_mv"] = (figures[f"{mode}_t2_period_ns"] / t0 - 1) * 100 / DELTA_MV
        stages = [columns[f"v(xdut.xrc.y{k})"] for k in (2, 3, 4, 5)]
        ring_level = mean_between(times, columns["v(xdut.vring)"], end - 2e-6, end) / 2
        figures[f"{mode}_edge_share"] = edge_share(times, stages, ring_level, start + BLANK, end,
                                                   "fall" if mode == "n" else "rise")
        figures[f"{mode}_sat_margin_v"] = saturation_margins(columns, start + BLANK, end)[0 if mode == "n" else 1]
        figures[f"{mode}_swing_pct"] = swing(columns, start + BLANK, end)
        figures[f"{mode}_vring_v"] = mean_between(times, columns["v(xdut.vring)"], end - 2e-6, end)
        figures[f"{mode}_supply_current_ua"] = mean_between(times, columns["isupply"], end - 2e-6, end) * 1e6
    figures["n_vgn_v"] = mean_between(times, columns["v(xdut.vgn)"], segment["n"][1] - 2e-6, segment["n"][1])
    figures["p_vgp_drop_v"] = mean_between(times, columns["vgp_drop"], segment["p"][1] - 2e-6, segment["p"][1])
    start, end = segment["both"]
    figures["sat_margin_n_v"], figures["sat_margin_p_v"] = saturation_margins(columns, start, end)
    figures["both_swing_pct"] = swing(columns, end - 3e-6, end)
    figures["swing_pct"] = min(figures["both_swing_pct"], figures["n_swing_pct"], figures["p_swing_pct"])
    figures["both_vring_v"] = mean_between(times, columns["v(xdut.vring)"], end - 2e-6, end)
    figures["both_supply_current_ua"] = mean_between(times, columns["isupply"], end - 2e-6, end) * 1e6
    # the skew reading: MODE n over MODE p period of the constant-current ring
    figures["skew_ratio"] = figures["n_const_period_ns"] / figures["p_const_period_ns"]
    if twins:
        ratio0 = figures["n_t0_period_ns"] / figures["p_t0_period_ns"]
        figures["skew_vring_pct_mv"] = ((figures["n_t1_period_ns"] / figures["p_t1_period_ns"]) / ratio0 - 1) * 100 / DRING_MV
    figures["blank_us"] = max(figures["blank_n_us"], figures["blank_p_us"],
                              figures["blank_both_ptat_us"], figures["blank_both_const_us"])
    if figures["blank_us"] > BLANK * 1e6:
        raise RingError(f"two-cycle means settle within {BLANK_BAND:.1%} only {figures['blank_us']:.2f} us after a "
                        f"MODE change, later than the stated blanking of {BLANK * 1e6:.0f} us")
    return figures


def saturation_margins(columns, start, end):
    """Least drain-source voltage over the saturation voltage of stage 3's
    footer and header, at the mid-swing crossings of its output over the last
    three cycles before end: the footer's when the output falls, the header's
    when it rises."""
    times = columns["time"]
    output = columns["v(xdut.xrc.y3)"]
    level = mean_between(times, columns["v(xdut.vring)"], end - 2e-6, end) / 2
    margins = []
    for name, rising in (("n", False), ("p", True)):
        edges = [t for t in crossings(times, output, level, rising) if start <= t <= end][-3:]
        if len(edges) < 3:
            raise RingError(f"fewer than three {'rising' if rising else 'falling'} edges of stage 3")
        margins.append(min(interpolate(times, columns[f"vds_{name}"], t) - interpolate(times, columns[f"vdsat_{name}"], t)
                           for t in edges))
    return margins


def swing(columns, start, end):
    """Least swing of the constant-current ring's stage outputs y2 to y5
    between start and end, as a percentage of the mean VRING there."""
    times = columns["time"]
    vring = mean_between(times, columns["v(xdut.vring)"], start, end)
    inside = [index for index, time in enumerate(times) if start <= time <= end]
    if not inside:
        raise RingError(f"no samples between {start * 1e6:.2f} and {end * 1e6:.2f} us")
    swings = []
    for k in (2, 3, 4, 5):
        values = [columns[f"v(xdut.xrc.y{k})"][index] for index in inside]
        swings.append((min(max(values), vring) - max(min(values), 0.0)) / vring * 100)
    return min(swings)


def interpolate(times, values, at):
    """Linear interpolation of values at one time inside the run."""
    for index in range(len(times) - 1):
        if times[index] <= at <= times[index + 1]:
            span = times[index + 1] - times[index]
            return values[index] + (values[index + 1] - values[index]) * (at - times[index]) / span
    raise RingError(f"{at * 1e6:.3f} us lies outside the run")


def read(path, signals):
    return read_waveforms(path, signals)
