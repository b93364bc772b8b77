# =============================================================================
# tests/test_fault_map.py
# Fault-map searches, figures and tables without simulation
# =============================================================================

import csv
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from taclight.laser import deck, fault_map, junctions, model
from taclight.laser.fault_map import MapError, Outcome, STATES, grid_search, strength

WIDTH = 100e-9
TOP = 300
CORNER = ("tt", 27, 1.8)


def junction(cell, name, kind, net, *rects):
    return junctions.Junction(cell, name, kind, net, net, tuple(rects), (), ())


def placed(cell, *members):
    instance = "xs" if cell == junctions.SENSOR else "xff"
    return deck.Placed(cell, instance, Path("unused.spice"), (), tuple(members), 0.0, 5.0, False)


def found(k, code=1):
    return Outcome(k, code, 1, TOP)


def hand_spot(x, y, flips=(), alarm=None, widths=(WIDTH,), number=0):
    """flips: {state: k}; alarm: k or None, the same at every width."""
    flips = dict(flips)
    return fault_map.Spot(number, x, y, strength(TOP), False,
                          {(state, width): found(flips[state]) if state in flips else found(TOP + 1, 0)
                           for state in STATES for width in widths},
                          {width: found(TOP + 1, 0) if alarm is None else found(alarm) for width in widths},
                          {width: strength(TOP) for width in widths})


class Oracle:
    """event_at(k) = k >= threshold, or k == threshold alone; records its calls."""
    def __init__(self, threshold, only=False):
        self.threshold, self.only, self.calls = threshold, only, []

    def __call__(self, k):
        self.calls.append(k)
        return k == self.threshold if self.only else k >= self.threshold


class Serial:
    def map(self, function, items):
        return [function(item) for item in items]


# -----------------------------------------------------------------------------
# Strength grid and search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [-300, 0, 7, 348])
def test_indices_at_and_next_to_grid_values(k):
    assert fault_map.index_above(strength(k)) == k
    assert fault_map.index_below(strength(k)) == k
    assert fault_map.index_above(strength(k) * 1.001) == k + 1
    assert fault_map.index_above(strength(k) * 0.999) == k
    assert fault_map.index_below(strength(k) * 0.999) == k - 1
    assert fault_map.index_below(strength(k) * 1.001) == k


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan")])
def test_indices_of_non_positive_strengths_fail(value):
    with pytest.raises(MapError):
        fault_map.index_above(value)
    with pytest.raises(MapError):
        fault_map.index_below(value)


def test_search_from_the_right_guess():
    oracle = Oracle(50)
    outcome = grid_search(oracle, 50, 100, 0)
    assert (outcome.k, outcome.code, outcome.tries, oracle.calls) == (50, 1, 2, [50, 49])

    # with confirm each run with the event is followed by one 2 % above
    oracle = Oracle(50)
    outcome = grid_search(oracle, 50, 100, 0, confirm=True)
    assert (outcome.k, outcome.tries, outcome.unsettled, oracle.calls) == (50, 3, None, [50, 51, 49])
    assert outcome.strength == strength(50)


def followed_above(calls, threshold):
    """True where every probe with the event is followed at once by the run one above it."""
    index = 0
    while index < len(calls):
        if calls[index] >= threshold:
            if index + 1 == len(calls) or calls[index + 1] != calls[index] + 1:
                return False
            index += 2
        else:
            index += 1
    return True


@pytest.mark.parametrize("start", [-500, 0, 3, 49, 51, 97, 100, 500])
def test_search_from_far_guesses(start):
    plain = Oracle(50)
    outcome = grid_search(plain, start, 100, 0)
    assert (outcome.k, outcome.code, outcome.tries) == (50, 1, len(plain.calls))
    assert 49 in plain.calls and len(set(plain.calls)) == len(plain.calls)
    assert all(0 <= k <= 100 for k in plain.calls)
    checked = Oracle(50)
    confirmed = grid_search(checked, start, 100, 0, confirm=True)
    assert followed_above(checked.calls, 50)
    assert (confirmed.k, confirmed.tries, confirmed.unsettled) == (50, len(checked.calls), None)


@pytest.mark.parametrize("start", [0, 60, 100])
def test_search_not_reached(start):
    oracle = Oracle(101)
    outcome = grid_search(oracle, start, 100, 0, confirm=True)
    assert (outcome.k, outcome.code, outcome.found, outcome.strength) == (101, 0, False, None)
    assert all(0 <= k <= 100 for k in oracle.calls) and 100 in oracle.calls


