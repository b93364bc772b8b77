# =============================================================================
# tests/test_laser_model.py
# Spot profile, junction weight, bias factor and pulse of the laser model
# =============================================================================

import math
import subprocess

import pytest

from taclight.laser import model

# -----------------------------------------------------------------------------
# Spot
# -----------------------------------------------------------------------------

def test_half_height_at_half_a_micrometre():
    assert model.alpha(0.0) == 1.0
    assert model.alpha(0.5) == pytest.approx(0.5, rel=1e-12)


def test_weight_of_one_rectangle_by_hand():
    # Rectangle x 0 to 1 um, y 0 to 0.5 um, spot at the origin (a corner).
    # c1 = 0.25 / ln 2 = 0.360674 um2 and sqrt(c1) = 0.600561 um
    # along x: erf(1 / 0.600561) - erf(0) = erf(1.66511) = 0.981468
    # along y: erf(0.5 / 0.600561) - erf(0) = erf(0.832555) = 0.760968
    # A = pi c1 / 4 * 0.981468 * 0.760968 = 0.283273 * 0.746866 = 0.211568 um2
    assert model.area([(0.0, 0.0, 1.0, 0.5)], 0.0, 0.0) == pytest.approx(0.211568, rel=1e-5)


def test_union_adds_its_rectangles():
    # two halves of a 1 um square centred on the spot: pi c1 / 4 * (2 erf(0.832555))^2 = 0.656141 um2
    halves = [(-0.5, -0.5, 0.5, 0.0), (-0.5, 0.0, 0.5, 0.5)]
    assert model.area(halves, 0.0, 0.0) == pytest.approx(0.656141, rel=1e-5)


def test_weight_of_the_whole_plane():
    assert model.area([(-50.0, -50.0, 50.0, 50.0)], 0.0, 0.0) == pytest.approx(math.pi * model.C1_UM2)


@pytest.mark.parametrize("rects", [[], [(1.0, 0.0, 0.0, 1.0)], [(0.0, 0.0, 1.0, 0.0)]])
def test_empty_or_reversed_rectangles_fail(rects):
    with pytest.raises(model.LaserError):
        model.area(rects, 0.0, 0.0)


# -----------------------------------------------------------------------------
# Ceiling and floor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("areas", [[0.1, 0.25], [0.25, 0.1]])
def test_ceiling_follows_the_largest_junction_in_either_order(areas):
    assert model.ceiling(areas) == pytest.approx(1e-3 / 0.25)


def test_floor_just_either_side():
    floor = model.floor_area()
    assert floor == pytest.approx(math.pi * model.C1_UM2 * 1e-3)
    assert model.out_of_reach([floor * 0.999, floor * 0.5])
    assert not model.out_of_reach([floor * 0.5, floor * 1.001])
    assert model.out_of_reach([])


def test_ceiling_below_the_floor_is_the_floor_ceiling():
    assert model.ceiling([1e-30]) == pytest.approx(1e-3 / model.floor_area())


# -----------------------------------------------------------------------------
# Bias factor (D1)
# -----------------------------------------------------------------------------

def test_bias_factor_is_continuous_and_never_zero_at_zero_bias():
    # (1 + 0.3 * 0.001) / 1.54 = 0.649545 and 1 / 1.54 = 0.649351
    assert model.bias_factor(1e-3) == pytest.approx(0.649545, rel=1e-5)
    assert model.bias_factor(-1e-3) == pytest.approx(0.649351, rel=1e-5)
    assert model.bias_factor(-1.0) == model.bias_factor(0.0) > 0
    assert model.bias_factor(1.8) == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Pulse (D30)
# -----------------------------------------------------------------------------

def test_charge_at_10ns_by_hand():
    # 1 ns rise (0.5 ns of charge), 10 ns flat, tail with 1 ns time constant (1 ns): 11.5 ns
    assert model.charge(10e-9) == pytest.approx(11.5e-9)
    points = model.pulse_points(20e-9, 10e-9)
    assert model.points_charge(points) == pytest.approx(11.5e-9, rel=1e-3)


def test_pulse_shape():
    assert model.pulse(20e-9, 20e-9, 10e-9) == 0.0
    assert model.pulse(20.5e-9, 20e-9, 10e-9) == pytest.approx(0.5)
    assert model.pulse(31e-9, 20e-9, 10e-9) == 1.0
    assert model.pulse(32e-9, 20e-9, 10e-9) == pytest.approx(math.exp(-1))
    with pytest.raises(model.LaserError):
        model.pulse(25e-9, 20e-9, 0.0)


def test_charge_of_the_deck_source_in_ngspice(tmp_path):
    # the PWL points as the decks write them, integrated by ngspice
    from taclight.laser.deck import _pwl
    deck = "\n".join([
        "* P(t) charge",
        f"V1 p 0 pwl({_pwl(model.pulse_points(20e-9, 10e-9))})",
        "R1 p 0 1",
        ".control",
        "tran 10p 50n 0 50p",
        "meas tran charge integ v(p) from=0 to=50n",
        "print charge",
        ".endc",
        ".end",
    ])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    charge = [line for line in result.stdout.splitlines() if line.strip().startswith("charge")]
    assert charge, result.stdout
    value = float(charge[-1].split("=")[1].split()[0])
    assert value == pytest.approx(11.5e-9, rel=2e-3)
