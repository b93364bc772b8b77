# =============================================================================
# tests/test_monitor_rings.py
# Monitor oscillator periods, settling, edge shares and bench figures from waveforms
# =============================================================================

import os
import subprocess
import sys

import numpy
import pytest

from taclight.monitor import rings

VDD = 1.8
VRING = 1.4
EDGE = 2.0  # ns, rise and fall time of every synthetic edge


def rises(plan, end):
    """Rising mid-swing times (ns) from 100 ns to one past end; plan is [(from_ns, period_ns), ...]
    and each cycle takes the period of the last entry that starts at or before it."""
    times = [100.0]
    while times[-1] <= end:
        times.append(times[-1] + [period for start, period in plan if start <= times[-1]][-1])
    return times


def listed(*periods):
    """A plan of the given periods in turn from 100 ns, the last one held."""
    return list(zip(numpy.cumsum((100.0,) + periods[:-1]).tolist(), periods))


def wave(ups, downs, high=VDD):
    """Corner points (ns, V) of a trapezoid wave rising through mid-swing at ups, falling at downs."""
    edges = sorted([(t, high) for t in ups] + [(t, 0.0) for t in downs])
    level = 0.0 if edges[0][1] == high else high
    points = [(0.0, level)]
    for centre, to in edges:
        points += [(centre - EDGE / 2, level), (centre + EDGE / 2, to)]
        level = to
    return points


def ring(plan, end):
    ups = rises(plan, end)
    return wave(ups, [(a + b) / 2 for a, b in zip(ups, ups[1:])])