@pytest.mark.parametrize("threshold, k, code", [(-40, 0, 2), (0, 0, 2), (100, 100, 1)])
def test_search_at_the_bottom_and_the_top(threshold, k, code):
    oracle = Oracle(threshold)
    outcome = grid_search(oracle, 60, 100, 0, confirm=True)
    assert (outcome.k, outcome.code, outcome.strength) == (k, code, strength(k))

    # a flip at the top is confirmed by one run 2 % above it, above the range
    assert 0 <= min(oracle.calls) and max(oracle.calls) <= 101
    assert (101 in oracle.calls) == (code == 1)
    assert followed_above(oracle.calls, threshold)


@pytest.mark.parametrize("start, first", [(500, 100), (101, 100), (-1, 0), (-500, 0)])
def test_start_outside_the_range_is_clamped(start, first):
    oracle = Oracle(50)
    assert grid_search(oracle, start, 100, 0).k == 50
    assert oracle.calls[0] == first


def test_empty_and_one_point_ranges():
    with pytest.raises(MapError, match="empty"):
        grid_search(Oracle(0), 5, 4, 5)
    assert (grid_search(Oracle(5), 5, 5, 5).code, grid_search(Oracle(6), 5, 5, 5).code) == (2, 0)


def test_event_that_does_not_hold_above_is_unsettled():
    outcome = grid_search(Oracle(50, only=True), 50, 100, 0, confirm=True)
    assert (outcome.k, outcome.code, outcome.unsettled) == (101, 0, 50)
    assert grid_search(Oracle(50, only=True), 50, 100, 0).k == 50


class Window:
    """Flips at every k from 61 up, and at the odd k from 55 to 59 alone, as a latch
    left near its metastable point does."""
    def __init__(self):
        self.calls = []

    def __call__(self, k):
        self.calls.append(k)
        return k >= 61 or (k >= 55 and k % 2 == 1)


@pytest.mark.parametrize("start", [0, 50, 55, 57, 58, 61, 100])
def test_flips_that_do_not_hold_are_passed_over(start):
    oracle = Window()
    outcome = grid_search(oracle, start, 100, 0, confirm=True)
    assert (outcome.k, outcome.code) == (61, 1)
    assert 62 in oracle.calls and 60 in oracle.calls
    tried = [k for k in oracle.calls if 55 <= k <= 59 and k % 2 == 1]
    assert outcome.unsettled == (min(tried) if tried else None)

    # without confirm the search may stop in the window
    assert grid_search(Window(), 57, 100, 0).k < 61


