# =============================================================================
# tests/test_noise.py
# Noise integrals, increment statistics and the noise bench
# =============================================================================

import math
import os
import random
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, wait

import pytest

from taclight import bench
from taclight import noise

POST = ("benches", "optical_sensor", "noise_post.py")
DECK_FIGURES = ("margin_mv", "hold_error_uv", "dark_alarms")


def log_grid(low, high, per_decade):
    decades = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (step / per_decade) for step in range(decades + 1)]


def row(root, name):
    rows = tomllib.loads((root / "signoff" / "optical_sensor.limits.toml").read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


# -----------------------------------------------------------------------------
# Weighted spectral integral
# -----------------------------------------------------------------------------

def test_flat_band_integral():
    # S0 (2 - 2 cos 2 pi f T) from 1 Hz to 1 GHz, T = 10 us:
    # 2 S0 (1e9 - 1) - S0 (sin(2 pi 1e4) - sin(2 pi 1e-5)) / (pi 1e-5)
    # = S0 (2e9 - 2 + 2) = 2e9 S0 = 2e-9 V^2
    freqs = log_grid(1, 1e9, 20)
    assert noise.weighted_integral(freqs, [1e-18] * len(freqs), 10e-6) == pytest.approx(2e-9, rel=1e-9)


def test_random_walk_integral():
    # S = A / f^2 from 0 to infinity gives 2 pi^2 A T; with A = 1e-6 V^2 Hz and
    # T = 10 us that is 1.974e-10 V^2. The grid leaves out 4 pi^2 A T^2 below
    # 1 Hz (2e-5 of it) and 2 A / 1e10 above 10 GHz (1e-6 of it).
    freqs = log_grid(1, 1e10, 20)
    density = [1e-6 / f ** 2 for f in freqs]
    assert noise.weighted_integral(freqs, density, 10e-6) == pytest.approx(2 * math.pi ** 2 * 1e-6 * 10e-6, rel=1e-4)


def test_single_pole_integral():
    # S = S0 / (1 + (f/fp)^2) gives pi S0 fp (1 - exp(-2 pi fp T)); with
    # S0 = 1e-12 V^2/Hz, fp = 1 kHz and T = 10 us:
    # pi 1e-9 (1 - exp(-0.06283)) = pi 1e-9 0.060898 = 1.9132e-10 V^2
    freqs = log_grid(1, 1e10, 20)
    density = [1e-12 / (1 + (f / 1e3) ** 2) for f in freqs]
    assert noise.weighted_integral(freqs, density, 10e-6) == pytest.approx(1.9132e-10, rel=1e-4)


def test_a_coarse_grid_gives_the_mean_weight():
    # Two points 1 GHz apart against a 100 kHz period: the weight is 2
    assert noise.weighted_integral([1e9, 2e9], [1e-18, 1e-18], 10e-6) == pytest.approx(2e-9, rel=1e-4)


@pytest.mark.parametrize("freqs, density, period, message", [
    ([1, 10], [1.0], 1e-6, "2 frequencies but 1 densities"),
    ([1], [1.0], 1e-6, "at least two points"),
    ([1, 10], [1.0, 1.0], 0, "not positive"),
    ([10, 1], [1.0, 1.0], 1e-6, "not ascending"),
    ([1, 10], [1.0, -1.0], 1e-6, "negative density"),
])
def test_a_bad_spectrum_is_refused(freqs, density, period, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.weighted_integral(freqs, density, period)


# -----------------------------------------------------------------------------
# Increments of a transient
# -----------------------------------------------------------------------------

def test_random_walk_increments():
    # unit steps every 1 ns: increments over 10 ns have variance 10
    rng = random.Random(7)
    times, values, level = [], [], 0.0
    for index in range(20000):
        times.append(index * 1e-9)
        values.append(level)
        level += rng.gauss(0, 1)
    assert noise.increment_variance(times, values, 10e-9, 1e-9) == pytest.approx(10, rel=0.1)


def test_white_increments_and_their_spread():
    # independent samples of variance 1: increments have variance 2, and the
    # estimate's relative error is about sqrt(3 / N) = 1.2 % for N = 20000
    rng = random.Random(11)
    times = [index * 1e-9 for index in range(20000)]
    values = [rng.gauss(0, 1) for _ in times]
    assert noise.increment_variance(times, values, 5e-9, 1e-9) == pytest.approx(2, rel=0.05)
    assert 0.006 < noise.increment_spread(times, values, 5e-9, 1e-9) < 0.025


def test_resampling_follows_straight_lines_and_repeated_times():
    times = [0.0, 1.0, 1.0, 3.0]
    values = [0.0, 1.0, 5.0, 7.0]
    assert noise.resample(times, values, 0.5) == [0.0, 0.5, 5.0, 5.5, 6.0, 6.5, 7.0]


@pytest.mark.parametrize("lag, step, message", [
    (0, 1e-9, "not positive"),
    (2.5e-9, 1e-9, "whole number"),
    (60e-9, 1e-9, "under two lags"),
])
def test_a_bad_lag_is_refused(lag, step, message):
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(noise.NoiseError, match=message):
        noise.increment_variance(times, [0.0] * 100, lag, step)


def test_a_flat_transient_has_no_spread():
    times = [index * 1e-9 for index in range(2000)]
    with pytest.raises(noise.NoiseError, match="no variance"):
        noise.increment_spread(times, [0.0] * 2000, 2e-9, 1e-9)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_columns_are_read_by_name(tmp_path):
    path = write(tmp_path / "s.txt", " frequency sv sv_md\n 1 4e-10 3e-10\n 10 2e-12 1e-12\n")
    assert noise.read_columns(path, ("frequency", "sv")) == {"frequency": [1.0, 10.0], "sv": [4e-10, 2e-12]}


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("", "empty file"),
    (" frequency sv\n", "0 rows"),
    (" frequency sv\n 1 4e-10\n", "1 rows"),
    (" frequency sx\n 1 4e-10\n 10 2e-12\n", "no column sv"),
    (" frequency sv\n 1 4e-10\n 10 2e-1x\n", "not a number"),
    (" frequency sv\n 1 4e-10\n 10 nan\n", "not finite"),
    (" frequency sv\n 1 4e-10\n 10\n", "has 1 fields"),
    (" frequency sv\n 10 4e-10\n 1 2e-12\n", "not in ascending order"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "s.txt"
    if text is not None:
        write(path, text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_columns(path, ("frequency", "sv"))


def test_a_point_file_holds_one_row(tmp_path):
    path = write(tmp_path / "p.txt", " yes sn_dark trip\n 1 -0.1 0.8\n 1 -0.1 0.8\n")
    with pytest.raises(noise.NoiseError, match="2 rows, one expected"):
        noise.read_row(path, ("sn_dark", "trip"))


# -----------------------------------------------------------------------------
# Post script on made-up runs
# -----------------------------------------------------------------------------

# A made-up run: a flat spectrum S0 from 1 Hz to 2 GHz, and a static
# transient of independent samples of variance 1e-8 V^2 every 100 ps
# joined by straight lines. Sampled at every phase, its
# increments over 2 ns have variance 2 (2/3) 1e-8 V^2.
SAMPLE_TIME = 100e-12
LAG = 2e-9
TOP = 2e9
SIGMA2 = 1e-8


def made_up_run(folder, ratio, margin_ratio, seed=5):
    """Files of a run whose transient_ratio and margin_ratio are as given."""
    freqs = log_grid(1, TOP, 20)
    # flat band at the lag: 2 S0 (F - 1) - S0 (sin(2 pi F d) - sin(2 pi d)) / (pi d)
    band = 2 * (TOP - 1) - (math.sin(2 * math.pi * TOP * LAG) - math.sin(2 * math.pi * LAG)) / (math.pi * LAG)
    level = 4 / 3 * SIGMA2 / (ratio ** 2 * band)
    rms = math.sqrt(noise.weighted_integral(freqs, [level] * len(freqs), 10e-6))
    folder.mkdir()
    write(folder / "noise_spectrum.txt", " frequency sv sv_md sv_ms sv_mp\n"
          + "".join(f" {f!r} {level!r} {level!r} 0 0\n" for f in freqs))
    rng = random.Random(seed)
    write(folder / "noise_static.txt", " time v(xdut.SN)\n"
          + "".join(f" {index * SAMPLE_TIME!r} {rng.gauss(0, math.sqrt(SIGMA2))!r}\n" for index in range(20000)))
    write(folder / "noise_point.txt", " yes sn_dark trip period lag nt\n"
          f" 1 -0.1 {margin_ratio * rms - 0.1!r} 1e-05 {LAG!r} {SAMPLE_TIME!r}\n")
    return folder


def post(root, folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(root.joinpath(*POST)), str(folder)],
                          capture_output=True, text=True, env=env, cwd=root)


def figures(root, folder):
    result = post(root, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return bench.read_figures(result.stdout)


@pytest.mark.parametrize("limit, side", [("min", -1), ("min", 1), ("max", -1), ("max", 1)])
def test_transient_ratio_just_past_and_inside_each_limit(root, tmp_path, limit, side):
    bound = row(root, "noise_calibration")[limit]
    ratio = bound * (1 + side * 0.05)
    values = figures(root, made_up_run(tmp_path / "run", ratio, 100))
    assert values["transient_ratio"] == pytest.approx(ratio, rel=0.03)
    assert values["transient_ratio_sigma"] < 0.01 * ratio
    assert (values["transient_ratio"] > bound) == (side > 0)


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_margin_ratio_just_past_and_inside_its_limit(root, tmp_path, factor):
    bound = row(root, "noise_ratio")["min"]
    values = figures(root, made_up_run(tmp_path / "run", 1.0, bound * factor))
    assert values["margin_ratio"] == pytest.approx(bound * factor, rel=1e-6)
    assert values["source_share"] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["noise_point.txt", "noise_spectrum.txt", "noise_static.txt", "nan"])
def test_post_script_fails_on_a_missing_or_garbled_file(root, tmp_path, damage):
    folder = made_up_run(tmp_path / "run", 1.0, 100)
    if damage == "nan":
        text = (folder / "noise_static.txt").read_text().splitlines()
        text[500] = " 5e-08 nan"
        write(folder / "noise_static.txt", "\n".join(text) + "\n")
    else:
        (folder / damage).unlink()
    result = post(root, folder)
    assert result.returncode == 1
    assert result.stdout.startswith("error:")


# -----------------------------------------------------------------------------
# Deck runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck_runs(tmp_path_factory):
    from conftest import ROOT

    out = tmp_path_factory.mktemp("noise")
    deck = ROOT / "benches" / "optical_sensor" / "noise.sp"
    netlists = {"schematic": ROOT / "cells" / "optical_sensor" / "optical_sensor.spice",
                "leaky": ROOT / "tests" / "cases" / "optical_sensor_leaky.spice",
                "ideal": ROOT / "tests" / "cases" / "sensor_ideal.spice"}
    with ProcessPoolExecutor(max_workers=len(netlists)) as pool:
        runs = {name: pool.submit(bench.run_point, (out / name, deck, netlist, "tt", 27, 1.8, DECK_FIGURES))
                for name, netlist in netlists.items()}
        wait(runs.values())
    return {name: (out / name, run) for name, run in runs.items()}


def test_schematic_meets_the_noise_rows(root, deck_runs):
    folder, run = deck_runs["schematic"]
    values = dict(run.result()[1], **figures(root, folder))
    assert values["margin_ratio"] >= row(root, "noise_ratio")["min"]
    calibration = row(root, "noise_calibration")
    assert calibration["min"] <= values["transient_ratio"] <= calibration["max"]
    assert values["dark_alarms"] == 0
    assert abs(values["hold_error_uv"]) < 1000
    assert values["source_share"] > 0.95


def test_a_leaky_cell_counts_one_alarm(root, deck_runs):
    folder, run = deck_runs["leaky"]
    assert run.result()[1]["dark_alarms"] == 1
    assert figures(root, folder)["margin_ratio"] < 0


def test_a_cell_without_the_named_devices_fails(deck_runs):
    folder, run = deck_runs["ideal"]
    with pytest.raises(bench.BenchError, match="exited with 1"):
        run.result()
    assert "error: the .noise summary names none of MD, MS and MP" in (folder / "run.log").read_text()