def chain(delays, end, period=400.0):
    """y2..y5: each output falls tf after its input rises and rises tr after it falls, (tf, tr) = delays(t)."""
    ups = [100.0 + k * period for k in range(int(end // period) + 1)]
    downs = [up + period / 2 for up in ups]
    stages = []
    for _ in range(4):
        stages.append(wave(ups, downs, VRING))
        ups, downs = [t + delays(t)[1] for t in downs], [t + delays(t)[0] for t in ups]
    return stages


def sample(waves, end):
    """Columns on the union of the waves' corners up to end (ns), time in seconds."""
    grid = sorted({t for points in waves.values() for t, _ in points if 0 <= t <= end} | {end})
    columns = {"time": [t * 1e-9 for t in grid]}
    for name, points in waves.items():
        xs, ys = zip(*points)
        columns[name] = numpy.interp(grid, xs, ys).tolist()
    return columns


def out(plan, end=5000.0):
    columns = sample({"out": ring(plan, end)}, end)
    return columns["time"], columns["out"]


# -----------------------------------------------------------------------------
# Crossings and periods
# -----------------------------------------------------------------------------

def test_crossings_interpolate_rising_and_falling_edges():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 0.0, 2.0, 2.0, 0.0, 0.0]
    assert rings.crossings(times, values, 0.5) == [1.25]
    assert rings.crossings(times, values, 0.5, rising=False) == [3.75]


def test_steady_period_is_the_mean_of_the_last_three():
    period, spread = rings.steady_period(*out([(0, 400.0)]), VDD / 2, 0.0, 5e-6)
    assert period * 1e9 == pytest.approx(400, abs=1e-6) and spread == pytest.approx(0, abs=1e-9)
    cycles = rings.periods(*out([(0, 400.0)]), VDD / 2, 0.0, 5e-6)
    assert [p * 1e9 for _, p in cycles] == pytest.approx([400] * 12, abs=1e-6)


@pytest.mark.parametrize("spread, steady", [(0.0099, True), (0.0101, False)])
def test_a_spread_over_the_limit_in_the_last_three_cycles_fails(spread, steady):
    longer = 400 * (1 + spread / (1 - spread / 3))  # periods 400, 400, longer spread by exactly spread
    args = (*out([(0, 400.0), (4500, longer)]), VDD / 2, 0.0, 5e-6)
    if steady:
        period, found = rings.steady_period(*args)
        assert period * 1e9 == pytest.approx((800 + longer) / 3, abs=1e-6)
        assert found == pytest.approx(spread, abs=1e-9)
    else:
        with pytest.raises(rings.RingError, match="last three periods differ by 1.01%, more than 1%"):
            rings.steady_period(*args)


def test_fewer_than_three_cycles_fail():
    with pytest.raises(rings.RingError, match="2 whole cycles between 0.00 and 1.00 us, three are needed"):
        rings.steady_period(*out([(0, 400.0)], 1000), VDD / 2, 0.0, 1e-6)


@pytest.mark.parametrize("least_start, steady", [(3.5e-6, True), (3.7e-6, False)])
def test_blanking_drops_the_cycles_that_begin_before_it(least_start, steady):
    args = (*out([(0, 500.0), (3600, 400.0)]), VDD / 2, 0.0, 5e-6, least_start)  # 400 ns from 3.6 us
    if steady:
        assert rings.steady_period(*args)[0] * 1e9 == pytest.approx(400, abs=1e-6)
    else:
        with pytest.raises(rings.RingError, match="2 whole cycles"):
            rings.steady_period(*args)


# -----------------------------------------------------------------------------
# Settling, means and edge shares
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, settled_us", [(0.0, 2.6), (1e-6, 1.6)])
def test_settling_ends_at_the_first_cycle_in_the_band(start, settled_us):
    times, values = out([(0, 500.0), (2500, 400.0)], 8000)  # 500 ns cycles at 0.1 to 2.1 us, 400 ns from 2.6 us
    assert rings.settle_after(times, values, VDD / 2, start, 8e-6, 0.002) * 1e6 == pytest.approx(settled_us, abs=1e-9)


def test_a_ring_settled_for_fewer_than_three_cycles_has_not_settled():
    with pytest.raises(rings.RingError, match="not settled within 0.2%"):
        rings.settle_after(*out([(0, 500.0), (7000, 400.0)], 8000), VDD / 2, 0.0, 8e-6, 0.002)


@pytest.mark.parametrize("first, second", [(410.0, 390.0), (390.0, 410.0)])
def test_a_slow_and_a_fast_cycle_are_both_out_of_band_in_either_order(first, second):
    plan = listed(400.0, 400.0, 400.0, first, 400.0, 400.0, 400.0, second, 400.0)
    settled = rings.settle_after(*out(plan, 8000), VDD / 2, 0.0, 8e-6, 0.002)
    assert settled * 1e6 == pytest.approx(3.3, abs=1e-9)  # 0.1 + 6 x 0.4 + 0.41 + 0.39 us


def test_an_alternation_of_odd_and_even_periods_settles_as_pairs():
    # +-1 % about 400 ns for four cycles: every single period is out of a 0.5 % band,
    # every two-cycle mean is in it
    plan = listed(404.0, 396.0, 404.0, 396.0, *[400.0] * 12)
    assert rings.settle_after(*out(plan, 8000), VDD / 2, 0.0, 8e-6, 0.005) == pytest.approx(100e-9, abs=1e-15)


def test_a_pair_just_past_the_band_is_unsettled():
    plan = listed(400.0, 404.1, 400.0, *[400.0] * 12)   # pair means 402.05 ns, 0.51 % off
    settled = rings.settle_after(*out(plan, 8000), VDD / 2, 0.0, 8e-6, 0.005)
    assert settled == pytest.approx((100 + 400 + 404.1) * 1e-9, abs=1e-15)


@pytest.mark.parametrize("late", [410.0, 390.0])
def test_count_error_adds_the_cycles_after_the_blanking(late):
    # one cycle 10 ns off at 2.5 us, counted from a 2 us blanking into a 1 ms window
    plan = listed(*[400.0] * 6, late, *[400.0] * 12)
    error = rings.count_error(*out(plan, 8000), VDD / 2, 0.0, 8e-6, 2e-6)
    assert error * 1e9 == pytest.approx((late - 400.0) * 1e-9 / 1e-3 * 1e9, abs=1e-6)
    assert rings.count_error(*out(plan, 8000), VDD / 2, 0.0, 8e-6, 3e-6) == pytest.approx(0.0, abs=1e-12)


def test_count_error_needs_four_cycles():
    with pytest.raises(rings.RingError, match="four are needed"):
        rings.count_error(*out([(0, 400.0)], 1300), VDD / 2, 0.0, 1.3e-6, 0.0)


def test_mean_between_is_exact_on_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert rings.mean_between(times, times, 1.0, 3.0) == 2.0
    assert rings.mean_between(times, times, 0.5, 2.5) == 1.5


def test_mean_between_without_samples_fails():
    with pytest.raises(rings.RingError, match="no samples between"):
        rings.mean_between([0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 3e-6, 4e-6)


def stage_columns(tf, tr):
    columns = sample({f"y{k}": s for k, s in zip((2, 3, 4, 5), chain(lambda t: (tf, tr), 4000))}, 4000)
    return columns["time"], [columns[f"y{k}"] for k in (2, 3, 4, 5)]


@pytest.mark.parametrize("tf, tr, fall", [(30.0, 10.0, 0.75), (10.0, 30.0, 0.25), (30.0, -5.0, 1.2)])
def test_edge_share_is_the_driven_delay_over_both(tf, tr, fall):
    times, stages = stage_columns(tf, tr)
    assert rings.edge_share(times, stages, VRING / 2, 0.0, 3.8e-6, "fall") == pytest.approx(fall, abs=1e-9)
    assert rings.edge_share(times, stages, VRING / 2, 0.0, 3.8e-6, "rise") == pytest.approx(1 - fall, abs=1e-9)


def test_edge_share_fails_on_a_bad_edge_name_or_no_time():
    times, stages = stage_columns(30.0, 10.0)
    with pytest.raises(rings.RingError, match="driven edge 'both' is neither fall nor rise"):
        rings.edge_share(times, stages, VRING / 2, 0.0, 3.8e-6, "both")
    with pytest.raises(rings.RingError, match="add up to no time"):
        rings.edge_share(*stage_columns(-10.0, 5.0), VRING / 2, 0.0, 3.8e-6, "fall")


# -----------------------------------------------------------------------------
# Start-up figures
# -----------------------------------------------------------------------------

def startup(ptat_plan, const_plan, end=10000.0):
    waves = {name: [(0.0, 0.5)] for name in rings.STARTUP_SIGNALS}
    waves.update({"v(out_ptat)": ring(ptat_plan, end), "v(out_const)": ring(const_plan, end),
                  "v(xdut.vring)": [(0.0, VRING)], "isupply": [(0.0, 2e-6)]})
    return sample(waves, end)


@pytest.mark.parametrize("ptat_from, const_from, ptat_us, const_us", [(2500, 4000, 2.9, 4.1), (4500, 1000, 5.0, 1.1)])
def test_startup_is_the_later_of_the_two_rings(ptat_from, const_from, ptat_us, const_us):
    columns = startup([(0, 700.0), (ptat_from, 600.0)], [(0, 500.0), (const_from, 440.0)])
    figures = rings.startup_figures(columns, VDD)
    assert figures["ptat_startup_us"] == pytest.approx(ptat_us, abs=1e-9)
    assert figures["const_startup_us"] == pytest.approx(const_us, abs=1e-9)
    assert figures["startup_us"] == pytest.approx(max(ptat_us, const_us), abs=1e-9)
    assert figures["ptat_period_ns"] == pytest.approx(600, abs=1e-6)
    assert figures["const_period_ns"] == pytest.approx(440, abs=1e-6)
    assert figures["ptat_count_1ms"] == pytest.approx(1e-3 / 600e-9, abs=1e-6)
    assert figures["const_count_1ms"] == pytest.approx(1e-3 / 440e-9, abs=1e-6)
    assert figures["supply_current_ua"] == pytest.approx(2.0, abs=1e-9)
    assert figures["vring_v"] == pytest.approx(VRING, abs=1e-9)


def test_a_ring_never_within_the_band_fails():
    with pytest.raises(rings.RingError, match="OUT_PTAT"):
        rings.startup_figures(startup(listed(*(600.0, 620.0) * 12), [(0, 440.0)]), VDD)


# -----------------------------------------------------------------------------
# Ring figures
# -----------------------------------------------------------------------------

N, P = 380.0, 420.0
B_N, B_P, B_2, END = (start * 1e9 for start in (rings.SEGMENTS[1][1], rings.SEGMENTS[2][1], rings.SEGMENTS[3][1],
                                                rings.SEGMENTS[3][2]))
PLANS = {
    "v(out_ptat)": [(0, 600.0), (B_N, 650.0), (B_2, 600.0)],
    "v(out_const)": [(0, 440.0), (B_N, 500.0), (B_N + 1000, N), (B_P, 500.0), (B_P + 1000, P), (B_2, 440.0)],
    "v(out_t0)": [(0, 400.0), (B_N, N), (B_P, P), (B_2, 400.0)],
    "v(out_t1)": [(0, 400.0), (B_N, N * (1 + 0.01 * rings.DRING_MV)), (B_P, P * (1 + 0.002 * rings.DRING_MV)),
                  (B_2, 400.0)],
    "v(out_t2)": [(0, 400.0), (B_N, N * (1 - 0.005 * rings.DELTA_MV)), (B_P, P * (1 + 0.004 * rings.DELTA_MV)),
                  (B_2, 400.0)],
}
SUPPLY = [(0.0, 2e-6), (B_N, 2e-6), (B_N + 1, 1.5e-6), (B_P, 1.5e-6), (B_P + 1, 1.7e-6), (B_2, 1.7e-6),
          (B_2 + 1, 2e-6)]  # steps just after each segment's end


def ring_columns(end=END, plans=PLANS):
    waves = {name: [(0.0, 0.5)] for name in rings.RING_SIGNALS}
    waves.update({name: ring(plan, end) for name, plan in plans.items()})
    delays = lambda t: (30.0, 10.0) if B_N <= t < B_P else (10.0, 50.0)  # noqa: E731
    waves.update({f"v(xdut.xrc.y{k})": s for k, s in zip((2, 3, 4, 5), chain(delays, end))})
    waves.update({"v(xdut.vring)": [(0.0, VRING)], "vgp_drop": [(0.0, 0.6)], "isupply": SUPPLY,
                  "vdsat_n": [(0.0, 0.2)], "vds_p": [(0.0, 0.6)], "vdsat_p": [(0.0, 0.25)]})
    return sample(waves, end)


def first_after(name, at):
    return min(t for t in rises(PLANS[name], END) if t >= at)


def test_ring_figures_from_constant_periods_per_segment():
    figures = rings.ring_figures(ring_columns(), VDD)
    expected = {"both_ptat_period_ns": 600, "both_const_period_ns": 440, "both2_ptat_period_ns": 600,
                "both2_const_period_ns": 440, "n_const_period_ns": N, "p_const_period_ns": P, "n_t0_period_ns": N,
                "p_t0_period_ns": P}
    assert {name: figures[name] for name in expected} == pytest.approx(expected, abs=1e-6)
    skew = (1 + 0.01 * rings.DRING_MV) / (1 + 0.002 * rings.DRING_MV)  # (n_t1 / p_t1) / (n_t0 / p_t0)
    sensitivities = {"n_vring_pct_mv": 1.0, "p_vring_pct_mv": 0.2, "n_drive_pct_mv": -0.5, "p_drive_pct_mv": 0.4,
                     "skew_vring_pct_mv": (skew - 1) * 100 / rings.DRING_MV}
    assert {name: figures[name] for name in sensitivities} == pytest.approx(sensitivities, abs=1e-9)
    assert figures["skew_ratio"] == pytest.approx(N / P, abs=1e-9)
    assert figures["n_edge_share"] == pytest.approx(0.75, abs=1e-9)
    assert figures["p_edge_share"] == pytest.approx(50 / 60, abs=1e-9)
    blanks = {"blank_n_us": (first_after("v(out_const)", B_N + 1000) - B_N) / 1000,
              "blank_p_us": (first_after("v(out_const)", B_P + 1000) - B_P) / 1000,
              "blank_both_ptat_us": (first_after("v(out_ptat)", B_2) - B_2) / 1000,
              "blank_both_const_us": (first_after("v(out_const)", B_2) - B_2) / 1000}
    assert {name: figures[name] for name in blanks} == pytest.approx(blanks, abs=1e-9)
    assert figures["blank_us"] == pytest.approx(max(blanks.values()), abs=1e-9)
    currents = {"both_supply_current_ua": 2.0, "n_supply_current_ua": 1.5, "p_supply_current_ua": 1.7}
    assert {name: figures[name] for name in currents} == pytest.approx(currents, abs=1e-9)
    levels = {"n_vgn_v": 0.5, "p_vgp_drop_v": 0.6, "sat_margin_n_v": 0.3, "sat_margin_p_v": 0.35,
              "n_sat_margin_v": 0.3, "p_sat_margin_v": 0.35, "swing_pct": 100.0}
    assert {name: figures[name] for name in levels} == pytest.approx(levels, abs=1e-9)
    assert abs(figures["count_error_n_pct"]) < 1e-9 and abs(figures["count_error_p_pct"]) < 1e-9


def test_a_run_that_ends_early_fails():
    with pytest.raises(rings.RingError, match="before 38 us"):
        rings.ring_figures(ring_columns(END - 1000), VDD)


def test_a_period_settling_after_the_blanking_fails():
    plans = dict(PLANS, **{"v(out_const)": [(0, 440.0), (B_N, N), (B_P, 500.0), (B_2 - 3000, P), (B_2, 440.0)]})
    with pytest.raises(rings.RingError, match="later than the stated blanking of 3 us"):
        rings.ring_figures(ring_columns(plans=plans), VDD)


@pytest.mark.parametrize("limit, fails", [(rings.TWIN_SPREAD_LIMIT, False), (rings.SPREAD_LIMIT, True)])
def test_a_spread_of_two_percent_passes_a_twin_and_fails_the_cell_ring(limit, fails):
    times, values = out(listed(400.0, 400.0, 400.0, 400.0, 392.0, 400.0, 400.0), 2900)
    if fails:
        with pytest.raises(rings.RingError, match="differ by 2.0"):
            rings.steady_period(times, values, VDD / 2, 0.0, 2.9e-6, limit=limit)
    else:
        assert rings.steady_period(times, values, VDD / 2, 0.0, 2.9e-6, limit=limit)[1] == pytest.approx(8 / (1192 / 3),
                                                                                                           abs=1e-9)


def test_the_twins_limit_is_three_percent_and_the_cells_one():
    assert (rings.SPREAD_LIMIT, rings.TWIN_SPREAD_LIMIT) == (0.01, 0.03)


def test_a_ring_that_does_not_swing_to_its_rails_is_seen():
    columns = ring_columns()
    columns["v(xdut.xrc.y4)"] = [0.1 + 0.8 * value for value in columns["v(xdut.xrc.y4)"]]
    figures = rings.ring_figures(columns, VDD)
    assert figures["swing_pct"] == pytest.approx(80.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Post-processing script
# -----------------------------------------------------------------------------

def post(root, folder, *args, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(root / "benches" / "monitor" / "ring_post.py"), *args],
                          cwd=root, env=env, capture_output=True, text=True)


def write_startup(folder):
    columns = startup([(0, 700.0), (2500, 600.0)], [(0, 500.0), (4000, 440.0)])
    names = ("time", *rings.STARTUP_SIGNALS)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "startup.txt").write_text("\n".join(f" {line}" for line in lines) + "\n")


def test_ring_post_prints_the_startup_figures(root, tmp_path):
    write_startup(tmp_path)
    result = post(root, tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    assert "\nstartup_us = 4.1\n" in result.stdout and "ptat_period_ns = 600\n" in result.stdout


def test_ring_post_fails_on_a_missing_file(root, tmp_path):
    result = post(root, tmp_path, "ring")
    assert result.returncode == 1 and "not found" in result.stderr


@pytest.mark.parametrize("vdd", [None, "1.8V", ""])
def test_ring_post_fails_without_a_supply_number(root, tmp_path, vdd):
    write_startup(tmp_path)
    result = post(root, tmp_path, "startup", vdd=vdd)
    assert result.returncode == 1 and "SIGNOFF_VDD is not set to a number" in result.stderr


@pytest.mark.parametrize("args", [("rings",), (), ("startup", "extra")])
def test_ring_post_refuses_a_bad_mode(root, tmp_path, args):
    result = post(root, tmp_path, *args)
    assert result.returncode == 2 and "usage" in result.stderr