def test_searches_close_within_max_tries():
    span = fault_map.SPAN
    for threshold in range(-1, span + 2):
        for start in (0, span // 2, span):
            outcome = grid_search(Oracle(threshold), start, span, 0, confirm=True)
            assert outcome.tries <= fault_map.MAX_TRIES
            assert outcome.k == min(max(threshold, 0), span + 1)
    for threshold in (1, 10**6 - 1):
        for start in (0, 10**6):
            assert grid_search(Oracle(threshold), start, 10**6, 0).tries <= fault_map.MAX_TRIES
    with pytest.raises(MapError, match="did not close"):
        grid_search(Oracle(2**80 - 1), 0, 2**80, 0)


# -----------------------------------------------------------------------------
# Guesses and floors
# -----------------------------------------------------------------------------

RECT = (0.0, 0.0, 1.0, 1.0)
PUSH = junction(junctions.FLIPFLOP, "p1", "p", "Q", RECT)
OPPOSE = junction(junctions.FLIPFLOP, "n1", "n", "q", RECT)
OTHER = junction(junctions.FLIPFLOP, "p2", "p", "a_1", RECT)


def knowns(pairs, thresholds=None, least_flip=20e-6):
    every = {state: () for state in STATES}
    every.update(pairs)
    return fault_map.Knowns(CORNER, every, least_flip, thresholds or {100e-9: 3e-8, 10e-9: 3e-7})


def test_flip_guess_on_an_opposed_node():
    # the n+ pair's push is negative here, so its low current must not count
    hand = knowns({(0, 1): (("n", "q", {100e-9: 1e-6, 10e-9: 1e-6}),
                            ("p", "q", {100e-9: 20e-6, 10e-9: 30e-6}))})
    weights = ((PUSH, 2.0), (OPPOSE, 0.5), (OTHER, 9.0))
    vdd = 1.62
    effective = 2.0 * model.bias_factor(vdd) - 0.5 * model.bias_factor(0.0)
    assert fault_map.flip_guess(weights, (0, 1), 100e-9, hand, vdd) == pytest.approx(20e-6 / effective)
    assert fault_map.flip_guess(weights, (0, 1), 5e-9, hand, vdd) == pytest.approx(30e-6 / effective)
    assert fault_map.flip_guess(weights, (1, 1), 100e-9, hand, vdd) is None
    hand = knowns({(0, 0): (("n", "q", {WIDTH: 1e-6}), ("p", "q", {WIDTH: None}))})
    assert fault_map.flip_guess(weights, (0, 0), WIDTH, hand, vdd) is None


@pytest.mark.parametrize("swap", [False, True])
def test_flip_guess_takes_the_least_pair(swap):
    pairs = [("p", "q", {WIDTH: 20e-6}), ("p", "a_1", {WIDTH: 20e-6})]
    hand = knowns({(0, 0): tuple(reversed(pairs)) if swap else tuple(pairs)})
    weights = ((PUSH, 1.0), (OTHER, 4.0))
    assert fault_map.flip_guess(weights, (0, 0), WIDTH, hand, 1.8) == pytest.approx(5e-6)


def test_alarm_guess():
    diode = junction(junctions.SENSOR, "p1", "p", "SN", RECT)
    drain = junction(junctions.SENSOR, "n2", "n", "sn", RECT)
    hand = knowns({})
    effective = 1.5 * model.bias_factor(1.62) - 0.2 * model.bias_factor(0.0)
    guess = fault_map.alarm_guess(((diode, 1.5), (drain, 0.2)), 10e-9, hand, 1.62)
    assert guess == pytest.approx(3e-7 / effective)
    assert fault_map.alarm_guess(((diode, 0.1), (drain, 1.0)), 10e-9, hand, 1.62) is None
    with pytest.raises(MapError, match="5ns"):
        fault_map.alarm_guess(((diode, 1.5),), 5e-9, hand, 1.62)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_skipped_just_either_side_of_its_share(vdd):
    weights = ((PUSH, 0.3), (OTHER, 0.2))
    limit = 0.5 * 1e-3 * model.bias_factor(vdd) / fault_map.SKIP_SHARE
    assert fault_map.skipped(weights, 1e-3, limit * (1 + 1e-6), vdd)
    assert not fault_map.skipped(weights, 1e-3, limit * (1 - 1e-6), vdd)


# -----------------------------------------------------------------------------
# Grid and placement
# -----------------------------------------------------------------------------

def test_centroid_of_an_l_shape():
    shape = junction(junctions.SENSOR, "p1", "p", "sn", (0.0, 0.0, 2.0, 1.0), (0.0, 1.0, 1.0, 3.0))
    assert fault_map.centroid(shape) == pytest.approx((0.75, 1.25))


@pytest.mark.parametrize("swap", [False, True])
def test_photodiode_is_the_largest_p_junction(swap):
    small = junction(junctions.SENSOR, "p1", "p", "en_b", (0.0, 0.0, 1.0, 1.0))
    large = junction(junctions.SENSOR, "p2", "p", "sn", (0.0, 0.0, 2.0, 2.0))
    drain = junction(junctions.SENSOR, "n1", "n", "sn", (0.0, 0.0, 3.0, 3.0))
    members = (drain, large, small) if swap else (small, drain, large)
    cells = (placed(junctions.SENSOR, *members), placed(junctions.FLIPFLOP, PUSH))
    assert fault_map.photodiode(cells) == large


def test_photodiode_needs_a_sensor_with_a_p_junction():
    drain = junction(junctions.SENSOR, "n1", "n", "sn", RECT)
    with pytest.raises(MapError, match="no sensor"):
        fault_map.photodiode((placed(junctions.FLIPFLOP, PUSH),))
    with pytest.raises(MapError, match="no p\\+"):
        fault_map.photodiode((placed(junctions.SENSOR, drain), placed(junctions.FLIPFLOP, PUSH)))


@pytest.mark.parametrize("width, step, columns, lines, corner", [
    (12.42, 1.0, 15, 5, (13.0, 3.0)),
    (12.42, 0.25, 58, 19, (13.25, 3.5)),
    (13.0, 1.0, 16, 5, (14.0, 3.0)),
    (12.999, 1.0, 15, 5, (13.0, 3.0)),
])
def test_grid_count_and_corners(width, step, columns, lines, corner):
    spots = fault_map.grid(fault_map.Row((), width, 2.72, ()), step)
    assert len(spots) == columns * lines
    assert spots[0] == (-1.0, -1.0) and spots[1] == (-1.0 + step, -1.0)
    assert spots[columns] == (-1.0, -1.0 + step)
    assert spots[-1] == pytest.approx(corner)


@pytest.mark.parametrize("step", [0.0, -0.25])
def test_grid_step_must_be_positive(step):
    with pytest.raises(MapError, match="step"):
        fault_map.grid(fault_map.Row((), 12.42, 2.72, ()), step)


def test_placement_names_the_missing_gds(tmp_path):
    with pytest.raises(MapError, match="optical_sensor.gds"):
        fault_map.placement(tmp_path)


def test_placement_without_pdk_root_fails_as_a_map_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MapError, match="PDK_ROOT"):
        fault_map.placement(tmp_path)


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

