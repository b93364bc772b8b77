# =============================================================================
# tests/test_fault_map_runs.py
# Fault-map runs on the extracted cells
# =============================================================================

import math
import multiprocessing
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

import taclight
from taclight import bench, fault_sizing
from taclight.laser import deck, junctions, model
from taclight.laser import fault_map as fm

ROOT = Path(__file__).resolve().parents[1]
CORNER = ("tt", 27, 1.8)
WIDTH = (10e-9,)
WORKERS = 2
OPENED_PATCH = ROOT / "tests" / "faults" / "photodiode_opened.patch"
COPIED = ("cells", "taclight", "signoff")
PHOTODIODE_LINE = "\nXMS VGND EN_B SN VPB "
OPENED_LINE = "\nXMS VGND EN_B PD VPB "


def pool():
    return ProcessPoolExecutor(max_workers=WORKERS, mp_context=multiprocessing.get_context("forkserver"))


@pytest.fixture(scope="module")
def row():
    return fm.placement(ROOT)


@pytest.fixture(scope="module")
def knowns():
    return fm.read_knowns(CORNER, ROOT)


def photodiode_centre(row):
    return fm.centroid(fm.photodiode(row.cells))


def three_spots(row):
    (_, slave_drain), = deck.find(row.cells, junctions.FLIPFLOP, "a_891_413", "p")
    (_, slave_source), = deck.find(row.cells, junctions.FLIPFLOP, "a_891_413", "n")
    return [fm.centroid(slave_drain), photodiode_centre(row), fm.centroid(slave_source)]


def batch_folders(folder):
    return sorted(path.name for path in Path(folder).iterdir())


