# =============================================================================
# tests/test_laser_deck.py
# Laser decks and single-spot searches on the extracted cells
# =============================================================================

import re

import pytest

from taclight import bench
from taclight.laser import deck, junctions, model, spot

WIDTH = (10e-9,)


@pytest.fixture(scope="module")
def cells(request):
    return deck.row(str(request.config.rootpath))


def centre(cells, cell, net, kind):
    (_, junction), = deck.find(cells, cell, net, kind)
    return junction.centre()


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def test_one_source_a_junction_with_its_sense(cells):
    x0, y0 = centre(cells, junctions.SENSOR, "sn", "p")
    text = deck.circuit(cells, x0, y0, 1e-6, 10e-9)
    sources = [line for line in text.splitlines() if line.startswith("B")]
    assert len(sources) == 9 + 30
    assert any(line.startswith("Bxs_p1 VPB xs.sn I = ") and "max(v(VPB)-v(xs.sn),0)" in line for line in sources)
    assert any(line.startswith("Bxs_n2 xs.sn VNB I = ") and "max(v(xs.sn)-v(VNB),0)" in line for line in sources)
    assert any(line.startswith("Bxff_p3 VPB Q I = ") for line in sources)
    assert any(line.startswith("Bxff_p13 VPB xff.a_891_413 I = ") for line in sources)


def test_weights_in_the_deck_are_the_model_weights(cells):
    x0, y0 = centre(cells, junctions.SENSOR, "sn", "p")
    text = deck.circuit(cells, x0, y0, 1e-6, 10e-9)
    (line,) = [line for line in text.splitlines() if line.startswith("Bxs_p1 ")]
    written = float(re.search(r"v\(lsr_s\)\*([-+.\deE]+)\*", line).group(1))
    (_, photodiode), = deck.find(cells, junctions.SENSOR, "sn", "p")
    assert written == pytest.approx(photodiode.weight(x0, y0), rel=1e-5)


def test_flip_flop_sits_right_of_the_sensor(cells):
    sensor, flipflop = cells
    assert flipflop.x_um == pytest.approx(sensor.width_um)
    (_, drain), = deck.find(cells, junctions.FLIPFLOP, "a_891_413", "p")
    assert drain.rects == ((5.06 + 4.455, 2.065, 5.06 + 4.725, 2.485),)


def test_mirrored_sensor(root):
    sensor = deck.row(str(root), sensor_mirrored=True)[0]
    (photodiode,) = [junction for junction in sensor.junctions if junction.net == "sn" and junction.kind == "p"]
    assert min(rect[0] for rect in photodiode.rects) == pytest.approx(5.06 - 3.065)


@pytest.mark.parametrize("width", [0.0, -5e-9, 10.5e-9])
def test_bad_widths_fail(cells, width):
    with pytest.raises(deck.DeckError):
        deck.search_control("alarm", 1.0, [width])
    with pytest.raises(deck.DeckError):
        deck.search_control("alarm", 1.0, [10e-9, width])
    with pytest.raises(deck.DeckError):
        deck.circuit(cells, 0.0, 0.0, 1.0, width)


@pytest.mark.parametrize("width", [0.0, -5e-9])
def test_model_pulse_refuses_bad_widths(width):
    with pytest.raises(model.LaserError):
        model.pulse_points(20e-9, width)


def test_unknown_event_fails():
    with pytest.raises(deck.DeckError, match="unknown event"):
        deck.search_control("nokit", 1.0, [10e-9])


def test_missing_junction_fails(cells):
    with pytest.raises(deck.DeckError, match="no p\\+ in n-well junction"):
        deck.find(cells, junctions.SENSOR, "EN_B", "p")


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

def test_spot_on_the_md_drain_finishes(cells, tmp_path):
    # n+ on SN at 0 V: the bias factor must not drop to zero (D1)
    x0, y0 = centre(cells, junctions.SENSOR, "sn", "n")
    (result,) = spot.search(cells, x0, y0, "alarm", WIDTH, tmp_path)
    assert result.simulated and result.tries >= 1