TABLES = (fault_map.PAIRS_TABLE, fault_map.FLIPFLOP_TABLE, fault_map.SENSOR_TABLE)


@pytest.fixture
def tables(root, tmp_path):
    for table in TABLES:
        (tmp_path / table).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / table, tmp_path / table)
    return tmp_path


def test_read_knowns_at_tt_and_scaled_to_ss(tables):
    known = fault_map.read_knowns(CORNER, tables)
    assert known.least_flip_a == pytest.approx(22.87e-6)
    assert known.thresholds == pytest.approx({100e-9: 0.03446e-6, 10e-9: 0.3377e-6, 5e-9: 0.6776e-6})
    kind, net, currents = known.pairs[(0, 1)][0]
    assert (kind, net) == ("n", "a_891_413")
    assert currents == pytest.approx({100e-9: 22.88e-6, 10e-9: 22.88e-6})
    assert known.pairs[(0, 0)][3] == ("p", "q", {100e-9: None, 10e-9: None})
    known = fault_map.read_knowns(("ss", 27, 1.8), tables)
    assert known.least_flip_a == pytest.approx(17.37e-6)
    assert known.pairs[(0, 1)][0][2][100e-9] == pytest.approx(22.88e-6 * 17.37 / 22.87)
    assert known.thresholds[100e-9] == pytest.approx(0.03582e-6)


@pytest.mark.parametrize("table, old, new", [
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,", "xp_a_891_413,0,0,"),
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,", "iq_a_891_413,0,0,"),
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,", "ip-a_891_413,0,0,"),
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,94.32", "ip_a_891_413,0,0,9x4"),
    (fault_map.PAIRS_TABLE, "ip_q,0,0,none", "ip_q,0,0,"),
    (fault_map.PAIRS_TABLE, "ip_q,0,0,none", "ip_q,0,0,-3"),
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,", "ip_a_891_413,2,0,"),
    (fault_map.PAIRS_TABLE, "ip_a_891_413,0,0,", "ip_a_891_413,x,0,"),
    (fault_map.FLIPFLOP_TABLE, "\ntt,27,1.8,", "\ntt,27,1.7,"),
    (fault_map.FLIPFLOP_TABLE, "tt,27,1.8,0.03446,22.87", "tt,27,1.8,0.03446,lots"),
    (fault_map.FLIPFLOP_TABLE, "\ntt,-40,1.62,", "\ntt,cold,1.62,"),
    (fault_map.SENSOR_TABLE, "\ntt,27,1.8,", "\ntt,27,1.7,"),
    (fault_map.SENSOR_TABLE, "tt,27,1.8,0.6776", "tt,27,1.8,none"),
])
def test_garbled_tables_fail(tables, table, old, new):
    text = (tables / table).read_text()
    assert old in text
    (tables / table).write_text(text.replace(old, new, 1))
    with pytest.raises(MapError, match=table.name):
        fault_map.read_knowns(CORNER, tables)


@pytest.mark.parametrize("table", TABLES)
def test_missing_tables_fail(tables, table):
    (tables / table).unlink()
    with pytest.raises(MapError, match=table.name):
        fault_map.read_knowns(CORNER, tables)


# -----------------------------------------------------------------------------
# Three-spot map with written areas and thresholds
# -----------------------------------------------------------------------------

