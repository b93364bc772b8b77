# =============================================================================
# taclight/monitor/settle.py
# Settling, ringing and stuck start-up from bench waveforms
# =============================================================================

from taclight.noise import NoiseError, read_columns

STARTUP_SIGNALS = ("iptat", "iconst", "v(VRING)", "v(VGN)", "vgp_drop")
STARTUP_NAMES = ("iptat", "iconst", "vring", "vgn", "vgp")

# Least final values of a started bias; the leakage state sits at 5 to 8 nA
STARTED = {"iptat": 50e-9, "iconst": 50e-9, "v(VRING)": 1.0}


class SettleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def read_waveforms(path, names, least_rows=10):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        columns = read_columns(path, ("time",) + tuple(names), least_rows)
    except NoiseError as error:
        raise SettleError(str(error)) from None
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettleError(f"{path}: time does not increase")
    return columns


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def settle_time(times, values, tolerance, start, hold):
    """Time from start until values stay within tolerance of their final value.

    The run must end with at least hold seconds inside the band, or it has not
    settled (a loop that still moves or oscillates).
    """
    if not 0 < tolerance < 1:
        raise SettleError(f"tolerance {tolerance} is not a fraction")
    final = values[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise SettleError("the final value is zero, so no band can be set")
    outside = [index for index, (time, value) in enumerate(zip(times, values))
               if time >= start and abs(value - final) > band]
    settled = times[outside[-1] + 1] if outside else start
    if times[-1] - settled < hold:
        raise SettleError(f"not settled within {tolerance:.1%}: last outside at "
                          f"{settled * 1e6:.3f} us, run ends at {times[-1] * 1e6:.3f} us")
    return max(settled - start, 0.0)


def band_exits(times, values, tolerance, start):
    """Times the values leave the band around their final value again, once
    the disturbance after start has thrown them out and they have come back."""
    final = values[-1]
    band = tolerance * abs(final)
    thrown = entered = was_inside = False
    exits = 0
    for time, value in zip(times, values):
        if time < start:
            continue
        inside = abs(value - final) <= band
        thrown = thrown or not inside
        if thrown and entered and was_inside and not inside:
            exits += 1
        entered = entered or (thrown and inside)
        was_inside = inside
    return exits


def peak_deviation(times, values, start):
    """Largest departure from the final value after start, as a fraction of it."""
    final = values[-1]
    if final == 0:
        raise SettleError("the final value is zero")
    return max(abs(value - final) for time, value in zip(times, values) if time >= start) / abs(final)


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def startup_figures(columns, tolerance=0.005, hold=5e-6):
    """Settling time of each bias output after a supply ramp from 0 V, in us."""
    times = columns["time"]
    for signal, least in STARTED.items():
        if columns[signal][-1] < least:
            raise SettleError(f"{signal} ends at {columns[signal][-1]:.4g}, under {least:g}: "
                              "the bias stayed in its leakage state")
    figures = {}
    for signal, name in zip(STARTUP_SIGNALS, STARTUP_NAMES):
        figures[f"{name}_settle_us"] = settle_time(times, columns[signal], tolerance, 0.0, hold) * 1e6
    figures["bias_settle_us"] = max(figures.values())
    return figures


def step_figures(columns, step_time, tolerance=0.01, hold=5e-6):
    """Settling, ringing and peak of each bias output after a supply step."""
    times = columns["time"]
    if not times[0] < step_time < times[-1]:
        raise SettleError(f"the step at {step_time * 1e6:g} us lies outside the run")
    figures = {}
    for signal, name in zip(STARTUP_SIGNALS, STARTUP_NAMES):
        values = columns[signal]
        figures[f"{name}_step_settle_us"] = settle_time(times, values, tolerance, step_time, hold) * 1e6
        figures[f"{name}_step_rings"] = band_exits(times, values, tolerance, step_time)
        figures[f"{name}_step_peak_pct"] = peak_deviation(times, values, step_time) * 100
    figures["step_settle_us"] = max(value for key, value in figures.items() if key.endswith("_step_settle_us"))
    figures["step_rings"] = max(value for key, value in figures.items() if key.endswith("_step_rings"))
    figures["step_peak_pct"] = max(value for key, value in figures.items() if key.endswith("_step_peak_pct"))
    return figures