@pytest.fixture(scope="module")
def pool_map(row, knowns, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pool_map")
    with pool() as executor:
        results = fm.run_map(row, three_spots(row), CORNER, WIDTH, folder, knowns, executor, size=1)
    return folder, results


# -----------------------------------------------------------------------------
# Dask
# -----------------------------------------------------------------------------

def test_dask_cluster_gives_the_figures_of_the_local_pool(row, knowns, pool_map, tmp_path):
    from distributed import Client, LocalCluster

    pool_folder, pool_results = pool_map
    assert batch_folders(pool_folder) == ["alarm_000", "flip_000", "flip_001"]
    assert [spot.flips[(fm.STATES[0], WIDTH[0])].simulated for spot in pool_results] == [True, False, True]
    assert [spot.alarms[WIDTH[0]].simulated for spot in pool_results] == [False, True, False]

    with LocalCluster(n_workers=WORKERS, threads_per_worker=1, processes=True, dashboard_address=None,
                      local_directory=tmp_path / "scratch") as cluster, Client(cluster) as client:
        found = client.run(lambda: __import__("taclight").__file__)
        assert len(found) == WORKERS
        assert set(found.values()) == {taclight.__file__}
        results = fm.run_map(row, three_spots(row), CORNER, WIDTH, tmp_path / "dask", knowns,
                             client.get_executor(), size=1)

    assert batch_folders(tmp_path / "dask") == batch_folders(pool_folder)
    assert results == pool_results
    assert all(outcome.tries > 0 for spot in results for outcome in (*spot.flips.values(), *spot.alarms.values())
               if outcome.simulated)


# -----------------------------------------------------------------------------
# Opened photodiode
# -----------------------------------------------------------------------------

def run_in(folder, command):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def opened_copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("photodiode_opened")
    fault_sizing.patched_copy(OPENED_PATCH, COPIED, folder, ROOT)
    (folder / "build" / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "extracted" / f"{junctions.FLIPFLOP}.spice", folder / "build" / "extracted")

    built = run_in(folder, [sys.executable, "cells/optical_sensor/layout.py", "--out", "build/gds/optical_sensor.gds"])
    assert built.returncode == 0, built.stdout + built.stderr
    extract = ["signoff", "extract", "-j", "1", "signoff/optical_sensor.toml", "optical_sensor"]

    # signoff extract wants a cell that matches its schematic, so MS's source gets a node of its own there
    schematic = folder / "cells" / "optical_sensor" / "optical_sensor.spice"
    text = schematic.read_text()
    assert text.count(PHOTODIODE_LINE) == 1
    schematic.write_text(text.replace(PHOTODIODE_LINE, OPENED_LINE))
    extracted = run_in(folder, extract)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    return folder


def nearest_spot(row, step):
    centre = photodiode_centre(row)
    return min(fm.grid(row, step), key=lambda spot: math.hypot(spot[0] - centre[0], spot[1] - centre[1]))


def test_opened_photodiode_raises_no_alarm_below_the_ceiling(row, knowns, opened_copy, tmp_path):
    opened = fm.placement(opened_copy, schematic=False)
    assert fm.photodiode(opened.cells).net.lower() != "sn"
    assert fm.photodiode(row.cells).net.lower() == "sn"
    spot = nearest_spot(opened, fm.STEP_CI_UM)
    assert spot == nearest_spot(row, fm.STEP_CI_UM)

    with pool() as executor:
        (cut,) = fm.run_map(opened, [spot], CORNER, fm.WIDTHS_CI, tmp_path / "opened", knowns, executor, size=1)
        (good,) = fm.run_map(row, [spot], CORNER, fm.WIDTHS_CI, tmp_path / "good", knowns, executor, size=1)

    for width in fm.WIDTHS_CI:
        assert cut.alarms[width].simulated and cut.alarms[width].code == 0
        assert cut.alarm(width) is None
        assert good.alarms[width].simulated and good.alarms[width].code == 1
        assert good.alarm(width) <= good.alarm_ceilings[width]


# -----------------------------------------------------------------------------
# Spot on MD's drain (D1)
# -----------------------------------------------------------------------------

def test_map_run_over_md_drain_finishes(row, knowns, tmp_path):
    (_, drain), = deck.find(row.cells, junctions.SENSOR, "sn", "n")
    with pool() as executor:
        (spot,) = fm.run_map(row, [fm.centroid(drain)], CORNER, WIDTH, tmp_path, knowns, executor, size=1)

    assert set(spot.flips) == {(state, WIDTH[0]) for state in fm.STATES}
    assert set(spot.alarms) == set(WIDTH)
    alarm = spot.alarms[WIDTH[0]]
    assert alarm.simulated and alarm.tries > 0 and alarm.code in (0, 1, 2)


# -----------------------------------------------------------------------------
# Alarm and held state
# -----------------------------------------------------------------------------

def test_alarm_does_not_depend_on_the_held_state(row, pool_map, tmp_path):
    _, results = pool_map
    x0, y0 = photodiode_centre(row)
    assert (results[1].x, results[1].y) == (x0, y0)
    mapped = results[1].alarm(WIDTH[0])
    assert mapped is not None

    tag = deck.width_tag(WIDTH[0])
    names = [f"alarm_s_{tag}", f"alarm_reached_{tag}", f"alarm_tries_{tag}"]
    states = ((0, 0), (1, 1))
    texts, folders = [], []
    for clk, q in states:
        text, _ = deck.search_deck(row.cells, x0, y0, "alarm", list(WIDTH), clk, q,
                                   name=f"full-row alarm search, CLK {clk} Q {q}")
        texts.append(bench.compose(text, deck.netlists(row.cells), *CORNER))
        folders.append(tmp_path / f"c{clk}q{q}")
    with pool() as executor:
        found = list(executor.map(bench.run, texts, folders, [names] * len(states)))

    assert [figures[names[1]] for figures in found] == [1.0] * len(states)
    strengths = [figures[names[0]] for figures in found]
    assert strengths[1] == pytest.approx(strengths[0], rel=1e-3)
    for value in strengths:
        assert value == pytest.approx(mapped, rel=0.041)


# -----------------------------------------------------------------------------
# Floor
# -----------------------------------------------------------------------------

def test_flip_flop_below_the_floor_does_not_flip(row, knowns, tmp_path):
    vdd = CORNER[2]
    spots = fm.grid(row, 1.0)
    flipflop, _, skipped, ceilings, reach = fm.plan_flips(row, spots, WIDTH, knowns, vdd)
    _, left, lower, right, upper = row.boxes[0]

    def current(number):
        x0, y0 = spots[number]
        return sum(junction.weight(x0, y0) for junction in flipflop.junctions) * ceilings[number] \
            * model.bias_factor(vdd)

    floored = [number for number, (x0, y0) in enumerate(spots)
               if reach[number] and (number, fm.STATES[0], WIDTH[0]) in skipped
               and left <= x0 <= right and lower <= y0 <= upper]
    assert floored
    number = max(floored, key=current)
    assert 0 < current(number) < fm.SKIP_SHARE * knowns.least_flip_a

    # move the spot towards the flip-flop until it lies just inside the floor
    x_in, x_out = spots[number][0], spots[number][0] + 1.0
    y0 = spots[number][1]

    def share(x0):
        areas = [weight for _, _, weight in deck.weights(row.cells, x0, y0)]
        total = sum(junction.weight(x0, y0) for junction in flipflop.junctions)
        return total * model.ceiling(areas) * model.bias_factor(vdd) / (fm.SKIP_SHARE * knowns.least_flip_a)

    assert share(x_in) < 1 <= share(x_out)
    for _ in range(40):
        middle = (x_in + x_out) / 2
        x_in, x_out = (middle, x_out) if share(middle) < 1 else (x_in, middle)
    assert 0.99 < share(x_in) < 1
    spots = (*spots, (x_in, y0))
    number = len(spots) - 1
    ceilings[number] = model.ceiling([weight for _, _, weight in deck.weights(row.cells, x_in, y0)])

    x0, y0 = spots[number]
    highest = fm.index_below(ceilings[number])
    keys = [(state, WIDTH[0]) for state in fm.STATES]
    job = fm.Job(number, x0, y0, tuple(junction.weight(x0, y0) for junction in flipflop.junctions),
                 dict.fromkeys(keys, highest), dict.fromkeys(keys, highest))
    (batch,) = fm.batches("flip", flipflop, [job], WIDTH, CORNER, tmp_path)
    texts, folders = [], []
    for state in fm.STATES:
        text = fm.single_deck(batch, job, state, WIDTH[0], highest)
        texts.append(bench.compose(text, [flipflop.netlist], *CORNER))
        folders.append(tmp_path / f"c{state[0]}q{state[1]}")
    with pool() as executor:
        found = list(executor.map(bench.run, texts, folders, [["event"]] * len(fm.STATES)))

    assert [figures["event"] for figures in found] == [0.0] * len(fm.STATES)


# -----------------------------------------------------------------------------
# State before the light
# -----------------------------------------------------------------------------

def one_search_batch(row, knowns, event, folder):
    """A batch of one search at the slave drain (flip) or the photodiode (alarm), at the ceiling."""
    spot = three_spots(row)[0 if event == "flip" else 1]
    cell = junctions.FLIPFLOP if event == "flip" else junctions.SENSOR
    placed = next(placed for placed in row.cells if placed.cell == cell)
    states = fm.STATES[:1] if event == "flip" else (None,)
    keys = [(state, WIDTH[0]) for state in states]
    top = fm.index_below(1.0)
    job = fm.Job(0, *spot, tuple(junction.weight(*spot) for junction in placed.junctions),
                 dict.fromkeys(keys, top), dict.fromkeys(keys, top))
    (batch,) = fm.batches(event, placed, [job], WIDTH, CORNER, folder)
    return fm.Batch(event, 0, placed, batch.jobs, WIDTH, CORNER, str(folder), fm.STATES[:1])


@pytest.mark.parametrize("event, good, bad, message", [
    ("flip", "alter vd dc = 0\n", "alter vd dc = 1.8\n", "did not hold Q"),
    ("alarm", "meas tran quiet find v(ALARM_B)", "meas tran quiet find v(EN_B)", "ALARM_B was low"),
])
def test_state_before_the_light_is_checked(row, knowns, tmp_path, event, good, bad, message):
    batch = one_search_batch(row, knowns, event, tmp_path)
    text = bench.compose(fm.batch_deck(batch), [batch.placed.netlist], *CORNER)
    assert good in text

    # D opposite to the Q the deck checks, or a node that is low before the light
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run(text.replace(good, bad), tmp_path / "bad", ["never"])
    assert message in (tmp_path / "bad" / "run.log").read_text()


def test_sensor_just_inside_its_floor_raises_no_alarm(row, knowns, tmp_path):
    vdd = CORNER[2]
    sensor = next(placed for placed in row.cells if placed.cell == junctions.SENSOR)
    y0 = photodiode_centre(row)[1]

    def share(x0):
        areas = [weight for _, _, weight in deck.weights(row.cells, x0, y0)]
        total = sum(junction.weight(x0, y0) for junction in sensor.junctions)
        return total * model.ceiling(areas) * model.bias_factor(vdd) / (fm.SKIP_SHARE * fm.threshold(knowns, WIDTH[0]))

    # from the sensor's edge towards the flip-flop until the spot lies just inside the floor
    x_out, x_in = row.boxes[0][3], row.boxes[1][3]
    assert share(x_in) < 1 <= share(x_out)
    for _ in range(40):
        middle = (x_in + x_out) / 2
        x_in, x_out = (middle, x_out) if share(middle) < 1 else (x_in, middle)
    assert 0.99 < share(x_in) < 1

    ceiling = model.ceiling([weight for _, _, weight in deck.weights(row.cells, x_in, y0)])
    highest = fm.index_below(ceiling)
    keys = [(None, WIDTH[0])]
    job = fm.Job(0, x_in, y0, tuple(junction.weight(x_in, y0) for junction in sensor.junctions),
                 dict.fromkeys(keys, highest), dict.fromkeys(keys, highest))
    (batch,) = fm.batches("alarm", sensor, [job], WIDTH, CORNER, tmp_path)
    text = bench.compose(fm.single_deck(batch, job, None, WIDTH[0], highest), [sensor.netlist], *CORNER)
    assert bench.run(text, tmp_path / "ceiling", ["event"])["event"] == 0.0


# -----------------------------------------------------------------------------
# Flip-flop mirrored (listed miss, design review FM1)
# -----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: the map covers dfxtp_1 as drawn only (tests/misses.md)")
def test_mirrored_flip_flop_is_protected_within_the_coarse_distance(row, knowns, tmp_path):
    flipflop = next(placed for placed in row.cells if placed.cell == junctions.FLIPFLOP)
    mirrored = deck.place(flipflop.cell, flipflop.instance, flipflop.netlist,
                          junctions.flipflop(str(ROOT)), flipflop.x_um, flipflop.width_um, mirrored=True)
    turned = fm.Row((row.cells[0], mirrored), row.width_um, row.height_um, row.boxes)
    spot = (5.5, 1.0)
    assert math.hypot(spot[0] - 2.551, spot[1] - 2.006) < 4.449

    with pool() as executor:
        (found,) = fm.run_map(turned, [spot], CORNER, (100e-9,), tmp_path, knowns, executor, size=1)
    assert found.flip(100e-9)[0] is not None
    assert not found.unprotected(100e-9)