# flips at CLK 0 Q 1 when S * A reaches I_FLIP on NODE, at CLK 1 Q 0 at SLOWER times
# that; the alarm when S * A reaches I_ALARM on PHOTODIODE. NODE's second rectangle
# lies beside the photodiode, so that the third spot sees both.
WIDTHS = (100e-9, 10e-9)
I_FLIP = {100e-9: 22.88e-6, 10e-9: 30.1e-6}
I_ALARM = {100e-9: 0.03446e-6, 10e-9: 0.3377e-6}
SLOWER = 1.3
NODE = junction(junctions.FLIPFLOP, "n1", "n", "a_891_413", (10.0, 1.0, 10.5, 1.5), (5.2, 1.25, 5.7, 1.75))
PHOTODIODE = junction(junctions.SENSOR, "p1", "p", "sn", (2.0, 0.5, 4.9, 2.5))
ROW = fault_map.Row((placed(junctions.SENSOR, junction(junctions.SENSOR, "n2", "n", "sn", (0.5, 0.5, 1.0, 1.0)),
                            PHOTODIODE),
                     placed(junctions.FLIPFLOP, junction(junctions.FLIPFLOP, "p2", "p", "q", (11.0, 2.0, 11.4, 2.4)),
                            NODE)),
                    12.0, 2.72, ())
SPOTS = ((10.25, 1.25), (3.0, 1.5), (5.05, 1.5))     # unprotected flip, alarm alone, protected flip
HAND_KNOWNS = knowns({(0, 1): (("n", "a_891_413", I_FLIP),),
                      (1, 0): (("n", "a_891_413", {width: SLOWER * current for width, current in I_FLIP.items()}),)},
                     I_ALARM, min(I_FLIP.values()))


def hand_runner(batch):
    outcomes = {}
    for job, state, width in batch.searches():
        target = NODE if batch.event == "flip" else PHOTODIODE
        area = sum(weight for member, weight in zip(batch.placed.junctions, job.weights) if member == target)
        current = {None: I_ALARM[width], (0, 1): I_FLIP[width],
                   (1, 0): SLOWER * I_FLIP[width]}.get(state)
        top = job.top[(state, width)]
        outcomes[(job.spot, state, width)] = grid_search(
            lambda k: current is not None and strength(k) * area >= current,
            job.start[(state, width)], top, top - fault_map.SPAN, confirm=batch.event == "flip")
    return outcomes


def least(current, area):
    return strength(fault_map.index_above(current / area))


@pytest.mark.parametrize("size", [1, fault_map.BATCH_SPOTS])
def test_three_spot_map(tmp_path, size):
    result = fault_map.run_map(ROW, SPOTS, CORNER, WIDTHS, tmp_path, HAND_KNOWNS, Serial(), hand_runner, size)
    assert [spot.spot for spot in result] == [0, 1, 2]
    for spot, (x, y) in zip(result, SPOTS):
        assert spot.ceiling == model.ceiling([weight for _, _, weight in deck.weights(ROW.cells, x, y)])
        assert not spot.out_of_reach
    node = [model.area(NODE.rects, x, y) for x, y in SPOTS]
    diode = [model.area(PHOTODIODE.rects, x, y) for x, y in SPOTS]
    for width in WIDTHS:
        flip = [least(I_FLIP[width], node[0]), None, least(I_FLIP[width], node[2])]
        slower = [least(SLOWER * I_FLIP[width], node[0]), None, least(SLOWER * I_FLIP[width], node[2])]
        alarm = [None, least(I_ALARM[width], diode[1]), least(I_ALARM[width], diode[2])]
        for number, spot in enumerate(result):
            assert spot.flips[((0, 1), width)].strength == flip[number]
            assert spot.flips[((1, 0), width)].strength == slower[number]
            assert not spot.flips[((0, 0), width)].found and not spot.flips[((1, 1), width)].found
            assert spot.flip(width) == ((flip[number], (0, 1)) if flip[number] else (None, None))
            assert spot.alarm(width) == alarm[number]
            ceiling = fault_map.ALARM_CEILING * flip[number] if flip[number] else spot.ceiling
            assert spot.alarm_ceilings[width] == pytest.approx(ceiling)
        assert [spot.unprotected(width) for spot in result] == [True, False, False]
        assert not result[0].alarms[width].simulated
        assert not any(outcome.simulated for outcome in result[1].flips.values())
        figures = fault_map.figures(result, width, (3.45, 1.5))
        assert (figures.spots, figures.flipping, figures.unprotected) == (3, 2, 1)
        assert (figures.least_flip, figures.least_at, figures.alarm_there) == (flip[0], (10.25, 1.25, (0, 1)), None)
        assert figures.share == pytest.approx(1 / 3)
        assert figures.protected_um == pytest.approx(math.hypot(10.25 - 3.45, 1.25 - 1.5))
        assert figures.bounded