def test_search_that_never_reaches_its_ceiling(cells, tmp_path):
    # the flip-flop is more than 2 um from the photodiode, so nothing flips (D2)
    x0, y0 = centre(cells, junctions.SENSOR, "sn", "p")
    (result,) = spot.search(cells, x0, y0, "flip", WIDTH, tmp_path)
    assert result.simulated
    assert not result.reached
    assert result.tries == 1
    assert result.strength == result.ceiling


def test_pair_that_must_flip_does(cells, tmp_path):
    x0, y0 = centre(cells, junctions.FLIPFLOP, "a_891_413", "p")
    (result,) = spot.search(cells, x0, y0, "flip", WIDTH, tmp_path, clk=0, q=0)
    assert result.reached
    assert result.strength < result.ceiling


def test_spot_far_from_every_junction(cells, tmp_path):
    for event in deck.EVENTS:
        results = spot.search(cells, -20.0, -20.0, event, (100e-9, 10e-9), tmp_path)
        assert [result.reached for result in results] == [False, False]
        assert not any(result.simulated for result in results)
        assert results[0].strength == pytest.approx(1e-3 / model.floor_area())


def test_held_state_that_the_circuit_does_not_take_fails(cells, tmp_path):
    x0, y0 = centre(cells, junctions.FLIPFLOP, "a_891_413", "p")
    body = deck.circuit(cells, x0, y0, 1.0, 10e-9, clk=0, q=0)
    text = deck.title("held state mismatch") + body + deck.search_control("flip", 1.0, WIDTH, q=1)
    with pytest.raises(bench.BenchError, match="did not hold Q"):
        bench.run(bench.compose(text, deck.netlists(cells), *spot.POINT), tmp_path, ["flip_s_10ns"])


def test_second_simulation_keeps_one_source_at_unit_bias(cells):
    x0, y0 = centre(cells, junctions.FLIPFLOP, "a_891_413", "p")
    (_, drain), = deck.find(cells, junctions.FLIPFLOP, "a_891_413", "p")
    text = deck.circuit(cells, x0, y0, 1.0, 100e-9, only={(junctions.FLIPFLOP, drain.name)}, bias=False)
    sources = [line for line in text.splitlines() if line.startswith("B")]
    assert len(sources) == 1
    assert sources[0].startswith(f"Bxff_{drain.name} VPB xff.a_891_413 I = v(lsr_s)*")
    assert sources[0].endswith("*1*v(lsr_p)")


def test_corner_argument():
    assert spot.corner("sf,-40,1.62") == ("sf", -40.0, 1.62)
    for text in ("nokit,27,1.8", "tt,27", "tt,warm,1.8"):
        with pytest.raises(ValueError):
            spot.corner(text)


def test_event_already_at_the_floor_is_its_own_outcome(cells, tmp_path):
    # a ceiling of 0.1 A/um2 puts the floor at 1e-7, above the alarm's 5.6e-8 at tt
    x0, y0 = centre(cells, junctions.SENSOR, "sn", "p")
    text = (deck.title("alarm at the floor") + deck.circuit(cells, x0, y0, 0.1, 100e-9)
            + deck.search_control("alarm", 0.1, [100e-9]))
    figures = bench.run(bench.compose(text, deck.netlists(cells), *spot.POINT), tmp_path,
                        ["alarm_s_100ns", "alarm_reached_100ns", "alarm_tries_100ns"])
    assert figures["alarm_reached_100ns"] == 2
    assert figures["alarm_s_100ns"] == pytest.approx(1e-7)
    assert figures["alarm_tries_100ns"] == 2


def test_bench_folders_differ_by_corner():
    assert spot.folder("flip_spot", ("tt", 27, 1.8)).as_posix() == "build/laser/flip_spot"
    assert spot.folder("flip_spot", ("sf", -40.0, 1.62)).as_posix() == "build/laser/flip_spot_sf_-40_1.62"