def test_unsettled_flips_are_kept_apart(tmp_path):
    def shaky(batch):
        return {key: replace(outcome, unsettled=outcome.k - 5) if batch.event == "flip" and outcome.code == 1
                else outcome for key, outcome in hand_runner(batch).items()}
    result = fault_map.run_map(ROW, SPOTS, CORNER, WIDTHS, tmp_path, HAND_KNOWNS, Serial(), shaky)
    for width in WIDTHS:
        flip, state = result[0].flip(width)
        assert result[0].unsettled(width) == pytest.approx(strength(result[0].flips[(state, width)].k - 5))
        assert result[1].unsettled(width) is None
        assert [spot.unprotected(width) for spot in result] == [True, False, False]
        assert fault_map.figures(result, width, (3.45, 1.5)).least_flip == flip


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_least_flip_over_spots(swap):
    spots = [hand_spot(1.0, 0.0, {(0, 1): 10}), hand_spot(2.0, 0.0, {(0, 1): 20}, alarm=5)]
    figures = fault_map.figures(spots[::-1] if swap else spots, WIDTH, (0.0, 0.0))
    assert (figures.least_flip, figures.least_at, figures.alarm_there) == (strength(10), (1.0, 0.0, (0, 1)), None)


@pytest.mark.parametrize("low, high", [((0, 1), (1, 0)), ((1, 0), (0, 1))])
def test_least_flip_over_states(low, high):
    spot = hand_spot(1.0, 0.0, {low: 10, high: 20}, alarm=12)
    assert spot.flip(WIDTH) == (strength(10), low)
    figures = fault_map.figures([spot], WIDTH, (0.0, 0.0))
    assert (figures.least_flip, figures.least_at[2], figures.alarm_there) == (strength(10), low, strength(12))


@pytest.mark.parametrize("swap", [False, True])
def test_nearest_unprotected_spot(swap):
    spots = [hand_spot(0.0, 3.0, {(0, 1): 10}), hand_spot(0.0, 0.5, {(0, 1): 10}, alarm=9),
             hand_spot(1.0, 0.0, {(0, 1): 10}, alarm=11)]
    figures = fault_map.figures(spots[::-1] if swap else spots, WIDTH, (0.0, 0.0))
    assert (figures.protected_um, figures.bounded, figures.unprotected) == (1.0, True, 2)
    assert figures.share == pytest.approx(2 / 3)


@pytest.mark.parametrize("swap", [False, True])
def test_all_protected_takes_the_farthest_spot(swap):
    spots = [hand_spot(0.0, 2.0, {(0, 1): 10}, alarm=9), hand_spot(3.0, 4.0, {(1, 1): 10}, alarm=3)]
    figures = fault_map.figures(spots[::-1] if swap else spots, WIDTH, (0.0, 0.0))
    assert (figures.protected_um, figures.bounded, figures.unprotected, figures.share) == (5.0, False, 0, 0.0)


def test_map_where_nothing_flips_fails():
    with pytest.raises(MapError, match="no spot flips"):
        fault_map.figures([hand_spot(0.0, 0.0, alarm=3)], WIDTH, (0.0, 0.0))
    with pytest.raises(MapError, match="no spot"):
        fault_map.figures([], WIDTH, (0.0, 0.0))


def test_alarm_must_come_strictly_below_the_flip():
    assert hand_spot(0.0, 0.0, {(0, 0): 10}, alarm=10).unprotected(WIDTH)
    assert not hand_spot(0.0, 0.0, {(0, 0): 10}, alarm=9).unprotected(WIDTH)
    assert hand_spot(0.0, 0.0, {(0, 0): 10}).unprotected(WIDTH)
    assert not hand_spot(0.0, 0.0, alarm=None).unprotected(WIDTH)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def test_write_table(tmp_path):
    widths = (100e-9, 10e-9)
    floor = TOP - fault_map.SPAN
    spots = [hand_spot(0.0, 0.0, {(0, 1): 10}, alarm=5, widths=widths),
             hand_spot(3.0, 4.0, widths=widths, number=1)]
    spots[1].flips[((1, 1), 10e-9)] = found(floor, code=2)
    path = tmp_path / "map" / "table.csv"
    fault_map.write_table(path, spots, widths, (0.0, 0.0), ["first header line", "second line"])
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# first header line", "# second line", ",".join(fault_map.COLUMNS)]
    rows = [dict(zip(fault_map.COLUMNS, row)) for row in csv.reader(lines[3:])]
    assert [(row["x_um"], row["width_ns"]) for row in rows] == [("0", "100"), ("3", "100"), ("0", "10"), ("3", "10")]
    assert rows[0]["flip_c0q1_ua_um2"] == f"{strength(10) * 1e6:.5g}"
    assert rows[0]["flip_c0q0_ua_um2"] == "none"
    assert rows[0]["alarm_ua_um2"] == f"{strength(5) * 1e6:.5g}"
    assert rows[0]["unprotected"] == "0"
    assert (rows[1]["alarm_ua_um2"], rows[1]["distance_um"], rows[1]["flip_c1q1_ua_um2"]) == ("none", "5", "none")
    assert (rows[3]["flip_c1q1_ua_um2"], rows[3]["unprotected"]) == (f"<={strength(floor) * 1e6:.5g}", "1")
    assert rows[0]["reach"] == "1" and rows[0]["flip_ceiling_ua_um2"] == f"{strength(TOP) * 1e6:.5g}"


# -----------------------------------------------------------------------------
# Review figures
# -----------------------------------------------------------------------------

def test_a_tie_is_unprotected_but_no_flip_first():
    spots = [hand_spot(0.0, 1.0, {(0, 1): 10}, alarm=10), hand_spot(0.0, 3.0, {(0, 1): 10}, alarm=9)]
    figures = fault_map.figures(spots, WIDTH, (0.0, 0.0))
    assert (figures.unprotected, figures.flip_first, figures.share) == (1, 0, 0.0)
    assert (figures.protected_flipping, figures.protected_um) == (1, 1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_nearest_flip_and_farthest_alarm(swap):
    spots = [hand_spot(0.0, 2.0, {(0, 1): 10}), hand_spot(0.0, 4.0, {(1, 1): 12}),
             hand_spot(0.0, 1.0, alarm=3), hand_spot(0.0, 3.0, alarm=4)]
    figures = fault_map.figures(spots[::-1] if swap else spots, WIDTH, (0.0, 0.0))
    assert (figures.nearest_flip_um, figures.farthest_alarm_um) == (2.0, 3.0)
    assert figures.alarm_above == strength(TOP)
    lines = fault_map.figure_lines(spots, [WIDTH], (0.0, 0.0), 1.0)
    assert "map_100ns_alarm_there_above_ua_um2 = %.5g" % (strength(TOP) * 1e6) in lines
    assert "map_100ns_protected_grid_safe_um = %.4g" % (2.0 - 1 / math.sqrt(2)) in lines


@pytest.mark.parametrize("factor, fails", [(0.999, True), (1.001, False)])
def test_floor_margin_just_past_its_limit(factor, fails):
    spot = SPOTS[0]
    total = sum(weight for _, weight in fault_map._cell_weights(ROW.cells[1], *spot))
    least = HAND_KNOWNS.least_flip_a
    k = fault_map.index_above(fault_map.FLOOR_MARGIN * fault_map.SKIP_SHARE * least / total / model.bias_factor(1.8))
    share = strength(k) * total * model.bias_factor(1.8) / least
    flips = {(0, (0, 1), WIDTH): Outcome(k, 1, 2, TOP)}
    knowns = replace(HAND_KNOWNS, least_flip_a=least * share / (fault_map.FLOOR_MARGIN * fault_map.SKIP_SHARE) / factor)
    if fails:
        with pytest.raises(MapError, match="within"):
            fault_map.floor_margin(ROW, [spot], [WIDTH], knowns, 1.8, flips, {})
    else:
        assert fault_map.floor_margin(ROW, [spot], [WIDTH], knowns, 1.8, flips, {}) == \
            pytest.approx(fault_map.FLOOR_MARGIN * fault_map.SKIP_SHARE * factor)
